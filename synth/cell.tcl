namespace eval newt::synth {
    variable cell_keys {name ports networks sizes}
    variable network_keys {style table inputs}
    variable network_options {sources drive}
    variable source_kinds {own}
    variable drive_kinds {inverter}
    variable size_keys {nmos_w pmos_w l}
    variable stage_size_keys {nmos_w pmos_w}
    variable cell_styles {dvl dpl}

    # Most combinations of DPL networks that a cell may weigh for its pin loads
    variable combinations_max 4096

    # Device widths the kit accepts, in um
    variable width_grid 0.005
    variable width_min 0.15

    # Widest finger that our row holds, in um. A wider device is drawn as
    # several equal fingers, so each finger must also sit on the grid.
    variable finger_max {nmos 0.74 pmos 1.12}
}

# Cell descriptions
#
# The file is data, so it runs in a safe interpreter. It may set a variable
# "cell" or return the dict.
proc newt::synth::read_cell {file} {
    if {![file exists $file]} {
        error "cell description $file is missing"
    }
    set reader [interp create -safe]
    try {
        if {[catch {interp invokehidden $reader source $file} result]} {
            error "cell description $file does not read as Tcl: $result"
        }
        if {[$reader eval {info exists cell}]} {
            set result [$reader eval {set cell}]
        }
    } finally {
        interp delete $reader
    }
    return [validate_cell $result $file]
}

# Every key known, every known key present
proc newt::synth::exact_keys {value keys context {what key} {optional {}}} {
    foreach key [dict keys $value] {
        if {$key ni $keys && $key ni $optional} {
            error "$context has unknown $what \"$key\"; expected one of [concat $keys $optional]"
        }
    }
    foreach key $keys {
        if {![dict exists $value $key]} {
            if {$what eq "key"} {
                error "$context has no \"$key\" entry"
            }
            error "$context has no $what \"$key\""
        }
    }
}

