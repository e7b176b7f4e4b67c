# Liberty writer

source [file join [file dirname [file normalize [info script]]] char.tcl]

namespace eval lib {}

# Read the cell area in um^2 from the SIZE line of its LEF
proc lib::area {lef} {
    set text [libread::slurp $lef]
    if {![regexp {\n\s*SIZE\s+([0-9.]+)\s+BY\s+([0-9.]+)\s*;} $text -> w h]} {
        error "liberty: $lef has no SIZE line"
    }
    return [format %.4f [expr {$w * $h}]]
}

proc lib::num {x} {
    if {![string is double -strict $x] || [regexp -nocase {nan|inf} $x]} { error "liberty: not a number: $x" }
    format %.7g $x
}

proc lib::row {values} { join [lmap v $values {num $v}] ", " }

# Write a 7 x 7 table: index_1 slews, index_2 loads, values row by slew
proc lib::table {kind template slews loads values indent} {
    if {[llength $values] != [llength $slews] * [llength $loads]} {
        error "liberty: $kind has [llength $values] values, not [llength $slews] x [llength $loads]"
    }
    set pad [string repeat " " $indent]
    set t "$pad$kind (\"$template\") {\n"
    append t "$pad    index_1 (\"[row $slews]\");\n"
    append t "$pad    index_2 (\"[row $loads]\");\n"
    set rows {}
    for {set i 0} {$i < [llength $slews]} {incr i} {
        set n [llength $loads]
        lappend rows "\"[row [lrange $values [expr {$i * $n}] [expr {$i * $n + $n - 1}]]]\""
    }
    append t "$pad    values ([join $rows ", \\\n$pad        "]);\n"
    append t "$pad}\n"
    return $t
}

# Check that a result has what the writer reads
proc lib::check {result} {
    foreach key {cell corner vdd temp inputs outputs functions slews loads pins leakage groups} {
        if {![dict exists $result $key]} { error "liberty: result of [expr {[dict exists $result cell] ? [dict get $result cell] : "?"}] has no $key" }
    }
    foreach g [dict get $result groups] {
        foreach key {input output sense when cell_rise cell_fall rise_transition fall_transition rise_power fall_power} {
            if {![dict exists $g $key]} { error "liberty: a group of [dict get $result cell] has no $key" }
        }
    }
}

