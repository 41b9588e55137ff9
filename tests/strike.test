source [file join [file dirname [info script]] common.tcl]
source [file join $::root benches dice_strike.tcl]

set work [file join $::root build tests strike]
file delete -force $work
file mkdir $work
set env(NEWT_RUN_LOG) [file join $work runs.txt]
set env(NEWT_STAGE) strike-test
newt::ngspice::budget 1

set vdd 1.2
set labels {m1 m2 m3 m4 s1 s2 s3 s4}

# A clock-low case: m1 struck up while the master takes 1 and the slave holds 0
set case {node m1 direction up phase low slave 0 master 1 time mid}
set window {strike 1.0e-9 begin 0.0 end 2.015e-9 capture 1.7e-9 phase_check 2.0e-9 next_check 3.5e-9}

# Synthetic waveform on a 10 ps grid from 0 to 4 ns. Every storage node sits
# at its written level, and Q and the slave's nodes move to the master's bit
# at 2.5 ns, unless a vector is given as time and level corners joined by
# straight lines.
proc corners_at {corners time} {
    if {$time <= [lindex $corners 0]} {
        return [lindex $corners 1]
    }
    foreach {t0 v0} [lrange $corners 0 end-2] {t1 v1} [lrange $corners 2 end] {
        if {$time >= $t0 && $time <= $t1} {
            return [expr {$t1 == $t0 ? $v1 : $v0 + ($v1 - $v0) * ($time - $t0) / ($t1 - $t0)}]
        }
    }
    return [lindex $corners end]
}

proc synthetic {case given} {
    set vdd $::vdd
    set slave [dict get $case slave]
    set master [dict get $case master]
    set defaults [dict create \
        v(q) [list 0 [expr {$slave * $vdd}] 2.5e-9 [expr {$slave * $vdd}] 2.55e-9 [expr {$master * $vdd}]] \
        v(q_n) [list 0 [expr {!$slave * $vdd}] 2.5e-9 [expr {!$slave * $vdd}] 2.55e-9 [expr {!$master * $vdd}]] \
        v(clk) {0 0} v(d) [list 0 [expr {$master * $vdd}]]]
    foreach label $::labels {
        set before [expr {[newt::strike::written $label $case] * $vdd}]
        set after [expr {[newt::strike::settled $label $case] * $vdd}]
        dict set defaults v(xcell.$label) [list 0 $before 2.5e-9 $before 2.55e-9 $after]
    }
    set vectors [dict merge $defaults $given]
    set waveform [dict create time {}]
    for {set step 0} {$step <= 400} {incr step} {
        set time [expr {$step * 1e-11}]
        dict lappend waveform time $time
        dict for {name corners} $vectors {
            dict lappend waveform $name [corners_at $corners $time]
        }
    }
    return $waveform
}

proc verdict_of {given} {
    newt::strike::verdict $::case $::window [synthetic $::case $given] $::vdd
}

proc flipped {given} {
    lindex [verdict_of $given] 0
}

# Flip criterion
test strike-1.1 "a strike that every node and output rides out is no flip" -body {
    verdict_of {v(xcell.m1) {0 1.2 1.0e-9 1.2 1.05e-9 2.1 1.4e-9 1.2}}
} -result {0 {}}

test strike-1.2 "the struck node just past VDD/2 at the end of the phase flips, just inside does not" -body {
    list [flipped {v(xcell.m1) {0 1.2 1.0e-9 1.2 1.05e-9 0.0 2.0e-9 0.599 4e-9 1.2}}] \
        [flipped {v(xcell.m1) {0 1.2 1.0e-9 1.2 1.05e-9 0.0 2.0e-9 0.601 4e-9 1.2}}]
} -result {1 0}

test strike-1.3 "the reason names the node, its voltage and the level written" -body {
    verdict_of {v(xcell.m1) {0 1.2 1.0e-9 1.2 1.05e-9 0.0 2.0e-9 0.599 4e-9 1.2}}
} -result {1 {m1 at 0.599 V at the end of the phase, where 1 is written}}

