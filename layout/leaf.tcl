# Leaf cells of the ring, drawn with paint, box and label on sky130A.
# Sourced inside Magic; every length is in um and is turned into internal units here.

namespace eval ::leaf {
    # Rows of every leaf cell, from the bottom edge (um)
    variable row [dict create \
        height      5.00 \
        vss_rail    {0.00 0.48} \
        vss_tap     {0.10 0.38} \
        vss_li      {0.07 0.41} \
        low_bus     {0.70 1.03} \
        ndiff_y     1.37 \
        mid_bus     {2.13 2.46} \
        out_bus     {2.17 2.42} \
        nwell_y     2.30 \
        pdiff_y     2.80 \
        high_bus    {3.98 4.31} \
        vdd_tap     {4.62 4.90} \
        vdd_li      {4.59 4.93} \
        vdd_rail    {4.52 5.00}]

    # Contact columns and margins (um)
    variable end_column 0.29
    variable inner_column 0.30
    variable contact 0.17
    variable endcap 0.13
    variable first_x 0.60
    variable edge_margin 0.20
}

proc ::leaf::grid {um} {
    return [expr {int(round($um * 200.0))}]
}

proc ::leaf::rect {layer x1 y1 x2 y2} {
    box values [grid $x1] [grid $y1] [grid $x2] [grid $y2]
    paint $layer
}

proc ::leaf::label_on {text layer x1 y1 x2 y2 {port_index ""}} {
    box values [grid $x1] [grid $y1] [grid $x2] [grid $y2]
    label $text c $layer
    if {$port_index ne ""} {
        port make $port_index
    }
}

proc ::leaf::get {key} {
    variable row
    return [dict get $row $key]
}

# One row of gates on a shared diffusion. Returns the contact columns as
# {x_left x_right} pairs and the gates as {x_left x_right} pairs, in order.
proc ::leaf::columns {x0 lengths contacted} {
    variable end_column
    variable inner_column
    set columns {}
    set gates {}
    set x $x0
    set count [llength $lengths]
    for {set index 0} {$index <= $count} {incr index} {
        if {$index == 0 || $index == $count} {
            set width $end_column
        } else {
            set width $inner_column
        }
        lappend columns [list $x [expr {$x + $width}] [lindex $contacted $index]]
        set x [expr {$x + $width}]
        if {$index < $count} {
            set length [lindex $lengths $index]
            lappend gates [list $x [expr {$x + $length}]]
            set x [expr {$x + $length}]
        }
    }
    return [list $columns $gates]
}

# Diffusion, contacts and gate stripes of one device row. kind is n or p.
# Each gate stripe runs from ylow to yhigh. Returns the contact boxes.
proc ::leaf::device_row {kind x0 y0 width lengths contacted stripes} {
    variable contact
    lassign [columns $x0 $lengths $contacted] columns gates
    set diffusion [expr {$kind eq "n" ? "ndiff" : "pdiff"}]
    set cut [expr {$kind eq "n" ? "ndc" : "pdc"}]
    set x_end [lindex $columns end 1]
    rect $diffusion $x0 $y0 $x_end [expr {$y0 + $width}]

    set boxes {}
    foreach column $columns {
        lassign $column left right used
        if {!$used} {
            lappend boxes {}
            continue
        }
        set middle [expr {($left + $right) / 2.0}]
        set cx1 [expr {$middle - $contact / 2.0}]
        set cx2 [expr {$middle + $contact / 2.0}]
        set cy1 [expr {$y0 + 0.06}]
        set cy2 [expr {$y0 + $width - 0.06}]
        rect $cut $cx1 $cy1 $cx2 $cy2
        lappend boxes [list $cx1 $cy1 $cx2 $cy2]
    }

    set transistor [expr {$kind eq "n" ? "nfet" : "pfet"}]
    foreach gate $gates stripe $stripes {
        lassign $gate gx1 gx2
        lassign $stripe ylow yhigh
        rect poly $gx1 $ylow $gx2 $yhigh
        rect $transistor $gx1 $y0 $gx2 [expr {$y0 + $width}]
    }
    return [list $boxes $gates $x_end]
}

# Rails, taps and the n-well, across the whole cell width so that cells abut.
# Tap contacts and rail vias share the li rail, so they take turns along it.
proc ::leaf::frame {width} {
    set height [get height]
    foreach side {vss vdd} tap {psd nsd} cut {psc nsc} {
        lassign [get ${side}_rail] y1 y2
        lassign [get ${side}_li] l1 l2
        lassign [get ${side}_tap] t1 t2
        rect metal1 0 $y1 $width $y2
        rect locali 0 $l1 $width $l2
        rect $tap 0 $t1 $width $t2
        set middle [expr {($t1 + $t2) / 2.0}]
        set slot 0
        for {set x 0.25} {$x + 0.17 <= $width - 0.25 + 1e-9} {set x [expr {$x + 0.34}]} {
            set type [expr {$slot % 2 == 0 ? $cut : "mcon"}]
            rect $type $x [expr {$middle - 0.085}] [expr {$x + 0.17}] [expr {$middle + 0.085}]
            incr slot
        }
    }
    # The well passes the cell's ends by the tap enclosure, so a lone cell is clean too
    rect nwell -0.18 [get nwell_y] [expr {$width + 0.18}] [expr {$height + 0.08}]
}

