# A Tcl error in a batch script leaves Magic at its prompt with exit status
# 0, so every step runs inside one catch that exits 1.

set here [file dirname [file normalize [info script]]]
source [file join $here geometry.tcl]

proc fail {message} {
    puts stderr "hard/measure.tcl: $message"
    exit 1
}

proc setting {name} {
    global env
    if {![info exists env($name)] || $env($name) eq ""} {
        error "$name is not set; run this through hard/hardening.tcl"
    }
    return $env($name)
}

# Layers that a net is selected on from a label's layer. A label on Metal1
# often sits over a contact or via, which is a type of its own in Magic.
set label_layers {
    metal1 allm1 metal2 allm2 metal3 allm3 metal4 allm4 metal5 allm5
    ndiff ndiff,ndc pdiff pdiff,pdc poly poly,pc
}

# Selects the net under a label and saves it as a layout of its own
proc save_net {label folder name per_lambda} {
    global label_layers
    lassign $label text layer x1 y1 x2 y2
    if {$x2 == $x1} {
        incr x2
    }
    if {$y2 == $y1} {
        incr y2
    }
    box values $x1 $y1 $x2 $y2
    select clear
    set layers $layer
    if {[dict exists $label_layers $layer]} {
        set layers [dict get $label_layers $layer]
    }
    select net $layers
    if {[lindex [what -list] 0] eq ""} {
        error "label $text finds no $layer under it"
    }
    set target [file join $folder net_$name]
    select save $target
    select clear
    return [newt::hard::read_mag $target.mag $per_lambda]
}

if {[catch {
    set layout [file normalize [setting NEWT_LAYOUT]]
    set folder [file normalize [setting NEWT_OUT]]
    set latches [setting NEWT_LATCHES]
    set template [source [file join [file dirname $here] tech template.tcl]]
    set well_of [dict get $template hardening tap_distance well_of]

    # Inputs
    # Magic's load of a missing file makes an empty cell, and it reads past
    # lines that it cannot parse, so the file is read here first.
    if {[tech name] ne $newt::hard::kit} {
        error "Magic runs tech \"[tech name]\", not $newt::hard::kit; start it with the kit's magicrc"
    }
    newt::hard::read_mag $layout
    if {[string equal -length 4 $latches none]} {
        set latches {}
    }

    # Flatten and extract
    units internal
    random seed 1
    file mkdir $folder
    cd $folder
    load [file rootname $layout] -silent
    flatten hard_flat
    load hard_flat
    feedback clear
    extract all
    if {[feedback count] > 0} {
        error "Magic's extraction of $layout left [feedback count] problems"
    }
    save [file join $folder hard_flat]
    lassign [tech lambda] lambda internal
    set per_lambda [expr {$internal / $lambda}]
    set flat [newt::hard::read_mag [file join $folder hard_flat.mag] $per_lambda]
    set extraction [newt::hard::read_ext [file join $folder hard_flat.ext]]

    # Storage node diffusions
    set diffusions [dict create]
    foreach latch $latches {
        foreach node $latch {
            set label {}
            foreach candidate [dict get $flat labels] {
                if {[lindex $candidate 0] eq $node} {
                    set label $candidate
                    break
                }
            }
            if {$label eq ""} {
                error "storage node $node has no label in $layout"
            }
            set terminal 0
            foreach device [dict get $extraction devices] {
                if {$node in [dict get $device terminals]} {
                    set terminal 1
                }
            }
            if {!$terminal} {
                error "storage node $node is the source or drain of no extracted device"
            }
            set net [save_net $label $folder $node $per_lambda]
            dict set diffusions $node [newt::hard::rects $net $newt::hard::diffusion_types]
        }
    }

    # Distances
    set taps [newt::hard::tap_distance $flat $extraction $well_of]
    set result [dict create \
        layout $layout \
        unit [dict get $extraction unit] \
        devices [llength [dict get $extraction devices]] \
        tap $taps \
        storage [llength $latches]]
    if {[llength $latches]} {
        dict set result spacing [newt::hard::node_spacing $diffusions $latches]
    }
    set fh [open [file join $folder result.tcl] w]
    puts $fh $result
    close $fh
    puts "hard/measure.tcl: measured $layout"
} message]} {
    fail $message
}
exit 0
