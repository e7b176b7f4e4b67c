# Row chooser and marker tests

package require tcltest 2
namespace import ::tcltest::*
source [file join [file dirname [info script]] lib.tcl]
source [root flow rows.tcl]
source [root flow floorplan.tcl]

# --- row chooser --------------------------------------------------------

test rows-taps-1 {tap model matches tapcell -distance 14 on 4 rows x 150 sites} -body {
    lmap r {0 1 2 3} { skafa::rows::taps_in_row $r 4 150 }
} -result {{30 60 90 120} {60 120} {30 90} {30 60 90 120}}

test rows-taps-2 {a 30-site row gets no tap, a 31-site row one} -body {
    list [skafa::rows::tap_count 5 30] [skafa::rows::tap_count 5 31]
} -result {0 3}

test rows-check-1 {a row just too short for the widest cell is refused} -body {
    # one row of 46 sites: tap at 30 leaves 30 + 15 sites; 16 does not fit
    skafa::rows::check {16 16} 1 46
} -returnCodes error -match glob -result {*cannot hold the cells*}

test rows-check-2 {one site more and the same cells fit} -body {
    format %.1f [skafa::rows::check {16 16} 1 47]
} -result 69.6

test rows-check-3 {a cell wider than any tap-free stretch is refused} -body {
    skafa::rows::check {31} 2 100
} -returnCodes error -match glob -result {*cannot hold the cells*}

test rows-choose-1 {a 31-site cell is put in a middle row} -body {
    set d [skafa::rows::choose {31 3 3} 50]
    list [expr {[dict get $d rows] >= 3}] \
         [skafa::rows::packs {31 3 3} [dict get $d rows] [dict get $d sites]]
} -result {1 1}

test rows-choose-2 {unequal cells land within a point of the target} -body {
    set w {16 7 7 7 5 5 4 3 3 3 3 1}
    set d [skafa::rows::choose $w 70]
    list [expr {abs([dict get $d util] - 70) <= 1.0}] \
         [skafa::rows::packs $w [dict get $d rows] [dict get $d sites]] \
         [expr {[dict get $d aspect] > 0.5 && [dict get $d aspect] < 2.0}]
} -result {1 1 1}

test rows-choose-3 {the old square floorplan of 8 fa_1 is refused} -body {
    # 5 rows x 32 sites: taps leave five 16-site slots for eight adders
    skafa::rows::check [lrepeat 8 16] 5 32
} -returnCodes error -match glob -result {*cannot hold the cells*}

test rows-choose-4 {8 fa_1 between kit taps top out near 69%, not 80%} -body {
    set d [skafa::rows::choose [lrepeat 8 16] 80]
    list [dict get $d rows] [dict get $d sites] [format %.1f [dict get $d util]]
} -result {4 47 69.2}

test rows-garbled-1 {no cells} -body {
    skafa::rows::choose {} 70
} -returnCodes error -result {rows: no cells given}

test rows-garbled-2 {a width that is not whole sites} -body {
    skafa::rows::choose {16 3.5} 70
} -returnCodes error -match glob -result {*not a whole number of sites}

test rows-garbled-3 {a target that is not a percentage} -body {
    list [catch {skafa::rows::choose {16} abc}] [catch {skafa::rows::choose {16} 0}] \
         [catch {skafa::rows::choose {16} 120}] [catch {skafa::rows::choose {16} {}}]
} -result {1 1 1 1}

test rows-garbled-4 {a garbled row count} -body {
    skafa::rows::check {16} x 40
} -returnCodes error -match glob -result {*rows "x"*}

# --- router marker reports ------------------------------------------------

test markers-1 {two markers in the router's report format count as two} -body {
    skafa::flow::count_markers [root tests cases flow markers2.rpt]
} -result 2

test markers-2 {an empty report is zero markers} -body {
    skafa::flow::count_markers [root tests cases flow empty.rpt]
} -result 0

test markers-3 {a report with text but no marker line fails} -body {
    skafa::flow::count_markers [root tests cases flow garbled.rpt]
} -returnCodes error -match glob -result {*no marker line that can be read*}

test markers-4 {a missing report fails} -body {
    skafa::flow::count_markers [root tests cases flow none.rpt]
} -returnCodes error -match glob -result {*wrote no marker report*}

cleanupTests
