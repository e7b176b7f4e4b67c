# Trimmed model tests

package require tcltest 2
namespace import ::tcltest::*
source [file join [file dirname [info script]] lib.tcl]
source [root char char.tcl]

proc case {args} { root tests cases models {*}$args }
set nmos sky130_fd_pr__nfet_01v8
set phvt sky130_fd_pr__pfet_01v8_hvt

# Section reader
test models-section-1 {each section is read to its own .endl, and tt is not taken from tt_mm} -body {
    list [models::section [case lib.spice] tt] [models::section [case lib.spice] ss]
} -result {{{.param MC_MM_SWITCH=0} {.param corner_factor=1} {+ process_mc_factor=1} {.include continuous/parameters_fet_tt.spice} {.include "continuous/models_global.spice"} {.include continuous/models_fet.spice} {.include continuous/models_bjt.spice} {.include corners/tt.spice}} {{.PARAM MC_MM_SWITCH=0} {.INCLUDE continuous/parameters_fet_ss.spice} {.INCLUDE continuous/models_global.spice} {.INCLUDE continuous/models_fet.spice}}}

test models-section-2 {a missing library, a missing section and a section with no .endl fail} -body {
    list [catch {models::section [case none.spice] tt} e1] $e1 \
        [catch {models::section [case lib.spice] ff} e2] [string map [list [case] CASES] $e2] \
        [catch {models::section [case unclosed.spice] ss} e3] [string map [list [case] CASES] $e3] \
        [catch {models::section [case unclosed.spice] tt}]
} -result [list 1 "models: cannot read the library [case none.spice]" 1 {models: CASES/lib.spice has no section ff} \
    1 {models: section ss of CASES/unclosed.spice has no .endl} 0]

test models-plan-1 {parameters and globals are kept, the FET file is cut, every other include is left out} -body {
    set plan [models::plan [models::section [case lib.spice] tt] [case]]
    set short [list [case]/ ""]
    list [dict get $plan params] [lmap p [dict get $plan kept] {string map $short $p}] \
        [string map $short [dict get $plan fet]] [lmap p [dict get $plan left] {string map $short $p}]
} -result {{{.param MC_MM_SWITCH=0} {.param corner_factor=1} {+ process_mc_factor=1}} {continuous/parameters_fet_tt.spice continuous/models_global.spice} continuous/models_fet.spice {continuous/models_bjt.spice corners/tt.spice}}

test models-plan-2 {a section with no FET model include fails} -body {
    list [catch {models::plan [models::section [case lib.spice] nofet] [case]} e] $e
} -result {1 {models: the section has no FET model include (models_fet.spice)}}

# Subcircuit cutter
proc cut {file devices} {
    set path [case $file]
    models::cut [models::read_lines $path test] $devices $path
}
proc heads {lines} { lsearch -all -inline -regexp -nocase $lines {^\.(subckt|ends)} }

test models-cut-1 {the blocks come in the order asked for, from .subckt to .ends, in either order} -body {
    list [heads [cut continuous/models_fet.spice [list $nmos $phvt]]] [heads [cut continuous/models_fet.spice [list $phvt $nmos]]]
} -result {{{.subckt  sky130_fd_pr__nfet_01v8  d g s b  mult=1} {.ends sky130_fd_pr__nfet_01v8} {.SUBCKT sky130_fd_pr__pfet_01v8_hvt d g s b mult=1} .ENDS} {{.SUBCKT sky130_fd_pr__pfet_01v8_hvt d g s b mult=1} .ENDS {.subckt  sky130_fd_pr__nfet_01v8  d g s b  mult=1} {.ends sky130_fd_pr__nfet_01v8}}}

test models-cut-2 {a block keeps its continuation and model lines, and no comment between blocks} -body {
    cut continuous/models_fet.spice [list $nmos]
} -result {{.subckt  sky130_fd_pr__nfet_01v8  d g s b  mult=1} + {.param l = 1 w = 1} {msky130_fd_pr__nfet_01v8 d g s b nfet_model l = {l} w = {w}} {.model nfet_model.1 nmos level = 54} {.ends sky130_fd_pr__nfet_01v8}}

