# Cascade decks on stand-in adders

package require tcltest 2
namespace import ::tcltest::*
source [file join [file dirname [info script]] lib.tcl]
source [root benches cascade.tcl]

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

test benches-stub-negative {a negative read time fails the run} -body {
    stub_run negative [stub_deck 4 1] {.param read=-5n}
} -returnCodes error -match glob -result {ngspice negative: *}

cleanupTests
