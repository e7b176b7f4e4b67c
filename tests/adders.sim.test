# Adder table against ngspice

package require tcltest 2
namespace import ::tcltest::*
source [file join [file dirname [info script]] lib.tcl]
source [root study adders.tcl]

proc case {name} { root tests cases adders $name }

# Table against a hand-run ngspice deck. The side states come from the cell's
# function and the edges from the simulation; the Liberty only gives the figure.
source [case hand.tcl]

test adders-hand-0 {a missing netlist fails} -body {
    hand::run [root] nokit A Y 0.1 0.01 [makeDirectory hand_nokit]
} -returnCodes error -match glob -result {hand: no extracted netlist */build/extracted/nokit.spice*}

# Compare one arc of the tt table with ngspice: {within 5% of the same edges, no faster
# than the slowest simulated edge by more than 5%}
proc hand_compare {cell input output} {
    lassign [adders::liberty [root lib skafa__tt_025C_1v80.lib] $cell] units templates group
    set arc [adders::arc $group $templates $input $output $adders::slew_ns $adders::load_pf]
    set key [list [dict get $arc inedge] [dict get $arc outedge]]
    set simulated [hand::run [root] $cell $input $output $adders::slew_ns $adders::load_pf [makeDirectory hand_$cell]]
    set when [expr {[dict get $arc when] eq "" ? "" : " when [dict get $arc when]"}]
    puts "  table: $input [lindex $key 0] to $output [lindex $key 1]$when, [format %.1f [expr {1000 * [dict get $arc delay]}]] ps"
    dict for {k d} $simulated { puts "  ngspice: $input [lindex $k 0] to $output [lindex $k 1], [format %.1f [expr {1000 * $d}]] ps" }
    if {![dict exists $simulated $key]} { return "the table's edges $key do not occur in ngspice" }
    set error [expr {([dict get $arc delay] - [dict get $simulated $key]) / [dict get $simulated $key]}]
    set worst [tcl::mathfunc::max {*}[dict values $simulated]]
    list [expr {abs($error) <= 0.05}] [expr {[dict get $simulated $key] >= 0.95 * $worst}]
}

test adders-hand-1 {fa_ccmos_1 A to SUM at tt: the table's slower edge against ngspice on the extracted netlist} -body {
    hand_compare fa_ccmos_1 A SUM
} -result {1 1}

test adders-hand-2 {aoi21_1 B1 to Y at tt: the table against ngspice on the extracted netlist} -body {
    hand_compare aoi21_1 B1 Y
} -result {1 1}

cleanupTests
