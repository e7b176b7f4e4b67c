# Row template tests
package require tcltest 2
namespace import ::tcltest::*
source [file join [file dirname [info script]] lib.tcl]
source [root tech gds.tcl]
source [root tech template.tcl]

# Rows of the edges table in tech/template.md: {layer dtype x1 y1 x2 y2 kitcells}
proc edge_rows {} {
    set f [open [root tech template.md]]
    set rows {}
    foreach line [split [read $f] \n] {
        set c [lmap x [split [string trim $line |] |] {string trim $x}]
        if {[llength $c] == 7 && [regexp {^(\d+)/(\d+)$} [lindex $c 1] -> l d]} {
            set kits [lmap k [lindex $c 6] {if {[regexp {^[a-z0-9_]+$} $k] && $k ne "none"} {set k} else continue}]
            lappend rows [list $l $d {*}[lrange $c 2 5] $kits]
        }
    }
    close $f
    return $rows
}

proc eval_w {v w} { format %.3f [expr [string map [list W $w] $v]] }

# Extents that differ from the table, as a list of messages
proc edge_misses {g w {kit 0}} {
    set out {}
    foreach r [edge_rows] {
        lassign $r l d x1 y1 x2 y2 kits
        if {$kit && [llength $kits] == 0} continue
        if {!$kit && "$l/$d" eq "236/0"} continue
        set want [lmap v [list $x1 $y1 $x2 $y2] {eval_w $v $w}]
        if {[catch {gds::extent $g $l $d} got]} {
            lappend out "$l/$d: $got"
        } elseif {$got ne $want} {
            lappend out "$l/$d: $got, table $want"
        }
    }
    return $out
}

test template-table-1 {the edges table has all nine rows} -body {
    llength [edge_rows]
} -result 9

foreach kc {nand2_1 a21oi_1 fa_1} {
    test template-kit-$kc "kit $kc has the table's edges" -body {
        set g [gds::read [kit_gds] sky130_fd_sc_hd__$kc]
        set w [lindex [gds::extent $g 236 0] 2]
        set out {}
        foreach r [edge_rows] {
            lassign $r l d x1 y1 x2 y2 kits
            if {$kc ni $kits} continue
            set want [lmap v [list $x1 $y1 $x2 $y2] {eval_w $v $w}]
            set got [gds::extent $g $l $d]
            if {$got ne $want} { lappend out "$l/$d: $got, table $want" }
        }
        set out
    } -result {}
}

foreach cell [skafa_cells] {
    set gdsfile [root build gds $cell.gds]
    test template-$cell-edges "built $cell has the table's edges" -body {
        set g [gds::read $gdsfile $cell]
        set w [lindex [gds::extent $g 81 4] 2]
        edge_misses $g $w
    } -result {}

    test template-$cell-site "built $cell: 81/4 and 235/4 are the cell box, on the site grid" -body {
        set g [gds::read $gdsfile $cell]
        lassign [gds::extent $g 81 4] x1 y1 x2 y2
        set sites [expr {$x2 / 0.46}]
        list [gds::boxes $g 81 4] [expr {[gds::boxes $g 235 4] eq [gds::boxes $g 81 4]}] \
            [expr {abs($sites - round($sites)) < 1e-6}] $y2
    } -match glob -result {{{0.000 0.000 * 2.720}} 1 1 2.720}

    test template-$cell-pins "built $cell: every signal pin pad holds two access spots" -body {
        set g [gds::read $gdsfile $cell]
        set tpl::width [lindex [gds::extent $g 81 4] 2]
        set pads [gds::boxes $g 67 16]
        set out {}
        foreach t [gds::texts_on $g 67 5] {
            lassign $t name x y
            set n 0
            foreach p $pads {
                lassign $p a b c d
                if {$x >= $a && $x <= $c && $y >= $b && $y <= $d} {
                    set n [llength [tpl::spots $a $b $c $d]]
                }
            }
            if {$n < 2} { lappend out "$name: $n" }
        }
        list [llength $pads] $out
    } -match glob -result {[1-9]* {}}

    test template-$cell-straps "built $cell: every met1 pin strap sits on a track and holds two spots" -body {
        set g [gds::read $gdsfile $cell]
        set tpl::width [lindex [gds::extent $g 81 4] 2]
        set out {}
        foreach t [gds::texts_on $g 68 5] {
            lassign $t name x y
            if {$name in {VGND VPWR}} continue
            set n 0
            foreach p [gds::boxes $g 68 16] {
                lassign $p a b c d
                if {$x >= $a && $x <= $c && $y >= $b && $y <= $d} {
                    set n [llength [tpl::strap_spots $a $c [expr {($b + $d) / 2.0}]]]
                }
            }
            if {$n < 2} { lappend out "$name: $n" }
        }
        set out
    } -result {}
}

test template-site-1 {a width of 4.5 sites is refused} -body {
    tpl::begin bad 4.5
} -returnCodes error -match glob -result {*whole number of unithd sites*}

test template-site-2 {a width of 0 sites is refused} -body {
    tpl::begin bad 0
} -returnCodes error -match glob -result {*whole number of unithd sites*}

test template-site-3 {a missing width is refused} -body {
    tpl::begin bad ""
} -returnCodes error -match glob -result {*whole number of unithd sites*}

test template-grid-1 {0.005 um is on the manufacturing grid} -body {
    tpl::iu 0.235
} -result 47

