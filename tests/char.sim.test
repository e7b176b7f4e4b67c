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
    set models [root build models [dict get $corner name].spice]
    set r [ch::run aoi21_1 $corner [root build extracted aoi21_1.spice] [case aoi21_wrong.func] $models $dir]
    set levels [lmap f [dict get $r failures] {
        regexp {^[ds][12]_y failed: Y at -?[0-9.]+ V \(-?[0-9.]+% of vdd\) at [0-9.]+ ns, the window's end,} [lindex $f 3]
    }]
    list [dict get $r status] [expr {[llength [dict get $r failures]] > 0}] [dict exists $r groups] \
        [expr {[llength [dict get $r misses]] == [llength $levels] && 0 ni $levels}]
} -result {failed 1 0 1}

# A real run of aoi21_1 at ss, where some states fill one edge of Y only
test char-run-2 {between the corner points a state runs only the input edges it fills, and every table still has its 49 entries} -body {
    set dir [makeDirectory run_edges]
    set corner [corners::get [root signoff skafa.limits.toml] ss_100C_1v60]
    set models [root build models [dict get $corner name].spice]
    set r [ch::run aoi21_1 $corner [root build extracted aoi21_1.spice] [root cells aoi21_1 aoi21_1.func] $models $dir]
    set points [dict get $r cost grid_n]
    set transients [dict get $r cost grid_transients]
    set sizes [lsort -unique [concat {*}[lmap g [dict get $r groups] {
        lmap key {cell_rise cell_fall rise_transition fall_transition rise_power fall_power} { llength [dict get $g $key] }
    }]]]
    list [dict get $r status] [expr {$transients >= $points && $transients < 2 * $points}] $sizes
} -result {ok 1 49}

# Leakage without the simulator's junction conductance, counted by hand on aoi21_1
# with A1=0, A2=1, B1=0: Y is high, x (between the series NMOS) is low through A2, and
# n1 (between the PMOS) is high through A1, so every node sits at a rail. Only the
# drain junctions on Y of the two off NMOS (A1's X1 and B1's X4, body at VNB) hold vdd,
# and ngspice puts gmin across each, so the default gmin adds 2 x gmin x vdd^2.
test char-leak-hand {the default gmin adds 2 x gmin x vdd^2 to aoi21_1 at A1=0 A2=1 B1=0, and the figure holds at a tenth of its gmin} -body {
    set corner [corners::get [root signoff skafa.limits.toml] tt_025C_1v80]
    set vdd [dict get $corner vdd]
    set models [root build models [dict get $corner name].spice]
    set netlist [root build extracted aoi21_1.spice]
    set ports [vlog::ports $netlist aoi21_1]
    lassign [fn::read $ports [root cells aoi21_1 aoi21_1.func]] inputs outputs
    set dir [makeDirectory leak_hand]
    set f [open [file join $dir deck.sp] w]
    puts -nonewline $f [deck::circuit aoi21_1 $netlist $models $corner $ports $inputs $outputs]
    close $f
    file copy -force [file join [file dirname [models::library]] spinit] [file join $dir .spiceinit]

    # run the operating points at the default gmin and the characteriser's two
    lassign $deck::leakage_gmins gmin check
    set here [pwd]
    cd $dir
    set session [ch::session $dir deck.sp]
    try {
        ch::send $session "set num_threads=1" init
        set text [ch::send $session [deck::leakage $inputs $vdd [list 1e-12 $gmin $check]] leak]
    } finally {
        ch::close_session $session
        cd $here
    }
    set currents [measure::leakage $text]

    # compare the removed part with the hand count
    set removed [expr {[ch::power [dict get $currents 1e-12 010] $vdd] - [ch::power [dict get $currents $gmin 010] $vdd]}]
    set hand [expr {2 * (1e-12 - $gmin) * $vdd * $vdd * 1e9}]
    puts "  removed [format %.5f $removed] nW, hand count [format %.5f $hand] nW"
    set moved [lmap bits [dict keys [dict get $currents $gmin]] {
        ch::moved [ch::power [dict get $currents $gmin $bits] $vdd] [ch::power [dict get $currents $check $bits] $vdd]
    }]
    puts "  moved from gmin $gmin to $check: [lmap m $moved {format %.4f $m}]"
    list [expr {abs($removed - $hand) <= 0.02 * $hand}] [expr {[tcl::mathfunc::max {*}$moved] <= $deck::leakage_share}]
} -result {1 1}

# Run one point of aoi21_1's first job under a models file: the load time and the measures
proc model_point {models corner dir} {
    set netlist [root build extracted aoi21_1.spice]
    set ports [vlog::ports $netlist aoi21_1]
    lassign [fn::read $ports [root cells aoi21_1 aoi21_1.func]] inputs outputs expressions
    set job [lindex [ch::jobs $inputs [fn::groups $inputs $outputs $expressions]] 0]
    set vdd [dict get $corner vdd]
    set slew [format %.6g [expr {[lindex $deck::slews_ns 3] * 1e-9}]]
    set load [format %.6g [expr {[lindex [deck::loads_pf 1] 3] * 1e-12}]]

    # write the deck
    set f [open [file join $dir deck.sp] w]
    puts -nonewline $f [deck::circuit aoi21_1 $netlist $models $corner $ports $inputs $outputs]
    close $f
    file copy -force [file join [file dirname [models::library]] spinit] [file join $dir .spiceinit]

    # load the models, then run both input edges
    lassign [deck::measures [dict get $job input] [dict get $job arcs] $vdd] meas
    set here [pwd]
    cd $dir
    set session [ch::session $dir deck.sp]
    try {
        set t0 [clock milliseconds]
        ch::send $session "set num_threads=1" init
        set seconds [expr {([clock milliseconds] - $t0) / 1000.0}]
        set text [ch::send $session [deck::point $job $inputs $outputs $vdd $slew $load \
            [deck::first_window 1] $meas] point]
    } finally {
        ch::close_session $session
        cd $here
    }
    set blocks [measure::blocks $text stray]
    if {[llength $blocks] != 1 || [llength $stray]} { error "model point: [llength $blocks] blocks, alarms: $stray" }
    lassign [lindex $blocks 0] id slew load values alarms
    if {[llength $alarms]} { error "model point: $alarms" }
    list $seconds [dict filter $values key {[ds][12]_*}]
}

test char-models-1 {one point gives the same delays and slews under the kit's full library and under the trimmed file} -body {
    set corner [corners::get [root signoff skafa.limits.toml] tt_025C_1v80]
    set dir [makeDirectory models_full]
    set full [file join $dir full.spice]
    set f [open $full w]
    puts $f "* Full library of the kit\n.lib \"[models::library]\" [dict get $corner process]"
    close $f
    lassign [model_point $full $corner $dir] full_s full_values
    lassign [model_point [root build models tt_025C_1v80.spice] $corner [makeDirectory models_trimmed]] trimmed_s trimmed_values
    puts "  models loaded in $full_s s (full library) and $trimmed_s s (trimmed)"
    puts "  full:    $full_values"
    puts "  trimmed: $trimmed_values"
    list [dict size $full_values] [expr {$full_values eq $trimmed_values}]
} -result {4 1}

cleanupTests
