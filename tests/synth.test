source [file join [file dirname [info script]] common.tcl]
package require newt::synth
package require newt::ngspice

# Run folders and the run log
set work [file join $::root build tests synth]
file delete -force $work
file mkdir $work
# make test names the stage's log; a bare run keeps its own
if {![info exists env(NEWT_RUN_LOG)]} {
    set env(NEWT_RUN_LOG) [file join $work runs.txt]
}
set env(NEWT_STAGE) synth-test
newt::ngspice::budget 4

# Networks under test
set and_net [newt::synth::dvl 0001]
set nand_net [newt::synth::dvl 1110]
set nmos_half_and [dict create table 0001 inputs {A B} branches {
    {type nmos gates A_N source VSS}
    {type nmos gates B_N source VSS}
    {type nmos gates B source A}
}]
set static_nand [dict create table 1110 inputs {A B} branches {
    {type nmos gates {A B} source VSS}
    {type pmos gates A source VDD}
    {type pmos gates B source VDD}
}]

# Truth tables
test synth-1.1 "the AND2 table reads A as the most significant bit" -body {
    newt::synth::parse_table 0001
} -result {table 0001 inputs {A B} values {0 0 0 1}}

test synth-1.2 "one and three inputs" -body {
    list [dict get [newt::synth::parse_table 01] inputs] \
        [dict get [newt::synth::parse_table 00010111] inputs]
} -result {A {A B C}}

test synth-1.3 "an empty table fails" -body {
    newt::synth::parse_table ""
} -returnCodes error -result {truth table is empty}

test synth-1.4 "lengths just past each limit fail" -body {
    set messages {}
    foreach bits {0 000 0000000 000000000} {
        catch {newt::synth::parse_table $bits} message
        lappend messages $message
    }
    join $messages \n
} -result {truth table "0" has 1 entries; expected 2, 4 or 8
truth table "000" has 3 entries; expected 2, 4 or 8
truth table "0000000" has 7 entries; expected 2, 4 or 8
truth table "000000000" has 9 entries; expected 2, 4 or 8}

test synth-1.5 "a character other than 0 and 1 fails" -body {
    set messages {}
    foreach bits {0021 {00 1} x001} {
        catch {newt::synth::parse_table $bits} message
        lappend messages $message
    }
    join $messages \n
} -result {truth table "0021" holds a character other than 0 and 1
truth table "00 1" holds a character other than 0 and 1
truth table "x001" holds a character other than 0 and 1}

# DVL networks
test synth-2.1 "AND2 is two NMOS to VSS and one PMOS passing A" -body {
    list [dict get $and_net branches] [newt::synth::count $and_net]
} -result {{{type nmos gates A_N source VSS} {type nmos gates B_N source VSS} {type pmos gates B_N source A}} {nmos 2 pmos 1 terminations 1}}

test synth-2.2 "NAND2 is two PMOS to VDD and one NMOS passing A_N" -body {
    list [dict get $nand_net branches] [newt::synth::count $nand_net]
} -result {{{type nmos gates B source A_N} {type pmos gates A source VDD} {type pmos gates B source VDD}} {nmos 1 pmos 2 terminations 1}}

# "Differential and pass-transistor CMOS logic for high performance systems",
# Section 3.3, gives the DVL AND/NAND gate built from the faster halves as
# 3 p-transistors and 3 n-transistors.
test synth-2.3 "AND2 and NAND2 together are 3 NMOS and 3 PMOS" -body {
    set and [newt::synth::count $and_net]
    set nand [newt::synth::count $nand_net]
    list [expr {[dict get $and nmos] + [dict get $nand nmos]}] \
        [expr {[dict get $and pmos] + [dict get $nand pmos]}]
} -result {3 3}

test synth-2.4 "transistor counts of every two-input table" -body {
    set counts {}
    for {set code 0} {$code < 16} {incr code} {
        set bits [format %04b $code]
        set count [newt::synth::count [newt::synth::dvl $bits]]
        lappend counts $bits [expr {[dict get $count nmos] + [dict get $count pmos]}]
    }
    set counts
} -result {0000 2 0001 3 0010 3 0011 2 0100 3 0101 2 0110 4 0111 3 1000 3 1001 4 1010 2 1011 3 1100 2 1101 3 1110 3 1111 2}

