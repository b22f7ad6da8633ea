source [file join [file dirname [file normalize [info script]]] setup.tcl]
source [file join $root benches bias_mismatch.tcl]

set source [file join $root tests cases bias_mismatch ring.spice]
set text [spice::slurp $source]

# Names of the lines that a rewrite changed, and what it added to them
proc changed {before after} {
    set kept [split $before \n]
    set names {}
    foreach line [split $after \n] {
        if {$line ni $kept} {
            lappend names [lindex $line 0] [lindex $line end]
        }
    }
    return $names
}

proc rewritten {variant {from ""}} {
    global text source
    set netlist [expr {$from eq "" ? $text : $from}]
    return [changed $netlist [bias_mismatch::rewrite $netlist $source $variant]]
}

# The case netlist with one line's text replaced
proc edited {old new} {
    global text
    if {[string first $old $text] < 0} {
        error "the case has no '$old'"
    }
    return [string map [list $old $new] $text]
}

# Rows of {seed figures} from {seed residual ratio ...}, with a bow of 0.01
# and 300 MHz at 0 C
proc samples {values} {
    set rows {}
    foreach {seed residual ratio} $values {
        lappend rows [list $seed [dict create residual_c $residual f_ratio $ratio bow_k 0.01 f_t0 3e8]]
    }
    return $rows
}

proc picked {rows {names {residual_worst worst_seed residual_over ratio_least ratio_under}}} {
    set figures [bias_mismatch::summary $rows 1.5 1.15]
    return [lmap name $names {dict get $figures $name}]
}

# Netlist

test bias-mismatch-as-drawn {no device changes} -body {
    rewritten as_drawn
} -result {}

test bias-mismatch-lc {the PMOS from vbp to vss, not the held-on PMOS from vdd to vbn} -body {
    rewritten lc_off
} -result {X3 mult=1e12}

test bias-mismatch-ld {the NMOS from vdd to vbn, not the held-on NMOS or the TSPC's look-alike} -body {
    rewritten ld_off
} -result {X4 mult=1e12}

test bias-mismatch-both {} -body {
    rewritten both_off
} -result {X3 mult=1e12 X4 mult=1e12}

test bias-mismatch-all {every transistor of ring and none outside it} -body {
    rewritten all_off
} -result {X0 mult=1e12 X1 mult=1e12 X2 mult=1e12 X3 mult=1e12 X4 mult=1e12 X5 mult=1e12 X6 mult=1e12 X7 mult=1e12 X8 mult=1e12 X9 mult=1e12}

test bias-mismatch-bias {the bias cell's devices, not the stage's footer and header with their own nets} -body {
    rewritten bias_off
} -result {X1 mult=1e12 X2 mult=1e12 X3 mult=1e12 X4 mult=1e12 X5 mult=1e12 X6 mult=1e12 X7 mult=1e12 X8 mult=1e12}

test bias-mismatch-vbp-diode {the PMOS from vdd to vbp with its gate at vbp, not a stage's header} -body {
    rewritten vbp_diode_off
} -result {X6 mult=1e12}

test bias-mismatch-vbn-diode {the NMOS from vbn to vss with its gate at vbn, not a stage's footer} -body {
    rewritten vbn_diode_off
} -result {X7 mult=1e12}

test bias-mismatch-la {the held-on NMOS from vbp to vss} -body {
    rewritten la_off
} -result {X1 mult=1e12}

test bias-mismatch-lb {the held-on PMOS from vdd to vbn} -body {
    rewritten lb_off
} -result {X2 mult=1e12}

test bias-mismatch-decoupling {the fingers of vbp and of vbn together} -body {
    rewritten decoupling_off
} -result {X5 mult=1e12 X8 mult=1e12}

test bias-mismatch-stages {every transistor of ring outside the bias cell} -body {
    rewritten stages_off
} -result {X0 mult=1e12 X9 mult=1e12}

test bias-mismatch-cell-named {the named devices make up the bias cell, each named once} -body {
    set named {}
    foreach variant {vbp_diode_off vbn_diode_off la_off lb_off lc_off ld_off decoupling_off} {
        lappend named {*}[dict keys [rewritten $variant]]
    }
    expr {[lsort $named] eq [dict keys [rewritten bias_off]]}
} -result 1

