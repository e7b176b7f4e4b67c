# fa_gdifull_1 layout
source [file join [file dirname [info script]] .. .. tech template.tcl]
source [file join [file dirname [info script]] .. .. tech mirror.tcl]

tpl::begin fa_gdifull_1 26

# Place columns and nodes
# Island 1 holds the NAND/NOR rail devices and the B_bar inverter, island 3
# the XNOR inverter and the sum mux, island 4 the output inverters. Island 2
# runs from the XOR pass gate through two A columns to the carry mux:
#   P  A bp -  xor A2 B | bb A3 nor -  xp cout C6 nand
#   N  A -  bn xor A2 bb   bb A3 nand xn -  cout C6 nor
# bn, xn and xp are half columns: one device, with the poly ending at its own
# head. bp has no head, because its poly runs left below the PMOS row into the
# B_bar inverter's gate at the end of island 1. Vias on neighbouring met1
# tracks need 0.14 between their pads in x too, so the column next to a
# crossing takes its via two tracks away.
set places {
    rail_a 0.26 a_nand 0.475 nand_nor 0.69 b_nand 0.905 rail_b 1.12 b_inv 1.335 bbar_end 1.55
    a_node 2.07 b_pass 2.285 bbar_pass 2.705 xor_node 3.045 a_xor 3.26 b_node 3.475 a_head 3.905
    bbar_node 4.245 a_nor 4.46 nand_node 4.675 nor_node 5.015 xnor_pass 5.355 xor_pass 5.835
    cout_node 6.175 cin_carry 6.39 carry_head 6.605
    rail_x 7.125 xnor_inv_head 7.215 xnor_inv 7.34 xnor_node 7.555 xor_tap 8.075 cin_sum 8.505
    sum_node 8.845 xor_pass_sum 9.185 xnor_pass_sum 9.665 cin_node 10.005
    cout_end 10.525 cout_inv 10.74 rail_out 11.105 sum_inv 11.47 sum_end 11.685
}
proc where {name} { dict get $::places $name }

# Paint one half column: the gate's poly stops at its head in the head row
proc half {kind x} {
    set a [expr {$x - 0.075}]
    set b [expr {$x + 0.075}]
    if {$kind eq "p"} {
        tpl::gate p $x 1.485 1.0
        tpl::poly $a 1.16 $b 1.485
        tpl::poly $a 2.485 $b 2.615
    } else {
        tpl::gate n $x 0.235 0.65
        tpl::poly $a 0.105 $b 0.235
        tpl::poly $a 0.885 $b 1.16
    }
    mirror::head $x
}

# Paint a PMOS whose poly runs along y 1.26..1.41, 0.075 below the PMOS row,
# into the gate at target; a head beside the run must keep 0.21 from it
proc lane {x target} {
    tpl::gate p $x 1.485 1.0
    tpl::poly [expr {$x - 0.075}] 1.26 [expr {$x + 0.075}] 1.485
    tpl::poly [expr {$x - 0.075}] 2.485 [expr {$x + 0.075}] 2.615
    tpl::poly [expr {$target - 0.075}] 1.26 [expr {$x + 0.075}] 1.41
}

# Tie a node to both rails with narrow li1, so that a pad can pass 0.17 away
proc rails {x} {
    tpl::contact nd $x 0.38
    mirror::vli $x -0.085 0.545
    tpl::contact pd $x 2.34
    mirror::vli $x 2.175 2.805
}

# Contact a node: n, p or both joined across the head row
proc node {name rows {low 0.275} {high 2.375}} {
    set x [where $name]
    switch $rows {
        n { tpl::contact nd $x 0.44; mirror::vli $x 0.275 $high }
        p { tpl::contact pd $x 2.21; mirror::vli $x $low 2.375 }
        both {
            tpl::contact nd $x 0.44
            tpl::contact pd $x 2.21
            mirror::vli $x 0.275 2.375
        }
    }
}

# Paint diffusion islands; the P row of island 2 breaks at the B node and
# the N row of island 3 between xnor and xor
foreach {from to} {0.135 1.675 1.945 6.73 7.0 7.68 7.95 10.13 10.40 11.81} {
    tpl::diff n $from 0.235 $to 0.885
}
foreach {from to} {0.135 1.675 1.945 3.60 4.12 6.73 7.0 10.13 10.40 11.81} {
    tpl::diff p $from 1.485 $to 2.485
}

# Paint full gate columns
foreach g {b_inv b_nand a_nand a_xor a_nor cin_carry xnor_inv cin_sum cout_inv sum_inv} {
    mirror::column [where $g] 0.885 1.485
}

# Paint the pass PMOS on B and the half columns with their heads
lane [where b_pass] [where b_inv]
half n [where bbar_pass]
half n [where xnor_pass]
half p [where xor_pass]
half p [where xnor_pass_sum]
half n [where xor_pass_sum]

