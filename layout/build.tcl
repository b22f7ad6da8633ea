# Draws every leaf cell at the design point, tiles the ring, the counter, the register and the sensor, and writes .mag and GDS.
# Run inside Magic from the project root: the point and the output folder come from the environment.

proc main {} {
    global env
    set root [pwd]
    lappend ::auto_path [file join $root lib]
    package require dawnring::point
    source [file join $root layout leaf.tcl]
    source [file join $root layout tile.tcl]
    source [file join $root layout tspc.tcl]
    source [file join $root layout rows.tcl]

    set point_file [expr {[info exists env(POINT)] ? $env(POINT) : "design/sensor.point"}]
    set out [expr {[info exists env(BUILD)] ? $env(BUILD) : "build"}]
    set point [point::read $point_file]
    # Magic's load would read a cell left by an earlier build and paint over it
    file delete -force [file join $out mag]
    file mkdir [file join $out mag] [file join $out gds]

    drc off
    random seed 1
    cd [file join $out mag]

    dict with point {}
    for {set fingers 1} {$fingers <= 4} {incr fingers} {
        set drawn($fingers) [leaf::inverter ring_inv_f$fingers $fingers $fp $Ln $Lp $wn $wp]
        save ring_inv_f$fingers
    }
    set nand [leaf::nand ring_nand $fn $fp $Ln $Lp $wn $wp]
    save ring_nand
    tile::ring $point $nand [dict create width $drawn($fn)]
    save ring
    set tspc [tspc::toggle $point]
    save tspc_toggle

    # Counter bits 1 to 12 and the holding register, on kit cells
    set ripple [rows::ripple]
    save ripple
    rows::hold_register
    save hold_register
    tile::counter $tspc $ripple
    save counter
    tile::sensor $point $nand [dict create width $drawn($fn)] $tspc
    save sensor

    cd $root
    foreach cell {ring_inv_f1 ring_inv_f2 ring_inv_f3 ring_inv_f4 ring_nand ring tspc_toggle ripple hold_register counter sensor} {
        load $cell
        select top cell
        gds write [file join $out gds $cell.gds]
    }
    puts "layout: built [file join $out gds] at $point_file"
}

if {[catch main message]} {
    puts stderr "layout: $message"
    exit 1
}
exit 0
