# Comparison with the kit's tables

source [file join [file dirname [file normalize [info script]]] char.tcl]

namespace eval compare {}

# Interpolate a table {index_1 index_2 values} at (x, y), bilinear; outside the index fails
proc compare::at {table x y} {
    lassign $table xs ys values
    lassign [bracket $xs $x] i0 i1 fx
    lassign [bracket $ys $y] j0 j1 fy
    set n [llength $ys]
    set v00 [lindex $values [expr {$i0 * $n + $j0}]]
    set v01 [lindex $values [expr {$i0 * $n + $j1}]]
    set v10 [lindex $values [expr {$i1 * $n + $j0}]]
    set v11 [lindex $values [expr {$i1 * $n + $j1}]]
    expr {(1 - $fx) * ((1 - $fy) * $v00 + $fy * $v01) + $fx * ((1 - $fy) * $v10 + $fy * $v11)}
}

# Find the index interval holding v: {i0 i1 fraction}
proc compare::bracket {index v} {
    set last [expr {[llength $index] - 1}]
    if {![inside $index $v]} {
        error "compare: $v lies outside the index [lindex $index 0] to [lindex $index end]"
    }
    set tol [tolerance $index]
    for {set i 0} {$i < $last} {incr i} {
        set a [lindex $index $i]
        set b [lindex $index [expr {$i + 1}]]
        if {$v <= $b + $tol} {
            return [list $i [expr {$i + 1}] [expr {min(1.0, max(0.0, double($v - $a) / ($b - $a)))}]]
        }
    }
    return [list [expr {$last - 1}] $last 1.0]
}

# Give the rounding allowed at an index's ends
proc compare::tolerance {index} {
    expr {1e-9 * abs([lindex $index end])}
}

# Tell whether v lies within an index, ends included
proc compare::inside {index v} {
    set tol [tolerance $index]
    expr {$v >= [lindex $index 0] - $tol && $v <= [lindex $index end] + $tol}
}

# Check that a kit table's indices rise, at least two entries each
proc compare::check_table {table what} {
    lassign $table xs ys
    foreach index [list $xs $ys] name {index_1 index_2} {
        if {[llength $index] < 2} { error "compare: $what: $name has [llength $index] entries" }
        foreach a [lrange $index 0 end-1] b [lrange $index 1 end] {
            if {$b <= $a} { error "compare: $what: $name does not rise at $a, $b" }
        }
    }
}

# Give the median of absolute errors and the error of greatest size: {median worst at}
proc compare::errors {errors points} {
    if {![llength $errors]} { error "compare: no errors to rank" }
    set sizes [lsort -real [lmap e $errors {expr {abs($e)}}]]
    set n [llength $sizes]
    set median [expr {$n % 2 ? [lindex $sizes [expr {$n / 2}]] :
        ([lindex $sizes [expr {$n / 2 - 1}]] + [lindex $sizes [expr {$n / 2}]]) / 2.0}]
    set worst 0
    for {set i 1} {$i < $n} {incr i} {
        if {abs([lindex $errors $i]) > abs([lindex $errors $worst])} { set worst $i }
    }
    return [list $median [lindex $errors $worst] [lindex $points $worst]]
}

# Find the kit's timing group of one arc: related pin and sense, with or without a when
proc compare::kit_group {cell input output sense} {
    set pins [libread::children $cell pin $output]
    if {[llength $pins] != 1} { error "compare: the kit's cell has no pin $output" }
    set found {}
    foreach t [libread::children [lindex $pins 0] timing] {
        if {[libread::attr $t related_pin] eq $input && [libread::attr $t timing_sense] eq $sense} {
            lappend found $t
        }
    }
    if {[llength $found] != 1} {
        error "compare: the kit's $output has [llength $found] $sense timing groups from $input, not 1"
    }
    return [lindex $found 0]
}

# Compare every table of a result with the kit's: rows {arc kind median worst at left}.
# Only grid points within the kit table's indices are compared, because the kit's
# index may stop short of the grid (o22ai_1's tt loads end at 0.0733 pF, the grid at
# 0.0742); left counts the points left out.
proc compare::rows {result kitcell} {
    set rows {}
    set slews [dict get $result slews]
    set loads [dict get $result loads]
    foreach g [dict get $result groups] {
        set input [dict get $g input]
        set output [dict get $g output]
        set sense [dict get $g sense]
        set when [dict get $g when]
        set arc "$input to $output, [string map {_unate ""} $sense][expr {$when ne "" ? " ($when)" : ""}]"
        set kit [kit_group $kitcell $input $output $sense]
        foreach kind {cell_rise cell_fall rise_transition fall_transition} {
            set tables [libread::children $kit $kind]
            if {[llength $tables] != 1} { error "compare: the kit's $input to $output ($sense) has no $kind" }
            set table [libread::table [lindex $tables 0]]
            check_table $table "the kit's $kind of $arc"
            lassign $table xs ys
            set ours [dict get $g $kind]
            if {[llength $ours] != [llength $slews] * [llength $loads]} {
                error "compare: the result's $kind of $arc has [llength $ours] values, not [llength $slews] x [llength $loads]"
            }

            # compare at every grid point the kit's table covers
            set errors {}
            set points {}
            set left 0
            set k -1
            foreach s $slews {
                foreach l $loads {
                    incr k
                    if {![inside $xs $s] || ![inside $ys $l]} { incr left; continue }
                    set theirs [at $table $s $l]
                    if {$theirs <= 0} { error "compare: the kit's $kind of $arc is $theirs at $s, $l" }
                    lappend errors [expr {([lindex $ours $k] - $theirs) / $theirs}]
                    lappend points [list $s $l]
                }
            }
            if {![llength $errors]} { error "compare: the kit's $kind of $arc covers no point of the grid" }
            lappend rows [list $arc $kind {*}[errors $errors $points] $left]
        }
    }
    return $rows
}

# Print the rows as a Markdown table, errors in %, and the points left out
proc compare::table {rows} {
    set t "| arc | table | median error | worst error | at slew (ns), load (pF) | points left out |\n"
    append t "|---|---|---|---|---|---|\n"
    set left 0
    foreach row $rows {
        lassign $row arc kind median worst at out
        append t [format "| %s | %s | %.1f%% | %+.1f%% | %.4g, %.4g | %d |\n" $arc $kind \
            [expr {100 * $median}] [expr {100 * $worst}] {*}$at $out]
        incr left $out
    }
    append t "\n$left points left out in all, where the kit's index stops short of the grid\n"
    return $t
}

if {[info exists argv0] && [file tail $argv0] eq "compare.tcl"} {
    if {[llength $argv] != 3} {
        puts stderr "usage: tclsh char/compare.tcl CELL RESULT KIT.lib"
        exit 2
    }
    lassign $argv cell resultfile kitlib
    if {[catch {
        set result [ch::load $resultfile]
        if {[dict get $result status] ne "ok"} { error "compare: $resultfile holds failure records" }
        set kitcell [libread::cell_text [libread::slurp $kitlib] $cell]
        puts [compare::table [compare::rows $result $kitcell]]
    } err]} {
        puts stderr $err
        exit 1
    }
}