proc newt::synth::validate_cell {cell where} {
    variable cell_keys
    variable network_keys
    variable size_keys
    variable stage_size_keys
    variable cell_styles
    variable network_options
    variable source_kinds
    variable drive_kinds

    if {[catch {dict size $cell}] || [dict size $cell] == 0} {
        error "cell description $where is not a dict of [join $cell_keys {, }]"
    }
    if {[is_gate_cell $cell]} {
        return [validate_gate_cell $cell $where]
    }
    exact_keys $cell $cell_keys "cell description $where"

    # Name and ports
    check_name_and_ports $cell $where
    set ports [dict get $cell ports]

    # Networks
    set networks [dict get $cell networks]
    if {[catch {dict size $networks}] || [dict size $networks] == 0} {
        error "cell description $where has no networks, or they are not a dict of output to network"
    }
    set inputs {}
    dict for {output network} $networks {
        set context "cell description $where, network $output"
        if {$output ni $ports || $output in {VDD VSS}} {
            error "$context: output \"$output\" is not a signal port of the cell"
        }
        if {[catch {dict size $network}]} {
            error "$context is not a dict of [join $network_keys {, }]"
        }
        exact_keys $network $network_keys $context key $network_options
        if {[dict exists $network sources] && [dict get $network sources] ni $source_kinds} {
            error "$context has sources \"[dict get $network sources]\"; a network passes the shared nets or its [join $source_kinds {, }]"
        }
        if {[dict exists $network drive] && [dict get $network drive] ni $drive_kinds} {
            error "$context has drive \"[dict get $network drive]\"; a network drives its output itself or through an [join $drive_kinds {, }]"
        }
        set style [dict get $network style]
        if {$style ni $cell_styles} {
            error "$context has style \"$style\"; cell networks are built in [join $cell_styles {, }] only"
        }
        if {[catch {parse_table [dict get $network table]} parsed]} {
            error "$context: $parsed"
        }
        set network_inputs [dict get $network inputs]
        if {[llength $network_inputs] != [llength [dict get $parsed inputs]]} {
            error "$context lists inputs {$network_inputs} for a table of [llength [dict get $parsed inputs]] inputs"
        }
        foreach input $network_inputs {
            if {$input ni $ports || $input in {VDD VSS}} {
                error "$context has input \"$input\", not a signal port of the cell"
            }
            if {$input in [dict keys $networks]} {
                error "$context has input \"$input\", which is also an output"
            }
            if {[llength [lsearch -all -exact $network_inputs $input]] > 1} {
                error "$context lists input \"$input\" twice"
            }
            dict set inputs $input 1
        }
    }
    foreach port $ports {
        if {$port ni {VDD VSS} && ![dict exists $inputs $port] && ![dict exists $networks $port]} {
            error "cell description $where has port \"$port\", which no network uses or drives"
        }
    }

    # Sizes
    set sizes [dict get $cell sizes]
    if {[catch {dict size $sizes}]} {
        error "cell description $where has sizes that are not a dict of [join $size_keys {, }]"
    }
    exact_keys $sizes $size_keys "cell description $where" size stages
    foreach key $size_keys {
        set value [dict get $sizes $key]
        if {![string is double -strict $value] || $value <= 0} {
            error "cell description $where has size $key \"$value\", not a positive length in microns"
        }
    }
    foreach key {nmos_w pmos_w} {
        check_width [dict get $sizes $key] $key "cell description $where has size $key"
    }

    # Stage overrides
    if {[dict exists $sizes stages]} {
        set stages [dict get $sizes stages]
        if {[catch {dict size $stages}]} {
            error "cell description $where has size stages that are not a dict of stage net to widths"
        }
        set known [stage_nets [build_devices $cell]]
        dict for {stage widths} $stages {
            set context "cell description $where, stage $stage"
            if {$stage ni $known} {
                error "cell description $where has a size for stage \"$stage\", which no stage drives; the stages are [join $known {, }]"
            }
            if {[catch {dict size $widths}] || [dict size $widths] == 0} {
                error "$context gives no width; expected [join $stage_size_keys { or }]"
            }
            exact_keys $widths {} $context size $stage_size_keys
            dict for {key value} $widths {
                if {![string is double -strict $value] || $value <= 0} {
                    error "$context has size $key \"$value\", not a positive length in microns"
                }
                check_width $value $key "$context has size $key"
            }
        }
    }
    return $cell
}

# The cell's name and ports, as the upper-case spelling of each port to the port
proc newt::synth::check_name_and_ports {cell where} {
    set name [dict get $cell name]
    if {![plain_name $name]} {
        error "cell description $where names the cell \"$name\", not a plain identifier"
    }
    set ports [dict get $cell ports]
    set seen {}
    foreach port $ports {
        if {![plain_name $port]} {
            error "cell description $where has port \"$port\", not a plain identifier"
        }
        set key [string toupper $port]
        if {[dict exists $seen $key]} {
            error "cell description $where lists port \"$port\" twice (SPICE names ignore case)"
        }
        dict set seen $key $port
    }
    foreach rail {VDD VSS} {
        if {$rail ni $ports} {
            error "cell description $where has no $rail port"
        }
    }
    return $seen
}

# A width on the kit's grid and at least its least width, in fingers that are on the grid too
proc newt::synth::check_width {width key context} {
    variable width_grid
    variable width_min
    if {$width < $width_min - 1e-9} {
        error "$context \"$width\", below the kit's least width of $width_min um"
    }
    if {![on_grid $width]} {
        error "$context \"$width\", off the kit's $width_grid um grid"
    }
    set type [string range $key 0 3]
    set fingers [fingers $type $width]
    if {![on_grid [expr {$width / $fingers}]]} {
        error "$context \"$width\", which splits into $fingers fingers of [format %.4f [expr {$width / $fingers}]] um, off the kit's $width_grid um grid"
    }
}

proc newt::synth::on_grid {width} {
    variable width_grid
    set steps [expr {$width / $width_grid}]
    return [expr {abs($steps - round($steps)) < 1e-6}]
}

