source [file join [file dirname [info script]] common.tcl]
package require newt::ngspice

# Run folders and the run log
set work [file join $::root build tests batch]
file delete -force $work
file mkdir $work
# make test names the stage's log; a bare run keeps its own
if {![info exists env(NEWT_RUN_LOG)]} {
    set env(NEWT_RUN_LOG) [file join $work runs.txt]
}
set env(NEWT_STAGE) batch-test
newt::ngspice::budget 30

# Decks
proc quiet_deck {volts} {
    return "* quiet\nV1 a 0 $volts\nR1 a 0 1k\n.control\necho threads=\$num_threads\nop\nprint v(a)\n.endc\n.end\n"
}

# Each run writes its start and end times in ns to its folder. ngspice takes
# a bare > in a shell line as its own redirection, so the line goes through sh.
proc timed_deck {volts seconds} {
    set stamp {shell sh -c "date +%s%N > NAME"}
    return "* timed\nV1 a 0 $volts\nR1 a 0 1k\n.control\n[string map {NAME started} $stamp]\nshell sleep $seconds\nop\nprint v(a)\n[string map {NAME ended} $stamp]\n.endc\n.end\n"
}

set garbled_deck "* garbled\nV1 a 0 1\nX1 a b nosuchcell\n.control\nop\n.endc\n.end\n"

# The good decks of a failing batch leave a file behind to show that they ran.
set marked_deck "* marked\nV1 a 0 1\nR1 a 0 1k\n.control\nop\nprint v(a)\nshell touch ran\n.endc\n.end\n"

proc jobs {name decks} {
    set jobs {}
    set index 0
    foreach deck $decks {
        lappend jobs [file join $::work $name-[incr index]] $deck
    }
    return $jobs
}

proc stamp {folder name} {
    set fh [open [file join $folder $name]]
    set value [string trim [read $fh]]
    close $fh
    return $value
}

# Largest number of runs whose recorded spans overlap
proc most_at_once {folders} {
    set spans {}
    foreach folder $folders {
        lappend spans [list [stamp $folder started] [stamp $folder ended]]
    }
    set most 0
    foreach span $spans {
        set at [lindex $span 0]
        set running 0
        foreach other $spans {
            if {[lindex $other 0] <= $at && $at < [lindex $other 1]} {
                incr running
            }
        }
        set most [expr {max($most, $running)}]
    }
    return $most
}

# Results
test batch-1.1 "outputs come back in job order with 2 workers and 3 jobs" -body {
    set values {}
    foreach output [newt::ngspice::run_batch [jobs order [list [quiet_deck 1] [quiet_deck 2] [quiet_deck 3]]] 2] {
        lappend values [dict get [newt::ngspice::print_values $output v(a)] v(a)] \
            [regexp -line {^threads=1$} $output]
    }
    set values
} -result {1.000000e+00 1 2.000000e+00 1 3.000000e+00 1}

test batch-1.2 "a slow first job holds one worker while the third job runs on the other" -body {
    set jobs [jobs timed [list [timed_deck 1 0.8] [timed_deck 2 0.2] [timed_deck 3 0.2]]]
    set outputs [newt::ngspice::run_batch $jobs 2]
    set folders [dict keys $jobs]
    set first [lindex $folders 0]
    set third [lindex $folders 2]
    list [llength $outputs] [most_at_once $folders] \
        [expr {[stamp $third started] < [stamp $first ended]}]
} -result {3 2 1}

test batch-1.3 "each run gets the one-thread .spiceinit that run writes" -body {
    set jobs [jobs init [list [quiet_deck 1] [quiet_deck 2]]]
    newt::ngspice::run_batch $jobs 2
    set same {}
    foreach folder [dict keys $jobs] {
        lappend same [expr {[stamp $folder .spiceinit] eq [string trim [newt::ngspice::spiceinit]]}]
    }
    set same
} -result {1 1}

test batch-1.4 "an empty job list returns an empty list and runs nothing" -body {
    set before [newt::ngspice::count]
    list [newt::ngspice::run_batch {} 2] [expr {[newt::ngspice::count] - $before}]
} -result {{} 0}

test batch-1.5 "relative folders stay put when the cwd moves during the batch" -setup {
    set here [pwd]
    file mkdir [file join $work elsewhere]
    cd $work
} -body {
    after 0 [list cd [file join $work elsewhere]]
    newt::ngspice::run_batch [list relative-1 [quiet_deck 1] relative-2 [quiet_deck 2]] 1
    list [file exists [file join $work relative-2 deck.sp]] \
        [file exists [file join $work elsewhere relative-2]] [pwd]
} -cleanup {
    cd $here
} -result [list 1 0 [file join $work elsewhere]]

