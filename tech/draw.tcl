# Drawing primitives shared by the layout generators. Lengths are in nm and
# written in Magic's 5 nm units. A generator sets port_order and generator
# before it calls write_layout.

# Row template
set height 3780
set site 480
set rail_half 220
set tap_half 150
set tap_contact_pitch 480
set nwell_bottom 1750
set nwell_top 4170
set nwell_overhang 240
set psd_overhang 70

# Device rows
set nmos_bottom 480
set pmos_top 3300
set gate_length 130
set contact 160
set contact_to_gate 110
set diff_enclosure 70
set contacted_gap [expr {2 * $contact_to_gate + $contact}]
set end_gap [expr {$contact_to_gate + $contact + $diff_enclosure}]
set stack_gap 420
set wide_gap 400
set endcap 180
set poly_to_diff 70

# Pads and wires
set pad_poly 300
set via 200
set m1_width 160
set m2_width 200

# Shapes

set shapes [dict create]
set labels {}

proc box {layer x1 y1 x2 y2 {net ""}} {
    foreach value [list $x1 $y1 $x2 $y2] {
        if {$value % 5} {
            error "$layer box $x1 $y1 $x2 $y2 is off the 5 nm grid"
        }
    }
    if {$x1 >= $x2 || $y1 >= $y2} {
        error "$layer box $x1 $y1 $x2 $y2 is empty"
    }
    dict lappend ::shapes $layer [list $x1 $y1 $x2 $y2]
    if {$layer in {metal1 via1 polycont ndiffc pdiffc} && $::current_net ne "-"} {
        lappend ::metal1_owner [list $x1 $y1 $x2 $y2 [expr {$net eq "" ? $::current_net : $net}]]
    }
}
set current_net ""
set metal1_owner {}
set diffusion {}

proc centred {layer x y w h} {
    box $layer [expr {$x - $w / 2}] [expr {$y - $h / 2}] [expr {$x + $w / 2}] [expr {$y + $h / 2}]
}

# Metal1 and Metal2 wires, drawn centred on a line from one point to another
proc wire {layer x1 y1 x2 y2 {width ""}} {
    if {$width eq ""} {
        set width [expr {$layer eq "metal1" ? $::m1_width : $::m2_width}]
    }
    set half [expr {$width / 2}]
    if {$y1 == $y2} {
        box $layer [expr {min($x1, $x2)}] [expr {$y1 - $half}] [expr {max($x1, $x2)}] [expr {$y1 + $half}]
    } elseif {$x1 == $x2} {
        box $layer [expr {$x1 - $half}] [expr {min($y1, $y2)}] [expr {$x1 + $half}] [expr {max($y1, $y2)}]
    } else {
        error "wire $x1 $y1 $x2 $y2 is not straight"
    }
}

# Metal1 to Metal2; the Metal1 and Metal2 pads run along y
proc via {x y} {
    centred via1 $x $y $::via $::via
    centred metal1 $x $y 210 290
    centred metal2 $x $y 200 290
}

# Poly contact pad; with_via stacks a Via1 on it
proc pad {x y {with_via 0}} {
    centred poly $x $y $::pad_poly $::pad_poly
    centred polycont $x $y $::contact $::contact
    if {$with_via eq "wide"} {
        centred metal1 $x $y 260 160
    } elseif {$with_via eq "on_wire"} {
        centred metal1 $x $y 160 260
    } elseif {$with_via} {
        via $x $y
    } else {
        # 300 nm square meets the Metal1 minimum area on its own
        centred metal1 $x $y 300 300
    }
}

proc poly_line {x1 y1 x2 y2} {
    set half [expr {$::gate_length / 2}]
    if {$x1 == $x2} {
        box poly [expr {$x1 - $half}] [expr {min($y1, $y2)}] [expr {$x1 + $half}] [expr {max($y1, $y2)}]
    } else {
        box poly [expr {min($x1, $x2) - $half}] [expr {$y1 - $half}] [expr {max($x1, $x2) + $half}] [expr {$y1 + $half}]
    }
}

proc label {name x y {port ""}} {
    lappend ::labels [list $name $x $y $port]
}

