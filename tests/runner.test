source [file join [file dirname [info script]] common.tcl]
source [file join $::root tests runner.tcl]

test runner-1.1 "a listed failure is a miss and does not fail the run" -body {
    set summary [newt::runner::judge {{test:a:x fail ""} {test:a:y pass ""}} {test:a:x}]
    list [dict get $summary passed] [dict get $summary failed] [dict get $summary ok]
} -result {1 1 1}

test runner-1.2 "an unlisted failure fails the run" -body {
    dict get [newt::runner::judge {{test:a:x fail ""} {test:a:y pass ""}} {}] ok
} -result 0

test runner-1.3 "a listed test that passes is stale and fails the run" -body {
    set summary [newt::runner::judge {{test:a:x pass ""}} {test:a:x}]
    list [dict get $summary ok] [string match STALE* [lindex [dict get $summary lines] 0]]
} -result {0 1}

test runner-1.4 "a listed row naming no test of a file that ran is stale" -body {
    dict get [newt::runner::judge {{test:a:x pass ""}} {test:a:gone}] ok
} -result 0

test runner-2.1 "a file that stops before its summary is a failure" -body {
    set results [newt::runner::parse demo "++++ demo-1 PASSED\ncan't read \"x\": no such variable"]
    lsort -index 1 $results
} -match glob -result {{test:demo:(file) fail *} {test:demo:demo-1 pass {}}}

test runner-2.2 "a skipped test counts as a failure" -body {
    set output "++++ demo-1 SKIPPED: slow\ndemo.test:\tTotal\t1\tPassed\t0\tSkipped\t1\tFailed\t0"
    lindex [newt::runner::parse demo $output] 0 1
} -result fail

test runner-2.3 "a clean file gives one result per test" -body {
    set output "++++ demo-1 PASSED\n==== demo-2 FAILED\ndemo.test:\tTotal\t2\tPassed\t1\tSkipped\t0\tFailed\t1"
    newt::runner::parse demo $output
} -result {{test:demo:demo-1 pass {}} {test:demo:demo-2 fail {}}}

test runner-2.4 "marked lines are passed on for the log, and only those" -body {
    newt::runner::reports "++++ demo-1 PASSED\nreport: sweep: 4 runs\nnoise\n report: indented\nreport: misses: 0"
} -result {{sweep: 4 runs} {misses: 0}}

test runner-3.1 "the pending list keeps only our test rows" -setup {
    set file [makeFile "# comment\nnewt:drc   reason\ntest:a:x   known miss\n\nplan:cell:y  not built\n" pending.txt]
} -body {
    newt::runner::listed_tests $file
} -cleanup {
    removeFile pending.txt
} -result {test:a:x}

test runner-3.2 "a missing pending list is an error" -body {
    newt::runner::listed_tests /nonexistent/pending
} -returnCodes error -match glob -result {pending list * is missing}

cleanupTests
