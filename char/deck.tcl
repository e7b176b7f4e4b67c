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

    # Edge of the first input change
    variable start_ns 0.02

    # Read the second level this long before tstop
    variable tlast_gap 1e-12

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

# Give the edge times of one point in seconds: the input rises at t1, falls at t2 and
# the transient ends at tstop; tr is the full ramp, whose 20-80% part is the slew
proc deck::times {slew load tset0 tset1} {
    variable start_ns
    variable tlast_gap
    set tr [expr {$slew / 0.6}]
    set window [window $slew $load $tset0 $tset1]
    set t1 [expr {$start_ns * 1e-9}]
    set t2 [expr {$t1 + $window}]
    set tstop [expr {$t1 + 2 * $window}]
    dict create t1 $t1 tr $tr t2 $t2 tstop $tstop tlast [expr {$tstop - $tlast_gap}]
}

# Give the times in seconds at which the output levels are read: t2 (l1) and tlast (l2)
proc deck::level_times {slew load tset0 tset1} {
    set times [times $slew $load $tset0 $tset1]
    list [dict get $times t2] [dict get $times tlast]
}

# Write the circuit: models, the cell, ideal supplies, a source per input and a load
# per output. The control commands set every source and load with alter, so the
# circuit is never parsed again.
proc deck::circuit {cell netlist models corner ports inputs outputs} {
    set vdd [dict get $corner vdd]
    set d "* $cell characterisation, [dict get $corner name]\n"
    append d ".lib \"$models\" [dict get $corner process]\n"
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

# Write the measures of one transient: input rises at t1 and falls at t2.
# arcs: list of {output sense}; returns {commands names}, names as {name meas-line}.
proc deck::measures {input arcs vdd} {
    set half [format %.6g [expr {$vdd / 2.0}]]
    set v20 [format %.6g [expr {$vdd * 0.2}]]
    set v80 [format %.6g [expr {$vdd * 0.8}]]
    set in [string tolower $input]
    set lines {}
    foreach arc $arcs {
        lassign $arc output sense
        set out [string tolower $output]
        foreach edge {1 2} from {t1 t2} inedge {rise fall} {
            set rising [expr {($edge == 1) == ($sense eq "positive_unate")}]
            set outedge [expr {$rising ? "rise" : "fall"}]
            lappend lines "meas tran d${edge}_$out trig v($in) val=$half td=\$&$from $inedge=1 targ v($out) val=$half td=\$&$from $outedge=1"
            if {$rising} {
                lappend lines "meas tran s${edge}_$out trig v($out) val=$v20 td=\$&$from rise=1 targ v($out) val=$v80 td=\$&$from rise=1"
            } else {
                lappend lines "meas tran s${edge}_$out trig v($out) val=$v80 td=\$&$from fall=1 targ v($out) val=$v20 td=\$&$from fall=1"
            }
        }
        lappend lines "meas tran l1_$out find v($out) at=\$&t2" "meas tran l2_$out find v($out) at=\$&tlast"
    }
    foreach edge {1 2} from {t1 t2} to {t2 tstop} {
        lappend lines "meas tran qi$edge integ i(v$in) from=\$&$from to=\$&$to"
        lappend lines "meas tran qp$edge integ i(vvpwr) from=\$&$from to=\$&$to"
        lappend lines "meas tran qb$edge integ i(vvpb) from=\$&$from to=\$&$to"
    }
    set names {}
    foreach line $lines {
        lappend names [lindex $line 2] $line
    }
    return [list [join $lines \n] $names]
}

# Write the transient of one state at one point; it opens with "@job ID slew load" and
# closes with "@end ID". The first step is a twentieth of the ramp (2 to 20 ps), the
# largest a fortieth of the transient; the tight truncation tolerance (trtol) keeps the
# edges fine. The plot is destroyed after its measures, because kept plots slow every
# later transient.
proc deck::point {job inputs outputs vdd slew load window meas} {
    lassign $window tset0 tset1
    set times [times $slew $load $tset0 $tset1]
    dict with times {}
    set step [expr {min(2e-11, max(2e-12, $tr / 20.0))}]
    set in [string tolower [dict get $job input]]

    # set the state, the ramps and the loads
    set c [state $inputs [dict get $job values] [dict get $job input] $vdd]
    append c "alter @v$in\[pwl\] = \[ 0 0 [num $t1] 0 [num [expr {$t1 + $tr}]] $vdd [num $t2] $vdd [num [expr {$t2 + $tr}]] 0 \]\n"
    foreach output $outputs { append c "alter cl[string tolower $output] = $load\n" }

    # give the measures the edge times, in the const plot, because every transient
    # opens a new plot and hides the last one's vectors
    append c "setplot const\n"
    foreach name {t1 t2 tstop tlast} { append c "let $name = [num [set $name]]\n" }

    append c "echo @job [dict get $job id] $slew $load\n"
    append c "tran [num $step] [num $tstop] 0 [num [expr {$tstop / 40.0}]]\n$meas\n"
    append c "echo @end [dict get $job id]\ndestroy all\n"
    return $c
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
