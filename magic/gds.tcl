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

source [file join [file dirname [file normalize [info script]]] common.tcl]

if {[catch {
    set loaded [newt_load gds]
    dict with loaded {}

    # Stream
    set target [file join $outdir $cell.gds]
    newt_write {gds write} $target $layout
    newt_clear_gds_dates $target
    puts "magic/gds.tcl: wrote $target"
} message]} {
    newt_fail gds $message
}
exit 0
