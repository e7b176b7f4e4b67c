# Adder table

set adders_here [file dirname [file normalize [info script]]]
source [file join [file dirname $adders_here] char libread.tcl]
source [file join [file dirname $adders_here] char compare.tcl]
source [file join [file dirname $adders_here] char liberty.tcl]
source [file join $adders_here run.tcl]

namespace eval adders {
    # Stated entry of every Liberty figure: 20-80% input slew (ns) and load (pF)
    variable slew_ns 0.1
    variable load_pf 0.01

    variable site_um 0.46
    variable bits 8
    variable inverter sky130_fd_sc_hd__inv_1
    variable kit_prefix sky130_fd_sc_hd__

    # Cells of the table: carry-out and sum pins; an output named *_N is inverted
    variable cells {
        fa_mirror_1 {carry COUT_N sum SUM_N}
        fa_ccmos_1 {carry COUT sum SUM}
        fa_gdi_1 {carry COUT sum SUM}
        fa_gdifull_1 {carry COUT sum SUM}
        fa_tg_1 {carry COUT sum SUM}
        fa_mirror_2 {carry COUT_N sum SUM_N}
        sky130_fd_sc_hd__fa_1 {carry COUT sum SUM}
        sky130_fd_sc_hd__fa_2 {carry COUT sum SUM}
    }
}

# Give the default sources of every figure, from the project root and the kit
proc adders::sources {root} {
    variable cells
    set kit [file join $::env(PDK_ROOT) sky130A libs.ref sky130_fd_sc_hd]
    set limits [file join $root signoff skafa.limits.toml]
    set config [file join $root signoff skafa.toml]
    set s [dict create root $root limits $limits config $config name [file rootname [file tail $config]] \
        pending [file join $root signoff pending] values [file join $root build signoff skafa spec values.csv] \
        report [file join $root build signoff skafa report.json] \
        kit_lef [file join $kit lef sky130_fd_sc_hd.lef] kit_cdl [file join $kit cdl sky130_fd_sc_hd.cdl]]
    foreach corner [corners::read $limits] {
        set name [dict get $corner name]
        dict set s lib skafa $name [file join $root lib skafa__$name.lib]
        dict set s lib reference $name [file join $root lib reference kit__$name.lib]
        dict set s lib kit $name [file join $kit lib sky130_fd_sc_hd__$name.lib]
    }
    foreach cell [dict keys $cells] {
        if {[kit $cell]} continue
        dict set s lef $cell [file join $root lef $cell.lef]
        dict set s cdl $cell [file join $root cells $cell $cell.cdl]
    }
    return $s
}

# Tell a finite number from anything else, nan and inf included
proc adders::finite {value} {
    expr {[string is double -strict $value] && ![catch {expr {abs($value) < 1e300}} small] && $small}
}

proc adders::kit {cell} {
    variable kit_prefix
    string match $kit_prefix* $cell
}

# Read a cell's drive from the end of its name: fa_mirror_2 gives 2
proc adders::drive {cell} {
    if {![regexp {_([0-9]+)$} $cell -> drive]} { error "adders: $cell has no drive at the end of its name" }
    scan $drive %d
}

# Give the kit cells of the table by drive, least first: {drive cell ...}. Two kit
# cells of one drive fail, because a SKAFA cell could then be set beside either.
proc adders::kit_drives {} {
    variable cells
    set drives {}
    foreach cell [dict keys $cells] {
        if {![kit $cell]} continue
        set drive [drive $cell]
        if {[dict exists $drives $drive]} { error "adders: [dict get $drives $drive] and $cell are both kit cells of drive $drive" }
        dict set drives $drive $cell
    }
    if {![dict size $drives]} { error "adders: the table holds no kit cell" }
    set out {}
    foreach drive [lsort -integer [dict keys $drives]] { lappend out $drive [dict get $drives $drive] }
    return $out
}

# Pick the kit cell of the least drive, which every adder is set beside
proc adders::baseline {} {
    lindex [kit_drives] 1
}

# Give the kit cell of a SKAFA cell's own drive where that is not the baseline, or ""
proc adders::partner {cell} {
    set drives [kit_drives]
    set drive [drive $cell]
    if {![dict exists $drives $drive] || [dict get $drives $drive] eq [baseline]} { return "" }
    dict get $drives $drive
}

proc adders::inverting {cell} {
    variable cells
    string match *_N [dict get $cells $cell carry]
}

# Read a macro's SIZE from a LEF: {width height} in um
proc adders::lef_size {path macro} {
    set text [libread::slurp $path]
    set start [string first "MACRO $macro\n" $text]
    if {$start < 0} { error "adders: $path has no MACRO $macro" }
    set end [string first "END $macro\n" $text $start]
    if {$end < 0} { error "adders: MACRO $macro in $path has no END" }
    set body [string range $text $start $end]
    if {![regexp {\n\s*SIZE\s+(\S+)\s+BY\s+(\S+)\s*;} $body -> width height]} {
        error "adders: MACRO $macro in $path has no SIZE line"
    }
    foreach v [list $width $height] {
        if {![finite $v]} { error "adders: MACRO $macro in $path: SIZE is not a number: $v" }
    }
    return [list $width $height]
}

# Read a number in SPICE form: 0.65, 650000u and 1e+06u all give a number
proc adders::spice_number {text} {
    if {![regexp -nocase {^([-+]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:e[-+]?[0-9]+)?)(meg|[tgkmunpf])?$} $text -> number scale]} {
        error "adders: $text is not a number"
    }
    set scales {"" 1 t 1e12 g 1e9 meg 1e6 k 1e3 m 1e-3 u 1e-6 n 1e-9 p 1e-12 f 1e-15}
    expr {$number * [dict get $scales [string tolower $scale]]}
}

# Read a subcircuit's ports from its .SUBCKT line
proc adders::ports {path subckt} {
    set text [string map [list "\n+" " "] [libread::slurp $path]]
    foreach line [split $text \n] {
        set words [regexp -all -inline {\S+} $line]
        if {[string tolower [lindex $words 0]] eq ".subckt" && [string equal -nocase [lindex $words 1] $subckt]} {
            return [lsearch -all -inline -not -glob [lrange $words 2 end] *=*]
        }
    }
    error "adders: $path has no subcircuit $subckt"
}

# Read the transistors of a subcircuit in a CDL or SPICE file: a list of dicts with
# name, model, drain, gate, source, bulk, w, l and fingers (m times mult times nf).
# M lines are transistors. X lines count only where they call a sky130_fd_pr fet, and
# any other X line fails, because a hierarchical cell would be undercounted.
proc adders::devices {path subckt} {
    set devices {}
    foreach words [libread::subckt $path $subckt] {
        set name [lindex $words 0]
        set kind [string tolower [string index $name 0]]
        if {$kind ni {m x}} continue
        set plain [lsearch -all -inline -not -glob [lrange $words 1 end] *=*]
        set model [lindex $plain end]
        if {$kind eq "x" && ![regexp {^sky130_fd_pr__[np]fet_} $model]} {
            error "adders: $subckt in $path calls $model, which is not a transistor"
        }
        if {[llength $plain] != 5} {
            error "adders: $subckt in $path: $name has [expr {[llength $plain] - 1}] nets, not drain, gate, source and bulk"
        }

        # Read the size and the finger count
        set params {}
        foreach word [lsearch -all -inline -glob [lrange $words 1 end] *=*] {
            lassign [split $word =] key value
            dict set params [string tolower $key] $value
        }
        set device [dict create name $name model $model]
        foreach key {drain gate source bulk} net [lrange $plain 0 3] { dict set device $key $net }
        foreach key {w l} {
            if {![dict exists $params $key]} { error "adders: $subckt in $path: $name has no $key" }
            if {[catch {spice_number [dict get $params $key]} size] || $size <= 0} {
                error "adders: $subckt in $path: $name has $key=[dict get $params $key], not a width or length"
            }
            dict set device $key $size
        }
        set fingers 1
        foreach key {m mult nf} {
            if {![dict exists $params $key]} continue
            set value [dict get $params $key]
            if {![string is integer -strict $value] || $value < 1} {
                error "adders: $subckt in $path: $name has $key=$value, not a whole number of at least 1"
            }
            set fingers [expr {$fingers * $value}]
        }
        dict set device fingers $fingers
        lappend devices $device
    }
    if {![llength $devices]} { error "adders: subcircuit $subckt in $path has no transistors" }
    return $devices
}

