#!/usr/bin/env tclsh
# Lengths are in nm and written in Magic's 5 nm units.

if {[llength $argv] != 1} {
    puts stderr "usage: tclsh cells/newt_dfrbp_1/draw_layout.tcl OUTPUT.mag"
    exit 2
}

source [file join [file dirname [file dirname [file dirname [file normalize [info script]]]]] tech draw.tcl]

# Port numbers follow the schematic's .subckt line
set port_order {CLK D RESET_B Q Q_N VDD VSS}
set generator "tclsh cells/newt_dfrbp_1/draw_layout.tcl"

# Spacing
set strip_space 210
set node_space 2050

# Device widths
set widths {
    clock_n 740 clock_p 1120
    nand_n 600 nand_p 600
    buffer_n 500 buffer_p 740
    master_n 500 master_p 740
    slave_n 600 slave_p 840
    keeper 300 reset 600
    output_n 740 output_p 1120
}

# Storage node columns
#
# From the left: the data gate, the clock gate next to the node, the node
# contacts joined by a strap, the keeper and, in a reset column, the reset
# PMOS with a second node contact at the right end. The clock and keeper
# gates are split between the rows, and their pads step 135 nm away from the
# strap so that a Via1 on either keeps the Metal1 spacing.
#
# A slave column stacks a second data gate left of the first, so that its
# writer is a C-element of two master nodes, and its strips start at
# second_start_x. The first gate's pad then sits beside its lane, as the
# clock pads do, and the second gate's pad lies left of its strip.
set column_lanes {
    data_x 405 clock_x 955 node_x 1210 keeper_x 1465 reset_x 1995 node_end_x 2250
    data_pad_x -20 clock_pad_x 800 keeper_pad_x 1620 reset_pad_x 2440
    end_x 1870 end_reset_x 2400 link_y 2760 reset_jog_y 2555
    second_start_x -550 second_x -145 second_pad_x -430 first_pad_x 250
}

proc column {x0 node wn wp with_reset pads nets} {
    dict with ::column_lanes {}
    set kw [dict get $::widths keeper]
    set rw [dict get $::widths reset]
    set start $x0
    set n_stack {}
    set p_stack {}
    if {[dict get $nets second] ne ""} {
        set start [expr {$x0 + $second_start_x}]
        set n_stack [list $wn [list $::stack_gap ${node}_n2 0]]
        set p_stack [list $wp [list $::stack_gap ${node}_p2 0]]
        set data_pad_x $first_pad_x
    }
    set n_spec [list {340 VSS 1} {*}$n_stack $wn [list $::stack_gap ${node}_n 0] $wn [list $::contacted_gap $node 1] $kw {340 VSS 1}]
    set p_spec [list {340 VDD 1} {*}$p_stack $wp [list $::stack_gap ${node}_p 0] $wp [list $::contacted_gap $node 1] $kw]
    if {$with_reset} {
        lappend p_spec [list $::wide_gap VDD 1] $rw [list $::end_gap $node 1]
    } else {
        lappend p_spec {340 VDD 1}
    }
    strip n $start $n_spec
    strip p $start $p_spec
    set ::current_net $node
    strap [expr {$x0 + $node_x}]

    # Gates
    dict with pads {}
    dict with nets {}
    shared_gate [expr {$x0 + $data_x}] $wn $wp
    poly_line [expr {$x0 + $data_x}] $data_y [expr {$x0 + $data_pad_x}] $data_y
    set ::current_net $data
    pad [expr {$x0 + $data_pad_x}] $data_y
    if {$second ne ""} {
        # The join is as tall as the pad, because the 70 nm slot between the
        # pad and the lane would be a poly notch.
        shared_gate [expr {$x0 + $second_x}] $wn $wp
        box poly [expr {$x0 + $second_pad_x}] [expr {$data_y - $::pad_poly / 2}] \
            [expr {$x0 + $second_x}] [expr {$data_y + $::pad_poly / 2}]
        set ::current_net $second
        pad [expr {$x0 + $second_pad_x}] $data_y
    }
    gate_to_pad n [expr {$x0 + $clock_x}] $wn [expr {$x0 + $clock_pad_x}] $clock_n_y
    set ::current_net $clock_n
    pad [expr {$x0 + $clock_pad_x}] $clock_n_y
    gate_to_pad p [expr {$x0 + $clock_x}] $wp [expr {$x0 + $clock_pad_x}] $clock_p_y
    set ::current_net $clock_p
    pad [expr {$x0 + $clock_pad_x}] $clock_p_y
    gate_to_pad n [expr {$x0 + $keeper_x}] $kw [expr {$x0 + $keeper_pad_x}] $keeper_n_y
    set ::current_net $keeper_n
    pad [expr {$x0 + $keeper_pad_x}] $keeper_n_y
    gate_to_pad p [expr {$x0 + $keeper_x}] $kw [expr {$x0 + $keeper_pad_x}] $keeper_p_y
    set ::current_net $keeper_p
    pad [expr {$x0 + $keeper_pad_x}] $keeper_p_y
    if {$with_reset} {
        # The reset gate steps right under the second node contact before it
        # drops to its pad beyond the end of the NMOS strip.
        lassign [span p $rw] r1 r2
        poly_line [expr {$x0 + $reset_x}] $r2 [expr {$x0 + $reset_x}] [expr {$r2 + $::endcap}]
        poly_line [expr {$x0 + $reset_x}] $r1 [expr {$x0 + $reset_x}] $reset_jog_y
        poly_line [expr {$x0 + $reset_x}] $reset_jog_y [expr {$x0 + $reset_pad_x}] $reset_jog_y
        poly_line [expr {$x0 + $reset_pad_x}] $reset_jog_y [expr {$x0 + $reset_pad_x}] $reset_y
        set ::current_net RESET_B
        pad [expr {$x0 + $reset_pad_x}] $reset_y

        # second node contact, joined over the keeper and reset gates
        set ::current_net $node
        wire metal1 [expr {$x0 + $node_x}] $link_y [expr {$x0 + $node_end_x}] $link_y
        lassign [contact_span p] c1 c2
        box metal1 [expr {$x0 + $node_x - 105}] [expr {$link_y - 80}] [expr {$x0 + $node_x + 105}] [expr {$c2 + 50}]
        lassign [contact_span p] c1 c2
        box metal1 [expr {$x0 + $node_end_x - 80}] [expr {$link_y - 80}] [expr {$x0 + $node_end_x + 80}] [expr {$c2 + 50}]
    }
    set ::current_net ""
    return [expr {$x0 + ($with_reset ? $end_reset_x : $end_x)}]
}

