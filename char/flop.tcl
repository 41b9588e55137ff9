namespace eval newt::char {
    # Constraint tables, in ns, each point taken from the kit's constraint index
    variable constraint_slews {0.0186 0.51636 2.5074}

    # Preparation of every flip-flop run. RESET_B is low at the operating
    # point, so the stored state is known, and a clock edge at prep_clock
    # stores a 1 where the run needs one. The release comes 0.5 ns before
    # that edge, past the recovery time at ss. The data's move comes 1.2 ns
    # before ready, because the master's writers fight its keepers for about
    # 0.8 ns at ss after extraction.
    variable flop_times {
        release 0.1e-9
        prep_clock 0.6e-9
        prep_clock_fall 1.5e-9
        prep_data 1.6e-9
        ready 2.8e-9
    }

    # Time after the last input edge for the outputs to settle, as a floor
    # plus a time per pF of load. The output inverters settle a 0.3 pF load
    # to 2 % in about 4 ns at tt, against the 12 ns that these give.
    variable flop_settle {tt 1.0e-9 ss 1.5e-9}
    variable flop_settle_per_pf {tt 20e-9 ss 35e-9}

    # Pass criteria
    variable push_out 0.10
    variable state_margin 0.10
    variable glitch_margin 0.10

    # Constraint searches, in seconds
    # A search closes once its bracket is no wider than the resolution and
    # no wider than the margin times what the specification's rule of 5 %
    # or 2 ps allows at its passing end.
    variable search_resolution 5e-12
    variable search_rule {share 0.05 floor 2e-12}
    variable search_margin 0.75
    variable search_start {setup 0.15e-9 hold -0.1e-9 recovery 0.15e-9 removal -0.1e-9 width 0.3e-9}
    variable search_probes 3
    variable search_runs_max 8
    variable search_limit 6e-9

    # Starts of a constraint probe, searched from the first and checked from
    # the rest. From "use" RESET_B is high from the operating point on and
    # initial conditions set the stored state, so that the stack nodes start
    # where they settle in a cell long out of reset. They take hundreds of
    # ns to get there after a reset, and a late D is captured later from
    # there. From "reset" RESET_B rises just before the run, as in every
    # other flip-flop run.
    variable constraint_starts {use reset}

    # Constraint probes are judged pass or fail with margins of 10 %, so
    # their runs take ngspice's default reltol, which halves their time.
    variable constraint_options "method=gear reltol=1e-3 chgtol=1e-16 trtol=1 abstol=1e-12 vntol=1e-6"

    # Constraint kinds: the constrained pin, its edge, the related edge,
    # whether the constrained edge comes before the related one, and the criterion
    variable constraint_kinds {
        setup_rise {pin data edge rise related clock before 1 criterion switch}
        setup_fall {pin data edge fall related clock before 1 criterion switch}
        hold_rise {pin data edge rise related clock before 0 criterion switch}
        hold_fall {pin data edge fall related clock before 0 criterion switch}
        recovery {pin clear edge rise related clock before 1 criterion switch}
        removal {pin clear edge rise related clock before 0 criterion keep}
        width_clock_high {pin clock edge rise criterion switch}
        width_clock_low {pin clock edge fall criterion switch}
        width_clear_clock_low {pin clear edge fall clock 0 criterion switch}
        width_clear_clock_high {pin clear edge fall clock 1 criterion switch}
    }
}

# Flip-flop model
proc newt::char::flop_model {description} {
    variable rails
    set flop [dict get $description flop]
    set outputs [list [dict get $flop q] [dict get $flop q_n]]
    set inputs {}
    foreach port [dict get $description ports] {
        if {$port ni $rails && $port ni $outputs} {
            lappend inputs $port
        }
    }
    return [dict create \
        kind flop \
        name [dict get $description name] \
        ports [dict get $description ports] \
        inputs $inputs \
        outputs $outputs \
        clock [dict get $flop clocked_on] \
        data [dict get $flop next_state] \
        clear [dict get $flop clear] \
        q [dict get $flop q] \
        q_n [dict get $flop q_n]]
}

