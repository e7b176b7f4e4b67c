# Characterise one cell at one corner

set here [file dirname [file normalize [info script]]]
source [file join $here func.tcl]
source [file join $here corners.tcl]
source [file join $here deck.tcl]
source [file join $here measure.tcl]
source [file join $here models.tcl]

namespace eval ch {
    variable lines {}
    variable done ""
}

# Find the jobs: one per (input, side state) in which the input switches some output.
# Each job is a dict: id input state (side bits) values (side input -> bit) arcs {{output sense} ...}
proc ch::jobs {inputs groups} {
    set jobs {}
    foreach input $inputs {
        set side [lsearch -all -inline -exact -not $inputs $input]
        foreach state [fn::vectors [llength $side]] {
            set arcs {}
            foreach g $groups {
                if {[dict get $g input] eq $input && $state in [dict get $g states]} {
                    lappend arcs [list [dict get $g output] [dict get $g sense]]
                }
            }
            if {![llength $arcs]} continue
            lappend jobs [dict create id "$input.[join $state ""]" input $input state $state \
                values [fn::vector $side $state] arcs $arcs]
        }
    }
    return $jobs
}

# Give the transient edge (1: input rises, 2: input falls) that moves an output the given way
proc ch::edge {sense outedge} {
    expr {($sense eq "positive_unate") == ($outedge eq "rise") ? 1 : 2}
}

# Pick the states that fill one output edge of a group.
# delays: dict state -> list of delays at the corner points, every state the same points.
# One state slowest at every corner point fills the table alone; otherwise every state
# is simulated and each entry takes the slowest at its point.
proc ch::needed {delays} {
    if {[dict size $delays] == 0} { error "pick: no states" }
    set points [llength [lindex [dict values $delays] 0]]
    set slowest {}
    for {set p 0} {$p < $points} {incr p} {
        set at {}
        dict for {state list} $delays {
            if {[llength $list] != $points} { error "pick: state $state has [llength $list] points, not $points" }
            dict set at $state [lindex $list $p]
        }
        lappend slowest [slowest $at]
    }
    set distinct [lsort -unique $slowest]
    if {[llength $distinct] == 1} { return $distinct }
    return [lsort [dict keys $delays]]
}

# Pick, at one point, the state with the greatest delay: dict state -> delay
proc ch::slowest {delays} {
    set best ""
    dict for {state d} $delays {
        if {$best eq "" || $d > $best_d} { set best $state; set best_d $d }
    }
    if {$best eq ""} { error "pick: no states" }
    return $best
}

# Run ngspice on the deck and feed it commands; return the transcript.
# One process serves the whole (cell, corner), so the models are read once.
proc ch::session {dir deck} {
    set ng [open "|ngspice -p [list $deck] 2>@1" r+]
    set log [open [file join $dir ngspice.out] w]
    return [dict create pipe $ng log $log]
}

# Send commands and read up to their marker. The channel does not block, so a long
# command list is written in the background while ngspice's output is read: with
# blocking writes both pipes fill and the two processes wait on each other.
proc ch::send {session commands marker} {
    variable lines
    variable done
    set ng [dict get $session pipe]
    fconfigure $ng -blocking 0 -buffering full
    puts $ng "$commands\necho @@$marker"
    flush $ng
    set lines {}
    set done ""
    fileevent $ng readable [list ch::take $ng [dict get $session log] $marker]
    vwait ch::done
    fileevent $ng readable {}
    if {$done ne "marker"} { error "stopped before $marker" "" NGSPICE }
    return [join $lines \n]
}

proc ch::take {ng log marker} {
    variable lines
    variable done
    while {[gets $ng line] >= 0} {
        puts $log $line
        if {$line eq "@@$marker"} {
            set done marker
            return
        }
        lappend lines $line
    }
    if {[eof $ng]} { set done eof }
}

proc ch::close_session {session} {
    set ng [dict get $session pipe]
    catch {fconfigure $ng -blocking 1}
    catch {puts $ng quit; flush $ng}
    catch {close $ng}
    close [dict get $session log]
}

