namespace eval newt::synth {
    variable subckt_defaults {-output X -nmos_w 0.74 -pmos_w 1.12 -l 0.13}
}

# Output first, then the literals in use in A A_N B B_N C C_N order, then the rails
proc newt::synth::ports {net {output X}} {
    set parsed [validate $net]
    set used {}
    foreach branch [dict get $net branches] {
        foreach literal [concat {*}[dict get $branch gates] [list [dict get $branch source]]] {
            dict set used $literal 1
        }
    }
    set ports [list $output]
    foreach literal [literals [dict get $parsed inputs]] {
        if {[dict exists $used $literal]} {
            lappend ports $literal
        }
    }
    return [concat $ports VDD VSS]
}

# Kit spelling: 740.00n below a micron, 1.12u from a micron up, and 1.045u
# where a third decimal is needed
proc newt::synth::spice_length {microns} {
    if {$microns < 1.0} {
        return [format %.2fn [expr {$microns * 1000.0}]]
    }
    set text [format %.2fu $microns]
    if {abs([string range $text 0 end-1] - $microns) > 1e-9} {
        set text [format %.3fu $microns]
    }
    return $text
}

proc newt::synth::subckt {net name args} {
    variable subckt_defaults

    if {[llength $args] % 2} {
        error "usage: newt::synth::subckt net name ?-output X? ?-nmos_w um? ?-pmos_w um? ?-l um?"
    }
    if {![regexp {^[A-Za-z][A-Za-z0-9_]*$} $name]} {
        error "subcircuit name \"$name\" is not a plain identifier"
    }
    set options $subckt_defaults
    foreach {option value} $args {
        if {![dict exists $subckt_defaults $option]} {
            error "newt::synth::subckt: unknown option \"$option\"; expected one of [dict keys $subckt_defaults]"
        }
        dict set options $option $value
    }
    foreach option {-nmos_w -pmos_w -l} {
        set value [dict get $options $option]
        if {![string is double -strict $value] || $value <= 0} {
            error "newt::synth::subckt: $option \"$value\" is not a positive size in microns"
        }
    }
    set output [dict get $options -output]
    set ports [ports $net $output]
    set reserved [concat VDD VSS [literals [dict get $net inputs]]]
    if {![regexp {^[A-Za-z][A-Za-z0-9_]*$} $output] || $output in $reserved} {
        error "output name \"$output\" is not a plain identifier apart from the inputs and rails"
    }

    set size(nmos) "w=[spice_length [dict get $options -nmos_w]]"
    set size(pmos) "w=[spice_length [dict get $options -pmos_w]]"
    set length "l=[spice_length [dict get $options -l]]"
    set model(nmos) sg13_lv_nmos
    set model(pmos) sg13_lv_pmos
    set bulk(nmos) VSS
    set bulk(pmos) VDD
    set prefix(nmos) XN
    set prefix(pmos) XP
    set number(nmos) 0
    set number(pmos) 0

    # a CPL network drives a pass node, and an inverter drives the output
    set node $output
    set devices {}
    if {[style $net] eq "cpl"} {
        set node ${output}_pass
        set devices [inverter $node $output]
    }
    set inner 0
    set stacks {}
    foreach branch [dict get $net branches] {
        lappend stacks {*}[branch_devices $branch $node inner]
    }

    set lines [list ".subckt $name [join $ports]"]
    foreach device [concat $stacks $devices] {
        set type [dict get $device type]
        lappend lines [format "%s%d %s %s %s %s %s %s %s ng=1 m=1" \
            $prefix($type) $number($type) [dict get $device drain] [dict get $device gate] \
            [dict get $device source] $bulk($type) $model($type) $size($type) $length]
        incr number($type)
    }
    lappend lines ".ends"
    return "[join $lines \n]\n"
}

# Devices of one branch from its output node to its source, stage by stage.
# Inner nodes are named after the output and numbered by the counter that
# the caller names, so stacks of one output never share a node.
proc newt::synth::branch_devices {branch output counter} {
    upvar 1 $counter inner
    set stages [dict get $branch gates]
    set nodes [list $output]
    for {set step 1} {$step < [llength $stages]} {incr step} {
        lappend nodes ${output}_n[incr inner]
    }
    lappend nodes [dict get $branch source]

    set devices {}
    set position 0
    foreach stage $stages {
        set drain [lindex $nodes $position]
        set source [lindex $nodes [incr position]]
        foreach gate $stage {
            lappend devices [dict create type [dict get $branch type] \
                drain $drain gate $gate source $source]
        }
    }
    return $devices
}
