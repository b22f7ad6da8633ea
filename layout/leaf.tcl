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

    # Rail contacts take one slot of every rail_slots along the rail (0.34 um
    # a slot), tap contact and mcon in turn
    variable rail_slots 4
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
    variable rail_slots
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
            switch -- [expr {$slot % $rail_slots}] {
                0 {rect $cut $x [expr {$middle - 0.085}] [expr {$x + 0.17}] [expr {$middle + 0.085}]}
                2 {rect mcon $x [expr {$middle - 0.085}] [expr {$x + 0.17}] [expr {$middle + 0.085}]}
            }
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

# Input pad at a cell's left edge: li over the gate bus's poly contact,
# with metal1 on an mcon so that the wire from the last stage can land on it
proc ::leaf::input_pad {} {
    set levels [levels]
    dict with levels {}
    set middle [expr {($bus1 + $bus2) / 2.0}]
    poly_contact 0.275 $middle
    rect locali 0 $bus1 0.44 $bus2
    rect mcon 0.115 [expr {$middle - 0.085}] 0.285 [expr {$middle + 0.085}]
    rect metal1 0 [expr {$middle - 0.145}] 0.345 [expr {$middle + 0.145}]
    return [list 0 [expr {$middle - 0.145}] 0.345 [expr {$middle + 0.145}]]
}

# Output on metal1 at the middle of the row: an mcon on each drain strap at
# the middle height, and one metal1 track from the drains to x_to (a cell
# edge). Returns the track's box.
proc ::leaf::output_track {boxes x_to} {
    set levels [levels]
    dict with levels {}
    set middle [expr {($bus1 + $bus2) / 2.0}]
    set low $x_to
    set high $x_to
    foreach box $boxes {
        lassign $box x1 - x2
        set x [expr {($x1 + $x2) / 2.0}]
        rect mcon [expr {$x - 0.085}] [expr {$middle - 0.085}] [expr {$x + 0.085}] [expr {$middle + 0.085}]
        set low [expr {min($low, $x - 0.115)}]
        set high [expr {max($high, $x + 0.115)}]
    }
    set track [list $low [expr {$middle - 0.145}] $high [expr {$middle + 0.145}]]
    rect metal1 {*}$track
    return $track
}

# Metal1 pad, via1 and metal2 pad on one centre at the middle of the row,
# the metal2 stretched to x1 .. x2
proc ::leaf::via1_at {x x1 x2} {
    set levels [levels]
    dict with levels {}
    set middle [expr {($bus1 + $bus2) / 2.0}]
    rect metal1 [expr {$x - 0.145}] [expr {$middle - 0.175}] [expr {$x + 0.145}] [expr {$middle + 0.175}]
    rect via1 [expr {$x - 0.13}] [expr {$middle - 0.13}] [expr {$x + 0.13}] [expr {$middle + 0.13}]
    rect metal2 [expr {$x - 0.155}] $bus1 [expr {$x + 0.155}] $bus2
    rect metal2 [expr {min($x1, $x - 0.155)}] [expr {$middle - 0.085}] [expr {max($x2, $x + 0.155)}] [expr {$middle + 0.085}]
}

# Vertical li strap from a contact box to the height y. The li must pass
# both ends of the contact by 0.08 in the direction it runs (li.5).
proc ::leaf::strap {box y} {
    lassign $box x1 y1 x2 y2
    rect locali $x1 [expr {min($y1 - 0.08, $y)}] $x2 [expr {max($y2 + 0.08, $y)}]
}

# Opens a cell for drawing in internal units
proc ::leaf::open_cell {name} {
    load $name -silent
    units internal
    snap internal
}

# Heights of the row plan that every leaf cell draws to, as a dict of the
# names the drawing procedures use
proc ::leaf::levels {} {
    lassign [get mid_bus] bus1 bus2
    lassign [get out_bus] out1 out2
    lassign [get low_bus] low1 low2
    lassign [get high_bus] high1 high2
    return [dict create ndiff_y [get ndiff_y] pdiff_y [get pdiff_y] \
        bus1 $bus1 bus2 $bus2 out1 $out1 out2 $out2 low1 $low1 low2 $low2 \
        high1 $high1 high2 $high2 \
        vss_top [lindex [get vss_li] 1] vdd_bottom [lindex [get vdd_li] 0]]
}

