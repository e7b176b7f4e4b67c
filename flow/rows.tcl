# rows.tcl -- choose the row count and row length of a small block.
#
# Pure Tcl (no OpenROAD): the flow sources it, and so do the tests.
# All lengths are in database units (1000 per um) or in unithd sites.
#
# The tap model mirrors OpenROAD's tapcell as the sky130hd platform
# calls it (-distance 14, tapvpwrvgnd_1, one site wide), measured on
# OpenROAD 26Q2: the bottom and top rows get a tap every `distance`,
# the rows between get one every 2*`distance`, odd rows starting at
# 2*`distance` and even rows at `distance`; each position is rounded
# down to a site before the next pitch is added.  The flow checks the
# model against the taps tapcell really placed.

namespace eval ::skafa::rows {
    variable site_w   460    ;# unithd site width, dbu
    variable row_h    2720   ;# unithd row height, dbu
    variable tap_dist 14000  ;# platform tapcell -distance, dbu
    variable tap_w    1      ;# tapvpwrvgnd_1 width, sites
    variable tol      0.5    ;# utilisation points always close enough
}

# Site indices (from the row start) of the taps in row `row` of `nrows`.
proc ::skafa::rows::taps_in_row {row nrows sites} {
    variable site_w
    variable tap_dist
    set end [expr {$sites * $site_w}]
    if {$row == 0 || $row == $nrows - 1} {
        set start $tap_dist
        set pitch $tap_dist
    } elseif {$row % 2} {
        set start [expr {2 * $tap_dist}]
        set pitch [expr {2 * $tap_dist}]
    } else {
        set start $tap_dist
        set pitch [expr {2 * $tap_dist}]
    }
    set taps {}
    for {set x $start} {$x < $end} {incr x $pitch} {
        set x [expr {($x / $site_w) * $site_w}]
        lappend taps [expr {$x / $site_w}]
    }
    return $taps
}

proc ::skafa::rows::tap_count {nrows sites} {
    set n 0
    for {set r 0} {$r < $nrows} {incr r} {
        incr n [llength [taps_in_row $r $nrows $sites]]
    }
    return $n
}

# Free stretches (in sites) that the taps leave in one row.
proc ::skafa::rows::segments {row nrows sites} {
    variable tap_w
    set segs {}
    set from 0
    foreach t [taps_in_row $row $nrows $sites] {
        lappend segs [expr {$t - $from}]
        set from [expr {$t + $tap_w}]
    }
    lappend segs [expr {$sites - $from}]
    return $segs
}

# 1 if first-fit-decreasing puts every cell into the free stretches.
# Taps cut rows into stretches, so enough free sites is not enough.
proc ::skafa::rows::packs {widths nrows sites} {
    set room {}
    for {set r 0} {$r < $nrows} {incr r} {
        lappend room {*}[segments $r $nrows $sites]
    }
    foreach w [lsort -integer -decreasing $widths] {
        set placed 0
        for {set i 0} {$i < [llength $room]} {incr i} {
            if {[lindex $room $i] >= $w} {
                lset room $i [expr {[lindex $room $i] - $w}]
                set placed 1
                break
            }
        }
        if {!$placed} { return 0 }
    }
    return 1
}

# Cell area over row area less tap area, in percent.
proc ::skafa::rows::utilisation {widths nrows sites} {
    set free [expr {$nrows * $sites - [tap_count $nrows $sites]}]
    return [expr {100.0 * [tcl::mathop::+ {*}$widths] / $free}]
}

proc ::skafa::rows::check_widths {widths} {
    if {[llength $widths] == 0} {
        error "rows: no cells given"
    }
    foreach w $widths {
        if {![string is integer -strict $w] || $w < 1} {
            error "rows: cell width \"$w\" is not a whole number of sites"
        }
    }
}