# Node diffusions of a column, relative to its left edge
proc node_ranges {with_reset} {
    set ranges {{1020 1400}}
    if {$with_reset} {
        lappend ranges {2060 2400}
    }
    return $ranges
}

# Leftmost place on the routing grid that keeps node_space from the nodes of
# its latch
proc first_place {x latch with_reset} {
    set x [align $x 1210]
    while {1} {
        set trial [place_test $x $latch $with_reset]
        if {$trial == $x} {
            break
        }
        set x [align $trial 1210]
    }
    return [place $x $latch $with_reset]
}

proc place_test {x latch with_reset} {
    set saved $::nodes
    set x [place $x $latch $with_reset]
    set ::nodes $saved
    return $x
}

# Leftmost place that keeps node_space
proc place {x latch with_reset} {
    foreach range [node_ranges $with_reset] {
        lassign $range a b
        foreach placed [dict get $::nodes $latch] {
            lassign $placed pa pb
            set x [expr {max($x, $pb + $::node_space - $a)}]
        }
    }
    set x [expr {($x + 4) / 5 * 5}]
    foreach range [node_ranges $with_reset] {
        lassign $range a b
        dict lappend ::nodes $latch [list [expr {$x + $a}] [expr {$x + $b}]]
    }
    return $x
}
set nodes {m {} s {}}

# Clock inverters, CLK to CLK_N to CLK_B
#
# CLK_N leaves its left contacts below and above the CLK pin and meets on a
# riser that also carries the second gate's pad.
proc clock_block {x0} {
    set wn [dict get $::widths clock_n]
    set wp [dict get $::widths clock_p]
    strip n $x0 [list {340 CLK_N 1} $wn {850 VSS 1} $wn {340 CLK_B 1}]
    strip p $x0 [list {340 CLK_N 1} $wp {850 VDD 1} $wp {340 CLK_B 1}]
    shared_gate [expr {$x0 + 405}] $wn $wp
    shared_gate [expr {$x0 + 1385}] $wn $wp
    lassign [contact_span n] n1 n2
    lassign [contact_span p] p1 p2

    set ::current_net CLK
    pad [expr {$x0 + 405}] 1640 wide
    box metal1 [expr {$x0 + 100}] 1535 [expr {$x0 + 810}] 1745
    label CLK [expr {$x0 + 100}] 1535 [list "signal input" [expr {$x0 + 100}] 1535 [expr {$x0 + 810}] 1745]
    pin_zone [expr {$x0 + 100}] 1535 [expr {$x0 + 810}] 1745

    set ::current_net CLK_N
    box metal1 [expr {$x0 + 70}] [expr {$n1 - 50}] [expr {$x0 + 230}] 1085
    wire metal1 [expr {$x0 + 150}] 1005 [expr {$x0 + 1180}] 1005
    wire metal1 [expr {$x0 + 1100}] 925 [expr {$x0 + 1100}] 2315 210
    wire metal1 [expr {$x0 + 70}] 2210 [expr {$x0 + 1335}] 2210
    box metal1 [expr {$x0 + 70}] 2130 [expr {$x0 + 230}] [expr {$p2 + 50}]
    box poly [expr {$x0 + 1100}] 1490 [expr {$x0 + 1385}] 1790
    pad [expr {$x0 + 1100}] 1640 on_wire

    set ::current_net CLK_B
    strap [expr {$x0 + 1640}]
    set ::current_net ""
    return [list [expr {$x0 + 1790}] CLK_N [list [expr {$x0 + 1230}] 5] CLK_B [list [expr {$x0 + 1640}] {}]]
}