# Inverter with fn NMOS fingers at Ln and fp PMOS fingers at Lp.
# Input a on the left edge, output y on the right edge, both at the middle bus.
# With through set, the starved row's bias buses pass over it on metal1.
proc ::leaf::inverter {name fn fp Ln Lp wn wp {through 0}} {
    variable first_x
    variable edge_margin
    variable endcap
    open_cell $name
    set levels [levels]
    dict with levels {}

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
    if {$through} {
        bias_buses $width 0
    }

    # Gate bus and input contact
    set gate_end [expr {max([lindex $ngates end 1], [lindex $pgates end 1])}]
    rect poly 0.11 $bus1 $gate_end $bus2
    input_pad

    # Sources to the rails, drains to the output track
    set drains {}
    foreach box $nboxes index [lsearch -all $nboxes *] {
        if {$index % 2 == 0} {
            strap $box $vss_top
        } else {
            strap $box $out2
            lappend drains $box
        }
    }
    foreach box $pboxes index [lsearch -all $pboxes *] {
        if {$index % 2 == 0} {
            strap $box $vdd_bottom
        } else {
            strap $box $out1
            lappend drains $box
        }
    }
    lassign [output_track $drains $width] - y1 - y2

    label_on vdd metal1 0 [lindex [get vdd_rail] 0] $width [lindex [get vdd_rail] 1] 3
    label_on vss metal1 0 [lindex [get vss_rail] 0] $width [lindex [get vss_rail] 1] 4
    label_on a locali 0 $bus1 0.44 $bus2 1
    label_on y metal1 [expr {$width - 0.2}] $y1 $width $y2 2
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
    open_cell $name
    set levels [levels]
    dict with levels {}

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
    set handover_x [expr {$strap_x + 0.86}]
    set width [expr {$handover_x + $edge_margin}]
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
    input_pad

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
    # The output runs in li under the enable strap and goes up to metal2 at
    # the right edge for the first stage's input track
    rect locali $first_drain $out1 $width $out2
    set middle [expr {($bus1 + $bus2) / 2.0}]
    rect mcon [expr {$handover_x - 0.085}] [expr {$middle - 0.085}] [expr {$handover_x + 0.085}] [expr {$middle + 0.085}]
    via1_at $handover_x $handover_x $width

    label_on vdd metal1 0 [lindex [get vdd_rail] 0] $width [lindex [get vdd_rail] 1] 4
    label_on vss metal1 0 [lindex [get vss_rail] 0] $width [lindex [get vss_rail] 1] 5
    label_on a locali 0 $bus1 0.44 $bus2 1
    label_on b metal1 [expr {$via_x - 0.145}] $strap_y1 [expr {$via_x + 0.145}] $strap_y2 2
    label_on y metal2 [expr {$width - 0.2}] $bus1 $width $bus2 3
    return [dict create width $width strap [list [expr {$via_x - 0.145}] $strap_y1 [expr {$via_x + 0.145}] $strap_y2]]
}

# Contact, li pad and metal1 over the middle of a diffusion contact box, for
# nodes joined along a row on metal1
proc ::leaf::metal_tap {box} {
    lassign $box x1 y1 x2 y2
    set x [expr {($x1 + $x2) / 2.0}]
    set y [expr {($y1 + $y2) / 2.0}]
    rect locali $x1 [expr {$y1 - 0.08}] $x2 [expr {$y2 + 0.08}]
    rect mcon [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}]
    return [list [expr {$x - 0.115}] [expr {$y - 0.145}] [expr {$x + 0.115}] [expr {$y + 0.145}]]
}

# Poly bus tied to the metal1 bus over it by a poly contact, li and mcon
proc ::leaf::bus_tie {x y} {
    poly_contact $x $y
    rect locali [expr {$x - 0.085}] [expr {$y - 0.165}] [expr {$x + 0.085}] [expr {$y + 0.165}]
    rect mcon [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}]
}

