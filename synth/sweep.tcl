namespace eval newt::sweep {
    variable corner tt
    variable period_ps 1000
    variable edge_ps 20
    variable read_before_ps 100
    variable load_ff 5
    variable per_deck 32

    # the specification's bar on the 3-input set
    variable required_rate 0.95

    variable forms {
        2 {{dvl largest} {dvl split} dpl cmos cpl}
        3 {{dvl largest} {dvl split} dpl}
    }
}

# Networks under test
#
# Every 2-input table in every form, with the complement and the dual of each
# network, and every 3-input table in both DVL covers and both rails of DPL.
proc newt::sweep::networks {} {
    variable forms
    set entries {}
    dict for {inputs names} $forms {
        set count [expr {1 << (1 << $inputs)}]
        for {set code 0} {$code < $count} {incr code} {
            set table [format %0*b [expr {1 << $inputs}] $code]
            foreach form $names {
                lassign $form style cover
                set options [list -style $style]
                if {$cover ne ""} {
                    lappend options -cover $cover
                }
                set net [newt::synth::build $table {*}$options]
                lappend entries [list $inputs $table $form $net]
                if {$inputs == 2} {
                    foreach operation {complement dual} {
                        set derived [newt::synth::$operation $net]
                        lappend entries [list $inputs [dict get $derived table] \
                            "$operation of $form" $derived]
                    }
                } elseif {$style eq "dpl"} {
                    set rail [newt::synth::complement $net]
                    lappend entries [list $inputs [dict get $rail table] "complement of $form" $rail]
                }
            }
        }
    }
    return $entries
}

# Devices of each form over its set, the CPL output inverters included
proc newt::sweep::devices {entries} {
    set totals {}
    foreach entry $entries {
        lassign $entry inputs table form net
        set counts [newt::synth::count $net]
        dict incr totals [list $inputs $form] [expr {[dict get $counts nmos] + [dict get $counts pmos]}]
    }
    return $totals
}

# Stepped bench
#
# The vectors follow in index order, one period each, from ideal sources for
# every literal, and each output is read shortly before the next step.
proc newt::sweep::deck {entries {title "generator sweep"}} {
    variable corner
    variable period_ps
    variable edge_ps
    variable read_before_ps
    variable load_ff

    set inputs [dict get [lindex $entries 0 3] inputs]
    set vectors [expr {1 << [llength $inputs]}]
    set vdd [dict get [newt::ngspice::corner $corner] vdd]
    set deck "* $title\n[join [newt::ngspice::model_lines $corner] \n]\n"
    set number 0
    foreach entry $entries {
        set net [lindex $entry 3]
        if {[dict get $net inputs] ne $inputs} {
            error "a sweep deck takes networks of one input count; network $number has inputs {[dict get $net inputs]}, the first {$inputs}"
        }
        append deck [newt::synth::subckt $net network$number]
        incr number
    }
    append deck "VDD VDD 0 $vdd\nVSS VSS 0 0\n"

    foreach literal [newt::synth::literals $inputs] {
        set points {}
        for {set vector 0} {$vector < $vectors} {incr vector} {
            set level [expr {[newt::synth::literal_value $literal $inputs $vector] ? $vdd : 0}]
            set start [expr {$vector * $period_ps}]
            if {$vector == 0} {
                lappend points 0 $level
            } else {
                lappend points ${start}p $previous [expr {$start + $edge_ps}]p $level
            }
            set previous $level
        }
        lappend points [expr {$vectors * $period_ps}]p $level
        append deck "V$literal $literal 0 PWL([join $points])\n"
    }

    set number 0
    foreach entry $entries {
        set ports [newt::synth::ports [lindex $entry 3]]
        append deck "Xnetwork$number out$number [lrange $ports 1 end] network$number\n"
        append deck "Cnetwork$number out$number 0 ${load_ff}f\n"
        incr number
    }

    # A step of 50 ps, at most 100 ps, reads every level within 2 mV of a
    # run at 10 ps and costs half as much.
    append deck ".control\ntran 50p [expr {$vectors * $period_ps}]p 0 100p\n"
    set reads {}
    for {set number 0} {$number < [llength $entries]} {incr number} {
        set names {}
        for {set vector 0} {$vector < $vectors} {incr vector} {
            set read level${number}_$vector
            set at [expr {($vector + 1) * $period_ps - $read_before_ps}]
            append deck "meas tran $read find v(out$number) at=${at}p\n"
            lappend names $read
        }
        # ngspice refuses a print of several hundred names, so each network prints its own
        append deck "print [join $names]\n"
        lappend reads {*}$names
    }
    append deck ".endc\n.end\n"
    return [dict create deck $deck reads $reads vdd $vdd]
}

