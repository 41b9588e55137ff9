source [file join [file dirname [info script]] common.tcl]
package require newt::synth
package require newt::ngspice
package require newt::liberty
package require newt::char

set work [file join $::root build tests loads]
file delete -force $work
file mkdir $work
set env(NEWT_RUN_LOG) [file join $work runs.txt]
set env(NEWT_STAGE) loads-test

# Decks of the cell cases: one for each input and sensitising side state,
# load order and corner. newt_and2_1 has 2 such states and newt_xor2_1 4,
# so (2 + 4) x 2 orders x 2 corners. newt_dfrbp_1 takes one deck for each
# order and corner. The rule cases run no deck.
newt::ngspice::budget 28

set cells {newt_and2_1 newt_xor2_1}
set corners {tt newt_tt_1p20V_25C ss newt_ss_1p08V_125C}

# The table's middle input slew, and its first and last load in pF
set slew 0.3294
set light 0.001
set heavy 0.3

# Input edges in ns: a rise at 1, a fall at 11, and the run ends at 21
set rise_at 1.0
set fall_at 11.0
set stop_at 21.0

# Liberty rule
# A delay agrees when it lies within 5 % of the Liberty's value or within
# 2 ps of it, whichever is wider.
proc agrees {simulated liberty} {
    foreach value [list $simulated $liberty] {
        if {![string is double -strict $value]} {
            error "delay \"$value\" is not a number"
        }
    }
    set allowed [expr {max(0.002, 0.05 * abs($liberty))}]
    return [expr {abs($simulated - $liberty) <= $allowed}]
}

# Worst case by the error relative to the allowance
proc worst {cases} {
    set found {}
    set most -1.0
    foreach case $cases {
        set simulated [dict get $case simulated]
        set liberty [dict get $case liberty]
        set share [expr {abs($simulated - $liberty) / max(0.002, 0.05 * abs($liberty))}]
        if {$share > $most} {
            set most $share
            set found $case
        }
    }
    if {$found eq ""} {
        error "no case to pick the worst of"
    }
    return $found
}

# Liberty table value at an index point
proc liberty_delay {library cell output input when edge slew load} {
    set found {}
    set plain {}
    foreach timing [newt::liberty::timings [newt::liberty::pin [newt::liberty::cell $library $cell] $output] $input] {
        set condition [newt::liberty::attribute $timing when ""]
        if {$condition eq $when} {
            lappend found $timing
        } elseif {$condition eq ""} {
            lappend plain $timing
        }
    }

    # A cell with one sensitising state has only the unconditional arc
    if {[llength $found] == 0} {
        set found $plain
    }
    if {[llength $found] != 1} {
        error "$cell $output has [llength $found] timing groups from $input for \"$when\""
    }
    return [table_point [lindex $found 0] $edge $slew $load "$cell $output from $input"]
}

proc table_point {timing edge slew load what} {
    set table [newt::liberty::table $timing cell_$edge]
    set row [lsearch -exact -real [dict get $table index_1] $slew]
    set column [lsearch -exact -real [dict get $table index_2] $load]
    if {$row < 0 || $column < 0} {
        error "$what has no table point at $slew ns and $load pF"
    }
    return [lindex [dict get $table values] $row $column]
}

# Deck of one input and side state with the outputs loaded apart. It
# measures the outputs that the state moves.
proc loads_deck {model corner netlist input side loads moved} {
    set settings [newt::ngspice::corner $corner]
    set vdd [dict get $settings vdd]
    set ramp [expr {$::slew / 0.6}]
    set level [expr {$vdd / 2.0}]
    set lines [list "* [dict get $model name], $input with [newt::char::state_label $side], loads $loads"]
    lappend lines {*}[newt::ngspice::model_lines $corner] ".include \"$netlist\""
    lappend lines "vdd VDD 0 $vdd" "vss VSS 0 0"
    lappend lines [format "vin in 0 pwl(0 0 %gn 0 %gn %g %gn %g %gn 0)" \
        $::rise_at [expr {$::rise_at + $ramp}] $vdd $::fall_at $vdd [expr {$::fall_at + $ramp}]]
    set nodes {}
    foreach port [dict get $model ports] {
        if {$port eq $input} {
            lappend nodes in
        } elseif {[dict exists $side $port]} {
            lappend nodes [expr {[dict get $side $port] ? "VDD" : "VSS"}]
        } elseif {$port in {VDD VSS}} {
            lappend nodes $port
        } else {
            lappend nodes out_$port
        }
    }
    lappend lines "x1 [join $nodes] [dict get $model name]"
    foreach {output farads} $loads {
        lappend lines "c_$output out_$output 0 ${farads}p"
    }
    lappend lines ".option method=gear reltol=1e-4" ".control" "tran 1p ${::stop_at}n 0 5p"
    set names {}
    foreach {edge at} [list rise $::rise_at fall $::fall_at] {
        lappend lines "meas tran in_$edge when v(in)=$level $edge=1"
        lappend names in_$edge
    }
    foreach output $moved {
        foreach count {1 2} {
            lappend lines "meas tran out_${output}_$count when v(out_$output)=$level cross=$count"
            lappend names out_${output}_$count
        }
        foreach {name at} [list before $::rise_at middle $::fall_at end $::stop_at] {
            lappend lines "meas tran level_${output}_$name find v(out_$output) at=[expr {$at - 0.01}]n"
            lappend names level_${output}_$name
        }
    }
    lappend lines "print [join $names]" "quit" ".endc" ".end"
    return [list "[join $lines \n]\n" $names]
}