test synth-2.5 "OR2 keeps a lone NMOS half whose weak 1 a PMOS to VDD also drives" -body {
    dict get [newt::synth::dvl 0111] branches
} -result {{type nmos gates B_N source A} {type pmos gates A_N source VDD} {type pmos gates B_N source VDD}}

test synth-2.6 "an unknown cover fails" -body {
    newt::synth::dvl 0001 -cover smallest
} -returnCodes error -result {unknown DVL cover "smallest"; expected largest or split}

test synth-2.7 "the split cover of AND2 is a pull-down for B low and a pass pair for B high" -body {
    dict get [newt::synth::dvl 0001 -cover split] branches
} -result {{type nmos gates B source A} {type nmos gates B_N source VSS} {type pmos gates B_N source A}}

test synth-2.8 "a garbled table fails in the builder" -body {
    newt::synth::dvl 00a1
} -returnCodes error -result {truth table "00a1" holds a character other than 0 and 1}

test synth-2.9 "an unknown option fails" -body {
    newt::synth::dvl 0001 -style dpl
} -returnCodes error -result {newt::synth::dvl: unknown option "-style"; expected -cover}

test synth-2.10 "the cheaper of two costs wins in both orders" -body {
    list \
        [newt::synth::compare_costs {3 1 b} {4 0 a}] [newt::synth::compare_costs {4 0 a} {3 1 b}] \
        [newt::synth::compare_costs {3 2 a} {3 1 b}] [newt::synth::compare_costs {3 1 b} {3 2 a}] \
        [newt::synth::compare_costs {3 1 b} {3 1 a}] [newt::synth::compare_costs {3 1 a} {3 1 b}]
} -result {-1 1 1 -1 1 -1}

# Network check
test synth-3.1 "check rejects opposite values on the output" -body {
    set bad [dict replace $and_net branches [concat [dict get $and_net branches] \
        [list {type pmos gates A_N source VDD}]]]
    newt::synth::check $bad
} -returnCodes error -result {network for table 0001 drives opposite values onto the output at AB=10}

test synth-3.2 "check rejects a floating output" -body {
    newt::synth::check [dict replace $and_net branches {{type pmos gates B_N source A}}]
} -returnCodes error -result {network for table 0001 leaves the output floating at AB=00}

test synth-3.3 "check rejects a level the table does not give" -body {
    newt::synth::check [dict replace $and_net table 0011]
} -returnCodes error -result {network for table 0011 drives 0 at AB=10 where the table gives 1}

test synth-3.4 "check rejects a level driven only weakly" -body {
    newt::synth::check $nmos_half_and
} -returnCodes error -result {network for table 0001 drives 1 only weakly at AB=11}

test synth-3.5 "check accepts the built networks" -body {
    list [newt::synth::check $and_net] [newt::synth::check $nand_net] [newt::synth::check $static_nand]
} -result {{0 0 0 1} {1 1 1 0} {1 1 1 0}}

test synth-3.6 "garbled networks fail and name the fault" -body {
    set messages {}
    foreach net [list \
            {table 0001 inputs {A B}} \
            {table 0001 inputs {A C} branches {}} \
            {table 0001 inputs {A B} branches {{type cmos gates A source VSS}}} \
            {table 0001 inputs {A B} branches {{type nmos gates C source VSS}}} \
            {table 0001 inputs {A B} branches {{type nmos gates {} source VSS}}} \
            {table 0001 inputs {A B} branches {{type nmos gates A source GND}}} \
            {table 0001 inputs {A B} branches {{type nmos gates A}}} \
            {table 0001 inputs} \
        ] {
        catch {newt::synth::check $net} message
        lappend messages $message
    }
    join $messages \n
} -result {network has no "branches" entry
network for table 0001 lists inputs {A C}; the table has {A B}
network for table 0001, branch 0 has type "cmos"; expected nmos or pmos
network for table 0001, branch 0 has gate "C"; expected one of A A_N B B_N
network for table 0001, branch 0 has no gates
network for table 0001, branch 0 has source "GND"; expected VSS, VDD or one of A A_N B B_N
network for table 0001, branch 0 has no "source" entry
network is not a dict: "table 0001 inputs"}

