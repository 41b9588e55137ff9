namespace eval newt::report {}

# Report folder from the command line, build/reports unless one is given
proc newt::report::folder {root arguments command} {
    if {[llength $arguments] > 1} {
        error "usage: $command ?OUTDIR?"
    }
    set folder [lindex $arguments 0]
    if {$folder eq ""} {
        set folder [file join $root build reports]
    }
    return $folder
}

proc newt::report::write {folder name lines} {
    set target [file join $folder $name]
    if {[catch {
        file mkdir $folder
        set fh [open $target w]
        fconfigure $fh -translation lf
        puts -nonewline $fh "[join $lines \n]\n"
        close $fh
    } message]} {
        error "cannot write $target: $message"
    }
    return $target
}
