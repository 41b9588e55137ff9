package require newt::ngspice

namespace eval newt::char {}

# Waveform files
#
# ngspice's wrdata with wr_singlescale and wr_vecnames writes one header line
# of vector names and then one row of numbers per time point.
proc newt::char::read_waveform {file names} {
    if {![file exists $file]} {
        error "waveform $file is missing; the ngspice run did not write it"
    }
    set fh [open $file]
    set text [read $fh]
    close $fh
    set lines [split [string trim $text] \n]
    if {[llength $lines] < 3} {
        error "waveform $file holds [llength $lines] lines, too few for a transient"
    }

    # Header
    set header [string tolower [lindex $lines 0]]
    set expected [string tolower [linsert $names 0 time]]
    if {[regexp -all {\S+} $header] != [llength $expected] || [lrange $header 0 end] ne $expected} {
        error "waveform $file has columns \"[string trim [lindex $lines 0]]\", expected \"[join $expected { }]\""
    }

    # Rows
    set columns [llength $expected]
    set data [lrepeat $columns {}]
    set previous ""
    set number 1
    foreach line [lrange $lines 1 end] {
        incr number
        if {[catch {llength $line} count] || $count != $columns} {
            error "waveform $file line $number has [expr {[catch {llength $line}] ? "unreadable" : $count}] fields, expected $columns: \"[string range $line 0 80]\""
        }
        set index 0
        foreach value $line {
            if {![newt::ngspice::is_number $value]} {
                error "waveform $file line $number holds \"$value\", not a number"
            }
            lset data $index end+1 $value
            incr index
        }
        set time [lindex $line 0]
        if {$previous ne "" && $time < $previous} {
            error "waveform $file line $number goes back in time ($time after $previous)"
        }
        set previous $time
    }

    set waveform [dict create]
    foreach name $expected column $data {
        dict set waveform $name $column
    }
    return $waveform
}

# Crossings
#
# The first crossing of level in the given direction at or after time from,
# found by linear interpolation between the simulator's own time points.
proc newt::char::crossing {times values level direction {from -inf}} {
    if {$direction ni {rise fall}} {
        error "crossing direction \"$direction\" is not rise or fall"
    }
    if {[llength $times] != [llength $values] || [llength $times] < 2} {
        error "crossing needs two equal lists of at least two points, got [llength $times] times and [llength $values] values"
    }
    set sign [expr {$direction eq "rise" ? 1.0 : -1.0}]
    set last_time [lindex $times 0]
    set last_value [expr {$sign * ([lindex $values 0] - $level)}]
    foreach time [lrange $times 1 end] value [lrange $values 1 end] {
        set value [expr {$sign * ($value - $level)}]
        if {$time >= $from && $last_value < 0 && $value >= 0} {
            set at [expr {$last_time + ($time - $last_time) * (-$last_value) / ($value - $last_value)}]
            if {$at >= $from} {
                return $at
            }
        }
        set last_time $time
        set last_value $value
    }
    error "no [expr {$direction eq "rise" ? "rising" : "falling"}] crossing of $level after $from"
}

# Time between the lower and upper slew levels, in the edge's own order
proc newt::char::transition {times values low high direction {from -inf}} {
    if {$low >= $high} {
        error "slew levels $low and $high are not in rising order"
    }
    if {$direction eq "rise"} {
        set first [crossing $times $values $low rise $from]
        set second [crossing $times $values $high rise $first]
    } else {
        set first [crossing $times $values $high fall $from]
        set second [crossing $times $values $low fall $first]
    }
    return [expr {$second - $first}]
}

# Trapezoid integral between two times inside the waveform
proc newt::char::integral {times values from to} {
    if {$to < $from} {
        error "integral from $from to $to runs backwards"
    }
    set start [lindex $times 0]
    set end [lindex $times end]
    if {$from < $start || $to > $end} {
        error "integral from $from to $to leaves the waveform, which runs from $start to $end"
    }
    set sum 0.0
    set last_time ""
    foreach time $times value $values {
        if {$last_time ne ""} {
            set left [expr {max($last_time, $from)}]
            set right [expr {min($time, $to)}]
            if {$right > $left} {
                set slope [expr {($value - $last_value) / ($time - $last_time)}]
                set at_left [expr {$last_value + $slope * ($left - $last_time)}]
                set at_right [expr {$last_value + $slope * ($right - $last_time)}]
                set sum [expr {$sum + 0.5 * ($at_left + $at_right) * ($right - $left)}]
            }
        }
        set last_time $time
        set last_value $value
    }
    return $sum
}

# Value at a time, by linear interpolation
proc newt::char::value_at {times values at} {
    set start [lindex $times 0]
    set end [lindex $times end]
    if {$at < $start || $at > $end} {
        error "time $at lies outside the waveform, which runs from $start to $end"
    }
    set last_time ""
    foreach time $times value $values {
        if {$time >= $at} {
            if {$last_time eq "" || $time == $last_time} {
                return $value
            }
            return [expr {$last_value + ($value - $last_value) * ($at - $last_time) / ($time - $last_time)}]
        }
        set last_time $time
        set last_value $value
    }
    return [lindex $values end]
}