test synth-3.7 "count reads stacks and terminations" -body {
    list [newt::synth::count $nmos_half_and] [newt::synth::count $static_nand]
} -result {{nmos 3 pmos 0 terminations 1} {nmos 2 pmos 2 terminations 0}}

# Netlists
test synth-4.1 "AND2 subcircuit in the kit's device spelling" -body {
    newt::synth::subckt $and_net newt_dvl_and2
} -result {.subckt newt_dvl_and2 X A A_N B_N VDD VSS
XN0 X A_N VSS VSS sg13_lv_nmos w=740.00n l=130.00n ng=1 m=1
XN1 X B_N VSS VSS sg13_lv_nmos w=740.00n l=130.00n ng=1 m=1
XP0 X B_N A VDD sg13_lv_pmos w=1.12u l=130.00n ng=1 m=1
.ends
}

test synth-4.2 "a series stack gets inner nets named after the output" -body {
    newt::synth::subckt $static_nand nand2 -output Y -nmos_w 1.48 -pmos_w 0.84
} -result {.subckt nand2 Y A B VDD VSS
XN0 Y A Y_n1 VSS sg13_lv_nmos w=1.48u l=130.00n ng=1 m=1
XN1 Y_n1 B VSS VSS sg13_lv_nmos w=1.48u l=130.00n ng=1 m=1
XP0 Y A VDD VDD sg13_lv_pmos w=840.00n l=130.00n ng=1 m=1
XP1 Y B VDD VDD sg13_lv_pmos w=840.00n l=130.00n ng=1 m=1
.ends
}

test synth-4.3 "three-input stacks number their inner nets across branches" -body {
    set net [dict create table 00000001 inputs {A B C} branches {
        {type nmos gates {A_N B} source VSS}
        {type pmos gates {B_N C_N} source A}
    }]
    lrange [split [newt::synth::subckt $net and3] \n] 0 4
} -result {{.subckt and3 X A A_N B B_N C_N VDD VSS} {XN0 X A_N X_n1 VSS sg13_lv_nmos w=740.00n l=130.00n ng=1 m=1} {XN1 X_n1 B VSS VSS sg13_lv_nmos w=740.00n l=130.00n ng=1 m=1} {XP0 X B_N X_n2 VDD sg13_lv_pmos w=1.12u l=130.00n ng=1 m=1} {XP1 X_n2 C_N A VDD sg13_lv_pmos w=1.12u l=130.00n ng=1 m=1}}

test synth-4.4 "bad sizes, names and options fail" -body {
    set messages {}
    foreach arguments {
        {and2 -nmos_w 0}
        {and2 -pmos_w wide}
        {and2 -l}
        {and2 -fins 2}
        {and2 -output A_N}
        {{and 2}}
    } {
        catch {newt::synth::subckt $and_net {*}$arguments} message
        lappend messages $message
    }
    join $messages \n
} -result {newt::synth::subckt: -nmos_w "0" is not a positive size in microns
newt::synth::subckt: -pmos_w "wide" is not a positive size in microns
usage: newt::synth::subckt net name ?-output X? ?-nmos_w um? ?-pmos_w um? ?-l um?
newt::synth::subckt: unknown option "-fins"; expected one of -output -nmos_w -pmos_w -l
output name "A_N" is not a plain identifier apart from the inputs and rails
subcircuit name "and 2" is not a plain identifier}

# Runner setup
test synth-5.1 "corners" -body {
    list [newt::ngspice::corner tt] [newt::ngspice::corner ss]
} -result {{name tt models mos_tt vdd 1.2 temp 25} {name ss models mos_ss vdd 1.08 temp 125}}

test synth-5.2 "an unknown corner fails" -body {
    newt::ngspice::corner ff
} -returnCodes error -result {unknown corner "ff"; expected one of tt ss}

