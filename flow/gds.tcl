# Block GDS writer

# Stop with a message
proc gds_fail {msg} {
    puts stderr "gds.tcl: $msg"
    quit -noprompt
    exit 1
}

# Check the environment that run.tcl sets
foreach v {GDS_TOP GDS_DEF GDS_OUT GDS_TECH_LEF GDS_CELLS} {
    if {![info exists ::env($v)]} { gds_fail "$v is not set" }
}

if {[catch {
    # cell layouts go out exactly as drawn; only the top cell is new
    gds readonly true
    gds rescale false
    foreach g $::env(GDS_CELLS) {
        gds read $g
    }
    # tech LEF for the router's via definitions
    lef read $::env(GDS_TECH_LEF)
    def read $::env(GDS_DEF)
    load $::env(GDS_TOP)
    select top cell
    # the DEF pins become port labels on metal in the top cell
    set ports [port first]
    if {$ports < 0} { error "top cell has no ports" }
    # Write no interaction shapes in the top cell: the cells carry their own
    # implants, and Magic's fix-up between a tap's psdm and a flipped cell's
    # psdm band left a 0.005 um step that fails psdm.1
    cif *hier write disable
    gds write $::env(GDS_OUT)
} err]} {
    gds_fail $err
}
quit -noprompt
