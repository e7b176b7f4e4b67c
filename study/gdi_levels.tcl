# GDI levels study

set gdi_here [file dirname [file normalize [info script]]]
source [file join [file dirname $gdi_here] char corners.tcl]
source [file join [file dirname $gdi_here] char func.tcl]
source [file join [file dirname $gdi_here] char reference.tcl]
source [file join $gdi_here run.tcl]
package require sha1

namespace eval gdi {
    variable cell fa_gdi_1
    variable driver sky130_fd_sc_hd__buf_1
    variable load sky130_fd_sc_hd__inv_1

    # Inputs in state order: state k = 4 A + 2 B + CIN
    variable inputs {A B CIN}

    # Each state is held hold_ns; levels are read reads_ns after the change
    variable hold_ns 12
    variable reads_ns {1 10}
    variable ramp_ps 100

    # Transient step limit of the study, and of the check run that bounds its step error.
    # Lower the charge tolerance to suit nodes of a few fF. With ngspice's default (1e-14 C)
    # a 100 ps limit moved the weak levels by tens of % of vdd against a 5 ps limit.
    variable max_step_ps 100
    variable check_step_ps 20
    variable options "chgtol=1e-16 trtol=1"

    # Swing of the cascade rows, in % of vdd
    variable high_pct 90
    variable low_pct 10

    # ngspice runs at once, one thread each
    variable jobs 2

    # Wiring of Fig. 4: an inverter {inv IN}, or a GDI cell {gdi G P N} giving G ? N : P.
    # Listed in signal order, so every source is known before the node it feeds.
    variable wiring {
        b_b {inv B}
        nand {gdi A VPWR b_b}
        nor {gdi A b_b VGND}
        xnor {gdi A b_b B}
        xor {gdi A B b_b}
        cout_b {gdi CIN nand nor}
        sum_b {gdi CIN xnor xor}
        COUT {inv cout_b}
        SUM {inv sum_b}
    }

    # Nodes read, outputs first
    variable nodes {SUM COUT sum_b cout_b nand nor xnor xor b_b}
}

# Give the input bits of a state: dict A B CIN
proc gdi::bits {state} {
    variable inputs
    set values {}
    set n [llength $inputs]
    foreach input $inputs {
        incr n -1
        dict set values $input [expr {($state >> $n) & 1}]
    }
    return $values
}

# Work out every node of a state: dict node -> {level weak}. A level is weak where
# an NMOS passes a 1 or a PMOS passes a 0, or where the net it passes is weak.
proc gdi::logic {state} {
    variable wiring
    set nets [dict create VPWR {1 0} VGND {0 0}]
    dict for {input level} [bits $state] { dict set nets $input [list $level 0] }
    dict for {node gate} $wiring {
        switch -- [lindex $gate 0] {
            inv {
                dict set nets $node [list [expr {![lindex [dict get $nets [lindex $gate 1]] 0]}] 0]
            }
            gdi {
                lassign $gate - g p n
                if {[lindex [dict get $nets $g] 0]} {
                    lassign [dict get $nets $n] level weak
                    set weak [expr {$weak || $level == 1}]
                } else {
                    lassign [dict get $nets $p] level weak
                    set weak [expr {$weak || $level == 0}]
                }
                dict set nets $node [list $level $weak]
            }
            default { error "gdi: node $node has gate type [lindex $gate 0]" }
        }
    }
    return $nets
}

# Check the wiring's outputs against the cell's function file, in every state
proc gdi::check_function {func ports} {
    variable inputs
    lassign [fn::read $ports $func] names outputs expressions
    if {$names ne $inputs} { error "gdi: $func has inputs '$names', not '$inputs'" }
    for {set state 0} {$state < 8} {incr state} {
        set nets [logic $state]
        foreach output $outputs {
            set want [fn::eval [dict get $expressions $output] [bits $state]]
            if {![dict exists $nets $output]} { error "gdi: the wiring has no output $output" }
            if {[lindex [dict get $nets $output] 0] != $want} {
                error "gdi: the wiring gives $output = [lindex [dict get $nets $output] 0] in state $state, $func gives $want"
            }
        }
    }
    return [llength $outputs]
}

# Walk every ordered change between count states exactly once: an Euler circuit of the
# complete directed graph, from state 0, each state leaving first to its lowest unused successor
proc gdi::sequence {count} {
    for {set v 0} {$v < $count} {incr v} {
        set unused($v) {}
        for {set u 0} {$u < $count} {incr u} {
            if {$u != $v} { lappend unused($v) $u }
        }
    }
    set stack {0}
    set circuit {}
    while {[llength $stack]} {
        set v [lindex $stack end]
        if {[llength $unused($v)]} {
            lappend stack [lindex $unused($v) 0]
            set unused($v) [lrange $unused($v) 1 end]
        } else {
            lappend circuit $v
            set stack [lrange $stack 0 end-1]
        }
    }
    return [lreverse $circuit]
}

