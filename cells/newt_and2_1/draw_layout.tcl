#!/usr/bin/env tclsh
# Lengths are in nm and written in Magic's 5 nm units.

if {[llength $argv] != 1} {
    puts stderr "usage: tclsh cells/newt_and2_1/draw_layout.tcl OUTPUT.mag"
    exit 2
}

source [file join [file dirname [file dirname [file dirname [file normalize [info script]]]]] tech draw.tcl]

# Port numbers follow the schematic's .subckt line
set port_order {A B X X_N VDD VSS}
set generator "tclsh cells/newt_and2_1/draw_layout.tcl"

# Columns
#
# Ten gate columns at the contacted pitch. The PMOS row needs two strips, and
# the step between them costs one column, so the cell is twelve sites wide.
set width [expr {12 * $site}]
set edge 180
set pitch [expr {$gate_length + $contacted_gap}]
set first_lane [expr {$edge + $end_gap + $gate_length / 2}]

proc lane {column} {
    return [expr {$::first_lane + $column * $::pitch}]
}

# Metal1 rows
set rows {
    n_contact 630 n_track 1050 low_pad 1440 high_pad 1925
    p_low 2330 p_track 2745 p_contact 3150
}

set nw 740
set pw 1120
set pw_small 740

# Diffusion strips
strip n [strip_start 0] [list {340 B_N 0} $nw {380 VSS 1} $nw {380 X 0} $nw {340 VSS 1}]
strip n [strip_start 4] [list {340 A_BUF 0} $nw {380 VSS 1} $nw {380 A_N 0} $nw {340 VSS 1}]
strip n [strip_start 8] [list {340 X_N 0} $nw {380 A_N_X_N 0} $nw {340 VSS 1}]
strip p [strip_start 0] [list {340 B_N 0} $pw {380 VDD 1} $pw {380 A_BUF 0} $pw {380 X 0} \
    $pw {380 A_BUF 0} $pw {340 VDD 1}]
strip p [strip_start 6] [list {340 A_N 0} $pw {380 VDD 1} $pw {380 X_N 0} $pw {380 VDD 1} \
    $pw_small {340 A_N_X_N 0}]

# Signal contacts
diffusion_contact n 0 [row n_contact]
diffusion_contact p 0 [row p_low]
diffusion_contact n 2 [row n_track]
diffusion_contact p 2 [row p_low]
diffusion_contact p 3 [row p_contact]
diffusion_contact n 4 [row n_contact]
diffusion_contact p 4 [row p_low]
diffusion_contact n 6 [row n_contact]
diffusion_contact p 6 [row p_low]
diffusion_contact n 8 [row n_track]
diffusion_contact p 8 [row p_low]
diffusion_contact n 9 [row n_track]
diffusion_contact p 10 [row p_track]

# Gates
#
# Columns 3 and 7 have a PMOS gate only and column 5 an NMOS gate only. Their
# poly ends on a bar to the neighbouring column of the same net.
foreach column {0 1 2 4 6 8} {
    shared_gate [lane $column] $nw $pw
}
shared_gate [lane 9] $nw $pw_small
gate_to_pad p [lane 3] $pw [lane 3] [row low_pad]
gate_to_pad n [lane 5] $nw [lane 5] [row low_pad]
gate_to_pad p [lane 7] $pw [lane 7] [row low_pad]
poly_line [lane 2] [row low_pad] [lane 3] [row low_pad]
poly_line [lane 5] [row low_pad] [lane 7] [row low_pad]

# Pads sit 115 nm off their lane where a neighbour needs the room, which is
# as far as the poly pad may go before it comes within 180 nm of the next lane.
set offset 115

# B_N
riser [contact_x 0] [row n_contact] [row p_low]
wire metal1 [expr {[contact_x 0] - 80}] [row low_pad] [lane 2] [row low_pad]
pad [expr {[lane 2] - $offset}] [row low_pad] wide

# A_N
riser [contact_x 6] [row n_contact] [row p_low]
wire metal1 [expr {[lane 1] + $offset - 130}] [row high_pad] [expr {[contact_x 6] + 80}] [row high_pad]
pad [expr {[lane 1] + $offset}] [row high_pad] wide
pad [lane 4] [row high_pad] wide

# A_BUF runs down a Metal2 link, since the A_N wire crosses its column. A
# Via1 pad that ends a link on its own is widened to the 0.09 um2 Metal1 area.
wire metal1 [expr {[contact_x 2] - 130}] [row p_low] [contact_x 4] [row p_low]
flat_via [contact_x 4] [row p_low] 300
via [contact_x 4] [row n_contact]
centred metal1 [contact_x 4] [row n_contact] 300 320
wire metal2 [contact_x 4] [row n_contact] [contact_x 4] [row p_low]

# X
#
# The pin lies on the NMOS row. Its left part, 0.41 um or more from the
# Metal2 link, takes the router's Via1.
pin X output [expr {[contact_x 0] + 260}] [expr {[contact_x 3] + 105}] [row n_track]
via [contact_x 3] [row n_track]
flat_via [contact_x 3] [row p_contact] 440
wire metal2 [contact_x 3] [row n_track] [contact_x 3] [row p_contact]

# X_N
#
# The riser stands 40 nm left of its contact column, so that the A pad at
# lane 7 keeps 200 nm from it.
set x_n_riser [expr {[contact_x 7] - 40}]
pin X_N output [expr {[contact_x 7] - 200}] [expr {[contact_x 8] + 150}] [row n_track]
box metal1 [expr {$x_n_riser - 80}] [expr {[row n_track] - 105}] [expr {$x_n_riser + 80}] [expr {[row p_low] + 80}]
wire metal1 [expr {$x_n_riser - 80}] [row p_low] [contact_x 8] [row p_low]
centred metal1 [contact_x 8] [row p_low] 160 260

# A_N_X_N
wire metal1 [expr {[contact_x 9] - 130}] [row n_track] [expr {[contact_x 10] + 80}] [row n_track]
riser [contact_x 10] [expr {[row n_track] + 50}] [row p_track]

# A
pin A input [expr {[lane 7] + $offset - 130}] [expr {[lane 9] - $offset + 80}] [row low_pad]
pad [expr {[lane 7] + $offset}] [row low_pad] wide
pad [expr {[lane 9] - $offset}] [row low_pad] on_wire

# B
#
# The wire crosses the cell over the PMOS row and is the pin along its whole
# length. Right of the A_BUF link a Via1 keeps 0.41 um from both links.
set b_left [expr {[lane 0] + $offset}]
set b_right [expr {[lane 8] + $offset}]
pin B input [expr {$b_left - 80}] [expr {$b_right + 80}] [row p_track]
foreach x [list $b_left $b_right] {
    pad $x [row high_pad] on_wire
    wire metal1 $x [expr {[row high_pad] - 130}] $x [row p_track]
}

# Row template
template $width
label VDD 0 [expr {$height - $rail_half}] [list "power bidirectional" 0 [expr {$height - $rail_half}] $width [expr {$height + $rail_half}]]
label VSS 0 -$rail_half [list "ground bidirectional" 0 -$rail_half $width $rail_half]

write_layout [lindex $argv 0] $width
