package require tcltest
namespace import ::tcltest::*
tcltest::configure {*}$argv

set ::root [file dirname [file dirname [file normalize [info script]]]]
foreach folder {synth char tech} {
    lappend ::auto_path [file join $::root $folder]
}