# Check that a sequence of states takes every ordered change between count states exactly once
proc gdi::check_sequence {sequence count} {
    set problems {}
    foreach state $sequence {
        if {![string is integer -strict $state] || $state < 0 || $state >= $count} {
            error "gdi: the sequence holds '$state', not a state from 0 to [expr {$count - 1}]"
        }
    }
    set seen {}
    foreach j [lrange $sequence 0 end-1] k [lrange $sequence 1 end] {
        if {$j == $k} { lappend problems "$k<-$j is no change"; continue }
        dict incr seen $k<-$j
    }
    for {set j 0} {$j < $count} {incr j} {
        for {set k 0} {$k < $count} {incr k} {
            if {$j == $k} continue
            set n [expr {[dict exists $seen $k<-$j] ? [dict get $seen $k<-$j] : 0}]
            if {$n == 0} { lappend problems "$k<-$j is missing" }
            if {$n > 1} { lappend problems "$k<-$j is taken $n times" }
        }
    }
    if {[llength $problems]} { error "gdi: the sequence [join $sequence] fails: [join $problems {, }]" }
    return [expr {[llength $sequence] - 1}]
}

# List the changes of a sequence: {k j} pairs, state k entered from state j
proc gdi::changes {sequence} {
    lmap j [lrange $sequence 0 end-1] k [lrange $sequence 1 end] {list $k $j}
}

# Name a figure: tT_K_J_NODE for a transient read T ns after the change j to k, dc_K_NODE at DC
proc gdi::figure {time k j node} {
    set node [string tolower $node]
    if {$time eq "dc"} { return dc_${k}_$node }
    return t${time}_${k}_${j}_$node
}

# List every figure the deck prints, in order
proc gdi::figures {sequence} {
    variable reads_ns
    variable nodes
    set names {}
    foreach change [changes $sequence] {
        lassign $change k j
        foreach time $reads_ns {
            foreach node $nodes { lappend names [figure $time $k $j $node] }
        }
    }
    for {set k 0} {$k < 8} {incr k} {
        foreach node $nodes { lappend names [figure dc $k "" $node] }
    }
    return $names
}

# Give the ngspice vector of a node: ports are nets of the bench, inner nets are under xdut
proc gdi::probe {node ports} {
    if {$node in $ports} { return "v([string tolower $node])" }
    return "v(xdut.[string tolower $node])"
}

# Give the source waveform of one input: a list of {time_ns level} corners, levels 0 or 1
proc gdi::waveform {sequence input} {
    variable hold_ns
    variable ramp_ps
    set points [list [list 0 [dict get [bits [lindex $sequence 0]] $input]]]
    set level [lindex $points 0 1]
    set index 0
    foreach state [lrange $sequence 1 end] {
        incr index
        set next [dict get [bits $state] $input]
        if {$next == $level} continue
        set t [expr {$index * $hold_ns}]
        lappend points [list $t $level] [list [expr {$t + $ramp_ps / 1000.0}] $next]
        set level $next
    }
    return $points
}

# Read a waveform at a time, between its corners
proc gdi::level_at {points time} {
    set level [lindex $points 0 1]
    foreach p [lrange $points 0 end-1] q [lrange $points 1 end] {
        lassign $p t0 v0
        lassign $q t1 v1
        if {$time >= $t1} { set level $v1; continue }
        if {$time > $t0} { set level [expr {$v0 + ($v1 - $v0) * ($time - $t0) / double($t1 - $t0)}] }
        break
    }
    return $level
}

# Check that every inner node is a net of the cell's subcircuit, by its own name
proc gdi::check_nets {path} {
    variable cell
    variable nodes
    set text [string map [list "\n+" " "] [libread::slurp $path]]
    set inside 0
    set nets {}
    foreach line [split $text \n] {
        set words [regexp -all -inline {\S+} [string tolower $line]]
        if {!$inside} {
            if {[lindex $words 0] eq ".subckt" && [lindex $words 1] eq $cell} { set inside 1 }
            continue
        }
        if {[lindex $words 0] eq ".ends"} break
        foreach word [lrange $words 1 end] { dict set nets $word 1 }
    }
    if {!$inside} { error "gdi: $path has no subcircuit $cell" }
    set missing [lmap node [lrange $nodes 2 end] {expr {[dict exists $nets $node] ? [continue] : $node}}]
    if {[llength $missing]} { error "gdi: $cell in $path has no net [join $missing {, }]" }
    return [expr {[llength $nodes] - 2}]
}

# Give a netlist's SHA-1, which tells one extraction from another where path and date cannot
proc gdi::digest {path} {
    if {![file readable $path]} { error "gdi: cannot read $path" }
    sha1::sha1 -hex -filename $path
}

# Find the kit driver and load in a folder: dict cell -> path. Each must hold a resistor,
# so that it was extracted with R and C as the cell is, and the ports of its kind.
proc gdi::kit_netlists {folder} {
    variable driver
    variable load
    set kit {}
    foreach kitcell [list $driver $load] pin {X Y} {
        set path [file join $folder $kitcell.spice]
        ref::parasitics $path $kitcell
        set ports [vlog::ports $path $kitcell]
        if {$ports ne [list A VGND VNB VPB VPWR $pin]} { error "gdi: $kitcell in $path has ports '$ports'" }
        dict set kit $kitcell $path
    }
    return $kit
}