# Bridge the two B columns at full head height, which leaves no poly notch
# beside their shared head, and the two A columns of island 2
tpl::poly [expr {[where b_nand] - 0.075}] 0.995 [expr {[where b_inv] + 0.075}] 1.325
tpl::poly [expr {[where a_xor] - 0.075}] 1.085 [expr {[where a_nor] + 0.075}] 1.235

# Paint heads; the carry mux and output heads sit off their columns. The
# XNOR inverter's head sits over its rail node, so that the xnor node can
# cross the head row 0.215 right of the column.
mirror::head [where rail_b]
mirror::head [where a_nand]
mirror::head [where a_head]
mirror::head [where cin_carry] 0.215
mirror::head [where xnor_inv] [expr {[where xnor_inv_head] - [where xnor_inv]}]
mirror::head [where cin_sum]
mirror::head [where cout_inv] 0.125
mirror::head [where sum_inv] -0.125

# Tie the rail nodes
foreach r {rail_b rail_a rail_x rail_out} {
    rails [where $r]
}

# Contact the nodes; a node joined in both rows crosses the head row at
# least 0.34 from every head
foreach n {bbar_end a_node xor_node bbar_node cout_node xnor_node sum_node cin_node cout_end sum_end} {
    node $n both
}
foreach n {nand_nor carry_head} {
    node $n p 1.785
    node $n n 0.275 0.605
}
node b_node p 0.765
node nor_node p 0.425
node nand_node n 0.275 1.955
node xor_tap n 0.275 1.615

# Join b_bar over met1 at y 2.21 to the B_bar pass gate's head
mirror::via [where bbar_end] 2.21
mirror::via [where bbar_node] 2.21
mirror::vli [where bbar_pass] 1.16 2.295
mirror::via [where bbar_pass] 2.21
tpl::rect met1 [where bbar_end] 2.14 [where bbar_node] 2.28

# Join nand over met1 at y 1.87 and nor over met1 at y 0.51; the carry
# mux's own nand and nor node reaches both directly
foreach n {nand_nor nand_node carry_head} {
    mirror::via [where $n] 1.87
}
tpl::rect met1 [where nand_nor] 1.80 [where carry_head] 1.94
foreach n {nand_nor nor_node carry_head} {
    mirror::via [where $n] 0.51
}
tpl::rect met1 [where nand_nor] 0.44 [where carry_head] 0.58

# Join xor over met1 at y 1.53 from the XOR node to every xor gate and the sum
# mux's NMOS source
foreach x [list [where xor_node] [where xor_tap]] {
    mirror::via $x 1.53
}
foreach g {xor_pass xnor_inv_head xor_pass_sum} {
    mirror::vli [where $g] 1.16 1.615
    mirror::via [where $g] 1.53
}
tpl::rect met1 [where xor_node] 1.46 [where xor_pass_sum] 1.60

# Join xnor over met1 at y 2.21 from the inverter to both xnor gates
foreach g {xnor_pass xnor_pass_sum} {
    mirror::vli [where $g] 1.16 2.295
    mirror::via [where $g] 2.21
}
mirror::via [where xnor_node] 2.21
tpl::rect met1 [where xnor_pass] 2.14 [where xnor_pass_sum] 2.28

# Feed cout_b to the COUT inverter over met1 at y 0.85
set cout_head [expr {[where cout_inv] + 0.125}]
mirror::via [where cout_node] 0.85
mirror::vli $cout_head 0.765 1.16
mirror::via $cout_head 0.85
tpl::rect met1 [where cout_node] 0.78 $cout_head 0.92

# Feed sum_b to the SUM inverter over met1 at y 0.51, rising to its head
set sum_head [expr {[where sum_inv] - 0.125}]
mirror::via [where sum_node] 0.51
mirror::via $sum_head 1.16
tpl::rect met1 [where sum_node] 0.44 $sum_head 0.58
tpl::rect met1 [expr {$sum_head - 0.145}] 0.44 [expr {$sum_head + 0.145}] 1.275

# Strap B on met1 at y 0.85 from its head and the XOR's B node
mirror::vli [where rail_b] 0.765 1.16
foreach x [list [where rail_b] [where b_node]] {
    mirror::via $x 0.85
}
mirror::strap B [where rail_b] [where b_node] 0.85

# Strap A on met1 at y 1.19 over its heads and the pass gate's A node
foreach x [list [where a_nand] [where a_node] [where a_head]] {
    mirror::via $x 1.19
}
mirror::strap A [where a_nand] [where a_head] 1.19

# Strap CIN on met1 at y 1.19 over its heads and the sum pass gate's CIN node
set carry_cin [expr {[where cin_carry] + 0.215}]
foreach x [list $carry_cin [where cin_sum] [where cin_node]] {
    mirror::via $x 1.19
}
mirror::strap CIN $carry_cin [where cin_node] 1.19

# Label the outputs; the pads widen over the PMOS to the x tracks at 10.35
# and 11.73
tpl::pin COUT output 10.265 1.785 [expr {[where cout_end] + 0.085}] 2.375
tpl::pin SUM output [expr {[where sum_end] - 0.085}] 1.785 11.815 2.375
