# fa_ccmos_1 layout
source [file join [file dirname [info script]] .. .. tech template.tcl]
source [file join [file dirname [info script]] .. .. tech mirror.tcl]

tpl::begin fa_ccmos_1 17

# Draw the core; SUM_N goes to the SUM inverter's gate
set at [mirror::core 0.475 gate]
set c12 [dict get $at c12]

# Place the inverters: SUM shares the core's last GND node, COUT stands
# alone past the one diffusion break the netlist needs. The SUM inverter's
# head sits 0.06 left of its gate like the core's last three, and the COUT
# inverter's head moves out over its rail node, so each output crosses the
# head row as close to its own gate as the contacts allow.
set xs_gate [expr {$c12 + 0.48}]
set xs_head [expr {$xs_gate - 0.06}]
set xs [expr {$xs_head + 0.34}]
set xc [expr {$xs + 0.56}]
set xc_gate [expr {$xc + 0.215}]
set xc_rail [expr {$xc_gate + 0.215}]

# Paint inverter diffusion at the x1 drive, n 0.65 and p 1.00; it widens
# 0.25 before the SUM inverter's gate, the least overhang of a gate
set step [expr {$xs_gate - 0.325}]
tpl::diff n $step 0.235 [expr {$xs + 0.145}] 0.885
tpl::diff p $step 1.485 [expr {$xs + 0.145}] 2.485
tpl::diff n [expr {$xc - 0.145}] 0.235 [expr {$xc_rail + 0.125}] 0.885
tpl::diff p [expr {$xc - 0.145}] 1.485 [expr {$xc_rail + 0.125}] 2.485

# Paint inverter gates and heads
mirror::column $xs_gate 0.885 1.485
mirror::head $xs_gate -0.06
mirror::column $xc_gate 0.885 1.485
set xc_head [mirror::head $xc_gate 0.215]

# Tie the COUT inverter's rail node, its pads kept narrow beside the COUT pad
tpl::contact nd $xc_rail 0.38
mirror::vli $xc_rail -0.085 0.545
tpl::contact pd $xc_rail 2.34
mirror::vli $xc_rail 2.175 2.635

# Contact the outputs top to bottom
foreach x [list $xs $xc] {
    foreach y {0.42 0.76} { tpl::contact nd $x $y }
    foreach y {1.61 1.95 2.29} { tpl::contact pd $x $y }
}

# Feed SUM_N to its inverter: NMOS side over met1 at y 0.51, rising at
# y 0.72 clear of the GND contact; PMOS side on li1 at y 1.87
set x10 [dict get $at c10]
tpl::rect met1 $x10 0.44 $xs_head 0.58
tpl::rect met1 [expr {$xs_head - 0.145}] 0.44 [expr {$xs_head + 0.145}] 0.72
mirror::via $xs_head 0.72
mirror::vli $xs_head 0.635 0.995
tpl::li [dict get $at n9] 1.785 [expr {$xs_head + 0.085}] 1.955
mirror::vli $xs_head 1.325 1.955

# Feed COUT_N to its inverter over met1 at y 1.87, from the core's COUT_N
# run above the bridge
set xb [dict get $at bridge]
mirror::via $xb 1.87
tpl::rect met1 $xb 1.80 $xc_head 1.94
mirror::via $xc_head 1.87
mirror::vli $xc_head 1.325 1.955

# Strap the inputs; each strap is its pin
mirror::strap A [dict get $at h2] [dict get $at h11] 1.53
mirror::strap B [dict get $at h1] [dict get $at h12] 0.85
mirror::strap CIN [dict get $at h3] [dict get $at h10] 1.19

# Label the outputs; each pad reaches right to an x track (6.67, 7.13)
tpl::pin SUM output [expr {$xs - 0.085}] 0.255 6.755 2.455
tpl::pin COUT output [expr {$xc - 0.085}] 0.255 7.215 2.455