# Map the cell's ports to the nets of the bench
proc gdi::connections {ports} {
    set nets {A a B b CIN cin VGND 0 VNB 0 VPB vpwr VPWR vpwr COUT cout SUM sum}
    if {[lsort $ports] ne [lsort [dict keys $nets]]} {
        error "gdi: the cell has ports '$ports', not [join [dict keys $nets]]"
    }
    lmap port $ports {dict get $nets $port}
}

# Write the deck of one corner
proc gdi::deck {corner netlist ports kit models sequence {step_ps ""}} {
    variable cell
    variable driver
    variable load
    variable inputs
    variable nodes
    variable hold_ns
    variable reads_ns
    variable ramp_ps
    variable max_step_ps
    variable options
    if {$step_ps eq ""} { set step_ps $max_step_ps }
    set name [dict get $corner name]
    set vdd [dict get $corner vdd]
    set stop_ns [expr {[llength $sequence] * $hold_ns}]

    set d "gdi_levels: levels of $cell at $name, [llength [changes $sequence]] input changes and 8 operating points\n"
    append d "* Written by study/gdi_levels.tcl; rebuild with make doc/study/gdi-levels.md\n"
    append d ".lib \"$models\" [dict get $corner process]\n"
    foreach path [concat [list $netlist] [dict values $kit]] { append d ".include \"[file normalize $path]\"\n" }
    append d ".temp [dict get $corner temp]\n"
    append d ".param vdd=$vdd\n"
    append d ".option $options\n"

    append d "\n* Feed the supply\n"
    append d "Vpwr vpwr 0 {vdd}\n"

    append d "\n* Drive each input through a kit buf_1 from ${ramp_ps} ps ramps, one state every ${hold_ns} ns:\n"
    append d "* [join $sequence { }]\n"
    append d "* The dc value is set per state for the operating points.\n"
    foreach input $inputs {
        set net [string tolower $input]
        set pwl [join [lmap p [waveform $sequence $input] {
            lassign $p t level
            format "%gn %s" $t [expr {$level ? "{vdd}" : 0}]
        }]]
        append d "V$net ${net}_source 0 dc 0 pwl($pwl)\n"
        append d "Xdrive_$net ${net}_source 0 0 vpwr vpwr $net $driver\n"
    }

    append d "\n* Place the cell and load each output with one kit inv_1\n"
    append d "Xdut [join [connections $ports]] $cell\n"
    foreach output {SUM COUT} {
        set net [string tolower $output]
        append d "Xload_$net $net 0 0 vpwr vpwr ${net}_load $load\n"
    }

    append d "\n.control\n"
    append d "set num_threads=1\n"
    append d "\n* Walk the sequence with steps of ${step_ps} ps at most\n"
    append d "tran 10p ${stop_ns}n 0 ${step_ps}p\n"

    append d "\n* Read every node [join $reads_ns { and }] ns after each change (the start of the source ramp)\n"
    set index 0
    foreach change [changes $sequence] {
        incr index
        lassign $change k j
        foreach time $reads_ns {
            set at [expr {$index * $hold_ns + $time}]
            foreach node $nodes {
                append d "meas tran [figure $time $k $j $node] find [probe $node $ports] at=${at}n\n"
            }
        }
    }

    append d "\n* Solve the operating point of every state\n"
    for {set k 0} {$k < 8} {incr k} {
        foreach input $inputs {
            set level [expr {[dict get [bits $k] $input] ? $vdd : 0}]
            append d "alter v[string tolower $input] dc = $level\n"
        }
        append d "op\n"
        foreach node $nodes {
            set name [figure dc $k "" $node]
            append d "let $name = [probe $node $ports]\nprint $name\n"
        }
    }
    append d ".endc\n.end\n"
    return $d
}

# Find the lines of an ngspice log that void a run
proc gdi::alarms {text} {
    set found {}
    foreach line [split $text \n] {
        if {[regexp -nocase {^\s*error|timestep too small|failed|singular matrix|aborted} $line]} {
            lappend found [string trim $line]
        }
    }
    return $found
}

