#!/usr/bin/env tclsh
namespace eval newt::verilog {
    variable here [file dirname [file normalize [info script]]]
    variable root [file dirname $here]

    # Every specify delay is read from the Liberty at this one table point
    variable slew 0.3294
    variable load 0.0648

    variable sequential_groups {ff latch ff_bank latch_bank statetable}
    variable identifier {^[A-Za-z_][A-Za-z0-9_]*$}
}
lappend auto_path [file join $newt::verilog::root char]
package require newt::liberty

# Liberty expressions to Verilog
#
# XOR binds more tightly than AND in Liberty and less tightly in Verilog, so
# every operand that is itself an operation of another kind is bracketed.
proc newt::verilog::assign_expression {tree} {
    set operators {and " & " or " | " xor " ^ "}
    switch -- [lindex $tree 0] {
        pin {
            return [lindex $tree 1]
        }
        const {
            return "1'b[lindex $tree 1]"
        }
        not {
            set operand [lindex $tree 1]
            set text [assign_expression $operand]
            if {[lindex $operand 0] in {pin const}} {
                return "~$text"
            }
            return "~($text)"
        }
        default {
            set operator [lindex $tree 0]
            set parts {}
            foreach operand [lrange $tree 1 end] {
                set text [assign_expression $operand]
                if {[lindex $operand 0] in {and or xor}} {
                    set text "($text)"
                }
                lappend parts $text
            }
            return [join $parts [dict get $operators $operator]]
        }
    }
}

# A when condition in the kit's style, each pin compared with 1'b1 or 1'b0
proc newt::verilog::condition {tree} {
    set operators {and " && " or " || " xor " ^ "}
    switch -- [lindex $tree 0] {
        pin {
            return "[lindex $tree 1] == 1'b1"
        }
        const {
            return "1'b[lindex $tree 1]"
        }
        not {
            set operand [lindex $tree 1]
            if {[lindex $operand 0] eq "pin"} {
                return "[lindex $operand 1] == 1'b0"
            }
            if {[lindex $operand 0] eq "const"} {
                return "1'b[expr {1 - [lindex $operand 1]}]"
            }
            return "!([condition $operand])"
        }
        default {
            set operator [lindex $tree 0]
            set parts {}
            foreach operand [lrange $tree 1 end] {
                set text [condition $operand]
                set kind [lindex $operand 0]
                set negated_pin [expr {$kind eq "not" && [lindex $operand 1 0] eq "pin"}]
                if {$kind in {and or xor} || ($operator eq "xor" && ($kind eq "pin" || $negated_pin))} {
                    set text "($text)"
                }
                lappend parts $text
            }
            return [join $parts [dict get $operators $operator]]
        }
    }
}

# Delays
#
# An index entry within one part in a million of the point is the point, so
# that an index printed with more digits still matches.
proc newt::verilog::position {values value} {
    set index 0
    foreach entry $values {
        if {abs($entry - $value) <= 1e-6 * abs($value)} {
            return $index
        }
        incr index
    }
    return -1
}

proc newt::verilog::delay {timing type context} {
    variable slew
    variable load
    if {![llength [newt::liberty::groups $timing $type]]} {
        error "$context has no $type table, and a delay that is not in the Liberty is not written"
    }
    set table [newt::liberty::table $timing $type]
    set row [position [dict get $table index_1] $slew]
    set column [position [dict get $table index_2] $load]
    if {$row < 0 || $column < 0} {
        error "$context: $type has no point at input slew $slew ns and load $load pF, where the specify delays are read"
    }
    set value [lindex [dict get $table values] $row $column]
    if {$value < 0} {
        error "$context: $type is $value ns at input slew $slew ns and load $load pF, and a module path delay cannot be negative"
    }
    return [format %.6g $value]
}

