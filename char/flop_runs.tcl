namespace eval newt::char {
    # Quiet time in each state of the leakage run
    variable leakage_dwell 5e-9

    # Most supply current of a cell at rest, about ten times its leakage at ss
    variable quiet_current 1e-6
}

# Fixed runs of a flip-flop at one corner
#
# Clock to output: one deck per clock slew, capturing 1 and 0 at every load.
# Reset to output: one deck per reset slew, with the clock and the data low
# and high at every load. Edges that move no output: one deck for the clock, one for
# data with the clock low and one with it high, and one for the reset, each
# over every slew at the first load. Leakage: one operating point of every state.
proc newt::char::flop_plan {model corner netlist folder thresholds} {
    variable slews
    variable loads
    variable flop_times
    set vdd [dict get $corner vdd]
    set cell [dict get $model name]
    set clock [dict get $model clock]
    set data [dict get $model data]
    set clear [dict get $model clear]
    set jobs {}
    set measures {}

    # Clock and reset arcs
    # A clock run's side is the value it captures, and a reset run's the
    # levels of CLK and D while Q is cleared.
    foreach {pin name sides} [list $clock clock {1 0} $clear clear {{0 0} {0 1} {1 0} {1 1}}] {
        for {set i 0} {$i < [llength $slews]} {incr i} {
            set run_folder [file join $folder ${name}_slew$i]
            set duration [ramp_time [lindex $slews $i] $thresholds]
            set runs {}
            for {set j 0} {$j < [llength $loads]} {incr j} {
                set farads [expr {[lindex $loads $j] * 1e-12}]
                set shift [flop_shift $corner [lindex $loads $j]]
                set ready [expr {[dict get $flop_times ready] + $shift}]
                set stop [flop_stop $corner [expr {$ready + $duration}] [lindex $loads $j]]
                foreach side $sides {
                    if {$name eq "clock"} {
                        # side is the captured value
                        set signals [flop_prepare $model $vdd $thresholds [expr {!$side}] 0 $side 0 $shift]
                        set signals [add_edge $signals $clock $ready $duration $vdd]
                        set captured $side
                        set edge rise
                    } else {
                        lassign $side clock_level data_level
                        set signals [flop_prepare $model $vdd $thresholds 1 $clock_level $data_level 0 $shift]
                        set signals [add_edge $signals $clear $ready $duration 0.0]
                        set captured 0
                        set edge fall
                    }
                    set file load${j}_side[join $side ""].txt
                    lappend runs [dict create sources [signal_sources $signals] loads [same_loads $model $farads] stop $stop file $file]
                    lappend measures [dict create kind $name cell $cell corner [dict get $corner name] \
                        input $pin edge $edge side $side captured $captured slew $i load $j farads $farads \
                        start $ready stop $stop file [file join $run_folder $file]]
                }
            }
            set title "$cell $pin edges at [dict get $corner name], input slew [lindex $slews $i] ns"
            lappend jobs $run_folder [deck $title $corner $model $netlist $runs]
        }
    }

    # Edges that move no output
    # Each entry: deck name, pin, state before (Q, clock, data, held in reset),
    # and the edges with the level each moves to.
    set passive [list \
        clock_passive $clock {rise {0 0 0 0} fall {0 1 0 0}} \
        data_clock_low $data {rise {0 0 0 0} fall {0 0 1 0}} \
        data_clock_high $data {rise {0 1 0 0} fall {0 1 1 0}} \
        clear_passive $clear {rise {0 0 1 1} fall {0 0 0 0}}]
    set farads [expr {[lindex $loads 0] * 1e-12}]
    set shift [flop_shift $corner [lindex $loads 0]]
    set ready [expr {[dict get $flop_times ready] + $shift}]
    foreach {name pin edges} $passive {
        set run_folder [file join $folder $name]
        set runs {}
        for {set i 0} {$i < [llength $slews]} {incr i} {
            set duration [ramp_time [lindex $slews $i] $thresholds]
            set stop [flop_stop $corner [expr {$ready + $duration}] [lindex $loads 0]]
            dict for {edge state} $edges {
                lassign $state stored clock_level data_level held
                set signals [flop_prepare $model $vdd $thresholds $stored $clock_level $data_level $held $shift]
                set signals [add_edge $signals $pin $ready $duration [expr {$edge eq "rise" ? $vdd : 0.0}]]
                set file slew${i}_$edge.txt
                lappend runs [dict create sources [signal_sources $signals] loads [same_loads $model $farads] stop $stop file $file]
                lappend measures [dict create kind passive cell $cell corner [dict get $corner name] \
                    group $name input $pin edge $edge side $clock_level captured $stored slew $i load 0 \
                    farads $farads start $ready stop $stop file [file join $run_folder $file]]
            }
        }
        lappend jobs $run_folder [deck "$cell $name at [dict get $corner name]" $corner $model $netlist $runs]
    }

    # Leakage
    set run_folder [file join $folder leakage]
    lappend jobs $run_folder [flop_leakage_deck "$cell leakage at [dict get $corner name]" $corner $model $netlist]
    lappend measures [dict create kind leakage cell $cell corner [dict get $corner name] folder $run_folder]

    return [dict create jobs $jobs measures $measures]
}