# Read the figures of one run from its stdout log: dict name -> volts. Every name must be
# printed exactly once with a finite number; a missing, repeated or garbled figure fails, and
# so does a line naming a figure that is not expected, or an alarm in either log.
proc gdi::read_figures {path names {errors ""}} {
    foreach file [concat [list $path] [expr {$errors eq "" ? {} : [list $errors]}]] {
        if {![file readable $file]} { error "gdi: cannot read $file" }
        set alarms [alarms [libread::slurp $file]]
        if {[llength $alarms]} { error "gdi: $file: [join [lrange $alarms 0 4] {; }]" }
    }
    set text [libread::slurp $path]

    set wanted [dict create]
    foreach name $names { dict set wanted $name 1 }
    set values [dict create]
    set problems {}
    set n 0
    foreach line [split $text \n] {
        incr n
        if {![regexp {^\s*([A-Za-z][A-Za-z0-9_]*)\s*=\s*(.*?)\s*$} $line -> name value]} continue
        if {![dict exists $wanted $name]} {
            if {[regexp {^(t[0-9]+_[0-9]+_[0-9]+|dc_[0-9]+)_} $name]} { lappend problems "line $n: $name is not a figure of this run" }
            continue
        }
        if {[dict exists $values $name]} { lappend problems "line $n: $name is printed twice"; continue }
        if {![string is double -strict $value] || [catch {expr {abs($value) < 1e3}} small] || !$small} {
            lappend problems "line $n: $name is not a level: '$value'"
            continue
        }
        dict set values $name $value
    }
    set missing [lmap name $names {expr {[dict exists $values $name] ? [continue] : $name}}]
    if {[llength $missing]} {
        lappend problems "[llength $missing] figures missing: [join [lrange $missing 0 9]][expr {[llength $missing] > 10 ? " ..." : ""}]"
    }
    if {[llength $problems]} { error "gdi: $path: [join [lrange $problems 0 9] {; }]" }
    return $values
}

# Turn one corner's figures into readings: dicts time k j node pct high (1 where the
# node should be high). Transient times are in ns; the operating points have time dc and j "".
proc gdi::readings {values vdd sequence} {
    variable reads_ns
    variable nodes
    set out {}
    set points {}
    foreach change [changes $sequence] {
        lassign $change k j
        foreach time $reads_ns { lappend points [list $time $k $j] }
    }
    for {set k 0} {$k < 8} {incr k} { lappend points [list dc $k ""] }
    foreach point $points {
        lassign $point time k j
        set nets [logic $k]
        foreach node $nodes {
            set volts [dict get $values [figure $time $k $j $node]]
            lappend out [dict create time $time k $k j $j node $node \
                pct [expr {100.0 * $volts / $vdd}] high [lindex [dict get $nets $node] 0]]
        }
    }
    return $out
}

# Tell a miss: a high under high_pct or a low over low_pct
proc gdi::miss {reading} {
    variable high_pct
    variable low_pct
    set pct [dict get $reading pct]
    expr {[dict get $reading high] ? $pct < $high_pct : $pct > $low_pct}
}

# Give how far a reading stays from its rail, in % of vdd
proc gdi::shortfall {reading} {
    set pct [dict get $reading pct]
    expr {[dict get $reading high] ? 100.0 - $pct : $pct}
}

# Pick the reading furthest from its rail; the first wins a tie
proc gdi::worst {readings} {
    if {![llength $readings]} { error "gdi: no reading to pick from" }
    set best [lindex $readings 0]
    foreach r [lrange $readings 1 end] {
        if {[shortfall $r] > [shortfall $best]} { set best $r }
    }
    return $best
}

# Pick the reading with the least (lowest) or greatest (highest) level; the first wins a tie
proc gdi::extreme {readings which} {
    if {![llength $readings]} { error "gdi: no reading to pick from" }
    set sign [switch -- $which lowest { expr 1 } highest { expr -1 } default { error "gdi: extreme $which" }]
    set best [lindex $readings 0]
    foreach r [lrange $readings 1 end] {
        if {$sign * [dict get $r pct] < $sign * [dict get $best pct]} { set best $r }
    }
    return $best
}

# Select the readings of a time, of the given nodes, and of one level (1 high, 0 low, "" both)
proc gdi::select {readings time nodes {high ""}} {
    lmap r $readings {
        expr {[dict get $r time] eq $time && [dict get $r node] in $nodes
              && ($high eq "" || [dict get $r high] == $high) ? $r : [continue]}
    }
}

# Name a reading as "k<-j node level", or "k node level" at DC
proc gdi::label {reading} {
    set state [dict get $reading k]
    if {[dict get $reading j] ne ""} { append state "<-[dict get $reading j]" }
    format "%s %s %.1f" $state [dict get $reading node] [dict get $reading pct]
}

# Find the largest difference between two runs' figures: {pct name}, in % of vdd.
# Both must hold the same figures; the first name wins a tie.
proc gdi::step_error {values reference vdd} {
    if {[lsort [dict keys $values]] ne [lsort [dict keys $reference]]} { error "gdi: the two runs hold different figures" }
    if {![dict size $values]} { error "gdi: no figures to compare" }
    set most -1
    set at ""
    dict for {name volts} $values {
        set pct [expr {100.0 * abs($volts - [dict get $reference $name]) / $vdd}]
        if {$pct > $most} { set most $pct; set at $name }
    }
    return [list $most $at]
}

# Name a figure for the page, as "k<-j node at T ns" or "k node at DC"
proc gdi::figure_label {name} {
    if {[regexp {^t([0-9]+)_([0-7])_([0-7])_(.+)$} $name -> time k j node]} {
        return "$k<-$j [expr {$node in {sum cout} ? [string toupper $node] : $node}] at $time ns"
    }
    if {[regexp {^dc_([0-7])_(.+)$} $name -> k node]} {
        return "$k [expr {$node in {sum cout} ? [string toupper $node] : $node}] at DC"
    }
    error "gdi: $name is not a figure name"
}