# Fewest equal fingers of one device type that fit in the row
proc newt::synth::fingers {type width} {
    variable finger_max
    return [expr {max(1, int(ceil($width / [dict get $finger_max $type] - 1e-9)))}]
}

proc newt::synth::plain_name {name} {
    return [regexp {^[A-Za-z][A-Za-z0-9_]*$} $name]
}

# Devices of one cell
#
# Every pass variable (an input that reaches a source anywhere in the cell) is
# buffered by two inverters, PIN to PIN_N to PIN_BUF, so that the pin drives
# gates only. An input whose complement is only a gate gets the first inverter.
proc newt::synth::cell_devices {cell} {
    return [build_devices [validate_cell $cell "passed to newt::synth::cell_devices"]]
}

# Devices of a validated cell. A device's stage is the net that its inverter
# or network drives.
proc newt::synth::build_devices {cell} {
    if {[is_gate_cell $cell]} {
        return [build_gate_devices $cell]
    }
    set ports [dict get $cell ports]

    # Networks over the cell's pins, each literal as {pin inverted}
    # A network with drive inverter builds the complement of its table on the
    # pass node OUTPUT_PASS, and an inverter drives the output from it, so the
    # output's load stays off every pass source.
    set choices {}
    set nodes {}
    dict for {output network} [dict get $cell networks] {
        set table [dict get $network table]
        dict set nodes $output $output
        if {[dict exists $network drive]} {
            set table [string map {0 1 1 0} $table]
            dict set nodes $output ${output}_PASS
        }
        if {[dict get $network style] eq "dpl"} {
            set nets [dpl_options $table]
        } else {
            set nets [list [dvl $table]]
        }
        set literal {VDD VDD VSS VSS}
        foreach variable [dict get [lindex $nets 0] inputs] pin [dict get $network inputs] {
            dict set literal $variable [list $pin 0]
            dict set literal ${variable}_N [list $pin 1]
        }
        dict set choices $output [lmap net $nets {rename_branches [dict get $net branches] $literal}]
    }
    set networks [balanced_networks $cell $choices]

    # Which inputs need which inverters
    lassign [inverter_needs $networks] pass complement

    set devices {}
    set inner {}
    foreach pin $ports {
        if {[dict exists $pass $pin]} {
            lappend devices {*}[inverter $pin ${pin}_N] {*}[inverter ${pin}_N ${pin}_BUF]
            lappend inner ${pin}_N ${pin}_BUF
        } elseif {[dict exists $complement $pin]} {
            lappend devices {*}[inverter $pin ${pin}_N]
            lappend inner ${pin}_N
        }
    }

    # Pass sources of their own
    # A pass source meets its output's load. Where another output's path also
    # uses that net, an output with sources own takes its own copy,
    # SOURCE_OUTPUT, so that the other output's delay does not depend on its
    # load.
    set asking [dict keys [dict filter [dict get $cell networks] script {output network} {
        dict exists $network sources
    }]]
    set sources [own_sources $networks $asking]
    dict for {output copies} $sources {
        dict for {net copy} $copies {
            lassign $copy name driver
            lappend devices {*}[inverter $driver $name]
            lappend inner $name
        }
    }

    # Branches
    # A gate takes the pin or its inverter output. A source takes the buffered
    # net, so that no pin reaches a source or drain.
    dict for {output branches} $networks {
        set node [dict get $nodes $output]
        if {$node ne $output} {
            lappend devices {*}[inverter $node $output]
            lappend inner $node
        }
        set stack 0
        foreach branch $branches {
            set source [dict get $branch source]
            if {$source ni {VDD VSS}} {
                set source [literal_net $source]
                if {[dict exists $sources $output $source]} {
                    set source [lindex [dict get $sources $output $source] 0]
                }
            }
            set gates [lmap stage [dict get $branch gates] {
                lmap gate $stage {
                    lassign $gate pin inverted
                    expr {$inverted ? "${pin}_N" : $pin}
                }
            }]
            set stack_devices [lmap device [branch_devices [dict create type [dict get $branch type] \
                gates $gates source $source] $node stack] {
                dict set device stage $node
            }]
            foreach device $stack_devices {
                foreach terminal {drain source} {
                    set net [dict get $device $terminal]
                    if {$net ni [list $node $source] && $net ni $inner} {
                        lappend inner $net
                    }
                }
            }
            lappend devices {*}$stack_devices
        }
    }

    # Inner nets must meet no port and no other inner net, read without case as SPICE does
    set seen {}
    foreach port $ports {
        dict set seen [string toupper $port] $port
    }
    foreach net $inner {
        set key [string toupper $net]
        if {[dict exists $seen $key]} {
            error "cell [dict get $cell name]: inner net \"$net\" clashes with \"[dict get $seen $key]\""
        }
        dict set seen $key $net
    }

    return [name_devices $devices]
}

