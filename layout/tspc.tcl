# TSPC toggle, the first bit of the counter, drawn with paint, box and label on sky130A.
# Sourced inside Magic after layout/leaf.tcl; every length is in um.

namespace eval ::tspc {
    variable cut 0.17
    variable end_column 0.29
    variable inner_column 0.30
    variable shared_column 0.21
    variable break_column 0.85
    variable endcap 0.13
    variable margin 0.20

    # Poly contacts under the NMOS row, and the lowest over the PMOS row (um)
    variable low_cut {0.75 0.92}
    variable high_cut 3.95
}

proc ::tspc::box_rect {layer box} {
    leaf::rect $layer {*}$box
}

# Bottom and top of a device row's diffusion
proc ::tspc::span {kind edge width} {
    if {$kind eq "n"} {
        return [list [expr {$edge - $width}] $edge]
    }
    return [list $edge [expr {$edge + $width}]]
}

# One chain of devices on a shared diffusion. tokens alternate columns and
# gates: a column is a net name (contacted) or "-" (shared, not contacted),
# a gate names an entry of gates, which holds {left length width}. NMOS
# devices hang from edge and PMOS devices stand on it, so that a change of
# width leaves the channel between the rows as it is. Returns the contact
# boxes keyed by the gate beside them, as "C-" (left of C) and "D+" (right
# of D).
proc ::tspc::chain {kind edge tokens gates} {
    variable cut
    variable end_column
    variable endcap
    set diffusion [expr {$kind eq "n" ? "ndiff" : "pdiff"}]
    set licon [expr {$kind eq "n" ? "ndc" : "pdc"}]
    set transistor [expr {$kind eq "n" ? "nfet" : "pfet"}]
    set last [expr {[llength $tokens] - 1}]
    set contacts [dict create]

    for {set index 0} {$index <= $last} {incr index 2} {
        set net [lindex $tokens $index]
        set before [expr {$index > 0 ? [lindex $tokens [expr {$index - 1}]] : ""}]
        set after [expr {$index < $last ? [lindex $tokens [expr {$index + 1}]] : ""}]
        if {$before ne ""} {
            lassign [dict get $gates $before] left length width_before
            set x1 [expr {$left + $length}]
        }
        if {$after ne ""} {
            lassign [dict get $gates $after] left length width_after
            set x2 $left
        }
        if {$before eq ""} {
            set x1 [expr {$x2 - $end_column}]
            set width_before $width_after
        }
        if {$after eq ""} {
            set x2 [expr {$x1 + $end_column}]
            set width_after $width_before
        }
        set middle [expr {($x1 + $x2) / 2.0}]
        set narrow [expr {min($width_before, $width_after)}]
        set wide [expr {max($width_before, $width_after)}]
        lassign [span $kind $edge $narrow] y1 y2
        leaf::rect $diffusion $x1 $y1 $x2 $y2

        # A wider neighbour keeps its width only as far as the contact
        lassign [span $kind $edge $wide] y1 y2
        if {$wide > $narrow} {
            set reach [expr {$cut / 2.0 + 0.06}]
            if {$width_before > $width_after} {
                leaf::rect $diffusion $x1 $y1 [expr {$middle + $reach}] $y2
            } else {
                leaf::rect $diffusion [expr {$middle - $reach}] $y1 $x2 $y2
            }
        }
        if {$net eq "-"} continue

        set box [list [expr {$middle - $cut / 2.0}] [expr {$y1 + 0.06}] \
            [expr {$middle + $cut / 2.0}] [expr {$y2 - 0.06}]]
        box_rect $licon $box
        lassign $box bx1 by1 bx2 by2
        leaf::rect locali $bx1 [expr {$by1 - 0.08}] $bx2 [expr {$by2 + 0.08}]
        if {$before ne ""} {dict set contacts $before+ $box}
        if {$after ne ""} {dict set contacts $after- $box}
    }

    for {set index 1} {$index < $last} {incr index 2} {
        lassign [dict get $gates [lindex $tokens $index]] left length width
        set right [expr {$left + $length}]
        lassign [span $kind $edge $width] y1 y2
        leaf::rect $diffusion $left $y1 $right $y2
        leaf::rect poly $left [expr {$y1 - $endcap}] $right [expr {$y2 + $endcap}]
        leaf::rect $transistor $left $y1 $right $y2
    }
    return $contacts
}

