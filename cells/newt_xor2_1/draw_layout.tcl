#!/usr/bin/env tclsh
# Lengths are in nm and written in Magic's 5 nm units.

if {[llength $argv] != 1} {
    puts stderr "usage: tclsh cells/newt_xor2_1/draw_layout.tcl OUTPUT.mag"
    exit 2
}

source [file join [file dirname [file dirname [file dirname [file normalize [info script]]]]] tech draw.tcl]

# Port numbers follow the schematic's .subckt line
set port_order {A B X X_N VDD VSS}
set generator "tclsh cells/newt_xor2_1/draw_layout.tcl"

# Columns
#
# Ten gate columns in three strips, where each break costs one column, fit in
# fourteen sites with the outermost diffusions 150 nm from the sides. The
# supply gap of the first strip is one site wider than the minimum, which
# moves the A_N link right and gives the A pin 0.73 um where a router's Via1
# keeps 0.41 um from every link. With widen at 0 and width at 14 sites the
# cell passes the same checks, but that stretch shrinks to 0.25 um.
set widen 480
set width [expr {15 * $site}]
set edge 150
set pitch [expr {$gate_length + $contacted_gap}]
set first_lane [expr {$edge + $end_gap + $gate_length / 2}]

proc lane {column} {
    return [expr {$::first_lane + $column * $::pitch + ($column > 0 ? $::widen : 0)}]
}

# Metal1 rows
#
# Pads of full-width columns fit only on the two gate tracks.
set rows {
    n_contact 630 n_track 1040 low_pad 1440 high_pad 1925
    p_track 2330 p_high 2740 p_contact 3150
}

# Device widths
set nw 740
set pw 1120
set pass_n 500
set pass_p 740

# Standing PMOS
#
# strip and shared_gate hang every PMOS from the row's top. Inside standing
# they place it on the row's bottom instead, which leaves room above the B
# pass PMOS for the B pad.
rename span row_span
set standing_pmos 0
proc span {row w} {
    if {$row eq "p" && $::standing_pmos} {
        set bottom [expr {$::pmos_top - $::pw}]
        return [list $bottom [expr {$bottom + $w}]]
    }
    return [row_span $row $w]
}

proc standing {script} {
    set ::standing_pmos 1
    uplevel 1 $script
    set ::standing_pmos 0
}

# Diffusion strips
#
# The middle strip's PMOS is drawn in two parts that share the VDD gap.
strip n [strip_start 0] [list {340 X 0} $nw [list [expr {380 + $widen}] VSS 1] $nw {340 A_N 0}]
strip p [strip_start 0] [list {340 X 0} $pw [list [expr {380 + $widen}] VDD 1] $pw {340 A_N 0}]
strip n [strip_start 3] [list {340 B_N 0} $pass_n {380 X_PASS 0} $pass_n {380 B_BUF 0} \
    $nw {380 VSS 1} $nw {380 A_BUF 0} $pass_n {380 X_N_PASS 0} $pass_n {340 A_N 0}]
strip p [strip_start 3] [list {340 B_N 0} $pass_p {380 X_N_PASS 0} $pass_p {380 B_BUF 0} \
    $pw {380 VDD 1}]
standing {
    strip p [expr {[contact_x 6] - 190}] [list {380 VDD 0} $pw {380 A_BUF 0} \
        $pass_p {380 X_PASS 0} $pass_p {340 A_N 0}]
}
strip n [strip_start 10] [list {340 B_N 0} $nw {380 VSS 1} $nw {340 X_N 0}]
strip p [strip_start 10] [list {340 B_N 0} $pw {380 VDD 1} $pw {340 X_N 0}]

# Gates
foreach column {0 1 5 6 10 11} {
    shared_gate [lane $column] $nw $pw
}
foreach column {3 4} {
    shared_gate [lane $column] $pass_n $pass_p
}
standing {
    shared_gate [lane 7] $pass_n $pass_p
    shared_gate [lane 8] $pass_n $pass_p
}

# Pads sit 115 nm off their lane where a neighbour needs the room, which is
# as far as the poly pad may go before it comes within 180 nm of the next lane.
set offset 115

# Via1 on an outer contact, widened to the 0.09 um2 Metal1 area
proc contact_via {row_kind k} {
    set y [row [expr {$row_kind eq "n" ? "n_contact" : "p_contact"}]]
    diffusion_contact $row_kind $k $y
    via [contact_x $k] $y
    centred metal1 [contact_x $k] $y 300 300
}

# Metal2 link on a contact column
proc link {k low high} {
    wire metal2 [contact_x $k] $low [contact_x $k] $high
}

# X
#
# The pin ends 180 nm short of the A_N Via1 pad.
riser [contact_x 0] [row n_contact] [row p_contact]
diffusion_contact n 0 [row n_contact]
diffusion_contact p 0 [row p_contact]
pin X output [expr {[contact_x 0] - 80}] [expr {[contact_x 2] - 330}] [row p_high]

# X_N
riser [contact_x 12] [row n_contact] [row p_contact]
diffusion_contact n 12 [row n_contact]
diffusion_contact p 12 [row p_contact]
pin X_N output [expr {[contact_x 10] + 330}] [expr {[contact_x 12] + 80}] [row p_high]

# B_BUF
contact_via n 5
contact_via p 5
link 5 [row n_contact] [row p_contact]

