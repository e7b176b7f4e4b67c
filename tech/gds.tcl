# Minimal GDSII reader in plain Tcl: the template tests read the built cells
# and the kit's cells with it, so that no other tool sits between the stream
# and the edges compared. It reads boundaries, boxes and texts of one
# structure; anything it cannot walk is an error, never an empty result.

namespace eval gds {}

# 8-byte GDSII real: sign, excess-64 base-16 exponent, 56-bit mantissa
proc gds::real8 {bytes} {
    binary scan $bytes cu1cu7 b0 rest
    set sign [expr {($b0 & 0x80) ? -1.0 : 1.0}]
    set exp [expr {($b0 & 0x7f) - 64}]
    set m 0.0
    foreach b $rest {
        set m [expr {$m * 256.0 + $b}]
    }
    return [expr {$sign * $m / pow(2, 56) * pow(16, $exp)}]
}

# Returns a dict with keys: um (um per database unit) and shapes, a list of
# {layer datatype x1 y1 x2 y2} bounding boxes (um) of every boundary and box,
# and texts, a list of {layer texttype string x y}, of structure $cell.
proc gds::read {path cell} {
    if {![file readable $path]} {
        error "gds: cannot read $path"
    }
    set f [open $path rb]
    set data [::read $f]
    close $f
    set n [string length $data]
    set pos 0
    set um ""
    set cur ""
    set found 0
    set ended 0
    set shapes {}
    set texts {}
    set el ""
    while {$pos < $n} {
        if {$pos + 4 > $n} {
            error "gds: $path: truncated record header at byte $pos"
        }
        binary scan $data @${pos}Su1cu1cu1 len rt dt
        if {$len < 4 || $len % 2 || $pos + $len > $n} {
            error "gds: $path: bad record length $len at byte $pos"
        }
        set body [string range $data [expr {$pos + 4}] [expr {$pos + $len - 1}]]
        incr pos $len
        switch -- $rt {
            3 {
                # UNITS: user units per db unit, metres per db unit
                if {[string length $body] != 16} { error "gds: $path: bad UNITS record" }
                set um [expr {[real8 [string range $body 8 15]] * 1e6}]
            }
            4 { set ended 1; break }
            6 {
                set cur [string trimright $body "\0"]
                if {$cur eq $cell} { set found 1 }
            }
            7 { set cur "" }
            8 - 45 { if {$cur eq $cell} { set el [dict create kind shape] } }
            9 { if {$cur eq $cell} { set el [dict create kind path width 0 ptype 0] } }
            12 { if {$cur eq $cell} { set el [dict create kind text] } }
            10 - 11 { if {$cur eq $cell} { set el [dict create kind other] } }
            15 { if {$el ne ""} { binary scan $body I v; dict set el width $v } }
            33 { if {$el ne ""} { binary scan $body Su1 v; dict set el ptype $v } }
            13 { if {$el ne ""} { binary scan $body Su1 v; dict set el layer $v } }
            14 - 22 - 46 { if {$el ne ""} { binary scan $body Su1 v; dict set el dtype $v } }
            25 { if {$el ne ""} { dict set el string [string trimright $body "\0"] } }
            16 {
                if {$el ne ""} {
                    binary scan $body I* xy
                    dict set el xy $xy
                }
            }
            17 {
                if {$el ne ""} {
                    if {$um eq ""} { error "gds: $path: element before UNITS" }
                    foreach k {layer dtype xy} {
                        if {[dict get $el kind] ne "other" && ![dict exists $el $k]} {
                            error "gds: $path: element without $k in $cell"
                        }
                    }
                    switch -- [dict get $el kind] {
                        shape {
                            set xs {}; set ys {}
                            foreach {x y} [dict get $el xy] { lappend xs $x; lappend ys $y }
                            set xs [lsort -integer $xs]; set ys [lsort -integer $ys]
                            lappend shapes [list [dict get $el layer] [dict get $el dtype] \
                                [rnd [expr {[lindex $xs 0] * $um}]] [rnd [expr {[lindex $ys 0] * $um}]] \
                                [rnd [expr {[lindex $xs end] * $um}]] [rnd [expr {[lindex $ys end] * $um}]]]
                        }
                        path {
                            lassign [pathbox [dict get $el xy] [dict get $el width] [dict get $el ptype]] x1 y1 x2 y2
                            lappend shapes [list [dict get $el layer] [dict get $el dtype] \
                                [rnd [expr {$x1 * $um}]] [rnd [expr {$y1 * $um}]] \
                                [rnd [expr {$x2 * $um}]] [rnd [expr {$y2 * $um}]]]
                        }
                        text {
                            lassign [dict get $el xy] x y
                            lappend texts [list [dict get $el layer] [dict get $el dtype] \
                                [dict get $el string] [rnd [expr {$x * $um}]] [rnd [expr {$y * $um}]]]
                        }
                    }
                    set el ""
                }
            }
        }
    }
    if {!$ended} { error "gds: $path: no ENDLIB record" }
    if {!$found} { error "gds: $path: no structure $cell" }
    return [dict create um $um shapes $shapes texts $texts]
}

