source [file join [file dirname [info script]] common.tcl]
source [file join $::root verilog make_verilog.tcl]

set cases [file join $::root tests cases]
set fixtures [file join $::root tests fixtures]
set generator [file join $::root verilog make_verilog.tcl]
set arcs [file join $cases verilog_arcs.lib]
set functions [file join $cases verilog_functions.lib]
set kit_and2 [file join $fixtures sg13g2_stdcell_typ_and2_1.lib]
set work [file join $::root build tests verilog]
file delete -force $work
file mkdir $work

# Script use, from the repository root as make runs it
proc generate {liberty output} {
    set errors [file join $::work stderr.txt]
    set status 0
    set here [pwd]
    cd $::root
    try {
        if {[catch {exec [info nameofexecutable] $::generator {*}[list $liberty $output] 2> $errors} message options]} {
            set code [dict get $options -errorcode]
            if {[lindex $code 0] ne "CHILDSTATUS"} {
                error "verilog/make_verilog.tcl did not run: $message"
            }
            set status [lindex $code 2]
        }
    } finally {
        cd $here
    }
    set fh [open $errors]
    set stderr [string trim [read $fh]]
    close $fh
    return [list $status $stderr]
}

proc slurp {file} {
    set fh [open $file]
    fconfigure $fh -translation binary
    set text [read $fh]
    close $fh
    return $text
}

proc written {liberty} {
    set output [file join $::work [file rootname [file tail $liberty]].v]
    lassign [generate $liberty $output] status stderr
    if {$status != 0} {
        error "make_verilog exited $status: $stderr"
    }
    return [slurp $output]
}

# The body of one module's specify block, one path a line
proc specify_lines {text module} {
    if {![regexp "module $module \\(.*?\\n\\tspecify\\n(.*?)\\n\\tendspecify" $text -> body]} {
        return {}
    }
    return [lmap line [split $body \n] {string trim $line}]
}

# A copy of a case with text replaced everywhere, written to build/tests
proc changed {liberty from to} {
    set text [slurp $liberty]
    if {[string first $from $text] < 0} {
        error "\"$from\" does not occur in [file tail $liberty]"
    }
    set file [file join $::work changed.lib]
    set fh [open $file w]
    fconfigure $fh -translation binary
    puts -nonewline $fh [string map [list $from $to] $text]
    close $fh
    return $file
}

proc refusal {liberty} {
    return [lindex [generate $liberty [file join $::work refused.v]] 1]
}

proc require_icarus {} {
    foreach tool {iverilog vvp} {
        if {[auto_execok $tool] eq ""} {
            error "$tool is not on PATH, so the written Verilog was not compiled or run"
        }
    }
}

# Ports and forms
test verilog-1.1 "ports list the inputs, then the outputs, each in Liberty order" -body {
    set text [written $arcs]
    regexp -all -inline -line {^module .*$} $text
} -result {{module arcs_xor2 (A, B, X);} {module arcs_nand3 (A, B, C, Y);}}