# Counting
test batch-2.1 "each job is counted once in the log" -body {
    set before [newt::ngspice::count]
    newt::ngspice::run_batch [jobs counted [list [quiet_deck 1] [quiet_deck 2] [quiet_deck 3]]] 2
    set fh [open $env(NEWT_RUN_LOG)]
    set last [lrange [split [string trim [read $fh]] \n] end-2 end]
    close $fh
    list [expr {[newt::ngspice::count] - $before}] $last
} -result {3 {batch-test batch-test batch-test}}

test batch-2.2 "a batch that would pass the stated count is refused whole" -body {
    with_env NEWT_STAGE batch-budget {
        newt::ngspice::budget 3
        newt::ngspice::run [file join $work budget-0] [quiet_deck 1]
        set jobs [jobs budget [list [quiet_deck 1] [quiet_deck 2] [quiet_deck 3]]]
        set status [catch {newt::ngspice::run_batch $jobs 2} message]
        list $status $message [newt::ngspice::count] [file exists [lindex $jobs 0]]
    }
} -result {1 {stage "batch-budget" has run ngspice 1 times and a batch of 3 runs would pass its stated count of 3; the batch was not run} 1 0}

test batch-2.3 "a batch that fills the stated count exactly runs" -body {
    with_env NEWT_STAGE batch-exact {
        newt::ngspice::budget 2
        set outputs [newt::ngspice::run_batch [jobs exact [list [quiet_deck 1] [quiet_deck 2]]] 2]
        list [llength $outputs] [newt::ngspice::count]
    }
} -result {2 2}

test batch-2.4 "a stage without a stated count, a missing PDK_ROOT or ngspice start nothing" -setup {
    file mkdir [file join $work empty-bin]
} -body {
    set jobs [jobs unready [list [quiet_deck 1] [quiet_deck 2]]]
    set messages {}
    with_env NEWT_STAGE batch-unstated {
        catch {newt::ngspice::run_batch $jobs 2} message
        lappend messages $message
    }
    with_env PDK_ROOT "" {
        catch {newt::ngspice::run_batch $jobs 2} message
        lappend messages $message
    }
    with_env PATH [file join $work empty-bin] {
        array unset ::auto_execs
        try {
            catch {newt::ngspice::run_batch $jobs 2} message
            lappend messages $message
        } finally {
            array unset ::auto_execs
        }
    }
    lappend messages [file exists [lindex $jobs 0]]
    join $messages \n
} -match glob -result {stage "batch-unstated" has no stated ngspice count; call newt::ngspice::budget first
cannot run */unready-1/deck.sp: PDK_ROOT is not set; ngspice needs the kit's models and osdi files under it
ngspice is not on PATH; cannot run */unready-1/deck.sp
0}

# Failures
test batch-3.1 "a garbled deck among good ones fails and names its error, while the good ones run" -body {
    set before [newt::ngspice::count]
    set jobs [jobs garbled [list $marked_deck $garbled_deck $marked_deck]]
    set status [catch {newt::ngspice::run_batch $jobs 3} message]
    set folders [dict keys $jobs]
    list $status $message [expr {[newt::ngspice::count] - $before}] \
        [file exists [file join [lindex $folders 0] ran]] [file exists [file join [lindex $folders 2] ran]]
} -match glob -result {1 {ngspice failed on */garbled-2/deck.sp (exit 1):
    *Error: unknown subckt: x1 a b nosuchcell*} 3 1 1}

test batch-3.2 "jobs after a failure are not started and are named as not run" -body {
    set before [newt::ngspice::count]
    set jobs [jobs stopped [list $garbled_deck $marked_deck]]
    set status [catch {newt::ngspice::run_batch $jobs 1} message]
    list $status $message [expr {[newt::ngspice::count] - $before}] [file exists [lindex $jobs 2]]
} -match glob -result {1 {ngspice failed on */stopped-1/deck.sp (exit 1):
    *Error: unknown subckt: x1 a b nosuchcell*
*/stopped-2/deck.sp not run after an earlier failure} 1 0}

test batch-3.3 "two failing decks are both named, in job order" -body {
    set jobs [jobs twice [list $garbled_deck $marked_deck $garbled_deck]]
    catch {newt::ngspice::run_batch $jobs 3} message
    regexp -all -line {^ngspice failed on .*/twice-[13]/deck\.sp \(exit 1\):$} $message
} -result 2

test batch-3.4 "a killed run is named with its signal while the other run finishes" -setup {
    set fh [open [file join $work killer.sh] w]
    puts $fh {kill -9 $(ps -o ppid= -p $PPID)}
    close $fh
} -body {
    # ngspice runs the shell line through sh, so the script's grandparent is ngspice
    set deck "* killed\nV1 a 0 1\nR1 a 0 1k\n.control\nop\nshell sh ../killer.sh\n.endc\n.end\n"
    set jobs [jobs killed [list $deck $marked_deck]]
    set status [catch {newt::ngspice::run_batch $jobs 2} message]
    list $status $message [file exists [file join [lindex $jobs 2] ran]]
} -match glob -result {1 {ngspice was killed by SIGKILL on */killed-1/deck.sp} 1}

