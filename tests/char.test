# Characteriser tests

package require tcltest 2
namespace import ::tcltest::*
source [file join [file dirname [info script]] lib.tcl]
source [root char liberty.tcl]
source [root char compare.tcl]

proc case {name} { root tests cases char $name }
proc slurp {path} { set f [open $path]; set t [read $f]; close $f; return $t }

# Measurement reader
test char-measure-1 {a good block gives every measure as a number} -body {
    set blocks [measure::blocks [slurp [case good.out]]]
    lassign [lindex $blocks 0] id slew load values
    lassign [measure::check $values {d1_y a s1_y b qi1 c}] numbers bad
    list [llength $blocks] $id $slew $load [dict get $numbers d1_y] [dict get $numbers qi1] $bad
} -result {1 A1.10 1e-11 5e-16 3.131732e-11 -4.40227e-15 {}}

test char-measure-2 {a failed measure gives a failure record with its deck line} -body {
    lassign [lindex [measure::blocks [slurp [case failed.out]]] 0] id slew load values
    lassign [measure::check $values {d1_y a s1_y {meas tran s1_y trig} qi1 c}] numbers bad
    list [dict keys $numbers] $bad
} -result {{d1_y qi1} {{s1_y {no result (failed or missing measure)} {meas tran s1_y trig}}}}

test char-measure-3 {a missing measure fails} -body {
    lassign [lindex [measure::blocks [slurp [case good.out]]] 0] id slew load values
    lassign [measure::check $values {d1_y a s1_y b qi1 c l1_y d}] numbers bad
    lindex $bad 0 0
} -result l1_y

test char-measure-4 {a garbled number fails} -body {
    lassign [lindex [measure::blocks [slurp [case garbled.out]]] 0] id slew load values
    lassign [measure::check $values {d1_y a s1_y b qi1 c}] numbers bad
    lrange [lindex $bad 0] 0 1
} -result {d1_y {not a number: 3.1317x2e-11}}

test char-measure-5 {a measure given twice fails} -body {
    lassign [lindex [measure::blocks [slurp [case twice.out]]] 0] id slew load values
    lassign [measure::check $values {d1_y a s1_y b qi1 c}] numbers bad
    lrange [lindex $bad 0] 0 1
} -result {d1_y {2 results}}

test char-measure-6 {a job that never ends fails} -body {
    measure::blocks [slurp [case unclosed.out]]
} -returnCodes error -match glob -result {*no @end*}

test char-measure-7 {nan and inf are not numbers} -body {
    lassign [measure::check {d1_y nan s1_y inf} {d1_y a s1_y b}] numbers bad
    list [dict size $numbers] [llength $bad]
} -result {0 2}

test char-measure-8 {leakage currents are read per state} -body {
    measure::leakage [slurp [case leak.out]]
} -result {1e-15 {01 {-3.826890e-12 -2.125040e-17}}}