# Input waveforms
#
# A signal is its level at time zero and a list of edges, each a start
# time, a ramp time and the level it moves to. Edges may not overlap.
proc newt::char::signal_points {initial edges} {
    set points [list 0 $initial]
    set level $initial
    set last 0
    foreach edge [lsort -real -index 0 $edges] {
        lassign $edge start duration to
        if {$start < $last} {
            error "an input edge at [number $start] s starts before the one before it ends at [number $last] s"
        }
        if {$duration <= 0} {
            error "an input edge at [number $start] s has no ramp time"
        }
        if {$start > $last} {
            lappend points $start $level
        }
        set last [expr {$start + $duration}]
        lappend points $last $to
        set level $to
    }
    lappend points [expr {$last + 1.0}] $level
    return $points
}

# A pulse away from a rail and back as two edges, whose 50 % crossings lie
# width apart. A pulse shorter than its ramp is cut off where the two ramps
# meet, so it never reaches the far rail.
proc newt::char::pulse_edges {rest far middle width duration} {
    if {$width <= 0} {
        error "a pulse of width [number $width] s has no width"
    }
    set rise_start [expr {$middle - $duration / 2.0}]
    set fall_start [expr {$middle + $width - $duration / 2.0}]
    if {$width >= $duration} {
        return [list [list $rise_start $duration $far] [list $fall_start $duration $rest]]
    }
    set half [expr {($fall_start + $duration - $rise_start) / 2.0}]
    set peak [expr {$rest + ($far - $rest) * $half / $duration}]
    return [list [list $rise_start $half $peak] [list [expr {$rise_start + $half}] $half $rest]]
}

# Level of a signal after all its edges
proc newt::char::final_level {signal} {
    lassign $signal initial edges
    set level $initial
    foreach edge [lsort -real -index 0 $edges] {
        set level [lindex $edge 2]
    }
    return $level
}

# Preparation
#
# The inputs that bring the flip-flop to a stored state by the ready time,
# with the clock and data at the given levels then. With held set, RESET_B
# is low by then and the state is 0. The clock's fall and the data's move
# come later by the shift, so that an output under a large load has settled.
# From the reset start RESET_B is low at the operating point and rises at
# the release time, or stays low where held. From the use start it is high
# at the operating point, and falls at the release time where held.
proc newt::char::flop_prepare {model vdd thresholds state clock data {held 0} {shift 0.0} {start reset}} {
    variable flop_times
    variable slews
    set fast [ramp_time [lindex $slews 0] $thresholds]
    set level [list 0 0.0 1 $vdd]
    set signals [dict create]

    # Reset
    if {$start ni {reset use}} {
        error "unknown start \"$start\"; expected reset or use"
    }
    if {$held && $state != 0} {
        error "a flip-flop held in reset stores 0, not $state"
    }
    set release [dict get $flop_times release]
    switch -- $start,$held {
        reset,1 {set clear [list 0.0 {}]}
        reset,0 {set clear [list 0.0 [list [list $release $fast $vdd]]]}
        use,1 {set clear [list $vdd [list [list $release $fast 0.0]]]}
        use,0 {set clear [list $vdd {}]}
    }
    dict set signals [dict get $model clear] $clear

    # Clock and data
    set clock_edges {}
    set data_edges {}
    set data_before $state
    if {$state == 1 || $clock == 1} {
        lappend clock_edges [list [dict get $flop_times prep_clock] $fast $vdd]
        if {$clock == 0} {
            lappend clock_edges [list [expr {[dict get $flop_times prep_clock_fall] + $shift}] $fast 0.0]
        }
    }
    if {$data != $data_before} {
        lappend data_edges [list [expr {[dict get $flop_times prep_data] + $shift}] $fast [dict get $level $data]]
    }
    dict set signals [dict get $model clock] [list 0.0 $clock_edges]
    dict set signals [dict get $model data] [list [dict get $level $data_before] $data_edges]
    return $signals
}

# Initial conditions of the use start
#
# The operating point holds the storage nodes and outputs at the state the
# cell keeps before its first edge, with CLK low and D at the stored value,
# and solves every other node. A run that is held in reset stores 1 until
# RESET_B falls, so that the reset has a bit to clear. The reset start
# needs none, since RESET_B low sets the state.
proc newt::char::flop_initial {model vdd state held start} {
    if {$start eq "reset"} {
        return {}
    }
    if {$start ne "use"} {
        error "unknown start \"$start\"; expected reset or use"
    }
    set stored [expr {$held ? 1 : $state}]
    set initial {}
    dict for {node level} [storage_levels [list 0 $state 1 $stored] $vdd] {
        dict set initial xcell.$node $level
    }
    dict set initial [string tolower [dict get $model q]] [expr {$stored ? $vdd : 0.0}]
    dict set initial [string tolower [dict get $model q_n]] [expr {$stored ? 0.0 : $vdd}]
    return $initial
}

