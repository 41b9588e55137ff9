namespace eval newt::hard {
    # Magic layer names as Magic saves them
    variable channel_types {
        nmos nmos
        hvnmos nmos
        pmos pmos
        hvpmos pmos
    }
    variable tap_types {
        ptap {psubdiff psubdiffcont ptapdiff ptapdiffcont hvpsubdiff hvpsubdiffcont hvptapdiff hvptapdiffcont}
        ntap {nsubdiff nsubdiffcont ntapdiff ntapdiffcont hvnsubdiff hvnsubdiffcont hvntapdiff hvntapdiffcont}
    }
    variable diffusion_types {ndiff pdiff ndiffc pdiffc hvndiff hvpdiff hvndiffc hvpdiffc}
    variable well_types {nwell}
    variable kit ihp-sg13g2

    # The farthest-point search stops once its bound is this close, in
    # Magic units of 5 nm, so figures are good to 0.05 nm.
    variable tolerance 0.01
}

# Layout files

proc newt::hard::read_lines {file what} {
    if {![file readable $file]} {
        error "$what $file is missing"
    }
    set fh [open $file]
    set text [read $fh]
    close $fh
    return [split $text \n]
}

# Rectangles by layer and labels of a .mag file that Magic wrote, in the
# session's internal units. Magic saves a cell whose coordinates are all
# even at half its own scale, so each file's magscale is applied against
# the session's internal units per lambda. Any line that is not read is an
# error, so a garbled file never measures as empty.
proc newt::hard::read_mag {file {per_lambda 2}} {
    variable kit
    set lines [read_lines $file layout]

    if {[string trim [lindex $lines 0]] ne "magic"} {
        error "$file is no Magic layout: its first line is not \"magic\""
    }
    set layers [dict create]
    set labels {}
    set tech ""
    set scale {1 1}
    set section ""
    set ended 0
    set number 0
    foreach line $lines {
        incr number
        set line [string trim $line]
        if {$line eq "" || $number == 1} {
            continue
        }
        if {$ended} {
            error "line $number of $file follows << end >>: \"$line\""
        }
        if {[regexp {^<< (\S+) >>$} $line -> name]} {
            if {$name eq "end"} {
                set ended 1
            }
            set section $name
            continue
        }
        set words [split_words $line $file $number]
        set key [lindex $words 0]
        switch -- $key {
            tech {
                set tech [lindex $words 1]
            }
            magscale {
                set scale [integers [lrange $words 1 end] 2 $file $number]
            }
            timestamp - string - use - transform - box - port - parameters {
                if {$key eq "use"} {
                    error "line $number of $file places subcell \"[lindex $words 1]\"; measure the flattened cell"
                }
            }
            rect {
                set rect [integers [lrange $words 1 end] 4 $file $number]
                lassign $rect x1 y1 x2 y2
                if {$x1 >= $x2 || $y1 >= $y2} {
                    error "line $number of $file has an empty or inverted rect: \"$line\""
                }
                if {$section eq "" || $section in {labels properties end}} {
                    error "line $number of $file has a rect outside a layer section"
                }
                dict lappend layers $section $rect
            }
            rlabel - flabel {
                if {$section ne "labels"} {
                    error "line $number of $file has a label outside << labels >>"
                }
                set count [expr {$key eq "rlabel" ? 8 : 13}]
                if {[llength $words] != $count} {
                    error "line $number of $file is a garbled $key: \"$line\""
                }
                set rect [integers [lrange $words 2 5] 4 $file $number]
                lappend labels [list [lindex $words end] [lindex $words 1] {*}$rect]
            }
            default {
                error "line $number of $file cannot be read: \"$line\""
            }
        }
    }
    if {!$ended} {
        error "$file ends without << end >>"
    }
    if {$tech ne $kit} {
        error "$file is drawn for tech \"$tech\", not $kit"
    }

    # Scale
    lassign $scale numerator denominator
    if {$numerator <= 0 || $denominator <= 0 || ($per_lambda * $numerator) % $denominator} {
        error "$file has magscale $numerator $denominator, which does not divide $per_lambda internal units a lambda"
    }
    set factor [expr {$per_lambda * $numerator / $denominator}]
    if {$factor != 1} {
        dict for {layer found} $layers {
            set scaled {}
            foreach rect $found {
                set next {}
                foreach value $rect {
                    lappend next [expr {$value * $factor}]
                }
                lappend scaled $next
            }
            dict set layers $layer $scaled
        }
        set scaled {}
        foreach label $labels {
            set next [lrange $label 0 1]
            foreach value [lrange $label 2 end] {
                lappend next [expr {$value * $factor}]
            }
            lappend scaled $next
        }
        set labels $scaled
    }
    return [dict create file $file layers $layers labels $labels]
}