proc ::skafa::rows::check_target {target} {
    if {![string is double -strict $target] || $target <= 0 || $target > 100} {
        error "rows: target utilisation \"$target\" is not a percentage in (0,100]"
    }
}

# Refuse a given floorplan that the cells cannot fill; return its utilisation.
proc ::skafa::rows::check {widths nrows sites} {
    check_widths $widths
    foreach {name v} [list rows $nrows sites $sites] {
        if {![string is integer -strict $v] || $v < 1} {
            error "rows: $name \"$v\" is not a positive whole number"
        }
    }
    if {[llength [taps_in_row 0 $nrows $sites]] == 0} {
        error "rows: a row of $sites sites gets no well tap"
    }
    if {![packs $widths $nrows $sites]} {
        error "rows: $nrows x $sites sites cannot hold the cells between the taps\
               (widest [tcl::mathfunc::max {*}$widths] sites)"
    }
    return [utilisation $widths $nrows $sites]
}

proc ::skafa::rows::key_less {a b} {
    foreach x $a y $b {
        if {$x < $y} { return 1 }
        if {$x > $y} { return 0 }
    }
    return 0
}

# Pick rows x sites for cells of `widths` sites at `target` percent
# utilisation after taps.  Only floorplans whose stretches between taps
# really hold the cells count.  For each row count, the row length that
# comes nearest the target; of those, the ones as near as whole sites
# allow (within half the step one more site per row makes, or `tol`);
# of those the squarest core.  If the cells reach no row count that near
# (taps cut rows too finely for them), the nearest within `tol` instead.
# Returns a dict: rows sites taps util aspect (core height / width).
proc ::skafa::rows::choose {widths target} {
    variable site_w
    variable row_h
    variable tol
    check_widths $widths
    check_target $target
    set total [tcl::mathop::+ {*}$widths]
    set need  [expr {int(ceil($total * 100.0 / $target))}]
    # shortest row that still gets a well tap in the bottom row
    set min_sites 1
    while {[llength [taps_in_row 0 1 $min_sites]] == 0} { incr min_sites }
    set max_rows [expr {$need / $min_sites + 2}]

    set cands {}
    for {set n 1} {$n <= $max_rows} {incr n} {
        set w0 [expr {max($min_sites, ($total + $n - 1) / $n)}]
        set near {}
        for {set w $w0} {1} {incr w} {
            set u [utilisation $widths $n $w]
            if {$u < $target / 2.0} break
            if {$u > 100.0} continue
            set err [expr {abs($u - $target)}]
            if {$near ne "" && $err >= [lindex $near 3]} continue
            if {![packs $widths $n $w]} continue
            set free [expr {$n * $w - [tap_count $n $w]}]
            set step [expr {$u * $n / ($free + $n)}]
            set aspect [expr {double($n * $row_h) / ($w * $site_w)}]
            set near [list $n $w $u $err $step $aspect]
        }
        if {$near ne ""} { lappend cands $near }
    }
    if {[llength $cands] == 0} {
        error "rows: no floorplan holds the cells at about $target%"
    }
    set fine {}
    foreach c $cands {
        lassign $c n w u err step
        if {$err <= max($step / 2.0, $tol) + 1e-9} { lappend fine $c }
    }
    if {[llength $fine] == 0} {
        set best [tcl::mathfunc::min {*}[lmap c $cands {lindex $c 3}]]
        foreach c $cands {
            if {[lindex $c 3] <= $best + $tol} { lappend fine $c }
        }
    }
    # squarest first, then the smaller core, then fewer rows
    set pick {}
    foreach c $fine {
        lassign $c n w u err step aspect
        set key [list [expr {abs(log($aspect))}] [expr {$n * $w}] $n]
        if {$pick eq "" || [key_less $key $pkey]} {
            set pick $c
            set pkey $key
        }
    }
    lassign $pick n w u err step aspect
    return [dict create rows $n sites $w taps [tap_count $n $w] \
                util $u aspect $aspect]
}