test verilog-1.2 "each timing_sense, with and without when, takes its form" -body {
    set text [written $arcs]
    concat [specify_lines $text arcs_xor2] [specify_lines $text arcs_nand3]
} -result {{(posedge A => (X : A)) = (0.122, 0.222);} {(negedge A => (X : A)) = (0.122, 0.222);} {if (A == 1'b0) (B +=> X) = (1.122, 1.222);} {(A -=> Y) = (2.132, 2.232);} {if (A == 1'b1 && C == 1'b1) (B -=> Y) = (3.122, 3.222);} {ifnone (B -=> Y) = (4.122, 4.222);}}

# The table point is looked up here on its own, so that a wrong index or
# swapped tables in the generator show as a difference.
test verilog-1.3 "every delay is cell_rise then cell_fall at input slew 0.3294 ns and load 0.0648 pF" -body {
    set text [written $arcs]
    set library [newt::liberty::read $arcs]
    set differences {}
    set compared 0
    foreach module {arcs_xor2 arcs_nand3} {
        set cell [newt::liberty::cell $library $module]
        set expected {}
        foreach pin [newt::liberty::groups $cell pin] {
            foreach timing [newt::liberty::timings $pin] {
                set pair {}
                foreach type {cell_rise cell_fall} {
                    set table [newt::liberty::table $timing $type]
                    set row [lsearch -exact -real [dict get $table index_1] 0.3294]
                    set column [lsearch -exact -real [dict get $table index_2] 0.0648]
                    lappend pair [lindex [dict get $table values] $row $column]
                }
                lappend expected $pair
                if {[newt::liberty::attribute $timing timing_sense] eq "non_unate" && ![newt::liberty::has_attribute $timing when]} {
                    lappend expected $pair
                }
            }
        }
        set found [lmap line [specify_lines $text $module] {
            regexp {= \(([^,]+), ([^)]+)\);$} $line -> rise fall
            list $rise $fall
        }]
        if {[llength $found] != [llength $expected]} {
            lappend differences "$module: [llength $found] paths, [llength $expected] expected"
            continue
        }
        foreach have $found want $expected {
            foreach value $have table $want name {rise fall} {
                incr compared
                if {abs($value - $table) > 1e-9} {
                    lappend differences "$module: $name $value where the table gives $table"
                }
            }
        }
    }
    list $compared $differences
} -result {12 {}}

test verilog-1.4 "the kit's sg13g2_and2_1 gives A to X 0.337999 ns rising and 0.295713 ns falling" -body {
    lindex [specify_lines [written $kit_and2] sg13g2_and2_1] 0
} -result {(A +=> X) = (0.337999, 0.295713);}

test verilog-1.5 "an input with no timing group gets no path" -body {
    set paths [specify_lines [written $arcs] arcs_nand3]
    list [llength $paths] [lsearch -all -inline -regexp $paths {\((posedge |negedge )?C [-+]?=>}]
} -result {3 {}}

test verilog-1.6 "a Liberty without the point at 0.3294 ns and 0.0648 pF is refused" -body {
    list [refusal [changed $arcs 0.3294 0.3300]] [refusal [changed $arcs 0.0648 0.0650]]
} -result [list \
    "make_verilog: cell arcs_xor2, pin X, timing group on [file join $work changed.lib] line 25: cell_rise has no point at input slew 0.3294 ns and load 0.0648 pF, where the specify delays are read" \
    "make_verilog: cell arcs_xor2, pin X, timing group on [file join $work changed.lib] line 25: cell_rise has no point at input slew 0.3294 ns and load 0.0648 pF, where the specify delays are read"]

test verilog-1.7 "when conditions take the kit's sdf_cond form" -body {
    lmap text {"!B" "A*!B" "A+B" "!(A*B)" "A^!B" "1"} {
        newt::verilog::condition [newt::liberty::expression $text]
    }
} -result {{B == 1'b0} {A == 1'b1 && B == 1'b0} {A == 1'b1 || B == 1'b1} {!(A == 1'b1 && B == 1'b1)} {(A == 1'b1) ^ (B == 1'b0)} 1'b1}

# Functions
test verilog-2.1 "each Liberty operator becomes a Verilog continuous assign" -body {
    regexp -all -inline -line {^\tassign .*$} [written $functions]
} -result [list \
    "\tassign NOT_BANG = ~A;" \
    "\tassign NOT_QUOTE = ~A;" \
    "\tassign AND_STAR = A & B;" \
    "\tassign AND_AMPERSAND = A & B;" \
    "\tassign AND_SPACE = A & B;" \
    "\tassign OR_PLUS = A | B;" \
    "\tassign OR_BAR = A | B;" \
    "\tassign XOR_CARET = A ^ B;" \
    "\tassign NESTED = ~((A | ~B) & C);" \
    "\tassign XOR_BEFORE_AND = (A ^ B) & C;" \
    "\tassign AND_BEFORE_OR = A | (B & C);" \
    "\tassign TIED = 1'b1;"]

# The truth tables below are Liberty's meaning written out by hand, with
# XOR before AND before OR.
test verilog-2.2 "the written functions simulate to the Liberty truth tables" -body {
    require_icarus
    set model [file join $work verilog_functions.v]
    set text [written $functions]
    set truths {
        NOT_BANG {!$A}
        NOT_QUOTE {!$A}
        AND_STAR {$A && $B}
        AND_AMPERSAND {$A && $B}
        AND_SPACE {$A && $B}
        OR_PLUS {$A || $B}
        OR_BAR {$A || $B}
        XOR_CARET {$A != $B}
        NESTED {!(($A || !$B) && $C)}
        XOR_BEFORE_AND {($A != $B) && $C}
        AND_BEFORE_OR {$A || ($B && $C)}
        TIED {1}
    }
    set outputs [dict keys $truths]
    set bench [file join $work functions_bench.v]
    set fh [open $bench w]
    puts $fh [join [list \
        "`timescale 1ns/1ps" \
        "module functions_bench;" \
        "\treg A, B, C;" \
        "\twire [join $outputs {, }];" \
        "\tinteger code;" \
        "\tfunctions tested ([join [lmap port [concat A B C $outputs] {string cat .$port ($port)}] {, }]);" \
        "\tinitial begin" \
        "\t\tfor (code = 0; code < 8; code = code + 1) begin" \
        "\t\t\t{A, B, C} = code;" \
        "\t\t\t#1 \$display(\"%b%b%b [string repeat %b [llength $outputs]]\", A, B, C, [join $outputs {, }]);" \
        "\t\tend" \
        "\tend" \
        "endmodule"] \n]
    close $fh
    exec iverilog -g2005 -o [file join $work functions.vvp] $model $bench
    set lines [split [string trim [exec vvp -n [file join $work functions.vvp]]] \n]
    set differences {}
    foreach line $lines {
        lassign $line inputs values
        lassign [split $inputs ""] A B C
        foreach output $outputs value [split $values ""] {
            set want [expr [dict get $truths $output] ? 1 : 0]
            if {$value ne $want} {
                lappend differences "$output at A=$A B=$B C=$C is $value, not $want"
            }
        }
    }
    list [llength $lines] $differences
} -result {8 {}}

test verilog-2.3 "a function that does not parse, or names no input, is refused with its cell and pin" -body {
    list [refusal [changed $arcs {"(A^B)"} {"(A^^B)"}]] \
        [refusal [changed $arcs {"(A^B)"} {"(A $ B)"}]] \
        [refusal [changed $arcs {"(A^B)"} {"(A^B"}]] \
        [refusal [changed $arcs {"(A^B)"} {"(A^D)"}]]
} -result [list \
    {make_verilog: cell arcs_xor2, pin X: Boolean expression "(A^^B)": an operand is missing before "^" at character 4} \
    {make_verilog: cell arcs_xor2, pin X: Boolean expression "(A $ B)": unknown operator "$" at character 4} \
    {make_verilog: cell arcs_xor2, pin X: Boolean expression "(A^B": the '(' at character 1 is not closed} \
    {make_verilog: cell arcs_xor2, pin X: function "(A^D)" names D, which is not an input of the cell}]

test verilog-2.4 "a sequential cell is refused" -body {
    refusal [changed $arcs "    area : 12;\n" "    area : 12;\n    ff (IQ, IQN) \{\n      next_state : \"A\";\n      clocked_on : \"B\";\n    \}\n"]
} -result {make_verilog: cell arcs_nand3 has a ff group, and sequential cells are not written yet}

# Files
test verilog-3.1 "the file names its generator and its Liberty on its first line" -body {
    lindex [split [written $arcs] \n] 0
} -result {// generated by tclsh verilog/make_verilog.tcl from tests/cases/verilog_arcs.lib; do not edit}

test verilog-3.2 "two runs write the same bytes, with no absolute path or date" -body {
    set first [file join $work first.v]
    set second [file join $work second.v]
    set results {}
    foreach output [list $first $second] {
        lappend results [generate $kit_and2 $output]
    }
    set text [slurp $first]
    list $results [expr {$text eq [slurp $second]}] \
        [string first $::root $text] [string first "\$Date" $text] [regexp {20[0-9][0-9]} $text]
} -result {{{0 {}} {0 {}}} 1 -1 -1 0}

test verilog-3.3 "the written Verilog compiles with iverilog -g2005" -body {
    require_icarus
    set messages {}
    foreach liberty [list $arcs $functions $kit_and2] {
        written $liberty
        set file [file join $work [file rootname [file tail $liberty]].v]
        if {[catch {exec iverilog -g2005 -o /dev/null $file 2>@1} message]} {
            lappend messages "[file tail $file]: $message"
        }
    }
    set messages
} -result {}

test verilog-3.4 "the script gives its usage, and exits 1 on a Liberty it refuses" -body {
    set errors [file join $work stderr.txt]
    catch {exec [info nameofexecutable] $generator 2> $errors} -> options
    list [lindex [dict get $options -errorcode] 2] [string trim [slurp $errors]] \
        [generate [file join $cases nosuch.lib] [file join $work nosuch.v]]
} -result [list 2 "usage: tclsh verilog/make_verilog.tcl LIBERTY OUTPUT" \
    [list 1 "make_verilog: Liberty file [file join $cases nosuch.lib] is missing"]]

cleanupTests
