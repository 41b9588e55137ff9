source [file join [file dirname [info script]] common.tcl]
package require newt::synth
package require newt::ngspice
package require newt::char

set work [file join $::root build tests flop]
file delete -force $work
file mkdir $work

set flop [newt::char::cell_model [newt::synth::read_cell [file join $::root cells newt_dfrbp_1 cell.tcl]]]
set tt {name tt process tt vdd 1.2 temp 25}
set thresholds {input_rise 50 input_fall 50 output_rise 50 output_fall 50 slew_lower 20 slew_upper 80}

# Output waveforms on a 10 ps grid from 0 to 3 ns, each a list of
# time and level corners joined by straight lines
proc shape {corners} {
    set times {}
    set values {}
    for {set step 0} {$step <= 300} {incr step} {
        set time [expr {$step * 1e-11}]
        foreach {t0 v0} [lrange $corners 0 end-2] {t1 v1} [lrange $corners 2 end] {
            if {$t1 eq ""} {
                break
            }
            if {$time >= $t0 && $time <= $t1} {
                set value [expr {$t1 == $t0 ? $v1 : $v0 + ($v1 - $v0) * ($time - $t0) / ($t1 - $t0)}]
            }
        }
        if {$time > [lindex $corners end-1]} {
            set value [lindex $corners end]
        }
        lappend times $time
        lappend values $value
    }
    return [list $times $values]
}

proc verdict {result} {
    lindex $result 0
}

# Must switch
test flop-1.1 "an output that switches on time and settles passes" -body {
    lassign [shape {0 0 1.0e-9 0 1.2e-9 1.2 3e-9 1.2}] times q
    lassign [shape {0 1.2 1.0e-9 1.2 1.2e-9 0 3e-9 0}] times q_n
    newt::char::must_switch $times 0.9e-9 $q $q_n 1 1.2 0.9e-9 0.3e-9
} -result {1 {Q after 200.0 ps}}

test flop-1.2 "an output that switches on time but falls back fails" -body {
    lassign [shape {0 0 1.0e-9 0 1.2e-9 1.2 1.5e-9 1.2 1.8e-9 0 3e-9 0}] times q
    lassign [shape {0 1.2 1.0e-9 1.2 1.2e-9 0 3e-9 0}] times q_n
    newt::char::must_switch $times 0.9e-9 $q $q_n 1 1.2 0.9e-9 0.3e-9
} -result {0 {Q ends at 0.000 V, not within 10 % of VDD of 1.20 V}}

test flop-1.3 "Q right but Q_N left between the rails fails" -body {
    lassign [shape {0 0 1.0e-9 0 1.2e-9 1.2 3e-9 1.2}] times q
    lassign [shape {0 1.2 1.0e-9 1.2 1.2e-9 0.2 3e-9 0.2}] times q_n
    newt::char::must_switch $times 0.9e-9 $q $q_n 1 1.2 0.9e-9 0.3e-9
} -result {0 {Q_N ends at 0.200 V, not within 10 % of VDD of 0.00 V}}

test flop-1.4 "a push-out just past the limit fails and just inside passes" -body {
    lassign [shape {0 1.2 1.0e-9 1.2 1.2e-9 0 3e-9 0}] times q
    lassign [shape {0 0 1.0e-9 0 1.2e-9 1.2 3e-9 1.2}] times q_n
    # Q falls through 0.6 V at 1.1 ns, 200 ps after the edge
    list [verdict [newt::char::must_switch $times 0.9e-9 $q $q_n 0 1.2 0.9e-9 0.199e-9]] \
        [verdict [newt::char::must_switch $times 0.9e-9 $q $q_n 0 1.2 0.9e-9 0.201e-9]]
} -result {0 1}

test flop-1.5 "an output that never moves fails, and one that moves the wrong way is no switch" -body {
    lassign [shape {0 0 3e-9 0}] times q
    lassign [shape {0 1.2 3e-9 1.2}] times q_n
    list [newt::char::must_switch $times 0.9e-9 $q $q_n 1 1.2 0.9e-9 0.3e-9] \
        [newt::char::must_switch $times 0.9e-9 $q $q_n 0 1.2 0.9e-9 0.3e-9]
} -result {{0 {Q never rises through VDD/2}} {0 {Q never falls through VDD/2}}}