# A_BUF
#
# Beside the standing PMOS only the lower part of the gap is wide enough for
# the PMOS contact.
contact_via n 7
diffusion_contact p 7 [row p_high]
flat_via [contact_x 7] [row p_high] 290
centred metal1 [contact_x 7] [row p_high] 300 300
link 7 [row n_contact] [row p_high]

# A
#
# Only the part of the pin left of the A_N link is 0.41 um from every link.
set a_right [expr {[lane 4] - $offset + 130}]
pin A input [expr {[contact_x 0] + 260}] $a_right [row low_pad]
pad [lane 1] [row low_pad] wide
pad [expr {[lane 4] - $offset}] [row low_pad] wide

# A_N
#
# The right link stops at the gate track, so that a Via1 on the B pin above
# it keeps 0.41 um from it.
contact_via n 2
contact_via p 2
link 2 [row n_contact] [row p_contact]
flat_via [contact_x 2] [row high_pad] 290
contact_via n 9
link 9 [row n_contact] [row high_pad]
flat_via [contact_x 9] [row high_pad] 290
diffusion_contact p 9 [row p_track]
wire metal1 [contact_x 9] [row high_pad] [contact_x 9] [expr {[row p_track] + 130}]
wire metal1 [expr {[contact_x 2] - 145}] [row high_pad] [expr {[contact_x 9] + 145}] [row high_pad]
pad [lane 3] [row high_pad] wide
pad [lane 6] [row high_pad] wide

# B_N
#
# The step up to the gate track stands 150 nm left of the B_N inverter's lane,
# so that it keeps 180 nm from the X_N_PASS Via1 at contact column 6.
contact_via p 3
diffusion_contact n 3 [row n_contact]
riser [contact_x 3] [row n_contact] [expr {[row n_track] - 80}]
flat_via [contact_x 3] [row n_track] 290
link 3 [row n_track] [row p_contact]
set b_n_step [expr {[lane 5] - 150}]
wire metal1 [expr {[contact_x 3] - 145}] [row n_track] [expr {$b_n_step + 80}] [row n_track]
wire metal1 $b_n_step [expr {[row n_track] - 80}] $b_n_step [expr {[row low_pad] + 80}]
wire metal1 [expr {$b_n_step - 80}] [row low_pad] [expr {[contact_x 10] + 145}] [row low_pad]
pad [lane 5] [row low_pad] wide
pad [lane 7] [row low_pad] wide
contact_via n 10
diffusion_contact p 10 [row p_track]
flat_via [contact_x 10] [row p_track] 290
centred metal1 [contact_x 10] [row p_track] 300 300
link 10 [row n_contact] [row p_track]
flat_via [contact_x 10] [row low_pad] 290

# X_PASS
set x_pass_pad [expr {[lane 0] + $offset}]
pad $x_pass_pad [row high_pad] on_wire
wire metal1 $x_pass_pad [expr {[row high_pad] - 130}] $x_pass_pad [row p_track]
wire metal1 [expr {$x_pass_pad - 80}] [row p_track] [expr {[contact_x 8] + 80}] [row p_track]
contact_via n 4
flat_via [contact_x 4] [row p_track] 290
link 4 [row n_contact] [row p_track]
diffusion_contact p 8 [row p_high]
wire metal1 [contact_x 8] [expr {[row p_track] - 80}] [contact_x 8] [expr {[row p_high] + 80}]
centred metal1 [contact_x 8] [row p_high] 260 160

# X_N_PASS
#
# It crosses X_PASS on a link at the middle supply column.
diffusion_contact p 4 [row p_high]
wire metal1 [expr {[contact_x 4] - 130}] [row p_high] [expr {[contact_x 6] + 145}] [row p_high]
flat_via [contact_x 6] [row p_high] 290
flat_via [contact_x 6] [row n_track] 290
link 6 [row n_track] [row p_high]
set x_n_pass_pad [expr {[lane 11] - $offset}]
wire metal1 [expr {[contact_x 6] - 145}] [row n_track] [expr {$x_n_pass_pad + 80}] [row n_track]
diffusion_contact n 8 [row n_contact]
riser [contact_x 8] [row n_contact] [expr {[row n_track] - 80}]
pad $x_n_pass_pad [row low_pad] on_wire
wire metal1 $x_n_pass_pad [row n_track] $x_n_pass_pad [row low_pad]

# B
#
# The pin lies on the PMOS contact row, on a pad above the standing B pass
# PMOS. The links below it end 0.675 um or more lower, so that a router's
# Via1 can land anywhere right of the A_BUF link.
poly_line [lane 8] [row high_pad] [lane 10] [row high_pad]
poly_line [lane 8] [expr {$pmos_top - $pw + $pass_p}] [lane 8] [row p_contact]
pad [lane 8] [row p_contact] wide
pin B input [expr {[contact_x 8] - 130}] [expr {[contact_x 11] - 310}] [row p_contact]

# Row template
template $width
label VDD 0 [expr {$height - $rail_half}] [list "power bidirectional" 0 [expr {$height - $rail_half}] $width [expr {$height + $rail_half}]]
label VSS 0 -$rail_half [list "ground bidirectional" 0 -$rail_half $width $rail_half]

write_layout [lindex $argv 0] $width
