# Characterisation job order

source [file join [file dirname [file normalize [info script]]] char.tcl]

namespace eval order {}

# Give the weight of a cell: the transistors of its schematic times its characterisation
# jobs (input and side state). The schematic is read, because the extracted netlist may not
# be built yet when make reads the order.
proc order::weight {cdl func cell} {
    set devices 0
    foreach words [libread::subckt $cdl $cell] {
        if {[string match -nocase {[mx]*} [lindex $words 0]]} { incr devices }
    }
    if {!$devices} { error "order: $cdl holds no transistor of $cell" }
    lassign [fn::read [vlog::ports $cdl $cell] $func] inputs outputs expressions
    set jobs [ch::jobs $inputs [fn::groups $inputs $outputs $expressions]]
    if {![llength $jobs]} { error "order: $cell has no input that switches an output" }
    expr {$devices * [llength $jobs]}
}

# Sort cells heaviest first; lsort is stable, so cells of equal weight keep their order
proc order::sort {weights} {
    set pairs {}
    dict for {cell weight} $weights { lappend pairs [list $cell $weight] }
    lmap pair [lsort -integer -decreasing -index 1 $pairs] { lindex $pair 0 }
}

# Print the cells of the command line heaviest first
if {[info exists argv0] && [file tail $argv0] eq "order.tcl"} {
    if {[catch {
        set weights {}
        foreach cell $argv {
            dict set weights $cell [order::weight [file join cells $cell $cell.cdl] [file join cells $cell $cell.func] $cell]
        }
        puts [order::sort $weights]
    } err]} {
        puts stderr $err
        exit 1
    }
}
