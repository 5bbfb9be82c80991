# flat extraction of a built cell with its wiring capacitance, for comparing with the schematic
# CELL (environment) names the cell, thevix_core by default
set cell thevix_core
if {[info exists env(CELL)] && $env(CELL) ne ""} {
    set cell $env(CELL)
}
if {[catch {
    gds read $cell.gds
    load $cell
    extract do local
    extract do capacitance
    extract all
    ext2spice hierarchy off
    ext2spice format ngspice
    ext2spice cthresh 0
    ext2spice subcircuit top on
    ext2spice -o $cell.spice
} message]} {
    puts stderr "error: $message"
    exit 1
}
quit -noprompt
