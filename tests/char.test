source [file join [file dirname [info script]] common.tcl]
package require newt::synth
package require newt::ngspice
package require newt::char
package require newt::liberty
source [file join $::root tech pins.tcl]

set work [file join $::root build tests char]
file delete -force $work
file mkdir $work
set cases [file join $::root tests cases]

proc write_file {path text} {
    file mkdir [file dirname $path]
    set fh [open $path w]
    puts -nonewline $fh $text
    close $fh
}

proc rounded {values {digits 6}} {
    lmap value $values {format %.${digits}g $value}
}

set and2 [newt::char::cell_model [newt::synth::read_cell [file join $::root cells newt_and2_1 cell.tcl]]]
set xor2 [newt::char::cell_model [dict create name case_xor2 ports {A B X X_N VDD VSS} \
    networks {X {style dvl table 0110 inputs {A B}} X_N {style dvl table 1001 inputs {A B}}}]]
set kit_index {0.0186 0.0966 0.174 0.3294 0.6408 1.263 2.5074}

# Crossings on a hand-made ramp
test char-1.1 "a rising and a falling crossing fall between the points around them" -body {
    set times {0 1 2 3}
    rounded [list \
        [newt::char::crossing $times {0 0.4 0.8 1.2} 0.6 rise] \
        [newt::char::crossing $times {1.2 0.8 0.4 0} 0.6 fall] \
        [newt::char::crossing $times {1.2 0.8 0.4 0} 0.6 rise -inf]]
} -returnCodes error -result "no rising crossing of 0.6 after -inf"

test char-1.2 "crossings in both directions on one ramp up and down" -body {
    set times {0 1 2 3 4 5 6}
    set values {0 0.4 0.8 1.2 0.8 0.4 0}
    rounded [list [newt::char::crossing $times $values 0.6 rise] [newt::char::crossing $times $values 0.6 fall]]
} -result {1.5 4.5}

test char-1.3 "a crossing before the start time is passed over for the next one" -body {
    set times {0 1 2 3 4 5 6}
    set values {0 1.2 0 0 1.2 1.2 1.2}
    rounded [list [newt::char::crossing $times $values 0.6 rise] [newt::char::crossing $times $values 0.6 rise 1.0]]
} -result {0.5 3.5}

test char-1.4 "a waveform that never crosses fails and gives no zero" -body {
    newt::char::crossing {0 1 2} {0 0.5 0.59} 0.6 rise
} -returnCodes error -result "no rising crossing of 0.6 after -inf"

test char-1.5 "slew runs from 20 to 80 % on a rise and from 80 to 20 % on a fall" -body {
    set times {0 10}
    rounded [list \
        [newt::char::transition $times {0 1.2} 0.24 0.96 rise] \
        [newt::char::transition $times {1.2 0} 0.24 0.96 fall] \
        [newt::char::transition {0 2 10} {1.2 0.96 0} 0.24 0.96 fall]]
} -result {6 6 6}

test char-1.6 "a slew whose upper level is never reached fails" -body {
    newt::char::transition {0 1 2} {0 0.5 0.9} 0.24 0.96 rise
} -returnCodes error -result "no rising crossing of 0.96 after 0.48"

test char-1.7 "the trapezoid integral of a ramp, whole and in part" -body {
    rounded [list \
        [newt::char::integral {0 1 2} {0 1 1} 0 2] \
        [newt::char::integral {0 1 2} {0 1 1} 0.5 1.5]]
} -result {1.5 0.875}

test char-1.8 "an integral outside the waveform fails" -body {
    newt::char::integral {0 1 2} {0 1 1} 0 3
} -returnCodes error -result "integral from 0 to 3 leaves the waveform, which runs from 0 to 2"

# Waveform files
set header " time v(a) v(x)\n"
test char-2.1 "a waveform file reads back as columns" -body {
    write_file [file join $work good.txt] "$header 0 0 1.2\n 1e-9 1.2 0\n 2e-9 1.2 0\n"
    set waveform [newt::char::read_waveform [file join $work good.txt] {v(a) v(x)}]
    list [dict get $waveform time] [dict get $waveform v(x)]
} -result {{0 1e-9 2e-9} {1.2 0 0}}

