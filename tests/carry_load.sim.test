# Mirror adder sum tables with the carry on a carry-in

package require tcltest 2
namespace import ::tcltest::*
source [file join [file dirname [info script]] lib.tcl]
source [root char char.tcl]
source [root char libread.tcl]

# The sum stage of a mirror adder reads COUT_N, so SUM_N's delay follows COUT_N's load.
# In a ripple chain COUT_N drives the next stage's carry-in while SUM_N drives one gate.
# Each SUM_N table is set here beside a bench of its own: COUT_N on the larger of the
# load and the cell's CIN capacitance from the same Liberty, the input a straight ramp,
# each edge from the settled state before it. A table must lie within 5% or 2 ps of the
# slowest state of its group. The entries (slew index, load index) are the load index 2
# (about one kit inv_1) at a mid slew, and the least and a slow slew at lighter loads,
# where signoff's arcs picked points of these tables.
set carry_points {{2 2} {0 0} {5 1}}

# Read one cell's group from a committed Liberty
proc carry_cell {corner cell} {
    libread::cell_text [libread::slurp [root lib skafa__$corner.lib]] $cell
}

proc carry_pin {group pin} {
    set pins [libread::children $group pin $pin]
    if {[llength $pins] != 1} { error "[llength $pins] pins $pin in [lindex [dict get $group args] 0]" }
    lindex $pins 0
}

# Read every SUM_N table at one entry: a list of dicts
# {input sense when edge delay transition slew load}, delays in ns
proc carry_tables {group output slew_index load_index} {
    set rows {}
    foreach timing [libread::children [carry_pin $group $output] timing] {
        set when [expr {[dict exists $timing attrs when] ? [dict get $timing attrs when] : ""}]
        foreach edge {rise fall} {
            set entry {}
            foreach kind [list cell_$edge ${edge}_transition] {
                set tables [libread::children $timing $kind]
                if {[llength $tables] != 1} { error "$output: [llength $tables] $kind tables" }
                lassign [libread::table [lindex $tables 0]] slews loads values
                if {$slew_index >= [llength $slews] || $load_index >= [llength $loads]} {
                    error "$output $kind has no entry ($slew_index, $load_index)"
                }
                lappend entry [lindex $values [expr {$slew_index * [llength $loads] + $load_index}]]
            }
            lappend rows [dict create input [libread::attr $timing related_pin] \
                sense [libread::attr $timing timing_sense] when $when edge $edge \
                delay [lindex $entry 0] transition [lindex $entry 1] \
                slew [lindex $slews $slew_index] load [lindex $loads $load_index]]
        }
    }
    if {![llength $rows]} { error "$output has no timing" }
    return $rows
}

# Write the bench: every state in which an input switches the output, both input edges,
# each in a transient of its own from the operating point before the edge.
# loads: dict output -> pF. Returns {deck runs}, runs a list of {name input state edge outedge}.
proc carry_deck {cell corner netlist models ports inputs expressions output loads slew_ns} {
    set vdd [dict get $corner vdd]
    set tr [expr {$slew_ns * 1e-9 / 0.6}]
    set t1 1e-10
    set stop 3e-9
    set d "* $cell sum against a carry-in load, [dict get $corner name]\n"
    append d ".include \"[file normalize $models]\"\n.include \"[file normalize $netlist]\"\n"
    append d ".temp [dict get $corner temp]\n"
    append d ".option klu method=gear reltol=1e-3 chgtol=1e-16 trtol=0.15\n"
    foreach name {VPWR VPB} { append d "V$name $name 0 $vdd\n" }
    foreach name {VGND VNB} { append d "V$name $name 0 0\n" }
    foreach input $inputs { append d "V$input $input 0 pwl(0 0 1e-9 0)\n" }
    dict for {name pf} $loads { append d "CL$name $name 0 ${pf}p\n" }
    append d "XDUT [join $ports] $cell\n\n.control\nset num_threads=1\n"

    set half [expr {$vdd / 2.0}]
    set runs {}
    foreach input $inputs {
        set side [lsearch -all -inline -exact -not $inputs $input]
        foreach state [fn::vectors [llength $side]] {
            set values [fn::vector $side $state]
            foreach edge {rise fall} {
                # find the output edge, if the input switches the output here
                dict set values $input [expr {$edge eq "rise" ? 0 : 1}]
                set before [fn::eval [dict get $expressions $output] $values]
                dict set values $input [expr {$edge eq "rise" ? 1 : 0}]
                set after [fn::eval [dict get $expressions $output] $values]
                if {$before == $after} continue
                set outedge [expr {$after ? "rise" : "fall"}]

                # hold the side inputs, ramp the switching one
                foreach name $side {
                    set level [expr {[dict get $values $name] ? $vdd : 0}]
                    append d "alter @v[string tolower $name]\[pwl\] = \[ 0 $level 1e-9 $level \]\n"
                }
                lassign [expr {$edge eq "rise" ? [list 0 $vdd] : [list $vdd 0]}] from to
                append d "alter @v[string tolower $input]\[pwl\] = \[ 0 $from $t1 $from [expr {$t1 + $tr}] $to \]\n"
                append d "tran [expr {$tr / 20.0}] $stop 0 [expr {$stop / 200.0}]\n"

                # measure the delay, the transition and the level at the end
                set name "[string tolower $input]_[join $state ""]_$edge"
                set out [string tolower $output]
                lassign [expr {$outedge eq "rise" ? [list 0.2 0.8] : [list 0.8 0.2]}] first second
                append d "meas tran d_$name trig v([string tolower $input]) val=$half $edge=1 targ v($out) val=$half $outedge=1\n"
                append d "meas tran s_$name trig v($out) val=[expr {$first * $vdd}] $outedge=1 targ v($out) val=[expr {$second * $vdd}] $outedge=1\n"
                append d "meas tran l_$name find v($out) at=[expr {$stop * 0.999}]\n"
                append d "destroy all\n"
                lappend runs [list $name $input $state $edge $outedge]
            }
        }
    }
    append d "quit\n.endc\n.end\n"
    list $d $runs
}

