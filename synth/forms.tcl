# One entry for every form
proc newt::synth::build {table args} {
    variable styles
    variable covers

    if {[llength $args] % 2} {
        error "usage: newt::synth::build table ?-style dvl|dpl|cmos|cpl? ?-cover largest|split?"
    }
    set options [dict create -style dvl]
    foreach {option value} $args {
        if {$option ni {-style -cover}} {
            error "newt::synth::build: unknown option \"$option\"; expected -style or -cover"
        }
        dict set options $option $value
    }
    set style [dict get $options -style]
    if {$style ni $styles} {
        error "unknown style \"$style\"; expected one of $styles"
    }
    if {$style eq "dvl"} {
        return [dvl $table {*}[dict remove $options -style]]
    }
    if {[dict exists $options -cover]} {
        error "a cover is chosen for DVL only; style $style takes no -cover"
    }
    return [$style $table]
}

# Exact covers
#
# Every cover of the need mask that is cheapest by the summed size of its
# candidates, then by their number. Candidates are {mask size}; a cover is a
# sorted list of candidate indices.
proc newt::synth::cheapest_covers {candidates need} {
    variable covering
    set options {}
    for {set vector 0} {(1 << $vector) <= $need} {incr vector} {
        set indices {}
        set index 0
        foreach candidate $candidates {
            if {([lindex $candidate 0] >> $vector) & 1} {
                lappend indices $index
            }
            incr index
        }
        lappend options $indices
    }
    set covering [dict create candidates $candidates options $options best {} covers {}]
    try {
        cover_step $need {} 0
        set covers [lsort -unique [dict get $covering covers]]
    } finally {
        set covering {}
    }
    return $covers
}

proc newt::synth::cover_step {need chosen size} {
    variable covering
    set best [dict get $covering best]
    if {$need == 0} {
        set cost [list $size [llength $chosen]]
        set order [expr {$best eq "" ? -1 : [compare_counts $cost $best]}]
        if {$order < 0} {
            dict set covering best $cost
            dict set covering covers [list [lsort -integer $chosen]]
        } elseif {$order == 0} {
            dict lappend covering covers [lsort -integer $chosen]
        }
        return
    }
    if {$best ne "" && $size >= [lindex $best 0]} {
        return
    }
    set candidates [dict get $covering candidates]
    foreach index [lindex [dict get $covering options] [lowest_bit $need]] {
        if {$index ni $chosen} {
            lassign [lindex $candidates $index] mask more
            cover_step [expr {$need & ~$mask}] [concat $chosen $index] [expr {$size + $more}]
        }
    }
}

# Cubes on which the table equals a literal, each with that literal as its
# source. A constant cube is sourced from a literal of its own that holds the
# constant, so the network needs no rail.
proc newt::synth::pass_cubes {values inputs} {
    set ones [mask [lsearch -all -exact $values 1]]
    set cubes {}
    foreach cube [cubes $inputs] {
        set minterms [mask [cube_minterms $cube $inputs]]
        foreach literal [literals $inputs] {
            set high [literal_mask $literal $inputs]
            if {($high & $minterms) == ($ones & $minterms)} {
                lappend cubes [dict create cube $cube source $literal mask $minterms]
            }
        }
    }
    return $cubes
}

proc newt::synth::pass_covers {cubes full} {
    set candidates [lmap cube $cubes {
        list [dict get $cube mask] [llength [dict get $cube cube]]
    }]
    return [cheapest_covers $candidates $full]
}

proc newt::synth::pass_branches {cubes cover type} {
    set branches {}
    foreach index $cover {
        set cube [dict get [lindex $cubes $index] cube]
        set gates [expr {$type eq "nmos" ? $cube : [pmos_gates $cube]}]
        lappend branches [dict create type $type gates $gates \
            source [dict get [lindex $cubes $index] source]]
    }
    return $branches
}

# Terminals on each literal, gates and sources counted apart
proc newt::synth::literal_loads {branches inputs} {
    set literals [literals $inputs]
    set gates [lrepeat [llength $literals] 0]
    set sources $gates
    foreach branch $branches {
        foreach gate [concat {*}[dict get $branch gates]] {
            set index [lsearch -exact $literals $gate]
            lset gates $index [expr {[lindex $gates $index] + 1}]
        }
        set index [lsearch -exact $literals [dict get $branch source]]
        if {$index >= 0} {
            lset sources $index [expr {[lindex $sources $index] + [llength [lindex [dict get $branch gates] end]]}]
        }
    }
    return [list $gates $sources]
}

