#!/usr/bin/env tclsh

set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root synth] [file join $root char]
package require newt::synth
package require newt::ngspice
source [file join $root study bench.tcl]
source [file join $root study report.tcl]
source [file join $root tech pins.tcl]

set command "tclsh study/and2_sizing.tcl"

proc fail {message} {
    puts stderr "and2_sizing: $message"
    exit 1
}

if {[catch {newt::report::folder $root $argv $command} outdir]} {
    fail $outdir
}
set work [file join $root build and2_sizing]

# Sizings
#
# Each is a name, the stage overrides and the reason it was tried. Devices
# not named keep the cell's widths.
set sizings {
    {single fingers} {} {Every NMOS 0.74 um and every PMOS 1.12 um, the smallest cell that holds the fourteen devices.}
    {pull-up pair} {A_BUF {pmos_w 2.24} X {pmos_w 2.24}}
        {X rises through XP1 and the pass PMOS XP4 in series, so both are doubled to give the pair the drive of the kit's single 1.12 um output PMOS.}
    {narrow copy PMOS} {A_BUF {pmos_w 2.24} A_N_X_N {pmos_w 0.74} X {pmos_w 2.24}}
        {XN6 passes only a low from A_N_X_N while XP5 and XP6 pull X_N up, so XP3 is narrowed to 0.74 um, which takes gate width off A and leaves XN3 less to fight when A rises.}
    {A_N pull-down} {A_N {nmos_w 1.48} A_BUF {pmos_w 2.24} A_N_X_N {pmos_w 0.74} X {pmos_w 2.24}}
        {A_N gates XN1, the doubled XP1 and XN4, and X rises only once XN0 has pulled it down, so XN0 is doubled.}
    {A_N pull-down tripled} {A_N {nmos_w 2.22} A_BUF {pmos_w 2.24} A_N_X_N {pmos_w 0.74} X {pmos_w 2.24}}
        {The A_N pull-down sizing with XN0 in three fingers, for more margin on A to X rising.}
    {NAND source pull-down} {A_N {nmos_w 1.48} A_BUF {pmos_w 2.24} A_N_X_N {nmos_w 1.48 pmos_w 0.74} X {pmos_w 2.24}}
        {With B high X_N falls through XN3 and XN6 in series, as the kit's NAND falls through two 0.74 um NMOS, so the A_N pull-down sizing has XN3 doubled for margin on the falling arcs of X_N.}
    {NAND pass NMOS} {A_N {nmos_w 1.48} A_BUF {pmos_w 2.24} A_N_X_N {pmos_w 0.74} X {pmos_w 2.24} X_N {nmos_w 1.48}}
        {The same pair is widened at XN6 instead of XN3, which puts the extra gate width on B, the lighter pin.}
}

# Conditions
# The middle point of the kit's 7x7 tables is the goal. The review point
# repeats the review deck's 60 ps ramp and 10 fF so that its figures can be
# set beside ours.
set slew 0.3294
set load 0.0648
set conditions [list \
    middle [dict create corner tt ramp [newt::bench::ramp_from_slew $slew] load $load] \
    review [dict create corner tt ramp 0.060 load 0.010] \
]

# The review deck's figures on the extracted netlist, quoted as given and not run here
set review_figures {
    {review deck, extracted first layout} {{A X rise} 157 {B X rise} 136 {A X_N fall} 103}
    {review deck, kit cells} {{A X rise} 95 {B X rise} 100 {A X_N fall} 73}
}

# Area estimate
# The first layout of the shared-source circuit held its twelve single-finger
# devices in nine sites. The A_N_X_N inverter adds an NMOS and a PMOS on A,
# which share one more poly column.
set first_layout_sites 9
set single_sites [expr {$first_layout_sites + 1}]
set template [source [file join $root tech template.tcl]]
set site_width [dict get $template site_width]
set row_height [dict get $template cell_height]

proc fingers_beyond_one {cell} {
    set extra {nmos 0 pmos 0}
    foreach device [newt::synth::cell_devices $cell] {
        set type [dict get $device type]
        set width [newt::synth::device_width [dict get $cell sizes] $device]
        dict incr extra $type [expr {[newt::synth::fingers $type $width] - 1}]
    }
    return $extra
}

# Circuits
set description [file join $root cells newt_and2_1 cell.tcl]
if {[catch {newt::synth::read_cell $description} cell]} {
    fail $cell
}
set drawn_netlist [newt::synth::cell_netlist $cell $command]

set circuits {}
set rows {}
foreach {name stages reason} $sizings {
    set sized $cell
    dict set sized sizes stages $stages
    if {[catch {newt::synth::cell_netlist $sized $command} netlist]} {
        fail "sizing \"$name\": $netlist"
    }
    lappend circuits [dict create title "newt_and2_1, $name" netlist $netlist subckt newt_and2_1 \
        ports [dict get $cell ports] inputs {A B} side {A 1 B 1} \
        outputs {X {pin X sense positive} X_N {pin X_N sense negative}}]
    lappend rows [dict create name $name cell $sized reason $reason netlist $netlist]
}

set kit_cells {
    sg13g2_and2_1 {X {pin X sense positive}}
    sg13g2_nand2_1 {X_N {pin Y sense negative}}
}
set kit_of_output {X sg13g2_and2_1 X_N sg13g2_nand2_1}
foreach {name outputs} $kit_cells {
    if {[catch {newt::bench::kit_subckt $name} kit]} {
        fail $kit
    }
    lappend circuits [dict create title $name netlist [dict get $kit netlist] subckt $name \
        ports [dict get $kit ports] inputs {A B} side {A 1 B 1} outputs $outputs]
}

# Runs
# Decks go in circuit order, then condition order, and come back in that order.
# Nine circuits at two points make the stated count of the study's stage.
set stated_runs 18
newt::bench::default_log $root and2-sizing
set runs {}
set keys {}
set number 0
foreach circuit $circuits {
    foreach {condition settings} $conditions {
        lappend runs [list [file join $work [format %02d-%s [incr number] $condition]] $circuit $settings]
        lappend keys [list [dict get $circuit title] $condition]
    }
}
if {[catch {newt::bench::run_all $runs $stated_runs} measured]} {
    fail $measured
}
set results {}
foreach key $keys arcs $measured {
    dict set results {*}$key $arcs
}

# Kit figures
set library [newt::bench::kit_file lib sg13g2_stdcell_typ_1p20V_25C.lib]
set arc_keys {{A X rise} {A X fall} {A X_N rise} {A X_N fall} {B X rise} {B X fall} {B X_N rise} {B X_N fall}}
set kit_schematic {}
set kit_liberty {}
foreach condition {middle review} {
    foreach arc $arc_keys {
        lassign $arc input output edge
        dict set kit_schematic $condition $arc \
            [dict get $results [dict get $kit_of_output $output] $condition $arc]
    }
}
foreach arc $arc_keys {
    lassign $arc input output edge
    set kit [dict get $kit_of_output $output]
    set pin [dict get $kit_cells $kit $output pin]
    if {[catch {newt::bench::liberty_delay $library $kit $pin $input $edge $slew $load} value]} {
        fail $value
    }
    dict set kit_liberty $arc [expr {round($value * 10000) / 10.0}]
}

# Drawn area from the committed LEF
set lef [file join $root lef newt_and2_1.lef]
if {[catch {lmap value [dict get [newt::pins::read_lef $lef] newt_and2_1 size] {newt::pins::microns $value}} size]} {
    fail "cannot read the size of newt_and2_1 from $lef: $size"
}
lassign $size drawn_width drawn_height

# Report
set lines [list "<!-- generated by $command; do not edit -->" ""]
lappend lines "# Sizing newt_and2_1" ""
lappend lines "Each sizing of newt_and2_1 below is its schematic, written by\
    \`newt::synth::cell_netlist\` from \`cells/newt_and2_1/cell.tcl\` with the sizing's\
    stage overrides, and is simulated beside the kit's schematics of sg13g2_and2_1\
    and sg13g2_nand2_1, so that pre-layout is set beside pre-layout. The goal is that\
    no arc of X is slower than sg13g2_and2_1 and no arc of X_N slower than sg13g2_nand2_1\
    at the middle point of the kit's tables at tt." ""
lappend lines "Every deck reads \`\$PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib\`\
    at mos_tt, 1.2 V and 25 C, with \`$newt::bench::options\` and a transient step of\
    at most 1 ps. One copy of the circuit per input is driven by a straight ramp, with the other\
    input held high, and every output carries the load. Delays run from the input's crossing\
    of 50 % to the output's. The middle point is an input slew of $slew ns from 20 % to 80 %,\
    a ramp of [format %.3f [newt::bench::ramp_from_slew $slew]] ns from 0 to 100 %, and [expr {$load * 1000}] fF.\
    [llength $keys] ngspice runs made the figures." ""

lappend lines "## Kit at the middle point" ""
lappend lines "| Arc | Kit cell | Liberty (ps) | Kit schematic (ps) |" "|---|---|---|---|"
foreach arc $arc_keys {
    lassign $arc input output edge
    lappend lines "| [newt::report::arc_label $arc] | [dict get $kit_of_output $output] |\
        [format %.1f [dict get $kit_liberty $arc]] | [format %.1f [dict get $kit_schematic middle $arc]] |"
}
lappend lines ""

lappend lines {*}[newt::report::sizing_list $cell $rows]
lappend lines "The area estimate counts sites. The first layout of the earlier circuit, in which\
    X_N passed the shared A_N, held its six NMOS and six PMOS, all single fingers, in\
    $first_layout_sites sites. The A_N_X_N inverter adds one NMOS and one PMOS on A, which share\
    one more poly column, so the single-finger sizing is estimated at $single_sites sites\
    ([format %.2f [expr {$single_sites * $site_width * $row_height}]] um2). Each finger beyond one per device needs one more poly column of about\
    a site, which an NMOS and a PMOS finger can share, so a sizing is estimated at $single_sites sites\
    plus the extra fingers of its busier row. The drawn sizing also gives its real area from\
    \`lef/newt_and2_1.lef\`." ""
lappend lines "Ratios divide our delay by the kit's schematic delay of the same arc. Delays are in ps." ""

lappend lines {*}[newt::report::table_head {Sizing Widths Sites {Area (um2)} {Worst arc} Ratio} $arc_keys]
set kit_row "| kit schematic | | | | | |"
set liberty_row "| kit Liberty | | | | | |"
foreach arc $arc_keys {
    append kit_row " [format %.1f [dict get $kit_schematic middle $arc]] |"
    append liberty_row " [format %.1f [dict get $kit_liberty $arc]] |"
}
lappend lines $kit_row $liberty_row
set number 0
foreach row $rows circuit [lrange $circuits 0 [llength $rows]-1] {
    set arcs [dict get $results [dict get $circuit title] middle]
    set extra [fingers_beyond_one [dict get $row cell]]
    set sites [expr {$single_sites + max([dict get $extra nmos], [dict get $extra pmos])}]
    set area [format %.2f [expr {$sites * $site_width * $row_height}]]
    if {[dict get $row netlist] eq $drawn_netlist} {
        append area ", drawn [format %.2f [expr {$drawn_width * $drawn_height}]]"
    }
    if {[catch {newt::report::worst_ratio $arcs [dict get $kit_schematic middle] $arc_keys} found]} {
        fail "sizing \"[dict get $row name]\": $found"
    }
    lassign $found worst worst_ratio
    set line "| [incr number]. [dict get $row name] | [newt::report::widths [dict get $row cell]] | $sites | $area |\
        [newt::report::arc_label $worst] | [format %.2f $worst_ratio] |"
    foreach arc $arc_keys {
        append line " [format %.1f [dict get $arcs $arc]] |"
    }
    lappend lines $line
}
lappend lines ""

lappend lines "## Review point" ""
lappend lines "The same decks with a 60 ps ramp from 0 to 100 % and 10 fF on every output. The review\
    deck's rows are its figures on the extracted netlist of the earlier circuit's first layout\
    as they were given to us, not run here, and it gave only the three arcs that were behind the kit." ""
lappend lines {*}[newt::report::table_head {Circuit} $arc_keys]
set line "| kit schematic |"
foreach arc $arc_keys {
    append line " [format %.1f [dict get $kit_schematic review $arc]] |"
}
lappend lines $line
foreach {name figures} $review_figures {
    set line "| $name |"
    foreach arc $arc_keys {
        append line [expr {[dict exists $figures $arc] ? " [dict get $figures $arc] |" : " |"}]
    }
    lappend lines $line
}
set number 0
foreach row $rows circuit [lrange $circuits 0 [llength $rows]-1] {
    set arcs [dict get $results [dict get $circuit title] review]
    set line "| [incr number]. [dict get $row name] |"
    foreach arc $arc_keys {
        append line " [format %.1f [dict get $arcs $arc]] |"
    }
    lappend lines $line
}
if {[catch {newt::report::write $outdir and2_sizing.md $lines} target]} {
    fail $target
}
puts $target
