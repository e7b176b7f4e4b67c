# Mirror adder core

namespace eval mirror {
    variable head_y 1.16

    # Diffusion edges: carry stage full height, sum stage narrower
    variable n_bot 0.235
    variable n_top_carry 0.885
    variable n_top_sum 0.735
    variable p_bot_carry 1.485
    variable p_bot_sum 1.735
    variable p_top 2.485

    # Centre-to-centre gaps between the twelve columns. Two poly heads side
    # by side need 0.48 and an output crossing the head row 0.68. Beside the
    # bridge 0.42 and 0.43 do. The diffusion steps down 0.25 past c5, so c5
    # to c6 is 0.48. COUT_N rises to the c9 head through the NMOS row, 0.34
    # clear of the Z contact, so c8 to c9 is 0.56.
    variable gaps {0.48 0.48 0.48 0.42 0.48 0.43 0.48 0.56 0.68 0.48 0.48}
}

# Place the columns from the first one's x
proc mirror::place {x1 gaps} {
    set cols [list $x1]
    foreach g $gaps {
        lappend cols [expr {[lindex $cols end] + $g}]
    }
    return $cols
}

# Paint one gate column with its poly outside diffusion
proc mirror::column {x ntop pbot} {
    variable n_bot
    variable p_top
    set a [expr {$x - 0.075}]
    set b [expr {$x + 0.075}]
    tpl::gate n $x $n_bot [expr {$ntop - $n_bot}]
    tpl::gate p $x $pbot [expr {$p_top - $pbot}]
    tpl::poly $a 0.105 $b $n_bot
    tpl::poly $a $ntop $b $pbot
    tpl::poly $a $p_top $b [expr {$p_top + 0.13}]
}

# Paint a poly head with its contact and li1 pad, dx off its column; past
# 0.06 a poly stub joins the two
proc mirror::head {x {dx 0}} {
    variable head_y
    set h [expr {$x + $dx}]
    tpl::poly [expr {$h - 0.135}] [expr {$head_y - 0.165}] [expr {$h + 0.135}] [expr {$head_y + 0.165}]
    if {abs($dx) > 0.06 + 1e-9} {
        tpl::poly [expr {min($x - 0.075, $h)}] [expr {$head_y - 0.165}] [expr {max($x + 0.075, $h)}] [expr {$head_y + 0.165}]
    }
    tpl::contact pc $h $head_y
    vli $h [expr {$head_y - 0.165}] [expr {$head_y + 0.165}]
    return $h
}

# Land an mcon with its met1 pad
proc mirror::via {x y} {
    tpl::contact mcon $x $y
    tpl::rect met1 [expr {$x - 0.145}] [expr {$y - 0.115}] [expr {$x + 0.145}] [expr {$y + 0.115}]
}

# Run a vertical li1 wire
proc mirror::vli {x y1 y2} {
    tpl::li [expr {$x - 0.085}] $y1 [expr {$x + 0.085}] $y2
}

# Tie a node to both rails
proc mirror::rails {x} {
    tpl::contact nd $x 0.38
    tpl::li [expr {$x - 0.165}] -0.085 [expr {$x + 0.165}] 0.465
    tpl::contact pd $x 2.34
    tpl::li [expr {$x - 0.165}] 2.255 [expr {$x + 0.165}] 2.635
}