# Run the bench of one cell at one corner: dict {input state edge} -> {outedge delay transition}, ns
proc carry_bench {cell corner_name dir output loads slew_ns} {
    set corner [corners::get [root signoff skafa.limits.toml] $corner_name]
    set netlist [root build extracted $cell.spice]
    set models [root build models $corner_name.spice]
    foreach path [list $netlist $models] {
        if {![file readable $path]} { error "no $path: run make char first" }
    }
    set ports [vlog::ports $netlist $cell]
    lassign [fn::read $ports [root cells $cell $cell.func]] inputs outputs expressions
    lassign [carry_deck $cell $corner $netlist $models $ports $inputs $expressions $output $loads $slew_ns] deck runs

    # run ngspice in its own folder
    set f [open [file join $dir bench.sp] w]
    puts -nonewline $f $deck
    close $f
    file copy -force [file join [file dirname [models::library]] spinit] [file join $dir .spiceinit]
    set here [pwd]
    cd $dir
    try {
        set text [exec ngspice -b bench.sp 2>@1]
    } finally {
        cd $here
    }

    carry_read $text $runs [dict get $corner vdd] $output "$cell $corner_name"
}

# Read the bench's transcript: dict {input state edge} -> {outedge delay transition}, ns.
# A missing or garbled measure, or an output more than 10% of vdd from its rail at the
# end, fails.
proc carry_read {text runs vdd output label} {
    set values {}
    foreach line [split $text \n] {
        if {[regexp {^([dsl]_[a-z0-9_]+)\s+=\s+(\S+)} $line -> name value]} { dict set values $name $value }
    }
    set out {}
    foreach run $runs {
        lassign $run name input state edge outedge
        foreach kind {d s l} {
            if {![dict exists $values ${kind}_$name] || ![string is double -strict [dict get $values ${kind}_$name]]} {
                error "$label: no measure ${kind}_$name"
            }
        }
        set want [expr {$outedge eq "rise" ? $vdd : 0.0}]
        if {abs([dict get $values l_$name] - $want) > 0.1 * $vdd} {
            error "$label: $output did not settle in $name"
        }
        dict set out [list $input $state $edge] [list $outedge \
            [expr {[dict get $values d_$name] * 1e9}] [expr {[dict get $values s_$name] * 1e9}]]
    }
    return $out
}

# Check a table entry against a simulated figure: within 5% or 2 ps, in ns
proc carry_within {table simulated} {
    expr {abs($table - $simulated) <= max(0.05 * abs($simulated), 0.002)}
}

# Set every table beside the slowest state of its group; returns the rows that miss
proc carry_compare {cell corner tables simulated} {
    set misses {}
    foreach row $tables {
        set delays {}
        set transitions {}
        dict for {key result} $simulated {
            lassign $key input state edge
            lassign $result outedge delay transition
            if {$input ne [dict get $row input] || $outedge ne [dict get $row edge]} continue
            set positive [expr {($edge eq "rise") == ($outedge eq "rise")}]
            if {$positive != ([dict get $row sense] eq "positive_unate")} continue
            dict set delays $state $delay
            dict set transitions $state $transition
        }
        if {![dict size $delays]} { error "$cell $corner: no state for [dict get $row input] [dict get $row sense]" }
        set state [ch::slowest $delays]
        set label "$cell $corner [dict get $row input]->SUM_N [dict get $row edge] ([dict get $row when])"
        foreach kind {delay transition} sim [list [dict get $delays $state] [dict get $transitions $state]] {
            set table [dict get $row $kind]
            puts [format "  %-60s %-10s table %7.1f ps, bench %7.1f ps (state %s), %+.1f%%" $label $kind \
                [expr {$table * 1e3}] [expr {$sim * 1e3}] $state [expr {100.0 * ($table - $sim) / $sim}]]
            if {![carry_within $table $sim]} { lappend misses [list $label $kind $table $sim] }
        }
    }
    return $misses
}

