lappend auto_path [file join [file dirname [file dirname [file normalize [info script]]]] char]
package require newt::ngspice
package require newt::liberty
package require newt::char

namespace eval newt::strike {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable cell newt_dfrbp_1

    # Pulse of collected charge
    variable charge 100e-15
    variable tau_rise 10e-12
    variable tau_fall 100e-12

    # Clock phases, each long enough for a mid-phase strike to recover at ss
    variable phase 3e-9
    variable release 0.1e-9
    variable start 1.5e-9

    # Output load, as for the plan's combinational strikes
    variable load 5e-15

    # A struck node further than this outside the rails has lost the
    # junctions that clamp it, so the run is an error and not a figure.
    variable excursion_limit 2.0

    # A struck node has recovered once it stays within this share of VDD of its level
    variable recovery_band 0.10

    # Deck size and solver
    variable cases_per_deck 12
    variable step 20e-12
    variable options "method=gear reltol=1e-4"

    # Runs a corner, the decks of 96 mid-phase cases and of 192 cases
    # before an edge, in groups of cases_per_deck of one clock phase
    variable runs 26
}

# Environment from signoff
proc newt::strike::environment {} {
    set settings {}
    foreach {key name} {corner SIGNOFF_CORNER vdd SIGNOFF_VDD header SIGNOFF_HEADER netlist SIGNOFF_NETLIST dir SIGNOFF_DIR} {
        if {![info exists ::env($name)] || $::env($name) eq ""} {
            error "$name is not set; the bench runs under signoff, which sets it"
        }
        dict set settings $key $::env($name)
    }
    if {![newt::ngspice::is_number [dict get $settings vdd]] || [dict get $settings vdd] <= 0} {
        error "SIGNOFF_VDD \"[dict get $settings vdd]\" is not a positive voltage"
    }
    foreach key {header netlist} {
        if {![file readable [dict get $settings $key]]} {
            error "the $key file [dict get $settings $key] is missing"
        }
    }
    if {![file isdirectory [dict get $settings dir]]} {
        error "SIGNOFF_DIR [dict get $settings dir] is not a folder"
    }
    return $settings
}