proc newt::char::add_edge {signals pin start duration to} {
    lassign [dict get $signals $pin] initial edges
    lappend edges [list $start $duration $to]
    dict set signals $pin [list $initial $edges]
    return $signals
}

proc newt::char::signal_sources {signals} {
    set sources {}
    dict for {pin signal} $signals {
        lassign $signal initial edges
        dict set sources $pin [signal_points $initial $edges]
    }
    return $sources
}

proc newt::char::flop_shift {corner load} {
    variable flop_settle_per_pf
    set name [dict get $corner name]
    if {![dict exists $flop_settle_per_pf $name]} {
        error "corner $name has no settling time per pF for flip-flop runs"
    }
    return [expr {[dict get $flop_settle_per_pf $name] * $load}]
}

proc newt::char::flop_stop {corner last load} {
    variable flop_settle
    set name [dict get $corner name]
    if {![dict exists $flop_settle $name]} {
        error "corner $name has no settling time for flip-flop runs"
    }
    return [expr {$last + [dict get $flop_settle $name] + [flop_shift $corner $load]}]
}

# Constraint runs
#
# One probe is one transient: the constrained edge a given time from the
# related one, both timed at their 50 % crossings. The reference is the
# same run with the constraint relaxed, which gives the output's delay
# that the push-out criterion compares with.
proc newt::char::constraint_run {model corner thresholds kind constrained related value file {start reset}} {
    variable constraint_kinds
    variable flop_times
    variable loads
    set vdd [dict get $corner vdd]
    if {![dict exists $constraint_kinds $kind]} {
        error "unknown constraint kind \"$kind\"; expected one of [dict keys $constraint_kinds]"
    }
    set settings [dict get $constraint_kinds $kind]
    set pin [dict get $model [dict get $settings pin]]
    set edge [dict get $settings edge]
    set shift [flop_shift $corner [lindex $loads 0]]
    set ready [expr {[dict get $flop_times ready] + $shift}]
    set constrained_ramp [ramp_time $constrained $thresholds]
    set clock [dict get $model clock]
    set data [dict get $model data]
    set clear [dict get $model clear]
    set high [expr {$edge eq "rise"}]

    switch -glob -- $kind {
        setup_* - hold_* {
            # Setup and hold: data moves from old to new around the clock edge
            set new $high
            set old [expr {!$high}]
            if {[string match setup_* $kind]} {
                set captured $new
                set stored $old
            } else {
                set captured $old
                set stored $new
            }
            set prepare [list $stored 0 $old 0]
        }
        recovery - removal {
            set captured [expr {$kind eq "recovery" ? 1 : 0}]
            set prepare {0 0 1 1}
        }
        width_clock_high {
            set captured 1
            set prepare {0 0 1 0}
        }
        width_clock_low {
            set captured 1
            set prepare {0 1 1 0}
        }
        width_clear_* {
            set captured 0
            set prepare [list 1 [dict get $settings clock] 1 0]
        }
        default {
            error "unknown constraint kind \"$kind\""
        }
    }
    lassign $prepare state clock_level data_level held
    set signals [flop_prepare $model $vdd $thresholds $state $clock_level $data_level $held $shift $start]
    set initial [flop_initial $model $vdd $state $held $start]

    if {[string match width_* $kind]} {
        # A pulse of the constrained pin from its resting level
        set middle [expr {$ready + $constrained_ramp}]
        set rest [expr {$high ? 0.0 : $vdd}]
        set far [expr {$vdd - $rest}]
        if {abs([final_level [dict get $signals $pin]] - $rest) > 1e-9} {
            error "a $kind run needs $pin to rest at [number $rest] V when the pulse starts"
        }
        foreach pulse_edge [pulse_edges $rest $far $middle $value $constrained_ramp] {
            set signals [add_edge $signals $pin {*}$pulse_edge]
        }
        set sources [signal_sources $signals]

        # A clock pulse captures on its rising edge and a reset pulse acts on
        # its falling one. The search for the crossing starts after the
        # preparation, which has edges of its own.
        set pulse_start [expr {$middle - $constrained_ramp / 2.0 - 1e-12}]
        if {$pin eq $clock} {
            set reference_edge rise
            set reference_after [expr {$high ? $pulse_start : $middle}]
        } else {
            set reference_edge fall
            set reference_after $pulse_start
        }
        set last [expr {$middle + $value + $constrained_ramp}]
        set watch [expr {$middle - $constrained_ramp / 2.0}]
        set timing [dict create reference_pin $pin reference_edge $reference_edge reference_after $reference_after]
    } else {
        # The related clock edge and the constrained edge around it
        set related_ramp [ramp_time $related $thresholds]
        if {[dict get $settings before]} {
            set clock_middle [expr {$ready + max($related_ramp / 2.0, $value + $constrained_ramp / 2.0)}]
            set pin_middle [expr {$clock_middle - $value}]
        } else {
            set clock_middle [expr {$ready + max($related_ramp / 2.0, $constrained_ramp / 2.0 - $value)}]
            set pin_middle [expr {$clock_middle + $value}]
        }
        set signals [add_edge $signals $clock [expr {$clock_middle - $related_ramp / 2.0}] $related_ramp $vdd]
        set signals [add_edge $signals $pin [expr {$pin_middle - $constrained_ramp / 2.0}] $constrained_ramp [expr {$high ? $vdd : 0.0}]]
        set sources [signal_sources $signals]
        set last [expr {max($clock_middle + $related_ramp / 2.0, $pin_middle + $constrained_ramp / 2.0)}]
        set watch [expr {min($clock_middle - $related_ramp / 2.0, $pin_middle - $constrained_ramp / 2.0)}]
        set timing [dict create reference_pin $clock reference_edge rise reference_after [expr {$clock_middle - $related_ramp / 2.0 - 1e-12}]]
    }

    set farads [expr {[lindex $loads 0] * 1e-12}]
    set stop [flop_stop $corner $last [lindex $loads 0]]
    set run [dict create sources $sources loads [same_loads $model $farads] stop $stop file $file initial $initial]
    set check [dict merge $timing [dict create captured $captured watch $watch criterion [dict get $settings criterion] \
        value $value stop $stop file $file start $start]]
    return [list $run $check]
}