# Poly contact whose cut starts at x and spans y1 to y2. The poly pad passes
# the cut by 0.05 at the sides and 0.08 at the ends, and reaches the gate
# from gate_left to gate_right. The li pad passes the cut by 0.08 at its
# ends, or not at all where an li track runs through it (along "x").
proc ::tspc::gate_contact {x y1 y2 gate_left gate_right {along y}} {
    variable cut
    set x2 [expr {$x + $cut}]
    leaf::rect poly [expr {min($x - 0.05, $gate_left)}] [expr {$y1 - 0.08}] \
        [expr {max($x2 + 0.05, $gate_right)}] [expr {$y2 + 0.08}]
    leaf::rect pc $x $y1 $x2 $y2
    if {$along eq "y"} {
        leaf::rect locali $x [expr {$y1 - 0.08}] $x2 [expr {$y2 + 0.08}]
    }
    return [list $x $y1 $x2 $y2]
}

# Metal1 contact on li over a box of cut size, with its metal1 pad
proc ::tspc::metal_contact {box {side 0.06} {end 0.06}} {
    lassign $box x1 y1 x2 y2
    leaf::rect mcon $x1 $y1 $x2 $y2
    set pad [list [expr {$x1 - $side}] [expr {$y1 - $end}] [expr {$x2 + $side}] [expr {$y2 + $end}]]
    box_rect metal1 $pad
    return $pad
}

# Cut-sized box on a contact at the height y
proc ::tspc::cut_at {box y} {
    variable cut
    lassign $box x1
    return [list $x1 [expr {$y - $cut / 2.0}] [expr {$x1 + $cut}] [expr {$y + $cut / 2.0}]]
}

