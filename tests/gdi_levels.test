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

set gdi_wiring [dict get $gdi::wirings fa_gdi_1]
set full_wiring [dict get $gdi::wirings fa_gdifull_1]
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
proc rail_log {name corner sequence {levels {}} {wiring ""}} {
    if {$wiring eq ""} { set wiring $::gdi_wiring }
    set vdd [dict get $corner vdd]
    set text "Circuit: gdi_levels\n"
    foreach figure [gdi::figures $sequence] {
        if {![regexp {^(?:t[0-9p]+|dc[a-z]*)_([0-7])_(?:[0-7]_)?(.+)$} $figure -> k node]} { error "rail_log: $figure" }
        set node [expr {$node in {sum cout} ? [string toupper $node] : $node}]
        set pct [expr {100 * [lindex [dict get [gdi::logic $k $wiring] $node] 0]}]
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
test gdi-logic-1 {each wiring gives its cell's function in every state} -body {
    list [gdi::check_function [root cells fa_gdi_1 fa_gdi_1.func] $ports $gdi_wiring] \
        [gdi::check_function [root cells fa_gdifull_1 fa_gdifull_1.func] $ports $full_wiring]
} -result {2 2}

test gdi-logic-2 {a function file with SUM and COUT exchanged fails} -body {
    gdi::check_function [case swapped.func] $ports $gdi_wiring
} -returnCodes error -match glob -result {*the wiring gives SUM = 1 in state 1, * gives 0}

test gdi-logic-3 {a function file without CIN fails} -body {
    gdi::check_function [case two_inputs.func] {A B VGND VNB VPB VPWR COUT SUM} $gdi_wiring
} -returnCodes error -match glob -result {*has inputs 'A B', not 'A B CIN'}

proc weak_states {wiring nodes} {
    lmap node $nodes {
        set weak {}
        for {set k 0} {$k < 8} {incr k} {
            if {[lindex [dict get [gdi::logic $k $wiring] $node] 1]} { lappend weak $k }
        }
        set weak
    }
}

test gdi-logic-4 {weak states of the probe's table: sum_b, cout_b, xor, nand} -body {
    weak_states $gdi_wiring {sum_b cout_b xor nand SUM}
} -result {{1 2 3 4 5 6} {1 3 4 6} {0 1 4 5} {4 5} {}}

test gdi-logic-5 {the full-swing wiring passes no weak level} -body {
    concat {*}[weak_states $full_wiring $gdi::nodes]
} -result {}

test gdi-logic-6 {each 24-transistor form is weak where its dropped pair would restore} -body {
    lmap form [lrange $gdi::forms 1 end] {
        set wiring [gdi::reduce $full_wiring [dict get $form drop]]
        list [dict get $form name] {*}[weak_states $wiring {nand nor xor cout_b sum_b}]
    }
} -result {{24a {4 5} {2 3} {} {3 4} {}} {24b {} {} {} {1 6} {}} {24c {} {} {} {} {2 3 4 5}} {24d {} {} {0 1 4 5} {} 1}}

test gdi-logic-7 {two devices that drive a node both ways fail} -body {
    gdi::logic 0 [dict replace $full_wiring nand {{gdi A VPWR b_b} {pmos B VGND}}]
} -returnCodes error -match glob -result {*node nand is driven both ways in state 0}

test gdi-logic-8 {a node that no device drives fails} -body {
    gdi::logic 4 [dict replace $gdi_wiring nand {{pmos A VPWR}}]
} -returnCodes error -match glob -result {*node nand floats in state 4}

test gdi-logic-9 {a node taken before it is made fails, and so does an unknown element} -body {
    list [catch {gdi::logic 0 [dict create nand {{gdi A VPWR b_b}} b_b {{inv B}}]} one] $one \
        [catch {gdi::logic 0 [dict create b_b {{buf B}}]} two] $two
} -result {1 {gdi: node nand takes b_b before it is made} 1 {gdi: element {buf B} is not inv, gdi, pmos or nmos}}

test gdi-logic-10 {dropping an element that is not there fails} -body {
    list [catch {gdi::reduce $full_wiring {nand {nmos B VGND}}} one] $one \
        [catch {gdi::reduce $full_wiring {nandx {pmos B VPWR}}} two] $two
} -result {1 {gdi: node nand has no element {nmos B VGND}} 1 {gdi: the wiring has no node nandx}}

test gdi-logic-11 {a function file checked against a wiring without a read node fails} -body {
    gdi::check_function [root cells fa_gdi_1 fa_gdi_1.func] $ports [dict remove $gdi_wiring xnor]
} -returnCodes error -match glob -result {*the wiring has no node xnor}

test gdi-nets-1 {the schematic holds every inner node as a net} -body {
    gdi::check_nets [root cells fa_gdi_1 fa_gdi_1.cdl] fa_gdi_1
} -result 7

test gdi-nets-2 {a netlist that names a net otherwise fails} -body {
    gdi::check_nets [case renamed.cdl] fa_gdi_1
} -returnCodes error -match glob -result {*fa_gdi_1 in * has no net nor}

test gdi-nets-3 {a netlist without the cell fails} -body {
    gdi::check_nets [case swapped.func] fa_gdi_1
} -returnCodes error -match glob -result {*has no subcircuit fa_gdi_1}

test gdi-nets-4 {a subcircuit without its .ends fails} -body {
    gdi::check_nets [case no_ends.cdl] fa_gdi_1
} -returnCodes error -match glob -result {*the subcircuit fa_gdi_1 in * has no .ends}

# Devices
test gdi-devices-1 {both cells' schematics match their wirings, device for device} -body {
    list [gdi::check_devices [root cells fa_gdi_1 fa_gdi_1.cdl] fa_gdi_1 $gdi_wiring] \
        [gdi::check_devices [root cells fa_gdifull_1 fa_gdifull_1.cdl] fa_gdifull_1 $full_wiring]
} -result {18 26}

test gdi-devices-2 {every form in the forms netlist is the full wiring less its pair} -body {
    lmap form [lrange $gdi::forms 1 end] {
        gdi::check_devices [root [dict get $form netlist]] [dict get $form cell] [gdi::reduce $full_wiring [dict get $form drop]]
    }
} -result {24 24 24 24}

test gdi-devices-3 {a form checked against another form's wiring fails} -body {
    gdi::check_devices [root benches probes fa_gdifull_forms.cdl] fa_gdifull_24a \
        [gdi::reduce $full_wiring [dict get [lindex $gdi::forms 2] drop]]
} -returnCodes error -match glob -result {*fa_gdifull_24a in * does not match its wiring: pmos on b between nand and vpwr missing, nmos on b between nor and vgnd missing, pmos on xor between cout_b and nor not in the wiring, nmos on xnor between cout_b and nand not in the wiring}

test gdi-devices-4 {a device on the wrong gate fails, both ways} -body {
    gdi::check_devices [case wrong_gate.cdl] fa_gdifull_1 $full_wiring
} -returnCodes error -match glob -result {*pmos on xor between cout_b and nor missing, pmos on xnor between cout_b and nor not in the wiring}

test gdi-devices-5 {a PMOS with its body off VPB fails} -body {
    gdi::check_devices [case wrong_body.cdl] fa_gdi_1 $gdi_wiring
} -returnCodes error -match glob -result {*XMP2 has its body on vpwr, not vpb}

test gdi-devices-6 {a device without a length fails} -body {
    gdi::check_devices [case no_length.cdl] fa_gdi_1 $gdi_wiring
} -returnCodes error -match glob -result {*XMP8 has no length}

test gdi-devices-7 {a device of another model fails} -body {
    set text [string map {sky130_fd_pr__nfet_01v8 sky130_fd_pr__res_generic_po} [slurp [root cells fa_gdi_1 fa_gdi_1.cdl]]]
    gdi::check_devices [makeFile $text resistor.cdl] fa_gdi_1 $gdi_wiring
} -returnCodes error -match glob -result {*XMN1 has model sky130_fd_pr__res_generic_po, neither nfet nor pfet}

test gdi-devices-8 {device lines continued with + are joined} -body {
    gdi::check_devices [case continued.cdl] fa_gdi_1 $gdi_wiring
} -result 18

# PMOS types
test gdi-pmos-1 {every PMOS is retyped and given the new length, the NMOS devices kept} -body {
    set text [gdi::retype [slurp [root cells fa_gdi_1 fa_gdi_1.cdl]] sky130_fd_pr__pfet_01v8_lvt 0.35]
    set path [makeFile $text retyped.cdl]
    list [gdi::pmos_kinds $path fa_gdi_1] [gdi::check_devices $path fa_gdi_1 $gdi_wiring] \
        [llength [regexp -all -inline {nfet_01v8 w=0.65 l=0.15} $text]] [gdi::pmos_kinds [root cells fa_gdi_1 fa_gdi_1.cdl] fa_gdi_1]
} -result {{{sky130_fd_pr__pfet_01v8_lvt 0.35}} 18 7 {{sky130_fd_pr__pfet_01v8_hvt 0.15}}}

test gdi-pmos-2 {continued device lines are retyped too} -body {
    gdi::pmos_kinds [makeFile [gdi::retype [slurp [case continued.cdl]] sky130_fd_pr__pfet_01v8 0.15] retyped.cdl] fa_gdi_1
} -result {{sky130_fd_pr__pfet_01v8 0.15}}

test gdi-pmos-3 {a netlist with a PMOS of another type fails, and its kinds are both listed} -body {
    list [catch {gdi::retype [slurp [case lvt_already.cdl]] sky130_fd_pr__pfet_01v8 0.15} message] $message \
        [gdi::pmos_kinds [case lvt_already.cdl] fa_gdi_1]
} -result {1 {gdi: XMP7 is a sky130_fd_pr__pfet_01v8_lvt, not an hvt PMOS} {{sky130_fd_pr__pfet_01v8_hvt 0.15} {sky130_fd_pr__pfet_01v8_lvt 0.35}}}

test gdi-pmos-6 {a schematic whose PMOS are not all of the wanted kind fails} -body {
    list [gdi::check_pmos [root cells fa_gdi_1 fa_gdi_1.cdl] fa_gdi_1 {sky130_fd_pr__pfet_01v8_hvt 0.15}] \
        [catch {gdi::check_pmos [case lvt_already.cdl] fa_gdi_1 {sky130_fd_pr__pfet_01v8_hvt 0.15}} message] [file tail $message] \
        [catch {gdi::check_pmos [root cells fa_gdi_1 fa_gdi_1.cdl] fa_gdi_1 {sky130_fd_pr__pfet_01v8_hvt 0.35}}]
} -result {{sky130_fd_pr__pfet_01v8_hvt 0.15} 1 {lvt_already.cdl has PMOS sky130_fd_pr__pfet_01v8_hvt of L 0.15, sky130_fd_pr__pfet_01v8_lvt of L 0.35, not sky130_fd_pr__pfet_01v8_hvt of L 0.15} 1}

test gdi-pmos-4 {a PMOS without a length fails} -body {
    gdi::retype [slurp [case no_length.cdl]] sky130_fd_pr__pfet_01v8 0.15
} -returnCodes error -match glob -result {*XMP8 has no single length}

test gdi-pmos-5 {a netlist without PMOS fails} -body {
    gdi::retype [slurp [case swapped.func]] sky130_fd_pr__pfet_01v8 0.15
} -returnCodes error -match glob -result {*has no PMOS to retype}

# Benches and command line
test gdi-benches-1 {the cells, five forms and three PMOS types, drawn type on the schematic itself} -body {
    set benches [gdi::benches {fa_gdi_1 build/extracted/fa_gdi_1.spice fa_gdifull_1 cells/fa_gdifull_1/fa_gdifull_1.cdl}]
    lmap bench $benches {list [dict get $bench key] [dict get $bench title] [dict get $bench netlist]}
} -result {{fa_gdi_1 fa_gdi_1 build/extracted/fa_gdi_1.spice} {fa_gdifull_1 {fa_gdifull_1 (schematic)} cells/fa_gdifull_1/fa_gdifull_1.cdl} {form-26 {form 26 (schematic)} cells/fa_gdifull_1/fa_gdifull_1.cdl} {form-24a {form 24a (schematic)} benches/probes/fa_gdifull_forms.cdl} {form-24b {form 24b (schematic)} benches/probes/fa_gdifull_forms.cdl} {form-24c {form 24c (schematic)} benches/probes/fa_gdifull_forms.cdl} {form-24d {form 24d (schematic)} benches/probes/fa_gdifull_forms.cdl} {pmos-pfet_01v8_hvt {fa_gdi_1 with pfet_01v8_hvt (schematic)} cells/fa_gdi_1/fa_gdi_1.cdl} {pmos-pfet_01v8 {fa_gdi_1 with pfet_01v8 (schematic)} build/study/gdi-levels/pmos-pfet_01v8/fa_gdi_1.cdl} {pmos-pfet_01v8_lvt {fa_gdi_1 with pfet_01v8_lvt (schematic)} build/study/gdi-levels/pmos-pfet_01v8_lvt/fa_gdi_1.cdl}}

test gdi-benches-2 {a cell without a netlist, or a netlist of no cell here, fails} -body {
    list [catch {gdi::benches {fa_gdi_1 a.spice}} one] $one \
        [catch {gdi::benches {fa_gdi_1 a.spice fa_gdifull_1 b.spice fa_tg_1 c.spice}} two] $two
} -result {1 {gdi: no netlist of fa_gdifull_1} 1 {gdi: fa_tg_1 is not a cell of this study}}

test gdi-args-1 {the extracted netlists by default, and make as the command for the page itself} -body {
    lassign [gdi::arguments /top {/top/doc/study/gdi-levels.md}] out netlists command
    list $out $netlists $command
} -result {/top/doc/study/gdi-levels.md {fa_gdi_1 /top/build/extracted/fa_gdi_1.spice fa_gdifull_1 /top/build/extracted/fa_gdifull_1.spice} {make doc/study/gdi-levels.md}}

test gdi-args-2 {a cell's netlist given after the page replaces the extracted one} -body {
    lassign [gdi::arguments /top {/top/doc/study/gdi-levels.md fa_gdifull_1=/top/cells/fa_gdifull_1/fa_gdifull_1.cdl}] out netlists command
    list [dict get $netlists fa_gdifull_1] $command
} -result {/top/cells/fa_gdifull_1/fa_gdifull_1.cdl {tclsh study/gdi_levels.tcl /top/doc/study/gdi-levels.md fa_gdifull_1=/top/cells/fa_gdifull_1/fa_gdifull_1.cdl}}

foreach {id argv message} {
    3 {} {gdi: no page to write}
    4 {fa_gdi_1=x.spice} {gdi: no page to write}
    5 {page.md cells/fa_gdi_1/fa_gdi_1.cdl} {gdi: 'cells/fa_gdi_1/fa_gdi_1.cdl' is not CELL=NETLIST for a cell of fa_gdi_1 or fa_gdifull_1}
    6 {page.md fa_tg_1=x.spice} {gdi: 'fa_tg_1=x.spice' is not CELL=NETLIST for a cell of fa_gdi_1 or fa_gdifull_1}
    7 {page.md fa_gdi_1=x.spice fa_gdi_1=y.spice} {gdi: the netlist of fa_gdi_1 is given twice}
} {
    test gdi-args-$id "a command line that fails: $argv" -body {
        gdi::arguments /top $argv
    } -returnCodes error -result $message
}

# Deck
test gdi-deck-1 {every figure is read exactly once, 56 changes at four times and 8 operating points at three gmins} -body {
    set deck [gdi::deck $tt fa_gdi_1 cell.spice $ports $kit models.lib $sequence]
    set read {}
    foreach line [split $deck \n] {
        if {[regexp {^meas tran (\S+) find } $line -> name] || [regexp {^print (\S+)$} $line -> name]} { dict incr read $name }
    }
    set names [gdi::figures $sequence]
    list [llength $names] [expr {[lsort [dict keys $read]] eq [lsort $names]}] [lsort -unique [dict values $read]]
} -result {2232 1 1}

test gdi-deck-2 {the sources hold state k at every read of a change to k} -body {
    set deck [gdi::deck $tt fa_gdi_1 cell.spice $ports $kit models.lib $sequence]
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
        if {![regexp {^meas tran t[0-9p]+_([0-7])_([0-7])_sum find v\(sum\) at=([0-9.]+)n$} $line -> k j at]} continue
        incr count
        set want [gdi::bits $k]
        foreach input {A B CIN} {
            if {[gdi::level_at [dict get $waves [string tolower $input]] $at] != [dict get $want $input]} { lappend wrong "$input at $at ns" }
        }
    }
    list $count $wrong
} -result {224 {}}

test gdi-deck-3 {a read is 0.5, 1, 1.8 or 10 ns after its change, and no change falls between} -body {
    set deck [gdi::deck $tt fa_gdi_1 cell.spice $ports $kit models.lib $sequence]
    set late {}
    set after {}
    foreach line [split $deck \n] {
        if {![regexp {^meas tran t([0-9p]+)_[0-7]_[0-7]_sum find v\(sum\) at=([0-9.]+)n$} $line -> token at]} continue
        set time [string map {p .} $token]
        dict incr after $time
        set since [expr {fmod($at, $gdi::hold_ns)}]
        if {abs($since - $time) > 1e-9} { lappend late "$time ns read at $at ns" }
    }
    list $late $after
} -result {{} {0.5 56 1 56 1.8 56 10 56}}

test gdi-deck-4 {the cell is placed in its port order, outputs probed on the bench, inner nets under xdut} -body {
    set deck [gdi::deck $tt fa_gdifull_24b cell.spice {A B CIN VGND VNB VPB VPWR SUM COUT} $kit models.lib $sequence]
    list [regexp {\nXdut a b cin 0 0 vpwr vpwr sum cout fa_gdifull_24b\n} $deck] \
        [regexp {\nmeas tran t1_1_0_sum find v\(sum\) at=13n\n} $deck] \
        [regexp {\nmeas tran t0p5_1_0_sum_b find v\(xdut.sum_b\) at=12.5n\n} $deck] \
        [regexp {\nmeas tran t1p8_0_1_cout find v\(cout\) at=25.8n\n} $deck] \
        [regexp {\n\.lib "models.lib" tt\n} $deck] [regexp {\n\.temp 25\n} $deck]
} -result {1 1 1 1 1 1}

test gdi-deck-5 {a cell with other ports fails} -body {
    gdi::deck $tt fa_gdi_1 cell.spice {A B CIN VGND VPWR COUT SUM} $kit models.lib $sequence
} -returnCodes error -match glob -result {*has ports 'A B CIN VGND VPWR COUT SUM', not*}

test gdi-figure-1 {a read time with a decimal point names its figure with a p, and back} -body {
    set names [lmap time {0.5 1 1.8 10} {gdi::figure $time 3 4 COUT}]
    list $names [lmap name $names {gdi::figure_label $name}]
} -result {{t0p5_3_4_cout t1_3_4_cout t1p8_3_4_cout t10_3_4_cout} {{3<-4 COUT at 0.5 ns} {3<-4 COUT at 1 ns} {3<-4 COUT at 1.8 ns} {3<-4 COUT at 10 ns}}}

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
    set data [gdi::collect [list $tt $ss] $logs $sequence $gdi_wiring]
    set all [concat [dict get $data tt_025C_1v80] [dict get $data ss_100C_1v60]]
    list [llength [dict get $data tt_025C_1v80]] [llength [dict get $data ss_100C_1v60]] \
        [llength [lmap r $all {expr {[gdi::miss $r] ? $r : [continue]}}]]
} -result {2088 2088 0}

