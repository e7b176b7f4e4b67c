# Chain against per-stage timing

set chain_here [file dirname [file normalize [info script]]]
source [file join [file dirname $chain_here] benches cascade.tcl]
source [file join [file dirname $chain_here] char corners.tcl]
source [file join $chain_here run.tcl]

namespace eval chain {
    variable driver {sky130_fd_sc_hd__buf_1 A X}
    variable load {sky130_fd_sc_hd__inv_1 A Y}
    variable stage_counts {4 8}

    # The bench's carry-in is a linear ramp from 0 to 100%, and both Liberty files
    # measure slew from 20% to 80% with no derating, so STA gets 60% of the ramp
    variable slew_fraction 0.6

    # Largest gap between the sum of the stage delays and STA's own arrival at the
    # last carry: 0.01 ps, or 1e-6 of the sum where that is more, because OpenSTA keeps
    # delays in single precision. A larger gap means an edge was followed wrongly.
    variable sum_tolerance_ps 0.01
    variable sum_tolerance_fraction 1e-6
}

proc chain::slew_ps {} {
    variable slew_fraction
    expr {$slew_fraction * $cascade::ramp_ps}
}

# Read the adder's polarity from its schematic, as the bench writer does
proc chain::polarity {root cell} {
    set here [pwd]
    cd $root
    try {
        cascade::polarity $cell
    } finally {
        cd $here
    }
}

proc chain::outputs {inverting} {
    expr {$inverting ? {COUT_N SUM_N} : {COUT SUM}}
}

proc chain::edge {level} {
    expr {$level ? "rise" : "fall"}
}

# Give each stage's carry-in and carry-out edges while stage 0's carry-in moves to level
proc chain::edges {inverting stages level} {
    set out {}
    for {set k 0} {$k < $stages} {incr k} {
        lassign [cascade::levels $inverting $k $level] carry_in carry
        lappend out [list [edge $carry_in] [edge $carry]]
    }
    return $out
}

proc chain::module {cell stages} {
    return cascade${stages}_$cell
}

# Write the bench's chain as a structural netlist: buf_1 driver, the stages, inv_1 loads
proc chain::netlist {cell stages inverting} {
    variable driver
    variable load
    if {![string is integer -strict $stages] || $stages < 1} {
        error "chain: the stage count must be a whole number from 1, not '$stages'"
    }
    lassign [outputs $inverting] carry sum
    lassign $driver driver_cell driver_in driver_out
    lassign $load load_cell load_in load_out

    set v "// [module $cell $stages]: written by study/chain.tcl for OpenSTA, after benches/cascade.tcl\n"
    append v "module [module $cell $stages] (cin);\n"
    append v "    input cin;\n"
    set nets {}
    for {set k 0} {$k <= $stages} {incr k} { lappend nets c$k }
    for {set k 0} {$k < $stages} {incr k} { lappend nets s$k }
    append v "    wire [join $nets {, }];\n"

    # Drive stage 0's carry-in
    append v "    $driver_cell driver (.$driver_in\(cin), .$driver_out\(c0));\n"

    # Tie A and B as the bench does
    for {set k 0} {$k < $stages} {incr k} {
        set ab [expr {$inverting && $k % 2 == 1 ? {1'b0 1'b1} : {1'b1 1'b0}}]
        lassign $ab a b
        append v "    $cell stage$k (.A($a), .B($b), .CIN(c$k), .$carry\(c[expr {$k + 1}]), .$sum\(s$k));\n"
    }

    # Load every sum and the last carry
    for {set k 0} {$k < $stages} {incr k} {
        append v "    $load_cell load_s$k (.$load_in\(s$k), .$load_out\());\n"
    }
    append v "    $load_cell load_c$stages (.$load_in\(c$stages), .$load_out\());\n"
    append v "endmodule\n"
    return $v
}

