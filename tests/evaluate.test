source [file join [file dirname [file normalize [info script]]] setup.tcl]
package require dawnring::evaluate
source [file join $root tests proof.tcl]

set base [point::read [file join $root design sensor.point]]

proc near {value expected tolerance} {
    return [expr {abs($value / $expected - 1.0) <= $tolerance}]
}

# Figures of a point that meets every constraint by a wide margin
proc good_figures {} {
    return [dict create f_t0 5e8 f_t25 4.8e8 f_t100 4.2e8 f_ratio 1.19 power_uw 100.0 \
        count_t0 2000 count_t100 1680 count_step_min 60 residual_c 0.5 resolution_c 0.31 \
        f_ff_t0 6e8]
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

# Score

test evaluate-score-power {conversion power, hand calculation} -body {
    # 100 uW of ring and 64 fJ x 480 MHz = 30.72 uW of counter
    set score [evaluate::score [good_figures] [dict merge $base {etail_fj 64}]]
    list [format %.2f [dict get $score F]] [dict get $score feasible] \
        [dict get $score figures power_uw] [format %.2f [dict get $score figures conversion_uw]]
} -result {130.72 1 100.0 130.72}

foreach {name figure value guarded} {
    ratio f_ratio 1.1500 frequency_ratio
    residual residual_c 1.4999 fit_residual
    resolution resolution_c 0.4999 resolution
    step count_step_min 1 count_falls
    speed f_ff_t0 1.49e9 counter_speed
} {
    test evaluate-guard-$name "$figure inside the specification but inside the guard band is infeasible" -body {
        set score [evaluate::score [dict replace [good_figures] $figure $value] $base]
        list [dict get $score feasible] [dict get $score broken]
    } -result [list 0 $guarded]
}

test evaluate-guard-edges {each guarded bound met exactly, and missed by a hair} -body {
    set verdicts {}
    dict for {row limit} [evaluate::constraints $base] {
        lassign $limit figure low high
        set bound [expr {$low ne "" ? $low : $high}]
        set hair [expr {($low ne "" ? -1 : 1) * 1e-6 * abs($bound)}]
        set at [dict get [evaluate::score [dict replace [good_figures] $figure $bound] $base] feasible]
        set past [dict get [evaluate::score [dict replace [good_figures] $figure [expr {$bound + $hair}]] $base] feasible]
        lappend verdicts "$row $at $past"
    }
    set verdicts
} -result {{frequency_ratio 1 0} {fit_residual 1 0} {resolution 1 0} {count_falls 1 0} {counter_speed 1 0}}

test evaluate-score-failed {a failed evaluation is infeasible with F = Inf} -body {
    set score [evaluate::score {} $base]
    list [dict get $score F] [dict get $score feasible]
} -result {Inf 0}

test evaluate-score-no-etail {a point without the counter's energy} -body {
    evaluate::score [good_figures] [dict remove $base etail_fj]
} -returnCodes error -result "evaluate: the design point has no etail_fj"

# Points and spaces

test evaluate-label {run folder name of a point} -body {
    evaluate::label {fn 3 Ln 1.25 Lp 0.15}
} -result fn3_Ln1.25_Lp0.15

test evaluate-space-sizes {the split grid and the recorded ring grid} -body {
    list [optimise::space_size [evaluate::space full]] [optimise::space_size [evaluate::space ring_grid]]
} -result {1536000 60}

test evaluate-space-full {the full space is every split variable that varies} -body {
    dict keys [evaluate::space full]
} -result {S fn fp Ln Lp fh Lh ff Lf La Lb}

test evaluate-space-unknown {an unknown space} -body {
    evaluate::space nokit
} -returnCodes error -result "evaluate: unknown space 'nokit' (full or ring_grid)"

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
        [lmap key {fh Lh ff Lf La Lb fa fb} {dict exists $point $key}] $kept
} -result {plain 5 1 3 1.25 0.15 0.42 0.84 {0 0 0 0 0 0 0 0} {1 1 1 1 1 1 1}}

test evaluate-base-ring-grid-again {the ring grid's base applied twice is the same point} -body {
    set ring [evaluate::space_base ring_grid $base]
    expr {[evaluate::space_base ring_grid $ring] eq $ring}
} -result 1

test evaluate-base-unknown {the base of an unknown space} -body {
    evaluate::space_base nokit $base
} -returnCodes error -result "evaluate: unknown space 'nokit' (full or ring_grid)"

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
} -result {{ring ring_bias ring_buffer ring_inv_f1 ring_nand tspc_toggle} 6}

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
    set results [evaluate::batch $base [makeDirectory batch] schematic 1 {{fh 3 S 4}}]
    set result [lindex $results 0]
    list [llength $results] [dict get $result F] [dict get $result feasible] [dict get $result point]
} -result {1 Inf 0 {fh 3 S 4}}

# The recorded ring grid is current: one point simulated again

test evaluate-grid-current {one point of tests/cases/ring_grid.csv simulated again} -body {
    set table [proof::ring_table]
    set variables {fn 3 Ln 1.25 Lp 0.15}
    set recorded [dict get $table $variables]
    set ring [evaluate::space_base ring_grid $base]
    set results [evaluate::batch $ring [makeDirectory current] schematic 1 [list $variables]]
    set figures [dict get [lindex $results 0] figures]
    set moved {}
    foreach name {f_t0 f_t25 f_t100 power_uw f_ff_t0} {
        if {![near [dict get $figures $name] [dict get $recorded $name] 1e-3]} {
            lappend moved "$name [dict get $recorded $name] -> [dict get $figures $name]"
        }
    }
    foreach name {count_t0 count_t100} {
        if {abs([dict get $figures $name] - [dict get $recorded $name]) > 1} {
            lappend moved "$name [dict get $recorded $name] -> [dict get $figures $name]"
        }
    }
    set moved
} -result {}

cleanupTests