test models-cut-3 {a device that the model file does not define fails} -body {
    list [catch {cut continuous/models_fet.spice [list $nmos sky130_fd_pr__pfet_01v8_lvt]} e] [string map [list [case] CASES] $e]
} -result {1 {models: CASES/continuous/models_fet.spice does not define sky130_fd_pr__pfet_01v8_lvt}}

test models-cut-4 {a .subckt with no .ends fails, at the end of the file or before the next .subckt} -body {
    set out {}
    foreach file {fet_no_ends.spice fet_next_subckt.spice} {
        lappend out [catch {cut $file [list $nmos]} e] [string map [list [case] CASES] $e]
    }
    set out
} -result {1 {models: CASES/fet_no_ends.spice:6: .subckt sky130_fd_pr__pfet_01v8_hvt has no .ends} 1 {models: CASES/fet_next_subckt.spice:2: .subckt sky130_fd_pr__nfet_01v8 has no .ends before line 5}}

test models-cut-5 {an .ends of another name, a stray .ends, a device defined twice and a line between blocks fail} -body {
    set out {}
    foreach file {fet_wrong_ends.spice fet_stray_ends.spice fet_twice.spice fet_stray.spice} {
        lappend out [catch {cut $file [list $nmos]} e] [string map [list [case] CASES] $e]
    }
    set out
} -result {1 {models: CASES/fet_wrong_ends.spice:4: .ends sky130_fd_pr__pfet_01v8_hvt closes .subckt sky130_fd_pr__nfet_01v8} 1 {models: CASES/fet_stray_ends.spice:5: .ends outside any .subckt} 1 {models: CASES/fet_twice.spice defines sky130_fd_pr__nfet_01v8 twice} 1 {models: CASES/fet_stray.spice:5: a line outside any .subckt: .param shared_shift = 0.01}}

# Written file
test models-text-1 {the file names its generator and section first, includes by full path and holds the devices alone} -body {
    set text [models::text [case lib.spice] tt [list $nmos $phvt]]
    set dir [makeDirectory trimmed]
    set path [file join $dir tt.spice]
    set f [open $path w]
    puts -nonewline $f $text
    close $f
    set lines [split $text \n]
    set head [lrange $lines 0 [lsearch $lines "* from models_fet.spice"]]
    list [string map [list [case] CASES] [lindex $lines 0]] [string map [list [case] CASES] [lindex $lines 2]] \
        [lsearch -all -inline -regexp $head {^\.(include|param)|^\+}] [models::held $path] [models::process $path]
} -result [list {* Generated by char/models.tcl from CASES/lib.spice, section tt} \
    {* left out: continuous/models_bjt.spice corners/tt.spice} \
    [list {.param MC_MM_SWITCH=0} {.param corner_factor=1} {+ process_mc_factor=1} \
        ".include \"[case continuous parameters_fet_tt.spice]\"" ".include \"[case continuous models_global.spice]\""] \
    [list $nmos $phvt] tt]

test models-text-2 {an included parameter file that is missing fails} -setup {
    set dir [makeDirectory lost]
    file copy -force [case lib.spice] [file join $dir lib.spice]
    file mkdir [file join $dir continuous]
    file copy -force [case continuous models_fet.spice] [file join $dir continuous models_fet.spice]
} -body {
    list [catch {models::text [file join $dir lib.spice] ss [list $nmos]} e] [string map [list $dir DIR] $e]
} -result {1 {models: cannot read the included DIR/continuous/parameters_fet_ss.spice}}

test models-process-1 {a models file not written by the generator fails} -body {
    list [catch {models::process [case continuous models_fet.spice]} e] [string map [list [case] CASES] $e]
} -result {1 {models: CASES/continuous/models_fet.spice was not written by char/models.tcl}}

# Device scan of a netlist
test models-used-1 {the kit devices come sorted in lower case whichever comes first} -body {
    list [models::used [case cell_np.spice]] [models::used [case cell_pn.spice]] [models::used [case cell_none.spice]]
} -result [list [list $nmos $phvt] [list $nmos $phvt] {}]