# Give the stderr log beside a stdout log, where it exists
proc gdi::err_of {log} {
    set path [file rootname $log].err
    expr {[file exists $path] ? $path : ""}
}

# Read every corner's log: dict corner -> readings. A corner without a log fails.
proc gdi::collect {corners logs sequence} {
    set names [figures $sequence]
    set data {}
    set problems {}
    foreach corner $corners {
        set name [dict get $corner name]
        if {![dict exists $logs $name]} { lappend problems "no results at corner $name"; continue }
        set log [dict get $logs $name]
        if {[catch {readings [read_figures $log $names [err_of $log]] [dict get $corner vdd] $sequence} result]} {
            lappend problems $result
            continue
        }
        dict set data $name $result
        puts "  $name: [llength $result] readings"
    }
    if {[llength $problems]} { error "gdi: [join $problems "\n  "]" }
    return $data
}

# Run ngspice in each folder, jobs at a time: dict folder -> seconds. Any failure fails.
proc gdi::simulate {folders} {
    variable jobs
    variable pending $folders
    variable running {}
    variable seconds {}
    variable failures {}
    while {[llength $pending] || [dict size $running]} {
        while {[llength $pending] && [dict size $running] < $jobs} {
            set folder [lindex $pending 0]
            set pending [lrange $pending 1 end]
            start $folder
        }
        vwait [namespace current]::running
    }
    if {[llength $failures]} { error "gdi: [join $failures "\n  "]" }
    return $seconds
}

# Start ngspice in a folder. Its stderr goes to a file of its own, because ngspice buffers
# stdout and not stderr, and a note on stderr would land inside a figure's line.
proc gdi::start {folder} {
    variable running
    puts "  ngspice in $folder"
    set log [open [file join $folder deck.log] w]
    set errors [file normalize [file join $folder deck.err]]
    set here [pwd]
    cd $folder
    set chan [open |[list ngspice -b deck.sp 2> $errors] r]
    cd $here
    fconfigure $chan -blocking 0
    fileevent $chan readable [list [namespace current]::pour $chan $log $folder]
    dict set running $folder [clock milliseconds]
}

proc gdi::pour {chan log folder} {
    variable running
    variable seconds
    variable failures
    puts -nonewline $log [read $chan]
    if {![eof $chan]} return
    fconfigure $chan -blocking 1
    set failed [catch {close $chan} message]
    close $log
    set s [expr {([clock milliseconds] - [dict get $running $folder]) / 1000.0}]
    if {$failed} {
        lappend failures "ngspice failed in $folder after $s s: $message"
    } else {
        puts "  done in $folder, $s s"
    }
    dict set seconds $folder $s
    dict unset running $folder
}

# Give the ngspice version, as "ngspice-45"
proc gdi::ngspice_version {} {
    if {![regexp {ngspice-[0-9][0-9.]*} [exec ngspice -v] version]} { error "gdi: ngspice -v names no version" }
    return $version
}

# Format one reading for a table cell: level and state, bold where it misses
proc gdi::cell_text {reading} {
    set state [dict get $reading k]
    if {[dict get $reading j] ne ""} { append state "<-[dict get $reading j]" }
    set level [format %.1f [dict get $reading pct]]
    if {[miss $reading]} { set level "**$level**" }
    return "$level ($state)"
}

# Name a time for the page
proc gdi::time_name {time} {
    expr {$time eq "dc" ? "DC" : "$time ns"}
}

