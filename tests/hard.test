source [file join [file dirname [info script]] common.tcl]
source [file join $::root hard hardening.tcl]

set cases [file join $::root tests cases]
set work [file join $::root build tests hard]
file delete -force $work
file mkdir $work

proc case {name} {
    return [file join $::cases $name]
}

# Measures one case layout, distances in um
proc measure_case {name {latches {}}} {
    return [newt::hard::measure [case $name.mag] $latches [file join $::work $name]]
}

proc um {value} {
    return [format %.4f $value]
}

proc write_file {name text} {
    set path [file join $::work $name]
    set fh [open $path w]
    puts -nonewline $fh $text
    close $fh
    return $path
}

# Geometry

test hard-1.1 "the farthest point of a channel from a tap beside it, against the hand calculation" -body {
    # Channel 314..340 by 200..351 and tap 0..100 by -30..30, in 5 nm units.
    # The far corner (340, 351) lies 240 units along x and 321 along y from
    # the tap's corner (100, 30): sqrt(1.2^2 + 1.605^2) um = 2.0040 um.
    set far [newt::hard::farthest_point {{314 200 340 351}} {{0 -30 100 30}}]
    list [um [expr {[dict get $far distance] * 0.005}]] [dict get $far point]
} -result {2.0040 {340 351}}

test hard-1.2 "a channel between two taps is farthest in its middle, not at a corner" -body {
    set far [newt::hard::farthest_point {{0 0 1000 10}} {{-100 0 0 10} {1000 0 1100 10}}]
    list [um [dict get $far distance]] [lindex [dict get $far point] 0]
} -result {500.0000 500.0}

test hard-1.3 "a channel with no tap to measure from is an error" -body {
    newt::hard::farthest_point {{0 0 10 10}} {}
} -returnCodes error -result "no tap to measure from"

test hard-1.4 "the least spacing of two sets is found in either order" -body {
    set a {{0 0 10 10}}
    set b {{40 0 50 10} {15 0 20 10}}
    list [newt::hard::least_distance $a $b] [newt::hard::least_distance $b $a]
} -result {{5.0 {{0 0 10 10} {15 0 20 10}}} {5.0 {{15 0 20 10} {0 0 10 10}}}}

test hard-1.5 "rectangles that share an edge join, rectangles that meet at a corner do not" -body {
    list [llength [newt::hard::regions {{0 0 10 10} {10 0 20 10}}]] \
        [llength [newt::hard::regions {{0 0 10 10} {10 10 20 20}}]]
} -result {1 2}

test hard-1.6 "a garbled rect is an error that names its line" -body {
    newt::hard::read_mag [case hard_garbled.mag]
} -returnCodes error -match glob -result "line 8 of */hard_garbled.mag has 3 numbers where 4 belong"

test hard-1.7 "a layout of another kit is an error" -body {
    newt::hard::read_mag [case hard_nokit.mag]
} -returnCodes error -match glob -result {*hard_nokit.mag is drawn for tech "nokit", not ihp-sg13g2}

test hard-1.8 "a missing layout is an error" -body {
    newt::hard::read_mag [file join $::work missing.mag]
} -returnCodes error -match glob -result "layout */missing.mag is missing"

test hard-1.9 "a layout cut short before << end >> is an error" -body {
    newt::hard::read_mag [write_file short.mag "magic\ntech ihp-sg13g2\n<< nmos >>\nrect 0 0 10 10\n"]
} -returnCodes error -match glob -result "*short.mag ends without << end >>"

test hard-1.10 "a line that is not read is an error" -body {
    newt::hard::read_mag [write_file stray.mag "magic\ntech ihp-sg13g2\n<< nmos >>\nrectangle 0 0 10 10\n<< end >>\n"]
} -returnCodes error -match glob -result {line 4 of *stray.mag cannot be read: "rectangle 0 0 10 10"}

test hard-1.11 "a file saved without magscale is in lambda, twice the internal units" -body {
    set layout [newt::hard::read_mag [write_file lambda.mag "magic\ntech ihp-sg13g2\n<< nmos >>\nrect 1 2 3 4\n<< labels >>\nrlabel nmos 1 2 1 2 0 g\n<< end >>\n"]]
    list [dict get $layout layers nmos] [dict get $layout labels]
} -result {{{2 4 6 8}} {{g nmos 2 4 2 4}}}

test hard-1.12 "a garbled device record is an error" -body {
    newt::hard::read_ext [write_file garbled.ext "tech ihp-sg13g2\nscale 1000 1 0.5\ndevice msubckt sg13_lv_nmos 10 20 11\n"]
} -returnCodes error -match glob -result "line 3 of *garbled.ext is a garbled device record"

test hard-1.13 "an extraction without a scale is an error" -body {
    newt::hard::read_ext [write_file noscale.ext "tech ihp-sg13g2\n"]
} -returnCodes error -match glob -result "*noscale.ext has no scale line"

