# Kit reference extraction

package require tcltest 2
namespace import ::tcltest::*
source [file join [file dirname [info script]] lib.tcl]
source [root char reference.tcl]

# Extract the kit's inv_1 with the reference configuration, away from build/
test ref-extract-1 {the reference configuration extracts a kit cell with resistors} -body {
    set netlists [makeDirectory ref_netlists]
    set work [makeDirectory ref_signoff]
    set here [pwd]
    cd [root]
    try {
        exec signoff extract signoff/reference.toml sky130_fd_sc_hd__inv_1 --to $netlists --out $work
    } finally {
        cd $here
    }
    lassign [ref::parasitics [file join $netlists sky130_fd_sc_hd__inv_1.spice] sky130_fd_sc_hd__inv_1] resistors capacitors
    list [expr {$resistors > 0}] [expr {$capacitors > 0}]
} -result {1 1}

cleanupTests