test bias-mismatch-no-vbp-diode {a diode whose drain went to a stage's head is no vbp diode} -body {
    bias_mismatch::rewrite [edited "X6 vbp__a_5_6t3" "X6 xinv2_head__a_9_10t0"] $source vbp_diode_off
} -returnCodes error -result "$source: 0 devices look like the mixed bias's vbp_diode device, not one"

test bias-mismatch-two-la {} -body {
    bias_mismatch::rewrite [edited "X8 vss__label3xt14 vbn__a_3_4t4 vss__label3xt14" \
        "X8 vss__label3xt14 vdd__label2xt16 vbp__a_5_6t5"] $source la_off
} -returnCodes error -result "$source: 2 devices look like the mixed bias's la device, not one"

test bias-mismatch-no-decoupling {a bias cell without the fingers of vbn} -body {
    bias_mismatch::rewrite [edited "X8 vss__label3xt14 vbn__a_3_4t4" "X8 vss__label3xt14 vss__label3xt16"] $source decoupling_off
} -returnCodes error -result "$source: no device looks like a decoupling finger of vbn"

test bias-mismatch-no-stages {a ring of the bias cell alone} -body {
    set netlist [edited "X0 xinv1_foot__a_1_2t0 vbn__a_3_4t0" "X0 vss__label3xt16 vbn__a_3_4t0"]
    bias_mismatch::rewrite [string map {"X9 xinv1_head__a_7_8t0" "X9 vdd__label2xt16"} $netlist] $source stages_off
} -returnCodes error -result "$source: ring has no transistor outside the bias cell"

test bias-mismatch-continued {a device line continued with +} -body {
    set netlist [edited "sky130_fd_pr__pfet_01v8 ad=0.2436 pd=2.26 as=0.2436 ps=2.26 w=0.84 l=4\nX4" \
        "sky130_fd_pr__pfet_01v8\n+ ad=0.2436 pd=2.26 as=0.2436 ps=2.26 w=0.84 l=4\nX4"]
    lindex [split [bias_mismatch::rewrite $netlist $source lc_off] \n] 5
} -result {X3 vbp__a_5_6t1 vss__label3xt5 vss__label3xt6 vdd__label2xt3 sky130_fd_pr__pfet_01v8  ad=0.2436 pd=2.26 as=0.2436 ps=2.26 w=0.84 l=4 mult=1e12}

test bias-mismatch-no-ld {} -body {
    bias_mismatch::rewrite [edited "X4 vbn__a_3_4t2 vdd__label2xt4" "X4 vbn__a_3_4t2 vbn__a_3_4t3"] $source ld_off
} -returnCodes error -result "$source: 0 devices look like the mixed bias's ld device, not one"

test bias-mismatch-two-lc {} -body {
    bias_mismatch::rewrite [edited "X5 vdd__label2xt6 vbp__a_5_6t2 vdd__label2xt6" \
        "X5 vss__label3xt8 vss__label3xt9 vbp__a_5_6t2"] $source lc_off
} -returnCodes error -result "$source: 2 devices look like the mixed bias's lc device, not one"

test bias-mismatch-lc-body {a PMOS with its body off the vdd rail is not Lc} -body {
    bias_mismatch::rewrite [edited "vss__label3xt6 vdd__label2xt3" "vss__label3xt6 vss__label3xt8"] $source lc_off
} -returnCodes error -result "$source: 0 devices look like the mixed bias's lc device, not one"

test bias-mismatch-mult-given {} -body {
    bias_mismatch::rewrite [edited "w=0.42 l=14" "w=0.42 l=14 mult=2"] $source as_drawn
} -returnCodes error -result "$source: X1 already sets mult"

test bias-mismatch-garbled {a transistor line short of its terminals} -body {
    bias_mismatch::rewrite [edited "X5 vdd__label2xt6 vbp__a_5_6t2 vdd__label2xt6 vdd__label2xt7" \
        "X5 vdd__label2xt6 vbp__a_5_6t2"] $source as_drawn
} -returnCodes error -match glob -result "$source: X5 is 'X5 vdd__label2xt6 vbp__a_5_6t2 sky130_fd_pr__pfet_01v8 *', not a kit transistor with four terminals"

test bias-mismatch-no-ring {} -body {
    bias_mismatch::rewrite [string map {".subckt ring " ".subckt rung "} $text] $source as_drawn
} -returnCodes error -result "$source holds no .subckt ring"

