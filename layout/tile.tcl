# Tiling inside Magic: the ring in one row, the counter, and the whole sensor.

namespace eval ::tile {}

proc ::tile::place {cell instance x {y 0}} {
    box values 0 0 0 0
    getcell $cell child 0 0 parent [leaf::grid $x] [leaf::grid $y]
    identify $instance
}

# The upper row of the folded ring stands this far above the lower, so that
# the two rows' vdd taps and their li keep their spacing (difftap.3, li.3).
# Metal1 fills the gap between the two vdd rails.
namespace eval ::tile {
    variable row_gap 0.1
}

# A cell turned by a Magic orientation (h, v or 180), with its own origin
# at (x, y) in the parent
proc ::tile::place_turned {cell instance x y orientation} {
    box values 0 0 0 0
    getcell $cell child 0 0 parent [leaf::grid $x] [leaf::grid $y] $orientation
    identify $instance
}

# Metal1 pad and via1 at a point, for a metal2 line down to a metal1 track
proc ::tile::via1_pad {x y} {
    leaf::rect metal1 [expr {$x - 0.145}] [expr {$y - 0.175}] [expr {$x + 0.145}] [expr {$y + 0.175}]
    leaf::rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
}

# Metal2 between two via1 pads on one x
proc ::tile::metal2_riser {x y1 y2} {
    via1_pad $x $y1
    via1_pad $x $y2
    leaf::rect metal2 [expr {$x - 0.155}] [expr {min($y1, $y2) - 0.165}] \
        [expr {$x + 0.155}] [expr {max($y1, $y2) + 0.165}]
}

# The ring folded into two rows that share the vdd rail. The lower row holds
# the NAND and the first half of the stages, mirrored so that each output
# leaves at the right edge into the next stage's input track. The upper row
# is turned over and runs back: the rest of the stages and then the buffer,
# whose input is the feedback node. The feedback drops straight from the
# buffer's input to the NAND's a input, and the bias cell closes the far end
# of the lower row. widths holds the drawn widths of ring_nand, the stage,
# ring_buffer and the point's bias cell, and strap the NAND's enable strap.
proc ::tile::ring {point widths strap} {
    set stages [dict get $point S]
    set cell ring_inv_f[dict get $point fn]
    set stage_width [dict get $widths stage]
    set buffer_width [dict get $widths buffer]
    set height [leaf::get height]
    set top [expr {2 * $height + $::tile::row_gap}]
    lassign [leaf::get mid_bus] bus1 bus2
    set middle [expr {($bus1 + $bus2) / 2.0}]
    set upper_middle [expr {$top - $middle}]
    set lower [expr {($stages - 1) / 2}]
    load ring -silent
    units internal
    snap internal

    # Upper row from the left: the buffer, then the last stage back to stage lower + 1
    place_turned ring_buffer xbuf $buffer_width $top 180
    set x $buffer_width
    for {set stage [expr {$stages - 1}]} {$stage > $lower} {incr stage -1} {
        place_turned $cell xinv$stage $x $top v
        set x [expr {$x + $stage_width}]
    }
    set upper_end $x

    # Lower row: the NAND's a input under the via of the last stage's output
    set junction [expr {$buffer_width + 0.3}]
    set nand_x [expr {$junction - 0.2}]
    tile::place ring_nand xnand $nand_x
    set x [expr {$nand_x + [dict get $widths nand]}]
    for {set stage 1} {$stage <= $lower} {incr stage} {
        place_turned $cell xinv$stage [expr {$x + $stage_width}] 0 h
        set x [expr {$x + $stage_width}]
    }
    set lower_end $x
    place ring_bias_[dict get $point bias] xbias $lower_end
    set width [expr {$lower_end + [dict get $widths bias]}]

    # Feedback: from the via at the last stage's output, beside the buffer's
    # input, straight down to the NAND's a input
    metal2_riser $junction $middle $upper_middle

    # Middle of the ring: from the via at the last lower stage's output, up
    # and back on metal2 to the first upper stage's input track, which ends
    # at the upper row's far edge
    set hop_x [expr {$lower_end - 0.3}]
    leaf::rect metal2 [expr {$hop_x - 0.155}] $bus1 [expr {$hop_x + 0.155}] [expr {$top - $bus1}]
    leaf::rect metal2 $upper_end [expr {$top - $bus2}] [expr {$hop_x + 0.155}] [expr {$top - $bus1}]

    # The upper row's buses and vss rail reach over the bias cell and drop
    # to the lower row's on metal2
    lassign [leaf::get low_bus] low1 low2
    lassign [leaf::get high_bus] high1 high2
    lassign [leaf::get vss_rail] vss1 vss2
    set vbn_x [expr {$lower_end + 1.2}]
    set vbp_x [expr {$lower_end + 1.8}]
    set vss_x [expr {$lower_end + 2.4}]
    foreach {y1 y2 x} [list $low1 $low2 $vbn_x $high1 $high2 $vbp_x $vss1 $vss2 $vss_x] {
        set reach [expr {$x + 0.15}]
        leaf::rect metal1 $upper_end [expr {$top - $y2}] $reach [expr {$top - $y1}]
        metal2_riser $x [expr {($y1 + $y2) / 2.0}] [expr {$top - ($y1 + $y2) / 2.0}]
    }

    # Ports on metal
    set out_y1 [expr {$upper_middle - 0.145}]
    set out_y2 [expr {$upper_middle + 0.145}]
    leaf::label_on ring_out metal1 0 $out_y1 0.2 $out_y2 2

    lassign $strap sx1 sy1 sx2 sy2
    set sx1 [expr {$sx1 + $nand_x}]
    set sx2 [expr {$sx2 + $nand_x}]
    set en_y [expr {($sy1 + $sy2) / 2.0}]
    leaf::rect metal1 $sx1 [expr {$en_y - 0.2}] $sx2 [expr {$en_y + 0.2}]
    leaf::label_on en metal1 $sx1 [expr {$en_y - 0.2}] $sx2 [expr {$en_y + 0.2}] 1

    lassign [leaf::get vdd_rail] y1 y2
    leaf::rect metal1 0 $y1 $upper_end [expr {$top - $y1}]
    leaf::label_on vdd metal1 $nand_x $y1 $upper_end $y2 3
    leaf::label_on vss metal1 $nand_x $vss1 $width $vss2 4
    return [dict create width $width height $top out_y $upper_middle nand_x $nand_x]
}

