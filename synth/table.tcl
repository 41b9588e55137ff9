namespace eval newt::synth {
    variable input_names {A B C}
    variable input_counts {2 1 4 2 8 3}
    variable styles {dvl dpl cmos cpl}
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

proc newt::synth::invert {literal} {
    switch -- $literal {
        VDD {return VSS}
        VSS {return VDD}
    }
    if {[regsub {_N$} $literal "" name]} {
        return $name
    }
    return ${literal}_N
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
#
# A branch is a series of stages from the output to its source, and a stage
# holds one or more devices in parallel, one per gate literal.
proc newt::synth::validate {net} {
    variable styles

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
    set style [style $net]
    if {$style ni $styles} {
        error "network for table $table has style \"$style\"; expected one of $styles"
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
        set type [dict get $branch type]
        if {$type ni {nmos pmos}} {
            error "$where has type \"$type\"; expected nmos or pmos"
        }
        if {$style eq "cpl" && $type ne "nmos"} {
            error "$where is $type; a CPL pass network is NMOS only"
        }
        set gates [dict get $branch gates]
        if {[llength $gates] == 0} {
            error "$where has no gates"
        }
        foreach stage $gates {
            if {[llength $stage] == 0} {
                error "$where has an empty stage"
            }
            foreach gate $stage {
                if {$gate ni $literals} {
                    error "$where has gate \"$gate\"; expected one of $literals"
                }
            }
            if {[llength [lsort -unique $stage]] != [llength $stage]} {
                error "$where repeats a gate within the stage {$stage}"
            }
        }
        set source [dict get $branch source]
        if {$source ni [concat VSS VDD $literals]} {
            error "$where has source \"$source\"; expected VSS, VDD or one of $literals"
        }
    }
    return $parsed
}

# Branches with every gate and source looked up in a dict of names
proc newt::synth::rename_branches {branches names} {
    lmap branch $branches {
        dict create type [dict get $branch type] \
            gates [lmap stage [dict get $branch gates] {
                lmap gate $stage {dict get $names $gate}
            }] \
            source [dict get $names [dict get $branch source]]
    }
}

# Networks built before styles existed read as DVL, which has the same level rules
proc newt::synth::style {net} {
    if {[dict exists $net style]} {
        return [dict get $net style]
    }
    return dvl
}

proc newt::synth::conducts {branch inputs vector} {
    set on [expr {[dict get $branch type] eq "nmos" ? 1 : 0}]
    foreach stage [dict get $branch gates] {
        set stage_on 0
        foreach gate $stage {
            if {[literal_value $gate $inputs $vector] == $on} {
                set stage_on 1
                break
            }
        }
        if {!$stage_on} {
            return 0
        }
    }
    return 1
}

# Output levels per vector
#
# A CPL network drives its pass node with the complement of the table, and the
# output inverter restores the level, so weak levels are allowed there. Every
# other style must drive each level strongly, and DPL must conduct through an
# NMOS and a PMOS branch on every vector.
proc newt::synth::check {net} {
    set parsed [validate $net]
    set table [dict get $parsed table]
    set inputs [dict get $parsed inputs]
    set style [style $net]
    set vector 0
    foreach value [dict get $parsed values] {
        set label [vector_label $inputs $vector]
        set driven {}
        set strong 0
        set types {}
        foreach branch [dict get $net branches] {
            if {![conducts $branch $inputs $vector]} {
                continue
            }
            set type [dict get $branch type]
            set source [dict get $branch source]
            switch -- $source {
                VSS {set level 0}
                VDD {set level 1}
                default {set level [literal_value $source $inputs $vector]}
            }
            lappend driven $level
            dict set types $type 1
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
        if {$style eq "cpl"} {
            if {$levels == $value} {
                error "network for table $table drives $levels onto its pass node at $label, where the output inverter needs [expr {1 - $value}]"
            }
        } else {
            if {$levels != $value} {
                error "network for table $table drives $levels at $label where the table gives $value"
            }
            if {!$strong} {
                error "network for table $table drives $value only weakly at $label"
            }
        }
        if {$style eq "dpl"} {
            foreach type {nmos pmos} {
                if {![dict exists $types $type]} {
                    error "DPL network for table $table conducts through no [string toupper $type] branch at $label"
                }
            }
        }
        incr vector
    }
    return [dict get $parsed values]
}

# Devices by type, and source terminals on input signals. A CPL network
# counts its output inverter.
proc newt::synth::count {net} {
    validate $net
    set counts [dict create nmos 0 pmos 0 terminations 0]
    foreach branch [dict get $net branches] {
        set gates [dict get $branch gates]
        dict incr counts [dict get $branch type] [llength [concat {*}$gates]]
        if {[dict get $branch source] ni {VSS VDD}} {
            dict incr counts terminations [llength [lindex $gates end]]
        }
    }
    if {[style $net] eq "cpl"} {
        dict incr counts nmos
        dict incr counts pmos
    }
    return $counts
}

# Figures of the pass network in the terms of Table 1 of "A general method in
# synthesis of pass-transistor circuits": gate and source terminations on
# input signals, and device terminals on the output node.
proc newt::synth::figures {net} {
    set parsed [validate $net]
    set used {}
    set gates 0
    set sources 0
    set output 0
    foreach branch [dict get $net branches] {
        set stages [dict get $branch gates]
        foreach gate [concat {*}$stages] {
            dict set used $gate 1
            incr gates
        }
        incr output [llength [lindex $stages 0]]
        set source [dict get $branch source]
        if {$source ni {VSS VDD}} {
            dict set used $source 1
            incr sources [llength [lindex $stages end]]
        }
    }
    set signals {}
    foreach literal [literals [dict get $parsed inputs]] {
        if {[dict exists $used $literal]} {
            lappend signals $literal
        }
    }
    return [dict create transistors $gates gates $gates sources $sources output $output signals $signals]
}