# NAND of D and RESET_B into DB, and the inverter from DB to D_P
proc data_block {x0} {
    set wn [dict get $::widths nand_n]
    set wp [dict get $::widths nand_p]
    set bn [dict get $::widths buffer_n]
    set bp [dict get $::widths buffer_p]
    strip n $x0 [list {340 VSS 1} $wn {380 DS 0} $wn {340 DB 1}]
    strip n [expr {$x0 + 1550}] [list {340 VSS 1} $bn {340 D_P 1}]
    strip p $x0 [list {340 VDD 1} $wp {380 DB 1} $wp {910 VDD 1} $bp {340 D_P 1}]
    shared_gate [expr {$x0 + 405}] $wn $wp
    shared_gate [expr {$x0 + 915}] $wn $wp
    shared_gate [expr {$x0 + 1955}] $bn $bp
    lassign [contact_span n] n1 n2
    lassign [contact_span p] p1 p2

    set ::current_net RESET_B
    pad [expr {$x0 + 405}] 1415 wide
    box metal1 [expr {$x0 + 100}] 1310 [expr {$x0 + 810}] 1520
    label RESET_B [expr {$x0 + 100}] 1310 [list "signal input" [expr {$x0 + 100}] 1310 [expr {$x0 + 810}] 1520]
    pin_zone [expr {$x0 + 100}] 1310 [expr {$x0 + 810}] 1520
    wire metal1 [expr {$x0 + 570}] 1415 [expr {$x0 + 570}] 765

    set ::current_net D
    pad [expr {$x0 + 915}] 1825 wide
    box metal1 [expr {$x0 + 560}] 1720 [expr {$x0 + 1270}] 1930
    label D [expr {$x0 + 560}] 1720 [list "signal input" [expr {$x0 + 560}] 1720 [expr {$x0 + 1270}] 1930]
    pin_zone [expr {$x0 + 560}] 1720 [expr {$x0 + 1270}] 1930

    # DB runs below the D pin to the inverter's gate and back above it
    set ::current_net DB
    box metal1 [expr {$x0 + 1090}] [expr {$n1 - 50}] [expr {$x0 + 1250}] 1085
    wire metal1 [expr {$x0 + 1090}] 1005 [expr {$x0 + 1880}] 1005
    wire metal1 [expr {$x0 + 1800}] 925 [expr {$x0 + 1800}] 2315 210
    wire metal1 [expr {$x0 + 580}] 2235 [expr {$x0 + 1880}] 2235
    box metal1 [expr {$x0 + 580}] 2155 [expr {$x0 + 740}] [expr {$p2 + 50}]
    poly_line [expr {$x0 + 1955}] 1825 [expr {$x0 + 1800}] 1825
    pad [expr {$x0 + 1800}] 1825 on_wire

    set ::current_net D_P
    strap [expr {$x0 + 2210}]
    set ::current_net ""
    return [list [expr {$x0 + 2380}] DB [list [expr {$x0 + 1800}] 2] D_P [list [expr {$x0 + 2210}] {}] \
        RESET_B [list [expr {$x0 + 570}] 1]]
}

# Output inverters, s2 to Q and s1 to Q_N, with the pins on Metal1 bars
# below the gate pads
proc output_block {x0} {
    set wn [dict get $::widths output_n]
    set wp [dict get $::widths output_p]
    strip n $x0 [list {340 VSS 1} $wn {340 Q 1}]
    strip p $x0 [list {340 VDD 1} $wp {340 Q 1}]
    strip n [expr {$x0 + 1020}] [list {340 Q_N 1} $wn {340 VSS 1}]
    strip p [expr {$x0 + 1020}] [list {340 Q_N 1} $wp {340 VDD 1}]
    shared_gate [expr {$x0 + 405}] $wn $wp
    shared_gate [expr {$x0 + 1425}] $wn $wp
    set ::current_net s2
    poly_line [expr {$x0 + 405}] 1755 [expr {$x0 - 5}] 1755
    pad [expr {$x0 - 5}] 1755
    set ::current_net s1
    poly_line [expr {$x0 + 1425}] 1755 [expr {$x0 + 1635}] 1755
    pad [expr {$x0 + 1635}] 1755

    set ::current_net Q
    strap [expr {$x0 + 660}]
    box metal1 [expr {$x0 + 30}] 900 [expr {$x0 + 740}] 1110
    label Q [expr {$x0 + 30}] 900 [list "signal output" [expr {$x0 + 30}] 900 [expr {$x0 + 740}] 1110]
    pin_zone [expr {$x0 + 30}] 900 [expr {$x0 + 740}] 1110
    set ::current_net Q_N
    strap [expr {$x0 + 1170}]
    box metal1 [expr {$x0 + 1090}] 900 [expr {$x0 + 1800}] 1110
    label Q_N [expr {$x0 + 1090}] 900 [list "signal output" [expr {$x0 + 1090}] 900 [expr {$x0 + 1800}] 1110]
    pin_zone [expr {$x0 + 1090}] 900 [expr {$x0 + 1800}] 1110
    set ::current_net ""
    return [expr {$x0 + 1850}]
}

# Metal2 keeps this far from a pin, so that a router's via lands on it
set pin_clearance 300
set pin_zones {}
proc pin_zone {x1 y1 x2 y2} {
    set c $::pin_clearance
    lappend ::pin_zones [list [expr {$x1 - $c}] [expr {$y1 - $c}] [expr {$x2 + $c}] [expr {$y2 + $c}]]
}

# Router
#
# Metal1, Metal2 and Metal3 on one grid, grid_pitch in x and grid_pitch_y in
# y. The pitches keep two wires, or a wire and a via pad, of different nets
# legal on neighbouring points, and a via pad may grow 45 nm along y without
# reaching the next row. Only via pads of two nets on points above each other
# are too close, and close_vias counts those. Fixed Metal1 blocks the points it
# would be too close to, and pins block Metal2 and Metal3 around them.
set grid_pitch 410
set grid_pitch_y 455
set grid_y0 390
set m1_spacing 180

