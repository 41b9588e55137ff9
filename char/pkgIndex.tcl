package ifneeded newt::ngspice 0.1 [list apply {{dir} {
    source [file join $dir ngspice.tcl]
    package provide newt::ngspice 0.1
}} $dir]
