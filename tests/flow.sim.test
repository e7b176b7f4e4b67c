# Block flow runs

# The flow runs need iverilog, vvp, openroad and magic, the kit and the
# cells' GDS (make cells); a missing tool or file fails its test.

package require tcltest 2
namespace import ::tcltest::*
source [file join [file dirname [info script]] lib.tcl]
source [root flow rows.tcl]
source [root flow floorplan.tcl]
source [root study adders.tcl]

proc flow_work {args} {
    file mkdir [root build tests]
    return [root build tests {*}$args]
}

proc flow_kit {args} {
    return [file join $::env(PDK_ROOT) sky130A libs.ref sky130_fd_sc_hd {*}$args]
}

# run a command with some environment variables set; returns {exit-code output}
proc flow_exec {env_list args} {
    set saved {}
    foreach {k v} $env_list {
        if {[info exists ::env($k)]} {
            lappend saved $k [list 1 $::env($k)]
        } else {
            lappend saved $k [list 0 {}]
        }
        set ::env($k) $v
    }
    set rc [catch {exec {*}$args 2>@1} out opts]
    foreach {k was} $saved {
        if {[lindex $was 0]} { set ::env($k) [lindex $was 1] } else { unset ::env($k) }
    }
    if {!$rc} { return [list 0 $out] }
    set code [dict get $opts -errorcode]
    if {[lindex $code 0] eq "CHILDSTATUS"} { return [list [lindex $code 2] $out] }
    return [list 127 $out]
}

proc flow_cores {} {
    if {[info exists ::env(NUM_CORES)]} { return $::env(NUM_CORES) }
    return 1
}

# --- showcase logic -----------------------------------------------------

test showcase-sim-models {showcase with the SKAFA cells' own models adds right} -body {
    set vvp [flow_work showcase_models_tb.vvp]
    file delete $vvp
    lassign [flow_exec {} iverilog -g2005 -DFUNCTIONAL -DUNIT_DELAY= -o $vvp \
        [flow_kit verilog primitives.v] [flow_kit verilog sky130_fd_sc_hd.v] \
        [root blocks showcase.v] \
        {*}[lmap c [skafa_cells] {root verilog $c.v}] \
        [root tests cases showcase_tb.v]] rc out
    if {$rc} { error "iverilog failed ($rc): $out" }
    lassign [flow_exec {} vvp -n $vvp] rc out
    if {$rc} { error "vvp failed ($rc): $out" }
    list [regexp -line {^PASS: 512 vectors checked$} $out] [regexp {FAIL} $out]
} -result {1 0}

# --- flow runs ----------------------------------------------------------

# Give a macro's width in unithd sites from its LEF, or fail where it is no whole number
proc lef_sites {lef macro} {
    lassign [adders::lef_size $lef $macro] width
    set sites [expr {round($width / 0.46)}]
    if {abs($sites * 0.46 - $width) > 1e-6} { error "$macro is $width um wide, not a whole number of 0.46 um sites" }
    return $sites
}

test flow-sites-whole {a LEF width of 16 sites gives 16} -body {
    lef_sites [root tests cases flow sites.lef] whole_1
} -result 16

test flow-sites-off {a width 0.1 nm above or below 16 sites fails} -body {
    lmap macro {over_1 under_1} {
        list [catch {lef_sites [root tests cases flow sites.lef] $macro} message] $message
    }
} -result {{1 {over_1 is 7.3601 um wide, not a whole number of 0.46 um sites}} {1 {under_1 is 7.3599 um wide, not a whole number of 0.46 um sites}}}

test flow-sites-nosize {a macro without SIZE fails} -body {
    lef_sites [root tests cases flow sites.lef] nosize_1
} -returnCodes error -match glob -result {*has no SIZE line}

test flow-sites-nolef {a missing LEF fails} -body {
    lef_sites [root tests cases flow nokit.lef] nokit
} -returnCodes error -match glob -result {*nokit.lef*}

