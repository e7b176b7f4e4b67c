# The GDSII reader: a stream written here by hand, and broken streams.
package require tcltest 2
namespace import ::tcltest::*
source [file join [file dirname [info script]] lib.tcl]
source [root tech gds.tcl]

# GDSII record: 2-byte length, record type, data type, body
proc rec {rt dt {body ""}} {
    return [binary format Scc [expr {4 + [string length $body]}] $rt $dt]$body
}
proc str {s} { if {[string length $s] % 2} { append s \0 }; return $s }
# 8-byte GDSII real: excess-64 base-16 exponent, 56-bit mantissa
proc real8 {v} {
    set e 64
    while {$v >= 1.0} { set v [expr {$v / 16.0}]; incr e }
    while {$v < 1.0 / 16} { set v [expr {$v * 16.0}]; incr e -1 }
    set m [expr {wide($v * pow(2, 56))}]
    set bytes [binary format c $e]
    for {set i 6} {$i >= 0} {incr i -1} {
        append bytes [binary format c [expr {($m >> (8 * $i)) & 0xff}]]
    }
    return $bytes
}
# A library with cell TOP: a boundary on 68/20, a path on 67/20, a text on 67/5
proc stream {{end 1}} {
    set s [rec 0 2 [binary format S 600]]
    append s [rec 1 2 [binary format S12 {0 0 0 0 0 0 0 0 0 0 0 0}]]
    append s [rec 2 6 [str LIB]]
    append s [rec 3 5 [real8 1e-3][real8 1e-9]]
    append s [rec 5 2 [binary format S12 {0 0 0 0 0 0 0 0 0 0 0 0}]]
    append s [rec 6 6 [str TOP]]
    append s [rec 8 0] [rec 13 2 [binary format S 68]] [rec 14 2 [binary format S 20]]
    append s [rec 16 3 [binary format I10 {0 -240 2300 -240 2300 240 0 240 0 -240}]] [rec 17 0]
    append s [rec 9 0] [rec 13 2 [binary format S 67]] [rec 14 2 [binary format S 20]]
    append s [rec 15 3 [binary format I 170]]
    append s [rec 16 3 [binary format I4 {100 500 100 1500}]] [rec 17 0]
    append s [rec 12 0] [rec 13 2 [binary format S 67]] [rec 22 2 [binary format S 5]]
    append s [rec 16 3 [binary format I2 {690 1190}]] [rec 25 6 [str Y]] [rec 17 0]
    append s [rec 7 0]
    if {$end} { append s [rec 4 0] }
    return $s
}
set tmpdir [makeDirectory gds_tmp]
proc write_tmp {name bytes} {
    set p [file join $::tmpdir $name]
    set f [open $p wb]; puts -nonewline $f $bytes; close $f
    return $p
}

test gds-1 {a hand-written stream: boundary, path and text in um} -body {
    set g [gds::read [write_tmp ok.gds [stream]] TOP]
    list [dict get $g um] [gds::boxes $g 68 20] [gds::boxes $g 67 20] [gds::texts_on $g 67 5]
} -result {0.001 {{0.000 -0.240 2.300 0.240}} {{0.015 0.500 0.185 1.500}} {{Y 0.690 1.190}}}

test gds-2 {a missing file fails} -body {
    gds::read [file join $::tmpdir none.gds] TOP
} -returnCodes error -match glob -result {*cannot read*}

test gds-3 {a stream cut in the middle of a record fails} -body {
    set s [stream]
    gds::read [write_tmp cut.gds [string range $s 0 end-20]] TOP
} -returnCodes error -match glob -result {*bad record length*}

test gds-4 {a stream without ENDLIB fails} -body {
    gds::read [write_tmp noend.gds [stream 0]] TOP
} -returnCodes error -match glob -result {*no ENDLIB*}

test gds-5 {a structure that is not there fails} -body {
    gds::read [write_tmp ok2.gds [stream]] OTHER
} -returnCodes error -match glob -result {*no structure OTHER*}

test gds-6 {an empty layer has no extent} -body {
    gds::extent [gds::read [write_tmp ok3.gds [stream]] TOP] 64 20
} -returnCodes error -match glob -result {*no shape on 64/20*}

test gds-7 {extent takes the least and greatest edges in either order} -body {
    set g [dict create um 0.001 texts {} shapes {
        {1 0 0.500 0.200 0.900 0.400} {1 0 0.100 0.300 0.600 0.800}}]
    set h [dict create um 0.001 texts {} shapes {
        {1 0 0.100 0.300 0.600 0.800} {1 0 0.500 0.200 0.900 0.400}}]
    list [gds::extent $g 1 0] [gds::extent $h 1 0]
} -result {{0.100 0.200 0.900 0.800} {0.100 0.200 0.900 0.800}}

test gds-8 {garbage that is not GDSII fails} -body {
    gds::read [write_tmp junk.gds "not a stream at all"] TOP
} -returnCodes error -match glob -result {*bad record length*}

removeDirectory gds_tmp
cleanupTests
