source [file join [file dirname [file normalize [info script]]] setup.tcl]
source [file join $root benches wiring.tcl]

set cases [file join $root tests cases wiring]
set source [file join $cases ring.spice]
set text [spice::slurp $source]
set groups [wiring::groups 3]

# Element names of the lines that a rewrite dropped or changed
proc removed {before after} {
    set kept [split $after \n]
    set names {}
    foreach line [split $before \n] {
        if {$line ni $kept} {
            lappend names [lindex $line 0]
        }
    }
    return $names
}

proc without {group} {
    global text source groups
    return [removed $text [wiring::rewrite $text $source no_c [dict get $groups $group]]]
}

proc total {group {other ""}} {
    global text source groups
    return [format %.3f [wiring::capacitance $text $source [dict get $groups $group] $other]]
}

test wiring-groups {stage outputs from the stage count} -body {
    wiring::groups 3
} -result {fb fb outputs {s1 s2} starved {*_foot *_head} bias {vbp vbn} ring_out ring_out}

test wiring-as-extracted {the extracted variant is the netlist unchanged} -body {
    string equal [wiring::rewrite $text $source as_extracted] $text
} -result 1

test wiring-fb {both node orders go, fbx stays} -body {
    without fb
} -result {Cw0 Cw1 Cw2}

test wiring-outputs {every piece of every stage output} -body {
    without outputs
} -result {Cw2 Cw4 Cw9}

test wiring-starved {foot and head nets} -body {
    without starved
} -result {Cw5 Cw6}

test wiring-bias {} -body {
    without bias
} -result Cw7

test wiring-ring-out {} -body {
    without ring_out
} -result Cw8

test wiring-totals {a capacitor inside one group counts once} -body {
    lmap group {fb outputs starved bias ring_out} {total $group}
} -result {7.000 532.000 96.000 128.000 256.000}

test wiring-rails {fb's part to each rail} -body {
    list [total fb vss] [total fb vdd]
} -result {1.000 2.000}

test wiring-no-wiring-c {every capacitor and nothing else} -body {
    removed $text [wiring::rewrite $text $source no_wiring_c]
} -result {Cw0 Cw1 Cw2 Cw3 Cw4 Cw5 Cw6 Cw7 Cw8 Cw9}

test wiring-no-wire-r {resistors become a milliohm between the same nodes} -body {
    set after [split [wiring::rewrite $text $source no_wire_r] \n]
    list [removed $text [join $after \n]] [lsearch -all -inline $after R*]
} -result {{R0 R1 R2} {{R0 fb fb__a_1_2t0 1m} {R1 s1 s1__x 1m} {R2 vss vss__label3xt0 1m}}}

test wiring-no-junctions {ad, as, pd and ps zeroed, w and l kept} -body {
    set after [split [wiring::rewrite $text $source no_junctions] \n]
    list [removed $text [join $after \n]] [lindex [lsearch -inline $after X0*]]
} -result {{X0 X1 X2} {X0 s1__x fb__a_1_2t0 xinv1_foot vss__label3xt0 sky130_fd_pr__nfet_01v8 ad=0 pd=0 as=0 ps=0 w=0.42 l=0.5}}

test wiring-nodes {each net's wiring with its part to each rail, in the ring's order} -body {
    lmap row [wiring::nodes $text $source 3] {
        lassign $row name kind total vss vdd
        list $name $kind [format %.0f $total] [format %.0f $vss] [format %.0f $vdd]
    }
} -result {{fb feedback 7 1 2} {ring_out {buffer output} 256 256 0} {s1 {NAND output} 20 0 0} {s2 {stage output} 512 0 0} {xinv1_foot foot 96 32 0} {xinv1_head head 64 0 0} {vbp bias 128 0 0} {vbn bias 128 0 0} {en other 512 0 0} {fbx other 24 8 0}}

test wiring-kinds {} -body {
    lmap name {fb s1 s2 s12 xinv3_foot xinv3_head vbp vbn ring_out en} {wiring::kind $name}
} -result {feedback {NAND output} {stage output} {stage output} foot head bias bias {buffer output} other}

test wiring-no-ring {a netlist of another cell} -body {
    wiring::rewrite [spice::slurp [file join $cases no_ring.spice]] no_ring.spice no_wiring_c
} -returnCodes error -result {no_ring.spice holds no .subckt ring}

cleanupTests
