# Adder table tests

package require tcltest 2
namespace import ::tcltest::*
source [file join [file dirname [info script]] lib.tcl]
source [root study adders.tcl]

proc case {name} { root tests cases adders $name }

# Hold the fixtures' cells only
# The fixture views and results were cut for the first three adders and the kit's fa_1, so the
# page's later cells are left out of every test that reads them.
test adders-cells-1 {the page lists every adder of the library and the kit's fa_1} -body {
    dict keys $adders::cells
} -result {fa_mirror_1 fa_ccmos_1 fa_gdi_1 fa_gdifull_1 sky130_fd_sc_hd__fa_1}
dict unset adders::cells fa_gdifull_1
proc slurp {path} { set f [open $path]; set t [read $f]; close $f; return $t }
proc kit_file {args} { file join $::env(PDK_ROOT) sky130A libs.ref sky130_fd_sc_hd {*}$args }
proc fixture_arc {cell input output {slew 0.1} {load 0.01}} {
    lassign [adders::liberty [case adders.lib] $cell] units templates group
    adders::arc $group $templates $input $output $slew $load
}

# Sizes from LEF
test adders-lef-1 {the kit's fa_1 is 16 sites, its inv_1 is 1.38 um wide} -body {
    list [adders::lef_size [kit_file lef sky130_fd_sc_hd.lef] sky130_fd_sc_hd__fa_1] \
        [adders::lef_size [kit_file lef sky130_fd_sc_hd.lef] sky130_fd_sc_hd__inv_1]
} -result {{7.360 2.720} {1.380 2.720}}

test adders-lef-2 {a wrong cell name fails} -body {
    adders::lef_size [kit_file lef sky130_fd_sc_hd.lef] nokit
} -returnCodes error -match glob -result {*has no MACRO nokit}

test adders-lef-3 {a macro without SIZE fails} -body {
    adders::lef_size [case cells.lef] nosize_1
} -returnCodes error -match glob -result {*has no SIZE line}

test adders-lef-4 {a missing LEF fails} -body {
    adders::lef_size [case no_such.lef] fa_1
} -returnCodes error -match glob -result {*cannot read*}

# Transistor counts
test adders-cdl-1 {transistors: 24 in fa_mirror_1, 28 in fa_ccmos_1 and in the kit's fa_1} -body {
    list [adders::transistors [root cells fa_mirror_1 fa_mirror_1.cdl] fa_mirror_1] \
        [adders::transistors [root cells fa_ccmos_1 fa_ccmos_1.cdl] fa_ccmos_1] \
        [adders::transistors [kit_file cdl sky130_fd_sc_hd.cdl] sky130_fd_sc_hd__fa_1]
} -result {24 28 28}

test adders-cdl-6 {fa_gdi_1's schematic holds 18 transistors} -body {
    adders::transistors [root cells fa_gdi_1 fa_gdi_1.cdl] fa_gdi_1
} -result 18

test adders-cdl-2 {the kit's SPICE agrees with its CDL} -body {
    adders::transistors [kit_file spice sky130_fd_sc_hd.spice] sky130_fd_sc_hd__fa_1
} -result 28

test adders-cdl-3 {a wrong cell name fails} -body {
    adders::transistors [kit_file cdl sky130_fd_sc_hd.cdl] nokit
} -returnCodes error -match glob -result {*has no subcircuit nokit}

test adders-cdl-4 {a call of another subcircuit fails, because it would be undercounted} -body {
    adders::transistors [case cells.cdl] nested_1
} -returnCodes error -match glob -result {*calls half_1, which is not a transistor}

test adders-cdl-5 {a subcircuit without .ends fails} -body {
    adders::transistors [case cells.cdl] open_1
} -returnCodes error -match glob -result {*has no .ends}

# Liberty reader
test adders-lib-1 {a wrong cell name fails} -body {
    adders::liberty [kit_file lib sky130_fd_sc_hd__tt_025C_1v80.lib] nokit
} -returnCodes error -match glob -result {*no cell nokit}

test adders-lib-2 {a missing output pin fails} -body {
    fixture_arc rise_slower CIN COUT_N
} -returnCodes error -match glob -result {*rise_slower has no pin COUT_N}

test adders-lib-3 {a missing arc fails} -body {
    fixture_arc no_arc CIN COUT
} -returnCodes error -match glob -result {*no_arc has no arc from CIN to COUT}

test adders-lib-4 {a group without one of its tables fails} -body {
    fixture_arc no_fall CIN COUT
} -returnCodes error -match glob -result {*has no single cell_fall and fall_transition}

test adders-lib-5 {a garbled cell fails} -body {
    adders::liberty [case garbled.lib] fa_ccmos_1
} -returnCodes error -match glob -result {*area has no ';'*}

test adders-lib-6 {a cell without its closing brace fails} -body {
    adders::liberty [case truncated.lib] fa_ccmos_1
} -returnCodes error -match glob -result {*fa_ccmos_1 has no closing brace}

test adders-lib-7 {a library in ps fails} -body {
    adders::liberty [case picoseconds.lib] fa_ccmos_1
} -returnCodes error -match glob -result {*time_unit is 1ps, not 1ns}

test adders-lib-8 {a table indexed by load first fails} -body {
    fixture_arc transposed CIN COUT
} -returnCodes error -match glob -result {*indexed by total_output_net_capacitance and input_net_transition*}

test adders-lib-9 {a missing Liberty fails} -body {
    adders::liberty [case no_such.lib] fa_ccmos_1
} -returnCodes error -match glob -result {*cannot read*}

test adders-lib-10 {leakage is read in nW, and a cell without it fails} -body {
    lassign [adders::liberty [case adders.lib] rise_slower] units templates group
    lassign [adders::liberty [case adders.lib] no_fall] - - bare
    list [adders::leakage $group $units] [catch {adders::leakage $bare $units} message] $message
} -result {0.25 1 {adders: no_fall has no cell_leakage_power}}

