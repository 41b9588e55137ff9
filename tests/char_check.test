source [file join [file dirname [info script]] common.tcl]
package require newt::ngspice
package require newt::liberty
package require newt::char

set work [file join $::root build tests char_check]
file delete -force $work
file mkdir $work
set env(NEWT_RUN_LOG) [file join $work runs.txt]
set env(NEWT_STAGE) char-check
newt::ngspice::budget 8

set liberty [file join $::root build lib newt_tt_1p20V_25C.lib]
set netlist [file join $::root build extracted newt_and2_1.spice]

proc read_file {path} {
    set fh [open $path]
    set text [read $fh]
    close $fh
    return $text
}

# Table entry at one index point of a timing group's table
proc entry {table slew load} {
    set row [lsearch -exact -real [dict get $table index_1] $slew]
    set column [lsearch -exact -real [dict get $table index_2] $load]
    if {$row < 0 || $column < 0} {
        error "the table has no point at slew $slew and load $load"
    }
    return [lindex [dict get $table values] $row $column]
}

proc arc_table {cell output input type} {
    set timings [newt::liberty::timings [newt::liberty::pin $cell $output] $input]
    if {[llength $timings] != 1} {
        error "$output has [llength $timings] timing groups from $input, expected one"
    }
    return [newt::liberty::table [lindex $timings 0] $type]
}

# tests/cases/and2_second_deck.sp is written by hand and measured by
# ngspice's own meas, apart from char/. A rising and a falling output of one
# input edge differ by about a third at this point, so a swapped edge or a
# factor of 2 lies far outside 2 %.
test char-check-1.1 "A to X rising and A to X_N falling at the middle point agree with a hand-written deck" -body {
    set deck [string map [list {$PDK_ROOT} $env(PDK_ROOT) {$NETLIST} $netlist] \
        [read_file [file join $::root tests cases and2_second_deck.sp]]]
    set output [newt::ngspice::run [file join $work hand] $deck]
    set ::hand [newt::ngspice::print_values $output {rise_delay fall_delay capacitance_low capacitance_high}]

    set cell [newt::liberty::cell [newt::liberty::read $liberty] newt_and2_1]
    set rise [entry [arc_table $cell X A cell_rise] 0.3294 0.0648]
    set fall [entry [arc_table $cell X_N A cell_fall] 0.3294 0.0648]
    set apart {}
    foreach {name table seconds} [list rise $rise [dict get $::hand rise_delay] fall $fall [dict get $::hand fall_delay]] {
        set measured [expr {$seconds * 1e9}]
        if {abs($table - $measured) > 0.02 * $measured} {
            lappend apart $name $table $measured
        }
    }
    set apart
} -result {}

# The Liberty's rise capacitance of A is the mean over B low and B high at
# the first table point, which the same deck measures as charge over swing.
test char-check-1.2 "the rising capacitance of A agrees with the charge in the hand-written deck" -body {
    set cell [newt::liberty::cell [newt::liberty::read $liberty] newt_and2_1]
    set table [newt::liberty::attribute [newt::liberty::pin $cell A] rise_capacitance]
    set measured [expr {([dict get $::hand capacitance_low] + [dict get $::hand capacitance_high]) / 2 * 1e12}]
    expr {abs($table - $measured) <= 0.02 * $measured ? "agree" : "table $table pF, hand $measured pF"}
} -result agree

# The timing group of an arc in one side state
proc state_table {cell output input when type} {
    set found {}
    foreach timing [newt::liberty::timings [newt::liberty::pin $cell $output] $input] {
        if {[newt::liberty::attribute $timing when ""] eq $when} {
            lappend found $timing
        }
    }
    if {[llength $found] != 1} {
        error "$output has [llength $found] timing groups from $input when \"$when\", expected one"
    }
    return [newt::liberty::table [lindex $found 0] $type]
}

# tests/cases/mux2_select_deck.sp is written by hand in the same way. With
# A0 low and A1 high, X follows S, and its rise and fall differ by more than
# a tenth here, so a swapped edge lies outside 2 %.
test char-check-2.1 "S to X of newt_mux2_1 with A0 low and A1 high agrees with a hand-written deck on both edges" -body {
    set netlist [file join $::root build extracted newt_mux2_1.spice]
    set deck [string map [list {$PDK_ROOT} $env(PDK_ROOT) {$NETLIST} $netlist] \
        [read_file [file join $::root tests cases mux2_select_deck.sp]]]
    set output [newt::ngspice::run [file join $work mux_select] $deck]
    set hand [newt::ngspice::print_values $output {rise_delay fall_delay}]

    set cell [newt::liberty::cell [newt::liberty::read $liberty] newt_mux2_1]
    set apart {}
    foreach edge {rise fall} {
        set table [entry [state_table $cell X S {!A0&A1} cell_$edge] 0.3294 0.0648]
        set measured [expr {[dict get $hand ${edge}_delay] * 1e9}]
        if {abs($table - $measured) > 0.02 * $measured} {
            lappend apart $edge $table $measured
        }
    }
    list $apart [expr {abs([dict get $hand rise_delay] - [dict get $hand fall_delay]) > 0.1 * [dict get $hand fall_delay]}]
} -result {{} 1}

