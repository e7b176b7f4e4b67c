# GDI levels study tests

package require tcltest 2
namespace import ::tcltest::*
source [file join [file dirname [info script]] lib.tcl]
source [root study gdi_levels.tcl]

proc case {name} { root tests cases gdi_levels $name }
proc slurp {path} { set f [open $path]; set t [read $f]; close $f; return $t }
proc states {name} { concat {*}[lsearch -all -inline -not -glob [split [slurp [case $name]] "\n"] #*] }
proc reading {pct high {k 1} {j 0} {node SUM} {time 10}} {
    dict create time $time k $k j $j node $node pct $pct high $high
}
proc tags {readings} { lmap r $readings {gdi::label $r} }

set tt {name tt_025C_1v80 process tt vdd 1.8 temp 25}
set ss {name ss_100C_1v60 process ss vdd 1.6 temp 100}
set ports {A B CIN VGND VNB VPB VPWR COUT SUM}
set kit {sky130_fd_sc_hd__buf_1 buf_1.spice sky130_fd_sc_hd__inv_1 inv_1.spice}
set sequence [gdi::sequence 8]
set netlists {fa_gdi_1 {build/extracted/fa_gdi_1.spice 1111111111111111111111111111111111111111}
    sky130_fd_sc_hd__buf_1 {build/extracted/reference/sky130_fd_sc_hd__buf_1.spice 2222222222222222222222222222222222222222}
    sky130_fd_sc_hd__inv_1 {build/extracted/reference/sky130_fd_sc_hd__inv_1.spice 3333333333333333333333333333333333333333}}

# Write a log that prints every figure of the sequence at its rail, but for the levels
# given as {figure percent ...}
proc rail_log {name corner sequence {levels {}}} {
    set vdd [dict get $corner vdd]
    set text "Circuit: gdi_levels\n"
    foreach figure [gdi::figures $sequence] {
        regexp {^(?:t[0-9]+|dc)_([0-7])_(?:[0-7]_)?(.+)$} $figure -> k node
        set node [expr {$node in {sum cout} ? [string toupper $node] : $node}]
        set pct [expr {100 * [lindex [dict get [gdi::logic $k] $node] 0]}]
        if {[dict exists $levels $figure]} { set pct [dict get $levels $figure] }
        append text [format "%-20s=  %e\n" $figure [expr {$pct * $vdd / 100.0}]]
    }
    makeFile $text $name
}

# Change sequence
test gdi-sequence-1 {the walk of 8 states takes every ordered change exactly once} -body {
    list [llength $sequence] [gdi::check_sequence $sequence 8] [lindex $sequence 0] [lindex $sequence end]
} -result {57 56 0 0}

test gdi-sequence-2 {three states, by hand: 0 1 0 2 1 2 0} -body {
    set s [gdi::sequence 3]
    list $s [gdi::check_sequence $s 3]
} -result {{0 1 0 2 1 2 0} 6}

test gdi-sequence-3 {a walk without its last change fails} -body {
    gdi::check_sequence [states sequence_missing.txt] 8
} -returnCodes error -match glob -result {*fails: 0<-7 is missing}

test gdi-sequence-4 {a walk that takes two changes twice and two never fails} -body {
    gdi::check_sequence [states sequence_repeated.txt] 8
} -returnCodes error -match glob -result {*fails: 5<-4 is taken 2 times, 6<-4 is missing, 4<-5 is taken 2 times, 4<-6 is missing}

test gdi-sequence-5 {a state held twice in a row is no change} -body {
    gdi::check_sequence {0 1 1 0} 2
} -returnCodes error -match glob -result {*1<-1 is no change*}

test gdi-sequence-6 {a state out of range fails} -body {
    gdi::check_sequence {0 8 0} 8
} -returnCodes error -match glob -result {*holds '8', not a state from 0 to 7}

# Wiring
test gdi-logic-1 {the wiring gives the cell's function in every state} -body {
    gdi::check_function [root cells fa_gdi_1 fa_gdi_1.func] $ports
} -result 2

test gdi-logic-2 {a function file with SUM and COUT exchanged fails} -body {
    gdi::check_function [case swapped.func] $ports
} -returnCodes error -match glob -result {*the wiring gives SUM = 1 in state 1, * gives 0}

test gdi-logic-3 {a function file without CIN fails} -body {
    gdi::check_function [case two_inputs.func] {A B VGND VNB VPB VPWR COUT SUM}
} -returnCodes error -match glob -result {*has inputs 'A B', not 'A B CIN'}

test gdi-logic-4 {weak states of the probe's table: sum_b, cout_b, xor, nand} -body {
    lmap node {sum_b cout_b xor nand SUM} {
        set weak {}
        for {set k 0} {$k < 8} {incr k} {
            if {[lindex [dict get [gdi::logic $k] $node] 1]} { lappend weak $k }
        }
        set weak
    }
} -result {{1 2 3 4 5 6} {1 3 4 6} {0 1 4 5} {4 5} {}}

test gdi-nets-1 {the schematic holds every inner node as a net} -body {
    gdi::check_nets [root cells fa_gdi_1 fa_gdi_1.cdl]
} -result 7

test gdi-nets-2 {a netlist that names a net otherwise fails} -body {
    gdi::check_nets [case renamed.cdl]
} -returnCodes error -match glob -result {*fa_gdi_1 in * has no net nor}

test gdi-nets-3 {a netlist without the cell fails} -body {
    gdi::check_nets [case swapped.func]
} -returnCodes error -match glob -result {*has no subcircuit fa_gdi_1}

# Deck
test gdi-deck-1 {every figure is read exactly once, 56 changes at two times and 8 operating points} -body {
    set deck [gdi::deck $tt cell.spice $ports $kit models.lib $sequence]
    set read {}
    foreach line [split $deck \n] {
        if {[regexp {^meas tran (\S+) find } $line -> name] || [regexp {^print (\S+)$} $line -> name]} { dict incr read $name }
    }
    set names [gdi::figures $sequence]
    list [llength $names] [expr {[lsort [dict keys $read]] eq [lsort $names]}] [lsort -unique [dict values $read]]
} -result {1080 1 1}

test gdi-deck-2 {the sources hold state k at every read of a change to k} -body {
    set deck [gdi::deck $tt cell.spice $ports $kit models.lib $sequence]
    set waves {}
    foreach input {a b cin} {
        regexp "\nV$input ${input}_source 0 dc 0 pwl\\((\[^)\]*)\\)" $deck -> pwl
        set points {}
        foreach {t v} $pwl { lappend points [list [string trimright $t n] [expr {$v eq "vdd" ? 1 : $v}]] }
        dict set waves $input $points
    }
    set wrong {}
    set count 0
    foreach line [split $deck \n] {
        if {![regexp {^meas tran t[0-9]+_([0-7])_([0-7])_sum find v\(sum\) at=([0-9.]+)n$} $line -> k j at]} continue
        incr count
        set want [gdi::bits $k]
        foreach input {A B CIN} {
            if {[gdi::level_at [dict get $waves [string tolower $input]] $at] != [dict get $want $input]} { lappend wrong "$input at $at ns" }
        }
    }
    list $count $wrong
} -result {112 {}}

test gdi-deck-3 {a read is 1 or 10 ns after its change, and no change falls between} -body {
    set deck [gdi::deck $tt cell.spice $ports $kit models.lib $sequence]
    set late {}
    foreach line [split $deck \n] {
        if {![regexp {^meas tran t([0-9]+)_[0-7]_[0-7]_sum find v\(sum\) at=([0-9.]+)n$} $line -> after at]} continue
        set since [expr {fmod($at, $gdi::hold_ns)}]
        if {abs($since - $after) > 1e-9} { lappend late "$after ns read at $at ns" }
    }
    set late
} -result {}

test gdi-deck-4 {the cell is placed in its port order, outputs probed on the bench, inner nets under xdut} -body {
    set deck [gdi::deck $tt cell.spice {A B CIN VGND VNB VPB VPWR SUM COUT} $kit models.lib $sequence]
    list [regexp {\nXdut a b cin 0 0 vpwr vpwr sum cout fa_gdi_1\n} $deck] \
        [regexp {\nmeas tran t1_1_0_sum find v\(sum\) at=13n\n} $deck] \
        [regexp {\nmeas tran t1_1_0_sum_b find v\(xdut.sum_b\) at=13n\n} $deck] \
        [regexp {\n\.lib "models.lib" tt\n} $deck] [regexp {\n\.temp 25\n} $deck]
} -result {1 1 1 1 1}

test gdi-deck-5 {a cell with other ports fails} -body {
    gdi::deck $tt cell.spice {A B CIN VGND VPWR COUT SUM} $kit models.lib $sequence
} -returnCodes error -match glob -result {*has ports 'A B CIN VGND VPWR COUT SUM', not*}

# Reader
test gdi-read-1 {a log's figures are read, other lines left} -body {
    gdi::read_figures [case good.out] {t1_1_0_sum t10_1_0_sum dc_1_sum}
} -result {t1_1_0_sum 1.712000e+00 t10_1_0_sum 1.799000e+00 dc_1_sum 1.800000e+00}

foreach {id file message} {
    2 missing.out {*1 figures missing: dc_1_sum}
    3 garbled.out {*t10_1_0_sum is not a level: '1.79x9e+00'*}
    4 nan.out {*t10_1_0_sum is not a level: 'nan'*}
    5 empty.out {*t10_1_0_sum is not a level: ''*}
    6 twice.out {*t1_1_0_sum is printed twice*}
    7 stale.out {*dc_2_sum is not a figure of this run*}
    8 failed.out {*failed!*}
    9 alarm.out {*Error: no such vector*}
    10 no_such.out {*cannot read*}
} {
    test gdi-read-$id "a log that fails: $file" -body {
        gdi::read_figures [case $file] {t1_1_0_sum t10_1_0_sum dc_1_sum}
    } -returnCodes error -match glob -result $message
}

test gdi-read-14 {an alarm in the stderr log fails, a note does not} -body {
    set names {t1_1_0_sum t10_1_0_sum dc_1_sum}
    list [dict size [gdi::read_figures [case good.out] $names [case notes.err]]] \
        [catch {gdi::read_figures [case good.out] $names [case alarm.err]} message] \
        [string match {*alarm.err: doAnalyses: TRAN:  Timestep too small*; tran simulation(s) aborted} $message]
} -result {3 1 1}

test gdi-read-15 {a missing stderr log fails} -body {
    gdi::read_figures [case good.out] {t1_1_0_sum t10_1_0_sum dc_1_sum} [case no_such.err]
} -returnCodes error -match glob -result {*cannot read*no_such.err}

test gdi-read-11 {every corner is read into readings in % of vdd} -body {
    set logs [dict create tt_025C_1v80 [rail_log tt.log $tt $sequence] ss_100C_1v60 [rail_log ss.log $ss $sequence]]
    set data [gdi::collect [list $tt $ss] $logs $sequence]
    set all [concat [dict get $data tt_025C_1v80] [dict get $data ss_100C_1v60]]
    list [llength [dict get $data tt_025C_1v80]] [llength [dict get $data ss_100C_1v60]] \
        [llength [lmap r $all {expr {[gdi::miss $r] ? $r : [continue]}}]]
} -result {1080 1080 0}

test gdi-read-12 {a corner without results fails} -body {
    gdi::collect [list $tt $ss] [dict create tt_025C_1v80 [rail_log tt.log $tt $sequence]] $sequence
} -returnCodes error -match glob -result {gdi: no results at corner ss_100C_1v60}

test gdi-read-13 {a corner whose log lacks a figure fails} -body {
    set text [slurp [rail_log tt.log $tt $sequence]]
    regsub -line {^t10_2_5_sum .*$} $text "" text
    gdi::collect [list $tt] [dict create tt_025C_1v80 [makeFile $text cut.log]] $sequence
} -returnCodes error -match glob -result {*1 figures missing: t10_2_5_sum}

# Misses
test gdi-miss-1 {a high just under 90 misses, 90 and just over do not} -body {
    lmap pct {89.99 90 90.01} {gdi::miss [reading $pct 1]}
} -result {1 0 0}

test gdi-miss-2 {a low just over 10 misses, 10 and just under do not} -body {
    lmap pct {10.01 10 9.99} {gdi::miss [reading $pct 0]}
} -result {1 0 0}

test gdi-miss-3 {a low below ground is no miss, a high above vdd neither} -body {
    list [gdi::miss [reading -12 0]] [gdi::miss [reading 112 1]]
} -result {0 0}

# Worst picks
test gdi-worst-1 {the reading furthest from its rail wins, in either order} -body {
    set high [reading 60 1 2 5]
    set low [reading 45 0 4 3]
    list [gdi::label [gdi::worst [list $high $low]]] [gdi::label [gdi::worst [list $low $high]]]
} -result {{4<-3 SUM 45.0} {4<-3 SUM 45.0}}

test gdi-worst-2 {the lowest high wins, in either order} -body {
    set a [reading 70 1 1 0]
    set b [reading 80 1 2 0]
    tags [list [gdi::worst [list $a $b]] [gdi::worst [list $b $a]]]
} -result {{1<-0 SUM 70.0} {1<-0 SUM 70.0}}

test gdi-worst-3 {the highest low wins, in either order} -body {
    set a [reading 20 0 3 0]
    set b [reading 30 0 5 0]
    tags [list [gdi::worst [list $a $b]] [gdi::worst [list $b $a]]]
} -result {{5<-0 SUM 30.0} {5<-0 SUM 30.0}}

test gdi-worst-4 {on a tie the first wins} -body {
    tags [list [gdi::worst [list [reading 40 0 1 0] [reading 60 1 2 0]]] [gdi::worst [list [reading 60 1 2 0] [reading 40 0 1 0]]]]
} -result {{1<-0 SUM 40.0} {2<-0 SUM 60.0}}

test gdi-worst-5 {the least and the greatest level win, in either order} -body {
    set a [reading -8 0 6 7 cout_b]
    set b [reading 104 1 3 0 sum_b]
    set c [reading 50 1 1 0]
    tags [list [gdi::extreme [list $a $b $c] lowest] [gdi::extreme [list $c $b $a] lowest] \
        [gdi::extreme [list $a $b $c] highest] [gdi::extreme [list $c $b $a] highest]]
} -result {{6<-7 cout_b -8.0} {6<-7 cout_b -8.0} {3<-0 sum_b 104.0} {3<-0 sum_b 104.0}}

test gdi-worst-6 {no reading to pick from fails} -body {
    gdi::worst {}
} -returnCodes error -match glob -result {*no reading to pick from}

test gdi-label-1 {a DC reading is named by its state alone} -body {
    gdi::label [dict create time dc k 4 j "" node sum_b pct 25.04 high 0]
} -result {4 sum_b 25.0}

# Page
test gdi-page-1 {the page lists a miss and names the worst state, per corner} -body {
    set logs [dict create tt_025C_1v80 [rail_log tt.log $tt $sequence {t10_2_5_sum 89.9 t1_3_4_cout_b 10.5}] \
        ss_100C_1v60 [rail_log ss.log $ss $sequence]]
    set data [gdi::collect [list $tt $ss] $logs $sequence]
    set run [dict create command "make doc/study/gdi-levels.md" date "date" commit "abc1234" ngspice ngspice-45 \
        netlist build/extracted/fa_gdi_1.spice netlists $netlists corners [list $tt $ss] extracted 1 \
        seconds {tt_025C_1v80 60 ss_100C_1v60 61} check_seconds {tt_025C_1v80 90 ss_100C_1v60 91} \
        step_errors {tt_025C_1v80 {0.16 t10_3_4_xnor} ss_100C_1v60 {0.2 dc_2_sum_b}}]
    set page [gdi::page $run $data $sequence]
    list [regexp {\| 10 ns \| SUM \| 1 of 56 \| 2<-5 SUM 89.9 \|} $page] \
        [regexp {\| 1 ns \| `cout_b` \| 1 of 56 \| 3<-4 cout_b 10.5 \|} $page] \
        [regexp {\| 10 ns \| 2<-5 SUM 89.9 \|} $page] \
        [regexp {\| 10 ns after a change \| 112 \| 1 \|} $page] \
        [regexp {## Levels at ss_100C_1v60.*\| 10 ns after a change \| 112 \| 0 \|} $page] \
        [regexp {With a 20 ps step limit, no reading moved by more than 0.16% of vdd \(3<-4 xnor at 10 ns\)} $page] \
        [regexp {not from the extracted cell} $page]
} -result {1 1 1 1 1 1 0}

test gdi-page-2 {a page from another netlist says so} -body {
    set logs [dict create tt_025C_1v80 [rail_log tt.log $tt $sequence]]
    set data [gdi::collect [list $tt] $logs $sequence]
    set run [dict create command "tclsh study/gdi_levels.tcl x.md cells/fa_gdi_1/fa_gdi_1.cdl" date "date" \
        commit "abc1234" ngspice ngspice-45 netlist cells/fa_gdi_1/fa_gdi_1.cdl corners [list $tt] extracted 0 \
        netlists [dict replace $netlists fa_gdi_1 {cells/fa_gdi_1/fa_gdi_1.cdl 4444444444444444444444444444444444444444}] \
        seconds {tt_025C_1v80 9} check_seconds {tt_025C_1v80 20} step_errors {tt_025C_1v80 {0.1 t1_1_0_sum}}]
    regexp {made from `cells/fa_gdi_1/fa_gdi_1.cdl`, not from the extracted cell} [gdi::page $run $data $sequence]
} -result 1

# Step check
test gdi-step-1 {the largest difference between two runs wins, in either order} -body {
    set reference {t1_1_0_sum 1.09 t10_1_0_sum 1.5 dc_1_sum 1.62}
    lmap values {{t1_1_0_sum 1.0 t10_1_0_sum 1.5 dc_1_sum 1.8} {dc_1_sum 1.8 t10_1_0_sum 1.5 t1_1_0_sum 1.0}} {
        lassign [gdi::step_error $values $reference 1.8] pct name
        list [format %.2f $pct] $name
    }
} -result {{10.00 dc_1_sum} {10.00 dc_1_sum}}

test gdi-step-2 {runs with different figures fail} -body {
    gdi::step_error {t1_1_0_sum 1.0 dc_1_sum 1.8} {t1_1_0_sum 1.0} 1.8
} -returnCodes error -match glob -result {*hold different figures}

test gdi-step-3 {figure names for the page; a garbled name fails} -body {
    list [gdi::figure_label t10_3_4_xnor] [gdi::figure_label dc_2_sum_b] [gdi::figure_label t1_1_6_sum] \
        [catch {gdi::figure_label x10_3_4_xnor}]
} -result {{3<-4 xnor at 10 ns} {2 sum_b at DC} {1<-6 SUM at 1 ns} 1}

# Run record
test gdi-commit-1 {a run names a commit of the project, and the folder above it, in no repository, fails} -body {
    set outside [file dirname [root]]
    list [regexp {^[0-9a-f]{7,}( with uncommitted changes)?$} [study::commit [root]]] \
        [catch {study::commit $outside}]
} -result {1 1}

# Netlist digests
test gdi-digest-1 {a netlist's SHA-1 is the one sha1sum gives} -body {
    gdi::digest [case kit_rc/sky130_fd_sc_hd__buf_1.spice]
} -result 291aba077125a6319d1f387890d8039f85a1fa40

test gdi-digest-2 {a missing netlist has no digest} -body {
    gdi::digest [case no_such.spice]
} -returnCodes error -match glob -result {*cannot read*no_such.spice}

test gdi-page-3 {the page names every netlist it simulates by path and SHA-1} -body {
    set logs [dict create tt_025C_1v80 [rail_log tt.log $tt $sequence]]
    set data [gdi::collect [list $tt] $logs $sequence]
    set run [dict create command "make doc/study/gdi-levels.md" date "date" commit "abc1234" ngspice ngspice-45 \
        netlist build/extracted/fa_gdi_1.spice netlists $netlists corners [list $tt] extracted 1 \
        seconds {tt_025C_1v80 9} check_seconds {tt_025C_1v80 20} step_errors {tt_025C_1v80 {0.1 t1_1_0_sum}}]
    set page [gdi::page $run $data $sequence]
    list [regexp {\| netlist of fa_gdi_1 \| `build/extracted/fa_gdi_1.spice`, SHA-1 `1{40}` \|} $page] \
        [regexp {\| netlist of sky130_fd_sc_hd__buf_1 \| `build/extracted/reference/sky130_fd_sc_hd__buf_1.spice`, SHA-1 `2{40}` \|} $page] \
        [regexp {\| netlist of sky130_fd_sc_hd__inv_1 \| `build/extracted/reference/sky130_fd_sc_hd__inv_1.spice`, SHA-1 `3{40}` \|} $page]
} -result {1 1 1}

test gdi-page-4 {a run without a netlist's digest fails} -body {
    set logs [dict create tt_025C_1v80 [rail_log tt.log $tt $sequence]]
    set data [gdi::collect [list $tt] $logs $sequence]
    set run [dict create command "make doc/study/gdi-levels.md" date "date" commit "abc1234" ngspice ngspice-45 \
        netlist build/extracted/fa_gdi_1.spice corners [list $tt] extracted 1 \
        netlists [dict replace $netlists sky130_fd_sc_hd__buf_1 build/extracted/reference/sky130_fd_sc_hd__buf_1.spice] \
        seconds {tt_025C_1v80 9} check_seconds {tt_025C_1v80 20} step_errors {tt_025C_1v80 {0.1 t1_1_0_sum}}]
    gdi::page $run $data $sequence
} -returnCodes error -match glob -result {*sky130_fd_sc_hd__buf_1 has no SHA-1*}

# Kit netlists
test gdi-kit-1 {kit netlists with a resistor each are taken, with their ports checked} -body {
    dict keys [gdi::kit_netlists [case kit_rc]]
} -result {sky130_fd_sc_hd__buf_1 sky130_fd_sc_hd__inv_1}

test gdi-kit-2 {a kit netlist extracted with C only fails} -body {
    gdi::kit_netlists [case kit_c]
} -returnCodes error -match glob -result {*sky130_fd_sc_hd__buf_1.spice holds no resistor*}

test gdi-kit-3 {a missing kit netlist fails} -body {
    gdi::kit_netlists [case no_such_folder]
} -returnCodes error -match glob -result {*cannot read the netlist*no_such_folder/sky130_fd_sc_hd__buf_1.spice}

# Probe script logs: the script runs in a copy of its folder, with a stand-in ngspice
proc probe_run {error} {
    set top [makeDirectory probe_tree_$error]
    file mkdir [file join $top benches probes]
    file copy -force [root benches probes run.sh] [root benches probes gdi_swing.sp] [file join $top benches probes]
    set status [catch {exec env PATH=[case fake_ngspice]:$::env(PATH) FAKE_ERROR=$error CORNERS=tt \
        sh [file join $top benches probes run.sh] gdi_swing 2>@1} output]
    set dir [file join $top build probes gdi_swing-tt]
    set files {}
    foreach name {gdi_swing.log gdi_swing.err gdi_swing.results} {
        set path [file join $dir $name]
        dict set files $name [expr {[file exists $path] ? [string trim [slurp $path]] : "none"}]
    }
    list $status $output $files
}

test gdi-probe-1 {the probe script keeps stdout and stderr apart and reads results from stdout} -body {
    lassign [probe_run none] status output files
    list $status [dict get $files gdi_swing.log] [dict get $files gdi_swing.err] [dict get $files gdi_swing.results]
} -result [list 0 "Circuit: fake probe\nv_high = 1.700000e+00\nv_low = 1.000000e-01" \
    "Note: stderr line 1\nNote: stderr line 2" "v_high = 1.700000e+00\nv_low = 1.000000e-01"]

test gdi-probe-2 {an error on stderr fails the probe script} -body {
    lassign [probe_run stderr] status output
    list $status [string match {*Error: no such vector v_mid*} $output]
} -result {1 1}

test gdi-probe-3 {an error on stdout fails the probe script} -body {
    lassign [probe_run stdout] status output
    list $status [string match {*Error: no such vector v_mid*} $output]
} -result {1 1}

cleanupTests