proc grid_x {i} {
    return [expr {$::grid_x0 + $i * $::grid_pitch}]
}

proc grid_y {k} {
    return [expr {$::grid_y0 + $k * $::grid_pitch_y}]
}

proc gap {a b} {
    lassign $a ax1 ay1 ax2 ay2
    lassign $b bx1 by1 bx2 by2
    set dx [expr {max(0, max($bx1 - $ax2, $ax1 - $bx2))}]
    set dy [expr {max(0, max($by1 - $ay2, $ay1 - $by2))}]
    return [expr {sqrt($dx * $dx + $dy * $dy)}]
}

# Points and owners
proc build_grid {width} {
    set ::grid_columns [expr {($width - $::grid_x0) / $::grid_pitch + 1}]
    array unset ::cell
    for {set i 0} {$i < $::grid_columns} {incr i} {
        set x [grid_x $i]
        for {set k 0} {$k <= 7} {incr k} {
            set y [grid_y $k]
            set print [list [expr {$x - 80}] [expr {$y - 80}] [expr {$x + 80}] [expr {$y + 80}]]
            set viaprint [list [expr {$x - 105}] [expr {$y - 145}] [expr {$x + 105}] [expr {$y + 145}]]
            set m2print [list [expr {$x - 145}] [expr {$y - 145}] [expr {$x + 145}] [expr {$y + 145}]]

            # Metal1: free, one net, or blocked
            set owner ""
            set near {}
            set via_near {}
            foreach shape $::metal1_owner {
                lassign $shape x1 y1 x2 y2 net
                set d [gap $print [list $x1 $y1 $x2 $y2]]
                if {$d < $::m1_spacing} {
                    lappend near $net
                    if {$d == 0} {
                        set owner $net
                    }
                }
                set d [gap $viaprint [list $x1 $y1 $x2 $y2]]
                if {$d < $::m1_spacing} {
                    lappend via_near $net
                }

                # a pad short of its own net's Metal1 would leave a notch
                if {$d > 0 && $d < $::m1_spacing} {
                    lappend via_near "#"
                }
            }
            set ::via_ok($i,$k) [lsort -unique $via_near]
            set near [lsort -unique $near]
            if {$k == 0 || $k == 7 || $x - 105 < 90 || $x + 105 > $width - 90} {
                set ::cell(1,$i,$k) "#"
            } elseif {[llength $near] == 0} {
                set ::cell(1,$i,$k) ""
            } elseif {[llength $near] == 1 && $owner ne ""} {
                set ::cell(1,$i,$k) $owner
            } else {
                set ::cell(1,$i,$k) "#"
            }

            # Metal2 and Metal3: free unless near a pin or the cell's side
            foreach layer {2 3} {
                set ::cell($layer,$i,$k) ""
                if {$x - 145 < 105 || $x + 145 > $width - 105} {
                    set ::cell($layer,$i,$k) "#"
                }
                foreach zone $::pin_zones {
                    if {[gap $m2print $zone] == 0} {
                        set ::cell($layer,$i,$k) "#"
                    }
                }
            }
        }
    }
}

# Terminal points of a net: its own Metal1 points
proc terminals {net} {
    set found {}
    for {set i 0} {$i < $::grid_columns} {incr i} {
        for {set k 1} {$k <= 6} {incr k} {
            if {$::cell(1,$i,$k) eq $net} {
                lappend found [list 1 $i $k]
            }
        }
    }
    return $found
}

# Owned points on one piece of fixed Metal1 make one terminal
proc terminal_groups {net} {
    set pieces {}
    foreach shape $::metal1_owner {
        if {[lindex $shape 4] eq $net} {
            lappend pieces [lrange $shape 0 3]
        }
    }
    set count [llength $pieces]
    for {set a 0} {$a < $count} {incr a} {
        set root($a) $a
    }
    for {set a 0} {$a < $count} {incr a} {
        for {set b [expr {$a + 1}]} {$b < $count} {incr b} {
            if {[gap [lindex $pieces $a] [lindex $pieces $b]] == 0} {
                set ra [find_root root $a]
                set rb [find_root root $b]
                set root($ra) $rb
            }
        }
    }
    set groups [dict create]
    foreach point [terminals $net] {
        lassign $point l i k
        set x [grid_x $i]; set y [grid_y $k]
        set print [list [expr {$x - 105}] [expr {$y - 145}] [expr {$x + 105}] [expr {$y + 145}]]
        for {set a 0} {$a < $count} {incr a} {
            if {[gap $print [lindex $pieces $a]] == 0} {
                dict lappend groups [find_root root $a] $point
                break
            }
        }
    }
    return [dict values $groups]
}

proc find_root {name a} {
    upvar 1 $name root
    while {$root($a) != $a} {
        set a $root($a)
    }
    return $a
}

proc usable {layer i k net} {
    if {$i < 0 || $i >= $::grid_columns || $k < 0 || $k > 7} {
        return 0
    }
    if {$layer == 3 && $net ni $::metal3_nets} {
        return 0
    }
    set owner $::cell($layer,$i,$k)
    return [expr {$owner eq "" || $owner eq $net}]
}