# The balance of newt_xor2_1's inputs rests on the Liberty's pin
# capacitance, which signoff compares only within a factor of 1.35, so the
# rising capacitance of A and of B is measured a second way as well.
test char-check-3.1 "the rising capacitance of A and of B of newt_xor2_1 agrees with a hand-written deck" -body {
    set netlist [file join $::root build extracted newt_xor2_1.spice]
    set deck [string map [list {$PDK_ROOT} $env(PDK_ROOT) {$NETLIST} $netlist] \
        [read_file [file join $::root tests cases xor2_capacitance_deck.sp]]]
    set output [newt::ngspice::run [file join $work xor_capacitance] $deck]
    set hand [newt::ngspice::print_values $output {capacitance_a capacitance_b}]

    set cell [newt::liberty::cell [newt::liberty::read $liberty] newt_xor2_1]
    set apart {}
    foreach pin {A B} {
        set table [newt::liberty::attribute [newt::liberty::pin $cell $pin] rise_capacitance]
        set measured [expr {[dict get $hand capacitance_[string tolower $pin]] * 1e12}]
        if {abs($table - $measured) > 0.02 * $measured} {
            lappend apart $pin $table $measured
        }
    }
    set apart
} -result {}

# Constraint table entry, rows by the constrained pin's slew and columns by the related pin's
proc constraint_entry {table constrained related} {
    set row [lsearch -exact -real [dict get $table index_1] $constrained]
    set column [lsearch -exact -real [dict get $table index_2] $related]
    if {$row < 0 || $column < 0} {
        error "the table has no point at constrained slew $constrained and related slew $related"
    }
    return [lindex [dict get $table values] $row $column]
}

proc constraint_table {cell pin related type edge} {
    set found {}
    foreach timing [newt::liberty::timings [newt::liberty::pin $cell $pin] $related] {
        if {[newt::liberty::attribute $timing timing_type ""] eq $type} {
            lappend found $timing
        }
    }
    if {[llength $found] != 1} {
        error "$pin has [llength $found] $type groups from $related, expected one"
    }
    return [newt::liberty::table [lindex $found 0] ${edge}_constraint]
}

# tests/cases/dff_setup_deck.sp finds the setup time by its own bisection,
# apart from char/. Both searches end on the passing side, the deck within
# 3.9 ps and the characteriser within 5 ps, so the searches alone differ by
# 5 ps at most and 10 ps leaves as much again for the solvers. At this point
# D falling needs about 70 ps more, the transposed entry is about 580 ps less
# and the neighbouring entries are 90 ps or more away, so a swapped edge, a
# swapped index or a factor of 2 all lie far outside 10 ps.
test char-check-4.1 "the setup time of D rising to CLK of newt_dfrbp_1 with a slow D agrees with a hand-written search" -body {
    set netlist [file join $::root build extracted newt_dfrbp_1.spice]
    set deck [string map [list {$PDK_ROOT} $env(PDK_ROOT) {$NETLIST} $netlist] \
        [read_file [file join $::root tests cases dff_setup_deck.sp]]]
    set output [newt::ngspice::run [file join $work dff_setup] $deck]
    set hand [newt::ngspice::print_values $output {setup_time relaxed_delay}]

    set cell [newt::liberty::cell [newt::liberty::read $liberty] newt_dfrbp_1]
    set table [constraint_entry [constraint_table $cell D CLK setup_rising rise] 2.5074 0.0186]
    set measured [expr {[dict get $hand setup_time] * 1e9}]
    expr {abs($table - $measured) <= 0.010 ? "agree" : "table $table ns, hand $measured ns"}
} -result agree

# Setup of D falling in a flip-flop long out of reset
#
# tests/cases/dff_setup_fall_deck.sp holds RESET_B high from the operating
# point on, as in a cell that has run out of reset for a while, stores a 1
# with a clock edge and lets D fall the given lead before CLK rises. The
# note's must-switch criterion judges the run at the Liberty's setup time
# against the relaxed run beside it.
proc spec_corner {name} {
    newt::char::find_corner [newt::char::spec_corners [file join $::root spec newt.limits.toml]] $name
}

