#!/usr/bin/env tclsh

set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root synth]
package require newt::synth

proc fail {message} {
    puts stderr "make_schematic: $message"
    exit 1
}

if {[llength $argv] < 1 || [llength $argv] > 2} {
    fail "usage: tclsh cells/make_schematic.tcl CELL ?OUTDIR?"
}
lassign $argv name outdir
if {![newt::synth::plain_name $name]} {
    fail "cell name \"$name\" is not a plain identifier"
}
set cells [file join $root cells]
if {[info exists env(NEWT_CELLS)] && $env(NEWT_CELLS) ne ""} {
    set cells $env(NEWT_CELLS)
}
if {$outdir eq ""} {
    set outdir [file join $root build schematic]
}

# Netlist
# The first line names the command without OUTDIR, so the text is the same
# wherever it is written and the committed copy compares byte for byte.
set description [file join $cells $name cell.tcl]
if {[catch {
    set cell [newt::synth::read_cell $description]
    if {[dict get $cell name] ne $name} {
        error "cell description $description names the cell \"[dict get $cell name]\", not $name"
    }
    set text [newt::synth::cell_netlist $cell "tclsh cells/make_schematic.tcl $name"]
} message]} {
    fail $message
}

set target [file join $outdir $name.spice]
if {[catch {
    file mkdir $outdir
    set fh [open $target w]
    fconfigure $fh -translation lf
    puts -nonewline $fh $text
    close $fh
} message]} {
    fail "cannot write $target: $message"
}
puts $target
