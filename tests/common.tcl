package require tcltest
namespace import ::tcltest::*
tcltest::configure {*}$argv

set ::root [file dirname [file dirname [file normalize [info script]]]]
foreach folder {synth char tech} {
    lappend ::auto_path [file join $::root $folder]
}

# Run a script with one environment variable set, or unset when the value is empty
proc with_env {name value script} {
    set saved [expr {[info exists ::env($name)] ? [list $::env($name)] : {}}]
    if {$value eq ""} {
        unset -nocomplain ::env($name)
    } else {
        set ::env($name) $value
    }
    try {
        uplevel 1 $script
    } finally {
        if {[llength $saved]} {
            set ::env($name) [lindex $saved 0]
        } else {
            unset -nocomplain ::env($name)
        }
    }
}