test strike-1.4 "any node of the struck latch counts, one of the other latch does not" -body {
    list [flipped {v(xcell.m4) {0 0 1.0e-9 0 2.0e-9 0.601 2.2e-9 0}}] \
        [flipped {v(xcell.m4) {0 0 1.0e-9 0 2.0e-9 0.599 2.2e-9 0}}] \
        [flipped {v(xcell.s3) {0 0 1.0e-9 0 2.0e-9 1.2 2.2e-9 0 2.5e-9 0 2.55e-9 1.2}}]
} -result {1 0 0}

test strike-1.5 "a node back on its side by the end of the phase is no flip" -body {
    flipped {v(xcell.m3) {0 1.2 1.0e-9 1.2 1.1e-9 0.0 1.9e-9 0.0 1.99e-9 0.7}}
} -result 0

test strike-1.6 "Q on the wrong side after the next edge flips, just inside does not" -body {
    list [flipped {v(q) {0 0 2.5e-9 0 2.55e-9 0.599}}] [flipped {v(q) {0 0 2.5e-9 0 2.55e-9 0.601}}]
} -result {1 0}

test strike-1.7 "Q_N on the wrong side at the end of the phase flips, just inside does not" -body {
    list [flipped {v(q_n) {0 1.2 1.5e-9 1.2 1.6e-9 0.599 2.5e-9 0.599 2.55e-9 0}}] \
        [flipped {v(q_n) {0 1.2 1.5e-9 1.2 1.6e-9 0.601 2.5e-9 0.601 2.55e-9 0}}]
} -result {1 0}

test strike-1.8 "a glitch on Q between the check times is no flip" -body {
    flipped {v(q) {0 0 1.1e-9 0 1.2e-9 1.2 1.4e-9 0 2.5e-9 0 2.55e-9 1.2}}
} -result 0

test strike-1.9 "every failing check is named, in check order" -body {
    verdict_of {v(q) {0 0 2.5e-9 0 2.55e-9 0.2} v(q_n) {0 1.2 2.5e-9 1.2 2.55e-9 1.0} v(xcell.m2) {0 0 1.5e-9 0 1.6e-9 0.8 2.5e-9 0.8 2.55e-9 0}}
} -result {1 {m2 at 0.800 V at the end of the phase, where 0 is written, Q at 0.200 V after the next clock edge, where 1 is written, Q_N at 1.000 V after the next clock edge, where 0 is written}}

test strike-1.13 "a strike at the edge less the setup time is read after the next edge, not at the end of its phase" -body {
    set late [dict replace $case time setup]
    set disturbed {v(xcell.m1) {0 1.2 1.0e-9 1.2 1.05e-9 0.0 2.0e-9 0.2 2.5e-9 1.2}}
    set lost {v(xcell.m1) {0 1.2 1.0e-9 1.2 1.05e-9 0.0 4e-9 0.0}}
    list [newt::strike::verdict $late $window [synthetic $late $disturbed] $vdd] \
        [newt::strike::verdict $late $window [synthetic $late $lost] $vdd]
} -result {{0 {}} {1 {m1 at 0.000 V after the next clock edge, where 1 is written}}}

test strike-1.14 "after the next edge a node of the other latch counts, just past VDD/2 and not just inside" -body {
    list [flipped {v(xcell.s3) {0 1.2 2.5e-9 1.2 2.55e-9 0.599}}] [flipped {v(xcell.s3) {0 1.2 2.5e-9 1.2 2.55e-9 0.601}}]
} -result {1 0}

test strike-1.10 "a clock-high case reads the master's bit on Q at both check times" -body {
    set high {node s2 direction down phase high slave 1 master 1 time mid}
    set steady [synthetic $high {v(q) {0 1.2} v(q_n) {0 0}}]
    set fallen [synthetic $high {v(q) {0 1.2 2.6e-9 1.2 2.7e-9 0} v(q_n) {0 0 2.6e-9 0 2.7e-9 1.2}}]
    list [newt::strike::verdict $high $window $steady $vdd] [lindex [newt::strike::verdict $high $window $fallen $vdd] 0]
} -result {{0 {}} 1}

test strike-1.11 "a waveform without a checked vector is refused" -body {
    set waveform [synthetic $case {}]
    dict unset waveform v(xcell.m3)
    newt::strike::verdict $case $window $waveform $vdd
} -returnCodes error -result {the waveform has no v(xcell.m3) to check m3}

