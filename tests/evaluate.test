source [file join [file dirname [file normalize [info script]]] setup.tcl]
package require dawnring::evaluate
source [file join $root tests proof.tcl]

set base [point::read [file join $root tests cases scoring.point]]
# bin/dawnring scores against the design point itself, so the records that it
# resumes are made against that
set design [point::read [file join $root design sensor.point]]

proc near {value expected tolerance} {
    return [expr {abs($value / $expected - 1.0) <= $tolerance}]
}

# Figures of a point that meets every constraint at every corner by a wide
# margin, named with their corners
proc good_figures {{corners {tt ss ff sf fs}}} {
    set figures [dict create]
    foreach corner $corners {
        dict for {name value} {f_t0 5e8 f_t25 4.8e8 f_t100 4.2e8 f_ratio 1.21 power_uw 100.0
                count_t0 2000 count_t100 1680 count_step_min 60 residual_c 0.5 resolution_c 0.31} {
            dict set figures ${name}_$corner $value
        }
    }
    dict set figures f_t0_ff 6e8
    return $figures
}

# Constraints

test evaluate-constraints {the limits narrowed by the point's guard bands} -body {
    set point [dict merge $base {guard_ratio 0.01 guard_residual_c 0.2 guard_resolution_c 0.05 guard_step 2 f_ff_max 1.4e9}]
    set rows [evaluate::constraints $point]
    list [dict get $rows frequency_ratio] [dict get $rows fit_residual] \
        [dict get $rows resolution] [dict get $rows count_falls] [dict get $rows counter_speed]
} -result {{f_ratio 1.16 {}} {residual_c {} 1.3} {resolution_c {} 0.45} {count_step_min 3 {}} {f_ff_t0 {} 1.4e9}}

test evaluate-constraints-no-guard {a point without its guard bands} -body {
    evaluate::constraints [dict remove $base guard_residual_c]
} -returnCodes error -result "evaluate: the design point has no guard_residual_c"

# A sizing run's design target for the residual, in place of its guard band

test evaluate-target-residual {the residual held to the target, the other rows to their guard bands} -body {
    set point [dict merge $base {guard_ratio 0.01 guard_residual_c 0.2 guard_resolution_c 0.05 guard_step 2
        f_ff_max 1.4e9 target_residual_c 1.2}]
    set rows [evaluate::constraints $point]
    list [dict get $rows fit_residual] [dict get $rows frequency_ratio]
} -result {{residual_c {} 1.2} {f_ratio 1.16 {}}}

test evaluate-target-residual-edges {a residual just inside and just past the target} -body {
    set point [dict merge $base {target_residual_c 1.2}]
    lmap residual {1.2 1.2001} {
        dict get [evaluate::score [dict replace [good_figures] residual_c_fs $residual] $point split_grid] feasible
    }
} -result {1 0}

test evaluate-target-residual-over {a target looser than the specification's limit} -body {
    evaluate::constraints [dict merge $base {target_residual_c 1.6}]
} -returnCodes error -result "evaluate: target_residual_c 1.6 must be a number above 0 and at most the limit 1.5"

test evaluate-target-residual-garbled {a target that is no number} -body {
    evaluate::constraints [dict merge $base {target_residual_c 1.2C}]
} -returnCodes error -result "evaluate: target_residual_c 1.2C must be a number above 0 and at most the limit 1.5"

# Design targets of the ratio and the resolution, as the residual's

test evaluate-target-ratio {the ratio held to its target, a minimum, the other rows to their guard bands} -body {
    set rows [evaluate::constraints [dict merge $base {target_ratio 1.2}]]
    list [dict get $rows frequency_ratio] [dict get $rows fit_residual] [dict get $rows resolution]
} -result [list {f_ratio 1.2 {}} [list residual_c {} [expr {1.5 - 0.823}]] [list resolution_c {} [expr {0.5 - 0.1148}]]]

test evaluate-target-resolution {the resolution held to its target, a maximum} -body {
    set rows [evaluate::constraints [dict merge $base {target_resolution_c 0.4}]]
    list [dict get $rows resolution] [dict get $rows frequency_ratio]
} -result [list {resolution_c {} 0.4} [list f_ratio [expr {1.15 + 0.02967}] {}]]

test evaluate-target-all {the three targets together, and the rows they leave guarded} -body {
    set rows [evaluate::constraints [dict merge $base {target_ratio 1.2 target_residual_c 1.2 target_resolution_c 0.4}]]
    lmap row {frequency_ratio fit_residual resolution count_falls counter_speed} {dict get $rows $row}
} -result [list {f_ratio 1.2 {}} {residual_c {} 1.2} {resolution_c {} 0.4} [list count_step_min [expr {1 + 5.542}] {}] \
    {f_ff_t0 {} 1.3796e9}]

test evaluate-target-edges {a ratio and a resolution just inside and just past their targets} -body {
    set point [dict merge $base {target_ratio 1.2 target_resolution_c 0.4}]
    list [lmap ratio {1.2 1.1999} {
        dict get [evaluate::score [dict replace [good_figures] f_ratio_sf $ratio] $point split_grid] feasible
    }] [lmap resolution {0.4 0.4001} {
        dict get [evaluate::score [dict replace [good_figures] resolution_c_tt $resolution] $point split_grid] feasible
    }]
} -result {{1 0} {1 0}}

test evaluate-target-replaces {a target replaces the guarded bound whether it is tighter or looser} -body {
    # The guarded bounds are a ratio of 1.17967 and a resolution of 0.3852
    set figures [dict replace [good_figures] f_ratio_sf 1.19 resolution_c_tt 0.39]
    lmap targets {{} {target_ratio 1.2} {target_resolution_c 0.4} {target_ratio 1.18 target_resolution_c 0.4}} {
        dict get [evaluate::score $figures [dict merge $base $targets] split_grid] broken
    }
} -result {resolution {frequency_ratio resolution} {} {}}