test template-grid-2 {0.0025 um past the grid is refused} -body {
    tpl::iu 0.2375
} -returnCodes error -match glob -result {*off the 0.005 um*}

# A vertical pad on the track x = 0.69 of a 5-site cell
test template-spots-1 {a pad spanning y 0.765..1.275 holds exactly two spots} -body {
    set tpl::width 2.30
    tpl::spots 0.605 0.765 0.775 1.275
} -result {{0.690 0.850} {0.690 1.190}}

test template-spots-2 {0.005 um shorter, it holds one spot and the pin is refused} -body {
    set tpl::width 2.30
    tpl::pin X input 0.605 0.765 0.775 1.270
} -returnCodes error -match glob -result {*holds 1 on-grid access spot(s), needs 2*}

test template-spots-3 {0.005 um narrower than the cut, no spot} -body {
    set tpl::width 2.30
    tpl::spots 0.610 0.765 0.775 1.275
} -result {}

test template-spots-4 {a spot whose met1 landing comes within 0.14 of the VGND rail does not count} -body {
    set tpl::width 2.30
    # y = 0.51 lands at 0.395, 0.155 above the rail: counted; y = 0.17 is in the rail
    tpl::spots 0.605 0.085 0.775 0.595
} -result {{0.690 0.510}}

test template-spots-5 {the VPWR side: y = 2.21 counts, y = 2.55 does not} -body {
    set tpl::width 2.30
    tpl::spots 0.605 2.125 0.775 2.635
} -result {{0.690 2.210}}

# the met1 landing's clearance to the VGND rail is 0.14 um: shift the y grid
# so that a landing sits exactly at it, then 0.005 um past it
test template-spots-6 {a landing exactly 0.14 from the rail counts} -body {
    set tpl::width 2.30
    set tpl::trk_y0 0.155
    tpl::spots 0.605 0.405 0.775 0.585
} -cleanup {set tpl::trk_y0 0.17} -result {{0.690 0.495}}

test template-spots-7 {a landing 0.135 from the rail does not} -body {
    set tpl::width 2.30
    set tpl::trk_y0 0.15
    tpl::spots 0.605 0.400 0.775 0.585
} -cleanup {set tpl::trk_y0 0.17} -result {}

test template-strap-1 {a strap spanning 0.1..0.82 at y 0.85 holds exactly two spots} -body {
    set tpl::width 2.76
    tpl::strap_spots 0.1 0.82 0.85
} -result {{0.230 0.850} {0.690 0.850}}

test template-strap-2 {0.005 um shorter, it holds one spot} -body {
    set tpl::width 2.76
    llength [tpl::strap_spots 0.1 0.815 0.85]
} -result 1

test template-strap-3 {a strap 0.01 off the met1 track grid is refused} -body {
    set tpl::width 2.76
    tpl::strap_spots 0.1 0.82 0.86
} -returnCodes error -match glob -result {*off the met1 track grid*}

test template-ports-1 {a schematic without the cell's .subckt line is refused} -body {
    set tpl::cell aoi21_1
    tpl::order_ports [root tests cases verilog g2.cdl]
} -returnCodes error -match glob -result {*no .subckt line for aoi21_1*}

test template-ports-2 {a missing schematic is refused} -body {
    set tpl::cell aoi21_1
    tpl::order_ports [root tests cases verilog none.cdl]
} -returnCodes error -match glob -result {*couldn't open*}

test template-columns-1 {a PMOS 0.005 um wider than the row allows is refused} -body {
    tpl::columns {0.69} 0.335 1.0 0.65 1.005
} -returnCodes error -match glob -result {*passes the 2.485 um edge*}

test template-columns-2 {an NMOS 0.005 um wider than the nwell spacing allows is refused} -body {
    tpl::columns {0.69} 0.335 1.0 0.735 1.00
} -returnCodes error -match glob -result {*within 0.34 um of the nwell*}

# Mirrored parts, with Magic's box command stubbed to record its values
namespace eval magic {}
if {![llength [info commands magic::box]]} {
    proc magic::box {args} { lappend ::boxes [lrange $args 1 end] }
}

test template-mirrored-1 {a box drawn in a part mirrored about x 1.0 lands mirrored, and the next one does not} -body {
    set ::boxes {}
    tpl::mirrored 1.0 { tpl::box 0.2 0.1 0.5 0.3 }
    tpl::box 0.2 0.1 0.5 0.3
    set ::boxes
} -result {{300 20 360 60} {40 20 100 60}}

test template-mirrored-2 {an error inside a mirrored part is passed on and the axis is cleared} -body {
    set ::boxes {}
    set code [catch {tpl::mirrored 1.0 { tpl::box 0.5 0.1 0.2 0.3 }} message]
    tpl::box 0.2 0.1 0.5 0.3
    list $code [string match {*empty box*} $message] $::boxes
} -result {1 1 {{40 20 100 60}}}

test template-mirrored-3 {a mirrored part inside another is refused} -body {
    tpl::mirrored 1.0 { tpl::mirrored 2.0 {} }
} -returnCodes error -match glob -result {*may not hold another*}

test template-mirrored-4 {an axis 0.0025 um off the manufacturing grid is refused} -body {
    tpl::mirrored 1.0025 {}
} -returnCodes error -match glob -result {*off the 0.005 um*}

cleanupTests
