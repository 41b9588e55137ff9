package require newt::liberty

namespace eval newt::bench {
    # Delays are taken where input and output cross this fraction of VDD,
    # as in the kit's Liberty.
    variable threshold 0.5

    # Each input rises after the lead and falls one period later, in ns
    variable lead 1.0
    variable period 3.0

    # Output levels are read this long before each input edge, in ns
    variable settle 0.01

    variable options ".option method=gear reltol=1e-3 trtol=0.15"
}

# Circuits and conditions
#
# A circuit is a dict: title, netlist (subcircuit text), subckt, ports in the
# subcircuit's order, inputs, side (the level of each input that lets the
# other ones through, and of any held port that is not switched) and outputs,
# each {pin PIN sense positive|negative}.
# A condition is a dict: corner, ramp (0 to 100 % input time in ns) and load
# (pF on every output).
proc newt::bench::check_circuit {circuit} {
    foreach key {title netlist subckt ports inputs side outputs} {
        if {![dict exists $circuit $key]} {
            error "bench circuit has no \"$key\" entry"
        }
    }
    set title [dict get $circuit title]
    foreach input [dict get $circuit inputs] {
        if {$input ni [dict get $circuit ports]} {
            error "bench circuit $title has input $input, which is not a port of [dict get $circuit subckt]"
        }
        if {![dict exists $circuit side $input] || [dict get $circuit side $input] ni {0 1}} {
            error "bench circuit $title gives no side level 0 or 1 for input $input"
        }
    }
    dict for {port level} [dict get $circuit side] {
        if {$port ni [dict get $circuit ports] || $port in {VDD VSS}} {
            error "bench circuit $title holds $port, which is not a signal port of [dict get $circuit subckt]"
        }
        if {$port in [lmap {output entry} [dict get $circuit outputs] {dict get $entry pin}]} {
            error "bench circuit $title holds $port, which is one of its outputs"
        }
        if {$level ni {0 1}} {
            error "bench circuit $title holds $port at \"$level\", not 0 or 1"
        }
    }
    dict for {output entry} [dict get $circuit outputs] {
        if {[dict get $entry pin] ni [dict get $circuit ports]} {
            error "bench circuit $title has output $output on pin [dict get $entry pin], which is not a port"
        }
        if {[dict get $entry sense] ni {positive negative}} {
            error "bench circuit $title has output $output of sense \"[dict get $entry sense]\"; expected positive or negative"
        }
    }
    return $circuit
}

proc newt::bench::check_condition {condition} {
    foreach key {corner ramp load} {
        if {![dict exists $condition $key]} {
            error "bench condition has no \"$key\" entry"
        }
    }
    foreach key {ramp load} {
        set value [dict get $condition $key]
        if {![string is double -strict $value] || $value <= 0} {
            error "bench condition has $key \"$value\", not a positive number"
        }
    }
    newt::ngspice::corner [dict get $condition corner]
    return $condition
}

# Straight ramp whose 20 % to 80 % time is a Liberty slew
proc newt::bench::ramp_from_slew {slew} {
    return [expr {$slew / 0.6}]
}

# Node and measure names
#
# ngspice folds names to lower case, so every name is built in lower case.
proc newt::bench::node {output input} {
    return [string tolower ${output}_$input]
}

proc newt::bench::edges {sense} {
    if {$sense eq "positive"} {
        return {rise fall}
    }
    return {fall rise}
}

# Every measure of a deck, as {name kind input output step}: kind is "in" for
# an input crossing, "out" for an output crossing and "level" for an output
# level before an edge. Step 0 is the input's rising edge, step 1 its falling
# edge and step 2 the end of the run.
proc newt::bench::measures {circuit} {
    set measures {}
    foreach input [dict get $circuit inputs] {
        set in [string tolower $input]
        lappend measures [list ${in}_in0 in $input {} 0] [list ${in}_in1 in $input {} 1]
        dict for {output entry} [dict get $circuit outputs] {
            set name [node $output $input]
            foreach step {0 1} {
                lappend measures [list ${name}_out$step out $input $output $step]
            }
            foreach step {0 1 2} {
                lappend measures [list ${name}_level$step level $input $output $step]
            }
        }
    }
    return $measures
}

