# fa_ccmos_1 layout
source [file join [file dirname [info script]] .. .. tech template.tcl]
source [file join [file dirname [info script]] .. .. tech mirror.tcl]

tpl::begin fa_ccmos_1 18

# Draw the core; SUM_N goes to the SUM inverter's gate
set at [mirror::core 0.475 gate]
set c12 [dict get $at c12]

# Place the inverters: SUM shares the core's last GND node, COUT stands
# alone past the one diffusion break the netlist needs. Each output
# contact sits on, or reaches, a track of the x grid.
set xs_gate [expr {$c12 + 0.48}]
set xs 6.67
set xc 7.23
set xc_gate [expr {$xc + 0.34}]
set xc_rail [expr {$xc_gate + 0.215}]

# Paint inverter diffusion at the x1 drive, n 0.65 and p 1.00; it widens
# 0.25 before the SUM inverter's gate, the least overhang of a gate
set step [expr {$xs_gate - 0.325}]
tpl::diff n $step 0.235 [expr {$xs + 0.145}] 0.885
tpl::diff p $step 1.485 [expr {$xs + 0.145}] 2.485
tpl::diff n [expr {$xc - 0.145}] 0.235 [expr {$xc_rail + 0.125}] 0.885
tpl::diff p [expr {$xc - 0.145}] 1.485 [expr {$xc_rail + 0.125}] 2.485

# Paint inverter gates and heads
foreach x [list $xs_gate $xc_gate] {
    mirror::column $x 0.885 1.485
    mirror::head $x
}
mirror::rails $xc_rail

# Contact the outputs top to bottom
foreach x [list $xs $xc] {
    foreach y {0.42 0.76} { tpl::contact nd $x $y }
    foreach y {1.61 1.95 2.29} { tpl::contact pd $x $y }
}

# Feed SUM_N to its inverter: NMOS side over met1 at y 0.51, rising at
# y 0.72 clear of the GND contact; PMOS side on li1 at y 1.87
set x10 [dict get $at c10]
tpl::rect met1 $x10 0.44 $xs_gate 0.58
tpl::rect met1 [expr {$xs_gate - 0.145}] 0.44 [expr {$xs_gate + 0.145}] 0.72
mirror::via $xs_gate 0.72
mirror::vli $xs_gate 0.635 0.995
tpl::li [dict get $at n9] 1.785 [expr {$xs_gate + 0.085}] 1.955
mirror::vli $xs_gate 1.325 1.955

# Feed COUT_N to its inverter over met1 at y 1.87, from the core's COUT_N
# run above the bridge
set xb [dict get $at bridge]
mirror::via $xb 1.87
tpl::rect met1 $xb 1.80 $xc_gate 1.94
mirror::via $xc_gate 1.87
mirror::vli $xc_gate 1.325 1.955

# Strap the inputs; each strap is its pin
mirror::strap A [dict get $at c2] [dict get $at c11] 1.53
mirror::strap B [dict get $at c1] $c12 0.85
mirror::strap CIN [dict get $at c3] $x10 1.19

# Label the outputs; COUT's pad reaches left to the x track at 7.13
tpl::pin SUM output [expr {$xs - 0.085}] 0.255 [expr {$xs + 0.085}] 2.455
tpl::pin COUT output 7.045 0.255 [expr {$xc + 0.085}] 2.455