# Must not switch
test flop-2.1 "a glitch just under 10 % of VDD passes and just over fails" -body {
    lassign [shape {0 1.2 3e-9 1.2}] times q_n
    lassign [shape {0 0 1.0e-9 0 1.1e-9 0.119 1.2e-9 0 3e-9 0}] times under
    lassign [shape {0 0 1.0e-9 0 1.1e-9 0.121 1.2e-9 0 3e-9 0}] times over
    list [newt::char::must_keep $times $under $q_n 0 1.2 0.5e-9] \
        [newt::char::must_keep $times $over $q_n 0 1.2 0.5e-9]
} -result {{1 {glitch 0.119 V}} {0 {Q moves 0.121 V from its rail, past 10 % of VDD}}}

test flop-2.2 "a glitch on Q_N counts as one on Q does, in either order of size" -body {
    lassign [shape {0 1.2 1.0e-9 1.2 1.1e-9 1.05 1.2e-9 1.2 3e-9 1.2}] times q_n
    lassign [shape {0 0 1.0e-9 0 1.1e-9 0.1 1.2e-9 0 3e-9 0}] times q
    lassign [shape {0 0 1.0e-9 0 1.1e-9 0.2 1.2e-9 0 3e-9 0}] times q_big
    list [newt::char::must_keep $times $q $q_n 0 1.2 0.5e-9] \
        [newt::char::must_keep $times $q_big $q_n 0 1.2 0.5e-9]
} -result {{0 {Q_N moves 0.150 V from its rail, past 10 % of VDD}} {0 {Q moves 0.200 V from its rail, past 10 % of VDD}}}

test flop-2.3 "a glitch before the first probe edge does not count, and the wrong state fails" -body {
    lassign [shape {0 1.2 3e-9 1.2}] times q_n
    lassign [shape {0 0 0.2e-9 0.5 0.3e-9 0 3e-9 0}] times early
    lassign [shape {0 1.2 3e-9 1.2}] times wrong
    list [verdict [newt::char::must_keep $times $early $q_n 0 1.2 0.5e-9]] \
        [newt::char::must_keep $times $wrong $q_n 1 1.2 0.5e-9]
} -result {1 {0 {Q_N moves 1.200 V from its rail, past 10 % of VDD}}}

# Searches against a made-up threshold
proc run_search {threshold start half {floor ""}} {
    set search [newt::char::search_new $start $half $floor]
    set steps 0
    while {![newt::char::search_done $search]} {
        set results [lmap value [dict get $search probes] {expr {$value >= $threshold}}]
        set search [newt::char::search_update $search $results]
        incr steps
    }
    list [expr {[dict get $search pass] >= $threshold}] \
        [expr {[dict get $search pass] - $threshold <= [newt::char::search_width [dict get $search pass]]}] $steps
}

test flop-3.1 "a search inside its first reach ends on the passing side within the resolution" -body {
    run_search 0.123e-9 0.1e-9 0.1e-9
} -result {1 1 4}

test flop-3.2 "a search reaches out in either direction" -body {
    list [run_search 0.9e-9 0.1e-9 0.1e-9] [run_search -0.7e-9 0.1e-9 0.1e-9]
} -result {{1 1 6} {1 1 6}}

test flop-3.3 "a bracket that never changes sign is an error, not a constraint" -body {
    set messages {}
    foreach outcome {1 0} {
        set search [newt::char::search_new 0.0 0.1e-9]
        catch {
            while 1 {
                set search [newt::char::search_update $search [lmap value [dict get $search probes] {set outcome}]]
            }
        } message
        lappend messages [string range $message 0 60]
    }
    set messages
} -result {{the constraint passes at every value tried, down to -6e-09 s,} {the constraint fails at every value tried, up to 6e-09 s, so }}