# Leakage states, each CLK D RESET_B Q
proc newt::char::leakage_states {} {
    return {{0 0 0 0} {0 1 0 0} {1 0 0 0} {1 1 0 0} {0 0 1 0} {0 1 1 0} {1 0 1 0} {1 1 1 0}
        {0 0 1 1} {0 1 1 1} {1 0 1 1} {1 1 1 1}}
}

# Storage node levels of a state
#
# The slave holds Q, with s1 and s3 at Q. The master holds 0 in reset,
# follows D while the clock is low and holds Q while it is high.
proc newt::char::storage_levels {state vdd} {
    lassign $state clock data clear stored
    if {!$clear} {
        if {$stored} {
            error "state {$state} stores 1 in reset"
        }
        set master 0
    } elseif {$clock} {
        set master $stored
    } else {
        set master $data
    }
    set levels {}
    foreach {latch value} [list m $master s $stored] {
        foreach index {1 2 3 4} {
            set high [expr {$index % 2 ? $value : !$value}]
            dict set levels $latch$index [expr {$high ? $vdd : 0.0}]
        }
    }
    return $levels
}

# Leakage deck
#
# A flip-flop has two stable states for most inputs, and its stack nodes
# charge through off devices for hundreds of ns after an edge, so a
# transient from an edge never settles to its leakage. Every state gets a
# copy of the cell instead. Initial conditions hold its storage nodes and
# outputs in their state for the operating point, which then solves every
# other node, and a 20 ps transient releases them. Nodesets alone are not
# enough, because a slave latch that nothing writes then settles at its
# metastable point at ss.
proc newt::char::flop_leakage_deck {title corner model netlist} {
    variable options
    set vdd [dict get $corner vdd]
    set lines [list "* $title" {*}[model_lines $corner] ".include \"[file normalize $netlist]\""]
    set index 0
    set nodesets {}
    foreach state [leakage_states] {
        lassign $state clock data clear stored
        set levels [dict create [dict get $model clock] $clock [dict get $model data] $data [dict get $model clear] $clear]
        set nodes {}
        foreach port [dict get $model ports] {
            switch -- $port {
                VDD {lappend nodes vdd$index}
                VSS {lappend nodes 0}
                default {lappend nodes [string tolower $port]$index}
            }
        }
        lappend lines "xcell$index [join $nodes] [dict get $model name]" "vvdd$index vdd$index 0 $vdd"
        dict for {pin value} $levels {
            lappend lines "v[string tolower $pin]$index [string tolower $pin]$index 0 [expr {$value ? $vdd : 0.0}]"
        }
        dict for {node level} [storage_levels $state $vdd] {
            lappend nodesets "v(xcell$index.$node)=$level"
        }
        lappend nodesets "v([string tolower [dict get $model q]]$index)=[expr {$stored ? $vdd : 0.0}]" \
            "v([string tolower [dict get $model q_n]]$index)=[expr {$stored ? 0.0 : $vdd}]"
        incr index
    }
    lappend lines ".ic [join $nodesets { }]" ".option klu $options" .control "tran 1p 20p"
    set index 0
    foreach state [leakage_states] {
        lassign $state clock data clear stored
        set terms [list "-($vdd) * [last i(vvdd$index)]"]
        foreach pin [list [dict get $model clock] [dict get $model data] [dict get $model clear]] value [list $clock $data $clear] {
            if {$value} {
                lappend terms "-($vdd) * [last i(v[string tolower $pin]$index)]"
            }
        }
        lappend lines "let leakage_$index = [join $terms { + }]" "print leakage_$index" \
            "let stored_$index = [last v([string tolower [dict get $model q]]$index)]" "print stored_$index"
        incr index
    }
    lappend lines quit .endc .end
    return "[join $lines \n]\n"
}

