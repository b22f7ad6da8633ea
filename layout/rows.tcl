# Rows of sky130_fd_sc_hd cells: bits 1 to 12 of the ripple counter and the holding register.
# Sourced inside Magic after leaf.tcl; every length is in um, from the kit cell's origin.

namespace eval ::rows {
    variable tap sky130_fd_sc_hd__tapvpwrvgnd_1
    variable tap_width 0.46
    variable vss_rail {-0.24 0.24}
    variable vdd_rail {2.48 2.96}

    # Pin contacts from the kit's LEF, x and y of the contact's centre. The
    # carry is an li strip from this cell's Q_N to the next cell's CLK.
    variable counter_bit [dict create \
        cell       sky130_fd_sc_hd__dfrbp_1 \
        width      10.58 \
        clock      {0.265 1.40} \
        data       {1.645 0.72} \
        reset      {7.19 1.135} \
        q          {8.805 1.835} \
        q_n        {10.33 0.72} \
        carry      {10.30 1.10 0.30 1.28}]
    variable register_bit [dict create \
        cell       sky130_fd_sc_hd__dfxtp_1 \
        width      7.36 \
        clock      {0.265 1.255} \
        data       {1.51 0.885} \
        q          {7.05 1.985}]
}

proc ::rows::place {cell instance x} {
    box values 0 0 0 0
    getcell $cell child 0 0 parent [leaf::grid $x] 0
    identify $instance
}

# Cells and taps left to right, a tap before the first cell, after the last
# and after every group of cells. Instances are named bit FIRST onwards.
# Returns the x of each cell and the row width.
proc ::rows::lay {cell width count group first} {
    variable tap
    variable tap_width
    set x 0.0
    set origins {}
    set taps 0
    for {set index 0} {$index < $count} {incr index} {
        if {$index % $group == 0} {
            place $tap tap$taps $x
            incr taps
            set x [expr {$x + $tap_width}]
        }
        place $cell bit[expr {$first + $index}] $x
        lappend origins $x
        set x [expr {$x + $width}]
    }
    place $tap tap$taps $x
    return [list $origins [expr {$x + $tap_width}]]
}

# Contact from li to metal1 on a pad of dx by dy either side of the centre.
# The default pad passes the cut by 0.06 and just holds the least metal1 area (met1.6).
proc ::rows::mcon {x y {dx 0.145} {dy 0.145}} {
    leaf::rect mcon [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}]
    set pad [list [expr {$x - $dx}] [expr {$y - $dy}] [expr {$x + $dx}] [expr {$y + $dy}]]
    leaf::rect metal1 {*}$pad
    return $pad
}

# Contact from li to metal2 over one centre. The pad passes the via1 cut by
# 0.085 above and below (via.5a), and the mcon by 0.06 across.
proc ::rows::stack {x y} {
    leaf::rect mcon [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}]
    leaf::rect metal1 [expr {$x - 0.145}] [expr {$y - 0.16}] [expr {$x + 0.145}] [expr {$y + 0.16}]
    leaf::rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
}

# Contact from metal1 to metal2 on a pad of the kit cell, whose own metal1
# passes the cut by less than via.5a asks
proc ::rows::via {x y} {
    leaf::rect metal1 [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$x + 0.13}] [expr {$y + 0.16}]
    leaf::rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
}

# Metal2 track through the via centres at height y, passing the end cuts by 0.085
proc ::rows::track {y x1 x2} {
    leaf::rect metal2 [expr {$x1 - 0.16}] [expr {$y - 0.13}] [expr {$x2 + 0.16}] [expr {$y + 0.13}]
}

proc ::rows::at {origin point} {
    lassign $point x y
    return [list [expr {$origin + $x}] $y]
}

proc ::rows::rails {width first} {
    variable vss_rail
    variable vdd_rail
    foreach {name rail index} [list vdd $vdd_rail $first vss $vss_rail [expr {$first + 1}]] {
        lassign $rail y1 y2
        leaf::rect metal1 0 $y1 $width $y2
        leaf::label_on $name metal1 0 $y1 $width $y2 $index
    }
}

# Bits 1 to 12 of the ripple counter, one dfrbp_1 each. A bit's D is its own
# Q_N, and its clock is the Q_N of the bit before it, joined on li across the tap.
proc ::rows::ripple {} {
    variable counter_bit
    set bits 12
    load ripple -silent
    units internal
    snap internal

    dict with counter_bit {}
    lassign [lay $cell $width $bits 1 1] origins row_width

    # Toggle feedback, Q_N to D on metal2
    foreach origin $origins {
        lassign [at $origin $data] dx dy
        lassign [at $origin $q_n] nx ny
        stack $dx $dy
        stack $nx $ny
        track $dy $dx $nx
    }

    # Carry, Q_N to the next bit's clock on li
    lassign $carry x1 y1 x2 y2
    foreach origin [lrange $origins 0 end-1] next [lrange $origins 1 end] {
        leaf::rect locali [expr {$origin + $x1}] $y1 [expr {$next + $x2}] $y2
    }

    # Clear to every RESET_B on metal2
    lassign $reset rx ry
    foreach origin $origins {
        via [expr {$origin + $rx}] $ry
    }
    track $ry 0.16 [expr {$row_width - 0.16}]
    leaf::label_on clr_n metal2 0 [expr {$ry - 0.13}] 0.30 [expr {$ry + 0.13}] 2

    # Ports on metal
    lassign [at [lindex $origins 0] $clock] cx cy
    # Narrow and tall, 0.17 clear of the kit's metal1 on the right
    leaf::label_on clk metal1 {*}[mcon $cx $cy 0.115 0.185] 1
    for {set bit 1} {$bit <= $bits} {incr bit} {
        lassign [at [lindex $origins $bit-1] $q] qx qy
        leaf::label_on q$bit metal1 {*}[mcon $qx $qy] [expr {$bit + 2}]
    }
    rails $row_width [expr {$bits + 3}]
    return [dict create width $row_width]
}

# Holding register, 13 dfxtp_1 clocked together by load. Two bits lie between
# taps, so no point of the row is more than 7.4 um from a tap.
proc ::rows::hold_register {} {
    variable register_bit
    set bits 13
    load hold_register -silent
    units internal
    snap internal

    dict with register_bit {}
    lassign [lay $cell $width $bits 2 0] origins row_width

    # Load to every clock on metal2
    lassign $clock kx ky
    foreach origin $origins {
        stack [expr {$origin + $kx}] $ky
    }
    track $ky 0.16 [expr {$row_width - 0.16}]
    leaf::label_on load metal2 0 [expr {$ky - 0.13}] 0.30 [expr {$ky + 0.13}] 1

    # Ports on metal
    for {set bit 0} {$bit < $bits} {incr bit} {
        set origin [lindex $origins $bit]
        lassign [at $origin $data] dx dy
        leaf::label_on d$bit metal1 {*}[mcon $dx $dy] [expr {$bit + 2}]
        lassign [at $origin $q] qx qy
        leaf::label_on count$bit metal1 {*}[mcon $qx $qy] [expr {$bit + $bits + 2}]
    }
    rails $row_width [expr {2 * $bits + 2}]
    return [dict create width $row_width]
}