test evaluate-target-ratio-limit {a ratio target at the specification's limit and just under it} -body {
    set accepted [dict get [evaluate::constraints [dict merge $base {target_ratio 1.15}]] frequency_ratio]
    list $accepted [catch {evaluate::constraints [dict merge $base {target_ratio 1.1499}]} message] $message
} -result {{f_ratio 1.15 {}} 1 {evaluate: target_ratio 1.1499 must be a number of at least the limit 1.15}}

test evaluate-target-ratio-garbled {a ratio target that is no number} -body {
    evaluate::constraints [dict merge $base {target_ratio 1.2O}]
} -returnCodes error -result "evaluate: target_ratio 1.2O must be a number of at least the limit 1.15"

test evaluate-target-resolution-limits {a resolution target at the limit, just over it, and at 0} -body {
    set accepted [dict get [evaluate::constraints [dict merge $base {target_resolution_c 0.5}]] resolution]
    set messages [lmap target {0.5001 0 -0.1 0.4C} {
        catch {evaluate::constraints [dict merge $base [list target_resolution_c $target]]} message
        set message
    }]
    list $accepted {*}$messages
} -result {{resolution_c {} 0.5} {evaluate: target_resolution_c 0.5001 must be a number above 0 and at most the limit 0.5} {evaluate: target_resolution_c 0 must be a number above 0 and at most the limit 0.5} {evaluate: target_resolution_c -0.1 must be a number above 0 and at most the limit 0.5} {evaluate: target_resolution_c 0.4C must be a number above 0 and at most the limit 0.5}}

# Guard bands of one bias topology from a file of benches/guard.tcl --write

proc guard_file {name {lines {}}} {
    set values [dict create guard_ratio 0.02 guard_residual_c 0.3 guard_resolution_c 0.05 guard_step 4 f_ff_max 1.4e9]
    set text "# made for tests/evaluate.test"
    dict for {key value} $values {
        append text "\n$key $value"
    }
    return [makeFile [string map $lines $text] $name]
}

test evaluate-guards-read {a guard file read back} -body {
    evaluate::read_guards [guard_file guards.txt]
} -result {guard_ratio 0.02 guard_residual_c 0.3 guard_resolution_c 0.05 guard_step 4 f_ff_max 1.4e9}

test evaluate-guards-replace {the file's values replace the design point's, the rest of it stays} -body {
    guard_file guards-split.txt
    set point [evaluate::guarded $base [file join $scratch guards-%s.txt] split]
    list [lmap key {guard_ratio guard_residual_c guard_resolution_c guard_step f_ff_max etail_fj S} {
        dict get $point $key
    }] [dict get [evaluate::constraints $point] fit_residual]
} -result {{0.02 0.3 0.05 4 1.4e9 201.7 7} {residual_c {} 1.2}}

test evaluate-guards-bias {the pattern names each bias's own file} -body {
    guard_file guards-split.txt
    guard_file guards-mixed.txt {"guard_ratio 0.02" "guard_ratio 0.05"}
    lmap bias {split mixed} {
        dict get [evaluate::guarded $base [file join $scratch guards-%s.txt] $bias] guard_ratio
    }
} -result {0.02 0.05}

test evaluate-guards-faults {a missing file or key, a word, a negative band, no speed limit, an unknown key, no pairs} -body {
    set messages {}
    foreach {name lines} {
        missing {}
        lacking {"guard_step 4" ""}
        word {"guard_residual_c 0.3" "guard_residual_c 0.3C"}
        inf {"f_ff_max 1.4e9" "f_ff_max Inf"}
        negative {"guard_resolution_c 0.05" "guard_resolution_c -0.05"}
        stopped {"f_ff_max 1.4e9" "f_ff_max 0"}
        unknown {"guard_step 4" "guard_step 4\nguard_steps 4"}
        twice {"guard_step 4" "guard_step 4\nguard_step 5"}
        odd {"guard_step 4" "guard_step"}
    } {
        set path [file join $scratch $name.txt]
        if {$name ne "missing"} {
            guard_file $name.txt $lines
        }
        catch {evaluate::read_guards $path} message
        lappend messages [string map [list $path FILE] $message]
    }
    join $messages \n
} -result {evaluate: can't read the guard bands FILE
evaluate: FILE has no guard_step
evaluate: FILE: guard_residual_c = '0.3C' is not a number
evaluate: FILE: f_ff_max = 'Inf' is not a number
evaluate: FILE: guard_resolution_c = -0.05 is negative
evaluate: FILE: f_ff_max = 0 is not above 0
evaluate: FILE: unknown key guard_steps
evaluate: FILE: guard_step is given twice
evaluate: FILE: not a Tcl dict of name value pairs}

test evaluate-sizing-base {guard bands and the targets given, empty ones left out, an unknown one refused} -body {
    guard_file sized-mixed.txt
    set point [evaluate::sizing_base $base [file join $scratch sized-%s.txt] mixed \
        {target-ratio 1.2 target-residual {} target-resolution 0.4}]
    set plain [evaluate::sizing_base $base "" mixed {target-ratio {} target-residual 1.2}]
    list [dict get $point guard_residual_c] [dict get $point target_ratio] [dict exists $point target_residual_c] \
        [dict get $point target_resolution_c] [dict get $plain guard_residual_c] [dict get $plain target_residual_c] \
        [dict exists $plain target_ratio] [catch {evaluate::sizing_base $base "" split {target-bow 1}} message] $message
} -result {0.3 1.2 0 0.4 0.823 1.2 0 1 {evaluate: unknown target target-bow}}

test evaluate-guards-pattern {a pattern without %s} -body {
    evaluate::guarded $base [guard_file plain.txt] split
} -returnCodes error -match glob -result "evaluate: the guard pattern '*plain.txt' holds no %s for the bias"

# Score