# Levels read for each network of one deck, a list of one level per vector
proc newt::sweep::levels {entries output} {
    set vectors [expr {1 << [llength [dict get [lindex $entries 0 3] inputs]]}]
    set names {}
    for {set number 0} {$number < [llength $entries]} {incr number} {
        for {set vector 0} {$vector < $vectors} {incr vector} {
            lappend names level${number}_$vector
        }
    }
    set values [newt::ngspice::print_values $output $names]
    set levels {}
    for {set number 0} {$number < [llength $entries]} {incr number} {
        set network {}
        for {set vector 0} {$vector < $vectors} {incr vector} {
            lappend network [dict get $values level${number}_$vector]
        }
        lappend levels $network
    }
    return $levels
}

# Networks that are the same circuit share this key
proc newt::sweep::circuit {net} {
    return [list [dict get $net inputs] [dict get $net style] [dict get $net branches]]
}

# Batches of one input count, run side by side
#
# Identical circuits, such as a DVL network that both covers give, are
# simulated once and their levels reported under every form that built them.
# Each record holds inputs, table, form, vector, expected level and the level.
proc newt::sweep::run {entries folder} {
    variable per_deck

    set twins {}
    set groups {}
    foreach entry $entries {
        set key [circuit [lindex $entry 3]]
        if {![dict exists $twins $key]} {
            dict set twins $key 1
            dict lappend groups [lindex $entry 0] $entry
        }
    }
    set batches {}
    dict for {count members} $groups {
        for {set first 0} {$first < [llength $members]} {incr first $per_deck} {
            lappend batches [lrange $members $first [expr {$first + $per_deck - 1}]]
        }
    }
    set jobs {}
    set number 0
    foreach batch $batches {
        lappend jobs [file join $folder deck[format %02d $number]] [dict get [deck $batch] deck]
        incr number
    }
    set outputs [newt::ngspice::run_batch $jobs]

    set simulated {}
    foreach batch $batches output $outputs {
        foreach entry $batch network [levels $batch $output] {
            dict set simulated [circuit [lindex $entry 3]] $network
        }
    }
    set records {}
    foreach entry $entries {
        lassign $entry count table form net
        set network [dict get $simulated [circuit $net]]
        set vector 0
        foreach level $network {
            lappend records [list $count $table $form $vector [string index $table $vector] $level]
            incr vector
        }
    }
    return [dict create records $records runs [llength $batches] networks [llength $entries] \
        circuits [dict size $simulated]]
}

