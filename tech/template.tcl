# SKAFA row template: Magic Tcl procs that draw a unithd row cell.
# Every edge below is the one read from the kit's GDS and listed in the
# template description (tech/template.md). Coordinates are um from the
# cell's lower left corner; Magic's internal grid is 0.005 um.

namespace eval tpl {
    variable site_w 0.46
    variable site_h 2.72
    variable grid 0.005
    # met1 access grid of the platform's make_tracks (y) and li1/met2 (x)
    variable trk_x0 0.23
    variable trk_xp 0.46
    variable trk_y0 0.17
    variable trk_yp 0.34
    variable cell ""
    variable width 0
    variable nport 0
}

# um -> Magic internal units; refuses a value off the 0.005 um grid
proc tpl::iu {v} {
    variable grid
    set n [expr {$v / $grid}]
    set r [expr {round($n)}]
    if {abs($n - $r) > 1e-6} {
        error "tpl: $v um is off the 0.005 um manufacturing grid"
    }
    return $r
}

proc tpl::box {x1 y1 x2 y2} {
    if {$x2 <= $x1 || $y2 <= $y1} {
        error "tpl: empty box $x1 $y1 $x2 $y2"
    }
    magic::box values [iu $x1] [iu $y1] [iu $x2] [iu $y2]
}

proc tpl::rect {layer x1 y1 x2 y2} {
    box $x1 $y1 $x2 $y2
    magic::paint $layer
}

# A cell is a whole number of unithd sites wide; anything else is refused.
proc tpl::begin {name sites} {
    variable site_w
    variable site_h
    variable cell
    variable width
    variable nport
    if {![string is integer -strict $sites] || $sites < 1} {
        error "tpl: cell $name must be a whole number of unithd sites, got '$sites'"
    }
    set cell $name
    set width [expr {$sites * $site_w}]
    set nport 0
    # internal grid of 0.005 um before anything is painted or set
    catch {magic::snap internal}
    # the standard-cell devices are locked in the kit's tech file
    magic::tech unlock *
    magic::drc off
    magic::cellname create $name
    magic::load $name
    magic::property FIXED_BBOX "0 0 [iu $width] [iu $site_h]"
    magic::property LEFclass CORE
    magic::property LEFsite unithd
    magic::property LEFsymmetry "X Y R90"
    # Magic grows implants and HVTP from diffusion; force the kit's full bands
    magic::property MASKHINTS_NSDM "0 [iu -0.19] [iu $width] [iu 1.015]"
    magic::property MASKHINTS_PSDM "0 [iu 1.355] [iu $width] [iu 2.91]"
    magic::property MASKHINTS_HVTP "0 [iu 1.25] [iu $width] [iu 2.72]"
    # a full-width NPC band, as in the kit, so that poly-contact implants
    # of neighbouring cells merge instead of meeting closer than 0.27 um
    magic::property MASKHINTS_NPC "0 [iu 0.975] [iu $width] [iu 1.345]"
    rails
    wells
}

# met1 and li1 rails, joined by mcon on the li1/met2 x grid
proc tpl::rails {} {
    variable width
    variable site_w
    rect met1 0 -0.24 $width 0.24
    rect met1 0 2.48 $width 2.96
    rect li1 0 -0.085 $width 0.085
    rect li1 0 2.635 $width 2.805
    set n [expr {round($width / $site_w)}]
    for {set k 0} {$k < $n} {incr k} {
        set x [expr {0.23 + 0.46 * $k}]
        rect mcon [expr {$x - 0.085}] -0.085 [expr {$x + 0.085}] 0.085
        rect mcon [expr {$x - 0.085}] 2.635 [expr {$x + 0.085}] 2.805
    }
    # the label covers the whole met1 rail: lef write -pinonly makes the
    # labelled area the pin, and the rails abut cell to cell
    port_label VGND met1 0 -0.24 $width 0.24 inout ground
    magic::port VGND shape abutment
    port_label VPWR met1 0 2.48 $width 2.96 inout power
    magic::port VPWR shape abutment
}

# nwell over the PMOS half, 0.19 past both sides as in the kit; pwell
# marks the substrate under the NMOS half and carries VNB
proc tpl::wells {} {
    variable width
    rect nwell -0.19 1.305 [expr {$width + 0.19}] 2.91
    rect pwell 0 0.105 $width 1.015
    port_label VPB nwell -0.19 1.305 [expr {$width + 0.19}] 2.91 inout power
    port_label VNB pwell 0 0.105 $width 1.015 inout ground
}

proc tpl::port_label {name layer x1 y1 x2 y2 class use} {
    variable nport
    box $x1 $y1 $x2 $y2
    magic::label $name c $layer
    incr nport
    magic::port make $nport
    magic::port $name class $class
    magic::port $name use $use
}

# One transistor column: gate centred at x, channel from y to y+w.
# kind is n (scnfet, sky130_fd_pr__nfet_01v8) or p (scpfethvt,
# sky130_fd_pr__pfet_01v8_hvt); L is 0.15 um.
proc tpl::gate {kind x y w} {
    set fet [dict get {n scnfet p scpfethvt} $kind]
    rect $fet [expr {$x - 0.075}] $y [expr {$x + 0.075}] [expr {$y + $w}]
}