# Draws and saves tspc_toggle at the point's tspc_ sizes; returns its width
# and the metal1 boxes of its signal ports
proc ::tspc::toggle {point} {
    variable cut
    variable end_column
    variable inner_column
    variable shared_column
    variable break_column
    variable endcap
    variable margin
    variable low_cut
    variable high_cut
    set wn [dict get $point tspc_wn]
    set wp [dict get $point tspc_wp]
    set lk [dict get $point tspc_lk]
    set l3 [dict get $point tspc_l3]
    set lp3 [dict get $point tspc_lp3]
    set gate_min 0.15

    load tspc_toggle -silent
    units internal
    snap internal

    # The NMOS row keeps the top edge of the ring cells' row
    set n_edge [expr {[leaf::get ndiff_y] + 0.42}]
    set pdiff_y [leaf::get pdiff_y]
    set vss_top [lindex [leaf::get vss_li] 1]
    set vdd_bottom [lindex [leaf::get vdd_li] 0]

    # Gate columns, left to right: gate, its step to the next gate's left edge
    set steps [list \
        A [expr {$gate_min + $inner_column}] \
        B [expr {$gate_min + $break_column}] \
        C [expr {$gate_min + $inner_column}] \
        D [expr {$gate_min + $shared_column}] \
        E [expr {$gate_min + $break_column}] \
        F [expr {max($l3 + $shared_column, $lp3 + $inner_column)}] \
        G [expr {$gate_min + $break_column}] \
        H [expr {$gate_min + $break_column}] \
        I [expr {$lk + $break_column}] \
        J $gate_min]
    set x [expr {$margin + $end_column}]
    foreach {gate step} $steps {
        set left($gate) $x
        set x [expr {$x + $step}]
    }
    set width [expr {round(($x + $end_column + $margin) * 200.0) / 200.0}]

    # Lengths and widths of each row's devices
    set n_devices [dict create \
        A [list $left(A) $gate_min 0.42] \
        C [list $left(C) $gate_min $wn] \
        D [list $left(D) $gate_min $wn] \
        E [list $left(E) $gate_min $wn] \
        F [list $left(F) $l3 $wn] \
        G [list $left(G) $gate_min $wn] \
        H [list $left(H) $gate_min 0.42] \
        I [list $left(I) $lk 0.42] \
        J [list $left(J) $gate_min 0.42]]
    set p_devices [dict create \
        A [list $left(A) $gate_min 0.84] \
        B [list $left(B) $gate_min 0.84] \
        C [list $left(C) $gate_min $wp] \
        D [list $left(D) $gate_min $wp] \
        F [list $left(F) $lp3 $wp] \
        G [list $left(G) $gate_min $wp] \
        H [list $left(H) $gate_min 0.84] \
        I [list $left(I) $lk 0.42] \
        J [list $left(J) $gate_min 0.84]]

    # Device rows
    set n_contacts [dict create]
    foreach tokens {
        {clr_n A vss}
        {x C vss D - E y}
        {qb F - G vss H q}
        {qb I vss J qn}
    } {
        set n_contacts [dict merge $n_contacts [chain n $n_edge $tokens $n_devices]]
    }
    set p_contacts [dict create]
    foreach tokens {
        {clr_n A vdd B qb}
        {vdd C - D x}
        {y F vdd G qb}
        {q H vdd I qb}
        {vdd J qn}
    } {
        set p_contacts [dict merge $p_contacts [chain p $pdiff_y $tokens $p_devices]]
    }
    leaf::frame $width

    # Sources to the rails
    foreach key {A+ C+ G+ I+} {
        leaf::strap [dict get $n_contacts $key] $vss_top
    }
    foreach key {A+ C- F+ H+ J-} {
        leaf::strap [dict get $p_contacts $key] $vdd_bottom
    }

    # Gate columns through the channel between the rows
    set n_top [expr {$n_edge + $endcap}]
    set p_bottom [expr {$pdiff_y - $endcap}]
    foreach gate {A C D F G H I J} {
        set length [expr {min([lindex [dict get $n_devices $gate] 1], [lindex [dict get $p_devices $gate] 1])}]
        leaf::rect poly $left($gate) $n_top [expr {$left($gate) + $length}] $p_bottom
    }

    # Channel tracks of li between the rows. A poly contact keeps 0.19 from
    # n diffusion but 0.235 from p diffusion (licon.9 with psdm.5a).
    set lower [list [expr {$n_edge + 0.19}] [expr {$n_edge + 0.19 + $cut}]]
    set upper [list [expr {$pdiff_y - 0.235 - $cut}] [expr {$pdiff_y - 0.235}]]
    lassign $lower lower1 lower2
    lassign $upper upper1 upper2
    lassign $low_cut low1 low2
    set p_top [expr {$pdiff_y + $wp + $endcap}]
    # Clear of the PMOS contacts' li by 0.17
    set high1 [expr {max($high_cut, $pdiff_y + $wp + 0.27)}]
    set high2 [expr {$high1 + $cut}]

    # clr_n: the clear inverter's drains to the clear PMOS gate
    set b_cut [gate_contact [expr {$left(B) + $gate_min / 2.0 - $cut / 2.0}] $lower1 $lower2 $left(B) [expr {$left(B) + $gate_min}] x]
    leaf::rect poly $left(B) $lower1 [expr {$left(B) + $gate_min}] $p_bottom
    lassign [dict get $n_contacts A-] x1 y1 x2 y2
    lassign [dict get $p_contacts A-] px1 py1 px2 py2
    leaf::rect locali $x1 $y2 $x2 $py1
    leaf::rect locali $x1 $lower1 [expr {[lindex $b_cut 2] + 0.08}] $lower2

    # x: stage 1 output to the stage 2 NMOS gate
    set e_cut [gate_contact [expr {$left(E) + 0.05}] $upper1 $upper2 $left(E) [expr {$left(E) + $gate_min}] x]
    leaf::rect poly $left(E) $n_top [expr {$left(E) + $gate_min}] [expr {$upper1 - 0.08}]
    lassign [dict get $n_contacts C-] x1 y1 x2 y2
    leaf::rect locali $x1 $y2 $x2 $upper2
    leaf::rect locali $x1 $upper1 [expr {[lindex $e_cut 2] + 0.08}] $upper2
    lassign [dict get $p_contacts D+] x1 y1 x2 y2
    leaf::rect locali $x1 $upper1 $x2 $y1

    # y: stage 2 output to the stage 3 gates
    set g_cut [gate_contact [expr {$left(G) + 0.05}] $lower1 $lower2 $left(G) [expr {$left(G) + $gate_min}] x]
    lassign [dict get $n_contacts E+] x1 y1 x2 y2
    leaf::rect locali $x1 $y2 $x2 $lower2
    leaf::rect locali $x1 $lower1 [expr {[lindex $g_cut 2] + 0.08}] $lower2
    lassign [dict get $p_contacts F-] x1 y1 x2 y2
    leaf::rect locali $x1 $lower1 $x2 $y1

    # q: output inverter drains to the keeper and the qn inverter gates
    set i_cut [gate_contact [expr {$left(I) + $lk / 2.0 - $cut / 2.0}] $lower1 $lower2 $left(I) [expr {$left(I) + $lk}] x]
    set j_cut [gate_contact [expr {$left(J) - 0.13}] $lower1 $lower2 $left(J) [expr {$left(J) + $gate_min}]]
    lassign [dict get $n_contacts H+] x1 y1 x2 y2
    leaf::rect locali $x1 $y2 $x2 $lower2
    lassign [dict get $p_contacts H-] x1 y1 x2 y2
    leaf::rect locali $x1 $lower1 $x2 $y1
    leaf::rect locali $x1 $lower1 [lindex $j_cut 2] $lower2

    # qn: both drains of the last inverter
    lassign [dict get $n_contacts J+] x1 y1 x2 y2
    lassign [dict get $p_contacts J+] px1 py1 px2 py2
    leaf::rect locali $x1 $y2 $x2 $py1

    # clr and the qb gates under the NMOS row
    set a_cut [gate_contact [expr {$left(A) - 0.13}] $low1 $low2 $left(A) [expr {$left(A) + $gate_min}]]
    set c_cut [gate_contact [expr {$left(C) - 0.13}] $low1 $low2 $left(C) [expr {$left(C) + $gate_min}]]
    set h_cut [gate_contact [expr {$left(H) + $gate_min / 2.0 - $cut / 2.0}] $low1 $low2 $left(H) [expr {$left(H) + $gate_min}]]
    foreach gate {A C H} {
        set bottom [expr {$n_edge - [lindex [dict get $n_devices $gate] 2] - $endcap}]
        leaf::rect poly $left($gate) [expr {$low1 - 0.08}] [expr {$left($gate) + $gate_min}] $bottom
    }

    # clk gates over the PMOS row
    set d_cut [gate_contact [expr {$left(D) + $gate_min / 2.0 - $cut / 2.0}] $high1 $high2 $left(D) [expr {$left(D) + $gate_min}]]
    set f_cut [gate_contact [expr {$left(F) - 0.13}] $high1 $high2 $left(F) [expr {$left(F) + $gate_min}]]
    foreach gate {D F} {
        leaf::rect poly $left($gate) $p_top [expr {$left($gate) + $gate_min}] [expr {$high2 + 0.08}]
    }

    # qb on metal1: one track along the NMOS contacts, one along the PMOS
    # contacts, and a riser between them at the stage 3 NMOS drain
    set n_middle [expr {$n_edge - 0.21}]
    set p_middle [expr {$pdiff_y + 0.21}]
    set n_track [list [expr {$n_middle - $cut / 2.0 - 0.03}] [expr {$n_middle + $cut / 2.0 + 0.03}]]
    set p_track [list [expr {$p_middle - $cut / 2.0 - 0.03}] [expr {$p_middle + $cut / 2.0 + 0.03}]]
    foreach key {F- I-} {
        lappend n_ends {*}[metal_contact [cut_at [dict get $n_contacts $key] $n_middle] 0.06 0.03]
    }
    foreach key {B+ G+ I+} {
        lappend p_ends {*}[metal_contact [cut_at [dict get $p_contacts $key] $p_middle] 0.06 0.03]
    }
    foreach gate_cut [list $c_cut $h_cut] {
        lassign [metal_contact $gate_cut 0.03 0.06] mx1 my1 mx2 my2
        leaf::rect metal1 $mx1 $my1 $mx2 [lindex $n_track 1]
        lappend n_ends $mx1 $mx2
    }
    set n_ends [lsort -real $n_ends]
    set p_ends [lsort -real $p_ends]
    leaf::rect metal1 [lindex $n_ends 0] [lindex $n_track 0] [lindex $n_ends end] [lindex $n_track 1]
    leaf::rect metal1 [lindex $p_ends 0] [lindex $p_track 0] [lindex $p_ends end] [lindex $p_track 1]
    lassign [dict get $n_contacts F-] x1
    leaf::rect metal1 [expr {$x1 - 0.03}] [lindex $n_track 0] [expr {$x1 + $cut + 0.03}] [lindex $p_track 1]

    # clk on metal1 over the PMOS row
    lassign [metal_contact $d_cut 0.06 0.03] cx1 cy1
    lassign [metal_contact $f_cut 0.06 0.03] - - cx2 cy2
    leaf::rect metal1 $cx1 $cy1 $cx2 $cy2

    # Ports
    set clr_pad [metal_contact $a_cut]
    set q_pad [metal_contact $i_cut]
    set middle [expr {($lower1 + $upper2) / 2.0}]
    set qn_pad [metal_contact [cut_at [dict get $n_contacts J+] $middle]]
    leaf::label_on clk metal1 $cx1 $cy1 $cx2 $cy2 1
    leaf::label_on clr metal1 {*}$clr_pad 2
    leaf::label_on q metal1 {*}$q_pad 3
    leaf::label_on qn metal1 {*}$qn_pad 4
    foreach name {vdd vss} index {5 6} {
        lassign [leaf::get ${name}_rail] y1 y2
        leaf::label_on $name metal1 0 $y1 $width $y2 $index
    }

    save tspc_toggle
    return [dict create width $width clk [list $cx1 $cy1 $cx2 $cy2] clr $clr_pad q $q_pad qn $qn_pad]
}