# Last point of a vector in ngspice's control language
proc newt::char::last {vector} {
    return "$vector\[length($vector) - 1\]"
}

# Leakage of each state, after checking that each copy holds its state
proc newt::char::flop_leakage {output model corner} {
    variable state_margin
    set vdd [dict get $corner vdd]
    set names {}
    set index 0
    foreach state [leakage_states] {
        lappend names leakage_$index stored_$index
        incr index
    }
    set values [newt::ngspice::print_values $output $names]
    set result {}
    set index 0
    foreach state [leakage_states] {
        set q [dict get $values stored_$index]
        set rail [expr {[lindex $state 3] ? $vdd : 0.0}]
        if {abs($q - $rail) > $state_margin * $vdd} {
            error "[dict get $model name] at [dict get $corner name]: the copy for state {$state} settles with Q at $q V, not in its state"
        }
        set watts [dict get $values leakage_$index]
        if {$watts < 0} {
            error "[dict get $model name] at [dict get $corner name]: leakage in state {$state} reads $watts W, below zero"
        }
        lappend result [list $state [expr {$watts * 1e12}]]
        incr index
    }
    return $result
}

# One clock, reset or passive edge
#
# Delays and slews as for a combinational edge, from the measured input
# edge on. Energy counts from that edge's start, less the leakage before
# and after and the charge of a load that the edge raises.
proc newt::char::flop_measure {measure model corner thresholds} {
    variable settle_margin
    variable quiet_current
    set vdd [dict get $corner vdd]
    set input [dict get $measure input]
    set edge [dict get $measure edge]
    set start [dict get $measure start]
    set where "[dict get $measure cell] $input [edge_word $edge] ([dict get $measure kind], side [dict get $measure side]) at [dict get $measure corner] in [dict get $measure file]"
    lassign [read_edge $measure $model $vdd $thresholds $where $start] waveform input_time
    set times [dict get $waveform time]

    set result [dict create delay {} transition {}]
    set rising 0
    set moved {}
    if {[dict get $measure kind] ne "passive"} {
        set captured [dict get $measure captured]
        set moved [list [dict get $model q] [expr {$captured ? "rise" : "fall"}] \
            [dict get $model q_n] [expr {$captured ? "fall" : "rise"}]]
    }
    foreach {output out_edge} $moved {
        set values [dict get $waveform v([string tolower $output])]
        set rail [expr {$out_edge eq "rise" ? $vdd : 0.0}]
        set before [value_at $times $values $start]
        if {abs([lindex $values end] - $rail) > $settle_margin * $vdd} {
            error "$where: $output ends at [format %.4f [lindex $values end]] V, not within [expr {$settle_margin * 100}] % of VDD of its rail $rail V"
        }
        if {abs($before - ($vdd - $rail)) > $settle_margin * $vdd} {
            error "$where: $output is at [format %.4f $before] V when the edge starts, not at the rail it should leave"
        }
        if {$out_edge eq "rise"} {
            incr rising
        }
        lassign [output_timing $times $values $out_edge $thresholds $vdd $start $input_time "$where: $output"] delay slew
        dict set result delay $output $delay
        dict set result transition $output $slew
    }

    # Outputs that the edge must not move stay where they were
    if {[llength $moved] == 0} {
        foreach output [dict get $model outputs] {
            set values [dict get $waveform v([string tolower $output])]
            set before [value_at $times $values $start]
            if {abs([lindex $values end] - $before) > $settle_margin * $vdd} {
                error "$where: $output moves from [format %.4f $before] V to [format %.4f [lindex $values end]] V on an edge that should move no output"
            }
        }
    }

    # Energy and charge
    # Leakage is taken from the supply current where the edge starts and at
    # the end, so a run that is still moving there would be counted wrong.
    lassign [edge_energy $waveform $input $edge $vdd $start $input_time [dict get $measure farads] $rising] \
        energy capacitance leak_before leak_after
    foreach {name current} [list "where the edge starts" $leak_before "at its end" $leak_after] {
        if {abs($current) > $quiet_current} {
            error "$where: the supply draws [format %.3g $current] A $name, more than the [format %.3g $quiet_current] A of a quiet cell"
        }
    }
    dict set result energy $energy
    dict set result capacitance $capacitance
    return $result
}