# Characterise: returns the result dict (status ok) or the failure records (status failed)
proc ch::run {cell corner netlist func models dir} {
    set vdd [dict get $corner vdd]
    set drive [deck::drive $cell]
    set ports [vlog::ports $netlist $cell]
    lassign [fn::read $ports $func] inputs outputs expressions
    set groups [fn::groups $inputs $outputs $expressions]
    set jobs [jobs $inputs $groups]
    set sides [floor_pins [file rootname $func].loads $inputs $outputs]
    set slews [lmap s $deck::slews_ns {format %.6g [expr {$s * 1e-9}]}]
    set loads [lmap l [deck::loads_pf $drive] {format %.6g [expr {$l * 1e-12}]}]
    set corners_s [list [lindex $slews 0] [lindex $slews end]]
    set corners_l [list [lindex $loads 0] [lindex $loads end]]

    # refuse a netlist whose kit devices the models file does not hold
    if {[models::process $models] ne [dict get $corner process]} {
        error "char: $models holds process [models::process $models], not [dict get $corner process]"
    }
    models::check $netlist $models

    set dir [file normalize $dir]
    file mkdir $dir
    set deckfile [file join $dir deck.sp]
    set f [open $deckfile w]
    puts -nonewline $f [deck::circuit $cell $netlist $models $corner $ports $inputs $outputs]
    close $f
    file copy -force [file join [file dirname [models::library]] spinit] [file join $dir .spiceinit]

    # plan: the window params {tset0 tset1} each (state, point) was simulated with
    set run [dict create cell $cell corner $corner inputs $inputs outputs $outputs jobs $jobs \
        plan {} results {} failures {} misses {} cost {} floors {}]
    set here [pwd]
    cd $dir
    set session [session $dir deck.sp]
    set t0 [clock milliseconds]
    try {
        set text [send $session "set num_threads=1" init]
        alarms $text run
        dict set run cost load_s [lap t0]

        # leakage of every input vector
        puts "  $cell [dict get $corner name]: leakage, [expr {1 << [llength $inputs]}] states"
        set text [send $session [deck::leakage $inputs $vdd $deck::leakage_gmins] leakage]
        alarms $text run
        set leak [leakage $text $vdd run]
        dict set run cost leakage_s [lap t0]

        # every state at the four corner points of the grid
        puts "  $cell [dict get $corner name]: [llength $jobs] states at the 4 corner points"
        set first [deck::first_window $drive]
        set points {}
        foreach job $jobs {
            foreach s $corners_s {
                foreach l $corners_l {
                    lappend points [list [dict get $job id] $s $l {1 2}]
                    dict set run plan [dict get $job id] [list $s $l] $first
                }
            }
        }
        phase $session $points corners run t0

        # take the pin capacitances, then run the corner points again where a floor
        # lies above the load
        set pins ""
        if {![llength [dict get $run failures]]} {
            set key0 [list [lindex $corners_s 0] [lindex $corners_l 0]]
            lassign [pins $cell $corner $inputs $jobs [dict get $run results] $key0] pins failed
            dict lappend run failures {*}$failed
        }
        if {![llength [dict get $run failures]] && [dict size $sides]} {
            dict set run floors [floors $sides $pins]
            set points {}
            foreach job $jobs {
                set measured [lmap arc [dict get $job arcs] {lindex $arc 0}]
                foreach l $corners_l {
                    if {![deck::loads_differ [deck::loadsets $outputs $measured $l [dict get $run floors]] $outputs $l]} continue
                    foreach s $corners_s { lappend points [list [dict get $job id] $s $l {1 2}] }
                }
            }
            puts "  $cell [dict get $corner name]: floors [dict get $run floors] F, [llength $points] corner points again"
            if {[llength $points]} { phase $session $points floors run t0 }
        }

        # the states and input edges that fill each table, at every other point
        if {![llength [dict get $run failures]]} {
            set results [dict get $run results]
            set fill [fills $groups $jobs $results $corners_s $corners_l]
            set needed [edges $groups $fill]
            set count [llength [concat {*}[dict values $needed]]]
            puts "  $cell [dict get $corner name]: [dict size $needed] states, $count input edges, at all 49 points"
            set points {}
            foreach job $jobs {
                set id [dict get $job id]
                if {![dict exists $needed $id]} continue
                set sized [windows $job [dict get $results $id] $slews $corners_s $corners_l]
                foreach slew $slews {
                    foreach l $loads {
                        if {$slew in $corners_s && $l in $corners_l} continue
                        lappend points [list $id $slew $l [dict get $needed $id]]
                        dict set run plan $id [list $slew $l] [dict get $sized $slew]
                    }
                }
            }
            phase $session $points grid run t0
        }
    } trap {NGSPICE} {message} {
        dict lappend run failures [list $cell [dict get $corner name] run "ngspice: $message" deck.sp]
    } on error {message} {
        dict lappend run failures [list $cell [dict get $corner name] run $message deck.sp]
    } finally {
        close_session $session
        cd $here
    }

    if {[llength [dict get $run failures]]} {
        return [dict create status failed cell $cell corner [dict get $corner name] \
            failures [dict get $run failures] misses [dict get $run misses]]
    }
    set result [tables $cell $corner $inputs $outputs $expressions $groups $jobs [dict get $run results] \
        $leak $fill $slews $loads [dict get $run plan] $pins]
    if {[dict get $result status] eq "ok" && [dict size $sides]} {
        dict set result floors [dict map {output input} $sides {list $input [dict get $run floors $output]}]
    }
    dict set result cost [dict get $run cost]
    dict set result leakage_moved [dict get $run leakage_moved]
    return $result
}

