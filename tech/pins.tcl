#!/usr/bin/env tclsh
namespace eval newt::pins {
    variable here [file dirname [file normalize [info script]]]
    variable number {^[-+]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:[eE][-+]?[0-9]+)?$}

    # Lengths are compared in units of 0.1 nm, so that 0.71 reads as exactly 0.71
    variable scale 10000
}

proc newt::pins::units {microns} {
    variable scale
    return [expr {round($microns * $scale)}]
}

proc newt::pins::microns {units} {
    variable scale
    return [format %.3f [expr {double($units) / $scale}]]
}

proc newt::pins::read_lines {file} {
    if {![file exists $file]} {
        error "LEF file $file is missing"
    }
    set fh [open $file]
    set text [read $fh]
    close $fh
    return [split $text \n]
}

# RECT [MASK n] x1 y1 x2 y2 ; as integer units, lower left first
proc newt::pins::parse_rect {line where} {
    variable number
    set words [regexp -all -inline {\S+} [regsub {;\s*$} $line ""]]
    if {[lindex $words 1] eq "MASK"} {
        set words [lreplace $words 1 2]
    }
    set coordinates [lrange $words 1 end]
    if {![regexp {;\s*$} $line] || [llength $coordinates] != 4} {
        error "$where: unparsed RECT line: [string trim $line]"
    }
    foreach value $coordinates {
        if {![regexp $number $value]} {
            error "$where: unparsed RECT line: [string trim $line]"
        }
    }
    lassign [lmap value $coordinates {units $value}] x1 y1 x2 y2
    return [list [expr {min($x1, $x2)}] [expr {min($y1, $y2)}] \
        [expr {max($x1, $x2)}] [expr {max($y1, $y2)}]]
}