# Counter: the TSPC first bit, the kit inverter that makes the active-low
# clear, and the ripple row of bits 1 to 12. The TSPC sits 0.24 um low so
# that its vss rail lies on the row's; its vdd rail is joined to the row's
# by a metal1 riser in the gap, which also keeps the two n-wells 1.27 apart.
# tspc and ripple are the dicts that tspc::toggle and rows::ripple returned.
proc ::tile::counter {tspc ripple} {
    set drop -0.24
    set tspc_width [dict get $tspc width]
    set inverter_x [expr {$tspc_width + 1.66}]
    set riser_x [expr {$tspc_width + 0.21}]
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
    leaf::rect metal1 [expr {$tspc_width - 0.1}] 4.28 [expr {$riser_x + 0.5}] 4.76
    leaf::rect metal1 $riser_x 2.48 [expr {$riser_x + 0.5}] 4.76
    leaf::rect metal1 $riser_x 2.48 $width 2.96

    # Clear: TSPC clr pad to the inverter's A on metal2
    lassign [shifted [dict get $tspc clr] $drop] cx1 cy1 cx2 cy2
    lassign [centre [list $cx1 $cy1 $cx2 $cy2]] clr_x clr_y
    rows::via $clr_x $clr_y
    set a_x [expr {$inverter_x + 0.27}]
    set a_y 1.20
    rows::stack $a_x $a_y
    jog $clr_x $clr_y $a_x $a_y

    # Inverter output onto the ripple row's clr_n track
    set y_x [expr {$inverter_x + 0.77}]
    rows::stack $y_x 1.135
    rows::track 1.135 $y_x [expr {$ripple_x + 0.30}]

    # TSPC qn to bit 1's clock, over the gap on metal2
    lassign [centre [shifted [dict get $tspc qn] $drop]] qn_x qn_y
    rows::via $qn_x $qn_y
    set clock_x [expr {$ripple_x + 0.725}]
    set clock_y 1.55
    leaf::rect metal1 [expr {$clock_x - 0.145}] 1.30 [expr {$clock_x + 0.145}] [expr {$clock_y + 0.16}]
    leaf::rect via1 [expr {$clock_x - 0.13}] [expr {$clock_y - 0.13}] [expr {$clock_x + 0.13}] [expr {$clock_y + 0.13}]
    jog $qn_x $qn_y $clock_x $clock_y

    # Ports on metal
    leaf::label_on clk metal1 {*}[shifted [dict get $tspc clk] $drop] 1
    leaf::label_on clr metal1 $cx1 $cy1 $cx2 $cy2 2
    leaf::label_on q0 metal1 {*}[shifted [dict get $tspc q] $drop] 3
    for {set bit 1} {$bit <= 12} {incr bit} {
        set qx [expr {$ripple_x + 0.46 + ($bit - 1) * $bit_pitch + 8.805}]
        leaf::label_on q$bit metal1 [expr {$qx - 0.145}] 1.69 [expr {$qx + 0.145}] 1.98 [expr {$bit + 3}]
    }
    leaf::label_on vdd metal1 $riser_x 2.48 $width 2.96 16
    leaf::label_on vss metal1 0 -0.24 $width 0.24 17
    return [dict create width $width]
}

