# SKAFA row template

# Site and grid
# Coordinates are in um from the cell's lower left corner. Every edge drawn
# below is one read from the kit's GDS and listed in tech/template.md.
namespace eval tpl {
    variable site_w 0.46
    variable site_h 2.72
    variable grid 0.005

    # Track grid of make_tracks
    variable trk_x0 0.23
    variable trk_xp 0.46
    variable trk_y0 0.17
    variable trk_yp 0.34

    # Cell being drawn
    variable cell ""
    variable width 0
    variable nport 0

    # Mirror axis while a mirrored part is drawn
    variable axis ""
}

# Convert um to internal units
proc tpl::iu {v} {
    variable grid
    set n [expr {$v / $grid}]
    set r [expr {round($n)}]
    if {abs($n - $r) > 1e-6} {
        error "tpl: $v um is off the 0.005 um manufacturing grid"
    }
    return $r
}

# Set the box in um
proc tpl::box {x1 y1 x2 y2} {
    variable axis
    if {$x2 <= $x1 || $y2 <= $y1} {
        error "tpl: empty box $x1 $y1 $x2 $y2"
    }
    if {$axis ne ""} {
        lassign [list [expr {2 * $axis - $x2}] [expr {2 * $axis - $x1}]] x1 x2
    }
    magic::box values [iu $x1] [iu $y1] [iu $x2] [iu $y2]
}

# Draw a part of the cell mirrored about the vertical line at x
proc tpl::mirrored {x script} {
    variable axis
    if {$axis ne ""} { error "tpl: a mirrored part may not hold another" }
    iu $x
    set axis $x
    set code [catch {uplevel 1 $script} result options]
    set axis ""
    return -options $options $result
}

# Paint a rectangle
proc tpl::rect {layer x1 y1 x2 y2} {
    box $x1 $y1 $x2 $y2
    magic::paint $layer
}

# Open a new cell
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

    # Snap to the internal grid first
    catch {magic::snap internal}

    # Unlock the tech, because the kit's tech file locks the standard-cell
    # devices.
    magic::tech unlock *
    magic::drc off

    # Create the cell and its LEF properties
    magic::cellname create $name
    magic::load $name
    magic::property FIXED_BBOX "0 0 [iu $width] [iu $site_h]"
    magic::property LEFclass CORE
    magic::property LEFsite unithd
    magic::property LEFsymmetry "X Y R90"

    # Force the kit's full implant and HVTP bands, because Magic grows them
    # from diffusion.
    magic::property MASKHINTS_NSDM "0 [iu -0.19] [iu $width] [iu 1.015]"
    magic::property MASKHINTS_PSDM "0 [iu 1.355] [iu $width] [iu 2.91]"
    magic::property MASKHINTS_HVTP "0 [iu 1.25] [iu $width] [iu 2.72]"
    # Force a full-width NPC band as the kit does, so that the poly-contact
    # implants of neighbouring cells merge instead of meeting closer than 0.27 um.
    magic::property MASKHINTS_NPC "0 [iu 0.975] [iu $width] [iu 1.345]"

    # Draw rails and wells
    rails
    wells
}

# Draw the supply rails
proc tpl::rails {} {
    variable width
    variable site_w
    rect met1 0 -0.24 $width 0.24
    rect met1 0 2.48 $width 2.96
    rect li1 0 -0.085 $width 0.085
    rect li1 0 2.635 $width 2.805

    # Join met1 and li1 on the x track grid
    set n [expr {round($width / $site_w)}]
    for {set k 0} {$k < $n} {incr k} {
        set x [expr {0.23 + 0.46 * $k}]
        rect mcon [expr {$x - 0.085}] -0.085 [expr {$x + 0.085}] 0.085
        rect mcon [expr {$x - 0.085}] 2.635 [expr {$x + 0.085}] 2.805
    }

    # Label the whole met1 rail, because lef write -pinonly makes only the
    # labelled area the pin and the rails abut from cell to cell.
    port_label VGND met1 0 -0.24 $width 0.24 inout ground
    magic::port VGND shape abutment
    port_label VPWR met1 0 2.48 $width 2.96 inout power
    magic::port VPWR shape abutment
}

# Draw wells and body labels
proc tpl::wells {} {
    variable width
    rect nwell -0.19 1.305 [expr {$width + 0.19}] 2.91
    rect pwell 0 0.105 $width 1.015
    port_label VPB nwell -0.19 1.305 [expr {$width + 0.19}] 2.91 inout power
    port_label VNB pwell 0 0.105 $width 1.015 inout ground
}

# Label a port
proc tpl::port_label {name layer x1 y1 x2 y2 class use} {
    variable nport
    box $x1 $y1 $x2 $y2
    magic::label $name c $layer
    incr nport
    magic::port make $nport
    magic::port $name class $class
    magic::port $name use $use
}