# Bias buses of the starved row: vbn on the low bus and vbp on the high bus,
# each in metal1 across the whole cell, over poly where the cell's gates take them
proc ::leaf::bias_buses {width poly} {
    set buses {}
    foreach {name bus} {vbn low_bus vbp high_bus} {
        lassign [get $bus] y1 y2
        if {$poly} {
            rect poly 0 $y1 $width $y2
            bus_tie 0.275 [expr {($y1 + $y2) / 2.0}]
        }
        rect metal1 0 $y1 $width $y2
        dict set buses $name [list 0 $y1 $width $y2]
    }
    return $buses
}

# Roles of the contact columns of a switch with `switches` fingers followed
# by `devices` fingers of its starving device: the output y and the shared
# node alternate so that the node lies between the switch and the first
# starving finger, then the node and the rail alternate
proc ::leaf::starved_roles {switches devices node rail} {
    set roles {}
    for {set index 0} {$index <= $switches} {incr index} {
        lappend roles [expr {($switches - $index) % 2 == 0 ? $node : "y"}]
    }
    for {set index 1} {$index <= $devices} {incr index} {
        lappend roles [expr {$index % 2 == 0 ? $node : $rail}]
    }
    return $roles
}

# Starved inverter. The NMOS row holds fn switches at Ln and then ff footers
# at Lf, the PMOS row fp switches at Lp and then fh headers at Lh, each
# switch sharing its diffusion with the first finger of its starving device.
# The footer gates hang from the vbn bus under the NMOS row and the header
# gates from the vbp bus over the PMOS row. The nodes between switch and
# footer (foot) and between switch and header (head) join on metal1 along
# their row.
proc ::leaf::starved {name switches point} {
    variable first_x
    variable edge_margin
    variable endcap
    dict with point {}
    set fn $switches
    open_cell $name
    set levels [levels]
    dict with levels {}

    set nlengths [concat [lrepeat $fn $Ln] [lrepeat $ff $Lf]]
    set nroles [starved_roles $fn $ff foot vss]
    set nstripes [concat \
        [lrepeat $fn [list [expr {$ndiff_y - $endcap}] $bus1]] \
        [lrepeat $ff [list $low1 [expr {$ndiff_y + $wn + $endcap}]]]]
    lassign [device_row n $first_x $ndiff_y $wn $nlengths [lrepeat [llength $nroles] 1] $nstripes] \
        nboxes ngates nend

    set plengths [concat [lrepeat $fp $Lp] [lrepeat $fh $Lh]]
    set proles [starved_roles $fp $fh head vdd]
    set pstripes [concat \
        [lrepeat $fp [list $bus2 [expr {$pdiff_y + $wp + $endcap}]]] \
        [lrepeat $fh [list [expr {$pdiff_y - $endcap}] $high2]]]
    lassign [device_row p $first_x $pdiff_y $wp $plengths [lrepeat [llength $proles] 1] $pstripes] \
        pboxes pgates pend

    set width [expr {max($nend, $pend) + $edge_margin}]
    frame $width
    set buses [bias_buses $width 1]

    # Input: the gate bus over the switch gates ends in a poly contact just
    # past them, and the input track comes in on metal2 from the right edge,
    # clear of the foot and head bars on metal1
    set gate_start [expr {min([lindex $ngates 0 0], [lindex $pgates 0 0])}]
    set gate_end [expr {max([lindex $ngates $fn-1 1], [lindex $pgates $fp-1 1])}]
    set middle [expr {($bus1 + $bus2) / 2.0}]
    set input_x [expr {$gate_end + 0.2}]
    rect poly $gate_start $bus1 $input_x $bus2
    poly_contact $input_x $middle
    rect locali [expr {$input_x - 0.165}] $bus1 [expr {$input_x + 0.165}] $bus2
    rect mcon [expr {$input_x - 0.085}] [expr {$middle - 0.085}] [expr {$input_x + 0.085}] [expr {$middle + 0.085}]
    via1_at $input_x $input_x $width

    # Rails, output track, and the foot and head nodes on metal1
    set drains {}
    foreach boxes [list $nboxes $pboxes] roles [list $nroles $proles] \
            rail [list $vss_top $vdd_bottom] out [list $out2 $out1] node {foot head} {
        set pads {}
        foreach box $boxes role $roles {
            if {$role eq "y"} {
                strap $box $out
                lappend drains $box
            } elseif {$role eq $node} {
                lappend pads [metal_tap $box]
            } else {
                strap $box $rail
            }
        }
        lassign [lindex $pads 0] x1 y1
        lassign [lindex $pads end] - - x2 y2
        # A lone pad (fp 1 and fh 1) is under the metal1 minimum area
        # (met1.6), so it is widened to 0.31 um
        if {$x2 - $x1 < 0.31} {
            set middle [expr {($x1 + $x2) / 2.0}]
            set x1 [expr {$middle - 0.155}]
            set x2 [expr {$middle + 0.155}]
        }
        rect metal1 $x1 $y1 $x2 $y2
    }
    lassign [output_track $drains 0] - y1 - y2
    via1_at 0.3 0 0.3

    label_on a metal2 [expr {$width - 0.2}] $bus1 $width $bus2 1
    label_on y metal1 0 $y1 0.2 $y2 2
    label_on vbp metal1 {*}[dict get $buses vbp] 3
    label_on vbn metal1 {*}[dict get $buses vbn] 4
    label_on vdd metal1 0 [lindex [get vdd_rail] 0] $width [lindex [get vdd_rail] 1] 5
    label_on vss metal1 0 [lindex [get vss_rail] 0] $width [lindex [get vss_rail] 1] 6
    return $width
}

