# Cell function and timing groups

source [file join [file dirname [info script]] verilog.tcl]

namespace eval fn {}

# Evaluate a .func expression for one input vector (dict name -> 0/1)
proc fn::eval {expression values} {
    set tcl [string map {~ !} $expression]
    set tcl [regsub -all {[A-Za-z_][A-Za-z0-9_]*} $tcl {[dict get $values &]}]
    return [expr $tcl]
}

# Read a cell's function: {inputs outputs expressions} from its ports and .func
proc fn::read {ports func} {
    lassign [vlog::functions $func $ports] inputs expressions
    return [list $inputs [dict keys $expressions] $expressions]
}

# Build the input vector of bits, inputs in port order (first input = MSB)
proc fn::vector {inputs bits} {
    set values {}
    foreach name $inputs bit $bits { dict set values $name $bit }
    return $values
}

# List every vector of n inputs as bit lists, counting up
proc fn::vectors {n} {
    set all {}
    for {set k 0} {$k < (1 << $n)} {incr k} {
        set bits {}
        for {set i [expr {$n - 1}]} {$i >= 0} {incr i -1} {
            lappend bits [expr {($k >> $i) & 1}]
        }
        lappend all $bits
    }
    return $all
}

# Write a product term of named bits, as "A&!B"
proc fn::term {names bits} {
    set parts {}
    foreach name $names bit $bits {
        if {$bit eq "-"} continue
        lappend parts [expr {$bit ? $name : "!$name"}]
    }
    return [join $parts &]
}

# Find the timing groups: one per (input, output, sense) that some side state gives.
# Each group is a dict: input output sense (positive_unate or negative_unate),
# side (the other inputs in port order), states (their bit lists) and when
# ("" where the group holds every state in which the input switches the output).
proc fn::groups {inputs outputs expressions} {
    set groups {}
    foreach input $inputs {
        set side [lsearch -all -inline -exact -not $inputs $input]
        foreach output $outputs {
            set expression [dict get $expressions $output]
            set found {positive_unate {} negative_unate {}}
            foreach state [vectors [llength $side]] {
                set values [vector $side $state]
                dict set values $input 0
                set low [eval $expression $values]
                dict set values $input 1
                set high [eval $expression $values]
                if {$low == $high} continue
                dict lappend found [expr {$high ? "positive_unate" : "negative_unate"}] $state
            }
            set senses [lmap s {positive_unate negative_unate} {
                expr {[llength [dict get $found $s]] ? $s : [continue]}
            }]
            foreach sense $senses {
                set states [dict get $found $sense]
                set when ""
                if {[llength $senses] > 1} {
                    set when [join [lmap st $states {term $side $st}] " | "]
                }
                lappend groups [dict create input $input output $output sense $sense \
                    side $side states $states when $when]
            }
        }
    }
    return $groups
}

# Write an output's Liberty function as a sum of prime implicants
proc fn::liberty {inputs expression} {
    set ones {}
    foreach bits [vectors [llength $inputs]] {
        if {[eval $expression [vector $inputs $bits]]} { lappend ones [join $bits ""] }
    }
    if {[llength $ones] == 0} { return "0" }
    if {[llength $ones] == (1 << [llength $inputs])} { return "1" }

    # merge cubes pairwise until no pair differs in one place
    set cubes $ones
    set primes {}
    while {[llength $cubes]} {
        set next {}
        set used {}
        foreach a $cubes {
            foreach b $cubes {
                if {[string compare $a $b] >= 0} continue
                set diff 0; set at -1
                for {set i 0} {$i < [string length $a]} {incr i} {
                    if {[string index $a $i] ne [string index $b $i]} { incr diff; set at $i }
                }
                if {$diff != 1 || [string index $a $at] eq "-" || [string index $b $at] eq "-"} continue
                lappend next [string replace $a $at $at -]
                dict set used $a 1
                dict set used $b 1
            }
        }
        foreach c $cubes { if {![dict exists $used $c]} { lappend primes $c } }
        set cubes [lsort -unique $next]
    }

    # cover the ones: essential primes first, then the prime covering most
    set left $ones
    set chosen {}
    while {[llength $left]} {
        set best ""; set best_n 0
        foreach one $left {
            set covering {}
            foreach p $primes { if {[covers $p $one]} { lappend covering $p } }
            if {[llength $covering] == 1} { set best [lindex $covering 0]; break }
        }
        if {$best eq ""} {
            foreach p $primes {
                set n 0
                foreach one $left { if {[covers $p $one]} { incr n } }
                if {$n > $best_n} { set best $p; set best_n $n }
            }
        }
        lappend chosen $best
        set rest {}
        foreach one $left { if {![covers $best $one]} { lappend rest $one } }
        set left $rest
    }
    set terms [lmap c [lsort $chosen] {term $inputs [split $c ""]}]
    if {[llength $terms] == 1} { return [lindex $terms 0] }
    set wrapped {}
    foreach t $terms { lappend wrapped [expr {[string match *&* $t] ? "($t)" : "$t"}] }
    return [join $wrapped " | "]
}

proc fn::covers {cube minterm} {
    foreach c [split $cube ""] m [split $minterm ""] {
        if {$c ne "-" && $c ne $m} { return 0 }
    }
    return 1
}