# Deck
proc newt::bench::deck {circuit condition} {
    variable threshold
    variable lead
    variable period
    variable settle
    variable options

    check_circuit $circuit
    check_condition $condition
    set corner [newt::ngspice::corner [dict get $condition corner]]
    set vdd [dict get $corner vdd]
    set ramp [dict get $condition ramp]
    set load [dict get $condition load]
    set level [expr {$threshold * $vdd}]
    set rise_at $lead
    set fall_at [expr {$lead + $period}]
    set stop [expr {$lead + 2 * $period}]

    set lines [list "* [dict get $circuit title]: ramp $ramp ns, load $load pF on every output, [dict get $corner name]"]
    lappend lines {*}[newt::ngspice::model_lines [dict get $corner name]] $options
    lappend lines [string trimright [dict get $circuit netlist] \n]
    lappend lines "VDD vdd 0 $vdd" "VSS vss 0 0"

    # One copy per input, the other inputs at their side levels
    foreach input [dict get $circuit inputs] {
        set in [string tolower $input]
        lappend lines [format "V%s in_%s 0 PWL(0 0 %gn 0 %gn %g %gn %g %gn 0)" \
            $in $in $rise_at [expr {$rise_at + $ramp}] $vdd $fall_at $vdd [expr {$fall_at + $ramp}]]
        set nodes {}
        foreach port [dict get $circuit ports] {
            set node [string tolower $port]
            if {$port eq $input} {
                set node in_$in
            } elseif {[dict exists $circuit side $port]} {
                set node [expr {[dict get $circuit side $port] ? "vdd" : "vss"}]
            } elseif {$port in {VDD VSS}} {
                set node [string tolower $port]
            } else {
                dict for {output entry} [dict get $circuit outputs] {
                    if {[dict get $entry pin] eq $port} {
                        set node [node $output $input]
                    }
                }
                if {$node eq [string tolower $port]} {
                    set node ${node}_${in}_open
                }
            }
            lappend nodes $node
        }
        lappend lines "X$in [join $nodes] [dict get $circuit subckt]"
        dict for {output entry} [dict get $circuit outputs] {
            lappend lines "C[node $output $input] [node $output $input] 0 ${load}p"
        }
    }

    # Measures
    lappend lines ".control" [format "tran 1p %gn 0 1p" $stop]
    set starts [list $rise_at $fall_at]
    set reads [list [expr {$rise_at - $settle}] [expr {$fall_at - $settle}] [expr {$stop - $settle}]]
    set names {}
    foreach measure [measures $circuit] {
        lassign $measure name kind input output step
        set in [string tolower $input]
        switch $kind {
            in {
                set edge [lindex {rise fall} $step]
                lappend lines [format "meas tran %s when v(in_%s)=%g %s=1 td=%gn" \
                    $name $in $level $edge [lindex $starts $step]]
            }
            out {
                set edge [lindex [edges [dict get $circuit outputs $output sense]] $step]
                lappend lines [format "meas tran %s when v(%s)=%g %s=1 td=%gn" \
                    $name [node $output $input] $level $edge [lindex $starts $step]]
            }
            level {
                lappend lines [format "meas tran %s find v(%s) at=%gn" \
                    $name [node $output $input] [lindex $reads $step]]
            }
        }
        lappend names $name
    }
    foreach name $names {
        lappend lines "print $name"
    }
    lappend lines ".endc" ".end"
    return "[join $lines \n]\n"
}

# Arcs from one run
#
# Returns a dict of "INPUT OUTPUT EDGE" (the output's edge) to delay in ps.
# A crossing that ngspice did not print is an error and never a zero, and so
# is an output that does not sit at the expected rail before each edge.
proc newt::bench::arcs {circuit condition output_text} {
    check_circuit $circuit
    set vdd [dict get [newt::ngspice::corner [dict get [check_condition $condition] corner]] vdd]
    set measures [measures $circuit]
    set values [newt::ngspice::print_values $output_text [lmap measure $measures {lindex $measure 0}]]

    set arcs {}
    foreach measure $measures {
        lassign $measure name kind input output step
        set value [dict get $values $name]
        set in [string tolower $input]
        switch $kind {
            out {
                set sense [dict get $circuit outputs $output sense]
                set edge [lindex [edges $sense] $step]
                set delay [expr {($value - [dict get $values ${in}_in$step]) * 1e12}]
                dict set arcs "$input $output $edge" [expr {round($delay * 10) / 10.0}]
            }
            level {
                # low before the input rises, high after it, low again at the end, for a positive output
                set expected [expr {$step == 1}]
                if {[dict get $circuit outputs $output sense] eq "negative"} {
                    set expected [expr {!$expected}]
                }
                if {![newt::ngspice::full_swing $value $expected $vdd]} {
                    error "[dict get $circuit title]: $output reads $value V before edge $step of $input, not at [expr {$expected ? "VDD" : "VSS"}]"
                }
            }
        }
    }
    return $arcs
}