test flop-3.4 "a pulse width search halves toward zero and never tries zero" -body {
    set search [newt::char::search_new 0.3e-9 0.1e-9 0.0]
    set search [newt::char::search_update $search {1 1 1}]
    list [expr {[tcl::mathfunc::min {*}[dict get $search probes]] > 0}] [run_search 0.011e-9 0.3e-9 0.1e-9 0.0]
} -result {1 {1 1 4}}

test flop-3.5 "a pass below a failure is not taken as the result" -body {
    set search [newt::char::search_new 0.1e-9 0.1e-9]
    set search [newt::char::search_update $search {1 0 1}]
    list [format %.4g [dict get $search fail]] [format %.4g [dict get $search pass]]
} -result {1e-10 2e-10}

test flop-3.6 "a step with a missing result fails" -body {
    newt::char::search_update [newt::char::search_new 0.1e-9 0.1e-9] {1 0}
} -returnCodes error -result {a search step tried 3 values but got 2 results}

test flop-3.7 "table points are searched row by row, each seeded from the points before it" -body {
    list [newt::char::search_order setup_rise] [newt::char::search_order width_clock_high]
} -result {{{0 0} {{} 0.1e-9} {0 1} {{{0 0} 1.0} 0.05e-9} {0 2} {{{0 1} 1.0} 0.05e-9} {1 0} {{{0 0} 1.0} 0.1e-9} {1 1} {{{1 0} 1.0 {0 1} 1.0 {0 0} -1.0} 0.025e-9} {1 2} {{{1 1} 1.0 {0 2} 1.0 {0 1} -1.0} 0.025e-9} {2 0} {{{1 0} 1.0} 0.1e-9} {2 1} {{{2 0} 1.0 {1 1} 1.0 {1 0} -1.0} 0.025e-9} {2 2} {{{2 1} 1.0 {1 2} 1.0 {1 1} -1.0} 0.025e-9}} {{0 0} {{} 0.1e-9} {1 0} {{{0 0} 1.0} 0.1e-9} {2 0} {{{1 0} 1.0} 0.1e-9}}}

# Brackets just inside and just past the width that closes a search, at a
# passing end where 5 ps, 5 % and 2 ps each set it, and at one below zero
test flop-3.8 "a search closes within 5 ps, and within three quarters of 5 % or 2 ps where that is less" -body {
    set result {}
    foreach {pass inside past} {200 195.01 194.99 60 57.76 57.74 -60 -62.24 -62.26 10 8.51 8.49} {
        foreach fail [list $inside $past] {
            lappend result [newt::char::search_done [dict create fail [expr {$fail * 1e-12}] pass [expr {$pass * 1e-12}]]]
        }
    }
    set result
} -result {1 0 1 0 1 0 1 0}

# Searches against a made-up threshold for each start, searched from use
# and checked from reset
proc run_starts {thresholds start half} {
    set search [newt::char::search_new $start $half]
    set everywhere 0
    set confirmed {}
    set decks 0
    set closed 0
    while {!$closed} {
        lassign [newt::char::step_plan $search $everywhere] starts values
        incr decks [llength $starts]
        set results [lmap value $values {
            set passed 1
            foreach run_start $starts {
                set passed [expr {$passed && $value >= [dict get $thresholds $run_start]}]
            }
            set passed
        }]
        lassign [newt::char::step_after $search $everywhere $confirmed $starts $values $results] search everywhere confirmed closed
    }
    set worst [tcl::mathfunc::max {*}[dict values $thresholds]]
    set pass [dict get $search pass]
    list [expr {$pass >= $worst}] [expr {$pass - $worst <= [newt::char::search_width $pass]}] $everywhere $decks
}

test flop-3.11 "the constraint passes from both starts, whichever of them sets it" -body {
    list [run_starts {use 0.123e-9 reset 0.1e-9} 0.1e-9 0.1e-9] [run_starts {use 0.1e-9 reset 0.123e-9} 0.1e-9 0.1e-9] \
        [run_starts {use 0.123e-9 reset 0.1235e-9} 0.1e-9 0.1e-9]
} -result {{1 1 0 5} {1 1 1 11} {1 1 1 6}}

