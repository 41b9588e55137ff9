namespace eval newt::synth {
    # Storage cells are described gate by gate, since no truth table gives
    # their interlocked nodes.
    variable gate_cell_keys {name ports flop gates sizes}
    variable flop_keys {clocked_on next_state clear q q_n}

    # Gate kinds as their signal nets, then the device types they take a width for
    variable gate_kinds {
        inverter {nets {output input} widths {nmos pmos}}
        nand2 {nets {output first second} widths {nmos pmos}}
        clocked_inverter {nets {output input clock clock_n} widths {nmos pmos}}
        clocked_celement {nets {output first second clock clock_n} widths {nmos pmos}}
        dice {nets {first second third fourth} widths {nmos pmos}}
        pullup {nets {output input} widths {pmos}}
    }
}

proc newt::synth::is_gate_cell {cell} {
    return [expr {![catch {dict size $cell}] && [dict exists $cell gates]}]
}

proc newt::synth::validate_gate_cell {cell where} {
    variable gate_cell_keys
    variable flop_keys
    variable gate_kinds

    exact_keys $cell $gate_cell_keys "cell description $where"

    # Name and ports
    set seen [check_name_and_ports $cell $where]
    set ports [dict get $cell ports]

    # Sizes
    set sizes [dict get $cell sizes]
    if {[catch {dict size $sizes}]} {
        error "cell description $where has sizes that are not a dict"
    }
    exact_keys $sizes l "cell description $where" size
    set length [dict get $sizes l]
    if {![string is double -strict $length] || $length <= 0} {
        error "cell description $where has size l \"$length\", not a positive length in microns"
    }

    # Gates
    set gates [dict get $cell gates]
    if {[catch {llength $gates}] || [llength $gates] == 0} {
        error "cell description $where has no gates"
    }
    set driven {}
    set read {}
    set number 0
    foreach gate $gates {
        incr number
        set context "cell description $where, gate $number"
        if {[catch {llength $gate}] || [llength $gate] < 3} {
            error "$context is not a kind, its nets and its widths"
        }
        set kind [lindex $gate 0]
        if {![dict exists $gate_kinds $kind]} {
            error "$context has kind \"$kind\"; expected one of [dict keys $gate_kinds]"
        }
        set names [dict get $gate_kinds $kind nets]
        set nets [lrange $gate 1 end-1]
        if {[llength $nets] != [llength $names]} {
            error "$context, a $kind, has [llength $nets] nets; expected [join $names {, }]"
        }
        foreach net $nets {
            if {![plain_name $net]} {
                error "$context has net \"$net\", not a plain identifier"
            }
            if {$net in {VDD VSS}} {
                error "$context names the rail $net as a signal"
            }
        }
        if {[llength [lsort -unique $nets]] != [llength $nets]} {
            error "$context names one net twice"
        }
        set widths [lindex $gate end]
        if {[catch {dict size $widths}]} {
            error "$context has widths \"$widths\", not a dict of device type to width"
        }
        exact_keys $widths [dict get $gate_kinds $kind widths] $context width
        dict for {type width} $widths {
            if {![string is double -strict $width] || $width <= 0} {
                error "$context has $type width \"$width\", not a positive length in microns"
            }
            check_width $width $type "$context has $type width"
            if {[fingers $type $width] > 1} {
                error "$context has $type width $width, wider than one finger of the row"
            }
        }

        # Which nets each kind drives
        if {$kind eq "dice"} {
            set outputs $nets
            set inputs {}
        } else {
            set outputs [list [lindex $nets 0]]
            set inputs [lrange $nets 1 end]
        }
        foreach net $outputs {
            dict lappend driven $net $kind
        }
        foreach net $inputs {
            dict set read $net 1
        }
    }

    # Nets
    # A storage node takes its latch, at most one clocked inverter or
    # clocked C-element that writes it and any pull-ups that reset it. Every
    # other net has one inverter or NAND and nothing else.
    dict for {net kinds} $driven {
        set latches [llength [lsearch -all -exact $kinds dice]]
        set writers [llength [lsearch -all -regexp $kinds {^clocked_(inverter|celement)$}]]
        set plain [llength [lsearch -all -regexp $kinds {^(inverter|nand2)$}]]
        if {$latches > 1} {
            error "cell description $where puts net \"$net\" in two DICE latches"
        }
        if {$latches == 1 && ($writers > 1 || $plain > 0)} {
            error "cell description $where drives storage node \"$net\" from [join $kinds { and }]; a node takes one clocked writer and pull-ups"
        }
        if {$latches == 0 && ($plain != 1 || [llength $kinds] != 1)} {
            error "cell description $where drives net \"$net\" from [join $kinds { and }]; only a storage node takes more than one gate, or a clocked writer or pull-up"
        }
    }
    dict for {net unused} $read {
        if {$net ni $ports && ![dict exists $driven $net]} {
            error "cell description $where reads net \"$net\", which no gate drives and no port brings in"
        }
    }
    foreach port $ports {
        if {$port in {VDD VSS}} {
            continue
        }
        if {![dict exists $driven $port] && ![dict exists $read $port]} {
            error "cell description $where has port \"$port\", which no gate uses or drives"
        }
    }
    foreach net [concat [dict keys $driven] [dict keys $read]] {
        set key [string toupper $net]
        if {[dict exists $seen $key] && [dict get $seen $key] ne $net} {
            error "cell description $where has net \"$net\", which clashes with \"[dict get $seen $key]\""
        }
        dict set seen $key $net
    }

    # Flop
    set flop [dict get $cell flop]
    if {[catch {dict size $flop}]} {
        error "cell description $where has a flop that is not a dict of [join $flop_keys {, }]"
    }
    exact_keys $flop $flop_keys "cell description $where, flop"
    dict for {role pin} $flop {
        if {$pin ni $ports || $pin in {VDD VSS}} {
            error "cell description $where, flop: $role \"$pin\" is not a signal port"
        }
    }
    foreach role {clocked_on next_state clear} {
        set pin [dict get $flop $role]
        if {[dict exists $driven $pin]} {
            error "cell description $where, flop: $role \"$pin\" is driven by a gate, so it is no input"
        }
    }
    foreach role {q q_n} {
        set pin [dict get $flop $role]
        if {![dict exists $driven $pin]} {
            error "cell description $where, flop: $role \"$pin\" is driven by no gate"
        }
    }
    return $cell
}

