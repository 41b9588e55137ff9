namespace eval newt::synth {
    variable covers {largest split}
    variable search {}
    variable built
    array set built {}
}

proc newt::synth::dvl {table args} {
    variable covers
    variable built

    if {[llength $args] % 2} {
        error "usage: newt::synth::dvl table ?-cover largest|split?"
    }
    set cover largest
    foreach {option value} $args {
        if {$option ne "-cover"} {
            error "newt::synth::dvl: unknown option \"$option\"; expected -cover"
        }
        set cover $value
    }
    if {$cover ni $covers} {
        error "unknown DVL cover \"$cover\"; expected largest or split"
    }
    set parsed [parse_table $table]
    if {[info exists built($cover,$table)]} {
        return $built($cover,$table)
    }

    if {$cover eq "largest"} {
        set branches [largest_cover $parsed]
    } else {
        set branches [split_cover $parsed]
    }
    set net [network dvl $table $branches]
    set built($cover,$table) $net
    return $net
}

# The builder
#
# Every form and every operation on a network ends here, so no network leaves
# the package without its levels checked on every vector.
proc newt::synth::network {style table branches} {
    variable styles
    if {$style ni $styles} {
        error "unknown style \"$style\"; expected one of $styles"
    }
    set parsed [parse_table $table]
    set net [dict create style $style table $table inputs [dict get $parsed inputs] \
        branches [lsort -command [namespace current]::compare_branches $branches]]
    check $net
    return $net
}

# Cubes and their minterms
proc newt::synth::cubes {inputs} {
    set count [llength $inputs]
    set cubes {}
    for {set code 1} {$code < 3 ** $count} {incr code} {
        set cube {}
        set rest $code
        foreach input $inputs {
            switch -- [expr {$rest % 3}] {
                1 {lappend cube $input}
                2 {lappend cube ${input}_N}
            }
            set rest [expr {$rest / 3}]
        }
        lappend cubes $cube
    }
    return $cubes
}

proc newt::synth::cube_minterms {cube inputs} {
    set minterms {}
    for {set vector 0} {$vector < 1 << [llength $inputs]} {incr vector} {
        set inside 1
        foreach literal $cube {
            if {![literal_value $literal $inputs $vector]} {
                set inside 0
                break
            }
        }
        if {$inside} {
            lappend minterms $vector
        }
    }
    return $minterms
}

proc newt::synth::mask {minterms} {
    set mask 0
    foreach vector $minterms {
        set mask [expr {$mask | (1 << $vector)}]
    }
    return $mask
}

proc newt::synth::pmos_gates {cube} {
    return [lmap literal $cube {invert $literal}]
}

# Minterms of the literal's value over the whole map
proc newt::synth::literal_mask {literal inputs} {
    set minterms {}
    for {set vector 0} {$vector < 1 << [llength $inputs]} {incr vector} {
        if {[literal_value $literal $inputs $vector]} {
            lappend minterms $vector
        }
    }
    return [mask $minterms]
}

proc newt::synth::candidates {parsed} {
    set inputs [dict get $parsed inputs]
    set ones [mask [lsearch -all -exact [dict get $parsed values] 1]]
    set full [expr {(1 << (1 << [llength $inputs])) - 1}]
    set zeros [expr {$full & ~$ones}]
    set candidates {}
    foreach cube [cubes $inputs] {
        set minterms [mask [cube_minterms $cube $inputs]]
        if {($minterms & $ones) == 0} {
            lappend candidates [dict create type nmos cube $cube gates $cube source VSS \
                strong $minterms weak 0 pass 0]
            continue
        }
        if {($minterms & $zeros) == 0} {
            lappend candidates [dict create type pmos cube $cube gates [pmos_gates $cube] \
                source VDD strong $minterms weak 0 pass 0]
            continue
        }

        # pass literals of the variables the cube leaves free
        foreach input $inputs {
            if {$input in $cube || "${input}_N" in $cube} {
                continue
            }
            foreach literal [list $input ${input}_N] {
                set high [literal_mask $literal $inputs]
                if {($high & $minterms) != ($ones & $minterms)} {
                    continue
                }
                set passes_one [expr {$minterms & $ones}]
                set passes_zero [expr {$minterms & $zeros}]
                lappend candidates [dict create type nmos cube $cube gates $cube \
                    source $literal strong $passes_zero weak $passes_one pass 1]
                lappend candidates [dict create type pmos cube $cube gates [pmos_gates $cube] \
                    source $literal strong $passes_one weak $passes_zero pass 1]
            }
        }
    }
    return $candidates
}

