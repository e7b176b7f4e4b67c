# floorplan.tcl -- the block flow's own steps (sourced by run.tcl).

namespace eval ::skafa::flow {
    variable site      unithd
    variable tap       sky130_fd_sc_hd__tapvpwrvgnd_1
    variable tap_dist  14              ;# um, as the sky130hd platform
    variable margin_x  12              ;# I/O margin, sites (5.52 um)
    variable margin_y  2               ;# I/O margin, rows (5.44 um)
    variable fills     {sky130_fd_sc_hd__fill_}
    variable dir       [file dirname [file normalize [info script]]]
}

proc ::skafa::flow::block {} {
    return [ord::get_db_block]
}

proc ::skafa::flow::find_site {name} {
    foreach lib [[ord::get_db] getLibs] {
        set s [$lib findSite $name]
        if {$s ne "NULL" && $s ne ""} { return $s }
    }
    error "flow: no site $name in the LEFs read"
}

proc ::skafa::flow::dbu {} {
    return [[ord::get_db_tech] getDbUnitsPerMicron]
}

proc ::skafa::flow::is_tap {inst} {
    variable tap
    return [expr {[[$inst getMaster] getName] eq $tap}]
}

proc ::skafa::flow::is_fill {inst} {
    variable fills
    return [string match "${fills}*" [[$inst getMaster] getName]]
}

# Widths in sites of the block's cells; refuses cells off the unithd site.
proc ::skafa::flow::cell_widths {} {
    variable site
    set site_w [[find_site $site] getWidth]
    set widths {}
    foreach inst [[block] getInsts] {
        set m [$inst getMaster]
        set w [$m getWidth]
        if {[$m getHeight] != [[find_site $site] getHeight]} {
            error "flow: [$m getName] is not one $site row high"
        }
        if {$w % $site_w} {
            error "flow: [$m getName] is not a whole number of $site sites wide"
        }
        lappend widths [expr {$w / $site_w}]
    }
    if {[llength $widths] == 0} {
        error "flow: block [[block] getName] has no cell instances"
    }
    return $widths
}

# Rows and row length from rows.tcl, core on the site grid, die = core
# plus an I/O margin.
proc ::skafa::flow::floorplan_rows {util} {
    variable site
    variable margin_x
    variable margin_y
    set widths [cell_widths]
    set pick [skafa::rows::choose $widths $util]
    set nrows [dict get $pick rows]
    set sites [dict get $pick sites]
    set s [find_site $site]
    set um [expr {double([dbu])}]
    set sw [expr {[$s getWidth] / $um}]
    set sh [expr {[$s getHeight] / $um}]
    set cx [expr {$margin_x * $sw}]
    set cy [expr {$margin_y * $sh}]
    set cw [expr {$sites * $sw}]
    set ch [expr {$nrows * $sh}]
    initialize_floorplan -site $site \
        -die_area  [list 0 0 [expr {$cw + 2 * $cx}] [expr {$ch + 2 * $cy}]] \
        -core_area [list $cx $cy [expr {$cx + $cw}] [expr {$cy + $ch}]]
    set rows [[block] getRows]
    if {[llength $rows] != $nrows} {
        error "flow: asked for $nrows rows, initialize_floorplan made [llength $rows]"
    }
    foreach r $rows {
        if {[$r getSiteCount] != $sites} {
            error "flow: row [$r getName] has [$r getSiteCount] sites, not $sites"
        }
    }
    make_tracks li1  -x_offset 0.23 -x_pitch 0.46 -y_offset 0.17 -y_pitch 0.34
    make_tracks met1 -x_offset 0.17 -x_pitch 0.34 -y_offset 0.17 -y_pitch 0.34
    make_tracks met2 -x_offset 0.23 -x_pitch 0.46 -y_offset 0.23 -y_pitch 0.46
    make_tracks met3 -x_offset 0.34 -x_pitch 0.68 -y_offset 0.34 -y_pitch 0.68
    make_tracks met4 -x_offset 0.46 -x_pitch 0.92 -y_offset 0.46 -y_pitch 0.92
    make_tracks met5 -x_offset 1.70 -x_pitch 3.40 -y_offset 1.70 -y_pitch 3.40
    puts [format "flow: floorplan %d rows x %d sites (%.2f x %.2f um core),\
                  %d cells, model utilisation %.1f%%" \
              $nrows $sites $cw $ch [llength $widths] [dict get $pick util]]
    return $pick
}

