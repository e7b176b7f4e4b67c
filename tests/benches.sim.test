# Cascade decks in ngspice

package require tcltest 2
namespace import ::tcltest::*
source [file join [file dirname [info script]] lib.tcl]
source [root benches cascade.tcl]
source [root char corners.tcl]

proc slurp {path} { set f [open $path]; set t [read $f]; close $f; return $t }
proc slurp_case {name} { slurp [root tests cases cascade $name] }

# Run a deck of the stand-in adder with plain ngspice; extra lines go last, as signoff
# puts its parameters. Gives the printed figures, or fails on an ngspice error other
# than a measure that found no edge.
proc stub_run {tag deck args} {
    set lines [split $deck \n]
    set text "[lindex $lines 0]\n.param vdd=1.8\n.include [root tests cases cascade stubs.sp]\n"
    append text [join [lrange $lines 1 end-2] \n]\n
    append text [join $args \n]\n.end\n
    set path [file join [temporaryDirectory] stub_$tag.sp]
    set f [open $path w]; puts -nonewline $f $text; close $f
    puts "ngspice $tag [join $args]"
    set failed [catch {exec ngspice -b $path 2>@1} log]
    file delete $path
    if {$failed} { error "ngspice $tag: $log" }
    foreach line [split $log \n] {
        if {[regexp {^Error} $line] && ![regexp {^Error: measure } $line]} { error "ngspice $tag: $line" }
    }
    set figures {}
    foreach line [split $log \n] {
        if {[regexp {^(\w+) = (\S+)$} $line -> name value]} { dict set figures $name $value }
    }
    return $figures
}

# Give the deck of fa_gdi_1 with or without the parameters
proc stub_deck {stages parametric} {
    set saved $cascade::swept
    set cascade::swept [expr {$parametric ? {fa_gdi_1} : {}}]
    set deck [cascade::deck fa_gdi_1 $stages]
    set cascade::swept $saved
    return $deck
}

proc near {value expected tolerance} { expr {abs($value - $expected) <= $tolerance} }

test benches-stub-default {at its defaults the parametric deck gives the fixed deck's figures} -body {
    set fixed [stub_run fixed [stub_deck 4 0]]
    set swept [stub_run swept [stub_deck 4 1]]
    set differ {}
    dict for {name value} $fixed {
        if {![dict exists $swept $name] || abs([dict get $swept $name] - $value) > 1e-6 * abs($value)} {
            lappend differ $name
        }
    }
    list [dict size $fixed] [dict size $swept] $differ
} -result {12 12 {}}

# The sum's RC is 10 ns: read 10 ns after the edge it is about e^-1 from its last level,
# read 20 ns after it e^-2
test benches-stub-read {read=20n moves every level read 10 ns later} -body {
    set default [stub_run read10 [stub_deck 4 1]]
    set late [stub_run read20 [stub_deck 4 1] {.param read=20n}]
    list [near [dict get $default low_max_pct] 37.2 1] [near [dict get $default high_min_pct] 75.2 1] \
        [near [dict get $late low_max_pct] 13.7 1] [near [dict get $late high_min_pct] 88.0 1]
} -result {1 1 1 1}

# Through an RC of 20 ps, a slow ramp is followed about 20 ps behind; a sharp one sooner
test benches-stub-ramp {ramp=1n and ramp=20p change the carry-in edge} -body {
    set slow [dict get [stub_run ramp1n [stub_deck 4 1] {.param ramp=1n}] stage0_carry_rise_ps]
    set sharp [dict get [stub_run ramp20p [stub_deck 4 1] {.param ramp=20p}] stage0_carry_rise_ps]
    list [near $slow 20 0.5] [expr {$sharp < 17}]
} -result {1 1}

# With 5 ns of carry RC, a stage's carry takes about 3.5 ns and the fourth one is not
# there 11 ns after the edge
test benches-stub-late {a carry that has not come by the end leaves its delay out} -body {
    set figures [stub_run late [stub_deck 4 1] {.param carry_r=5meg}]
    list [dict exists $figures stage0_carry_fall_ps] [dict exists $figures stage3_carry_fall_ps] \
        [dict exists $figures chain_cin_fall_ps] [dict exists $figures high_min_pct]
} -result {1 0 0 1}

test benches-stub-late-fixed {in a deck without parameters too, a late carry leaves out its delay and no level} -body {
    set figures [stub_run late_fixed [stub_deck 4 0] {.param carry_r=5meg}]
    list [dict exists $figures stage0_carry_fall_ps] [dict exists $figures stage2_carry_fall_ps] \
        [dict exists $figures stage3_carry_fall_ps] [dict exists $figures chain_cin_fall_ps] \
        [dict exists $figures high_min_pct] [dict exists $figures low_max_pct]
} -result {1 1 0 0 1 1}

test benches-stub-negative {a negative read time fails the run} -body {
    stub_run negative [stub_deck 4 1] {.param read=-5n}
} -returnCodes error -match glob -result {ngspice negative: *}

