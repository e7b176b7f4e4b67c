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

cleanupTests
