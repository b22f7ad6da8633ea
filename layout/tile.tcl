# Tiling of the ring inside Magic: the NAND, S - 1 inverters and the buffer in one row.

namespace eval ::tile {}

proc ::tile::place {cell instance x {y 0}} {
    box values 0 0 0 0
    getcell $cell child 0 0 parent [leaf::grid $x] [leaf::grid $y]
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

# Counter: the TSPC first bit, the kit inverter that makes the active-low
# clear, and the ripple row of bits 1 to 12. The TSPC sits 0.24 um low so
# that its vss rail lies on the row's; its vdd rail is joined to the row's
# by a metal1 riser in the gap, which also keeps the two n-wells 1.27 apart.
# tspc and ripple are the dicts that tspc::toggle and rows::ripple returned.
proc ::tile::counter {tspc ripple} {
    set drop -0.24
    set tspc_width [dict get $tspc width]
    set inverter_x 10.35
    set inverter_width 1.38
    set ripple_x [expr {$inverter_x + $inverter_width}]
    set bit_pitch 11.04
    load counter -silent
    units internal
    snap internal

    place tspc_toggle xbit0 0 $drop
    place sky130_fd_sc_hd__inv_2 xclear $inverter_x
    place ripple xbits $ripple_x
    set width [expr {$ripple_x + [dict get $ripple width]}]

    # Rails
    leaf::rect metal1 0 -0.24 $width 0.24
    leaf::rect metal1 [expr {$tspc_width - 0.1}] [expr {4.28}] 9.40 4.76
    leaf::rect metal1 8.90 2.48 9.40 4.76
    leaf::rect metal1 8.90 2.48 $width 2.96

    # Clear: TSPC clr pad to the inverter's A on metal2
    lassign [shifted [dict get $tspc clr] $drop] cx1 cy1 cx2 cy2
    set clr_x [expr {($cx1 + $cx2) / 2.0}]
    set clr_y [expr {($cy1 + $cy2) / 2.0}]
    rows::via $clr_x $clr_y
    set a_x [expr {$inverter_x + 0.27}]
    set a_y 1.20
    rows::stack $a_x $a_y
    rows::track $clr_y $clr_x $a_x
    leaf::rect metal2 [expr {$a_x - 0.16}] [expr {$clr_y - 0.13}] [expr {$a_x + 0.16}] [expr {$a_y + 0.13}]

    # Inverter output onto the ripple row's clr_n track
    set y_x [expr {$inverter_x + 0.77}]
    rows::stack $y_x 1.135
    rows::track 1.135 $y_x [expr {$ripple_x + 0.30}]

    # TSPC qn to bit 1's clock, over the gap on metal2
    lassign [shifted [dict get $tspc qn] $drop] nx1 ny1 nx2 ny2
    set qn_x [expr {($nx1 + $nx2) / 2.0}]
    set qn_y [expr {($ny1 + $ny2) / 2.0}]
    rows::via $qn_x $qn_y
    set clock_x [expr {$ripple_x + 0.725}]
    set clock_y 1.55
    leaf::rect metal1 [expr {$clock_x - 0.145}] 1.30 [expr {$clock_x + 0.145}] [expr {$clock_y + 0.16}]
    leaf::rect via1 [expr {$clock_x - 0.13}] [expr {$clock_y - 0.13}] [expr {$clock_x + 0.13}] [expr {$clock_y + 0.13}]
    rows::track $qn_y $qn_x $clock_x
    leaf::rect metal2 [expr {$clock_x - 0.16}] [expr {$clock_y - 0.13}] [expr {$clock_x + 0.16}] [expr {$qn_y + 0.13}]

    # Ports on metal
    leaf::label_on clk metal1 {*}[shifted [dict get $tspc clk] $drop] 1
    leaf::label_on clr metal1 $cx1 $cy1 $cx2 $cy2 2
    leaf::label_on q0 metal1 {*}[shifted [dict get $tspc q] $drop] 3
    for {set bit 1} {$bit <= 12} {incr bit} {
        set qx [expr {$ripple_x + 0.46 + ($bit - 1) * $bit_pitch + 8.805}]
        leaf::label_on q$bit metal1 [expr {$qx - 0.145}] 1.69 [expr {$qx + 0.145}] 1.98 [expr {$bit + 3}]
    }
    leaf::label_on vdd metal1 8.90 2.48 $width 2.96 16
    leaf::label_on vss metal1 0 -0.24 $width 0.24 17
    return [dict create width $width]
}

proc ::tile::shifted {box dy} {
    lassign $box x1 y1 x2 y2
    return [list $x1 [expr {$y1 + $dy}] $x2 [expr {$y2 + $dy}]]
}