# Read the leakage of every state from the operating points: dict bits -> nW, supply
# power from VPWR and VPB at the first gmin. A state whose figure moves by more than
# leakage_share at the second gmin is a failure of the run, because the figure would
# then still hold the simulator's own junction conductance.
proc ch::leakage {text vdd runVar} {
    upvar 1 $runVar run
    lassign $deck::leakage_gmins gmin check
    set currents [measure::leakage $text]
    foreach g [list $gmin $check] {
        if {![dict exists $currents $g]} { error "measure: no leakage at gmin $g" }
    }
    set leakage {}
    dict for {bits pair} [dict get $currents $gmin] {
        if {![dict exists $currents $check $bits]} { error "measure: no leakage of state $bits at gmin $check" }
        set power [power $pair $vdd]
        set moved [moved $power [power [dict get $currents $check $bits] $vdd]]
        if {$moved > $deck::leakage_share} {
            dict lappend run failures [list [dict get $run cell] [dict get $run corner name] "leakage $bits" \
                "moves [format %.1f [expr {100 * $moved}]]% from gmin $gmin to $check, more than [format %g [expr {100 * $deck::leakage_share}]]%" op]
        }
        dict set leakage $bits $power
        dict set run leakage_moved $bits [format %.4g $moved]
    }
    return $leakage
}

# Give the supply power in nW of the branch currents {VPWR VPB} at vdd
proc ch::power {currents vdd} {
    lassign $currents ipwr ipb
    expr {-$vdd * ($ipwr + $ipb) * 1e9}
}

# Give the share by which a figure moves to another: |b - a| / |a|
proc ch::moved {a b} {
    foreach v [list $a $b] {
        if {![string is double -strict $v]} { error "measure: not a number: $v" }
    }
    if {$a == 0} { return [expr {$b == 0 ? 0.0 : "Inf"}] }
    expr {abs($b - $a) / abs($a)}
}

# Size the windows of a state from its corner points: dict slew -> {tset0 tset1}.
# An output is taken to reach its rail by half the ramp, its delay and three slews
# after the edge; the window is 1.5 times the latest of these plus 0.1 ns, linear
# in load at each slew and interpolated in slew between the corner slews.
proc ch::windows {job measured slews corners_s corners_l} {
    set need {}
    foreach s $corners_s {
        foreach l $corners_l {
            set m [dict get $measured [list $s $l]]
            set done 0.0
            foreach arc [dict get $job arcs] {
                set out [string tolower [lindex $arc 0]]
                foreach edge {1 2} {
                    set t [expr {$s / 0.6 / 2 + [dict get $m d${edge}_$out] + 3 * [dict get $m s${edge}_$out]}]
                    set done [expr {max($done, $t)}]
                }
            }
            dict set need $s $l [expr {1.5 * $done + 1e-10}]
        }
    }
    lassign $corners_s s0 s1
    lassign $corners_l l0 l1
    set windows {}
    foreach slew $slews {
        set f [expr {($slew - $s0) / ($s1 - $s0)}]
        set w0 [expr {[dict get $need $s0 $l0] + $f * ([dict get $need $s1 $l0] - [dict get $need $s0 $l0])}]
        set w1 [expr {[dict get $need $s0 $l1] + $f * ([dict get $need $s1 $l1] - [dict get $need $s0 $l1])}]
        set tset1 [expr {max(0.0, ($w1 - $w0) / ($l1 - $l0))}]
        set tset0 [expr {$tset1 > 0 ? $w0 - $tset1 * $l0 : max($w0, $w1)}]
        dict set windows $slew [list [format %.6g $tset0] [format %.6g $tset1]]
    }
    return $windows
}

