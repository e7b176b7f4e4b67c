# GDI levels study

set gdi_here [file dirname [file normalize [info script]]]
source [file join [file dirname $gdi_here] char corners.tcl]
source [file join [file dirname $gdi_here] char func.tcl]
source [file join [file dirname $gdi_here] char reference.tcl]
source [file join $gdi_here run.tcl]
package require sha1

namespace eval gdi {
    variable driver sky130_fd_sc_hd__buf_1
    variable load sky130_fd_sc_hd__inv_1

    # Inputs in state order: state k = 4 A + 2 B + CIN
    variable inputs {A B CIN}

    # Each state is held hold_ns; levels are read reads_ns after the change. The
    # characteriser's shortest window ends near 0.5 ns, signoff's logic check reads a fast
    # cell near 1.8 ns, and the cascade rows read at 10 ns.
    variable hold_ns 12
    variable reads_ns {0.5 1 1.8 10}
    variable ramp_ps 100

    # Transient step limit of the study, and of the check run that bounds its step error.
    # Lower the charge tolerance to suit nodes of a few fF. With ngspice's default (1e-14 C)
    # a 100 ps limit moved the weak levels by tens of % of vdd against a 5 ps limit.
    variable max_step_ps 100
    variable check_step_ps 20
    variable options "chgtol=1e-16 trtol=1"

    # Operating points run after the transient, first at ngspice's default gmin, then at
    # each of these. The DC level is the one at the first, and a level that moves by more
    # than gmin_limit_pct of vdd at the second is not settled by gmin.
    variable gmins {1e-18 1e-19}
    variable gmin_limit_pct 1

    # Swing of the cascade rows, in % of vdd
    variable high_pct 90
    variable low_pct 10

    # ngspice runs at once, one thread each
    variable jobs 2

    # Wiring of each cell, node by node in signal order, so that every source is known
    # before the node it feeds. An element is an inverter {inv IN}, a GDI cell {gdi G P N}
    # giving G ? N : P, or one pass device {pmos G S} or {nmos G S} from source S.
    variable wirings {
        fa_gdi_1 {
            b_b {{inv B}}
            nand {{gdi A VPWR b_b}}
            nor {{gdi A b_b VGND}}
            xnor {{gdi A b_b B}}
            xor {{gdi A B b_b}}
            cout_b {{gdi CIN nand nor}}
            sum_b {{gdi CIN xnor xor}}
            COUT {{inv cout_b}}
            SUM {{inv sum_b}}
        }
        fa_gdifull_1 {
            b_b {{inv B}}
            nand {{gdi A VPWR b_b} {pmos B VPWR}}
            nor {{gdi A b_b VGND} {nmos B VGND}}
            xor {{gdi A B b_b} {nmos b_b A} {pmos B A}}
            xnor {{inv xor}}
            cout_b {{gdi CIN nand nor} {pmos xor nor} {nmos xnor nand}}
            sum_b {{gdi CIN xnor xor} {nmos xor CIN} {pmos xnor CIN}}
            COUT {{inv cout_b}}
            SUM {{inv sum_b}}
        }
    }

    # Nodes read, outputs first
    variable nodes {SUM COUT sum_b cout_b nand nor xnor xor b_b}

    # Forms of fa_gdifull_1 read on their schematics. Each reduction drops one partner
    # pair of the full form, given by its device names and as {node element ...}.
    variable forms {
        {name 26 cell fa_gdifull_1 netlist cells/fa_gdifull_1/fa_gdifull_1.cdl
            what {} pair {} drop {}}
        {name 24a cell fa_gdifull_24a netlist benches/probes/fa_gdifull_forms.cdl
            what {NAND and NOR partners} pair {XMP3 XMN3} drop {nand {pmos B VPWR} nor {nmos B VGND}}}
        {name 24b cell fa_gdifull_24b netlist benches/probes/fa_gdifull_forms.cdl
            what {carry partners} pair {XMP9 XMN9} drop {cout_b {pmos xor nor} cout_b {nmos xnor nand}}}
        {name 24c cell fa_gdifull_24c netlist benches/probes/fa_gdifull_forms.cdl
            what {sum partner transmission gate} pair {XMN11 XMP11} drop {sum_b {nmos xor CIN} sum_b {pmos xnor CIN}}}
        {name 24d cell fa_gdifull_24d netlist benches/probes/fa_gdifull_forms.cdl
            what {XOR partner transmission gate} pair {XMN6 XMP6} drop {xor {nmos b_b A} xor {pmos B A}}}
    }