# Kit taps as the platform places them; the row chooser's tap model must
# agree with what tapcell did, row by row, or its utilisation is wrong.
proc ::skafa::flow::place_taps {fp} {
    variable tap
    variable tap_dist
    tapcell -distance $tap_dist -tapcell_master $tap
    set rows [lsort -command [list apply {{a b} {
        expr {[[$a getBBox] yMin] - [[$b getBBox] yMin]}
    }}] [[block] getRows]]
    set nrows [llength $rows]
    set found {}
    foreach inst [[block] getInsts] {
        if {[is_tap $inst]} {
            set b [$inst getBBox]
            dict lappend found [$b yMin] [$b xMin]
        }
    }
    set i 0
    foreach r $rows {
        set rb [$r getBBox]
        set site_w [[$r getSite] getWidth]
        set got {}
        if {[dict exists $found [$rb yMin]]} {
            foreach x [dict get $found [$rb yMin]] {
                lappend got [expr {($x - [$rb xMin]) / $site_w}]
            }
        }
        set want [skafa::rows::taps_in_row $i $nrows [$r getSiteCount]]
        if {[lsort -integer $got] ne $want} {
            error "flow: row $i has taps at sites {[lsort -integer $got]},\
                   the row model expects {$want}"
        }
        incr i
    }
    if {[dict size $found] == 0} {
        error "flow: no well taps in the core"
    }
}

# met1 followpins and one met4 VPWR/VGND pair at 1/3 and 2/3 of the core
# width; the met4 straps are the block's supply pins.
proc ::skafa::flow::power_grid {} {
    add_global_connection -net VPWR -inst_pattern {.*} -pin_pattern {^VPWR$} -power
    add_global_connection -net VPWR -inst_pattern {.*} -pin_pattern {^VPB$}
    add_global_connection -net VGND -inst_pattern {.*} -pin_pattern {^VGND$} -ground
    add_global_connection -net VGND -inst_pattern {.*} -pin_pattern {^VNB$}
    global_connect
    set_voltage_domain -name CORE -power VPWR -ground VGND
    set core [[block] getCoreArea]
    set um [expr {double([dbu])}]
    set cw [expr {([$core xMax] - [$core xMin]) / $um}]
    set strap 1.6
    # pdngen's offset is to the strap centre; spacing is edge to edge
    set third  [expr {round($cw / 3.0 * 200) / 200.0}]
    define_pdn_grid -name block -voltage_domains CORE -pins met4
    add_pdn_stripe -grid block -layer met1 -width 0.48 -followpins
    add_pdn_stripe -grid block -layer met4 -width $strap \
        -pitch [expr {2 * $third}] -spacing [expr {$third - $strap}] \
        -offset $third -number_of_straps 1 -starts_with POWER
    add_pdn_connect -grid block -layers {met1 met4}
    pdngen
    foreach net {VPWR VGND} {
        set n [[block] findNet $net]
        if {$n eq "NULL" || [llength [$n getBTerms]] == 0} {
            error "flow: $net has no block pin"
        }
    }
}

# Utilisation after taps, from the database: cell area over row area
# less tap area (fill not yet placed).
proc ::skafa::flow::measured_util {} {
    set cells 0.0
    set taps 0.0
    foreach inst [[block] getInsts] {
        set m [$inst getMaster]
        set a [expr {double([$m getWidth]) * [$m getHeight]}]
        if {[is_tap $inst]} {
            set taps [expr {$taps + $a}]
        } elseif {![is_fill $inst]} {
            set cells [expr {$cells + $a}]
        }
    }
    set rows 0.0
    foreach r [[block] getRows] {
        set b [$r getBBox]
        set rows [expr {$rows + double([$b dx]) * [$b dy]}]
    }
    return [expr {100.0 * $cells / ($rows - $taps)}]
}