# Names in order of appearance, one count per type
proc newt::synth::name_devices {devices} {
    set number(nmos) 0
    set number(pmos) 0
    set prefix(nmos) XN
    set prefix(pmos) XP
    set named {}
    foreach device $devices {
        set type [dict get $device type]
        lappend named [dict merge [dict create name $prefix($type)$number($type)] $device]
        incr number($type)
    }
    return $named
}

# DPL networks of one cell, chosen together
#
# Each DPL output may take any of its cheapest networks. The combination with
# the least spread of gate terminals over the input pins wins, NMOS and PMOS
# counted apart and each pin's own inverter included, because a pin's load is
# what its driver sees. Ties keep each network's own order, the most even
# literal load first. A DVL output has one network.
proc newt::synth::balanced_networks {cell choices} {
    variable combinations_max
    set combinations 1
    dict for {output nets} $choices {
        if {[llength $nets] == 0} {
            error "cell [dict get $cell name] has no network to choose for $output"
        }
        set combinations [expr {$combinations * [llength $nets]}]
    }
    if {$combinations > $combinations_max} {
        error "cell [dict get $cell name] has $combinations combinations of DPL networks, more than the $combinations_max that are weighed"
    }

    set outputs [dict keys $choices]
    set best {}
    set least {}
    for {set code 0} {$code < $combinations} {incr code} {
        set networks {}
        set rest $code
        foreach output $outputs {
            set nets [dict get $choices $output]
            dict set networks $output [lindex $nets [expr {$rest % [llength $nets]}]]
            set rest [expr {$rest / [llength $nets]}]
        }
        set spread [pin_spread $cell $networks]
        if {$least eq "" || $spread < $least} {
            set least $spread
            set best $networks
        }
    }
    return $best
}

# Spread of NMOS and of PMOS gate terminals over the cell's input pins
proc newt::synth::pin_spread {cell networks} {
    set pins {}
    dict for {output network} [dict get $cell networks] {
        foreach pin [dict get $network inputs] {
            dict set pins $pin {nmos 0 pmos 0}
        }
    }
    dict for {output branches} $networks {
        foreach branch $branches {
            set type [dict get $branch type]
            foreach gate [concat {*}[dict get $branch gates]] {
                lassign $gate pin inverted
                if {!$inverted} {
                    dict set pins $pin $type [expr {[dict get $pins $pin $type] + 1}]
                }
            }
        }
    }
    lassign [inverter_needs $networks] pass complement
    foreach pin [dict keys [dict merge $pass $complement]] {
        foreach type {nmos pmos} {
            dict set pins $pin $type [expr {[dict get $pins $pin $type] + 1}]
        }
    }
    set spread 0
    foreach type {nmos pmos} {
        set counts [lsort -integer [lmap pin [dict keys $pins] {dict get $pins $pin $type}]]
        incr spread [expr {[lindex $counts end] - [lindex $counts 0]}]
    }
    return $spread
}