# Run one phase of transients, points {id slew load edges} each at its window of the plan.
# A point whose output has not crossed or settled by the end of a window is run
# again with the window lengthened, lengthen_count times at most; the last try
# records its misses and failures.
proc ch::phase {session points name runVar markVar} {
    upvar 1 $runVar run $markVar mark
    set byid {}
    foreach job [dict get $run jobs] { dict set byid [dict get $job id] $job }
    set vdd [dict get $run corner vdd]
    set count 0
    set transients 0
    set lengthened 0
    set along {}
    for {set try 0} {[llength $points]} {incr try} {
        # write every point's transients
        set commands ""
        set expected {}
        set sent {}
        foreach point $points {
            lassign $point id slew load edges
            set job [dict get $byid $id]
            lassign [deck::measures [dict get $job input] [dict get $job arcs] $vdd $edges] meas names
            if {[dict exists $expected $id] && [dict get $expected $id] ne $names} {
                error "phase: job $id runs different edges at two points of one phase"
            }
            dict set expected $id $names
            dict lappend sent $id [list $slew $load]
            dict set along $id [list $slew $load] $edges
            set point_commands [deck::point $job [dict get $run inputs] [dict get $run outputs] $vdd \
                $slew $load [dict get $run plan $id [list $slew $load]] $meas $edges [dict get $run floors]]
            append commands $point_commands
            incr transients [regexp -all -line {^tran } $point_commands]
        }
        set text [send $session $commands $name$try]
        incr count [llength $points]

        # read them; the last try keeps its misses
        set results [dict get $run results]
        set failures [dict get $run failures]
        set misses [dict get $run misses]
        set retry {}
        set last [expr {$try >= $deck::lengthen_count}]
        collect $text [dict get $run jobs] $expected $sent [dict get $run plan] results failures misses \
            [dict get $run cell] [dict get $run corner] [expr {$last ? "" : "retry"}]
        dict set run results $results
        dict set run failures $failures
        dict set run misses $misses

        # lengthen the windows of the points that must run again
        set points {}
        dict for {id keys} $retry {
            foreach key $keys {
                dict set run plan $id $key [deck::lengthen {*}[dict get $run plan $id $key]]
                lappend points [list $id {*}$key [dict get $along $id $key]]
            }
        }
        incr lengthened [llength $points]
        if {[llength $points]} { puts "  [dict get $run cell] [dict get $run corner name]: [llength $points] points again, windows x[expr {$deck::lengthen_factor ** ($try + 1)}]" }
    }
    dict set run cost ${name}_s [lap mark]
    dict set run cost ${name}_n $count
    dict set run cost ${name}_transients $transients
    dict set run cost ${name}_lengthened $lengthened
    puts "  [dict get $run cell] [dict get $run corner name]: $count points, $transients transients, in [dict get $run cost ${name}_s] s"
}

# Give the seconds since the mark, and move the mark to now
proc ch::lap {markVar} {
    upvar 1 $markVar mark
    set now [clock milliseconds]
    set seconds [expr {($now - $mark) / 1000.0}]
    set mark $now
    return $seconds
}

# Record each error or warning of ngspice as a failure of the run
proc ch::alarms {text runVar} {
    upvar 1 $runVar run
    foreach line [measure::alarms $text] {
        dict lappend run failures [list [dict get $run cell] [dict get $run corner name] run "ngspice: $line" ngspice.out]
    }
}