test synth-5.3 "model lines load the corner's section of the kit's MOS library" -body {
    list [newt::ngspice::model_lines tt] [newt::ngspice::model_lines ss]
} -result [list \
    [list ".lib [file join $env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice models cornerMOSlv.lib] mos_tt" ".temp 25"] \
    [list ".lib [file join $env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice models cornerMOSlv.lib] mos_ss" ".temp 125"]]

test synth-5.4 "model lines fail on a PDK_ROOT without the kit" -body {
    with_env PDK_ROOT $work {
        newt::ngspice::model_lines tt
    }
} -returnCodes error -match glob -result {kit file */build/tests/synth/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib is missing}

test synth-5.5 "budgets must be counts" -body {
    set messages {}
    foreach count {-1 two 1.5 {}} {
        catch {newt::ngspice::budget $count} message
        lappend messages $message
    }
    join $messages \n
} -result {ngspice budget "-1" is not a count of runs
ngspice budget "two" is not a count of runs
ngspice budget "1.5" is not a count of runs
ngspice budget "" is not a count of runs}

test synth-5.6 "the default run log is under build/runs" -body {
    with_env NEWT_RUN_LOG "" {
        newt::ngspice::run_log
    }
} -result [file join $::root build runs ngspice.txt]

# Runner failures
set quiet_deck "* quiet\nV1 a 0 1\nR1 a 0 1k\n.control\necho threads=\$num_threads\nop\nprint v(a)\n.endc\n.end\n"