# Specify paths of one output
proc newt::verilog::paths {cell pin inputs} {
    set output [lindex [dict get $pin names] 0]
    set cell_name [lindex [dict get $cell names] 0]

    # Arcs
    set arcs {}
    set conditioned {}
    foreach timing [newt::liberty::timings $pin] {
        set type [newt::liberty::attribute $timing timing_type combinational]
        set related [newt::liberty::related_pins $timing]
        set context "cell $cell_name, pin $output, timing group on [newt::liberty::where $timing]"
        if {$type ne "combinational"} {
            error "$context has timing_type $type, and only combinational arcs are written"
        }
        if {![llength $related]} {
            error "$context has no related_pin"
        }
        set sense [newt::liberty::attribute $timing timing_sense ""]
        if {$sense ni {positive_unate negative_unate non_unate}} {
            error "$context has timing_sense \"$sense\", not positive_unate, negative_unate or non_unate"
        }
        set when ""
        if {[newt::liberty::has_attribute $timing when]} {
            set text [newt::liberty::attribute $timing when]
            if {[catch {newt::liberty::expression $text} tree]} {
                error "$context: $tree"
            }
            foreach name [newt::liberty::expression_pins $tree] {
                if {$name ni $inputs} {
                    error "$context: when \"$text\" names $name, which is not an input of the cell"
                }
            }
            set when [condition $tree]
        }
        set rise [delay $timing cell_rise $context]
        set fall [delay $timing cell_fall $context]
        foreach input $related {
            if {$input ni $inputs} {
                error "$context: related_pin $input is not an input of the cell"
            }
            if {$when ne ""} {
                dict set conditioned $input 1
            }
            lappend arcs [list $input $sense $when $rise $fall $context]
        }
    }

    # Lines
    set lines {}
    set plain {}
    foreach arc $arcs {
        lassign $arc input sense when rise fall context
        set delays "($rise, $fall)"
        if {$when ne ""} {
            set prefix "if ($when) "
        } elseif {[dict exists $conditioned $input]} {
            set prefix "ifnone "
        } else {
            set prefix ""
        }
        if {$when eq ""} {
            if {[dict exists $plain $input]} {
                error "$context is a second arc from $input without a when"
            }
            dict set plain $input 1
        }
        switch -- $sense {
            positive_unate {
                lappend lines "$prefix\($input +=> $output) = $delays;"
            }
            negative_unate {
                lappend lines "$prefix\($input -=> $output) = $delays;"
            }
            non_unate {
                # Verilog allows ifnone on simple paths only (IEEE Std
                # 1364-2005, specify blocks, the ifnone condition), and Icarus
                # does not support the kit's edge-sensitive ifnone. A default
                # non-unate arc is therefore one path of unknown polarity.
                if {$prefix eq "ifnone "} {
                    lappend lines "ifnone ($input => $output) = $delays;"
                } else {
                    lappend lines "$prefix\(posedge $input => ($output : $input)) = $delays;"
                    lappend lines "$prefix\(negedge $input => ($output : $input)) = $delays;"
                }
            }
        }
    }
    return $lines
}

