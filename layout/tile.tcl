# Tiling of the ring inside Magic: the NAND, S - 1 inverters and the buffer in one row.

namespace eval ::tile {}

proc ::tile::place {cell instance x} {
    box values 0 0 0 0
    getcell $cell child 0 0 parent [leaf::grid $x] 0
    identify $instance
}

# Local interconnect, contact, metal1 pad and via1 at a point on the middle bus
proc ::tile::via_stack {x y} {
    leaf::rect mcon [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}]
    leaf::rect metal1 [expr {$x - 0.145}] [expr {$y - 0.175}] [expr {$x + 0.145}] [expr {$y + 0.175}]
    leaf::rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
}

# nand and inverter are the dicts that the leaf procedures returned
proc ::tile::ring {point nand inverter} {
    set stages [dict get $point S]
    set cell ring_inv_f[dict get $point fn]
    set nand_width [dict get $nand width]
    set inverter_width [dict get $inverter width]
    load ring -silent
    units internal
    snap internal

    place ring_nand xnand 0
    set x $nand_width
    for {set stage 1} {$stage < $stages} {incr stage} {
        place $cell xinv$stage $x
        set x [expr {$x + $inverter_width}]
    }
    set buffer_x $x
    place $cell xbuf $buffer_x
    set width [expr {$buffer_x + $inverter_width}]

    # Feedback from the last inverter's output to the NAND's a input, on metal2
    lassign [leaf::get mid_bus] bus1 bus2
    set middle [expr {($bus1 + $bus2) / 2.0}]
    leaf::rect locali -0.40 $bus1 0 $bus2
    set start_x -0.225
    set end_x [expr {$buffer_x - 0.215}]
    via_stack $start_x $middle
    via_stack $end_x $middle
    leaf::rect metal2 [expr {$start_x - 0.155}] $bus1 [expr {$end_x + 0.155}] $bus2

    # Ports on metal
    set out_x [expr {$width - 0.215}]
    leaf::rect mcon [expr {$out_x - 0.085}] [expr {$middle - 0.085}] [expr {$out_x + 0.085}] [expr {$middle + 0.085}]
    leaf::rect metal1 [expr {$out_x - 0.145}] [expr {$middle - 0.145}] [expr {$out_x + 0.145}] [expr {$middle + 0.145}]
    leaf::label_on ring_out metal1 [expr {$out_x - 0.145}] [expr {$middle - 0.145}] [expr {$out_x + 0.145}] [expr {$middle + 0.145}] 2

    lassign [dict get $nand strap] sx1 sy1 sx2 sy2
    set en_y [expr {($sy1 + $sy2) / 2.0}]
    leaf::rect metal1 $sx1 [expr {$en_y - 0.2}] $sx2 [expr {$en_y + 0.2}]
    leaf::label_on en metal1 $sx1 [expr {$en_y - 0.2}] $sx2 [expr {$en_y + 0.2}] 1

    foreach {name rail index} {vdd vdd_rail 3 vss vss_rail 4} {
        lassign [leaf::get $rail] y1 y2
        leaf::rect metal1 0 $y1 $width $y2
        leaf::label_on $name metal1 0 $y1 $width $y2 $index
    }
    return [dict create width $width]
}