# Diffusion strips
#
# A strip is a list that alternates gaps and gates. A gap is {width net
# contacted}, a gate is its channel width. NMOS strips sit on nmos_bottom and
# PMOS strips hang from pmos_top. Returns the gate lanes and the contact lanes.
proc strip {row x0 spec} {
    if {$row eq "n"} {
        set diff ndiff; set fet nmos; set contact_layer ndiffc
    } else {
        set diff pdiff; set fet pmos; set contact_layer pdiffc
    }
    set x $x0
    set gates {}
    set contacts {}
    set count [llength $spec]
    for {set i 0} {$i < $count} {incr i} {
        set item [lindex $spec $i]
        if {$i % 2} {
            set w $item
            lassign [span $row $w] y1 y2
            box $fet $x $y1 [expr {$x + $::gate_length}] $y2
            lappend gates [expr {$x + $::gate_length / 2}]
            incr x $::gate_length
            continue
        }
        lassign $item width net contacted
        set left [expr {$i > 0 ? [lindex $spec [expr {$i - 1}]] : 0}]
        set right [expr {$i < $count - 1 ? [lindex $spec [expr {$i + 1}]] : 0}]
        set short [expr {$left && $right ? min($left, $right) : max($left, $right)}]
        set tall [expr {max($left, $right)}]
        lassign [span $row $short] y1 y2
        box $diff $x $y1 [expr {$x + $width}] $y2
        lappend ::diffusion [list $x $y1 [expr {$x + $width}] $y2 $net]
        if {$tall > $short} {
            lassign [span $row $tall] t1 t2
            if {$left > $right} {
                set piece [list $x $t1 [expr {$x + $width - $::poly_to_diff}] $t2]
            } else {
                set piece [list [expr {$x + $::poly_to_diff}] $t1 [expr {$x + $width}] $t2]
            }
            box $diff {*}$piece
            lappend ::diffusion [list {*}$piece $net]
        }
        if {$contacted} {
            if {$i == 0} {
                set cx [expr {$x + $width - $::contact_to_gate - $::contact / 2}]
            } elseif {$i == $count - 1} {
                set cx [expr {$x + $::contact_to_gate + $::contact / 2}]
            } else {
                set cx [expr {$x + $width / 2}]
            }
            lassign [contact_span $row] c1 c2
            box $contact_layer [expr {$cx - $::contact / 2}] $c1 [expr {$cx + $::contact / 2}] $c2 $net
            lappend contacts [list $cx $net]
            if {$net in {VSS VDD}} {
                box metal1 [expr {$cx - 130}] $c1 [expr {$cx + 130}] $c2 $net
                if {$row eq "n"} {
                    box metal1 [expr {$cx - 80}] 0 [expr {$cx + 80}] $c2 $net
                } else {
                    box metal1 [expr {$cx - 80}] $c1 [expr {$cx + 80}] $::height $net
                }
            }
        } else {
            lappend contacts [list "" $net]
        }
        incr x $width
    }
    return [list $gates $contacts $x]
}

proc span {row w} {
    if {$row eq "n"} {
        return [list $::nmos_bottom [expr {$::nmos_bottom + $w}]]
    }
    return [list [expr {$::pmos_top - $w}] $::pmos_top]
}

proc contact_span {row} {
    if {$row eq "n"} {
        set c1 [expr {$::nmos_bottom + $::diff_enclosure}]
    } else {
        set c1 [expr {$::pmos_top - $::diff_enclosure - $::contact}]
    }
    return [list $c1 [expr {$c1 + $::contact}]]
}

# Drain to drain strap on Metal1 between the outer contact rows
proc strap {x} {
    lassign [contact_span n] n1 n2
    lassign [contact_span p] p1 p2
    box metal1 [expr {$x - 80}] [expr {$n1 - 50}] [expr {$x + 80}] [expr {$p2 + 50}]
}

# Gate poly from the diffusion edge to a pad, stepping sideways at the pad
proc gate_to_pad {row lane w pad_x pad_y} {
    lassign [span $row $w] y1 y2
    if {$row eq "n"} {
        poly_line $lane [expr {$y1 - $::endcap}] $lane $y1
        set start $y2
    } else {
        poly_line $lane $y2 $lane [expr {$y2 + $::endcap}]
        set start $y1
    }
    if {abs($pad_y - $start) < $::endcap - $::gate_length / 2} {
        error "pad at $pad_x $pad_y is too close to its gate at $lane"
    }
    poly_line $lane $start $lane $pad_y
    if {$pad_x != $lane} {
        poly_line $lane $pad_y $pad_x $pad_y
    }
}

# A gate shared by both rows, with its pad in between
proc shared_gate {lane wn wp} {
    lassign [span n $wn] n1 n2
    lassign [span p $wp] p1 p2
    poly_line $lane [expr {$n1 - $::endcap}] $lane $n1
    poly_line $lane $n2 $lane $p1
    poly_line $lane $p2 $lane [expr {$p2 + $::endcap}]
}