# Delays of one deck's output, in ns, by output and input edge. Each output
# must cross once after each input edge and sit on its rails between them.
proc read_delays {output names sense vdd} {
    set values [newt::ngspice::print_values $output $names]
    set delays {}
    foreach pin [dict keys $sense] {
        set start [expr {[dict get $sense $pin] eq "positive_unate" ? 0 : 1}]
        set levels [list $start [expr {1 - $start}] $start]
        foreach name {before middle end} expected $levels {
            if {![newt::ngspice::full_swing [dict get $values level_${pin}_$name] $expected $vdd]} {
                error "$pin is at [dict get $values level_${pin}_$name] V $name, not at its level $expected"
            }
        }
        set first [dict get $values out_${pin}_1]
        set second [dict get $values out_${pin}_2]
        set rise_in [dict get $values in_rise]
        set fall_in [dict get $values in_fall]
        if {$first < $rise_in || $first > $fall_in || $second < $fall_in} {
            error "$pin crosses at $first s and $second s, not once after each input edge"
        }
        dict set delays $pin rise [expr {($first - $rise_in) * 1e9}]
        dict set delays $pin fall [expr {($second - $fall_in) * 1e9}]
    }
    return $delays
}

# Plan, run and judge every case of the listed cells
proc cell_cases {} {
    set jobs {}
    set plan {}
    foreach {corner library_name} $::corners {
        set library [newt::liberty::read [file join $::root build lib $library_name.lib]]
        foreach name $::cells {
            set model [newt::char::cell_model [newt::synth::read_cell [file join $::root cells $name cell.tcl]]]
            set outputs [dict get $model outputs]
            if {[llength $outputs] != 2} {
                error "$name has outputs {$outputs}, not two"
            }
            set netlist [file join $::root build extracted $name.spice]
            if {![file readable $netlist]} {
                error "extracted netlist $netlist is missing"
            }
            lassign $outputs first second
            foreach unit [newt::char::units $model] {
                set sense [dict get $unit outputs]
                if {[llength $sense] == 0} {
                    continue
                }
                foreach loads [list [list $first $::light $second $::heavy] [list $first $::heavy $second $::light]] {
                    set folder [file join $::work $corner $name [dict get $unit input][join [dict values [dict get $unit side]] ""]_[join [dict values $loads] _]]
                    lassign [loads_deck $model $corner $netlist [dict get $unit input] [dict get $unit side] $loads [dict keys $sense]] deck names
                    lappend jobs $folder $deck
                    lappend plan [dict create corner $corner library $library cell $name unit $unit loads $loads names $names]
                }
            }
        }
    }
    set outputs [newt::ngspice::run_batch $jobs]

    set cases {}
    foreach entry $plan output $outputs {
        dict with entry {}
        set vdd [dict get [newt::ngspice::corner $corner] vdd]
        set sense [dict get $unit outputs]
        set delays [read_delays $output $names $sense $vdd]
        set when [newt::char::when [dict get $unit side]]
        foreach pin [dict keys $sense] {
            set farads [dict get $loads $pin]
            foreach input_edge {rise fall} {
                set edge [newt::char::output_edge [dict get $sense $pin] $input_edge]
                set liberty [liberty_delay $library $cell $pin [dict get $unit input] $when $edge $::slew $farads]
                lappend cases [dict create corner $corner cell $cell input [dict get $unit input] when $when \
                    input_edge $input_edge output $pin edge $edge loads $loads \
                    simulated [dict get $delays $pin $input_edge] liberty $liberty]
            }
        }
    }
    return $cases
}

