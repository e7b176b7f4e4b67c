# fa_mirror_2 layout
source [file join [file dirname [info script]] .. .. tech template.tcl]
source [file join [file dirname [info script]] .. .. tech mirror.tcl]

tpl::begin fa_mirror_2 27

# Draw the first half, then the second mirrored about their shared GND node
set at [mirror::core 0.495]
set axis [dict get $at n12]
tpl::mirrored $axis {
    mirror::core 0.495
}

# Find the second half's x of a named column or node
proc far {at key} {
    global axis
    return [expr {2 * $axis - [dict get $at $key]}]
}

# Bridge the two B heads over the GND node, because two heads 0.43 apart
# leave their poly 0.16 apart
set b1 [dict get $at h12]
set b2 [far $at h12]
tpl::poly $b1 [expr {$mirror::head_y - 0.165}] $b2 [expr {$mirror::head_y + 0.165}]
tpl::li $b1 [expr {$mirror::head_y - 0.165}] $b2 [expr {$mirror::head_y + 0.165}]

# Join COUT_N of both halves on met1 at y 0.51, between their c9 heads
tpl::rect met1 [dict get $at c9] 0.44 [far $at c9] 0.58

# Strap the inputs across both halves; each strap is its pin
mirror::strap A [dict get $at c2] [far $at c2] 1.53
mirror::strap B [dict get $at c1] [far $at c1] 0.85
mirror::strap CIN [dict get $at c3] [far $at c3] 1.19

# Label the outputs on their li1 runs at y 1.87; SUM_N runs from half to half
tpl::pin COUT_N output [expr {[dict get $at n3] - 0.085}] 1.785 [expr {[dict get $at c9] + 0.085}] 1.955
tpl::pin SUM_N output [expr {[dict get $at n9] - 0.085}] 1.785 [expr {[far $at n9] + 0.085}] 1.955