# A via pad on the outer rows would come too close to the flipped row above
# or below
proc via2_allowed {i k net} {
    return [expr {$k > 0 && $k < 7 && [usable 2 $i $k $net] && [usable 3 $i $k $net]}]
}

proc via_allowed {i k net} {
    if {![usable 1 $i $k $net] || ![usable 2 $i $k $net]} {
        return 0
    }
    foreach other $::via_ok($i,$k) {
        if {$other ne $net} {
            return 0
        }
    }
    return 1
}

# Steps and their costs; Metal2 and Metal3 prefer x
set step_cost {
    {1 1 0 3} {1 -1 0 3} {1 0 1 3} {1 0 -1 3}
    {2 1 0 2} {2 -1 0 2} {2 0 1 4} {2 0 -1 4}
    {3 1 0 1} {3 -1 0 1} {3 0 1 3} {3 0 -1 3}
}
set via_cost 4

# Metal3 is kept to the two clock nets, because the LEF turns every Metal3
# shape into an obstruction that the block router loses.
set metal3_nets {CLK_N CLK_B}

# Negotiated routing: every net is routed again on each pass, points that
# two nets share grow dearer, and the passes stop once no point is shared.
proc point_cost {layer i k net} {
    set key $layer,$i,$k
    set cost [expr {1.0 + $::history($key)}]
    if {[info exists ::mine($key)]} {
        return $cost
    }
    return [expr {$cost * (1.0 + $::present_factor * $::use($key))}]
}

proc via_penalty {i k net kind} {
    set extra 0
    set crowd 0
    foreach {di dk} {1 0 -1 0 0 1 0 -1} {
        set key 2,[expr {$i + $di}],[expr {$k + $dk}]
        if {[info exists ::use($key)] && $::use($key) > 0 && ![info exists ::mine($key)]} {
            incr crowd
        }
    }
    if {$crowd >= 3 && !$::cleanup} {
        incr extra
    }
    foreach dk {-1 1} {
        set key "$i,[expr {$k + $dk}]"
        if {[info exists ::via_use($key)]} {
            foreach owner $::via_use($key) {
                if {$owner ne $net} {
                    incr extra
                }
            }
        }
    }
    foreach di {-1 1} {
        set key "$kind,[expr {$i + $di}],$k"
        if {[info exists ::via_row($key)]} {
            foreach owner $::via_row($key) {
                if {$owner ne $net} {
                    incr extra
                }
            }
        }
    }
    return $extra
}

proc find_route {net} {
    array unset ::mine
    set groups [terminal_groups $net]
    if {[llength $groups] < 2} {
        error "net $net has [llength $groups] terminals on the grid"
    }
    set tree [lindex $groups 0]
    foreach node $tree {
        set ::mine([join $node ,]) 1
    }
    set groups [lrange $groups 1 end]
    set edges {}
    while {[llength $groups]} {
        set remaining [dict create]
        foreach group $groups {
            foreach node $group {
                dict set remaining $node 1
            }
        }
        array unset dist
        array unset from
        array unset bucket
        set keys {0}
        foreach node $tree {
            set dist($node) 0
            lappend bucket(0) $node
        }
        set reached ""
        while {[llength $keys]} {
            set low [lindex $keys 0]
            set node [lindex $bucket($low) end]
            set bucket($low) [lrange $bucket($low) 0 end-1]
            if {[llength $bucket($low)] == 0} {
                set keys [lrange $keys 1 end]
                unset bucket($low)
            }
            if {$dist($node) < $low} {
                continue
            }
            if {[dict exists $remaining $node]} {
                set reached $node
                break
            }
            lassign $node layer i k landed
            set moves {}

            # A Via1 and a Via2 on one point would leave too small a Metal2
            # pad, so a net that lands on Metal2 from a via moves on to
            # another point before it takes the other via. A Metal2 node
            # carries how it was reached: by a via, one step away from such a
            # landing, or neither.
            set left_from ""
            if {[string match r* $landed]} {
                set left_from [string range $landed 1 end]
                set landed ""
            }
            if {$landed eq "" && $layer == 2 && [info exists via_kinds($i,$k)]} {
                set landed $via_kinds($i,$k)
            }
            foreach step $::step_cost {
                lassign $step l di dk c
                if {$l == $layer} {
                    lappend moves [list $layer [expr {$i + $di}] [expr {$k + $dk}] $c]
                }
            }
            set ups {}
            if {$layer < 3 && $landed eq "" && [via_allowed $i $k $net]} {
                lappend ups [expr {3 - $layer}]
            }
            if {$layer > 1 && $landed eq "" && [via2_allowed $i $k $net]} {
                lappend ups [expr {5 - $layer}]
            }
            foreach nl $ups {
                set penalty [via_penalty $i $k $net [expr {min($layer, $nl)}]]
                if {!($::hard && $penalty)} {
                    lappend moves [list $nl $i $k [expr {$::via_cost + 200 * $penalty}] $layer]
                }
            }
            foreach move $moves {
                lassign $move nl ni nk c arrival
                if {![usable $nl $ni $nk $net]} {
                    continue
                }
                if {$::hard && $::use($nl,$ni,$nk) > 0} {
                    continue
                }
                set next [list $nl $ni $nk]
                if {$nl == 2 && $arrival ne ""} {
                    lappend next $arrival
                } elseif {$nl == 2 && $layer == 2 && $landed ne ""} {
                    lappend next r$i,$k
                } elseif {$nl == 2 && $left_from eq "$ni,$nk"} {
                    lappend next back
                }
                set nd [expr {$low + int(round($c * [point_cost $nl $ni $nk $net]))}]
                if {![info exists dist($next)] || $nd < $dist($next)} {
                    set dist($next) $nd
                    set from($next) $node
                    if {![info exists bucket($nd)]} {
                        set at [lsearch -integer -sorted -bisect $keys $nd]
                        set keys [linsert $keys [expr {$at + 1}] $nd]
                    }
                    lappend bucket($nd) $next
                }
            }
        }
        if {$reached eq ""} {
            error "net $net: no route to [dict keys $remaining]"
        }
        set node $reached
        while {[info exists from($node)]} {
            set prev $from($node)
            set a [lrange $prev 0 2]
            set b [lrange $node 0 2]
            if {$b ni $tree} {
                lappend tree $b
            }
            set ::mine([join $b ,]) 1
            lappend edges [list $a $b]
            if {[lindex $a 0] != [lindex $b 0]} {
                set via_kinds([lindex $b 1],[lindex $b 2]) [expr {[lindex $a 0] + [lindex $b 0] - 2}]
            }
            set node $prev
        }
        set left {}
        foreach group $groups {
            if {$reached in $group} {
                foreach node $group {
                    if {$node ni $tree} {
                        lappend tree $node
                    }
                    set ::mine([join $node ,]) 1
                }
            } else {
                lappend left $group
            }
        }
        set groups $left
    }
    return [list $tree $edges]
}