proc setup_fall_deck {corner lead} {
    set netlist [file join $::root build extracted newt_dfrbp_1.spice]
    set vdd [dict get $corner vdd]
    string map [list {$PDK_ROOT} $::env(PDK_ROOT) {$NETLIST} $netlist {$MODELS} mos_[dict get $corner process] \
        {$TEMP} [dict get $corner temp] {$VDD} $vdd {$HALF} [expr {$vdd / 2.0}] {$LEAD} $lead] \
        [read_file [file join $::root tests cases dff_setup_fall_deck.sp]]
}

proc setup_fall_verdict {relaxed probe vdd} {
    foreach {name run} [list relaxed $relaxed probe $probe] {
        foreach field {delay q_stored q_end q_n_end} {
            if {![dict exists $run $field] || ![string is double -strict [dict get $run $field]]} {
                error "the $name run has no $field"
            }
        }
        if {[dict get $run q_stored] < 0.9 * $vdd} {
            error "the $name run holds Q at [dict get $run q_stored] V before the edge, not the stored 1"
        }
    }
    if {[dict get $relaxed q_end] > 0.1 * $vdd || [dict get $relaxed q_n_end] < 0.9 * $vdd} {
        error "the relaxed run does not capture 0"
    }
    set limit [expr {1.1 * [dict get $relaxed delay]}]
    if {[dict get $probe delay] > $limit} {
        return [format "Q falls %.1f ps after CLK, past %.1f ps" [expr {[dict get $probe delay] * 1e12}] [expr {$limit * 1e12}]]
    }
    if {[dict get $probe q_end] > 0.1 * $vdd} {
        return "Q ends at [dict get $probe q_end] V"
    }
    if {[dict get $probe q_n_end] < 0.9 * $vdd} {
        return "Q_N ends at [dict get $probe q_n_end] V"
    }
    return passes
}

proc setup_fall_probe {name liberty_file} {
    set corner [spec_corner $name]
    set cell [newt::liberty::cell [newt::liberty::read $liberty_file] newt_dfrbp_1]
    set setup [constraint_entry [constraint_table $cell D CLK setup_rising fall] 0.0186 2.5074]
    set runs {}
    foreach {run lead} [list relaxed 5.21e-9 probe [expr {$setup * 1e-9}]] {
        set output [newt::ngspice::run [file join $::work setup_fall_[dict get $corner name]_$run] [setup_fall_deck $corner $lead]]
        dict set runs $run [newt::ngspice::print_values $output {delay q_stored q_end q_n_end}]
    }
    setup_fall_verdict [dict get $runs relaxed] [dict get $runs probe] [dict get $corner vdd]
}

test char-check-5.1 "setup of D falling at D slew 0.0186 ns and CLK slew 2.5074 ns holds at tt long out of reset" -body {
    setup_fall_probe tt $liberty
} -result passes

test char-check-5.2 "setup of D falling at D slew 0.0186 ns and CLK slew 2.5074 ns holds at ss long out of reset" -body {
    setup_fall_probe ss [file join $::root build lib newt_ss_1p08V_125C.lib]
} -result passes

# Verdict cases: a relaxed fall of 1000 ps allows 1100 ps
test char-check-5.3 "the verdict of the setup probe" -body {
    set relaxed {delay 1.0e-9 q_stored 1.2 q_end 0.0 q_n_end 1.2}
    set results {}
    foreach {delay q_end q_n_end} {1.099e-9 0.0 1.2 1.101e-9 0.0 1.2 1.0e-9 0.13 1.2 1.0e-9 0.11 1.2 1.0e-9 0.0 1.07 1.0e-9 0.0 1.09 1 1.2 0.0} {
        lappend results [string match passes* [setup_fall_verdict $relaxed [dict create delay $delay q_stored 1.2 q_end $q_end q_n_end $q_n_end] 1.2]]
    }
    foreach broken [list {delay 1.0e-9 q_stored 1.2 q_end 0.0} {delay 1.0e-9 q_stored 0.0 q_end 0.0 q_n_end 1.2} \
            {delay garbled q_stored 1.2 q_end 0.0 q_n_end 1.2}] {
        lappend results [catch {setup_fall_verdict $relaxed $broken 1.2}]
    }
    lappend results [catch {setup_fall_verdict {delay 1 q_stored 1.2 q_end 1.2 q_n_end 0.0} $relaxed 1.2}]
} -result {1 0 0 1 0 1 0 1 1 1 1}

cleanupTests