proc ::tile::centre {box} {
    lassign $box x1 y1 x2 y2
    return [list [expr {($x1 + $x2) / 2.0}] [expr {($y1 + $y2) / 2.0}]]
}

# Metal2 from one via along y1 to x2, then along x2 to y2
proc ::tile::jog {x1 y1 x2 y2} {
    rows::track $y1 $x1 $x2
    leaf::rect metal2 [expr {$x2 - 0.16}] [expr {min($y1, $y2) - 0.13}] [expr {$x2 + 0.16}] [expr {max($y1, $y2) + 0.13}]
}

proc ::tile::shifted {box dy} {
    lassign $box x1 y1 x2 y2
    return [list $x1 [expr {$y1 + $dy}] $x2 [expr {$y2 + $dy}]]
}

# Origin of an unturned instance in its parent, from the two bounding boxes
proc ::tile::origin {parent instance cell} {
    load $cell -silent
    select top cell
    lassign [box values] cell_x cell_y
    load $parent -silent
    select cell $instance
    lassign [box values] at_x at_y
    select clear
    return [list [expr {($at_x - $cell_x) / 200.0}] [expr {($at_y - $cell_y) / 200.0}]]
}

# Metal1 to metal3 over one centre. Both cuts take their 0.085 side of
# enclosure across (via.5a, via2.4a), so the metal2 pad is 0.37 by 0.28.
proc ::tile::metal3_stack {x y} {
    leaf::rect metal1 [expr {$x - 0.16}] [expr {$y - 0.13}] [expr {$x + 0.16}] [expr {$y + 0.13}]
    leaf::rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
    leaf::rect metal2 [expr {$x - 0.185}] [expr {$y - 0.14}] [expr {$x + 0.185}] [expr {$y + 0.14}]
    leaf::rect via2 [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
    leaf::rect metal3 [expr {$x - 0.165}] [expr {$y - 0.165}] [expr {$x + 0.165}] [expr {$y + 0.165}]
}

proc ::tile::metal3_line {x1 y1 x2 y2} {
    leaf::rect metal3 [expr {min($x1, $x2) - 0.15}] [expr {min($y1, $y2) - 0.15}] \
        [expr {max($x1, $x2) + 0.15}] [expr {max($y1, $y2) + 0.15}]
}

# Sensor: the folded ring, mirrored so that its NAND end and ring_out face
# the counter, and the counter in one row on the ring cells' row plan, both
# 0.24 um low so that their vss rails lie on the kit rows'. The register is
# turned upside down over the ripple row and shares its vdd rail. Bit k runs
# on metal3 from the counter's q pad up to one of five levels, across, and
# up to the register's d pad.
proc ::tile::sensor {point ring nand tspc} {
    variable ::rows::counter_bit
    variable ::rows::register_bit
    set drop -0.24
    set bits 13
    set top [expr {$bits - 1}]
    set ring_width [dict get $ring width]
    set counter_x $ring_width

    # Counter outputs, from the placed cells
    lassign [origin counter xbit0 tspc_toggle] tspc_x tspc_y
    lassign [origin counter xbits ripple] ripple_x
    lassign [dict get $tspc q] x1 y1 x2 y2
    set q_x(0) [expr {$counter_x + $tspc_x + ($x1 + $x2) / 2.0}]
    set q_y(0) [expr {$tspc_y + ($y1 + $y2) / 2.0}]
    lassign [dict get $counter_bit q] bit_q_x bit_q_y
    for {set bit 1} {$bit < $bits} {incr bit} {
        lassign [origin ripple bit$bit [dict get $counter_bit cell]] bit_x
        set q_x($bit) [expr {$counter_x + $ripple_x + $bit_x + $bit_q_x}]
        set q_y($bit) $bit_q_y
    }
    set counter_end [expr {$q_x($top) - $bit_q_x + [dict get $counter_bit width] + $::rows::tap_width}]

    # Register inputs, in its own frame
    lassign [dict get $register_bit data] data_x data_y
    for {set bit 0} {$bit < $bits} {incr bit} {
        lassign [origin hold_register bit$bit [dict get $register_bit cell]] origin_x($bit)
    }
    lassign $::rows::vdd_rail rail1 rail2
    set register_y [expr {$rail1 + $rail2}]

    # Register centred on the spread of the counter outputs, on the ripple
    # row's sites so that the rail contacts of the two rows coincide
    set site $::rows::tap_width
    set first [expr {$q_x(0) - $origin_x(0) - $data_x}]
    set last [expr {$q_x($top) - $origin_x($top) - $data_x}]
    set row_x [expr {$counter_x + $ripple_x}]
    set sites [expr {round((($first + $last) / 2.0 - $row_x) / $site)}]
    set register_x [expr {round(($row_x + $sites * $site) * 200.0) / 200.0}]
    set register_end [expr {$register_x + $origin_x($top) + [dict get $register_bit width] + $::rows::tap_width}]

    load sensor -silent
    units internal
    snap internal
    place_turned ring xring $ring_width $drop h
    place counter xcounter $counter_x
    box values 0 0 0 0
    getcell hold_register child 0 0 parent [leaf::grid $register_x] [leaf::grid $register_y] v
    identify xregister

    # Rails
    leaf::rect metal1 0 -0.24 $counter_end 0.24
    leaf::label_on VSS metal1 0 -0.24 $counter_end 0.24 18
    lassign [leaf::get vdd_rail] y1 y2
    leaf::rect metal1 0 [expr {$y1 + $drop}] $ring_width [expr {$y2 + $drop}]
    leaf::label_on VDD metal1 0 [expr {$y1 + $drop}] $ring_width [expr {$y2 + $drop}] 17

    # Register vss rail to the row's, on metal3 past the last counter bit
    set tie_x [expr {$counter_end - 0.5}]
    set tie_y $register_y
    leaf::rect metal1 $register_end [expr {$tie_y - 0.24}] [expr {$tie_x + 0.3}] [expr {$tie_y + 0.24}]
    metal3_stack $tie_x $tie_y
    metal3_stack $tie_x 0
    metal3_line $tie_x 0 $tie_x $tie_y

    # One n-well from the ring's upper row over the gap to the TSPC's, which
    # would otherwise touch in a sliver
    set well_top [expr {[dict get $ring height] - [leaf::get nwell_y] + $drop}]
    leaf::rect nwell [expr {$ring_width - [dict get $ring nand_x]}] [expr {[leaf::get nwell_y] + $drop}] \
        [expr {$ring_width + 0.3}] $well_top

    # Ring output to the counter clock, on metal2 down the gap between the
    # NAND and the TSPC
    set out_x [expr {$ring_width - 0.1}]
    set out_y [expr {[dict get $ring out_y] + $drop}]
    lassign [dict get $tspc clk] x1 y1 x2 y2
    set clock_x [expr {$counter_x + $tspc_x + ($x1 + $x2) / 2.0}]
    set clock_y [expr {$tspc_y + ($y1 + $y2) / 2.0}]
    rows::via $out_x $out_y
    rows::via $clock_x $clock_y
    leaf::rect metal2 [expr {$out_x - 0.16}] [expr {min($out_y, $clock_y) - 0.13}] \
        [expr {$out_x + 0.16}] [expr {max($out_y, $clock_y) + 0.13}]
    rows::track $clock_y $out_x $clock_x
    leaf::label_on ring_out metal2 [expr {$out_x - 0.16}] [expr {$clock_y - 0.13}] [expr {$out_x + 0.16}] [expr {$clock_y + 0.13}]

    # Counter outputs to the register inputs. A net that passes over the
    # next one's vertical takes the level above it. A via on the centre of
    # a register d pad would come 0.125 from the load track on metal2, so
    # it sits 0.045 off the centre, away from the track.
    set clearance 0.62
    set d_y [expr {$register_y - $data_y + 0.045}]
    for {set bit 0} {$bit < $bits} {incr bit} {
        set d_x($bit) [expr {$register_x + $origin_x($bit) + $data_x}]
    }
    for {set bit [expr {$bits - 1}]} {$bit >= 0} {incr bit -1} {
        set next [expr {$bit + 1}]
        set level($bit) 0
        if {$d_x($bit) > $q_x($bit) && $next < $bits && $d_x($next) > $q_x($next)
                && $d_x($bit) + $clearance > $q_x($next)} {
            set level($bit) [expr {$level($next) + 1}]
        }
    }
    for {set bit 0} {$bit < $bits} {incr bit} {
        set before [expr {$bit - 1}]
        if {$d_x($bit) < $q_x($bit) && $before >= 0 && $d_x($before) < $q_x($before)
                && $d_x($bit) - $clearance < $q_x($before)} {
            set level($bit) [expr {$level($before) + 1}]
        }
    }
    set levels 4
    for {set bit 0} {$bit < $bits} {incr bit} {
        if {$level($bit) > $levels} {
            error "bit $bit needs level $level($bit) of $levels"
        }
        set y [expr {$bit_q_y + ($d_y - $bit_q_y) * $level($bit) / double($levels)}]
        set y [expr {round($y * 200.0) / 200.0}]
        metal3_stack $q_x($bit) $q_y($bit)
        metal3_stack $d_x($bit) $d_y
        metal3_line $q_x($bit) $q_y($bit) $q_x($bit) $y
        metal3_line $q_x($bit) $y $d_x($bit) $y
        metal3_line $d_x($bit) $y $d_x($bit) $d_y
        leaf::label_on q$bit metal3 [expr {$q_x($bit) - 0.15}] [expr {$q_y($bit) - 0.15}] \
            [expr {$q_x($bit) + 0.15}] [expr {$q_y($bit) + 0.15}]
    }

    # Ports on metal
    lassign [dict get $nand strap] x1 y1 x2 y2
    set nand_x [dict get $ring nand_x]
    lassign [list [expr {$ring_width - $nand_x - $x2}] [expr {$ring_width - $nand_x - $x1}]] x1 x2
    leaf::rect metal1 $x1 [expr {$y1 + $drop}] $x2 [expr {$y2 + $drop}]
    leaf::label_on EN metal1 $x1 [expr {$y1 + $drop}] $x2 [expr {$y2 + $drop}] 1
    lassign [dict get $tspc clr] x1 y1 x2 y2
    set x1 [expr {$x1 + $counter_x + $tspc_x}]
    set x2 [expr {$x2 + $counter_x + $tspc_x}]
    leaf::rect metal1 $x1 [expr {$y1 + $tspc_y}] $x2 [expr {$y2 + $tspc_y}]
    leaf::label_on CLR metal1 $x1 [expr {$y1 + $tspc_y}] $x2 [expr {$y2 + $tspc_y}] 2
    lassign [dict get $register_bit clock] - clock_y
    set load_y [expr {$register_y - $clock_y}]
    leaf::rect metal2 $register_x [expr {$load_y - 0.13}] [expr {$register_x + 0.30}] [expr {$load_y + 0.13}]
    leaf::label_on LOAD metal2 $register_x [expr {$load_y - 0.13}] [expr {$register_x + 0.30}] [expr {$load_y + 0.13}] 3
    lassign [dict get $register_bit q] count_x count_y
    set count_y [expr {$register_y - $count_y}]
    for {set bit 0} {$bit < $bits} {incr bit} {
        set x [expr {$register_x + $origin_x($bit) + $count_x}]
        set pad [list [expr {$x - 0.145}] [expr {$count_y - 0.145}] [expr {$x + 0.145}] [expr {$count_y + 0.145}]]
        leaf::rect metal1 {*}$pad
        leaf::label_on COUNT\[$bit\] metal1 {*}$pad [expr {$bit + 4}]
    }
    return [dict create width $counter_end]
}
