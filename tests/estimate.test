source [file join [file dirname [file normalize [info script]]] setup.tcl]
source [file join $root layout estimate.tcl]
package require dawnring::evaluate
package require dawnring::hold

set model_file [file join $root design wiring.model]
set model_text [spice::slurp $model_file]
set base [point::read [file join $root design sensor.point]]

proc model_with {name from to} {
    global model_text
    set text [regsub -line "^$from\$" $model_text $to]
    return [makeFile $text $name.model]
}

# Model file

test estimate-model {the committed model reads} -body {
    set model [estimate::read_model $model_file]
    expr {[dict get $model scale] > 0 && [dict size $model] == 25}
} -result 1

test estimate-model-missing {a model without its metal2 coefficient} -body {
    estimate::read_model [model_with no_metal2 {metal2 .*} ""]
} -returnCodes error -match glob -result "*no_metal2.model: missing key metal2"

test estimate-model-garbled {a word for a coefficient} -body {
    estimate::read_model [model_with garbled {poly .*} "poly thin"]
} -returnCodes error -match glob -result "*garbled.model: poly = 'thin' is not a number"

test estimate-model-unknown {a key of no layer or net kind} -body {
    global model_text
    estimate::read_model [makeFile "$model_text\nmetal3 0.05\n" unknown.model]
} -returnCodes error -match glob -result "*unknown.model: unknown key metal3"

test estimate-model-scale {a scale of zero} -body {
    estimate::read_model [model_with zero_scale {scale .*} "scale 0"]
} -returnCodes error -match glob -result "*zero_scale.model: scale must be positive"

test estimate-model-missing-resistance {a model without the NMOS gate's resistance} -body {
    estimate::read_model [model_with no_gate {r_n_gate .*} ""]
} -returnCodes error -match glob -result "*no_gate.model: missing key r_n_gate"

test estimate-model-negative-resistance {a resistance below zero} -body {
    estimate::read_model [model_with negative {r_p_rail .*} "r_p_rail -1"]
} -returnCodes error -match glob -result "*negative.model: r_p_rail must not be negative"

test estimate-model-negative-coupling {a coupling below zero} -body {
    estimate::read_model [model_with negative_coupling {adjacent .*} "adjacent -0.001"]
} -returnCodes error -match glob -result "*negative_coupling.model: adjacent must not be negative"

test estimate-model-absent {no model file} -body {
    estimate::read_model [file join [temporaryDirectory] none.model]
} -returnCodes error -match glob -result "point: can't read *none.model"

# Junctions

test estimate-row {three fingers on a row: ends whole, inner columns shared, each with its share} -body {
    set junctions [estimate::row_junctions {xa xb xc} {y vss y vss} 0.42]
    lmap name {xa xb} {
        lmap {net side} [dict get $junctions $name] {
            list $net {*}[lmap value $side {format %.4f $value}]
        }
    }
} -result [list \
    [list [list y [format %.4f [expr {$::leaf::end_column * 0.42}]] [format %.4f [expr {2 * ($::leaf::end_column + 0.42)}]] 1.0000] \
          [list vss [format %.4f [expr {0.5 * $::leaf::inner_column * 0.42}]] [format %.4f [expr {$::leaf::inner_column + 0.42}]] 0.5000]] \
    [list [list vss [format %.4f [expr {0.5 * $::leaf::inner_column * 0.42}]] [format %.4f [expr {$::leaf::inner_column + 0.42}]] 0.5000] \
          [list y [format %.4f [expr {0.5 * $::leaf::inner_column * 0.42}]] [format %.4f [expr {$::leaf::inner_column + 0.42}]] 0.5000]]]

test estimate-row-count {columns that do not match the fingers} -body {
    estimate::row_junctions {xa xb} {y vss} 0.42
} -returnCodes error -result "estimate: 2 columns for 2 devices"

test estimate-junction-sides {drain and source found on either side} -body {
    set sides {y {0.1 1.0} vss {0.2 2.0}}
    list [estimate::junction_text $sides y vss] [estimate::junction_text $sides vss y]
} -result {{ad=0.1 pd=1 as=0.2 ps=2} {ad=0.2 pd=2 as=0.1 ps=1}}

test estimate-junction-foreign {a column of a net that the device does not touch} -body {
    estimate::junction_text {y {0.1 1.0} foot {0.2 2.0}} y vss
} -returnCodes error -result "estimate: a column on foot touches a device between y and vss"

