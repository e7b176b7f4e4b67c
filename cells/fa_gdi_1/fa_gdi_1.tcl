# fa_gdi_1 layout
source [file join [file dirname [info script]] .. .. tech template.tcl]
source [file join [file dirname [info script]] .. .. tech mirror.tcl]

tpl::begin fa_gdi_1 17

# Place nodes and gates
# Each A column pairs the PMOS of one GDI gate with the NMOS of another that
# shares its source, which saves three diffusion breaks. The nand/nor and
# xor/xnor pairs then change rows, and they cross in lanes A and B of the g2 break.
set places {
    e0 0.26  B0 0.475 r1 0.75  A1 1.025 g1L 1.24
    g1R 1.76 A2 1.975 g2L 2.19
    laneA 2.62 laneB 3.05
    g2R 3.48 A3 3.695 m34 3.935 A4 4.175 m45 4.415 C5 4.655 g5L 4.87
    g5R 5.39 C6 5.605 g6L 5.82
    g6R 6.34 c7 6.555 r8 6.92 s8 7.285 e9 7.50
}
proc where {name} { dict get $::places $name }

# Heads: off their columns where a node beside them crosses the head row
set heads {B0 0.60 A 1.15 CIN 5.345 c7 6.68 s8 7.16}
proc head_x {name} { dict get $::heads $name }

# Paint diffusion islands; the output inverters' NMOS is 0.42 wide
foreach {from to ntop} {e0 g1L 0.885 g1R g2L 0.885 g2R g5L 0.885 g5R g6L 0.885 g6R e9 0.655} {
    tpl::diff n [expr {[where $from] - 0.125}] 0.235 [expr {[where $to] + 0.125}] $ntop
    tpl::diff p [expr {[where $from] - 0.125}] 1.485 [expr {[where $to] + 0.125}] 2.485
}

# Paint gate columns
foreach g {B0 A1 A2 A3 A4 C5 C6} {
    mirror::column [where $g] 0.885 1.485
}
foreach g {c7 s8} {
    mirror::column [where $g] 0.655 1.485
}

# Bridge the A columns and the two mux columns in the head row
tpl::poly [expr {[where A1] - 0.075}] 1.085 [expr {[where A4] + 0.075}] 1.235
tpl::poly [expr {[where C5] - 0.075}] 0.995 [expr {[where C6] + 0.075}] 1.325

# Paint heads
mirror::head [where B0] [expr {[head_x B0] - [where B0]}]
mirror::head [where A1] [expr {[head_x A] - [where A1]}]
mirror::head [head_x CIN]
mirror::head [where c7] [expr {[head_x c7] - [where c7]}]
mirror::head [where s8] [expr {[head_x s8] - [where s8]}]

# Tie the rail nodes
mirror::rails [where r1]
mirror::rails [where r8]

# Contact every signal node: NMOS at y 0.44, PMOS at y 2.21, so the rows
# leave li1 room above and below the head row
proc n_contact {name} {
    tpl::contact nd [where $name] 0.44
    mirror::vli [where $name] 0.275 0.605
}
proc p_contact {name} {
    tpl::contact pd [where $name] 2.21
    mirror::vli [where $name] 2.045 2.375
}
foreach n {e0 g1L g1R g2L g2R m34 m45 g5L g5R g6L g6R e9} {
    n_contact $n
    p_contact $n
}

# Join nodes that are one net in both rows
foreach n {e0 g1R m34 g5L g6L g6R e9} {
    mirror::vli [where $n] 0.275 2.375
}

# Join bb: left end to m34 over met1 at y 2.25, clear of the nand landing
# in lane B
mirror::via [where e0] 2.21
mirror::via [where m34] 2.21
tpl::rect met1 [where e0] 2.18 [where m34] 2.32

# Join nand: PMOS g1L and g5R over met1 at y 1.87; the NMOS at g2R reaches
# it through lane B in the g2 break
foreach n {g1L g5R} {
    mirror::vli [where $n] 1.785 2.375
    mirror::via [where $n] 1.87
}
tpl::li [expr {[where laneB] - 0.085}] 0.275 [expr {[where g2R] + 0.085}] 0.445
mirror::vli [where laneB] 0.275 1.995
mirror::via [where laneB] 1.91
tpl::rect met1 [where g1L] 1.815 [where g5R] 1.955

# Join nor: NMOS g1L and g5R over met1 at y 0.51; the PMOS at g2R drops
# through the head row on li1 and lands at y 0.87
foreach n {g1L g5R} {
    mirror::via [where $n] 0.51
}
tpl::rect met1 [where g1L] 0.425 [where g5R] 0.565
mirror::vli [where g2R] 0.785 2.375
mirror::via [where g2R] 0.86
tpl::rect met1 [expr {[where g2R] - 0.145}] 0.425 [expr {[where g2R] + 0.145}] 0.975

# Cross xor and xnor: xor runs over met1 at y 1.19 from the PMOS at g2L to
# the NMOS at m45; xnor leaves the NMOS at g2L at y 0.82, rises through lane A
# and reaches the PMOS at m45 at y 1.56. Two landings on one node sit 0.37
# apart, the least that keeps their met1 0.14 apart.
mirror::vli [where g2L] 1.105 2.375
mirror::via [where g2L] 1.19
mirror::vli [where m45] 0.275 1.275
mirror::via [where m45] 1.19
tpl::rect met1 [where g2L] 1.12 [where m45] 1.26
mirror::vli [where g2L] 0.275 0.905
mirror::via [where g2L] 0.82
mirror::vli [where laneA] 0.735 1.645
mirror::via [where laneA] 0.82
mirror::via [where laneA] 1.56
tpl::rect met1 [where g2L] 0.75 [where laneA] 0.89
mirror::vli [where m45] 1.475 2.375
mirror::via [where m45] 1.56
tpl::rect met1 [where laneA] 1.49 [where m45] 1.63

# Feed sum_b to the SUM inverter over met1 at y 1.53 and cout_b to the COUT
# inverter over met1 at y 0.51, so that the CIN strap's access vias keep
# 0.14 from both
mirror::via [where g5L] 1.53
mirror::via [head_x s8] 1.16
tpl::rect met1 [where g5L] 1.46 [head_x s8] 1.60
tpl::rect met1 [expr {[head_x s8] - 0.145}] 1.045 [expr {[head_x s8] + 0.145}] 1.60
mirror::via [where g6L] 0.51
mirror::via [head_x c7] 1.16
tpl::rect met1 [where g6L] 0.44 [head_x c7] 0.58
tpl::rect met1 [expr {[head_x c7] - 0.145}] 0.44 [expr {[head_x c7] + 0.145}] 1.275

# Strap the inputs; each strap is its pin
mirror::vli [head_x B0] 0.995 1.615
mirror::via [head_x B0] 1.53
mirror::via [where g1R] 1.53
tpl::strap B input 0.455 1.905 1.53
mirror::via [head_x A] 1.19
tpl::strap A input 0.56 1.74 1.19
mirror::via [head_x CIN] 1.19
tpl::strap CIN input 5.16 5.88 1.19

# Label the outputs; each pad widens over the PMOS to reach an x track
tpl::pin COUT output 6.125 1.785 [expr {[where g6R] + 0.085}] 2.375
tpl::pin SUM output [expr {[where e9] - 0.085}] 1.785 7.675 2.375