test synth-6.1 "a run without PDK_ROOT fails and is not counted" -body {
    set before [newt::ngspice::count]
    set status [with_env PDK_ROOT "" {
        catch {newt::ngspice::run [file join $work no-kit] $quiet_deck} message
    }]
    list $status $message [expr {[newt::ngspice::count] - $before}]
} -match glob -result {1 {cannot run */no-kit/deck.sp: PDK_ROOT is not set; ngspice needs the kit's models and osdi files under it} 0}

test synth-6.2 "a run without ngspice on PATH fails" -setup {
    file mkdir [file join $work empty-bin]
} -body {
    with_env PATH [file join $work empty-bin] {
        array unset ::auto_execs
        try {
            newt::ngspice::run [file join $work no-ngspice] $quiet_deck
        } finally {
            array unset ::auto_execs
        }
    }
} -returnCodes error -match glob -result {ngspice is not on PATH; cannot run */no-ngspice/deck.sp}

test synth-6.3 "a garbled deck fails, naming the deck and quoting the error" -body {
    newt::ngspice::run [file join $work garbled] "* garbled\nV1 a 0 1\nX1 a b nosuchcell\n.control\nop\n.endc\n.end\n"
} -returnCodes error -match glob -result {ngspice failed on */garbled/deck.sp (exit 1):*Error: unknown subckt: x1 a b nosuchcell*}

test synth-6.4 "a print of a missing vector fails although ngspice exits 0" -body {
    newt::ngspice::run [file join $work missing-vector] "* missing\nV1 a 0 1\nR1 a 0 1k\n.control\nop\nprint v(nowhere)\n.endc\n.end\n"
} -returnCodes error -match glob -result {ngspice failed on */missing-vector/deck.sp (exit 0):*nowhere is not available*}

test synth-6.5 "the run folder's .spiceinit sets one thread and loads the kit's osdi models" -body {
    set output [newt::ngspice::run [file join $work threads] $quiet_deck]
    set fh [open [file join $work threads .spiceinit]]
    set lines [split [string trim [read $fh]] \n]
    close $fh
    list [lindex $lines 0] [llength $lines] [string match *psp103.osdi* [lindex $lines 1]] \
        [regexp -line {^threads=1$} $output]
} -result {{set num_threads=1} 5 1 1}

test synth-6.6 "a run past the stage's stated count fails and gives the count" -body {
    with_env NEWT_STAGE synth-budget {
        newt::ngspice::budget 1
        newt::ngspice::run [file join $work budget-1] $quiet_deck
        newt::ngspice::run [file join $work budget-2] $quiet_deck
    }
} -returnCodes error -match glob -result {stage "synth-budget" has run ngspice 1 times against its stated count of 1; */budget-2/deck.sp not run}

test synth-6.7 "a stage without a stated count cannot run" -body {
    with_env NEWT_STAGE synth-unstated {
        newt::ngspice::run [file join $work unstated] $quiet_deck
    }
} -returnCodes error -result {stage "synth-unstated" has no stated ngspice count; call newt::ngspice::budget first}

test synth-6.8 "each run appends its stage to the log" -body {
    set before [newt::ngspice::count]
    newt::ngspice::run [file join $work counted] $quiet_deck
    set fh [open $env(NEWT_RUN_LOG)]
    set last [lindex [split [string trim [read $fh]] \n] end]
    close $fh
    list [expr {[newt::ngspice::count] - $before}] $last
} -result {1 synth-test}

# Reading levels
test synth-7.1 "printed values are read by name" -body {
    newt::ngspice::print_values "junk\nv(x) = 1.200000e+00\nand2_3              =  9.8e-08\n" {v(x) and2_3}
} -result {v(x) 1.200000e+00 and2_3 9.8e-08}

test synth-7.2 "a missing or garbled printed value fails" -body {
    set messages {}
    foreach output {"v(y) = 1.2\n" "v(x) = nan-ish\n"} {
        catch {newt::ngspice::print_values $output v(x)} message
        lappend messages $message
    }
    join $messages \n
} -result {ngspice output has no printed value for v(x)
ngspice printed "nan-ish" for v(x), not a number}

test synth-7.3 "full swing is within 10 % of a rail, tested just past each limit" -body {
    list \
        [newt::ngspice::full_swing 1.081 1 1.2] [newt::ngspice::full_swing 1.079 1 1.2] \
        [newt::ngspice::full_swing 1.319 1 1.2] [newt::ngspice::full_swing 1.321 1 1.2] \
        [newt::ngspice::full_swing 0.119 0 1.2] [newt::ngspice::full_swing 0.121 0 1.2] \
        [newt::ngspice::full_swing -0.119 0 1.2] [newt::ngspice::full_swing -0.121 0 1.2] \
        [newt::ngspice::full_swing 0.973 1 1.08] [newt::ngspice::full_swing 0.971 1 1.08]
} -result {1 0 1 0 1 0 1 0 1 0}

test synth-7.4 "garbled level arguments fail" -body {
    set messages {}
    foreach arguments {{high 1 1.2} {1.2 2 1.2} {1.2 1 0} {1.2 1 -}} {
        catch {newt::ngspice::full_swing {*}$arguments} message
        lappend messages $message
    }
    join $messages \n
} -result {level "high" is not a voltage
expected level "2" is not 0 or 1
supply "0" is not a positive voltage
supply "-" is not a positive voltage}

# Split cover
test synth-8.1 "the paper's example splits on C with one NMOS qualifier shared by two pull-downs" -body {
    set net [newt::synth::dvl 01000110 -cover split]
    list [dict get $net branches] [newt::synth::count $net]
} -result {{{type nmos gates C source B_N} {type nmos gates {C_N {A_N B_N}} source VSS} {type pmos gates {C B_N} source A} {type pmos gates C_N source B_N}} {nmos 4 pmos 3 terminations 3}}

test synth-8.2 "a function that ignores C splits into the two-input network without C" -body {
    list [dict get [newt::synth::dvl 00000011 -cover split] branches] \
        [dict get [newt::synth::dvl 00000011 -cover largest] branches]
} -result {{{type nmos gates A_N source VSS} {type nmos gates B_N source VSS} {type pmos gates B_N source A}} {{type nmos gates A_N source VSS} {type nmos gates B_N source VSS} {type pmos gates B_N source A}}}

test synth-8.3 "constants and single literals in both covers" -body {
    set rows {}
    foreach table {0000 1111 0011 1010 01} {
        foreach cover {largest split} {
            lappend rows "$table $cover: [dict get [newt::synth::dvl $table -cover $cover] branches]"
        }
    }
    join $rows \n
} -result {0000 largest: {type nmos gates A source VSS} {type nmos gates A_N source VSS}
0000 split: {type nmos gates A source VSS} {type nmos gates A_N source VSS}
1111 largest: {type pmos gates A source VDD} {type pmos gates A_N source VDD}
1111 split: {type pmos gates A source VDD} {type pmos gates A_N source VDD}
0011 largest: {type nmos gates A_N source VSS} {type pmos gates A_N source VDD}
0011 split: {type nmos gates A_N source VSS} {type pmos gates A_N source VDD}
1010 largest: {type nmos gates B source VSS} {type pmos gates B source VDD}
1010 split: {type nmos gates B source VSS} {type pmos gates B source VDD}
01 largest: {type nmos gates A_N source VSS} {type pmos gates A_N source VDD}
01 split: {type nmos gates A_N source VSS} {type pmos gates A_N source VDD}}

# DPL, CPL and static CMOS
test synth-9.1 "DPL XOR2 covers each vector twice with even loads on A, A_N, B and B_N" -body {
    set net [newt::synth::build 0110 -style dpl]
    lassign [newt::synth::literal_loads [dict get $net branches] {A B}] gates sources
    list [dict get $net branches] $gates $sources
} -result {{{type nmos gates B_N source A} {type nmos gates B source A_N} {type pmos gates A source B} {type pmos gates A_N source B_N}} {1 1 1 1} {1 1 1 1}}

test synth-9.5 "DPL options of XOR2 are the four pairs of cheapest covers, the even loads first, each one checked" -body {
    set options [newt::synth::dpl_options 0110]
    set spreads [lmap net $options {
        lassign [newt::synth::literal_loads [dict get $net branches] {A B}] gates sources
        newt::synth::load_spread [list $gates $sources] {{0 0 0 0} {0 0 0 0}}
    }]
    list [llength $options] $spreads [expr {[lindex $options 0] eq [newt::synth::build 0110 -style dpl]}] \
        [lsort -unique [lmap net $options {dict get $net style}]]
} -result {4 {0 0 4 4} 1 dpl}

test synth-9.2 "a DPL network with a vector that no PMOS branch conducts is refused" -body {
    newt::synth::network dpl 0110 {
        {type nmos gates A source B_N} {type nmos gates A_N source B} {type pmos gates B_N source A_N}
    }
} -returnCodes error -result {DPL network for table 0110 conducts through no PMOS branch at AB=00}

test synth-9.3 "CPL AND2 drives NAND onto its pass node, NMOS only, and counts its inverter" -body {
    set net [newt::synth::build 0001 -style cpl]
    list [dict get $net branches] [newt::synth::count $net] \
        [lrange [split [newt::synth::subckt $net cpl_and2] \n] 0 4]
} -result {{{type nmos gates A_N source A_N} {type nmos gates A source B_N}} {nmos 3 pmos 1 terminations 2} {{.subckt cpl_and2 X A A_N B_N VDD VSS} {XN0 X_pass A_N A_N VSS sg13_lv_nmos w=740.00n l=130.00n ng=1 m=1} {XN1 X_pass A B_N VSS sg13_lv_nmos w=740.00n l=130.00n ng=1 m=1} {XN2 X X_pass VSS VSS sg13_lv_nmos w=740.00n l=130.00n ng=1 m=1} {XP0 X X_pass VDD VDD sg13_lv_pmos w=1.12u l=130.00n ng=1 m=1}}}

test synth-9.4 "CPL refuses a PMOS branch and a pass node at the output's own level" -body {
    set messages {}
    foreach branches {
        {{type pmos gates A source B_N} {type nmos gates A_N source A_N}}
        {{type nmos gates A source B} {type nmos gates A_N source A}}
    } {
        catch {newt::synth::network cpl 0001 $branches} message
        lappend messages $message
    }
    join $messages \n
} -result {network for table 0001, branch 1 is pmos; a CPL pass network is NMOS only
network for table 0001 drives 0 onto its pass node at AB=00, where the output inverter needs 1}

test synth-9.5 "static CMOS NAND2 is a series pull-down and a parallel pull-up" -body {
    dict get [newt::synth::build 1110 -style cmos] branches
} -result {{type nmos gates {A B} source VSS} {type pmos gates {{A B}} source VDD}}

# Hand count of the paper's example F = B'C + ABC' in static CMOS: the
# pull-up has a PMOS stack for each cube, 2 + 3 devices, and the pull-down is
# the series of the two parallel groups (B, C') and (A', B', C), 5 devices.
# All 10 gates take input signals and no source does, and the output meets
# the 2 pull-up stacks and the 2 devices of the group at the output.
test synth-9.6 "the static CMOS example by hand: 10 transistors, 10 gates, 0 sources, 4 on the output" -body {
    set net [newt::synth::build 01000110 -style cmos]
    list [dict get $net branches] [newt::synth::figures $net]
} -result {{{type nmos gates {{B C_N} {A_N B_N C}} source VSS} {type pmos gates {A_N B_N C} source VDD} {type pmos gates {B C_N} source VDD}} {transistors 10 gates 10 sources 0 output 4 signals {A_N B B_N C C_N}}}

test synth-9.7 "constants in static CMOS are ties to the rail" -body {
    list [dict get [newt::synth::build 0000 -style cmos] branches] \
        [dict get [newt::synth::build 11111111 -style cmos] branches]
} -result {{{type nmos gates A source VSS} {type nmos gates A_N source VSS}} {{type pmos gates A source VDD} {type pmos gates A_N source VDD}}}

# Complementarity and duality
test synth-10.1 "the complement of DVL AND2 is DVL NAND2 and its dual is DVL OR2" -body {
    set and [newt::synth::dvl 0001]
    list [expr {[newt::synth::complement $and] eq [newt::synth::dvl 1110]}] \
        [expr {[newt::synth::dual $and] eq [newt::synth::dvl 0111]}]
} -result {1 1}

test synth-10.2 "complement and dual twice give back every 2-input network of every style" -body {
    set wrong {}
    for {set code 0} {$code < 16} {incr code} {
        set table [format %04b $code]
        foreach options {{-style dvl} {-style dvl -cover split} {-style dpl} {-style cmos} {-style cpl}} {
            set net [newt::synth::build $table {*}$options]
            foreach operation {complement dual} {
                set twice [newt::synth::$operation [newt::synth::$operation $net]]
                if {$twice ne $net} {
                    lappend wrong "$table $options $operation"
                }
            }
        }
    }
    set wrong
} -result {}

test synth-10.3 "the dual of a 3-input table inverts it read backwards" -body {
    list [dict get [newt::synth::dual [newt::synth::dvl 01000110]] table] \
        [dict get [newt::synth::dual [newt::synth::build 00000001 -style dpl]] table] \
        [dict get [newt::synth::complement [newt::synth::build 00000001 -style cpl]] table]
} -result {10011101 01111111 11111110}

test synth-10.4 "DPL keeps its device types under both operations, DVL exchanges them" -body {
    set dpl [newt::synth::build 0001 -style dpl]
    set dvl [newt::synth::dvl 0001]
    list [lmap branch [dict get [newt::synth::complement $dpl] branches] {dict get $branch type}] \
        [lmap branch [dict get [newt::synth::dual $dpl] branches] {dict get $branch type}] \
        [lmap branch [dict get [newt::synth::complement $dvl] branches] {dict get $branch type}]
} -result {{nmos nmos pmos pmos} {nmos nmos pmos pmos} {nmos pmos pmos}}

# Builder
test synth-11.1 "the builder refuses a network that drives opposite values" -body {
    newt::synth::network dvl 0001 {
        {type nmos gates A_N source VSS} {type nmos gates B_N source VSS}
        {type pmos gates B_N source A} {type pmos gates A_N source VDD}
    }
} -returnCodes error -result {network for table 0001 drives opposite values onto the output at AB=10}

test synth-11.2 "garbled tables, wrong lengths, unknown styles, covers and options fail clearly" -body {
    set messages {}
    foreach arguments {
        {01x0}
        {00000}
        {000000000}
        {0001 -style ptl}
        {0001 -cover widest}
        {0001 -style dpl -cover split}
        {0001 -balance on}
        {0001 -style}
    } {
        catch {newt::synth::build {*}$arguments} message
        lappend messages $message
    }
    catch {newt::synth::network ptl 0001 {}} message
    lappend messages $message
    join $messages \n
} -result {truth table "01x0" holds a character other than 0 and 1
truth table "00000" has 5 entries; expected 2, 4 or 8
truth table "000000000" has 9 entries; expected 2, 4 or 8
unknown style "ptl"; expected one of dvl dpl cmos cpl
unknown DVL cover "widest"; expected largest or split
a cover is chosen for DVL only; style dpl takes no -cover
newt::synth::build: unknown option "-balance"; expected -style or -cover
usage: newt::synth::build table ?-style dvl|dpl|cmos|cpl? ?-cover largest|split?
unknown style "ptl"; expected one of dvl dpl cmos cpl}

test synth-11.3 "stages that are empty or repeat a gate fail" -body {
    set messages {}
    foreach gates {{A {}} {{A A}}} {
        catch {newt::synth::check [dict create table 0001 inputs {A B} \
            branches [list [dict create type nmos gates $gates source VSS]]]} message
        lappend messages $message
    }
    join $messages \n
} -result {network for table 0001, branch 0 has an empty stage
network for table 0001, branch 0 repeats a gate within the stage {A A}}

# Covers and balance
test synth-12.1 "the cheapest cover wins whichever order the candidates come in" -body {
    set candidates {{3 1} {12 1} {15 3} {1 1} {2 1}}
    list [newt::synth::cheapest_covers $candidates 15] \
        [newt::synth::cheapest_covers [lreverse $candidates] 15]
} -result {{{0 1}} {{3 4}}}

test synth-12.2 "ties on size go to fewer candidates, and every tie is kept" -body {
    list [newt::synth::cheapest_covers {{3 1} {12 1} {15 2}} 15] \
        [newt::synth::cheapest_covers {{3 1} {12 1} {5 1} {10 1}} 15]
} -result {2 {{0 1} {2 3}}}

test synth-12.3 "load spread reads the widest gap in both orders" -body {
    list [newt::synth::load_spread {{2 0 1 1} {0 0 0 0}} {{0 0 0 0} {1 1 1 1}}] \
        [newt::synth::load_spread {{0 0 0 0} {1 1 1 1}} {{2 0 1 1} {0 0 0 0}}] \
        [newt::synth::load_spread {{1 3 2 2} {0 1 0 0}} {{0 0 0 0} {0 0 0 0}}]
} -result {2 2 3}

test synth-12.4 "the cheapest option wins in both orders, and no option is an error" -body {
    set options {{{4 1 b} four} {{3 2 z} three} {{3 2 a} first}}
    list [newt::synth::cheapest $options] [newt::synth::cheapest [lreverse $options]] \
        [catch {newt::synth::cheapest {}} message] $message
} -result {first first 1 {no network to choose from}}

# Series-parallel netlists
test synth-13.1 "a shared qualifier writes one device above a parallel stage" -body {
    set net [newt::synth::dvl 01000110 -cover split]
    lrange [split [newt::synth::subckt $net split] \n] 0 8
} -result {{.subckt split X A A_N B_N C C_N VDD VSS} {XN0 X C B_N VSS sg13_lv_nmos w=740.00n l=130.00n ng=1 m=1} {XN1 X C_N X_n1 VSS sg13_lv_nmos w=740.00n l=130.00n ng=1 m=1} {XN2 X_n1 A_N VSS VSS sg13_lv_nmos w=740.00n l=130.00n ng=1 m=1} {XN3 X_n1 B_N VSS VSS sg13_lv_nmos w=740.00n l=130.00n ng=1 m=1} {XP0 X C X_n2 VDD sg13_lv_pmos w=1.12u l=130.00n ng=1 m=1} {XP1 X_n2 B_N A VDD sg13_lv_pmos w=1.12u l=130.00n ng=1 m=1} {XP2 X C_N B_N VDD sg13_lv_pmos w=1.12u l=130.00n ng=1 m=1} .ends}

cleanupTests
