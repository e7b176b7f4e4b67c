# Block flow for OpenROAD

set flow_dir [file dirname [file normalize [info script]]]
source [file join $flow_dir rows.tcl]
source [file join $flow_dir floorplan.tcl]

# Environment helpers
proc env_required {name} {
    if {![info exists ::env($name)] || [string trim $::env($name)] eq ""} {
        error "flow: environment variable $name is not set"
    }
    return [string trim $::env($name)]
}

proc env_default {name default} {
    if {[info exists ::env($name)] && [string trim $::env($name)] ne ""} {
        return [string trim $::env($name)]
    }
    return $default
}

proc need_file {path what} {
    if {![file readable $path]} {
        error "flow: $what \"$path\" is missing"
    }
    return $path
}

# Read settings from the environment
# EXTRA_LEF and EXTRA_GDS are space-separated lists of SKAFA cell views.
set block      [env_required BLOCK]
set verilog    [need_file [env_required VERILOG] "netlist"]
set util       [env_required UTIL]
set out        [env_required OUT]
set extra_lef  [env_default EXTRA_LEF ""]
set extra_gds  [env_default EXTRA_GDS ""]
set seed       [env_default SEED 1]
set stop_after [env_default STOP_AFTER ""]
set cores      [env_default NUM_CORES 1]
set pdk_root   [env_required PDK_ROOT]

# Check settings
skafa::rows::check_target $util
foreach {name v} [list SEED $seed NUM_CORES $cores] {
    if {![string is integer -strict $v] || $v < 1} {
        error "flow: $name \"$v\" is not a positive whole number"
    }
}
if {$stop_after ni {"" pin_access}} {
    error "flow: STOP_AFTER \"$stop_after\" is not one of: pin_access"
}

# Find kit views
set hd       [file join $pdk_root sky130A libs.ref sky130_fd_sc_hd]
set tech_lef [need_file [file join $hd techlef sky130_fd_sc_hd__nom.tlef] "tech LEF"]
set cell_lef [need_file [file join $hd lef sky130_fd_sc_hd.lef] "cell LEF"]
set cell_gds [need_file [file join $hd gds sky130_fd_sc_hd.gds] "cell GDS"]
foreach f [concat $extra_lef $extra_gds] { need_file $f "extra cell view" }

# Start the step clock
file mkdir $out
set t_start [clock milliseconds]
proc stamp {step} {
    puts [format "flow: %-10s at %6.1f s" $step \
              [expr {([clock milliseconds] - $::t_start) / 1000.0}]]
}

# Use NUM_CORES threads
set_thread_count $cores

# Read LEF and netlist
read_lef $tech_lef
read_lef $cell_lef
foreach f $extra_lef { read_lef $f }
read_verilog $verilog
link_design $block
stamp read

# Floorplan by rows
set fp [skafa::flow::floorplan_rows $util]

# Add taps and power grid
skafa::flow::place_taps $fp
skafa::flow::power_grid

# Report utilisation reached
set reached [skafa::flow::report_util $fp $util [file join $out util.rpt]]
stamp floorplan

# Place cells
set density [skafa::flow::place_density $util $reached]
# Run global placement on one thread, because on a few cells more threads add
# only overhead.
set_thread_count 1
global_placement -skip_io -density $density -disable_pin_density_adjust
set_thread_count $cores
place_pins -hor_layers met3 -ver_layers met2

# Legalise and fill rows
detailed_placement
check_placement -verbose
filler_placement {sky130_fd_sc_hd__fill_8 sky130_fd_sc_hd__fill_4
                  sky130_fd_sc_hd__fill_2 sky130_fd_sc_hd__fill_1}
check_placement -verbose
skafa::flow::check_rows_full
stamp place

# Find pin access points
set_routing_layers -signal met1-met5
set_global_routing_layer_adjustment met1-met5 0.2
pin_access
stamp pin_access

# Stop after pin access if asked
if {$stop_after eq "pin_access"} {
    write_db [file join $out pin_access.odb]
    puts "flow: stopped after pin_access, wrote [file join $out pin_access.odb]"
    exit 0
}

# Route globally
global_route -congestion_report_file [file join $out 5_1_grt_congestion.rpt]
stamp grt

# Route in detail
set drc_rpt [file join $out 5_route_drc.rpt]
# Skip the router's own pin access, because it already ran above.
detailed_route -output_drc $drc_rpt -drc_report_iter_step 1 \
    -or_seed $seed -no_pin_access -verbose 1
skafa::flow::check_routed $drc_rpt
stamp route

# Write results
write_db      [file join $out 6_final.odb]
write_def     [file join $out 6_final.def]
write_verilog [file join $out 6_final.v]
write_verilog -include_pwr_gnd [file join $out 6_final.pwr.v]
stamp write

# Stream GDS with Magic
skafa::flow::write_gds $block $out $tech_lef $cell_gds $extra_gds

# Report run time
set secs [expr {([clock milliseconds] - $t_start) / 1000.0}]
puts [format "flow: %s done in %.1f s on %d thread(s)" $block $secs $cores]
