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
    {base widths} {}
        {Every NMOS 0.74 um and every PMOS 1.12 um, the eight pass devices included, in twenty single fingers.}
    {narrow pass} {X_PASS {nmos_w 0.5 pmos_w 0.74} X_N_PASS {nmos_w 0.5 pmos_w 0.74}}
        {A pass network drives only the gate of its output inverter, so its devices are narrowed to 0.50 um NMOS and 0.74 um PMOS. That takes gate width off A, A_N, B and B_N and diffusion off the four pass sources, which every input edge has to move.}
    {narrow pass, outputs doubled} {X_PASS {nmos_w 0.5 pmos_w 0.74} X_N_PASS {nmos_w 0.5 pmos_w 0.74} X {nmos_w 1.48 pmos_w 2.24} X_N {nmos_w 1.48 pmos_w 2.24}}
        {The output inverters alone carry the load, so sizing 2 has both devices of X and X_N doubled, at the cost of a heavier pass node.}
    {narrow pass, inverters doubled} {X_PASS {nmos_w 0.5 pmos_w 0.74} X_N_PASS {nmos_w 0.5 pmos_w 0.74} A_N {nmos_w 1.48 pmos_w 2.24} B_N {nmos_w 1.48 pmos_w 2.24}}
        {A_N and B_N each drive their buffer, two pass gates and two pass sources, the busiest nets of the cell, so sizing 2 has both devices of the A and B inverters doubled.}
    {narrow pass, buffers doubled} {X_PASS {nmos_w 0.5 pmos_w 0.74} X_N_PASS {nmos_w 0.5 pmos_w 0.74} A_BUF {nmos_w 1.48 pmos_w 2.24} B_BUF {nmos_w 1.48 pmos_w 2.24}}
        {A_BUF and B_BUF drive only pass sources, half of the paths to the pass nodes, so sizing 2 has both buffers doubled instead, which leaves the pins' load as it is.}
    {narrower pass} {X_PASS {nmos_w 0.36 pmos_w 0.5} X_N_PASS {nmos_w 0.36 pmos_w 0.5}}
        {Sizing 2 with the pass devices narrowed again, to 0.36 um NMOS and 0.50 um PMOS, to see whether the lighter input nets still make up for the weaker pass node.}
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
#
# A contacted poly column takes 0.51 um, the 0.13 um gate and a 0.16 um
# contact with 0.11 um on either side (Cnt.f).
set column_pitch 0.51
set kit_sites 16
set template [source [file join $root tech template.tcl]]
set site_width [dict get $template site_width]
set row_height [dict get $template cell_height]

proc row_estimate {cell} {
    return [newt::report::row_estimate $cell $::column_pitch $::site_width]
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
# Six sizings, the DVL form and the two kit cells, each in two side states,
# make the stated count of the study's stage.
set stated_runs 18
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

lappend lines "## Circuit" ""
set devices [newt::synth::cell_devices $cell]
lappend lines "Each output has a DPL network of its own, which builds the complement of the output on a\
    pass node, X_PASS or X_N_PASS, and an inverter drives the output from that node. Both networks\
    pass from A_N, A_BUF, B_N and B_BUF, and an output's load reaches only its own inverter, so it\
    stays off every net on the other output's path. The [llength $devices] devices of the sizing in cell.tcl form the\
    stages below, with their widths in um." ""
lappend lines "| Stage | Kind | Devices | Gates | Pass sources |" "|---|---|---|---|---|"
foreach stage [newt::synth::stage_nets $devices] {
    set members [lmap device $devices {
        if {[dict get $device stage] ne $stage} continue
        set device
    }]
    set gates [lsort -unique [lmap device $members {dict get $device gate}]]
    set sources [lsort -unique [lmap device $members {
        set source [dict get $device source]
        if {$source in {VDD VSS}} continue
        set source
    }]]
    set kind [expr {[llength $sources] ? "pass network" : "inverter"}]
    set names [lmap device $members {
        format "%s %.2f" [dict get $device name] [newt::synth::device_width [dict get $cell sizes] $device]
    }]
    lappend lines "| $stage | $kind | [join $names {, }] | [join $gates {, }] | [join $sources {, }] |"
}
lappend lines ""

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

set kit_area [format %.2f [expr {$kit_sites * $site_width * $row_height}]]
lappend lines {*}[newt::report::sizing_list $cell $rows "Every sizing keeps the A chain like the B chain and the X stage like the X_N stage."]
lappend lines "The area estimate counts contacted poly columns of $column_pitch um, the gate, one contact\
    and the space on either side of it, with one more pitch for the ends of the row, and rounds\
    up to whole sites of $site_width um. A row is one diffusion strip only where its fingers form a\
    single path, so it takes one strip for each pair of nets that end an odd number of its fingers,\
    and each strip past the first costs a column. The busier row sets the width. The estimate\
    assumes that the gates of both rows line up, so it is a lower bound. The kit's two cells\
    together take $kit_area um2 in $kit_sites sites. The sizing that\
    \`cells/newt_xor2_1/cell.tcl\` holds is marked, and the cell note gives its drawn area once\
    the layout is drawn." ""
lappend lines "Ratios divide our delay by the kit's schematic delay of the same arc. Delays are in ps." ""

lappend lines {*}[newt::report::table_head {Sizing Widths Columns Strips Sites {Area (um2)} {Worst arc} Ratio} $arc_keys]
lappend lines "| kit schematic | | | | $kit_sites | $kit_area | | |[arc_cells $kit_schematic]"
set number 0
set chosen_row ""
set ahead {}
foreach row $rows {
    set arcs [slower "newt_xor2_1, [dict get $row name]"]
    set estimate [row_estimate [dict get $row cell]]
    set sites [dict get $estimate sites]
    set area [format %.2f [expr {$sites * $site_width * $row_height}]]
    incr number
    if {[dict get $row netlist] eq $chosen_netlist} {
        set chosen_row $number
    }
    lassign [worst $arcs] arc ratio
    if {$ratio < 1.0} {
        lappend ahead $number
    }
    set name [dict get $row name]
    if {$number == $chosen_row} {
        append name ", in cell.tcl"
    }
    lappend lines "| $number. $name | [newt::report::widths [dict get $row cell]] | [dict get $estimate columns] |\
        [dict get $estimate strips] | $sites | $area | [newt::report::arc_label $arc] | [format %.2f $ratio] |[arc_cells $arcs]"
}
lappend lines ""
if {$chosen_row eq ""} {
    fail "no sizing of the study has the widths of $description"
}
if {[llength $ahead] == 0} {
    lappend lines "No sizing is ahead of the kit's schematics on every arc." ""
} elseif {[llength $ahead] == [llength $rows]} {
    lappend lines "Every sizing is ahead of the kit's schematics on every arc." ""
} elseif {[llength $ahead] == 1} {
    lappend lines "Only sizing [lindex $ahead 0] is ahead of the kit's schematics on every arc." ""
} else {
    lappend lines "Sizings [join [lrange $ahead 0 end-1] {, }] and [lindex $ahead end] are ahead of the\
        kit's schematics on every arc." ""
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
lappend lines "The same description with both networks in \`style dvl\`, each still driving its output\
    through an inverter from its pass node, and the widths of sizing $chosen_row on every stage that\
    it still has. \`synth/\` builds it as the transmission-gate XOR, in which A is the pass variable\
    and only feeds its inverter, and B with B_N gate all eight pass devices. It needs no B_BUF.\
    Gates count the devices whose gate is the pin, the pin's own inverter included, and the\
    gate width adds their widths in um." ""
lappend lines "| Form | Devices | Columns | Sites | Worst arc | Ratio | A gates (NMOS, PMOS) | A gate width | B gates (NMOS, PMOS) | B gate width | B over A |"
lappend lines "|---|---|---|---|---|---|---|---|---|---|---|"
set forms {}
foreach {form form_cell title} [list "DPL, sizing $chosen_row" $cell $chosen_title DVL $dvl "newt_xor2_1, DVL form"] {
    lassign [worst [slower $title]] arc ratio
    set gates [pin_gates $form_cell]
    set estimate [row_estimate $form_cell]
    set count [llength [newt::synth::cell_devices $form_cell]]
    set line "| $form | $count | [dict get $estimate columns] | [dict get $estimate sites] |\
        [newt::report::arc_label $arc] | [format %.2f $ratio] |"
    foreach pin {A B} {
        append line " [dict get $gates $pin nmos], [dict get $gates $pin pmos] | [format %.2f [dict get $gates $pin width]] |"
    }
    set balance [expr {[dict get $gates B width] / [dict get $gates A width]}]
    append line " [format %.2f $balance] |"
    lappend lines $line
    dict set forms $form [dict create count $count sites [dict get $estimate sites] arc $arc ratio $ratio balance $balance]
}
lappend lines ""
lappend lines {*}[newt::report::table_head {Form} $arc_keys]
lappend lines "| kit schematic |[arc_cells $kit_schematic]"
lappend lines "| DPL, sizing $chosen_row |[arc_cells [slower $chosen_title]]"
lappend lines "| DVL |[arc_cells [slower "newt_xor2_1, DVL form"]]"
lappend lines ""

set dpl_form [dict get $forms "DPL, sizing $chosen_row"]
set dvl_form [dict get $forms DVL]
set site_text [expr {[dict get $dvl_form sites] == [dict get $dpl_form sites] ? "the same [dict get $dpl_form sites] sites"
    : "[dict get $dvl_form sites] sites against [dict get $dpl_form sites]"}]
lappend lines "The DVL form has [dict get $dvl_form count] devices against [dict get $dpl_form count] and\
    takes $site_text by the estimate. Its worst arc, [newt::report::arc_label [dict get $dvl_form arc]],\
    is [format %.2f [dict get $dvl_form ratio]] of the kit's, against [format %.2f [dict get $dpl_form ratio]]\
    for sizing $chosen_row on [newt::report::arc_label [dict get $dpl_form arc]], and B carries\
    [format %.2f [dict get $dvl_form balance]] times the gate width of A, where the DPL form\
    loads the two pins [expr {abs([dict get $dpl_form balance] - 1.0) < 0.005 ? "alike" : "[format %.2f [dict get $dpl_form balance]] to 1"}]."
set dvl_arcs [slower "newt_xor2_1, DVL form"]
set slowest_b [tcl::mathfunc::max {*}[lmap arc $arc_keys {
    if {[lindex $arc 0] ne "B"} continue
    dict get $dvl_arcs $arc
}]]
set fastest_a [tcl::mathfunc::min {*}[lmap arc $arc_keys {
    if {[lindex $arc 0] ne "A"} continue
    dict get $dvl_arcs $arc
}]]
if {$fastest_a > $slowest_b} {
    lappend lines "" "Every A arc of the DVL form is slower than every B arc, since A reaches\
        the pass nodes only as a source, through A_N and A_BUF, while B and B_N switch the pass gates."
}

if {[catch {newt::report::write $outdir xor2_sizing.md $lines} target]} {
    fail $target
}
puts $target