proc gds::rnd {v} { format %.3f $v }

# Bounding box of a Manhattan path: flush ends (type 0) or ends extended by
# half the width (type 2); other end types and slanted segments are errors.
proc gds::pathbox {xy w ptype} {
    if {$ptype != 0 && $ptype != 2} { error "gds: path end type $ptype is not read" }
    set h [expr {abs($w) / 2.0}]
    set e [expr {$ptype == 2 ? $h : 0.0}]
    set box ""
    foreach {xa ya} [lrange $xy 0 end-2] {xb yb} [lrange $xy 2 end] {
        if {$xb eq ""} break
        if {$ya == $yb} {
            set r [list [expr {min($xa,$xb) - $e}] [expr {$ya - $h}] [expr {max($xa,$xb) + $e}] [expr {$ya + $h}]]
        } elseif {$xa == $xb} {
            set r [list [expr {$xa - $h}] [expr {min($ya,$yb) - $e}] [expr {$xa + $h}] [expr {max($ya,$yb) + $e}]]
        } else {
            error "gds: slanted path segment is not read"
        }
        if {$box eq ""} { set box $r } else {
            lassign $box a b c d; lassign $r p q s t
            set box [list [expr {min($a,$p)}] [expr {min($b,$q)}] [expr {max($c,$s)}] [expr {max($d,$t)}]]
        }
    }
    if {$box eq ""} { error "gds: path with fewer than two points" }
    return $box
}

# Bounding boxes on one layer/datatype
proc gds::boxes {g layer dtype} {
    set out {}
    foreach s [dict get $g shapes] {
        if {[lindex $s 0] == $layer && [lindex $s 1] == $dtype} {
            lappend out [lrange $s 2 5]
        }
    }
    return $out
}

# The one box enclosing everything on a layer; an empty layer is an error
proc gds::extent {g layer dtype} {
    set b [boxes $g $layer $dtype]
    if {[llength $b] == 0} {
        error "gds: no shape on $layer/$dtype"
    }
    lassign [lindex $b 0] x1 y1 x2 y2
    foreach r $b {
        lassign $r a b2 c d
        if {$a < $x1} { set x1 $a }
        if {$b2 < $y1} { set y1 $b2 }
        if {$c > $x2} { set x2 $c }
        if {$d > $y2} { set y2 $d }
    }
    return [list $x1 $y1 $x2 $y2]
}

# Texts on one layer/texttype, as {string x y}
proc gds::texts_on {g layer ttype} {
    set out {}
    foreach t [dict get $g texts] {
        if {[lindex $t 0] == $layer && [lindex $t 1] == $ttype} {
            lappend out [lrange $t 2 4]
        }
    }
    return $out
}