# Storage labels of the cell, from the template
proc newt::strike::labels {cell} {
    variable root
    # The template names its own namespace, so it is read at the top level.
    set template [uplevel #0 [list source [file join $root tech template.tcl]]]
    if {![dict exists $template storage_labels $cell]} {
        error "tech/template.tcl names no storage labels for $cell"
    }
    set labels [dict get $template storage_labels $cell]
    foreach label $labels {
        if {![regexp {^[ms][1-4]$} $label]} {
            error "storage label \"$label\" of $cell is not a master or slave DICE node m1 to s4"
        }
    }
    return $labels
}

# Ports of the cell's subcircuit, and every storage label present as a net
proc newt::strike::netlist_ports {file cell labels} {
    set fh [open $file]
    set text [read $fh]
    close $fh
    set ports ""
    foreach line [split $text \n] {
        if {[regexp -nocase "^\\s*\\.subckt\\s+$cell\\s+(.*)\$" $line -> rest]} {
            set ports [regexp -all -inline {\S+} $rest]
        }
    }
    if {$ports eq ""} {
        error "netlist $file holds no subcircuit $cell"
    }
    set expected {CLK D RESET_B Q Q_N VDD VSS}
    if {[lsort [string toupper $ports]] ne [lsort $expected]} {
        error "subcircuit $cell in $file has ports \"$ports\", expected [join $expected { }] in any order"
    }
    set nets {}
    foreach line [split $text \n] {
        if {[regexp {^\s*[xXcCmMrR]} $line]} {
            foreach word [lrange [regexp -all -inline {\S+} $line] 1 end] {
                dict set nets [string tolower $word] 1
            }
        }
    }
    foreach label $labels {
        if {![dict exists $nets $label]} {
            error "netlist $file has no net $label, so its storage labels did not survive extraction"
        }
    }
    return $ports
}

# Setup time of D to the rising clock at the middle table point, in s
#
# Where the rising and falling constraints differ we take the longer. The
# Liberty holds no constraint at the falling edge, where the slave closes,
# so strikes before either edge take this one.
proc newt::strike::setup_time {library cell} {
    set pin [newt::liberty::pin [newt::liberty::cell $library $cell] D]
    set found {}
    foreach timing [newt::liberty::timings $pin CLK] {
        if {[newt::liberty::attribute $timing timing_type ""] ne "setup_rising"} {
            continue
        }
        foreach type {rise_constraint fall_constraint} {
            set values [dict get [newt::liberty::table $timing $type] values]
            set row [lindex $values [expr {[llength $values] / 2}]]
            lappend found [lindex $row [expr {[llength $row] / 2}]]
        }
    }
    if {[llength $found] == 0} {
        error "the Liberty gives $cell no setup_rising constraint of D to CLK"
    }
    return [expr {[tcl::mathfunc::max {*}$found] * 1e-9}]
}

# Full input ramp of the first constraint slew, between the Liberty's slew
# thresholds. A fast clock ends each phase sharply, so that the latch that
# holds is read before the other one starts to write it.
proc newt::strike::input_ramp {library} {
    set lower [newt::liberty::attribute $library slew_lower_threshold_pct_rise]
    set upper [newt::liberty::attribute $library slew_upper_threshold_pct_rise]
    set slew [lindex $newt::char::constraint_slews 0]
    return [newt::char::ramp_time $slew [dict create slew_lower $lower slew_upper $upper]]
}

# Cases
#
# A case strikes one node one way in one clock phase and state, at one of
# three times. With the clock low the master follows D while the slave
# holds Q, so all four pairs of bits occur. With the clock high the slave
# follows the master, so both hold one bit.
proc newt::strike::cases {labels times} {
    set cases {}
    foreach time $times {
        foreach phase {low high} {
            set states [expr {$phase eq "low" ? {{0 0} {0 1} {1 0} {1 1}} : {{0 0} {1 1}}}]
            foreach node $labels {
                foreach direction {up down} {
                    foreach state $states {
                        lassign $state slave master
                        lappend cases [dict create node $node direction $direction phase $phase \
                            slave $slave master $master time $time]
                    }
                }
            }
        }
    }
    return $cases
}

proc newt::strike::case_key {case} {
    return [list [dict get $case node] [dict get $case direction] [dict get $case phase] \
        [dict get $case slave] [dict get $case master]]
}

proc newt::strike::case_text {case} {
    return [format "%s %s, clock %s, slave %d master %d, %s" [dict get $case node] [dict get $case direction] \
        [dict get $case phase] [dict get $case slave] [dict get $case master] [dict get $case time]]
}

proc newt::strike::latch {node} {
    return [expr {[string index $node 0] eq "m" ? "master" : "slave"}]
}

# Level of a storage node, 0 or 1, in a latch that holds bit: nodes 1 and 3
# hold the bit itself
proc newt::strike::node_level {node bit} {
    return [expr {[string index $node end] % 2 ? $bit : !$bit}]
}

# Written level of a storage node in the case's state
proc newt::strike::written {node case} {
    return [node_level $node [dict get $case [latch $node]]]
}

# Cases in groups of one clock phase, the order in which decks hold them
proc newt::strike::groups {cases} {
    variable cases_per_deck
    set groups {}
    foreach phase {low high} {
        set group {}
        foreach case $cases {
            if {[dict get $case phase] ne $phase} {
                continue
            }
            lappend group $case
            if {[llength $group] == $cases_per_deck} {
                lappend groups $group
                set group {}
            }
        }
        if {[llength $group]} {
            lappend groups $group
        }
    }
    return $groups
}

# Timeline of one deck
#
# Each case takes four clock phases. A clock-low case writes the slave's bit
# through the master, moves D to the master's bit, strikes in the next low
# phase and reads Q in the high phase after it. A clock-high case writes the
# master, strikes in the high phase that follows and reads Q in the low
# phase after it. Every case rewrites both latches from D before its strike,
# so a flip in one case cannot carry into the next. D moves only in the
# middle of a high phase.
proc newt::strike::timeline {cases vdd ramp setup} {
    variable phase
    variable release
    variable start

    set phases {}
    set struck {}
    foreach case $cases {
        set first [llength $phases]
        if {[dict get $case phase] eq "low"} {
            lappend phases [list 0 [dict get $case slave]] {1 ""} [list 0 [dict get $case master]] {1 ""}
        } else {
            lappend phases {1 ""} [list 0 [dict get $case master]] {1 ""} {0 ""}
        }
        lappend struck [expr {$first + 2}]
    }

    # Clock and data
    set clock_level 0
    set clock_edges {}
    set data_level ""
    set data_edges {}
    set index 0
    foreach entry $phases {
        lassign $entry clock data
        set begin [expr {$start + $index * $phase}]
        if {$clock != $clock_level} {
            lappend clock_edges [list [expr {$begin - $ramp / 2.0}] $ramp [expr {$clock ? $vdd : 0.0}]]
            set clock_level $clock
        }
        if {$data ne ""} {
            if {$data_level eq ""} {
                set data_initial $data
            } elseif {$data != $data_level} {
                set middle [expr {$begin - $phase / 2.0}]
                lappend data_edges [list [expr {$middle - $ramp / 2.0}] $ramp [expr {$data ? $vdd : 0.0}]]
            }
            set data_level $data
        }
        incr index
    }
    set sources [dict create \
        clk [newt::char::signal_points 0.0 $clock_edges] \
        d [newt::char::signal_points [expr {$data_initial ? $vdd : 0.0}] $data_edges] \
        reset_b [newt::char::signal_points 0.0 [list [list $release $ramp $vdd]]]]

    # Strike and check times
    set windows {}
    foreach case $cases index $struck {
        set begin [expr {$start + $index * $phase}]
        set end [expr {$begin + $phase}]
        set middle [expr {$begin + $phase / 2.0}]
        switch -- [dict get $case time] {
            mid {
                set at $middle
            }
            edge {
                # A node that never came back has no recovery time to take
                # off, and one that takes longer than half the phase would be
                # struck before the middle, which the mid-phase case covers.
                set recovery [dict get $case recovery]
                set at [expr {$end - $setup - ($recovery eq "" ? 0.0 : $recovery)}]
                set at [expr {max($at, $middle)}]
            }
            setup {
                # The edge time above brings the node back within the
                # recovery band just as the setup window opens, about 0.11 V
                # off its level at ss, so it cannot show a disturbed node
                # being captured. Each case is also struck at the edge less
                # the setup time alone.
                set at [expr {$end - $setup}]
            }
            default {
                error "unknown strike time \"[dict get $case time]\""
            }
        }
        if {$at >= $end - $ramp / 2.0} {
            error [format "%s strikes at %.4g s, after its phase ends at %.4g s" [case_text $case] $at [expr {$end - $ramp / 2.0}]]
        }
        lappend windows [dict create strike $at begin $begin end $end capture [expr {$end - $setup}] \
            phase_check [expr {$end - $ramp / 2.0}] next_check [expr {$end + $phase - $ramp / 2.0}]]
    }
    set stop [expr {$start + [llength $phases] * $phase}]
    return [dict create sources $sources windows $windows stop $stop]
}

# Strike source: EXP gives (V2-V1)(exp(-t/tau2) - exp(-t/tau1)) after its
# delay, whose integral is (V2-V1)(tau2 - tau1).
proc newt::strike::peak_current {} {
    variable charge
    variable tau_rise
    variable tau_fall
    return [expr {$charge / ($tau_fall - $tau_rise)}]
}

proc newt::strike::strike_source {name node direction at} {
    variable tau_rise
    variable tau_fall
    set sign [dict get {up 1 down -1} $direction]
    set peak [expr {$sign * [peak_current]}]
    set at [format %.10g $at]
    return "$name 0 $node exp(0 [format %.10g $peak] $at [format %.10g $tau_rise] $at [format %.10g $tau_fall])"
}

proc newt::strike::vectors {labels} {
    return [concat {v(clk) v(d) v(q) v(q_n)} [lmap label $labels {string cat "v(xcell." $label ")"}]]
}

proc newt::strike::deck {title settings ports labels cases timeline} {
    variable cell
    variable load
    variable step
    variable options
    set vdd [dict get $settings vdd]
    set lines [list "* $title" \
        ".include \"[file normalize [dict get $settings header]]\"" \
        ".include \"[file normalize [dict get $settings netlist]]\"" \
        "xcell [string tolower [join $ports { }]] $cell" \
        "vvdd vdd 0 $vdd" "vvss vss 0 0" \
        "cq q 0 [format %.10g $load]" "cq_n q_n 0 [format %.10g $load]"]
    dict for {input points} [dict get $timeline sources] {
        lappend lines "v$input $input 0 pwl([join [lmap value $points {format %.10g $value}] { }])"
    }
    set index 0
    foreach case $cases window [dict get $timeline windows] {
        incr index
        lappend lines [strike_source istrike$index xcell.[dict get $case node] [dict get $case direction] [dict get $window strike]]
    }
    set vectors [vectors $labels]
    lappend lines ".option $options" .control "set wr_singlescale" "set wr_vecnames" "save [join $vectors { }]" \
        "tran [format %.10g $step] [format %.10g [dict get $timeline stop]]" \
        "wrdata strike.txt [join $vectors { }]" quit .endc .end
    return "[join $lines \n]\n"
}

# Judging
#
# A strike flips the bit when the cell holds a wrong bit once the strike has
# passed. After the next clock edge both latches hold the master's bit, so Q,
# Q_N and all eight storage nodes are read there. A strike that leaves its
# node the whole recovery time before the closing edge, in the middle of the
# phase or at the edge less setup and recovery, is also read at the end of
# its phase, on Q, Q_N and the four nodes of the struck latch. A strike at the
# edge less the setup time alone is not read there, because its pulse is
# still flowing when the phase ends. The end of a phase is the start of the
# clock ramp that closes it, and a reading is wrong on the far side of VDD/2.
proc newt::strike::wrong_side {value level vdd} {
    set half [expr {$vdd / 2.0}]
    return [expr {$level ? !($value > $half) : !($value < $half)}]
}

# Level of a storage node once both latches hold the master's bit
proc newt::strike::settled {node case} {
    return [node_level $node [dict get $case master]]
}

proc newt::strike::checks {case window} {
    set node [dict get $case node]
    set slave [dict get $case slave]
    set master [dict get $case master]
    set at [dict get $window phase_check]
    set next [dict get $window next_check]
    set checks {}
    if {[dict get $case time] ne "setup"} {
        set when "at the end of the phase"
        lappend checks [list $at Q v(q) $slave $when] [list $at Q_N v(q_n) [expr {!$slave}] $when]
        foreach index {1 2 3 4} {
            set other [string index $node 0]$index
            lappend checks [list $at $other v(xcell.$other) [written $other $case] $when]
        }
    }
    set when "after the next clock edge"
    lappend checks [list $next Q v(q) $master $when] [list $next Q_N v(q_n) [expr {!$master}] $when]
    foreach latch {m s} {
        foreach index {1 2 3 4} {
            lappend checks [list $next $latch$index v(xcell.$latch$index) [settled $latch$index $case] $when]
        }
    }
    return $checks
}

proc newt::strike::verdict {case window waveform vdd} {
    set times [dict get $waveform time]
    set wrong {}
    foreach check [checks $case $window] {
        lassign $check at name vector level when
        if {![dict exists $waveform $vector]} {
            error "the waveform has no $vector to check $name"
        }
        set value [newt::char::value_at $times [dict get $waveform $vector] $at]
        if {[wrong_side $value $level $vdd]} {
            lappend wrong [format "%s at %.3f V %s, where %d is written" $name $value $when $level]
        }
    }
    return [list [expr {[llength $wrong] > 0}] [join $wrong ", "]]
}

# Points of a waveform from one time to another, the ends interpolated
proc newt::strike::window_points {times values from to} {
    if {$to < $from} {
        error "window from $from s to $to s runs backwards"
    }
    set points [list $from [newt::char::value_at $times $values $from]]
    foreach time $times value $values {
        if {$time > $from && $time < $to} {
            lappend points $time $value
        }
    }
    lappend points $to [newt::char::value_at $times $values $to]
    return $points
}

# Furthest excursion of a node outside the rails, as volts outside and the
# node's value there
proc newt::strike::excursion {times values from to vdd} {
    variable excursion_limit
    set worst ""
    foreach {time value} [window_points $times $values $from $to] {
        set outside [expr {max($value - $vdd, -$value, 0.0)}]
        if {$worst eq "" || $outside > $worst} {
            set worst $outside
            set worst_value $value
        }
    }
    if {$worst > $excursion_limit} {
        error [format "the struck node reaches %.3f V, %.3f V outside the rails, past the limit of %.1f V, so junctions that clamp it are missing from the netlist" \
            $worst_value $worst $excursion_limit]
    }
    return [list $worst $worst_value]
}

# Time from the strike until the node stays within the band about its
# written level: zero if it never leaves, empty if it is outside at the end
proc newt::strike::recovery_time {times values rail vdd from to} {
    variable recovery_band
    set band [expr {$recovery_band * $vdd}]
    set back $from
    set previous ""
    foreach {time value} [window_points $times $values $from $to] {
        if {abs($value - $rail) > $band} {
            set back ""
        } elseif {$back eq ""} {
            lassign $previous last_time last_value
            set edge [expr {$last_value > $rail ? $rail + $band : $rail - $band}]
            set back [expr {$last_time + ($time - $last_time) * ($edge - $last_value) / ($value - $last_value)}]
        }
        set previous [list $time $value]
    }
    if {$back eq ""} {
        return ""
    }
    return [expr {$back - $from}]
}

# Furthest value of a node in the strike's direction
proc newt::strike::extreme {times values from to direction} {
    set points [window_points $times $values $from $to]
    set extreme [lindex $points 1]
    foreach {time value} $points {
        if {$direction eq "up" ? $value > $extreme : $value < $extreme} {
            set extreme $value
        }
    }
    return $extreme
}

# One case read from its deck's waveform
proc newt::strike::judge {case window waveform vdd} {
    set node [dict get $case node]
    set vector v(xcell.$node)
    if {![dict exists $waveform $vector]} {
        error "the waveform has no $vector for the struck node"
    }
    set times [dict get $waveform time]
    set values [dict get $waveform $vector]
    set strike [dict get $window strike]
    set phase_check [dict get $window phase_check]
    excursion $times $values $strike [dict get $window next_check] $vdd
    set rail [expr {[written $node $case] ? $vdd : 0.0}]
    lassign [verdict $case $window $waveform $vdd] flipped reason
    return [dict create flipped $flipped reason $reason \
        peak [extreme $times $values $strike $phase_check [dict get $case direction]] \
        recovery [recovery_time $times $values $rail $vdd $strike $phase_check] \
        capture [expr {abs([newt::char::value_at $times $values [dict get $window capture]] - $rail)}]]
}

proc newt::strike::result_text {case window result} {
    set text "[case_text $case] at [format %.3f [expr {[dict get $window strike] * 1e9}]] ns"
    if {[dict get $result flipped]} {
        return [format "%s: FLIPPED, peak %.3f V, %s" $text [dict get $result peak] [dict get $result reason]]
    }
    set recovery [dict get $result recovery]
    set back [expr {$recovery eq "" ? "not back within the band by the end of the phase" \
        : [format "back in %.0f ps" [expr {$recovery * 1e12}]]}]
    set text [format "%s: held, peak %.3f V, %s" $text [dict get $result peak] $back]
    if {[dict get $case time] eq "edge"} {
        append text [format ", %.3f V off its level at the edge less the setup time" [dict get $result capture]]
    }
    return $text
}

# Decks
proc newt::strike::plan_decks {kind groups settings ports labels ramp setup} {
    set vdd [dict get $settings vdd]
    set jobs {}
    set plans {}
    set index 0
    foreach group $groups {
        incr index
        set phase [dict get [lindex $group 0] phase]
        set name [format "%s_%s_%02d" $kind $phase $index]
        set folder [file join [dict get $settings dir] $name]
        set timeline [timeline $group $vdd $ramp $setup]
        set title "newt_dfrbp_1 strikes, $kind deck $index, clock $phase, at [dict get $settings corner]"
        lappend jobs $folder [deck $title $settings $ports $labels $group $timeline]
        lappend plans [dict create folder $folder cases $group windows [dict get $timeline windows] \
            stop [dict get $timeline stop]]
    }
    return [list $jobs $plans]
}

proc newt::strike::judge_deck {plan labels vdd} {
    set file [file join [dict get $plan folder] strike.txt]
    set waveform [newt::char::read_waveform $file [vectors $labels]]
    set end [lindex [dict get $waveform time] end]
    if {$end < 0.999 * [dict get $plan stop]} {
        error "$file ends at $end s, before the run's stop time [dict get $plan stop] s"
    }
    set results {}
    foreach case [dict get $plan cases] window [dict get $plan windows] {
        if {[catch {judge $case $window $waveform $vdd} result]} {
            error "$file, [case_text $case]: $result"
        }
        lappend results $result
    }
    # The waveforms run to megabytes, and the decks stay for reading.
    file delete $file
    return $results
}

proc newt::strike::run_decks {kind jobs plans labels vdd} {
    set wall [clock milliseconds]
    set processor [newt::ngspice::child_seconds]
    newt::ngspice::run_batch $jobs
    set results {}
    foreach plan $plans {
        lappend results [judge_deck $plan $labels $vdd]
    }
    set wall [expr {([clock milliseconds] - $wall) / 1000.0}]
    set processor [expr {[newt::ngspice::child_seconds] - $processor}]
    set runs [llength $plans]
    set count [tcl::mathop::+ {*}[lmap plan $plans {llength [dict get $plan cases]}]]
    puts [format "%s decks: %d runs, %d cases, %.1f s wall, %.1f s processor, %.1f s processor a run" \
        $kind $runs $count $wall $processor [expr {$processor / $runs}]]
    return $results
}

# Run counts
#
# Each run is counted in a log of its own in the run folder, so that the
# count covers this corner alone. A caller's log gets the same number of
# lines under its stage, so that its total includes them.
proc newt::strike::own_run_log {dir} {
    set outer {}
    if {[info exists ::env(NEWT_RUN_LOG)] && $::env(NEWT_RUN_LOG) ne ""} {
        set outer [list $::env(NEWT_RUN_LOG) [newt::ngspice::stage]]
    }
    set log [file join $dir ngspice_runs.txt]
    file delete $log
    set ::env(NEWT_RUN_LOG) $log
    set ::env(NEWT_STAGE) dice_strike
    return $outer
}

proc newt::strike::pass_runs_on {outer} {
    if {![llength $outer]} {
        return
    }
    lassign $outer log stage
    set runs [newt::ngspice::count]
    file mkdir [file dirname $log]
    set fh [open $log {WRONLY APPEND CREAT}]
    for {set run 0} {$run < $runs} {incr run} {
        puts $fh $stage
    }
    close $fh
}

proc newt::strike::stated_runs {groups} {
    variable runs
    if {[llength $groups] != $runs} {
        error "the bench plans [llength $groups] decks a corner against its stated count of $runs"
    }
    return $runs
}

proc newt::strike::main {} {
    variable root
    variable cell
    set wall [clock milliseconds]
    set processor [newt::ngspice::child_seconds]
    set settings [environment]
    set vdd [dict get $settings vdd]
    set labels [labels $cell]
    set ports [netlist_ports [dict get $settings netlist] $cell $labels]

    # Setup time and input ramp from the corner's Liberty
    set corners [newt::char::spec_corners [file join $root spec newt.limits.toml]]
    set corner [newt::char::find_corner $corners [dict get $settings corner]]
    if {abs([dict get $corner vdd] - $vdd) > 1e-9} {
        error "SIGNOFF_VDD is $vdd V, but the Liberty of corner [dict get $corner name] is characterised at [dict get $corner vdd] V"
    }
    set liberty [file join $root [lindex [dict get $corner lib] 0]]
    set library [newt::liberty::read $liberty]
    if {[catch {setup_time $library $cell} setup]} {
        error "$liberty: $setup"
    }
    set ramp [input_ramp $library]
    puts [format "setup time %.1f ps from %s, input ramp %.1f ps" [expr {$setup * 1e12}] \
        [file tail $liberty] [expr {$ramp * 1e12}]]

    # Run count
    set mid_groups [groups [cases $labels mid]]
    set edge_groups [groups [cases $labels {edge setup}]]
    set outer [own_run_log [dict get $settings dir]]
    newt::ngspice::budget [stated_runs [concat $mid_groups $edge_groups]]

    set lines {}
    set flips 0
    try {
        # Mid-phase strikes, which give each node its recovery time
        lassign [plan_decks mid $mid_groups $settings $ports $labels $ramp $setup] jobs plans
        set recoveries {}
        foreach plan $plans results [run_decks mid $jobs $plans $labels $vdd] {
            foreach case [dict get $plan cases] window [dict get $plan windows] result $results {
                lappend lines [result_text $case $window $result]
                incr flips [dict get $result flipped]
                set recovery [expr {[dict get $result flipped] ? "" : [dict get $result recovery]}]
                dict set recoveries [case_key $case] $recovery
            }
        }

        # Strikes before the closing edge
        set edge_groups [lmap group $edge_groups {
            lmap case $group {dict set case recovery [dict get $recoveries [case_key $case]]}
        }]
        lassign [plan_decks edge $edge_groups $settings $ports $labels $ramp $setup] jobs plans
        foreach plan $plans results [run_decks edge $jobs $plans $labels $vdd] {
            foreach case [dict get $plan cases] window [dict get $plan windows] result $results {
                lappend lines [result_text $case $window $result]
                incr flips [dict get $result flipped]
            }
        }
    } finally {
        pass_runs_on $outer
    }

    foreach line $lines {
        puts $line
    }
    lassign [newt::ngspice::allowance] used allowed
    puts [format "%d ngspice runs of a stated %d, %.1f s wall and %.1f s processor in all" $used $allowed \
        [expr {([clock milliseconds] - $wall) / 1000.0}] [expr {[newt::ngspice::child_seconds] - $processor}]]
    puts "flips = $flips"
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {newt::strike::main} message]} {
        puts stderr "dice_strike: $message"
        exit 1
    }
}