# Poly contact with its landing pad of local interconnect
proc ::leaf::poly_contact {x y} {
    variable contact
    set half [expr {$contact / 2.0}]
    rect poly [expr {$x - $half - 0.08}] [expr {$y - $half - 0.08}] \
        [expr {$x + $half + 0.08}] [expr {$y + $half + 0.08}]
    rect pc [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

# Vertical li strap from a contact box to the height y. The li must pass
# both ends of the contact by 0.08 in the direction it runs (li.5).
proc ::leaf::strap {box y} {
    lassign $box x1 y1 x2 y2
    rect locali $x1 [expr {min($y1 - 0.08, $y)}] $x2 [expr {max($y2 + 0.08, $y)}]
}

# Inverter with fn NMOS fingers at Ln and fp PMOS fingers at Lp.
# Input a on the left edge, output y on the right edge, both at the middle bus.
proc ::leaf::inverter {name fn fp Ln Lp wn wp} {
    variable first_x
    variable edge_margin
    variable endcap
    load $name -silent
    units internal
    snap internal

    set ndiff_y [get ndiff_y]
    set pdiff_y [get pdiff_y]
    lassign [get mid_bus] bus1 bus2
    lassign [get out_bus] out1 out2
    set vss_top [lindex [get vss_li] 1]
    set vdd_bottom [lindex [get vdd_li] 0]

    set nlengths [lrepeat $fn $Ln]
    set ncontacts [lrepeat [expr {$fn + 1}] 1]
    set nstripes [lrepeat $fn [list [expr {$ndiff_y - $endcap}] $bus1]]
    lassign [device_row n $first_x $ndiff_y $wn $nlengths $ncontacts $nstripes] nboxes ngates nend

    set plengths [lrepeat $fp $Lp]
    set pcontacts [lrepeat [expr {$fp + 1}] 1]
    set pstripes [lrepeat $fp [list $bus2 [expr {$pdiff_y + $wp + $endcap}]]]
    lassign [device_row p $first_x $pdiff_y $wp $plengths $pcontacts $pstripes] pboxes pgates pend

    set width [expr {max($nend, $pend) + $edge_margin}]
    frame $width

    # Gate bus and input contact
    set gate_end [expr {max([lindex $ngates end 1], [lindex $pgates end 1])}]
    rect poly 0.11 $bus1 $gate_end $bus2
    set bus_middle [expr {($bus1 + $bus2) / 2.0}]
    poly_contact 0.275 $bus_middle
    rect locali 0 $bus1 0.44 $bus2

    # Sources to the rails, drains to the output bus
    set first_drain $width
    foreach box $nboxes index [lsearch -all $nboxes *] {
        if {$index % 2 == 0} {
            strap $box $vss_top
        } else {
            strap $box $out2
            set first_drain [expr {min($first_drain, [lindex $box 0])}]
        }
    }
    foreach box $pboxes index [lsearch -all $pboxes *] {
        if {$index % 2 == 0} {
            strap $box $vdd_bottom
        } else {
            strap $box $out1
            set first_drain [expr {min($first_drain, [lindex $box 0])}]
        }
    }
    rect locali $first_drain $out1 $width $out2

    label_on vdd metal1 0 [lindex [get vdd_rail] 0] $width [lindex [get vdd_rail] 1] 3
    label_on vss metal1 0 [lindex [get vss_rail] 0] $width [lindex [get vss_rail] 1] 4
    label_on a locali 0 $bus1 0.44 $bus2 1
    label_on y locali [expr {$width - 0.2}] $out1 $width $out2 2
    return $width
}

# NAND2 with input a (ring feedback) on the middle bus and input b (enable)
# on the low and high buses, joined by a metal1 strap at the right.
# NMOS: fn stacks of two devices at Ln; PMOS: fp devices of each input at Lp.
proc ::leaf::nand {name fn fp Ln Lp wn wp} {
    variable first_x
    variable edge_margin
    variable endcap
    variable contact
    load $name -silent
    units internal
    snap internal

    set ndiff_y [get ndiff_y]
    set pdiff_y [get pdiff_y]
    lassign [get mid_bus] bus1 bus2
    lassign [get out_bus] out1 out2
    lassign [get low_bus] low1 low2
    lassign [get high_bus] high1 high2
    set vss_top [lindex [get vss_li] 1]
    set vdd_bottom [lindex [get vdd_li] 0]

    # NMOS columns: out A mid B vss B mid A out ...
    set nlengths {}
    set ncontacts {1}
    set nstripes {}
    set nroles {out}
    set a_stripe [list [expr {$ndiff_y - $endcap}] $bus1]
    set b_stripe [list $low1 [expr {$ndiff_y + $wn + $endcap}]]
    for {set stack 0} {$stack < $fn} {incr stack} {
        lappend nlengths $Ln $Ln
        lappend ncontacts 0 1
        if {$stack % 2 == 0} {
            lappend nstripes $a_stripe $b_stripe
            lappend nroles mid vss
        } else {
            lappend nstripes $b_stripe $a_stripe
            lappend nroles mid out
        }
    }
    lassign [device_row n $first_x $ndiff_y $wn $nlengths $ncontacts $nstripes] nboxes ngates nend

    # PMOS columns: vdd A out B vdd A out B vdd ...
    set plengths [lrepeat [expr {2 * $fp}] $Lp]
    set pcontacts [lrepeat [expr {2 * $fp + 1}] 1]
    set pstripes {}
    for {set index 0} {$index < $fp} {incr index} {
        lappend pstripes [list $bus2 [expr {$pdiff_y + $wp + $endcap}]] \
            [list [expr {$pdiff_y - $endcap}] $high2]
    }
    lassign [device_row p $first_x $pdiff_y $wp $plengths $pcontacts $pstripes] pboxes pgates pend

    # Enable strap to the right of both rows
    set strap_x [expr {max($nend, $pend) + 0.35}]
    set width [expr {$strap_x + 0.17 + 0.34 + 0.145 + $edge_margin}]
    frame $width

    # Input a: middle bus over the A gates
    set a_gates {}
    foreach gate $ngates stripe $nstripes {
        if {$stripe eq $a_stripe} {lappend a_gates $gate}
    }
    foreach gate $pgates index [lsearch -all $pgates *] {
        if {$index % 2 == 0} {lappend a_gates $gate}
    }
    set a_end 0
    foreach gate $a_gates {set a_end [expr {max($a_end, [lindex $gate 1])}]}
    rect poly 0.11 $bus1 $a_end $bus2
    poly_contact 0.275 [expr {($bus1 + $bus2) / 2.0}]
    rect locali 0 $bus1 0.44 $bus2

    # Input b: low bus under the NMOS, high bus over the PMOS
    set b_start $width
    foreach gate $ngates stripe $nstripes {
        if {$stripe eq $b_stripe} {set b_start [expr {min($b_start, [lindex $gate 0])}]}
    }
    set pad_x [expr {$strap_x + 0.085}]
    rect poly $b_start $low1 [expr {$pad_x + 0.165}] $low2
    set high_start $width
    foreach gate $pgates index [lsearch -all $pgates *] {
        if {$index % 2 == 1} {set high_start [expr {min($high_start, [lindex $gate 0])}]}
    }
    rect poly $high_start $high1 [expr {$pad_x + 0.165}] $high2
    # Each pad holds its poly contact and, beside it, the via to the strap
    set via_x [expr {$pad_x + 0.34}]
    foreach {y1 y2} [list $low1 $low2 $high1 $high2] {
        set middle [expr {($y1 + $y2) / 2.0}]
        poly_contact $pad_x $middle
        rect locali [expr {$pad_x - 0.085}] $y1 [expr {$via_x + 0.085}] $y2
        rect mcon [expr {$via_x - 0.085}] [expr {$middle - 0.085}] \
            [expr {$via_x + 0.085}] [expr {$middle + 0.085}]
    }
    set strap_y1 [expr {($low1 + $low2) / 2.0 - 0.115}]
    set strap_y2 [expr {($high1 + $high2) / 2.0 + 0.115}]
    rect metal1 [expr {$via_x - 0.145}] $strap_y1 [expr {$via_x + 0.145}] $strap_y2

    # Sources to the rails, drains to the output bus
    set first_drain $width
    foreach box $nboxes role $nroles {
        if {$role eq "vss"} {
            strap $box $vss_top
        } elseif {$role eq "out"} {
            strap $box $out2
            set first_drain [expr {min($first_drain, [lindex $box 0])}]
        }
    }
    foreach box $pboxes index [lsearch -all $pboxes *] {
        if {$index % 2 == 0} {
            strap $box $vdd_bottom
        } else {
            strap $box $out1
            set first_drain [expr {min($first_drain, [lindex $box 0])}]
        }
    }
    rect locali $first_drain $out1 $width $out2

    label_on vdd metal1 0 [lindex [get vdd_rail] 0] $width [lindex [get vdd_rail] 1] 4
    label_on vss metal1 0 [lindex [get vss_rail] 0] $width [lindex [get vss_rail] 1] 5
    label_on a locali 0 $bus1 0.44 $bus2 1
    label_on b metal1 [expr {$via_x - 0.145}] $strap_y1 [expr {$via_x + 0.145}] $strap_y2 2
    label_on y locali [expr {$width - 0.2}] $out1 $width $out2 3
    return [dict create width $width strap [list [expr {$via_x - 0.145}] $strap_y1 [expr {$via_x + 0.145}] $strap_y2]]
}