# Write the tables of one corner
proc gdi::corner_section {corner readings step_error check_step_ps} {
    variable nodes
    variable reads_ns
    set times [concat $reads_ns dc]
    set outputs {SUM COUT}
    set inner [lrange $nodes 2 end]
    set p [format "\n## Levels at %s\n\n" [dict get $corner name]]
    append p [format "Process %s, %.2f V, %g C. " [dict get $corner process] [dict get $corner vdd] [dict get $corner temp]]
    lassign $step_error pct name
    append p [format "With a %d ps step limit, no reading moved by more than %.2f%% of vdd (%s).\n" \
        $check_step_ps $pct [figure_label $name]]

    # count the output misses
    append p "\n| output readings | taken | missing the swing |\n|---|---|---|\n"
    foreach time $times {
        set all [select $readings $time $outputs]
        set missed [lmap r $all {expr {[miss $r] ? $r : [continue]}}]
        set when [expr {$time eq "dc" ? "at DC" : "$time ns after a change"}]
        append p "| $when | [llength $all] | [llength $missed] |\n"
    }
    append p "\n"

    # lowest high and highest low of each node
    append p "Each entry gives the lowest high or the highest low of the node in % of vdd, and the state\n"
    append p "that gave it, where k<-j is state k entered from state j. Levels past the swing are in bold.\n\n"
    set head "| node |"
    set rule "|---|"
    foreach time $times {
        append head " [time_name $time] lowest high | [time_name $time] highest low |"
        append rule "---|---|"
    }
    append p "$head\n$rule\n"
    foreach node $nodes {
        set row "| [expr {$node in $outputs ? $node : "`$node`"}] |"
        foreach time $times {
            foreach high {1 0} {
                set some [select $readings $time [list $node] $high]
                append row " [expr {[llength $some] ? [cell_text [worst $some]] : "none"}] |"
            }
        }
        append p "$row\n"
    }

    # worst states
    append p "\nThe worst state at each time is the reading furthest from its rail:\n\n"
    append p "| time | worst output | worst inner node |\n|---|---|---|\n"
    foreach time $times {
        append p "| [time_name $time] | [label [worst [select $readings $time $outputs]]] | [label [worst [select $readings $time $inner]]] |\n"
    }
    set low [extreme $readings lowest]
    set high [extreme $readings highest]
    append p "\nThe lowest level read on any node is [label $low] at [time_name [dict get $low time]],"
    append p " and the highest [label $high] at [time_name [dict get $high time]].\n"

    # misses
    append p "\nEvery miss, as k<-j node level (k node level at DC):\n\n"
    append p "| time | node | misses | readings |\n|---|---|---|---|\n"
    foreach time $times {
        foreach node $nodes {
            set some [select $readings $time [list $node]]
            set missed [lmap r $some {expr {[miss $r] ? [label $r] : [continue]}}]
            set list [expr {[llength $missed] ? [join $missed {, }] : "none"}]
            append p "| [time_name $time] | [expr {$node in $outputs ? $node : "`$node`"}] | [llength $missed] of [llength $some] | $list |\n"
        }
    }
    return $p
}

