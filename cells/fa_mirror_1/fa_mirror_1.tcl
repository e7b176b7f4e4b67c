# fa_mirror_1 layout
source [file join [file dirname [info script]] .. .. tech template.tcl]
source [file join [file dirname [info script]] .. .. tech mirror.tcl]

tpl::begin fa_mirror_1 14

# Draw the core
set at [mirror::core 0.495]

# Strap the inputs; each strap is its pin
mirror::strap A [dict get $at c2] [dict get $at c11] 1.53
mirror::strap B [dict get $at c1] [dict get $at c12] 0.85
mirror::strap CIN [dict get $at c3] [dict get $at c10] 1.19

# Run SUM_N along y 1.87 to give its pin room on the track grid
set xs [dict get $at n9]
set xe [expr {[dict get $at c12] + 0.085}]

# Label the outputs on their li1 runs at y 1.87
tpl::pin COUT_N output [expr {[dict get $at n3] - 0.085}] 1.785 [expr {[dict get $at c9] + 0.085}] 1.955
tpl::pin SUM_N output [expr {$xs - 0.085}] 1.785 $xe 1.955