test evaluate-score-power {conversion power, hand calculation} -body {
    # 100 uW of ring and 64 fJ x 480 MHz = 30.72 uW of counter
    set score [evaluate::score [good_figures] [dict merge $base {etail_fj 64}] split_grid]
    list [format %.2f [dict get $score F]] [dict get $score feasible] \
        [dict get $score figures power_uw_tt] [format %.2f [dict get $score figures conversion_uw]]
} -result {130.72 1 100.0 130.72}

test evaluate-score-power-tt {the objective takes power and frequency at tt, not the worst corner} -body {
    set figures [dict merge [good_figures] {power_uw_ff 140.0 f_t25_ff 6e8 power_uw_ss 80.0 f_t25_ss 4e8}]
    format %.2f [dict get [evaluate::score $figures [dict merge $base {etail_fj 64}] split_grid] F]
} -result 130.72

foreach {name figure value guarded} {
    ratio f_ratio_tt 1.1500 frequency_ratio
    residual residual_c_tt 1.4999 fit_residual
    resolution resolution_c_tt 0.4999 resolution
    step count_step_min_tt 1 count_falls
    speed f_t0_ff 1.49e9 counter_speed
} {
    test evaluate-guard-$name "$figure inside the specification but inside the guard band is infeasible" -body {
        set score [evaluate::score [dict replace [good_figures] $figure $value] $base split_grid]
        list [dict get $score feasible] [dict get $score broken]
    } -result [list 0 $guarded]
}

test evaluate-guard-edges {each guarded bound met exactly, and missed by a hair, at sf} -body {
    set verdicts {}
    set figures {frequency_ratio f_ratio_sf fit_residual residual_c_sf resolution resolution_c_tt
        count_falls count_step_min_sf counter_speed f_t0_ff}
    dict for {row limit} [evaluate::constraints $base] {
        lassign $limit - low high
        set figure [dict get $figures $row]
        set bound [expr {$low ne "" ? $low : $high}]
        set hair [expr {($low ne "" ? -1 : 1) * 1e-6 * abs($bound)}]
        set at [dict get [evaluate::score [dict replace [good_figures] $figure $bound] $base split_grid] feasible]
        set past [dict get [evaluate::score [dict replace [good_figures] $figure [expr {$bound + $hair}]] $base split_grid] feasible]
        lappend verdicts "$row $at $past"
    }
    set verdicts
} -result {{frequency_ratio 1 0} {fit_residual 1 0} {resolution 1 0} {count_falls 1 0} {counter_speed 1 0}}

# Corners

test evaluate-corners {corners judged and simulated by space} -body {
    lmap space {full full_split full_mixed split_grid ring_grid} {
        list [evaluate::corners $space] [evaluate::simulated $space]
    }
} -result {{{tt ss ff sf fs} {tt ss ff sf fs}} {{tt ss ff sf fs} {tt ss ff sf fs}} {{tt ss ff sf fs} {tt ss ff sf fs}} {{tt ss ff sf fs} {tt ss ff sf fs}} {tt {tt ff}}}

test evaluate-figures {figures that an evaluation prints, corner by corner} -body {
    set names [evaluate::figures split_grid]
    list [llength $names] [lrange $names 0 1] [lindex $names end] \
        [llength [evaluate::figures ring_grid]] [lindex [evaluate::figures ring_grid] 13]
} -result {65 {f_t0_tt f_t25_tt} resolution_c_fs 26 f_t0_ff}

test evaluate-sf-residual {a point whose sf residual alone breaks the limit is infeasible} -body {
    # Every other corner's residual is 0.5 C, well inside the guarded 1.5 C
    set score [evaluate::score [dict replace [good_figures] residual_c_sf 1.55] $base split_grid]
    list [dict get $score feasible] [dict get $score broken] [dict get $score broken_at] \
        [dict get $score worst residual_c]
} -result {0 fit_residual {fit_residual sf} 1.55}

test evaluate-sf-residual-within {the same residual at sf inside the guarded limit is feasible} -body {
    set limit [expr {1.5 - [dict get $base guard_residual_c]}]
    set score [evaluate::score [dict replace [good_figures] residual_c_sf [expr {$limit - 0.001}]] $base split_grid]
    list [dict get $score feasible] [dict get $score corners residual_c]
} -result {1 sf}

# Unequal values at two corners, in both orders: the worse one is picked
foreach {name figure first second worse} {
    ratio f_ratio 1.19 1.23 1.19
    residual residual_c 0.62 0.41 0.62
    step count_step_min 55 71 55
} {
    test evaluate-worst-$name "worst $figure over the corners, in both orders" -body {
        set picked {}
        foreach {ss fs} [list $first $second $second $first] {
            set figures [dict replace [good_figures] ${figure}_ss $ss ${figure}_fs $fs]
            set worst [evaluate::worst $figures split_grid]
            lappend picked [dict get $worst figures $figure] [dict get $worst corners $figure]
        }
        set picked
    } -result [list $worse ss $worse fs]
}

test evaluate-worst-resolution {resolution is judged at tt only, as its specification row has it} -body {
    set figures [dict replace [good_figures] resolution_c_ss 0.61 resolution_c_tt 0.33]
    set score [evaluate::score $figures $base split_grid]
    list [dict get $score feasible] [dict get $score worst resolution_c] [dict get $score corners resolution_c]
} -result {1 0.33 tt}

test evaluate-worst-speed {the counter's speed limit reads f(0 C) of the ff run} -body {
    set figures [dict replace [good_figures] f_t0_tt 1.45e9 f_t0_ff 1.41e9]
    set score [evaluate::score $figures $base split_grid]
    list [dict get $score feasible] [dict get $score broken_at]
} -result {0 {counter_speed ff}}

test evaluate-missing-corner {a missing corner's figure fails} -body {
    evaluate::score [dict remove [good_figures] residual_c_sf] $base split_grid
} -returnCodes error -result "evaluate: no figure residual_c_sf"