test flop-3.12 "the check of a closed search tries its passing end alone" -body {
    set search [dict create fail 0.1e-9 pass 0.101e-9 probes {} runs 3 trail {} step 0.1e-9 floor ""]
    newt::char::step_after $search 0 {} reset {0.1005e-9} {1}
} -returnCodes error -result {a check of a closed search must try its passing end alone, not "0.1005e-9"}

# Two probes, each failing from one start only, in either order of the verdicts
test flop-3.9 "a probe passes only where it passes from both starts" -body {
    set verdicts {{0 reset 1 early} {0 use 0 late} {1 reset 0 late} {1 use 1 early} {2 use 1 early} {2 reset 1 early}}
    list [newt::char::probe_results 3 {reset use} $verdicts] [lindex [newt::char::probe_results 3 {reset use} [lreverse $verdicts]] 0]
} -result {{{0 0 1} {{reset: early; use: late} {reset: late; use: early} {reset: early; use: early}}} {0 0 1}}

test flop-3.10 "a missing, doubled or stray verdict fails" -body {
    set messages {}
    foreach verdicts {{{0 reset 1 a}} {{0 reset 1 a} {0 use 1 b} {0 use 1 c}} {{0 reset 1 a} {0 use 1 b} {1 use 1 c}} {{0 reset 1 a} {0 nokit 1 b}}} {
        catch {newt::char::probe_results 1 {reset use} $verdicts} message
        lappend messages $message
    }
    set messages
} -result {{probe 0 has no verdict from the use start} {probe 0 has two verdicts from the use start} {a verdict for probe "1" from start "use" belongs to no probe of the step} {a verdict for probe "0" from start "nokit" belongs to no probe of the step}}

# Input waveforms
test flop-4.1 "a pulse crosses 50 % a width apart, whether or not it reaches the far rail" -body {
    set result {}
    foreach width {2e-9 0.5e-9} {
        set edges [newt::char::pulse_edges 0.0 1.2 3e-9 $width 1e-9]
        set points [newt::char::signal_points 0.0 $edges]
        set times {}
        set values {}
        foreach {time value} $points {
            lappend times $time
            lappend values $value
        }
        lappend result [format %.4g [expr {[newt::char::crossing $times $values 0.6 fall 3e-9] - [newt::char::crossing $times $values 0.6 rise]}]]
    }
    set result
} -result {2e-09 5e-10}

test flop-4.2 "edges that overlap are refused" -body {
    newt::char::signal_points 0.0 {{1e-9 1e-9 1.2} {1.5e-9 1e-9 0.0}}
} -returnCodes error -result {an input edge at 1.5e-09 s starts before the one before it ends at 2e-09 s}


test flop-4.4 "setup starts from the other state and the data edge lies the setup time before the clock" -body {
    lassign [newt::char::constraint_run $flop $tt $thresholds setup_rise 0.0186 0.0186 0.2e-9 probe.txt] run check
    set sources [dict get $run sources]
    foreach pin {CLK D} {
        set edge_times($pin) {}
        set levels($pin) {}
        foreach {time value} [dict get $sources $pin] {
            lappend edge_times($pin) $time
            lappend levels($pin) $value
        }
    }
    set clock [newt::char::crossing $edge_times(CLK) $levels(CLK) 0.6 rise 1.9e-9]
    set data [newt::char::crossing $edge_times(D) $levels(D) 0.6 rise]
    list [format %.4g [expr {$clock - $data}]] [dict get $check captured] [dict get $check criterion]
} -result {2e-10 1 switch}

test flop-4.5 "an unknown constraint kind fails" -body {
    newt::char::constraint_run $flop $tt $thresholds setup_sideways 0.0186 0.0186 0.2e-9 probe.txt
} -returnCodes error -match glob -result {unknown constraint kind "setup_sideways"; expected one of setup_rise *}

proc crossing_of {sources pin edge after} {
    set times {}
    set levels {}
    foreach {time value} [dict get $sources $pin] {
        lappend times $time
        lappend levels $value
    }
    newt::char::crossing $times $levels 0.6 $edge $after
}

