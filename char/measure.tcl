# ngspice transcript reader

namespace eval measure {}

# Read the "@job ID slew load" blocks of a transcript: a list of
# {id slew load values alarms} where values maps each measure name to its text
# and alarms holds the error and warning lines of ngspice inside the block.
# Other lines are passed over, because ngspice echoes its commands and notes
# between the results. The alarm lines outside every block go to strayVar.
proc measure::blocks {text {strayVar ""}} {
    if {$strayVar ne ""} { upvar 1 $strayVar stray }
    set stray {}
    set blocks {}
    set open ""
    foreach line [split $text \n] {
        if {[regexp {^@job (\S+) (\S+) (\S+)\s*$} $line -> id slew load]} {
            if {$open ne ""} { error "measure: job [lindex $open 0] has no @end before job $id" }
            set open [list $id $slew $load]
            set values {}
            set alarms {}
            continue
        }
        if {[regexp {^@end (\S+)\s*$} $line -> id] && $open ne "" && $id ne "leak"} {
            if {$id ne [lindex $open 0]} { error "measure: @end $id closes job [lindex $open 0]" }
            lappend blocks [list {*}$open $values $alarms]
            set open ""
            continue
        }
        if {[alarm $line]} {
            if {$open ne ""} { lappend alarms [string trim $line] } else { lappend stray [string trim $line] }
        }
        if {$open ne "" && [regexp {^([a-z][a-z0-9_]*)\s+=\s+(\S+)} $line -> name value]} {
            dict lappend values $name $value
        }
    }
    if {$open ne ""} { error "measure: job [lindex $open 0] has no @end (ngspice stopped?)" }
    return $blocks
}

# Read the "@leak BITS GMIN" blocks: a dict GMIN -> BITS -> {pwr vpb} branch currents
proc measure::leakage {text} {
    set result {}
    set bits ""
    foreach line [split $text \n] {
        if {[regexp {^@leak ([01]+) (\S+)\s*$} $line -> next gmin]} {
            if {$bits ne ""} { error "measure: leakage of state $bits has no @end" }
            set bits $next
            set got {}
            continue
        }
        if {$bits eq ""} continue
        if {[regexp {^(vvpwr|vvpb)#branch\s+=\s+(\S+)} $line -> source value]} {
            dict set got $source $value
        } elseif {[regexp {^@end leak} $line]} {
            foreach source {vvpwr vvpb} {
                if {![dict exists $got $source] || ![string is double -strict [dict get $got $source]]} {
                    error "measure: leakage of state $bits at gmin $gmin: no number for $source#branch"
                }
            }
            dict set result $gmin $bits [list [dict get $got vvpwr] [dict get $got vvpb]]
            set bits ""
        }
    }
    if {$bits ne ""} { error "measure: leakage of state $bits has no @end" }
    return $result
}

# Check one block against its expected names {name meas-line ...}: a dict of
# numbers, or a list of failures {name reason meas-line}
proc measure::check {values expected} {
    set numbers {}
    set failures {}
    foreach {name line} $expected {
        if {![dict exists $values $name]} {
            lappend failures [list $name "no result (failed or missing measure)" $line]
            continue
        }
        set got [dict get $values $name]
        if {[llength $got] != 1} {
            lappend failures [list $name "[llength $got] results" $line]
        } elseif {![string is double -strict [lindex $got 0]] || [regexp -nocase {nan|inf} [lindex $got 0]]} {
            lappend failures [list $name "not a number: [lindex $got 0]" $line]
        } else {
            dict set numbers $name [lindex $got 0]
        }
    }
    return [list $numbers $failures]
}

# Find the lines of a transcript in which ngspice reports an error or a warning
proc measure::alarms {text} {
    set found {}
    foreach line [split $text \n] {
        if {[alarm $line]} { lappend found [string trim $line] }
    }
    return $found
}

proc measure::alarm {line} {
    regexp -nocase {^\s*(error|warning|fatal)\M|timestep too small|singular matrix|no convergence} $line
}

# Give the measure that an alarm line reports out of interval, or "" for any other line
proc measure::interval {line} {
    if {[regexp {^Error: measure\s+([a-z][a-z0-9_]*)\s+trig\((?:TRIG|TARG)\)\s*:\s*out of interval$} $line -> name]} {
        return $name
    }
    return ""
}

# Give the measure that an error line of any form names, or ""
proc measure::named {line} {
    if {[regexp {^Error: measure\s+([a-z][a-z0-9_]*)\M} $line -> name]} { return $name }
    return ""
}
