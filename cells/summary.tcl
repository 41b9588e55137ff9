#!/usr/bin/env tclsh

source [file join [file dirname [file dirname [file normalize [info script]]]] tech pins.tcl]

namespace eval newt::summary {
    variable models {sg13_lv_nmos nmos sg13_lv_pmos pmos}
}

proc newt::summary::read_text {path what} {
    if {![file exists $path]} {
        error "$what $path is missing"
    }
    set fh [open $path]
    set text [read $fh]
    close $fh
    return $text
}

# Continuation lines are joined before parsing
proc newt::summary::spice_lines {text} {
    set lines {}
    foreach line [split $text \n] {
        if {[string match +* $line] && [llength $lines]} {
            lset lines end "[lindex $lines end] [string range $line 1 end]"
        } else {
            lappend lines $line
        }
    }
    return $lines
}

proc newt::summary::size {path cell} {
    if {![file exists $path]} {
        error "LEF $path is missing"
    }
    set macros [newt::pins::read_lef $path]
    if {![dict exists $macros $cell]} {
        error "LEF $path has no MACRO $cell"
    }
    return [lmap value [dict get $macros $cell size] {newt::pins::microns $value}]
}

# Transistors (fingers) by kind and capacitance to ground or between nets, in fF
proc newt::summary::netlist {path cell} {
    variable models
    set text [read_text $path netlist]
    set inside 0
    set seen 0
    set counts {nmos 0 pmos 0}
    set wiring 0.0
    set number 0
    foreach line [spice_lines $text] {
        incr number
        set words [regexp -all -inline {\S+} $line]
        set first [string tolower [lindex $words 0]]
        if {$first eq "" || [string index $first 0] eq "*"} {
            continue
        }
        if {$first eq ".subckt"} {
            set inside [expr {[lindex $words 1] eq $cell}]
            incr seen $inside
            continue
        }
        if {$first eq ".ends"} {
            set inside 0
            continue
        }
        if {!$inside} {
            continue
        }
        switch -glob -- $first {
            x* {
                set model [lindex $words 5]
                if {![dict exists $models $model]} {
                    error "$path line $number: device [lindex $words 0] has model \"$model\", not a thin-oxide MOS"
                }
                # Magic extracts each finger as its own device, so a device of ng fingers counts ng times.
                set fingers 1
                foreach word [lrange $words 6 end] {
                    if {[regexp {^ng=(\d+)$} $word -> fingers]} {
                        break
                    }
                }
                dict incr counts [dict get $models $model] $fingers
            }
            c* {
                set value [lindex $words 3]
                if {[llength $words] < 4 || ![string is double -strict $value]} {
                    error "$path line $number: capacitor line \"$line\" has no value in farads"
                }
                set wiring [expr {$wiring + $value * 1e15}]
            }
            default {
                error "$path line $number: cannot read \"$line\""
            }
        }
    }
    if {$seen != 1} {
        error "netlist $path holds $seen subcircuits named $cell, not one"
    }
    return [dict create nmos [dict get $counts nmos] pmos [dict get $counts pmos] wiring_fF $wiring]
}

proc newt::summary::cell {root cell} {
    lassign [size [file join $root lef $cell.lef] $cell] width height
    set schematic [netlist [file join $root cells $cell $cell.spice] $cell]
    set extracted [netlist [file join $root build extracted $cell.spice] $cell]
    foreach kind {nmos pmos} {
        if {[dict get $schematic $kind] != [dict get $extracted $kind]} {
            error "$cell has [dict get $schematic $kind] $kind in its schematic and [dict get $extracted $kind] after extraction"
        }
    }
    return [dict create cell $cell width $width height $height \
        area [expr {$width * $height}] \
        nmos [dict get $extracted nmos] pmos [dict get $extracted pmos] \
        wiring_fF [dict get $extracted wiring_fF]]
}

proc newt::summary::table {rows} {
    set lines [list "| Cell | Width um | Height um | Area um2 | NMOS | PMOS | Wiring fF |" \
        "|---|---|---|---|---|---|---|"]
    foreach row $rows {
        dict with row {
            lappend lines [format "| %s | %.2f | %.2f | %.2f | %d | %d | %.2f |" \
                $cell $width $height $area $nmos $pmos $wiring_fF]
        }
    }
    return [join $lines \n]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[llength $argv] == 0} {
        puts stderr "usage: tclsh cells/summary.tcl CELL ..."
        exit 2
    }
    set root [file dirname [file dirname [file normalize [info script]]]]
    if {[catch {
        set rows [lmap cell $argv {newt::summary::cell $root $cell}]
    } message]} {
        puts stderr "cells/summary.tcl: $message"
        exit 1
    }
    puts [newt::summary::table $rows]
}
