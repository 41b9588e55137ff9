namespace eval newt::ngspice {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable corners {
        tt {models mos_tt vdd 1.2 temp 25}
        ss {models mos_ss vdd 1.08 temp 125}
    }
    variable osdi_files {psp103.osdi psp103_nqs.osdi r3_cmc.osdi mosvar.osdi}
    variable budgets {}
    variable serial 0

    # full swing is within this fraction of VDD from its rail
    variable swing_margin 0.10

    # output lines that mean the run did not do what the deck asked
    variable error_patterns {
        {(?i)\merror\M}
        {(?i)\mfatal\M}
        {(?i)simulation interrupted}
        {(?i)no simulations run}
        {(?i)aborted}
        {(?i)is not available}
        {(?i)can't find}
        {(?i)unknown subckt}
        {(?i)timestep too small}
        {(?i)singular matrix}
    }
}

# Corners and models
proc newt::ngspice::corner {name} {
    variable corners
    if {![dict exists $corners $name]} {
        error "unknown corner \"$name\"; expected one of [dict keys $corners]"
    }
    return [dict merge [dict create name $name] [dict get $corners $name]]
}

proc newt::ngspice::pdk_root {} {
    if {![info exists ::env(PDK_ROOT)] || $::env(PDK_ROOT) eq ""} {
        error "PDK_ROOT is not set; ngspice needs the kit's models and osdi files under it"
    }
    return $::env(PDK_ROOT)
}

proc newt::ngspice::kit_file {args} {
    set path [file join [pdk_root] ihp-sg13g2 libs.tech ngspice {*}$args]
    if {![file readable $path]} {
        error "kit file $path is missing"
    }
    return $path
}

proc newt::ngspice::model_lines {corner} {
    set settings [corner $corner]
    set library [kit_file models cornerMOSlv.lib]
    return [list \
        ".lib $library [dict get $settings models]" \
        ".temp [dict get $settings temp]"]
}

# Run counting
proc newt::ngspice::stage {} {
    if {[info exists ::env(NEWT_STAGE)] && $::env(NEWT_STAGE) ne ""} {
        return $::env(NEWT_STAGE)
    }
    return unnamed
}

proc newt::ngspice::run_log {} {
    variable root
    if {[info exists ::env(NEWT_RUN_LOG)] && $::env(NEWT_RUN_LOG) ne ""} {
        return $::env(NEWT_RUN_LOG)
    }
    return [file join $root build runs ngspice.txt]
}

proc newt::ngspice::budget {count} {
    variable budgets
    if {![string is integer -strict $count] || $count < 0} {
        error "ngspice budget \"$count\" is not a count of runs"
    }
    dict set budgets [stage] $count
    return $count
}

# Runs of the current stage, read from the shared log so that parallel workers add up
proc newt::ngspice::count {} {
    set log [run_log]
    if {![file exists $log]} {
        return 0
    }
    set fh [open $log]
    set lines [split [read $fh] \n]
    close $fh
    set stage [stage]
    set runs 0
    foreach line $lines {
        if {$line eq $stage} {
            incr runs
        }
    }
    return $runs
}

proc newt::ngspice::record_run {} {
    set log [run_log]
    file mkdir [file dirname $log]
    set fh [open $log {WRONLY APPEND CREAT}]
    puts $fh [stage]
    close $fh
}

# One run
proc newt::ngspice::spiceinit {} {
    variable osdi_files
    set lines [list "set num_threads=1"]
    foreach file $osdi_files {
        lappend lines "osdi '[kit_file osdi $file]'"
    }
    return "[join $lines \n]\n"
}

# Kit files and ngspice, checked before a run starts
proc newt::ngspice::prepare {deck_file} {
    if {[catch {spiceinit} init]} {
        error "cannot run $deck_file: $init"
    }
    if {[auto_execok ngspice] eq ""} {
        error "ngspice is not on PATH; cannot run $deck_file"
    }
    return $init
}

# Runs used and the stated count of the current stage
proc newt::ngspice::allowance {} {
    variable budgets
    set stage [stage]
    if {![dict exists $budgets $stage]} {
        error "stage \"$stage\" has no stated ngspice count; call newt::ngspice::budget first"
    }
    return [list [count] [dict get $budgets $stage]]
}

# Run folder, log line and pipe
proc newt::ngspice::start {deck_file folder deck init} {
    set folder [file normalize $folder]
    file mkdir $folder
    foreach {name text} [list deck.sp $deck .spiceinit $init] {
        set fh [open [file join $folder $name] w]
        puts -nonewline $fh $text
        close $fh
    }
    record_run

    # The shell moves into the run folder, where ngspice finds this
    # .spiceinit and writes its files, and leaves our own cwd alone.
    set command [list sh -c {cd "$1" && exec ngspice -b deck.sp} sh $folder 2>@1]
    if {[catch {open |$command r} pipe]} {
        error "ngspice could not run $deck_file: $pipe"
    }
    return $pipe
}

# Exit status from the pipe's close, then the output's error lines
proc newt::ngspice::finish {deck_file pipe output} {
    variable error_patterns

    # Close in blocking mode. A nonblocking close leaves the child behind
    # and reports no exit status.
    fconfigure $pipe -blocking 1
    set status [catch {close $pipe} message options]

    # Drop one trailing newline, as exec did for run before the pipes.
    if {[string index $output end] eq "\n"} {
        set output [string range $output 0 end-1]
    }

    set exit_code 0
    if {$status} {
        set code [dict get $options -errorcode]
        switch -- [lindex $code 0] {
            CHILDSTATUS {
                set exit_code [lindex $code 2]
            }
            CHILDKILLED {
                error "ngspice was killed by [lindex $code 2] on $deck_file"
            }
            default {
                error "ngspice could not run $deck_file: $message"
            }
        }
    }

    set bad {}
    foreach line [split $output \n] {
        foreach pattern $error_patterns {
            if {[regexp $pattern $line]} {
                lappend bad [string trim $line]
                break
            }
        }
    }
    if {$exit_code != 0 && [llength $bad] == 0} {
        set bad [lrange [split [string trim $output] \n] end-5 end]
    }
    if {$exit_code != 0 || [llength $bad] > 0} {
        error "ngspice failed on $deck_file (exit $exit_code):\n    [join $bad "\n    "]"
    }
    return $output
}

proc newt::ngspice::run {folder deck} {
    set deck_file [file join $folder deck.sp]
    set init [prepare $deck_file]
    lassign [allowance] used allowed
    if {$used >= $allowed} {
        error "stage \"[stage]\" has run ngspice $used times against its stated count of $allowed; $deck_file not run"
    }

    set pipe [start $deck_file $folder $deck $init]
    return [finish $deck_file $pipe [read $pipe]]
}

# Batches
proc newt::ngspice::positive {value} {
    return [regexp {^[1-9][0-9]*$} $value]
}

proc newt::ngspice::workers {} {
    if {[info exists ::env(NEWT_JOBS)] && $::env(NEWT_JOBS) ne ""} {
        if {![positive $::env(NEWT_JOBS)]} {
            error "NEWT_JOBS \"$::env(NEWT_JOBS)\" is not a positive whole number of ngspice workers"
        }
        return $::env(NEWT_JOBS)
    }
    if {[catch {exec nproc} cores] || ![positive $cores]} {
        error "cannot read the number of cores from nproc ($cores); set NEWT_JOBS instead"
    }
    return $cores
}

proc newt::ngspice::run_batch {jobs args} {
    variable serial

    # Arguments
    if {[llength $args] > 1} {
        error "usage: newt::ngspice::run_batch jobs ?workers?"
    }
    if {[llength $args] == 0} {
        set workers [workers]
    } else {
        set workers [lindex $args 0]
        if {![positive $workers]} {
            error "ngspice workers \"$workers\" is not a positive whole number"
        }
    }
    if {[llength $jobs] % 2} {
        error "ngspice batch has [llength $jobs] entries; expected folder and deck pairs"
    }
    set total [expr {[llength $jobs] / 2}]
    if {$total == 0} {
        return {}
    }

    # Checks for the whole batch
    set init [prepare [file join [lindex $jobs 0] deck.sp]]
    lassign [allowance] used allowed
    if {$used + $total > $allowed} {
        error "stage \"[stage]\" has run ngspice $used times and a batch of $total runs would pass its stated count of $allowed; the batch was not run"
    }

    # Folders are made absolute now, as the cwd may move while we wait.
    set folders {}
    set decks {}
    set deck_files {}
    foreach {folder deck} $jobs {
        lappend deck_files [file join $folder deck.sp]
        lappend folders [file normalize $folder]
        lappend decks $deck
    }

    # Each batch keeps its state in its own array, so that a batch started
    # from an event handler of another does not share it.
    set state [namespace current]::batch[incr serial]
    upvar #0 $state batch
    array set batch {running 0 failed 0}
    set next 0
    try {
        while 1 {
            while {$batch(running) < $workers && $next < $total && !$batch(failed)} {
                set deck_file [lindex $deck_files $next]
                if {[catch {start $deck_file [lindex $folders $next] [lindex $decks $next] $init} pipe]} {
                    set batch(error,$next) $pipe
                    set batch(failed) 1
                    break
                }
                fconfigure $pipe -blocking 0
                set batch(pipe,$next) $pipe
                set batch(output,$next) ""
                fileevent $pipe readable [list [namespace current]::batch_read $state $next $deck_file]
                incr batch(running)
                incr next
            }
            if {$batch(running) == 0} {
                break
            }
            vwait ${state}(running)
        }

        # Results in job order
        set outputs {}
        set failures {}
        for {set index 0} {$index < $total} {incr index} {
            if {[info exists batch(error,$index)]} {
                lappend failures $batch(error,$index)
            } elseif {$index >= $next} {
                lappend failures "[lindex $deck_files $index] not run after an earlier failure"
            } else {
                lappend outputs $batch(output,$index)
            }
        }
        if {[llength $failures]} {
            error [join $failures \n]
        }
        return $outputs
    } finally {
        # wait for any run still open, so that none is left behind
        foreach name [array names batch pipe,*] {
            catch {fconfigure $batch($name) -blocking 1}
            catch {close $batch($name)}
        }
        unset batch
    }
}

proc newt::ngspice::batch_read {state index deck_file} {
    upvar #0 $state batch
    set pipe $batch(pipe,$index)
    set status [catch {read $pipe} text]
    if {!$status} {
        append batch(output,$index) $text
        if {![eof $pipe]} {
            return
        }
    }

    fileevent $pipe readable {}
    unset batch(pipe,$index)
    if {$status} {
        catch {fconfigure $pipe -blocking 1}
        catch {close $pipe}
        set batch(error,$index) "cannot read the ngspice output of $deck_file: $text"
        set batch(failed) 1
    } elseif {[catch {finish $deck_file $pipe $batch(output,$index)} output]} {
        set batch(error,$index) $output
        set batch(failed) 1
    } else {
        set batch(output,$index) $output
    }
    incr batch(running) -1
}

# Processor time of finished child processes
#
# Fields 16 and 17 of /proc/self/stat count the user and system time of every
# child that has been waited for, in clock ticks, so the difference over a
# batch is the core time its ngspice runs took.
proc newt::ngspice::child_seconds {{stat /proc/self/stat}} {
    if {[catch {open $stat} fh]} {
        error "cannot read child processor time from $stat: $fh"
    }
    set text [read $fh]
    close $fh
    # the command name in field 2 may hold spaces, so fields count from its closing parenthesis
    set fields [split [string trim [string range $text [string last ")" $text]+2 end]] " "]
    lassign [lrange $fields 13 14] user system
    if {![string is integer -strict $user] || ![string is integer -strict $system]} {
        error "$stat does not read as a process status line: \"[string range $text 0 60]\""
    }
    if {[catch {exec getconf CLK_TCK} ticks] || ![positive $ticks]} {
        error "cannot read the clock tick rate from getconf CLK_TCK: $ticks"
    }
    return [expr {double($user + $system) / $ticks}]
}

# Reading results
#
# Tcl takes nan and inf as doubles, and ngspice prints both after a failed
# measurement, so a number here is a finite decimal one.
proc newt::ngspice::is_number {value} {
    return [regexp {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$} $value]
}

proc newt::ngspice::print_values {output names} {
    set values {}
    foreach line [split $output \n] {
        if {[regexp {^\s*(\S+)\s+=\s+(\S+)\s*$} $line -> name value]} {
            dict set values [string tolower $name] $value
        }
    }
    set result {}
    foreach name $names {
        set key [string tolower $name]
        if {![dict exists $values $key]} {
            error "ngspice output has no printed value for $name"
        }
        set value [dict get $values $key]
        if {![is_number $value]} {
            error "ngspice printed \"$value\" for $name, not a number"
        }
        dict set result $name $value
    }
    return $result
}

proc newt::ngspice::full_swing {value level vdd} {
    variable swing_margin
    if {![string is double -strict $value]} {
        error "level \"$value\" is not a voltage"
    }
    if {$level ni {0 1}} {
        error "expected level \"$level\" is not 0 or 1"
    }
    if {![string is double -strict $vdd] || $vdd <= 0} {
        error "supply \"$vdd\" is not a positive voltage"
    }
    set rail [expr {$level ? $vdd : 0.0}]
    return [expr {abs($value - $rail) <= $swing_margin * $vdd}]
}