# Arc keys in report order
proc newt::bench::arc_keys {circuit} {
    set keys {}
    foreach input [dict get $circuit inputs] {
        dict for {output entry} [dict get $circuit outputs] {
            foreach edge {rise fall} {
                lappend keys "$input $output $edge"
            }
        }
    }
    return $keys
}

proc newt::bench::measure {circuit condition folder} {
    set output [newt::ngspice::run $folder [deck $circuit $condition]]
    return [arcs $circuit $condition $output]
}

# Kit cells
proc newt::bench::kit_file {args} {
    set path [file join [newt::ngspice::pdk_root] ihp-sg13g2 libs.ref sg13g2_stdcell {*}$args]
    if {![file readable $path]} {
        error "kit file $path is missing"
    }
    return $path
}

# One subcircuit of the kit's schematic netlist, with its ports in order
proc newt::bench::kit_subckt {name} {
    set path [kit_file spice sg13g2_stdcell.spice]
    set fh [open $path]
    set text [read $fh]
    close $fh
    set start [regexp -inline -indices -line "^\\.subckt $name .*$" $text]
    if {![llength $start]} {
        error "kit netlist $path has no subcircuit $name"
    }
    set from [lindex $start 0 0]
    set to [string first "\n.ends" $text $from]
    if {$to < 0} {
        error "kit netlist $path has no .ends after subcircuit $name"
    }
    set netlist "[string range $text $from $to].ends\n"
    set ports [lrange [lindex [split $netlist \n] 0] 2 end]
    return [dict create netlist $netlist ports $ports]
}

# Liberty
#
# Each file is read once, as the kit's typical Liberty takes about a second.
# Without a when, the first timing group from the related pin is read. With
# one, the group whose when condition is that text, as the kit writes a
# state-dependent arc for each side state of an XOR.
proc newt::bench::liberty_delay {file cell pin related edge slew load {when ""}} {
    variable libraries
    if {![info exists libraries]} {
        set libraries [dict create]
    }
    if {![dict exists $libraries $file]} {
        dict set libraries $file [newt::liberty::read $file]
    }
    set where "Liberty $file, cell $cell"
    set timings [newt::liberty::timings [newt::liberty::pin [newt::liberty::cell [dict get $libraries $file] $cell] $pin] $related]
    if {$when ne ""} {
        set timings [lmap timing $timings {
            if {[newt::liberty::attribute $timing when ""] ne $when} continue
            set timing
        }]
        append related " when \"$when\""
    }
    if {[llength $timings] == 0} {
        error "$where, pin $pin has no timing from $related"
    }
    set table [newt::liberty::table [lindex $timings 0] cell_$edge]
    set row [lsearch -exact -real [dict get $table index_1] $slew]
    set column [lsearch -exact -real [dict get $table index_2] $load]
    if {$row < 0 || $column < 0} {
        error "$where, cell_$edge of $pin from $related has no entry at slew $slew and load $load"
    }
    return [lindex [dict get $table values] $row $column]
}

# Studies
#
# make gives each study its stage and run log. A study run by hand takes
# its own stage name and a log of that name under build/runs.
proc newt::bench::default_log {root stage} {
    global env
    if {![info exists env(NEWT_STAGE)] || $env(NEWT_STAGE) eq ""} {
        set env(NEWT_STAGE) $stage
    }
    if {![info exists env(NEWT_RUN_LOG)] || $env(NEWT_RUN_LOG) eq ""} {
        set env(NEWT_RUN_LOG) [file join $root build runs $stage.txt]
        file mkdir [file dirname $env(NEWT_RUN_LOG)]
        close [open $env(NEWT_RUN_LOG) w]
    }
}

# Arcs of every run, each {folder circuit condition}, in the order given.
# Every deck is written and the stated count checked before anything runs.
proc newt::bench::run_all {runs stated} {
    set jobs {}
    foreach run $runs {
        lassign $run folder circuit condition
        lappend jobs $folder [deck $circuit $condition]
    }
    newt::ngspice::budget $stated
    set outputs [newt::ngspice::run_batch $jobs]
    return [lmap run $runs output $outputs {
        lassign $run folder circuit condition
        arcs $circuit $condition $output
    }]
}

