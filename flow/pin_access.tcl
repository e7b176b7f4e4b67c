# pin_access.tcl -- run the block flow up to the router's pin access and
# write $OUT/pin_access.odb (for the access-point counter).
#
#   openroad -no_init -exit flow/pin_access.tcl
set ::env(STOP_AFTER) pin_access
source [file join [file dirname [file normalize [info script]]] run.tcl]