# Give each device of a subcircuit a class: {device class ...}. Devices share a class
# where the netlist can't tell them apart once every port is named, as fingers of one
# transistor drawn as separate devices or two mirrored halves of a cell are. Classes are
# refined by their neighbours until they stop splitting. Sizes are compared to nine
# significant digits, because the same width may be written 0.65 or 650000u.
# Each round keeps a device's or net's last class, so classes only ever split.
proc adders::classes {path subckt} {
    set devices [devices $path $subckt]
    set ports [ports $path $subckt]

    # Colour nets by port name and devices by type and size
    set nets {}
    foreach device $devices {
        foreach key {drain gate source bulk} { dict set nets [dict get $device $key] {} }
    }
    set netcolour {}
    foreach net [dict keys $nets] {
        dict set netcolour $net [expr {$net in $ports ? "port $net" : "internal"}]
    }
    set colour {}
    foreach device $devices {
        set size [lmap key {w l} {format %.9g [dict get $device $key]}]
        dict set colour [dict get $device name] [list [dict get $device model] {*}$size]
    }

    # Refine until the number of classes stops growing
    set count 0
    while 1 {
        foreach device $devices {
            set name [dict get $device name]
            set ends [lsort [list [dict get $netcolour [dict get $device drain]] [dict get $netcolour [dict get $device source]]]]
            dict set colour $name [list [dict get $colour $name] [dict get $netcolour [dict get $device gate]] \
                [dict get $netcolour [dict get $device bulk]] $ends]
        }
        set colour [renumber $colour d]
        set links {}
        foreach net [dict keys $nets] { dict set links $net {} }
        foreach device $devices {
            set name [dict get $device name]
            foreach key {drain gate source bulk} role {channel gate channel bulk} {
                dict lappend links [dict get $device $key] [list [dict get $colour $name] $role]
            }
        }
        dict for {net link} $links {
            dict set netcolour $net [list [dict get $netcolour $net] [lsort $link]]
        }
        set netcolour [renumber $netcolour n]
        set now [llength [lsort -unique [concat [dict values $colour] [dict values $netcolour]]]]
        if {$now == $count} break
        set count $now
    }
    return $colour
}

# Replace each distinct value of a dict by a short name
proc adders::renumber {values prefix} {
    set names {}
    foreach value [lsort -unique [dict values $values]] { dict set names $value $prefix[dict size $names] }
    dict map {key value} $values { dict get $names $value }
}

# Count the transistors of a subcircuit, each set of fingers or copies once
proc adders::transistors {path subckt} {
    llength [lsort -unique [dict values [classes $path $subckt]]]
}

# Count the fingers of a subcircuit: every device, times its m, mult and nf
proc adders::fingers {path subckt} {
    set total 0
    foreach device [devices $path $subckt] { incr total [dict get $device fingers] }
    return $total
}

