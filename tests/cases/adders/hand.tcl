# Hand-run delay deck

source [file join [file dirname [file dirname [file dirname [file dirname [file normalize [info script]]]]]] char func.tcl]

namespace eval hand {}

# List the side states in which the input moves the output, each as
# {values {rise outedge fall outedge}}: the output's edge for each input edge
proc hand::states {expression input side} {
    set states {}
    set n [llength $side]
    for {set k 0} {$k < (1 << $n)} {incr k} {
        set values {}
        set i $n
        foreach s $side { incr i -1; dict set values $s [expr {($k >> $i) & 1}] }
        set low [fn::eval $expression [dict merge $values [list $input 0]]]
        set high [fn::eval $expression [dict merge $values [list $input 1]]]
        if {$low == $high} continue
        set up [expr {$high ? "rise" : "fall"}]
        set down [expr {$high ? "fall" : "rise"}]
        lappend states [list $values [dict create rise $up fall $down]]
    }
    return $states
}

# Write the deck: the input ramps up at t1 and down at t2 in each side state in turn,
# every output carries the load, and one delay is measured per input edge
proc hand::deck {cell netlist input output outputs ports side states slew_ns load_pf vdd} {
    set tr [format %.6g [expr {$slew_ns / 0.6}]]
    set t1 0.2
    set t2 [format %.6g [expr {$t1 + $tr + 3.0}]]
    set stop [format %.6g [expr {$t2 + $tr + 3.0}]]
    set half [expr {$vdd / 2.0}]
    set models [file join $::env(PDK_ROOT) sky130A libs.tech combined sky130.lib.spice]

    # title, models and cell
    set d "* $cell $input to $output, tt, slew $slew_ns ns, load $load_pf pF\n"
    append d ".lib \"$models\" tt\n.include \"[file normalize $netlist]\"\n.temp 25\n"
    append d ".option method=gear reltol=1e-4\n"
    if {[llength $side]} { append d ".param [join [lmap s $side {string cat s_$s=0}]]\n" }

    # supplies, ramp, held inputs, loads
    append d "VPWR VPWR 0 $vdd\nVPB VPB 0 $vdd\nVGND VGND 0 0\nVNB VNB 0 0\n"
    append d "VIN $input 0 pwl(0 0 ${t1}n 0 [format %.6g [expr {$t1 + $tr}]]n $vdd ${t2}n $vdd [format %.6g [expr {$t2 + $tr}]]n 0)\n"
    foreach s $side { append d "V$s $s 0 {s_$s}\n" }
    foreach o $outputs { append d "C$o $o 0 ${load_pf}p\n" }
    append d "XDUT [join $ports] $cell\n\n.control\nset num_threads=1\n"

    # one transient per side state
    foreach state $states {
        lassign $state values edges
        foreach s $side { append d "alterparam s_$s = [expr {[dict get $values $s] ? $vdd : 0}]\n" }
        append d "reset\ntran 1p ${stop}n 0 2p\n"
        foreach inedge {rise fall} at [list $t1 $t2] {
            set outedge [dict get $edges $inedge]
            append d "meas tran d_$inedge trig v($input) val=$half $inedge=1 targ v($output) val=$half td=${at}n $outedge=1\n"
            append d "echo @delay [join [dict values $values] {}] $inedge $outedge \$&d_$inedge\n"
        }
        append d "destroy all\n"
    }
    append d "quit\n.endc\n.end\n"
    return $d
}

# Simulate every side state in which the input moves the output, at tt, in dir:
# dict {inedge outedge} -> slowest delay in ns
proc hand::run {root cell input output slew_ns load_pf dir} {
    set netlist [file join $root build extracted $cell.spice]
    if {![file exists $netlist]} { error "hand: no extracted netlist $netlist (make $netlist)" }
    set ports [vlog::ports $netlist $cell]
    lassign [fn::read $ports [file join $root cells $cell $cell.func]] inputs outputs functions
    if {$output ni $outputs} { error "hand: $cell has no output $output" }
    if {$input ni $inputs} { error "hand: $cell has no input $input" }
    set side [lsearch -all -inline -exact -not $inputs $input]
    set states [states [dict get $functions $output] $input $side]
    if {![llength $states]} { error "hand: $input never moves $output" }
    puts "  $cell $input to $output: [llength $states] side states in ngspice"

    file mkdir $dir
    file copy -force [file join $::env(PDK_ROOT) sky130A libs.tech combined spinit] [file join $dir .spiceinit]
    set f [open [file join $dir deck.sp] w]
    puts -nonewline $f [deck $cell $netlist $input $output $outputs $ports $side $states $slew_ns $load_pf 1.8]
    close $f
    set log [file join $dir ngspice.out]
    set here [pwd]
    cd $dir
    set status [catch {exec ngspice -b deck.sp > ngspice.out 2>@1} message]
    cd $here
    if {$status} { error "hand: ngspice failed: $message (see $log)" }

    # read the slowest state of each edge pair
    set lines [regexp -all -inline -line {^@delay .*$} [libread::slurp $log]]
    if {[llength $lines] != 2 * [llength $states]} {
        error "hand: [llength $lines] delays printed, not [expr {2 * [llength $states]}] (see $log)"
    }
    set slowest {}
    foreach line $lines {
        lassign $line - state inedge outedge delay
        if {![string is double -strict $delay]} { error "hand: state $state, input $inedge: no delay in '$line' (see $log)" }
        set key [list $inedge $outedge]
        if {![dict exists $slowest $key] || $delay > [dict get $slowest $key]} { dict set slowest $key $delay }
    }
    return [dict map {key delay} $slowest {expr {$delay * 1e9}}]
}