test char-2.2 "a missing waveform fails with its name" -body {
    newt::char::read_waveform [file join $work none.txt] {v(a) v(x)}
} -returnCodes error -match glob -result "waveform */none.txt is missing; the ngspice run did not write it"

test char-2.3 "a truncated last row fails" -body {
    write_file [file join $work short.txt] "$header 0 0 1.2\n 1e-9 1.2 0\n 2e-9 1.2\n"
    newt::char::read_waveform [file join $work short.txt] {v(a) v(x)}
} -returnCodes error -match glob -result "waveform */short.txt line 4 has 2 fields, expected 3: *"

test char-2.4 "a garbled value fails" -body {
    write_file [file join $work garbled.txt] "$header 0 0 1.2\n 1e-9 1.2 nan\n 2e-9 1.2 0\n"
    newt::char::read_waveform [file join $work garbled.txt] {v(a) v(x)}
} -returnCodes error -match glob -result "waveform */garbled.txt line 3 holds \"nan\", not a number"

test char-2.5 "other columns than the deck saved fail" -body {
    write_file [file join $work columns.txt] " time v(a) v(y)\n 0 0 1.2\n 1e-9 1.2 0\n 2e-9 1.2 0\n"
    newt::char::read_waveform [file join $work columns.txt] {v(a) v(x)}
} -returnCodes error -match glob -result "waveform */columns.txt has columns \"time v(a) v(y)\", expected \"time v(a) v(x)\""

test char-2.6 "an empty waveform fails" -body {
    write_file [file join $work empty.txt] ""
    newt::char::read_waveform [file join $work empty.txt] {v(a) v(x)}
} -returnCodes error -match glob -result "waveform */empty.txt holds 0 lines, too few for a transient"

# Slowest side state
set fast {fast {{1 2} {3 4}} {{10 20} {30 40}}}
set slow {slow {{2 3} {4 5}} {{11 21} {31 41}}}
set mixed {mixed {{3 1} {3 6}} {{12 22} {32 42}}}
test char-3.1 "the slower state is taken in either order" -body {
    list [newt::char::slowest [list $fast $slow]] [newt::char::slowest [list $slow $fast]]
} -result [lrepeat 2 {{{2 3} {4 5}} {{11 21} {31 41}} {{slow slow} {slow slow}}}]

test char-3.2 "each point takes the slowest state there, and its slew with it" -body {
    list [newt::char::slowest [list $slow $mixed]] [newt::char::slowest [list $mixed $slow]]
} -result [lrepeat 2 {{{3 3} {4 6}} {{12 21} {31 42}} {{mixed slow} {slow mixed}}}]

test char-3.3 "tables of another size or a missing value fail" -body {
    set messages {}
    catch {newt::char::slowest [list $fast {odd {{1 2}} {{1 2}}}]} message
    lappend messages $message
    catch {newt::char::slowest [list $fast {gap {{1 x} {3 4}} {{1 2} {3 4}}}]} message
    lappend messages $message
    catch {newt::char::slowest {}} message
    lappend messages $message
} -result {{side state odd has tables of another size} {side state gap has "x" at point 0 1, not a delay} {no side state to choose the slowest from}}

# Table index
test char-4.1 "our index points are all kit points" -body {
    list [newt::char::check_index $newt::char::slews $kit_index "input slew"] \
        [newt::char::check_index $newt::char::loads {0.001 0.0234 0.039 0.0648 0.108 0.18 0.3} load]
} -result {{0.0186 0.0966 0.3294 1.263 2.5074} {0.001 0.0234 0.0648 0.18 0.3}}

test char-4.2 "a point just past the kit's last is refused" -body {
    newt::char::check_index {0.0186 0.0966 2.5075} $kit_index "input slew"
} -returnCodes error -result "input slew index point 2.5075 lies past the kit's last point 2.5074"

