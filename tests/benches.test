# Cascade bench tests

package require tcltest 2
namespace import ::tcltest::*
source [file join [file dirname [info script]] lib.tcl]
source [root benches cascade.tcl]

proc slurp {path} { set f [open $path]; set t [read $f]; close $f; return $t }
proc generate {args} { exec -keepnewline tclsh [root benches cascade.tcl] {*}$args 2>@1 }

# Committed decks against the generator
set decks [lsort [glob -nocomplain -directory [root benches] cascade*.sp]]
test benches-decks {cascade decks are committed} -body {
    expr {[llength $decks] > 0}
} -result 1

foreach deck $decks {
    set name [file rootname [file tail $deck]]
    if {![regexp {^cascade([0-9]+)_(.+)$} $name -> stages cell]} {
        test benches-$name "$name is named cascadeN_CELL" -body { set name } -result cascadeN_CELL
        continue
    }
    test benches-$name "$name equals the generator's output" -body {
        puts "generate $cell $stages"
        expr {[generate $cell $stages] eq [slurp $deck]}
    } -result 1
}

# Refused arguments
test benches-nocell {a cell without a schematic fails} -body {
    generate nokit_fa 4
} -returnCodes error -match glob -result {*nokit_fa has no schematic*}

test benches-nostages {a chain of 0 stages fails} -body {
    generate fa_ccmos_1 0
} -returnCodes error -match glob -result {*stage count*not '0'*}

test benches-notadder {a cell with other ports fails} -body {
    generate aoi21_1 4
} -returnCodes error -match glob -result {*not those of a full adder*}

# Parameters: only the swept adders' decks take the ramp and the read time
foreach deck $decks {
    set name [file rootname [file tail $deck]]
    if {![regexp {^cascade[0-9]+_(.+)$} $name -> cell]} { continue }
    set expected [expr {$cell in $cascade::swept ? {{.param ramp=100p read=10n}} : {}}]
    test benches-params-$name "$name sets [expr {$expected eq {} ? {no .param} : {the ramp and the read time}}]" -body {
        regexp -all -inline -line {^\.param .*$} [slurp $deck]
    } -result $expected
}

# Delays: one that finds no edge drops out alone. Each starts at -1 s before its measure,
# and no line but its guarded print reads it.
proc unguarded {text} {
    set lines [split $text \n]
    set names [lmap {- name} [regexp -all -inline -line {^meas tran (\w+) trig } $text] { set name }]
    set bad {}
    foreach name $names {
        set start [lsearch -exact $lines "let $name = -1"]
        set measure [lsearch -glob $lines "meas tran $name trig *"]
        set guard [lsearch -exact $lines "if $name > -1"]
        set print [list "let ${name}_ps = 1e12 * $name" "print ${name}_ps" end]
        set uses [lsearch -all -regexp $lines "\\m$name\\M"]
        if {$start < 0 || $start > $measure || $guard < 0 || [lrange $lines $guard+1 $guard+3] ne $print
                || $uses ne [lsort -integer [list $start $measure $guard [expr {$guard + 1}]]]} {
            lappend bad $name
        }
    }
    list [llength $names] $bad
}

foreach deck $decks {
    set name [file rootname [file tail $deck]]
    if {![regexp {^cascade([0-9]+)_} $name -> stages]} { continue }
    test benches-late-$name "$name prints each delay only where its measure found an edge" -body {
        unguarded [slurp $deck]
    } -result [list [expr {2 * ($stages + 1)}] {}]
}

test benches-late-bare {a delay read with no guard is found} -body {
    unguarded "let d = -1\nmeas tran d trig v(a) val=1 rise=1 targ v(b) val=1 rise=1\nlet d_ps = 1e12 * d\nprint d_ps\n"
} -result {1 d}

test benches-late-unset {a delay measured with no start value is found} -body {
    unguarded "meas tran d trig v(a) val=1 rise=1 targ v(b) val=1 rise=1\nif d > -1\nlet d_ps = 1e12 * d\nprint d_ps\nend\n"
} -result {1 d}

test benches-late-used {a delay that another line reads is found} -body {
    unguarded "let d = -1\nmeas tran d trig v(a) val=1 rise=1 targ v(b) val=1 rise=1\nlet e = 2 * d\nif d > -1\nlet d_ps = 1e12 * d\nprint d_ps\nend\n"
} -result {1 d}

# Expected levels: carry in, carry out, sum out of stages 0 to 3
proc chain {inverting level} {
    lmap stage {0 1 2 3} { cascade::levels $inverting $stage $level }
}

test benches-levels-true {a true chain follows its carry-in at every stage} -body {
    list [chain 0 1] [chain 0 0]
} -result {{{1 1 0} {1 1 0} {1 1 0} {1 1 0}} {{0 0 1} {0 0 1} {0 0 1} {0 0 1}}}

test benches-levels-inverting {an inverting chain alternates, true at odd stages} -body {
    list [chain 1 1] [chain 1 0]
} -result {{{1 0 1} {0 1 0} {1 0 1} {0 1 0}} {{0 1 0} {1 0 1} {0 1 0} {1 0 1}}}

cleanupTests