# The routed blocks are made by `make blocks` (the Makefile's flow runs);
# these tests read their results rather than route them a second time.
proc block_result {run} {
    set out [root build blocks $run]
    foreach f {run.log util.rpt 5_route_drc.rpt 6_final.odb 6_final.def 6_final.v 6_final.gds} {
        if {![file exists [file join $out $f]]} {
            error "$run: no $f in build/blocks/$run (make blocks)"
        }
    }
    set f [open [file join $out util.rpt]]; set rpt [read $f]; close $f
    if {![regexp -line {^utilisation reached: ([0-9.]+)%$} $rpt -> u]} {
        error "$run: no utilisation line in util.rpt"
    }
    if {![regexp -line {^rows x sites: (\d+) x (\d+)$} $rpt -> rows sites]} {
        error "$run: no rows x sites line in util.rpt"
    }
    if {![regexp -line {^taps: (\d+)$} $rpt -> taps]} {
        error "$run: no taps line in util.rpt"
    }
    set f [open [file join $out run.log]]; set log [read $f]; close $f
    return [dict create util $u rows $rows sites $sites taps $taps log $log \
        markers [file size [file join $out 5_route_drc.rpt]]]
}

test flow-showcase-u70 {showcase with the SKAFA cells at UTIL=70 routes with zero markers} -body {
    set r [block_result showcase-u70]
    list [regexp -line {^flow: routed, 0 DRC markers$} [dict get $r log]] \
         [dict get $r markers] [expr {abs([dict get $r util] - 70) <= 2.0}]
} -result {1 0 1}

# Count the instances of each master in a routed netlist, kit fill, decap and taps left out
proc routed_cells {path} {
    set f [open $path]; set text [read $f]; close $f
    set counts {}
    set ended 0
    foreach line [split $text \n] {
        if {[regexp {^\s*$} $line] || [regexp {^ (input|output|inout|wire) } $line]
                || [regexp {^module \w+ \(} $line] || [regexp {^    [\w\[\]:]+[,)]?;?$} $line]
                || [regexp {^    \.\w+\(.*\)[,)]?;?$} $line]} {
            continue
        }
        if {$line eq "endmodule"} { set ended 1; continue }
        if {![regexp {^ (\w+) \S+ \(} $line -> master]} { error "$path: unparsed line '$line'" }
        if {[regexp {^sky130_fd_sc_hd__(fill|decap|tapvpwrvgnd)_} $master]} { continue }
        dict incr counts $master
    }
    if {!$ended} { error "$path: no endmodule" }
    if {![dict size $counts]} { error "$path: no instance" }
    return [lsort -stride 2 $counts]
}

test flow-routed-count {instances are counted per master, fill and taps left out} -body {
    routed_cells [root tests cases flow routed.v]
} -result {fa_gdifull_1 2 sky130_fd_sc_hd__inv_1 1}

test flow-routed-garbled {an unparsed line fails} -body {
    routed_cells [root tests cases flow routed_garbled.v]
} -returnCodes error -match glob -result {*routed_garbled.v: unparsed line ' assign S = A;'}

test flow-routed-cut {a netlist cut short fails} -body {
    routed_cells [root tests cases flow routed_cut.v]
} -returnCodes error -match glob -result {*routed_cut.v: no endmodule}

test flow-routed-missing {a missing netlist fails} -body {
    routed_cells [root tests cases flow nokit.v]
} -returnCodes error -match glob -result {*nokit.v*}

test flow-showcase-cells {the routed showcase holds the instances of blocks/showcase.v, every row cell among them} -body {
    block_result showcase-u70
    set counts [routed_cells [root build blocks showcase-u70 6_final.v]]
    list $counts [lmap cell [skafa_cells] {expr {[dict exists $counts $cell] ? [continue] : $cell}}]
} -result {{aoi21_1 2 fa_ccmos_1 2 fa_gdi_1 4 fa_gdifull_1 4 fa_mirror_1 2 fa_mirror_2 4 fa_tg_1 4 oai21_1 2 sky130_fd_sc_hd__and2_1 2 sky130_fd_sc_hd__inv_1 9 sky130_fd_sc_hd__nand2_1 2 sky130_fd_sc_hd__nor2_1 2 sky130_fd_sc_hd__or2_1 2 sky130_fd_sc_hd__xnor2_1 2 sky130_fd_sc_hd__xor2_1 6} {}}