test estimate-junction-one-net {a device with both ends on one net takes one column} -body {
    estimate::junction_text {vdd {0.1 1.0} vdd {0.2 2.0}} vdd vdd
} -result "ad=0.1 pd=1 as=0 ps=0"

# Resistors

set resistive [dict create r_n_rail 300 r_p_rail 400 r_n_inner 180 r_p_inner 120 \
    r_n_out 100 r_p_out 250 r_n_gate 50 r_p_gate 70]

proc resistors {text} {
    lsearch -all -inline [split $text \n] rw_*
}

test estimate-resistors-alone {a lone NMOS: each end through its column, the gate through its poly} -body {
    set text ".subckt c a y vdd vss\nxn1 y a vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15\n.ends"
    set out [estimate::with_junctions $text {} $resistive]
    list [lindex [split $out \n] 1] [resistors $out]
} -match glob -result {{xn1 y_xn1_d a_xn1_g vss_xn1_s vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=* as=* ps=*} {{rw_xn1_d y y_xn1_d 100} {rw_xn1_s vss vss_xn1_s 300} {rw_xn1_g a a_xn1_g 50}}}

test estimate-resistors-shared {two PMOS sharing their middle column: twice its resistance each, the ends once} -body {
    set text ".subckt c a y head vdd vss\nxp1 y a head vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15\nxp2 y a head vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15\n.ends"
    set junctions [estimate::row_junctions {xp1 xp2} {head y head} 0.84]
    resistors [estimate::with_junctions $text $junctions $resistive]
} -result {{rw_xp1_d y y_xp1_d 500} {rw_xp1_s head head_xp1_s 120} {rw_xp1_g a a_xp1_g 70} {rw_xp2_d y y_xp2_d 500} {rw_xp2_s head head_xp2_s 120} {rw_xp2_g a a_xp2_g 70}}

test estimate-resistors-none {bias and rail gates, a decoupling finger, and a zero resistance take no resistor} -body {
    set text ".subckt c vbn foot vdd vss\nxf1 foot vbn vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5\nxc1 vss vbn vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=4\n.ends"
    set out [estimate::with_junctions $text {} [dict replace $resistive r_n_inner 0]]
    list [lrange [split $out \n] 1 2] [resistors $out]
} -match glob -result {{{xf1 foot vbn vss_xf1_s vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=*} {xc1 vss vbn vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=* pd=* as=0 ps=0}} {{rw_xf1_s vss vss_xf1_s 300}}}

test estimate-resistors-without-model {no model, no resistor} -body {
    set text ".subckt c a y vdd vss\nxn1 y a vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15\n.ends"
    resistors [estimate::with_junctions $text {}]
} -result {}

test estimate-net-role {rails, nodes inside a stack, and the rest} -body {
    lmap net {vdd vss foot head stack2 y a vbp} {estimate::net_role $net}
} -result {rail rail inner inner inner out out out}

# Coupling

test estimate-loop-pairs {a ring of three stages: NAND output, one stage output, the feedback, and back} -body {
    estimate::loop_pairs 3
} -result {{s1 s2} {s2 fb} {fb s1}}

test estimate-split-couplings {each loop net gives up two couplings to ground, the rest stays} -body {
    lassign [estimate::split_couplings {s1 2.0 s2 3.0 fb 4.0 ring_out 1.0} 3 0.25] grounded couplings
    list $grounded $couplings
} -result {{s1 1.5 s2 2.5 fb 3.5 ring_out 1.0} {{s1 s2 0.25} {s2 fb 0.25} {fb s1 0.25}}}

test estimate-split-couplings-missing {a loop net that the wiring lacks} -body {
    estimate::split_couplings {s1 2.0 fb 4.0} 3 0.25
} -returnCodes error -result "estimate: the wiring has no net s2"

test estimate-couplings {coupling capacitors before .ends, scaled} -body {
    estimate::with_couplings ".subckt c a b\n.ends" {{a b 0.5}} 2.0
} -result ".subckt c a b\ncc_a_b a b 1f\n.ends"

# Wiring

test estimate-wiring {one net by hand: fixed term, crossings and each layer} -body {
    set model [dict create scale 1.0 poly 0.3 li 0.08 metal1 0.12 metal2 0.1 stage_output 0.5 crossing 0.1]
    set lengths {s2 {kind stage_output poly 2.0 li 3.0 metal1 4.0 metal2 5.0 crossing 2}}
    # 0.5 + 0.2 + 0.6 + 0.24 + 0.48 + 0.5
    format %.3f [dict get [estimate::wiring $model $lengths] s2]
} -result 2.520

