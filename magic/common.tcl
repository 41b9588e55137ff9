# A Tcl error in a batch script leaves Magic at its prompt with exit status 0,
# so each script runs its steps inside one catch that ends in newt_fail.

proc newt_fail {script message} {
    puts stderr "magic/$script.tcl: $message"
    exit 1
}

proc newt_usage {script} {
    return "usage: NEWT_CELL=CELL \[NEWT_CELLS=DIR\] \[NEWT_OUT=DIR\] magic -dnull -noconsole\
        -rcfile \$PDK_ROOT/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc magic/$script.tcl < /dev/null"
}

# Reads the environment, loads the layout and returns root, cell, folder, layout and outdir
proc newt_load {script} {
    global env
    set root [file dirname [file dirname [file normalize [info script]]]]

    # Inputs
    if {![info exists env(PDK_ROOT)] || $env(PDK_ROOT) eq ""} {
        error "PDK_ROOT is not set; Magic needs the kit's tech file under it\n[newt_usage $script]"
    }
    if {![info exists env(NEWT_CELL)] || $env(NEWT_CELL) eq ""} {
        error "NEWT_CELL is not set\n[newt_usage $script]"
    }
    set cell $env(NEWT_CELL)
    set cells [file join $root cells]
    if {[info exists env(NEWT_CELLS)] && $env(NEWT_CELLS) ne ""} {
        set cells [file normalize $env(NEWT_CELLS)]
    }
    set outdir [file join $root build $script]
    if {[info exists env(NEWT_OUT)] && $env(NEWT_OUT) ne ""} {
        set outdir [file normalize $env(NEWT_OUT)]
    }
    set folder [file join $cells $cell]
    set layout [file join $folder $cell.mag]
    if {![file exists $layout]} {
        error "layout $layout is missing"
    }
    if {[tech name] ne "ihp-sg13g2"} {
        error "Magic runs tech \"[tech name]\", not ihp-sg13g2; start it with the kit's magicrc"
    }

    # Layout
    # Magic's "load" of a missing file makes an empty cell, hence the test above.
    random seed 1
    addpath $folder
    load [file join $folder $cell] -silent
    return [dict create root $root cell $cell folder $folder layout $layout outdir $outdir]
}

# Writes through one Magic command and fails on any problem Magic reports
proc newt_write {command target layout} {
    file mkdir [file dirname $target]
    file delete $target
    feedback clear
    {*}$command $target
    set problems [feedback count]
    if {$problems > 0} {
        for {set entry 1} {$entry <= $problems} {incr entry} {
            feedback find $entry
        }
        file delete $target
        error "Magic reported $problems problems writing $target from $layout (listed above)"
    }
    if {![file exists $target] || [file size $target] == 0} {
        error "Magic wrote nothing to $target"
    }
}