# Input load balance, after Section 3.1.1 of "A general method in synthesis
# of pass-transistor circuits": the spread of gate terminals over the literals
# plus the spread of source terminals, for two sets of branches together
proc newt::synth::load_spread {first second} {
    set spread 0
    foreach one $first other $second {
        set loads [lsort -integer [lmap a $one b $other {expr {$a + $b}}]]
        incr spread [expr {[lindex $loads end] - [lindex $loads 0]}]
    }
    return $spread
}

# DPL
#
# Every minterm is covered twice, once by an NMOS pass stack and once by a
# PMOS pass stack. Both covers are among the cheapest, and of those the pair
# with the most even input load wins.
proc newt::synth::dpl {table} {
    set least {}
    set options {}
    foreach pair [dpl_pairs $table] {
        lassign $pair spread branches
        if {$least ne "" && $spread > $least} {
            continue
        }
        if {$least eq "" || $spread < $least} {
            set least $spread
            set options {}
        }
        lappend options [list [list $spread 0 [lindex [branches_cost $branches] 2]] $branches]
    }
    return [network dpl $table [cheapest $options]]
}

# Every DPL network of the cheapest covers, the most even input load first
# and then the lowest branch keys, for a cell that weighs its pin loads over
# several networks
proc newt::synth::dpl_options {table} {
    set ranked [lmap pair [dpl_pairs $table] {
        lassign $pair spread branches
        list $spread [lindex [branches_cost $branches] 2] $branches
    }]
    set ranked [lsort -index 1 $ranked]
    set ranked [lsort -integer -index 0 $ranked]
    return [lmap entry $ranked {network dpl $table [lindex $entry 2]}]
}

# Every pair of a cheapest NMOS cover and a cheapest PMOS cover, as
# {spread branches}
proc newt::synth::dpl_pairs {table} {
    set parsed [parse_table $table]
    set inputs [dict get $parsed inputs]
    set cubes [pass_cubes [dict get $parsed values] $inputs]
    set covers [pass_covers $cubes [expr {(1 << [llength [dict get $parsed values]]) - 1}]]
    foreach type {nmos pmos} {
        set branches($type) {}
        set loads($type) {}
        foreach cover $covers {
            set set [pass_branches $cubes $cover $type]
            lappend branches($type) $set
            lappend loads($type) [literal_loads $set $inputs]
        }
    }
    set pairs {}
    foreach low $branches(nmos) low_loads $loads(nmos) {
        foreach high $branches(pmos) high_loads $loads(pmos) {
            lappend pairs [list [load_spread $low_loads $high_loads] [concat $low $high]]
        }
    }
    return $pairs
}

# CPL
#
# An NMOS pass network drives the complement of the table onto a pass node,
# and the output inverter restores the level.
proc newt::synth::cpl {table} {
    set parsed [parse_table $table]
    set inputs [dict get $parsed inputs]
    set complement [lmap value [dict get $parsed values] {expr {1 - $value}}]
    set cubes [pass_cubes $complement $inputs]
    set covers [pass_covers $cubes [expr {(1 << [llength $complement]) - 1}]]
    set options [lmap cover $covers {
        set branches [pass_branches $cubes $cover nmos]
        list [branches_cost $branches] $branches
    }]
    return [network cpl $table [cheapest $options]]
}

# Static CMOS
#
# The pull-down is the complement's smallest sum of products, one NMOS stack
# per cube, and the pull-up is its dual, a series of parallel PMOS groups. The
# mirror image, built from the table's own sum of products, is taken where it
# has fewer devices. A constant is a tie to its rail.
proc newt::synth::cmos {table} {
    set parsed [parse_table $table]
    set inputs [dict get $parsed inputs]
    set values [dict get $parsed values]
    set first [lindex $inputs 0]
    if {[lsort -unique $values] eq "0"} {
        return [network cmos $table [list \
            [dict create type nmos gates $first source VSS] \
            [dict create type nmos gates ${first}_N source VSS]]]
    }
    if {[lsort -unique $values] eq "1"} {
        return [network cmos $table [list \
            [dict create type pmos gates $first source VDD] \
            [dict create type pmos gates ${first}_N source VDD]]]
    }

    set complement [lmap value $values {expr {1 - $value}}]
    set from_complement [cmos_branches [smallest_sum $complement $inputs] nmos]
    set from_table [cmos_branches [smallest_sum $values $inputs] pmos]
    set branches $from_complement
    if {[lindex [branches_cost $from_table] 0] < [lindex [branches_cost $from_complement] 0]} {
        set branches $from_table
    }
    return [network cmos $table $branches]
}