# Straight-poly gate columns over one NMOS and one PMOS diffusion strip,
# both from x1 to x2: NMOS from y 0.235 (wn wide), PMOS from y 1.485 (wp
# wide), each gate with 0.13 um poly end caps and poly across the middle
# band, where the cell script adds its poly contacts.
proc tpl::columns {gates x1 x2 wn wp} {
    set ntop [expr {0.235 + $wn}]
    set ptop [expr {1.485 + $wp}]
    if {$ptop > 2.485 + 1e-9} { error "tpl: PMOS of $wp um passes the 2.485 um edge of the row" }
    if {$ntop > 0.965 + 1e-9} { error "tpl: NMOS of $wn um comes within 0.34 um of the nwell" }
    diff n $x1 0.235 $x2 $ntop
    diff p $x1 1.485 $x2 $ptop
    foreach g $gates {
        set a [expr {$g - 0.075}]
        set b [expr {$g + 0.075}]
        gate n $g 0.235 $wn
        gate p $g 1.485 $wp
        poly $a 0.105 $b 0.235
        poly $a $ntop $b 1.485
        poly $a $ptop $b [expr {$ptop + 0.13}]
    }
}

# Diffusion strip of one kind
proc tpl::diff {kind x1 y1 x2 y2} {
    rect [dict get {n ndiff p pdiff} $kind] $x1 $y1 $x2 $y2
}

# 0.17 um contact centred at (x, y): nd/pd diffusion, pc poly, mcon li1-met1
proc tpl::contact {type x y} {
    set layer [dict get {nd ndc pd pdc pc pc mcon mcon} $type]
    rect $layer [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}]
}

proc tpl::poly {x1 y1 x2 y2} { rect poly $x1 $y1 $x2 $y2 }
proc tpl::li {x1 y1 x2 y2} { rect li1 $x1 $y1 $x2 $y2 }

# Access spots of an li1 pad: mcon centres on the met1 y grid and the
# li1/met2 x grid whose 0.17 um cut lies inside the pad, and whose met1
# landing (cut + 0.03, as the tech LEF's via) keeps 0.14 um from the rails.
proc tpl::spots {x1 y1 x2 y2} {
    variable trk_x0
    variable trk_xp
    variable trk_y0
    variable trk_yp
    variable width
    set out {}
    set eps 1e-6
    for {set i 0} {$trk_x0 + $i * $trk_xp < $width} {incr i} {
        set x [expr {$trk_x0 + $i * $trk_xp}]
        if {$x - 0.085 < $x1 - $eps || $x + 0.085 > $x2 + $eps} continue
        for {set j 0} {$trk_y0 + $j * $trk_yp < 2.72} {incr j} {
            set y [expr {$trk_y0 + $j * $trk_yp}]
            if {$y - 0.085 < $y1 - $eps || $y + 0.085 > $y2 + $eps} continue
            # met1 landing y-extent against the rails (0.24 and 2.48)
            if {$y - 0.115 - 0.24 < 0.14 - $eps} continue
            if {2.48 - ($y + 0.115) < 0.14 - $eps} continue
            lappend out [list [format %.3f $x] [format %.3f $y]]
        }
    }
    return $out
}

# A signal pin: one labelled li1 pad. It must hold two access spots.
proc tpl::pin {name dir x1 y1 x2 y2} {
    set s [spots $x1 $y1 $x2 $y2]
    if {[llength $s] < 2} {
        error "tpl: pin $name pad $x1 $y1 $x2 $y2 holds [llength $s] on-grid access spot(s), needs 2"
    }
    li $x1 $y1 $x2 $y2
    port_label $name li1 $x1 $y1 $x2 $y2 $dir signal
    return $s
}

# Check the open cell with Magic's default rules, then write its GDS and
# its pin-only LEF; a rule error stops the build.
proc tpl::finish {gds lef} {
    variable cell
    magic::select top cell
    # Magic's default rule style: drc(full) adds the tap and latch-up rules,
    # which a tapless cell meets only between kit taps (signoff's drc)
    magic::drc on
    magic::drc check
    magic::drc catchup
    set n [magic::drc list count total]
    set why [magic::drc listall why]
    if {$n != 0} {
        puts "DRC $cell: $why"
        error "tpl: $cell has Magic DRC errors"
    }
    file mkdir [file dirname $gds] [file dirname $lef]
    magic::gds write $gds
    magic::lef write $lef -pinonly
}

# Port numbers follow the schematic's .subckt line, so that the LEF pins,
# the extracted netlist and the CDL list the ports in one order.
proc tpl::order_ports {cdl} {
    variable cell
    set f [open $cdl]
    set text [read $f]
    close $f
    set ports {}
    foreach line [split $text \n] {
        if {[regexp -nocase {^\s*\.subckt\s+(\S+)\s+(.*)$} $line -> name rest] && $name eq $cell} {
            set ports $rest
        }
    }
    if {[llength $ports] == 0} {
        error "tpl: $cdl has no .subckt line for $cell"
    }
    set i 0
    foreach p $ports {
        if {[catch {magic::port $p index [incr i]}]} {
            error "tpl: port $p of $cdl has no label in $cell"
        }
    }
}
