namespace eval newt::hard {
    variable root [file dirname [file dirname [file normalize [info script]]]]
}
source [file join $newt::hard::root hard geometry.tcl]

# One Magic session

proc newt::hard::magicrc {} {
    global env
    if {![info exists env(PDK_ROOT)] || $env(PDK_ROOT) eq ""} {
        error "PDK_ROOT is not set; Magic needs the kit's tech file under it"
    }
    set rc [file join $env(PDK_ROOT) ihp-sg13g2 libs.tech magic ihp-sg13g2.magicrc]
    if {![file readable $rc]} {
        error "the kit's Magic rc file $rc is missing"
    }
    if {[auto_execok magic] eq ""} {
        error "magic is not on PATH"
    }
    return $rc
}

# Measures one layout in Magic and returns the result, distances in um
proc newt::hard::measure {layout latches folder} {
    variable root
    global env
    set rc [magicrc]
    if {![file readable $layout]} {
        error "layout $layout is missing"
    }
    file delete -force $folder
    file mkdir $folder
    set saved [array get env NEWT_*]
    set env(NEWT_LAYOUT) [file normalize $layout]
    set env(NEWT_OUT) [file normalize $folder]
    set env(NEWT_LATCHES) [expr {[llength $latches] ? $latches : "none"}]

    # Magic falls back to reading stdin when its script dies before its own
    # exit, and would then exit 0; "exit 3" on stdin marks that case.
    set script [file join $root hard measure.tcl]
    set status [catch {exec magic -dnull -noconsole -rcfile $rc $script << "exit 3\n" 2>@1} output options]
    array unset env NEWT_*
    array set env $saved

    set log [file join $folder magic.txt]
    set fh [open $log w]
    puts $fh $output
    close $fh
    if {$status} {
        set code [dict get $options -errorcode]
        set lines [lsearch -all -inline -regexp [split $output \n] {^hard/measure.tcl:}]
        if {[lindex $code 0] eq "CHILDSTATUS" && [lindex $code 2] == 3} {
            error "Magic stopped before the end of hard/measure.tcl on $layout (see $log)"
        }
        error "Magic failed on $layout: [join $lines {; }] (see $log)"
    }
    set result_file [file join $folder result.tcl]
    if {![file readable $result_file]} {
        error "Magic wrote no result for $layout (see $log)"
    }
    set fh [open $result_file]
    set result [string trim [read $fh]]
    close $fh
    return [in_microns $result]
}

# Distances and points from Magic units to um
proc newt::hard::in_microns {result} {
    set unit [dict get $result unit]
    set worst [dict get $result tap worst]
    dict set result tap_um [expr {[dict get $worst distance] * $unit}]
    lassign [dict get $worst point] x y
    dict set result tap_point_um [list [expr {$x * $unit}] [expr {$y * $unit}]]
    if {[dict exists $result spacing]} {
        dict set result spacing_um [expr {[dict get $result spacing worst distance] * $unit}]
    }
    return $result
}

# Latches from a cell's storage labels, grouped by the letters before the
# node number
proc newt::hard::latches {labels} {
    set groups [dict create]
    foreach label $labels {
        if {![regexp {^([a-z]+)([0-9]+)$} $label -> prefix number]} {
            error "storage label \"$label\" is not a latch prefix and a node number"
        }
        dict lappend groups $prefix $label
    }
    set result {}
    dict for {prefix nodes} $groups {
        if {[llength $nodes] != 4} {
            error "latch $prefix has [llength $nodes] storage labels ([join $nodes { }]), not the four of a DICE latch"
        }
        lappend result $nodes
    }
    return $result
}

proc newt::hard::cell_latches {cell} {
    variable root
    set template [namespace eval :: [list source [file join $root tech template.tcl]]]
    set labels {}
    if {[dict exists $template storage_labels $cell]} {
        set labels [dict get $template storage_labels $cell]
    }
    return [latches $labels]
}

# Report lines

proc newt::hard::place {result} {
    set record [dict get $result tap worst record]
    lassign [dict get $result tap_point_um] x y
    return [format "%s gate %s, farthest point (%.3f, %.3f) um" \
        [dict get $record model] [dict get $record gate] $x $y]
}

proc newt::hard::cell_line {name result} {
    set line [format "%s: tap distance %.3f um, %s" $name [dict get $result tap_um] [place $result]]
    if {[dict exists $result spacing_um]} {
        append line [format "; node spacing %.3f um, %s" \
            [dict get $result spacing_um] [join [dict get $result spacing worst nodes] " to "]]
    } else {
        append line "; no storage nodes, so no node spacing"
    }
    return $line
}

# Worst over cells: the greatest tap distance and the least spacing. A
# library with no storage node has no spacing figure at all.
proc newt::hard::worst {results} {
    if {[dict size $results] == 0} {
        error "no layout was measured"
    }
    set tap {}
    set spacing {}
    dict for {name result} $results {
        set distance [dict get $result tap_um]
        if {$tap eq "" || $distance > [lindex $tap 0]} {
            set tap [list $distance $name]
        }
        if {[dict exists $result spacing_um]} {
            set distance [dict get $result spacing_um]
            if {$spacing eq "" || $distance < [lindex $spacing 0]} {
                set spacing [list $distance $name]
            }
        }
    }
    return [dict create tap $tap spacing $spacing]
}

