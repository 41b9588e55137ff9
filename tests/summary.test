source [file join [file dirname [info script]] common.tcl]
source [file join $::root cells summary.tcl]

set cases [file join $::root tests cases]
set work [file join $::root build tests summary]

proc read_case {name} {
    set fh [open [file join $::cases $name]]
    set text [read $fh]
    close $fh
    return $text
}

# A project folder with one cell, its extraction edited by a string map
proc make_root {name {edits {}}} {
    set folder [file join $::work $name]
    file delete -force $folder
    file mkdir [file join $folder lef] [file join $folder cells newt_case_1] [file join $folder build extracted]
    file copy [file join $::cases summary_case.lef] [file join $folder lef newt_case_1.lef]
    file copy [file join $::cases summary_schematic.spice] [file join $folder cells newt_case_1 newt_case_1.spice]
    set fh [open [file join $folder build extracted newt_case_1.spice] w]
    puts -nonewline $fh [string map $edits [read_case summary_extracted.spice]]
    close $fh
    return $folder
}

test summary-1.1 "size, devices and wiring of a case cell" -body {
    set row [newt::summary::cell [make_root clean] newt_case_1]
    dict set row area [format %.4f [dict get $row area]]
    dict set row wiring_fF [format %.3f [dict get $row wiring_fF]]
} -result {cell newt_case_1 width 0.960 height 3.780 area 3.6288 nmos 1 pmos 1 wiring_fF 0.400}

# 5.76 um by 3.78 um is twelve sites of the kit's row. The fourteen devices
# are the inverters of A, A_N and B, the copy of A_N for X_N, and the six of
# the DVL AND/NAND network, and the wide ones are drawn as fingers, 8 NMOS and
# 9 PMOS in all.
test summary-1.2 "newt_and2_1 by hand: 21.77 um2 from its LEF, 8 NMOS and 9 PMOS fingers in its schematic" -body {
    lassign [newt::summary::size [file join $::root lef newt_and2_1.lef] newt_and2_1] width height
    set schematic [newt::summary::netlist [file join $::root cells newt_and2_1 newt_and2_1.spice] newt_and2_1]
    list [format %.2f [expr {$width * $height}]] [format %.2f [expr {12 * 0.48 * 3.78}]] \
        [dict get $schematic nmos] [dict get $schematic pmos]
} -result {21.77 21.77 8 9}

test summary-2.1 "a missing extracted netlist fails and names it" -body {
    set folder [make_root missing]
    file delete [file join $folder build extracted newt_case_1.spice]
    newt::summary::cell $folder newt_case_1
} -returnCodes error -match glob -result {netlist */build/extracted/newt_case_1.spice is missing}

test summary-2.2 "a capacitor without a value fails" -body {
    newt::summary::cell [make_root garbled {"1.5e-16" "1.5f-ish"}] newt_case_1
} -returnCodes error -match glob -result {*line 5: capacitor line "Cw0 A VSS 1.5f-ish" has no value in farads}

test summary-2.3 "a device of another model fails" -body {
    newt::summary::cell [make_root model {"X1 Y A VSS VSS sg13_lv_nmos" "X1 Y A VSS VSS sg13_hv_nmos"}] newt_case_1
} -returnCodes error -match glob -result {*device X1 has model "sg13_hv_nmos", not a thin-oxide MOS}

test summary-2.4 "a line that is neither device nor capacitor fails" -body {
    newt::summary::cell [make_root line {"Cw0 A" "R0 A"}] newt_case_1
} -returnCodes error -match glob -result {*cannot read "R0 A VSS 1.5e-16"}

test summary-2.5 "an extraction with no subcircuit of the cell fails" -body {
    newt::summary::cell [make_root name {".subckt newt_case_1" ".subckt newt_other_1"}] newt_case_1
} -returnCodes error -match glob -result {netlist * holds 0 subcircuits named newt_case_1, not one}

test summary-3.1 "one transistor more after extraction fails" -body {
    set extra "X1 Y A VSS VSS sg13_lv_nmos ad=0.1p pd=1.1u as=0.1p ps=1.1u w=0.74u l=0.13u\nX2 Y A VSS VSS sg13_lv_nmos"
    newt::summary::cell [make_root more [list "X1 Y A VSS VSS sg13_lv_nmos" $extra]] newt_case_1
} -returnCodes error -result {newt_case_1 has 1 nmos in its schematic and 2 after extraction}

test summary-3.2 "one transistor fewer after extraction fails" -body {
    newt::summary::cell [make_root fewer [list "X0 Y A VDD VDD sg13_lv_pmos ad=0.2p pd=1.5u as=0.2p ps=1.5u w=1.12u l=0.13u\n" ""]] newt_case_1
} -returnCodes error -result {newt_case_1 has 1 pmos in its schematic and 0 after extraction}

test summary-4.1 "a LEF without the macro or its size fails" -body {
    set folder [make_root lef]
    set messages {}
    catch {newt::summary::size [file join $folder lef newt_case_1.lef] newt_other_1} message
    lappend messages $message
    set fh [open [file join $folder lef newt_case_1.lef] w]
    puts $fh "MACRO newt_case_1\nEND newt_case_1"
    close $fh
    catch {newt::summary::size [file join $folder lef newt_case_1.lef] newt_case_1} message
    lappend messages $message
    join $messages \n
} -match glob -result {LEF */lef/newt_case_1.lef has no MACRO newt_other_1
LEF file */lef/newt_case_1.lef: MACRO newt_case_1 has no SIZE}

test summary-4.2 "the script exits non-zero without a cell or on a missing one" -body {
    set codes {}
    foreach arguments {{} nosuch_1} {
        lappend codes [catch {exec [info nameofexecutable] [file join $::root cells summary.tcl] {*}$arguments 2>@1} output]
        lappend codes [lindex [split $output \n] 0]
    }
    set codes
} -match glob -result {1 {usage: tclsh cells/summary.tcl CELL ...} 1 {cells/summary.tcl: LEF */lef/nosuch_1.lef is missing}}

cleanupTests
