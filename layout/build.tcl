# Draws every leaf cell at the design point and the TSPC sizes, tiles the ring, the counter, the register and the sensor, and writes .mag and GDS.
# Run inside Magic from the project root: the points and the output folder come from the environment.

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
    set tspc_file [expr {[info exists env(TSPC_POINT)] ? $env(TSPC_POINT) : "design/tspc.point"}]
    set out [expr {[info exists env(BUILD)] ? $env(BUILD) : "build"}]
    set point [point::read $point_file]
    set tspc_point [point::read_tspc $tspc_file]
    if {[dict get $point topology] ne "split"} {
        error "$point_file: only the split ring is drawn; the plain ring is netlisted for the recorded grid"
    }
    # Magic's load would read a cell left by an earlier build and paint over it
    file delete -force [file join $out mag]
    file mkdir [file join $out mag] [file join $out gds]

    drc off
    random seed 1
    cd [file join $out mag]

    dict with point {}
    for {set fingers 1} {$fingers <= 4} {incr fingers} {
        set drawn($fingers) [leaf::starved ring_inv_f$fingers $fingers $point]
        save ring_inv_f$fingers
    }
    set nand [leaf::nand ring_nand $fn $fp $Ln $Lp $wn $wp]
    save ring_nand
    set buffer_l [point::fixed buffer_l]
    set buffer [leaf::inverter ring_buffer [point::fixed buffer_fn] [point::fixed buffer_fp] \
        $buffer_l $buffer_l $wn $wp 1]
    save ring_buffer
    # Both bias cells, so that the one the ring does not use stays signed off too
    foreach kind [point::biases] {
        set bias_width($kind) [leaf::bias ring_bias_$kind $kind [point::bias_point $point $kind]]
        save ring_bias_$kind
    }
    set widths [dict create nand [dict get $nand width] stage $drawn($fn) buffer $buffer \
        bias $bias_width([dict get $point bias])]
    set ring [tile::ring $point $widths [dict get $nand strap]]
    save ring
    set tspc [tspc::toggle $tspc_point]
    save tspc_toggle

    # Counter bits 1 to 12 and the holding register, on kit cells
    set ripple [rows::ripple]
    save ripple
    rows::hold_register
    save hold_register
    tile::counter $tspc $ripple
    save counter
    tile::sensor $point $ring $nand $tspc
    save sensor

    cd $root
    foreach cell {ring_inv_f1 ring_inv_f2 ring_inv_f3 ring_inv_f4 ring_nand ring_buffer ring_bias_split ring_bias_mixed ring tspc_toggle ripple hold_register counter sensor} {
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
