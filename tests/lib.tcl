# Shared by the test files: the project root and the kit's cell GDS.
if {![info exists ::skafa_root]} {
    set ::skafa_root [file dirname [file dirname [file normalize [info script]]]]
}
proc root {args} { file join $::skafa_root {*}$args }
proc kit_gds {} {
    file join $::env(PDK_ROOT) sky130A libs.ref sky130_fd_sc_hd gds sky130_fd_sc_hd.gds
}
# Cells drawn with the template (one folder each under cells/)
proc skafa_cells {} {
    lsort [lmap d [glob -type d -directory [root cells] *] {file tail $d}]
}
