#!/usr/bin/env tclsh
# A failing test listed in signoff/pending as test:FILE:NAME does not fail the run.
# A listed test that passes does, so that stale rows are removed.

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
source [file join $here runner.tcl]

set files $argv
if {[llength $files] == 0} {
    set files [lsort [glob -directory $here *.test]]
}

set listed [newt::runner::listed_tests [file join $root signoff pending]]
set results {}
foreach file $files {
    set name [file rootname [file tail $file]]
    puts "== $name"
    set started [clock milliseconds]
    set output [newt::runner::run_file $file]
    lappend results {*}[newt::runner::parse $name $output]
    foreach line [newt::runner::reports $output] {
        puts "   $line"
    }
    puts [format "   %.1f s" [expr {([clock milliseconds] - $started) / 1000.0}]]
}

set summary [newt::runner::judge $results $listed]
foreach line [dict get $summary lines] {
    puts $line
}
puts "[dict get $summary passed] passed, [dict get $summary failed] failed"
exit [expr {[dict get $summary ok] ? 0 : 1}]