test estimate-capacitors {capacitors go before .ends, scaled} -body {
    estimate::with_capacitors ".subckt c a vss\nr1 a vss 1k\n.ends" {a 2.0} 1.5
} -result ".subckt c a vss\nr1 a vss 1k\ncw_a a vss 3f\n.ends"

test estimate-capacitors-no-ends {a cell without .ends} -body {
    estimate::with_capacitors ".subckt c a vss\nr1 a vss 1k" {a 2.0} 1.0
} -returnCodes error -result "estimate: the cell has no .ends"

test estimate-lengths-fold {the middle node climbs between the rows, so it is longer on metal2 than a stage output} -body {
    # The lower row holds (S - 1) / 2 stages, so the next output climbs
    set lengths [estimate::lengths $base]
    set middle s[expr {([dict get $base S] - 1) / 2 + 1}]
    expr {[dict get $lengths $middle kind] eq "middle" && [dict get $lengths s2 kind] eq "stage_output"
        && [dict get $lengths $middle metal2] > [dict get $lengths s2 metal2] + 3.0}
} -result 1

test estimate-lengths-mixed {the mixed bias's vbp bus runs on past the held-on NMOS to the far end of the PMOS at Lc} -body {
    set split [estimate::lengths [dict replace [dict remove $base Lc Ld] bias split]]
    set mixed [estimate::lengths [dict merge $base {bias mixed Lc 4 Ld 1}]]
    set longer [expr {[dict get $mixed vbp metal1] - [dict get $split vbp metal1]}]
    # The La gate and the Lc gate, three columns and the 0.30 um gap at least
    list [expr {$longer > [dict get $base La] + 4 + 0.30}] \
        [expr {[dict get $mixed vbn metal1] - [dict get $split vbn metal1] > 4 + 1 + 0.30}]
} -result {1 1}

test estimate-main-mixed {a mixed point's estimated netlists: the mixed bias cell with its two devices, placed by the ring} -body {
    set text [regsub -all -line {^L[cd] .*\n} [spice::slurp [file join $root design sensor.point]] ""]
    set text [regsub -line {^bias .*$} $text "bias mixed\nLc 4\nLd 1"]
    set point_file [makeFile $text mixed.point]
    set folder [file join $root build tests estimate mixed]
    set cells [estimate::main $point_file $folder]
    set bias [spice::slurp [file join $folder ring_bias_mixed.spice]]
    list [lmap cell $cells {file tail $cell}] \
        [regexp -line {^xpc1 \S+ vss vbp_xpc1_s vdd sky130_fd_pr__pfet_01v8 w=0.84 l=4 } $bias] \
        [regexp -line {^xnd1 vdd_xnd1_d vdd vbn_xnd1_s vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 } $bias] \
        [regexp -line {^xbias vbp vbn vdd vss ring_bias_mixed$} [spice::slurp [file join $folder ring.spice]]]
} -cleanup {
    file delete -force [file join $root build tests estimate mixed]
} -result {{ring.spice ring_nand.spice ring_inv_f1.spice tspc_toggle.spice ring_buffer.spice ring_bias_mixed.spice} 1 1 1}

# Folders

test estimate-folder {estimated netlists never go outside build/} -body {
    estimate::check_folder [file join $root cells]
} -returnCodes error -match glob -result "estimate: */cells is not under build/, and estimated netlists are kept there only"

test estimate-folder-prefix {a sibling folder whose name starts with build} -body {
    estimate::check_folder [file join $root build_other]
} -returnCodes error -match glob -result "estimate: * is not under build/*"

# The estimated mode at the design point against the committed extracted
# figures of the ring at tt, within the hold's tolerances (bow included),
# so that a model left behind by the drawing fails here. The figures are
# those of the design point's own drawn ring, so they must be collected
# again whenever the point moves.

test estimate-hold-tt {estimated ring at tt against runs/ring-mixed-corners.csv} -body {
    set folder [file join [temporaryDirectory] hold_tt]
    set figures [evaluate::run [file join $root design sensor.point] $folder tt estimated 1]
    set row [hold::csv_row [file join $root runs ring-mixed-corners.csv] tt]
    set extracted [dict create]
    foreach t {0 25 50 75 100} {
        dict set extracted f_t${t}_tt [dict get $row f_t$t]
    }
    set held [hold::compare $figures $extracted tt]
    dict get $held misses
} -cleanup {
    file delete -force [file join [temporaryDirectory] hold_tt]
} -result {}

cleanupTests