test gdi-read-16 {a reading knows whether its level is weak, from the wiring it is read with} -body {
    set log [rail_log tt.log $tt $sequence]
    set weak [dict get [gdi::collect [list $tt] [dict create tt_025C_1v80 $log] $sequence $gdi_wiring] tt_025C_1v80]
    set full [dict get [gdi::collect [list $tt] [dict create tt_025C_1v80 $log] $sequence $full_wiring] tt_025C_1v80]
    lmap readings [list $weak $full] {
        lmap r [gdi::select $readings dc {nand}] {dict get $r weak}
    }
} -result {{0 0 0 0 1 1 0 0} {0 0 0 0 0 0 0 0}}

test gdi-read-12 {a corner without results fails} -body {
    gdi::collect [list $tt $ss] [dict create tt_025C_1v80 [rail_log tt.log $tt $sequence]] $sequence $gdi_wiring
} -returnCodes error -match glob -result {gdi: no results at corner ss_100C_1v60}

test gdi-read-13 {a corner whose log lacks a figure fails} -body {
    set text [slurp [rail_log tt.log $tt $sequence]]
    regsub -line {^t10_2_5_sum .*$} $text "" text
    gdi::collect [list $tt] [dict create tt_025C_1v80 [makeFile $text cut.log]] $sequence $gdi_wiring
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

# Spans and counts
test gdi-span-1 {the lowest and highest level win, in either order} -body {
    set a [reading 77.3 1 5 "" sum_b dc]
    set b [reading 83.0 1 4 "" nand dc]
    set c [reading 80.0 1 6 "" xnor dc]
    list [gdi::span [list $a $b $c]] [gdi::span [list $c $b $a]] [gdi::span {}]
} -result {{77.3 (5 sum_b) to 83.0 (4 nand)} {77.3 (5 sum_b) to 83.0 (4 nand)} none}

test gdi-span-2 {inner-node misses at DC are counted and their nodes named, outputs left out} -body {
    set readings [list [reading 89.99 1 4 "" nand dc] [reading 10.01 0 3 "" nor dc] [reading 10 0 2 "" nor dc] \
        [reading 50 1 1 "" SUM dc] [reading 20 0 1 0 nand 10]]
    list [gdi::inner_misses $readings] [gdi::inner_misses [lrange $readings 2 end]]
} -result {{2 of 3 (`nand`, `nor`)} {0 of 1}}

# Page: every bench with its readings at its rails, but for levels given as
# {key {corner {figure percent ...}}}
set fake_benches {}
proc fake_run {netlists corners {levels {}}} {
    set benches {}
    set data {}
    set errors {}
    set gmin_checks {}
    set defaults {}
    set seconds {}
    foreach bench [gdi::benches $netlists] {
        set key [dict get $bench key]

        # Reuse a bench with nothing planted, written once for every test
        set reuse [list $key [dict get $bench netlist] $corners]
        if {![dict exists $levels $key] && [dict exists $::fake_benches $reuse]} {
            lassign [dict get $::fake_benches $reuse] bench entry
            lappend benches $bench
            dict set data $key [dict get $entry data]
            foreach corner $corners {
                set name [dict get $corner name]
                dict set errors $key $name {0.12 t1p8_1_0_sum}
                dict set seconds $key $name {9 20}
                dict set gmin_checks $key $name [dict get $entry gmin $name]
                dict set defaults $key $name [dict get $entry defaults $name]
            }
            continue
        }
        set count 0
        dict for {node elements} [dict get $bench wiring] {
            foreach element $elements { incr count [llength [gdi::expand $element]] }
        }
        dict set bench devices $count
        lappend benches $bench
        set logs {}
        foreach corner $corners {
            set name [dict get $corner name]
            set planted [expr {[dict exists $levels $key $name] ? [dict get $levels $key $name] : {}}]
            set log [rail_log $key-$name.log $corner $::sequence $planted [dict get $bench wiring]]
            dict set logs $name $log
            dict set errors $key $name {0.12 t1p8_1_0_sum}
            dict set seconds $key $name {9 20}
            set values [gdi::read_figures $log [gdi::figures $::sequence]]
            dict set gmin_checks $key $name [gdi::gmin_check $values [dict get $corner vdd]]
            dict set defaults $key $name [gdi::dc_readings $values [dict get $corner vdd] [dict get $bench wiring] dcdefault]
        }
        dict set data $key [gdi::collect $corners $logs $::sequence [dict get $bench wiring]]
        if {![dict exists $levels $key]} {
            set entry [dict create data [dict get $data $key]]
            foreach corner $corners {
                set name [dict get $corner name]
                dict set entry gmin $name [dict get $gmin_checks $key $name]
                dict set entry defaults $name [dict get $defaults $key $name]
            }
            dict set ::fake_benches $reuse [list $bench $entry]
        }
    }
    set listed {}
    foreach path [lsort -unique [lmap bench $benches {dict get $bench netlist}]] {
        lappend listed [list $path [string repeat 1 40] {a bench}]
    }
    set run [dict create command "make doc/study/gdi-levels.md" date date commit abc1234 ngspice ngspice-45 \
        netlists $listed corners $corners benches $benches step_errors $errors gmin_checks $gmin_checks \
        defaults $defaults seconds $seconds wall 600 runs 40 jobs 2]
    list $run $data
}
proc section {page title} {
    set at [string first "\n## $title\n" $page]
    if {$at < 0} { error "no section $title" }
    set end [string first "\n## " $page [expr {$at + 4}]]
    string range $page $at [expr {$end < 0 ? "end" : $end}]
}
set extracted {fa_gdi_1 build/extracted/fa_gdi_1.spice fa_gdifull_1 build/extracted/fa_gdifull_1.spice}

test gdi-page-1 {the page lists a miss and names the worst state, per cell and corner} -body {
    lassign [fake_run $extracted [list $tt $ss] {fa_gdi_1 {tt_025C_1v80 {t10_2_5_sum 89.9 t1_3_4_cout_b 10.5}} fa_gdifull_1 {tt_025C_1v80 {t1p8_6_4_cout 12}}}] run data
    set page [gdi::page $run $data $sequence]
    list [regexp {\| 10 ns \| SUM \| 1 of 56 \| 2<-5 SUM 89.9 \|} $page] \
        [regexp {\| 1 ns \| `cout_b` \| 1 of 56 \| 3<-4 cout_b 10.5 \|} $page] \
        [regexp {\| 10 ns \| 2<-5 SUM 89.9 \|} $page] \
        [regexp {\| 10 ns after a change \| 112 \| 1 \|} [section $page {Levels of fa_gdi_1 at tt_025C_1v80}]] \
        [regexp {\| 10 ns after a change \| 112 \| 0 \|} [section $page {Levels of fa_gdi_1 at ss_100C_1v60}]] \
        [regexp {\| 1.8 ns after a change \| 112 \| 1 \|} [section $page {Levels of fa_gdifull_1 at tt_025C_1v80}]] \
        [regexp {\| 1.8 ns after a change \| 112 \| 0 \|} [section $page {Levels of fa_gdifull_1 at ss_100C_1v60}]] \
        [regexp {\| 1.8 ns \| 6<-4 COUT 12.0 \| } $page] \
        [regexp {With a 20 ps step limit, no reading moved by more than 0.12% of vdd \(1<-0 SUM at 1.8 ns\)} $page] \
        [regexp {not from the extracted} $page] [regexp {schematic\)} [section $page {fa_gdi_1 beside fa_gdifull_1}]]
} -result {1 1 1 1 1 1 1 1 1 0 0}