proc route_all {nets growth} {
    array unset ::history
    array unset ::via_use
    array unset ::via_row
    array unset ::use
    foreach layer {1 2 3} {
        for {set i 0} {$i < $::grid_columns} {incr i} {
            for {set k 0} {$k <= 7} {incr k} {
                set ::history($layer,$i,$k) 0.0
                set ::use($layer,$i,$k) 0
            }
        }
    }
    set ::present_factor 0.5
    set ::hard 0
    set ::cleanup 0
    foreach net $nets {
        set found($net) {{} {}}
    }
    for {set pass 1} {$pass <= $::route_passes} {incr pass} {
        foreach net $nets {
            # take the net out, then route it against the others
            lassign $found($net) tree edges
            foreach node $tree {
                incr ::use([join $node ,]) -1
            }
            forget_vias $net
            set found($net) [find_route $net]
            lassign $found($net) tree edges
            foreach node $tree {
                incr ::use([join $node ,])
            }
            note_vias $net $edges
        }
        set shared 0
        foreach key [array names ::use] {
            if {$::use($key) > 1} {
                incr shared
                set ::history($key) [expr {$::history($key) + 1.0}]
            }
        }
        set close [close_vias]
        if {$shared == 0 && $close == 0} {
            break
        }
        set ::present_factor [expr {min(50.0, $::present_factor * $growth)}]
    }

    # Metal3 cleanup
    # With agreement, each clock net is laid again alone on what the others
    # leave, by length alone with Metal3 dearer than Metal2, and kept if it
    # needs less Metal3.
    if {$shared == 0 && $close == 0} {
        set ::hard 1
        set ::cleanup 1
        foreach key [array names ::history] {
            set ::history($key) 0.0
        }
        set costs $::step_cost
        set ::step_cost [lmap step $costs {
            expr {[lindex $step 0] == 3 ? [lreplace $step 3 3 [expr {3 * [lindex $step 3]}]] : $step}
        }]
        foreach net $::metal3_nets {
            lassign $found($net) tree edges
            foreach node $tree {
                incr ::use([join $node ,]) -1
            }
            forget_vias $net
            set keep $found($net)
            if {![catch {find_route $net} result]} {
                set clash 0
                foreach node [lindex $result 0] {
                    if {$::use([join $node ,]) > 0} {
                        set clash 1
                    }
                }
                note_vias $net [lindex $result 1]
                if {!$clash && [close_vias] == 0
                        && [metal3_points $result] < [metal3_points $keep]} {
                    set keep $result
                }
                forget_vias $net
            }
            set found($net) $keep
            foreach node [lindex $keep 0] {
                incr ::use([join $node ,])
            }
            note_vias $net [lindex $keep 1]
        }
        set ::step_cost $costs
        set ::hard 0
        set ::cleanup 0
    }
    # Without agreement, the nets are laid one at a time on what is left,
    # guided by the history, and a net that finds no way stays open
    set ::unrouted {}
    if {$shared || $close} {
        set best ""
        foreach trial [list $nets [lreverse $nets] [concat [lrange $nets 5 end] [lrange $nets 0 4]]] {
            lassign [lay_in_turn $trial] open laid
            if {$best eq "" || [llength $open] < [llength [lindex $best 0]]} {
                set best [list $open $laid]
            }
        }
        set ::hard 0
        lassign $best ::unrouted laid
        foreach net $nets {
            set found($net) [dict get $laid $net]
        }
    }

    # Claim the points and place the Metal2 ends at the vias
    foreach net $nets {
        lassign $found($net) tree edges
        foreach node $tree {
            lassign $node layer i k
            if {$::cell($layer,$i,$k) eq ""} {
                set ::cell($layer,$i,$k) $net
            }
        }
    }
    set ::routes {}
    set ::via_ends {}
    foreach net $nets {
        lassign $found($net) tree edges
        foreach edge $edges {
            lassign $edge a b
            if {[lindex $a 0] == [lindex $b 0]} {
                continue
            }
            lassign $a - i k
            lappend ::via_ends [list $i $k {0 1}]
        }
        lappend ::routes [list $net $edges]
    }
}