    # PMOS types tried in the schematic of fa_gdi_1, each at its shortest length. The
    # first is the type the cell is drawn with.
    variable pmos_types {
        {model sky130_fd_pr__pfet_01v8_hvt length 0.15}
        {model sky130_fd_pr__pfet_01v8 length 0.15}
        {model sky130_fd_pr__pfet_01v8_lvt length 0.35}
    }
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

# Give the devices of one wiring element: {type gate source} each
proc gdi::expand {element} {
    lassign $element kind a b c
    switch -- $kind {
        inv { list [list pmos $a VPWR] [list nmos $a VGND] }
        gdi { list [list pmos $a $b] [list nmos $a $c] }
        pmos - nmos { list [list $kind $a $b] }
        default { error "gdi: element {$element} is not inv, gdi, pmos or nmos" }
    }
}

# Work out every node of a state: dict node -> {level weak}. A level is weak where every
# device that passes it is an NMOS passing a 1 or a PMOS passing a 0, or passes a weak net.
# A node that no device drives, or that two devices drive to unlike levels, fails.
proc gdi::logic {state wiring} {
    set nets [dict create VPWR {1 0} VGND {0 0}]
    dict for {input level} [bits $state] { dict set nets $input [list $level 0] }
    dict for {node elements} $wiring {
        set passed {}
        foreach element $elements {
            foreach device [expand $element] {
                lassign $device type gate source
                foreach net [list $gate $source] {
                    if {![dict exists $nets $net]} { error "gdi: node $node takes $net before it is made" }
                }
                set nmos [expr {$type eq "nmos"}]
                if {[lindex [dict get $nets $gate] 0] != $nmos} continue
                lassign [dict get $nets $source] level weak
                lappend passed [list $level [expr {$weak || $level == $nmos}]]
            }
        }
        if {![llength $passed]} { error "gdi: node $node floats in state $state" }
        set levels [lsort -unique [lmap p $passed {lindex $p 0}]]
        if {[llength $levels] > 1} { error "gdi: node $node is driven both ways in state $state" }
        set weak [expr {[lsearch -exact [lmap p $passed {lindex $p 1}] 0] < 0}]
        dict set nets $node [list $levels $weak]
    }
    return $nets
}

# Drop elements from a wiring, given as {node element ...}
proc gdi::reduce {wiring drop} {
    foreach {node element} $drop {
        if {![dict exists $wiring $node]} { error "gdi: the wiring has no node $node" }
        set elements [dict get $wiring $node]
        set at [lsearch -exact $elements $element]
        if {$at < 0} { error "gdi: node $node has no element {$element}" }
        dict set wiring $node [lreplace $elements $at $at]
    }
    return $wiring
}

# Describe the elements of a node for the page
proc gdi::describe {elements} {
    set parts [lmap element $elements {
        lassign $element kind a b c
        switch -- $kind {
            inv { string cat "inverter of " $a }
            gdi { format "GDI (G = %s, P = %s, N = %s)" $a $b $c }
            pmos - nmos { format "%s (G = %s, S = %s)" [string toupper $kind] $a $b }
            default { error "gdi: element {$element} is not inv, gdi, pmos or nmos" }
        }
    }]
    if {[llength $parts] < 2} { return [join $parts] }
    return "[join [lrange $parts 0 end-1] {, }] and [lindex $parts end]"
}

# Check a wiring's outputs against a cell's function file in every state, and that it
# makes every node read
proc gdi::check_function {func ports wiring} {
    variable inputs
    variable nodes
    lassign [fn::read $ports $func] names outputs expressions
    if {$names ne $inputs} { error "gdi: $func has inputs '$names', not '$inputs'" }
    set missing [lmap node $nodes {expr {[dict exists $wiring $node] ? [continue] : $node}}]
    if {[llength $missing]} { error "gdi: the wiring has no node [join $missing {, }]" }
    for {set state 0} {$state < 8} {incr state} {
        set nets [logic $state $wiring]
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

# Name a figure: tT_K_J_NODE for a transient read T ns after the change j to k, with a p
# for the decimal point (t0p5), and SET_K_NODE for an operating point of a set from op_sets
proc gdi::figure {time k j node} {
    set node [string tolower $node]
    if {$time in [dict keys [op_sets]]} { return ${time}_${k}_$node }
    return t[string map {. p} $time]_${k}_${j}_$node
}

# Give the sets of operating points in the order they run: dict prefix -> gmin, where
# dcdefault keeps ngspice's default, dc is the DC level and dccheck its check
proc gdi::op_sets {} {
    variable gmins
    if {[llength $gmins] != 2} { error "gdi: gmins must hold the level's gmin and its check's, not '$gmins'" }
    lassign $gmins level check
    dict create dcdefault default dc $level dccheck $check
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
    foreach set [dict keys [op_sets]] {
        for {set k 0} {$k < 8} {incr k} {
            foreach node $nodes { lappend names [figure $set $k "" $node] }
        }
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
proc gdi::check_nets {path cell} {
    variable nodes
    set nets {}
    foreach words [libread::subckt $path $cell] {
        foreach word [lrange $words 1 end] { dict set nets [string tolower $word] 1 }
    }
    set missing [lmap node [lrange $nodes 2 end] {expr {[dict exists $nets $node] ? [continue] : $node}}]
    if {[llength $missing]} { error "gdi: $cell in $path has no net [join $missing {, }]" }
    return [expr {[llength $nodes] - 2}]
}

# Read the transistors of a schematic: list of {name type gate drain source body model length}
proc gdi::devices {path cell} {
    set found {}
    foreach words [libread::subckt $path $cell] {
        set name [lindex $words 0]
        if {![string match -nocase {[xm]*} $name]} continue
        if {[llength $words] < 6} { error "gdi: $cell in $path: '[join $words]' is not a device line" }
        lassign [lmap word [lrange $words 1 5] {string tolower $word}] drain gate source body model
        switch -glob -- $model {
            *nfet* { set type nmos }
            *pfet* { set type pmos }
            default { error "gdi: $cell in $path: $name has model $model, neither nfet nor pfet" }
        }
        set length [lsearch -inline -nocase -regexp [lrange $words 6 end] {^l=}]
        if {![regexp -nocase {^l=([0-9.]+(e-?[0-9]+)?)$} $length -> length]} {
            error "gdi: $cell in $path: $name has no length"
        }
        lappend found [list $name $type $gate $drain $source $body $model $length]
    }
    if {![llength $found]} { error "gdi: $cell in $path has no transistor" }
    return $found
}

# Check that the transistors of a schematic are those of the wiring, one for one, with
# NMOS bodies on VNB and PMOS bodies on VPB. Gives the count.
proc gdi::check_devices {path cell wiring} {
    set found {}
    set count 0
    foreach device [devices $path $cell] {
        lassign $device name type gate drain source body
        set well [expr {$type eq "nmos" ? "vnb" : "vpb"}]
        if {$body ne $well} { error "gdi: $cell in $path: $name has its body on $body, not $well" }
        dict incr found [list $type $gate {*}[lsort [list $drain $source]]]
        incr count
    }
    set wanted {}
    dict for {node elements} $wiring {
        foreach element $elements {
            foreach device [expand $element] {
                lassign $device type gate source
                set ends [lsort [list [string tolower $node] [string tolower $source]]]
                dict incr wanted [list $type [string tolower $gate] {*}$ends]
            }
        }
    }
    set problems {}
    foreach {have want what} [list $found $wanted missing $wanted $found "not in the wiring"] {
        dict for {device n} $want {
            set m [expr {[dict exists $have $device] ? [dict get $have $device] : 0}]
            if {$m < $n} { lappend problems [format "%s on %s between %s and %s %s" {*}$device $what] }
        }
    }
    if {[llength $problems]} { error "gdi: $cell in $path does not match its wiring: [join $problems {, }]" }
    return $count
}

# List the kinds of PMOS in a schematic: sorted {model length} pairs
proc gdi::pmos_kinds {path cell} {
    set kinds {}
    foreach device [devices $path $cell] {
        lassign $device name type gate drain source body model length
        if {$type eq "pmos"} { lappend kinds [list $model [expr {double($length)}]] }
    }
    lsort -unique $kinds
}

# Check that every PMOS of a schematic is of one kind, {model length}
proc gdi::check_pmos {path cell kind} {
    set kinds [pmos_kinds $path $cell]
    if {$kinds ne [list $kind]} { error "gdi: $cell in $path has PMOS [join [lmap k $kinds {join $k { of L }}] {, }], not [join $kind { of L }]" }
    return $kind
}

# Give a netlist's text with every hvt PMOS turned into another model and length. Any
# other PMOS, or one without exactly one length, fails, and so does a netlist without PMOS.
proc gdi::retype {text model length} {
    set lines {}
    set count 0
    foreach line [split [string map [list "\n+" " "] $text] \n] {
        set words [regexp -all -inline {\S+} $line]
        if {[string match -nocase {[xm]*} [lindex $words 0]] && [string match -nocase *pfet* [lindex $words 5]]} {
            set name [lindex $words 0]
            if {[lindex $words 5] ne "sky130_fd_pr__pfet_01v8_hvt"} { error "gdi: $name is a [lindex $words 5], not an hvt PMOS" }
            if {[regsub -all -nocase {(\s)l=\S+} $line "\\1l=$length" line] != 1} { error "gdi: $name has no single length" }
            regsub {sky130_fd_pr__pfet_01v8_hvt} $line $model line
            incr count
        }
        lappend lines $line
    }
    if {!$count} { error "gdi: the netlist has no PMOS to retype" }
    join $lines \n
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

# Write the deck of one cell at one corner
proc gdi::deck {corner cell netlist ports kit models sequence {step_ps ""}} {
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

    append d "\n* Read every node [join $reads_ns {, }] ns after each change (the start of the source ramp)\n"
    set index 0
    foreach change [changes $sequence] {
        incr index
        lassign $change k j
        foreach time $reads_ns {
            set at [format %g [expr {$index * $hold_ns + $time}]]
            foreach node $nodes {
                append d "meas tran [figure $time $k $j $node] find [probe $node $ports] at=${at}n\n"
            }
        }
    }

    # An option set here changes the defaults that each later op or tran copies when it
    # starts, so the ops at another gmin must follow the transient, never precede it.
    dict for {set gmin} [op_sets] {
        if {$gmin eq "default"} {
            append d "\n* Solve the operating point of every state at the default gmin\n"
        } else {
            append d "\n* Solve the operating point of every state at gmin $gmin\n"
            append d "option gmin=$gmin\n"
        }
        for {set k 0} {$k < 8} {incr k} {
            foreach input $inputs {
                set level [expr {[dict get [bits $k] $input] ? $vdd : 0}]
                append d "alter v[string tolower $input] dc = $level\n"
            }
            append d "op\n"
            foreach node $nodes {
                set name [figure $set $k "" $node]
                append d "let $name = [probe $node $ports]\nprint $name\n"
            }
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
            if {[regexp {^(t[0-9p]+_[0-9]+_[0-9]+|dc[a-z]*_[0-9]+)_} $name]} { lappend problems "line $n: $name is not a figure of this run" }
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

# Turn one corner's figures into readings: dicts time k j node pct high weak (high 1 where
# the node should be high, weak 1 where the wiring passes its level weakly). Transient times
# are in ns; the operating points have time dc and j "".
proc gdi::readings {values vdd sequence wiring} {
    variable reads_ns
    variable nodes
    set out {}
    foreach change [changes $sequence] {
        lassign $change k j
        set nets [logic $k $wiring]
        foreach time $reads_ns {
            foreach node $nodes {
                lappend out [reading $time $k $j $node [dict get $values [figure $time $k $j $node]] $vdd $nets]
            }
        }
    }
    concat $out [dc_readings $values $vdd $wiring dc]
}

# Turn the operating points of one set from op_sets into readings of time dc
proc gdi::dc_readings {values vdd wiring set} {
    variable nodes
    if {![dict exists [op_sets] $set]} { error "gdi: $set is not a set of operating points" }
    set out {}
    for {set k 0} {$k < 8} {incr k} {
        set nets [logic $k $wiring]
        foreach node $nodes {
            lappend out [reading dc $k "" $node [dict get $values [figure $set $k "" $node]] $vdd $nets]
        }
    }
    return $out
}

# Make one reading from a level in volts and the nets of its state
proc gdi::reading {time k j node volts vdd nets} {
    lassign [dict get $nets $node] high weak
    dict create time $time k $k j $j node $node pct [expr {100.0 * $volts / $vdd}] high $high weak $weak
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
    if {[regexp {^t([0-9]+(?:p[0-9]+)?)_([0-7])_([0-7])_(.+)$} $name -> time k j node]} {
        return "$k<-$j [expr {$node in {sum cout} ? [string toupper $node] : $node}] at [string map {p .} $time] ns"
    }
    if {[regexp {^(dc[a-z]*)_([0-7])_(.+)$} $name -> set k node] && [dict exists [op_sets] $set]} {
        set gmin [dict get [op_sets] $set]
        set at [expr {$set eq "dc" ? "DC" : $gmin eq "default" ? "DC, default gmin" : "DC, gmin $gmin"}]
        return "$k [expr {$node in {sum cout} ? [string toupper $node] : $node}] at $at"
    }
    error "gdi: $name is not a figure name"
}

# Compare every DC level with its check at the second gmin: dict pct name unsettled, the
# largest move in % of vdd and its figure (the first wins a tie), and {k node level check}
# in % of vdd for every level that moves by more than gmin_limit_pct. A level or check
# that is missing or not a number fails.
proc gdi::gmin_check {values vdd} {
    variable nodes
    variable gmin_limit_pct
    set most -1
    set at ""
    set unsettled {}
    for {set k 0} {$k < 8} {incr k} {
        foreach node $nodes {
            set pair {}
            foreach set {dc dccheck} {
                set name [figure $set $k "" $node]
                if {![dict exists $values $name]} { error "gdi: no figure $name to check the DC levels by" }
                set volts [dict get $values $name]
                if {![string is double -strict $volts]} { error "gdi: $name is not a level: '$volts'" }
                lappend pair [expr {100.0 * $volts / $vdd}]
            }
            lassign $pair level check
            set moved [expr {abs($check - $level)}]
            if {$moved > $most} { set most $moved; set at [figure dc $k "" $node] }
            if {$moved > $gmin_limit_pct} { lappend unsettled [list $k $node $level $check] }
        }
    }
    dict create pct $most name $at unsettled $unsettled
}

# Give the stderr log beside a stdout log, where it exists
proc gdi::err_of {log} {
    set path [file rootname $log].err
    expr {[file exists $path] ? $path : ""}
}

# Read every corner's log: dict corner -> readings. A corner without a log fails.
proc gdi::collect {corners logs sequence wiring} {
    set names [figures $sequence]
    set data {}
    set problems {}
    foreach corner $corners {
        set name [dict get $corner name]
        if {![dict exists $logs $name]} { lappend problems "no results at corner $name"; continue }
        set log [dict get $logs $name]
        if {[catch {readings [read_figures $log $names [err_of $log]] [dict get $corner vdd] $sequence $wiring} result]} {
            lappend problems $result
            continue
        }
        dict set data $name $result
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

# Format one reading for a table cell: level and state, bold where it misses, and marked
# where it is a DC level that the gmin check found not settled
proc gdi::cell_text {reading {gmin_check {}}} {
    set state [dict get $reading k]
    if {[dict get $reading j] ne ""} { append state "<-[dict get $reading j]" }
    if {[unsettled $reading $gmin_check]} { append state ", not settled" }
    set level [format %.1f [dict get $reading pct]]
    if {[miss $reading]} { set level "**$level**" }
    return "$level ($state)"
}

# Tell whether a reading is a DC level that a gmin check found not settled
proc gdi::unsettled {reading gmin_check} {
    if {[dict get $reading time] ne "dc" || ![dict size $gmin_check]} { return 0 }
    foreach entry [dict get $gmin_check unsettled] {
        lassign $entry k node
        if {$k == [dict get $reading k] && $node eq [dict get $reading node]} { return 1 }
    }
    return 0
}

# Give the result of a gmin check for a table: "pct% (label)", and how many levels are not settled
proc gdi::gmin_text {gmin_check} {
    set text [format "%.2f%% (%s)" [dict get $gmin_check pct] [figure_label [dict get $gmin_check name]]]
    set count [llength [dict get $gmin_check unsettled]]
    if {$count} { append text ", $count not settled" }
    return $text
}

# List the levels of a gmin check that are not settled, as "k node level and check"
proc gdi::unsettled_text {gmin_check} {
    lassign [gmin_names] level check
    join [lmap entry [dict get $gmin_check unsettled] {
        lassign $entry k node from to
        format "%s %s %.1f at %s and %.1f at %s" $k $node $from $level $to $check
    }] {, }
}

# Give the two gmins as written on the page
proc gdi::gmin_names {} {
    set sets [op_sets]
    list [dict get $sets dc] [dict get $sets dccheck]
}

# Name a time for the page
proc gdi::time_name {time} {
    expr {$time eq "dc" ? "DC" : "$time ns"}
}

# Count the readings that miss the swing
proc gdi::misses {readings} {
    llength [lmap r $readings {expr {[miss $r] ? $r : [continue]}}]
}

# Give the lowest and highest of some readings as "low (label) to high (label)", each
# marked where a gmin check found it not settled
proc gdi::span {readings {gmin_check {}}} {
    if {![llength $readings]} { return none }
    set parts {}
    foreach which {lowest highest} {
        set r [extreme $readings $which]
        set tag [lrange [label $r] 0 1]
        if {[unsettled $r $gmin_check]} { append tag ", not settled" }
        lappend parts [format "%.1f (%s)" [dict get $r pct] $tag]
    }
    join $parts " to "
}

# Count the inner-node readings at DC that miss the swing, and name their nodes
proc gdi::inner_misses {readings} {
    variable nodes
    set inner [lrange $nodes 2 end]
    set all [select $readings dc $inner]
    set missed [lmap r $all {expr {[miss $r] ? [dict get $r node] : [continue]}}]
    set text "[llength $missed] of [llength $all]"
    if {[llength $missed]} {
        append text " ([join [lmap node $inner {expr {$node in $missed ? "`$node`" : [continue]}}] {, }])"
    }
    return $text
}

# Give the largest step change of one run for a table: "pct% (label)"
proc gdi::step_text {step_error} {
    lassign $step_error pct name
    format "%.2f%% (%s)" $pct [figure_label $name]
}

# Write the table of a wiring's nodes: the elements, the levels and the weak states
proc gdi::node_table {wiring} {
    set p "| node | made by | level in states 0-7 | weak in states |\n|---|---|---|---|\n"
    dict for {node elements} $wiring {
        set weak {}
        set levels {}
        for {set k 0} {$k < 8} {incr k} {
            lassign [dict get [logic $k $wiring] $node] level w
            lappend levels $level
            if {$w} { lappend weak $k }
        }
        set name [expr {$node in {SUM COUT} ? $node : "`$node`"}]
        append p "| $name | [describe $elements] | [join $levels {}] | [expr {[llength $weak] ? [join $weak {, }] : "none"}] |\n"
    }
    return $p
}

# Write the tables of one cell at one corner
proc gdi::corner_section {title corner readings step_error check_step_ps gmin_check} {
    variable nodes
    variable reads_ns
    variable gmin_limit_pct
    set times [concat $reads_ns dc]
    set outputs {SUM COUT}
    set inner [lrange $nodes 2 end]
    set p [format "\n## Levels of %s at %s\n\n" $title [dict get $corner name]]
    append p [format "Process %s, %.2f V, %g C. " [dict get $corner process] [dict get $corner vdd] [dict get $corner temp]]
    lassign $step_error pct name
    append p [format "With a %d ps step limit, no reading moved by more than %.2f%% of vdd (%s).\n" \
        $check_step_ps $pct [figure_label $name]]
    lassign [gmin_names] level check
    append p [format "From gmin %s to %s, no DC level moved by more than %.2f%% of vdd (%s).\n" \
        $level $check [dict get $gmin_check pct] [figure_label [dict get $gmin_check name]]]
    set count [llength [dict get $gmin_check unsettled]]
    if {$count} {
        append p "[expr {$count == 1 ? "One DC level moved" : "$count DC levels moved"}] by more than $gmin_limit_pct% of vdd\n"
        append p "and [expr {$count == 1 ? "is" : "are"}] not settled by gmin: [unsettled_text $gmin_check].\n"
    }

    # count the output misses
    append p "\n| output readings | taken | missing the swing |\n|---|---|---|\n"
    foreach time $times {
        set all [select $readings $time $outputs]
        set when [expr {$time eq "dc" ? "at DC" : "$time ns after a change"}]
        append p "| $when | [llength $all] | [misses $all] |\n"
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
                append row " [expr {[llength $some] ? [cell_text [worst $some] $gmin_check] : "none"}] |"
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

# Write the row cells of output misses at every time: " n | n | ... |"
proc gdi::miss_cells {readings} {
    variable reads_ns
    set row ""
    foreach time [concat $reads_ns dc] {
        append row " [misses [select $readings $time {SUM COUT}]] |"
    }
    return $row
}

# Write the head of a table with one column per time between other columns
proc gdi::time_head {first {last {}}} {
    variable reads_ns
    set columns [concat $first [lmap time [concat $reads_ns dc] {time_name $time}] $last]
    return "| [join $columns { | }] |\n|[string repeat ---| [llength $columns]]\n"
}

# Write fa_gdi_1 and fa_gdifull_1 side by side
proc gdi::beside_section {run data} {
    set p "\n## fa_gdi_1 beside fa_gdifull_1\n\n"
    append p "At each time after a change a cell gives 112 output readings (SUM and COUT after each of the\n"
    append p "56 changes), and 16 at DC. The table counts those that miss the swing, and the inner-node\n"
    append p "readings at DC (7 nodes in 8 states) that miss it.\n\n"
    append p [time_head {cell corner} {{inner nodes at DC}}]
    foreach bench [dict get $run benches] {
        if {[dict get $bench group] ne "cell"} continue
        foreach corner [dict get $run corners] {
            set readings [dict get $data [dict get $bench key] [dict get $corner name]]
            append p "| [dict get $bench title] | [dict get $corner name] |[miss_cells $readings] [inner_misses $readings] |\n"
        }
    }
    return $p
}

# Write the worst reading of some nodes at every time, one row per bench and corner
proc gdi::worst_rows {run data group nodes first} {
    variable reads_ns
    set p ""
    foreach bench [dict get $run benches] {
        if {[dict get $bench group] ne $group} continue
        foreach corner [dict get $run corners] {
            set readings [dict get $data [dict get $bench key] [dict get $corner name]]
            set name [dict get $bench $first]
            set row "| [expr {$group eq "pmos" ? "`$name`" : $name}] | [dict get $corner name] |"
            foreach time [concat $reads_ns dc] {
                append row " [label [worst [select $readings $time $nodes]]] |"
            }
            append p "$row\n"
        }
    }
    return $p
}

# Write the forms of fa_gdifull_1, read on their schematics
proc gdi::forms_section {run data} {
    variable nodes
    set p "\n## Forms of fa_gdifull_1 (schematic)\n\n"
    append p "The 26-transistor form is the schematic of `fa_gdifull_1`. Each 24-transistor form drops\n"
    append p "one partner pair from it. The devices of every form are checked against its wiring, one\n"
    append p "for one, before it runs. The forms ran on the bench above, from their schematics, in the run\n"
    append p "of this page (`[dict get $run command]`, commit [dict get $run commit]).\n\n"
    append p "| form | subcircuit | netlist | dropped | transistors |\n|---|---|---|---|---|\n"
    foreach bench [dict get $run benches] {
        if {[dict get $bench group] ne "form"} continue
        set dropped [expr {[llength [dict get $bench pair]] ? "[dict get $bench what] ([join [dict get $bench pair] {, }])" : "none"}]
        append p "| [dict get $bench name] | `[dict get $bench cell]` | `[dict get $bench netlist]` | $dropped | [dict get $bench devices] |\n"
    }

    append p "\nThe output misses are counted of 112 readings at each time after a change and of 16 at DC,\n"
    append p "and the inner-node readings of 56 at DC. The step check gives the largest change of any\n"
    append p "reading in a second run with a [dict get $run check_step_ps] ps step limit, and the gmin check the\n"
    append p "largest move of any DC level from gmin [join [gmin_names] { to }], both in % of vdd.\n\n"
    append p [time_head {form corner} {{inner nodes at DC} {step check} {gmin check}}]
    foreach bench [dict get $run benches] {
        if {[dict get $bench group] ne "form"} continue
        foreach corner [dict get $run corners] {
            set name [dict get $corner name]
            set key [dict get $bench key]
            set readings [dict get $data $key $name]
            append p "| [dict get $bench name] | $name |[miss_cells $readings] [inner_misses $readings] |"
            append p " [step_text [dict get $run step_errors $key $name]] | [gmin_text [dict get $run gmin_checks $key $name]] |\n"
        }
    }

    append p "\nThe worst output reading at each time, the one furthest from its rail, as k<-j node level\n"
    append p "in % of vdd (k node level at DC):\n\n"
    append p [time_head {form corner}]
    append p [worst_rows $run $data form {SUM COUT} name]
    append p "\nThe worst inner-node reading at each time:\n\n"
    append p [time_head {form corner}]
    append p [worst_rows $run $data form [lrange $nodes 2 end] name]
    return $p
}

# Select the weak 1s (high 1) or weak 0s (high 0) of the inner nodes at DC
proc gdi::weak_levels {readings high} {
    variable nodes
    lmap r [select $readings dc [lrange $nodes 2 end] $high] {expr {[dict get $r weak] ? $r : [continue]}}
}

# Write the gmin checks of every netlist, and the weak levels of fa_gdi_1 at the default
# gmin beside those at the first gmin
proc gdi::gmin_section {run data} {
    variable gmin_limit_pct
    lassign [gmin_names] level check
    set p "\n## DC levels and gmin\n\n"
    append p "Every operating point on this page was solved at gmin $level and again at $check, after the\n"
    append p "transient, and every DC level in the tables above is the one at $level. A level that moves by\n"
    append p "more than $gmin_limit_pct% of vdd between the two is not settled by gmin. "

    # gather the unsettled levels
    set most {}
    set rows {}
    foreach bench [dict get $run benches] {
        foreach corner [dict get $run corners] {
            set name [dict get $corner name]
            set gmin_check [dict get $run gmin_checks [dict get $bench key] $name]
            if {![llength $most] || [dict get $gmin_check pct] > [dict get [lindex $most 2] pct]} {
                set most [list [dict get $bench title] $name $gmin_check]
            }
            foreach entry [dict get $gmin_check unsettled] {
                lassign $entry k node from to
                lappend rows [format "| %s | %s | %s | `%s` | %.1f | %.1f |" [dict get $bench title] $name $k $node $from $to]
            }
        }
    }
    if {![llength $most]} { error "gdi: no gmin check to report" }
    lassign $most title name gmin_check
    append p [format "The largest move of any DC level is\n%.2f%% of vdd (%s, %s, %s).\n" \
        [dict get $gmin_check pct] $title $name [figure_label [dict get $gmin_check name]]]
    if {[llength $rows]} {
        append p "\nThese DC levels are not settled by gmin (levels in % of vdd):\n\n"
        append p "| netlist read as | corner | state | node | gmin $level | gmin $check |\n|---|---|---|---|---|---|\n"
        append p "[join $rows \n]\n"
    } else {
        append p "Every DC level is settled by gmin.\n"
    }

    # compare the weak levels of fa_gdi_1 with the default gmin
    append p "\nThe weak levels of `fa_gdi_1` were also solved at ngspice's default gmin (1e-12 S). The\n"
    append p "table gives the lowest and highest DC level of its weak 1s and weak 0s on the inner nodes\n"
    append p "at each gmin, in % of vdd.\n\n"
    append p "| netlist read as | corner | weak 1s, default gmin | weak 1s, gmin $level | weak 0s, default gmin | weak 0s, gmin $level |\n"
    append p "|---|---|---|---|---|---|\n"
    set count 0
    foreach bench [dict get $run benches] {
        if {[dict get $bench cell] ne "fa_gdi_1"} continue
        foreach corner [dict get $run corners] {
            set name [dict get $corner name]
            set key [dict get $bench key]
            set default [dict get $run defaults $key $name]
            set readings [dict get $data $key $name]
            set gmin_check [dict get $run gmin_checks $key $name]
            append p "| [dict get $bench title] | $name | [span [weak_levels $default 1]] | [span [weak_levels $readings 1] $gmin_check] |"
            append p " [span [weak_levels $default 0]] | [span [weak_levels $readings 0] $gmin_check] |\n"
            incr count
        }
    }
    if {!$count} { error "gdi: no netlist of fa_gdi_1 to compare at the default gmin" }
    return $p
}

# Write the PMOS types of fa_gdi_1, read on its schematic
proc gdi::pmos_section {run data} {
    variable nodes
    set inner [lrange $nodes 2 end]
    set p "\n## PMOS type of fa_gdi_1 (schematic)\n\n"
    append p "The template allows only `sky130_fd_pr__pfet_01v8_hvt` in a cell, so this section is a study\n"
    append p "of the schematic alone. The schematic of `fa_gdi_1` ran as drawn, and again with every PMOS\n"
    append p "turned into another type at that type's shortest length, with the NMOS devices unchanged.\n"
    append p "The runs are part of the run of this page (`[dict get $run command]`, commit\n"
    append p "[dict get $run commit]), on the bench above.\n\n"
    append p "| PMOS | L (um) | netlist | transistors |\n|---|---|---|---|\n"
    foreach bench [dict get $run benches] {
        if {[dict get $bench group] ne "pmos"} continue
        lassign [dict get $bench pmos] model length
        append p "| `$model` | [format %g $length] | `[dict get $bench netlist]` | [dict get $bench devices] |\n"
    }

    append p "\nA weak 1 is a high level that an NMOS passes, directly or through a multiplexer, and a weak 0\n"
    append p "a low level that a PMOS passes. The states of each are in the first table of this page. The\n"
    append p "table gives the output misses, the step check and the gmin check as in the forms section,\n"
    append p "and the lowest and highest DC level of the weak 1s and of the weak 0s on the inner nodes,\n"
    append p "in % of vdd.\n\n"
    append p [time_head {PMOS corner} {{weak 1s at DC} {weak 0s at DC} {step check} {gmin check}}]
    foreach bench [dict get $run benches] {
        if {[dict get $bench group] ne "pmos"} continue
        foreach corner [dict get $run corners] {
            set name [dict get $corner name]
            set key [dict get $bench key]
            set readings [dict get $data $key $name]
            set gmin_check [dict get $run gmin_checks $key $name]
            append p "| `[lindex [dict get $bench pmos] 0]` | $name |[miss_cells $readings]"
            append p " [span [weak_levels $readings 1] $gmin_check] | [span [weak_levels $readings 0] $gmin_check] |"
            append p " [step_text [dict get $run step_errors $key $name]] | [gmin_text $gmin_check] |\n"
        }
    }

    append p "\nThe worst output reading at each time:\n\n"
    append p [time_head {PMOS corner}]
    append p [worst_rows $run $data pmos {SUM COUT} model]
    return $p
}

# Write the page
proc gdi::page {run data sequence} {
    variable wirings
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
    variable gmin_limit_pct
    set corners [dict get $run corners]
    set benches [dict get $run benches]
    foreach bench $benches {
        foreach corner $corners {
            if {![dict exists $data [dict get $bench key] [dict get $corner name]]} {
                error "gdi: no readings of [dict get $bench key] at [dict get $corner name]"
            }
            foreach part {gmin_checks defaults} what {{gmin check} {levels at the default gmin}} {
                if {![dict exists $run $part [dict get $bench key] [dict get $corner name]]} {
                    error "gdi: no $what of [dict get $bench key] at [dict get $corner name]"
                }
            }
        }
    }
    dict set run check_step_ps $check_step_ps

    set p "<!-- Generated by study/gdi_levels.tcl; rebuild with: make doc/study/gdi-levels.md -->\n"
    append p "# GDI levels\n\n"
    append p "`fa_gdi_1` is the 18-transistor hybrid full adder of Hasan et al., \"Full-swing and scalable\n"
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
    append p "The state k is 4 A + 2 B + CIN. A level is weak where every device that passes it is an NMOS\n"
    append p "passing a 1 or a PMOS passing a 0, or passes a weak level on.\n\n"
    append p [node_table [dict get $wirings fa_gdi_1]]

    append p "\n`fa_gdifull_1` is the full-swing form of the same adder, with 26 transistors. It keeps the\n"
    append p "B_bar inverter, the GDI cells on A and the two GDI multiplexers on CIN, and adds a partner\n"
    append p "wherever a GDI device would pass a weak level. A partner is a pass device of the other type\n"
    append p "that conducts in those states and passes the same level at full swing. XNOR is a static\n"
    append p "inverter of XOR, and the output inverters are not skewed. No node passes a weak level:\n\n"
    append p [node_table [dict get $wirings fa_gdifull_1]]

    # testbench
    append p "\n## Testbench\n\n"
    append p "The bench places a cell as it sits in a row:\n\n"
    append p "- The cell's netlist has VPWR and VPB at vdd and VGND and VNB at ground.\n"
    append p "- Each input (A, B, CIN) is driven by a kit `$driver`, extracted with R and C, from an ideal\n"
    append p "  source with $ramp_ps ps ramps. An ideal source on the cell itself would hide the load, because\n"
    append p "  GDI inputs feed diffusion (B is the N input of the XNOR cell, for example).\n"
    append p "- Each output (SUM, COUT) drives one kit `$load`, as the cascade benches load their sums.\n"
    append p "- The models are the kit's combined library at the corner's process.\n\n"
    append p "An extracted netlist carries the wiring and the diffusion of the layout. A schematic (CDL)\n"
    append p "gives each transistor its width and length alone, and the kit's models then take no drain or\n"
    append p "source area, so its nodes carry gate capacitance only. Every figure from a schematic is named\n"
    append p "as such.\n\n"
    append p "One transient per corner and netlist walks the [llength $sequence] states\n"
    append p "[join $sequence { }],\n"
    append p "which take each of the [llength [changes $sequence]] ordered changes between the 8 states exactly once.\n"
    append p "Each state is held $hold_ns ns, and every node is read [join [lrange $reads_ns 0 end-1] {, }] and [lindex $reads_ns end] ns after each change,\n"
    append p "timed from the start of the source ramp, so the buffer's delay is inside those times. The\n"
    append p "characteriser's shortest window ends near 0.5 ns, signoff's `logic` check reads at\n"
    append p "0.9 x max(2 ns, 4 x delay + 5 x transition), about 1.8 ns for a fast cell, and the cascade\n"
    append p "rows read at 10 ns. An operating point of each state gives the DC level, the level after\n"
    append p "infinite time. Inner nodes are read on the net of their schematic name.\n\n"
    lassign [gmin_names] level check
    append p "At DC a weak node is held by subthreshold and leakage currents alone. ngspice adds its minimum\n"
    append p "conductance (gmin, 1e-12 S by default) across every device junction, so at the default a weak\n"
    append p "node's DC level follows that conductance as well as the devices. The operating points are\n"
    append p "therefore solved at gmin $level, which gives the DC level, and again at $check. A DC level that\n"
    append p "moves by more than $gmin_limit_pct% of vdd between the two is not settled by gmin, and is marked\n"
    append p "\"not settled\" where it is given. The gmin is set in the control block after the transient,\n"
    append p "because ngspice copies its options into each analysis when that analysis starts. The\n"
    append p "transient therefore keeps the default gmin. Each state is also solved at the default gmin,\n"
    append p "before the others, for comparison with earlier figures.\n\n"
    append p "The transient step is at most $max_step_ps ps, with `.option $options`. The charge tolerance\n"
    append p "is lowered from ngspice's default of 1e-14 C, because with the default the step control does\n"
    append p "not follow the charge on nodes of a few fF. To bound the step error, every transient is run a\n"
    append p "second time with a $check_step_ps ps limit, and the largest change of any reading is given with\n"
    append p "the levels.\n\n"
    append p "Levels are in % of vdd. They are set against the swing of the cascade rows (high at least\n"
    append p "$high_pct, low at most $low_pct) only to list the misses, and this page passes or fails nothing.\n"

    # run
    append p "\n## Run\n\n"
    append p "| item | value |\n|---|---|\n"
    append p "| command | `[dict get $run command]` |\n"
    append p "| date | [dict get $run date] |\n"
    append p "| commit | [dict get $run commit] |\n"
    append p "| simulator | [dict get $run ngspice], one thread, batch mode |\n"
    append p "| output | `build/study/gdi-levels/NETLIST/CORNER/`: `deck.sp`, `deck.log` (stdout), `deck.err` (stderr), and the check run in `check/` |\n"
    foreach corner $corners {
        append p [format "| corner %s | %s, %.2f V, %g C |\n" [dict get $corner name] [dict get $corner process] [dict get $corner vdd] [dict get $corner temp]]
    }
    append p "| wall time | [dict get $run wall] s for [dict get $run runs] ngspice runs, [dict get $run jobs] at once |\n"

    append p "\nThe netlists, each named by its SHA-1:\n\n"
    append p "| netlist | SHA-1 | read as |\n|---|---|---|\n"
    foreach entry [dict get $run netlists] {
        lassign $entry path sha users
        if {![regexp {^[0-9a-f]{40}$} $sha]} { error "gdi: the netlist $path has no SHA-1" }
        append p "| `$path` | `$sha` | [join $users {, }] |\n"
    }

    append p "\nThe wall time of each transient and of its check run, with [dict get $run jobs] runs at once:\n\n"
    append p "| netlist read as | [join [lmap corner $corners {dict get $corner name}] { | }] |\n"
    append p "|---|[string repeat ---| [llength $corners]]\n"
    foreach bench $benches {
        set row "| [dict get $bench title] |"
        foreach corner $corners {
            lassign [dict get $run seconds [dict get $bench key] [dict get $corner name]] main check
            append row " $main s (check run $check s) |"
        }
        append p "$row\n"
    }
    foreach bench $benches {
        if {[dict get $bench group] eq "cell" && ![dict get $bench extracted]} {
            append p "\nThis page was made from `[dict get $bench netlist]`, not from the extracted `[dict get $bench cell]`,\n"
            append p "so its figures of `[dict get $bench cell]` hold for that netlist alone.\n"
        }
    }
    append p "\nYou rebuild this page with `make doc/study/gdi-levels.md`, which first extracts `fa_gdi_1`,\n"
    append p "`fa_gdifull_1` and the two kit cells where needed. It is not part of CI. To try another netlist\n"
    append p "of a cell, such as the schematic before the layout exists, you can pass it after the page:\n"
    append p "`tclsh study/gdi_levels.tcl OUTPUT.md fa_gdifull_1=cells/fa_gdifull_1/fa_gdifull_1.cdl`.\n"

    # cells
    append p [beside_section $run $data]
    foreach bench $benches {
        if {[dict get $bench group] ne "cell"} continue
        foreach corner $corners {
            set name [dict get $corner name]
            append p [corner_section [dict get $bench title] $corner [dict get $data [dict get $bench key] $name] \
                [dict get $run step_errors [dict get $bench key] $name] $check_step_ps \
                [dict get $run gmin_checks [dict get $bench key] $name]]
        }
    }

    # schematic studies
    append p [forms_section $run $data]
    append p [pmos_section $run $data]
    append p [gmin_section $run $data]

    # context
    append p "\n## Context\n\n"
    append p "The second review's schematic probe (Probes: GDI swing and TG ripple timing, Case 1) found the\n"
    append p "same weak levels on the schematic of `fa_gdi_1`, with estimated diffusion, no wiring, ideal\n"
    append p "inputs, 100 ns holds and 11 of the changes. Its sizing (a), which this cell keeps for the\n"
    append p "B_bar inverter and the pass devices but not for the output inverters' NMOS (0.65 um there),\n"
    append p "gave a lowest output high of 33.7% at tt and 62.8% at ss 10 ns after a change, 94.9% and\n"
    append p "98.9% after 99 ns, and full swing at DC. It ran with ngspice's default charge tolerance, which\n"
    append p "this study does not use for the reason given under Testbench. Those figures come from another\n"
    append p "netlist and bench and are context only. On this page's bench the lowest output high of\n"
    append p "`fa_gdi_1` 10 ns after a change is\n"
    set here {}
    foreach corner $corners {
        set name [dict get $corner name]
        set low [worst [select [dict get $data fa_gdi_1 $name] 10 {SUM COUT} 1]]
        lappend here [format "%.1f%% at %s (%s in %s<-%s)" [dict get $low pct] $name [dict get $low node] [dict get $low k] [dict get $low j]]
    }
    append p "[join $here { and }].\n\n"
    append p "The design review's review of results (L4) reports a schematic probe on a rougher bench, in\n"
    append p "which the 26-transistor form of `fa_gdifull_1` missed no output at 10 ns at tt and ss, and\n"
    append p "every 24-transistor form missed 4 to 13 outputs. The SKAFA architecture (Known risks) reports\n"
    append p "that the outputs of `fa_gdi_1` with `pfet_01v8` passed at both corners, and that its\n"
    append p "NMOS-passed weak 1s sat at 77-83% of vdd at DC with any PMOS type. Those DC levels were solved\n"
    append p "at ngspice's default gmin, and the section on DC levels and gmin sets this bench's weak levels\n"
    append p "at the default beside those at [lindex [gmin_names] 0]. Where those figures and this page differ, the figures of\n"
    append p "this page's bench stand.\n\n"
    append p "The paper ranks its cell against other full adders. That ranking is context only and sets no\n"
    append p "mark here.\n"

    # limits
    append p "\n## Limits\n\n"
    append p "A transient level depends on the state before the change and on how long that state was\n"
    append p "held. Here every state before a change was held $hold_ns ns, so a weak node may not have crept\n"
    append p "as far as it would in a slower clock. The one exception is state [lindex $sequence 0] before the first\n"
    append p "change, which starts from its operating point. The creep is subthreshold conduction and\n"
    append p "depends strongly on temperature, and no cold corner was run.\n\n"
    append p "The schematic figures hold for the schematics alone. Without drain and source areas their\n"
    append p "nodes carry no junction capacitance or junction leakage, and no wiring, so a drawn cell can\n"
    append p "settle more slowly. The lvt PMOS runs at L 0.35 um, its shortest, so it differs from the\n"
    append p "other types in length as well as in threshold.\n\n"
    append p "A DC level solved at gmin [lindex [gmin_names] 0] still holds that conductance across every junction, and the\n"
    append p "check at [lindex [gmin_names] 1] shows how far it moves the level. The transient readings keep the default gmin\n"
    append p "of 1e-12 S, so a weak node's transient level holds the pull of that conductance as well.\n"
    return $p
}

# Give a path under root relative to it, any other path as it is
proc gdi::relative {root path} {
    set parts [file split [file normalize $path]]
    set top [file split [file normalize $root]]
    if {[lrange $parts 0 [llength $top]-1] eq $top} { return [file join {*}[lrange $parts [llength $top] end]] }
    return $path
}

# List the netlists to run: the cells from the given netlists, then the forms of
# fa_gdifull_1 and the PMOS types of fa_gdi_1 on their schematics. Each is a dict with
# key, group (cell, form or pmos), title, cell, netlist, schematic, wiring and func.
proc gdi::benches {netlists} {
    variable wirings
    variable forms
    variable pmos_types
    set benches {}

    # add the cells
    dict for {cell wiring} $wirings {
        if {![dict exists $netlists $cell]} { error "gdi: no netlist of $cell" }
        set netlist [dict get $netlists $cell]
        set schematic [file join cells $cell $cell.cdl]
        set extracted [expr {$netlist eq [file join build extracted $cell.spice]}]
        set title [expr {$extracted ? $cell : $netlist eq $schematic ? "$cell (schematic)" : "$cell (`$netlist`)"}]
        lappend benches [dict create key $cell group cell title $title cell $cell netlist $netlist \
            schematic $schematic extracted $extracted wiring $wiring func [file join cells $cell $cell.func]]
    }
    foreach cell [dict keys $netlists] {
        if {![dict exists $wirings $cell]} { error "gdi: $cell is not a cell of this study" }
    }

    # add the forms of fa_gdifull_1
    foreach form $forms {
        set bench [dict merge $form [dict create key form-[dict get $form name] group form \
            title "form [dict get $form name] (schematic)" \
            wiring [reduce [dict get $wirings fa_gdifull_1] [dict get $form drop]] \
            func cells/fa_gdifull_1/fa_gdifull_1.func]]
        dict set bench schematic [dict get $bench netlist]
        lappend benches $bench
    }

    # add the PMOS types of fa_gdi_1, the drawn one on the schematic itself
    set drawn cells/fa_gdi_1/fa_gdi_1.cdl
    foreach type $pmos_types {
        set model [dict get $type model]
        set length [dict get $type length]
        set short [string map {sky130_fd_pr__ ""} $model]
        set key pmos-$short
        set bench [dict create key $key group pmos title "fa_gdi_1 with $short (schematic)" cell fa_gdi_1 \
            model $model pmos [list $model [expr {double($length)}]] wiring [dict get $wirings fa_gdi_1] \
            func cells/fa_gdi_1/fa_gdi_1.func]
        if {$type eq [lindex $pmos_types 0]} {
            dict set bench netlist $drawn
        } else {
            dict set bench netlist [file join build study gdi-levels $key fa_gdi_1.cdl]
            dict set bench source $drawn
        }
        dict set bench schematic [dict get $bench netlist]
        lappend benches $bench
    }
    return $benches
}

# Read the command line: OUTPUT.md ?CELL=NETLIST ...?, each cell's netlist by default the
# extracted one. Gives {out netlists command}.
proc gdi::arguments {root argv} {
    variable wirings
    if {![llength $argv] || [string match *=* [lindex $argv 0]]} { error "gdi: no page to write" }
    set out [file normalize [lindex $argv 0]]
    set netlists {}
    set given {}
    dict for {cell wiring} $wirings { dict set netlists $cell [file join $root build extracted $cell.spice] }
    foreach arg [lrange $argv 1 end] {
        if {![regexp {^([^=]+)=(.+)$} $arg -> cell path] || ![dict exists $wirings $cell]} {
            error "gdi: '$arg' is not CELL=NETLIST for a cell of [join [dict keys $wirings] { or }]"
        }
        if {$cell in $given} { error "gdi: the netlist of $cell is given twice" }
        lappend given $cell
        dict set netlists $cell [file normalize $path]
    }
    set command "tclsh study/gdi_levels.tcl [join $argv]"
    set made [expr {$out eq [file join $root doc study gdi-levels.md]}]
    dict for {cell path} $netlists {
        if {$path ne [file join $root build extracted $cell.spice]} { set made 0 }
    }
    if {$made} { set command "make doc/study/gdi-levels.md" }
    return [list $out $netlists $command]
}

# Run every netlist at every corner and write the page
proc gdi::run {root out netlists command} {
    variable max_step_ps
    variable check_step_ps
    variable jobs
    cd $root
    set netlists [dict map {cell path} $netlists {relative $root $path}]
    set limits [file join signoff skafa.limits.toml]
    set corners [corners::read $limits]
    set models [file join $::env(PDK_ROOT) sky130A libs.tech combined sky130.lib.spice]
    if {![file readable $models]} { error "gdi: cannot read the models $models" }

    # write the retyped schematics
    set benches {}
    foreach bench [benches $netlists] {
        dict set bench folder [file join build study gdi-levels [dict get $bench key]]
        if {[dict exists $bench source]} {
            lassign [dict get $bench pmos] model length
            file mkdir [dict get $bench folder]
            set f [open [dict get $bench netlist] w]
            puts $f "* Generated by study/gdi_levels.tcl from [dict get $bench source], every PMOS a $model of L [format %g $length] um"
            puts -nonewline $f [retype [libread::slurp [dict get $bench source]] $model $length]
            close $f
        }
        lappend benches $bench
    }

    # check the netlists
    puts "checking the netlists"
    set kit [kit_netlists [file join build extracted reference]]
    set checked {}
    set users {}
    foreach bench $benches {
        set cell [dict get $bench cell]
        set netlist [dict get $bench netlist]
        set ports [vlog::ports $netlist $cell]
        connections $ports
        check_nets $netlist $cell
        check_function [dict get $bench func] $ports [dict get $bench wiring]
        dict set bench ports $ports
        dict set bench devices [check_devices [dict get $bench schematic] $cell [dict get $bench wiring]]
        if {[dict exists $bench pmos]} { check_pmos $netlist $cell [dict get $bench pmos] }
        dict lappend users $netlist [dict get $bench title]
        puts "  [dict get $bench key]: $cell in $netlist, [dict get $bench devices] transistors"
        lappend checked $bench
    }
    set benches $checked
    dict for {kitcell path} $kit { dict lappend users $path "`$kitcell` on every bench" }
    set listed [dict values [dict map {path names} $users {list $path [digest $path] $names}]]
    set sequence [sequence 8]
    puts "  [check_sequence $sequence 8] changes: [join $sequence]"

    # write the decks, forms first, each check run in its check folder
    set folders {}
    foreach group {form pmos cell} {
        foreach bench $benches {
            if {[dict get $bench group] ne $group} continue
            foreach corner $corners {
                set folder [file join [dict get $bench folder] [dict get $corner name]]
                foreach {where step} [list $folder $max_step_ps [file join $folder check] $check_step_ps] {
                    file mkdir $where
                    set f [open [file join $where deck.sp] w]
                    puts -nonewline $f [deck $corner [dict get $bench cell] [dict get $bench netlist] [dict get $bench ports] \
                        $kit $models $sequence $step]
                    close $f
                    file copy -force [file join [file dirname $models] spinit] [file join $where .spiceinit]
                    file delete [file join $where deck.log] [file join $where deck.err]
                    lappend folders $where
                }
            }
        }
    }

    # simulate and read
    set date [clock format [clock seconds] -format "%Y-%m-%d %H:%M UTC" -gmt 1]
    set start [clock seconds]
    puts "simulating [llength $benches] netlists at [llength $corners] corners, each with a check run"
    set seconds [simulate $folders]
    set wall [expr {[clock seconds] - $start}]
    puts "reading the levels"
    set names [figures $sequence]
    set data {}
    set errors {}
    set gmin_checks {}
    set defaults {}
    set times {}
    foreach bench $benches {
        set key [dict get $bench key]
        set logs {}
        foreach corner $corners {
            dict set logs [dict get $corner name] [file join [dict get $bench folder] [dict get $corner name] deck.log]
        }
        dict set data $key [collect $corners $logs $sequence [dict get $bench wiring]]
        foreach corner $corners {
            set name [dict get $corner name]
            set folder [file join [dict get $bench folder] $name]
            set values [read_figures [file join $folder deck.log] $names [file join $folder deck.err]]
            set reference [read_figures [file join $folder check deck.log] $names [file join $folder check deck.err]]
            dict set errors $key $name [step_error $values $reference [dict get $corner vdd]]
            dict set gmin_checks $key $name [gmin_check $values [dict get $corner vdd]]
            dict set defaults $key $name [dc_readings $values [dict get $corner vdd] [dict get $bench wiring] dcdefault]
            dict set times $key $name [list [format %.0f [dict get $seconds $folder]] [format %.0f [dict get $seconds [file join $folder check]]]]
            set outputs [lmap r [dict get $data $key $name] {expr {[dict get $r node] in {SUM COUT} ? $r : [continue]}}]
            puts [format "  %s at %s: %d output misses, step check %s, gmin check %s" $key $name [misses $outputs] \
                [step_text [dict get $errors $key $name]] [gmin_text [dict get $gmin_checks $key $name]]]
        }
    }

    set run [dict create command $command date $date commit [study::commit $root $out] ngspice [ngspice_version] \
        netlists $listed corners $corners benches $benches step_errors $errors gmin_checks $gmin_checks \
        defaults $defaults seconds $times wall $wall runs [llength $folders] jobs $jobs]
    set page [page $run $data $sequence]
    file mkdir [file dirname $out]
    set f [open $out.tmp w]
    puts -nonewline $f $page
    close $f
    file rename -force $out.tmp $out
    puts "wrote $out"
}

if {[info exists argv0] && [file tail $argv0] eq "gdi_levels.tcl"} {
    set root [file dirname $gdi_here]
    if {[catch {gdi::arguments $root $argv} parsed]} {
        puts stderr $parsed
        puts stderr "usage: tclsh study/gdi_levels.tcl OUTPUT.md ?CELL=NETLIST ...?"
        exit 2
    }
    if {[catch {gdi::run $root {*}$parsed} err]} {
        puts stderr $err
        exit 1
    }
}