# Pass criteria
#
# Where the output must switch, Q crosses 50 % toward the captured value
# no more than the push-out later than in the relaxed run, and Q and Q_N
# end within the state margin of their rails. Where it must not switch,
# neither output leaves its rail by more than the glitch margin from the
# first probe edge on, and both end on the right rails.
proc newt::char::final_state {times q q_n captured vdd} {
    variable state_margin
    set q_rail [expr {$captured ? $vdd : 0.0}]
    set q_n_rail [expr {$vdd - $q_rail}]
    set q_end [lindex $q end]
    set q_n_end [lindex $q_n end]
    if {abs($q_end - $q_rail) > $state_margin * $vdd} {
        return "Q ends at [format %.3f $q_end] V, not within [format %.0f [expr {$state_margin * 100}]] % of VDD of [format %.2f $q_rail] V"
    }
    if {abs($q_n_end - $q_n_rail) > $state_margin * $vdd} {
        return "Q_N ends at [format %.3f $q_n_end] V, not within [format %.0f [expr {$state_margin * 100}]] % of VDD of [format %.2f $q_n_rail] V"
    }
    return ""
}

proc newt::char::must_switch {times reference q q_n captured vdd from delay_limit} {
    set edge [expr {$captured ? "rise" : "fall"}]
    if {[catch {crossing $times $q [expr {$vdd / 2.0}] $edge $from} at]} {
        return [list 0 "Q never [expr {$captured ? "rises" : "falls"}] through VDD/2"]
    }
    set delay [expr {$at - $reference}]
    if {$delay_limit ne "" && $delay > $delay_limit} {
        return [list 0 "Q crosses VDD/2 [format %.1f [expr {$delay * 1e12}]] ps after the edge, past the limit of [format %.1f [expr {$delay_limit * 1e12}]] ps"]
    }
    set wrong [final_state $times $q $q_n $captured $vdd]
    if {$wrong ne ""} {
        return [list 0 $wrong]
    }
    return [list 1 [format "Q after %.1f ps" [expr {$delay * 1e12}]]]
}

