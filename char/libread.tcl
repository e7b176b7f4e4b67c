# Liberty reader

namespace eval libread {}

proc libread::slurp {path} {
    if {![file readable $path]} { error "libread: cannot read $path" }
    set f [open $path]
    set text [read $f]
    close $f
    return $text
}

# Read the element lines of one subcircuit of a CDL or SPICE file: a list of word
# lists, continuation lines joined, comments and blank lines left out. The name is
# matched without case, as SPICE does.
proc libread::subckt {path cell} {
    set text [string map [list "\n+" " "] [slurp $path]]
    set inside 0
    set lines {}
    foreach line [split $text \n] {
        set words [regexp -all -inline {\S+} $line]
        set first [string tolower [lindex $words 0]]
        if {!$inside} {
            if {$first eq ".subckt" && [string equal -nocase [lindex $words 1] $cell]} { set inside 1 }
            continue
        }
        if {$first eq ".ends"} { return $lines }
        if {$first eq "" || [string index $first 0] eq "*"} continue
        lappend lines $words
    }
    if {!$inside} { error "libread: $path has no subcircuit $cell" }
    error "libread: the subcircuit $cell in $path has no .ends"
}

# Split Liberty text into tokens: words, quoted strings and { } ( ) : ; ,
proc libread::tokens {text} {
    regsub -all {/\*.*?\*/} $text " " text
    regsub -all {\\\n} $text " " text
    set tokens {}
    foreach {all} [regexp -all -inline {"[^"]*"|[{}():;,]|[^\s{}():;,"]+} $text] {
        lappend tokens $all
    }
    return $tokens
}

# Parse tokens from position i into a group body; returns {group next-i}.
# A group is a dict: type, args, attrs (name -> value or list of values), groups (list).
proc libread::body {tokens i type arguments} {
    set group [dict create type $type args $arguments attrs {} groups {}]
    set n [llength $tokens]
    while {$i < $n} {
        set t [lindex $tokens $i]
        if {$t eq "\}"} { return [list $group [expr {$i + 1}]] }
        set next [lindex $tokens [expr {$i + 1}]]
        if {$next eq ":"} {
            set value [lindex $tokens [expr {$i + 2}]]
            if {[lindex $tokens [expr {$i + 3}]] ne ";"} {
                error "libread: attribute $t has no ';' after its value"
            }
            dict set group attrs $t [string trim $value \"]
            incr i 4
        } elseif {$next eq "("} {
            set values {}
            set j [expr {$i + 2}]
            while {$j < $n && [lindex $tokens $j] ne ")"} {
                set v [lindex $tokens $j]
                if {$v ne ","} { lappend values [string trim $v \"] }
                incr j
            }
            if {$j >= $n} { error "libread: $t ( has no )" }
            set after [lindex $tokens [expr {$j + 1}]]
            if {$after eq "\{"} {
                lassign [body $tokens [expr {$j + 2}] $t $values] child i
                dict lappend group groups $child
            } elseif {$after eq ";"} {
                dict set group attrs $t $values
                set i [expr {$j + 2}]
            } else {
                error "libread: $t (...) is followed by '$after', not a group body or ';'"
            }
        } else {
            error "libread: unexpected '$t' after [dict get $group type]"
        }
    }
    error "libread: group [dict get $group type] ([join $arguments ,]) has no closing brace"
}

# Parse a whole library
proc libread::parse {text} {
    set tokens [tokens $text]
    if {[lindex $tokens 0] ne "library" || [lindex $tokens 1] ne "("} {
        error "libread: the text does not open with library ("
    }
    set end [lsearch -exact $tokens "\{"]
    if {$end < 0} { error "libread: no library body" }
    lassign [body $tokens [expr {$end + 1}] library [lrange $tokens 2 [expr {$end - 2}]]] group next
    if {$next != [llength $tokens]} { error "libread: text after the library's closing brace" }
    return $group
}

# Cut one cell's group out of a large library's text and parse it alone
proc libread::cell_text {text cell} {
    set at [string first "cell (\"$cell\")" $text]
    if {$at < 0} { set at [string first "cell(\"$cell\")" $text] }
    if {$at < 0} { error "libread: no cell $cell" }
    set open [string first "\{" $text $at]
    set depth 0
    set n [string length $text]
    for {set i $open} {$i < $n} {incr i} {
        set ch [string index $text $i]
        if {$ch eq "\{"} { incr depth } elseif {$ch eq "\}"} {
            incr depth -1
            if {$depth == 0} {
                lassign [body [tokens [string range $text [expr {$open + 1}] $i]] 0 cell [list $cell]] group
                return $group
            }
        }
    }
    error "libread: cell $cell has no closing brace"
}

# Find the child groups of a type, with optional first argument
proc libread::children {group type {arg ""}} {
    set out {}
    foreach g [dict get $group groups] {
        if {[dict get $g type] ne $type} continue
        if {$arg ne "" && [lindex [dict get $g args] 0] ne $arg} continue
        lappend out $g
    }
    return $out
}

proc libread::cell {library name} {
    set found [children $library cell $name]
    if {[llength $found] != 1} { error "libread: [llength $found] cells named $name" }
    return [lindex $found 0]
}

proc libread::attr {group name} {
    if {![dict exists $group attrs $name]} {
        error "libread: [dict get $group type] ([join [dict get $group args] ,]) has no $name"
    }
    dict get $group attrs $name
}

# Read a table group: {index_1 index_2 values} as flat numbers, row by index_1
proc libread::table {group} {
    set out {}
    foreach key {index_1 index_2 values} {
        set numbers {}
        foreach text [attr $group $key] {
            foreach v [split $text ,] {
                set v [string trim $v]
                if {![string is double -strict $v]} { error "libread: [dict get $group type] $key: not a number: $v" }
                lappend numbers $v
            }
        }
        lappend out $numbers
    }
    lassign $out i1 i2 values
    if {[llength $values] != [llength $i1] * [llength $i2]} {
        error "libread: [dict get $group type] has [llength $values] values for [llength $i1] x [llength $i2]"
    }
    return $out
}

# Give the index nearest a value
proc libread::nearest {index value} {
    set best -1
    set i 0
    foreach v $index {
        if {$best < 0 || abs($v - $value) < $dist} { set best $i; set dist [expr {abs($v - $value)}] }
        incr i
    }
    if {$best < 0} { error "libread: empty index" }
    return $best
}
