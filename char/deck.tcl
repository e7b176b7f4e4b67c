# Characterisation deck and control scripts

namespace eval deck {
    # Index: the kit's 7 slews, loads from 0.0005 pF to 0.0741677 pF per unit of drive
    variable slews_ns {0.01 0.0230506 0.0531329 0.122474 0.282311 0.650743 1.5}
    variable load_min_pf 0.0005
    variable load_max_pf 0.0741677

    # First window after each input edge: ramp, then this much, then this per pF of
    # load per unit of drive. It holds two stages at ss; later windows are sized from it.
    variable settle_ns 3.0
    variable settle_ns_per_pf 150.0

    # Input edge of each transient
    variable start_ns 0.02

    # Run each transient past the window's end by this share of it, at least 1 ps,
    # because ngspice substitutes a time into a measure with six digits only
    variable overrun 1e-5

    # Lengthen a window whose output has not crossed or settled: by this factor, at most
    # this many times
    variable lengthen_factor 4
    variable lengthen_count 4

    # Leakage: the figure at the first gmin, which may move by this share at the second
    variable leakage_gmins {1e-18 1e-19}
    variable leakage_share 0.05
}

# Read the drive of a cell from its name (_1, _2, ...)
proc deck::drive {cell} {
    if {![regexp {_([0-9]+)$} $cell -> drive] || $drive < 1} {
        error "deck: cannot read a drive from the cell name $cell"
    }
    return $drive
}

# List the load index of a drive, geometric from the least to the greatest load
proc deck::loads_pf {drive} {
    variable load_min_pf
    variable load_max_pf
    set top [expr {$load_max_pf * $drive}]
    set loads {}
    for {set k 0} {$k < 7} {incr k} {
        lappend loads [format %.7g [expr {$load_min_pf * pow($top / $load_min_pf, $k / 6.0)}]]
    }
    return $loads
}

# Give the first window's params of a drive: {tset0 tset1}
proc deck::first_window {drive} {
    variable settle_ns
    variable settle_ns_per_pf
    list [expr {$settle_ns * 1e-9}] [expr {$settle_ns_per_pf * 1e-9 / 1e-12 / $drive}]
}

# Give a window's params lengthened once: {tset0 tset1}
proc deck::lengthen {tset0 tset1} {
    variable lengthen_factor
    list [format %.6g [expr {$tset0 * $lengthen_factor}]] [format %.6g [expr {$tset1 * $lengthen_factor}]]
}

# Give the length of each edge's window in seconds
proc deck::window {slew load tset0 tset1} {
    expr {$slew / 0.6 + $tset0 + $tset1 * $load}
}

# Give the times of one edge's transient in seconds: the input ramps at t1 over tr
# (the full ramp, whose 20-80% part is the slew), the window ends at t2, where the
# output level is read, and the transient stops at tstop, just after it
proc deck::times {slew load tset0 tset1} {
    variable start_ns
    variable overrun
    set t1 [expr {$start_ns * 1e-9}]
    set t2 [expr {$t1 + [window $slew $load $tset0 $tset1]}]
    dict create t1 $t1 tr [expr {$slew / 0.6}] t2 $t2 tstop [expr {$t2 + max(1e-12, $overrun * $t2)}]
}

# Give the time in seconds at which an output level is read
proc deck::read_time {slew load tset0 tset1} {
    dict get [times $slew $load $tset0 $tset1] t2
}

# Write the circuit: the corner's models file, the cell, ideal supplies, a source per
# input and a load per output. The control commands set every source and load with
# alter, so the circuit is never parsed again.
proc deck::circuit {cell netlist models corner ports inputs outputs} {
    set vdd [dict get $corner vdd]
    set d "* $cell characterisation, [dict get $corner name]\n"
    append d ".include \"[file normalize $models]\"\n"
    append d ".include \"[file normalize $netlist]\"\n"
    append d ".temp [dict get $corner temp]\n"
    append d ".option noinit klu method=gear reltol=1e-3 chgtol=1e-16 trtol=0.15\n"
    append d "\n* supplies\n"
    foreach {name level} [list VPWR $vdd VPB $vdd VGND 0 VNB 0] {
        if {$name ni $ports} { error "deck: $cell has no $name port" }
        append d "V$name $name 0 $level\n"
    }
    append d "\n* inputs, set by alter\n"
    foreach input $inputs {
        append d "V$input $input 0 pwl(0 0 1e-9 0)\n"
    }
    append d "\n* loads, set by alter\n"
    foreach output $outputs { append d "CL$output $output 0 1e-15\n" }
    append d "\nXDUT [join $ports] $cell\n.end\n"
    return $d
}

