# Trimmed corner models

source [file join [file dirname [file normalize [info script]]] libread.tcl]

namespace eval models {
    # Devices that the row template draws (scnfet and scpfethvt)
    variable devices {sky130_fd_pr__nfet_01v8 sky130_fd_pr__pfet_01v8_hvt}
}

# Give the kit's combined library
proc models::library {} {
    file join $::env(PDK_ROOT) sky130A libs.tech combined sky130.lib.spice
}

proc models::read_lines {path what} {
    if {![file isfile $path] || ![file readable $path]} { error "models: cannot read the $what $path" }
    split [libread::slurp $path] \n
}

# Read the lines between ".lib NAME" and its ".endl" of a library
proc models::section {path name} {
    set lines [read_lines $path library]
    set start ""
    set n 0
    foreach line $lines {
        set words [regexp -all -inline {\S+} [string tolower $line]]
        if {$start eq ""} {
            if {[llength $words] == 2 && [lindex $words 0] eq ".lib" && [lindex $words 1] eq [string tolower $name]} {
                set start $n
            }
        } elseif {[lindex $words 0] eq ".endl"} {
            return [lrange $lines [expr {$start + 1}] [expr {$n - 1}]]
        }
        incr n
    }
    if {$start eq ""} { error "models: $path has no section $name" }
    error "models: section $name of $path has no .endl"
}