proc metal3_points {route} {
    set count 0
    foreach node [lindex $route 0] {
        if {[lindex $node 0] == 3} {
            incr count
        }
    }
    return $count
}

proc lay_in_turn {nets} {
    array unset ::use
    array unset ::via_use
    array unset ::via_row
    foreach layer {1 2 3} {
        for {set i 0} {$i < $::grid_columns} {incr i} {
            for {set k 0} {$k <= 7} {incr k} {
                set ::use($layer,$i,$k) 0
            }
        }
    }
    set ::hard 1
    set open {}
    set laid [dict create]
    foreach net $nets {
        dict set laid $net {{} {}}
        if {[catch {find_route $net} result]} {
            lappend open $net
            continue
        }
        lassign $result tree edges
        set clash 0
        foreach node $tree {
            if {$::use([join $node ,]) > 0} {
                set clash 1
            }
        }
        set saved [array get ::via_use]
        set saved_rows [array get ::via_row]
        note_vias $net $edges
        if {$clash || [close_vias]} {
            array unset ::via_use
            array set ::via_use $saved
            array unset ::via_row
            array set ::via_row $saved_rows
            lappend open $net
            continue
        }
        dict set laid $net $result
        foreach node $tree {
            incr ::use([join $node ,])
        }
    }
    return [list $open $laid]
}

proc note_vias {net edges} {
    foreach edge $edges {
        lassign $edge a b
        if {[lindex $a 0] != [lindex $b 0]} {
            lappend ::via_use([lindex $a 1],[lindex $a 2]) $net
            lappend ::via_row([expr {min([lindex $a 0], [lindex $b 0])}],[lindex $a 1],[lindex $a 2]) $net
        }
    }
}

proc forget_vias {net} {
    foreach key [array names ::via_use] {
        set ::via_use($key) [lsearch -all -inline -not -exact $::via_use($key) $net]
    }
    foreach key [array names ::via_row] {
        set ::via_row($key) [lsearch -all -inline -not -exact $::via_row($key) $net]
    }
}

proc close_vias {} {
    set count 0
    foreach key [array names ::via_use] {
        lassign [split $key ,] i k
        set upper "$i,[expr {$k + 1}]"
        if {![info exists ::via_use($upper)]} {
            continue
        }
        foreach a $::via_use($key) {
            foreach b $::via_use($upper) {
                if {$a ne $b} {
                    incr count
                }
            }
        }
        if {[llength [lsort -unique $::via_use($key)]] > 1} {
            incr count
        }
    }

    # Magic reads two cuts of one via layer a grid step apart in x as one
    # contact, so such a pair must belong to one net.
    foreach key [array names ::via_row] {
        lassign [split $key ,] kind i k
        set right "$kind,[expr {$i + 1}],$k"
        if {![info exists ::via_row($right)]} {
            continue
        }
        foreach a $::via_row($key) {
            foreach b $::via_row($right) {
                if {$a ne $b} {
                    incr count
                }
            }
        }
    }
    return $count
}

proc draw_routes {} {
    # Points that carry a Via1 or a pad are fat, and a Metal1 wire between
    # two fat points is drawn as wide as they are, so that no notch is left
    # between them.
    set fat [dict create]
    foreach route $::routes {
        lassign $route net edges
        foreach edge $edges {
            lassign $edge a b
            if {[lsort [list [lindex $a 0] [lindex $b 0]]] eq {1 2}} {
                dict set fat [lrange $a 1 2] 1
            }
        }
    }
    foreach shape $::metal1_owner {
        lassign $shape x1 y1 x2 y2
        if {$x2 - $x1 == 300 && $y2 - $y1 == 300} {
            set i [expr {($x1 + 150 - $::grid_x0) / $::grid_pitch}]
            set k [expr {($y1 + 150 - $::grid_y0) / $::grid_pitch_y}]
            dict set fat [list $i $k] 1
        }
    }
    foreach route $::routes {
        lassign $route net edges
        foreach edge $edges {
            lassign $edge a b
            lassign $a la ia ka
            lassign $b lb ib kb
            set x1 [grid_x $ia]; set y1 [grid_y $ka]
            set x2 [grid_x $ib]; set y2 [grid_y $kb]
            if {$la != $lb && min($la, $lb) == 1} {
                centred via1 $x1 $y1 $::via $::via
                centred metal1 $x1 $y1 210 290
                continue
            }
            if {$la != $lb} {
                centred via2 $x1 $y1 $::via $::via
                centred metal3 $x1 $y1 200 290
                continue
            }
            if {$la == 1} {
                set width 160
                if {[dict exists $fat [list $ia $ka]] && [dict exists $fat [list $ib $kb]]} {
                    set width [expr {$ka == $kb ? 290 : 210}]
                }
                wire metal1 $x1 $y1 $x2 $y2 $width
                centred metal1 $x1 $y1 160 160
                centred metal1 $x2 $y2 160 160
            } else {
                set layer [expr {$la == 2 ? "metal2" : "metal3"}]
                wire $layer $x1 $y1 $x2 $y2 200
                centred $layer $x1 $y1 200 200
                centred $layer $x2 $y2 200 200
            }
        }
    }
    foreach end $::via_ends {
        lassign $end i k axis
        centred metal2 [grid_x $i] [grid_y $k] 200 290
    }

    # Two vias of one net above each other are bridged on the metals they
    # share
    foreach route $::routes {
        lassign $route net edges
        set spots {}
        foreach edge $edges {
            lassign $edge a b
            if {[lindex $a 0] != [lindex $b 0]} {
                dict lappend spots [lrange $a 1 2] [expr {min([lindex $a 0], [lindex $b 0])}]
            }
        }
        dict for {spot kinds} $spots {
            lassign $spot i k
            set above [list $i [expr {$k + 1}]]
            if {![dict exists $spots $above]} {
                continue
            }
            set x [grid_x $i]
            set y1 [grid_y $k]
            set y2 [grid_y [expr {$k + 1}]]
            box metal2 [expr {$x - 100}] $y1 [expr {$x + 100}] $y2
            if {1 in $kinds && 1 in [dict get $spots $above]} {
                box metal1 [expr {$x - 105}] $y1 [expr {$x + 105}] $y2
            }
            if {2 in $kinds && 2 in [dict get $spots $above]} {
                box metal3 [expr {$x - 100}] $y1 [expr {$x + 100}] $y2
            }
        }
    }
}

