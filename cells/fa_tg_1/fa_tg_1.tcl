# fa_tg_1 layout
source [file join [file dirname [info script]] .. .. tech template.tcl]
source [file join [file dirname [info script]] .. .. tech mirror.tcl]

tpl::begin fa_tg_1 18

# Place columns and nodes
# Five islands: the A and B inverters, the P mux, the COUT mux, the P and
# CIN inverters, the SUM mux. Gates in brackets, | a diffusion break:
#   P  a_b [A] V [B] b_b     [a_b] p [A] B | CIN [p_b] COUT [p] A | p_b [p] V [CIN] cin_b | CIN [p] SUM [p_b] cin_b
#   N  a_b [A] G [B] b_b | B [a_b] p [A] b_b | A [p_b] COUT [p] CIN | p_b [p] G [CIN] cin_b     [p] SUM [p_b] CIN
# Each mux swaps its two inputs between the rows, so one of them leaves its
# node sideways on li1 to a free column (b_jog, b_pin, a_jog, cinb_jog)
# before it changes rows. The COUT mux's p column and the P inverter share
# one poly bridge and one head across the break.
set places {
    ab_node 0.26 a_inv 0.475 rail_ab 0.745 b_inv 1.02 bb_node 1.235 b_jog 1.42
    b_pin 1.76 b_node 2.10 ab_gate 2.315 p_node 2.655 a_gate 2.995 bb_end 3.21
    a_jog 3.55 cout_left 3.815 pb_carry 4.03 cout_node 4.37 p_carry 4.71 cout_right 4.925
    pb_node 5.445 p_inv 5.66 rail_pc 5.875 cin_inv 6.14 cinb_node 6.355 cinb_jog 6.555
    sum_left 6.895 p_sum 7.11 sum_node 7.45 sum_pad 7.59 pb_sum 7.79 sum_right 8.005
}
proc where {name} { dict get $::places $name }

# Heads off their columns
set heads {a_inv 0.60 b_inv 1.08 p_carry 4.79 cin_inv 6.215}
proc head_x {name} { dict get $::heads $name }

# Contact a node: nd at y 0.44, pd at y 2.29, li1 over the contact only
proc n_node {x} {
    tpl::contact nd $x 0.44
    mirror::vli $x 0.275 0.605
}
proc p_node {x} {
    tpl::contact pd $x 2.29
    mirror::vli $x 2.125 2.455
}

# Cross the head row with one net joined in both rows
proc crossing {x} {
    tpl::contact nd $x 0.44
    tpl::contact pd $x 2.29
    mirror::vli $x 0.275 2.455
}

# Tie a node to both rails with narrow li1
proc rails {x} {
    tpl::contact nd $x 0.38
    mirror::vli $x -0.085 0.545
    tpl::contact pd $x 2.34
    mirror::vli $x 2.175 2.805
}

# Paint diffusion islands. The P row runs on from the B inverter into the P
# mux, and the N row from the CIN inverter into the SUM mux.
foreach {from to} {0.135 1.36 1.975 3.335 3.69 5.05 5.32 8.13} {
    tpl::diff n $from 0.235 $to 0.885
}
foreach {from to} {0.135 3.335 3.69 5.05 5.32 6.48 6.77 8.13} {
    tpl::diff p $from 1.485 $to 2.485
}

# Paint gate columns
foreach g {a_inv b_inv ab_gate a_gate pb_carry p_carry p_inv cin_inv p_sum pb_sum} {
    mirror::column [where $g] 0.885 1.485
}

# Bridge the COUT mux's p column to the P inverter
tpl::poly [expr {[where p_carry] - 0.075}] 1.085 [expr {[where p_inv] + 0.075}] 1.235

# Paint heads. The bridge head's li1 lies flat over its contact, so that
# the COUT mux's far P node can drop past it to the A strap.
foreach g {a_inv b_inv cin_inv} {
    mirror::head [where $g] [expr {[head_x $g] - [where $g]}]
}
set x [head_x p_carry]
tpl::poly [expr {$x - 0.135}] 0.995 [expr {$x + 0.135}] 1.325
tpl::poly [where p_carry] 0.995 $x 1.325
tpl::contact pc $x 1.16
tpl::li [expr {$x - 0.165}] 1.075 [expr {$x + 0.165}] 1.245
foreach g {ab_gate a_gate pb_carry p_sum pb_sum} {
    mirror::head [where $g]
}

# Tie the rail nodes
rails [where rail_ab]
rails [where rail_pc]

# Contact the nodes
foreach n {ab_node p_node cout_node pb_node sum_node} {
    crossing [where $n]
}
foreach n {bb_node b_node cout_left cout_right cinb_jog sum_right} {
    n_node [where $n]
}
foreach n {b_jog bb_end cout_left cout_right sum_left sum_right} {
    p_node [where $n]
}
n_node [where bb_end]

# Join b_bar: the N node steps right to b_jog and crosses there, and the P
# mux's far N node joins it over met1 at y 0.51
set x [where b_jog]
tpl::li [expr {[where bb_node] - 0.085}] 0.275 [expr {$x + 0.085}] 0.605
mirror::vli $x 0.275 2.455
mirror::via $x 0.51
mirror::via [where bb_end] 0.51
tpl::rect met1 $x 0.44 [where bb_end] 0.58