# Inputs that a source reaches, which take two inverters, and inputs whose
# complement is a gate, which take at least the first
proc newt::synth::inverter_needs {networks} {
    set pass {}
    set complement {}
    dict for {output branches} $networks {
        foreach branch $branches {
            set source [dict get $branch source]
            if {$source ni {VDD VSS}} {
                dict set pass [lindex $source 0] 1
            }
            foreach gate [concat {*}[dict get $branch gates]] {
                lassign $gate pin inverted
                if {$inverted} {
                    dict set complement $pin 1
                }
            }
        }
    }
    return [list $pass $complement]
}

# Net of a source literal {pin inverted}
proc newt::synth::literal_net {literal} {
    lassign $literal pin inverted
    return [expr {$inverted ? "${pin}_N" : "${pin}_BUF"}]
}

# Copies of pass sources that each asking output needs, as output to
# {net {copy driver}}, where the copy's inverter reads the driver.
# An output's path holds the nets that its devices gate or pass, and the
# inverter that makes each of those from another. A source is copied where
# another output's path holds it.
proc newt::synth::own_sources {networks asking} {
    set paths {}
    set passed {}
    dict for {output branches} $networks {
        set path [list $output]
        foreach branch $branches {
            foreach gate [concat {*}[dict get $branch gates]] {
                lassign $gate pin inverted
                lappend path [expr {$inverted ? "${pin}_N" : $pin}]
            }
            set source [dict get $branch source]
            if {$source ni {VDD VSS}} {
                lassign $source pin inverted
                set net [literal_net $source]
                set driver [expr {$inverted ? $pin : "${pin}_N"}]
                lappend path $net
                if {!$inverted} {
                    lappend path $driver
                }
                dict set passed $output $net $driver
            }
        }
        dict set paths $output [lsort -unique $path]
    }
    set copies {}
    dict for {output nets} $passed {
        if {$output ni $asking} {
            continue
        }
        dict for {net driver} $nets {
            dict for {other path} $paths {
                if {$other ne $output && $net in $path} {
                    dict set copies $output $net [list ${net}_$output $driver]
                }
            }
        }
    }
    return $copies
}

proc newt::synth::inverter {in out} {
    return [list \
        [dict create type nmos drain $out gate $in source VSS stage $out] \
        [dict create type pmos drain $out gate $in source VDD stage $out]]
}

# Stage nets in order of first device
proc newt::synth::stage_nets {devices} {
    set nets {}
    foreach device $devices {
        set net [dict get $device stage]
        if {$net ni $nets} {
            lappend nets $net
        }
    }
    return $nets
}

# Width of one device: its own, its stage's override for its type, else the cell's width for the type
proc newt::synth::device_width {sizes device} {
    if {[dict exists $device width]} {
        return [dict get $device width]
    }
    set key [dict get $device type]_w
    set stage [dict get $device stage]
    if {[dict exists $sizes stages $stage $key]} {
        return [dict get $sizes stages $stage $key]
    }
    return [dict get $sizes $key]
}

proc newt::synth::cell_netlist {cell command} {
    set devices [cell_devices $cell]
    set sizes [dict get $cell sizes]
    set length "l=[spice_length [dict get $sizes l]]"
    set model(nmos) sg13_lv_nmos
    set model(pmos) sg13_lv_pmos
    set bulk(nmos) VSS
    set bulk(pmos) VDD

    set lines [list "* generated by $command; do not edit"]
    lappend lines ".subckt [dict get $cell name] [join [dict get $cell ports]]"
    foreach device $devices {
        set type [dict get $device type]
        set width [device_width $sizes $device]
        lappend lines [format "%s %s %s %s %s %s w=%s %s ng=%d m=1" \
            [dict get $device name] [dict get $device drain] [dict get $device gate] \
            [dict get $device source] $bulk($type) $model($type) [spice_length $width] $length \
            [fingers $type $width]]
    }
    lappend lines ".ends"
    return "[join $lines \n]\n"
}
