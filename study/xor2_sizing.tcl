#!/usr/bin/env tclsh

set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root synth] [file join $root char]
package require newt::synth
package require newt::ngspice
source [file join $root study bench.tcl]
source [file join $root study report.tcl]

set command "tclsh study/xor2_sizing.tcl"

proc fail {message} {
    puts stderr "xor2_sizing: $message"
    exit 1
}

if {[catch {newt::report::folder $root $argv $command} outdir]} {
    fail $outdir
}
set work [file join $root build xor2_sizing]

# Sizings
#
# Each is a name, the stage overrides and the reason it was tried. Devices
# not named keep the cell's widths. Every sizing keeps the A chain like the
# B chain and the X stage like the X_N stage, so that the pins stay balanced.
set sizings {
    {single fingers} {} {Every NMOS 0.74 um and every PMOS 1.12 um, in eight poly columns.}
    {buffers doubled} {A_BUF {nmos_w 1.48 pmos_w 2.24} B_BUF {nmos_w 1.48 pmos_w 2.24}}
        {Half of the strong output paths start at A_BUF or B_BUF, and the buffers load only pass sources, so both buffers are doubled first.}
    {pass doubled} {X {nmos_w 1.48 pmos_w 2.24} X_N {nmos_w 1.48 pmos_w 2.24}}
        {Every output edge also runs through one pass device in series with its source, so the four pass NMOS and four pass PMOS are doubled instead.}
    {inverters doubled} {A_N {nmos_w 1.48 pmos_w 2.24} B_N {nmos_w 1.48 pmos_w 2.24}}
        {A_N and B_N each drive a pass source, their buffer and two pass gates, the heaviest nodes of the cell, so both devices of the A and B inverters are doubled.}
    {inverter NMOS doubled} {A_N {nmos_w 1.48} B_N {nmos_w 1.48}}
        {Sizing 4 with the inverters' PMOS single again, which would lighten the pins.}
    {inverter PMOS doubled} {A_N {pmos_w 2.24} B_N {pmos_w 2.24}}
        {Sizing 4 with the inverters' NMOS single again, for the same reason.}
    {inverters and buffers doubled} {A_N {nmos_w 1.48 pmos_w 2.24} B_N {nmos_w 1.48 pmos_w 2.24} A_BUF {nmos_w 1.48 pmos_w 2.24} B_BUF {nmos_w 1.48 pmos_w 2.24}}
        {Sizing 4 with the buffers of sizing 2, for more margin.}
    {inverter NMOS tripled} {A_N {nmos_w 2.22 pmos_w 2.24} B_N {nmos_w 2.22 pmos_w 2.24}}
        {Sizing 4 with three NMOS fingers in each inverter, for more margin on the falling arcs.}
}

# Conditions
# The middle point of the kit's 7x7 tables is the goal.
set slew 0.3294
set load 0.0648
set middle [dict create corner tt ramp [newt::bench::ramp_from_slew $slew] load $load]

# Side states
# The other input is held low in one bench circuit and high in the other,
# which turns the sense of every arc over, and each arc keeps the slower.
set sides {low {A 0 B 0} high {A 1 B 1}}
set senses {low {positive negative} high {negative positive}}
set side_names {low {other input low} high {other input high}}
set kit_when {low {A !B B !A} high {A B B A}}

proc outputs {side pins} {
    lassign [dict get $::senses $side] sense sense_n
    lassign $pins pin pin_n
    set outputs {}
    if {$pin ne ""} {
        dict set outputs X [dict create pin $pin sense $sense]
    }
    if {$pin_n ne ""} {
        dict set outputs X_N [dict create pin $pin_n sense $sense_n]
    }
    return $outputs
}

# Area estimate
# A gate net's NMOS and PMOS fingers share poly columns, so a net takes as
# many columns as its busier row has fingers. newt_and2_1 was drawn with
# nine columns in eleven sites, and every estimate adds the same two sites.
set edge_sites 2
set template [source [file join $root tech template.tcl]]
set site_width [dict get $template site_width]
set row_height [dict get $template cell_height]

proc poly_columns {cell} {
    set fingers {}
    foreach device [newt::synth::cell_devices $cell] {
        set type [dict get $device type]
        set width [newt::synth::device_width [dict get $cell sizes] $device]
        dict incr fingers "[dict get $device gate] $type" [newt::synth::fingers $type $width]
    }
    set columns 0
    foreach net [lsort -unique [lmap key [dict keys $fingers] {lindex $key 0}]] {
        set nmos [expr {[dict exists $fingers "$net nmos"] ? [dict get $fingers "$net nmos"] : 0}]
        set pmos [expr {[dict exists $fingers "$net pmos"] ? [dict get $fingers "$net pmos"] : 0}]
        incr columns [expr {max($nmos, $pmos)}]
    }
    return $columns
}

# Gate terminals and gate width on each input pin, the pin's own inverter included
proc pin_gates {cell} {
    set gates {}
    foreach pin {A B} {
        dict set gates $pin {nmos 0 pmos 0 width 0.0}
    }
    foreach device [newt::synth::cell_devices $cell] {
        set pin [dict get $device gate]
        if {![dict exists $gates $pin]} {
            continue
        }
        dict set gates $pin [dict get $device type] [expr {[dict get $gates $pin [dict get $device type]] + 1}]
        dict set gates $pin width [expr {[dict get $gates $pin width] \
            + [newt::synth::device_width [dict get $cell sizes] $device]}]
    }
    return $gates
}

# Circuits
set description [file join $root cells newt_xor2_1 cell.tcl]
if {[catch {newt::synth::read_cell $description} cell]} {
    fail $cell
}
set chosen_netlist [newt::synth::cell_netlist $cell $command]

# The DVL form keeps the description's widths on every stage that it still has
proc dvl_form {cell} {
    set dvl $cell
    foreach output [dict keys [dict get $cell networks]] {
        dict set dvl networks $output style dvl
    }
    set stages {}
    if {[dict exists $cell sizes stages]} {
        set stages [dict get $cell sizes stages]
        dict unset dvl sizes stages
    }
    set known [newt::synth::stage_nets [newt::synth::cell_devices $dvl]]
    dict set dvl sizes stages [dict filter $stages script {stage widths} {expr {$stage in $known}}]
    return [newt::synth::validate_cell $dvl "DVL form of [dict get $cell name]"]
}
if {[catch {dvl_form $cell} dvl]} {
    fail $dvl
}

set circuits {}
set rows {}
foreach {name stages reason} $sizings {
    set sized $cell
    dict set sized sizes stages $stages
    if {[catch {newt::synth::cell_netlist $sized $command} netlist]} {
        fail "sizing \"$name\": $netlist"
    }
    foreach {side levels} $sides {
        lappend circuits [dict create title "newt_xor2_1, $name, $side" netlist $netlist \
            subckt newt_xor2_1 ports [dict get $cell ports] inputs {A B} side $levels \
            outputs [outputs $side {X X_N}]]
    }
    lappend rows [dict create name $name cell $sized reason $reason netlist $netlist]
}
set dvl_netlist [newt::synth::cell_netlist $dvl $command]
foreach {side levels} $sides {
    lappend circuits [dict create title "newt_xor2_1, DVL form, $side" netlist $dvl_netlist \
        subckt newt_xor2_1 ports [dict get $cell ports] inputs {A B} side $levels \
        outputs [outputs $side {X X_N}]]
}

set kit_cells {sg13g2_xor2_1 {X {}} sg13g2_xnor2_1 {{} Y}}
set kit_of_output {X sg13g2_xor2_1 X_N sg13g2_xnor2_1}
set kit_pin {X X X_N Y}
foreach {name pins} $kit_cells {
    if {[catch {newt::bench::kit_subckt $name} kit]} {
        fail $kit
    }
    foreach {side levels} $sides {
        lappend circuits [dict create title "$name, $side" netlist [dict get $kit netlist] subckt $name \
            ports [dict get $kit ports] inputs {A B} side $levels outputs [outputs $side $pins]]
    }
}

# Runs
# Two side states for each sizing, for the DVL form and for each kit cell
# make the stated count of the study's stage.
set stated_runs [expr {2 * [llength $rows] + 2 + 4}]
if {[llength $circuits] != $stated_runs} {
    fail "[llength $circuits] bench circuits against the stated count of $stated_runs runs"
}
newt::bench::default_log $root xor2-sizing
set runs {}
set number 0
foreach circuit $circuits {
    lappend runs [list [file join $work [format %02d-middle [incr number]]] $circuit $middle]
}
if {[catch {newt::bench::run_all $runs $stated_runs} measured]} {
    fail $measured
}

# Each circuit's arcs, and the slower side of every arc
set results {}
foreach circuit $circuits arcs $measured {
    dict set results [dict get $circuit title] $arcs
}
set arc_keys {{A X rise} {A X fall} {A X_N rise} {A X_N fall} {B X rise} {B X fall} {B X_N rise} {B X_N fall}}

proc side_arcs {title side} {
    set arcs {}
    foreach arc $::arc_keys {
        lassign $arc input output edge
        set name $title
        if {$title eq "kit"} {
            set name [dict get $::kit_of_output $output]
        }
        set key "$name, $side"
        if {![dict exists $::results $key $arc]} {
            continue
        }
        dict set arcs $arc [dict get $::results $key $arc]
    }
    return $arcs
}

proc slower {title} {
    set arcs {}
    foreach arc $::arc_keys {
        set delays [lmap side [dict keys $::sides] {dict get [side_arcs $title $side] $arc}]
        dict set arcs $arc [tcl::mathfunc::max {*}$delays]
    }
    return $arcs
}

set kit_schematic [slower kit]

# Kit figures
set library [newt::bench::kit_file lib sg13g2_stdcell_typ_1p20V_25C.lib]
set kit_liberty {}
foreach side [dict keys $sides] {
    foreach arc $arc_keys {
        lassign $arc input output edge
        set kit [dict get $kit_of_output $output]
        set when [dict get $kit_when $side $input]
        if {[catch {newt::bench::liberty_delay $library $kit [dict get $kit_pin $output] \
                $input $edge $slew $load $when} value]} {
            fail $value
        }
        dict set kit_liberty $side $arc [expr {round($value * 10000) / 10.0}]
    }
}

# Report
proc arc_cells {arcs} {
    set text ""
    foreach arc $::arc_keys {
        append text " [format %.1f [dict get $arcs $arc]] |"
    }
    return $text
}

proc worst {arcs} {
    return [newt::report::worst_ratio $arcs $::kit_schematic $::arc_keys]
}

set lines [list "<!-- generated by $command; do not edit -->" ""]
lappend lines "# Sizing newt_xor2_1" ""
lappend lines "Each sizing of newt_xor2_1 below is its schematic, written by\
    \`newt::synth::cell_netlist\` from \`cells/newt_xor2_1/cell.tcl\` with the sizing's\
    stage overrides, and is simulated beside the kit's schematics of sg13g2_xor2_1\
    and sg13g2_xnor2_1, so that pre-layout is set beside pre-layout. The goal is that\
    no arc of X is slower than sg13g2_xor2_1 and no arc of X_N slower than sg13g2_xnor2_1\
    at the middle point of the kit's tables at tt, in an area no larger than the two kit cells together." ""
lappend lines "Every deck reads \`\$PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib\`\
    at mos_tt, 1.2 V and 25 C, with \`$newt::bench::options\` and a transient step of\
    at most 1 ps. One copy of the circuit per input is driven by a straight ramp, and every\
    output carries the load. Each circuit runs twice, once with the other input held low and\
    once with it held high. The two side states turn the sense of every arc over and reach the\
    output by different paths, so each arc and edge keeps the slower of the two. Delays run\
    from the input's crossing of 50 % to the output's. The middle point is an input slew of\
    $slew ns from 20 % to 80 %, a ramp of [format %.3f [dict get $middle ramp]] ns from 0 to 100 %,\
    and [expr {$load * 1000}] fF. [llength $circuits] ngspice runs made the figures." ""

lappend lines "## Kit at the middle point" ""
lappend lines "The kit's Liberty has an arc for each side state, and the slower is given." ""
lappend lines "| Arc | Kit cell | Liberty (ps) | Kit schematic (ps) |" "|---|---|---|---|"
foreach arc $arc_keys {
    lassign $arc input output edge
    set liberty [tcl::mathfunc::max {*}[lmap side [dict keys $sides] {dict get $kit_liberty $side $arc}]]
    lappend lines "| [newt::report::arc_label $arc] | [dict get $kit_of_output $output] |\
        [format %.1f $liberty] | [format %.1f [dict get $kit_schematic $arc]] |"
}
lappend lines ""

lappend lines {*}[newt::report::sizing_list $cell $rows "Every sizing keeps the A chain like the B chain and the X stage like the X_N stage."]
lappend lines "The area estimate counts poly columns. An NMOS and a PMOS finger on the same gate net\
    share a column, so a gate net takes as many columns as its busier row has fingers, and\
    the estimate adds $edge_sites sites to the columns, as newt_and2_1 was drawn with nine columns in\
    eleven sites. The kit's two cells together take\
    [format %.2f [expr {16 * $site_width * $row_height}]] um2 in 16 sites. The sizing that\
    \`cells/newt_xor2_1/cell.tcl\` holds is marked, and the cell note gives its drawn area once it is drawn." ""
lappend lines "Ratios divide our delay by the kit's schematic delay of the same arc. Delays are in ps." ""

lappend lines {*}[newt::report::table_head {Sizing Widths Columns Sites {Area (um2)} {Worst arc} Ratio} $arc_keys]
lappend lines "| kit schematic | | | 16 | [format %.2f [expr {16 * $site_width * $row_height}]] | | |[arc_cells $kit_schematic]"
set number 0
set chosen_row ""
foreach row $rows {
    set arcs [slower "newt_xor2_1, [dict get $row name]"]
    set columns [poly_columns [dict get $row cell]]
    set sites [expr {$columns + $edge_sites}]
    set area [format %.2f [expr {$sites * $site_width * $row_height}]]
    incr number
    if {[dict get $row netlist] eq $chosen_netlist} {
        set chosen_row $number
    }
    lassign [worst $arcs] arc ratio
    set name [dict get $row name]
    if {$number == $chosen_row} {
        append name ", in cell.tcl"
    }
    lappend lines "| $number. $name | [newt::report::widths [dict get $row cell]] | $columns | $sites | $area |\
        [newt::report::arc_label $arc] | [format %.2f $ratio] |[arc_cells $arcs]"
}
lappend lines ""
if {$chosen_row eq ""} {
    fail "no sizing of the study has the widths of $description"
}

lappend lines "## Side states" ""
lappend lines "The sizing in cell.tcl, $chosen_row, and the kit's schematics in each side state. A low side\
    state holds the other input low, so that the input reaches X in phase, and a high one holds it high." ""
lappend lines {*}[newt::report::table_head {Circuit Side} $arc_keys]
set chosen_title "newt_xor2_1, [dict get [lindex $rows $chosen_row-1] name]"
foreach side [dict keys $sides] {
    lappend lines "| kit schematic | $side |[arc_cells [side_arcs kit $side]]"
    lappend lines "| kit Liberty | $side |[arc_cells [dict get $kit_liberty $side]]"
    lappend lines "| $chosen_row. [dict get [lindex $rows $chosen_row-1] name] | $side |[arc_cells [side_arcs $chosen_title $side]]"
}
lappend lines ""

lappend lines "## DVL form" ""
lappend lines "The same description with both networks in \`style dvl\` and the widths of sizing $chosen_row\
    on every stage that it still has. \`synth/\` builds it as the transmission-gate XOR, in which\
    A is the pass variable and only feeds its inverter, and B with B_N gate all eight pass devices.\
    Gates count the devices whose gate is the pin, the pin's own inverter included, and the\
    gate width adds their widths in um." ""
lappend lines "| Form | Columns | Worst arc | Ratio | A gates (NMOS, PMOS) | A gate width | B gates (NMOS, PMOS) | B gate width | B over A |"
lappend lines "|---|---|---|---|---|---|---|---|---|"
foreach {form form_cell title} [list "DPL, sizing $chosen_row" $cell $chosen_title DVL $dvl "newt_xor2_1, DVL form"] {
    lassign [worst [slower $title]] arc ratio
    set gates [pin_gates $form_cell]
    set line "| $form | [poly_columns $form_cell] | [newt::report::arc_label $arc] | [format %.2f $ratio] |"
    foreach pin {A B} {
        append line " [dict get $gates $pin nmos], [dict get $gates $pin pmos] | [format %.2f [dict get $gates $pin width]] |"
    }
    append line " [format %.2f [expr {[dict get $gates B width] / [dict get $gates A width]}]] |"
    lappend lines $line
}
lappend lines ""
lappend lines {*}[newt::report::table_head {Form} $arc_keys]
lappend lines "| kit schematic |[arc_cells $kit_schematic]"
lappend lines "| DPL, sizing $chosen_row |[arc_cells [slower $chosen_title]]"
lappend lines "| DVL |[arc_cells [slower "newt_xor2_1, DVL form"]]"

if {[catch {newt::report::write $outdir xor2_sizing.md $lines} target]} {
    fail $target
}
puts $target
