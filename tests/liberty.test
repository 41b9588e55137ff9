source [file join [file dirname [info script]] common.tcl]
package require newt::liberty

set cases [file join $::root tests cases]
set fixtures [file join $::root tests fixtures]
set forms [file join $cases liberty_forms.lib]
set kit_and2 [file join $fixtures sg13g2_stdcell_typ_and2_1.lib]
set work [file join $::root build tests liberty]
file delete -force $work
file mkdir $work

set library [newt::liberty::read $forms]
set nand2 [newt::liberty::cell $library forms_nand2]
set output [newt::liberty::pin $nand2 Y]

# The forms case with one piece of text replaced, written to build/tests
proc broken {from to} {
    set fh [open $::forms]
    set text [read $fh]
    close $fh
    set at [string first $from $text]
    if {$at < 0 || [string first $from $text [expr {$at + 1}]] >= 0} {
        error "\"$from\" does not occur exactly once in the forms case"
    }
    set file [file join $::work broken.lib]
    set fh [open $file w]
    puts -nonewline $fh [string replace $text $at [expr {$at + [string length $from] - 1}] $to]
    close $fh
    return $file
}

proc broken_message {from to {table ""}} {
    set file [broken $from $to]
    if {[catch {
        set library [newt::liberty::read $file]
        if {$table ne ""} {
            set pin [newt::liberty::pin [newt::liberty::cell $library forms_nand2] Y]
            newt::liberty::table [lindex [newt::liberty::timings $pin A] 0] $table
        }
    } message]} {
        return $message
    }
    return "read without complaint"
}

# A group without its lines and file, to compare text cut from elsewhere
proc content {group} {
    dict set group attributes [lmap attribute [dict get $group attributes] {dict remove $attribute line lines}]
    dict set group groups [lmap child [dict get $group groups] {content $child}]
    return [dict remove $group line source]
}

proc position {values value} {
    lsearch -exact -real $values $value
}

# Forms
test liberty-1.1 "simple attributes read with and without quotes" -body {
    list [newt::liberty::attribute $library delay_model] [newt::liberty::attribute $library time_unit]
} -result {table_lookup 1ns}

test liberty-1.2 "a complex attribute gives its arguments" -body {
    newt::liberty::attribute $library capacitive_load_unit
} -result {1 pf}

test liberty-1.3 "values continued with backslashes join, on one line or several" -body {
    list [newt::liberty::attribute $nand2 area] \
        [dict get [newt::liberty::table [lindex [newt::liberty::timings $output A] 0] cell_rise] values] \
        [dict get [newt::liberty::table [lindex [newt::liberty::timings $output B] 0] cell_rise] values]
} -result {5.4432 {{0.11 0.12} {0.21 0.22} {0.31 0.32}} {{0.41 0.42} {0.51 0.52} {0.61 0.62}}}