# Write the page
proc gdi::page {run data sequence} {
    variable cell
    variable wiring
    variable driver
    variable load
    variable hold_ns
    variable reads_ns
    variable ramp_ps
    variable max_step_ps
    variable check_step_ps
    variable options
    variable high_pct
    variable low_pct
    set corners [dict get $run corners]

    set p "<!-- Generated by study/gdi_levels.tcl; rebuild with: make doc/study/gdi-levels.md -->\n"
    append p "# GDI levels\n\n"
    append p "`$cell` is the 18-transistor hybrid full adder of Hasan et al., \"Full-swing and scalable\n"
    append p "1-bit hybrid full adder based on the gate diffusion input technique\" (Fig. 4 and Sec. 3.2).\n"
    append p "An inverter gives B_bar. Four gate diffusion input (GDI) cells on A give NAND, NOR, XNOR and\n"
    append p "XOR, two GDI multiplexers on CIN choose COUT_bar and SUM_bar from them, and two CMOS inverters\n"
    append p "give COUT and SUM.\n\n"
    append p "A GDI cell is one PMOS and one NMOS on a common gate G. The PMOS source is an input P, the\n"
    append p "NMOS source an input N, and the joined drains give G ? N : P. Because P and N are signals and\n"
    append p "not rails, the cell passes a level instead of restoring it. An NMOS passes a 1 only up to\n"
    append p "about vdd - Vtn, and a PMOS passes a 0 only down to about its |Vtp|, which for the hvt PMOS\n"
    append p "with its body on VPWR is near 1 V. From there the node creeps towards the rail by\n"
    append p "subthreshold conduction alone, over hundreds of nanoseconds. A multiplexer that passes a weak\n"
    append p "level passes it on weak. The output inverters are the only restoring stages, so SUM and COUT\n"
    append p "reach their rails only once SUM_bar and COUT_bar are well past the inverters' switching\n"
    append p "points. The output inverters have a narrow NMOS, so that a weak 0 on SUM_bar or COUT_bar\n"
    append p "still reads as low.\n\n"
    append p "The state k is 4 A + 2 B + CIN. A level is weak where an NMOS passes a 1, a PMOS passes a 0,\n"
    append p "or the node passes a weak level on.\n\n"
    append p "| node | made by | level in states 0-7 | weak in states |\n|---|---|---|---|\n"
    dict for {node gate} $wiring {
        set weak {}
        set levels {}
        for {set k 0} {$k < 8} {incr k} {
            lassign [dict get [logic $k] $node] level w
            lappend levels $level
            if {$w} { lappend weak $k }
        }
        set made [switch -- [lindex $gate 0] {
            inv { string cat "inverter of " [lindex $gate 1] }
            gdi { format "GDI, G = %s, P = %s, N = %s" {*}[lrange $gate 1 3] }
        }]
        set name [expr {$node in {SUM COUT} ? $node : "`$node`"}]
        append p "| $name | $made | [join $levels {}] | [expr {[llength $weak] ? [join $weak {, }] : "none"}] |\n"
    }

    # testbench
    append p "\n## Testbench\n\n"
    append p "The bench places the cell as it sits in a row:\n\n"
    append p "- The cell is the netlist `[dict get $run netlist]`, with VPWR and VPB at vdd and VGND and VNB at ground.\n"
    append p "- Each input (A, B, CIN) is driven by a kit `$driver`, extracted with R and C, from an ideal\n"
    append p "  source with $ramp_ps ps ramps. An ideal source on the cell itself would hide the load, because\n"
    append p "  GDI inputs feed diffusion (B is the N input of the XNOR cell, for example).\n"
    append p "- Each output (SUM, COUT) drives one kit `$load`, as the cascade benches load their sums.\n"
    append p "- The models are the kit's combined library at the corner's process.\n\n"
    append p "One transient per corner walks the [llength $sequence] states\n"
    append p "[join $sequence { }],\n"
    append p "which take each of the [llength [changes $sequence]] ordered changes between the 8 states exactly once.\n"
    append p "Each state is held $hold_ns ns, and every node is read [join $reads_ns { and }] ns after each change,\n"
    append p "timed from the start of the source ramp, so the buffer's delay is inside those times. An\n"
    append p "operating point of each state gives the DC level, the level after infinite time. Inner nodes\n"
    append p "are read on the net of their schematic name.\n\n"
    append p "The transient step is at most $max_step_ps ps, with `.option $options`. The charge tolerance\n"
    append p "is lowered from ngspice's default of 1e-14 C, because with the default the step control does\n"
    append p "not follow the charge on nodes of a few fF. To bound the step error, each corner is run a\n"
    append p "second time with a $check_step_ps ps limit, and the largest change of any reading is given with\n"
    append p "the corner's levels.\n\n"
    append p "Levels are in % of vdd. They are set against the swing of the cascade rows (high at least\n"
    append p "$high_pct, low at most $low_pct) only to list the misses, and this page passes or fails nothing.\n"

    # run
    append p "\n## Run\n\n"
    append p "| item | value |\n|---|---|\n"
    append p "| command | `[dict get $run command]` |\n"
    append p "| date | [dict get $run date] |\n"
    append p "| commit | [dict get $run commit] |\n"
    append p "| simulator | [dict get $run ngspice], one thread, batch mode |\n"
    dict for {name entry} [dict get $run netlists] {
        lassign $entry path sha
        if {![regexp {^[0-9a-f]{40}$} $sha]} { error "gdi: the netlist of $name has no SHA-1" }
        append p "| netlist of $name | `$path`, SHA-1 `$sha` |\n"
    }
    append p "| output | `build/study/gdi-levels/CORNER/`: `deck.sp`, `deck.log` (stdout), `deck.err` (stderr), and the check run in `check/` |\n"
    foreach corner $corners {
        set name [dict get $corner name]
        append p [format "| corner %s | %s, %.2f V, %g C |\n" $name [dict get $corner process] [dict get $corner vdd] [dict get $corner temp]]
        append p "| run time at $name | [dict get $run seconds $name] s (check run [dict get $run check_seconds $name] s), wall time, two runs at once |\n"
    }
    if {![dict get $run extracted]} {
        append p "\nThis page was made from `[dict get $run netlist]`, not from the extracted cell,\n"
        append p "so its figures hold for that netlist alone.\n"
    }
    append p "\nYou rebuild this page with `make doc/study/gdi-levels.md`, which first extracts `$cell` and the two\n"
    append p "kit cells where needed. It is not part of CI. To try another netlist of the cell, such as the\n"
    append p "schematic before the layout exists, you can pass it after the page:\n"
    append p "`tclsh study/gdi_levels.tcl OUTPUT.md cells/$cell/$cell.cdl`.\n"

    foreach corner $corners {
        set name [dict get $corner name]
        append p [corner_section $corner [dict get $data $name] [dict get $run step_errors $name] $check_step_ps]
    }

    # context
    append p "\n## Context\n\n"
    append p "The second review's schematic probe (Probes: GDI swing and TG ripple timing, Case 1) found the\n"
    append p "same weak levels on the schematic, with estimated diffusion, no wiring, ideal inputs, 100 ns\n"
    append p "holds and 11 of the changes. Its sizing (a), which this cell keeps for the B_bar inverter and\n"
    append p "the pass devices but not for the output inverters' NMOS (0.65 um there), gave a lowest output\n"
    append p "high of 33.7% at tt and 62.8% at ss 10 ns after a change, 94.9% and 98.9% after 99 ns, and\n"
    append p "full swing at DC. It ran with ngspice's default charge tolerance, which this study does not\n"
    append p "use for the reason given under Testbench. Those figures come from another netlist and bench\n"
    append p "and are context only. On this page's bench the lowest output high 10 ns after a change is\n"
    set here {}
    foreach corner $corners {
        set name [dict get $corner name]
        set low [worst [select [dict get $data $name] 10 {SUM COUT} 1]]
        lappend here [format "%.1f%% at %s (%s in %s<-%s)" [dict get $low pct] $name [dict get $low node] [dict get $low k] [dict get $low j]]
    }
    append p "[join $here { and }].\n\n"
    append p "The paper ranks its cell against other full adders. That ranking is context only and sets no\n"
    append p "mark here.\n\n"
    append p "`fa_gdifull_1`, the full-swing form of this cell, is not built yet, so its column comes later.\n"

    # limits
    append p "\n## Limits\n\n"
    append p "A transient level depends on the state before the change and on how long that state was\n"
    append p "held. Here every state before a change was held $hold_ns ns, so a weak node may not have crept\n"
    append p "as far as it would in a slower clock. The one exception is state [lindex $sequence 0] before the first\n"
    append p "change, which starts from its operating point. The creep is subthreshold conduction and\n"
    append p "depends strongly on temperature, and no cold corner was run.\n"
    return $p
}