# Device with a gate tied to a rail: a poly riser from the gate's right end
# runs across the other row's height to a poly contact on the bus level
# there, and li joins it to the rail
proc ::leaf::rail_gate {gate y_from bus rail_li} {
    lassign $gate x1 x2
    lassign [get $bus] y1 y2
    set x [expr {$x2 - 0.165}]
    set y [expr {($y1 + $y2) / 2.0}]
    rect poly [expr {$x2 - 0.33}] [expr {min($y_from, $y1)}] $x2 [expr {max($y_from, $y2)}]
    poly_contact $x $y
    lassign $rail_li r1 r2
    rect locali [expr {$x - 0.085}] [expr {min($y1, $r2)}] [expr {$x + 0.085}] [expr {max($y2, $r1)}]
}

# A device alone in its column from x, its gate run across the other row to
# its rail (an NMOS to vdd, a PMOS to vss). Each end goes to a bias bus
# (low_bus or high_bus) or straight to a rail (vdd or vss). Returns the
# device's right edge and, for each bus it reaches, the right edge of the
# metal1 that the bus needs there.
proc ::leaf::lone_device {kind x width length left right} {
    variable endcap
    set levels [levels]
    dict with levels {}
    if {$kind eq "n"} {
        set y0 $ndiff_y
        set from [expr {$ndiff_y + $width}]
        set gate_bus high_bus
        set gate_rail [get vdd_li]
    } else {
        set y0 $pdiff_y
        set from $pdiff_y
        set gate_bus low_bus
        set gate_rail [get vss_li]
    }
    set stripes [list [list [expr {$y0 - $endcap}] [expr {$y0 + $width + $endcap}]]]
    lassign [device_row $kind $x $y0 $width [list $length] {1 1} $stripes] boxes gates x_end
    rail_gate [lindex $gates 0] $from $gate_bus $gate_rail

    set reach [dict create]
    foreach box $boxes role [list $left $right] {
        switch -- $role {
            vss {strap $box $vss_top}
            vdd {strap $box $vdd_bottom}
            default {dict set reach $role [bus_contact $box $role]}
        }
    }
    return [list $x_end $reach]
}