# Arguments
test batch-4.1 "workers that are not a positive whole number fail" -body {
    set messages {}
    foreach workers {0 -1 1.5 x {}} {
        catch {newt::ngspice::run_batch [jobs workers [list [quiet_deck 1]]] $workers} message
        lappend messages $message
    }
    lappend messages [file exists [file join $work workers-1]]
    join $messages \n
} -result {ngspice workers "0" is not a positive whole number
ngspice workers "-1" is not a positive whole number
ngspice workers "1.5" is not a positive whole number
ngspice workers "x" is not a positive whole number
ngspice workers "" is not a positive whole number
0}

test batch-4.2 "a job list of odd length fails" -body {
    newt::ngspice::run_batch [list [file join $work odd-1] [quiet_deck 1] [file join $work odd-2]] 2
} -returnCodes error -result {ngspice batch has 3 entries; expected folder and deck pairs}

test batch-4.3 "more than one workers argument fails" -body {
    newt::ngspice::run_batch {} 2 3
} -returnCodes error -result {usage: newt::ngspice::run_batch jobs ?workers?}

# Workers
test batch-5.1 "NEWT_JOBS gives the number of workers" -body {
    with_env NEWT_JOBS 3 {
        newt::ngspice::workers
    }
} -result 3

test batch-5.2 "a garbled NEWT_JOBS fails and names the variable" -body {
    set messages {}
    foreach value {0 two 1.5 -2} {
        with_env NEWT_JOBS $value {
            catch {newt::ngspice::workers} message
        }
        lappend messages $message
    }
    with_env NEWT_JOBS x {
        catch {newt::ngspice::run_batch {} } message
    }
    lappend messages $message
    join $messages \n
} -result {NEWT_JOBS "0" is not a positive whole number of ngspice workers
NEWT_JOBS "two" is not a positive whole number of ngspice workers
NEWT_JOBS "1.5" is not a positive whole number of ngspice workers
NEWT_JOBS "-2" is not a positive whole number of ngspice workers
NEWT_JOBS "x" is not a positive whole number of ngspice workers}

test batch-5.3 "without NEWT_JOBS the number of cores is used" -body {
    with_env NEWT_JOBS "" {
        expr {[newt::ngspice::workers] == [exec nproc]}
    }
} -result 1

test batch-5.4 "without NEWT_JOBS and nproc the workers cannot be counted" -setup {
    file mkdir [file join $work empty-bin]
} -body {
    with_env NEWT_JOBS "" {
        with_env PATH [file join $work empty-bin] {
            newt::ngspice::workers
        }
    }
} -returnCodes error -match glob -result {cannot read the number of cores from nproc (*); set NEWT_JOBS instead}

# Processor time
test batch-6.1 "child processor time is read from after the command name" -setup {
    set stat [file join $work stat]
    set fh [open $stat w]
    puts $fh "4242 (tcl sh) S 1 2 3 4 5 6 7 8 9 10 11 12 300 50 20 0 1 0"
    close $fh
} -body {
    expr {abs([newt::ngspice::child_seconds $stat] * [exec getconf CLK_TCK] - 350) < 1e-6}
} -result 1

test batch-6.2 "a missing or garbled status file fails" -body {
    set garbled [file join $work garbled_stat]
    set fh [open $garbled w]
    puts $fh "4242 (tclsh) S 1 2 3"
    close $fh
    set messages {}
    foreach file [list [file join $work no_stat] $garbled] {
        catch {newt::ngspice::child_seconds $file} message
        lappend messages $message
    }
    join $messages \n
} -match glob -result {cannot read child processor time from */no_stat: couldn't open *
*/garbled_stat does not read as a process status line: "4242 (tclsh) S 1 2 3*"}

# A child that spins reads its own processor time from its own status line
# before it exits. Our count after it has been waited for must agree within
# 0.05 s plus 10 %, which a wrong field or tick rate would break.
test batch-6.3 "the time counted for a finished child agrees with the child's own reading" -body {
    set before [newt::ngspice::child_seconds]
    set own [exec sh -c {i=0; while [ $i -lt 400000 ]; do i=$((i+1)); done; cat /proc/$$/stat}]
    set counted [expr {[newt::ngspice::child_seconds] - $before}]
    set fields [split [string range $own [string last ")" $own]+2 end] " "]
    set reading [expr {double([lindex $fields 11] + [lindex $fields 12] + [lindex $fields 13] + [lindex $fields 14]) / [exec getconf CLK_TCK]}]
    list [expr {$reading > 0.2}] [expr {abs($counted - $reading) <= 0.05 + 0.1 * $reading}]
} -result {1 1}

cleanupTests