test flop-4.6 "each constraint kind puts its edge on the right side of the clock, with its criterion and captured value" -body {
    set result {}
    foreach {kind pin edge} {hold_fall D fall recovery RESET_B rise removal RESET_B rise} {
        lassign [newt::char::constraint_run $flop $tt $thresholds $kind 0.51636 0.0186 0.15e-9 probe.txt] run check
        set sources [dict get $run sources]
        set clock [crossing_of $sources CLK rise 2.8e-9]
        set moved [crossing_of $sources $pin $edge 2.8e-9]
        lappend result $kind [format %.3g [expr {($moved - $clock) * 1e9}]] [dict get $check criterion] [dict get $check captured]
    }
    set result
} -result {hold_fall 0.15 switch 1 recovery -0.15 switch 1 removal 0.15 keep 0}

test flop-4.7 "a pulse kind's edges lie the width apart and its reference is the edge that acts" -body {
    set result {}
    foreach {kind pin first second} {width_clock_high CLK rise fall width_clock_low CLK fall rise width_clear_clock_high RESET_B fall rise} {
        lassign [newt::char::constraint_run $flop $tt $thresholds $kind 0.51636 0.0186 0.4e-9 probe.txt] run check
        set sources [dict get $run sources]
        set start [crossing_of $sources $pin $first 2.8e-9]
        set end [crossing_of $sources $pin $second $start]
        lappend result $kind [format %.3g [expr {($end - $start) * 1e9}]] [dict get $check reference_edge]
    }
    set result
} -result {width_clock_high 0.4 rise width_clock_low 0.4 rise width_clear_clock_high 0.4 fall}

# Starts of a probe
test flop-4.8 "from the use start RESET_B is high at the operating point and falls only where the run is held" -body {
    set result {}
    foreach kind {setup_fall recovery} {
        foreach start {reset use} {
            lassign [newt::char::constraint_run $flop $tt $thresholds $kind 0.0186 0.0186 0.2e-9 probe.txt $start] run check
            lappend result $kind $start [lmap value [lrange [dict get $run sources RESET_B] 0 5] {format %.4g $value}] [dict get $check start]
        }
    }
    set result
} -result {setup_fall reset {0 0 1e-10 0 1.31e-10 1.2} reset setup_fall use {0 1.2 1 1.2} use recovery reset {0 0 2.82e-09 0 2.851e-09 1.2} reset recovery use {0 1.2 1e-10 1.2 1.31e-10 0} use}

test flop-4.9 "the use start holds the stored state for the operating point, a held run holding 1, and the reset start holds none" -body {
    lassign [newt::char::constraint_run $flop $tt $thresholds setup_fall 0.0186 0.0186 0.2e-9 probe.txt use] run
    set setup [dict get $run initial]
    lassign [newt::char::constraint_run $flop $tt $thresholds removal 0.0186 0.0186 0.2e-9 probe.txt use] run
    set removal [dict get $run initial]
    lassign [newt::char::constraint_run $flop $tt $thresholds setup_fall 0.0186 0.0186 0.2e-9 probe.txt reset] run
    list $setup $removal [dict get $run initial]
} -result {{xcell.m1 1.2 xcell.m2 0.0 xcell.m3 1.2 xcell.m4 0.0 xcell.s1 1.2 xcell.s2 0.0 xcell.s3 1.2 xcell.s4 0.0 q 1.2 q_n 0.0} {xcell.m1 0.0 xcell.m2 1.2 xcell.m3 0.0 xcell.m4 1.2 xcell.s1 1.2 xcell.s2 0.0 xcell.s3 1.2 xcell.s4 0.0 q 1.2 q_n 0.0} {}}

test flop-4.10 "an unknown start fails" -body {
    list [catch {newt::char::constraint_run $flop $tt $thresholds setup_fall 0.0186 0.0186 0.2e-9 probe.txt nokit} message] $message
} -result {1 {unknown start "nokit"; expected reset or use}}

