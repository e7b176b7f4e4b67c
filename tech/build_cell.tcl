# Magic batch entry: draws cells/$CELL/$CELL.tcl with the row template and
# writes build/gds/$CELL.gds and build/lef/$CELL.lef (lef write -pinonly).
# Run from the project's root by the Makefile; any error exits non-zero.
if {[catch {
    set cell $::env(CELL)
    source [file join cells $cell $cell.tcl]
    tpl::order_ports [file join cells $cell $cell.cdl]
    tpl::finish [file join build gds $cell.gds] [file join build lef $cell.lef]
} err]} {
    puts stderr "build_cell: $err"
    exit 1
}
quit -noprompt