proc newt::char::must_keep {times q q_n captured vdd from} {
    variable glitch_margin
    set q_rail [expr {$captured ? $vdd : 0.0}]
    set q_n_rail [expr {$vdd - $q_rail}]
    set worst 0.0
    set worst_name Q
    foreach time $times q_value $q q_n_value $q_n {
        if {$time < $from} {
            continue
        }
        foreach name {Q Q_N} value [list $q_value $q_n_value] rail [list $q_rail $q_n_rail] {
            set away [expr {abs($value - $rail)}]
            if {$away > $worst} {
                set worst $away
                set worst_name $name
            }
        }
    }
    if {$worst > $glitch_margin * $vdd} {
        return [list 0 "$worst_name moves [format %.3f $worst] V from its rail, past [format %.0f [expr {$glitch_margin * 100}]] % of VDD"]
    }
    set wrong [final_state $times $q $q_n $captured $vdd]
    if {$wrong ne ""} {
        return [list 0 $wrong]
    }
    return [list 1 [format "glitch %.3f V" $worst]]
}

# Reference crossing of the related pin and the output delay after it
proc newt::char::reference_time {waveform check vdd} {
    set times [dict get $waveform time]
    set values [dict get $waveform v([string tolower [dict get $check reference_pin]])]
    return [crossing $times $values [expr {$vdd / 2.0}] [dict get $check reference_edge] [dict get $check reference_after]]
}

proc newt::char::judge {model corner check delay_limit} {
    set vdd [dict get $corner vdd]
    set waveform [read_waveform [dict get $check file] [waveform_names $model]]
    set times [dict get $waveform time]
    if {[lindex $times end] < 0.999 * [dict get $check stop]} {
        error "[dict get $check file] ends at [lindex $times end] s, before the run's stop time [dict get $check stop] s"
    }
    set q [dict get $waveform v([string tolower [dict get $model q]])]
    set q_n [dict get $waveform v([string tolower [dict get $model q_n]])]
    set captured [dict get $check captured]
    if {[dict get $check criterion] eq "keep"} {
        return [must_keep $times $q $q_n $captured $vdd [dict get $check watch]]
    }
    set reference [reference_time $waveform $check $vdd]
    return [must_switch $times $reference $q $q_n $captured $vdd $reference $delay_limit]
}

# Relaxed delay of a switching kind, for the push-out limit
proc newt::char::relaxed_delay {model corner check} {
    set vdd [dict get $corner vdd]
    set waveform [read_waveform [dict get $check file] [waveform_names $model]]
    set times [dict get $waveform time]
    set reference [reference_time $waveform $check $vdd]
    set q [dict get $waveform v([string tolower [dict get $model q]])]
    set q_n [dict get $waveform v([string tolower [dict get $model q_n]])]
    lassign [must_switch $times $reference $q $q_n [dict get $check captured] $vdd $reference ""] passed reason
    if {!$passed} {
        error "[dict get $check file]: the relaxed run fails: $reason"
    }
    set edge [expr {[dict get $check captured] ? "rise" : "fall"}]
    return [expr {[crossing $times $q [expr {$vdd / 2.0}] $edge $reference] - $reference}]
}

# Relaxed value of each kind, far enough from the related edge to play no part
proc newt::char::relaxed_value {kind constrained related thresholds} {
    set ramps [expr {[ramp_time $constrained $thresholds] + [ramp_time $related $thresholds]}]
    switch -glob -- $kind {
        width_* {return [expr {2.0e-9 + $ramps}]}
        removal {return [expr {1.5e-9 + $ramps}]}
        default {return [expr {1.0e-9 + $ramps}]}
    }
}

# Constraint searches
#
# A search finds the least value at which a probe passes, for a criterion
# that passes at every larger value. Each step tries several values at once.
# Until a failing and a passing value are both known it reaches further out,
# and then it divides the bracket between them. The result is the passing
# end of a bracket no wider than the resolution.
proc newt::char::search_new {start half_width {floor ""}} {
    variable search_probes
    if {$half_width <= 0} {
        error "a search needs a positive half width, not $half_width"
    }
    if {$floor ne "" && $start - $half_width <= $floor} {
        set half_width [expr {($start - $floor) / 2.0}]
        if {$half_width <= 0} {
            error "a search starting at [number $start] s lies at or below its floor of [number $floor] s"
        }
    }
    set probes {}
    for {set k 0} {$k < $search_probes} {incr k} {
        lappend probes [expr {$start - $half_width + 2.0 * $half_width * $k / ($search_probes - 1)}]
    }
    return [dict create fail "" pass "" step $half_width probes $probes runs 0 trail {} floor $floor]
}

