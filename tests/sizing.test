source [file join [file dirname [info script]] common.tcl]
package require newt::ngspice
package require newt::synth
source [file join $::root study bench.tcl]
source [file join $::root study report.tcl]

set work [file join $::root build tests sizing]
file delete -force $work
file mkdir $work
if {![info exists env(NEWT_RUN_LOG)]} {
    set env(NEWT_RUN_LOG) [file join $work runs.txt]
}
set env(NEWT_STAGE) sizing-test

# The bench's deck and the hand-written one for the same arcs, then the missing crossing
newt::ngspice::budget 3

set library [newt::bench::kit_file lib sg13g2_stdcell_typ_1p20V_25C.lib]
set middle [dict create corner tt ramp [newt::bench::ramp_from_slew 0.3294] load 0.0648]
set kit [newt::bench::kit_subckt sg13g2_nand2_1]
set nand [dict create title sg13g2_nand2_1 netlist [dict get $kit netlist] subckt sg13g2_nand2_1 \
    ports [dict get $kit ports] inputs {A B} side {A 1 B 1} outputs {X_N {pin Y sense negative}}]

proc read_file {path} {
    set fh [open $path]
    set text [read $fh]
    close $fh
    return $text
}

# Printed values of the nand2 deck, one of them changed or left out
proc printed {values} {
    set lines {}
    dict for {name value} $values {
        lappend lines "$name = $value"
    }
    return [join $lines \n]
}

set good_values {
    a_in0 1.2745e-09 a_in1 4.2745e-09
    x_n_a_out0 1.6886e-09 x_n_a_out1 4.6090e-09
    x_n_a_level0 1.2 x_n_a_level1 0.0 x_n_a_level2 1.2
    b_in0 1.2745e-09 b_in1 4.2745e-09
    x_n_b_out0 1.6853e-09 x_n_b_out1 4.6135e-09
    x_n_b_level0 1.2 x_n_b_level1 0.0 x_n_b_level2 1.2
}

# Arcs against the hand-written deck
#
# The kit's nand2 rises about 80 ps sooner than it falls from A at this
# point, so a 1 ps match on both edges catches a swapped edge as well as a
# wrong scale or threshold.
test sizing-1.1 "A to Y of sg13g2_nand2_1 agrees with a hand-written deck within 1 ps on both edges" -body {
    set arcs [newt::bench::measure $nand $middle [file join $work bench]]
    set deck [string map [list {$PDK_ROOT} $env(PDK_ROOT)] \
        [read_file [file join $::root tests cases nand2_a_arcs.sp]]]
    set hand [newt::ngspice::print_values [newt::ngspice::run [file join $work hand] $deck] {hand_fall hand_rise}]
    set fall [dict get $arcs {A X_N fall}]
    set rise [dict get $arcs {A X_N rise}]
    set hand_fall [expr {[dict get $hand hand_fall] * 1e12}]
    set hand_rise [expr {[dict get $hand hand_rise] * 1e12}]
    list [expr {abs($fall - $hand_fall) <= 1.0}] [expr {abs($rise - $hand_rise) <= 1.0}] \
        [expr {abs($fall - $rise) > 20.0}] [lsort [dict keys $arcs]]
} -result {1 1 1 {{A X_N fall} {A X_N rise} {B X_N fall} {B X_N rise}}}

test sizing-1.2 "an output that never crosses fails the run and reads as no delay" -body {
    set stuck [dict replace $nand title {nand2 with B low} side {A 1 B 0}]
    newt::bench::measure $stuck $middle [file join $work stuck]
} -returnCodes error -match glob -result "ngspice failed on *stuck/deck.sp (exit *):*measure*x_n_a_out0*"

test sizing-1.3 "a missing value or an output off its rail fails the parse" -body {
    set messages {}
    catch {newt::bench::arcs $nand $middle [printed [dict remove $good_values x_n_b_out1]]} message
    lappend messages $message
    catch {newt::bench::arcs $nand $middle [printed [dict replace $good_values x_n_a_level1 0.5]]} message
    lappend messages $message
    lappend messages [newt::bench::arcs $nand $middle [printed $good_values]]
    join $messages \n
} -result {ngspice output has no printed value for x_n_b_out1
sg13g2_nand2_1: X_N reads 0.5 V before edge 1 of A, not at VSS
{A X_N fall} 414.1 {A X_N rise} 334.5 {B X_N fall} 410.8 {B X_N rise} 339.0}

