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
    expr {[dict get $model scale] > 0 && [dict size $model] == 15}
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

test estimate-model-absent {no model file} -body {
    estimate::read_model [file join [temporaryDirectory] none.model]
} -returnCodes error -match glob -result "point: can't read *none.model"

# Junctions

test estimate-row {three fingers on a row: ends whole, inner columns shared} -body {
    set junctions [estimate::row_junctions {xa xb xc} {y vss y vss} 0.42]
    lmap name {xa xb} {
        lmap {net side} [dict get $junctions $name] {
            list $net {*}[lmap value $side {format %.4f $value}]
        }
    }
} -result [list \
    [list [list y [format %.4f [expr {$::leaf::end_column * 0.42}]] [format %.4f [expr {2 * ($::leaf::end_column + 0.42)}]]] \
          [list vss [format %.4f [expr {0.5 * $::leaf::inner_column * 0.42}]] [format %.4f [expr {$::leaf::inner_column + 0.42}]]]] \
    [list [list vss [format %.4f [expr {0.5 * $::leaf::inner_column * 0.42}]] [format %.4f [expr {$::leaf::inner_column + 0.42}]]] \
          [list y [format %.4f [expr {0.5 * $::leaf::inner_column * 0.42}]] [format %.4f [expr {$::leaf::inner_column + 0.42}]]]]]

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
    set lengths [estimate::lengths $base]
    expr {[dict get $lengths s4 kind] eq "middle"
        && [dict get $lengths s4 metal2] > [dict get $lengths s2 metal2] + 3.0}
} -result 1

# Folders

test estimate-folder {estimated netlists never go outside build/} -body {
    estimate::check_folder [file join $root cells]
} -returnCodes error -match glob -result "estimate: */cells is not under build/, and estimated netlists are kept there only"

test estimate-folder-prefix {a sibling folder whose name starts with build} -body {
    estimate::check_folder [file join $root build_other]
} -returnCodes error -match glob -result "estimate: * is not under build/*"

# The estimated mode at the design point against the committed extracted
# figures of the ring at tt, within the hold's tolerances (bow included),
# so that a model left behind by the drawing fails here

test estimate-hold-tt {estimated ring at tt against runs/ring-corners.csv} -body {
    set folder [file join [temporaryDirectory] hold_tt]
    set figures [evaluate::run [file join $root design sensor.point] $folder tt estimated 1]
    set row [hold::csv_row [file join $root runs ring-corners.csv] tt]
    set extracted [dict create]
    foreach t {0 25 50 75 100} {
        dict set extracted f_t${t}_tt [dict get $row f_t$t]
    }
    set held [hold::compare $figures $extracted tt]
    dict get $held misses
} -result {}

cleanupTests