test adders-lib-11 {the kit's fa_1 at tt on a grid point: CIN to COUT fall, its table's entry (row 4, column 4)} -body {
    lassign [adders::liberty [kit_file lib sky130_fd_sc_hd__tt_025C_1v80.lib] sky130_fd_sc_hd__fa_1] u t g
    set arc [adders::arc $g $t CIN COUT 0.1224740000 0.0088477400]
    list [dict get $arc inedge] [dict get $arc outedge] [dict get $arc interpolated] [format %.4f [dict get $arc delay]]
} -result {fall fall 0 0.4304}

test adders-lib-12 {dont_use is read: true in fa_gdi_1, absent in fa_ccmos_1} -body {
    lmap cell {fa_gdi_1 fa_ccmos_1} {
        lassign [adders::liberty [case adders.lib] $cell] - - group
        adders::dont_use $group
    }
} -result {1 0}

test adders-lib-13 {a dont_use that is neither true nor false fails} -body {
    lassign [adders::liberty [case adders.lib] bad_dont_use] - - group
    adders::dont_use $group
} -returnCodes error -match glob -result {*bad_dont_use: dont_use is yes, neither true nor false}

test adders-lib-14 {a cell is absent from one Liberty and present in another} -body {
    list [adders::absent [case adders_left_out.lib] fa_gdi_1] [adders::absent [case adders.lib] fa_gdi_1] \
        [adders::absent [case adders_left_out.lib] fa_ccmos_1]
} -result {1 0 0}

test adders-lib-15 {a cell named without quotes counts as present, so reading it fails rather than leaving it out} -body {
    list [adders::absent [case unquoted.lib] fa_gdi_1] [catch {adders::liberty [case unquoted.lib] fa_gdi_1} message] \
        [string match {*unquoted.lib: libread: no cell fa_gdi_1} $message]
} -result {0 1 1}

test adders-lib-16 {a missing Liberty fails the absence test} -body {
    adders::absent [case no_such.lib] fa_gdi_1
} -returnCodes error -match glob -result {*cannot read*}

