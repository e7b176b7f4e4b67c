# Verilog model writer

source [file join [file dirname [file normalize [info script]]] libread.tcl]

namespace eval vlog {
    variable supplies {VPWR VGND VPB VNB}
}

proc vlog::slurp {path} { libread::slurp $path }

# Ports of the .subckt line for cell, in order; CDL continuation lines (+) are joined
proc vlog::ports {cdl cell} {
    set text [string map [list "\n+" " "] [slurp $cdl]]
    foreach line [split $text \n] {
        if {[regexp -nocase {^\s*\.subckt\s+(\S+)\s*(.*)$} $line -> name rest] && $name eq $cell} {
            set ports [regexp -all -inline {\S+} $rest]
            if {[llength [lsort -unique $ports]] != [llength $ports]} {
                error "verilog: $cdl: a port of $cell is listed twice"
            }
            return $ports
        }
    }
    error "verilog: $cdl has no .subckt line for $cell"
}

# {output expression ...} from a .func file, checked against the ports
proc vlog::functions {func ports} {
    variable supplies
    foreach s $supplies {
        if {$s ni $ports} { error "verilog: the schematic has no $s port" }
    }
    set outs {}
    set n 0
    foreach line [split [slurp $func] \n] {
        incr n
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} continue
        if {![regexp {^([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(.+)$} $line -> out expr]} {
            error "verilog: $func:$n: not 'OUTPUT = expression': $line"
        }
        if {$out ni $ports || $out in $supplies} {
            error "verilog: $func:$n: $out is not a signal port of the schematic"
        }
        if {[dict exists $outs $out]} { error "verilog: $func:$n: $out is given twice" }
        if {![regexp {^[A-Za-z0-9_()!~&|^ ]+$} $expr]} {
            error "verilog: $func:$n: only names, ( ) ! ~ & | ^ may appear: $expr"
        }
        set depth 0
        foreach ch [split $expr ""] {
            if {$ch eq "("} { incr depth } elseif {$ch eq ")"} { incr depth -1 }
            if {$depth < 0} break
        }
        if {$depth != 0} { error "verilog: $func:$n: unbalanced parentheses: $expr" }
        dict set outs $out $expr
    }
    if {[dict size $outs] == 0} { error "verilog: $func gives no output" }
    set inputs [lmap p $ports {expr {$p in $supplies || [dict exists $outs $p] ? [continue] : $p}}]
    dict for {out expr} $outs {
        foreach name [regexp -all -inline {[A-Za-z_][A-Za-z0-9_]*} $expr] {
            if {$name ni $inputs} {
                error "verilog: $func: $out reads $name, which is not an input port"
            }
        }
    }
    foreach in $inputs {
        set used 0
        dict for {out expr} $outs {
            if {$in in [regexp -all -inline {[A-Za-z_][A-Za-z0-9_]*} $expr]} { set used 1 }
        }
        if {!$used} { error "verilog: $func: no output reads the input $in" }
    }
    return [list $inputs $outs]
}

# Read the specify paths of a cell from a Liberty at one entry: the slew index
# nearest slew_ns and the load index nearest load_pf. Returns {} for a cell the
# Liberty does not hold, else a list of {condition input polarity output rise fall slew load}.
proc vlog::paths {library cell slew_ns load_pf} {
    set found [libread::children $library cell $cell]
    if {![llength $found]} { return {} }
    set paths {}
    foreach pin [libread::children [lindex $found 0] pin] {
        foreach timing [libread::children $pin timing] {
            set related [libread::attr $timing related_pin]
            set sense [libread::attr $timing timing_sense]
            set polarity [dict get {positive_unate + negative_unate - non_unate ""} $sense]
            set delays {}
            set entry {}
            foreach kind {cell_rise cell_fall} {
                set tables [libread::children $timing $kind]
                if {[llength $tables] != 1} { error "verilog: $cell $related: [llength $tables] $kind tables" }
                lassign [libread::table [lindex $tables 0]] slews loads values
                set i [libread::nearest $slews $slew_ns]
                set j [libread::nearest $loads $load_pf]
                lappend delays [lindex $values [expr {$i * [llength $loads] + $j}]]
                set entry [list [lindex $slews $i] [lindex $loads $j]]
            }
            set condition [expr {[dict exists $timing attrs when] ? [dict get $timing attrs when] : ""}]
            lappend paths [list $condition $related $polarity [lindex [dict get $pin args] 0] {*}$delays {*}$entry]
        }
    }
    return $paths
}

# Read the input capacitance of the kit's inv_1 from the kit's tt Liberty
proc vlog::inv_cap {kitlib} {
    set cell [libread::cell_text [libread::slurp $kitlib] sky130_fd_sc_hd__inv_1]
    set pins [libread::children $cell pin A]
    if {[llength $pins] != 1} { error "verilog: $kitlib: inv_1 has no pin A" }
    libread::attr [lindex $pins 0] capacitance
}

proc vlog::model {cell cdl func {timing ""}} {
    variable supplies
    set ports [ports $cdl $cell]
    lassign [functions $func $ports] inputs outs
    set sig {}
    foreach p $ports {
        if {$p in $supplies} continue
        lappend sig [expr {[dict exists $outs $p] ? "output $p" : "input $p"}]
    }
    set pwr [lmap p $ports {expr {$p in $supplies ? "inout $p" : [continue]}}]
    set paths {}
    if {$timing ne ""} { set paths [dict get $timing paths] }
    if {[llength $paths]} {
        lassign [lindex $paths 0] - - - - - - slew load
        set v "// $cell: model with delays from [dict get $timing lib], at the entry of\n"
        append v "// slew $slew ns and load $load pF (the nearest to [dict get $timing slew] ns and to\n"
        append v "// four inputs of the kit's inv_1, [dict get $timing load] pF).\n"
    } elseif {$timing ne ""} {
        set v "// $cell: functional model; [dict get $timing lib] does not hold the cell, so it has no delays.\n"
    } else {
        set v "// $cell: functional model.\n"
    }
    append v "// Generated by char/verilog.tcl from $func and the ports of $cdl;\n"
    append v "// verilog/$cell.v is renewed by: make views\n"
    append v "`timescale 1ns / 1ps\n`default_nettype none\n"
    append v "module $cell (\n    [join $sig ",\n    "]\n"
    append v "`ifdef USE_POWER_PINS\n    ,\n    [join $pwr ",\n    "]\n`endif\n);\n"
    dict for {out expr} $outs {
        append v "    assign $out = $expr;\n"
    }
    if {[llength $paths]} {
        append v "    specify\n"
        foreach path $paths {
            lassign $path condition input polarity output rise fall
            if {$input ni $inputs || ![dict exists $outs $output]} {
                error "verilog: the Liberty's path $input to $output is not one of $cell's ports"
            }
            set line "($input ${polarity}=> $output) = ([format %.3f $rise], [format %.3f $fall]);"
            if {$condition ne ""} { set line "if ($condition) $line" }
            append v "        $line\n"
        }
        append v "    endspecify\n"
    }
    append v "endmodule\n`default_nettype wire\n"
    return $v
}

if {[info exists argv0] && [file tail $argv0] eq "verilog.tcl"} {
    if {[llength $argv] ni {2 3}} {
        puts stderr "usage: tclsh char/verilog.tcl CELL OUT.v ?TT.lib?"
        exit 2
    }
    lassign $argv cell out libpath
    if {[catch {
        set timing ""
        if {$libpath ne ""} {
            set kitlib [file join $::env(PDK_ROOT) sky130A libs.ref sky130_fd_sc_hd lib sky130_fd_sc_hd__tt_025C_1v80.lib]
            set load [format %.6g [expr {4 * [vlog::inv_cap $kitlib]}]]
            set library [libread::parse [libread::slurp $libpath]]
            set paths [vlog::paths $library $cell 0.05 $load]
            set timing [dict create lib $libpath paths $paths slew 0.05 load $load]
        }
        set v [vlog::model $cell [file join cells $cell $cell.cdl] [file join cells $cell $cell.func] $timing]
        file mkdir [file dirname $out]
        set f [open $out w]
        puts -nonewline $f $v
        close $f
    } err]} {
        puts stderr $err
        exit 1
    }
}