# Macros
#
# Returns a dict of macro name to {size {w h} origin {x y} pins {NAME {use U
# direction D ports N rects {{layer x1 y1 x2 y2} ...}}}}, lengths in units.
proc newt::pins::read_lef {file} {
    variable number
    set macros {}
    set state top
    set line_number 0
    foreach raw [read_lines $file] {
        incr line_number
        set where "$file line $line_number"
        set line [string trim [regsub {#.*$} $raw ""]]
        if {$line eq ""} {
            continue
        }
        set words [regexp -all -inline {[^\s;]+} $line]
        set keyword [string toupper [lindex $words 0]]
        if {$keyword eq "RECT" && $state ni {port obs}} {
            error "$where: RECT outside a PORT or OBS"
        }

        switch -- $state {
            top {
                if {$keyword eq "PROPERTYDEFINITIONS"} {
                    set state properties
                } elseif {$keyword eq "MACRO"} {
                    set macro [lindex $words 1]
                    dict set macros $macro [dict create size {} origin {0 0} pins {}]
                    set state macro
                }
            }
            macro {
                switch -- $keyword {
                    SIZE {
                        lassign $words - width by height
                        if {[string toupper $by] ne "BY" || ![regexp $number $width]
                                || ![regexp $number $height]} {
                            error "$where: unparsed SIZE line: $line"
                        }
                        dict set macros $macro size [list [units $width] [units $height]]
                    }
                    ORIGIN {
                        lassign $words - x y
                        if {![regexp $number $x] || ![regexp $number $y]} {
                            error "$where: unparsed ORIGIN line: $line"
                        }
                        dict set macros $macro origin [list [units $x] [units $y]]
                    }
                    PIN {
                        set pin [lindex $words 1]
                        dict set macros $macro pins $pin \
                            [dict create use "" direction "" ports 0 rects {}]
                        set state pin
                    }
                    OBS {
                        set state obs
                    }
                    END {
                        if {[lindex $words 1] eq $macro} {
                            set state top
                        }
                    }
                }
            }
            pin {
                switch -- $keyword {
                    USE {
                        dict set macros $macro pins $pin use [string toupper [lindex $words 1]]
                    }
                    DIRECTION {
                        dict set macros $macro pins $pin direction [string toupper [lindex $words 1]]
                    }
                    PORT {
                        set count [dict get $macros $macro pins $pin ports]
                        dict set macros $macro pins $pin ports [incr count]
                        set layer ""
                        set state port
                    }
                    END {
                        if {[lindex $words 1] ne $pin} {
                            error "$where: END [lindex $words 1] inside PIN $pin"
                        }
                        set state macro
                    }
                }
            }
            port {
                switch -- $keyword {
                    LAYER {
                        set layer [lindex $words 1]
                    }
                    RECT {
                        if {$layer eq ""} {
                            error "$where: RECT before any LAYER in PIN $pin"
                        }
                        set rects [dict get $macros $macro pins $pin rects]
                        lappend rects [list $layer {*}[parse_rect $line $where]]
                        dict set macros $macro pins $pin rects $rects
                    }
                    END {
                        set state pin
                    }
                    default {
                        error "$where: unparsed line in PORT of PIN $pin: $line"
                    }
                }
            }
            properties {
                if {$keyword eq "END" && [string toupper [lindex $words 1]] eq "PROPERTYDEFINITIONS"} {
                    set state top
                }
            }
            obs {
                switch -- $keyword {
                    RECT {
                        parse_rect $line $where
                    }
                    END {
                        set state macro
                    }
                }
            }
        }
    }
    if {$state ne "top"} {
        error "LEF file $file ends inside a [string toupper $state] block"
    }
    if {[dict size $macros] == 0} {
        error "LEF file $file has no MACRO"
    }
    dict for {name macro} $macros {
        if {[dict get $macro size] eq ""} {
            error "LEF file $file: MACRO $name has no SIZE"
        }
        dict for {pin data} [dict get $macro pins] {
            if {[dict get $data ports] == 0} {
                error "LEF file $file: MACRO $name, PIN $pin has no PORT"
            }
        }
    }
    return $macros
}

# Via1 footprint on Metal1
#
# The tech LEF's VIARULE via1Array GENERATE gives the Via1 cut RECT and the
# Metal1 ENCLOSURE the router builds a Via1 with. The larger enclosure goes
# along x, so the Metal1 under a Via1 is cut + 2 x larger wide and
# cut + 2 x smaller tall.
proc newt::pins::via1_footprint {tech_lef} {
    set rule ""
    set layer ""
    set cut {}
    set enclosure {}
    set line_number 0
    foreach raw [read_lines $tech_lef] {
        incr line_number
        set line [string trim [regsub {#.*$} $raw ""]]
        set words [regexp -all -inline {[^\s;]+} $line]
        set keyword [string toupper [lindex $words 0]]
        if {$keyword eq "VIARULE" && [string toupper [lindex $words end]] eq "GENERATE"} {
            set rule [lindex $words 1]
            set layer ""
            set rule_cut {}
            set rule_enclosure {}
            continue
        }
        if {$rule eq ""} {
            continue
        }
        switch -- $keyword {
            LAYER {
                set layer [lindex $words 1]
            }
            RECT {
                if {$layer eq "Via1"} {
                    set rule_cut [parse_rect $line "$tech_lef line $line_number"]
                }
            }
            ENCLOSURE {
                if {$layer eq "Metal1"} {
                    set rule_enclosure [lmap value [lrange $words 1 2] {units $value}]
                }
            }
            END {
                if {[lindex $words 1] eq $rule} {
                    if {$rule_cut ne "" && $rule_enclosure ne ""} {
                        set cut $rule_cut
                        set enclosure $rule_enclosure
                    }
                    set rule ""
                }
            }
        }
    }
    if {$cut eq "" || [llength $enclosure] != 2} {
        error "tech LEF $tech_lef has no VIARULE GENERATE with a Via1 cut and a Metal1 enclosure"
    }
    lassign $cut x1 y1 x2 y2
    lassign [lsort -integer $enclosure] small large
    return [list [expr {$x2 - $x1 + 2 * $large}] [expr {$y2 - $y1 + 2 * $small}]]
}

proc newt::pins::kit_tech_lef {} {
    if {![info exists ::env(PDK_ROOT)] || $::env(PDK_ROOT) eq ""} {
        error "PDK_ROOT is not set, so the kit's tech LEF cannot be read for the Via1 size"
    }
    return [file join $::env(PDK_ROOT) ihp-sg13g2 libs.ref sg13g2_stdcell lef sg13g2_tech.lef]
}

# Pin rule
#
# Every pin that is not a supply needs one Metal1 rectangle inside the cell
# that is pin_min_x long along x and holds a Via1 with its Metal1 enclosure.
# USE CLOCK and ANALOG pins are checked as well, because the router reaches
# them the same way. A pin without USE is a supply only when named VDD or VSS.
proc newt::pins::check {lef_file template args} {
    set options [dict create -macro "" -tech ""]
    if {[llength $args] % 2} {
        error "usage: newt::pins::check lef_file template ?-macro NAME? ?-tech FILE?"
    }
    foreach {option value} $args {
        if {![dict exists $options $option]} {
            error "newt::pins::check: unknown option \"$option\"; expected -macro or -tech"
        }
        dict set options $option $value
    }
    if {[catch {dict get $template pin_min_x} pin_min_x] || ![string is double -strict $pin_min_x]} {
        error "the template has no numeric pin_min_x"
    }
    set tech [dict get $options -tech]
    if {$tech eq ""} {
        set tech [kit_tech_lef]
    }
    if {![file exists $tech]} {
        error "tech LEF $tech is missing"
    }
    lassign [via1_footprint $tech] via_x via_y
    set need_x [expr {max([units $pin_min_x], $via_x)}]
    set need_y $via_y

    set macros [read_lef $lef_file]
    set wanted [dict get $options -macro]
    if {$wanted ne ""} {
        if {![dict exists $macros $wanted]} {
            error "LEF file $lef_file has no MACRO $wanted"
        }
        set macros [dict create $wanted [dict get $macros $wanted]]
    }

    set violations {}
    dict for {name macro} $macros {
        lassign [dict get $macro size] width height
        lassign [dict get $macro origin] origin_x origin_y
        set left [expr {-$origin_x}]
        set bottom [expr {-$origin_y}]
        set right [expr {$width - $origin_x}]
        set top [expr {$height - $origin_y}]

        dict for {pin data} [dict get $macro pins] {
            set use [dict get $data use]
            if {$use in {POWER GROUND} || ($use eq "" && $pin in {VDD VSS})} {
                continue
            }
            set inside {}
            foreach rect [dict get $data rects] {
                lassign $rect layer x1 y1 x2 y2
                if {$layer eq "Metal1" && $x1 >= $left && $y1 >= $bottom && $x2 <= $right && $y2 <= $top} {
                    lappend inside [list [expr {$x2 - $x1}] [expr {$y2 - $y1}]]
                }
            }

            set good 0
            set widest 0
            set tallest_wide 0
            foreach box $inside {
                lassign $box dx dy
                set widest [expr {max($widest, $dx)}]
                if {$dx >= $need_x} {
                    set tallest_wide [expr {max($tallest_wide, $dy)}]
                    if {$dy >= $need_y} {
                        set good 1
                    }
                }
            }
            if {$good} {
                continue
            }
            set label "$name pin $pin"
            if {[llength $inside] == 0} {
                lappend violations "$label: no Metal1 rectangle inside the cell"
            } elseif {$widest < $need_x} {
                lappend violations "$label: widest Metal1 rectangle is [microns $widest] um along x, less than [microns $need_x] um"
            } else {
                lappend violations "$label: Metal1 rectangles [microns $need_x] um or more along x are at most [microns $tallest_wide] um tall, less than the [microns $need_y] um of a Via1 with its Metal1 enclosure"
            }
        }
    }
    return $violations
}

# Script use: tclsh tech/pins.tcl LEF ?MACRO?
if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    if {[llength $::argv] < 1 || [llength $::argv] > 2} {
        puts stderr "usage: tclsh tech/pins.tcl LEF ?MACRO?"
        exit 2
    }
    lassign $::argv lef macro
    if {[catch {
        set template [source [file join $newt::pins::here template.tcl]]
        set violations [newt::pins::check $lef $template -macro $macro]
    } message]} {
        puts stderr "pins: $message"
        exit 2
    }
    foreach violation $violations {
        puts $violation
    }
    exit [expr {[llength $violations] > 0}]
}
