# Corners of the limits file

namespace eval corners {}

# Read every [[corner]] table of a TOML file: a list of dicts with name, process, vdd, temp.
# Only the corner tables are parsed; a line in one that is not "key = value" fails.
proc corners::read {path} {
    if {![file readable $path]} { error "corners: cannot read $path" }
    set f [open $path]
    set lines [split [::read $f] \n]
    close $f

    set corners {}
    set current ""
    set n 0
    foreach line $lines {
        incr n
        set text [string trim [regsub {\s+#.*$|^#.*$} $line ""]]
        if {$text eq ""} continue
        if {[string index $text 0] eq "\["} {
            if {$current ne ""} { lappend corners [finish $current $path] }
            set current [expr {$text eq "\[\[corner\]\]" ? [dict create line $n] : ""}]
            continue
        }
        if {$current eq ""} continue
        if {![regexp {^([A-Za-z_]+)\s*=\s*(.+)$} $text -> key value]} {
            error "corners: $path:$n: not 'key = value': $line"
        }
        if {[regexp {^"([^"]*)"$} $value -> string]} {
            set value $string
        } elseif {![string is double -strict $value]} {
            error "corners: $path:$n: $key is neither a string nor a number: $value"
        }
        dict set current $key $value
    }
    if {$current ne ""} { lappend corners [finish $current $path] }
    if {[llength $corners] == 0} { error "corners: $path has no \[\[corner\]\]" }
    return $corners
}

proc corners::finish {corner path} {
    foreach key {name process vdd temp} {
        if {![dict exists $corner $key]} {
            error "corners: $path: the corner at line [dict get $corner line] has no $key"
        }
    }
    foreach key {vdd temp} {
        if {![string is double -strict [dict get $corner $key]]} {
            error "corners: $path: corner [dict get $corner name]: $key is not a number"
        }
    }
    return $corner
}

# Find one corner by name
proc corners::get {path name} {
    foreach corner [read $path] {
        if {[dict get $corner name] eq $name} { return $corner }
    }
    error "corners: $path has no corner $name"
}

# Print every corner's name, or the name of the one corner of a process
if {[info exists argv0] && [file tail $argv0] eq "corners.tcl"} {
    lassign $argv path process
    if {[catch {
        set names {}
        foreach c [corners::read $path] {
            if {$process eq "" || [dict get $c process] eq $process} { lappend names [dict get $c name] }
        }
        if {$process ne "" && [llength $names] != 1} {
            error "corners: $path has [llength $names] corners of process $process"
        }
        puts [join $names]
    } err]} {
        puts stderr $err
        exit 1
    }
}
