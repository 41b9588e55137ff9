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

# Sizings section, each sizing with the reason it was tried
proc newt::report::sizing_list {cell rows {remark ""}} {
    set text "Widths are in um and list only the devices that differ from the cell's\
        [dict get $cell sizes nmos_w] um NMOS and [dict get $cell sizes pmos_w] um PMOS. A device wider\
        than the row's finger ([dict get $newt::synth::finger_max nmos] um NMOS,\
        [dict get $newt::synth::finger_max pmos] um PMOS) is split into equal fingers."
    if {$remark ne ""} {
        append text " $remark"
    }
    set lines [list "## Sizings" "" $text ""]
    set number 0
    foreach row $rows {
        lappend lines "[incr number]. [dict get $row name]: [dict get $row reason]"
    }
    lappend lines ""
    return $lines
}

# Table head, the given columns and then one per arc
proc newt::report::table_head {columns arcs} {
    set header "| [join $columns { | }] |"
    set rule "|[string repeat ---| [llength $columns]]"
    foreach arc $arcs {
        append header " [arc_label $arc] |"
        append rule "---|"
    }
    return [list $header $rule]
}

# Arc furthest behind the reference, as {arc ratio}, the first of equals
proc newt::report::worst_ratio {arcs reference keys} {
    set worst ""
    set worst_ratio 0
    foreach arc $keys {
        foreach {name figures} [list "our figures" $arcs "the reference figures" $reference] {
            if {![dict exists $figures $arc]} {
                error "no [arc_label $arc] arc among $name"
            }
        }
        set ratio [expr {[dict get $arcs $arc] / [dict get $reference $arc]}]
        if {$ratio > $worst_ratio} {
            set worst $arc
            set worst_ratio $ratio
        }
    }
    if {$worst eq ""} {
        error "no arc to set beside the reference"
    }
    return [list $worst $worst_ratio]
}


# Area estimate of a cell's rows
#
# A contacted poly column is column_pitch wide, the gate and a contact with
# its spacing to either side, and a row of N columns takes N + 1 pitches with
# its end contacts. A row stays one diffusion strip only where its fingers
# form one path, so it needs a strip for each pair of nets that end an odd
# number of its fingers, and each strip past the first costs a column. The
# busier row sets the width. The gates of the two rows are taken to line up,
# so the estimate is a lower bound. Returns columns, strips and sites.
proc newt::report::row_estimate {cell column_pitch site_width} {
    set busiest {columns 0 strips 0}
    foreach type {nmos pmos} {
        set fingers 0
        set ends {}
        foreach device [newt::synth::cell_devices $cell] {
            if {[dict get $device type] ne $type} {
                continue
            }
            set count [newt::synth::fingers $type [newt::synth::device_width [dict get $cell sizes] $device]]
            incr fingers $count
            foreach net [list [dict get $device drain] [dict get $device source]] {
                dict incr ends $net $count
            }
        }
        set odd 0
        dict for {net count} $ends {
            incr odd [expr {$count % 2}]
        }
        set strips [expr {max(1, $odd / 2)}]
        set columns [expr {$fingers + $strips - 1}]
        if {$columns > [dict get $busiest columns]} {
            set busiest [dict create columns $columns strips $strips]
        }
    }
    set width [expr {$column_pitch * ([dict get $busiest columns] + 1)}]
    dict set busiest sites [expr {int(ceil($width / $site_width - 1e-9))}]
    return $busiest
}