# Give a path under root relative to it, any other path as it is
proc gdi::relative {root path} {
    set parts [file split [file normalize $path]]
    set top [file split [file normalize $root]]
    if {[lrange $parts 0 [llength $top]-1] eq $top} { return [file join {*}[lrange $parts [llength $top] end]] }
    return $path
}

# Run every corner and write the page
proc gdi::run {root out netlist command} {
    variable cell
    variable max_step_ps
    variable check_step_ps
    cd $root
    set netlist [relative $root $netlist]
    set limits [file join signoff skafa.limits.toml]
    set corners [corners::read $limits]
    set models [file join $::env(PDK_ROOT) sky130A libs.tech combined sky130.lib.spice]
    if {![file readable $models]} { error "gdi: cannot read the models $models" }

    # check the netlists
    puts "checking the netlists"
    set ports [vlog::ports $netlist $cell]
    connections $ports
    check_nets $netlist
    check_function [file join cells $cell $cell.func] $ports
    set kit [kit_netlists [file join build extracted reference]]
    set netlists [dict create $cell [list $netlist [digest $netlist]]]
    dict for {kitcell path} $kit {
        dict set netlists $kitcell [list $path [digest $path]]
        puts "  $kitcell: $path, SHA-1 [lindex [dict get $netlists $kitcell] 1]"
    }
    set sequence [sequence 8]
    puts "  [check_sequence $sequence 8] changes: [join $sequence]"

    # write the decks, each corner's check run in its check folder
    set folders {}
    set logs {}
    foreach corner $corners {
        set name [dict get $corner name]
        set folder [file join build study gdi-levels $name]
        foreach {where step} [list $folder $max_step_ps [file join $folder check] $check_step_ps] {
            file mkdir $where
            set f [open [file join $where deck.sp] w]
            puts -nonewline $f [deck $corner $netlist $ports $kit $models $sequence $step]
            close $f
            file copy -force [file join [file dirname $models] spinit] [file join $where .spiceinit]
            file delete [file join $where deck.log] [file join $where deck.err]
            lappend folders $where
        }
        dict set logs $name [file join $folder deck.log]
    }

    # simulate and read
    set date [clock format [clock seconds] -format "%Y-%m-%d %H:%M UTC" -gmt 1]
    puts "simulating [llength $corners] corners, each with a check run"
    set seconds [simulate $folders]
    puts "reading the levels"
    set data [collect $corners $logs $sequence]
    puts "reading the check runs"
    set names [figures $sequence]
    set errors {}
    foreach corner $corners {
        set name [dict get $corner name]
        set folder [file join build study gdi-levels $name]
        set values [read_figures [file join $folder deck.log] $names [file join $folder deck.err]]
        set reference [read_figures [file join $folder check deck.log] $names [file join $folder check deck.err]]
        dict set errors $name [step_error $values $reference [dict get $corner vdd]]
        puts [format "  %s: largest change %.2f%% of vdd at %s" $name {*}[dict get $errors $name]]
    }

    set run [dict create command $command date $date commit [study::commit $root $out] ngspice [ngspice_version] \
        netlist $netlist netlists $netlists corners $corners step_errors $errors \
        extracted [expr {[file normalize $netlist] eq [file normalize [file join build extracted $cell.spice]]}]]
    foreach corner $corners {
        set name [dict get $corner name]
        set folder [file join build study gdi-levels $name]
        dict set run seconds $name [format %.0f [dict get $seconds $folder]]
        dict set run check_seconds $name [format %.0f [dict get $seconds [file join $folder check]]]
    }
    set page [page $run $data $sequence]
    file mkdir [file dirname $out]
    set f [open $out.tmp w]
    puts -nonewline $f $page
    close $f
    file rename -force $out.tmp $out
    puts "wrote $out"
}

if {[info exists argv0] && [file tail $argv0] eq "gdi_levels.tcl"} {
    if {[llength $argv] < 1 || [llength $argv] > 2} {
        puts stderr "usage: tclsh study/gdi_levels.tcl OUTPUT.md ?NETLIST?"
        exit 2
    }
    lassign $argv out netlist
    set root [file dirname $gdi_here]
    set extracted [file join $root build extracted $gdi::cell.spice]
    if {$netlist eq ""} { set netlist $extracted }
    set command "tclsh study/gdi_levels.tcl [join $argv]"
    if {[file normalize $out] eq [file join $root doc study gdi-levels.md] && [file normalize $netlist] eq $extracted} {
        set command "make doc/study/gdi-levels.md"
    }
    if {[catch {gdi::run $root [file normalize $out] [file normalize $netlist] $command} err]} {
        puts stderr $err
        exit 1
    }
}
