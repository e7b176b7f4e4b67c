# GDI levels study runs

package require tcltest 2
namespace import ::tcltest::*
source [file join [file dirname [info script]] lib.tcl]
source [root study gdi_levels.tcl]

# Simulator
test gdi-run-1 {a deck that ngspice cannot run fails} -body {
    set folder [makeDirectory broken]
    set f [open [file join $folder deck.sp] w]
    puts $f "broken deck\n.include \"/nonexistent/cell.spice\"\nV1 a 0 1\n.end"
    close $f
    gdi::simulate [list $folder]
} -returnCodes error -match glob -result {*ngspice failed in *broken*}

# Gmin order
# The study runs its transient first and sets gmin for the operating points after it,
# because ngspice's option line changes every later analysis and none before it. A node
# held by 1e15 ohm against a reverse diode shows which gmin each analysis used.
test gdi-run-2 {option gmin moves the operating points after it and leaves the transient before it} -body {
    set folder [makeDirectory gmin_order]
    set f [open [file join $folder deck.sp] w]
    puts $f "gmin order\nVp vp 0 1.8\nR1 vp n 1e15\nD1 0 n dm\n.model dm D(IS=1e-20)"
    puts $f ".control\nset num_threads=1\ntran 1n 10n\nmeas tran vt find v(n) at=10n\nop\nlet vdef = v(n)\nprint vdef"
    puts $f "option gmin=1e-18\nop\nlet vlow = v(n)\nprint vlow\n.endc\n.end"
    close $f
    set log [exec ngspice -b [file join $folder deck.sp] 2>@1]
    set levels {}
    foreach name {vt vdef vlow} {
        if {![regexp "(?n)^$name\\s+=\\s+(\\S+)" $log -> level]} { error "no $name in the log" }
        dict set levels $name $level
    }
    list [expr {[dict get $levels vt] < 0.01}] [expr {[dict get $levels vdef] < 0.01}] [expr {[dict get $levels vlow] > 1.79}]
} -result {1 1 1}

cleanupTests
