package ifneeded newt::synth 0.1 [list apply {{dir} {
    foreach file {table.tcl dvl.tcl netlist.tcl cell.tcl} {
        source [file join $dir $file]
    }
    package provide newt::synth 0.1
}} $dir]