proc newt::char::search_done {search} {
    set fail [dict get $search fail]
    set pass [dict get $search pass]
    return [expr {$fail ne "" && $pass ne "" && $pass - $fail <= [search_width $pass]}]
}

# Widest bracket that closes a search with this passing end
proc newt::char::search_width {pass} {
    variable search_resolution
    variable search_rule
    variable search_margin
    set allowed [expr {max([dict get $search_rule share] * abs($pass), [dict get $search_rule floor])}]
    return [expr {min($search_resolution, $search_margin * $allowed)}]
}

proc newt::char::search_update {search results} {
    variable search_probes
    variable search_runs_max
    variable search_limit
    set probes [dict get $search probes]
    if {[llength $results] != [llength $probes]} {
        error "a search step tried [llength $probes] values but got [llength $results] results"
    }
    dict incr search runs
    foreach value $probes passed $results {
        dict lappend search trail [list $value $passed]
    }

    # Bracket from every value tried so far
    # A pass below a failure makes the criterion not monotonic there, so
    # the result keeps to the values above the highest failure.
    set fail ""
    foreach entry [dict get $search trail] {
        lassign $entry value passed
        if {!$passed && ($fail eq "" || $value > $fail)} {
            set fail $value
        }
    }
    set pass ""
    foreach entry [dict get $search trail] {
        lassign $entry value passed
        if {$passed && ($fail eq "" || $value > $fail) && ($pass eq "" || $value < $pass)} {
            set pass $value
        }
    }
    dict set search fail $fail
    dict set search pass $pass

    if {[search_done $search]} {
        dict set search probes {}
        return $search
    }
    if {[dict get $search runs] >= $search_runs_max} {
        error "no bracket of the constraint within [dict get $search runs] runs (values tried: [search_trail_text $search])"
    }

    # Next values
    set step [dict get $search step]
    set next {}
    if {$fail eq "" && $pass eq ""} {
        error "a search step gave no result"
    } elseif {$fail eq ""} {
        # Below a floor, such as zero for a pulse width, the reach halves toward it
        set floor [dict get $search floor]
        if {$pass <= -$search_limit || ($floor ne "" && $pass - $floor <= [search_width $pass])} {
            error "the constraint passes at every value tried, down to [number $pass] s, so the bracket never changes sign (values tried: [search_trail_text $search])"
        }
        set share 0.5
        foreach k {1 2 4 8} {
            set value [expr {max($pass - $step * $k, -$search_limit)}]
            if {$floor ne "" && $value <= $floor} {
                set value [expr {$floor + ($pass - $floor) * $share}]
                set share [expr {$share / 4.0}]
            }
            if {$value ni $next} {
                lappend next $value
            }
        }
        dict set search step [expr {$step * 8}]
    } elseif {$pass eq ""} {
        if {$fail >= $search_limit} {
            error "the constraint fails at every value tried, up to [number $fail] s, so the bracket never changes sign (values tried: [search_trail_text $search])"
        }
        foreach k {1 2 4 8} {
            set value [expr {min($fail + $step * $k, $search_limit)}]
            if {$value ni $next} {
                lappend next $value
            }
        }
        dict set search step [expr {$step * 8}]
    } else {
        for {set k 1} {$k <= $search_probes} {incr k} {
            lappend next [expr {$fail + ($pass - $fail) * $k / ($search_probes + 1.0)}]
        }
    }
    dict set search probes $next
    return $search
}

proc newt::char::search_trail_text {search} {
    return [join [lmap entry [lsort -real -index 0 [dict get $search trail]] {
        lassign $entry value passed
        format "%.1f ps %s" [expr {$value * 1e12}] [expr {$passed ? "passes" : "fails"}]
    }] ", "]
}

