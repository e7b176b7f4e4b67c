# Chain timing study tests

package require tcltest 2
namespace import ::tcltest::*
source [file join [file dirname [info script]] lib.tcl]
source [root study chain.tcl]

proc chain_case {name} { root tests cases chain $name }
proc chain_slurp {path} { set f [open $path]; set t [read $f]; close $f; return $t }

# Edges: the bench's own measures against the study's
# Each measure line of a committed deck names the carry-in and carry-out edges of one
# stage; the first edge at 1 ns is stage 0's carry-in rising.
proc bench_edges {deck level} {
    set at [expr {$level ? "td=1n" : "td=12n"}]
    set out {}
    foreach {- from to} [regexp -all -inline -line \
            "^meas tran stage\[0-9\]+_carry_\\w+ trig v\\(c\[0-9\]+\\) val=\\S+ $at (rise|fall)=1 targ v\\(c\[0-9\]+\\) val=\\S+ $at (rise|fall)=1\$" \
            [chain_slurp $deck]] {
        lappend out [list $from $to]
    }
    return $out
}

foreach {cell inverting} {fa_mirror_1 1 fa_ccmos_1 0} {
    foreach level {1 0} {
        test chain-edges-$cell-$level "stage edges of $cell with CIN [chain::edge $level] follow its bench" -body {
            set bench [bench_edges [root benches cascade8_$cell.sp] $level]
            puts "bench edges of cascade8_$cell: $bench"
            expr {[llength $bench] == 8 && [chain::edges $inverting 8 $level] eq $bench}
        } -result 1
    }
}

test chain-edges-inverting {an inverting chain alternates its carry edges} -body {
    chain::edges 1 4 1
} -result {{rise fall} {fall rise} {rise fall} {fall rise}}

test chain-edges-true {a true chain keeps its carry edge} -body {
    chain::edges 0 3 0
} -result {{fall fall} {fall fall} {fall fall}}

test chain-polarity {fa_mirror_1 is inverting, fa_ccmos_1 is not} -body {
    list [chain::polarity [root] fa_mirror_1] [chain::polarity [root] fa_ccmos_1]
} -result {1 0}

test chain-polarity-notadder {a cell with other ports fails} -body {
    chain::polarity [root] aoi21_1
} -returnCodes error -match glob -result {*not those of a full adder*}

test chain-polarity-nocell {a cell without a schematic fails} -body {
    chain::polarity [root] nokit_fa
} -returnCodes error -match glob -result {*nokit_fa has no schematic*}

# Netlist
test chain-netlist-inverting {odd stages of an inverting chain take A = 0 and B = 1} -body {
    set v [chain::netlist fa_mirror_1 4 1]
    regexp -all -inline -line {^\s+fa_mirror_1 stage.*$} $v
} -result [list \
    {    fa_mirror_1 stage0 (.A(1'b1), .B(1'b0), .CIN(c0), .COUT_N(c1), .SUM_N(s0));} \
    {    fa_mirror_1 stage1 (.A(1'b0), .B(1'b1), .CIN(c1), .COUT_N(c2), .SUM_N(s1));} \
    {    fa_mirror_1 stage2 (.A(1'b1), .B(1'b0), .CIN(c2), .COUT_N(c3), .SUM_N(s2));} \
    {    fa_mirror_1 stage3 (.A(1'b0), .B(1'b1), .CIN(c3), .COUT_N(c4), .SUM_N(s3));}]

test chain-netlist-ends {the driver feeds c0 and every sum and the last carry get one inv_1} -body {
    set v [chain::netlist fa_ccmos_1 2 0]
    list [regexp -all -inline -line {^\s+sky130_fd_sc_hd__buf_1 .*$} $v] \
        [regexp -all -inline -line {^\s+sky130_fd_sc_hd__inv_1 .*$} $v]
} -result [list {{    sky130_fd_sc_hd__buf_1 driver (.A(cin), .X(c0));}} [list \
    {    sky130_fd_sc_hd__inv_1 load_s0 (.A(s0), .Y());} \
    {    sky130_fd_sc_hd__inv_1 load_s1 (.A(s1), .Y());} \
    {    sky130_fd_sc_hd__inv_1 load_c2 (.A(c2), .Y());}]]

test chain-netlist-nostages {a chain of 0 stages fails} -body {
    chain::netlist fa_ccmos_1 0 0
} -returnCodes error -match glob -result {*stage count*not '0'*}