test carry-within-1 {a table 5% or 2 ps from the bench passes, and one just past either fails} -body {
    list [carry_within 0.105 0.1] [carry_within 0.1051 0.1] [carry_within 0.0949 0.1] \
        [carry_within 0.012 0.010] [carry_within 0.0121 0.010] [carry_within 0.0079 0.010]
} -result {1 0 0 1 0 0}

test carry-read-1 {a transcript gives each run's delay and transition in ns; a level just inside 10% of vdd from the rail passes} -body {
    set runs {{cin_01_rise CIN {0 1} rise fall}}
    carry_read "d_cin_01_rise = 4.0e-10 targ=1\ns_cin_01_rise = 1.5e-10\nl_cin_01_rise = 0.179" $runs 1.8 SUM_N x
} -result {{CIN {0 1} rise} {fall 0.4 0.15}}

test carry-read-2 {a missing or garbled measure, or a level just past 10% of vdd from the rail, fails} -body {
    set runs {{cin_01_rise CIN {0 1} rise fall}}
    lmap text {
        "d_cin_01_rise = 4.0e-10\nl_cin_01_rise = 0.1"
        "d_cin_01_rise = 4.0e-10\ns_cin_01_rise = failed\nl_cin_01_rise = 0.1"
        "d_cin_01_rise = 4.0e-10\ns_cin_01_rise = 1e-10\nl_cin_01_rise = 0.181"
    } {
        catch {carry_read [subst -nocommands -novariables $text] $runs 1.8 SUM_N x} e
        set e
    }
} -result {{x: no measure s_cin_01_rise} {x: no measure s_cin_01_rise} {x: SUM_N did not settle in cin_01_rise}}

test carry-tables-1 {a Liberty cell whose output has no timing, or a table without the entry, fails} -body {
    set text {cell ("x") { pin ("SUM_N") { direction : "output"; } }}
    set group [libread::cell_text $text x]
    set small {cell ("y") { pin ("SUM_N") { timing () { related_pin : "A"; timing_sense : "positive_unate";
        cell_rise (t) { index_1 ("0.01"); index_2 ("0.001"); values ("0.1"); }
        rise_transition (t) { index_1 ("0.01"); index_2 ("0.001"); values ("0.1"); }
        cell_fall (t) { index_1 ("0.01"); index_2 ("0.001"); values ("0.1"); }
        fall_transition (t) { index_1 ("0.01"); index_2 ("0.001"); values ("0.1"); } } } }}
    list [catch {carry_tables $group SUM_N 2 2} a] $a \
        [catch {carry_tables [libread::cell_text $small y] SUM_N 2 2} b] $b \
        [llength [carry_tables [libread::cell_text $small y] SUM_N 0 0]]
} -result {1 {SUM_N has no timing} 1 {SUM_N cell_rise has no entry (2, 2)} 2}

test carry-compare-1 {the slowest state of a group is the one compared, in either order} -body {
    set tables [list [dict create input CIN sense negative_unate when "" edge fall delay 0.300 transition 0.1 slew 0.05 load 0.003]]
    set slow_first {{CIN 01 rise} {fall 0.300 0.1} {CIN 10 rise} {fall 0.250 0.1}}
    set slow_last {{CIN 10 rise} {fall 0.250 0.1} {CIN 01 rise} {fall 0.300 0.1}}
    set fast {{CIN 10 rise} {fall 0.250 0.1}}
    list [carry_compare x tt $tables $slow_first] [carry_compare x tt $tables $slow_last] \
        [llength [carry_compare x tt $tables $fast]]
} -result {{} {} 1}

test carry-compare-2 {a table with no state of its group in the bench fails} -body {
    set tables [list [dict create input A sense positive_unate when "" edge rise delay 0.3 transition 0.1 slew 0.05 load 0.003]]
    carry_compare x tt $tables {{CIN 01 rise} {fall 0.300 0.1}}
} -returnCodes error -match glob -result {*no state for A positive_unate}

# Run both mirror adders at every corner and entry
foreach cell {fa_mirror_1 fa_mirror_2} {
    foreach corner [lmap c [corners::read [root signoff skafa.limits.toml]] {dict get $c name}] {
        foreach point $carry_points {
            lassign $point si li
            test carry-load-$cell-$corner-$si-$li "$cell $corner, slew index $si, load index $li: every SUM_N table within 5% or 2 ps of the bench with COUT_N on a carry-in" -body {
                set group [carry_cell $corner $cell]
                set cin [libread::attr [carry_pin $group CIN] capacitance]
                set tables [carry_tables $group SUM_N $si $li]
                set row [lindex $tables 0]
                set load [dict get $row load]
                set cout [expr {max($load, $cin)}]
                puts "  $cell $corner: COUT_N on $cout pF (CIN $cin pF), SUM_N on $load pF, slew [dict get $row slew] ns"
                set sim [carry_bench $cell $corner [makeDirectory carry_${cell}_${corner}_$si$li] SUM_N \
                    [dict create COUT_N $cout SUM_N $load] [dict get $row slew]]
                carry_compare $cell $corner $tables $sim
            } -result {}
        }
    }
}

cleanupTests