# Flip-flop deck
# RESET_B releases at once, D is high for the first rising CLK, which
# clocks in 1, and low for the second, which clocks in 0. Each edge has ten
# ns to settle.
set flop_clock {2.0 12.0 22.0 32.0}
set flop_data_fall 14.0

proc flop_deck {corner netlist loads} {
    set settings [newt::ngspice::corner $corner]
    set vdd [dict get $settings vdd]
    set ramp [expr {$::slew / 0.6}]
    set level [expr {$vdd / 2.0}]
    lassign $::flop_clock first down second stop
    set lines [list "* newt_dfrbp_1, CLK to Q and Q_N, loads $loads"]
    lappend lines {*}[newt::ngspice::model_lines $corner] ".include \"$netlist\""
    lappend lines "vdd VDD 0 $vdd" "vss VSS 0 0"
    lappend lines "vreset reset 0 pwl(0 0 0.1n 0 [expr {0.1 + $ramp}]n $vdd)"
    lappend lines [format "vd d 0 pwl(0 %g %gn %g %gn 0)" $vdd $::flop_data_fall $vdd [expr {$::flop_data_fall + $ramp}]]
    lappend lines [format "vclk clk 0 pwl(0 0 %gn 0 %gn %g %gn %g %gn 0 %gn 0 %gn %g)" \
        $first [expr {$first + $ramp}] $vdd $down $vdd [expr {$down + $ramp}] \
        $second [expr {$second + $ramp}] $vdd]
    lappend lines "x1 clk d reset out_Q out_Q_N VDD VSS newt_dfrbp_1"
    foreach {output farads} $loads {
        lappend lines "c_$output out_$output 0 ${farads}p"
    }
    lappend lines ".option method=gear reltol=1e-4" ".control" "tran 1p ${stop}n 0 5p"
    set names {in_rise in_fall}
    lappend lines "meas tran in_rise when v(clk)=$level rise=1" "meas tran in_fall when v(clk)=$level rise=2"
    foreach output {Q Q_N} {
        foreach count {1 2} {
            lappend lines "meas tran out_${output}_$count when v(out_$output)=$level cross=$count"
            lappend names out_${output}_$count
        }
        foreach {name at} [list before $first middle $second end $stop] {
            lappend lines "meas tran level_${output}_$name find v(out_$output) at=[expr {$at - 0.01}]n"
            lappend names level_${output}_$name
        }
    }
    lappend lines "print [join $names]" "quit" ".endc" ".end"
    return [list "[join $lines \n]\n" $names]
}

# Liberty delay of CLK to an output at an index point
proc flop_liberty_delay {library output edge slew load} {
    set found {}
    foreach timing [newt::liberty::timings [newt::liberty::pin [newt::liberty::cell $library newt_dfrbp_1] $output] CLK] {
        if {[newt::liberty::attribute $timing timing_type ""] eq "rising_edge"} {
            lappend found $timing
        }
    }
    if {[llength $found] != 1} {
        error "newt_dfrbp_1 $output has [llength $found] rising_edge groups from CLK"
    }
    return [table_point [lindex $found 0] $edge $slew $load "newt_dfrbp_1 $output from CLK"]
}

# The rising CLK that clocks in 1 raises Q and lowers Q_N, and the one that
# clocks in 0 does the opposite, so Q reads as positive and Q_N as negative.
proc flop_cases {} {
    set netlist [file join $::root build extracted newt_dfrbp_1.spice]
    if {![file readable $netlist]} {
        error "extracted netlist $netlist is missing"
    }
    set jobs {}
    set plan {}
    foreach {corner library_name} $::corners {
        set library [newt::liberty::read [file join $::root build lib $library_name.lib]]
        foreach loads [list [list Q $::light Q_N $::heavy] [list Q $::heavy Q_N $::light]] {
            lassign [flop_deck $corner $netlist $loads] deck names
            lappend jobs [file join $::work $corner newt_dfrbp_1 [join [dict values $loads] _]] $deck
            lappend plan [dict create corner $corner library $library loads $loads names $names]
        }
    }
    set outputs [newt::ngspice::run_batch $jobs]

    set cases {}
    set sense {Q positive_unate Q_N negative_unate}
    foreach entry $plan output $outputs {
        dict with entry {}
        set vdd [dict get [newt::ngspice::corner $corner] vdd]
        set delays [read_delays $output $names $sense $vdd]
        foreach pin {Q Q_N} {
            foreach input_edge {rise fall} {
                set edge [newt::char::output_edge [dict get $sense $pin] $input_edge]
                set liberty [flop_liberty_delay $library $pin $edge $::slew [dict get $loads $pin]]
                lappend cases [dict create corner $corner cell newt_dfrbp_1 input CLK when \
                    [expr {$input_edge eq "rise" ? "D" : "!D"}] input_edge rise output $pin edge $edge \
                    loads $loads simulated [dict get $delays $pin $input_edge] liberty $liberty]
            }
        }
    }
    return $cases
}