test flop-4.11 "a deck writes the initial conditions of its runs, and refuses runs that hold different ones" -body {
    lassign [newt::char::constraint_run $flop $tt $thresholds setup_fall 0.0186 0.0186 0.2e-9 a.txt use] first
    lassign [newt::char::constraint_run $flop $tt $thresholds setup_fall 0.0186 0.0186 0.3e-9 b.txt use] second
    lassign [newt::char::constraint_run $flop $tt $thresholds setup_fall 0.0186 0.0186 0.3e-9 c.txt reset] other
    set netlist [file join $work none.spice]
    set text [newt::char::deck title $tt $flop $netlist [list $first $second]]
    set lines [lsearch -all -inline -glob [split $text \n] .ic*]
    list $lines [catch {newt::char::deck title $tt $flop $netlist [list $first $other]} message] $message \
        [llength [lsearch -all -inline -glob [split [newt::char::deck title $tt $flop $netlist [list $other]] \n] .ic*]]
} -result {{{.ic v(xcell.m1)=1.2 v(xcell.m2)=0 v(xcell.m3)=1.2 v(xcell.m4)=0 v(xcell.s1)=1.2 v(xcell.s2)=0 v(xcell.s3)=1.2 v(xcell.s4)=0 v(q)=1.2 v(q_n)=0}} 1 {title: the runs of one deck hold different initial conditions} 0}

# Tables
test flop-5.1 "a constraint table with a missing point fails" -body {
    newt::char::constraint_table {setup_rise {{0 0} 1e-10 {0 1} 1e-10}} setup_rise
} -returnCodes error -result {no setup_rise result at point 0 2}

test flop-5.2 "the greater of two tables is taken point by point, in either order" -body {
    set first {{1 5} {3 2}}
    set second {{2 4} {3 1}}
    list [newt::char::greater_table $first $second] [newt::char::greater_table $second $first]
} -result {{{2 5} {3 2}} {{2 5} {3 2}}}

test flop-5.3 "tables of another shape cannot be compared" -body {
    list [catch {newt::char::greater_table {{1 2} {3 4}} {{1 2}}} message] $message \
        [catch {newt::char::greater_table {{1 2} {3 4}} {{1 2} {3}}} message] $message
} -result {1 {tables of 2 and 1 rows cannot be compared point by point} 1 {rows of 2 and 1 points cannot be compared point by point}}

# Leakage states
test flop-6.1 "storage levels follow the reset, the clock and D, with the nodes of a latch alternating" -body {
    list [newt::char::storage_levels {1 1 0 0} 1.2] [newt::char::storage_levels {0 1 1 0} 1.2] \
        [newt::char::storage_levels {1 0 1 1} 1.2]
} -result {{m1 0.0 m2 1.2 m3 0.0 m4 1.2 s1 0.0 s2 1.2 s3 0.0 s4 1.2} {m1 1.2 m2 0.0 m3 1.2 m4 0.0 s1 0.0 s2 1.2 s3 0.0 s4 1.2} {m1 1.2 m2 0.0 m3 1.2 m4 0.0 s1 1.2 s2 0.0 s3 1.2 s4 0.0}}

test flop-6.2 "a 1 stored in reset is refused" -body {
    newt::char::storage_levels {0 0 0 1} 1.2
} -returnCodes error -result {state {0 0 0 1} stores 1 in reset}

test flop-6.3 "leakage reads each copy, and a copy out of its state or below zero fails" -body {
    set good {}
    set index 0
    foreach state [newt::char::leakage_states] {
        append good "leakage_$index = [expr {($index + 1) * 1e-10}]\nstored_$index = [expr {[lindex $state 3] ? 1.19 : 0.01}]\n"
        incr index
    }
    set values [newt::char::flop_leakage $good $flop $tt]
    set wrong [string map {"stored_11 = 1.19" "stored_11 = 0.9"} $good]
    set negative [string map {"leakage_3 = 4e-10" "leakage_3 = -4e-10"} $good]
    list [llength $values] [lindex $values 11] [catch {newt::char::flop_leakage $wrong $flop $tt} message] $message \
        [catch {newt::char::flop_leakage $negative $flop $tt} message] $message
} -result {12 {{1 1 1 1} 1200.0} 1 {newt_dfrbp_1 at tt: the copy for state {1 1 1 1} settles with Q at 0.9 V, not in its state} 1 {newt_dfrbp_1 at tt: leakage in state {1 1 0 0} reads -4e-10 W, below zero}}