# Devices of a validated gate cell, each with its own width
#
# A clocked inverter puts its clock devices next to the output, so that the
# data devices never load the node. Its stack nodes are OUTPUT_n and
# OUTPUT_p, and a NAND's series node is OUTPUT_s. A clocked C-element drives
# its output only while both inputs agree, through the clock device and then
# its first and second input, with the further stack nodes OUTPUT_n2 and
# OUTPUT_p2.
proc newt::synth::build_gate_devices {cell} {
    set devices {}
    foreach gate [dict get $cell gates] {
        set kind [lindex $gate 0]
        set nets [lrange $gate 1 end-1]
        set widths [lindex $gate end]
        set n [expr {[dict exists $widths nmos] ? [dict get $widths nmos] : ""}]
        set p [dict get $widths pmos]
        switch -- $kind {
            inverter {
                lassign $nets output input
                lappend devices \
                    [gate_device nmos $output $input VSS $n] \
                    [gate_device pmos $output $input VDD $p]
            }
            nand2 {
                lassign $nets output first second
                lappend devices \
                    [gate_device nmos $output $first ${output}_s $n] \
                    [gate_device nmos ${output}_s $second VSS $n] \
                    [gate_device pmos $output $first VDD $p] \
                    [gate_device pmos $output $second VDD $p]
            }
            clocked_inverter {
                lassign $nets output input clock clock_n
                lappend devices \
                    [gate_device nmos $output $clock ${output}_n $n] \
                    [gate_device nmos ${output}_n $input VSS $n] \
                    [gate_device pmos $output $clock_n ${output}_p $p] \
                    [gate_device pmos ${output}_p $input VDD $p]
            }
            clocked_celement {
                lassign $nets output first second clock clock_n
                lappend devices \
                    [gate_device nmos $output $clock ${output}_n $n] \
                    [gate_device nmos ${output}_n $first ${output}_n2 $n] \
                    [gate_device nmos ${output}_n2 $second VSS $n] \
                    [gate_device pmos $output $clock_n ${output}_p $p] \
                    [gate_device pmos ${output}_p $first ${output}_p2 $p] \
                    [gate_device pmos ${output}_p2 $second VDD $p]
            }
            dice {
                # Node i is pulled up by node i-1 and down by node i+1
                for {set i 0} {$i < 4} {incr i} {
                    set node [lindex $nets $i]
                    set before [lindex $nets [expr {($i + 3) % 4}]]
                    set after [lindex $nets [expr {($i + 1) % 4}]]
                    lappend devices \
                        [gate_device nmos $node $after VSS $n] \
                        [gate_device pmos $node $before VDD $p]
                }
            }
            pullup {
                lassign $nets output input
                lappend devices [gate_device pmos $output $input VDD $p]
            }
        }
    }

    return [name_devices $devices]
}

proc newt::synth::gate_device {type drain gate source width} {
    return [dict create type $type drain $drain gate $gate source $source stage $drain width $width]
}