proc case_text {case} {
    dict with case {}
    return [format "%s %s %s %s to %s %s (%s), loads %s: %.1f ps simulated, %.1f ps in the Liberty" \
        $corner $cell $input $input_edge $output $edge $when $loads [expr {$simulated * 1000}] [expr {$liberty * 1000}]]
}

# Rule

test loads-1.1 "a delay just inside 5 % agrees and one just past it does not" -body {
    list [agrees 1.0495 1.0] [agrees 1.0505 1.0] [agrees 0.9505 1.0] [agrees 0.9495 1.0]
} -result {1 0 1 0}

test loads-1.2 "below 40 ps the 2 ps allowance holds, just inside and just past" -body {
    list [agrees 0.0219 0.020] [agrees 0.0221 0.020] [agrees 0.0181 0.020] [agrees 0.0179 0.020]
} -result {1 0 1 0}

test loads-1.3 "the worst case is found in either order" -body {
    set small [dict create name small simulated 1.01 liberty 1.0]
    set large [dict create name large simulated 1.30 liberty 1.0]
    list [dict get [worst [list $small $large]] name] [dict get [worst [list $large $small]] name]
} -result {large large}

test loads-1.4 "a missing or garbled delay fails" -body {
    list [catch {agrees "" 1.0}] [catch {agrees 1.0 n/a}] [catch {worst {}}]
} -result {1 1 1}

test loads-1.5 "a deck's output without a crossing, or with an output off its rail, fails" -body {
    set names {in_rise in_fall out_X_1 out_X_2 level_X_before level_X_middle level_X_end}
    set good "in_rise = 1.2e-09\nin_fall = 1.12e-08\nout_X_1 = 1.5e-09\nout_X_2 = 1.16e-08\nlevel_X_before = 0.0\nlevel_X_middle = 1.2\nlevel_X_end = 0.0"
    set sense {X positive_unate}
    set missing [string map {"out_X_2 = 1.16e-08\n" ""} $good]
    set stuck [string map {"level_X_middle = 1.2" "level_X_middle = 0.7"} $good]
    set early [string map {"out_X_1 = 1.5e-09" "out_X_1 = 0.5e-09"} $good]
    list [format %.4f [dict get [read_delays $good $names $sense 1.2] X rise]] \
        [catch {read_delays $missing $names $sense 1.2}] \
        [catch {read_delays $stuck $names $sense 1.2}] \
        [catch {read_delays $early $names $sense 1.2}]
} -result {0.3000 1 1 1}

test loads-1.6 "a Liberty without the cell fails" -body {
    set library [newt::liberty::parse {library (empty) { }}]
    catch {liberty_delay $library newt_and2_1 X A B rise 0.3294 0.001}
} -result 1

# Cells
#
# Each output of each two-output cell is loaded with the table's first load
# while the other carries its last, and the other way round, at the middle
# input slew. The Liberty's value is the table at the output's own load.
proc report_misses {cases} {
    set missed {}
    foreach case $cases {
        if {![agrees [dict get $case simulated] [dict get $case liberty]]} {
            lappend missed $case
        }
    }
    puts "report: [llength $missed] of [llength $cases] cases miss the rule"
    set cells {}
    foreach case $cases {
        dict lappend cells [dict get $case cell] $case
    }
    dict for {cell own} $cells {
        puts "report: nearest the rule [case_text [worst $own]]"
    }
    if {[llength $missed]} {
        puts "report: worst [case_text [worst $missed]]"
    }
    foreach case $missed {
        puts "report: miss [case_text $case]"
    }
    return [llength $missed]
}

test loads-2.1 "each output's delay keeps to its Liberty table at its own load when the other output's load differs" -body {
    report_misses [cell_cases]
} -result 0

test loads-2.2 "CLK to Q and to Q_N of newt_dfrbp_1 keep to their Liberty tables with the outputs loaded apart" -body {
    report_misses [flop_cases]
} -result 0

cleanupTests