# Give the file of an .include line, or "" for any other line
proc models::include_path {line} {
    if {![regexp -nocase {^\s*\.include\s+(.+?)\s*$} $line -> path]} { return "" }
    string trim $path {"'}
}

# Sort the lines of a section: dict params (.param lines with their + lines),
# kept (parameter files and models_global.spice), fet (the FET model file) and
# left (every other include), paths resolved against the library's folder
proc models::plan {lines folder} {
    set plan [dict create params {} kept {} fet "" left {}]
    set in_param 0
    foreach line $lines {
        set text [string trim $line]

        # keep .param lines and their continuations
        if {[regexp -nocase {^\.param\M} $text]} {
            dict lappend plan params $line
            set in_param 1
            continue
        }
        if {$in_param && [string index $text 0] eq "+"} {
            dict lappend plan params $line
            continue
        }
        set in_param 0

        # sort the includes
        set path [include_path $line]
        if {$path eq ""} continue
        set full [file normalize [file join $folder $path]]
        set tail [file tail $path]
        if {$tail eq "models_fet.spice"} {
            if {[dict get $plan fet] ne ""} { error "models: the section includes models_fet.spice twice" }
            dict set plan fet $full
        } elseif {[string match parameters_*.spice $tail] || $tail eq "models_global.spice"} {
            dict lappend plan kept $full
        } else {
            dict lappend plan left $full
        }
    }
    if {[dict get $plan fet] eq ""} { error "models: the section has no FET model include (models_fet.spice)" }
    return $plan
}

# Cut the .subckt ... .ends block of each device from a model file's lines, in the
# order asked for
proc models::cut {lines devices path} {
    # split the file into blocks by name
    set blocks {}
    set name ""
    set n 0
    foreach line $lines {
        incr n
        set words [regexp -all -inline {\S+} [string tolower $line]]
        set first [lindex $words 0]
        if {$first eq ".subckt"} {
            if {$name ne ""} { error "models: $path:$start: .subckt $name has no .ends before line $n" }
            set name [lindex $words 1]
            set start $n
            set block [list $line]
            continue
        }
        if {$name eq ""} {
            if {$first eq ".ends"} { error "models: $path:$n: .ends outside any .subckt" }

            # refuse other lines between blocks, which a trimmed file would lose
            if {$words ne "" && [string index $first 0] ne "*"} {
                error "models: $path:$n: a line outside any .subckt: [string range [string trim $line] 0 60]"
            }
            continue
        }
        lappend block $line
        if {$first eq ".ends"} {
            if {[llength $words] > 1 && [lindex $words 1] ne $name} {
                error "models: $path:$n: .ends [lindex $words 1] closes .subckt $name"
            }
            if {[dict exists $blocks $name]} { error "models: $path defines $name twice" }
            dict set blocks $name $block
            set name ""
        }
    }
    if {$name ne ""} { error "models: $path:$start: .subckt $name has no .ends" }

    # pick the devices
    set out {}
    foreach device $devices {
        set key [string tolower $device]
        if {![dict exists $blocks $key]} { error "models: $path does not define $device" }
        lappend out {*}[dict get $blocks $key]
    }
    return $out
}

# Write the trimmed models of one process: the section's .param lines, its parameter
# and global includes, and the devices' blocks in place of the FET model file
proc models::text {library process devices} {
    set folder [file dirname [file normalize $library]]
    set plan [plan [section $library $process] $folder]
    set fet [dict get $plan fet]

    # name the source, the devices and what is left out
    set text "* Generated by char/models.tcl from [file normalize $library], section $process\n"
    append text "* devices: [join $devices]\n"
    set left [lmap path [dict get $plan left] {
        expr {[string first $folder/ $path] == 0 ? [string range $path [string length $folder/] end] : $path}
    }]
    append text "* left out: [join $left]\n"

    # keep the parameters and the global models
    foreach line [dict get $plan params] { append text $line\n }
    foreach path [dict get $plan kept] {
        if {![file readable $path]} { error "models: cannot read the included $path" }
        append text ".include \"$path\"\n"
    }

    # cut the devices from the FET model file
    append text "\n* from [file tail $fet]\n"
    append text [join [cut [read_lines $fet "FET model file"] $devices $fet] \n]\n
    return $text
}

# List the sky130_fd_pr__ names of a netlist's element lines, in lower case and sorted
proc models::used {netlist} {
    set names {}
    foreach line [read_lines $netlist netlist] {
        set text [string trim $line]
        if {$text eq "" || [string index $text 0] in {* .}} continue
        regsub {[;$].*$} $text "" text
        foreach name [regexp -all -inline -nocase {\msky130_fd_pr__[a-z0-9_]+} $text] {
            lappend names [string tolower $name]
        }
    }
    lsort -unique $names
}

# List the subcircuits that a models file defines, in lower case and sorted
proc models::held {path} {
    set names {}
    foreach line [read_lines $path "models file"] {
        if {[regexp -nocase {^\s*\.subckt\s+(\S+)} $line -> name]} { lappend names [string tolower $name] }
    }
    lsort -unique $names
}

# Give the process of a trimmed models file, from its first line
proc models::process {path} {
    set first [lindex [read_lines $path "models file"] 0]
    if {![regexp {^\* Generated by char/models\.tcl from .*, section (\S+)$} $first -> process]} {
        error "models: $path was not written by char/models.tcl"
    }
    return $process
}

# Fail when a netlist names a kit device that the models file does not hold
proc models::check {netlist path} {
    set held [held $path]
    set missing [lmap name [used $netlist] {expr {$name in $held ? [continue] : $name}}]
    if {[llength $missing]} {
        error "models: $netlist names [join $missing {, }], not in $path (it holds [join $held {, }])"
    }
}

# Write build/models/CORNER.spice for one corner of the limits file
if {[info exists argv0] && [file tail $argv0] eq "models.tcl"} {
    source [file join [file dirname [file normalize [info script]]] corners.tcl]
    if {[llength $argv] != 2} {
        puts stderr "usage: tclsh char/models.tcl CORNER OUT"
        exit 2
    }
    lassign $argv name out
    if {[catch {
        set corner [corners::get signoff/skafa.limits.toml $name]
        set text [models::text [models::library] [dict get $corner process] $models::devices]
        file mkdir [file dirname $out]
        set f [open $out.tmp w]
        puts -nonewline $f $text
        close $f
        file rename -force $out.tmp $out
        puts "  models $name: [file size $out] bytes, [join $models::devices {, }] at process [dict get $corner process]"
    } err]} {
        puts stderr $err
        exit 1
    }
}