# One module
proc newt::verilog::module_text {cell} {
    variable sequential_groups
    variable identifier

    set name [lindex [dict get $cell names] 0]
    if {![regexp $identifier $name]} {
        error "cell \"$name\" on [newt::liberty::where $cell] is not a plain Verilog identifier"
    }
    foreach type $sequential_groups {
        if {[llength [newt::liberty::groups $cell $type]]} {
            error "cell $name has a $type group, and sequential cells are not written yet"
        }
    }
    foreach type {bus bundle} {
        if {[llength [newt::liberty::groups $cell $type]]} {
            error "cell $name has a $type group, and only single pins are written"
        }
    }

    # Ports
    set inputs {}
    set outputs {}
    foreach pin [newt::liberty::groups $cell pin] {
        set direction [newt::liberty::attribute $pin direction ""]
        foreach pin_name [dict get $pin names] {
            if {![regexp $identifier $pin_name]} {
                error "cell $name, pin \"$pin_name\" is not a plain Verilog identifier"
            }
            switch -- $direction {
                input {
                    lappend inputs $pin_name
                }
                output {
                    lappend outputs $pin_name
                }
                default {
                    error "cell $name, pin $pin_name has direction \"$direction\", and only input and output pins are written"
                }
            }
        }
    }
    if {![llength $outputs]} {
        error "cell $name has no output pin"
    }

    # Function and paths
    set assigns {}
    set paths {}
    foreach pin [newt::liberty::groups $cell pin] {
        if {[newt::liberty::attribute $pin direction] ne "output"} {
            continue
        }
        set output [lindex [dict get $pin names] 0]
        if {[llength [dict get $pin names]] > 1} {
            error "cell $name, pin group ([join [dict get $pin names] {, }]) holds several outputs, and each output needs its own function"
        }
        if {[newt::liberty::has_attribute $pin three_state]} {
            error "cell $name, pin $output is three-state, and three-state outputs are not written yet"
        }
        if {![newt::liberty::has_attribute $pin function]} {
            error "cell $name, pin $output has no function"
        }
        set function [newt::liberty::attribute $pin function]
        if {[catch {newt::liberty::expression $function} tree]} {
            error "cell $name, pin $output: $tree"
        }
        foreach used [newt::liberty::expression_pins $tree] {
            if {$used ni $inputs} {
                error "cell $name, pin $output: function \"$function\" names $used, which is not an input of the cell"
            }
        }
        lappend assigns "assign $output = [assign_expression $tree];"
        lappend paths {*}[paths $cell $pin $inputs]
    }

    set lines [list \
        "`timescale 1ns/1ps" \
        "`celldefine" \
        "module $name ([join [concat $inputs $outputs] {, }]);" \
        ""]
    if {[llength $inputs]} {
        lappend lines "\tinput [join $inputs {, }];"
    }
    lappend lines "\toutput [join $outputs {, }];" ""
    foreach assign $assigns {
        lappend lines "\t$assign"
    }
    if {[llength $paths]} {
        lappend lines "" "\tspecify"
        foreach path $paths {
            lappend lines "\t\t$path"
        }
        lappend lines "\tendspecify"
    }
    lappend lines "" "endmodule" "`endcelldefine"
    return [join $lines \n]
}

# Whole file
#
# The Liberty is named by its path under the repository, or by its file name
# when it lies elsewhere, so that the text is the same on every machine.
proc newt::verilog::liberty_label {file} {
    variable root
    set path [file normalize $file]
    set prefix "$root/"
    if {[string first $prefix $path] == 0} {
        return [string range $path [string length $prefix] end]
    }
    return [file tail $path]
}

proc newt::verilog::text {library label} {
    variable slew
    variable load
    set cells [newt::liberty::groups $library cell]
    if {![llength $cells]} {
        error "[newt::liberty::where $library]: the library has no cell"
    }
    set parts [list [join [list \
        "// generated by tclsh verilog/make_verilog.tcl from $label; do not edit" \
        "// Specify delays are the Liberty's cell_rise and cell_fall at input slew $slew ns and load $load pF."] \n]]
    foreach cell $cells {
        lappend parts [module_text $cell]
    }
    return "[join $parts \n\n]\n"
}

proc newt::verilog::write {liberty output} {
    set text [text [newt::liberty::read $liberty] [liberty_label $liberty]]
    set fh [open $output w]
    fconfigure $fh -translation lf -encoding utf-8
    puts -nonewline $fh $text
    close $fh
}

# Script use: tclsh verilog/make_verilog.tcl LIBERTY OUTPUT
if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    if {[llength $::argv] != 2} {
        puts stderr "usage: tclsh verilog/make_verilog.tcl LIBERTY OUTPUT"
        exit 2
    }
    if {[catch {newt::verilog::write {*}$::argv} message]} {
        puts stderr "make_verilog: $message"
        exit 1
    }
}
