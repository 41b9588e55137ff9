#!/usr/bin/env tclsh

set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root synth] [file join $root char]
package require newt::synth
package require newt::ngspice
source [file join $root study bench.tcl]
source [file join $root study report.tcl]

set command "tclsh study/mux2_sizing.tcl"

proc fail {message} {
    puts stderr "mux2_sizing: $message"
    exit 1
}

if {[catch {newt::report::folder $root $argv $command} outdir]} {
    fail $outdir
}
set work [file join $root build mux2_sizing]

# Sizings
#
# Each is a name, the stage overrides and the reason it was tried. Devices
# not named keep the cell's widths.
set sizings {
    {single fingers} {} {Every NMOS 0.74 um and every PMOS 1.12 um, seven devices a row, which fit the kit's area.}
    {buffer pairs} {A0_BUF {nmos_w 1.48 pmos_w 2.24} A1_BUF {nmos_w 1.48 pmos_w 2.24}}
        {X moves through a buffer inverter and a transmission pair in series, so both buffer inverters are doubled, as newt_and2_1 doubled its A_BUF.}
    {pass NMOS pair} {A0_BUF {pmos_w 1.68} A1_BUF {pmos_w 1.68} X {nmos_w 1.48}}
        {The buffer pairs sizing only just keeps pace on the rising arcs and takes as many sites. The pass NMOS pair is doubled instead of the buffer NMOS, so that X falls through two fingers beside the pass PMOS, and the buffer PMOS keep two fingers of 0.84 um, which load A0_N and A1_N less than 2.24 um would.}
}

# Circuits of one cell
#
# A deck holds one side state for every input it drives, so the five decks
# below cover A0 with S low and A1 at either level, A1 with S high and A0 at
# either level, and S with A0 and A1 unequal both ways. S switches with A0
# low and A1 high in the first deck, which makes X follow S there.
set states {
    {A0 S} {A0 0 A1 1 S 0} positive
    {A0} {A0 0 A1 0 S 0} positive
    {A1} {A0 0 A1 0 S 1} positive
    {A1} {A0 1 A1 0 S 1} positive
    {S} {A0 1 A1 0 S 0} negative
}

proc state_circuits {title netlist subckt ports} {
    set circuits {}
    foreach {inputs side sense} $::states {
        lappend circuits [dict create title "$title, [join [lmap {port level} $side {string cat $port=$level}] { }]" \
            netlist $netlist subckt $subckt ports $ports inputs $inputs side $side \
            outputs [list X [list pin X sense $sense]]]
    }
    return $circuits
}

# Conditions
# The middle point of the kit's 7x7 tables at tt is the goal.
set slew 0.3294
set load 0.0648
set condition [dict create corner tt ramp [newt::bench::ramp_from_slew $slew] load $load]

# Area estimate
#
# A contacted poly column takes 0.51 um, the 0.13 um gate and a 0.16 um
# contact with 0.11 um on either side (Cnt.f).
set column_pitch 0.51
set template [source [file join $root tech template.tcl]]
set site_width [dict get $template site_width]
set row_height [dict get $template cell_height]

proc estimated_sites {cell} {
    return [dict get [newt::report::row_estimate $cell $::column_pitch $::site_width] sites]
}

# Circuits
set description [file join $root cells newt_mux2_1 cell.tcl]
if {[catch {newt::synth::read_cell $description} cell]} {
    fail $cell
}
set described_netlist [newt::synth::cell_netlist $cell $command]

set circuits {}
set rows {}
foreach {name stages reason} $sizings {
    set sized $cell
    dict set sized sizes stages $stages
    if {[catch {newt::synth::cell_netlist $sized $command} netlist]} {
        fail "sizing \"$name\": $netlist"
    }
    set own [state_circuits "newt_mux2_1, $name" $netlist newt_mux2_1 [dict get $cell ports]]
    lappend circuits {*}$own
    lappend rows [dict create name $name cell $sized reason $reason netlist $netlist circuits $own]
}

set kit_name sg13g2_mux2_1
if {[catch {newt::bench::kit_subckt $kit_name} kit]} {
    fail $kit
}
set kit_circuits [state_circuits $kit_name [dict get $kit netlist] $kit_name [dict get $kit ports]]
lappend circuits {*}$kit_circuits

# Runs
# Decks go in circuit order and come back in that order. Three sizings and
# the kit's cell at five decks each make the stated count of the study's stage.
set stated_runs 20
newt::bench::default_log $root mux2-sizing
set runs {}
set number 0
foreach circuit $circuits {
    lappend runs [list [file join $work [format %02d [incr number]]] $circuit $condition]
}
if {[catch {newt::bench::run_all $runs $stated_runs} measured]} {
    fail $measured
}

# Slowest side state of each arc
set results {}
foreach circuit $circuits arcs $measured {
    dict set results [dict get $circuit title] $arcs
}

proc slowest {circuits} {
    set worst {}
    foreach circuit $circuits {
        dict for {arc delay} [dict get $::results [dict get $circuit title]] {
            if {![dict exists $worst $arc] || $delay > [dict get $worst $arc]} {
                dict set worst $arc $delay
            }
        }
    }
    return $worst
}

set arc_keys {{A0 X rise} {A0 X fall} {A1 X rise} {A1 X fall} {S X rise} {S X fall}}
set kit_schematic [slowest $kit_circuits]
foreach arc $arc_keys {
    if {![dict exists $kit_schematic $arc]} {
        fail "the decks of $kit_name gave no $arc arc"
    }
}

# Kit figures
# The kit's Liberty has an S arc for each unequal pair of A0 and A1, and a
# non-unate one without a condition. S takes the slower of the two conditional
# arcs, as the decks take the slower side state.
set library [newt::bench::kit_file lib sg13g2_stdcell_typ_1p20V_25C.lib]
set kit_when {A0 {{}} A1 {{}} S {{(!A0 * A1)} {(A0 * !A1)}}}
set kit_liberty {}
foreach arc $arc_keys {
    lassign $arc input output edge
    foreach when [dict get $kit_when $input] {
        if {[catch {newt::bench::liberty_delay $library $kit_name X $input $edge $slew $load $when} value]} {
            fail $value
        }
        set value [expr {round($value * 10000) / 10.0}]
        if {![dict exists $kit_liberty $arc] || $value > [dict get $kit_liberty $arc]} {
            dict set kit_liberty $arc $value
        }
    }
}
if {[catch {
    set kit_area [newt::liberty::attribute [newt::liberty::cell [dict get $newt::bench::libraries $library] $kit_name] area]
} message]} {
    fail "cannot read the area of $kit_name from $library: $message"
}
set kit_sites [expr {round($kit_area / ($site_width * $row_height))}]

# Report
set lines [list "<!-- generated by $command; do not edit -->" ""]
lappend lines "# Sizing newt_mux2_1" ""
lappend lines "Each sizing of newt_mux2_1 below is its schematic, written by\
    \`newt::synth::cell_netlist\` from \`cells/newt_mux2_1/cell.tcl\` with the sizing's\
    stage overrides, and is simulated beside the kit's schematic of $kit_name, so that\
    pre-layout is set beside pre-layout. The goal is that no arc of X is slower than\
    $kit_name at the middle point of the kit's tables at tt, in an area no larger than its\
    $kit_sites sites ($kit_area um2 in its Liberty)." ""
lappend lines "Every deck reads \`\$PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib\`\
    at mos_tt, 1.2 V and 25 C, with \`$newt::bench::options\` and a transient step of\
    at most 1 ps. Each input that a deck drives has its own copy of the circuit and a straight ramp,\
    with the other inputs held at the deck's side levels, and X carries the load. Delays run from\
    the input's crossing of 50 % to the output's. The middle point is an input slew of $slew ns\
    from 20 % to 80 %, a ramp of [format %.3f [newt::bench::ramp_from_slew $slew]] ns from 0 to 100 %,\
    and [expr {$load * 1000}] fF. [llength $circuits] ngspice runs made the figures." ""
lappend lines "Five decks a circuit cover every side state that the arcs need." ""
lappend lines "| Deck | Drives | Side levels | X follows |" "|---|---|---|---|"
set number 0
foreach {inputs side sense} $states {
    lappend lines "| [incr number] | [join $inputs {, }] | [join [lmap {port level} $side {string cat $port=$level}] {, }] |\
        [expr {$sense eq "positive" ? "the input" : "the inverse of the input"}] |"
}
lappend lines ""
lappend lines "Each arc below is the slower of its side states. S to X rise is X rising as S rises with\
    A0 low and A1 high, or as S falls with A0 high and A1 low, and S to X fall the other two." ""

lappend lines "## Kit at the middle point" ""
lappend lines "The kit's Liberty gives S to X for A0 low and A1 high and for A0 high and A1 low,\
    and the slower is given." ""
lappend lines "| Arc | Liberty (ps) | Kit schematic (ps) |" "|---|---|---|"
foreach arc $arc_keys {
    lappend lines "| [newt::report::arc_label $arc] | [format %.1f [dict get $kit_liberty $arc]] |\
        [format %.1f [dict get $kit_schematic $arc]] |"
}
lappend lines ""

lappend lines {*}[newt::report::sizing_list $cell $rows]
lappend lines "The area estimate counts contacted poly columns of $column_pitch um, the gate, one contact\
    and the space on either side of it. A row of single fingers is one diffusion strip\
    only where its devices form a single path, and the inverters of A0, A1 and S each end a\
    path at their output, so even the single-finger rows take one break, which costs a\
    column. A finger added to one net of a pair changes which nets end a path, and\
    doubling one stage of the output chain adds a second break. The estimate takes the\
    busier row and assumes the gates of both rows line up. Every area here is an estimate.\
    The sizing that \`cells/newt_mux2_1/cell.tcl\` holds is marked described, and the cell note\
    gives its drawn area." ""
lappend lines "Ratios divide our delay by the kit's schematic delay of the same arc. Delays are in ps." ""

lappend lines {*}[newt::report::table_head {Sizing Widths Sites {Area (um2)} {Worst arc} Ratio} $arc_keys]
set kit_row "| kit schematic | | $kit_sites | [format %.2f $kit_area] | | |"
foreach arc $arc_keys {
    append kit_row " [format %.1f [dict get $kit_schematic $arc]] |"
}
lappend lines $kit_row
set number 0
foreach row $rows {
    set arcs [slowest [dict get $row circuits]]
    set sites [estimated_sites [dict get $row cell]]
    set area [format %.2f [expr {$sites * $site_width * $row_height}]]
    if {[dict get $row netlist] eq $described_netlist} {
        append area ", described"
    }
    if {[catch {newt::report::worst_ratio $arcs $kit_schematic $arc_keys} found]} {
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
if {[catch {newt::report::write $outdir mux2_sizing.md $lines} target]} {
    fail $target
}
puts $target