# Each cell's line and the two worst values with what sets them
proc newt::hard::summary {results} {
    set lines {}
    dict for {name result} $results {
        lappend lines [cell_line $name $result]
    }
    set worst [worst $results]
    lassign [dict get $worst tap] distance name
    lappend lines [format "greatest tap distance %.3f um in %s, %s" $distance $name [place [dict get $results $name]]]
    if {[llength [dict get $worst spacing]]} {
        lassign [dict get $worst spacing] distance name
        lappend lines [format "least node spacing %.3f um in %s, %s" $distance $name \
            [join [dict get $results $name spacing worst nodes] " to "]]
    } else {
        lappend lines "no storage nodes in these layouts, so no node spacing"
    }
    return $lines
}

# The bench's figures. Without storage nodes there is no spacing figure,
# so the node_spacing row has no value and fails, never reading 0.
proc newt::hard::figures {results} {
    set worst [worst $results]
    set lines [list [format "tap_distance_max_um = %.4f" [lindex [dict get $worst tap] 0]]]
    if {[llength [dict get $worst spacing]]} {
        lappend lines [format "node_spacing_min_um = %.4f" [lindex [dict get $worst spacing] 0]]
    }
    return $lines
}

# Bench inputs

# The library's cells, from [library] cells of the configuration
proc newt::hard::library_cells {config} {
    set text [join [read_lines $config configuration] \n]
    if {![regexp {\[library\][^\[]*?\ncells\s*=\s*\[([^\]]*)\]} $text -> list]} {
        error "$config has no cells list under \[library\]"
    }
    set cells [regexp -all -inline {[A-Za-z0-9_]+} $list]
    if {[llength $cells] == 0} {
        error "$config lists no cells under \[library\]"
    }
    return $cells
}

# MOS devices and nets of each subcircuit of an extracted netlist
proc newt::hard::netlist_cells {netlist} {
    set lines [read_lines $netlist netlist]
    set cells [dict create]
    set current ""
    foreach line $lines {
        set words [regexp -all -inline {\S+} $line]
        switch -glob -nocase -- [lindex $words 0] {
            .subckt {
                set current [lindex $words 1]
                dict set cells $current {devices 0 nets {}}
            }
            .ends {
                set current ""
            }
            X* {
                if {$current ne "" && [regexp {^sg13_(lv|hv)_(nmos|pmos)$} [lindex $words 5]]} {
                    dict with cells $current {
                        incr devices
                        lappend nets {*}[lrange $words 1 4]
                    }
                }
            }
        }
    }
    return $cells
}

# The extracted netlist that signoff hands this bench must be of the same
# layout as the one measured: as many MOS devices, and every storage node a
# net of it.
proc newt::hard::check_netlist {netlist results latches} {
    set checked {}
    dict for {cell entry} [netlist_cells $netlist] {
        if {![dict exists $results $cell]} {
            continue
        }
        set measured [dict get $results $cell devices]
        if {[dict get $entry devices] != $measured} {
            error "$netlist holds [dict get $entry devices] MOS devices in $cell, while Magic extracted $measured from its layout"
        }
        foreach node [concat {*}[dict get $latches $cell]] {
            if {$node ni [dict get $entry nets]} {
                error "storage node $node of $cell is no device net of $netlist"
            }
        }
        lappend checked $cell
    }
    if {[llength $checked] == 0} {
        error "$netlist holds none of the measured cells"
    }
    return $checked
}

# Command line

proc newt::hard::main {arguments} {
    variable root
    set folder [file join $root build hard]
    set layout ""
    set latches ""
    set cells {}
    while {[llength $arguments]} {
        set arguments [lassign $arguments word]
        switch -- $word {
            -out {
                set arguments [lassign $arguments folder]
            }
            -layout {
                set arguments [lassign $arguments layout]
            }
            -latches {
                set arguments [lassign $arguments latches]
            }
            default {
                if {[string match -* $word]} {
                    error "unknown option $word"
                }
                lappend cells $word
            }
        }
    }
    if {($layout eq "") == ([llength $cells] == 0)} {
        error "usage: tclsh hard/hardening.tcl \[-out DIR\] CELL ...  or  -layout FILE.mag \[-latches {{m1 m2 m3 m4} ...}\]"
    }

    set results [dict create]
    if {$layout ne ""} {
        set name [file rootname [file tail $layout]]
        dict set results $name [measure $layout $latches [file join $folder $name]]
    }
    foreach cell $cells {
        set path [file join $root cells $cell $cell.mag]
        dict set results $cell [measure $path [cell_latches $cell] [file join $folder $cell]]
    }
    puts [join [summary $results] \n]
    return $results
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {newt::hard::main $argv} message]} {
        puts stderr "hard/hardening.tcl: $message"
        exit 1
    }
}