test models-used-2 {a device on a continued line counts, one named in a comment does not} -body {
    models::used [case cell_lvt.spice]
} -result [list $nmos $phvt sky130_fd_pr__pfet_01v8_lvt]

test models-used-3 {a missing netlist fails} -body {
    list [catch {models::used [case none.spice]} e] [string map [list [case] CASES] $e]
} -result {1 {models: cannot read the netlist CASES/none.spice}}

test models-check-1 {a netlist passes when the file holds its devices and fails on one it lacks, whichever is listed first} -setup {
    set dir [makeDirectory check]
    set out {}
    foreach {name devices} [list np [list $nmos $phvt] pn [list $phvt $nmos] n [list $nmos]] {
        set f [open [file join $dir $name.spice] w]
        puts -nonewline $f [models::text [case lib.spice] tt $devices]
        close $f
    }
} -body {
    foreach name {np pn} {
        lappend out [catch {models::check [case cell_np.spice] [file join $dir $name.spice]}] \
            [catch {models::check [case cell_pn.spice] [file join $dir $name.spice]}]
    }
    foreach cell {cell_np.spice cell_pn.spice} {
        lappend out [catch {models::check [case $cell] [file join $dir n.spice]} e] [string map [list [case] CASES $dir DIR] $e]
    }
    lappend out [catch {models::check [case cell_lvt.spice] [file join $dir np.spice]} e] [string map [list [case] CASES $dir DIR] $e]
} -result [list 0 0 0 0 \
    1 "models: CASES/cell_np.spice names $phvt, not in DIR/n.spice (it holds $nmos)" \
    1 "models: CASES/cell_pn.spice names $phvt, not in DIR/n.spice (it holds $nmos)" \
    1 "models: CASES/cell_lvt.spice names sky130_fd_pr__pfet_01v8_lvt, not in DIR/np.spice (it holds $nmos, $phvt)"]

# Characteriser refusals, before ngspice starts
test models-run-1 {a job fails on a netlist device the models file lacks, or on another process's file} -setup {
    set dir [makeDirectory run]
    foreach {name process devices} [list n tt [list $nmos] ss ss [list $nmos $phvt]] {
        set f [open [file join $dir $name.spice] w]
        puts -nonewline $f [models::text [case lib.spice] $process $devices]
        close $f
    }
    set corner [corners::get [root signoff skafa.limits.toml] tt_025C_1v80]
    set netlist [root build extracted aoi21_1.spice]
    set func [root cells aoi21_1 aoi21_1.func]
} -body {
    list [catch {ch::run aoi21_1 $corner $netlist $func [file join $dir n.spice] [file join $dir job]} e1] \
        [string map [list $dir DIR [root] ROOT] $e1] \
        [catch {ch::run aoi21_1 $corner $netlist $func [file join $dir ss.spice] [file join $dir job]} e2] \
        [string map [list $dir DIR] $e2] [file exists [file join $dir job]]
} -result [list 1 "models: ROOT/build/extracted/aoi21_1.spice names $phvt, not in DIR/n.spice (it holds $nmos)" \
    1 {char: DIR/ss.spice holds process ss, not tt} 0]

# Generator script
test models-script-1 {the script writes a corner's file and fails on a corner the limits file lacks} -setup {
    set dir [makeDirectory script]
    set here [pwd]
    cd [root]
} -body {
    set path [file join $dir tt.spice]
    exec tclsh [root char models.tcl] tt_025C_1v80 $path
    set good [list [models::process $path] [models::held $path]]
    set bad [catch {exec tclsh [root char models.tcl] nokit [file join $dir nokit.spice]} e]
    list $good $bad [lindex [split $e \n] 0] [file exists [file join $dir nokit.spice]]
} -cleanup {
    cd $here
} -result [list [list tt [list $nmos $phvt]] 1 {corners: signoff/skafa.limits.toml has no corner nokit} 0]

cleanupTests
