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

# Give the netlist expressions of the edge times, in seconds, from the slew and load params
# and the window params tset0 (s) and tset1 (s/F)
proc deck::times {} {
    variable start_ns
    set tr {(slew/0.6)}
    set tset {(tset0+tset1*load)}
    set t1 [expr {$start_ns * 1e-9}]
    return [dict create tr $tr tset $tset t1 $t1 \
        t2 "($t1+$tr+$tset)" tstop "($t1+2*($tr+$tset))"]
}

# Give the first window's params of a drive: {tset0 tset1}
proc deck::first_window {drive} {
    variable settle_ns
    variable settle_ns_per_pf
    list [expr {$settle_ns * 1e-9}] [expr {$settle_ns_per_pf * 1e-9 / 1e-12 / $drive}]
}

# Give the length of each edge's window in seconds, as the netlist computes it
proc deck::window {slew load tset0 tset1} {
    expr {$slew / 0.6 + $tset0 + $tset1 * $load}
}

# Give the times in seconds at which the output levels are read: t2 (l1) and tlast (l2)
proc deck::level_times {slew load tset0 tset1} {
    variable start_ns
    variable tlast_gap
    set window [window $slew $load $tset0 $tset1]
    set t1 [expr {$start_ns * 1e-9}]
    list [expr {$t1 + $window}] [expr {$t1 + 2 * $window - $tlast_gap}]
}

# Write the circuit: models, the cell, ideal supplies, a ramp source per input, a load per output
proc deck::circuit {cell netlist models corner ports inputs outputs} {
    set vdd [dict get $corner vdd]
    set times [times]
    set d "* $cell characterisation, [dict get $corner name]\n"
    append d ".lib \"$models\" [dict get $corner process]\n"
    append d ".include \"[file normalize $netlist]\"\n"
    append d ".temp [dict get $corner temp]\n"
    append d ".option noinit klu method=gear reltol=1e-3 chgtol=1e-16 trtol=0.15\n"
    append d ".param vdd=$vdd slew=1e-11 load=5e-16 [join [lmap n {tset0 tset1} v [first_window [drive $cell]] {string cat $n = $v}]]\n"
    dict for {name value} $times { append d ".param $name={$value}\n" }
    foreach input [string tolower $inputs] { append d ".param lo_$input=0 hi_$input=0\n" }
    append d "\n* supplies\n"
    foreach {name level} {VPWR vdd VPB vdd VGND 0 VNB 0} {
        if {$name ni $ports} { error "deck: $cell has no $name port" }
        append d "V$name $name 0 {$level}\n"
    }
    append d "\n* inputs: low-high-low ramps, or held\n"
    foreach input $inputs {
        set lo "{lo_[string tolower $input]}"; set hi "{hi_[string tolower $input]}"
        append d "V$input $input 0 pwl(0 $lo {t1} $lo {t1+tr} $hi {t2} $hi {t2+tr} $lo)\n"
    }
    append d "\n* loads\n"
    foreach output $outputs { append d "CL$output $output 0 {load}\n" }
    append d "\nXDUT [join $ports] $cell\n.end\n"
    return $d
}

# Write the commands that set a held input vector (dict input -> 0/1) and one switching input
proc deck::state {inputs values switching vdd} {
    set c ""
    foreach input $inputs {
        set name [string tolower $input]
        if {$input eq $switching} {
            append c "alterparam lo_$name = 0\nalterparam hi_$name = $vdd\n"
        } else {
            set level [expr {[dict get $values $input] ? $vdd : 0}]
            append c "alterparam lo_$name = $level\nalterparam hi_$name = $level\n"
        }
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

# Write the transients of one state over slew and load points; each opens with "@job ID slew load".
# Slews are unrolled because the window follows the slew: windows maps each slew to its
# {tset0 tset1}. The first step is a twentieth of the ramp (2 to 20 ps), the largest a
# twentieth of a window; the tight truncation tolerance (trtol) keeps the edges fine.
# Each transient's plot is destroyed after its measures, because kept plots slow
# every later transient.
proc deck::loop {id input values inputs arcs vdd windows loads} {
    variable tlast_gap
    set times [times]
    set c [state $inputs $values $input $vdd]
    lassign [measures $input $arcs $vdd] meas names
    dict for {slew window} $windows {
        lassign $window tset0 tset1
        set step [expr {min(2e-11, max(2e-12, $slew / 0.6 / 20.0))}]
        append c "alterparam slew = $slew\nalterparam tset0 = $tset0\nalterparam tset1 = $tset1\n"
        append c "foreach load $loads\nalterparam load = \$load\nreset\n"

        # keep the nutmeg copies of the edge times equal to the netlist's, in the
        # const plot, because every transient opens a new plot and hides the last one's
        append c "setplot const\n"
        dict for {name value} $times {
            set value [string map [list slew $slew load \$load tset0 $tset0 tset1 $tset1] $value]
            append c "let $name = $value\n"
        }
        append c "let tlast = tstop-$tlast_gap\nlet tmax = tstop/40\n"
        append c "echo @job $id $slew \$load\ntran $step \$&tstop 0 \$&tmax\n$meas\necho @end $id\ndestroy all\nend\n"
    }
    return [list $c $names]
}

# Write the leakage commands: every input vector held, an operating point each
proc deck::leakage {inputs vdd} {
    set c ""
    foreach bits [fn::vectors [llength $inputs]] {
        set values [fn::vector $inputs $bits]
        append c [state $inputs $values "" $vdd]
        append c "reset\nop\necho @leak [join $bits ""]\nprint vvpwr#branch\nprint vvpb#branch\necho @end leak\n"
    }
    return $c
}