test bias-mismatch-variant {} -body {
    bias_mismatch::rewrite $text $source lh_off
} -returnCodes error -result "bias_mismatch: unknown variant 'lh_off' (as_drawn, lc_off, ld_off, both_off, vbp_diode_off, vbn_diode_off, la_off, lb_off, decoupling_off, bias_off, stages_off, all_off)"

test bias-mismatch-no-variants {an empty --variants runs nothing and fails} -body {
    list [catch {exec [info nameofexecutable] [file join $root benches bias_mismatch.tcl] --variants "" 2>@1} output] \
        [lindex $::errorCode 0] [lindex $::errorCode 2] [string match usage:* $output]
} -result {1 CHILDSTATUS 2 1}

# Statistics

test bias-mismatch-worst {the worst residual and its seed in both orders} -body {
    list [picked [samples {1 0.4 1.2 2 1.3 1.2 3 0.9 1.2}]] [picked [samples {3 0.9 1.2 2 1.3 1.2 1 0.4 1.2}]]
} -result {{1.3 2 0 1.2 0} {1.3 2 0 1.2 0}}

test bias-mismatch-least-ratio {in both orders} -body {
    list [picked [samples {1 0.4 1.21 2 0.4 1.17 3 0.4 1.19}] ratio_least] \
        [picked [samples {3 0.4 1.19 2 0.4 1.17 1 0.4 1.21}] ratio_least]
} -result {1.17 1.17}

test bias-mismatch-residual-limit {at the limit a sample holds, just past it, it does not} -body {
    list [picked [samples {1 1.5 1.2 2 0.5 1.2}] residual_over] [picked [samples {1 1.5001 1.2 2 0.5 1.2}] residual_over]
} -result {0 1}

test bias-mismatch-ratio-limit {} -body {
    list [picked [samples {1 0.5 1.15 2 0.5 1.2}] ratio_under] [picked [samples {1 0.5 1.1499 2 0.5 1.2}] ratio_under]
} -result {0 1}

test bias-mismatch-spread {mean and sample sigma} -body {
    lmap value [picked [samples {1 1.0 1.1 2 2.0 1.2 3 3.0 1.3}] {residual_mean residual_sigma ratio_mean ratio_sigma}] {
        format %.4f $value
    }
} -result {2.0000 1.0000 1.2000 0.1000}

test bias-mismatch-one-sample {a spread needs two samples} -body {
    picked [samples {1 0.5 1.2}]
} -returnCodes error -result "bias_mismatch: a sigma needs two values or more, not 1"

test bias-mismatch-missing {} -body {
    picked [list [list 1 [dict create f_ratio 1.2 bow_k 0.01]] {*}[samples {2 0.5 1.2}]]
} -returnCodes error -result "bias_mismatch: seed 1 has no number for residual_c"

test bias-mismatch-missing-bow {} -body {
    picked [list [list 1 [dict create residual_c 0.5 f_ratio 1.2]] {*}[samples {2 0.5 1.2}]]
} -returnCodes error -result "bias_mismatch: seed 1 has no number for bow_k"

test bias-mismatch-not-a-number {} -body {
    picked [samples {1 0.5 1.2 2 nan 1.2}]
} -returnCodes error -result "bias_mismatch: seed 2 has no number for residual_c"

test bias-mismatch-shift {change from as_drawn at the same seeds, either sign} -body {
    set baseline [dict create 1 [dict create residual_c 1.0] 2 [dict create residual_c 0.5]]
    lmap value [bias_mismatch::shift [samples {1 0.6 1.2 2 0.7 1.2}] $baseline residual_c] {format %.2f $value}
} -result {0.30 0.40}

test bias-mismatch-shift-relative {in percent of as_drawn} -body {
    set baseline [dict create 1 [dict create f_t0 2e8] 2 [dict create f_t0 4e8]]
    lmap value [bias_mismatch::shift [samples {1 0.6 1.2 2 0.7 1.2}] $baseline f_t0 1] {format %.2f $value}
} -result {37.50 50.00}

test bias-mismatch-shift-seed {a seed that as_drawn lacks} -body {
    bias_mismatch::shift [samples {3 0.6 1.2}] [dict create 1 [dict create residual_c 1.0]] residual_c
} -returnCodes error -result "bias_mismatch: as_drawn has no seed 3"

# Tables