# Judging
#
# A network passes when every vector reads within the swing margin of the
# correct rail. The pass rate of a set is the share of its networks that pass.
proc newt::sweep::judge {records} {
    variable corner
    set vdd [dict get [newt::ngspice::corner $corner] vdd]
    if {[llength $records] == 0} {
        error "the sweep has no records to judge"
    }
    set seen {}
    set networks {}
    set misses {}
    foreach record $records {
        if {[llength $record] != 6} {
            error "sweep record \"$record\" does not hold inputs, table, form, vector, expected level and level"
        }
        lassign $record inputs table form vector expected level
        if {$inputs ni {2 3} || [string length $table] != (1 << $inputs) || ![regexp {^[01]+$} $table]} {
            error "sweep record \"$record\" has a table that does not fit $inputs inputs"
        }
        if {![string is integer -strict $vector] || $vector < 0 || $vector >= (1 << $inputs)} {
            error "sweep record \"$record\" has vector \"$vector\", not one of the table's"
        }
        if {$expected ne [string index $table $vector]} {
            error "sweep record \"$record\" expects $expected where the table gives [string index $table $vector]"
        }
        set key [list $inputs $table $form]
        if {[dict exists $seen [list {*}$key $vector]]} {
            error "sweep record \"$record\" repeats a network and vector"
        }
        dict set seen [list {*}$key $vector] 1
        set good [newt::ngspice::full_swing $level $expected $vdd]
        if {![dict exists $networks $key]} {
            dict set networks $key [dict create vectors 0 passing 0]
        }
        dict with networks $key {
            incr vectors
            incr passing $good
        }
        if {!$good} {
            lappend misses [list $table $form \
                [newt::synth::vector_label [lrange {A B C} 0 [expr {$inputs - 1}]] $vector] \
                [format %.3f $level] $inputs]
        }
    }

    set sets {}
    set forms {}
    dict for {key counts} $networks {
        lassign $key inputs table form
        if {[dict get $counts vectors] != (1 << $inputs)} {
            error "sweep network $table ($form) has [dict get $counts vectors] of its [expr {1 << $inputs}] vectors"
        }
        set passed [expr {[dict get $counts passing] == [dict get $counts vectors]}]
        foreach group {sets forms} name [list $inputs [list $inputs $form]] {
            if {![dict exists [set $group] $name]} {
                dict set $group $name [dict create networks 0 passing 0 vectors 0 passing_vectors 0]
            }
            dict with $group $name {
                incr networks
                incr passing $passed
                incr vectors [dict get $counts vectors]
                incr passing_vectors [dict get $counts passing]
            }
        }
    }
    set ordered [lsort -index 4 -integer [lsort -index 0 [lsort -index 1 [lsort -index 2 $misses]]]]
    return [dict create sets $sets forms $forms misses [lmap miss $ordered {lrange $miss 0 3}]]
}

proc newt::sweep::rate {judged inputs} {
    if {![dict exists $judged sets $inputs]} {
        error "the sweep judged no $inputs-input network"
    }
    set counts [dict get $judged sets $inputs]
    return [expr {double([dict get $counts passing]) / [dict get $counts networks]}]
}

proc newt::sweep::meets {judged} {
    variable required_rate
    return [expr {[rate $judged 3] >= $required_rate}]
}

# Report
proc newt::sweep::report {judged devices command runs} {
    variable corner
    variable period_ps
    variable read_before_ps
    variable load_ff
    variable required_rate

    set settings [newt::ngspice::corner $corner]
    set margin [expr {round($newt::ngspice::swing_margin * 100)}]
    set lines [list "# generated by $command; do not edit" ""]
    lappend lines "Generator sweep at $corner, [format %.2f [dict get $settings vdd]] V and\
        [dict get $settings temp] C, with ideal true and complement inputs and a $load_ff fF load." \
        "Each vector lasts $period_ps ps and is read $read_before_ps ps before the next. A level\
        passes within $margin % of VDD of the correct rail, and a network passes when every vector does." \
        "The $runs ngspice runs simulate each distinct circuit once." ""
    set row "%-8s %-30s %9s %8s %8s %8s %8s"
    lappend lines [format $row Inputs Form Networks Passing Vectors Passing Devices]
    foreach key [lsort -index 0 -integer [lsort -index 1 [dict keys [dict get $judged forms]]]] {
        set counts [dict get $judged forms $key]
        if {![dict exists $devices $key]} {
            error "the sweep report has no device count for [lindex $key 1] on [lindex $key 0] inputs"
        }
        lappend lines [format $row {*}$key [dict get $counts networks] [dict get $counts passing] \
            [dict get $counts vectors] [dict get $counts passing_vectors] [dict get $devices $key]]
    }
    lappend lines ""
    dict for {inputs counts} [dict get $judged sets] {
        lappend lines [format "%d-input set: %d of %d networks pass, %.2f %%." $inputs \
            [dict get $counts passing] [dict get $counts networks] [expr {100.0 * [rate $judged $inputs]}]]
    }
    lappend lines "The 3-input set must pass at [expr {round($required_rate * 100)}] % or more,\
        and [expr {[meets $judged] ? "it does" : "it does not"}]." "" \
        "Misses (function, form, vector, level in V):"
    if {[llength [dict get $judged misses]] == 0} {
        lappend lines none
    }
    foreach miss [dict get $judged misses] {
        lappend lines [format "%s  %-26s %s  %s" {*}$miss]
    }
    return "[join $lines \n]\n"
}