# Draw the 24-transistor core, first column at x1. Both rows carry the same
# gates, left to right B A CIN A B (carry) and B A CIN COUT_N CIN A B (sum),
# with the nodes X | B | GND | A | X | CIN | COUT_N | A | m | B | GND | B | Z |
# A | GND | CIN | Z | COUT_N | SUM_N | CIN | q | A | p | B | GND. SUM_N either
# crosses the head row between c9 and c10 (cross) or leaves by met1 at y 0.51
# and li1 at y 1.87 for a gate of the cell (gate). Returns the x of every
# column (c1..c12) and node (n0..n12), the bridge and the diffusion ends.
proc mirror::core {x1 {sum_n cross}} {
    variable gaps
    variable n_bot
    variable n_top_carry
    variable n_top_sum
    variable p_bot_carry
    variable p_bot_sum
    variable p_top
    variable head_y

    # Place columns and nodes; without the crossing c9 to c10 is 0.56
    set g $gaps
    if {$sum_n eq "gate"} {
        lset g 8 0.56
    } elseif {$sum_n ne "cross"} {
        error "mirror: SUM_N must cross or go to a gate, got '$sum_n'"
    }
    set c [place $x1 $g]
    set at {}
    for {set i 0} {$i < 12} {incr i} {
        dict set at c[expr {$i + 1}] [lindex $c $i]
    }
    dict set at n0 [expr {[lindex $c 0] - 0.215}]
    for {set i 0} {$i < 11} {incr i} {
        set a [lindex $c $i]
        set b [lindex $c [expr {$i + 1}]]
        dict set at n[expr {$i + 1}] [expr {($a + $b) / 2.0}]
    }
    dict set at n12 [expr {[lindex $c 11] + 0.215}]
    dict set at n8 [expr {[dict get $at c8] + 0.215}]
    if {$sum_n eq "cross"} {
        dict set at n9 [expr {[dict get $at c9] + 0.34}]
    } else {
        dict set at n9 [expr {[dict get $at c10] - 0.215}]
    }

    # Paint diffusion; the sum stage steps down 0.25 past the c5 gate
    set left [expr {[dict get $at n0] - 0.125}]
    set right [expr {[dict get $at n12] + 0.125}]
    set step [expr {[dict get $at c5] + 0.325}]
    tpl::diff n $left $n_bot $step $n_top_carry
    tpl::diff n $step $n_bot $right $n_top_sum
    tpl::diff p $left $p_bot_carry $step $p_top
    tpl::diff p $step $p_bot_sum $right $p_top
    dict set at left $left
    dict set at right $right

    # Paint gates
    for {set i 1} {$i <= 12} {incr i} {
        if {$i <= 5} {
            column [dict get $at c$i] $n_top_carry $p_bot_carry
        } else {
            column [dict get $at c$i] $n_top_sum $p_bot_sum
        }
    }

    # Paint heads; c5 and c6 share a bridge over the GND node. Without the
    # crossing, the heads of c10 to c12 sit 0.06 left of their columns, so
    # that a gate of the cell's can follow c12 with its head moved alike.
    set shift [expr {$sum_n eq "gate" ? -0.06 : 0}]
    foreach i {1 2 3 4 7 8 9 10 11 12} {
        set dx [expr {$i >= 10 ? $shift : 0}]
        dict set at h$i [head [dict get $at c$i] $dx]
    }
    set x5 [dict get $at c5]
    set x6 [dict get $at c6]
    tpl::poly [expr {$x5 - 0.075}] [expr {$head_y - 0.165}] [expr {$x6 + 0.075}] [expr {$head_y + 0.165}]
    set xb [dict get $at n5]
    tpl::contact pc $xb $head_y
    vli $xb [expr {$head_y - 0.165}] [expr {$head_y + 0.165}]
    dict set at bridge $xb

    # Tie GND and VDD nodes to the rails
    foreach n {n1 n5 n7 n12} {
        rails [dict get $at $n]
    }

    # Join X: NMOS over met1 at y 0.51, because the B strap drops through
    # its li1 row; PMOS on li1 at y 1.87
    foreach n {n0 n2} {
        set x [dict get $at $n]
        tpl::contact nd $x 0.435
        vli $x 0.27 0.60
        via $x 0.51
        tpl::contact pd $x 1.87
        tpl::li [expr {$x - 0.165}] 1.785 [expr {$x + 0.165}] 1.955
    }
    set x0 [dict get $at n0]
    set x2 [dict get $at n2]
    tpl::rect met1 $x0 0.44 $x2 0.58
    tpl::li $x0 1.785 $x2 1.955

    # Join Z: NMOS on li1 above the GND contact, PMOS over met1 at y 2.21
    foreach n {n6 n8} {
        set x [dict get $at $n]
        tpl::contact nd $x 0.61
        vli $x 0.445 0.805
        tpl::contact pd $x 2.29
        vli $x 2.125 2.455
        via $x 2.21
    }
    set x6n [dict get $at n6]
    set x8n [dict get $at n8]
    tpl::li $x6n 0.635 $x8n 0.805
    tpl::rect met1 $x6n 2.14 $x8n 2.28

    # Join COUT_N at the c9 head: NMOS over met1 at y 0.51, PMOS on li1 at
    # y 1.87, so COUT_N never crosses the head row between heads
    set x3 [dict get $at n3]
    set x9c [dict get $at c9]
    tpl::contact nd $x3 0.44
    vli $x3 0.275 0.605
    via $x3 0.51
    via $x9c 0.51
    tpl::rect met1 $x3 0.44 $x9c 0.58
    vli $x9c 0.425 [expr {$head_y - 0.165}]
    tpl::contact pd $x3 1.95
    tpl::contact pd $x3 2.29
    vli $x3 1.785 2.455
    tpl::li $x3 1.785 [expr {$x9c + 0.085}] 1.955
    vli $x9c [expr {$head_y + 0.165}] 1.955

    # Contact SUM_N top and bottom; cross the head row, or land the NMOS
    # side on met1 over c10
    set x9 [dict get $at n9]
    tpl::contact nd $x9 0.44
    tpl::contact pd $x9 1.95
    tpl::contact pd $x9 2.29
    if {$sum_n eq "cross"} {
        vli $x9 0.275 2.455
    } else {
        set x10 [dict get $at c10]
        tpl::li [expr {$x9 - 0.085}] 0.275 [expr {$x10 + 0.085}] 0.605
        via $x10 0.51
        vli $x9 1.785 2.455
    }

    # Strap CIN on met1 at y 1.19 straight from its heads
    foreach i {3 8 10} {
        via [dict get $at h$i] 1.19
    }

    # Strap A on met1 at y 1.53, rising from its heads
    foreach i {2 4 7 11} {
        set x [dict get $at h$i]
        vli $x [expr {$head_y - 0.165}] 1.615
        via $x 1.53
    }

    # Strap B on met1 at y 0.85, dropping from its heads; c1 lands 0.04
    # higher to clear the X link's pad below it
    set x1c [dict get $at h1]
    vli $x1c 0.805 [expr {$head_y - 0.165}]
    via $x1c 0.89
    foreach x [list $xb [dict get $at h12]] {
        vli $x 0.765 [expr {$head_y - 0.165}]
        via $x 0.85
    }

    return $at
}

# Strap an input on met1 from its first to its last landing
proc mirror::strap {name x1 x2 y} {
    tpl::strap $name input [expr {$x1 - 0.145}] [expr {$x2 + 0.145}] $y
}
