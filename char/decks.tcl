namespace eval newt::char {
    # Table index, in ns and pF, each point taken from the kit's own index
    variable slews {0.0186 0.0966 0.3294 1.263 2.5074}
    variable loads {0.001 0.0234 0.0648 0.18 0.3}

    # Input ramps start here, after the operating point at time zero
    variable ramp_start 0.1e-9

    # Window after the ramp, as a floor plus a time per pF of load. The
    # factor is generous, because a run that has not settled by the end of
    # its window is refused rather than measured.
    variable settle_floor 0.5e-9
    variable settle_per_pf {tt 40e-9 ss 80e-9}

    # An output counts as settled within this share of VDD of its rail
    variable settle_margin 0.02

    # Solver settings of every run
    variable options "method=gear reltol=1e-4 chgtol=1e-16 trtol=1 abstol=1e-12 vntol=1e-7"
    variable points_per_window 400
}

# Corners of the specification
#
# The locked limits file holds the corners as [[corner]] tables of plain keys.
# Only the keys the characteriser uses are read, and each must be there.
proc newt::char::spec_corners {file} {
    if {![file exists $file]} {
        error "specification $file is missing"
    }
    set fh [open $file]
    set lines [split [read $fh] \n]
    close $fh

    set corners {}
    set current ""
    set number 0
    foreach line $lines {
        incr number
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} {
            continue
        }
        if {[regexp {^\[\[(\w+)\]\]$} $line -> table]} {
            if {$current ne ""} {
                lappend corners $current
            }
            set current [expr {$table eq "corner" ? [dict create line $number] : ""}]
            continue
        }
        if {[regexp {^\[} $line]} {
            if {$current ne ""} {
                lappend corners $current
            }
            set current ""
            continue
        }
        if {$current eq ""} {
            continue
        }
        if {![regexp {^(\w+)\s*=\s*(.+)$} $line -> key value]} {
            error "specification $file line $number does not read as key = value: \"$line\""
        }
        dict set current $key [toml_value $value "$file line $number"]
    }
    if {$current ne ""} {
        lappend corners $current
    }

    set result {}
    foreach corner $corners {
        foreach key {name process vdd temp lib} {
            if {![dict exists $corner $key]} {
                error "specification $file has a corner at line [dict get $corner line] without \"$key\""
            }
        }
        foreach key {vdd temp} {
            if {![newt::ngspice::is_number [dict get $corner $key]]} {
                error "specification $file gives corner [dict get $corner name] $key \"[dict get $corner $key]\", not a number"
            }
        }
        if {[llength [dict get $corner lib]] != 1} {
            error "specification $file gives corner [dict get $corner name] [llength [dict get $corner lib]] Liberty files; the characteriser writes one"
        }
        lappend result $corner
    }
    if {[llength $result] == 0} {
        error "specification $file has no \[\[corner\]\] table"
    }
    return $result
}

proc newt::char::toml_value {text where} {
    set text [string trim $text]
    if {[regexp {^"([^"]*)"$} $text -> string]} {
        return $string
    }
    if {[regexp {^\[(.*)\]$} $text -> inner]} {
        set items {}
        foreach item [split $inner ,] {
            set item [string trim $item]
            if {$item eq ""} {
                continue
            }
            if {![regexp {^"([^"]*)"$} $item -> string]} {
                error "$where holds \"$item\" in a list, not a quoted string"
            }
            lappend items $string
        }
        return $items
    }
    if {[newt::ngspice::is_number $text]} {
        return $text
    }
    error "$where holds \"$text\", not a string, a number or a list of strings"
}

proc newt::char::find_corner {corners name} {
    foreach corner $corners {
        if {[dict get $corner name] eq $name} {
            return $corner
        }
    }
    error "the specification has no corner \"$name\"; it has [lmap corner $corners {dict get $corner name}]"
}

# Kit models by path, so that the environment's PDK variable plays no part
proc newt::char::model_lines {corner} {
    set process [dict get $corner process]
    if {$process ni {tt ss ff sf fs}} {
        error "corner [dict get $corner name] has process \"$process\"; the kit's MOS corners are tt, ss, ff, sf and fs"
    }
    set library [newt::ngspice::kit_file models cornerMOSlv.lib]
    return [list ".lib $library mos_$process" ".temp [dict get $corner temp]"]
}

# Index checks
#
# Every point must be one of the kit's own index points, so that each of our
# table entries has a kit value beside it.
proc newt::char::check_index {values kit_values what} {
    if {[llength $values] < 2} {
        error "$what index \"$values\" needs at least two points"
    }
    set last ""
    foreach value $values {
        if {![newt::ngspice::is_number $value] || $value <= 0} {
            error "$what index point \"$value\" is not a positive number"
        }
        if {$last ne "" && $value <= $last} {
            error "$what index \"$values\" does not rise"
        }
        set last $value
        if {$value > [lindex $kit_values end]} {
            error "$what index point $value lies past the kit's last point [lindex $kit_values end]"
        }
        if {$value < [lindex $kit_values 0]} {
            error "$what index point $value lies before the kit's first point [lindex $kit_values 0]"
        }
        set found 0
        foreach kit $kit_values {
            if {abs($kit - $value) <= 1e-9 * $kit} {
                set found 1
            }
        }
        if {!$found} {
            error "$what index point $value is not one of the kit's points {$kit_values}"
        }
    }
    return $values
}