# Read the blocks of a transcript into results: dict id -> dict "slew load" -> numbers.
# sent: dict id -> the "slew load" points asked for; a point with no block fails.
# plan: dict id -> "slew load" -> {tset0 tset1}, the window of each point.
# A delay or slew measure that ngspice reports out of interval inside its own block
# becomes a miss with the level its output reached, and an output that ends a window
# more than 10% of vdd from its rail did not settle. Where retryVar is given, a point
# whose only faults are these goes to it (dict id -> points) instead. An error line
# that names a measure of the block with no value is that measure's reason; every other
# error or warning, in a block or not, fails the run.
proc ch::collect {text jobs expected sent plan resultsVar failuresVar missesVar cell corner {retryVar ""}} {
    upvar 1 $resultsVar results $failuresVar failures $missesVar misses
    if {$retryVar ne ""} { upvar 1 $retryVar retry }
    set cname [dict get $corner name]
    set vdd [dict get $corner vdd]
    set byid {}
    foreach job $jobs { dict set byid [dict get $job id] $job }
    set arrived {}
    foreach block [measure::blocks $text stray] {
        lassign $block id slew load values alarms
        if {![dict exists $expected $id] || ![dict exists $byid $id]} { error "measure: a block for an unknown job $id" }
        set job [dict get $byid $id]
        set key [list $slew $load]
        dict set arrived $id $key 1
        set names [dict get $expected $id]

        # claim the errors that name this block's own failed measures
        set failed {}
        set reasons {}
        foreach line $alarms {
            set measure [measure::named $line]
            if {$measure ne "" && [dict exists $names $measure] && ![dict exists $values $measure] \
                    && ![dict exists $reasons $measure]} {
                dict set reasons $measure $line
                if {[measure::interval $line] eq $measure} { lappend failed $measure }
            } else {
                lappend stray $line
            }
        }

        # sort the faults of the block: misses and unsettled outputs may run again
        lassign [measure::check $values $names] numbers bad
        set own {}
        set found {}
        set others 0
        foreach b $bad {
            lassign $b measure reason line
            if {$measure in $failed && [regexp {^[ds][12]_} $measure]} {
                if {![dict exists $plan $id $key]} { error "measure: no window for $id at slew=$slew load=$load" }
                set miss [miss $job $measure $line $slew $load $values [dict get $plan $id $key] $vdd]
                lappend found $miss
                lappend own [record $cell $cname $miss]
            } else {
                if {[dict exists $reasons $measure]} { set reason "ngspice: [dict get $reasons $measure]" }
                lappend own [list $cell $cname "$id $measure slew=$slew load=$load" $reason $line]
                incr others
            }
        }
        if {![llength $bad]} {
            # check the edges whose measures the block was sent
            set edges [lmap e {1 2} {expr {[dict exists $names qi$e] ? $e : [continue]}}]
            set own [unsettled $job $numbers $slew $load $vdd $cell $cname $edges]
        }
        if {![llength $own]} {
            dict set results $id $key $numbers
        } elseif {$retryVar ne "" && !$others} {
            dict lappend retry $id $key
        } else {
            lappend failures {*}$own
            lappend misses {*}$found
        }
    }
    foreach line $stray {
        lappend failures [list $cell $cname run "ngspice: $line" ngspice.out]
    }
    dict for {id points} $sent {
        foreach key $points {
            if {![dict exists $arrived $id $key]} {
                lappend failures [list $cell $cname "$id slew=[lindex $key 0] load=[lindex $key 1]" \
                    "no transient result" tran]
            }
        }
    }
}

# Give the failure records of the outputs of a block that did not settle: at the end of
# each edge's window an output must lie within 10% of vdd of the rail it switched to
proc ch::unsettled {job numbers slew load vdd cell corner {edges {1 2}}} {
    set records {}
    foreach arc [dict get $job arcs] {
        lassign $arc output sense
        set out [string tolower $output]
        set rises_first [expr {$sense eq "positive_unate"}]
        foreach edge $edges {
            set want [expr {($edge == 1) == $rises_first ? $vdd : 0.0}]
            set level [dict get $numbers l${edge}_$out]
            if {![settled $level $want $vdd]} {
                lappend records [list $cell $corner "[dict get $job id] $output edge $edge slew=$slew load=$load" \
                    "did not settle: [format %.3f $level] V at the end of the window, [format %.3f $want] V expected" "l${edge}_$out"]
            }
        }
    }
    return $records
}

# Describe a failed delay or slew measure by the level its output reached at the end
# of the edge's window (l1 or l2, read at t2). A missing or garbled level fails.
proc ch::miss {job measure line slew load values window vdd} {
    set id [dict get $job id]
    if {![regexp {^([ds])([12])_(.+)$} $measure -> kind edge out]} {
        error "measure: $id $measure is not a delay or slew measure"
    }
    set output ""
    foreach arc [dict get $job arcs] {
        if {[string tolower [lindex $arc 0]] eq $out} { lassign $arc output sense }
    }
    if {$output eq ""} { error "measure: job $id has no output for $measure" }
    set rising [expr {($edge == 1) == ($sense eq "positive_unate")}]

    # read the level of the edge
    lassign [measure::check $values [list l${edge}_$out ""]] got bad
    if {[llength $bad]} {
        error "measure: $id $measure failed at slew=$slew load=$load with no level to report (l${edge}_$out: [lindex $bad 0 1])"
    }

    dict create job $id input [dict get $job input] output $output edge [expr {$rising ? "rise" : "fall"}] \
        measure $measure line $line slew $slew load $load vdd $vdd \
        need [expr {$kind eq "d" ? 50 : ($rising ? 80 : 20)}] level [dict get $got l${edge}_$out] \
        time [deck::read_time $slew $load {*}$window]
}