proc newt::hard::split_words {line file number} {
    if {[catch {set words [list {*}$line]}]} {
        error "line $number of $file cannot be read: \"$line\""
    }
    return $words
}

proc newt::hard::integers {words count file number} {
    if {[llength $words] != $count} {
        error "line $number of $file has [llength $words] numbers where $count belong"
    }
    foreach word $words {
        if {![string is integer -strict $word]} {
            error "line $number of $file has \"$word\" where a whole number belongs"
        }
    }
    return $words
}

proc newt::hard::rects {layout types} {
    set found {}
    foreach type $types {
        if {[dict exists $layout layers $type]} {
            lappend found {*}[dict get $layout layers $type]
        }
    }
    return $found
}

# Extraction

# Device records of a .ext file: model, the record's corner box, substrate,
# gate and the other terminals, by node name
proc newt::hard::read_ext {file} {
    variable kit
    set lines [read_lines $file extraction]

    set tech ""
    set unit ""
    set devices {}
    set number 0
    foreach line $lines {
        incr number
        if {![regexp {^(tech|scale|device) } $line -> key]} {
            continue
        }
        set words [split_words $line $file $number]
        switch -- $key {
            tech {
                set tech [lindex $words 1]
            }
            scale {
                set lscale [lindex $words 3]
                if {[llength $words] != 4 || ![string is double -strict $lscale] || $lscale <= 0} {
                    error "line $number of $file is a garbled scale: \"$line\""
                }
                # lscale is in centimicrons per unit
                set unit [expr {$lscale / 100.0}]
            }
            device {
                lappend devices [device_record $words $file $number]
            }
        }
    }
    if {$tech ne $kit} {
        error "$file is extracted for tech \"$tech\", not $kit"
    }
    if {$unit eq ""} {
        error "$file has no scale line"
    }
    return [dict create unit $unit devices $devices]
}

proc newt::hard::device_record {words file number} {
    set model [lindex $words 2]
    set corner [lrange $words 3 6]
    if {[llength $words] < 8 || [catch {integers $corner 4 $file $number}]} {
        error "line $number of $file is a garbled device record"
    }
    set rest [lrange $words 7 end]
    while {[llength $rest] && [string match *=* [lindex $rest 0]]} {
        set rest [lrange $rest 1 end]
    }
    set substrate [lindex $rest 0]
    set terminals {}
    foreach {name length attributes} [lrange $rest 1 end] {
        if {$attributes eq "" || ![string is integer -strict $length]} {
            error "line $number of $file has a garbled terminal list"
        }
        lappend terminals $name
    }
    if {[llength $terminals] < 2} {
        error "line $number of $file has a device with no source or drain"
    }
    return [dict create model $model corner $corner substrate $substrate \
        gate [lindex $terminals 0] terminals [lrange $terminals 1 end] line $number]
}

# Rectangles

# Rectangles that share an edge or overlap belong to one region
proc newt::hard::regions {rects} {
    set count [llength $rects]
    set parent {}
    for {set i 0} {$i < $count} {incr i} {
        lappend parent $i
    }
    for {set i 0} {$i < $count} {incr i} {
        lassign [lindex $rects $i] ax1 ay1 ax2 ay2
        for {set j [expr {$i + 1}]} {$j < $count} {incr j} {
            lassign [lindex $rects $j] bx1 by1 bx2 by2
            set overlap_x [expr {min($ax2, $bx2) - max($ax1, $bx1)}]
            set overlap_y [expr {min($ay2, $by2) - max($ay1, $by1)}]
            if {($overlap_x >= 0 && $overlap_y > 0) || ($overlap_x > 0 && $overlap_y >= 0)} {
                set a [root $parent $i]
                set b [root $parent $j]
                if {$a != $b} {
                    lset parent $a $b
                }
            }
        }
    }
    set groups [dict create]
    for {set i 0} {$i < $count} {incr i} {
        dict lappend groups [root $parent $i] [lindex $rects $i]
    }
    return [dict values $groups]
}