test hard-1.14 "a storage node without diffusion is an error" -body {
    newt::hard::node_spacing {m1 {{0 0 10 10}} m2 {}} {{m1 m2}}
} -returnCodes error -result "storage node m2 has no source/drain diffusion"

# Latches and worst values

test hard-2.1 "storage labels group into latches of four by their letters" -body {
    newt::hard::latches {m1 m2 m3 m4 s1 s2 s3 s4}
} -result {{m1 m2 m3 m4} {s1 s2 s3 s4}}

test hard-2.2 "a latch with three labels is an error" -body {
    newt::hard::latches {m1 m2 m3 s1 s2 s3 s4}
} -returnCodes error -result "latch m has 3 storage labels (m1 m2 m3), not the four of a DICE latch"

test hard-2.3 "a cell without storage labels has no latch" -body {
    newt::hard::cell_latches newt_and2_1
} -result {}

test hard-2.4 "the worst cell is the one with the greatest tap distance and the least spacing, in either order" -body {
    set near {tap_um 1.2 spacing_um 2.3}
    set far {tap_um 1.6 spacing_um 2.1}
    list [newt::hard::worst [dict create a $near b $far]] [newt::hard::worst [dict create a $far b $near]]
} -result {{tap {1.6 b} spacing {2.1 b}} {tap {1.6 a} spacing {2.1 a}}}

test hard-2.5 "a library without storage nodes prints no spacing figure rather than 0" -body {
    newt::hard::figures [dict create a {tap_um 1.2} b {tap_um 1.6}]
} -result {{tap_distance_max_um = 1.6000}}

test hard-2.6 "cells without storage nodes among cells with them give the stored cells' spacing" -body {
    newt::hard::figures [dict create a {tap_um 1.2} b {tap_um 1.1 spacing_um 2.08}]
} -result {{tap_distance_max_um = 1.2000} {node_spacing_min_um = 2.0800}}

test hard-2.7 "no measured layout is an error" -body {
    newt::hard::figures {}
} -returnCodes error -result "no layout was measured"

# Bench inputs

test hard-3.1 "the library's cells come from the configuration" -body {
    newt::hard::library_cells [case hard_config.toml]
} -result {hard_latch hard_gate}

test hard-3.2 "a configuration without a cell list is an error" -body {
    newt::hard::library_cells [write_file nocells.toml "name = \"x\"\n\[library\]\nlayout = \"x\"\n"]
} -returnCodes error -match glob -result "*nocells.toml has no cells list under \\\[library\\\]"

test hard-3.3 "a netlist with as many devices and every storage net matches its measured layouts" -body {
    newt::hard::check_netlist [case hard_netlist.spice] \
        {hard_latch {devices 3} hard_gate {devices 3}} {hard_latch {{m1 m2 m3 m4}} hard_gate {}}
} -result {hard_latch hard_gate}

test hard-3.4 "a netlist with one device more than the layout is an error" -body {
    newt::hard::check_netlist [case hard_netlist.spice] {hard_gate {devices 2}} {hard_gate {}}
} -returnCodes error -match glob -result "*hard_netlist.spice holds 3 MOS devices in hard_gate, while Magic extracted 2 from its layout"

test hard-3.5 "a storage node missing from the netlist is an error" -body {
    newt::hard::check_netlist [case hard_netlist.spice] {hard_latch {devices 3}} {hard_latch {{m1 m2 m3 m5}}}
} -returnCodes error -match glob -result "storage node m5 of hard_latch is no device net of *"

test hard-3.6 "a netlist of none of the measured cells is an error" -body {
    newt::hard::check_netlist [case hard_netlist.spice] {other {devices 3}} {other {}}
} -returnCodes error -match glob -result "*holds none of the measured cells"

test hard-3.7 "a missing netlist is an error" -body {
    newt::hard::check_netlist [file join $::work missing.spice] {} {}
} -returnCodes error -match glob -result "netlist */missing.spice is missing"

# Tap distance in Magic

test hard-4.1 "a channel whose far edge is 1.995 um from the tap reads 1.995 um" -body {
    um [dict get [measure_case hard_tap_inside] tap_um]
} -result 1.9950

test hard-4.2 "a channel whose far edge is 2.005 um from the tap reads 2.005 um" -body {
    um [dict get [measure_case hard_tap_outside] tap_um]
} -result 2.0050

test hard-4.3 "a corner away from the tap's end reads the hand calculation of hard-1.1" -body {
    set result [measure_case hard_tap_corner]
    list [um [dict get $result tap_um]] [lmap value [dict get $result tap_point_um] {format %.3f $value}]
} -result {2.0040 {1.700 1.755}}