# Constraint searches of every kind, corner and table point
#
# Each kind and corner is one chain of table points, each point's search
# seeded from the one before it. Every round runs the next step of every
# chain as one batch, so the chains share the cores.
proc newt::char::flop_constraints {model corners netlist folders settings {kinds ""}} {
    variable constraint_kinds
    variable constraint_slews
    variable search_start
    variable push_out
    variable constraint_options

    # Chains
    set chains {}
    foreach corner $corners {
        set name [dict get $corner name]
        if {$kinds eq ""} {
            set kinds [dict keys $constraint_kinds]
        }
        foreach kind $kinds {
            dict set chains [list $name $kind] [dict create corner $corner kind $kind \
                order [search_order $kind] position 0 search "" results {} relaxed {} everywhere 0 confirmed {}]
        }
    }

    set round 0
    set log {}
    while 1 {
        # Next step of every chain
        set jobs {}
        set steps {}
        dict for {key chain} $chains {
            set order [dict get $chain order]
            set position [dict get $chain position]
            if {$position >= [llength $order]} {
                continue
            }
            lassign $key corner_name kind
            set corner [dict get $chain corner]
            set thresholds [dict get $settings $corner_name thresholds]
            lassign [lrange $order $position [expr {$position + 1}]] point seed
            lassign $point i j
            set constrained [lindex $constraint_slews $i]
            set related [lindex $constraint_slews $j]

            set search [dict get $chain search]
            if {$search eq ""} {
                set family [lindex [split $kind _] 0]
                set floor [expr {$family eq "width" ? 0.0 : ""}]
                lassign $seed terms half_width
                if {[llength $terms] == 0} {
                    set start [dict get $search_start $family]
                } else {
                    set start 0.0
                    foreach {term weight} $terms {
                        set start [expr {$start + $weight * [dict get $chain results $term]}]
                    }
                }
                set search [search_new $start $half_width $floor]
                dict set chains $key search $search
            }

            lassign [step_plan $search [dict get $chain everywhere]] starts values

            # One deck for each start
            set checks {}
            set settings_of_kind [dict get $constraint_kinds $kind]
            foreach start $starts {
                set run_folder [file join [dict get $folders $corner_name] constraints \
                    ${kind}_${i}_${j}_step[dict get $search runs]_$start]
                set runs {}
                if {[dict get $settings_of_kind criterion] eq "switch" && ![dict exists $chain relaxed $point $start]} {
                    set value [relaxed_value $kind $constrained $related $thresholds]
                    lassign [constraint_run $model $corner $thresholds $kind $constrained $related $value relaxed.txt $start] run check
                    dict set check file [file join $run_folder relaxed.txt]
                    lappend runs $run
                    lappend checks relaxed $check
                }
                set index 0
                foreach value $values {
                    lassign [constraint_run $model $corner $thresholds $kind $constrained $related $value probe$index.txt $start] run check
                    dict set check file [file join $run_folder probe$index.txt]
                    dict set check index $index
                    lappend runs $run
                    lappend checks probe $check
                    incr index
                }
                set title "[dict get $model name] $kind at $corner_name from $start, slews $constrained and $related ns, step [dict get $search runs]"
                lappend jobs $run_folder [deck $title $corner $model $netlist $runs $constraint_options]
            }
            lappend steps $key [list $starts $values $checks]
        }
        if {[llength $jobs] == 0} {
            break
        }
        incr round
        newt::ngspice::run_batch $jobs

        # Judge every probe and move each search on
        foreach {key step} $steps {
            lassign $step starts values checks
            set chain [dict get $chains $key]
            lassign $key corner_name kind
            set corner [dict get $chain corner]
            set point [lindex [dict get $chain order] [dict get $chain position]]
            set search [dict get $chain search]
            set verdicts {}
            foreach {role check} $checks {
                set start [dict get $check start]
                if {$role eq "relaxed"} {
                    dict set chain relaxed $point $start [relaxed_delay $model $corner $check]
                    continue
                }
                set limit ""
                if {[dict get $check criterion] eq "switch"} {
                    set limit [expr {(1.0 + $push_out) * [dict get $chain relaxed $point $start]}]
                }
                if {[catch {judge $model $corner $check $limit} verdict]} {
                    error "[dict get $model name] $kind at $corner_name from $start, point $point: $verdict"
                }
                lappend verdicts [list [dict get $check index] $start {*}$verdict]
            }
            if {[catch {probe_results [llength $values] $starts $verdicts} combined]} {
                error "[dict get $model name] $kind at $corner_name, point $point: $combined"
            }
            lassign $combined results reasons
            foreach value $values passed $results reason $reasons {
                lappend log [format "%s %s %s step %d: %.2f ps %s, %s" $corner_name $kind $point \
                    [dict get $search runs] [expr {$value * 1e12}] [expr {$passed ? "passes" : "fails"}] $reason]
            }
            if {[catch {step_after $search [dict get $chain everywhere] [dict get $chain confirmed] $starts $values $results} after]} {
                error "[dict get $model name] $kind at $corner_name, point $point: $after"
            }
            lassign $after search everywhere confirmed closed
            if {$closed} {
                dict set chain results $point [dict get $search pass]
                dict set chain runs $point [dict get $search runs]
                dict set chain search ""
                dict set chain everywhere 0
                dict set chain confirmed {}
                dict incr chain position 2
            } else {
                dict set chain search $search
                dict set chain everywhere $everywhere
                dict set chain confirmed $confirmed
            }
            dict set chains $key $chain
        }
    }

    # Every probe's verdict, for reading a search afterwards
    foreach corner $corners {
        set name [dict get $corner name]
        set fh [open [file join [dict get $folders $name] constraints searches.txt] w]
        foreach line $log {
            if {[lindex $line 0] eq $name} {
                puts $fh $line
            }
        }
        close $fh
    }

    # Results by corner and kind, in seconds
    set tables {}
    dict for {key chain} $chains {
        lassign $key corner_name kind
        dict set tables $corner_name $kind [dict get $chain results]
    }
    return [list $tables $round]
}