test gdi-page-2 {fa_gdi_1 beside fa_gdifull_1 counts output misses per time and inner misses at DC} -body {
    lassign [fake_run $extracted [list $tt $ss] {fa_gdi_1 {tt_025C_1v80 {t0p5_2_5_sum 50 t0p5_2_6_cout 70 dc_4_nand 80}} fa_gdifull_1 {tt_025C_1v80 {t10_7_6_sum 85}}}] run data
    set page [gdi::page $run $data $sequence]
    list [regexp {\| fa_gdi_1 \| tt_025C_1v80 \| 2 \| 0 \| 0 \| 0 \| 0 \| 1 of 56 \(`nand`\) \|} $page] \
        [regexp {\| fa_gdi_1 \| ss_100C_1v60 \| 0 \| 0 \| 0 \| 0 \| 0 \| 0 of 56 \|} $page] \
        [regexp {\| fa_gdifull_1 \| tt_025C_1v80 \| 0 \| 0 \| 0 \| 1 \| 0 \| 0 of 56 \|} $page]
} -result {1 1 1}

test gdi-page-3 {a page from the schematic of a cell says so, and names its figures schematic} -body {
    lassign [fake_run [dict replace $extracted fa_gdifull_1 cells/fa_gdifull_1/fa_gdifull_1.cdl] [list $tt]] run data
    set page [gdi::page $run $data $sequence]
    list [regexp {made from `cells/fa_gdifull_1/fa_gdifull_1.cdl`, not from the extracted `fa_gdifull_1`} $page] \
        [regexp {\| fa_gdifull_1 \(schematic\) \| tt_025C_1v80 \|} $page] \
        [regexp {## Levels of fa_gdifull_1 \(schematic\) at tt_025C_1v80} $page] \
        [regexp {## Levels of fa_gdi_1 at tt_025C_1v80} $page]
} -result {1 1 1 1}

test gdi-page-4 {the page names every netlist it simulates by path and SHA-1} -body {
    lassign [fake_run $extracted [list $tt]] run data
    set page [gdi::page $run $data $sequence]
    lmap path {build/extracted/fa_gdi_1.spice build/extracted/fa_gdifull_1.spice cells/fa_gdifull_1/fa_gdifull_1.cdl
        benches/probes/fa_gdifull_forms.cdl cells/fa_gdi_1/fa_gdi_1.cdl build/study/gdi-levels/pmos-pfet_01v8/fa_gdi_1.cdl
        build/study/gdi-levels/pmos-pfet_01v8_lvt/fa_gdi_1.cdl} {
        regexp "\\| `$path` \\| `1{40}` \\|" $page
    }
} -result {1 1 1 1 1 1 1}

test gdi-page-5 {a run without a netlist's digest fails} -body {
    lassign [fake_run $extracted [list $tt]] run data
    dict set run netlists [lreplace [dict get $run netlists] 0 0 {build/extracted/fa_gdi_1.spice "" {a bench}}]
    gdi::page $run $data $sequence
} -returnCodes error -match glob -result {*the netlist build/extracted/fa_gdi_1.spice has no SHA-1*}

test gdi-page-6 {a bench without readings at a corner fails} -body {
    lassign [fake_run $extracted [list $tt $ss]] run data
    dict unset data form-24c ss_100C_1v60
    gdi::page $run $data $sequence
} -returnCodes error -result {gdi: no readings of form-24c at ss_100C_1v60}

test gdi-page-7 {the forms table counts each form's misses per time, and names its worst reading} -body {
    lassign [fake_run $extracted [list $tt $ss] {form-24b {tt_025C_1v80 {t1p8_3_4_cout 40 t1p8_6_1_cout 30 dc_1_cout_b 70}} form-26 {tt_025C_1v80 {t0p5_1_0_sum 50}}}] run data
    set page [gdi::page $run $data $sequence]
    set forms [section $page {Forms of fa_gdifull_1 (schematic)}]
    list [regexp {\| 24b \| tt_025C_1v80 \| 0 \| 0 \| 2 \| 0 \| 0 \| 1 of 56 \(`cout_b`\) \| 0.12% \(1<-0 SUM at 1.8 ns\) \|} $forms] \
        [regexp {\| 26 \| tt_025C_1v80 \| 1 \| 0 \| 0 \| 0 \| 0 \| 0 of 56 \|} $forms] \
        [regexp {\| 24b \| tt_025C_1v80 \| [^|]+ \| [^|]+ \| 6<-1 COUT 30.0 \|} $forms] \
        [regexp {\| 24a \| `fa_gdifull_24a` \| `benches/probes/fa_gdifull_forms.cdl` \| NAND and NOR partners \(XMP3, XMN3\) \| 24 \|} $forms] \
        [regexp {\| 26 \| `fa_gdifull_1` \| `cells/fa_gdifull_1/fa_gdifull_1.cdl` \| none \| 26 \|} $forms] \
        [regexp {\| 24b \| ss_100C_1v60 \| 0 \| 0 \| 0 \| 0 \| 0 \| 0 of 56 \|} $forms]
} -result {1 1 1 1 1 1}

test gdi-page-8 {the PMOS table gives the weak 1s and weak 0s at DC, lowest and highest} -body {
    lassign [fake_run $extracted [list $tt] {pmos-pfet_01v8_lvt {tt_025C_1v80 {dc_5_nand 77.5 dc_6_xnor 83.1 dc_2_nor 30 dc_3_sum_b 95
        dccheck_5_nand 77.5 dccheck_6_xnor 83.1 dccheck_2_nor 30 dccheck_3_sum_b 95 t10_3_0_cout 40}}}] run data
    set page [gdi::page $run $data $sequence]
    set pmos [section $page {PMOS type of fa_gdi_1 (schematic)}]
    list [regexp {\| `sky130_fd_pr__pfet_01v8_lvt` \| tt_025C_1v80 \| 0 \| 0 \| 0 \| 1 \| 0 \| 77.5 \(5 nand\) to 100.0 \([0-7] [a-z_]+\) \| 0.0 \([0-7] [a-z_]+\) to 30.0 \(2 nor\) \|} $pmos] \
        [regexp {\| `sky130_fd_pr__pfet_01v8_lvt` \| 0.35 \| `build/study/gdi-levels/pmos-pfet_01v8_lvt/fa_gdi_1.cdl` \| 18 \|} $pmos] \
        [regexp {\| `sky130_fd_pr__pfet_01v8_hvt` \| 0.15 \| `cells/fa_gdi_1/fa_gdi_1.cdl` \| 18 \|} $pmos]
} -result {1 1 1}

test gdi-page-9 {a DC level past the gmin limit is named in its corner, marked in its column and listed} -body {
    lassign [fake_run $extracted [list $tt $ss] {fa_gdi_1 {tt_025C_1v80 {dc_5_nand 80 dccheck_5_nand 81.5 dcdefault_5_nand 70
        dc_2_nor 20 dccheck_2_nor 20.4}}}] run data
    set page [gdi::page $run $data $sequence]
    set tt_part [section $page {Levels of fa_gdi_1 at tt_025C_1v80}]
    set ss_part [section $page {Levels of fa_gdi_1 at ss_100C_1v60}]
    set gmin [section $page {DC levels and gmin}]
    list [regexp {From gmin 1e-18 to 1e-19, no DC level moved by more than 1.50% of vdd \(5 nand at DC\)\.\nOne DC level moved by more than 1% of vdd\nand is not settled by gmin: 5 nand 80.0 at 1e-18 and 81.5 at 1e-19\.} $tt_part] \
        [regexp {\| `nand` \|( [^|]+ \|){8} \*\*80.0\*\* \(5, not settled\) \|} $tt_part] \
        [regexp {no DC level moved by more than 0.00% of vdd \(0 SUM at DC\)\.\n\n} $ss_part] [regexp {not settled} $ss_part] \
        [regexp {\| fa_gdi_1 \| tt_025C_1v80 \| 5 \| `nand` \| 80.0 \| 81.5 \|} $gmin] \
        [regexp {largest move of any DC level is\n1.50% of vdd \(fa_gdi_1, tt_025C_1v80, 5 nand at DC\)} $gmin] \
        [regexp {\| fa_gdi_1 \| tt_025C_1v80 \| 70.0 \(5 nand\) to 100.0 \([0-7] [a-z_]+\) \| 80.0 \(5 nand, not settled\) to 100.0 \([0-7] [a-z_]+\) \| 0.0 \([0-7] [a-z_]+\) to 0.0 \([0-7] [a-z_]+\) \| 0.0 \([0-7] [a-z_]+\) to 20.0 \(2 nor\) \|} $gmin] \
        [regexp {Every DC level is settled} $gmin]
} -result {1 1 1 0 1 1 1 0}

test gdi-page-10 {the forms and PMOS tables give each gmin check and count the levels not settled} -body {
    lassign [fake_run $extracted [list $tt] {form-24b {tt_025C_1v80 {dc_1_cout_b 70 dccheck_1_cout_b 68.9}}
        pmos-pfet_01v8_hvt {tt_025C_1v80 {dc_4_nand 79 dccheck_4_nand 79.5}}}] run data
    set page [gdi::page $run $data $sequence]
    set forms [section $page {Forms of fa_gdifull_1 (schematic)}]
    set pmos [section $page {PMOS type of fa_gdi_1 (schematic)}]
    list [regexp {\| 24b \| tt_025C_1v80 \|( [^|]+ \|){6} 0.12% \(1<-0 SUM at 1.8 ns\) \| 1.10% \(1 cout_b at DC\), 1 not settled \|} $forms] \
        [regexp {\| 26 \| tt_025C_1v80 \|( [^|]+ \|){6} 0.12% \(1<-0 SUM at 1.8 ns\) \| 0.00% \(0 SUM at DC\) \|} $forms] \
        [regexp {\| `sky130_fd_pr__pfet_01v8_hvt` \| tt_025C_1v80 \|( [^|]+ \|){5} 79.0 \(4 nand\) to 100.0 \([^)]+\) \|[^|]+\| 0.12% \(1<-0 SUM at 1.8 ns\) \| 0.50% \(4 nand at DC\) \|} $pmos] \
        [regexp {\| form 24b \(schematic\) \| tt_025C_1v80 \| 1 \| `cout_b` \| 70.0 \| 68.9 \|} [section $page {DC levels and gmin}]]
} -result {1 1 1 1}

test gdi-page-11 {with every level settled the page says so; a run without a gmin check or default levels fails} -body {
    lassign [fake_run $extracted [list $tt]] run data
    set gmin [section [gdi::page $run $data $sequence] {DC levels and gmin}]
    set no_check $run
    dict unset no_check gmin_checks form-24c tt_025C_1v80
    set no_default $run
    dict unset no_default defaults pmos-pfet_01v8 tt_025C_1v80
    list [regexp {0.00% of vdd \(fa_gdi_1, tt_025C_1v80, 0 SUM at DC\)\.\nEvery DC level is settled by gmin\.} $gmin] \
        [catch {gdi::page $no_check $data $sequence} one] $one [catch {gdi::page $no_default $data $sequence} two] $two
} -result {1 1 {gdi: no gmin check of form-24c at tt_025C_1v80} 1 {gdi: no levels at the default gmin of pmos-pfet_01v8 at tt_025C_1v80}}

# gmin check: every DC level and its check at half vdd, but for levels given as {figure percent ...}
proc op_values {vdd {levels {}}} {
    set values {}
    foreach set {dc dccheck} {
        for {set k 0} {$k < 8} {incr k} {
            foreach node $gdi::nodes {
                set name [gdi::figure $set $k "" $node]
                set pct [expr {[dict exists $levels $name] ? [dict get $levels $name] : 50}]
                dict set values $name [expr {$pct * $vdd / 100.0}]
            }
        }
    }
    return $values
}
proc moves {check} {
    list [format %.2f [dict get $check pct]] [dict get $check name] [lmap entry [dict get $check unsettled] {format "%s %s %.2f %.2f" {*}$entry}]
}

test gdi-gmin-1 {a DC level moving just past 1% of vdd either way is not settled, just under either way is} -body {
    moves [gdi::gmin_check [op_values 1.8 {dc_4_nand 80 dccheck_4_nand 78.99 dc_5_nand 80 dccheck_5_nand 81.02
        dc_2_nor 20 dccheck_2_nor 20.99 dc_3_nor 20 dccheck_3_nor 19.01}] 1.8]
} -result {1.02 dc_5_nand {{4 nand 80.00 78.99} {5 nand 80.00 81.02}}}

test gdi-gmin-2 {the largest move wins, in either order} -body {
    list [moves [gdi::gmin_check [op_values 1.8 {dc_1_sum_b 30 dccheck_1_sum_b 30.5 dc_6_xor 40 dccheck_6_xor 40.8}] 1.8]] \
        [moves [gdi::gmin_check [op_values 1.8 {dc_1_sum_b 30 dccheck_1_sum_b 30.8 dc_6_xor 40 dccheck_6_xor 40.5}] 1.8]]
} -result {{0.80 dc_6_xor {}} {0.80 dc_1_sum_b {}}}

test gdi-gmin-3 {a move is taken in % of the corner's vdd: 16.8 mV is past the limit at 1.6 V, not at 1.8 V} -body {
    lmap vdd {1.6 1.8} {
        set values [op_values $vdd]
        dict set values dccheck_3_cout_b [expr {[dict get $values dc_3_cout_b] + 0.0168}]
        moves [gdi::gmin_check $values $vdd]
    }
} -result {{1.05 dc_3_cout_b {{3 cout_b 50.00 51.05}}} {0.93 dc_3_cout_b {}}}

test gdi-gmin-4 {a DC level missing at either gmin, or one that is not a number, fails} -body {
    set values [op_values 1.8]
    list [catch {gdi::gmin_check [dict remove $values dc_3_nand] 1.8} one] $one \
        [catch {gdi::gmin_check [dict remove $values dccheck_3_nand] 1.8} two] $two \
        [catch {gdi::gmin_check [dict replace $values dccheck_7_sum 1.7x] 1.8} three] $three \
        [catch {gdi::gmin_check {} 1.8}]
} -result {1 {gdi: no figure dc_3_nand to check the DC levels by} 1 {gdi: no figure dccheck_3_nand to check the DC levels by} 1 {gdi: dccheck_7_sum is not a level: '1.7x'} 1}

test gdi-gmin-5 {a log without a DC level at either gmin, or at the default, fails} -body {
    set text [slurp [rail_log tt.log $tt $sequence]]
    lmap figure {dc_2_nor dccheck_2_nor dcdefault_2_nor} {
        regsub -line "^$figure .*$" $text "" cut
        catch {gdi::collect [list $tt] [dict create tt_025C_1v80 [makeFile $cut cut.log]] $sequence $gdi_wiring} message
        string match "*1 figures missing: $figure" $message
    }
} -result {1 1 1}

test gdi-gmin-6 {the ops run after the transient, first at the default gmin, then at 1e-18 and 1e-19} -body {
    set deck [gdi::deck $tt fa_gdi_1 cell.spice $ports $kit models.lib $sequence]
    set steps {}
    foreach line [split $deck \n] {
        set step ""
        if {[regexp {^tran } $line]} { set step tran }
        if {[regexp {^[^*].*gmin} $line]} { set step $line }
        if {[regexp {^print (dc[a-z]*)_} $line -> set]} { set step $set }
        if {$step ne "" && $step ne [lindex $steps end]} { lappend steps $step }
    }
    set steps
} -result {tran dcdefault {option gmin=1e-18} dc {option gmin=1e-19} dccheck}

test gdi-gmin-7 {figures of every gmin are named for the page; a stray one in a log fails} -body {
    set log [makeFile "t1_1_0_sum = 1.7\nt10_1_0_sum = 1.8\ndc_1_sum = 1.8\ndccheck_1_sum = 1.8\n" stray.log]
    list [lmap name {dc_2_sum_b dccheck_2_sum_b dcdefault_5_nand} {gdi::figure_label $name}] \
        [catch {gdi::figure_label dcx_2_sum_b}] \
        [catch {gdi::read_figures $log {t1_1_0_sum t10_1_0_sum dc_1_sum}} message] [string match {*dccheck_1_sum is not a figure of this run*} $message]
} -result {{{2 sum_b at DC} {2 sum_b at DC, gmin 1e-19} {5 nand at DC, default gmin}} 1 1 1}

test gdi-gmin-8 {the levels at the default gmin are read from their own figures; an unknown set fails} -body {
    set values [gdi::read_figures [rail_log tt.log $tt $sequence {dcdefault_5_nand 80.5 dc_5_nand 98.5}] [gdi::figures $sequence]]
    set default [gdi::dc_readings $values 1.8 $gdi_wiring dcdefault]
    set level [gdi::dc_readings $values 1.8 $gdi_wiring dc]
    list [llength $default] [tags [gdi::select $default dc nand 1]] [tags [gdi::select $level dc nand 1]] \
        [catch {gdi::dc_readings $values 1.8 $gdi_wiring dcx} message] $message
} -result {72 {{0 nand 100.0} {1 nand 100.0} {2 nand 100.0} {3 nand 100.0} {4 nand 100.0} {5 nand 80.5}} {{0 nand 100.0} {1 nand 100.0} {2 nand 100.0} {3 nand 100.0} {4 nand 100.0} {5 nand 98.5}} 1 {gdi: dcx is not a set of operating points}}

test gdi-gmin-9 {only a DC level named by the check is marked not settled} -body {
    set check [dict create pct 1.5 name dc_5_nand unsettled {{5 nand 80.0 81.5}}]
    list [gdi::cell_text [reading 80 1 5 "" nand dc] $check] [gdi::cell_text [reading 80 1 5 0 nand 10] $check] \
        [gdi::cell_text [reading 80 1 4 "" nand dc] $check] [gdi::cell_text [reading 80 1 5 "" nand dc]] \
        [gdi::gmin_text $check] [gdi::gmin_text [dict create pct 0.4 name dc_2_nor unsettled {}]] \
        [gdi::span [list [reading 80 1 5 "" nand dc] [reading 85 1 4 "" nand dc]] $check]
} -result {{**80.0** (5, not settled)} {**80.0** (5<-0)} {**80.0** (4)} {**80.0** (5)} {1.50% (5 nand at DC), 1 not settled} {0.40% (2 nor at DC)} {80.0 (5 nand, not settled) to 85.0 (4 nand)}}

test gdi-gmin-10 {a gmin list of other than two values fails} -body {
    set saved $gdi::gmins
    set gdi::gmins {1e-18}
    gdi::op_sets
} -cleanup {
    set gdi::gmins $saved
} -returnCodes error -result {gdi: gmins must hold the level's gmin and its check's, not '1e-18'}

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