test flow-showcase-util-hand {showcase: utilisation reached equals cell area over row area less taps, counted by hand} -body {
    # cells of blocks/showcase.v in sites: 2 aoi21_1 and 2 oai21_1 (5 each),
    # 2 and2_1, 2 or2_1 (5 each), 2 nand2_1, 2 nor2_1 (3 each),
    # 6 xor2_1 (7 each), 2 xnor2_1 (7 each), 2 fa_ccmos_1 (17 each),
    # 2 fa_mirror_1 (14 each), 9 inv_1 (3 each), 4 fa_gdi_1 (17 each)
    set cell_sites [expr {4*5 + 2*5 + 2*5 + 2*3 + 2*3 + 6*7 + 2*7 + 2*17 + 2*14 + 9*3 + 4*17}]

    # Add 4 of each later adder at the width of its LEF
    set later 0
    foreach cell {fa_gdifull_1 fa_tg_1 fa_mirror_2} {
        set sites [lef_sites [root lef $cell.lef] $cell]
        puts "  $cell: $sites sites"
        incr later [expr {4 * $sites}]
    }
    set r [block_result showcase-u70]
    set hand [expr {100.0 * ($cell_sites + $later) / ([dict get $r rows] * [dict get $r sites] - [dict get $r taps])}]
    list $cell_sites [expr {abs($hand - [dict get $r util]) < 0.05}]
} -result {265 1}

test flow-fa1row8-u80 {fa1row8 asked for 80% routes with zero markers on the best floorplan that holds it} -body {
    set r [block_result fa1row8-u80]
    # 80% is out of reach for 8 fa_1 between kit taps (rows-choose-4);
    # the run must land on the best packable floorplan, and say so
    set best [dict get [skafa::rows::choose [lrepeat 8 16] 80] util]
    list [regexp -line {^flow: routed, 0 DRC markers$} [dict get $r log]] \
         [dict get $r markers] [expr {abs([dict get $r util] - $best) <= 0.05}] \
         [regexp {out of reach} [dict get $r log]]
} -result {1 0 1 1}

test flow-fa1row8-util-hand {fa1row8: 8 fa_1 of 16 sites in 4 x 47 sites less 3 taps is 69.2%, by hand} -body {
    set r [block_result fa1row8-u80]
    list [dict get $r rows] [dict get $r sites] [dict get $r taps] \
         [format %.1f [expr {100.0 * 8 * 16 / (4 * 47 - 3)}]] [format %.1f [dict get $r util]]
} -result {4 47 3 69.2 69.2}

test flow-pin-access {the pin_access entry stops and writes pin_access.odb} -body {
    set out [flow_work showcase-pa]
    file delete -force $out
    lassign [flow_exec [list BLOCK showcase VERILOG [root blocks showcase.v] \
                      UTIL 70 OUT $out NUM_CORES [flow_cores] \
                      EXTRA_LEF [lmap c [skafa_cells] {root lef $c.lef}] \
                      EXTRA_GDS [lmap c [skafa_cells] {root build gds $c.gds}]] \
                 openroad -no_init -exit [root flow pin_access.tcl]] rc log
    if {$rc} { error "pin_access entry failed ($rc): [string range $log end-2000 end]" }
    list [regexp -line {^flow: stopped after pin_access} $log] \
         [file exists [file join $out pin_access.odb]] \
         [file exists [file join $out 6_final.odb]]
} -result {1 1 0}

test flow-bad-env {a missing UTIL stops the flow with an error} -body {
    set out [flow_work bad-env]
    lassign [flow_exec [list BLOCK fa1row8 VERILOG [root blocks fa1row8.v] \
                      UTIL "" OUT $out] \
                 openroad -no_init -exit [root flow run.tcl]] rc log
    list [expr {$rc != 0}] [regexp {UTIL is not set} $log]
} -result {1 1}

cleanupTests