# Format a time or level for a PWL vector
proc deck::num {value} { format %.9g $value }

# Write the commands that hold every input of a vector (dict input -> 0/1) except the
# switching one, whose ramps the point sets
proc deck::state {inputs values switching vdd} {
    set c ""
    foreach input $inputs {
        if {$input eq $switching} continue
        set level [expr {[dict get $values $input] ? $vdd : 0}]
        append c "alter @v[string tolower $input]\[pwl\] = \[ 0 $level 1e-9 $level \]\n"
    }
    return $c
}

# Write the measures of one state: edge 1 is the input rising, edge 2 falling, each in
# a transient of its own. arcs: list of {output sense}; returns {lines names}, lines
# holding one entry per edge of edges and names as {name meas-line}.
proc deck::measures {input arcs vdd {edges {1 2}}} {
    set half [format %.6g [expr {$vdd / 2.0}]]
    set v20 [format %.6g [expr {$vdd * 0.2}]]
    set v80 [format %.6g [expr {$vdd * 0.8}]]
    set in [string tolower $input]
    set blocks {}
    set names {}
    foreach edge $edges {
        if {$edge ni {1 2}} { error "deck: no input edge $edge" }
        set inedge [expr {$edge == 1 ? "rise" : "fall"}]
        set lines {}
        foreach arc $arcs {
            lassign $arc output sense
            set out [string tolower $output]
            set rising [expr {($edge == 1) == ($sense eq "positive_unate")}]
            set outedge [expr {$rising ? "rise" : "fall"}]
            lappend lines "meas tran d${edge}_$out trig v($in) val=$half td=\$&t1 $inedge=1 targ v($out) val=$half td=\$&t1 $outedge=1"
            if {$rising} {
                lappend lines "meas tran s${edge}_$out trig v($out) val=$v20 td=\$&t1 rise=1 targ v($out) val=$v80 td=\$&t1 rise=1"
            } else {
                lappend lines "meas tran s${edge}_$out trig v($out) val=$v80 td=\$&t1 fall=1 targ v($out) val=$v20 td=\$&t1 fall=1"
            }
            lappend lines "meas tran l${edge}_$out find v($out) at=\$&t2"
        }
        foreach kind {qi qp qb} source [list v$in vvpwr vvpb] {
            lappend lines "meas tran $kind$edge integ i($source) from=\$&t1 to=\$&t2"
        }
        foreach line $lines { lappend names [lindex $line 2] $line }
        lappend blocks [join $lines \n]
    }
    return [list $blocks $names]
}

# Give the loads of each transient of a point: a list of {loads outputs}, loads a dict
# output -> F and outputs the ones measured there. Each output is measured with every
# other output on the larger of the load and that output's floor (floors: dict output
# -> F), and outputs that see the same loads share a transient. The transient with
# every output on the load comes first.
proc deck::loadsets {outputs measured load floors} {
    set sets {}
    foreach output $measured {
        set loads {}
        foreach other $outputs {
            set l $load
            if {$other ne $output && [dict exists $floors $other] && [dict get $floors $other] > $load} {
                set l [dict get $floors $other]
            }
            dict set loads $other $l
        }
        dict lappend sets $loads $output
    }
    set alike [alike $outputs $load]
    set out {}
    set rest {}
    dict for {loads list} $sets {
        if {$loads eq $alike} { set out [list [list $loads $list]] } else { lappend rest [list $loads $list] }
    }
    concat $out $rest
}

# Give the loads with every output on the load: dict output -> F
proc deck::alike {outputs load} {
    set loads {}
    foreach output $outputs { dict set loads $output $load }
    return $loads
}

