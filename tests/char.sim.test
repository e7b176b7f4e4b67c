# Characteriser runs

package require tcltest 2
namespace import ::tcltest::*
source [file join [file dirname [info script]] lib.tcl]
source [root char liberty.tcl]

proc case {name} { root tests cases char $name }

# A real run whose measures fail: aoi21_1 given the wrong sense (R9)
test char-run-1 {measures that fail give failure records with the level reached, never numbers} -body {
    set dir [makeDirectory run_wrong]
    set corner [corners::get [root signoff skafa.limits.toml] tt_025C_1v80]
    set models [file join $::env(PDK_ROOT) sky130A libs.tech combined sky130.lib.spice]
    set r [ch::run aoi21_1 $corner [root build extracted aoi21_1.spice] [case aoi21_wrong.func] $models $dir]
    set levels [lmap f [dict get $r failures] {
        regexp {^[ds][12]_y failed: Y at -?[0-9.]+ V \(-?[0-9.]+% of vdd\) at [0-9.]+ ns \((t2|tlast)\)} [lindex $f 3]
    }]
    list [dict get $r status] [expr {[llength [dict get $r failures]] > 0}] [dict exists $r groups] \
        [expr {[llength [dict get $r misses]] == [llength $levels] && 0 ni $levels}]
} -result {failed 1 0 1}

cleanupTests