test strike-1.12 "a case line holds no figure for signoff, held or flipped" -body {
    set held [dict create flipped 0 reason "" peak 2.1 recovery 3.2e-10 capture 0.1]
    set flip [dict create flipped 1 reason "Q at 0.200 V after the next clock edge, where 1 is written" peak 2.1 recovery "" capture 0.1]
    set lines [list [newt::strike::result_text $case $window $held] [newt::strike::result_text $case $window $flip]]
    list [lmap line $lines {string match "* = *" $line}] [lindex $lines 1]
} -result {{0 0} {m1 up, clock low, slave 0 master 1, mid at 1.000 ns: FLIPPED, peak 2.100 V, Q at 0.200 V after the next clock edge, where 1 is written}}

# Rail excursion
proc excursion_of {corners} {
    set waveform [synthetic $::case [list v(xcell.m1) $corners]]
    lmap value [newt::strike::excursion [dict get $waveform time] [dict get $waveform v(xcell.m1)] 1.0e-9 3.5e-9 $::vdd] {
        format %.3f $value
    }
}

test strike-2.1 "a node 1.999 V above VDD is no error, 2.001 V is" -body {
    list [excursion_of {0 1.2 1.0e-9 1.2 1.05e-9 3.199 1.2e-9 1.2}] \
        [catch {excursion_of {0 1.2 1.0e-9 1.2 1.05e-9 3.201 1.2e-9 1.2}} message] $message
} -result {{1.999 3.199} 1 {the struck node reaches 3.201 V, 2.001 V outside the rails, past the limit of 2.0 V, so junctions that clamp it are missing from the netlist}}

test strike-2.2 "a node 1.999 V below VSS is no error, 2.001 V is" -body {
    list [excursion_of {0 1.2 1.0e-9 1.2 1.05e-9 -1.999 1.2e-9 1.2}] \
        [catch {excursion_of {0 1.2 1.0e-9 1.2 1.05e-9 -2.001 1.2e-9 1.2}}]
} -result {{1.999 -1.999} 1}

test strike-2.3 "the furthest excursion is picked whichever rail it leaves and whichever comes first" -body {
    list [excursion_of {0 1.2 1.0e-9 1.2 1.05e-9 2.7 1.2e-9 1.2 1.5e-9 1.2 1.55e-9 -0.5 1.7e-9 1.2}] \
        [excursion_of {0 1.2 1.0e-9 1.2 1.05e-9 -0.5 1.2e-9 1.2 1.5e-9 1.2 1.55e-9 2.7 1.7e-9 1.2}] \
        [excursion_of {0 1.2 1.0e-9 1.2 1.05e-9 1.7 1.2e-9 1.2 1.5e-9 1.2 1.55e-9 -1.5 1.7e-9 1.2}] \
        [excursion_of {0 1.2 1.0e-9 1.2 1.05e-9 -1.5 1.2e-9 1.2 1.5e-9 1.2 1.55e-9 1.7 1.7e-9 1.2}]
} -result {{1.500 2.700} {1.500 2.700} {1.500 -1.500} {1.500 -1.500}}

test strike-2.4 "an excursion outside the strike's window is not the case's" -body {
    excursion_of {0 1.2 0.5e-9 1.2 0.55e-9 4.0 0.7e-9 1.2}
} -result {0.000 1.200}

test strike-2.5 "judging a case stops at an excursion past the limit" -body {
    newt::strike::judge $case $window [synthetic $case {v(xcell.m1) {0 1.2 1.0e-9 1.2 1.05e-9 3.3 1.2e-9 1.2}}] $vdd
} -returnCodes error -match glob -result {the struck node reaches 3.300 V, 2.100 V outside the rails*}

# Recovery and peak
proc recovery_of {corners} {
    set waveform [synthetic $::case [list v(xcell.m1) $corners]]
    set value [newt::strike::recovery_time [dict get $waveform time] [dict get $waveform v(xcell.m1)] 1.2 1.2 1.0e-9 2.0e-9]
    expr {$value eq "" ? "none" : [format %.1f [expr {$value * 1e12}]]}
}