proc newt::hard::root {parent i} {
    while {[lindex $parent $i] != $i} {
        set i [lindex $parent $i]
    }
    return $i
}

proc newt::hard::rect_distance {a b} {
    lassign $a ax1 ay1 ax2 ay2
    lassign $b bx1 by1 bx2 by2
    set dx [expr {max($bx1 - $ax2, 0, $ax1 - $bx2)}]
    set dy [expr {max($by1 - $ay2, 0, $ay1 - $by2)}]
    return [expr {hypot($dx, $dy)}]
}

proc newt::hard::point_distance {x y rect} {
    return [rect_distance [list $x $y $x $y] $rect]
}

proc newt::hard::inside {box rects} {
    lassign $box x1 y1 x2 y2
    foreach rect $rects {
        lassign $rect rx1 ry1 rx2 ry2
        if {$x1 >= $rx1 && $y1 >= $ry1 && $x2 <= $rx2 && $y2 <= $ry2} {
            return 1
        }
    }
    return 0
}

proc newt::hard::touches {a_rects b_rects} {
    foreach a $a_rects {
        lassign $a ax1 ay1 ax2 ay2
        foreach b $b_rects {
            lassign $b bx1 by1 bx2 by2
            if {min($ax2, $bx2) > max($ax1, $bx1) && min($ay2, $by2) > max($ay1, $by1)} {
                return 1
            }
        }
    }
    return 0
}

# Distance from a point to the nearest tap and that tap
proc newt::hard::nearest_tap {x y taps} {
    set best Inf
    set which {}
    foreach tap $taps {
        set distance [point_distance $x $y $tap]
        if {$distance < $best} {
            set best $distance
            set which $tap
        }
    }
    return [list $best $which]
}

# Greatest distance from any point of a region to its nearest tap.
#
# Branch and bound: each box is split until no point in it can lie further
# than the best point found. The distance to one tap is convex, so its
# greatest value over a box sits at a corner, and the least of those
# corner values over the taps bounds the box from above.
proc newt::hard::farthest_point {region taps} {
    variable tolerance
    if {[llength $taps] == 0} {
        error "no tap to measure from"
    }
    set best -1.0
    set found {}
    set boxes $region
    while {[llength $boxes]} {
        set box [lindex $boxes end]
        set boxes [lrange $boxes 0 end-1]
        lassign $box x1 y1 x2 y2
        set xm [expr {($x1 + $x2) / 2.0}]
        set ym [expr {($y1 + $y2) / 2.0}]
        foreach point [list [list $x1 $y1] [list $x1 $y2] [list $x2 $y1] [list $x2 $y2] [list $xm $ym]] {
            lassign [nearest_tap {*}$point $taps] distance tap
            if {$distance > $best} {
                set best $distance
                set found [list $point $tap]
            }
        }
        set bound Inf
        foreach tap $taps {
            set far 0.0
            foreach x [list $x1 $x2] {
                foreach y [list $y1 $y2] {
                    set far [expr {max($far, [point_distance $x $y $tap])}]
                }
            }
            set bound [expr {min($bound, $far)}]
        }
        if {$bound > $best + $tolerance} {
            lappend boxes \
                [list $x1 $y1 $xm $ym] [list $xm $y1 $x2 $ym] \
                [list $x1 $ym $xm $y2] [list $xm $ym $x2 $y2]
        }
    }
    lassign $found point tap
    return [dict create distance $best point $point tap $tap]
}

# Least edge-to-edge distance between two sets of rectangles
proc newt::hard::least_distance {a_rects b_rects} {
    set best Inf
    set pair {}
    foreach a $a_rects {
        foreach b $b_rects {
            set distance [rect_distance $a $b]
            if {$distance < $best} {
                set best $distance
                set pair [list $a $b]
            }
        }
    }
    return [list $best $pair]
}

# Tap distance