# Largest cubes only: drop a cube that a larger cube of the same kind contains
proc newt::synth::prime_candidates {candidates} {
    set kept {}
    foreach candidate $candidates {
        set kind [list [dict get $candidate type] [dict get $candidate source]]
        set cube [dict get $candidate cube]
        set contained 0
        foreach other $candidates {
            set other_cube [dict get $other cube]
            if {[list [dict get $other type] [dict get $other source]] ne $kind
                    || [llength $other_cube] >= [llength $cube]} {
                continue
            }
            set subset 1
            foreach literal $other_cube {
                if {$literal ni $cube} {
                    set subset 0
                    break
                }
            }
            if {$subset} {
                set contained 1
                break
            }
        }
        if {!$contained} {
            lappend kept $candidate
        }
    }

    # pass halves know their partner by index
    set result {}
    foreach candidate $kept {
        set partner -1
        if {[dict get $candidate pass]} {
            set index 0
            foreach other $kept {
                if {[dict get $other pass] && [dict get $other cube] eq [dict get $candidate cube]
                        && [dict get $other source] eq [dict get $candidate source]
                        && [dict get $other type] ne [dict get $candidate type]} {
                    set partner $index
                }
                incr index
            }
        }
        lappend result [dict replace $candidate partner $partner]
    }
    return $result
}

# Cover of the largest cubes
#
# The search adds one branch for the first unmet need (a minterm without a
# strong driver, or a weak minterm of a lone pass half without a constant
# branch) and prunes on cost, so it is exact over the prime candidates.
proc newt::synth::largest_cover {parsed} {
    variable search

    set candidates [prime_candidates [candidates $parsed]]
    set minterm_count [llength [dict get $parsed values]]
    set strong_options {}
    set constant_options {}
    for {set vector 0} {$vector < $minterm_count} {incr vector} {
        set strong {}
        set constant {}
        set index 0
        foreach candidate $candidates {
            if {([dict get $candidate strong] >> $vector) & 1} {
                lappend strong $index
                if {![dict get $candidate pass]} {
                    lappend constant $index
                }
            }
            incr index
        }
        lappend strong_options $strong
        lappend constant_options $constant
    }
    set facts {}
    set sizes {}
    foreach candidate $candidates {
        set size [llength [dict get $candidate gates]]
        lappend facts [list [dict get $candidate strong] [dict get $candidate weak] \
            [dict get $candidate pass] [dict get $candidate partner] \
            $size [branch_key $candidate]]
        lappend sizes $size
    }

    # small branches first, so that a cheap cover bounds the search early
    set by_size {{sizes left right} {
        expr {[lindex $sizes $left] - [lindex $sizes $right]}
    }}
    set strong_options [lmap options $strong_options {
        lsort -command [list apply $by_size $sizes] $options
    }]
    set constant_options [lmap options $constant_options {
        lsort -command [list apply $by_size $sizes] $options
    }]

    set search [dict create facts $facts full [expr {(1 << $minterm_count) - 1}] \
        strong_options $strong_options constant_options $constant_options \
        best {} best_cost {} seen {}]
    try {
        extend {} 0 0 0 0
        set chosen [dict get $search best]
    } finally {
        set search {}
    }
    if {$chosen eq ""} {
        error "no DVL cover found for table [dict get $parsed table]"
    }

    set branches {}
    foreach index $chosen {
        set candidate [lindex $candidates $index]
        lappend branches [dict create type [dict get $candidate type] \
            gates [dict get $candidate gates] source [dict get $candidate source]]
    }
    return $branches
}