test chain-ramp {STA gets the 20-80% slew of the bench's 100 ps ramp} -body {
    set s [chain::sta_script {own.lib kit.lib} chain.v fa_ccmos_1 2 0]
    regexp -inline -line {set_input_transition \S+} $s
} -result {{set_input_transition 60.0}}

# STA output
test chain-sta-inverting {CIN rising takes stage 0's falling carry in an inverting chain} -body {
    set timed [chain::read_sta [chain_slurp [chain_case sta_good.txt]] 2 1]
    set first [lindex [dict get $timed rise stages] 0]
    list [dict get $first to] [dict get $first delay] [dict get $first slew_in] \
        [dict get $timed rise sum] [dict get $timed rise last] \
        [dict get $timed fall sum] [dict get $timed fall last]
} -result {fall 116.0 80.0 326.0 rise 410.0 fall}

foreach {name file pattern} {
    no-path sta_no_path.txt {*finds no path to a rise at c2*}
    sense sta_positive.txt {*stage1 a positive_unate carry arc*not negative_unate*}
    blocked sta_blocked.txt {*stage0 a none carry arc*}
    missing sta_missing_stage.txt {*no arc for stage1*}
    garbled sta_garbled.txt {*unread STA line*}
    span sta_span.txt {*add to 326.0 ps but STA's arrivals span 388.0 ps*}
    zero sta_zero.txt {*the chain with CIN rise no delay (0.0 ps)}
} {
    test chain-sta-$name "STA output $file fails" -body {
        chain::read_sta [chain_slurp [chain_case $file]] 2 1
    } -returnCodes error -match glob -result $pattern
}

test chain-sta-warning {a warning from STA fails} -body {
    chain::read_sta "Warning: module nokit_fa not found.\n[chain_slurp [chain_case sta_good.txt]]" 2 1
} -returnCodes error -match glob -result {*unread STA line: Warning: module nokit_fa not found.}

# Sum against arrivals: 0.01 ps, or 1e-6 of the sum where that is more
foreach {sum span agree} {
    326.0 326.009 1
    326.0 326.011 0
    326.0 325.989 0
    126451.236 126451.110 1
    126451.236 126451.100 0
    126451.236 126451.372 0
} {
    test chain-sta-sum-$sum-$span "a sum of $sum ps against arrivals $span ps apart [expr {$agree ? "agrees" : "fails"}]" -body {
        chain::sums_agree $sum $span
    } -result $agree
}

test chain-sta-empty {STA output without figures fails} -body {
    chain::read_sta "done\n" 2 1
} -returnCodes error -match glob -result {*no arc for stage0*}

# Simulated figures
test chain-values-good {a values.csv reads, quoted fields and all} -body {
    set values [chain::read_values [chain_case good.csv]]
    list [chain::figure $values cascade4_fa_mirror_1_chain_cin_rise tt_025C_1v80] \
        [dict get $values cascade4_fa_mirror_1_note tt_025C_1v80]
} -result {{480.5 layout} {1.0 {ps, quoted} layout}}

foreach {name file pattern} {
    missing no_such.csv {*cannot read*no_such.csv}
    header no_where.csv {*no column 'where'*}
    short short_line.csv {*:2: 4 fields, not 5*}
    twice twice.csv {*:3: cascade4_fa_mirror_1_chain_cin_rise at tt_025C_1v80 is given twice}
    empty header_only.csv {*holds no figures}
    quote open_quote.csv {*unread CSV field*}
} {
    test chain-values-$name "values file $file fails" -body {
        chain::read_values [chain_case $file]
    } -returnCodes error -match glob -result $pattern
}

test chain-values-blank {a blank line in values.csv fails} -body {
    set path [makeFile "row,where,value,unit,netlist\n\nx,tt_025C_1v80,1,ps,layout" blank.csv]
    chain::read_values $path
} -returnCodes error -match glob -result {*:2: blank line}

test chain-figure-at {a figure of a run with parameters is found by its corner and parameters} -body {
    set values [chain::read_values [chain_case good.csv]]
    list [chain::figure $values cascade4_fa_gdi_1_chain_cin_fall {tt_025C_1v80 read=100n}] \
        [catch {chain::figure $values cascade4_fa_gdi_1_chain_cin_fall tt_025C_1v80} message] $message
} -result {{12637.38 layout} 1 {chain: no figure cascade4_fa_gdi_1_chain_cin_fall at tt_025C_1v80}}

test chain-figure-absent {a figure not in values.csv fails} -body {
    chain::figure [chain::read_values [chain_case good.csv]] cascade8_fa_mirror_1_chain_cin_rise tt_025C_1v80
} -returnCodes error -result {chain: no figure cascade8_fa_mirror_1_chain_cin_rise at tt_025C_1v80}

test chain-figure-corner {a figure of another corner fails} -body {
    chain::figure [chain::read_values [chain_case good.csv]] cascade4_fa_mirror_1_chain_cin_rise ss_100C_1v60
} -returnCodes error -result {chain: no figure cascade4_fa_mirror_1_chain_cin_rise at ss_100C_1v60}

foreach {row pattern} {
    cascade4_fa_mirror_1_chain_cin_rise {*in 'ns', not ps}
    cascade4_fa_mirror_1_chain_cin_fall {*is not a delay: 'nan'}
    cascade8_fa_mirror_1_chain_cin_rise {*is not a delay: '-1'}
    cascade8_fa_mirror_1_chain_cin_fall {*is not a delay: '0'}
} {
    test chain-figure-$row "$row of bad_values.csv fails" -body {
        chain::figure [chain::read_values [chain_case bad_values.csv]] $row tt_025C_1v80
    } -returnCodes error -match glob -result $pattern
}

# Liberty
test chain-liberty-near {a cell whose name only starts the same does not count} -body {
    chain::require_cell [chain_case near_name.lib] fa_gdi_1
} -returnCodes error -match glob -result {*near_name.lib has no cell fa_gdi_1}

test chain-liberty-found {a cell in the Liberty passes} -body {
    chain::require_cell [chain_case near_name.lib] fa_gdi_10
} -result {}

test chain-liberty-missing {a Liberty file that is not there fails} -body {
    chain::require_cell [chain_case nokit.lib] fa_gdi_1
} -returnCodes error -match glob -result {*cannot read*nokit.lib}

test chain-liberty-absent {a chain of a cell absent from SKAFA's Liberty fails before STA runs} -body {
    set fake [makeDirectory fake_root]
    file mkdir [file join $fake cells fa_mirror_1] [file join $fake lib]
    file copy -force [root cells fa_mirror_1 fa_mirror_1.cdl] [file join $fake cells fa_mirror_1]
    file copy -force [chain_case near_name.lib] [file join $fake lib skafa__tt_025C_1v80.lib]
    chain::timing $fake fa_mirror_1 4 tt_025C_1v80 [file join $fake out]
} -returnCodes error -match glob -result {*skafa__tt_025C_1v80.lib has no cell fa_mirror_1}

# Tables
test chain-summary {the table gives simulated over STA, by hand 480.5 / 326.0 = 1.47 and 402.25 / 410.0 = 0.981} -body {
    set timed [chain::read_sta [chain_slurp [chain_case sta_good.txt]] 2 1]
    set measured [dict create cell fa_mirror_1 stages 2 corner tt_025C_1v80 sta $timed \
        simulated {rise {480.5 layout} fall {402.25 layout}}]
    lrange [split [chain::summary [list $measured]] \n] 2 3
} -result [list \
    {| `cascade2_fa_mirror_1` | tt_025C_1v80 | layout | rise | 480.5 | 326.0 | 1.47 |} \
    {| `cascade2_fa_mirror_1` | tt_025C_1v80 | layout | fall | 402.2 | 410.0 | 0.981 |}]

test chain-stage-table {the stage table sets each stage's two carry edges side by side} -body {
    set timed [chain::read_sta [chain_slurp [chain_case sta_good.txt]] 2 1]
    lrange [split [chain::stage_table [dict create sta $timed]] \n] 2 5
} -result [list {| 0 | 260.0 | 45.0 | 116.0 | 80.0 |} {| 1 | 210.0 | 100.0 | 150.0 | 300.0 |} \
    {| sum, CIN rise | 326.0 (last carry rise) | | | |} {| sum, CIN fall | 410.0 (last carry fall) | | | |}]

# Command line
test chain-main-novalues {the script fails on a values file that is not there} -body {
    exec tclsh [root study chain.tcl] [chain_case no_such.csv] fa_mirror_1 2>@1
} -returnCodes error -match glob -result {*cannot read*no_such.csv*}

test chain-main-usage {the script fails without a cell} -body {
    exec tclsh [root study chain.tcl] [chain_case good.csv] 2>@1
} -returnCodes error -match glob -result {usage: *}

test chain-main-option {the script fails on an unknown option} -body {
    exec tclsh [root study chain.tcl] [chain_case good.csv] fa_mirror_1 --stage 4 2>@1
} -returnCodes error -match glob -result {*unknown option --stage*}

cleanupTests
