# Cascade bench writer

source [file join [file dirname [file dirname [file normalize [info script]]]] char verilog.tcl]

namespace eval cascade {
    variable inputs {A B CIN VGND VNB VPB VPWR}
    variable ramp_ps 100
    variable first_edge_ns 1
    variable second_edge_ns 12
    variable settle_ns 10
    variable step_ps 1
    variable max_step_ps 10

    # Give these adders' decks the carry-in ramp and the read time as .param, so that
    # signoff sim --at ramp=... or read=... can try another edge or a later read
    variable swept {fa_gdi_1}
}

# Read the polarity from the ports: 1 for an inverting adder (COUT_N, SUM_N), 0 for true outputs
proc cascade::polarity {cell} {
    variable inputs
    if {![regexp {^[a-z][a-z0-9_]*$} $cell]} { error "cascade: '$cell' is not a cell name" }
    set cdl [file join cells $cell $cell.cdl]
    if {![file readable $cdl]} { error "cascade: $cell has no schematic $cdl" }
    set ports [vlog::ports $cdl $cell]
    if {$ports eq [concat $inputs COUT SUM]} { return 0 }
    if {$ports eq [concat $inputs COUT_N SUM_N]} { return 1 }
    error "cascade: $cell has ports '$ports', not those of a full adder ($inputs, then COUT SUM or COUT_N SUM_N)"
}

# Give the levels of one stage (CIN, carry out, sum out) while stage 0's CIN is at level.
# An inverting chain takes inverted inputs at odd stages and gives inverted outputs at even ones.
proc cascade::levels {inverting stage level} {
    set inverted_in [expr {$inverting && $stage % 2 == 1}]
    set inverted_out [expr {$inverting && $stage % 2 == 0}]
    set carry_in [expr {$inverted_in ? !$level : $level}]
    set carry [expr {$inverted_out ? !$level : $level}]
    set sum [expr {$inverted_out ? $level : !$level}]
    list $carry_in $carry $sum
}