proc newt::synth::extend {chosen set_bits strong constant transistors} {
    variable search

    if {[dict exists $search seen $set_bits]} {
        return
    }
    dict set search seen $set_bits 1

    set facts [dict get $search facts]
    set terminations 0
    foreach index $chosen {
        incr terminations [lindex $facts $index 2]
    }
    set best_cost [dict get $search best_cost]

    # first unmet need
    set need 0
    set options {}
    set uncovered [expr {[dict get $search full] & ~$strong}]
    if {$uncovered} {
        set need 1
        set vector [lowest_bit $uncovered]
        set options [lindex [dict get $search strong_options] $vector]
    } else {
        foreach index $chosen {
            lassign [lindex $facts $index] - weak pass partner
            if {!$pass || ($partner >= 0 && ((($set_bits >> $partner) & 1)))} {
                continue
            }
            set lacking [expr {$weak & ~$constant}]
            if {$lacking} {
                set need 1
                set vector [lowest_bit $lacking]
                if {$partner >= 0} {
                    lappend options $partner
                }
                lappend options {*}[lindex [dict get $search constant_options] $vector]
                break
            }
        }
    }

    if {!$need} {
        set keys [lsort [lmap index $chosen {lindex $facts $index 5}]]
        set cost [list $transistors $terminations [join $keys ";"]]
        if {$best_cost eq "" || [compare_costs $cost $best_cost] < 0} {
            dict set search best [lsort -integer $chosen]
            dict set search best_cost $cost
        }
        return
    }

    # every branch adds a transistor, so an open cover at the best count is beaten
    if {$best_cost ne "" && [compare_counts [list $transistors $terminations] $best_cost] >= 0} {
        return
    }
    foreach index $options {
        if {($set_bits >> $index) & 1} {
            continue
        }
        lassign [lindex $facts $index] more_strong - pass - size
        if {$best_cost ne "" && $transistors + $size > [lindex $best_cost 0]} {
            continue
        }
        set more_constant [expr {$pass ? 0 : $more_strong}]
        extend [concat $chosen $index] [expr {$set_bits | (1 << $index)}] \
            [expr {$strong | $more_strong}] [expr {$constant | $more_constant}] \
            [expr {$transistors + $size}]
    }
}

proc newt::synth::lowest_bit {mask} {
    set bit 0
    while {!(($mask >> $bit) & 1)} {
        incr bit
    }
    return $bit
}

# Split cover
#
# The map is decomposed on one variable into two functions of the others. A
# half that is constant becomes one device to its rail, a half that equals a
# literal becomes a pass pair, and any other half is its largest cover with
# the variable's literal added at the output end of every branch. Branches of
# one device type and source in a half share that device, and a branch that
# both halves hold needs no qualifier. The cheapest variable wins.
proc newt::synth::split_cover {parsed} {
    set inputs [dict get $parsed inputs]
    set values [dict get $parsed values]
    set options {}
    foreach variable $inputs {
        set index [lsearch -exact $inputs $variable]
        set rest [lreplace $inputs $index $index]
        set halves {}
        foreach half {0 1} {
            set bits {}
            for {set vector 0} {$vector < [llength $values]} {incr vector} {
                if {(($vector >> ([llength $inputs] - 1 - $index)) & 1) == $half} {
                    append bits [lindex $values $vector]
                }
            }
            lappend halves [half_branches $bits $rest]
        }
        set branches [join_halves $variable {*}$halves]
        lappend options [list [branches_cost $branches] $branches]
    }
    return [cheapest $options]
}