test sizing-1.4 "the ramp runs from 0 to 100 % over the slew over 0.6, with the side input high" -body {
    set deck [newt::bench::deck $nand $middle]
    list [regexp -line -inline {^Va .*$} $deck] [regexp -line -inline {^Xa .*$} $deck] \
        [regexp -line -inline {^tran .*$} $deck]
} -result {{{Va in_a 0 PWL(0 0 1n 0 1.549n 1.2 4n 1.2 4.549n 0)}} {{Xa x_n_a in_a vdd vdd vss sg13g2_nand2_1}} {{tran 1p 7n 0 1p}}}

test sizing-1.5 "the Liberty reader takes one table entry and refuses a point off the index" -body {
    list [newt::bench::liberty_delay $library sg13g2_nand2_1 Y A fall 0.3294 0.0648] \
        [newt::bench::liberty_delay $library sg13g2_and2_1 X B rise 0.3294 0.0648] \
        [catch {newt::bench::liberty_delay $library sg13g2_and2_1 X B rise 0.33 0.0648} message] $message
} -match glob -result {0.455491 0.341977 1 {Liberty */ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib, cell sg13g2_and2_1, cell_rise of X from B has no entry at slew 0.33 and load 0.0648}}

test sizing-1.6 "a held port that is no input is tied to its rail, and an output or a bad level is refused" -body {
    set held [dict create title {nand2 with B held} netlist [dict get $kit netlist] subckt sg13g2_nand2_1 \
        ports [dict get $kit ports] inputs {A} side {A 1 B 1} outputs {X_N {pin Y sense negative}}]
    set lines [regexp -all -line -inline {^Xa .*$} [newt::bench::deck $held $middle]]
    set messages {}
    foreach side {{A 1 B 1 Y 0} {A 1 B h} {A 1 B 1 VDD 1}} {
        catch {newt::bench::deck [dict replace $held side $side] $middle} message
        lappend messages $message
    }
    list $lines {*}$messages
} -result {{{Xa x_n_a in_a vdd vdd vss sg13g2_nand2_1}} {bench circuit nand2 with B held holds Y, which is one of its outputs} {bench circuit nand2 with B held holds B at "h", not 0 or 1} {bench circuit nand2 with B held holds VDD, which is not a signal port of sg13g2_nand2_1}}

test sizing-1.7 "a when condition picks its own timing group, and one that the kit does not write is refused" -body {
    list [newt::bench::liberty_delay $library sg13g2_xor2_1 X A rise 0.3294 0.0648 !B] \
        [newt::bench::liberty_delay $library sg13g2_xor2_1 X A rise 0.3294 0.0648 B] \
        [catch {newt::bench::liberty_delay $library sg13g2_xor2_1 X A rise 0.3294 0.0648 C} message] $message
} -match glob -result {0.541445 0.550393 1 {Liberty */sg13g2_stdcell_typ_1p20V_25C.lib, cell sg13g2_xor2_1, pin X has no timing from A when "C"}}

# Report helpers shared by the studies
test sizing-1.8 "an arc reads as a label, and only devices off the cell's widths are listed, the wide ones with their fingers" -body {
    set cell [newt::synth::read_cell [file join $::root cells newt_and2_1 cell.tcl]]
    set plain $cell
    dict set plain sizes stages {}
    list [newt::report::arc_label {A X_N fall}] [newt::report::widths $cell] [newt::report::widths $plain]
} -result {{A to X_N fall} {XN0 1.48 (2 fingers), XP1 2.24 (2 fingers), XP3 0.74, XP4 2.24 (2 fingers)} none}

test sizing-1.10 "a table head has one column per arc, and the sizings are numbered with their reasons" -body {
    set cell [newt::synth::read_cell [file join $::root cells newt_xor2_1 cell.tcl]]
    set rows {{name first reason {the smallest}} {name second reason {more drive}}}
    list [newt::report::table_head {Sizing {Area (um2)}} {{A X rise} {B X_N fall}}] \
        [lrange [newt::report::sizing_list $cell $rows "One remark."] 2 end]
} -result {{{| Sizing | Area (um2) | A to X rise | B to X_N fall |} |---|---|---|---|} {{Widths are in um and list only the devices that differ from the cell's 0.74 um NMOS and 1.12 um PMOS. A device wider than the row's finger (0.74 um NMOS, 1.12 um PMOS) is split into equal fingers. One remark.} {} {1. first: the smallest} {2. second: more drive} {}}}