# Join a_bar over met1 at y 0.85 to its gate's head, whose landing sits
# 0.1 left so that it keeps 0.14 from the p landing
set x [expr {[where ab_gate] - 0.1}]
tpl::li [expr {$x - 0.085}] 0.775 [expr {[where ab_gate] + 0.085}] 0.945
mirror::vli [where ab_gate] 0.775 1.16
mirror::via [where ab_node] 0.86
mirror::via $x 0.86
tpl::rect met1 [where ab_node] 0.78 $x 0.92

# Strap B over met1: its head and the b_pin column at y 1.19, and from
# b_pin to the P mux's far P node at y 2.21. The near N node steps left to
# b_pin under the a_bar run.
set x [where b_pin]
tpl::li [expr {$x - 0.085}] 0.275 [expr {[where b_node] + 0.085}] 0.605
mirror::vli $x 0.275 2.295
mirror::via [head_x b_inv] 1.19
mirror::via $x 1.19
tpl::rect met1 [head_x b_inv] 1.12 $x 1.26
mirror::via $x 2.21
mirror::via [where bb_end] 2.21
tpl::strap B input [expr {$x - 0.145}] [expr {[where bb_end] + 0.145}] 2.21

# Strap A over met1 at y 1.53 from its two heads through a_jog to the COUT
# mux's far P node. The COUT mux's near N node steps left to a_jog. The
# a_gate landing sits 0.05 high to keep 0.14 from the p landing.
mirror::vli [head_x a_inv] 1.16 1.615
mirror::via [head_x a_inv] 1.53
mirror::vli [where a_gate] 1.16 1.665
mirror::via [where a_gate] 1.58
set x [where a_jog]
tpl::li [expr {$x - 0.085}] 0.275 [expr {[where cout_left] + 0.085}] 0.605
mirror::vli $x 0.275 1.615
mirror::via $x 1.53
mirror::vli [where cout_right] 1.445 2.455
mirror::via [where cout_right] 1.53
tpl::strap A input [expr {[head_x a_inv] - 0.145}] [expr {[where cout_right] + 0.145}] 1.53

# Run p over met1 at y 1.19 from the P mux to the bridge head, whose
# landing sits on its flat li1 at y 1.16, and the SUM mux's p head
mirror::via [where p_node] 1.19
mirror::via [head_x p_carry] 1.16
mirror::via [where p_sum] 1.19
tpl::rect met1 [where p_node] 1.12 [where p_sum] 1.26

# Run p_bar over met1 from the COUT mux's head through the P inverter's
# node to the SUM mux's head. The run lies 0.015 below its track, and the
# SUM mux's landing 0.05 above it, to keep 0.14 from the landings of p. The
# COUT mux's landing sits 0.1 left to keep 0.14 from COUT's spot at y 0.51.
set x [expr {[where pb_carry] - 0.1}]
tpl::li [expr {$x - 0.085}] 0.775 [expr {[where pb_carry] + 0.085}] 0.945
mirror::vli [where pb_carry] 0.775 1.16
mirror::via $x 0.86
mirror::vli [where pb_sum] 0.815 1.16
mirror::via [where pb_sum] 0.90
mirror::via [where pb_node] 0.86
tpl::rect met1 $x 0.765 [where pb_sum] 0.905

# Strap CIN over met1 at y 1.87 from the COUT mux's near P node through the
# CIN head to the SUM mux's near P node. The landings on the COUT mux's
# node and on the head sit 0.04 high, and the SUM mux's 0.09 right, to keep
# 0.14 from the jog columns' landings. The far N nodes of both muxes join
# over met1 at y 0.51 through the same head.
mirror::vli [where cout_left] 1.825 2.455
mirror::via [where cout_left] 1.91
set cin_end [expr {[where sum_left] + 0.09}]
tpl::li [expr {[where sum_left] - 0.085}] 1.785 [expr {$cin_end + 0.085}] 2.455
mirror::via $cin_end 1.87
set x [head_x cin_inv]
mirror::vli $x 0.425 1.995
mirror::via $x 1.91
mirror::via $x 0.51
mirror::via [where cout_right] 0.51
mirror::via [where sum_right] 0.51
tpl::rect met1 [where cout_right] 0.44 [where sum_right] 0.58
tpl::strap CIN input [expr {[where cout_left] - 0.145}] [expr {$cin_end + 0.145}] 1.87

# Join cin_bar: the P node steps right to cinb_jog and crosses there, and
# the SUM mux's far P node joins over met1 at y 1.53. The step's li1 lies flat
# over the contact to keep 0.17 from the CIN head's li1 below it, and the
# far landing sits 0.04 right to keep 0.14 from SUM's spot at y 1.87.
set x [where cinb_jog]
tpl::contact pd [where cinb_node] 2.29
tpl::li [expr {[where cinb_node] - 0.165}] 2.205 [expr {$x + 0.085}] 2.375
mirror::vli $x 0.275 2.375
mirror::via $x 1.53
set far [expr {[where sum_right] + 0.04}]
tpl::li [expr {[where sum_right] - 0.085}] 1.495 [expr {$far + 0.085}] 2.455
mirror::via $far 1.58
tpl::rect met1 $x 1.46 $far 1.60

# Label the outputs. SUM is the pin that the access test moves: its pad
# sits on the x track right of its crossing, and can move half a track left
# onto the crossing and stay clear of the near P node.
set x [where sum_pad]
tpl::li [expr {[where sum_node] - 0.085}] 1.785 [expr {$x + 0.085}] 2.295
tpl::pin SUM output [expr {$x - 0.085}] 1.785 [expr {$x + 0.085}] 2.295
set x [where cout_node]
tpl::pin COUT output [expr {$x - 0.085}] 0.425 [expr {$x + 0.085}] 2.295