# Pending list
test adders-pending-1 {rows are read with their reasons; comments and blank lines are skipped} -body {
    set pending [adders::pending [case pending.txt] skafa]
    list [dict get $pending name] [lmap row [dict get $pending rows] {lindex $row 0}] [lindex [dict get $pending rows] 2 1]
} -result {skafa {skafa:spec:cascade*_fa_gdi_1_* uart:liberty:fa_gdi_1/*/present unbuilt:cell:fa_tg_1} {not drawn yet}}

test adders-pending-2 {a row without a reason fails} -body {
    adders::pending [case pending_garbled.txt] skafa
} -returnCodes error -match glob -result {*pending_garbled.txt:3: a row without a reason: skafa:liberty:fa_gdi_1/ss_100C_1v60/present}

test adders-pending-3 {a key that is not NAME:CHECK fails} -body {
    adders::pending [case pending_badkey.txt] skafa
} -returnCodes error -match glob -result {*pending_badkey.txt:2: skafa.liberty.fa_gdi_1 is not NAME:CHECK or NAME:CHECK:ITEM}

test adders-pending-4 {a missing pending list fails} -body {
    adders::pending [case no_such.txt] skafa
} -returnCodes error -match glob -result {*cannot read the pending list*no_such.txt}

test adders-pending-5 {a row covers an item by name, check and item, each with *; another run's row does not} -body {
    set pending [adders::pending [case pending.txt] skafa]
    list [lindex [adders::pended $pending spec cascade4_fa_gdi_1_high] 0] \
        [adders::pended $pending spec cascade4_fa_ccmos_1_high] \
        [adders::pended $pending liberty fa_gdi_1/ss_100C_1v60/present] \
        [adders::pended [dict replace $pending name uart] liberty fa_gdi_1/ss_100C_1v60/present] \
        [adders::pended $pending liberty cascade4_fa_gdi_1_high]
} -result {skafa:spec:cascade*_fa_gdi_1_* {} {} {uart:liberty:fa_gdi_1/*/present {another run's row, which covers nothing here}} {}}

test adders-pending-6 {a row without an item covers its whole check} -body {
    lindex [adders::pended [adders::pending [case pending_glob.txt] skafa] arcs fa_gdi_1/tt_025C_1v80/run] 0
} -result skafa:arcs

test adders-leftout-1 {a cell left out of a corner is held by both rows the Liberty writer asks for} -body {
    lmap row [adders::left_out [adders::pending [case pending_left_out.txt] skafa] fa_gdi_1 ss_100C_1v60] {lindex $row 0}
} -result {skafa:liberty:fa_gdi_1/ss_100C_1v60/present skafa:arcs:fa_gdi_1/ss_100C_1v60/run}

test adders-leftout-2 {rows with * hold it at every corner} -body {
    set pending [adders::pending [case pending_glob.txt] skafa]
    lmap corner {tt_025C_1v80 ss_100C_1v60} {lmap row [adders::left_out $pending fa_gdi_1 $corner] {lindex $row 0}}
} -result {{skafa:liberty:fa_gdi_1/*/present skafa:arcs} {skafa:liberty:fa_gdi_1/*/present skafa:arcs}}

test adders-leftout-3 {without its rows a cell left out fails, naming both keys} -body {
    adders::left_out [adders::pending [case pending.txt] skafa] fa_gdi_1 ss_100C_1v60
} -returnCodes error -result {adders: fa_gdi_1 is not in the ss_100C_1v60 Liberty, and the pending list has no row skafa:liberty:fa_gdi_1/ss_100C_1v60/present, skafa:arcs:fa_gdi_1/ss_100C_1v60/run}

test adders-leftout-4 {with one of its two rows it fails, naming the other} -body {
    adders::left_out [adders::pending [case pending_half.txt] skafa] fa_gdi_1 ss_100C_1v60
} -returnCodes error -result {adders: fa_gdi_1 is not in the ss_100C_1v60 Liberty, and the pending list has no row skafa:arcs:fa_gdi_1/ss_100C_1v60/run}

test adders-leftout-5 {rows for one corner do not hold another} -body {
    adders::left_out [adders::pending [case pending_left_out.txt] skafa] fa_gdi_1 tt_025C_1v80
} -returnCodes error -match glob -result {*no row skafa:liberty:fa_gdi_1/tt_025C_1v80/present, skafa:arcs:fa_gdi_1/tt_025C_1v80/run}

test adders-leftout-6 {without a pending list a cell left out fails} -body {
    adders::left_out "" fa_gdi_1 ss_100C_1v60
} -returnCodes error -match glob -result {*the pending list could not be read}

# Slower edge and interpolation
test adders-pick-1 {the greater delay wins, in either order} -body {
    set a [dict create delay 0.2 name a]
    set b [dict create delay 0.3 name b]
    list [dict get [adders::slower [list $a $b]] name] [dict get [adders::slower [list $b $a]] name]
} -result {b b}

test adders-pick-2 {rise slower, then fall slower, in one group} -body {
    list [dict get [fixture_arc rise_slower CIN COUT] outedge] [dict get [fixture_arc fall_slower CIN COUT] outedge]
} -result {rise fall}

test adders-pick-3 {the slower group wins, first or second; the input edge follows its sense} -body {
    set first [fixture_arc first_slower A SUM]
    set second [fixture_arc second_slower A SUM]
    lmap arc [list $first $second] {list [dict get $arc sense] [dict get $arc when] [dict get $arc inedge] [dict get $arc outedge]}
} -result {{positive_unate {!B&!CIN | B&CIN} rise rise} {negative_unate {!B&CIN | B&!CIN} rise fall}}

test adders-pick-4 {the transition is the slower edge's} -body {
    set arc [fixture_arc fall_slower CIN COUT]
    format %.3f [dict get $arc transition]
} -result 0.110

test adders-pick-5 {between grid points the table is interpolated and marked so} -body {
    set arc [fixture_arc rise_slower CIN COUT]
    list [format %.4f [dict get $arc delay]] [dict get $arc interpolated]
} -result {0.2000 1}

test adders-pick-6 {on a grid point it is the entry, unmarked} -body {
    set arc [fixture_arc rise_slower CIN COUT 0.05 0.005]
    list [format %.4f [dict get $arc delay]] [dict get $arc interpolated]
} -result {0.1000 0}

test adders-pick-7 {outside the grid fails} -body {
    fixture_arc rise_slower CIN COUT 0.5 0.01
} -returnCodes error -match glob -result {*outside the index*}

# Polarity inverters of a ripple adder
test adders-ripple-1 {eight bits of an inverting adder: A and B of 4 stages, 4 sums, no carry} -body {
    adders::ripple_inverters 8 1
} -result {8 4 0}

test adders-ripple-2 {an odd length also inverts the last carry out} -body {
    list [adders::ripple_inverters 7 1] [adders::ripple_inverters 1 1] [adders::ripple_inverters 2 1]
} -result {{6 4 1} {0 1 1} {2 1 0}}

test adders-ripple-3 {a true adder needs none} -body {
    adders::ripple_inverters 8 0
} -result {0 0 0}

test adders-ripple-4 {the table's cells: only fa_mirror_1 inverts} -body {
    lmap cell [dict keys $adders::cells] {adders::inverting $cell}
} -result {1 0 0 0}

test adders-ripple-5 {fa_gdi_1 is in the table with true outputs} -body {
    dict get $adders::cells fa_gdi_1
} -result {carry COUT sum SUM}

# Cascade figures from signoff's spec values
test adders-csv-1 {quoted fields hold commas and quotes} -body {
    adders::csv_fields {a,"b, c","say ""x""",,d}
} -result {a {b, c} {say "x"} {} d}

test adders-csv-2 {an open quote fails} -body {
    adders::csv_fields {a,"b}
} -returnCodes error -match glob -result {*open quote*}

test adders-spec-1 {spec rows are read from the configuration and its include, across a multi-line value} -body {
    lmap row [adders::spec_rows [case config.toml] [case {}]] {dict get $row name}
} -result {cascade4_fa_x_stage0_carry_rise cascade4_fa_x_stage0_carry_fall cascade4_fa_x_high cascade8_fa_x_chain_cin_rise swing_x}

test adders-spec-2 {a garbled line in a spec row fails} -body {
    adders::spec_rows [case config_garbled.toml] [case {}]
} -returnCodes error -match glob -result {*config_garbled.toml:5: not 'key = value'*}

test adders-cascade-1 {stage delays of both cascades at every corner, levels left out} -body {
    set rows [adders::spec_rows [case config.toml] [case {}]]
    set values [adders::spec_values [case values.csv]]
    lmap f [adders::cascade fa_x $rows $values {tt_025C_1v80 ss_100C_1v60}] {
        list [lindex $f 0] [lindex $f 1] [dict get [lindex $f 2] ss_100C_1v60]
    }
} -result {{cascade4_fa_x.stage0_carry_fall_ps ps {240.0 layout}} {cascade4_fa_x.stage0_carry_rise_ps ps {231.5 layout}} {cascade8_fa_x.chain_cin_rise_ps ps {233.0 schematic}}}

test adders-cascade-2 {a figure without a value at a corner fails} -body {
    set rows [adders::spec_rows [case config.toml] [case {}]]
    set values [adders::spec_values [case values_missing.csv]]
    adders::cascade fa_x $rows $values {tt_025C_1v80 ss_100C_1v60}
} -returnCodes error -match glob -result {*cascade8_fa_x.chain_cin_rise_ps (row cascade8_fa_x_chain_cin_rise) has 0 values at ss_100C_1v60*}

test adders-cascade-3 {a cell without stage delay rows fails} -body {
    set rows [adders::spec_rows [case config.toml] [case {}]]
    adders::cascade nokit $rows [adders::spec_values [case values.csv]] {tt_025C_1v80}
} -returnCodes error -match glob -result {*no \[\[spec\]\] row gives a stage delay (unit ps or ns) of bench cascade4_nokit*}

test adders-cascade-6 {a cascade row in a unit that is neither a time nor a level fails} -body {
    set rows [adders::spec_rows [case config_unit.toml] [case {}]]
    adders::cascade fa_x $rows [adders::spec_values [case values.csv]] {tt_025C_1v80}
} -returnCodes error -match glob -result {*cascade4_fa_x.stage0_carry_fall_s (row cascade4_fa_x_stage0_carry_fall) is in 's'*}

test adders-cascade-4 {a garbled value fails} -body {
    adders::spec_values [case values_garbled.csv]
} -returnCodes error -match glob -result {*values_garbled.csv:3: value is not a number: 2x31*}

test adders-cascade-5 {missing spec values fail and say which run makes them} -body {
    adders::spec_values [case no_such.csv]
} -returnCodes error -match glob -result {*no spec values at *no_such.csv (run signoff run signoff/skafa.toml first)}

test adders-cascade-7 {a stage delay missing at a corner is shown as pending when a row covers it} -body {
    set rows [adders::spec_rows [case config.toml] [case {}]]
    set values [adders::spec_values [case values_missing.csv]]
    set pending [dict create name skafa rows {{skafa:spec:cascade8_fa_x_chain_cin_rise {measure failed}}}]
    set figure [lindex [adders::cascade fa_x $rows $values {tt_025C_1v80 ss_100C_1v60} $pending] end]
    list [dict get [lindex $figure 2] tt_025C_1v80] [dict get [lindex $figure 2] ss_100C_1v60]
} -result {{121 schematic} {{} {} pending skafa:spec:cascade8_fa_x_chain_cin_rise}}

test adders-cascade-8 {a row for another figure, check or run does not cover a missing stage delay} -body {
    set rows [adders::spec_rows [case config.toml] [case {}]]
    set values [adders::spec_values [case values_missing.csv]]
    lmap key {skafa:spec:cascade4_fa_x_* skafa:liberty:cascade8_fa_x_chain_cin_rise uart:spec:cascade8_fa_x_chain_cin_rise} {
        set pending [dict create name skafa rows [list [list $key reason]]]
        catch {adders::cascade fa_x $rows $values {tt_025C_1v80 ss_100C_1v60} $pending} message
        string match {*cascade8_fa_x.chain_cin_rise_ps (row cascade8_fa_x_chain_cin_rise) has 0 values at ss_100C_1v60*} $message
    }
} -result {1 1 1}

test adders-cascade-9 {a measured row that failed in the spec check is marked pending with its row, or fails without one} -body {
    set rows [adders::spec_rows [case config.toml] [case {}]]
    set values [adders::spec_values [case values.csv]]
    set judged {cascade4_fa_x_stage0_carry_fall fail cascade4_fa_x_stage0_carry_rise pass}
    set pending [dict create name skafa rows {{skafa:spec:cascade4_fa_x_stage0_* {slow}}}]
    set held [adders::cascade fa_x $rows $values {tt_025C_1v80} $pending $judged]
    set bare [adders::cascade fa_x $rows $values {tt_025C_1v80} "" $judged]
    list [lmap f $held {dict get [lindex $f 2] tt_025C_1v80}] [lmap f $bare {dict get [lindex $f 2] tt_025C_1v80}]
} -result {{{125 layout pending skafa:spec:cascade4_fa_x_stage0_*} {120.5 layout} {121 schematic}} {{125 layout fails} {120.5 layout} {121 schematic}}}

test adders-cascade-10 {a missing stage delay that signoff reports as not measured is shown so; a report saying nothing still fails} -body {
    set rows [adders::spec_rows [case config.toml] [case {}]]
    set values [adders::spec_values [case values_missing.csv]]
    set judged {cascade8_fa_x_chain_cin_rise unmeasured}
    set figure [lindex [adders::cascade fa_x $rows $values {tt_025C_1v80 ss_100C_1v60} "" $judged] end]
    set shown [adders::shown [dict get [lindex $figure 2] ss_100C_1v60] ps]
    set other {cascade4_fa_x_stage0_carry_fall unmeasured}
    list $shown [catch {adders::cascade fa_x $rows $values {tt_025C_1v80 ss_100C_1v60} "" $other}]
} -result {{not measured (no value in the signoff run)} 1}

test adders-report-5 {a stretch row that signoff notes as not measured is read as unmeasured; other notes are not} -body {
    set judged [adders::judged [case report_unmeasured.json]]
    list [dict get $judged cascade8_fa_x_chain_cin_rise] [dict exists $judged width_fa_x]
} -result {unmeasured 0}

test adders-levels-1 {levels of fa_gdi_1: weak highs shown with their bars, failed rows pending} -body {
    set rows [adders::spec_rows [case config_page.toml] [case {}]]
    set values [adders::spec_values [case values_page.csv]]
    set pending [adders::pending [case pending.txt] skafa]
    set judged [adders::judged [case report.json]]
    lmap f [adders::levels fa_gdi_1 $rows $values {tt_025C_1v80 ss_100C_1v60} $pending $judged] {
        list [lindex $f 0] [lindex $f 3] [lmap {c e} [lindex $f 2] {lrange $e 0 2}]
    }
} -result {{cascade4_fa_gdi_1.high_min_pct {90 {}} {{61.4 schematic pending} {47.25 schematic pending}}} {cascade4_fa_gdi_1.low_max_pct {-5 10} {{3.2 schematic} {6.1 schematic}}} {cascade8_fa_gdi_1.high_min_pct {90 {}} {{60.9 schematic pending} {46.8 schematic pending}}} {cascade8_fa_gdi_1.low_max_pct {-5 10} {{3.3 schematic pending} {11.5 schematic pending}}}}

test adders-levels-2 {a level without its value fails unless a row covers it} -body {
    set rows [adders::spec_rows [case config_page.toml] [case {}]]
    set values [adders::spec_values [case values_page_missing.csv]]
    set values [dict remove $values cascade8_fa_ccmos_1_low]
    list [catch {adders::levels fa_ccmos_1 $rows $values {tt_025C_1v80}} message] [string match {*cascade8_fa_ccmos_1.low_max_pct (row cascade8_fa_ccmos_1_low) has 0 values at tt_025C_1v80*} $message] \
        [dict get [lindex [adders::levels fa_ccmos_1 $rows $values {tt_025C_1v80} [dict create name skafa rows {{skafa:spec:cascade8_fa_ccmos_1_low later}}]] end 2] tt_025C_1v80]
} -result {1 1 {{} {} pending skafa:spec:cascade8_fa_ccmos_1_low}}

test adders-levels-3 {a bench without a level row fails} -body {
    set rows [adders::spec_rows [case config.toml] [case {}]]
    adders::levels fa_x $rows [adders::spec_values [case values.csv]] {tt_025C_1v80}
} -returnCodes error -match glob -result {*level figures of fa_x:*no \[\[spec\]\] row gives a settled level (unit % of vdd) of bench cascade8_fa_x}

test adders-spec-3 {a row's bar is read, and a bar that is not a number fails} -body {
    set rows [adders::spec_rows [case config_page.toml] [case {}]]
    set low [lindex [lmap row $rows {expr {[dict get $row name] eq "cascade4_fa_gdi_1_low" ? $row : [continue]}}] 0]
    set text "\[\[spec\]\]\nname = \"x\"\nfigure = \"b.y\"\nmin = ninety\n"
    list [dict get $low min] [dict get $low max] [catch {adders::spec_rows [makeFile $text bar.toml] [case {}]} message] \
        [string match {*bar.toml:4: min is not a number: ninety} $message]
} -result {-5 10 1 1}

test adders-report-4 {the spec check's items are read with their status, and a report without it fails} -body {
    set judged [adders::judged [case report.json]]
    list [dict get $judged cascade4_fa_gdi_1_high] [dict get $judged cascade4_fa_gdi_1_low] \
        [catch {adders::judged [case report_noverdict.json]} message] [string match {*report_noverdict.json has no spec check with items} $message]
} -result {fail pass 1 1}

test adders-finite-1 {nan, inf and garbled numbers are not figures} -body {
    lmap v {1.5 -2e-3 nan inf -inf 2x31 {}} {adders::finite $v}
} -result {1 1 0 0 0 0 0}

test adders-stage-1 {a cascade figure is split into bench, stage and edge} -body {
    list [adders::stage_key cascade8_fa_mirror_1.stage7_carry_fall_ps] [adders::stage_key cascade4_fa_x.chain_cin_rise_ps] \
        [adders::stage_key cascade4_fa_x.settle_ns] [adders::stage_name stage7_carry] [adders::stage_name chain_cin]
} -result {{cascade8_fa_mirror_1 stage7_carry fall} {cascade4_fa_x chain_cin rise} {cascade4_fa_x settle {}} {stage 7} chain}

# Whole page from fixtures: SKAFA's cells from the fixture views, the kit's from the kit
proc fixture_sources {} {
    set s [adders::sources [root]]
    dict set s config [case config_page.toml]
    dict set s values [case values_page.csv]
    dict set s report [case report.json]
    dict set s pending [case pending.txt]
    foreach corner {tt_025C_1v80 ss_100C_1v60} {
        dict set s lib skafa $corner [case adders.lib]
        dict set s lib reference $corner [case kit__$corner.lib]
    }
    foreach cell {fa_mirror_1 fa_ccmos_1 fa_gdi_1} { dict set s lef $cell [case cells.lef] }
    return $s
}

# Write the page from the fixture sources once, for every test that only reads it
proc fixture_page {} {
    if {![info exists ::fixture_page]} {
        set ::fixture_page [adders::page [adders::collect [fixture_sources]] abc1234 doc/study/adders.md]
    }
    return $::fixture_page
}

# Fixture sources with fa_gdi_1 left out of the ss Liberty, and a pending list
proc left_out_sources {pending} {
    set s [fixture_sources]
    dict set s lib skafa ss_100C_1v60 [case adders_left_out.lib]
    dict set s pending [case $pending]
    return $s
}

test adders-page-1 {the page names its generator, target and commit, and gives every section} -body {
    set page [fixture_page]
    set lines [split $page \n]
    list [lindex $lines 0] [regexp {made at commit abc1234 by `make doc/study/adders.md`} $page] \
        [llength [regexp -all -inline -line {^## } $page]] [regexp {slew of 0.1 ns \(20-80%\) and a load of 0.01 pF} $page]
} -result {{<!-- Generated by study/adders.tcl; rebuild with: make doc/study/adders.md -->} 1 5 1}

test adders-page-2 {the ripple table counts 12 inverters for fa_mirror_1 and none for the others, fa_gdi_1 included} -body {
    set page [fixture_page]
    lmap line [regexp -all -inline -line {^\| `[a-z0-9_]+` \| \d+ \| \d+ \| \d+ \| [0-9.]+ \|.*$} $page] {lrange [split $line |] 1 5}
} -result {{{ `fa_mirror_1` } { 8 } { 4 } { 0 } { 165.16 }} {{ `fa_ccmos_1` } { 0 } { 0 } { 0 } { 140.13 }} {{ `fa_gdi_1` } { 0 } { 0 } { 0 } { 150.14 }} {{ `sky130_fd_sc_hd__fa_1` } { 0 } { 0 } { 0 } { 160.15 }}}

test adders-page-3 {the kit's cascades are written as not run, ours a table per bench, stages first} -body {
    set page [fixture_page]
    list [regexp {\| every stage \| not run \| not run \|} $page] \
        [regexp {\| `cascade4_fa_mirror_1` \| tt_025C_1v80 rise \| tt_025C_1v80 fall \| ss_100C_1v60 rise \| ss_100C_1v60 fall \|} $page] \
        [regexp {\| stage 0 \| 101 ps \| 102 ps \| 202 ps \| 204 ps \|\n\| stage 1 \| 103 ps \| 104 ps \| 206 ps \| 208 ps \|\n\| chain \| 105 ps} $page] \
        [regexp -all {\| `cascade[48]_fa_[a-z]+_1` \|} $page]
} -result {1 1 1 6}

test adders-page-4 {a missing figure fails the generator, naming every one} -body {
    set s [fixture_sources]
    dict set s values [case values_page_missing.csv]
    dict set s lef fa_ccmos_1 [case no_such.lef]
    adders::collect $s
} -returnCodes error -match glob -result {*2 figures could not be read:*fa_ccmos_1 size*no_such.lef*fa_ccmos_1 cascades*cascade8_fa_ccmos_1.stage0_carry_fall_ps*0 values at tt_025C_1v80*}

test adders-page-5 {fa_gdi_1 left out of the ss Liberty with its rows: shown as left out, naming both rows, never blank} -body {
    set page [adders::page [adders::collect [left_out_sources pending_left_out.txt]] abc1234 doc/study/adders.md]
    list [regexp {\| `fa_gdi_1` \| COUT, SUM \| 18 \| 15 \| 18.77 \| `dont_use` \| left out \|} $page] \
        [regexp {\| `fa_gdi_1` \| SKAFA's, on `signoff/skafa.toml` R and C \| left out \| left out \| left out \| left out \| left out \| left out \|} $page] \
        [regexp {\| `fa_gdi_1` \| SKAFA's, on `signoff/skafa.toml` R and C \| 0.0093 \(`dont_use`\) \| left out \|} $page] \
        [regexp {\| `skafa:liberty:fa_gdi_1/ss_100C_1v60/present` \| SUM never reaches 80% at ss} $page] \
        [regexp {\| `skafa:arcs:fa_gdi_1/ss_100C_1v60/run` \|} $page] \
        [regexp {`fa_gdi_1` is left out of SKAFA's Liberty at ss_100C_1v60} $page] \
        [regexp -all {\| *\|} $page]
} -result {1 1 1 1 1 1 0}

test adders-page-6 {fa_gdi_1 left out of the ss Liberty without its rows fails the generator, naming them} -body {
    adders::collect [left_out_sources pending.txt]
} -returnCodes error -match glob -result {*1 figures could not be read:*fa_gdi_1 ss_100C_1v60: adders: fa_gdi_1 is not in the ss_100C_1v60 Liberty, and the pending list has no row skafa:liberty:fa_gdi_1/ss_100C_1v60/present, skafa:arcs:fa_gdi_1/ss_100C_1v60/run}

test adders-page-7 {a garbled pending list fails the generator} -body {
    adders::collect [left_out_sources pending_garbled.txt]
} -returnCodes error -match glob -result {*pending list: *pending_garbled.txt:3: a row without a reason*fa_gdi_1 ss_100C_1v60: *the pending list could not be read*}

test adders-page-8 {dont_use is shown for fa_gdi_1 at both corners, and for no other cell} -body {
    set page [fixture_page]
    list [regexp {\| `fa_gdi_1` \| COUT, SUM \| 18 \| 15 \| 18.77 \| `dont_use` \| `dont_use` \|} $page] \
        [regexp {`fa_gdi_1` is marked `dont_use` in SKAFA's Liberty at tt_025C_1v80 and ss_100C_1v60,} $page] \
        [regexp -all {is marked `dont_use`} $page] [regexp -all {\| usable \| usable \|} $page]
} -result {1 1 1 3}

test adders-page-9 {a stage delay missing with its pending row is shown as not measured and the row named} -body {
    set page [fixture_page]
    list [regexp {\| stage 1 \| 305 ps \(schematic, pending\) \| 307 ps \(schematic\) \| not measured \(pending\) \| 408 ps \(schematic\) \|} $page] \
        [regexp {\| stage 0 \| 311 ps \(schematic\) \| not measured \(pending\) \| 412 ps \(schematic\) \| not measured \(pending\) \|} $page] \
        [regexp {\| `skafa:spec:cascade\*_fa_gdi_1_\*` \| fa_gdi_1 passes weak levels} $page]
} -result {1 1 1}

test adders-page-10 {a stage delay missing without a pending row fails the generator, naming each} -body {
    set s [fixture_sources]
    dict set s pending [case pending_nospec.txt]
    adders::collect $s
} -returnCodes error -match glob -result {*1 figures could not be read:*fa_gdi_1 cascades:*cascade4_fa_gdi_1.stage1_carry_rise_ps (row cascade4_fa_gdi_1_stage1_carry_rise) has 0 values at ss_100C_1v60*cascade8_fa_gdi_1.stage0_carry_fall_ps (row cascade8_fa_gdi_1_stage0_carry_fall) has 0 values at tt_025C_1v80*}

test adders-page-11 {the levels table gives fa_gdi_1's weak highs with their bars and marks} -body {
    set page [fixture_page]
    regexp -all -inline -line {^\| `fa_gdi_1` \| [48] \|.*$} $page
} -result {{| `fa_gdi_1` | 4 | lowest high | at least 90 | 61.4 (schematic, pending) | 47.2 (schematic, pending) |} {| `fa_gdi_1` | 4 | highest low | -5 to 10 | 3.2 (schematic) | 6.1 (schematic) |} {| `fa_gdi_1` | 8 | lowest high | at least 90 | 60.9 (schematic, pending) | 46.8 (schematic, pending) |} {| `fa_gdi_1` | 8 | highest low | -5 to 10 | 3.3 (schematic, pending) | 11.5 (schematic, pending) |}}

test adders-page-12 {without a pending row a failed level is marked as failing, not pending} -body {
    set s [fixture_sources]
    dict set s pending [case pending_nospec.txt]
    dict set s values [case values_page_full.csv]
    set page [adders::page [adders::collect $s] abc1234 doc/study/adders.md]
    list [regexp {\| `fa_gdi_1` \| 4 \| lowest high \| at least 90 \| 61.4 \(schematic, fails\) \|} $page] \
        [regexp {A figure marked \(fails\)} $page] [regexp {\(pending\)} $page]
} -result {1 1 0}

test adders-page-13 {fa_gdi_1 present and dont_use at both corners: its figures are shown with the mark} -body {
    set page [fixture_page]
    list [regexp -all -line {^\| `fa_gdi_1` \(`dont_use`\) \| SKAFA's, on `signoff/skafa.toml` R and C \| CIN rise to COUT rise \| 380 \| 80 \| A rise to SUM fall .*\| 300 \| 90 \|$} $page] \
        [regexp {\| `fa_gdi_1` \| SKAFA's, on `signoff/skafa.toml` R and C \| 0.0093 \(`dont_use`\) \| 0.0093 \(`dont_use`\) \|} $page] \
        [regexp -all {\(`dont_use`\)} $page] [regexp {left out} $page]
} -result {2 1 4 0}

# Kit reference from SKAFA's characteriser
test adders-reference-1 {the kit's cell is read from the kit reference, its own tables in a second row, each row naming its characterisation} -body {
    set page [fixture_page]
    list [regexp -all -line {^\| `sky130_fd_sc_hd__fa_1` \| SKAFA's, on `signoff/reference.toml` R and C \| CIN fall to COUT fall \| (345|496) \|} $page] \
        [regexp -all -line {^\| `sky130_fd_sc_hd__fa_1` \| the kit's own tables \| CIN fall to COUT fall \| (429|914) \|} $page] \
        [regexp {\| `sky130_fd_sc_hd__fa_1` \| SKAFA's, on `signoff/reference.toml` R and C \| 0.03543 \| 0.04635 \|} $page] \
        [regexp {\| `sky130_fd_sc_hd__fa_1` \| the kit's own tables \| 0.007299 \| 9.699 \|} $page] \
        [regexp {`tests/cases/adders/kit__tt_025C_1v80.lib` \(commit [0-9a-f]+\) and `tests/cases/adders/kit__ss_100C_1v60.lib` \(commit [0-9a-f]+\)} $page] \
        [regexp {the kit's figures are the kit's own tables} $page]
} -result {2 2 1 1 1 0}

test adders-reference-2 {the page says which extraction made each kind of row, and that leakage is taken at gmin 1e-18} -body {
    set page [fixture_page]
    list [regexp {\| SKAFA's, on `signoff/skafa.toml` R and C \| `fa_mirror_1`, `fa_ccmos_1` and `fa_gdi_1` \| SKAFA's characteriser \| `signoff extract signoff/skafa.toml`, R and C \|} $page] \
        [regexp {\| SKAFA's, on `signoff/reference.toml` R and C \| `sky130_fd_sc_hd__fa_1` \| SKAFA's characteriser, by `make reference` \| `signoff extract signoff/reference.toml`, R and C \|} $page] \
        [regexp {\| the kit's own tables \| `sky130_fd_sc_hd__fa_1` \| the kit's characterisation \| the kit's own \|} $page] \
        [regexp {`gmin` of 1e-18 S} $page] [regexp {read faster than the kit's|read slower than the kit's} $page]
} -result {1 1 1 1 0}

test adders-reference-3 {a missing kit reference Liberty fails the page} -body {
    set s [fixture_sources]
    dict set s lib reference tt_025C_1v80 [case no_such.lib]
    adders::collect $s
} -returnCodes error -match glob -result {*sky130_fd_sc_hd__fa_1 tt_025C_1v80: libread: cannot read *no_such.lib*kit reference at tt_025C_1v80: adders: *no_such.lib does not exist*}

test adders-reference-4 {a kit reference without the kit's cell fails the page, even with pending rows that would hold a SKAFA cell} -body {
    set s [fixture_sources]
    dict set s lib reference ss_100C_1v60 [case adders.lib]
    set rows "skafa:liberty:sky130_fd_sc_hd__fa_1/*/present  kept out\nskafa:arcs:sky130_fd_sc_hd__fa_1/*/run  kept out\n"
    dict set s pending [makeFile "[slurp [case pending.txt]]\n$rows" pending_kit.txt]
    adders::collect $s
} -returnCodes error -match glob -result {*1 figures could not be read:*sky130_fd_sc_hd__fa_1 ss_100C_1v60: adders: *adders.lib: libread: no cell sky130_fd_sc_hd__fa_1}

test adders-reference-5 {a kit reference that git does not hold fails, because its run can't be named} -body {
    set s [fixture_sources]
    dict set s lib reference tt_025C_1v80 [makeFile [slurp [case kit__tt_025C_1v80.lib]] kit__tt_025C_1v80.lib]
    adders::collect $s
} -returnCodes error -match glob -result {*1 figures could not be read:*kit reference at tt_025C_1v80: adders: build/tests/tmp/kit__tt_025C_1v80.lib is not committed*}

test adders-reference-6 {a garbled table of the kit's cell in the kit reference fails the page} -body {
    set s [fixture_sources]
    set text [string map {0.3029522 0.30x29522} [slurp [case kit__tt_025C_1v80.lib]]]
    dict set s lib reference tt_025C_1v80 [makeFile $text kit__tt_garbled.lib]
    adders::collect $s
} -returnCodes error -match glob -result {*sky130_fd_sc_hd__fa_1 tt_025C_1v80 CIN to COUT: libread: cell_fall values: not a number: 0.30x29522*}

# Second reading of one interpolated delay. The four grid points are read from the test
# case's text here, and the bilinear arithmetic is written out, so neither libread nor
# compare::at stands between the table and the figure.
proc table_text {path pin related kind} {
    set text [slurp $path]
    set at [string first "pin (\"$pin\")" $text]
    while {[set at [string first "timing () \{" $text $at]] >= 0} {
        regexp -start $at {related_pin : "([^"]*)";} $text -> name
        if {$name eq $related} break
        incr at
    }
    set at [string first "$kind (" $text $at]
    if {$at < 0} { error "no $kind of $related to $pin in $path" }
    set group [string range $text $at [string first "\}" $text $at]]
    lmap key {index_1 index_2 values} {
        if {![regexp "$key \\((\[^;\]*)\\);" $group -> numbers]} { error "no $key in $kind of $related to $pin" }
        regexp -all -inline {[0-9.eE+-]+} $numbers
    }
}

# Give the four entries of a row-major table around row i and column j: i j, i j+1, i+1 j, i+1 j+1
proc grid_points {values columns i j} {
    lmap {row column} [list $i $j $i [expr {$j + 1}] [expr {$i + 1}] $j [expr {$i + 1}] [expr {$j + 1}]] {
        lindex $values [expr {$row * $columns + $column}]
    }
}

test adders-bilinear-1 {the kit reference's tt carry delay on the page is its cell_fall table, bilinear in slew and load, and no near miss} -body {
    lassign [table_text [case kit__tt_025C_1v80.lib] COUT CIN cell_fall] slews loads falls
    lassign [table_text [case kit__tt_025C_1v80.lib] COUT CIN cell_rise] - - rises

    # Bracket slew 0.1 ns in index_1 and load 0.01 pF in index_2
    set i 2
    set j 3
    lassign [lrange $slews $i [expr {$i + 1}]] s0 s1
    lassign [lrange $loads $j [expr {$j + 1}]] c0 c1
    set fx [expr {(0.1 - $s0) / ($s1 - $s0)}]
    set fy [expr {(0.01 - $c0) / ($c1 - $c0)}]

    # Interpolate along load in each slew row, then along slew
    lassign [grid_points $falls [llength $loads] $i $j] f00 f01 f10 f11
    set row0 [expr {$f00 + $fy * ($f01 - $f00)}]
    set row1 [expr {$f10 + $fy * ($f11 - $f10)}]
    set hand [expr {1000 * ($row0 + $fx * ($row1 - $row0))}]

    # Near misses: the other edge, twice or half, and slew and load swapped
    lassign [grid_points $rises [llength $loads] $i $j] r00 r01 r10 r11
    set rise [expr {1000 * ((1 - $fx) * ($r00 + $fy * ($r01 - $r00)) + $fx * ($r10 + $fy * ($r11 - $r10)))}]
    set swapped [expr {1000 * ((1 - $fy) * ($f00 + $fx * ($f01 - $f00)) + $fy * ($f10 + $fx * ($f11 - $f10)))}]
    set misses [list $rise [expr {2 * $hand}] [expr {$hand / 2}] $swapped]

    # Read the printed figure from the tt table
    set page [fixture_page]
    set tt [string range $page [string first "At tt_025C_1v80" $page] [string first "At ss_100C_1v60" $page]]
    regexp -line {^\| `sky130_fd_sc_hd__fa_1` \| SKAFA's, on `signoff/reference.toml` R and C \| (CIN \S+ to COUT \S+) \| (\d+) \|} $tt -> arc printed
    puts "  grid: slew $s0 to $s1 ns, load $c0 to $c1 pF, cell_fall $f00 $f01 / $f10 $f11"
    puts "  hand: [format %.2f $hand] ps; page: $printed ps; misses: [lmap m $misses {format %.1f $m}] ps"
    list $f00 $f01 $f10 $f11 $arc [format %.2f $hand] [expr {abs($printed - $hand) <= 0.5}] [lmap m $misses {expr {abs($m - $printed) > 1}}]
} -result {0.3029522 0.3524987 0.3288092 0.3783029 {CIN fall to COUT fall} 344.87 1 {1 1 1 1}}

test adders-bilinear-2 {the grid points bracket the stated entry} -body {
    lassign [table_text [case kit__tt_025C_1v80.lib] COUT CIN cell_fall] slews loads
    list [expr {[lindex $slews 2] < 0.1 && 0.1 < [lindex $slews 3]}] [expr {[lindex $loads 3] < 0.01 && 0.01 < [lindex $loads 4]}]
} -result {1 1}

test adders-bilinear-3 {on each edge of the index the table is read; just past each edge it fails} -body {
    lassign [adders::liberty [case kit__tt_025C_1v80.lib] sky130_fd_sc_hd__fa_1] - templates group
    set past 1e-6
    set points [list \
        0.01 0.01 [expr {0.01 * (1 - $past)}] 0.01 \
        1.5 0.01 [expr {1.5 * (1 + $past)}] 0.01 \
        0.1 0.0005 0.1 [expr {0.0005 * (1 - $past)}] \
        0.1 0.0741677 0.1 [expr {0.0741677 * (1 + $past)}]]
    lmap {slew load beyond_slew beyond_load} $points {
        set on [catch {adders::arc $group $templates CIN COUT $slew $load}]
        set beyond [catch {adders::arc $group $templates CIN COUT $beyond_slew $beyond_load} message]
        list $on $beyond [string match {*outside the index*} $message]
    }
} -result {{0 1 1} {0 1 1} {0 1 1} {0 1 1}}

test adders-report-1 {a source file changed since signoff's run is listed, a build file is not} -body {
    adders::signoff_run [case report.json] [root]
} -result {verdict OPEN changed README.md}

test adders-report-2 {a report that is not JSON fails} -body {
    adders::signoff_run [case values.csv] [root]
} -returnCodes error -match glob -result {*values.csv is not JSON*}

test adders-report-3 {a report without a verdict fails} -body {
    adders::signoff_run [case report_noverdict.json] [root]
} -returnCodes error -match glob -result {*report_noverdict.json has no verdict}

cleanupTests