test hard-4.4 "a device whose record corner lies 0.2 um from the tap reads its far edge at 2.7 um" -body {
    set result [measure_case hard_tap_record]
    set record [dict get $result tap worst record]
    lassign [dict get $record corner] x y
    set corner [lindex [newt::hard::nearest_tap $x $y {{-100 0 -40 126}}] 0]
    list [um [expr {$corner * 0.005}]] [um [dict get $result tap_um]]
} -result {0.2000 2.7000}

test hard-4.5 "the farther of two devices sets the figure, first or second" -body {
    set first [measure_case hard_tap_order_first]
    set second [measure_case hard_tap_order_second]
    list [um [dict get $first tap_um]] [dict get $first tap worst record gate] \
        [um [dict get $second tap_um]] [dict get $second tap worst record gate]
} -result {1.7500 far 1.7500 far}

test hard-4.6 "a PMOS counts only the n-tap in its own n-well" -body {
    # The n-tap of the other well lies 0.55 um from the channel; its own
    # lies 66 by 308 units from the far corner, 1.575 um.
    um [dict get [measure_case hard_tap_other_well] tap_um]
} -result 1.5750

test hard-4.7 "a device with no tap of its well is an error" -body {
    measure_case hard_no_tap
} -returnCodes error -match glob -result "*has no ptap in its well in this cell*"

test hard-4.8 "a garbled layout fails in Magic's run as well" -body {
    measure_case hard_garbled
} -returnCodes error -match glob -result "*has 3 numbers where 4 belong*"

test hard-4.9 "a missing layout fails before Magic runs" -body {
    measure_case hard_missing
} -returnCodes error -match glob -result "layout */hard_missing.mag is missing"

test hard-4.10 "a layout without storage nodes gives no spacing" -body {
    dict exists [measure_case hard_tap_inside] spacing_um
} -result 0

# Node spacing in Magic

test hard-5.1 "nodes 1.995 um apart read 1.995 um, while their channels are 2.065 um apart" -body {
    set result [measure_case hard_spacing_under {{m1 m2 m3 m4}}]
    list [um [dict get $result spacing_um]] [dict get $result spacing worst nodes]
} -result {1.9950 {m1 m2}}

test hard-5.2 "nodes 2.005 um apart read 2.005 um" -body {
    set result [measure_case hard_spacing_over {{m1 m2 m3 m4}}]
    list [um [dict get $result spacing_um]] [dict get $result spacing worst nodes]
} -result {2.0050 {m1 m2}}

test hard-5.3 "the closer of two pairs sets the figure, first or second" -body {
    set first [measure_case hard_spacing_order_first {{m1 m2 m3 m4}}]
    set second [measure_case hard_spacing_order_second {{m1 m2 m3 m4}}]
    list [um [dict get $first spacing_um]] [dict get $first spacing worst nodes] \
        [um [dict get $second spacing_um]] [dict get $second spacing worst nodes]
} -result {2.1000 {m3 m4} 2.1000 {m1 m2}}

test hard-5.4 "every pair counts, so m1 next to m4 sets the figure" -body {
    set result [measure_case hard_spacing_far_pair {{m1 m2 m3 m4}}]
    list [um [dict get $result spacing_um]] [dict get $result spacing worst nodes] [llength [dict get $result spacing pairs]]
} -result {1.9000 {m1 m4} 6}

test hard-5.5 "a label on Metal1 over a diffusion contact finds its node" -body {
    set result [measure_case hard_spacing_contact_label {{m1 m2 m3 m4}}]
    list [um [dict get $result spacing_um]] [dict get $result spacing worst nodes]
} -result {1.9950 {m1 m2}}

test hard-5.6 "a storage node without a label is an error" -body {
    measure_case hard_spacing_under {{m1 m2 m3 m5}}
} -returnCodes error -match glob -result "*storage node m5 has no label in*"

# The library's cells

test hard-6.1 "newt_dfrbp_1 keeps every pair of both latches 2.08 um apart or more" -body {
    set result [newt::hard::measure [file join $::root cells newt_dfrbp_1 newt_dfrbp_1.mag] \
        [newt::hard::cell_latches newt_dfrbp_1] [file join $::work newt_dfrbp_1]]
    set pairs {}
    foreach pair [dict get $result spacing pairs] {
        lappend pairs [dict get $pair nodes] [um [expr {[dict get $pair distance] * [dict get $result unit]}]]
    }
    list [dict get $result devices] [um [dict get $result tap_um]] $pairs
} -result {74 1.4500 {{m1 m2} 4.5400 {m1 m3} 2.0800 {m1 m4} 8.2300 {m2 m3} 2.0800 {m2 m4} 2.3100 {m3 m4} 5.7700 {s1 s2} 10.1000 {s1 s3} 2.9000 {s1 s4} 6.0000 {s2 s3} 6.8200 {s2 s4} 2.7200 {s3 s4} 2.7200}}

cleanupTests