# Bias of the starved stages, split or mixed. From the left: the two diodes
# with the decoupling of their own node (vbp diode and PMOS decoupling on the
# PMOS row, vbn diode and NMOS decoupling on the NMOS row), then the NMOS
# held on by VDD and the PMOS held on by VSS. The mixed bias puts its PMOS
# from vbp to vss (gate at vss) right of the held-on NMOS and its NMOS from
# vdd to vbn (gate at vdd) right of the held-on PMOS. Each of these devices
# stands alone in its column, so its gate runs straight across the other row
# to its rail. The mixed bias's two leave toward the same rail from their
# gate and from one end, so that end is the left one, away from the riser at
# the gate's right end. The buses enter on metal1 at the left
# edge, and nothing but the buses and the rails lies on metal1 in the first
# 2.6 um, where the ring drops the upper row's buses onto them.
proc ::leaf::bias {name kind point} {
    variable first_x
    variable edge_margin
    variable endcap
    dict with point {}
    if {$fa != 1 || $fb != 1} {
        error "$name is drawn for one finger a branch, not fa $fa and fb $fb"
    }
    if {$kind ni {split mixed}} {
        error "$name: unknown bias '$kind' (split or mixed)"
    }
    set decaps [::point::fixed decap_fingers]
    set decap_l [::point::fixed decap_l]
    open_cell $name
    set levels [levels]
    dict with levels {}
    set gap 0.30

    # Diodes and decoupling
    set lengths [concat $Lh [lrepeat $decaps $decap_l]]
    set stripes [lrepeat [llength $lengths] [list [expr {$pdiff_y - $endcap}] $high2]]
    lassign [device_row p $first_x $pdiff_y $wp $lengths [lrepeat [expr {[llength $lengths] + 1}] 1] $stripes] \
        pboxes pgates pend
    set lengths [concat $Lf [lrepeat $decaps $decap_l]]
    set stripes [lrepeat [llength $lengths] [list $low1 [expr {$ndiff_y + $wn + $endcap}]]]
    lassign [device_row n $first_x $ndiff_y $wn $lengths [lrepeat [expr {[llength $lengths] + 1}] 1] $stripes] \
        nboxes ngates nend
    set bus_end [expr {max([lindex $pgates end 1], [lindex $ngates end 1])}]
    rect poly 0 $high1 $bus_end $high2
    rect poly 0 $low1 $bus_end $low2
    bus_tie 0.275 [expr {($high1 + $high2) / 2.0}]
    bus_tie 0.275 [expr {($low1 + $low2) / 2.0}]
    foreach box [lrange $pboxes 1 end] {
        strap $box $vdd_bottom
    }
    foreach box [lrange $nboxes 1 end] {
        strap $box $vss_top
    }
    set reach [dict create \
        high_bus [bus_contact [lindex $pboxes 0] high_bus] \
        low_bus [bus_contact [lindex $nboxes 0] low_bus]]

    # Held-on devices and the mixed bias's two, left end first
    set devices [list n $La high_bus vss]
    if {$kind eq "mixed"} {
        lappend devices p $Lc vss high_bus
    }
    lappend devices p $Lb low_bus vdd
    if {$kind eq "mixed"} {
        lappend devices n $Ld vdd low_bus
    }
    set x [expr {max($pend, $nend) + $gap}]
    foreach {type length left right} $devices {
        set width [expr {$type eq "n" ? $wn : $wp}]
        lassign [lone_device $type $x $width $length $left $right] end reached
        set reach [dict merge $reach $reached]
        set x [expr {$end + $gap}]
    }

    set width [expr {$end + $edge_margin}]
    frame $width
    foreach {net bus port} {vbp high_bus 1 vbn low_bus 2} {
        lassign [get $bus] y1 y2
        rect metal1 0 $y1 [dict get $reach $bus] $y2
        label_on $net metal1 0 $y1 0.44 $y2 $port
    }
    label_on vdd metal1 0 [lindex [get vdd_rail] 0] $width [lindex [get vdd_rail] 1] 3
    label_on vss metal1 0 [lindex [get vss_rail] 0] $width [lindex [get vss_rail] 1] 4
    return $width
}

# Drain contact joined by li across to the bus level and by mcon to the
# metal1 bus there. Returns the right edge of the metal1 it needs.
proc ::leaf::bus_contact {box bus} {
    lassign $box x1 y1 x2 y2
    lassign [get $bus] b1 b2
    set x [expr {($x1 + $x2) / 2.0}]
    set y [expr {($b1 + $b2) / 2.0}]
    rect locali $x1 [expr {min($y1 - 0.08, $b1)}] $x2 [expr {max($y2 + 0.08, $b2)}]
    rect mcon [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}]
    return [expr {$x + 0.115}]
}