test strike-3.1 "recovery runs from the strike to the return within 10 % of VDD" -body {
    # back through 1.08 V at 1.3 ns
    recovery_of {0 1.2 1.0e-9 1.2 1.05e-9 2.0 1.2e-9 0.92 1.4e-9 1.24}
} -result 300.0

test strike-3.2 "a node that never leaves the band has recovered at once, one that is out at the end never" -body {
    list [recovery_of {0 1.2 1.0e-9 1.2 1.05e-9 1.3 1.2e-9 1.2}] [recovery_of {0 1.2 1.0e-9 1.2 1.05e-9 0.0 4e-9 0.0}]
} -result {0.0 none}

test strike-3.3 "a node that returns and leaves again has recovered only at its last return" -body {
    recovery_of {0 1.2 1.0e-9 1.2 1.05e-9 2.0 1.1e-9 1.2 1.4e-9 1.2 1.45e-9 0.9 1.5e-9 0.9 1.6e-9 1.2}
} -result 560.0

test strike-3.4 "a node just inside the band at the end has recovered, just outside has not" -body {
    list [recovery_of {0 1.2 1.0e-9 1.2 1.05e-9 0.0 1.95e-9 0.0 2.0e-9 1.081 4e-9 1.2}] \
        [recovery_of {0 1.2 1.0e-9 1.2 1.05e-9 0.0 1.95e-9 0.0 2.0e-9 1.079 4e-9 1.2}]
} -result {1000.0 none}

test strike-3.5 "the peak is the furthest value in the strike's direction, whichever comes first" -body {
    set times {0 1 2 3 4}
    list [newt::strike::extreme $times {0.0 1.5 -0.4 1.2 0.0} 0 4 up] \
        [newt::strike::extreme $times {0.0 -0.4 1.5 1.2 0.0} 0 4 up] \
        [newt::strike::extreme $times {0.0 1.5 -0.4 1.2 0.0} 0 4 down] \
        [newt::strike::extreme $times {0.0 -0.4 1.5 1.2 0.0} 0 4 down]
} -result {1.5 1.5 -0.4 -0.4}

# Cases and timeline
test strike-4.1 "every node is struck both ways in every state, phase and time, in decks of the stated count" -body {
    set mid [newt::strike::cases $labels mid]
    set edge [newt::strike::cases $labels {edge setup}]
    set kinds {}
    foreach entry [concat $mid $edge] {
        dict incr kinds [list [dict get $entry phase] [dict get $entry time]]
    }
    list [llength $mid] [llength $edge] [lsort [dict keys $kinds]] [lsort -unique [dict values $kinds]] \
        [newt::strike::stated_runs [concat [newt::strike::groups $mid] [newt::strike::groups $edge]]]
} -result {96 192 {{high edge} {high mid} {high setup} {low edge} {low mid} {low setup}} {32 64} 26}

test strike-4.2 "a plan of more decks than the stated count is refused" -body {
    newt::strike::stated_runs [lrepeat 27 {}]
} -returnCodes error -result {the bench plans 27 decks a corner against its stated count of 26}

test strike-4.3 "strike times: the middle, the edge less setup and recovery, and the edge less setup" -body {
    set cases {}
    foreach time {mid edge setup edge edge} recovery {"" 0.4e-9 "" "" 2.0e-9} {
        lappend cases [dict create node s3 direction down phase high slave 1 master 1 time $time recovery $recovery]
    }
    set timeline [newt::strike::timeline $cases 1.2 0.03e-9 0.3e-9]
    lmap window [dict get $timeline windows] {
        format %.3f [expr {([dict get $window end] - [dict get $window strike]) * 1e9}]
    }
} -result {1.500 0.700 0.300 0.300 1.500}