# Each MOS channel region with its device record, polarity and the taps of
# its own well. A PMOS counts only the n-taps in its own n-well.
proc newt::hard::channels {layout extraction well_of} {
    variable channel_types
    variable tap_types
    variable well_types

    set wells [regions [rects $layout $well_types]]
    set found {}
    dict for {type polarity} $channel_types {
        foreach region [regions [rects $layout $type]] {
            lappend found [dict create type $type polarity $polarity region $region]
        }
    }

    set devices [dict get $extraction devices]
    set result {}
    foreach channel $found {
        set region [dict get $channel region]
        set records {}
        foreach device $devices {
            if {[inside [dict get $device corner] $region]} {
                lappend records $device
            }
        }
        if {[llength $records] != 1} {
            lassign [lindex $region 0] x y
            error "the [dict get $channel type] channel at ($x, $y) matches [llength $records] device records, not one"
        }
        set polarity [dict get $channel polarity]
        if {![dict exists $well_of $polarity]} {
            error "the template names no tap for $polarity devices"
        }
        set kind [dict get $well_of $polarity]
        set taps [rects $layout [dict get $tap_types $kind]]
        set well {}
        foreach candidate $wells {
            if {[touches $region $candidate]} {
                set well $candidate
            }
        }
        if {$polarity eq "pmos"} {
            if {$well eq ""} {
                lassign [lindex $region 0] x y
                error "the pmos channel at ($x, $y) lies in no n-well"
            }
            set own {}
            foreach tap $taps {
                if {[touches [list $tap] $well]} {
                    lappend own $tap
                }
            }
            set taps $own
        } else {
            set own {}
            foreach tap $taps {
                set in_well 0
                foreach candidate $wells {
                    if {[touches [list $tap] $candidate]} {
                        set in_well 1
                    }
                }
                if {!$in_well} {
                    lappend own $tap
                }
            }
            set taps $own
        }
        lappend result [dict merge $channel [dict create record [lindex $records 0] kind $kind taps $taps]]
    }

    foreach device $devices {
        set matched 0
        foreach channel $result {
            if {[dict get $channel record] eq $device} {
                set matched 1
            }
        }
        if {!$matched && [regexp {(?i)(nmos|pmos|nfet|pfet)} [dict get $device model]]} {
            error "device record on line [dict get $device line] ([dict get $device model]) sits on no channel"
        }
    }
    return $result
}

# Worst tap distance of the cell, in Magic units, with every channel's own
proc newt::hard::tap_distance {layout extraction well_of} {
    set results {}
    set worst {}
    foreach channel [channels $layout $extraction $well_of] {
        set record [dict get $channel record]
        lassign [dict get $record corner] x y
        if {[llength [dict get $channel taps]] == 0} {
            error "the [dict get $record model] at ($x, $y), gate [dict get $record gate], has no [dict get $channel kind] in its well in this cell"
        }
        set far [farthest_point [dict get $channel region] [dict get $channel taps]]
        set entry [dict merge $far [dict create record $record kind [dict get $channel kind]]]
        lappend results $entry
        if {$worst eq "" || [dict get $entry distance] > [dict get $worst distance]} {
            set worst $entry
        }
    }
    if {$worst eq ""} {
        error "no MOS channel to measure"
    }
    return [dict create worst $worst channels $results]
}

# Node spacing

# Least spacing over every pair of storage nodes of each latch, from the
# source/drain diffusion of each node
proc newt::hard::node_spacing {diffusions latches} {
    set pairs {}
    set worst {}
    foreach latch $latches {
        if {[llength $latch] < 2 || [llength [lsort -unique $latch]] != [llength $latch]} {
            error "latch \"$latch\" needs two or more distinct storage nodes"
        }
        foreach node $latch {
            if {![dict exists $diffusions $node] || [llength [dict get $diffusions $node]] == 0} {
                error "storage node $node has no source/drain diffusion"
            }
        }
        for {set i 0} {$i < [llength $latch]} {incr i} {
            for {set j [expr {$i + 1}]} {$j < [llength $latch]} {incr j} {
                set a [lindex $latch $i]
                set b [lindex $latch $j]
                lassign [least_distance [dict get $diffusions $a] [dict get $diffusions $b]] distance rects
                set entry [dict create nodes [list $a $b] distance $distance rects $rects]
                lappend pairs $entry
                if {$worst eq "" || $distance < [dict get $worst distance]} {
                    set worst $entry
                }
            }
        }
    }
    return [dict create worst $worst pairs $pairs]
}