# Write the OpenSTA commands. They print raw figures only, in ps, one per line:
#   stage K FROM-EDGE TO-EDGE SENSE SLEW-IN DELAY SLEW-OUT
#   arrival NET EDGE VALUE
proc chain::sta_script {libs netlist cell stages inverting} {
    lassign [outputs $inverting] carry
    set s "# [module $cell $stages]: written by study/chain.tcl\n"
    append s "proc fail {message} { puts \"error: \$message\"; exit 1 }\n"
    append s "if {\[catch {\n"

    # Read the libraries and the netlist
    foreach lib $libs {
        append s "    read_liberty [list $lib]\n"
    }
    append s "    read_verilog [list $netlist]\n"
    append s "    link_design [module $cell $stages]\n"
    append s "    set_cmd_units -time ps -capacitance fF\n"

    # Apply the bench's ramp
    append s "    set_input_transition [slew_ps] \[get_ports cin\]\n"
    append s "    set_input_delay 0 \[get_ports cin\]\n"

    # Update the timing before any property is read, because this OpenSTA (3.1.0) crashes
    # on get_property arrival_max_rise when nothing has updated it
    append s "    sta::find_timing\n"

    # Print every stage's carry arc. The sense is the one under the tied A and B, which
    # the Liberty's own timing_sense ignores.
    set indices {}
    for {set k 0} {$k < $stages} {incr k} { lappend indices $k }
    append s "    foreach k {$indices} {\n"
    append s "        set arcs \[get_timing_edges -from stage\$k/CIN -to stage\$k/$carry\]\n"
    append s "        if {\[llength \$arcs\] != 1} { fail \"stage\$k has \[llength \$arcs\] arcs from CIN to $carry\" }\n"
    append s "        set arc \[lindex \$arcs 0\]\n"
    append s "        set sense \[sta::Edge_sim_timing_sense \$arc\]\n"
    append s "        foreach {from to} {rise rise fall fall rise fall fall rise} {\n"
    append s "            puts \"stage \$k \$from \$to \$sense \[get_property \[get_pins stage\$k/CIN\] slew_max_\$from\]\
\[get_property \$arc delay_max_\$to\] \[get_property \[get_pins stage\$k/$carry\] slew_max_\$to\]\"\n"
    append s "        }\n"
    append s "    }\n"

    # Print the arrivals at the chain's ends
    append s "    foreach net {c0 c$stages} pin {stage0/CIN load_c$stages/A} {\n"
    append s "        foreach edge {rise fall} {\n"
    append s "            puts \"arrival \$net \$edge \[get_property \[get_pins \$pin\] arrival_max_\$edge\]\"\n"
    append s "        }\n"
    append s "    }\n"
    append s "} message\]} { fail \$message }\n"
    append s "puts done\n"
    return $s
}

# Run OpenSTA on one thread and return what it printed
proc chain::run_sta {script} {
    if {[auto_execok sta] eq ""} { error "chain: OpenSTA (sta) is not on the PATH" }
    if {[catch {exec sta -no_init -no_splash -threads 1 -exit $script 2>@1} out]} {
        error "chain: sta failed on $script:\n$out"
    }
    if {[lindex [split [string trimright $out] \n] end] ne "done"} {
        error "chain: sta did not finish $script:\n$out"
    }
    return $out
}

proc chain::sums_agree {sum span} {
    variable sum_tolerance_ps
    variable sum_tolerance_fraction
    expr {abs($span - $sum) <= max($sum_tolerance_ps, $sum_tolerance_fraction * abs($sum))}
}

proc chain::finite {value} {
    expr {[string is double -strict $value] && ![catch {expr {abs($value) < 1e30}} small] && $small}
}

# Follow both edges of stage 0's carry-in through what STA printed: a dict with, for
# each chain edge (rise, fall), stage delays, slews, the sum and STA's own arrivals
proc chain::read_sta {out stages inverting} {
    set arcs {}
    set arrivals {}
    foreach line [split $out \n] {
        set words [regexp -all -inline {\S+} $line]
        switch -- [lindex $words 0] {
            stage {
                if {[llength $words] != 8} { error "chain: unread STA line: $line" }
                lassign $words - k from to sense slew_in delay slew_out
                dict set arcs $k $from $to [dict create sense $sense slew_in $slew_in delay $delay slew_out $slew_out]
            }
            arrival {
                if {[llength $words] != 4} { error "chain: unread STA line: $line" }
                lassign $words - net edge value
                dict set arrivals $net $edge $value
            }
            done - "" {}
            default { error "chain: unread STA line: $line" }
        }
    }

    set result {}
    foreach level {1 0} {
        set chain_edge [edge $level]
        set sum 0.0
        set rows {}
        set k 0
        foreach pair [edges $inverting $stages $level] {
            lassign $pair from to
            if {![dict exists $arcs $k $from $to]} { error "chain: STA printed no arc for stage$k, CIN $from to carry $to" }
            set arc [dict get $arcs $k $from $to]
            set expected [expr {$from eq $to ? "positive_unate" : "negative_unate"}]
            if {[dict get $arc sense] ne $expected} {
                error "chain: STA gives stage$k a [dict get $arc sense] carry arc under the bench's A and B, not $expected"
            }
            foreach key {slew_in delay slew_out} {
                if {![finite [dict get $arc $key]]} {
                    error "chain: STA gives stage$k no $key for CIN $from to carry $to: [dict get $arc $key]"
                }
            }
            set delay [dict get $arc delay]
            set sum [expr {$sum + $delay}]
            lappend rows [dict create stage $k from $from to $to slew_in [dict get $arc slew_in] \
                delay $delay slew_out [dict get $arc slew_out]]
            incr k
        }

        # Check the sum against the last carry's arrival
        set last [lindex $pair 1]
        foreach {net net_edge} [list c0 $chain_edge c$stages $last] {
            if {![dict exists $arrivals $net $net_edge]} { error "chain: STA printed no $net_edge arrival at $net" }
            set value [dict get $arrivals $net $net_edge]
            if {![finite $value]} { error "chain: STA finds no path to a $net_edge at $net (arrival $value)" }
        }
        set span [expr {[dict get $arrivals c$stages $last] - [dict get $arrivals c0 $chain_edge]}]
        if {$sum <= 0} { error "chain: STA gives the chain with CIN $chain_edge no delay ($sum ps)" }
        if {![sums_agree $sum $span]} {
            error "chain: with CIN $chain_edge, the stage delays add to $sum ps but STA's arrivals span $span ps"
        }
        dict set result $chain_edge [dict create stages $rows sum $sum last $last]
    }
    return $result
}