test strike-4.4 "each case's inputs hold its state: the slave's bit before the strike phase, the master's in it" -body {
    set cases {}
    foreach phase {low low low low} slave {0 0 1 1} master {0 1 0 1} {
        lappend cases [dict create node m2 direction up phase $phase slave $slave master $master time mid]
    }
    foreach phase {high high} bit {0 1} {
        lappend cases [dict create node s1 direction down phase $phase slave $bit master $bit time mid]
    }
    # The clock and D are read in the phase that writes the master before
    # the strike, at the strike, and in the phase after it.
    set found {}
    foreach group [list [lrange $cases 0 3] [lrange $cases 4 5]] offsets {{-6e-9 0 2.9e-9} {-3e-9 0 2.9e-9}} {
        set timeline [newt::strike::timeline $group 1.2 0.03e-9 0.3e-9]
        set sources [dict get $timeline sources]
        foreach entry $group window [dict get $timeline windows] {
            set at [dict get $window strike]
            set level {}
            foreach name {clk d} {
                set points [dict get $sources $name]
                set times [lmap {time value} $points {set time}]
                set values [lmap {time value} $points {set value}]
                foreach offset $offsets {
                    lappend level [expr {round([newt::char::value_at $times $values [expr {$at + $offset}]] / 1.2)}]
                }
            }
            lappend found $level
        }
    }
    set found
} -result {{0 0 1 0 0 0} {0 0 1 0 1 1} {0 0 1 1 0 0} {0 0 1 1 1 1} {0 1 0 0 0 0} {0 1 0 1 1 1}}

test strike-4.5 "a strike after its phase ends is refused" -body {
    set late {node m1 direction up phase low slave 0 master 0 time setup}
    newt::strike::timeline [list $late] 1.2 0.03e-9 0.01e-9
} -returnCodes error -match glob -result {m1 up, clock low, slave 0 master 0, setup strikes at * s, after its phase ends at * s}

# Inputs
proc signoff_env {netlist script} {
    set header [file join $::work header.spice]
    set fh [open $header w]
    puts $fh "* empty header"
    close $fh
    with_env SIGNOFF_CORNER tt {
        with_env SIGNOFF_VDD 1.2 {
            with_env SIGNOFF_TEMP 25 {
                with_env SIGNOFF_HEADER $header {
                    with_env SIGNOFF_NETLIST $netlist {
                        with_env SIGNOFF_DIR $::work {
                            uplevel 1 $script
                        }
                    }
                }
            }
        }
    }
}

proc read_file {path} {
    set fh [open $path]
    set text [read $fh]
    close $fh
    return $text
}

proc write_file {name text} {
    set path [file join $::work $name]
    set fh [open $path w]
    puts -nonewline $fh $text
    close $fh
    return $path
}

set good_netlist [write_file good.spice [join [list \
    ".subckt newt_dfrbp_1 CLK D RESET_B Q Q_N VDD VSS" \
    {*}[lmap label $labels {string cat "C$label $label VSS 1f"}] \
    ".ends"] \n]]

test strike-5.1 "no netlist from signoff fails" -body {
    list [catch {signoff_env "" {newt::strike::environment}} message] $message \
        [catch {signoff_env [file join $work missing.spice] {newt::strike::environment}} message] $message
} -match glob -result {1 {SIGNOFF_NETLIST is not set; the bench runs under signoff, which sets it} 1 {the netlist file */missing.spice is missing}}

test strike-5.2 "a netlist without the cell or without a storage net fails" -body {
    set other [write_file other.spice ".subckt newt_and2_1 A B X VDD VSS\n.ends\n"]
    set unlabelled [write_file unlabelled.spice [string map {"Cm3 m3 " "Cm3 n17 "} [read_file $good_netlist]]]
    list [catch {newt::strike::netlist_ports $other newt_dfrbp_1 $labels} message] $message \
        [catch {newt::strike::netlist_ports $unlabelled newt_dfrbp_1 $labels} message] $message \
        [newt::strike::netlist_ports $good_netlist newt_dfrbp_1 $labels]
} -match glob -result {1 {netlist */other.spice holds no subcircuit newt_dfrbp_1} 1 {netlist */unlabelled.spice has no net m3, so its storage labels did not survive extraction} {CLK D RESET_B Q Q_N VDD VSS}}

test strike-5.3 "the setup time is read at the middle table point, the longer of rise and fall in either order" -body {
    set library [newt::liberty::read [file join $::root tests cases strike_setup.lib]]
    lmap cell {rise_longer fall_longer} {
        format %.4f [expr {[newt::strike::setup_time $library $cell] * 1e9}]
    }
} -result {0.3300 0.3300}