test flop-6.4 "a when names the inputs, Q and Q_N" -body {
    list [newt::char::flop_when $flop {0 1 1 0}] [newt::char::flop_when $flop {1 0 1 1}]
} -result {!CLK&D&RESET_B&!Q&Q_N CLK&!D&RESET_B&Q&!Q_N}

# A made-up clock edge, worked by hand
proc ramp_value {time from to start end} {
    if {$time <= $start} {return $from}
    if {$time >= $end} {return $to}
    expr {$from + ($to - $from) * ($time - $start) / ($end - $start)}
}

proc triangle {time start end peak} {
    set middle [expr {($start + $end) / 2.0}]
    if {$time <= $start || $time >= $end} {return 0.0}
    if {$time <= $middle} {return [expr {$peak * ($time - $start) / ($middle - $start)}]}
    expr {$peak * ($end - $time) / ($end - $middle)}
}

proc clock_waveform {file {late_current 0.0}} {
    set lines [list "time v(clk) v(d) v(reset_b) v(q) v(q_n) i(vclk) i(vd) i(vreset_b) i(vvdd)"]
    for {set step 0} {$step <= 50} {incr step} {
        set t [expr {$step * 1e-10}]
        set clk [ramp_value $t 0.0 1.2 1e-9 2e-9]
        set q [ramp_value $t 0.0 1.2 2e-9 3e-9]
        set q_n [ramp_value $t 1.2 0.0 2e-9 3e-9]
        set clock_current [triangle $t 1e-9 2e-9 -2e-6]
        set supply [expr {-1e-9 - [triangle $t 2e-9 3e-9 4e-6] - ($step == 50 ? $late_current : 0.0)}]
        lappend lines [format "%.6e %.6e 1.2 1.2 %.6e %.6e %.6e 0 0 %.6e" $t $clk $q $q_n $clock_current $supply]
    }
    set fh [open $file w]
    puts $fh [join $lines \n]
    close $fh
}

set clock_measure [dict create kind clock cell newt_dfrbp_1 corner tt input CLK edge rise side 1 captured 1 \
    slew 0 load 0 farads 1e-15 start 1e-9 stop 5e-9 file [file join $work clock.txt]]

test flop-7.1 "delay, slew, energy and charge of a made-up clock edge by hand" -body {
    clock_waveform [file join $work clock.txt]
    set result [newt::char::flop_measure $clock_measure $flop $tt $thresholds]
    # CLK crosses 0.6 V at 1.5 ns, Q and Q_N at 2.5 ns: 1 ns each
    # Q from 20 to 80 % takes 0.6 ns
    # supply beyond its 1 nA leakage: a 4 uA by 1 ns triangle, 2 fC, so
    # 1.2 V * 2 fC - 1 fF * 1.44 V2 for the Q load = 0.96 fJ
    # clock charge: a 2 uA by 1 ns triangle, 1 fC over 1.2 V = 0.8333 fF
    list [format %.4f [dict get $result delay Q]] [format %.4f [dict get $result delay Q_N]] \
        [format %.4f [dict get $result transition Q]] [format %.4f [expr {[dict get $result energy] * 1e3}]] \
        [format %.4f [expr {[dict get $result capacitance] * 1e3}]]
} -result {1.0000 1.0000 0.6000 0.9600 0.8333}

test flop-7.2 "a supply still drawing current at the end of the run fails" -body {
    clock_waveform [file join $work clock.txt] 2e-6
    newt::char::flop_measure $clock_measure $flop $tt $thresholds
} -returnCodes error -match glob -result "*the supply draws 2e-06 A at its end, more than the 1e-06 A of a quiet cell"

test flop-7.3 "an edge that should move the outputs but finds Q already high fails" -body {
    clock_waveform [file join $work clock.txt]
    newt::char::flop_measure [dict replace $clock_measure captured 0] $flop $tt $thresholds
} -returnCodes error -match glob -result "*Q ends at 1.2000 V, not within 2.0 % of VDD of its rail 0.0 V"

cleanupTests
