# Extracts the ring and its TSPC load from the cells that build.tcl drew.
# Run inside Magic from the project root; BUILD names the build folder.

proc main {} {
    global env
    set out [expr {[info exists env(BUILD)] ? $env(BUILD) : "build"}]
    set mag [file normalize [file join $out mag]]
    set extracted [file normalize [file join $out extracted]]
    file mkdir $extracted

    drc off
    cd $mag
    foreach cell {ring tspc_toggle} {
        if {![file exists $cell.mag]} {
            error "no $cell.mag in $mag"
        }
        load $cell
        select top cell
        expand

        # Flat netlist with every coupling and area capacitance kept
        extract no resistance
        extract all
        ext2spice lvs
        ext2spice hierarchy off
        ext2spice subcircuit top on
        ext2spice cthresh 0
        ext2spice -o [file join $extracted $cell.spice]
    }
    puts "extract: wrote $extracted"
}

if {[catch main message]} {
    puts stderr "extract: $message"
    exit 1
}
quit -noprompt