# Floorplan
#
# Clock and data inverters on the left with the inputs, then the master
# latch, the slave latch and the outputs. Two nodes of one latch sit in
# columns at least node_space apart. The order m1 m3 m2 m4 keeps the ring and
# data wires to five tracks at any cut of the master half, and the order
# s2 s4 s3 s1 does the same for the ring and the master nodes in the slave
# half, where every master node gates two slave columns.
proc align {x offset} {
    set r [expr {($x + $offset - $::grid_x0) % $::grid_pitch}]
    if {$r} {
        incr x [expr {$::grid_pitch - $r}]
    }
    return $x
}

set edge_margin 150
set grid_x0 150

set x $edge_margin
lassign [clock_block $x] x
set x [align [expr {$x + $strip_space}] 1800]
lassign [data_block $x] x

set previous ""
foreach node {m1 m3 m2 m4 s2 s4 s3 s1} {
    set latch [string index $node 0]
    set i [string index $node 1]
    set with_reset [expr {$i % 2 == 0}]
    set x [expr {$x + $strip_space}]

    # a slave column starts with its second data gate, and the router needs
    # one more grid column between two slave columns
    if {$latch eq "s"} {
        set x [expr {$x - [dict get $column_lanes second_start_x]}]
        if {[string index $previous 0] eq "s"} {
            set x [expr {$x + $grid_pitch}]
        }
    }

    # the first column's data pad reaches left of its strip, and the wires
    # between the latches need one more grid column
    if {$previous eq ""} {
        set x [expr {$x + 200}]
    } elseif {[string index $previous 0] ne $latch} {
        set x [expr {$x + $grid_pitch}]
    }
    set x0 [first_place $x $latch $with_reset]
    if {$latch eq "m"} {
        set wn [dict get $widths master_n]; set wp [dict get $widths master_p]
        set data [expr {$i % 2 ? "DB" : "D_P"}]
        set second ""
        set clock_n CLK_N; set clock_p CLK_B
    } else {
        set wn [dict get $widths slave_n]; set wp [dict get $widths slave_p]
        set data "m[expr {$i % 4 + 1}]"
        set second "m[expr {($i + 2) % 4 + 1}]"
        set clock_n CLK_B; set clock_p CLK_N
    }
    set pads [dict create data_y 1755 clock_n_y 1300 clock_p_y 2210 keeper_n_y 1300 \
        keeper_p_y [expr {$with_reset ? 2210 : 2665}] reset_y 845]
    set nets [dict create data $data second $second clock_n $clock_n clock_p $clock_p \
        keeper_n "$latch[expr {$i % 4 + 1}]" keeper_p "$latch[expr {($i + 2) % 4 + 1}]"]
    set x [column $x0 $node $wn $wp $with_reset $pads $nets]
    if {$with_reset} {
        set x [expr {$x0 + [dict get $column_lanes reset_pad_x] + 150}]
    }
    label $node [expr {$x0 + [dict get $column_lanes node_x]}] 1755
    set previous $node
}
set x [align [expr {$x + 360}] 405]
lassign [output_block $x] x
set width [expr {($x + 100 + $edge_margin + $site - 1) / $site * $site}]

set current_net VSS
template $width
set current_net ""
label VDD 0 [expr {$height - $rail_half}] [list "power bidirectional" 0 [expr {$height - $rail_half}] $width [expr {$height + $rail_half}]]
label VSS 0 -$rail_half [list "ground bidirectional" 0 -$rail_half $width $rail_half]

# Wiring
# The negotiation settles or not by chance, so it is tried again with a
# different growth of the sharing cost until every net is routed.
set route_passes 100
foreach growth {1.2 1.5 1.3} {
    build_grid $width
    route_all {CLK_N CLK_B RESET_B DB D_P m1 m2 m3 m4 s1 s2 s3 s4} $growth
    if {[llength $unrouted] == 0} {
        break
    }
}
if {[llength $unrouted]} {
    puts stderr "draw_layout: left open: $unrouted"
}
draw_routes

write_layout [lindex $argv 0] $width
