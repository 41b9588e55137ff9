# A Tcl error in a Magic batch script leaves Magic at its prompt and its exit
# status at 0, so every step runs inside one catch that ends in "exit 1".

proc newt_fail {message} {
    puts stderr "magic/gds.tcl: $message"
    exit 1
}

proc newt_usage {} {
    return "usage: NEWT_CELL=CELL \[NEWT_CELLS=DIR\] \[NEWT_OUT=DIR\] magic -dnull -noconsole\
        -rcfile \$PDK_ROOT/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc magic/gds.tcl < /dev/null"
}

# Overwrite the two dates of every BGNLIB and BGNSTR record with 1 January 1970.
# Magic stamps the time of writing there, and neither "gds datestamp" nor
# "gds nodatestamp" reaches that second date, so without this no two GDS files
# of the same layout are equal.
proc newt_clear_gds_dates {file} {
    set fh [open $file r+]
    fconfigure $fh -translation binary
    try {
        set offset 0
        set size [file size $file]
        set cleared 0
        while {$offset + 4 <= $size} {
            seek $fh $offset
            binary scan [read $fh 4] Sucu length record
            if {$length < 4} {
                error "GDS record at byte $offset of $file has length $length"
            }
            if {$record in {1 5}} {
                if {$length != 28} {
                    error "GDS date record at byte $offset of $file has length $length, not 28"
                }
                seek $fh [expr {$offset + 4}]
                puts -nonewline $fh [binary format S12 {70 1 1 0 0 0 70 1 1 0 0 0}]
                incr cleared
            }
            if {$record == 4} {
                break
            }
            incr offset $length
        }
    } finally {
        close $fh
    }
    if {$cleared < 2} {
        error "$file holds $cleared date records; a GDS library holds at least two"
    }
}

if {[catch {
    set root [file dirname [file dirname [file normalize [info script]]]]

    # Inputs
    if {![info exists env(PDK_ROOT)] || $env(PDK_ROOT) eq ""} {
        error "PDK_ROOT is not set; Magic needs the kit's tech file under it\n[newt_usage]"
    }
    if {![info exists env(NEWT_CELL)] || $env(NEWT_CELL) eq ""} {
        error "NEWT_CELL is not set\n[newt_usage]"
    }
    set cell $env(NEWT_CELL)
    set cells [file join $root cells]
    if {[info exists env(NEWT_CELLS)] && $env(NEWT_CELLS) ne ""} {
        set cells [file normalize $env(NEWT_CELLS)]
    }
    set outdir [file join $root build gds]
    if {[info exists env(NEWT_OUT)] && $env(NEWT_OUT) ne ""} {
        set outdir [file normalize $env(NEWT_OUT)]
    }
    set folder [file join $cells $cell]
    set layout [file join $folder $cell.mag]
    if {![file exists $layout]} {
        error "layout $layout is missing"
    }
    if {[tech name] ne "ihp-sg13g2"} {
        error "Magic runs tech \"[tech name]\", not ihp-sg13g2; start it with the kit's magicrc"
    }

    # Layout
    # Magic's "load" of a missing file makes an empty cell, hence the test above.
    random seed 1
    addpath $folder
    load [file join $folder $cell] -silent

    # Stream
    file mkdir $outdir
    set target [file join $outdir $cell.gds]
    file delete $target
    feedback clear
    gds write $target
    set problems [feedback count]
    if {$problems > 0} {
        for {set entry 1} {$entry <= $problems} {incr entry} {
            feedback find $entry
        }
        file delete $target
        error "Magic reported $problems problems writing $target from $layout (listed above)"
    }
    if {![file exists $target] || [file size $target] == 0} {
        error "Magic wrote no GDS to $target"
    }
    newt_clear_gds_dates $target
    puts "magic/gds.tcl: wrote $target"
} message]} {
    newt_fail $message
}
exit 0