# A run's table with the given rows after its two header lines
proc runs_file {name rows} {
    set text "# runs\nvariant,seed,[join $::bias_mismatch::columns ,]\n"
    foreach row $rows {
        append text [join $row ,] \n
    }
    return [makeFile $text $name]
}

# A row of the run table: variant, seed, residual, ratio and bow
proc run_row {variant seed residual ratio bow} {
    return [list $variant $seed 3e8 2.5e8 $ratio $bow $residual 0.43 56 55.0]
}

test bias-mismatch-summary-file {the summary's rows and as_drawn's shift of zero} -body {
    set path [runs_file runs.csv [list [run_row as_drawn 1 0.4 1.24 0.01] [run_row as_drawn 2 0.8 1.22 0.03] \
        [run_row ld_off 1 0.5 1.24 0.02] [run_row ld_off 2 0.6 1.23 0.03]]]
    set table [bias_mismatch::read_runs [list $path]]
    set summary [makeFile {} summary.csv]
    bias_mismatch::report $table {as_drawn ld_off} $summary "# summary" 1.5 1.15
    lrange [split [string trim [spice::slurp $summary]] \n] 2 end
} -output {*} -match glob -result {as_drawn,2,0.8000,2,0.6000,0.2828,0,1.2200,1.2300,0.0141,0,0.0200,0.0141,0.0000,0.0000,0.0000,0.0000,0.0000,0.0000 ld_off,2,0.6000,2,0.5500,0.0707,0,1.2300,1.2350,0.0071,0,0.0250,0.0071,0.1500,0.2000,0.0050,0.0100,0.0000,0.0000}

test bias-mismatch-runs-two {two tables, each with its own variants} -body {
    set first [runs_file first.csv [list [run_row as_drawn 1 0.4 1.24 0.01] [run_row as_drawn 2 0.8 1.22 0.03]]]
    set second [runs_file second.csv [list [run_row bias_off 1 0.5 1.24 0.02] [run_row bias_off 2 0.6 1.23 0.03]]]
    set table [bias_mismatch::read_runs [list $first $second]]
    list [dict keys $table] [lmap row [dict get $table bias_off] {dict get [lindex $row 1] residual_c}]
} -result {{as_drawn bias_off} {0.5 0.6}}

test bias-mismatch-runs-twice {a variant in two tables} -body {
    set first [runs_file twice1.csv [list [run_row as_drawn 1 0.4 1.24 0.01]]]
    set second [runs_file twice2.csv [list [run_row as_drawn 2 0.5 1.24 0.02]]]
    bias_mismatch::read_runs [list $first $second]
} -returnCodes error -match glob -result "*twice2.csv: as_drawn is in an earlier table too"

test bias-mismatch-runs-header {} -body {
    bias_mismatch::read_runs [list [makeFile "# runs\nvariant,seed,f_t0\n" header.csv]]
} -returnCodes error -match glob -result "*header.csv: the second line is not 'variant,seed,f_t0,f_t100,*'"

test bias-mismatch-runs-garbled {a row short of a field} -body {
    bias_mismatch::read_runs [list [runs_file short.csv [list [lrange [run_row as_drawn 1 0.4 1.24 0.01] 0 end-1]]]]
} -returnCodes error -match glob -result "*short.csv: 'as_drawn,1,3e8,*' has 9 fields, not 10"

test bias-mismatch-runs-failed {a failed run has no numbers to summarise} -body {
    set path [runs_file failed.csv [list [run_row as_drawn 1 failed failed failed] [run_row as_drawn 2 0.4 1.2 0.01]]]
    bias_mismatch::report [bias_mismatch::read_runs [list $path]] as_drawn [makeFile {} failed-summary.csv] "#" 1.5 1.15
} -output {*} -match glob -returnCodes error -result "bias_mismatch: seed 1 has no number for residual_c"

test bias-mismatch-report-variant {a variant that the table lacks} -body {
    set path [runs_file lacking.csv [list [run_row as_drawn 1 0.4 1.24 0.01] [run_row as_drawn 2 0.8 1.22 0.03]]]
    bias_mismatch::report [bias_mismatch::read_runs [list $path]] {as_drawn lc_off} [makeFile {} lacking-summary.csv] "#" 1.5 1.15
} -output {*} -match glob -returnCodes error -result "bias_mismatch: no rows of lc_off"

cleanupTests