test liberty-1.4 "comments stay out, and a comment marker inside quotes is text" -body {
    list [lmap attribute [dict get $nand2 attributes] {dict get $attribute name}] \
        [newt::liberty::attribute $library comment] \
        [lmap group [newt::liberty::groups $library] {dict get $group type}]
} -result {area {a /* inside quotes is text} {lu_table_template cell}}

test liberty-1.5 "groups keep their type, names, line and order" -body {
    list [dict get $nand2 type] [dict get $nand2 names] [dict get $nand2 line] \
        [newt::liberty::cells $library] [newt::liberty::pins $nand2] \
        [lmap group [newt::liberty::groups $nand2] {dict get $group type}]
} -result {cell forms_nand2 16 forms_nand2 {Y A B} {leakage_power pin pin pin}}

test liberty-1.6 "attributes keep their kind and line" -body {
    lmap attribute [dict get $library attributes] {
        list [dict get $attribute kind] [dict get $attribute name] [dict get $attribute line]
    }
} -result {{simple comment 5} {simple delay_model 6} {simple time_unit 7} {complex capacitive_load_unit 8}}

test liberty-1.7 "a pin's timing groups are found by related pin" -body {
    set timing [lindex [newt::liberty::timings $output B] 0]
    list [llength [newt::liberty::timings $output]] [llength [newt::liberty::timings $output A]] \
        [newt::liberty::attribute $timing when] [newt::liberty::attribute $timing sdf_cond] \
        [newt::liberty::attribute $timing three_state none]
} -result {2 1 A {A == 1'b1} none}

test liberty-1.8 "a table gives its indices and rows as numbers" -body {
    set table [newt::liberty::table [lindex [newt::liberty::timings $output A] 0] cell_rise]
    list [dict get $table index_1] [dict get $table index_2] [llength [dict get $table values]]
} -result {{0.01 0.1 1} {0.001 0.1} 3}

test liberty-1.9 "Boolean expressions keep Liberty's precedence and juxtaposition" -body {
    lmap text {"!(A*B)" "A'" "A B + C" "A^B&C" "A|B^C'" "(A)(B)"} {newt::liberty::expression $text}
} -result {{not {and {pin A} {pin B}}} {not {pin A}} {or {and {pin A} {pin B}} {pin C}} {and {xor {pin A} {pin B}} {pin C}} {or {pin A} {xor {pin B} {not {pin C}}}} {and {pin A} {pin B}}}

# Refusals
test liberty-2.1 "a missing file is refused and named" -body {
    newt::liberty::read [file join $cases nosuch.lib]
} -returnCodes error -result "Liberty file [file join $cases nosuch.lib] is missing"

test liberty-2.2 "an unclosed group is refused with the line it opens on" -body {
    set messages {}
    set fh [open $forms]
    set lines [split [string trimright [read $fh]] \n]
    close $fh
    set cut [file join $work cut.lib]
    set fh [open $cut w]
    puts $fh [join [lrange $lines 0 end-1] \n]
    close $fh
    catch {newt::liberty::read $cut} message
    lappend messages $message
    lappend messages [broken_message "          );\n        \}\n      \}\n      timing () \{" "          );\n        \}\n      timing () \{"]
    join $messages \n
} -result [join [list \
    "[file join $work cut.lib] line 4: library (forms) is not closed" \
    "[file join $work broken.lib] line 39: timing () begins inside timing (), which opens on line 26 and is not closed"] \n]

test liberty-2.3 "an attribute without its semicolon is refused with its line" -body {
    list [broken_message {direction : "output";} {direction : "output"}] \
        [broken_message {capacitive_load_unit (1,pf);} {capacitive_load_unit (1,pf)}]
} -result [list \
    "[file join $work broken.lib] line 24: attribute direction has no semicolon" \
    "[file join $work broken.lib] line 8: attribute capacitive_load_unit has no semicolon"]

# A comment left open runs on to the next close of a comment, so the second
# case is caught where a pin appears outside any cell.
test liberty-2.4 "an unbalanced parenthesis, quote or comment is refused with its line" -body {
    list [broken_message {(1,pf);} {(1,pf;}] \
        [broken_message {(1,pf);} {(1,pf));}] \
        [broken_message {time_unit : "1ns";} {time_unit : "1ns;}] \
        [broken_message {/* area : 99; */} {/* area : 99;}] \
        [broken_message {/* units above, templates below */} {/* units above, templates below}]
} -result [list \
    "[file join $work broken.lib] line 8: unbalanced parenthesis, the '(' after capacitive_load_unit is not closed" \
    "[file join $work broken.lib] line 8: unbalanced parenthesis, a ')' after capacitive_load_unit closes nothing" \
    "[file join $work broken.lib] line 7: unbalanced quote, the string is not closed on its line" \
    "[file join $work broken.lib] line 16: the comment is not closed" \
    "[file join $work broken.lib] line 23: pin (Y) begins inside library (forms), which opens on line 4 and is not closed"]

test liberty-2.5 "a table value that is not a number is refused with its line and row" -body {
    broken_message {"0.21, 0.22"} {"0.21, O.22"} cell_rise
} -result "[file join $work broken.lib] line 35: cell_rise value \"O.22\" in row 2 is not a number"

test liberty-2.6 "a short row or a missing row is refused" -body {
    list [broken_message {"0.31, 0.32"} {"0.31"} cell_rise] \
        [broken_message "\"0.21, 0.22\", \\\n            \"0.31, 0.32\"" {"0.21, 0.22"} cell_rise]
} -result [list \
    "[file join $work broken.lib] line 36: row 3 of cell_rise has length 1 where index_2 has length 2" \
    "[file join $work broken.lib] line 33: cell_rise has 2 rows of values where index_1 has 3"]

test liberty-2.7 "an expression that does not parse is refused" -body {
    lmap text {"A+*B" "(A*B" "A \$ B" "A*B)" "2"} {
        catch {newt::liberty::expression $text} message
        set message
    }
} -result [list \
    {Boolean expression "A+*B": an operand is missing before "*" at character 3} \
    {Boolean expression "(A*B": the '(' at character 1 is not closed} \
    {Boolean expression "A $ B": unknown operator "$" at character 3} \
    {Boolean expression "A*B)": unexpected ")" at character 4} \
    {Boolean expression "2": "2" at character 1 is neither a pin nor the constant 0 or 1}]

# The kit's own cell
test liberty-3.1 "the kit's sg13g2_and2_1 reads back, with A to X cell_rise 0.337999 ns at 0.3294 ns and 0.0648 pF" -body {
    set kit [newt::liberty::read $kit_and2]
    set cell [newt::liberty::cell $kit sg13g2_and2_1]
    set timing [lindex [newt::liberty::timings [newt::liberty::pin $cell X] A] 0]
    set table [newt::liberty::table $timing cell_rise]
    list [newt::liberty::pins $cell] [newt::liberty::attribute $timing timing_sense] \
        [llength [dict get $table values]] \
        [lindex [dict get $table values] [position [dict get $table index_1] 0.3294] [position [dict get $table index_2] 0.0648]]
} -result {{X A B} positive_unate 7 0.337999}

test liberty-3.2 "the kit's whole typical Liberty reads, and its sg13g2_and2_1 equals the fixture's" -body {
    set file [file join $env(PDK_ROOT) ihp-sg13g2 libs.ref sg13g2_stdcell lib sg13g2_stdcell_typ_1p20V_25C.lib]
    set whole [newt::liberty::cell [newt::liberty::read $file] sg13g2_and2_1]
    set cut [newt::liberty::cell [newt::liberty::read $kit_and2] sg13g2_and2_1]
    expr {[content $whole] eq [content $cut]}
} -result 1

cleanupTests
