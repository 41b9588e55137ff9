set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root hard hardening.tcl]

if {[catch {
    foreach name {SIGNOFF_NETLIST SIGNOFF_DIR} {
        if {![info exists env($name)] || $env($name) eq ""} {
            error "$name is not set; signoff runs this bench"
        }
    }
    set cells [newt::hard::library_cells [file join $root signoff newt.toml]]
    set results [dict create]
    set latches [dict create]
    foreach cell $cells {
        dict set latches $cell [newt::hard::cell_latches $cell]
        set layout [file join $root cells $cell $cell.mag]
        set folder [file join $env(SIGNOFF_DIR) hard $cell]
        dict set results $cell [newt::hard::measure $layout [dict get $latches $cell] $folder]
    }
    set checked [newt::hard::check_netlist $env(SIGNOFF_NETLIST) $results $latches]

    puts [join [newt::hard::summary $results] \n]
    puts "netlist of [join $checked {, }] matches its measured layout"
    puts [join [newt::hard::figures $results] \n]
} message]} {
    puts stderr "benches/hardening.tcl: $message"
    exit 1
}