# Check whether a miss ended short of the level its measure needs. One that ended past
# it found no crossing after the input edge, so the output began past the measure's
# first level (50%, or 20% and 80% for a slew).
proc ch::short {miss} {
    set target [expr {[dict get $miss need] / 100.0 * [dict get $miss vdd]}]
    set level [dict get $miss level]
    expr {[dict get $miss edge] eq "rise" ? $level < $target : $level > $target}
}

# Give a level in volts and in % of vdd
proc ch::volts {level vdd} {
    format "%.4f V (%.1f%% of vdd)" $level [expr {100.0 * $level / $vdd}]
}

# Describe the level of a miss, as the record and the summary give it
proc ch::reached {miss} {
    dict with miss {
        set text "[volts $level $vdd] at [format %.6g [expr {$time * 1e9}]] ns, the window's end,"
        append text " [expr {[short $miss] ? "short of" : "past"}] $need%"
    }
    return $text
}

# Turn a miss into a failure record {cell corner arc reason deck-line}
proc ch::record {cell corner miss} {
    dict with miss {
        set arc "$job $output $edge slew=$slew load=$load"
        set reason "$measure failed: $output at [reached $miss]"
    }
    list $cell $corner $arc $reason $line
}

# Pick the worst miss of each arc (input, output, edge): the lowest level of a rising
# output, the highest of a falling one, the first on a tie. Returns dict
# "input output edge" -> the miss, with count, the number of misses of the arc.
proc ch::worst {misses} {
    set worst {}
    foreach miss $misses {
        set key [list [dict get $miss input] [dict get $miss output] [dict get $miss edge]]
        if {![dict exists $worst $key]} {
            dict set worst $key [dict replace $miss count 1]
            continue
        }
        set best [dict get $worst $key]
        set level [dict get $miss level]
        set old [dict get $best level]
        set count [expr {[dict get $best count] + 1}]
        if {[dict get $miss edge] eq "rise" ? $level < $old : $level > $old} { set best $miss }
        dict set worst $key [dict replace $best count $count]
    }
    return $worst
}

# Write the summary of a failed (cell, corner): one line per arc with its worst miss
proc ch::summary {cell corner misses} {
    set text "# $cell $corner: worst level reached per arc where a delay or slew measure failed\n"
    if {![llength $misses]} {
        return "$text# no delay or slew measure failed, so the failure records in result.tcl give the cause\n"
    }
    dict for {key miss} [worst $misses] {
        lassign $key input output edge
        set point "job [dict get $miss job] at slew [format %.6g [expr {[dict get $miss slew] * 1e9}]] ns"
        append point " and load [format %.6g [expr {[dict get $miss load] * 1e12}]] pF"
        set count [dict get $miss count]
        append text [format "%-14s %s, %s of %s (%d %s)\n" "$input>$output $edge" [reached $miss] \
            [dict get $miss measure] $point \
            $count [expr {$count == 1 ? "miss" : "misses"}]]
    }
    return $text
}

# Give the input edges that each filling state runs on the full grid: dict id -> edges.
# A state runs an edge only where it fills a table of an output that the edge switches.
proc ch::edges {groups fill} {
    set edges {}
    set gi 0
    foreach g $groups {
        foreach outedge {rise fall} {
            if {![dict exists $fill [list $gi $outedge]]} { error "edges: no states for group $gi $outedge" }
            set e [edge [dict get $g sense] $outedge]
            foreach id [dict get $fill [list $gi $outedge]] {
                if {![dict exists $edges $id] || $e ni [dict get $edges $id]} { dict lappend edges $id $e }
            }
        }
        incr gi
    }
    dict map {id list} $edges { lsort -integer $list }
}

# Pick the filling states of every (group, output edge): dict "gindex edge" -> state ids
proc ch::fills {groups jobs results corners_s corners_l} {
    set fill {}
    set gi 0
    foreach g $groups {
        set input [dict get $g input]
        set out [string tolower [dict get $g output]]
        foreach outedge {rise fall} {
            set e [edge [dict get $g sense] $outedge]
            set delays {}
            foreach state [dict get $g states] {
                set id "$input.[join $state ""]"
                set list {}
                foreach s $corners_s {
                    foreach l $corners_l {
                        set key [list $s $l]
                        if {![dict exists $results $id $key d${e}_$out]} {
                            error "pick: no delay of $id d${e}_$out at $key"
                        }
                        lappend list [dict get $results $id $key d${e}_$out]
                    }
                }
                dict set delays $id $list
            }
            dict set fill [list $gi $outedge] [needed $delays]
        }
        incr gi
    }
    return $fill
}

