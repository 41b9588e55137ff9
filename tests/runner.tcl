namespace eval newt::runner {}

# pending rows of our own tests
proc newt::runner::listed_tests {pending} {
    if {![file exists $pending]} {
        error "pending list $pending is missing"
    }
    set fh [open $pending]
    set rows [split [read $fh] \n]
    close $fh
    set keys {}
    foreach row $rows {
        set row [string trim $row]
        if {$row eq "" || [string index $row 0] eq "#"} {
            continue
        }
        set key [lindex [split $row " \t"] 0]
        if {[string match test:* $key]} {
            lappend keys $key
        }
    }
    return $keys
}

proc newt::runner::run_file {file} {
    set status [catch {exec [info nameofexecutable] $file -verbose pe 2>@1} output]
    if {$status} {
        append output "\nrunner: exit status non-zero"
    }
    return $output
}

# One result per test, plus a file-level failure when the file did not close
# normally, so a crash can never read as a pass.
proc newt::runner::parse {name output} {
    set results {}
    set closed 0
    set total -1
    foreach line [split $output \n] {
        if {[regexp {^\+\+\+\+ (\S+) PASSED} $line -> test]} {
            lappend results [list test:$name:$test pass ""]
        } elseif {[regexp {^==== (\S+) FAILED} $line -> test]} {
            lappend results [list test:$name:$test fail ""]
        } elseif {[regexp {^\+\+\+\+ (\S+) SKIPPED: (.*)$} $line -> test why]} {
            lappend results [list test:$name:$test fail "skipped ($why)"]
        } elseif {[regexp {Total\s+(\d+)\s+Passed\s+(\d+)\s+Skipped\s+(\d+)\s+Failed\s+(\d+)} $line -> total]} {
            set closed 1
        }
    }
    if {[string match "*runner: exit status non-zero*" $output] && ![string match "*\n==== * FAILED*" "\n$output"]} {
        set closed 0
    }
    if {!$closed || $total != [llength $results]} {
        set tail [join [lrange [split [string trim $output] \n] end-15 end] "\n    "]
        lappend results [list test:$name:(file) fail "the file did not run to its end:\n    $tail"]
    }
    return $results
}

# Lines a test file prints for the log, marked "report: "
proc newt::runner::reports {output} {
    set lines {}
    foreach line [split $output \n] {
        if {[regexp {^report: (.*)$} $line -> text]} {
            lappend lines $text
        }
    }
    return $lines
}

proc newt::runner::judge {results listed} {
    set passed 0
    set failed 0
    set unlisted 0
    set lines {}
    set seen {}
    set files {}
    foreach result $results {
        lassign $result key status why
        dict set seen $key 1
        dict set files [lindex [split $key :] 1] 1
        set is_listed [expr {$key in $listed}]
        if {$status eq "pass"} {
            incr passed
            if {$is_listed} {
                incr unlisted
                lappend lines "STALE  $key passes but is listed in signoff/pending; remove the row"
            }
        } else {
            incr failed
            if {$is_listed} {
                lappend lines "MISS   $key (listed in signoff/pending) $why"
            } else {
                incr unlisted
                lappend lines "FAIL   $key $why"
            }
        }
    }
    foreach key $listed {
        set file [lindex [split $key :] 1]
        if {[dict exists $files $file] && ![dict exists $seen $key]} {
            incr unlisted
            lappend lines "STALE  $key is listed in signoff/pending but no such test ran"
        }
    }
    return [dict create passed $passed failed $failed ok [expr {$unlisted == 0}] lines $lines]
}
