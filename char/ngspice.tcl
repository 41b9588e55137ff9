namespace eval newt::ngspice {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable corners {
        tt {models mos_tt vdd 1.2 temp 25}
        ss {models mos_ss vdd 1.08 temp 125}
    }
    variable osdi_files {psp103.osdi psp103_nqs.osdi r3_cmc.osdi mosvar.osdi}
    variable budgets {}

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

proc newt::ngspice::run {folder deck} {
    variable budgets
    variable error_patterns

    set deck_file [file join $folder deck.sp]
    if {[catch {spiceinit} init]} {
        error "cannot run $deck_file: $init"
    }
    if {[auto_execok ngspice] eq ""} {
        error "ngspice is not on PATH; cannot run $deck_file"
    }
    set stage [stage]
    if {![dict exists $budgets $stage]} {
        error "stage \"$stage\" has no stated ngspice count; call newt::ngspice::budget first"
    }
    set used [count]
    set allowed [dict get $budgets $stage]
    if {$used >= $allowed} {
        error "stage \"$stage\" has run ngspice $used times against its stated count of $allowed; $deck_file not run"
    }

    file mkdir $folder
    foreach {name text} [list deck.sp $deck .spiceinit $init] {
        set fh [open [file join $folder $name] w]
        puts -nonewline $fh $text
        close $fh
    }
    record_run

    # run in the folder, where ngspice finds this .spiceinit and writes its files
    set here [pwd]
    cd $folder
    try {
        set status [catch {exec ngspice -b deck.sp 2>@1} output options]
    } finally {
        cd $here
    }

    set exit_code 0
    if {$status} {
        set code [dict get $options -errorcode]
        switch -- [lindex $code 0] {
            CHILDSTATUS {
                set exit_code [lindex $code 2]
                set output [regsub {\nchild process exited abnormally$} $output ""]
            }
            CHILDKILLED {
                error "ngspice was killed by [lindex $code 2] on $deck_file"
            }
            default {
                error "ngspice could not run $deck_file: $output"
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

# Reading results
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
        if {![string is double -strict $value]} {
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