# Read why a cell is kept from synthesis: the text of cells/CELL/CELL.dont_use,
# or "" where the cell has no such file
proc lib::dont_use {celldir cell} {
    set path [file join $celldir $cell $cell.dont_use]
    if {![file exists $path]} { return "" }
    set lines {}
    foreach line [split [libread::slurp $path] \n] {
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} continue
        if {[string match {*\*/*} $line]} { error "liberty: $path: a reason may not hold */" }
        lappend lines $line
    }
    if {![llength $lines]} { error "liberty: $path gives no reason" }
    return [join $lines " "]
}

# Write one cell; a reason in dont_use marks it so, with the reason as a comment
proc lib::cell {result area {dont_use ""}} {
    check $result
    set name [dict get $result cell]
    set slews [dict get $result slews]
    set loads [dict get $result loads]
    set inputs [dict get $result inputs]
    set leak [dict get $result leakage]

    set c "    cell (\"$name\") {\n"
    append c "        area : [num $area];\n"
    if {$dont_use ne ""} {
        append c "        /* $dont_use */\n"
        append c "        dont_use : true;\n"
    }
    append c "        cell_leakage_power : [num [ch::mean [dict values $leak]]];\n"
    dict for {bits value} $leak {
        append c "        leakage_power () {\n"
        append c "            value : [num $value];\n"
        append c "            when : \"[fn::term $inputs [split $bits ""]]\";\n"
        append c "        }\n"
    }
    foreach {pg type} {VGND primary_ground VNB pwell VPB nwell VPWR primary_power} {
        append c "        pg_pin (\"$pg\") {\n            pg_type : \"$type\";\n            voltage_name : \"$pg\";\n        }\n"
    }
    foreach input $inputs {
        set pin [dict get $result pins $input]
        set rise [num [dict get $pin rise]]
        set fall [num [dict get $pin fall]]
        append c "        pin (\"$input\") {\n"
        append c "            direction : \"input\";\n"
        append c "            capacitance : [num [expr {($rise + $fall) / 2.0}]];\n"
        append c "            rise_capacitance : [num $rise];\n"
        append c "            fall_capacitance : [num $fall];\n"
        append c "            max_transition : [num [lindex $slews end]];\n"
        append c "            related_ground_pin : \"VGND\";\n"
        append c "            related_power_pin : \"VPWR\";\n"
        append c "        }\n"
    }
    foreach output [dict get $result outputs] {
        set floors [expr {[dict exists $result floors] ? [dict get $result floors] : {}}]
        append c "        pin (\"$output\") {\n"
        dict for {other floor} $floors {
            if {$other eq $output} continue
            lassign $floor input farads
            append c "            /* measured with $other on the larger of the load and $input's capacitance, [num [expr {$farads * 1e12}]] pF */\n"
        }
        append c "            direction : \"output\";\n"
        append c "            function : \"[fn::liberty $inputs [dict get $result functions $output]]\";\n"
        append c "            max_capacitance : [num [lindex $loads end]];\n"
        append c "            max_transition : [num [lindex $slews end]];\n"
        append c "            related_ground_pin : \"VGND\";\n"
        append c "            related_power_pin : \"VPWR\";\n"
        set power ""
        set timing ""
        foreach g [dict get $result groups] {
            if {[dict get $g output] ne $output} continue
            set related "                related_pin : \"[dict get $g input]\";\n"
            set when [dict get $g when]
            append power "            internal_power () {\n$related"
            if {$when ne ""} { append power "                when : \"$when\";\n" }
            append power [table rise_power power_7x7 $slews $loads [dict get $g rise_power] 16]
            append power [table fall_power power_7x7 $slews $loads [dict get $g fall_power] 16]
            append power "            }\n"
            append timing "            timing () {\n$related"
            append timing "                timing_sense : \"[dict get $g sense]\";\n"
            append timing "                timing_type : \"combinational\";\n"
            if {$when ne ""} {
                append timing "                when : \"$when\";\n"
                append timing "                sdf_cond : \"$when\";\n"
            }
            foreach kind {cell_rise rise_transition cell_fall fall_transition} {
                append timing [table $kind delay_7x7 $slews $loads [dict get $g $kind] 16]
            }
            append timing "            }\n"
        }
        append c $power $timing
        append c "        }\n"
    }
    append c "    }\n"
    return $c
}

# Write the library of one corner from the results that passed; reasons maps
# a cell to its dont_use reason. Another library takes its name and its opening
# comment from the caller.
proc lib::library {corner results areas target {reasons {}} {name ""} {comment ""}} {
    if {$name eq ""} {
        set name "skafa__[dict get $corner name]"
        set comment "$name: generated by char/liberty.tcl from ngspice runs on the extracted cells\n"
        append comment "   (build/char/CELL/[dict get $corner name]/result.tcl); $target is renewed by: make views"
    }
    if {$comment eq "" || [string match {*\*/*} $comment]} { error "liberty: the library $name needs an opening comment without */" }
    set l "/* $comment */\n"
    append l "library (\"$name\") {\n"
    append l "    technology (\"cmos\");\n"
    append l "    delay_model : \"table_lookup\";\n"
    append l "    time_unit : \"1ns\";\n"
    append l "    voltage_unit : \"1V\";\n"
    append l "    current_unit : \"1mA\";\n"
    append l "    leakage_power_unit : \"1nW\";\n"
    append l "    pulling_resistance_unit : \"1kohm\";\n"
    append l "    capacitive_load_unit (1.0, \"pf\");\n"
    foreach edge {rise fall} {
        append l "    input_threshold_pct_$edge : 50.0;\n"
        append l "    output_threshold_pct_$edge : 50.0;\n"
        append l "    slew_lower_threshold_pct_$edge : 20.0;\n"
        append l "    slew_upper_threshold_pct_$edge : 80.0;\n"
    }
    append l "    slew_derate_from_library : 1.0;\n"
    append l "    default_max_transition : 1.5;\n"
    append l "    default_cell_leakage_power : 0.0;\n"
    append l "    default_fanout_load : 1.0;\n"
    append l "    default_inout_pin_cap : 0.0;\n"
    append l "    default_input_pin_cap : 0.0;\n"
    append l "    default_output_pin_cap : 0.0;\n"
    append l "    default_leakage_power_density : 0.0;\n"
    append l "    nom_process : 1.0;\n"
    append l "    nom_temperature : [num [dict get $corner temp]];\n"
    append l "    nom_voltage : [num [dict get $corner vdd]];\n"
    append l "    default_operating_conditions : \"[dict get $corner name]\";\n"
    append l "    operating_conditions (\"[dict get $corner name]\") {\n"
    append l "        process : 1.0;\n"
    append l "        temperature : [num [dict get $corner temp]];\n"
    append l "        voltage : [num [dict get $corner vdd]];\n"
    append l "        tree_type : \"balanced_tree\";\n"
    append l "    }\n"
    append l "    voltage_map (\"VPWR\", [num [dict get $corner vdd]]);\n"
    append l "    voltage_map (\"VPB\", [num [dict get $corner vdd]]);\n"
    append l "    voltage_map (\"VGND\", 0.0);\n"
    append l "    voltage_map (\"VNB\", 0.0);\n"
    append l "    lu_table_template (\"delay_7x7\") {\n"
    append l "        variable_1 : \"input_net_transition\";\n"
    append l "        variable_2 : \"total_output_net_capacitance\";\n"
    append l "        index_1 (\"1, 2, 3, 4, 5, 6, 7\");\n"
    append l "        index_2 (\"1, 2, 3, 4, 5, 6, 7\");\n"
    append l "    }\n"
    append l "    power_lut_template (\"power_7x7\") {\n"
    append l "        variable_1 : \"input_transition_time\";\n"
    append l "        variable_2 : \"total_output_net_capacitance\";\n"
    append l "        index_1 (\"1, 2, 3, 4, 5, 6, 7\");\n"
    append l "        index_2 (\"1, 2, 3, 4, 5, 6, 7\");\n"
    append l "    }\n"
    foreach result $results {
        set cell [dict get $result cell]
        foreach key {vdd temp} {
            if {[dict get $result $key] != [dict get $corner $key]} {
                error "liberty: $cell was characterised at $key [dict get $result $key], not [dict get $corner $key]"
            }
        }
        set reason [expr {[dict exists $reasons $cell] ? [dict get $reasons $cell] : ""}]
        append l [cell $result [dict get $areas $cell] $reason]
    }
    append l "}\n"
    return $l
}

# Read the rows of the pending list: a list of {key reason}. A row must be a key of
# the form NAME:CHECK or NAME:CHECK:ITEM followed by its reason.
proc lib::pending_rows {path} {
    if {![file readable $path]} { error "liberty: cannot read the pending list $path" }
    set rows {}
    set n 0
    foreach line [split [libread::slurp $path] \n] {
        incr n
        set text [string trim $line]
        if {$text eq "" || [string index $text 0] eq "#"} continue
        if {![regexp {^(\S+)\s+(\S.*)$} $text -> key reason]} { error "liberty: $path:$n: a row without a reason: $text" }
        if {![regexp {^[^:]+:[^:]+(:.+)?$} $key]} { error "liberty: $path:$n: $key is not NAME:CHECK or NAME:CHECK:ITEM" }
        lappend rows [list $key $reason]
    }
    return $rows
}

# Read the keys of the pending list
proc lib::pending {path} {
    lmap row [pending_rows $path] {lindex $row 0}
}

# Give the pending keys of a cell left out of a corner's Liberty: signoff's liberty
# check reports the cell absent, and its arcs check cannot run there
proc lib::missing_keys {cell corner} {
    list "skafa:liberty:$cell/$corner/present" "skafa:arcs:$cell/$corner/run"
}

# Check whether a pending row's key lists a key: fields NAME:CHECK:ITEM compared one
# by one, a * matching within NAME or ITEM only and CHECK exactly; a row of NAME:CHECK
# lists every item of that check
proc lib::lists {row key} {
    set pattern [split_key $row]
    set fields [split_key $key]
    lassign $pattern name check item
    if {![string match $name [lindex $fields 0]] || $check ne [lindex $fields 1]} { return 0 }
    if {[llength $pattern] == 2} { return 1 }
    expr {[llength $fields] == 3 && [string match $item [lindex $fields 2]]}
}

# Split a key at its first two colons: {NAME CHECK} or {NAME CHECK ITEM}
proc lib::split_key {key} {
    if {![regexp {^([^:]+):([^:]+)(?::(.+))?$} $key -> name check item]} {
        error "liberty: $key is not NAME:CHECK or NAME:CHECK:ITEM"
    }
    if {[string first * $check] >= 0} { error "liberty: $key has a * in its check" }
    expr {$item eq "" ? [list $name $check] : [list $name $check $item]}
}

# Check that every failed (cell, corner) has its rows; returns the keys without one
proc lib::unlisted {failed corner keys} {
    set out {}
    foreach cell $failed {
        foreach key [missing_keys $cell $corner] {
            set listed 0
            foreach k $keys { if {[lists $k $key]} { set listed 1 } }
            if {!$listed} { lappend out $key }
        }
    }
    return $out
}

# Write a corner's Liberty from the results under chardir; returns the pending keys
# of cells left out that have no row, which the caller must fail on
proc lib::build {limits pending chardir lefdir name out cells {celldir cells}} {
    set corner [corners::get $limits $name]
    set results {}
    set areas {}
    set reasons {}
    set failed {}
    foreach cell $cells {
        set result [ch::load [file join $chardir $cell $name result.tcl]]
        if {[dict get $result status] ne "ok"} {
            if {![dict exists $result failures] || ![llength [dict get $result failures]]} {
                error "liberty: $cell at $name failed with no failure record"
            }
            lappend failed $cell
            puts "liberty: $cell left out of $name: [llength [dict get $result failures]] failure records"
            foreach r [lrange [dict get $result failures] 0 2] { puts "    $r" }
            continue
        }
        lappend results $result
        dict set areas $cell [area [file join $lefdir $cell.lef]]
        dict set reasons $cell [dont_use $celldir $cell]
    }
    set text [library $corner $results $areas [file join lib [file tail $out]] $reasons]
    file mkdir [file dirname $out]
    set f [open $out w]
    puts -nonewline $f $text
    close $f
    puts "liberty: wrote $out with [llength $results] of [llength $cells] cells"
    return [unlisted $failed $name [pending $pending]]
}

if {[info exists argv0] && [file tail $argv0] eq "liberty.tcl"} {
    if {[llength $argv] < 3} {
        puts stderr "usage: tclsh char/liberty.tcl CORNER OUT.lib CELL ..."
        exit 2
    }
    set cells [lassign $argv name out]
    if {[catch {
        set unlisted [lib::build signoff/skafa.limits.toml signoff/pending build/char build/lef $name $out $cells]
    } err]} {
        puts stderr $err
        exit 1
    }
    if {[llength $unlisted]} {
        puts stderr "liberty: a cell was left out and signoff/pending has no row [join $unlisted {, }]"
        exit 1
    }
}
