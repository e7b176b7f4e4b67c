# Chain timing study runs of OpenSTA

package require tcltest 2
namespace import ::tcltest::*
source [file join [file dirname [info script]] lib.tcl]
source [root study chain.tcl]
source [root char libread.tcl]

set chain_corner tt_025C_1v80

# Read one timing table of a Liberty cell: {index_1 index_2 values}
proc chain_table {lib cell pin related kind} {
    set f [open $lib]
    set text [read $f]
    close $f
    set group [libread::cell_text $text $cell]
    set found {}
    foreach timing [libread::children [lindex [libread::children $group pin $pin] 0] timing] {
        if {[dict exists $timing attrs when]} continue
        if {[libread::attr $timing related_pin] ne $related} continue
        lappend found [libread::table [lindex [libread::children $timing $kind] 0]]
    }
    if {[llength $found] != 1} { error "[llength $found] $kind tables from $related to $pin of $cell" }
    lindex $found 0
}

proc chain_pin_attr {lib cell pin name} {
    set f [open $lib]
    set text [read $f]
    close $f
    libread::attr [lindex [libread::children [libread::cell_text $text $cell] pin $pin] 0] $name
}

# Interpolate by hand: find the two entries around x and y, then weigh the four corners
proc chain_interpolate {table x y} {
    lassign $table xs ys values
    foreach axis {x y} {
        set index [set ${axis}s]
        set v [set $axis]
        for {set i 0} {$i < [llength $index] - 2 && $v > [lindex $index [expr {$i + 1}]]} {incr i} {}
        set low [lindex $index $i]
        set high [lindex $index [expr {$i + 1}]]
        if {$v < $low || $v > $high} { error "$v lies outside the table's $axis index" }
        set ${axis}_at $i
        set ${axis}_weight [expr {double($v - $low) / ($high - $low)}]
    }
    set n [llength $ys]
    set v00 [lindex $values [expr {$x_at * $n + $y_at}]]
    set v01 [lindex $values [expr {$x_at * $n + $y_at + 1}]]
    set v10 [lindex $values [expr {($x_at + 1) * $n + $y_at}]]
    set v11 [lindex $values [expr {($x_at + 1) * $n + $y_at + 1}]]
    expr {(1 - $x_weight) * ((1 - $y_weight) * $v00 + $y_weight * $v01) \
        + $x_weight * ((1 - $y_weight) * $v10 + $y_weight * $v11)}
}

# Time the 4-stage fa_mirror_1 chain once for the hand checks
set chain_mirror [chain::timing [root] fa_mirror_1 4 $chain_corner [makeDirectory mirror]]
lassign [chain::libraries [root] $chain_corner] chain_own chain_kit

# Stage 0 of the inverting chain, against the Liberty tables at STA's slew and load.
# The rising and falling tables differ by more than a factor of 1.5 there, so a 0.5% window
# catches a swapped edge as well as a factor of 2.
foreach {chain_edge kind capacitance other} {
    rise cell_fall fall_capacitance cell_rise
    fall cell_rise rise_capacitance cell_fall
} {
    test chain-sim-stage0-$chain_edge "stage 0's $kind with CIN ${chain_edge}, STA against a hand interpolation" -body {
        set row [lindex [dict get $chain_mirror $chain_edge stages] 0]
        set slew_ns [expr {[dict get $row slew_in] / 1000.0}]
        set load_pf [chain_pin_attr $chain_own fa_mirror_1 CIN $capacitance]
        set hand [expr {1000 * [chain_interpolate [chain_table $chain_own fa_mirror_1 COUT_N CIN $kind] $slew_ns $load_pf]}]
        set swapped [expr {1000 * [chain_interpolate [chain_table $chain_own fa_mirror_1 COUT_N CIN $other] $slew_ns $load_pf]}]
        puts "stage 0, CIN $chain_edge: STA [dict get $row delay] ps, by hand $hand ps, other table $swapped ps\
at $slew_ns ns and $load_pf pF"
        list [dict get $row from] [dict get $row to] \
            [expr {abs([dict get $row delay] / $hand - 1) < 0.005}] \
            [expr {max($hand, $swapped) / min($hand, $swapped) > 1.5}]
    } -result [list $chain_edge [expr {$chain_edge eq "rise" ? "fall" : "rise"}] 1 1]
}

# The driver's slew sets every stage's; it must be the kit buf_1's at the 60 ps ramp
test chain-sim-driver {the buf_1 slew at c0 rising, STA against a hand interpolation at 60 ps} -body {
    set row [lindex [dict get $chain_mirror rise stages] 0]
    set load_pf [chain_pin_attr $chain_own fa_mirror_1 CIN rise_capacitance]
    set hand [expr {1000 * [chain_interpolate \
        [chain_table $chain_kit sky130_fd_sc_hd__buf_1 X A rise_transition] 0.060 $load_pf]}]
    puts "c0 rising: STA [dict get $row slew_in] ps, by hand $hand ps at 0.060 ns and $load_pf pF"
    expr {abs([dict get $row slew_in] / $hand - 1) < 0.005}
} -result 1

# The chain sums its own stages
test chain-sim-sum {the chain delay is the sum of the stage rows} -body {
    set rows [dict get $chain_mirror fall stages]
    set sum [expr {[dict get [lindex $rows 0] delay] + [dict get [lindex $rows 1] delay] \
        + [dict get [lindex $rows 2] delay] + [dict get [lindex $rows 3] delay]}]
    list [expr {abs($sum - [dict get $chain_mirror fall sum]) < 0.001}] [dict get $chain_mirror fall last]
} -result {1 fall}

# Runs that must fail
test chain-sim-blocked {a stage tied with A = B = 0 stops the chain, which fails} -body {
    set text [string map {{stage1 (.A(1'b0), .B(1'b1)} {stage1 (.A(1'b0), .B(1'b0)}} \
        [chain::netlist fa_mirror_1 4 1]]
    if {[string first {stage1 (.A(1'b0), .B(1'b0)} $text] < 0} { error "the tie was not changed" }
    chain::timing [root] fa_mirror_1 4 $chain_corner [makeDirectory blocked] $text
} -returnCodes error -match glob -result {*stage1 a none carry arc*}

test chain-sim-unknown {a stage cell missing from every Liberty file fails} -body {
    set text [string map {{fa_mirror_1 stage2 } {nokit_fa stage2 }} [chain::netlist fa_mirror_1 4 1]]
    chain::timing [root] fa_mirror_1 4 $chain_corner [makeDirectory unknown] $text
} -returnCodes error -match glob -result {chain: sta *}

test chain-sim-script {a script that sta cannot run fails} -body {
    set path [makeFile "read_liberty [root tests cases chain nokit.lib]\nputs done" broken.sta]
    chain::run_sta $path
} -returnCodes error -match glob -result {chain: sta failed on *}

cleanupTests