# Paint one gate of kind n or p
proc tpl::gate {kind x y w} {
    set fet [dict get {n scnfet p scpfethvt} $kind]
    rect $fet [expr {$x - 0.075}] $y [expr {$x + 0.075}] [expr {$y + $w}]
}

# Draw straight-poly gate columns
proc tpl::columns {gates x1 x2 wn wp} {
    set ntop [expr {0.235 + $wn}]
    set ptop [expr {1.485 + $wp}]

    # Refuse devices that leave the row
    if {$ptop > 2.485 + 1e-9} { error "tpl: PMOS of $wp um passes the 2.485 um edge of the row" }
    if {$ntop > 0.965 + 1e-9} { error "tpl: NMOS of $wn um comes within 0.34 um of the nwell" }

    # Paint diffusion strips
    diff n $x1 0.235 $x2 $ntop
    diff p $x1 1.485 $x2 $ptop

    # Paint each gate with poly end caps, and run its poly across the middle
    # band, where the cell script places the poly contacts.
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

# Paint a diffusion strip
proc tpl::diff {kind x1 y1 x2 y2} {
    rect [dict get {n ndiff p pdiff} $kind] $x1 $y1 $x2 $y2
}

# Place a contact at x, y
proc tpl::contact {type x y} {
    set layer [dict get {nd ndc pd pdc pc pc mcon mcon} $type]
    rect $layer [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}]
}

# Paint poly and li1
proc tpl::poly {x1 y1 x2 y2} { rect poly $x1 $y1 $x2 $y2 }
proc tpl::li {x1 y1 x2 y2} { rect li1 $x1 $y1 $x2 $y2 }

# List on-grid access spots of a pad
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
            # Skip a spot whose met1 landing (the cut plus 0.03 um, as the
            # tech LEF's via) comes within 0.14 um of a rail.
            if {$y - 0.115 - 0.24 < 0.14 - $eps} continue
            if {2.48 - ($y + 0.115) < 0.14 - $eps} continue
            lappend out [list [format %.3f $x] [format %.3f $y]]
        }
    }
    return $out
}

# Draw a signal pin pad
proc tpl::pin {name dir x1 y1 x2 y2} {
    set s [spots $x1 $y1 $x2 $y2]
    if {[llength $s] < 2} {
        error "tpl: pin $name pad $x1 $y1 $x2 $y2 holds [llength $s] on-grid access spot(s), needs 2"
    }
    li $x1 $y1 $x2 $y2
    port_label $name li1 $x1 $y1 $x2 $y2 $dir signal
    return $s
}

# List on-grid spots along a met1 strap at track y
proc tpl::strap_spots {x1 x2 y} {
    variable trk_x0
    variable trk_xp
    variable trk_y0
    variable trk_yp
    variable width
    set k [expr {($y - $trk_y0) / $trk_yp}]
    if {abs($k - round($k)) > 1e-6} {
        error "tpl: strap at y $y is off the met1 track grid"
    }

    # Count the x tracks where a via landing (0.26 wide) fits on the strap
    set out {}
    for {set i 0} {$trk_x0 + $i * $trk_xp < $width} {incr i} {
        set x [expr {$trk_x0 + $i * $trk_xp}]
        if {$x - 0.13 < $x1 - 1e-6 || $x + 0.13 > $x2 + 1e-6} continue
        lappend out [list [format %.3f $x] [format %.3f $y]]
    }
    return $out
}

# Draw a signal pin as a met1 strap on a track
proc tpl::strap {name dir x1 x2 y} {
    set s [strap_spots $x1 $x2 $y]
    if {[llength $s] < 2} {
        error "tpl: pin $name strap $x1..$x2 at y $y holds [llength $s] on-grid spot(s), needs 2"
    }
    rect met1 $x1 [expr {$y - 0.07}] $x2 [expr {$y + 0.07}]
    port_label $name met1 $x1 [expr {$y - 0.07}] $x2 [expr {$y + 0.07}] $dir signal
    return $s
}

# Check and write the cell
proc tpl::finish {gds lef} {
    variable cell
    magic::select top cell

    # Check with Magic's default rule style, because drc(full) adds tap and
    # latch-up rules that a tapless cell meets only between kit taps.
    magic::drc on
    magic::drc check
    magic::drc catchup
    set n [magic::drc list count total]
    set why [magic::drc listall why]
    if {$n != 0} {
        puts "DRC $cell: $why"
        error "tpl: $cell has Magic DRC errors"
    }

    # Write GDS and pin-only LEF
    file mkdir [file dirname $gds] [file dirname $lef]
    magic::gds write $gds
    magic::lef write $lef -pinonly
}

# Number ports in schematic order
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