# Read a Liberty file's header: {units templates}. units: time in ns, load in pF,
# leakage scale to nW. Thresholds other than 50% delay and 20-80% slew fail,
# because the cells would then not be compared alike.
proc adders::header {path text} {
    if {![regexp -indices {\n\s*cell\s*\(} $text at]} { error "adders: $path holds no cell" }
    if {[catch {libread::parse "[string range $text 0 [lindex $at 0]]\n\}"} library]} {
        error "adders: $path: header: $library"
    }
    set attrs [dict get $library attrs]
    foreach {key want} {time_unit 1ns input_threshold_pct_rise 50 input_threshold_pct_fall 50
            output_threshold_pct_rise 50 output_threshold_pct_fall 50
            slew_lower_threshold_pct_rise 20 slew_lower_threshold_pct_fall 20
            slew_upper_threshold_pct_rise 80 slew_upper_threshold_pct_fall 80 slew_derate_from_library 1} {
        if {![dict exists $attrs $key]} { error "adders: $path has no $key" }
        set v [dict get $attrs $key]
        if {[string is double -strict $want] ? !([string is double -strict $v] && $v == $want) : $v ne $want} {
            error "adders: $path: $key is $v, not $want"
        }
    }
    if {![dict exists $attrs capacitive_load_unit]} { error "adders: $path has no capacitive_load_unit" }
    lassign [dict get $attrs capacitive_load_unit] number unit
    if {![string is double -strict $number] || $number != 1 || [string tolower $unit] ne "pf"} {
        error "adders: $path: capacitive_load_unit is [dict get $attrs capacitive_load_unit], not 1 pf"
    }
    if {![dict exists $attrs leakage_power_unit]} { error "adders: $path has no leakage_power_unit" }
    set scales {1pW 0.001 1nW 1.0 1uW 1000.0 1mW 1e6}
    set leak [dict get $attrs leakage_power_unit]
    if {![dict exists $scales $leak]} { error "adders: $path: leakage_power_unit $leak is not one of [dict keys $scales]" }

    set templates {}
    foreach g [libread::children $library lu_table_template] {
        set a [dict get $g attrs]
        dict set templates [lindex [dict get $g args] 0] [list \
            [expr {[dict exists $a variable_1] ? [dict get $a variable_1] : ""}] \
            [expr {[dict exists $a variable_2] ? [dict get $a variable_2] : ""}]]
    }
    return [list [dict create leakage_nw [dict get $scales $leak]] $templates]
}

# Read one cell of a Liberty file: {units templates cell}
proc adders::liberty {path cell} {
    set text [libread::slurp $path]
    lassign [header $path $text] units templates
    if {[catch {libread::cell_text $text $cell} group]} { error "adders: $path: $group" }
    return [list $units $templates $group]
}

# Read a table at the stated entry: {value interpolated}. The table must be indexed
# by input slew, then load.
proc adders::entry {group templates slew load} {
    set template [lindex [dict get $group args] 0]
    if {![dict exists $templates $template]} { error "adders: table template $template is not in the header" }
    if {[dict get $templates $template] ne {input_net_transition total_output_net_capacitance}} {
        error "adders: template $template is indexed by [join [dict get $templates $template] { and }], not input slew and load"
    }
    set table [libread::table $group]
    lassign $table slews loads
    set on [expr {[ongrid $slews $slew] && [ongrid $loads $load]}]
    set value [compare::at $table $slew $load]
    if {![finite $value]} { error "adders: table $template gives $value at slew $slew, load $load" }
    return [list $value [expr {!$on}]]
}

proc adders::ongrid {index value} {
    foreach v $index {
        if {abs($v - $value) <= 1e-6 * abs($value)} { return 1 }
    }
    return 0
}

# Pick the candidate with the greatest delay; the first wins a tie
proc adders::slower {candidates} {
    if {![llength $candidates]} { error "adders: no edge to pick from" }
    set best [lindex $candidates 0]
    foreach c [lrange $candidates 1 end] {
        if {[dict get $c delay] > [dict get $best delay]} { set best $c }
    }
    return $best
}

# Read an arc at the stated entry: the slower output edge over every timing group of
# that input and output. Gives a dict: input output sense when inedge outedge delay
# transition (ns) interpolated.
proc adders::arc {cell templates input output slew load} {
    set name [lindex [dict get $cell args] 0]
    set pins [libread::children $cell pin $output]
    if {[llength $pins] != 1} { error "adders: $name has no pin $output" }
    set candidates {}
    foreach t [libread::children [lindex $pins 0] timing] {
        if {![dict exists $t attrs related_pin]} { error "adders: $name: a timing group of $output has no related_pin" }
        if {$input ni [dict get $t attrs related_pin]} continue
        set sense [libread::attr $t timing_sense]
        set when [expr {[dict exists $t attrs when] ? [dict get $t attrs when] : ""}]
        foreach edge {rise fall} {
            set delays [libread::children $t cell_$edge]
            set transitions [libread::children $t ${edge}_transition]
            if {[llength $delays] != 1 || [llength $transitions] != 1} {
                error "adders: $name: $input to $output ($sense) has no single cell_$edge and ${edge}_transition"
            }
            lassign [entry [lindex $delays 0] $templates $slew $load] delay i1
            lassign [entry [lindex $transitions 0] $templates $slew $load] transition i2
            set inedge [switch -- $sense {
                positive_unate { set edge }
                negative_unate { expr {$edge eq "rise" ? "fall" : "rise"} }
                non_unate { string cat "rise or fall" }
                default { error "adders: $name: $input to $output has timing_sense $sense" }
            }]
            lappend candidates [dict create input $input output $output sense $sense when $when \
                inedge $inedge outedge $edge delay $delay transition $transition interpolated [expr {$i1 || $i2}]]
        }
    }
    if {![llength $candidates]} { error "adders: $name has no arc from $input to $output" }
    return [slower $candidates]
}

# Read a cell's cell_leakage_power in nW
proc adders::leakage {cell units} {
    set name [lindex [dict get $cell args] 0]
    if {![dict exists $cell attrs cell_leakage_power]} { error "adders: $name has no cell_leakage_power" }
    set v [dict get $cell attrs cell_leakage_power]
    if {![finite $v]} { error "adders: $name: cell_leakage_power is not a number: $v" }
    expr {$v * [dict get $units leakage_nw]}
}

# Tell whether a Liberty file holds no group of a cell. A cell named in a form that
# libread can't cut out counts as present, so it fails rather than reading as left out.
proc adders::absent {path cell} {
    if {![regexp {^[A-Za-z0-9_]+$} $cell]} { error "adders: cell name $cell holds more than letters, digits and _" }
    set text [libread::slurp $path]
    expr {![regexp [format {\mcell\s*\(\s*"?%s"?\s*\)} $cell] $text]}
}

# Read a cell's dont_use attribute: 1 or 0, and 0 where it has none
proc adders::dont_use {cell} {
    set name [lindex [dict get $cell args] 0]
    if {![dict exists $cell attrs dont_use]} { return 0 }
    switch -- [dict get $cell attrs dont_use] {
        true { return 1 }
        false { return 0 }
        default { error "adders: $name: dont_use is [dict get $cell attrs dont_use], neither true nor false" }
    }
}

# Read signoff's pending list: a dict of the run's name and its rows {key reason}.
# Every row that is not a comment must be NAME:CHECK or NAME:CHECK:ITEM and a reason.
proc adders::pending {path name} {
    dict create name $name rows [lib::pending_rows $path]
}

# Find the first pending row that covers an item of a check: {key reason}, or {}.
# NAME and ITEM may hold *, and a row without ITEM covers the whole check.
proc adders::pended {pending check item} {
    if {$pending eq ""} { return {} }
    foreach row [dict get $pending rows] {
        set parts [split [lindex $row 0] :]
        if {![string match [lindex $parts 0] [dict get $pending name]]} continue
        if {[lindex $parts 1] ne $check} continue
        if {[llength $parts] > 2 && ![string match [join [lrange $parts 2 end] :] $item]} continue
        return $row
    }
    return {}
}

# Give the pending rows that hold a cell open where it is left out of a corner's
# Liberty, the same keys that the Liberty writer asks for; a key without a row fails
proc adders::left_out {pending cell corner} {
    if {$pending eq ""} { error "adders: $cell is not in the $corner Liberty, and the pending list could not be read" }
    set rows {}
    set unlisted {}
    foreach key [lib::missing_keys $cell $corner] {
        lassign [split $key :] - check item
        set row [pended $pending $check $item]
        if {![llength $row]} { lappend unlisted $key } elseif {$row ni $rows} { lappend rows $row }
    }
    if {[llength $unlisted]} {
        error "adders: $cell is not in the $corner Liberty, and the pending list has no row [join $unlisted {, }]"
    }
    return $rows
}

# Count the polarity inverters of an n-bit ripple adder: {operand sum carry}.
# An inverting cell gives !maj and !xor3 of its inputs, and the same cell fed
# inverted inputs gives maj and xor3 true. So each stage whose carry in is inverted
# takes inverted A and B (two inverters), no inverter sits in the carry path, an
# inverted sum gets one inverter, and an inverted last carry out gets one.
proc adders::ripple_inverters {bits inverting} {
    if {!$inverting} { return {0 0 0} }
    set operand 0
    set sum 0
    set carry 0
    set carry_true 1
    for {set bit 0} {$bit < $bits} {incr bit} {
        if {!$carry_true} { incr operand 2 }
        set inputs_true $carry_true
        set carry_true [expr {!$inputs_true}]
        if {$inputs_true} { incr sum }
    }
    if {!$carry_true} { incr carry }
    return [list $operand $sum $carry]
}

# Read one line of CSV into fields; quoted fields may hold commas and doubled quotes
proc adders::csv_fields {line} {
    set fields {}
    set field ""
    set quoted 0
    set n [string length $line]
    for {set i 0} {$i < $n} {incr i} {
        set ch [string index $line $i]
        if {$quoted} {
            if {$ch eq "\""} {
                if {[string index $line [expr {$i + 1}]] eq "\""} { append field "\""; incr i } else { set quoted 0 }
            } else {
                append field $ch
            }
        } elseif {$ch eq "\""} {
            set quoted 1
        } elseif {$ch eq ","} {
            lappend fields $field
            set field ""
        } else {
            append field $ch
        }
    }
    if {$quoted} { error "adders: CSV line has an open quote: $line" }
    lappend fields $field
    return $fields
}

# Read signoff's spec values: dict row -> list of {where value unit netlist}
proc adders::spec_values {path} {
    if {![file readable $path]} { error "adders: no spec values at $path (run signoff run signoff/skafa.toml first)" }
    set lines [split [string trimright [libread::slurp $path] \n] \n]
    set head [csv_fields [string trimright [lindex $lines 0] \r]]
    if {$head ne {row where value unit netlist}} { error "adders: $path: header is '[join $head ,]', not row,where,value,unit,netlist" }
    set values {}
    set n 1
    foreach line [lrange $lines 1 end] {
        incr n
        set fields [csv_fields [string trimright $line \r]]
        if {[llength $fields] != 5} { error "adders: $path:$n: [llength $fields] fields, not 5" }
        lassign $fields row where value unit netlist
        if {![finite $value]} { error "adders: $path:$n: value is not a number: $value" }
        dict lappend values $row [list $where $value $unit $netlist]
    }
    return $values
}

# Read the [[spec]] rows of a signoff configuration and the files it includes:
# a list of dicts with name, figure, unit and, where the row has them, min and max.
# Values that span lines are followed by their brackets, and a line in a [[spec]]
# table that is not "key = value" fails.
proc adders::spec_rows {path root} {
    set lines [split [libread::slurp $path] \n]
    set rows {}
    set current ""
    set includes {}
    set top 1
    set depth 0
    set n 0
    foreach line $lines {
        incr n
        set text [string trim [regsub {^\s*#.*$} $line ""]]
        set bare [regsub -all {"(?:[^"\\]|\\.)*"} $text {""}]
        set bare [string trim [regsub {#.*$} $bare ""]]
        if {$depth > 0} {
            incr depth [expr {[regexp -all {[\[\{]} $bare] - [regexp -all {[\]\}]} $bare]}]
            continue
        }
        if {$bare eq ""} continue
        if {[string index $bare 0] eq "\["} {
            if {$current ne ""} { lappend rows $current }
            set current [expr {$bare eq "\[\[spec\]\]" ? [dict create line $n] : ""}]
            set top 0
            continue
        }
        if {![regexp {^([A-Za-z0-9_.-]+)\s*=\s*(.*)$} $text -> key value]} {
            if {$current ne ""} { error "adders: $path:$n: not 'key = value': $line" }
            continue
        }
        set value [string trim [regsub {\s#[^"]*$} $value ""]]
        incr depth [expr {[regexp -all {[\[\{]} $bare] - [regexp -all {[\]\}]} $bare]}]
        if {$top && $key eq "include"} {
            foreach file [regexp -all -inline {"[^"]*"} $value] { lappend includes [string trim $file \"] }
        }
        if {$current ne "" && $key in {name figure unit}} {
            if {![regexp {^"([^"]*)"$} $value -> string]} { error "adders: $path:$n: $key is not a string: $value" }
            dict set current $key $string
        }
        if {$current ne "" && $key in {min max}} {
            if {![finite $value]} { error "adders: $path:$n: $key is not a number: $value" }
            dict set current $key $value
        }
    }
    if {$current ne ""} { lappend rows $current }
    if {$depth != 0} { error "adders: $path: a bracket is not closed" }
    foreach row $rows {
        foreach key {name figure} {
            if {![dict exists $row $key]} { error "adders: $path: the \[\[spec\]\] at line [dict get $row line] has no $key" }
        }
    }
    set rows [lmap row $rows { dict remove [dict merge {unit ""} $row] line }]
    foreach file $includes { lappend rows {*}[spec_rows [file join $root $file] $root] }
    return $rows
}

# Read a cell's cascade stage delays: a list of {figure unit {corner entry ...}} for
# each row of bench cascade4_CELL or cascade8_CELL whose unit is a time. An entry is
# {value netlist}. Where signoff's report has the row failed, "pending KEY" follows
# with the pending row that holds it, or "fails" without one. A missing value needs a
# pending row, which gives {"" "" pending KEY}, or a stretch row that signoff reports
# as not measured. A row in neither a time nor a level fails.
proc adders::cascade {cell rows values corners {pending ""} {judged {}}} {
    bench_figures $cell $rows $values $corners $pending $judged time
}

# Read a cell's cascade settled levels (% of vdd) in the same form, each figure
# followed by its bar {min max}, "" where the row has none
proc adders::levels {cell rows values corners {pending ""} {judged {}}} {
    bench_figures $cell $rows $values $corners $pending $judged level
}

proc adders::bench_figures {cell rows values corners pending judged kind} {
    set out {}
    set problems {}
    foreach length {4 8} {
        set bench cascade${length}_$cell
        set mine {}
        foreach row $rows {
            if {![string match $bench.* [dict get $row figure]]} continue
            set unit [dict get $row unit]
            if {$unit ni {ps ns {% of vdd}}} {
                lappend problems "[dict get $row figure] (row [dict get $row name]) is in '$unit', neither a time in ps or ns nor a level in % of vdd"
            } elseif {($unit eq "% of vdd") == ($kind eq "level")} {
                lappend mine [list [dict get $row figure] $row]
            }
        }
        foreach pair [lsort -dictionary -index 0 $mine] {
            set row [lindex $pair 1]
            set name [dict get $row name]
            set unit [dict get $row unit]
            set figure [dict get $row figure]
            set held [pended $pending spec $name]
            set failed [expr {[dict exists $judged $name] && [dict get $judged $name] eq "fail"}]
            set at {}
            foreach corner $corners {
                set here {}
                if {[dict exists $values $name]} {
                    set here [lsearch -all -inline -exact -index 0 [dict get $values $name] $corner]
                }
                if {![llength $here] && [llength $held]} {
                    dict set at $corner [list "" "" pending [lindex $held 0]]
                    continue
                }
                if {![llength $here] && [dict exists $judged $name] && [dict get $judged $name] eq "unmeasured"} {
                    dict set at $corner [list "" "" "no value in the signoff run"]
                    continue
                }
                if {[llength $here] != 1} {
                    lappend problems "$figure (row $name) has [llength $here] values at $corner, not 1"
                    continue
                }
                lassign [lindex $here 0] - value vunit netlist
                if {$vunit ne $unit} { lappend problems "$figure: unit $vunit in the values, $unit in the row" }
                set entry [list $value $netlist]
                if {$failed} { lappend entry {*}[expr {[llength $held] ? [list pending [lindex $held 0]] : "fails"}] }
                dict set at $corner $entry
            }
            set item [list $figure $unit $at]
            if {$kind eq "level"} {
                lappend item [lmap key {min max} {expr {[dict exists $row $key] ? [dict get $row $key] : ""}}]
            }
            lappend out $item
        }
        if {![llength $mine]} {
            lappend problems [expr {$kind eq "time" ? "no \[\[spec\]\] row gives a stage delay (unit ps or ns) of bench $bench"
                : "no \[\[spec\]\] row gives a settled level (unit % of vdd) of bench $bench"}]
        }
    }
    if {[llength $problems]} { error "adders: [expr {$kind eq "time" ? "cascade" : "level"}] figures of $cell: [join $problems {; }]" }
    return $out
}

# Run one step, print its outcome, and keep its error among the problems
proc adders::step {problemsVar label script} {
    upvar 1 $problemsVar problems
    if {[catch {uplevel 1 $script} result]} {
        puts "  $label: not read: $result"
        lappend problems "$label: $result"
        return 0
    }
    puts "  $label: $result"
    return 1
}

# Read a cell's carry and sum arcs and its leakage from its Liberty group: a dict
# carry sum leakage of the figures read. Each figure that can't be read is added to
# the caller's problems.
proc adders::figures {problemsVar label cell group templates units} {
    upvar 1 $problemsVar problems
    variable cells
    variable slew_ns
    variable load_pf
    set out {}
    foreach {figure input pin} [list carry CIN [dict get $cells $cell carry] sum A [dict get $cells $cell sum]] {
        step problems "$label $input to $pin" {
            set arc [arc $group $templates $input $pin $slew_ns $load_pf]
            dict set out $figure $arc
            format "%s %s to %s %s, %.1f ps, transition %.1f ps%s" $input [dict get $arc inedge] \
                $pin [dict get $arc outedge] [expr {1000 * [dict get $arc delay]}] \
                [expr {1000 * [dict get $arc transition]}] [expr {[dict get $arc interpolated] ? ", interpolated" : ""}]
        }
    }
    step problems "$label leakage" {
        dict set out leakage [leakage $group $units]
        format "%.4g nW" [dict get $out leakage]
    }
    return $out
}

# Give a path inside the project from its root, and any other path whole
proc adders::relative {root path} {
    set root [file normalize $root]
    set path [file normalize $path]
    if {[string first $root/ $path] == 0} { return [string range $path [string length $root/] end] }
    return $path
}

# Name the last commit of a file, marked where the work tree changes it. A file that
# git does not hold fails, because the page could not name the run that made it.
proc adders::committed {root path} {
    if {![file exists $path]} { error "adders: $path does not exist" }
    set name [relative $root $path]
    set commit [exec git -C $root log -1 --format=%h -- $name]
    if {$commit eq ""} { error "adders: $name is not committed, so the run that made it can't be named" }
    if {[exec git -C $root status --porcelain -- $name] ne ""} { append commit " with uncommitted changes" }
    return $commit
}

# Read every figure of the table: a data dict, or an error that lists every missing figure
proc adders::collect {sources} {
    variable cells
    variable slew_ns
    variable load_pf
    variable site_um
    variable inverter
    set problems {}
    set data [dict create slew $slew_ns load $load_pf]
    set corners {}
    foreach c [corners::read [dict get $sources limits]] {
        lappend corners [dict get $c name]
        dict set data corner [dict get $c name] $c
    }
    dict set data corners $corners

    # Pair the kit cells by drive
    step problems "kit cells" {
        join [lmap {drive cell} [kit_drives] {string cat $cell " (drive " $drive ")"}] {, }
    }

    # Read the pending list
    set pending ""
    step problems "pending list" {
        set pending [pending [dict get $sources pending] [dict get $sources name]]
        format "%d rows for run %s (%s)" [llength [dict get $pending rows]] [dict get $sources name] [dict get $sources pending]
    }
    dict set data pending $pending

    # Read the views
    puts "reading views"
    foreach cell [dict keys $cells] {
        set lef [expr {[kit $cell] ? [dict get $sources kit_lef] : [dict get $sources lef $cell]}]
        set cdl [expr {[kit $cell] ? [dict get $sources kit_cdl] : [dict get $sources cdl $cell]}]
        step problems "$cell size" {
            lassign [lef_size $lef $cell] width height
            set sites [expr {$width / $site_um}]
            if {abs($sites - round($sites)) > 1e-6} { error "width $width um is not a whole number of sites" }
            dict set data cell $cell sites [expr {round($sites)}]
            dict set data cell $cell area [expr {$width * $height}]
            format "%d sites, %.4f um^2 (%s)" [expr {round($sites)}] [expr {$width * $height}] $lef
        }
        step problems "$cell transistors" {
            dict set data cell $cell transistors [transistors $cdl $cell]
            dict set data cell $cell fingers [fingers $cdl $cell]
            format "%d, %d fingers (%s)" [dict get $data cell $cell transistors] [dict get $data cell $cell fingers] $cdl
        }
    }
    step problems "$inverter size" {
        lassign [lef_size [dict get $sources kit_lef] $inverter] width height
        dict set data inverter_area [expr {$width * $height}]
        format "%.4f um^2" [dict get $data inverter_area]
    }

    # Read the Liberty figures
    puts "reading Liberty at slew $slew_ns ns, load $load_pf pF"
    foreach corner $corners {
        foreach cell [dict keys $cells] {
            set path [dict get $sources lib [expr {[kit $cell] ? "reference" : "skafa"}] $corner]
            dict set data cell $cell $corner left_out {}
            set read [step problems "$cell $corner" {
                if {![kit $cell] && [absent $path $cell]} {
                    dict set data cell $cell $corner left_out [left_out $pending $cell $corner]
                    format "left out of %s, held by %s" [file tail $path] \
                        [join [lmap row [dict get $data cell $cell $corner left_out] {lindex $row 0}] {, }]
                } else {
                    lassign [liberty $path $cell] units templates group
                    if {![kit $cell]} { dict set data cell $cell $corner dont_use [dont_use $group] }
                    format "%s%s" [file tail $path] [expr {![kit $cell] && [dict get $data cell $cell $corner dont_use] ? ", dont_use" : ""}]
                }
            }]
            if {$read && ![llength [dict get $data cell $cell $corner left_out]]} {
                dict set data cell $cell $corner [dict merge [dict get $data cell $cell $corner] \
                    [figures problems "$cell $corner" $cell $group $templates $units]]
            }
            if {![kit $cell]} continue

            # Read the kit's own tables, which also give the kit cell's dont_use
            set own [dict get $sources lib kit $corner]
            if {![step problems "$cell $corner, kit's own tables" {
                lassign [liberty $own $cell] units templates group
                dict set data cell $cell $corner dont_use [dont_use $group]
                format "%s%s" [file tail $own] [expr {[dict get $data cell $cell $corner dont_use] ? ", dont_use" : ""}]
            }]} continue
            dict set data own $cell $corner [figures problems "$cell $corner, kit's own tables" $cell $group $templates $units]
        }
    }

    # Name the commit of each kit reference Liberty
    foreach corner $corners {
        step problems "kit reference at $corner" {
            set path [dict get $sources lib reference $corner]
            dict set data reference $corner [list [relative [dict get $sources root] $path] [committed [dict get $sources root] $path]]
            join [dict get $data reference $corner] ", commit "
        }
    }

    # Read the cascade figures from signoff's spec values
    puts "reading cascade figures"
    set have_values [step problems "spec values" {
        set values [spec_values [dict get $sources values]]
        set rows [spec_rows [dict get $sources config] [dict get $sources root]]
        format "%d rows with values, %d \[\[spec\]\] rows (%s)" [dict size $values] [llength $rows] [dict get $sources values]
    }]
    if {$have_values} {
        step problems "signoff run" {
            dict set data run [signoff_run [dict get $sources report] [dict get $sources root]]
            dict get $data run verdict
        }
        set judged {}
        step problems "spec check" {
            set judged [judged [dict get $sources report]]
            format "%d items, %d failed" [dict size $judged] [llength [lsearch -all -exact [dict values $judged] fail]]
        }
        foreach cell [dict keys $cells] {
            if {[kit $cell]} continue
            step problems "$cell cascades" {
                dict set data cell $cell cascade [cascade $cell $rows $values $corners $pending $judged]
                dict set data cell $cell levels [levels $cell $rows $values $corners $pending $judged]
                set marked 0
                foreach figure [concat [dict get $data cell $cell cascade] [dict get $data cell $cell levels]] {
                    foreach {corner entry} [lindex $figure 2] { if {[llength $entry] > 2} { incr marked } }
                }
                format "%d stage delay figures, %d levels, %d entries failed or pending" \
                    [llength [dict get $data cell $cell cascade]] [llength [dict get $data cell $cell levels]] $marked
            }
        }
    }

    if {[llength $problems]} {
        error "adders: [llength $problems] figures could not be read:\n  [join $problems "\n  "]"
    }
    return $data
}

# Read signoff's report: its verdict, and the source files it read that differ now.
# Files under build/ are left out, because a rebuild may change their bytes alone.
proc adders::signoff_run {path root} {
    package require json
    if {[catch {json::json2dict [libread::slurp $path]} report]} { error "$path is not JSON: $report" }
    if {![dict exists $report verdict]} { error "$path has no verdict" }
    if {![dict exists $report inputs]} { error "$path has no inputs" }
    set changed {}
    dict for {file hash} [dict get $report inputs] {
        if {[string match build/* $file]} continue
        set full [file join $root $file]
        if {![file exists $full] || [lindex [exec sha256sum $full] 0] ne $hash} { lappend changed $file }
    }
    return [dict create verdict [dict get $report verdict] changed $changed]
}

# Read the status of every item of the report's spec check: dict item -> status.
# A stretch row that signoff's notes call not measured gets the status "unmeasured".
proc adders::judged {path} {
    package require json
    if {[catch {json::json2dict [libread::slurp $path]} report]} { error "$path is not JSON: $report" }
    if {![dict exists $report checks spec items]} { error "$path has no spec check with items" }
    set out {}
    foreach item [dict get $report checks spec items] {
        if {![dict exists $item name] || ![dict exists $item status]} { error "$path: an item of the spec check has no name or status" }
        dict set out [dict get $item name] [dict get $item status]
    }
    if {[dict exists $report checks spec notes]} {
        foreach note [dict get $report checks spec notes] {
            if {[regexp {^stretch row (\S+), not measured: } $note -> name]} { dict set out $name unmeasured }
        }
    }
    return $out
}

# Format a delay or transition in ps
proc adders::ps {ns} { format %.0f [expr {1000.0 * $ns}] }

# Name an arc and its edge, as "CIN fall to COUT fall (when B)"
proc adders::arc_name {arc} {
    set text "[dict get $arc input] [dict get $arc inedge] to [dict get $arc output] [dict get $arc outedge]"
    if {[dict get $arc when] ne ""} { append text " (when `[string map {| \\|} [dict get $arc when]]`)" }
    return $text
}

# Split a cascade figure into {bench label edge}: "cascade4_fa_x.stage0_carry_rise_ps"
# gives {cascade4_fa_x stage0_carry rise}; a figure without an edge gives edge ""
proc adders::stage_key {figure} {
    lassign [split $figure .] bench quantity
    regsub {_(ps|ns)$} $quantity "" quantity
    if {[regexp {^(.*)_(rise|fall)$} $quantity -> label edge]} { return [list $bench $label $edge] }
    return [list $bench $quantity ""]
}

# Name a stage label for the page
proc adders::stage_name {label} {
    if {[regexp {^stage([0-9]+)_carry$} $label -> stage]} { return "stage $stage" }
    if {$label eq "chain_cin"} { return "chain" }
    return [string map {_ " "} $label]
}

# Format one entry of a cascade figure with its netlist and state. A value that
# signoff did not measure is written as such, never as a blank or a zero.
proc adders::shown {entry unit} {
    lassign $entry value netlist state key
    if {$value eq ""} { return "not measured ($state)" }
    set number [format [expr {$unit eq "ps" ? "%.0f" : $unit eq "ns" ? "%.4g" : "%.1f"}] $value]
    set notes {}
    if {$netlist ne "layout"} { lappend notes $netlist }
    if {$state ne ""} { lappend notes $state }
    set text [expr {$unit eq "% of vdd" ? $number : "$number $unit"}]
    if {[llength $notes]} { append text " ([join $notes {, }])" }
    return $text
}

# Give the pending rows that hold entries of some figures open, each once
proc adders::cited {figures} {
    set keys {}
    foreach figure $figures {
        foreach {corner entry} [lindex $figure 2] {
            if {[lindex $entry 2] eq "pending" && [lindex $entry 3] ni $keys} { lappend keys [lindex $entry 3] }
        }
    }
    return $keys
}

# Write a table of pending rows and their reasons
proc adders::pending_table {pending keys} {
    set text "\n| row of `signoff/pending` | reason |\n|---|---|\n"
    foreach key $keys {
        set row [lsearch -inline -exact -index 0 [dict get $pending rows] $key]
        append text "| `$key` | [string map {| \\|} [lindex $row 1]] |\n"
    }
    return $text
}

# Join names as "a", "a and b" or "a, b and c"
proc adders::joined {names} {
    if {[llength $names] < 3} { return [join $names " and "] }
    return "[join [lrange $names 0 end-1] {, }] and [lindex $names end]"
}

# Write one table per cascade bench: a row per stage label, a column per corner and edge
proc adders::cascade_tables {figures corners} {
    set benches {}
    foreach figure $figures {
        lassign $figure name unit at
        lassign [stage_key $name] bench label edge
        dict set benches $bench $label $edge [list $unit $at]
    }
    set text ""
    foreach bench [lsort -dictionary [dict keys $benches]] {
        set labels [dict keys [dict get $benches $bench]]
        set stages [lsort -dictionary [lsearch -all -inline -regexp $labels {^stage[0-9]+_}]]
        set others [lsort [lsearch -all -inline -not -regexp $labels {^stage[0-9]+_}]]
        set edges {}
        foreach label $labels { lappend edges {*}[dict keys [dict get $benches $bench $label]] }
        set edges [lsort -decreasing -unique $edges]
        set columns {}
        foreach corner $corners {
            foreach edge $edges { lappend columns [string trim "$corner $edge"] }
        }
        append text "\n| `$bench` | [join $columns { | }] |\n|---[string repeat |--- [llength $columns]]|\n"
        foreach label [concat $stages $others] {
            set shown {}
            foreach corner $corners {
                foreach edge $edges {
                    if {![dict exists $benches $bench $label $edge]} { lappend shown "no figure"; continue }
                    lassign [dict get $benches $bench $label $edge] unit at
                    lappend shown [shown [dict get $at $corner] $unit]
                }
            }
            append text "| [stage_name $label] | [join $shown { | }] |\n"
        }
    }
    return $text
}

# Name a level figure for the page: "cascade4_fa_x.high_min_pct" gives {4 "lowest high"}
proc adders::level_name {figure} {
    lassign [split $figure .] bench quantity
    regexp {^cascade([0-9]+)_} $bench -> length
    set label [dict get [dict merge [list $quantity [string map {_ " "} $quantity]] \
        {high_min_pct "lowest high" low_max_pct "highest low"}] $quantity]
    return [list $length $label]
}

# Write a level row's bar from {min max}
proc adders::bar {bar} {
    lassign $bar min max
    if {$min ne "" && $max ne ""} { return "$min to $max" }
    if {$min ne ""} { return "at least $min" }
    if {$max ne ""} { return "at most $max" }
    return "none"
}

# Write the page
proc adders::page {data commit target {command ""}} {
    variable cells
    variable bits
    variable inverter
    set corners [dict get $data corners]
    set slew [dict get $data slew]
    set load [dict get $data load]
    set pending [dict get $data pending]
    set base [baseline]
    set kits [dict values [kit_drives]]
    set ours [lsearch -all -inline -not -glob [dict keys $cells] $adders::kit_prefix*]
    set quoted [lmap cell $kits {string cat "`" $cell "`"}]

    set p "<!-- Generated by study/adders.tcl; rebuild with: make $target -->\n"
    append p "# Adders\n\n"
    append p "SKAFA's first two full adders share one mirror core. `fa_ccmos_1` adds an inverter on each\n"
    append p "output, as the kit's `$base` does, so its outputs are true (`COUT`, `SUM`).\n"
    append p "`fa_mirror_1` leaves the inverters out, so both of its outputs are inverted (`COUT_N`,\n"
    append p "`SUM_N`) and a ripple adder built from it needs polarity inverters.\n\n"
    append p "`fa_gdi_1` is the hybrid GDI/CCMOS adder of \"Full-swing and scalable 1-bit hybrid full adder\n"
    append p "based on the gate diffusion input technique\" (Hasan et al., 2020), Fig. 4 and Sec. 3.2. GDI\n"
    append p "cells form its XOR, XNOR, NAND and NOR terms and the two multiplexers on `CIN`, and CMOS\n"
    append p "inverters drive its true outputs (`COUT`, `SUM`). A GDI node passes a weak level, so its\n"
    append p "outputs can settle away from the rails. The settled levels of its cascades are listed with\n"
    append p "the other cells' below.\n\n"
    append p "`fa_gdifull_1` keeps that structure and adds a pass device of the other type wherever a GDI\n"
    append p "node would pass a weak level, so that every node reaches a rail. Its XNOR is an inverter\n"
    append p "of XOR, which gives it 26 transistors.\n\n"
    if {[dict exists $cells fa_tg_1]} {
        append p "`fa_tg_1` is the 20-transistor transmission-gate adder of the adder lecture notes of Peking\n"
        append p "University, \"Principles and Design of Integrated Circuits\", Chapter 5.2 \"Adders\".\n"
        append p "Transmission gates form P = A xor B, and two transmission-gate multiplexers give\n"
        append p "SUM = P ? CIN_bar : CIN and COUT = P ? CIN : A. Its outputs are not buffered, so `COUT`\n"
        append p "passes the carry-in straight on, and a chain of these cells drives the series resistance\n"
        append p "of every gate before it. No per-stage Liberty table holds that resistance, so the cell is\n"
        append p "`dont_use`. Its chain delay is set against per-stage timing in \"Cascade benches\",\n"
        append p "section \"Chain against per-stage timing\".\n\n"
    }
    if {[dict exists $cells fa_mirror_2]} {
        set c [dict get $data cell fa_mirror_2]
        append p "`fa_mirror_2` is the topology of `fa_mirror_1` at drive 2, with inverted outputs (`COUT_N`,\n"
        append p "`SUM_N`) as well. Every device is twice as wide and is drawn as two fingers, which form two\n"
        append p "mirrored halves of one adder. The halves share every input and output, but not their inner\n"
        append p "stack nodes, which they hold at the same voltage. The cell has [dict get $c transistors] transistors in\n"
        append p "[dict get $c fingers] fingers and is [dict get $c sites] sites wide.\n\n"
    }
    append p "This page sets every adder beside the kit's `$base`, the adder you would otherwise use.\n"
    foreach cell $ours {
        set kitcell [partner $cell]
        if {$kitcell eq ""} continue
        append p "`$cell` is also set beside `$kitcell`, the kit's drive-[drive $cell] adder\n"
        append p "([dict get $data cell $kitcell sites] sites), which you would use at that drive.\n"
    }
    append p "Every figure is read from a view or a sign-off result, and none is simulated for this page.\n\n"
    append p "| figure | read from |\n|---|---|\n"
    append p "| width, area | LEF `SIZE`: SKAFA's `lef/CELL.lef`, the kit's `sky130_fd_sc_hd.lef` |\n"
    append p "| transistors, fingers | schematic: `cells/CELL/CELL.cdl`, the kit's `sky130_fd_sc_hd.cdl` |\n"
    append p "| delay, transition, leakage | each corner's Liberty from SKAFA's characteriser: `lib/skafa__CORNER.lib` for SKAFA's cells, `lib/reference/kit__CORNER.lib` for the kit's cells |\n"
    append p "| the kit's own tables | the kit's `sky130_fd_sc_hd__CORNER.lib` |\n"
    append p "| `dont_use` | `lib/skafa__CORNER.lib`, and the kit's `sky130_fd_sc_hd__CORNER.lib` for the kit's cells |\n"
    append p "| cascade stage delays and levels | spec values and spec check of the last `signoff run signoff/skafa.toml` in the work tree |\n"
    append p "| cells and figures held open | `signoff/pending` |\n\n"
    append p "The page was made at commit $commit by `[expr {$command eq "" ? "make $target" : $command}]`.\n"
    append p "The kit reference was written by `make reference` and read from\n"
    append p "[joined [lmap corner $corners {lassign [dict get $data reference $corner] path at; string cat "`" $path "` (commit " $at ")"}]].\n\n"

    # Write the cells table
    append p "## Cells\n\n"
    append p "| cell | outputs | transistors | width (sites) | area (um^2) | [join [lmap c $corners {string cat "Liberty at " $c}] { | }] |\n"
    append p "|---|---|---|---|---|[string repeat ---| [llength $corners]]\n"
    set held {}
    foreach cell [dict keys $cells] {
        set c [dict get $data cell $cell]
        set states [lmap corner $corners {
            expr {[llength [dict get $c $corner left_out]] ? "left out" : [dict get $c $corner dont_use] ? "`dont_use`" : "usable"}
        }]
        set count [dict get $c transistors]
        if {[dict get $c fingers] != $count} { append count " ([dict get $c fingers] fingers)" }
        append p [format "| `%s` | %s, %s | %s | %d | %.2f | %s |\n" $cell [dict get $cells $cell carry] \
            [dict get $cells $cell sum] $count [dict get $c sites] [dict get $c area] [join $states { | }]]
    }
    set fingered [lmap cell [dict keys $cells] {
        expr {[dict get $data cell $cell fingers] != [dict get $data cell $cell transistors] ? "`$cell`" : [continue]}
    }]
    if {[llength $fingered]} {
        append p "\nA transistor drawn as several fingers counts once, whether the CDL gives it as one device\n"
        append p "with `m` above 1 or as separate devices, such as two mirrored halves of one cell. Devices\n"
        append p "count as one transistor where the netlist can't tell them apart once every port is named.\n"
        append p "The fingers, every gate drawn, follow in parentheses for [joined $fingered].\n"
    }
    foreach cell [dict keys $cells] {
        set marked [lmap corner $corners {
            expr {![llength [dict get $data cell $cell $corner left_out]] && [dict get $data cell $cell $corner dont_use] ? $corner : [continue]}
        }]
        set out [lmap corner $corners { expr {[llength [dict get $data cell $cell $corner left_out]] ? $corner : [continue]} }]
        if {[llength $marked]} {
            append p "\n`$cell` is marked `dont_use` in [expr {[kit $cell] ? "the kit's" : "SKAFA's"}] Liberty at [joined $marked],\n"
            append p "so synthesis and placement will not pick it. Its timing is still read here.\n"
        }
        if {[llength $out]} {
            append p "\n`$cell` is left out of SKAFA's Liberty at [joined $out], because a measure failed there\n"
            append p "in characterisation. Its Liberty figures at [expr {[llength $out] > 1 ? "those corners" : "that corner"}] are marked left out below.\n"
            foreach corner $out {
                foreach row [dict get $data cell $cell $corner left_out] {
                    if {[lindex $row 0] ni $held} { lappend held [lindex $row 0] }
                }
            }
        }
    }
    if {[llength $held]} {
        append p "\nThese rows of `signoff/pending` list the corners left out as open items.\n"
        append p [pending_table $pending $held]
    }

    # Gather the rows of the figure tables: {cell source figures}, with figures by corner
    set rows {}
    foreach cell [dict keys $cells] {
        set figures {}
        foreach corner $corners { dict set figures $corner [dict get $data cell $cell $corner] }
        lappend rows [list $cell [expr {[kit $cell] ? "reference" : "skafa"}] $figures]
        if {![kit $cell]} continue
        set figures {}
        foreach corner $corners { dict set figures $corner [dict merge [dict get $data cell $cell $corner] [dict get $data own $cell $corner]] }
        lappend rows [list $cell own $figures]
    }
    set sources [dict create \
        skafa "SKAFA's, on `signoff/skafa.toml` R and C" \
        reference "SKAFA's, on `signoff/reference.toml` R and C" \
        own "the kit's own tables"]

    # Count the interpolated figures
    set interpolated {}
    set total 0
    foreach row $rows {
        lassign $row cell source figures
        foreach corner $corners {
            if {[llength [dict get $figures $corner left_out]]} continue
            incr total
            foreach figure {carry sum} {
                if {[dict get $figures $corner $figure interpolated]} {
                    lappend interpolated "`$cell`[expr {$source eq "own" ? " (the kit's own tables)" : ""}] at $corner"
                    break
                }
            }
        }
    }

    # Write the delay and transition tables
    append p "\n## Delay and transition\n\n"
    append p "Every delay and transition is read at one entry, the same for every cell: an input\n"
    append p "slew of $slew ns (20-80%) and a load of $load pF, about four kit `inv_1` inputs.\n"
    if {[llength $interpolated] == $total} {
        append p "No table holds that entry on its grid, so each figure is interpolated bilinearly\n"
        append p "between the four grid points around it.\n"
    } elseif {[llength $interpolated]} {
        append p "The tables of [join $interpolated {, }] do not hold that entry on their grid, so\n"
        append p "their figures are interpolated bilinearly between the four grid points around it.\n"
        append p "The other figures are grid entries.\n"
    } else {
        append p "Every table holds that entry on its grid, so no figure is interpolated.\n"
    }
    append p "For each arc the table gives the slower output edge over every timing group of that input\n"
    append p "and output, with the input and output edges and the group's `when` condition where it has\n"
    append p "one. The transition is that of the same edge. Delays are 50%-50%, transitions 20-80%.\n\n"
    append p "Every row except the kit's own tables comes from SKAFA's characteriser, run on the kit's\n"
    append p "models with the same measures and grid for the kit's [joined $quoted] as for SKAFA's cells.\n"
    append p "Both netlists are extracted with R and C, so the kit's cells and SKAFA's are compared alike.\n"
    append p "The rows of the kit's own tables are read from the kit's Liberty, from the kit's own\n"
    append p "characterisation. They are shown for reference only, because the kit's ss tables of `$base`\n"
    append p "are slower than the kit's models give on its extracted cell (design review, L2).\n\n"
    append p "| rows marked | cells | characterised by | netlist |\n|---|---|---|---|\n"
    append p "| [dict get $sources skafa] | [joined [lmap c $ours {string cat "`" $c "`"}]] | SKAFA's characteriser | `signoff extract signoff/skafa.toml`, R and C |\n"
    append p "| [dict get $sources reference] | [joined $quoted] | SKAFA's characteriser, by `make reference` | `signoff extract signoff/reference.toml`, R and C |\n"
    append p "| [dict get $sources own] | [joined $quoted] | the kit's characterisation | the kit's own |\n"
    foreach corner $corners {
        set c [dict get $data corner $corner]
        append p [format "\nAt %s (%s, %.2f V, %g C):\n" $corner [dict get $c process] [dict get $c vdd] [dict get $c temp]]
        append p "\n| cell | characterisation | carry arc | delay (ps) | transition (ps) | sum arc | delay (ps) | transition (ps) |\n"
        append p "|---|---|---|---|---|---|---|---|\n"
        foreach row $rows {
            lassign $row cell source figures
            set here [dict get $figures $corner]
            set name "`$cell`[expr {![llength [dict get $here left_out]] && [dict get $here dont_use] ? " (`dont_use`)" : ""}]"
            if {[llength [dict get $here left_out]]} {
                append p "| $name | [dict get $sources $source] | [join [lrepeat 6 {left out}] { | }] |\n"
                continue
            }
            set carry [dict get $here carry]
            set sum [dict get $here sum]
            append p "| $name | [dict get $sources $source] | [arc_name $carry] | [ps [dict get $carry delay]] | [ps [dict get $carry transition]]"
            append p " | [arc_name $sum] | [ps [dict get $sum delay]] | [ps [dict get $sum transition]] |\n"
        }
    }

    # Write the leakage table
    append p "\n## Leakage\n\n"
    append p "Leakage is the Liberty's `cell_leakage_power`, the mean over the input states. For SKAFA's\n"
    append p "cells and the kit reference alike, SKAFA's characteriser takes it from an operating point of\n"
    append p "every input state on the extracted cell, run at an ngspice `gmin` of 1e-18 S and checked at\n"
    append p "1e-19 S, so the figure is the devices' own. At ngspice's default `gmin` of 1e-12 S, the conductance placed across\n"
    append p "every junction made up about 80% of an adder's tt figure (design review, L1). The two are\n"
    append p "therefore comparable. The kit's own tables come from the kit's characterisation, which this\n"
    append p "page does not repeat, and its ss figure for `$base` is far above what the kit's models\n"
    append p "give (design review, L2).\n\n"
    append p "| cell | characterisation | [join [lmap c $corners {string cat $c " (nW)"}] { | }] |\n|---|---[string repeat |--- [llength $corners]]|\n"
    foreach row $rows {
        lassign $row cell source figures
        set shown [lmap c $corners {
            set here [dict get $figures $c]
            expr {[llength [dict get $here left_out]] ? "left out" :
                [format %.4g%s [dict get $here leakage] [expr {[dict get $here dont_use] ? " (`dont_use`)" : ""}]]}
        }]
        append p "| `$cell` | [dict get $sources $source] | [join $shown { | }] |\n"
    }

    # Write the cascade tables
    set figures {}
    foreach cell $ours { lappend figures {*}[dict get $data cell $cell cascade] {*}[dict get $data cell $cell levels] }
    set states {}
    foreach figure $figures {
        foreach {corner entry} [lindex $figure 2] {
            if {[lindex $entry 0] eq ""} { lappend states missing } elseif {[llength $entry] > 2} { lappend states [lindex $entry 2] }
        }
    }
    append p "\n## Cascade delays and levels\n\n"
    append p "The 4- and 8-stage ripple cascades are signoff benches, simulated on the extracted cells with\n"
    append p "the carry propagating through every stage. Each stage delay runs from the stage's CIN to its\n"
    append p "carry out at 50% of vdd. Rise and fall name the edge of that carry out as it is, so in\n"
    append p "[joined [lmap cell $ours {expr {[inverting $cell] ? "`$cell`" : [continue]}}]] they are edges of the inverted carry at even stages.\n"
    append p "The chain delay runs from stage 0's CIN to the last carry out. The figures are signoff's spec values\n"
    append p "(`build/signoff/skafa/spec/values.csv`) from a run whose verdict was [dict get $data run verdict]"
    set changed [dict get $data run changed]
    if {[llength $changed]} {
        append p ".\nThese source files have changed since that run read them:\n[join [lmap f $changed {string cat "`" $f "`"}] {, }].\n"
    } else {
        append p ".\nEvery source file that run read is unchanged since.\n"
    }
    set schematic 0
    foreach figure $figures {
        foreach {corner entry} [lindex $figure 2] {
            if {[lindex $entry 0] ne "" && [lindex $entry 1] ne "layout"} { set schematic 1 }
        }
    }
    if {$schematic} {
        append p "A figure marked (schematic) was simulated on the schematic, because its cell had no\n"
        append p "layout in that run.\n"
    }
    if {"pending" in $states} {
        append p "A figure marked (pending) failed its row in that run's spec check, and a row of\n"
        append p "`signoff/pending` holds that row open.\n"
    }
    if {"missing" in $states} {
        append p "A figure marked not measured has no value in that run, because its measure failed, and a\n"
        append p "row of `signoff/pending` holds it open.\n"
    }
    if {"fails" in $states} {
        append p "A figure marked (fails) failed its row in that run's spec check, and no row of\n"
        append p "`signoff/pending` holds it open.\n"
    }
    append p "The kit's [joined $quoted] [expr {[llength $kits] > 1 ? "have" : "has"}] no cascade bench, so [expr {[llength $kits] > 1 ? "their" : "its"}] cascades were not run.\n"
    foreach cell [dict keys $cells] {
        if {[kit $cell]} {
            append p "\n| `$cell` | [join $corners { | }] |\n|---[string repeat |--- [llength $corners]]|\n"
            append p "| every stage | [join [lrepeat [llength $corners] {not run}] { | }] |\n"
            continue
        }
        append p [cascade_tables [dict get $data cell $cell cascade] $corners]
    }
    append p "\nThe same benches give the settled levels of every stage output, carry and sum: the lowest\n"
    append p "high level and the highest low level, in % of vdd. The bar is that of the signoff row.\n\n"
    append p "| cell | stages | level | bar | [join $corners { | }] |\n|---|---|---|---[string repeat |--- [llength $corners]]|\n"
    foreach cell $ours {
        foreach figure [dict get $data cell $cell levels] {
            lassign $figure name unit at bar
            lassign [level_name $name] length label
            append p "| `$cell` | $length | $label | [bar $bar] | [join [lmap c $corners {shown [dict get $at $c] $unit}] { | }] |\n"
        }
    }
    set keys [cited $figures]
    if {[llength $keys]} {
        append p "\nThese rows of `signoff/pending` list the figures marked pending or not measured as open items.\n"
        append p [pending_table $pending $keys]
    }

    # Write the ripple adder table
    set plain [lmap cell [dict keys $cells] {
        expr {[inverting $cell] || [kit $cell] ? [continue] : "`$cell`"}
    }]
    lappend plain "the kit's [expr {[llength $kits] > 1 ? "cells" : "cell"}]"
    set turned [lmap cell [dict keys $cells] {expr {[inverting $cell] ? "`$cell`" : [continue]}}]
    append p "\n## Eight-bit ripple adder\n\n"
    append p "An inverting adder needs polarity inverters in a ripple adder, so the cell area alone\n"
    append p "does not compare it with the others. [joined $turned] [expr {[llength $turned] > 1 ? "use" : "uses"}] the inverting property: with every\n"
    append p "input inverted, the same cell gives a true carry and a true sum. Stage 0 takes true A, B and\n"
    append p "CIN and gives an inverted carry, so stage 1 takes A and B through kit `inv_1` cells and gives\n"
    append p "a true carry, and the stages alternate from there. No inverter sits in the carry path. Each\n"
    append p "stage that takes true inputs gives an inverted sum, which takes an `inv_1` to make it true,\n"
    append p "and the last carry out must be true as well. [joined $plain] need no\n"
    append p "inverter. The design review asked for block figures with every polarity inverter counted\n"
    append p "(second review, S3).\n\n"
    lassign [ripple_inverters $bits 1] operand sum carry
    append p "For $bits bits, [joined $turned] [expr {[llength $turned] > 1 ? "each take" : "takes"}] [expr {$operand + $sum + $carry}] `inv_1`: $operand on A and B,\n"
    append p "$sum on sums and [expr {$carry ? $carry : "none"}] on the carry out. "
    append p "The area counts $bits adders and every inverter at\n"
    append p "the kit `inv_1`'s LEF area ([format %.4f [dict get $data inverter_area]] um^2).\n\n"
    append p "| adder | inverters on A and B | on SUM | on COUT | area (um^2) | [join [lmap c $quoted {string cat "against " $c}] { | }] |\n"
    append p "|---|---|---|---|---|[string repeat ---| [llength $kits]]\n"
    set areas {}
    foreach cell [dict keys $cells] {
        lassign [ripple_inverters $bits [inverting $cell]] operand sum carry
        dict set areas $cell [expr {$bits * [dict get $data cell $cell area] + ($operand + $sum + $carry) * [dict get $data inverter_area]}]
    }
    foreach cell [dict keys $cells] {
        lassign [ripple_inverters $bits [inverting $cell]] operand sum carry
        set area [dict get $areas $cell]
        set against [lmap kitcell $kits {
            set kitarea [dict get $areas $kitcell]
            expr {$cell eq $kitcell ? "reference" : [format %+.1f%% [expr {100.0 * ($area - $kitarea) / $kitarea}]]}
        }]
        append p [format "| `%s` | %d | %d | %d | %.2f | %s |\n" $cell $operand $sum $carry $area [join $against { | }]]
    }
    return $p
}

# Write the page, or fail with every missing figure and leave the old page
if {[info exists argv0] && [file tail $argv0] eq "adders.tcl"} {
    if {[llength $argv] != 1} {
        puts stderr "usage: tclsh study/adders.tcl OUTPUT.md"
        exit 2
    }
    set out [lindex $argv 0]
    set root [file dirname $adders_here]
    if {[catch {
        set commit [study::commit $root $out]
        set data [adders::collect [adders::sources $root]]
        set target doc/study/adders.md
        set page [adders::page $data $commit $target [expr {$out eq $target ? "" : "tclsh study/adders.tcl $out"}]]
        file mkdir [file dirname $out]
        set f [open $out.tmp w]
        puts -nonewline $f $page
        close $f
        file rename -force $out.tmp $out
        puts "wrote $out at commit $commit"
    } err]} {
        puts stderr $err
        exit 1
    }
}
