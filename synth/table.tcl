namespace eval newt::synth {
    variable input_names {A B C}
    variable input_counts {2 1 4 2 8 3}
}

# Truth tables
proc newt::synth::parse_table {bits} {
    variable input_names
    variable input_counts

    if {$bits eq ""} {
        error "truth table is empty"
    }
    if {![regexp {^[01]+$} $bits]} {
        error "truth table \"$bits\" holds a character other than 0 and 1"
    }
    set length [string length $bits]
    if {![dict exists $input_counts $length]} {
        error "truth table \"$bits\" has $length entries; expected 2, 4 or 8"
    }
    set count [dict get $input_counts $length]
    return [dict create \
        table $bits \
        inputs [lrange $input_names 0 [expr {$count - 1}]] \
        values [split $bits ""]]
}

proc newt::synth::literals {inputs} {
    set literals {}
    foreach input $inputs {
        lappend literals $input ${input}_N
    }
    return $literals
}

# Value of literal A or A_N on one input vector, A the most significant bit
proc newt::synth::literal_value {literal inputs vector} {
    set inverted [regsub {_N$} $literal "" name]
    set index [lsearch -exact $inputs $name]
    if {$index < 0} {
        error "literal \"$literal\" names no input of {$inputs}"
    }
    set bit [expr {($vector >> ([llength $inputs] - 1 - $index)) & 1}]
    return [expr {$inverted ? 1 - $bit : $bit}]
}

proc newt::synth::vector_label {inputs vector} {
    return "[join $inputs ""]=[format %0*b [llength $inputs] $vector]"
}

# Network structure
proc newt::synth::validate {net} {
    if {[catch {dict size $net}]} {
        error "network is not a dict: \"$net\""
    }
    foreach key {table inputs branches} {
        if {![dict exists $net $key]} {
            error "network has no \"$key\" entry"
        }
    }
    set table [dict get $net table]
    set parsed [parse_table $table]
    set inputs [dict get $parsed inputs]
    if {[dict get $net inputs] ne $inputs} {
        error "network for table $table lists inputs {[dict get $net inputs]}; the table has {$inputs}"
    }
    set literals [literals $inputs]
    set number 0
    foreach branch [dict get $net branches] {
        set where "network for table $table, branch $number"
        incr number
        if {[catch {dict size $branch}]} {
            error "$where is not a dict: \"$branch\""
        }
        foreach key {type gates source} {
            if {![dict exists $branch $key]} {
                error "$where has no \"$key\" entry"
            }
        }
        if {[dict get $branch type] ni {nmos pmos}} {
            error "$where has type \"[dict get $branch type]\"; expected nmos or pmos"
        }
        set gates [dict get $branch gates]
        if {[llength $gates] == 0} {
            error "$where has no gates"
        }
        foreach gate $gates {
            if {$gate ni $literals} {
                error "$where has gate \"$gate\"; expected one of $literals"
            }
        }
        set source [dict get $branch source]
        if {$source ni [concat VSS VDD $literals]} {
            error "$where has source \"$source\"; expected VSS, VDD or one of $literals"
        }
    }
    return $parsed
}

# Output levels per vector
proc newt::synth::check {net} {
    set parsed [validate $net]
    set table [dict get $parsed table]
    set inputs [dict get $parsed inputs]
    set vector 0
    foreach value [dict get $parsed values] {
        set label [vector_label $inputs $vector]
        set driven {}
        set strong 0
        foreach branch [dict get $net branches] {
            set type [dict get $branch type]
            set on [expr {$type eq "nmos" ? 1 : 0}]
            set conducts 1
            foreach gate [dict get $branch gates] {
                if {[literal_value $gate $inputs $vector] != $on} {
                    set conducts 0
                    break
                }
            }
            if {!$conducts} {
                continue
            }
            set source [dict get $branch source]
            switch -- $source {
                VSS {set level 0}
                VDD {set level 1}
                default {set level [literal_value $source $inputs $vector]}
            }
            lappend driven $level
            if {($type eq "nmos" && $level == 0) || ($type eq "pmos" && $level == 1)} {
                set strong 1
            }
        }
        set levels [lsort -unique $driven]
        if {[llength $levels] == 0} {
            error "network for table $table leaves the output floating at $label"
        }
        if {[llength $levels] > 1} {
            error "network for table $table drives opposite values onto the output at $label"
        }
        if {$levels != $value} {
            error "network for table $table drives $levels at $label where the table gives $value"
        }
        if {!$strong} {
            error "network for table $table drives $value only weakly at $label"
        }
        incr vector
    }
    return [dict get $parsed values]
}

proc newt::synth::count {net} {
    validate $net
    set counts [dict create nmos 0 pmos 0 terminations 0]
    foreach branch [dict get $net branches] {
        dict incr counts [dict get $branch type] [llength [dict get $branch gates]]
        if {[dict get $branch source] ni {VSS VDD}} {
            dict incr counts terminations
        }
    }
    return $counts
}