# Write the deck of a chain of stages copies of cell
proc cascade::deck {cell stages} {
    variable ramp_ps
    variable first_edge_ns
    variable second_edge_ns
    variable settle_ns
    variable step_ps
    variable max_step_ps
    variable swept
    if {![string is integer -strict $stages] || $stages < 1} {
        error "cascade: the stage count must be a whole number from 1, not '$stages'"
    }
    set inverting [polarity $cell]
    set outputs [expr {$inverting ? "COUT_N and SUM_N" : "COUT and SUM"}]
    set parametric [expr {$cell in $swept}]

    # Edge and read times: numbers, or expressions of ramp and read
    set gap_ns [expr {$second_edge_ns - $first_edge_ns - $settle_ns}]
    set rise_at ${first_edge_ns}n
    if {$parametric} {
        set fall_ns [expr {$first_edge_ns + $gap_ns}]
        set fall_at "\$&fall_edge"
        set rise_read "\$&rise_read"
        set fall_read "\$&fall_read"
        set pwl "0 0 ${first_edge_ns}n 0 {${first_edge_ns}n+ramp} {vdd} {${fall_ns}n+read} {vdd} {${fall_ns}n+read+ramp} 0"
        set stop "{[expr {$fall_ns + $gap_ns}]n+2*read}"
        set timing "linear ramps of {ramp}, up at ${first_edge_ns} ns, down {read} + $gap_ns ns later"
        set read_time "{read}"
    } else {
        set fall_at ${second_edge_ns}n
        set rise_read [expr {$first_edge_ns + $settle_ns}]n
        set fall_read [expr {$second_edge_ns + $settle_ns}]n
        set rise_end [expr {$first_edge_ns * 1000 + $ramp_ps}]
        set fall_end [expr {$second_edge_ns * 1000 + $ramp_ps}]
        set pwl "0 0 ${first_edge_ns}n 0 ${rise_end}p {vdd} ${second_edge_ns}n {vdd} ${fall_end}p 0"
        set stop [expr {$second_edge_ns + $settle_ns + 1}]n
        set timing "${ramp_ps} ps linear ramps, up at ${first_edge_ns} ns, down at ${second_edge_ns} ns"
        set read_time "${settle_ns} ns"
    }
    set edges [list 1 $rise_at $rise_read 0 $fall_at $fall_read]

    # Title and origin
    set d "cascade${stages}_$cell: $stages-stage carry ripple of $cell\n"
    append d "* Written by benches/cascade.tcl $cell $stages; rebuild with make benches\n"

    # Ramp and read time
    if {$parametric} {
        append d "\n* Set the carry-in ramp and the read time (signoff sim --at ramp=1n moves one)\n"
        append d ".param ramp=${ramp_ps}p read=${settle_ns}n\n"
        append d ".csparam read={read}\n"
    }

    # Supply and carry-in
    append d "\n* Feed the supply\n"
    append d "Vpwr vpwr 0 {vdd}\n"
    append d "\n* Drive the carry-in through a kit buf_1: $timing\n"
    append d "Vcin cin 0 pwl($pwl)\n"
    append d "Xdriver cin 0 0 vpwr vpwr c0 sky130_fd_sc_hd__buf_1\n"

    # Stages
    append d "\n* Chain the stages: A = 1 and B = 0 hold every stage in carry propagate\n"
    if {$inverting} {
        append d "* Odd stages take A and B inverted (so A = 0, B = 1) and the inverted carry of the stage before.\n"
        append d "* Even stages give $outputs inverted and odd stages true, with no inverter in the carry path.\n"
    }
    for {set k 0} {$k < $stages} {incr k} {
        set ab [expr {$inverting && $k % 2 == 1 ? "0 vpwr" : "vpwr 0"}]
        append d "Xstage$k $ab c$k 0 0 vpwr vpwr c[expr {$k + 1}] s$k $cell\n"
    }

    # Loads
    append d "\n* Load every sum and the last carry with one kit inv_1\n"
    for {set k 0} {$k < $stages} {incr k} {
        append d "Xload_s$k s$k 0 0 vpwr vpwr s${k}_load sky130_fd_sc_hd__inv_1\n"
    }
    append d "Xload_c$stages c$stages 0 0 vpwr vpwr c${stages}_load sky130_fd_sc_hd__inv_1\n"

    append d "\n* Simulate both edges with steps of ${max_step_ps} ps at most, on the KLU solver,\n"
    append d "* which gave the same figures as ngspice's default three times faster\n"
    append d ".option klu\n"
    append d ".tran ${step_ps}p $stop 0 ${max_step_ps}p\n"

    # Control block
    append d "\n* Run on one thread\n"
    append d ".control\n"
    append d "set num_threads=1\n"
    append d "run\n"
    append d "let supply = v(vpwr)\[0\]\n"
    append d "let half = supply / 2\n"
    if {$parametric} {
        append d "let fall_edge = ${fall_ns}n + read\n"
        append d "let rise_read = ${first_edge_ns}n + read\n"
        append d "let fall_read = fall_edge + read\n"
    }

    # Delays
    append d "\n* Measure each stage's delay from CIN to its carry out at 50% of vdd.\n"
    append d "* A figure is named by the edge at that stage's carry out: stageK_carry_rise_ps is the\n"
    append d "* delay to a rising carry out. The chain figures run from stage 0's CIN to the last carry\n"
    append d "* out and are named by the edge at stage 0's CIN.\n"
    set delays {}
    set measures ""
    foreach {level edge_at -} $edges {
        set at "td=$edge_at"
        for {set k 0} {$k < $stages} {incr k} {
            lassign [levels $inverting $k $level] carry_in carry
            set name stage${k}_carry_[expr {$carry ? "rise" : "fall"}]
            append measures "meas tran $name trig v(c$k) val=\$&half $at [expr {$carry_in ? "rise" : "fall"}]=1"
            append measures " targ v(c[expr {$k + 1}]) val=\$&half $at [expr {$carry ? "rise" : "fall"}]=1\n"
            lappend delays $name
        }
        lassign [levels $inverting [expr {$stages - 1}] $level] - carry
        set name chain_cin_[expr {$level ? "rise" : "fall"}]
        append measures "meas tran $name trig v(c0) val=\$&half $at [expr {$level ? "rise" : "fall"}]=1"
        append measures " targ v(c$stages) val=\$&half $at [expr {$carry ? "rise" : "fall"}]=1\n"
        lappend delays $name
    }
    append d "* A late carry can find no edge before the run ends. Each delay starts at -1 s, which no\n"
    append d "* measure in the run can give, and one still there is left out of the print (the bench's\n"
    append d "* may_fail), so the levels are printed all the same.\n"
    append d [join [lmap name $delays {string cat "let $name = -1"}] \n]\n
    append d $measures

    # Levels
    append d "\n* Read every carry and sum out $read_time after each carry-in edge, not at DC: a weak node\n"
    append d "* can creep to the rail over 100 ns. Each read goes to the highs or the lows by its expected level.\n"
    set highs {}
    set lows {}
    foreach {level - at} $edges {
        set edge [expr {$level ? "rise" : "fall"}]
        for {set k 0} {$k < $stages} {incr k} {
            lassign [levels $inverting $k $level] - carry sum
            foreach node [list c[expr {$k + 1}] s$k] expected [list $carry $sum] {
                set name ${node}_after_$edge
                append d "meas tran $name find v($node) at=$at\n"
                if {$expected} { lappend highs $name } else { lappend lows $name }
            }
        }
    }

    # Figures in % of the supply and in ps
    append d "\n* Print the figures\n"
    append d "compose highs values [join [lmap name $highs {string cat {$&} $name}]]\n"
    append d "compose lows values [join [lmap name $lows {string cat {$&} $name}]]\n"
    append d "let high_min_pct = 100 * vecmin(highs) / supply\n"
    append d "let low_max_pct = 100 * vecmax(lows) / supply\n"
    append d "print high_min_pct\n"
    append d "print low_max_pct\n"
    foreach name $delays {
        append d "if $name > -1\n"
        append d "let ${name}_ps = 1e12 * $name\n"
        append d "print ${name}_ps\n"
        append d "end\n"
    }
    append d ".endc\n"
    append d "\n.end\n"
    return $d
}

# Write one deck on stdout: tclsh benches/cascade.tcl CELL STAGES
if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[llength $argv] != 2} {
        puts stderr "usage: tclsh benches/cascade.tcl CELL STAGES"
        exit 2
    }
    cd [file dirname [file dirname [file normalize [info script]]]]
    if {[catch {cascade::deck {*}$argv} deck]} {
        puts stderr $deck
        exit 1
    }
    puts -nonewline $deck
}
