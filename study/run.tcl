# Study run record

namespace eval study {}

# Name the commit of the work tree, and say when it holds changes other than the
# page being written
proc study::commit {root {page ""}} {
    set head [exec git -C $root rev-parse --short HEAD]
    set changed {}
    set page [expr {$page eq "" ? "" : [file normalize $page]}]
    foreach line [split [exec git -C $root status --porcelain] \n] {
        if {$line eq ""} continue
        if {[file normalize [file join $root [string range $line 3 end]]] ne $page} { lappend changed $line }
    }
    if {[llength $changed]} { append head " with uncommitted changes" }
    return $head
}