# Starts of a search step
#
# A search steps from the first start alone. Once its bracket closes, the
# passing end runs from the other starts, unless it already passed from all
# of them, and is taken only if it passes there too. A passing end that
# fails there counts as a failure, and from then on every step of that
# point runs from all starts. A step is its starts and the values it tries.
proc newt::char::step_plan {search everywhere} {
    variable constraint_starts
    if {[search_done $search]} {
        return [list [lrange $constraint_starts 1 end] [list [dict get $search pass]]]
    }
    if {$everywhere} {
        return [list $constraint_starts [dict get $search probes]]
    }
    return [list [lrange $constraint_starts 0 0] [dict get $search probes]]
}

# The search after a step, whether every start runs from now on, the values
# that passed from every start, and whether the point is closed
proc newt::char::step_after {search everywhere confirmed starts values results} {
    variable constraint_starts
    if {[search_done $search]} {
        if {[llength $values] != 1 || [lindex $values 0] != [dict get $search pass]} {
            error "a check of a closed search must try its passing end alone, not \"$values\""
        }
        if {[lindex $results 0]} {
            lappend confirmed [dict get $search pass]
        } else {
            dict set search probes $values
            set search [search_update $search $results]
            set everywhere 1
        }
    } else {
        set search [search_update $search $results]
        if {[llength $starts] == [llength $constraint_starts]} {
            foreach value $values passed $results {
                if {$passed} {
                    lappend confirmed $value
                }
            }
        }
    }
    set closed [expr {[search_done $search] && [dict get $search pass] in $confirmed}]
    return [list $search $everywhere $confirmed $closed]
}

# Verdict of each probe of a step
#
# Each verdict is a probe's index, its start, whether it passed and why. A
# probe passes only where it passes from every start of the step, and the
# reasons of all of them are kept for the log.
proc newt::char::probe_results {count starts verdicts} {
    set found {}
    foreach verdict $verdicts {
        lassign $verdict index start passed reason
        if {![string is integer -strict $index] || $index < 0 || $index >= $count || $start ni $starts} {
            error "a verdict for probe \"$index\" from start \"$start\" belongs to no probe of the step"
        }
        if {[dict exists $found $index $start]} {
            error "probe $index has two verdicts from the $start start"
        }
        dict set found $index $start [list $passed $reason]
    }
    set results {}
    set reasons {}
    for {set index 0} {$index < $count} {incr index} {
        set passed 1
        set words {}
        foreach start $starts {
            if {![dict exists $found $index $start]} {
                error "probe $index has no verdict from the $start start"
            }
            lassign [dict get $found $index $start] one reason
            set passed [expr {$passed && $one}]
            lappend words "$start: $reason"
        }
        lappend results $passed
        lappend reasons [join $words "; "]
    }
    return [list $results $reasons]
}

# Table points in search order, each with its seed
#
# A seed is a sum of results already found, each with its weight, and the
# half width of the first step. A row's first point starts from the row
# above, the first row's points from the point before, and every other
# point from the point before plus the step that the row above took there.
proc newt::char::search_order {kind} {
    variable constraint_slews
    set count [llength $constraint_slews]
    set points {}
    if {[string match width_* $kind]} {
        for {set i 0} {$i < $count} {incr i} {
            set seed [expr {$i == 0 ? {{} 0.1e-9} : [list [list [list [expr {$i - 1}] 0] 1.0] 0.1e-9]}]
            lappend points [list $i 0] $seed
        }
        return $points
    }
    for {set i 0} {$i < $count} {incr i} {
        for {set j 0} {$j < $count} {incr j} {
            set left [list $i [expr {$j - 1}]]
            set up [list [expr {$i - 1}] $j]
            set corner [list [expr {$i - 1}] [expr {$j - 1}]]
            if {$i == 0 && $j == 0} {
                set seed {{} 0.1e-9}
            } elseif {$i == 0} {
                set seed [list [list $left 1.0] 0.05e-9]
            } elseif {$j == 0} {
                set seed [list [list $up 1.0] 0.1e-9]
            } else {
                set seed [list [list $left 1.0 $up 1.0 $corner -1.0] 0.025e-9]
            }
            lappend points [list $i $j] $seed
        }
    }
    return $points
}

# Table points of every constraint kind times the starts, the least number
# of runs the searches take
proc newt::char::flop_search_points {} {
    variable constraint_kinds
    variable constraint_starts
    set points 0
    foreach kind [dict keys $constraint_kinds] {
        incr points [expr {[llength [search_order $kind]] / 2}]
    }
    return [expr {$points * [llength $constraint_starts]}]
}
