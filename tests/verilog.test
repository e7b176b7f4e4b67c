# The Verilog model writer: the real cells, and broken inputs that must fail.
package require tcltest 2
namespace import ::tcltest::*
source [file join [file dirname [info script]] lib.tcl]
source [root char verilog.tcl]

proc case {name} { root tests cases verilog $name }

test verilog-1 {a two-output case: ports in schematic order, power pins under USE_POWER_PINS} -body {
    set v [vlog::model g2 [case g2.cdl] [case g2.func]]
    list [regexp {module g2 \(\n    input A,\n    input B,\n    output X,\n    output Y\n`ifdef USE_POWER_PINS\n    ,\n    inout VGND,\n    inout VNB,\n    inout VPB,\n    inout VPWR\n`endif\n\);} $v] \
        [regexp {assign X = A & B;\n    assign Y = !\(A \| B\);} $v]
} -result {1 1}

foreach {id file msg} {
    2 unbalanced.func {*unbalanced parentheses*}
    3 garbled.func {*not 'OUTPUT = expression'*}
    4 unknown.func {*reads C, which is not an input port*}
    5 notport.func {*Z is not a signal port*}
    6 unused.func {*no output reads the input B*}
    7 badop.func {*only names*}
    8 twice.func {*X is given twice*}
    9 empty.func {*gives no output*}
    10 missing.func {*cannot read*}
} {
    test verilog-$id "$file fails" -body {
        vlog::model g2 [case g2.cdl] [case $file]
    } -returnCodes error -match glob -result $msg
}

test verilog-11 {a schematic without VPB fails} -body {
    vlog::model g2 [case nosupply.cdl] [case g2.func]
} -returnCodes error -match glob -result {*no VPB port*}

test verilog-12 {a schematic without the cell's .subckt fails} -body {
    vlog::model g3 [case g2.cdl] [case g2.func]
} -returnCodes error -match glob -result {*no .subckt line for g3*}

foreach cell [skafa_cells] {
    test verilog-$cell-sim "$cell's model gives its function over every input vector" -body {
        set dir [makeDirectory vsim_$cell]
        set here [pwd]; cd [root]
        set ports [vlog::ports [file join cells $cell $cell.cdl] $cell]
        lassign [vlog::functions [file join cells $cell $cell.func] $ports] ins outs
        cd $here
        # bench: every vector, each output against its expression evaluated in Tcl
        set tb "module tb;\n"
        foreach i $ins { append tb "  reg $i;\n" }
        dict for {o e} $outs { append tb "  wire $o;\n" }
        append tb "  $cell dut ([join [lmap p [concat $ins [dict keys $outs]] {string cat .$p ($p)}] ", "]);\n"
        append tb "  integer k;\n  initial begin\n    for (k = 0; k < [expr {1 << [llength $ins]}]; k = k + 1) begin\n"
        append tb "      {[join $ins ", "]} = k; #1;\n"
        append tb "      \$display(\"%b[string repeat { %b} [dict size $outs]]\", k\[[expr {[llength $ins]-1}]:0\], [join [dict keys $outs] ", "]);\n"
        append tb "    end\n  end\nendmodule\n"
        set f [open [file join $dir tb.v] w]; puts $f $tb; close $f
        exec iverilog -o [file join $dir tb.vvp] [file join $dir tb.v] [root verilog $cell.v]
        set out [exec vvp -n [file join $dir tb.vvp]]
        set bad {}
        set rows 0
        foreach line [split $out \n] {
            if {![regexp {^([01]+)((?: [01x])+)$} $line -> vec got]} continue
            incr rows
            set vals {}
            foreach i $ins b [split $vec ""] { dict set vals $i $b }
            set want {}
            dict for {o e} $outs {
                set te [string map {! "!" ~ "!" ^ "^"} $e]
                # longest names first, so that A1 is not read as A then 1
                set map {}
                foreach k [lsort -command {apply {{a b} {expr {[string length $b] - [string length $a]}}}} [dict keys $vals]] {
                    lappend map $k [dict get $vals $k]
                }
                lappend want [expr [string map $map "(($te) ? 1 : 0)"]]
            }
            if {[string trim $got] ne [join $want " "]} { lappend bad "$vec: $got, want $want" }
        }
        removeDirectory vsim_$cell
        list $rows $bad
    } -result [list [expr {1 << 3}] {}]
}

cleanupTests