# Split one CSV line: fields may be quoted, with "" for a quote
proc chain::csv_fields {line} {
    set fields {}
    set rest $line
    while 1 {
        if {[regexp {^"((?:[^"]|"")*)"(,|$)(.*)$} $rest -> field sep rest]} {
            lappend fields [string map {{""} {"}} $field]
        } elseif {[regexp {^([^,"]*)(,|$)(.*)$} $rest -> field sep rest]} {
            lappend fields $field
        } else {
            error "chain: unread CSV field in: $line"
        }
        if {$sep eq ""} { return $fields }
    }
}

# Read a signoff spec/values.csv: a dict ROW -> WHERE -> {value unit netlist}
proc chain::read_values {path} {
    if {![file readable $path]} { error "chain: cannot read $path" }
    set f [open $path]
    set lines [split [string trimright [read $f] \n] \n]
    close $f
    set header [csv_fields [lindex $lines 0]]
    foreach name {row where value unit} {
        if {$name ni $header} { error "chain: $path has no column '$name' in its header: [lindex $lines 0]" }
    }
    set netlist_column [lsearch -exact $header netlist]

    set values {}
    set n 1
    foreach line [lrange $lines 1 end] {
        incr n
        if {[string trim $line] eq ""} { error "chain: $path:$n: blank line" }
        set fields [csv_fields $line]
        if {[llength $fields] != [llength $header]} {
            error "chain: $path:$n: [llength $fields] fields, not [llength $header]: $line"
        }
        set record {}
        foreach name $header value $fields { dict set record $name $value }
        set row [dict get $record row]
        set where [dict get $record where]
        if {[dict exists $values $row $where]} { error "chain: $path:$n: $row at $where is given twice" }
        set netlist [expr {$netlist_column < 0 ? "" : [lindex $fields $netlist_column]}]
        dict set values $row $where [list [dict get $record value] [dict get $record unit] $netlist]
    }
    if {[dict size $values] == 0} { error "chain: $path holds no figures" }
    return $values
}

# Give one delay figure in ps and the netlist it was simulated on. Where is the corner,
# followed by the parameters of a run of signoff sim --at (tt_025C_1v80 read=100n).
proc chain::figure {values row where} {
    if {![dict exists $values $row $where]} { error "chain: no figure $row at $where" }
    lassign [dict get $values $row $where] value unit netlist
    if {$unit ne "ps"} { error "chain: $row at $where is in '$unit', not ps" }
    if {![finite $value] || $value <= 0} { error "chain: $row at $where is not a delay: '$value'" }
    list $value $netlist
}

# Fail early on a Liberty file without the cell, with a plain message
proc chain::require_cell {lib cell} {
    if {![file readable $lib]} { error "chain: cannot read $lib" }
    set f [open $lib]
    set text [read $f]
    close $f
    if {![regexp "cell\\s*\\(\\s*\"?[string map {. \\.} $cell]\"?\\s*\\)" $text]} {
        error "chain: $lib has no cell $cell"
    }
}

proc chain::libraries {root corner} {
    set own [file join $root lib skafa__$corner.lib]
    set kit [file join $::env(PDK_ROOT) sky130A libs.ref sky130_fd_sc_hd lib sky130_fd_sc_hd__$corner.lib]
    list $own $kit
}

# Time one chain with OpenSTA in folder; a netlist text given replaces the bench's chain
proc chain::timing {root cell stages corner folder {text ""}} {
    variable driver
    variable load
    set inverting [polarity $root $cell]
    set libs [libraries $root $corner]
    lassign $libs own kit
    require_cell $own $cell
    foreach kit_cell [list [lindex $driver 0] [lindex $load 0]] { require_cell $kit $kit_cell }
    if {$text eq ""} { set text [netlist $cell $stages $inverting] }

    # Write the netlist and the commands
    set name [module $cell $stages]
    file mkdir $folder
    set netlist [file join $folder $name.v]
    set script [file join $folder $name.sta]
    set f [open $netlist w]
    puts -nonewline $f $text
    close $f
    set f [open $script w]
    puts -nonewline $f [sta_script $libs $netlist $cell $stages $inverting]
    close $f

    read_sta [run_sta $script] $stages $inverting
}

# Set one chain's STA timing beside the bench's figures
proc chain::measure {root cell stages corner values {at ""}} {
    # Read the simulated figures first, so that a missing one costs no STA run
    set name [module $cell $stages]
    set where [string trim "$corner $at"]
    set simulated {}
    foreach edge {rise fall} {
        dict set simulated $edge [figure $values ${name}_chain_cin_$edge $where]
    }

    set timed [timing $root $cell $stages $corner [file join $root build chain-sta $corner]]
    dict create cell $cell stages $stages corner $where sta $timed simulated $simulated
}

proc chain::ps {value} { format %.1f $value }

# Print one chain's stages: delay and carry-in slew for each carry edge
proc chain::stage_table {measured} {
    set timed [dict get $measured sta]
    set t "| stage | carry rising (ps) | its CIN slew (ps) | carry falling (ps) | its CIN slew (ps) |\n"
    append t "|---|---|---|---|---|\n"
    set by_stage {}
    foreach chain_edge {rise fall} {
        foreach row [dict get $timed $chain_edge stages] {
            dict set by_stage [dict get $row stage] [dict get $row to] $row
        }
    }
    dict for {k rows} $by_stage {
        set cells [list $k]
        foreach to {rise fall} {
            lappend cells [ps [dict get $rows $to delay]] [ps [dict get $rows $to slew_in]]
        }
        append t "| [join $cells { | }] |\n"
    }
    foreach chain_edge {rise fall} {
        append t "| sum, CIN $chain_edge | [ps [dict get $timed $chain_edge sum]] (last carry\
[dict get $timed $chain_edge last]) | | | |\n"
    }
    return $t
}

# Set every chain's simulated delay beside its STA sum
proc chain::summary {measured_list} {
    set t "| chain | corner | netlist | CIN | simulated (ps) | STA (ps) | simulated / STA |\n"
    append t "|---|---|---|---|---|---|---|\n"
    foreach measured $measured_list {
        foreach edge {rise fall} {
            lassign [dict get $measured simulated $edge] simulated netlist
            set timed [dict get $measured sta $edge sum]
            append t "| `[module [dict get $measured cell] [dict get $measured stages]]` | [dict get $measured corner]\
| $netlist | $edge | [ps $simulated] | [ps $timed] | [format %#.3g [expr {$simulated / $timed}]] |\n"
        }
    }
    return $t
}

proc chain::usage {} {
    return "usage: tclsh study/chain.tcl VALUES.csv CELL... \[--stages 4,8\] \[--corners CORNER,...\] \[--at NAME=VALUE\]"
}

proc chain::main {argv} {
    variable stage_counts
    set root [file dirname [file dirname [file normalize [info script]]]]
    set stage_list $stage_counts
    set corner_list {}
    set at ""
    set positional {}

    # Read the options
    while {[llength $argv]} {
        set argv [lassign $argv word]
        switch -- $word {
            --stages { set argv [lassign $argv value]; set stage_list [split $value ,] }
            --corners { set argv [lassign $argv value]; set corner_list [split $value ,] }
            --at { set argv [lassign $argv at] }
            default {
                if {[string match -* $word]} { error "chain: unknown option $word\n[usage]" }
                lappend positional $word
            }
        }
    }
    if {[llength $positional] < 2} { error [usage] }
    set cells [lassign $positional values_path]
    if {![llength $corner_list]} {
        set corner_list [lmap c [corners::read [file join $root signoff skafa.limits.toml]] { dict get $c name }]
    }
    set values [read_values $values_path]

    # Time every chain and print its stages
    puts "commit [study::commit $root], values from $values_path, input ramp [slew_ps] ps (20-80%)"
    set measured_list {}
    foreach cell $cells {
        foreach stages $stage_list {
            foreach corner $corner_list {
                puts "\n[module $cell $stages] at [string trim "$corner $at"]"
                set measured [measure $root $cell $stages $corner $values $at]
                puts -nonewline [stage_table $measured]
                lappend measured_list $measured
            }
        }
    }

    # Print the chains against their simulated delays
    puts "\n[summary $measured_list]"
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {chain::main $argv} message]} {
        puts stderr $message
        exit 1
    }
}