# Writes util.rpt and returns the utilisation reached.
proc ::skafa::flow::report_util {fp target path} {
    set u [measured_util]
    set line [format "utilisation reached: %.1f%%" $u]
    set note ""
    if {abs($u - $target) > 2.0} {
        set note "note: $target% is out of reach for these cells between\
                  the kit taps; this is the nearest floorplan that holds them"
    }
    set f [open $path w]
    puts $f "block: [[block] getName]"
    puts $f "target: $target%"
    puts $f "rows x sites: [dict get $fp rows] x [dict get $fp sites]"
    puts $f "taps: [dict get $fp taps]"
    puts $f $line
    if {$note ne ""} { puts $f $note }
    close $f
    puts "flow: $line (target $target%)"
    if {$note ne ""} { puts "flow: WARNING $note" }
    return $u
}

# Global placement density: the target, but never below what the rows hold.
proc ::skafa::flow::place_density {target reached} {
    set d [expr {max($target, $reached + 1.0) / 100.0}]
    return [expr {min($d, 1.0)}]
}

# After fill every row site is covered, so wells and rails are continuous.
proc ::skafa::flow::check_rows_full {} {
    set used 0
    foreach inst [[block] getInsts] {
        incr used [[$inst getMaster] getWidth]
    }
    set rows 0
    foreach r [[block] getRows] {
        incr rows [[$r getBBox] dx]
    }
    if {$used != $rows} {
        error "flow: cells, taps and fill cover $used of $rows dbu of rows"
    }
}

# Markers in a detailed_route report: one "violation type:" line each. A
# report with text but no such line is not read as zero: it is an error.
proc ::skafa::flow::count_markers {drc_rpt} {
    if {![file exists $drc_rpt]} {
        error "flow: detailed_route wrote no marker report $drc_rpt"
    }
    set f [open $drc_rpt]
    set text [read $f]
    close $f
    set markers 0
    foreach line [split $text \n] {
        if {[string match -nocase "*violation type:*" $line]} { incr markers }
    }
    if {$markers == 0 && [string trim $text] ne ""} {
        error "flow: $drc_rpt has text but no marker line that can be read"
    }
    return $markers
}

# Zero markers after the last router iteration and every net routed.
proc ::skafa::flow::check_routed {drc_rpt} {
    set markers [count_markers $drc_rpt]
    if {$markers > 0} {
        error "flow: $markers DRC markers remain after detailed_route (see $drc_rpt)"
    }
    if {![design_is_routed]} {
        error "flow: some nets are not routed"
    }
    puts "flow: routed, 0 DRC markers"
}

# GDS by Magic: kit and extra cell GDS read-only, routing from the DEF.
proc ::skafa::flow::write_gds {top out tech_lef cell_gds extra_gds} {
    variable dir
    set script [file join $dir gds.tcl]
    set ::env(GDS_TOP)       $top
    set ::env(GDS_DEF)       [file join $out 6_final.def]
    set ::env(GDS_OUT)       [file join $out 6_final.gds]
    set ::env(GDS_TECH_LEF)  $tech_lef
    set ::env(GDS_CELLS)     [concat [list $cell_gds] $extra_gds]
    set rc [file join $::env(PDK_ROOT) sky130A libs.tech magic sky130A.magicrc]
    set log [file join $out 6_gds.log]
    file delete -force $::env(GDS_OUT)
    if {[catch {exec magic -dnull -noconsole -rcfile $rc $script \
                    < /dev/null > $log 2>@1} err]} {
        error "flow: magic failed writing GDS (see $log): $err"
    }
    if {![file exists $::env(GDS_OUT)] || [file size $::env(GDS_OUT)] == 0} {
        error "flow: magic wrote no GDS (see $log)"
    }
    puts "flow: wrote $::env(GDS_OUT)"
}