# Check whether a point's sets of loads (from deck::loadsets) differ from one transient
# with every output on the load
proc deck::loads_differ {sets outputs load} {
    expr {[llength $sets] > 1 || [lindex $sets 0 0] ne [alike $outputs $load]}
}

# Write the transients of one state at one point, inside "@job ID slew load" and
# "@end ID": the input rises from the operating point of the low state, then, in a
# transient of its own, falls from that of the high state, so every edge starts from
# a settled cell, as the tables mean and as signoff simulates them. edges and meas
# (one entry per edge, from deck::measures) may hold one edge alone. Where an output's
# floor lies above the load (floors, as deck::loadsets takes them), the outputs that
# see other loads are measured in a transient of their own, and the charges are read
# in the first. The first step is a twentieth of the ramp (2 to 20 ps), the largest a
# twentieth of the window; the tight truncation tolerance (trtol) keeps the edges fine.
# Each plot is destroyed after its measures, because kept plots slow every later
# transient.
proc deck::point {job inputs outputs vdd slew load window meas {edges {1 2}} {floors {}}} {
    lassign $window tset0 tset1
    set times [times $slew $load $tset0 $tset1]
    dict with times {}
    set step [expr {min(2e-11, max(2e-12, $tr / 20.0))}]
    set in [string tolower [dict get $job input]]
    set measured [lmap arc [dict get $job arcs] {lindex $arc 0}]
    set sets [loadsets $outputs $measured $load $floors]
    set split [loads_differ $sets $outputs $load]

    # set the side inputs and the loads
    set c [state $inputs [dict get $job values] [dict get $job input] $vdd]
    foreach output $outputs { append c "alter cl[string tolower $output] = $load\n" }

    # give the measures the edge times, in the const plot, because every transient
    # opens a new plot and hides the last one's vectors
    append c "setplot const\n"
    foreach name {t1 t2} { append c "let $name = [num [set $name]]\n" }

    # run the rising edge, then the falling one, each once per set of loads
    if {[llength $edges] != [llength $meas]} { error "deck: [llength $edges] edges with [llength $meas] measure lists" }
    append c "echo @job [dict get $job id] $slew $load\n"
    foreach edge $edges lines $meas {
        if {$edge ni {1 2}} { error "deck: no input edge $edge" }
        lassign [expr {$edge == 1 ? [list 0 $vdd] : [list $vdd 0]}] from to
        append c "alter @v$in\[pwl\] = \[ 0 $from [num $t1] $from [num [expr {$t1 + $tr}]] $to \]\n"
        set first 1
        foreach loadset $sets {
            lassign $loadset loads names
            set these $lines
            if {$split} {
                dict for {output l} $loads { append c "alter cl[string tolower $output] = $l\n" }
                set these [split_lines $lines $names $first]
            }
            append c "tran [num $step] [num $tstop] 0 [num [expr {($t2 - $t1) / 20.0}]]\n$these\ndestroy all\n"
            set first 0
        }
    }
    append c "echo @end [dict get $job id]\n"
    return $c
}

# Keep the measure lines of some outputs, and the charges where asked
proc deck::split_lines {lines outputs charges} {
    set keep [lmap o $outputs {string tolower $o}]
    set out {}
    foreach line [split $lines \n] {
        if {![regexp {^meas tran (\S+) } $line -> name]} { error "deck: not a measure line: $line" }
        if {[regexp {^[dsl][12]_(.+)$} $name -> output]} {
            if {$output in $keep} { lappend out $line }
        } elseif {[regexp {^q[ipb][12]$} $name]} {
            if {$charges} { lappend out $line }
        } else {
            error "deck: unknown measure $name"
        }
    }
    join $out \n
}

# Write the leakage commands: every input vector held, an operating point each at every
# gmin of the list, then back to ngspice's default for the transients
proc deck::leakage {inputs vdd gmins} {
    set c ""
    foreach gmin $gmins {
        append c "option gmin=$gmin\n"
        foreach bits [fn::vectors [llength $inputs]] {
            append c [state $inputs [fn::vector $inputs $bits] "" $vdd]
            append c "op\necho @leak [join $bits ""] $gmin\nprint vvpwr#branch\nprint vvpb#branch\necho @end leak\n"
        }
    }
    append c "option gmin=1e-12\n"
    return $c
}