# Branches of one half, over the inputs left after the split; a branch with no
# gates is completed by the qualifier
proc newt::synth::half_branches {bits inputs} {
    if {[regexp {^0+$} $bits]} {
        return [list [dict create type nmos gates {} source VSS]]
    }
    if {[regexp {^1+$} $bits]} {
        return [list [dict create type pmos gates {} source VDD]]
    }
    foreach literal [literals $inputs] {
        set follows ""
        for {set vector 0} {$vector < [string length $bits]} {incr vector} {
            append follows [literal_value $literal $inputs $vector]
        }
        if {$follows eq $bits} {
            return [list [dict create type nmos gates {} source $literal] \
                [dict create type pmos gates {} source $literal]]
        }
    }

    # the half's own cover, written over the inputs left after the split
    set net [dvl $bits -cover largest]
    set names {VSS VSS VDD VDD}
    foreach from [dict get $net inputs] to $inputs {
        lappend names $from $to ${from}_N ${to}_N
    }
    return [rename_branches [dict get $net branches] $names]
}

proc newt::synth::join_halves {variable low high} {
    set shared {}
    foreach branch $low {
        if {[llength [dict get $branch gates]] && $branch in $high} {
            lappend shared $branch
        }
    }
    set branches $shared
    foreach half {0 1} own [list $low $high] {
        set qualifier(nmos) [expr {$half ? $variable : "${variable}_N"}]
        set qualifier(pmos) [invert $qualifier(nmos)]

        # one-stage branches of a type and source share the qualifier
        set groups {}
        set order {}
        foreach branch $own {
            if {$branch in $shared} {
                continue
            }
            set gates [dict get $branch gates]
            set key [list [dict get $branch type] [dict get $branch source]]
            if {[llength $gates] == 1} {
                if {![dict exists $groups $key]} {
                    lappend order $key
                }
                dict lappend groups $key [lindex $gates 0]
            } else {
                lappend branches [dict create type [dict get $branch type] \
                    gates [concat [list $qualifier([dict get $branch type])] $gates] \
                    source [dict get $branch source]]
            }
        }
        foreach key $order {
            lassign $key type source
            set stage [lsort -unique [concat {*}[dict get $groups $key]]]
            lappend branches [dict create type $type \
                gates [list $qualifier($type) $stage] source $source]
        }
    }
    return $branches
}

proc newt::synth::branches_cost {branches} {
    set transistors 0
    set terminations 0
    set keys {}
    foreach branch $branches {
        set gates [dict get $branch gates]
        incr transistors [llength [concat {*}$gates]]
        if {[dict get $branch source] ni {VSS VDD}} {
            incr terminations [llength [lindex $gates end]]
        }
        lappend keys [branch_key $branch]
    }
    return [list $transistors $terminations [join [lsort $keys] ";"]]
}

proc newt::synth::branch_key {branch} {
    return "[dict get $branch type] [dict get $branch source] [dict get $branch gates]"
}

proc newt::synth::compare_branches {left right} {
    return [string compare [branch_key $left] [branch_key $right]]
}

proc newt::synth::compare_counts {left right} {
    foreach a [lrange $left 0 1] b [lrange $right 0 1] {
        if {$a != $b} {
            return [expr {$a < $b ? -1 : 1}]
        }
    }
    return 0
}

# Branches of the lowest cost among {cost branches} options
proc newt::synth::cheapest {options} {
    if {[llength $options] == 0} {
        error "no network to choose from"
    }
    set best [lindex $options 0]
    foreach option [lrange $options 1 end] {
        if {[compare_costs [lindex $option 0] [lindex $best 0]] < 0} {
            set best $option
        }
    }
    return [lindex $best 1]
}

# Ties on transistors and terminations go to the cover whose sorted branch
# keys ("type source gates") read lowest as text, so NMOS and then sources
# early in A, A_N, B order win, whatever order the search met them in.
proc newt::synth::compare_costs {left right} {
    set order [compare_counts $left $right]
    if {$order != 0} {
        return $order
    }
    return [string compare [lindex $left 2] [lindex $right 2]]
}