# Column grid
#
# A generator on the contacted column grid defines lane and pitch, and rows
# as a dict of its Metal1 levels. Contact column k lies between gate columns
# k - 1 and k.
proc contact_x {k} {
    return [expr {[lane $k] - $::pitch / 2}]
}

proc strip_start {k} {
    return [expr {[contact_x $k] - $::contact / 2 - $::diff_enclosure}]
}

proc row {name} {
    return [dict get $::rows $name]
}

proc diffusion_contact {row_kind k y} {
    set layer [expr {$row_kind eq "n" ? "ndiffc" : "pdiffc"}]
    centred $layer [contact_x $k] $y $::contact $::contact
}

# Vertical Metal1 from one contact to another, 50 nm past each
proc riser {x y1 y2} {
    box metal1 [expr {$x - 80}] [expr {$y1 - 130}] [expr {$x + 80}] [expr {$y2 + 130}]
}

# A pin is one Metal1 bar, tall enough for a Via1 with its enclosure
proc pin {name kind x1 x2 y} {
    box metal1 $x1 [expr {$y - 105}] $x2 [expr {$y + 105}]
    label $name $x1 [expr {$y - 105}] [list "signal $kind" $x1 [expr {$y - 105}] $x2 [expr {$y + 105}]]
}

# Via1 whose Metal1 pad is 220 nm tall instead of 290 nm, so that it keeps
# 180 nm from a Metal1 track 400 nm away
proc flat_via {x y metal1_width} {
    centred via1 $x $y $::via $::via
    centred metal1 $x $y $metal1_width 220
    centred metal2 $x $y $::m2_width 290
}

# Layout writer

proc write_layout {file width} {
    set out [open $file w]
    fconfigure $out -translation lf
    puts $out "magic"
    puts $out "tech ihp-sg13g2"
    puts $out "magscale 1 2"
    puts $out "timestamp 0"
    foreach layer {nwell nmos pmos ndiff pdiff psubdiff nsubdiff poly ndiffc pdiffc
            psubdiffcont nsubdiffcont polycont metal1 via1 metal2 via2 metal3} {
        if {![dict exists $::shapes $layer]} {
            continue
        }
        puts $out "<< $layer >>"
        foreach shape [lsort -unique [dict get $::shapes $layer]] {
            puts $out "rect [join [lmap v $shape {expr {$v / 5}}] { }]"
        }
    }
    puts $out "<< labels >>"
    foreach entry $::labels {
        lassign $entry name x y port
        set x [expr {$x / 5}]
        set y [expr {$y / 5}]
        if {$port eq ""} {
            puts $out "rlabel metal1 $x $y $x $y 0 $name"
            continue
        }
        lassign $port kind x1 y1 x2 y2
        puts $out "flabel metal1 [expr {$x1 / 5}] [expr {$y1 / 5}] [expr {$x2 / 5}] [expr {$y2 / 5}] 0 FreeSans 256 0 0 0 $name"
        puts $out "port [expr {[lsearch -exact $::port_order $name] + 1}] nsew $kind"
    }
    puts $out "<< properties >>"
    set w [expr {$width / 5}]
    set h [expr {$::height / 5}]
    puts $out "string FIXED_BBOX 0 0 $w $h"
    puts $out "string LEFclass CORE"
    puts $out "string LEFsite CoreSite"
    puts $out "string LEFsymmetry X Y"
    set o [expr {$::psd_overhang / 5}]
    puts $out "string MASKHINTS_PSD [expr {-$o}] 352 [expr {$w + $o}] 720 [expr {-$o}] -36 [expr {$w + $o}] 36"
    puts $out "string generator \"$::generator\""
    puts $out "<< end >>"
    close $out
}

# Row template
proc template {width} {
    box psubdiff 0 -$::tap_half $width $::tap_half
    box nsubdiff 0 [expr {$::height - $::tap_half}] $width [expr {$::height + $::tap_half}]
    for {set x 160} {$x + 320 <= $width} {incr x $::tap_contact_pitch} {
        box psubdiffcont $x -80 [expr {$x + 160}] 80
        box nsubdiffcont $x [expr {$::height - 80}] [expr {$x + 160}] [expr {$::height + 80}]
    }
    box metal1 0 -$::rail_half $width $::rail_half
    box metal1 0 [expr {$::height - $::rail_half}] $width [expr {$::height + $::rail_half}]
    box nwell -$::nwell_overhang $::nwell_bottom [expr {$width + $::nwell_overhang}] $::nwell_top
}

