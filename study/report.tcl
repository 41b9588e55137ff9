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

proc newt::report::arc_label {arc} {
    lassign $arc input output edge
    return "$input to $output $edge"
}

# Devices whose width differs from the cell's width for their type
proc newt::report::widths {cell} {
    set sizes [dict get $cell sizes]
    set changed {}
    foreach device [newt::synth::cell_devices $cell] {
        set type [dict get $device type]
        set width [newt::synth::device_width $sizes $device]
        if {abs($width - [dict get $sizes ${type}_w]) > 1e-9} {
            set text "[dict get $device name] [format %g $width]"
            set fingers [newt::synth::fingers $type $width]
            if {$fingers > 1} {
                append text " ($fingers fingers)"
            }
            lappend changed $text
        }
    }
    if {![llength $changed]} {
        return "none"
    }
    return [join $changed {, }]
}