test char-measure-9 {a leakage state without a current fails} -body {
    measure::leakage [slurp [case leak_missing.out]]
} -returnCodes error -match glob -result {*state 01 at gmin 1e-15: no number for vvpb#branch*}

test char-measure-10 {errors and warnings of ngspice are found, notes are not} -body {
    llength [measure::alarms [slurp [case alarms.out]]]
} -result 3

test char-measure-11 {an empty transcript holds no block} -body {
    measure::blocks ""
} -result {}

# Failed delay and slew measures: the level reached, in records and the summary
proc miss_collect {name} {
    set corner [corners::get [root signoff skafa.limits.toml] tt_025C_1v80]
    set job [dict create id A.00 input A state {0 0} values {B 0 CIN 0} arcs {{SUM positive_unate}}]
    lassign [deck::measures A [dict get $job arcs] 1.8] commands names
    set point {1e-11 5e-16}
    set plan [dict create A.00 [dict create $point [deck::first_window 1]]]
    set results {}
    set failures {}
    set misses {}
    ch::collect [slurp [case $name]] [list $job] [dict create A.00 $names] [dict create A.00 [list $point]] \
        $plan results failures misses fa_gdi_1 $corner
    list $results $failures $misses
}

test char-miss-1 {a failed delay gives one record with the level at its window's end and its time, and no run failure} -body {
    lassign [miss_collect miss.out] results failures misses
    set miss [lindex $misses 0]
    list [llength $failures] [lindex $failures 0] [dict get $miss level] [format %.6g [dict get $miss time]] \
        [dict size $results]
} -result {4 {fa_gdi_1 tt_025C_1v80 {A.00 SUM rise slew=1e-11 load=5e-16} {d1_sum failed: SUM at 0.4367 V (24.3% of vdd) at 3.11167 ns, the window's end, short of 50%} {meas tran d1_sum trig v(a) val=0.9 td=$&t1 rise=1 targ v(sum) val=0.9 td=$&t1 rise=1}} 4.366597e-01 3.11167e-09 0}

test char-miss-2 {a slew needs 80% rising and 20% falling, and the falling edge gives its own level} -body {
    lassign [miss_collect miss.out] results failures misses
    lmap f [lrange $failures 1 3] {lrange $f 2 3}
} -result {{{A.00 SUM rise slew=1e-11 load=5e-16} {s1_sum failed: SUM at 0.4367 V (24.3% of vdd) at 3.11167 ns, the window's end, short of 80%}} {{A.00 SUM fall slew=1e-11 load=5e-16} {d2_sum failed: SUM at 0.0000 V (0.0% of vdd) at 3.11167 ns, the window's end, past 50%}} {{A.00 SUM fall slew=1e-11 load=5e-16} {s2_sum failed: SUM at 0.0000 V (0.0% of vdd) at 3.11167 ns, the window's end, past 20%}}}

test char-miss-3 {a failed delay without its level measure fails} -body {
    miss_collect miss_nolevel.out
} -returnCodes error -result {measure: A.00 d1_sum failed at slew=1e-11 load=5e-16 with no level to report (l1_sum: no result (failed or missing measure))}

test char-miss-4 {a failed delay with a garbled level fails} -body {
    miss_collect miss_garbled.out
} -returnCodes error -match glob -result {*d1_sum failed at slew=1e-11 load=5e-16 with no level to report (l1_sum: not a number: 4.36x6597e-01)}

test char-miss-5 {errors outside the block, of a measure with a value, of another job's measure and of the solver stay run failures} -body {
    lassign [miss_collect miss_outside.out] results failures misses
    list [lmap f $failures {lrange $f 2 3}] [llength $misses] [dict exists $results A.00 {1e-11 5e-16}]
} -result {{{run {ngspice: Error: measure  d1_sum  trig(TARG) : out of interval}} {run {ngspice: doAnalyses: TRAN:  Timestep too small; time = 1.2e-09, timestep = 1e-21: trouble with node "sum"}} {run {ngspice: Error: measure  d1_sum  trig(TARG) : out of interval}} {run {ngspice: Error: measure  d1_cout  trig(TARG) : out of interval}}} 0 1}

test char-miss-6 {only ngspice's out-of-interval lines name a failed measure} -body {
    list [measure::interval "Error: measure  d1_sum  trig(TARG) : out of interval"] \
        [measure::interval "Error: measure  s2_cout  trig(TRIG) : out of interval"] \
        [measure::interval "Error: measure  d1_sum : no such vector"] \
        [measure::interval "Warning: measure  d1_sum  trig(TARG) : out of interval"]
} -result {d1_sum s2_cout {} {}}

test char-miss-7 {a level just short of or just past 50%, 80% and 20% of vdd} -body {
    proc level_at {edge need level} { dict create edge $edge need $need level $level vdd 1.8 }
    list [ch::short [level_at rise 50 0.899]] [ch::short [level_at rise 50 0.901]] \
        [ch::short [level_at fall 50 0.901]] [ch::short [level_at fall 50 0.899]] \
        [ch::short [level_at rise 80 1.439]] [ch::short [level_at rise 80 1.441]] \
        [ch::short [level_at fall 20 0.361]] [ch::short [level_at fall 20 0.359]]
} -result {1 0 1 0 1 0 1 0}

test char-miss-8 {the worst level is the lowest of a rising output and the highest of a falling one, in both orders} -body {
    proc level_of {edge level job} { dict create input A output SUM edge $edge level $level job $job }
    set picks {}
    foreach misses [list [list [level_of rise 0.40 A.00] [level_of rise 5e-2 A.10]] \
            [list [level_of rise 5e-2 A.10] [level_of rise 0.40 A.00]] \
            [list [level_of fall 1.2 A.01] [level_of fall 0.3 A.11]] \
            [list [level_of fall 0.3 A.11] [level_of fall 1.2 A.01]]] {
        dict for {key miss} [ch::worst $misses] { lappend picks "$key [dict get $miss job] [dict get $miss count]" }
    }
    set picks
} -result {{A SUM rise A.10 2} {A SUM rise A.10 2} {A SUM fall A.01 2} {A SUM fall A.01 2}}

test char-miss-9 {the summary gives one line per arc with its worst level, time, job and point} -body {
    lassign [miss_collect miss.out] results failures misses
    split [string trimright [ch::summary fa_gdi_1 tt_025C_1v80 $misses] \n] \n
} -result {{# fa_gdi_1 tt_025C_1v80: worst level reached per arc where a delay or slew measure failed} {A>SUM rise     0.4367 V (24.3% of vdd) at 3.11167 ns, the window's end, short of 50%, d1_sum of job A.00 at slew 0.01 ns and load 0.0005 pF (2 misses)} {A>SUM fall     0.0000 V (0.0% of vdd) at 3.11167 ns, the window's end, past 50%, d2_sum of job A.00 at slew 0.01 ns and load 0.0005 pF (2 misses)}}

test char-miss-10 {a summary without misses says so} -body {
    lindex [split [ch::summary fa_gdi_1 tt_025C_1v80 {}] \n] 1
} -result {# no delay or slew measure failed, so the failure records in result.tcl give the cause}

# Misses and unsettled outputs run again with a longer window
proc retry_collect {name {retrying 1}} {
    set corner [corners::get [root signoff skafa.limits.toml] tt_025C_1v80]
    set job [dict create id A.00 input A state {0 0} values {B 0 CIN 0} arcs {{SUM positive_unate}}]
    lassign [deck::measures A [dict get $job arcs] 1.8] commands names
    set point {1e-11 5e-16}
    set plan [dict create A.00 [dict create $point [deck::first_window 1]]]
    set results {}
    set failures {}
    set misses {}
    set retry {}
    set tail [expr {$retrying ? "retry" : ""}]
    ch::collect [slurp [case $name]] [list $job] [dict create A.00 $names] [dict create A.00 [list $point]] \
        $plan results failures misses fa_x_1 $corner {*}$tail
    list [dict size $results] [lmap f $failures {lrange $f 2 3}] [llength $misses] $retry
}

test char-retry-1 {a block whose only faults are misses runs again, and the last try keeps them} -body {
    list [retry_collect miss.out] [lrange [retry_collect miss.out 0] 0 0] [llength [lindex [retry_collect miss.out 0] 1]] \
        [lindex [retry_collect miss.out 0] 2]
} -result {{0 {} 0 {A.00 {{1e-11 5e-16}}}} 0 4 4}

test char-retry-2 {outputs just inside 10% of their rails have settled; just past it, high or low, they run again} -body {
    list [retry_collect settled_edge.out] [retry_collect unsettled_high.out] [retry_collect unsettled_low.out]
} -result {{1 {} 0 {}} {0 {} 0 {A.00 {{1e-11 5e-16}}}} {0 {} 0 {A.00 {{1e-11 5e-16}}}}}

test char-retry-3 {on the last try an output that did not settle is a failure with its level} -body {
    retry_collect unsettled_high.out 0
} -result {0 {{{A.00 SUM edge 1 slew=1e-11 load=5e-16} {did not settle: 1.619 V at the end of the window, 1.800 V expected}}} 0 {}}

test char-retry-4 {a failed level measure does not run again, and its error line is its one record} -body {
    retry_collect miss_find.out
} -result {0 {{{A.00 l1_sum slew=1e-11 load=5e-16} {ngspice: Error: measure  l1_sum  find(AT) : out of interval}}} 0 {}}

test char-retry-5 {an error line of another form counts once, as its measure's reason} -body {
    llength [lindex [retry_collect miss_find.out 0] 1]
} -result 1

# A state that runs one input edge on the full grid
proc edge_collect {name edges} {
    set corner [corners::get [root signoff skafa.limits.toml] tt_025C_1v80]
    set job [dict create id A.00 input A state {0 0} values {B 0 CIN 0} arcs {{SUM positive_unate}}]
    lassign [deck::measures A [dict get $job arcs] 1.8 $edges] commands names
    set point {1e-11 5e-16}
    set plan [dict create A.00 [dict create $point [deck::first_window 1]]]
    set results {}
    set failures {}
    set misses {}
    set retry {}
    ch::collect [slurp [case $name]] [list $job] [dict create A.00 $names] [dict create A.00 [list $point]] \
        $plan results failures misses fa_x_1 $corner retry
    set got [expr {[dict exists $results A.00 $point] ? [lsort [dict keys [dict get $results A.00 $point]]] : {}}]
    list $got [lmap f $failures {lrange $f 2 3}] $retry
}

test char-edges-1 {each filling state runs the input edges of the output edges it fills, in both orders} -body {
    set g [dict create input A output SUM sense positive_unate states {{0 0} {1 1}} when x]
    list [ch::edges [list $g] {{0 rise} A.11 {0 fall} A.00}] [ch::edges [list $g] {{0 rise} A.00 {0 fall} A.11}]
} -result {{A.11 1 A.00 2} {A.00 1 A.11 2}}

test char-edges-2 {a state that fills the rise of a positive and of a negative group runs both edges once each} -body {
    set p [dict create input A output COUT sense positive_unate states {{0 1}} when ""]
    set n [dict create input A output SUM sense negative_unate states {{0 1}} when x]
    list [ch::edges [list $p $n] {{0 rise} A.01 {0 fall} A.01 {1 rise} A.01 {1 fall} A.01}] \
        [ch::edges [list $p $n] {{0 rise} A.01 {0 fall} {} {1 rise} A.01 {1 fall} {}}]
} -result {{A.01 {1 2}} {A.01 {1 2}}}

test char-edges-3 {a group edge without its filling states fails} -body {
    set g [dict create input A output SUM sense positive_unate states {{0 0} {1 1}} when x]
    ch::edges [list $g] {{0 rise} A.11}
} -returnCodes error -match glob -result {*no states for group 0 fall*}

test char-edges-4 {a point of the falling edge alone runs one transient, from the high state, with that edge's measures only} -body {
    set job [dict create id A.01 input A values {B 0 CIN 1} arcs {{SUM negative_unate}}]
    lassign [deck::measures A [dict get $job arcs] 1.8 2] meas names
    set c [deck::point $job {A B CIN} {COUT SUM} 1.8 6e-11 1e-14 {2e-9 1e5} $meas 2]
    list [llength $meas] [dict keys $names] [regexp -all -line {^tran } $c] \
        [regexp -all -line {^alter @va\[pwl\] = \[ 0 1.8 \S+ 1.8 \S+ 0 \]$} $c] [regexp -all {d1_|qi1} $c]
} -result {1 {d2_sum s2_sum l2_sum qi2 qp2 qb2} 1 1 0}

test char-edges-5 {an edge other than 1 and 2, or measures that do not match the edges, fail} -body {
    set job [dict create id A.01 input A values {B 0 CIN 1} arcs {{SUM negative_unate}}]
    lassign [deck::measures A [dict get $job arcs] 1.8] meas names
    list [catch {deck::measures A [dict get $job arcs] 1.8 {1 3}} a] $a \
        [catch {deck::point $job {A B CIN} {COUT SUM} 1.8 6e-11 1e-14 {2e-9 1e5} $meas 1} b] $b
} -result {1 {deck: no input edge 3} 1 {deck: 1 edges with 2 measure lists}}

test char-edges-6 {a block of the falling edge alone is read and checked for settling on that edge only; just past 10% it runs again} -body {
    list [edge_collect edge2_settled.out 2] [edge_collect edge2_unsettled.out 2]
} -result {{{d2_sum l2_sum qb2 qi2 qp2 s2_sum} {} {}} {{} {} {A.00 {{1e-11 5e-16}}}}}

test char-edges-7 {a block that lacks a measure of its edge fails, and a block of one edge where both were asked for fails} -body {
    list [lindex [edge_collect edge2_missing.out 2] 1] [lindex [edge_collect edge2_settled.out {1 2}] 1]
} -result {{{{A.00 qi2 slew=1e-11 load=5e-16} {no result (failed or missing measure)}}} {{{A.00 d1_sum slew=1e-11 load=5e-16} {no result (failed or missing measure)}} {{A.00 s1_sum slew=1e-11 load=5e-16} {no result (failed or missing measure)}} {{A.00 l1_sum slew=1e-11 load=5e-16} {no result (failed or missing measure)}} {{A.00 qi1 slew=1e-11 load=5e-16} {no result (failed or missing measure)}} {{A.00 qp1 slew=1e-11 load=5e-16} {no result (failed or missing measure)}} {{A.00 qb1 slew=1e-11 load=5e-16} {no result (failed or missing measure)}}}}

# Tables of a majority gate whose grid points hold only the edges their states fill
proc edge_tables {drop} {
    set corner [dict create name tt_025C_1v80 vdd 1.8 temp 25 process tt]
    set inputs {A B C}
    set expressions {Y {(A & B) | (C & (A | B))}}
    set groups [fn::groups $inputs Y $expressions]
    set jobs [ch::jobs $inputs $groups]
    set fill {}
    set gi 0
    foreach g $groups {
        set input [dict get $g input]
        dict set fill [list $gi rise] $input.01
        dict set fill [list $gi fall] $input.10
        incr gi
    }
    set edges [ch::edges $groups $fill]
    set slews {1e-11 1e-10 1e-09}
    set loads {5e-16 7e-14}
    set results {}
    set plan {}
    foreach job $jobs {
        set id [dict get $job id]
        foreach slew $slews {
            foreach load $loads {
                set key [list $slew $load]
                set ran [expr {$slew == 1e-10 ? [dict get $edges $id] : {1 2}}]
                foreach edge $ran {
                    foreach {name value} {d_y 1e-10 s_y 5e-11 qi -1e-14 qp -2e-14 qb 0} {
                        set name [string map [list _ "${edge}_"] $name]
                        if {![string match *_* $name]} { append name $edge }
                        if {$name eq "qi2"} { set value 1e-14 }
                        if {[list $id $key $name] ne $drop} { dict set results $id $key $name $value }
                    }
                }
                dict set plan $id $key {1e-09 1e5}
            }
        }
    }
    set leakage {}
    foreach bits [fn::vectors 3] { dict set leakage [join $bits ""] 0.001 }
    ch::tables maj_1 $corner $inputs Y $expressions $groups $jobs $results $leakage $fill $slews $loads $plan
}

test char-edges-8 {tables fill from states that ran one edge between the corner points, and a missing delay of a filled edge fails} -body {
    set t [edge_tables {}]
    set a [lindex [dict get $t groups] 0]
    list [dict get $t status] [dict get $a rise_states] [dict get $a fall_states] [llength [dict get $a rise_power]] \
        [catch {edge_tables {A.01 {1e-10 5e-16} d1_y}} e] $e
} -result {ok A.01 A.10 6 1 {key "d1_y" not known in dictionary}}

# Job order for make
source [root char order.tcl]

test char-order-1 {the heaviest cell comes first whatever the given order, and equal weights keep theirs} -body {
    list [order::sort {a 10 b 30 c 20}] [order::sort {c 20 b 30 a 10}] [order::sort {x 5 y 5}] [order::sort {y 5 x 5}]
} -result {{b c a} {b c a} {x y} {y x}}

test char-order-2 {a weight is the schematic's transistors times the cell's jobs} -body {
    lmap cell {aoi21_1 fa_mirror_1 fa_mirror_2} {
        order::weight [root cells $cell $cell.cdl] [root cells $cell $cell.func] $cell
    }
} -result {30 288 576}

test char-order-3 {a schematic without transistors, or a missing one, fails} -body {
    list [catch {order::weight [case order_empty.cdl] [root cells aoi21_1 aoi21_1.func] aoi21_1} a] $a \
        [catch {order::weight [case nokit_1.cdl] [root cells aoi21_1 aoi21_1.func] aoi21_1} b] [string match {*cannot read*} $b]
} -result [list 1 "order: [case order_empty.cdl] holds no transistor of aoi21_1" 1 1]

# Leakage at two gmin values
proc leak_text {pairs} {
    set text ""
    foreach {gmin bits pwr} $pairs {
        append text "@leak $bits $gmin\nvvpwr#branch = $pwr\nvvpb#branch = 0\n@end leak\n"
    }
    return $text
}
proc leak_run {pairs} {
    set run [dict create cell x_1 corner {name tt_025C_1v80} failures {}]
    set leak [ch::leakage [leak_text $pairs] 1.8 run]
    list $leak [lmap f [dict get $run failures] {lindex $f 3}]
}

test char-leak-1 {the figure is the first gmin's, supply power in nW; a move just inside 5% passes} -body {
    leak_run {1e-18 0 -1e-12 1e-19 0 -1.049e-12}
} -result {{0 0.0018} {}}

test char-leak-2 {a move just past 5%, up or down, fails the run} -body {
    list [lindex [leak_run {1e-18 0 -1e-12 1e-19 0 -1.051e-12}] 1] [lindex [leak_run {1e-18 0 -1e-12 1e-19 0 -0.949e-12}] 1]
} -result {{{moves 5.1% from gmin 1e-18 to 1e-19, more than 5%}} {{moves 5.1% from gmin 1e-18 to 1e-19, more than 5%}}}

test char-leak-3 {a state missing at the second gmin, or no second gmin at all, fails} -body {
    list [catch {leak_run {1e-18 0 -1e-12 1e-18 1 -1e-12 1e-19 0 -1e-12}} e1] $e1 [catch {leak_run {1e-18 0 -1e-12}} e2] $e2
} -result {1 {measure: no leakage of state 1 at gmin 1e-19} 1 {measure: no leakage at gmin 1e-19}}

test char-leak-4 {the moved share is the same size in either order, and a garbled figure fails} -body {
    list [format %.4f [ch::moved 1.0 1.05]] [format %.4f [ch::moved 1.05 1.0]] [catch {ch::moved 1.0 x}]
} -result {0.0500 0.0476 1}

# A reader error is not ngspice's: a stand-in ngspice that loses every @end line
test char-label-1 {an error of the transcript reader is labelled by the reader, not as ngspice's} -setup {
    set saved $::env(PATH)
    set ::env(PATH) "[case fake]:$saved"
} -body {
    set corner [corners::get [root signoff skafa.limits.toml] tt_025C_1v80]
    set models [root build models [dict get $corner name].spice]
    set r [ch::run aoi21_1 $corner [root build extracted aoi21_1.spice] [root cells aoi21_1 aoi21_1.func] $models \
        [makeDirectory label_fake]]
    lmap f [dict get $r failures] {lindex $f 3}
} -cleanup {
    set ::env(PATH) $saved
} -result {{measure: leakage of state 000 has no @end}}

# Grouping on a hand-written full-adder truth table (R4)
proc fa_groups {} {
    lassign [fn::read {A B CIN VGND VNB VPB VPWR COUT SUM} [case fa.func]] inputs outputs expressions
    fn::groups $inputs $outputs $expressions
}

test char-group-1 {three groups per input: COUT positive, SUM positive and negative} -body {
    lmap g [fa_groups] {string cat [dict get $g input] > [dict get $g output] : [dict get $g sense]}
} -result {A>COUT:positive_unate A>SUM:positive_unate A>SUM:negative_unate B>COUT:positive_unate B>SUM:positive_unate B>SUM:negative_unate CIN>COUT:positive_unate CIN>SUM:positive_unate CIN>SUM:negative_unate}

test char-group-2 {with B=CIN=0 a rising A never makes SUM fall: that state is only in the positive group} -body {
    set out {}
    foreach g [fa_groups] {
        if {[dict get $g input] eq "A" && [dict get $g output] eq "SUM"} {
            lappend out [dict get $g sense] [dict get $g states] [dict get $g when]
        }
    }
    set out
} -result {positive_unate {{0 0} {1 1}} {!B&!CIN | B&CIN} negative_unate {{0 1} {1 0}} {!B&CIN | B&!CIN}}

test char-group-3 {COUT from A has every state that switches it, so no when} -body {
    set g [lindex [fa_groups] 0]
    list [dict get $g states] [dict get $g when]
} -result {{{0 1} {1 0}} {}}

test char-group-4 {one job per input and state that switches an output} -body {
    lassign [fn::read {A B CIN VGND VNB VPB VPWR COUT SUM} [case fa.func]] inputs outputs expressions
    set jobs [ch::jobs $inputs [fn::groups $inputs $outputs $expressions]]
    list [llength $jobs] [dict get [lindex $jobs 1] id] [dict get [lindex $jobs 1] arcs]
} -result {12 A.01 {{COUT positive_unate} {SUM negative_unate}}}

test char-group-5 {Liberty functions are equal to the .func expressions over every vector} -body {
    set bad {}
    foreach {ports func} [list {A B CIN VGND VNB VPB VPWR COUT SUM} [case fa.func] \
            {A1 A2 B1 VGND VNB VPB VPWR Y} [root cells aoi21_1 aoi21_1.func] \
            {A1 A2 B1 VGND VNB VPB VPWR Y} [root cells oai21_1 oai21_1.func]] {
        lassign [fn::read $ports $func] inputs outputs expressions
        foreach o $outputs {
            set sop [fn::liberty $inputs [dict get $expressions $o]]
            foreach bits [fn::vectors [llength $inputs]] {
                set v [fn::vector $inputs $bits]
                if {[fn::eval $sop $v] != [fn::eval [dict get $expressions $o] $v]} { lappend bad "$o $bits" }
            }
        }
    }
    set bad
} -result {}

test char-group-6 {a function is written as its prime implicants} -body {
    list [fn::liberty {A1 A2 B1} {!((A1 & A2) | B1)}] [fn::liberty {A B CIN} {(A & B) | (CIN & (A ^ B))}]
} -result {{(!A2&!B1) | (!A1&!B1)} {(B&CIN) | (A&CIN) | (A&B)}}

# Slowest-state picker (T1)
test char-pick-1 {one state slowest at every corner fills the table alone} -body {
    list [ch::needed {s1 {1 2 3 4} s2 {5 6 7 8}}] [ch::needed {s2 {5 6 7 8} s1 {1 2 3 4}}] \
        [ch::needed {s1 {5 6 7 8} s2 {1 2 3 4}}]
} -result {s2 s2 s1}

test char-pick-2 {states slowest at different corners are all simulated} -body {
    list [ch::needed {s1 {1 9 3 4} s2 {5 6 7 8}}] [ch::needed {s2 {5 6 7 8} s1 {1 9 3 4}}]
} -result {{s1 s2} {s1 s2}}

test char-pick-3 {at a point the greater delay wins, in either order} -body {
    list [ch::slowest {a 1.0 b 2.0}] [ch::slowest {b 2.0 a 1.0}] [ch::slowest {a 2.0 b 1.0}]
} -result {b b a}

test char-pick-4 {no states fails} -body {
    ch::needed {}
} -returnCodes error -result {pick: no states}

# Rise- and fall-slowest states differ: the kit fa_1's A to SUM case of the third review
proc t1_results {rise_slowest fall_slowest} {
    set results {}
    foreach state {A.00 A.11} {
        set r [expr {$state eq $rise_slowest ? 1.95e-10 : 1.50e-10}]
        set f [expr {$state eq $fall_slowest ? 4.02e-10 : 3.00e-10}]
        foreach s {1e-11 1.5e-09} {
            foreach l {5e-16 7.4e-14} {
                # the positive group: rise at edge 1, fall at edge 2
                dict set results $state [list $s $l] [dict create d1_sum $r d2_sum $f]
            }
        }
    }
    return $results
}

test char-pick-5 {rise and fall of one group take their own slowest states, in both orders} -body {
    set g [dict create input A output SUM sense positive_unate states {{0 0} {1 1}} when x]
    set a [ch::fills [list $g] {} [t1_results A.11 A.00] {1e-11 1.5e-09} {5e-16 7.4e-14}]
    set b [ch::fills [list $g] {} [t1_results A.00 A.11] {1e-11 1.5e-09} {5e-16 7.4e-14}]
    list $a $b
} -result {{{0 rise} A.11 {0 fall} A.00} {{0 rise} A.00 {0 fall} A.11}}

test char-pick-6 {an edge goes with the sense} -body {
    list [ch::edge positive_unate rise] [ch::edge positive_unate fall] \
        [ch::edge negative_unate rise] [ch::edge negative_unate fall]
} -result {1 2 2 1}

# Windows
test char-window-1 {an edge's window is the ramp and the settling time, and the transient stops at its end} -body {
    set slew 1e-10; set load 2e-14; set tset0 1e-9; set tset1 1e5
    set times [deck::times $slew $load $tset0 $tset1]
    set window [expr {$slew / 0.6 + $tset0 + $tset1 * $load}]
    list [expr {abs([dict get $times t2] - [dict get $times t1] - $window) < 1e-18}] \
        [expr {abs([deck::window $slew $load $tset0 $tset1] - $window) < 1e-18}] \
        [expr {abs([dict get $times tr] - $slew / 0.6) < 1e-18}]
} -result {1 1 1}

test char-window-3 {the level is read at the window's end, and the transient runs just past it, by 1 ps or by the share that six printed digits can round} -body {
    set short [deck::times 1e-10 2e-14 1e-9 1e5]
    set long [deck::times 1e-10 2e-14 1e-6 1e5]
    list [expr {abs([deck::read_time 1e-10 2e-14 1e-9 1e5] - [dict get $short t2]) < 1e-18}] \
        [expr {abs([dict get $short tstop] - [dict get $short t2] - 1e-12) < 1e-18}] \
        [expr {[format %.6g [dict get $long t2]] < [dict get $long tstop]}] \
        [expr {abs([dict get $long tstop] - [dict get $long t2] * (1 + 1e-5)) < 1e-18}]
} -result {1 1 1 1}

test char-window-4 {a point holds the side inputs, loads every output, and runs the rising and then the falling edge from its own start, each ramp slew/0.6 long} -body {
    set job [dict create id A.01 input A values {B 0 CIN 1} arcs {{SUM negative_unate}}]
    lassign [deck::measures A [dict get $job arcs] 1.8] meas names
    set c [deck::point $job {A B CIN} {COUT SUM} 1.8 6e-11 1e-14 {2e-9 1e5} $meas]
    set times [deck::times 6e-11 1e-14 2e-9 1e5]
    set ramps [regexp -all -inline -line {^alter @va\[pwl\] = \[ 0 (\S+) (\S+) (\S+) (\S+) (\S+) \]$} $c]
    set ok {}
    foreach {- from t1 from2 t1r to} $ramps {
        lappend ok [list $from $to [expr {$from == $from2 && abs($t1r - $t1 - 1e-10) < 1e-18 && abs($t1 - [dict get $times t1]) < 1e-18}]]
    }
    regexp -line {^let t2 = (\S+)$} $c -> t2
    list [regexp -all -line {^alter @v(b|cin)\[pwl\] = \[ 0 (0|1.8) 1e-9 (0|1.8) \]$} $c] \
        [regexp -line {^alter @vcin\[pwl\] = \[ 0 1.8 1e-9 1.8 \]$} $c] $ok \
        [expr {abs($t2 - [dict get $times t2]) < 1e-18}] \
        [regexp -all -line "^tran \\S+ [deck::num [dict get $times tstop]] 0 \\S+$" $c] \
        [regexp -all -line {^alter cl(cout|sum) = 1e-14$} $c] \
        [regexp -line {^echo @job A.01 6e-11 1e-14$} $c] [regexp {reset|alterparam} $c] \
        [expr {[string first d1_sum $c] < [string first "alter @va\[pwl\] = \[ 0 1.8" $c] && [string first "alter @va\[pwl\] = \[ 0 1.8" $c] < [string first d2_sum $c]}]
} -result {2 1 {{0 1.8 1} {1.8 0 1}} 1 2 2 1 0 1}

test char-window-5 {a lengthened window is the factor times longer, at every load} -body {
    lassign [deck::lengthen 3e-9 1.5e5] tset0 tset1
    list $tset0 $tset1 [expr {abs([deck::window 0 1e-14 $tset0 $tset1] - 4 * [deck::window 0 1e-14 3e-9 1.5e5]) < 1e-18}]
} -result {1.2e-08 600000 1}

test char-window-2 {windows follow the corner delays, linear in load} -body {
    set job [dict create arcs {{Y negative_unate}}]
    set m {}
    foreach s {1e-11 1.5e-09} {
        foreach l {5e-16 7.4e-14} {
            set d [expr {1e-11 + 1e4 * $l + 0.1 * $s}]
            dict set m [list $s $l] [dict create d1_y $d s1_y $d d2_y $d s2_y $d]
        }
    }
    set w [ch::windows $job $m {1e-11 1.5e-09} {1e-11 1.5e-09} {5e-16 7.4e-14}]
    lassign [dict get $w 1e-11] tset0 tset1
    set at_max [expr {$tset0 + $tset1 * 7.4e-14}]
    set need [expr {1.5 * (1e-11 / 0.6 / 2 + 4 * (1e-11 + 1e4 * 7.4e-14 + 1e-12)) + 1e-10}]
    expr {abs($at_max - $need) < 1e-15}
} -result 1

test char-settle-1 {an output just inside 10% of its rail has settled, just past it has not} -body {
    list [ch::settled 1.621 1.8 1.8] [ch::settled 1.619 1.8 1.8] [ch::settled 0.179 0.0 1.8] [ch::settled 0.181 0.0 1.8]
} -result {1 0 1 0}

test char-drive-1 {a cell name without a drive fails} -body {
    deck::drive nokit_cell
} -returnCodes error -match glob -result {*cannot read a drive*}

test char-drive-2 {the load index runs from 0.0005 pF to 0.0741677 pF per unit of drive} -body {
    list [lindex [deck::loads_pf 1] 0] [lindex [deck::loads_pf 1] end] [lindex [deck::loads_pf 2] end]
} -result {0.0005 0.0741677 0.1483354}

# Corners of the limits file
test char-corners-1 {corners are read from the limits file with their values} -body {
    lmap c [corners::read [root signoff skafa.limits.toml]] {
        list [dict get $c name] [dict get $c process] [dict get $c vdd] [dict get $c temp]
    }
} -result {{tt_025C_1v80 tt 1.8 25} {ss_100C_1v60 ss 1.6 100}}

test char-corners-2 {corners between other tables, with comments} -body {
    lmap c [corners::read [case corners_two.toml]] {dict get $c name}
} -result {tt_025C_1v80 ss_100C_1v60}

test char-corners-3 {a garbled line in a corner fails} -body {
    corners::read [case corners_garbled.toml]
} -returnCodes error -match glob -result {*not 'key = value'*}

test char-corners-4 {a corner without vdd fails} -body {
    corners::read [case corners_nokey.toml]
} -returnCodes error -match glob -result {*has no vdd*}

test char-corners-5 {a file without corners fails} -body {
    corners::read [case corners_none.toml]
} -returnCodes error -match glob -result {*has no \[\[corner\]\]*}

test char-corners-6 {a missing file fails} -body {
    corners::read [case no_such.toml]
} -returnCodes error -match glob -result {*cannot read*}

# Liberty writer
proc inverter_result {} {
    set n 49
    set ramp [lrepeat $n 0.05]
    dict create status ok cell inv_1 corner tt_025C_1v80 vdd 1.8 temp 25 process tt \
        inputs A outputs Y functions {Y !A} \
        slews {0.01 0.0230506 0.0531329 0.122474 0.282311 0.650743 1.5} \
        loads [deck::loads_pf 1] pins {A {rise 0.0024 fall 0.0022}} leakage {0 0.004 1 0.002} \
        groups [list [dict create input A output Y sense negative_unate when "" \
            cell_rise $ramp cell_fall $ramp rise_transition $ramp fall_transition $ramp \
            rise_power $ramp fall_power $ramp]]
}

test char-lib-1 {a cell is written with its function, pins, leakage states and tables} -body {
    set text [lib::cell [inverter_result] 3.7536]
    list [regexp {function : "!A";} $text] [regexp {cell_leakage_power : 0.003;} $text] \
        [regexp -all {leakage_power \(\)} $text] [regexp -all {timing \(\)} $text] \
        [regexp {capacitance : 0.0023;} $text] [regexp {area : 3.7536;} $text]
} -result {1 1 2 1 1 1}

test char-lib-dont-use-1 {a cell with a reason is written dont_use, with the reason as a comment} -body {
    set text [lib::cell [inverter_result] 3.7536 "weak levels"]
    list [regexp {dont_use : true;} $text] [regexp {/\* weak levels \*/} $text] \
        [regexp {dont_use} [lib::cell [inverter_result] 3.7536]]
} -result {1 1 0}

test char-lib-dont-use-2 {the reason is read from the cell's folder; a cell without the file has none} -body {
    set dir [makeDirectory dont_use_cells]
    file mkdir [file join $dir inv_1] [file join $dir nand_1]
    set f [open [file join $dir inv_1 inv_1.dont_use] w]
    puts $f "# why\nweak levels\nat ss"
    close $f
    list [lib::dont_use $dir inv_1] [lib::dont_use $dir nand_1]
} -result {{weak levels at ss} {}}

test char-lib-dont-use-3 {a dont_use file without a reason fails} -body {
    set dir [makeDirectory dont_use_empty]
    file mkdir [file join $dir inv_1]
    set f [open [file join $dir inv_1 inv_1.dont_use] w]
    puts $f "# comment only"
    close $f
    lib::dont_use $dir inv_1
} -returnCodes error -match glob -result {*gives no reason*}

test char-lib-dont-use-4 {a reason that would close the Liberty comment fails} -body {
    set dir [makeDirectory dont_use_close]
    file mkdir [file join $dir inv_1]
    set f [open [file join $dir inv_1 inv_1.dont_use] w]
    puts $f "weak */ levels"
    close $f
    lib::dont_use $dir inv_1
} -returnCodes error -match glob -result {*may not hold*}

test char-lib-2 {a result without its tables fails} -body {
    set r [inverter_result]
    dict set r groups [list [dict remove [lindex [dict get $r groups] 0] cell_fall]]
    lib::cell $r 3.7536
} -returnCodes error -match glob -result {*has no cell_fall*}

test char-lib-3 {a table of the wrong size fails} -body {
    set r [inverter_result]
    set g [lindex [dict get $r groups] 0]
    dict set g cell_rise [lrepeat 48 0.05]
    dict set r groups [list $g]
    lib::cell $r 3.7536
} -returnCodes error -match glob -result {*48 values, not 7 x 7*}

test char-lib-4 {a value that is not a number fails} -body {
    set r [inverter_result]
    dict set r pins A rise abc
    lib::cell $r 3.7536
} -returnCodes error -match glob -result {*not a number: *}

test char-lib-5 {a result file with a garbled line fails} -body {
    set path [makeFile "status ok\nthis line is garbled \{\n" garbled.result]
    ch::load $path
} -returnCodes error -match glob -result {*not 'key value'*}

test char-lib-6 {a missing result file fails} -body {
    ch::load [case no_such.result]
} -returnCodes error -match glob -result {*cannot read*}

test char-lib-7 {a LEF without SIZE fails} -body {
    lib::area [case nosize.lef]
} -returnCodes error -match glob -result {*no SIZE line*}

test char-lib-8 {the written Liberty reads back through the reader} -body {
    set corner [corners::get [root signoff skafa.limits.toml] tt_025C_1v80]
    set library [libread::parse [lib::library $corner [list [inverter_result]] {inv_1 3.7536} lib/x.lib]]
    set cell [libread::cell $library inv_1]
    set timing [lindex [libread::children [lindex [libread::children $cell pin Y] 0] timing] 0]
    lassign [libread::table [lindex [libread::children $timing cell_rise] 0]] s l v
    list [llength $s] [llength $l] [lindex $v 48]
} -result {7 7 0.05}

# Pending gate (R9)
proc gate_dir {status} {
    set dir [makeDirectory gate_$status]
    foreach cell {inv_1 bad_1} {
        file mkdir [file join $dir char $cell tt_025C_1v80]
        set r [inverter_result]
        dict set r cell $cell
        if {$cell eq "bad_1" && $status eq "failed"} {
            set r [dict create status failed cell bad_1 corner tt_025C_1v80 \
                failures {{bad_1 tt_025C_1v80 {A.0 s1_y} {no result} {meas tran s1_y}}}]
        }
        ch::save $r [file join $dir char $cell tt_025C_1v80 result.tcl]
        set f [open [file join $dir $cell.lef] w]
        puts $f "MACRO $cell\n  SIZE 1.38 BY 2.72 ;\nEND $cell"
        close $f
    }
    return $dir
}

test char-gate-5 {the pending list is read row by row; a row without a reason or with a malformed key fails} -body {
    set good [makeFile "# open items\n\nskafa:liberty:inv_1/tt/present  left out\n" pending_good.txt]
    set bare [makeFile "skafa:liberty:inv_1/tt/present\n" pending_bare.txt]
    set key [makeFile "skafa-liberty  left out\n" pending_key.txt]
    list [lib::pending $good] [catch {lib::pending $bare} m1] [string match {*a row without a reason*} $m1] \
        [catch {lib::pending $key} m2] [string match {*is not NAME:CHECK*} $m2] [catch {lib::pending [file join [temporaryDirectory] no_such.txt]}]
} -result {skafa:liberty:inv_1/tt/present 1 1 1 1 1}

test char-gate-1 {a failed cell without its pending row is returned, and left out} -body {
    set dir [gate_dir failed]
    set pending [makeFile "skafa:logic   something else\n" pending_none]
    set out [file join $dir lib.lib]
    set unlisted [lib::build [root signoff skafa.limits.toml] $pending [file join $dir char] $dir \
        tt_025C_1v80 $out {inv_1 bad_1}]
    list $unlisted [regexp {cell \("bad_1"\)} [slurp $out]] [regexp {cell \("inv_1"\)} [slurp $out]]
} -result {{skafa:liberty:bad_1/tt_025C_1v80/present skafa:arcs:bad_1/tt_025C_1v80/run} 0 1}

test char-gate-2 {a failed cell with its pending row passes the gate} -body {
    set dir [gate_dir failed]
    set pending [makeFile "skafa:liberty:bad_1/tt_025C_1v80/present   a measured miss\nskafa:arcs:bad_1/*/run   a measured miss\n" pending_row]
    lib::build [root signoff skafa.limits.toml] $pending [file join $dir char] $dir \
        tt_025C_1v80 [file join $dir lib.lib] {inv_1 bad_1}
} -result {}

test char-gate-3 {rows of another corner, or of one check only, do not list the cell} -body {
    set dir [gate_dir failed]
    set other [makeFile "skafa:liberty:bad_1/ss_100C_1v60/present   a measured miss\nskafa:arcs:bad_1/ss_100C_1v60/run   a measured miss\n" pending_other]
    set one [makeFile "skafa:liberty:bad_1/tt_025C_1v80/present   a measured miss\n" pending_one]
    list [llength [lib::build [root signoff skafa.limits.toml] $other [file join $dir char] $dir \
        tt_025C_1v80 [file join $dir lib.lib] {inv_1 bad_1}]] \
        [lib::build [root signoff skafa.limits.toml] $one [file join $dir char] $dir \
        tt_025C_1v80 [file join $dir lib.lib] {inv_1 bad_1}]
} -result {2 skafa:arcs:bad_1/tt_025C_1v80/run}

test char-gate-6 {a row's * matches within its own field: it cannot cross a colon, and a check is never a pattern} -body {
    set key skafa:liberty:bad_1/tt_025C_1v80/present
    list [lib::lists skafa:liberty:bad_1/* $key] [lib::lists sk*:liberty:bad_1/tt_025C_1v80/present $key] \
        [lib::lists skafa:liberty $key] [catch {lib::lists skafa:*bad_1/tt_025C_1v80/present $key}] \
        [lib::lists skafa*:bad_1/tt_025C_1v80/present $key] [lib::lists skafa:arcs:bad_1/* $key] \
        [catch {lib::lists skafa:lib*:bad_1/* $key}] [catch {lib::lists skafa $key}]
} -result {1 1 1 1 0 0 1 1}

test char-gate-7 {a row whose NAME pattern would reach across the check lists nothing} -body {
    lib::unlisted bad_1 tt_025C_1v80 {s*:bad_1/tt_025C_1v80/present s*:bad_1/tt_025C_1v80/run}
} -result {skafa:liberty:bad_1/tt_025C_1v80/present skafa:arcs:bad_1/tt_025C_1v80/run}

test char-gate-4 {no failure, no row needed} -body {
    set dir [gate_dir ok]
    set pending [makeFile "" pending_empty]
    lib::build [root signoff skafa.limits.toml] $pending [file join $dir char] $dir \
        tt_025C_1v80 [file join $dir lib.lib] {inv_1 bad_1}
} -result {}



# Liberty reader
test char-read-1 {an attribute without its semicolon fails} -body {
    libread::parse [slurp [case garbled.lib]]
} -returnCodes error -match glob -result {*area has no ';'*}

test char-read-2 {a library without its closing braces fails} -body {
    libread::parse [slurp [case unclosed.lib]]
} -returnCodes error -match glob -result {*no closing brace*}

test char-read-3 {a cell is cut out of the kit's Liberty} -body {
    set kit [file join $::env(PDK_ROOT) sky130A libs.ref sky130_fd_sc_hd lib sky130_fd_sc_hd__tt_025C_1v80.lib]
    set cell [libread::cell_text [libread::slurp $kit] sky130_fd_sc_hd__inv_1]
    libread::attr [lindex [libread::children $cell pin A] 0] capacitance
} -result 0.0023020000

test char-read-4 {the nearest index entry, from below and above} -body {
    list [libread::nearest {0.01 0.023 0.053 0.12} 0.05] [libread::nearest {0.01 0.023 0.053 0.12} 0.03] \
        [libread::nearest {0.12 0.053 0.023 0.01} 0.05]
} -result {2 1 1}

# Specify delays against their stated entry of the committed tt Liberty
foreach cell [skafa_cells] {
    test char-specify-$cell "$cell's specify delays are the committed Liberty's entries, or it has none where that Liberty leaves it out" -body {
        set v [slurp [root verilog $cell.v]]
        set library [libread::parse [slurp [root lib skafa__tt_025C_1v80.lib]]]

        # Expect a functional model where the tt Liberty leaves the cell out
        if {![llength [libread::children $library cell $cell]]} {
            set functional [regexp {does not hold the cell, so it has no delays} $v]
            set specify [regexp {specify} [regsub -all {//[^\n]*} $v ""]]
            return [list [expr {$functional && !$specify}] {}]
        }
        if {![regexp {slew ([0-9.e-]+) ns and load ([0-9.e-]+) pF} $v -> slew load]} { error "no stated entry" }
        set cellgroup [libread::cell $library $cell]
        set bad {}
        set n 0
        foreach line [regexp -all -inline -line {^\s*(?:if \(.*\) )?\(\w+ [+-]?=> \w+\) = \([0-9.]+, [0-9.]+\);} $v] {
            regexp {(?:if \((.*)\) )?\((\w+) ([+-]?)=> (\w+)\) = \(([0-9.]+), ([0-9.]+)\)} $line -> cond in pol out rise fall
            set match 0
            foreach t [libread::children [lindex [libread::children $cellgroup pin $out] 0] timing] {
                if {[libread::attr $t related_pin] ne $in} continue
                set when [expr {[dict exists $t attrs when] ? [dict get $t attrs when] : ""}]
                if {$when ne $cond} continue
                foreach kind {cell_rise cell_fall} want [list $rise $fall] {
                    lassign [libread::table [lindex [libread::children $t $kind] 0]] s l values
                    set i [lsearch -exact $s $slew]
                    set j [lsearch -exact $l $load]
                    if {$i < 0 || $j < 0} { error "the stated entry is not on the grid" }
                    set got [format %.3f [lindex $values [expr {$i * [llength $l] + $j}]]]
                    if {$got ne $want} { lappend bad "$in>$out $kind $got $want" }
                }
                incr match
            }
            if {$match != 1} { lappend bad "$in>$out matches $match groups" }
            incr n
        }
        list [expr {$n > 0}] $bad
    } -result {1 {}}
}

# Pending rows of left-out cells
proc percent {text} {
    set value [expr {double($text)}]
    if {abs($value) < 0.05} { set value 0.0 }
    format %.1f $value
}

# Check a pending list against the misses files: returns the problems
proc miss_rows_problems {pending paths} {
    set bad {}
    set keys {}
    foreach path $paths {
        set corner [file tail [file dirname $path]]
        set cell [file tail [file dirname [file dirname $path]]]
        foreach line [split [slurp $path] \n] {
            set line [string trim $line]
            if {$line eq "" || [string index $line 0] eq "#"} continue
            if {![regexp {^(\S+)>(\S+) (rise|fall)\s+\S+ V \((\S+)% of vdd\) at (\S+) ns, the window's end, (short of|past) \d+%,} $line -> in out edge pct t sense]} {
                error "misses: $path: unparsed line: $line"
            }
            set key "char:$cell:$corner/$in-$out-$edge"
            lappend keys $key
            if {![regexp -line "^$key\\s+(.*)\$" $pending -> reason]} { lappend bad "$key has no row"; continue }
            set want "[percent $pct]% of vdd at [format %.2f $t] ns"
            if {[string first $want $reason] < 0} { lappend bad "$key does not say $want" }
        }
    }
    foreach {- key} [regexp -all -inline -line {^(char:\S+)} $pending] {
        if {$key ni $keys} { lappend bad "$key names no miss" }
    }
    return $bad
}

test char-pending-rows-1 {every arc that a left-out cell misses has its pending row, with the level and time reached} -body {
    set paths [glob -nocomplain [root build char * * misses.txt]]
    set pending [slurp [root signoff pending]]
    if {[regexp -line {^char:} $pending] && ![llength $paths]} { error "signoff/pending has char: rows and build/char has no misses.txt (make char)" }
    miss_rows_problems $pending $paths
} -result {}

test char-pending-rows-2 {a level that moved, a row without its miss and a miss without its row each fail} -body {
    set dir [makeDirectory misses_cells]
    file mkdir [file join $dir fa_x tt_025C_1v80]
    set f [open [file join $dir fa_x tt_025C_1v80 misses.txt] w]
    puts $f "# fa_x tt_025C_1v80: worst level per arc"
    puts $f "A>SUM rise     0.0497 V (2.8% of vdd) at 3.11067 ns, the window's end, short of 50%, d2_sum of job A.10 at slew 0.01 ns and load 0.0005 pF (3 misses)"
    puts $f "B>SUM fall     0.0000 V (0.0% of vdd) at 3.11067 ns, the window's end, past 50%, d2_sum of job B.00 at slew 0.01 ns and load 0.0005 pF (2 misses)"
    close $f
    set paths [list [file join $dir fa_x tt_025C_1v80 misses.txt]]
    set good "char:fa_x:tt_025C_1v80/A-SUM-rise  SUM rise: 2.8% of vdd at 3.11 ns\nchar:fa_x:tt_025C_1v80/B-SUM-fall  SUM fall: already past 50% at 0.0% of vdd at 3.11 ns\n"
    set moved [string map {2.8% 2.9%} $good]
    set stale "$good\nchar:fa_x:tt_025C_1v80/CIN-SUM-rise  gone\n"
    set short [lindex [split $good \n] 0]
    list [miss_rows_problems $good $paths] [miss_rows_problems $moved $paths] \
        [miss_rows_problems $stale $paths] [miss_rows_problems $short $paths]
} -result {{} {{char:fa_x:tt_025C_1v80/A-SUM-rise does not say 2.8% of vdd at 3.11 ns}} {{char:fa_x:tt_025C_1v80/CIN-SUM-rise names no miss}} {{char:fa_x:tt_025C_1v80/B-SUM-fall has no row}}}

test char-pending-rows-3 {a garbled misses line fails} -body {
    set path [makeFile "A>SUM rise somewhere\n" misses_garbled.txt]
    set dir [makeDirectory misses_garbled]
    file mkdir [file join $dir fa_x tt]
    file copy -force $path [file join $dir fa_x tt misses.txt]
    miss_rows_problems "" [list [file join $dir fa_x tt misses.txt]]
} -returnCodes error -match glob -result {*unparsed line*}

test char-specify-entry {the stated entry is the one nearest 0.05 ns and four kit inv_1 inputs} -body {
    set v [slurp [root verilog aoi21_1.v]]
    regexp {slew ([0-9.e-]+) ns and load ([0-9.e-]+) pF} $v -> slew load
    list $slew $load
} -result {0.0531329 0.00608965}

test char-specify-missing {a cell the Liberty does not hold gets no paths} -body {
    set library [libread::parse [lib::library [corners::get [root signoff skafa.limits.toml] tt_025C_1v80] \
        [list [inverter_result]] {inv_1 3.7536} lib/x.lib]]
    list [vlog::paths $library nokit_1 0.05 0.009] [llength [vlog::paths $library inv_1 0.05 0.009]]
} -result {{} 1}

# Comparison with the kit's tables
test char-compare-1 {interpolation: grid points are entries, midpoints are means} -body {
    set table {{0 1} {0 10} {1 2 3 4}}
    list [compare::at $table 0 0] [compare::at $table 1 10] [compare::at $table 0.5 5]
} -result {1.0 4.0 2.5}

test char-compare-2 {a point outside the index fails} -body {
    compare::at {{0 1} {0 10} {1 2 3 4}} 0.5 11
} -returnCodes error -match glob -result {*outside the index*}

test char-compare-3 {the worst error is the greatest in size, in either order} -body {
    list [compare::errors {0.01 -0.20 0.05} {a b c}] [compare::errors {-0.20 0.01 0.05} {b a c}] \
        [compare::errors {0.30 -0.20} {a b}]
} -result {{0.05 -0.20 b} {0.05 -0.20 b} {0.25 0.30 a}}

cleanupTests
