namespace eval newt::synth {
    variable search {}
}

proc newt::synth::dvl {table args} {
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
    switch -- $cover {
        largest {}
        split {
            error "DVL cover \"split\" is not built yet; use -cover largest"
        }
        default {
            error "unknown DVL cover \"$cover\"; expected largest or split"
        }
    }

    set parsed [parse_table $table]
    set candidates [prime_candidates [candidates $parsed]]
    set chosen [cheapest_cover $candidates [llength [dict get $parsed values]]]
    if {$chosen eq ""} {
        error "no DVL cover found for table $table"
    }

    set branches {}
    foreach index $chosen {
        set candidate [lindex $candidates $index]
        lappend branches [dict create \
            type [dict get $candidate type] \
            gates [dict get $candidate gates] \
            source [dict get $candidate source]]
    }
    set net [dict create table $table inputs [dict get $parsed inputs] \
        branches [lsort -command [namespace current]::compare_branches $branches]]
    check $net
    return $net
}

# Cubes and their branches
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

proc newt::synth::pmos_gates {cube} {
    set gates {}
    foreach literal $cube {
        if {[regsub {_N$} $literal "" name]} {
            lappend gates $name
        } else {
            lappend gates ${literal}_N
        }
    }
    return $gates
}

proc newt::synth::candidates {parsed} {
    set inputs [dict get $parsed inputs]
    set values [dict get $parsed values]
    set candidates {}
    foreach cube [cubes $inputs] {
        set minterms [cube_minterms $cube $inputs]
        set levels {}
        foreach vector $minterms {
            lappend levels [lindex $values $vector]
        }
        set levels [lsort -unique $levels]

        if {$levels eq "0"} {
            lappend candidates [dict create type nmos cube $cube gates $cube source VSS \
                strong $minterms weak {} pass 0]
            continue
        }
        if {$levels eq "1"} {
            lappend candidates [dict create type pmos cube $cube gates [pmos_gates $cube] \
                source VDD strong $minterms weak {} pass 0]
            continue
        }

        # pass literals of the variables the cube leaves free
        foreach input $inputs {
            if {$input in $cube || "${input}_N" in $cube} {
                continue
            }
            foreach literal [list $input ${input}_N] {
                set follows 1
                set ones {}
                set zeros {}
                foreach vector $minterms {
                    set level [literal_value $literal $inputs $vector]
                    if {$level != [lindex $values $vector]} {
                        set follows 0
                        break
                    }
                    if {$level} {
                        lappend ones $vector
                    } else {
                        lappend zeros $vector
                    }
                }
                if {!$follows} {
                    continue
                }
                lappend candidates [dict create type nmos cube $cube gates $cube \
                    source $literal strong $zeros weak $ones pass 1]
                lappend candidates [dict create type pmos cube $cube gates [pmos_gates $cube] \
                    source $literal strong $ones weak $zeros pass 1]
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

# Cover search
#
# The search adds one branch for the first unmet need (a minterm without a
# strong driver, or a weak minterm of a lone pass half without a constant
# branch) and prunes on cost, so it is exact over the prime candidates.
proc newt::synth::cheapest_cover {candidates minterm_count} {
    variable search
    set search [dict create candidates $candidates minterms $minterm_count \
        best {} best_cost {} seen {}]
    extend {}
    set chosen [dict get $search best]
    set search {}
    return $chosen
}

proc newt::synth::extend {chosen} {
    variable search
    set key [lsort -integer $chosen]
    if {[dict exists $search seen $key]} {
        return
    }
    dict set search seen $key 1

    set candidates [dict get $search candidates]
    set cost [cover_cost $candidates $chosen]
    set best_cost [dict get $search best_cost]
    set need [first_need $candidates $chosen [dict get $search minterms]]

    if {$need eq ""} {
        if {$best_cost eq "" || [compare_costs $cost $best_cost] < 0} {
            dict set search best $key
            dict set search best_cost $cost
        }
        return
    }

    # every branch adds a transistor, so an open cover at the best count is beaten
    if {$best_cost ne "" && [compare_counts $cost $best_cost] >= 0} {
        return
    }
    foreach index [dict get $need options] {
        if {$index ni $chosen} {
            extend [concat $chosen $index]
        }
    }
}

proc newt::synth::first_need {candidates chosen minterm_count} {
    set strong {}
    set constant {}
    foreach index $chosen {
        set candidate [lindex $candidates $index]
        foreach vector [dict get $candidate strong] {
            dict set strong $vector 1
            if {![dict get $candidate pass]} {
                dict set constant $vector 1
            }
        }
    }

    for {set vector 0} {$vector < $minterm_count} {incr vector} {
        if {![dict exists $strong $vector]} {
            set options {}
            set index 0
            foreach candidate $candidates {
                if {$vector in [dict get $candidate strong]} {
                    lappend options $index
                }
                incr index
            }
            return [dict create minterm $vector options $options]
        }
    }

    foreach index $chosen {
        set candidate [lindex $candidates $index]
        set partner [dict get $candidate partner]
        if {![dict get $candidate pass] || $partner in $chosen} {
            continue
        }
        foreach vector [dict get $candidate weak] {
            if {[dict exists $constant $vector]} {
                continue
            }
            set options {}
            if {$partner >= 0} {
                lappend options $partner
            }
            set other 0
            foreach item $candidates {
                if {![dict get $item pass] && $vector in [dict get $item strong]} {
                    lappend options $other
                }
                incr other
            }
            return [dict create minterm $vector options $options]
        }
    }
    return ""
}

proc newt::synth::cover_cost {candidates chosen} {
    set transistors 0
    set terminations 0
    set keys {}
    foreach index $chosen {
        set candidate [lindex $candidates $index]
        incr transistors [llength [dict get $candidate gates]]
        if {[dict get $candidate source] ni {VSS VDD}} {
            incr terminations
        }
        lappend keys [branch_key $candidate]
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