# Check that an output lies within 10% of vdd of the rail it should reach
proc ch::settled {level want vdd} {
    expr {abs($level - $want) <= 0.1 * $vdd}
}

# Give the pin capacitances, charge over swing at the least slew and load (key0) with
# every output on that load, mean over the input's states: {pins failures}, pins a dict
# input -> {rise pF fall pF}
proc ch::pins {cell corner inputs jobs results key0} {
    set vdd [dict get $corner vdd]
    set pins {}
    set failures {}
    foreach input $inputs {
        set rise {}; set fall {}
        foreach job $jobs {
            if {[dict get $job input] ne $input} continue
            set m [dict get $results [dict get $job id] $key0]
            lappend rise [expr {-[dict get $m qi1] / $vdd * 1e12}]
            lappend fall [expr {[dict get $m qi2] / $vdd * 1e12}]
        }
        set cr [mean $rise]; set cf [mean $fall]
        if {$cr <= 0 || $cf <= 0} {
            lappend failures [list $cell [dict get $corner name] "$input capacitance" \
                "charge over swing is not positive ($cr, $cf pF)" qi1]
        }
        dict set pins $input [dict create rise $cr fall $cf]
    }
    list $pins $failures
}

# Read a cell's output floors: each line "OUTPUT INPUT" says that while another output
# is measured, OUTPUT carries at least the capacitance of the cell's own INPUT, as a
# carry output does when it drives the next stage's carry-in. Returns dict output ->
# input; a cell without the file has none.
proc ch::floor_pins {path inputs outputs} {
    if {![file exists $path]} { return {} }
    set sides {}
    set n 0
    foreach line [split [libread::slurp $path] \n] {
        incr n
        set text [string trim [regsub {#.*$} $line ""]]
        if {$text eq ""} continue
        if {[llength $text] != 2} { error "floors: $path:$n: not 'OUTPUT INPUT': $line" }
        lassign $text output input
        if {$output ni $outputs} { error "floors: $path:$n: $output is not an output of the cell" }
        if {$input ni $inputs} { error "floors: $path:$n: $input is not an input of the cell" }
        if {[dict exists $sides $output]} { error "floors: $path:$n: $output is given twice" }
        dict set sides $output $input
    }
    if {![dict size $sides]} { error "floors: $path names no output" }
    return $sides
}

# Give the floor of each output in F: the Liberty capacitance (mean of rise and fall)
# of the input it names
proc ch::floors {sides pins} {
    dict map {output input} $sides {
        if {![dict exists $pins $input]} { error "floors: no capacitance of $input" }
        format %.6g [expr {([dict get $pins $input rise] + [dict get $pins $input fall]) / 2.0 * 1e-12}]
    }
}

# Fill the tables of every group and the pin and leakage figures
proc ch::tables {cell corner inputs outputs expressions groups jobs results leakage fill slews loads plan {pins ""}} {
    set vdd [dict get $corner vdd]
    set failures {}

    # pin capacitance, unless the run took it before the floors
    if {$pins eq ""} {
        lassign [pins $cell $corner $inputs $jobs $results [list [lindex $slews 0] [lindex $loads 0]]] pins failures
    }

    # internal energy of each edge
    set energy {}
    foreach job $jobs {
        set id [dict get $job id]
        if {![dict exists $results $id]} continue
        set nout [llength [dict get $job arcs]]
        set before [dict merge [dict get $job values] [list [dict get $job input] 0]]
        set after [dict merge [dict get $job values] [list [dict get $job input] 1]]
        set bits_low [join [lmap i $inputs {dict get $before $i}] ""]
        set bits_high [join [lmap i $inputs {dict get $after $i}] ""]
        dict for {key m} [dict get $results $id] {
            lassign $key slew load
            set window [deck::window $slew $load {*}[dict get $plan $id $key]]
            foreach edge {1 2} bits [list $bits_high $bits_low] {
                if {![dict exists $m qp$edge]} continue
                set e [expr {-$vdd * ([dict get $m qp$edge] + [dict get $m qb$edge])}]
                set e [expr {$e - [dict get $leakage $bits] * 1e-9 * $window}]
                foreach arc [dict get $job arcs] {
                    lassign $arc output sense
                    if {($edge == 1) == ($sense eq "positive_unate")} {
                        set e [expr {$e - $load * $vdd * $vdd}]
                    }
                }
                dict set energy $id $key $edge [expr {$e / $nout * 1e12}]
            }
        }
    }
    if {[llength $failures]} {
        return [dict create status failed cell $cell corner [dict get $corner name] failures $failures]
    }

    # group tables, each entry from the slowest state at its point
    set tables {}
    set gi 0
    foreach g $groups {
        set input [dict get $g input]
        set out [string tolower [dict get $g output]]
        set t [dict create input $input output [dict get $g output] sense [dict get $g sense] \
            when [dict get $g when]]
        foreach outedge {rise fall} {
            set e [edge [dict get $g sense] $outedge]
            set ids [dict get $fill [list $gi $outedge]]
            set delay {}; set slew_out {}; set power {}; set from {}
            foreach slew $slews {
                foreach load $loads {
                    set key [list $slew $load]
                    set ds {}
                    foreach id $ids { dict set ds $id [dict get $results $id $key d${e}_$out] }
                    set id [slowest $ds]
                    lappend delay [expr {[dict get $ds $id] * 1e9}]
                    lappend slew_out [expr {[dict get $results $id $key s${e}_$out] * 1e9}]
                    lappend power [dict get $energy $id $key $e]
                    lappend from $id
                }
            }
            dict set t cell_$outedge $delay
            dict set t ${outedge}_transition $slew_out
            dict set t ${outedge}_power $power
            dict set t ${outedge}_states [lsort -unique $from]
        }
        lappend tables $t
        incr gi
    }

    return [dict create status ok cell $cell corner [dict get $corner name] \
        vdd $vdd temp [dict get $corner temp] process [dict get $corner process] \
        inputs $inputs outputs $outputs functions $expressions \
        slews [lmap s $slews {expr {$s * 1e9}}] loads [lmap l $loads {expr {$l * 1e12}}] \
        pins $pins leakage $leakage groups $tables]
}

proc ch::mean {values} {
    if {![llength $values]} { error "mean of nothing" }
    expr {[tcl::mathop::+ {*}$values] / double([llength $values])}
}

# Write a result dict, one key per line
proc ch::save {result path} {
    set f [open $path.tmp w]
    puts $f "# Characterisation result, written by char/char.tcl"
    dict for {key value} $result { puts $f [list $key $value] }
    close $f
    file rename -force $path.tmp $path
}

proc ch::load {path} {
    if {![file readable $path]} { error "char: cannot read $path" }
    set f [open $path]
    set text [read $f]
    close $f
    set result {}
    foreach line [split $text \n] {
        if {$line eq "" || [string index $line 0] eq "#"} continue
        if {[catch {llength $line} n] || $n != 2} { error "char: $path: not 'key value': [string range $line 0 60]" }
        dict set result {*}$line
    }
    if {![dict exists $result status]} { error "char: $path has no status" }
    return $result
}

if {[info exists argv0] && [file tail $argv0] eq "char.tcl"} {
    if {[llength $argv] < 2 || [llength $argv] > 4} {
        puts stderr "usage: tclsh char/char.tcl CELL CORNER ?FUNC? ?NETLIST?"
        exit 2
    }
    lassign $argv cell name func netlist
    if {$func eq ""} { set func [file join cells $cell $cell.func] }
    if {$netlist eq ""} { set netlist [file join build extracted $cell.spice] }
    if {[catch {
        set corner [corners::get signoff/skafa.limits.toml $name]
        set models [file join build models $name.spice]
        set dir [file join build char $cell $name]
        set t0 [clock milliseconds]
        set result [ch::run $cell $corner $netlist $func $models $dir]
        ch::save $result [file join $dir result.tcl]
        set seconds [expr {([clock milliseconds] - $t0) / 1000.0}]
        set summary [file join $dir misses.txt]
        if {[dict get $result status] eq "ok"} {
            file delete $summary
            puts "  $cell $name: done in $seconds s"
        } else {
            set misses [expr {[dict exists $result misses] ? [dict get $result misses] : {}}]
            set text [ch::summary $cell $name $misses]
            set f [open $summary w]
            puts -nonewline $f $text
            close $f
            puts "  $cell $name: FAILED in $seconds s, [llength [dict get $result failures]] failure records in $dir/result.tcl"
            puts "  worst level per arc, in $summary:"
            foreach line [split [string trimright $text \n] \n] { puts "    $line" }

            # show the records that are not misses, which the summary leaves out
            set made [lmap miss $misses {ch::record $cell $name $miss}]
            set others [lmap r [dict get $result failures] {expr {$r in $made ? [continue] : $r}}]
            if {[llength $others]} { puts "  [llength $others] other failure records, the first:" }
            foreach r [lrange $others 0 4] { puts "    $r" }
        }
    } err]} {
        puts stderr "char: $cell $name: $err"
        exit 1
    }
}
