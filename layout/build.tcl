# draws the core's cells into the working folder, one GDS each
# CELLS (environment) names the one cell written; its blocks are drawn with it
# pads keeps each cell's port dict, which the level above routes to
set here [file dirname [info script]]
set needs {thevix_comparator {} thevix_latch {} thevix_core {thevix_comparator thevix_latch}}
set written [dict keys $needs]
if {[info exists env(CELLS)] && $env(CELLS) ne ""} {
    set written $env(CELLS)
}

# magic drops the RPM layer of a res_high_po cell written a second time in one session,
# so every GDS gets a session of its own
if {[llength $written] != 1} {
    puts stderr "error: one cell a session, not $written"
    exit 1
}

# a script error must fail the make target, so leave magic with a code
if {[catch {
    source [file join $here common.tcl]
    drc off
    snap internal
    set drawn {}
    set pads {}
    foreach cell $written {
        if {![dict exists $needs $cell]} {
            error "no drawn cell $cell"
        }
        foreach block [concat [dict get $needs $cell] $cell] {
            if {$block ni $drawn} {
                source [file join $here $block.tcl]
                dict set pads $block [$block]
                lappend drawn $block
            }
        }
    }
    foreach cell $written {
        load $cell
        gds write $cell.gds
    }
} message]} {
    puts stderr "error: $message"
    exit 1
}
quit -noprompt