test sizing-1.11 "the arc furthest behind is found in either order, and a missing arc fails" -body {
    set kit {{A X rise} 100.0 {A X fall} 100.0}
    set results {}
    foreach ours {{{A X rise} 120.0 {A X fall} 90.0} {{A X rise} 90.0 {A X fall} 120.0}} {
        lappend results [newt::report::worst_ratio $ours $kit {{A X rise} {A X fall}}]
    }
    catch {newt::report::worst_ratio {{A X rise} 120.0} $kit {{A X rise} {A X fall}}} message
    lappend results $message
} -result {{{A X rise} 1.2} {{A X fall} 1.2} {no A to X fall arc among our figures}}

test sizing-1.9 "a batch past its stated count, or with a garbled circuit, is refused before any run" -body {
    set saved $env(NEWT_STAGE)
    set env(NEWT_STAGE) sizing-batch-test
    try {
        set runs [list [list [file join $work batch1] $nand $middle] [list [file join $work batch2] $nand $middle]]
        set before [newt::ngspice::count]
        set messages {}
        catch {newt::bench::run_all $runs 1} message
        lappend messages $message
        catch {newt::bench::run_all [list [list [file join $work batch3] [dict remove $nand side] $middle]] 2} message
        lappend messages $message
        lappend messages [expr {[newt::ngspice::count] - $before}]
    } finally {
        set env(NEWT_STAGE) $saved
    }
    join $messages \n
} -result {stage "sizing-batch-test" has run ngspice 0 times and a batch of 2 runs would pass its stated count of 1; the batch was not run
bench circuit has no "side" entry
0}

test sizing-2.1 "the study refuses extra arguments before it runs anything" -body {
    set status [catch {exec [info nameofexecutable] [file join $::root study and2_sizing.tcl] a b 2>@1} output]
    list $status [regsub {\nchild process exited abnormally$} $output ""]
} -result {1 {and2_sizing: usage: tclsh study/and2_sizing.tcl ?OUTDIR?}}

test sizing-2.2 "the XOR study refuses extra arguments before it runs anything" -body {
    set status [catch {exec [info nameofexecutable] [file join $::root study xor2_sizing.tcl] a b 2>@1} output]
    list $status [regsub {\nchild process exited abnormally$} $output ""]
} -result {1 {xor2_sizing: usage: tclsh study/xor2_sizing.tcl ?OUTDIR?}}

# The committed XOR report against the cell as described
#
# Each sizing, the DVL form and the two kit cells run once in each side
# state, so the sizing rows set the run count.
test sizing-2.4 "the committed XOR report marks the widths of cell.tcl, lists its devices and counts its runs" -body {
    set cell [newt::synth::read_cell [file join $::root cells newt_xor2_1 cell.tcl]]
    set text [read_file [file join $::root reports xor2_sizing.md]]
    set sizings [regexp -all -line {^\| [0-9]+\. [^|]+ \| [^|]+ \| [0-9]+ \| [0-9]+ \| [0-9]+ \|} $text]
    regexp {([0-9]+) ngspice runs made the figures} $text -> runs
    set marked [regexp -all -inline -line {^\| [0-9]+\. [^|]+, in cell\.tcl \| ([^|]+) \|} $text]
    set listed {}
    foreach {line devices} [regexp -all -inline -line {^\| [A-Z_]+ \| (?:inverter|pass network) \| ([^|]+) \|} $text] {
        foreach device [split $devices ,] {
            lappend listed [lindex $device 0]
        }
    }
    set devices [lmap device [newt::synth::cell_devices $cell] {dict get $device name}]
    list [expr {$runs == 2 * $sizings + 6}] [llength $marked] \
        [expr {[string trim [lindex $marked 1]] eq [newt::report::widths $cell]}] \
        [expr {[lsort $listed] eq [lsort $devices]}] [llength $devices]
} -result {1 2 1 1 20}

test sizing-2.3 "the multiplexer study refuses extra arguments before it runs anything" -body {
    set status [catch {exec [info nameofexecutable] [file join $::root study mux2_sizing.tcl] a b 2>@1} output]
    list $status [regsub {\nchild process exited abnormally$} $output ""]
} -result {1 {mux2_sizing: usage: tclsh study/mux2_sizing.tcl ?OUTDIR?}}

cleanupTests