test evaluate-missing-ff {a missing ff run fails, even on the ring grid} -body {
    evaluate::score [dict remove [good_figures tt] f_t0_ff] $base ring_grid
} -returnCodes error -result "evaluate: no figure f_t0_ff"

test evaluate-garbled-corner {a garbled corner figure fails} -body {
    evaluate::score [dict replace [good_figures] f_ratio_fs 1.2x] $base split_grid
} -returnCodes error -result "evaluate: f_ratio_fs = '1.2x' is not a number"

test evaluate-tt-grid {the ring grid is judged at tt, the split grid needs all five corners} -body {
    set figures [good_figures tt]
    dict set figures residual_c_sf 1.9
    set plain [evaluate::score $figures $base ring_grid]
    set split [catch {evaluate::score $figures $base split_grid} message]
    list [dict get $plain feasible] $split $message
} -result {1 1 {evaluate: no figure f_ratio_ss}}

test evaluate-score-failed {a failed evaluation is infeasible with F = Inf} -body {
    set score [evaluate::score {} $base split_grid]
    list [dict get $score F] [dict get $score feasible]
} -result {Inf 0}

test evaluate-score-no-etail {a point without the counter's energy} -body {
    evaluate::score [good_figures] [dict remove $base etail_fj] split_grid
} -returnCodes error -result "evaluate: the design point has no etail_fj"

test evaluate-unknown-corner {a corner that the kit does not have} -body {
    set folder [makeDirectory corner]
    evaluate::run [file join $root design sensor.point] $folder {tt nokit}
} -returnCodes error -result "evaluate: unknown corner 'nokit'"