# Input ramps
#
# A straight ramp whose time between the slew thresholds is the table's
# slew, so the whole ramp takes slew divided by the share between them.
proc newt::char::ramp_time {slew thresholds} {
    set share [expr {([dict get $thresholds slew_upper] - [dict get $thresholds slew_lower]) / 100.0}]
    return [expr {$slew * 1e-9 / $share}]
}

proc newt::char::ramp {from to start duration} {
    set end [expr {$start + $duration}]
    return [list 0 $from $start $from $end $to 1 $to]
}

proc newt::char::window {corner load duration} {
    variable ramp_start
    variable settle_floor
    variable settle_per_pf
    set name [dict get $corner name]
    if {![dict exists $settle_per_pf $name]} {
        error "corner $name has no settling time per pF"
    }
    return [expr {$ramp_start + $duration + $settle_floor + [dict get $settle_per_pf $name] * $load}]
}

proc newt::char::number {value} {
    return [format %.6g $value]
}

# Models, the cell, its supplies and one source for each input
proc newt::char::circuit_lines {title corner model netlist source} {
    set lines [list "* $title" {*}[model_lines $corner] ".include \"[file normalize $netlist]\""]
    set nodes [lmap port [dict get $model ports] {string tolower $port}]
    lappend lines "xcell $nodes [dict get $model name]" "vvdd vdd 0 [dict get $corner vdd]" "vvss vss 0 0"
    foreach input [dict get $model inputs] {
        lappend lines "v[string tolower $input] [string tolower $input] 0 $source"
    }
    return $lines
}

# Deck
#
# A run is one transient: the input sources as PWL lists, the output loads
# in farads, the stop time and the waveform file it writes. All runs of a
# deck share one circuit, altered between runs. A run may also hold initial
# conditions for its operating point, node by node, and then every run of
# the deck must hold the same ones, since ngspice keeps one .ic for a deck.
proc newt::char::deck {title corner model netlist runs {options ""}} {
    variable points_per_window
    if {$options eq ""} {
        set options $newt::char::options
    }
    set inputs [dict get $model inputs]
    set outputs [dict get $model outputs]

    set lines [circuit_lines $title $corner $model $netlist "pwl(0 0 1 0)"]
    foreach output $outputs {
        lappend lines "cload_[string tolower $output] [string tolower $output] 0 1f"
    }

    # Initial conditions
    set initial [expr {[llength $runs] && [dict exists [lindex $runs 0] initial] ? [dict get [lindex $runs 0] initial] : {}}]
    foreach run $runs {
        set own [expr {[dict exists $run initial] ? [dict get $run initial] : {}}]
        if {$own ne $initial} {
            error "$title: the runs of one deck hold different initial conditions"
        }
    }
    if {[llength $initial]} {
        lappend lines ".ic [join [lmap {node level} $initial {string cat "v(" $node ")=" [number $level]}] { }]"
    }
    lappend lines ".option noinit klu $options"

    # Runs
    set vectors [concat \
        [lmap input $inputs {string cat "v(" [string tolower $input] ")"}] \
        [lmap output $outputs {string cat "v(" [string tolower $output] ")"}] \
        [lmap input $inputs {string cat "i(v" [string tolower $input] ")"}] \
        i(vvdd)]
    lappend lines .control "set wr_singlescale" "set wr_vecnames" "save [join $vectors { }]"
    foreach run $runs {
        dict for {input points} [dict get $run sources] {
            lappend lines "alter @v[string tolower $input]\[pwl\] = \[ [join [lmap value $points {number $value}] { }] \]"
        }
        dict for {output farads} [dict get $run loads] {
            lappend lines "alter cload_[string tolower $output] = [number $farads]"
        }
        set stop [dict get $run stop]
        set step [expr {$stop / $points_per_window}]
        lappend lines "tran [number $step] [number $stop] 0 [number [expr {$step * 4}]]"
        lappend lines "wrdata [dict get $run file] [join $vectors { }]" "destroy all"
    }
    lappend lines quit .endc .end
    return "[join $lines \n]\n"
}

proc newt::char::waveform_names {model} {
    set inputs [dict get $model inputs]
    return [concat \
        [lmap input $inputs {string cat "v(" [string tolower $input] ")"}] \
        [lmap output [dict get $model outputs] {string cat "v(" [string tolower $output] ")"}] \
        [lmap input $inputs {string cat "i(v" [string tolower $input] ")"}] \
        i(vvdd)]
}

# Constant levels for the side inputs of a run
proc newt::char::side_sources {side vdd} {
    set sources {}
    dict for {input value} $side {
        set level [expr {$value ? $vdd : 0.0}]
        dict set sources $input [list 0 $level 1 $level]
    }
    return $sources
}

proc newt::char::same_loads {model farads} {
    set loads {}
    foreach output [dict get $model outputs] {
        dict set loads $output $farads
    }
    return $loads
}

# Leakage deck: an operating point in every input state
proc newt::char::leakage_deck {title corner model netlist} {
    variable options
    set vdd [dict get $corner vdd]
    set inputs [dict get $model inputs]
    set lines [circuit_lines $title $corner $model $netlist 0]
    lappend lines ".option klu $options" .control
    set index 0
    foreach state [states $inputs] {
        set terms [list "-($vdd) * i(vvdd)"]
        dict for {input value} $state {
            set level [expr {$value ? $vdd : 0.0}]
            lappend lines "alter v[string tolower $input] = $level"
            lappend terms "-($level) * i(v[string tolower $input])"
        }
        lappend lines op "let leakage_$index = [join $terms { + }]" "print leakage_$index"
        incr index
    }
    lappend lines quit .endc .end
    return "[join $lines \n]\n"
}