# Stacks of one type for the cubes, and the dual group of the other type
proc newt::synth::cmos_branches {cubes type} {
    set other [expr {$type eq "nmos" ? "pmos" : "nmos"}]
    set rail(nmos) VSS
    set rail(pmos) VDD
    set branches {}
    set groups {}
    foreach cube $cubes {
        set gates [expr {$type eq "nmos" ? $cube : [pmos_gates $cube]}]
        lappend branches [dict create type $type gates $gates source $rail($type)]
        lappend groups [expr {$type eq "nmos" ? $cube : [pmos_gates $cube]}]
    }

    # the smallest group sits at the output, which keeps its load low
    set groups [lsort -command [namespace current]::compare_groups $groups]
    lappend branches [dict create type $other gates $groups source $rail($other)]
    return $branches
}

proc newt::synth::compare_groups {left right} {
    if {[llength $left] != [llength $right]} {
        return [expr {[llength $left] < [llength $right] ? -1 : 1}]
    }
    return [string compare $left $right]
}

# Smallest sum of products of the ones, by literals and then cubes
proc newt::synth::smallest_sum {values inputs} {
    set ones [mask [lsearch -all -exact $values 1]]
    set implicants {}
    foreach cube [cubes $inputs] {
        set minterms [mask [cube_minterms $cube $inputs]]
        if {($minterms & ~$ones) == 0} {
            lappend implicants $cube $minterms
        }
    }
    set cubes [dict keys $implicants]
    set candidates [lmap cube $cubes {list [dict get $implicants $cube] [llength $cube]}]
    set best {}
    foreach cover [cheapest_covers $candidates $ones] {
        set chosen [lsort [lmap index $cover {lindex $cubes $index}]]
        if {$best eq "" || [string compare $chosen $best] < 0} {
            set best $chosen
        }
    }
    return $best
}

# Complementarity and duality
#
# Complementarity inverts the pass signals, and a rail counts as one. Duality
# inverts the gate signals and, in DVL and static CMOS, swaps the rails. DVL
# and static CMOS drive each level through the device that passes it
# strongly, so there the device types are exchanged as well. A PMOS with
# inverted gates conducts on the same vectors as the NMOS it replaces, which
# leaves each branch conducting where it did and driving its new level
# strongly. DPL and CPL keep their device types.
proc newt::synth::complement {net} {
    set parsed [validate $net]
    set style [style $net]
    set table [join [lmap value [dict get $parsed values] {expr {1 - $value}}] ""]
    set branches {}
    foreach branch [dict get $net branches] {
        set source [invert [dict get $branch source]]
        if {$style in {dvl cmos}} {
            lappend branches [dict create type [other_type [dict get $branch type]] \
                gates [invert_gates [dict get $branch gates]] source $source]
        } else {
            lappend branches [dict replace $branch source $source]
        }
    }
    return [network $style $table $branches]
}

proc newt::synth::dual {net} {
    set parsed [validate $net]
    set style [style $net]
    set values [dict get $parsed values]
    set last [expr {[llength $values] - 1}]
    set table ""
    for {set vector 0} {$vector <= $last} {incr vector} {
        append table [expr {1 - [lindex $values [expr {$last - $vector}]]}]
    }
    set branches {}
    foreach branch [dict get $net branches] {
        if {$style in {dvl cmos}} {
            set source [dict get $branch source]
            if {$source in {VSS VDD}} {
                set source [invert $source]
            }
            lappend branches [dict create type [other_type [dict get $branch type]] \
                gates [dict get $branch gates] source $source]
        } else {
            lappend branches [dict replace $branch gates [invert_gates [dict get $branch gates]]]
        }
    }
    return [network $style $table $branches]
}

proc newt::synth::other_type {type} {
    return [expr {$type eq "nmos" ? "pmos" : "nmos"}]
}

proc newt::synth::invert_gates {stages} {
    return [lmap stage $stages {lmap gate $stage {invert $gate}}]
}