test evaluate-netlister-message {a failing netlister's message reaches the error} -body {
    # A file where the netlister's cells folder should go stops it
    set folder [makeDirectory netlister]
    makeFile {} cells $folder
    evaluate::run [file join $root design sensor.point] $folder {tt}
} -returnCodes error -match glob -result {netlist: can't create directory "*cells": file already exists*}

# Points and spaces

test evaluate-label {run folder name of a point} -body {
    evaluate::label {fn 3 Ln 1.25 Lp 0.15}
} -result fn3_Ln1.25_Lp0.15

test evaluate-space-sizes {the starved ring's grid at each bias and the recorded grids} -body {
    lmap space {full full_split full_mixed ring_grid split_grid} {optimise::space_size [evaluate::space $space]}
} -result {1920000 1920000 48000000 60 60}

test evaluate-space-split-grid {the split grid is a product of subsets of the full grid's values} -body {
    set full [evaluate::space full]
    set outside {}
    dict for {name values} [evaluate::space split_grid] {
        foreach value $values {
            if {![dict exists $full $name] || [lsearch -exact -real [dict get $full $name] $value] < 0} {
                lappend outside "$name $value"
            }
        }
    }
    set outside
} -result {}

test evaluate-base-split-grid {the split grid's points build on the design point} -body {
    expr {[evaluate::space_base split_grid $base] eq $base}
} -result 1

test evaluate-space-full {the full space is every split variable that varies} -body {
    dict keys [evaluate::space full]
} -result {S fn fp Ln Lp fh Lh ff Lf La Lb}

test evaluate-space-unknown {an unknown space} -body {
    evaluate::space nokit
} -returnCodes error -result "evaluate: unknown space 'nokit' (full, full_split, full_mixed, ring_grid or split_grid)"

test evaluate-base-full {the full space's points build on the design point} -body {
    expr {[evaluate::space_base full $base] eq $base}
} -result 1

test evaluate-base-ring-grid {a ring grid point is a plain ring of five stages at fp 1} -body {
    set ring [evaluate::space_base ring_grid $base]
    set point [point::read [evaluate::write_point [makeFile {} ring_grid.point] \
        [evaluate::point $ring {fn 3 Ln 1.25 Lp 0.15}]]]
    set kept [lmap key {trim_slope guard_ratio guard_residual_c guard_resolution_c guard_step f_ff_max etail_fj} {
        expr {[dict get $point $key] eq [dict get $base $key]}
    }]
    list [dict get $point topology] [dict get $point S] [dict get $point fp] [dict get $point fn] \
        [dict get $point Ln] [dict get $point Lp] [dict get $point wn] [dict get $point wp] \
        [lmap key {bias fh Lh ff Lf La Lb fa fb} {dict exists $point $key}] $kept
} -result {plain 5 1 3 1.25 0.15 0.42 0.84 {0 0 0 0 0 0 0 0 0} {1 1 1 1 1 1 1}}

test evaluate-base-ring-grid-mixed {a mixed design point leaves its bias and its Lc and Ld out of a ring grid point} -body {
    set mixed [dict merge $base {bias mixed Lc 4 Ld 1}]
    set point [point::read [evaluate::write_point [makeFile {} ring_grid_mixed.point] \
        [evaluate::point [evaluate::space_base ring_grid $mixed] {fn 3 Ln 1.25 Lp 0.15}]]]
    list [dict get $point topology] [lmap key {bias Lc Ld} {dict exists $point $key}]
} -result {plain {0 0 0}}

test evaluate-full-mixed {a point of the full space on a mixed base keeps the bias and its lengths} -body {
    set mixed [dict merge $base {bias mixed Lc 4 Ld 1}]
    set point [point::read [evaluate::write_point [makeFile {} full_mixed.point] \
        [evaluate::point [evaluate::space_base full $mixed] {La 20 Lb 8}]]]
    list [dict get $point bias] [dict get $point Lc] [dict get $point Ld] [dict get $point La] \
        [lmap key {bias Lc Ld} {dict exists [evaluate::space full] $key}]
} -result {mixed 4 1 20 {0 0 0}}

test evaluate-space-biases {the split bias's space holds the full space's variables, the mixed one's Lc and Ld as well} -body {
    list [expr {[evaluate::space full_split] eq [evaluate::space full]}] \
        [dict keys [evaluate::space full_mixed]] [dict get [evaluate::space full_mixed] Lc] \
        [dict get [evaluate::space full_mixed] Ld]
} -result {1 {S fn fp Ln Lp fh Lh ff Lf La Lb Lc Ld} {1.0 1.5 2 4 8} {0.5 1 2 4 7}}

test evaluate-bias-space {the space of each bias, and a bias that is neither} -body {
    list [evaluate::bias_space split] [evaluate::bias_space mixed] \
        [catch {evaluate::bias_space both} message] $message
} -result {full_split full_mixed 1 {evaluate: bias 'both' is neither split nor mixed}}

# A point of a bias's space on a base, written and read back as a design point
proc bias_point {name base variables file} {
    return [point::read [evaluate::write_point [makeFile {} $file] \
        [evaluate::point [evaluate::space_base $name $base] $variables]]]
}

test evaluate-base-full-split {a split point on a split or a mixed base: bias split, no Lc or Ld} -body {
    set mixed [dict merge $base {bias mixed Lc 4 Ld 1}]
    lmap from [list $base $mixed] {
        set point [bias_point full_split $from {La 20 Lb 8} full_split.point]
        list [dict get $point bias] [dict exists $point Lc] [dict exists $point Ld] [dict get $point La]
    }
} -result {{split 0 0 20} {split 0 0 20}}

test evaluate-base-full-mixed {a mixed point takes its Lc and Ld from its variables, never from the base} -body {
    set mixed [dict merge $base {bias mixed Lc 4 Ld 1}]
    set points [lmap from [list $base $mixed] {
        set point [bias_point full_mixed $from {La 4 Lb 1.0 Lc 8 Ld 0.5} full_mixed.point]
        list [dict get $point bias] [dict get $point Lc] [dict get $point Ld] [dict get $point La]
    }]
    list $points [dict exists [evaluate::space_base full_mixed $mixed] Lc] \
        [expr {[evaluate::space_base full_split $base] eq $base}]
} -result {{{mixed 8 0.5 4} {mixed 8 0.5 4}} 0 1}

test evaluate-base-ring-grid-again {the ring grid's base applied twice is the same point} -body {
    set ring [evaluate::space_base ring_grid $base]
    expr {[evaluate::space_base ring_grid $ring] eq $ring}
} -result 1

test evaluate-base-unknown {the base of an unknown space} -body {
    evaluate::space_base nokit $base
} -returnCodes error -result "evaluate: unknown space 'nokit' (full, full_split, full_mixed, ring_grid or split_grid)"

test evaluate-write-point {a written point reads back} -body {
    set path [evaluate::write_point [makeFile {} written.point] \
        [evaluate::point $base {fh 3 La 10}]]
    set point [point::read $path]
    list [dict get $point fh] [dict get $point La] [dict get $point topology] [dict get $point Lh] \
        [dict get $point etail_fj]
} -result [list 3 10 split [dict get $base Lh] [dict get $base etail_fj]]

# Cells at a point

test evaluate-cells-split {the split ring's schematic cells, buffer and bias included} -body {
    set folder [makeDirectory cells-split]
    set cells [evaluate::schematic_cells [file join $root design sensor.point] $folder]
    list [lsort [lmap path $cells {file rootname [file tail $path]}]] \
        [llength [lsearch -all [lmap path $cells {file exists $path}] 1]]
} -result {{ring ring_bias_split ring_buffer ring_inv_f1 ring_nand tspc_toggle} 6}

test evaluate-cells-plain {the plain ring's schematic cells, no buffer or bias cell} -body {
    set folder [makeDirectory cells-plain]
    set path [evaluate::write_point [file join $folder sensor.point] \
        [evaluate::point [evaluate::space_base ring_grid $base] {fn 3 Ln 1.25 Lp 0.15}]]
    set cells [evaluate::schematic_cells $path $folder]
    list [lsort [lmap path $cells {file rootname [file tail $path]}]] \
        [llength [lsearch -all [lmap path $cells {file exists $path}] 1]] \
        [glob -nocomplain -directory [file join $folder cells] ring_b*.spice]
} -result {{ring ring_inv_f3 ring_nand tspc_toggle} 4 {}}

test evaluate-extracted-plain {a plain point has no layout} -body {
    set folder [makeDirectory extracted-plain]
    set path [evaluate::write_point [file join $folder sensor.point] \
        [evaluate::point [evaluate::space_base ring_grid $base] {fn 3 Ln 1.25 Lp 0.15}]]
    evaluate::extracted_cells $path $folder
} -returnCodes error -match glob -result "evaluate: layout at * failed: *only the split ring is drawn*"

# Batches

test evaluate-batch-failed {a point whose evaluation fails is stored with F = Inf} -body {
    # S 4 is off the grid, so the child process stops before any simulation
    set results [evaluate::batch split_grid $base [makeDirectory batch] schematic 1 1 {{fh 3 S 4}}]
    set result [lindex $results 0]
    list [llength $results] [dict get $result F] [dict get $result feasible] [dict get $result point]
} -result {1 Inf 0 {fh 3 S 4}}

# The recorded grids are current: one point of each simulated again

proc moved {figures recorded names tolerance counts {slack 1}} {
    set moved {}
    foreach name $names {
        if {![near [dict get $figures $name] [dict get $recorded $name] $tolerance]} {
            lappend moved "$name [dict get $recorded $name] -> [dict get $figures $name]"
        }
    }
    foreach name $counts {
        if {abs([dict get $figures $name] - [dict get $recorded $name]) > $slack} {
            lappend moved "$name [dict get $recorded $name] -> [dict get $figures $name]"
        }
    }
    return $moved
}

# The recorded grids are current. One point of each is simulated again, and
# each table's fit figures are worked out again from its own counts, so that
# a change of the post script shows even where no simulation would.
# Runs of the same point in other folders, on other cores and in two sweeps
# gave the same figures to every printed digit, so frequencies and power
# must agree to 1 ppm and counts to one.

proc deck_names {corners} {
    concat {*}[lmap corner $corners {
        list f_t0_$corner f_t25_$corner f_t100_$corner power_uw_$corner
    }]
}

proc count_names {corners} {
    concat {*}[lmap corner $corners {
        lmap t {0 25 50 75 100} {string cat count_t${t}_ $corner}
    }]
}

test evaluate-grid-current {one point of tests/cases/ring_grid.csv simulated again} -body {
    set table [proof::grid_table ring_grid]
    set variables {fn 3 Ln 1.25 Lp 0.15}
    set ring [evaluate::space_base ring_grid $base]
    set results [evaluate::batch ring_grid $ring [makeDirectory current] schematic 1 2 [list $variables]]
    set corners [evaluate::simulated ring_grid]
    moved [dict get [lindex $results 0] figures] [dict get $table $variables] \
        [deck_names $corners] 1e-6 [count_names $corners]
} -result {}

test evaluate-split-table {the recorded split grid is whole and read with its corners} -body {
    set table [proof::grid_table split_grid]
    set figures [dict get $table {Lh 0.5 La 7 Lb 4}]
    set missing [lmap name [evaluate::figures split_grid] {
        if {[dict exists $figures $name]} continue
        set name
    }]
    list [dict size $table] $missing
} -result {60 {}}

test evaluate-split-grid-current {one point of tests/cases/split_grid.csv simulated again} -body {
    set table [proof::grid_table split_grid]
    set variables {Lh 0.5 La 7 Lb 4}
    set results [evaluate::batch split_grid $base [makeDirectory split-current] schematic 1 2 [list $variables]]
    set corners [evaluate::simulated split_grid]
    moved [dict get [lindex $results 0] figures] [dict get $table $variables] \
        [deck_names $corners] 1e-6 [count_names $corners]
} -result {}

# Fit figures of a table worked out again from its counts, as the post
# script prints them
proc refitted {space {table ""}} {
    if {$table eq ""} {
        set table [proof::grid_table $space]
    }
    set temperatures {0 25 50 75 100}
    set differ {}
    dict for {point figures} $table {
        foreach corner [evaluate::simulated $space] {
            set counts [lmap t $temperatures {dict get $figures count_t${t}_$corner}]
            set fit [calibrate::fit $temperatures $counts]
            foreach {name value} [list \
                residual_c [format %.4f [dict get $fit residual]] \
                resolution_c [format %.5f [calibrate::resolution $temperatures $counts]] \
                count_step_min [calibrate::step_min $temperatures $counts]] {
                if {[dict get $figures ${name}_$corner] != $value} {
                    lappend differ "$point $corner $name [dict get $figures ${name}_$corner] -> $value"
                }
            }
        }
    }
    return $differ
}

test evaluate-ring-grid-refit {the ring grid's fits follow from its counts} -body {
    refitted ring_grid
} -result {}

test evaluate-split-grid-refit {the split grid's fits follow from its counts} -body {
    refitted split_grid
} -result {}

test evaluate-refit-stale {a table whose residual no longer follows from its counts} -body {
    set path [file join $root tests cases split_grid.csv]
    set lines [split [string trim [spice::slurp $path]] \n]
    set header [split [lindex $lines 1] ,]
    set column [lsearch $header residual_c_sf]
    set row [split [lindex $lines 2] ,]
    lset row $column [expr {[lindex $row $column] + 0.5}]
    lset lines 2 [join $row ,]
    set stale [makeFile [join $lines \n] split_stale.csv]
    set table [proof::grid_table split_grid $stale]
    llength [lsearch -all [refitted split_grid $table] "* sf residual_c *"]
} -result 1

# Record of a sizing run, written and read back, on the split grid's table
set split_table [proof::grid_table split_grid]
set record_points [lrange [dict keys $split_table] 0 5]

proc record_file {name lines} {
    return [makeFile [join [concat [list "# a record of the split grid" \
        [join [evaluate::record_columns split_grid] ,]] $lines] \n] $name]
}

proc split_results {points} {
    global split_table base
    return [proof::grid_batch split_grid $split_table [proof::unguarded $base] $points]
}

test evaluate-record-round-trip {each row scored again gives its F, point and state back} -body {
    set results [split_results $record_points]
    set path [record_file round.csv [concat \
        [evaluate::record_rows split_grid [lrange $record_points 0 1] [lrange $results 0 1] 48271] \
        [evaluate::record_rows split_grid [lrange $record_points 2 end] [lrange $results 2 end] 182605794]]]
    set entries [evaluate::read_record $path split_grid [proof::unguarded $base]]
    list [llength $entries] \
        [expr {[lmap entry $entries {lindex $entry 0}] eq $record_points}] \
        [expr {[lmap entry $entries {dict get [lindex $entry 1] F}] eq [lmap result $results {dict get $result F}]}] \
        [lsort -unique [lmap entry $entries {lindex $entry 2}]]
} -result {6 1 1 {182605794 48271}}

test evaluate-record-failed {a failed point comes back as F = Inf} -body {
    set failed [evaluate::score {} [proof::unguarded $base] split_grid]
    set path [record_file failed.csv [evaluate::record_rows split_grid [lrange $record_points 0 0] [list $failed] 7]]
    dict get [lindex [evaluate::read_record $path split_grid [proof::unguarded $base]] 0 1] F
} -result Inf

test evaluate-record-rescored {a row whose F its figures do not give again stops the resume} -body {
    set results [split_results [lrange $record_points 0 0]]
    set row [split [lindex [evaluate::record_rows split_grid [lrange $record_points 0 0] $results 7] 0] ,]
    set column [lsearch [evaluate::record_columns split_grid] F]
    lset row $column [expr {[lindex $row $column] * 1.001}]
    evaluate::read_record [record_file rescored.csv [list [join $row ,]]] split_grid [proof::unguarded $base]
} -returnCodes error -match glob -result "evaluate: * holds F * and its figures give *"

test evaluate-record-other-point {the same record against another design point's limits} -body {
    # Under the design point's guard bands the split grid's optimum is not feasible
    set results [split_results $record_points]
    set path [record_file guarded.csv [evaluate::record_rows split_grid $record_points $results 7]]
    evaluate::read_record $path split_grid $base
} -returnCodes error -match glob -result "evaluate: * holds F * and its figures give *"

test evaluate-record-garbled {a garbled figure, state or F} -body {
    set results [split_results [lrange $record_points 0 0]]
    set row [split [lindex [evaluate::record_rows split_grid [lrange $record_points 0 0] $results 7] 0] ,]
    set columns [evaluate::record_columns split_grid]
    set messages {}
    foreach {column value} {f_t0_tt 2.1e8x state 7.5 F abc} {
        set changed [lreplace $row [lsearch $columns $column] [lsearch $columns $column] $value]
        catch {evaluate::read_record [record_file garbled.csv [list [join $changed ,]]] split_grid \
            [proof::unguarded $base]} message
        lappend messages [regsub {^evaluate: \S+: } $message {}]
    }
    set messages
} -result {{f_t0_tt = '2.1e8x' is not a number} {state = '7.5' is not a whole number} {F = 'abc' is not a number}}

test evaluate-record-short-row {a row with a field missing} -body {
    set results [split_results [lrange $record_points 0 0]]
    set row [lindex [evaluate::record_rows split_grid [lrange $record_points 0 0] $results 7] 0]
    evaluate::read_record [record_file short.csv [list [string range $row 0 [string last , $row]-1]]] \
        split_grid [proof::unguarded $base]
} -returnCodes error -match glob -result "evaluate: * has a row of * fields, not *"

test evaluate-record-columns {a record of another space} -body {
    set path [makeFile "# ring grid\n[join [evaluate::record_columns ring_grid] ,]\n" other.csv]
    evaluate::read_record $path split_grid $base
} -returnCodes error -match glob -result "evaluate: * does not have the columns of a record of the space split_grid"

test evaluate-record-missing {no record file} -body {
    evaluate::read_record [file join $scratch none.csv] split_grid $base
} -returnCodes error -match glob -result "evaluate: can't read the record *"

# bin/dawnring optimise --resume refuses a record it can't carry on, before
# it simulates anything
proc dawnring {args} {
    global root
    exec [info nameofexecutable] [file join $root bin dawnring] {*}$args 2>@1
}

test evaluate-resume-no-out {--resume without a record} -body {
    dawnring optimise --space split_grid --resume
} -returnCodes error -match glob -result "*--resume carries on the record that --out names*"

test evaluate-resume-no-settings {a record without its settings line} -body {
    dawnring optimise --space split_grid --out [record_file plain.csv {}] --resume
} -returnCodes error -match glob -result "*has no settings line, so it can't be resumed*"

test evaluate-resume-other-seed {a record made with another seed} -body {
    set path [makeFile "# a record\n# search seed 2 space split_grid mode schematic iterations 20 epsilon 0.5 scale 1.0 target-residual {}\n[join [evaluate::record_columns split_grid] ,]\n" seed.csv]
    dawnring optimise --space split_grid --seed 1 --out $path --resume
} -returnCodes error -match glob -result "*was made with the settings {seed 2 *}, not {seed 1 *}*"

# One search for each bias through bin/dawnring optimise --bias

test evaluate-bias-unknown {a --bias that is neither split, mixed nor both} -body {
    dawnring optimise --bias all --budget 4
} -returnCodes error -match glob -result "*--bias all is neither split, mixed nor both*"

test evaluate-bias-other-space {--bias on a recorded grid} -body {
    dawnring optimise --bias both --space split_grid
} -returnCodes error -match glob -result "*--bias picks the bias of the full space, not of split_grid*"

test evaluate-bias-write {--write with --bias} -body {
    dawnring optimise --bias mixed --write
} -returnCodes error -match glob -result "*--write takes one search of the design point's own bias*"

test evaluate-bias-budget {a budget of 1 for both biases, one short of an evaluation each} -body {
    dawnring optimise --bias both --budget 1
} -returnCodes error -match glob -result "*a budget of 1 can't give each of 2 searches an evaluation*"

# Made-up figures of a point of a bias's space: the conversion power is a
# bowl over its grid indices, 20 uW lower on the mixed bias, and the sf
# residual breaks its guarded limit of 0.677 C from the fifth La up
proc made_up_figures {name variables} {
    set space [evaluate::space $name]
    set figures [good_figures]
    set power [expr {$name eq "full_mixed" ? 60.0 : 80.0}]
    dict for {variable value} $variables {
        set power [expr {$power + ([lsearch -exact [dict get $space $variable] $value] - 1) ** 2}]
    }
    dict set figures power_uw_tt $power
    dict set figures residual_c_sf [expr {0.3 + 0.1 * [lsearch -exact [dict get $space La] [dict get $variables La]]}]
    return $figures
}

proc made_up_batch {name base points} {
    set base [evaluate::space_base $name $base]
    lmap variables $points {
        set result [evaluate::score [made_up_figures $name $variables] [evaluate::point $base $variables] $name]
        dict set result point $variables
        set result
    }
}

# The head of a record as bin/dawnring optimise writes it, at the settings
# of a sizing run
proc begin_record {path name seed} {
    set settings [list seed $seed space $name mode schematic \
        iterations [dict get $optimise::settings iterations] epsilon [dict get $optimise::settings epsilon] \
        scale [dict get $optimise::settings scale] target-residual {}]
    set channel [open $path w]
    puts $channel "# Written by tests/evaluate.test\n# search $settings\n[join [evaluate::record_columns $name] ,]"
    close $channel
}

proc append_record {path name points results state} {
    set channel [open $path a]
    puts $channel [join [evaluate::record_rows $name $points $results $state] \n]
    close $channel
}

# Records of both biases from seed 5 on a budget of 40, made as bin/dawnring
# optimise --bias both --out STEM.csv would make them, with the made-up
# figures in place of simulations. Returns the search.
proc made_up_records {stem} {
    global design
    set runs {}
    foreach bias {split mixed} {
        set name [evaluate::bias_space $bias]
        set path $stem-$bias.csv
        begin_record $path $name 5
        lappend runs [list $bias [evaluate::space $name] [list made_up_batch $name $design] \
            [list append_record $path $name] {}]
    }
    return [optimise::searches $runs -seed 5 -budget 40]
}

# bin/dawnring with ngspice left off the path, so that a point the records
# do not hold fails at once where it would otherwise be simulated
proc dawnring_offline {args} {
    global root
    exec env PATH=/usr/bin:/bin [info nameofexecutable] [file join $root bin dawnring] {*}$args 2>@1
}

proc record_lines {path} {
    return [split [string trim [spice::slurp $path]] \n]
}

proc write_lines {path lines} {
    set channel [open $path w]
    puts $channel [join $lines \n]
    close $channel
}

test evaluate-resume-whole {a search of one space resumed from its whole record simulates nothing} -body {
    # The split grid's recorded figures, scored against the design point as the command scores them
    set path [file join $scratch whole-grid.csv]
    begin_record $path split_grid 3
    set search [optimise::search [evaluate::space split_grid] \
        [list proof::grid_batch split_grid $split_table $design] -seed 3 -budget 12 \
        -record [list append_record $path split_grid]]
    set output [dawnring_offline optimise --space split_grid --seed 3 --budget 12 -j 1 --out $path --resume]
    set variables [optimise::values [evaluate::space split_grid] [dict get $search best index]]
    list [regexp -all -line {^resuming from .*: 12 recorded evaluations$} $output] \
        [regexp -all -line "^best: [optimise::describe $variables], .* after 12 evaluations of 60 points$" $output] \
        [string match "*failed*" $output]
} -result {1 1 0}

test evaluate-bias-records {each bias's record holds its own space's columns} -body {
    set stem [file join $scratch columns]
    made_up_records $stem
    lmap bias {split mixed} {
        set header [split [lindex [record_lines $stem-$bias.csv] 2] ,]
        list [llength [record_lines $stem-$bias.csv]] [expr {"Lc" in $header}] [expr {"Ld" in $header}]
    }
} -result {{23 0 0} {23 1 1}}

test evaluate-bias-resume-whole {a run of both biases resumed from whole records simulates nothing and picks as the search did} -body {
    set stem [file join $scratch whole]
    set search [made_up_records $stem]
    set output [dawnring_offline optimise --bias both --seed 5 --budget 40 -j 1 --out $stem.csv --resume]
    set found {}
    foreach bias {split mixed} {
        set best [dict get $search searches $bias best]
        set variables [optimise::values [evaluate::space [evaluate::bias_space $bias]] [dict get $best index]]
        lappend found [expr {[string first "resuming from $stem-$bias.csv: 20 recorded evaluations" $output] >= 0}] \
            [expr {[string first "$bias best: [optimise::describe $variables], " $output] >= 0}]
    }
    list $found [dict get $search chosen] \
        [regexp -line -inline {^chosen: the \S+ bias} $output] [string match "*failed*" $output]
} -result {{1 1 1 1} mixed {{chosen: the mixed bias}} 0}

test evaluate-bias-resume-odd {an odd budget of 41 gives each bias 20, so it carries on the records of 40} -body {
    set stem [file join $scratch odd]
    made_up_records $stem
    set output [dawnring_offline optimise --bias both --seed 5 --budget 41 -j 1 --out $stem.csv --resume]
    list [lindex [split $output \n] 0] [llength [regexp -all -inline -line {after 20 evaluations} $output]]
} -result {{split and mixed biases from seed 5, 20 evaluations each (1 of the budget of 41 left unspent)} 2}

test evaluate-bias-resume-missing {a missing record of either bias} -body {
    set stem [file join $scratch missing]
    made_up_records $stem
    file delete $stem-mixed.csv
    set messages {}
    foreach gone {mixed split} {
        catch {dawnring_offline optimise --bias both --seed 5 --budget 40 --out $stem.csv --resume} message
        lappend messages [string map [list $stem STEM] [lindex [regexp -line -inline {^dawnring: .*$} $message] 0]]
        file delete $stem-split.csv
    }
    set messages
} -result {{dawnring: can't read the record STEM-mixed.csv} {dawnring: can't read the record STEM-split.csv}}

test evaluate-bias-resume-garbled {a garbled row in the mixed record} -body {
    set stem [file join $scratch garbled]
    made_up_records $stem
    set lines [record_lines $stem-mixed.csv]
    set row [split [lindex $lines 7] ,]
    lset row [lsearch [evaluate::record_columns full_mixed] F] abc
    write_lines $stem-mixed.csv [lreplace $lines 7 7 [join $row ,]]
    dawnring_offline optimise --bias both --seed 5 --budget 40 --out $stem.csv --resume
} -returnCodes error -match glob -result "*garbled-mixed.csv: F = 'abc' is not a number*"

test evaluate-bias-resume-swapped {the mixed record in the split record's place} -body {
    set stem [file join $scratch swapped]
    made_up_records $stem
    file copy -force $stem-mixed.csv $stem-split.csv
    dawnring_offline optimise --bias both --seed 5 --budget 40 --out $stem.csv --resume
} -returnCodes error -match glob -result "*swapped-split.csv was made with the settings {seed 5 space full_mixed *}, not {seed 5 space full_split *}*"

test evaluate-bias-resume-budget {whole records resumed on a smaller budget, whose shares they overrun} -body {
    set stem [file join $scratch budget]
    made_up_records $stem
    dawnring_offline optimise --bias both --seed 5 --budget 38 --out $stem.csv --resume
} -returnCodes error -match glob -result "*the search ended with 1 recorded evaluations not taken*"

cleanupTests