test char-4.3 "a point just before the kit's first is refused" -body {
    newt::char::check_index {0.0185 0.0966} $kit_index "input slew"
} -returnCodes error -result "input slew index point 0.0185 lies before the kit's first point 0.0186"

test char-4.4 "a point between the kit's points, a falling index and a word are refused" -body {
    set messages {}
    foreach index {{0.0186 0.2} {0.0966 0.0186} {0.0186 fast}} {
        catch {newt::char::check_index $index $kit_index "input slew"} message
        lappend messages $message
    }
    set messages
} -result {{input slew index point 0.2 is not one of the kit's points {0.0186 0.0966 0.174 0.3294 0.6408 1.263 2.5074}} {input slew index "0.0966 0.0186" does not rise} {input slew index point "fast" is not a positive number}}

# Arcs and functions
test char-5.1 "newt_and2_1 has one sensitising state for each arc" -body {
    lmap arc [newt::char::arcs $and2] {
        list [dict get $arc output] [dict get $arc input] [dict get $arc states] [newt::char::arc_sense $arc]
    }
} -result {{X A {{{B 1} positive_unate}} positive_unate} {X B {{{A 1} positive_unate}} positive_unate} {X_N A {{{B 1} negative_unate}} negative_unate} {X_N B {{{A 1} negative_unate}} negative_unate}}

test char-5.2 "an XOR arc is non-unate with a state of each sense" -body {
    set arc [lindex [newt::char::arcs $xor2] 0]
    list [dict get $arc states] [newt::char::arc_sense $arc] \
        [lmap entry [dict get $arc states] {newt::char::when [lindex $entry 0]}] \
        [lmap entry [dict get $arc states] {newt::char::sdf_condition [lindex $entry 0]}]
} -result {{{{B 0} positive_unate} {{B 1} negative_unate}} non_unate {!B B} {{B == 1'b0} {B == 1'b1}}}

test char-5.3 "units list the outputs each input edge moves, and none where the state blocks it" -body {
    lmap unit [newt::char::units $and2] {list [dict get $unit input] [dict get $unit side] [dict get $unit outputs]}
} -result {{A {B 0} {}} {A {B 1} {X positive_unate X_N negative_unate}} {B {A 0} {}} {B {A 1} {X positive_unate X_N negative_unate}}}

test char-5.4 "Liberty functions take the shorter form" -body {
    list [newt::char::function_text $and2 X] [newt::char::function_text $and2 X_N] \
        [newt::char::function_text $xor2 X] [newt::char::function_text $xor2 X_N]
} -result {(A*B) !(A*B) ((A*!B)+(!A*B)) ((A*B)+(!A*!B))}

test char-5.5 "output edges follow the sense, and a word for an edge fails" -body {
    set edges [list [newt::char::output_edge positive_unate rise] [newt::char::output_edge negative_unate rise]]
    catch {newt::char::output_edge positive_unate up} message
    lappend edges $message
} -result {rise fall {edge "up" is not rise or fall}}

# Specification corners
test char-6.1 "the locked specification gives tt and ss" -body {
    lmap corner [newt::char::spec_corners [file join $::root spec newt.limits.toml]] {
        list [dict get $corner name] [dict get $corner process] [dict get $corner vdd] [dict get $corner temp] [dict get $corner lib]
    }
} -result {{tt tt 1.2 25 lib/newt_tt_1p20V_25C.lib} {ss ss 1.08 125 lib/newt_ss_1p08V_125C.lib}}

test char-6.2 "a corner without its supply, a garbled value and a missing file fail" -body {
    set messages {}
    write_file [file join $work no_vdd.toml] "\[\[corner\]\]\nname = \"tt\"\nprocess = \"tt\"\ntemp = 25\nlib = \[\"lib/x.lib\"\]\n"
    catch {newt::char::spec_corners [file join $work no_vdd.toml]} message
    lappend messages [file tail $message]
    write_file [file join $work garbled.toml] "\[\[corner\]\]\nname = \"tt\"\nvdd = 1.2 V\n"
    catch {newt::char::spec_corners [file join $work garbled.toml]} message
    lappend messages [file tail $message]
    catch {newt::char::spec_corners [file join $work none.toml]} message
    lappend messages [file tail $message]
} -result {{no_vdd.toml has a corner at line 1 without "vdd"} {garbled.toml line 3 holds "1.2 V", not a string, a number or a list of strings} {none.toml is missing}}

# Kit conventions
set tt [newt::char::find_corner [newt::char::spec_corners [file join $::root spec newt.limits.toml]] tt]
set kit_library [newt::liberty::read [newt::char::kit_liberty_file $tt]]
test char-7.1 "thresholds and the index come from the kit's Liberty of the corner" -body {
    set header [newt::char::kit_header $kit_library $tt]
    list [file tail [dict get $kit_library source]] [newt::char::thresholds $header] [dict get [newt::char::kit_index $kit_library] index_1] \
        [dict get $header capacitive_load_unit] [dict get $header operating_conditions]
} -result [list sg13g2_stdcell_typ_1p20V_25C.lib {input_rise 50 input_fall 50 output_rise 50 output_fall 50 slew_lower 20 slew_upper 80} $kit_index (1,pf) {process 1 temperature 25 voltage 1.2}]

test char-7.2 "a corner whose supply differs from the kit file's fails" -body {
    newt::char::kit_header $kit_library [dict replace $tt vdd 1.3]
} -returnCodes error -match glob -result "kit Liberty */sg13g2_stdcell_typ_1p20V_25C.lib gives nom_voltage 1.2, but corner tt has vdd 1.3"

test char-7.3 "a kit root without the kit fails" -body {
    with_env PDK_ROOT [file join $work nokit] {
        newt::char::kit_liberty_file $tt
    }
} -returnCodes error -match glob -result "the kit's Liberty */nokit/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib for corner tt is missing"

test char-7.4 "a kit header without a threshold fails" -body {
    write_file [file join $work header.lib] "library (x) {\n  nom_voltage : 1.2;\n  cell (y) {\n  }\n}\n"
    newt::char::kit_header [newt::liberty::read [file join $work header.lib]] $tt
} -returnCodes error -match glob -result "kit Liberty */header.lib has no library attribute delay_model"

test char-7.5 "the header keeps the kit's quotes on units and none on words and numbers" -body {
    set header [newt::char::kit_header $kit_library $tt]
    list [dict get $header current_unit] [dict get $header delay_model] [dict get $header default_max_transition]
} -result {{"1uA"} table_lookup 2.5074}

test char-7.6 "the cell's area comes from its LEF, and a LEF without the cell fails" -body {
    set lef [file join $::root lef newt_and2_1.lef]
    list [format %.4f [newt::char::lef_area $lef newt_and2_1]] [catch {newt::char::lef_area $lef newt_xor2_1} message] [file tail $message]
} -result {21.7728 1 {newt_and2_1.lef has no MACRO newt_xor2_1}}

# One measured point
#
# A made-up run at 1.2 V: the input rises from 1 to 2 ns, X rises from 2 to
# 4 ns, VDD draws 1 nA before the edge and 2 nA after it with a 3 uA pulse of
# 1 ns in between, and the input source gives -5 uA for 1 ns.
proc point_waveform {file} {
    set rows {
        {0      0    1.2  0   1.2  0     0     -1e-9}
        {1e-9   0    1.2  0   1.2  0     0     -1e-9}
        {2e-9   1.2  1.2  0   0    -5e-6 0     -3e-6}
        {3e-9   1.2  1.2  0.6 0    -5e-6 0     -3e-6}
        {3.0001e-9 1.2 1.2 0.6 0   0     0     -2e-9}
        {4e-9   1.2  1.2  1.2 0    0     0     -2e-9}
        {10e-9  1.2  1.2  1.2 0    0     0     -2e-9}
    }
    set text " time v(a) v(b) v(x) v(x_n) i(va) i(vb) i(vvdd)\n"
    foreach row $rows {
        append text " [join $row { }]\n"
    }
    write_file $file $text
}

set point_measure [dict create kind point cell newt_and2_1 corner tt input A side {B 1} \
    outputs {X positive_unate} slew 0 load 0 farads 1e-15 edge rise duration 1e-9 stop 10e-9 \
    file [file join $work point.txt]]
set thresholds {input_rise 50 input_fall 50 output_rise 50 output_fall 50 slew_lower 20 slew_upper 80}

test char-8.1 "delay, slew, energy and charge of a made-up run by hand" -body {
    point_waveform [file join $work point.txt]
    set result [newt::char::measure $point_measure $and2 $tt $thresholds]
    # delay from 1.5 to 3.0 ns, slew from 2.4 to 3.6 ns
    # supply charge 4.51565 fC, of which 1.85e-3 fC is leakage (1 nA to 1.5 ns, 2 nA after)
    # energy 1.2 V * 4.49715 fC - 1 fF * 1.44 V2 = 3.95658 fJ
    # input charge 7.50025 fC over 1.2 V = 6.25021 fF
    list [format %.4f [dict get $result delay X]] [format %.4f [dict get $result transition X]] \
        [format %.4f [expr {[dict get $result energy] * 1e3}]] [format %.4f [expr {[dict get $result capacitance] * 1e3}]]
} -result {1.5000 1.2000 3.9566 6.2502}

test char-8.2 "an output that ends off its rail fails as a short window" -body {
    point_waveform [file join $work point.txt]
    newt::char::measure [dict replace $point_measure outputs {X negative_unate}] $and2 $tt $thresholds
} -returnCodes error -match glob -result "newt_and2_1 A rise with B=1 at tt: X ends at 1.2000 V, not within 2.0 % of VDD of its rail 0.0 V, so the run's window is too short"

test char-8.3 "a run that stopped early fails" -body {
    point_waveform [file join $work point.txt]
    newt::char::measure [dict replace $point_measure stop 20e-9] $and2 $tt $thresholds
} -returnCodes error -match glob -result "*point.txt ends at 10e-9 s, before the run's stop time 20e-9 s"

# Leakage output
test char-9.1 "leakage reads every state from the printed values" -body {
    set output "leakage_0 = 1e-10\nleakage_1 = 2e-10\nleakage_2 = 3e-10\nleakage_3 = 4.5e-10\n"
    lmap entry [newt::char::leakage_values $output $and2 $tt] {list [lindex $entry 0] [format %.1f [lindex $entry 1]]}
} -result {{{A 0 B 0} 100.0} {{A 0 B 1} 200.0} {{A 1 B 0} 300.0} {{A 1 B 1} 450.0}}

test char-9.2 "a missing state, a word for a value and a negative leakage fail" -body {
    set messages {}
    foreach output {
        "leakage_0 = 1e-10\nleakage_1 = 2e-10\nleakage_2 = 3e-10\n"
        "leakage_0 = 1e-10\nleakage_1 = 2e-10\nleakage_2 = 3e-10\nleakage_3 = nan\n"
        "leakage_0 = 1e-10\nleakage_1 = -2e-10\nleakage_2 = 3e-10\nleakage_3 = 4e-10\n"
    } {
        catch {newt::char::leakage_values $output $and2 $tt} message
        lappend messages $message
    }
    set messages
} -result {{ngspice output has no printed value for leakage_3} {ngspice printed "nan" for leakage_3, not a number} {newt_and2_1 at tt: leakage in A=0 B=1 reads -2e-10 W, below zero}}

# Liberty of an XOR from made-up runs
#
# Every delay is 1 ns plus 0.1 ns per slew step and 0.01 ns per load step,
# and the state with B high (or A high) is 0.5 ns slower except at the first
# point, where it is 0.5 ns faster. The unconditional arc must follow the
# slower state point by point, and each state keeps its own when arc.
proc fake_results {model} {
    set results {}
    foreach unit [newt::char::units $model] {
        set side [dict get $unit side]
        set shift [expr {[lindex [dict values $side] 0] ? 0.5 : 0.0}]
        for {set i 0} {$i < 5} {incr i} {
            for {set j 0} {$j < 5} {incr j} {
                set offset [expr {$i == 0 && $j == 0 ? -$shift : $shift}]
                foreach edge {rise fall} {
                    set delays {}
                    set slews {}
                    foreach {output sense} [dict get $unit outputs] {
                        dict set delays $output [expr {1.0 + 0.1 * $i + 0.01 * $j + $offset}]
                        dict set slews $output [expr {2.0 + $offset}]
                    }
                    dict set results [list point [dict get $unit input] $side [list $i $j] $edge] \
                        [dict create delay $delays transition $slews energy 0.001 capacitance 0.002]
                }
            }
        }
    }
    return $results
}

test char-10.1 "an XOR's unconditional arc holds the slower state at each point, beside a when arc for each" -body {
    set leakage [lmap state [newt::char::states {A B}] {list $state 100.0}]
    set tables [newt::char::assemble $xor2 $tt [fake_results $xor2] $leakage]
    set header [newt::char::kit_header $kit_library $tt]
    set text [newt::char::library_text case_tt $header [list [newt::char::cell_lines $xor2 $tables 10.0]] "tclsh tests/char.test"]
    set cell [newt::liberty::cell [newt::liberty::parse $text] case_xor2]
    set found {}
    foreach timing [newt::liberty::timings [newt::liberty::pin $cell X] A] {
        set values [dict get [newt::liberty::table $timing cell_rise] values]
        lappend found [newt::liberty::attribute $timing when -] [newt::liberty::attribute $timing timing_sense] \
            [format %.2f [lindex $values 0 0]] [format %.2f [lindex $values 1 1]] \
            [format %.2f [lindex [dict get [newt::liberty::table $timing rise_transition] values] 0 0]]
    }
    set found
} -result {- non_unate 1.00 1.61 2.00 !B positive_unate 1.00 1.11 2.00 B negative_unate 0.50 1.61 1.50}

test char-10.2 "an XOR's energy sits on X alone, with a when for each state" -body {
    set leakage [lmap state [newt::char::states {A B}] {list $state 100.0}]
    set tables [newt::char::assemble $xor2 $tt [fake_results $xor2] $leakage]
    set header [newt::char::kit_header $kit_library $tt]
    set text [newt::char::library_text case_tt $header [list [newt::char::cell_lines $xor2 $tables 10.0]] "tclsh tests/char.test"]
    set cell [newt::liberty::cell [newt::liberty::parse $text] case_xor2]
    lmap output {X X_N} {
        lmap power [newt::liberty::groups [newt::liberty::pin $cell $output] internal_power] {
            list [newt::liberty::attribute $power related_pin] [newt::liberty::attribute $power when]
        }
    }
} -result {{{A !B} {A B} {B !A} {B A}} {}}

test char-10.3 "a value that is not a finite number never reaches the Liberty" -body {
    set messages {}
    foreach number {nan inf {}} {
        catch {newt::char::value $number} message
        lappend messages $message
    }
    set messages
} -result {{"nan" is not a number for the Liberty} {"inf" is not a number for the Liberty} {"" is not a number for the Liberty}}

# Stated run count
test char-11.1 "newt_and2_1 takes 13 runs a corner, and a stated count below that stops the stage before any run" -body {
    set plan [newt::char::plan $and2 $tt [file join $work none.spice] [file join $work plan] $thresholds]
    set count [expr {[llength [dict get $plan jobs]] / 2}]
    set log [file join $work runs.txt]
    file delete $log
    with_env NEWT_RUN_LOG $log {
        with_env NEWT_STAGE char-test {
            catch {
                exec [info nameofexecutable] [file join $::root char characterise.tcl] -runs [expr {$count - 1}] -corner tt newt_and2_1 2>@1
            } message
        }
    }
    list $count [string match "*need 13 ngspice runs and the stage has run 0, which would pass its stated count of 12; nothing was run*" $message] [file exists $log]
} -result {13 1 0}

cleanupTests