# Run decks on the kit's models side by side, each in one ngspice process (two cores for
# two decks). The corner's models, .temp and vdd and the netlists go after each title, as
# signoff puts them. Gives each deck's printed figures, or fails on any ngspice error.
proc kit_run {decks corner netlists dir} {
    foreach netlist $netlists {
        if {![file readable $netlist]} { error "ngspice: no netlist $netlist" }
    }
    set models [file join $::env(PDK_ROOT) sky130A libs.tech combined sky130.lib.spice]
    set header ".lib \"$models\" [dict get $corner process]\n"
    append header ".temp [dict get $corner temp]\n.param vdd=[dict get $corner vdd]\n"
    foreach netlist $netlists { append header ".include \"[file normalize $netlist]\"\n" }

    # Write the decks
    file mkdir $dir
    file copy -force [file join $::env(PDK_ROOT) sky130A libs.tech combined spinit] [file join $dir .spiceinit]
    dict for {tag deck} $decks {
        set lines [split $deck \n]
        set f [open [file join $dir $tag.sp] w]
        puts -nonewline $f "[lindex $lines 0]\n$header[join [lrange $lines 1 end] \n]"
        close $f
    }

    # Start them all, then wait for each
    set here [pwd]
    cd $dir
    set runs [dict map {tag deck} $decks {
        puts "ngspice $tag at [dict get $corner name]"
        open "|ngspice -b $tag.sp >& $tag.log" w
    }]
    cd $here
    set failures {}
    dict for {tag channel} $runs {
        if {[catch {close $channel} message]} { lappend failures "ngspice $tag: $message" }
    }

    # Read the logs
    set results {}
    dict for {tag -} $decks {
        set log [slurp [file join $dir $tag.log]]
        foreach line [split $log \n] {
            if {[regexp {^Error|failed} $line]} { lappend failures "ngspice $tag: $line" }
        }
        set figures {}
        foreach line [split $log \n] {
            if {[regexp {^(\w+) = (\S+)$} $line -> name value]} { dict set figures $name $value }
        }
        dict set results $tag $figures
    }
    if {[llength $failures]} { error [join $failures \n] }
    return $results
}

proc figure {figures name} {
    if {![dict exists $figures $name] || ![string is double -strict [dict get $figures $name]]} {
        error "no figure $name among [dict keys $figures]"
    }
    dict get $figures $name
}

# Extract the kit's buf_1 and inv_1 as signoff does for the benches (Magic, C only)
proc kit_cells {dir} {
    set cells {sky130_fd_sc_hd__buf_1 sky130_fd_sc_hd__inv_1}
    puts "signoff extract $cells"
    set here [pwd]
    cd [root]
    set failed [catch {exec signoff extract signoff/skafa.toml {*}$cells --to $dir --out [file join $dir log] 2>@1} log]
    cd $here
    if {$failed} { error "signoff extract: $log" }
    lmap cell $cells { file join $dir $cell.spice }
}

proc within {value reference share} { expr {abs($value - $reference) <= $share * abs($reference)} }

test benches-kit-within {a figure just inside 2% of its reference matches and one just past does not, above or below} -body {
    list [within 101.99 100 0.02] [within 102.01 100 0.02] [within 98.01 100 0.02] [within 97.99 100 0.02]
} -result {1 0 1 0}

test benches-kit-nonetlist {a missing netlist fails the run} -body {
    kit_run [dict create missing [slurp_case stage1_ccmos.sp]] [corners::get [root signoff skafa.limits.toml] tt_025C_1v80] \
        [list [root build extracted nokit_fa.spice]] [makeDirectory kit_missing]
} -returnCodes error -match glob -result {ngspice: no netlist */nokit_fa.spice}

test benches-kit-garbled {a deck that calls an adder no netlist holds fails the run} -body {
    kit_run [dict create garbled "garbled\nXadder a b c d e f g h i nokit_fa\n.tran 1p 1n\n.end\n"] \
        [corners::get [root signoff skafa.limits.toml] tt_025C_1v80] {} [makeDirectory kit_garbled]
} -returnCodes error -match glob -result {*ngspice garbled: Error: unknown subckt: * nokit_fa*}

test benches-kit-nofigure {a figure the run did not print fails} -body {
    figure {hand_rise_ps 222.3} hand_fall_ps
} -returnCodes error -result {no figure hand_fall_ps among hand_rise_ps}

# Stage 1 of the 4-stage fa_ccmos_1 chain at tt, from the hand deck and from the committed
# deck, on the extracted adder and the kit cells as signoff extracts them. The hand deck
# has its own edge times, a 2 ps step (the bench's is 10 ps) and its own crossing reads.
# A 2% tolerance covers the step and still tells the two edges apart, whose delays differ
# by about 40%.
test benches-kit-stage1 {stage 1 of cascade4_fa_ccmos_1 at tt: the bench's carry delays against a hand deck} -body {
    set start [clock milliseconds]
    set corner [corners::get [root signoff skafa.limits.toml] tt_025C_1v80]
    set dir [makeDirectory kit_stage1]
    set netlists [list [root build extracted fa_ccmos_1.spice] {*}[kit_cells [file join $dir kit]]]
    set decks [dict create hand [slurp_case stage1_ccmos.sp] bench [slurp [root benches cascade4_fa_ccmos_1.sp]]]
    set figures [kit_run $decks $corner $netlists $dir]
    set hand [dict get $figures hand]
    set bench [dict get $figures bench]
    set rise [figure $hand hand_rise_ps]
    set fall [figure $hand hand_fall_ps]
    set bench_rise [figure $bench stage1_carry_rise_ps]
    set bench_fall [figure $bench stage1_carry_fall_ps]
    puts "  stage 1 carry rise: hand $rise ps, bench $bench_rise ps"
    puts "  stage 1 carry fall: hand $fall ps, bench $bench_fall ps"
    puts "  run time [format %.1f [expr {([clock milliseconds] - $start) / 1000.0}]] s"
    list [within $bench_rise $rise 0.02] [within $bench_fall $fall 0.02] \
        [expr {![within $fall $rise 0.02] && ![within $rise $fall 0.02]}] \
        [expr {![within $bench_rise $fall 0.02] && ![within $bench_fall $rise 0.02]}]
} -result {1 1 1 1}

cleanupTests