test strike-5.4 "a Liberty without the setup constraint fails" -body {
    newt::strike::setup_time [newt::liberty::read [file join $::root tests cases strike_setup.lib]] no_setup
} -returnCodes error -match glob -result {*no_setup*}

test strike-5.5 "a garbled waveform line fails the deck" -body {
    set folder [file join $work garbled]
    file mkdir $folder
    set header "time [join [newt::strike::vectors $labels] { }]"
    set row [join [lrepeat 13 0.0] { }]
    set fh [open [file join $folder strike.txt] w]
    puts $fh "$header\n$row\n[string replace $row 0 2 0.x]\n$row"
    close $fh
    newt::strike::judge_deck [dict create folder $folder cases [list $case] windows [list $window] stop 4e-9] $labels $vdd
} -returnCodes error -match glob -result {waveform */strike.txt line 3 holds "0.x", not a number}

test strike-5.6 "a waveform that stops short of the run fails the deck" -body {
    set folder [file join $work short]
    file mkdir $folder
    set waveform [synthetic $case {}]
    set names [newt::strike::vectors $labels]
    set fh [open [file join $folder strike.txt] w]
    puts $fh "time [join $names { }]"
    foreach index {0 1 2 3} {
        puts $fh [join [lmap name [linsert $names 0 time] {lindex [dict get $waveform $name] $index}] { }]
    }
    close $fh
    newt::strike::judge_deck [dict create folder $folder cases [list $case] windows [list $window] stop 4e-9] $labels $vdd
} -returnCodes error -match glob -result {*strike.txt ends at 3e-11 s, before the run's stop time 4e-9 s}

test strike-5.7 "an ngspice failure stops the bench with no figure" -body {
    # Capacitors to a model that does not exist make every deck fail
    set broken [write_file broken.spice [string map {" 1f" " nomodel"} [read_file $good_netlist]]]
    set folder [file join $work broken_run]
    file mkdir $folder
    signoff_env $broken {
        with_env SIGNOFF_DIR $folder {
            with_env NEWT_RUN_LOG "" {
                set status [catch {exec [info nameofexecutable] [file join $::root benches dice_strike.tcl] 2>@1} output]
            }
        }
    }
    list $status [regexp -line {^\S+ = } $output] [regexp {dice_strike: ngspice failed on } $output]
} -result {1 0 1}

# Charge of one pulse, integrated over a second simulation
test strike-6.1 "one pulse carries 100 fC into the node upward and out of it downward" -body {
    set lines [list "* strike charge" "rnode node 0 1k" "rother other 0 1k" \
        [newt::strike::strike_source iup node up 0.1e-9] \
        [newt::strike::strike_source idown other down 0.1e-9] \
        ".control" "save v(node) v(other) @iup\[current\] @idown\[current\]" "tran 1e-12 3e-9" \
        "meas tran source_up integ @iup\[current\] from=0 to=3e-9" \
        "meas tran source_down integ @idown\[current\] from=0 to=3e-9" \
        "meas tran volts_up integ v(node) from=0 to=3e-9" \
        "meas tran volts_down integ v(other) from=0 to=3e-9" \
        "print source_up source_down volts_up volts_down" quit .endc .end]
    set output [newt::ngspice::run [file join $work charge] "[join $lines \n]\n"]
    set values [newt::ngspice::print_values $output {source_up source_down volts_up volts_down}]

    # By hand, the peak current times the difference of the time constants
    set expected [expr {[newt::strike::peak_current] * ($newt::strike::tau_fall - $newt::strike::tau_rise)}]
    set charges [list [dict get $values source_up] [expr {-[dict get $values source_down]}] \
        [expr {[dict get $values volts_up] / 1e3}] [expr {-[dict get $values volts_down] / 1e3}]]
    puts "report: one pulse carries [join [lmap charge $charges {format %.2f [expr {$charge * 1e15}]}] {, }] fC (source up, source down, resistor up, resistor down), [format %.2f [expr {$expected * 1e15}]] fC by hand"
    list [format %.1f [expr {$expected * 1e15}]] [lmap charge $charges {expr {abs($charge - $expected) < 0.01 * $expected}}]
} -result {100.0 {1 1 1 1}}

cleanupTests
