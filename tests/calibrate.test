source [file join [file dirname [file normalize [info script]]] setup.tcl]
package require dawnring::calibrate

set temperatures {0 25 50 75 100}
set limits [calibrate::spec_limits [file join $root signoff sensor.limits.toml]]

proc near {value expected tolerance} {
    return [expr {abs($value - $expected) <= $tolerance}]
}

# Counts that read back exactly on the source's line T = -0.5167 x C + 395.3
proc source_counts {} {
    return {572 620 668 716 764}
}

proc source_temperatures {} {
    return [lmap count [source_counts] {expr {-0.5167 * $count + 395.3}}]
}

# Source's own case

test calibrate-source-resolution {100 C over 1024 counts} -body {
    set resolution [calibrate::resolution {0 50 100} {1024 512 0}]
    list $resolution [expr {floor($resolution * 1000) / 1000}]
} -result {0.09765625 0.097}

test calibrate-source-fit {the source's line fits back with R2 = 1} -body {
    set fit [calibrate::fit [source_temperatures] [source_counts]]
    list [near [dict get $fit slope] -0.5167 1e-12] \
        [near [dict get $fit offset] 395.3 1e-9] \
        [near [dict get $fit r2] 1.0 1e-12] \
        [near [dict get $fit residual] 0.0 1e-9]
} -result {1 1 1 1}

test calibrate-offset-middle {one point 1 C high, hand calculation} -body {
    # Five evenly spaced counts. Adding d to the middle point's temperature
    # moves the fitted line up by d/5 everywhere (the middle count is the
    # mean, so the slope is unchanged). That point is left d - d/5 = 0.8 d
    # above the line, every other point d/5 below it. With d = 1 C the
    # largest residual is 0.8 C and R2 = 1 - (0.64 + 4 x 0.04) / Syy.
    set readings [source_temperatures]
    lset readings 2 [expr {[lindex $readings 2] + 1.0}]
    set fit [calibrate::fit $readings [source_counts]]

    set mean [expr {[tcl::mathop::+ {*}$readings] / 5.0}]
    set syy 0.0
    foreach reading $readings {
        set syy [expr {$syy + ($reading - $mean) ** 2}]
    }
    list [near [dict get $fit residual] 0.8 1e-9] \
        [near [dict get $fit slope] -0.5167 1e-12] \
        [near [dict get $fit offset] [expr {395.3 + 0.2}] 1e-9] \
        [near [dict get $fit r2] [expr {1.0 - 0.8 / $syy}] 1e-12]
} -result {1 1 1 1}

test calibrate-offset-end {one end point 1 C high, hand calculation} -body {
    # At the first of five evenly spaced counts the leverage is
    # 1/5 + (2 h)^2 / (10 h^2) = 0.6, so that point keeps 0.4 C. The second
    # point's leverage from the first is 1/5 + (-h)(-2 h) / (10 h^2) = 0.4,
    # so it is pulled 0.4 C the other way. The largest residual is 0.4 C.
    set readings [source_temperatures]
    lset readings 0 [expr {[lindex $readings 0] + 1.0}]
    near [dict get [calibrate::fit $readings [source_counts]] residual] 0.4 1e-9
} -result 1

test calibrate-sense {temperature falls as the count rises} -body {
    expr {[dict get [calibrate::fit $temperatures {1000 900 800 700 600}] slope] < 0}
} -result 1

# Counts from frequencies

test calibrate-counts-round-down {counts in 4 us are rounded down} -body {
    calibrate::counts {354.2999e6 250e6 1e6}
} -result {1417 1000 4}

test calibrate-counts-window {another window} -body {
    calibrate::counts {1e9} 1e-6
} -result 1000

test calibrate-counts-negative {a frequency at or below zero fails} -body {
    calibrate::counts {354e6 0}
} -returnCodes error -result "calibrate: frequency 0 is not positive"

# Limits of the specification, each just met and just passed

test calibrate-limits-read {the binding count rows come from the limits file} -body {
    list [dict get $limits fit_residual] [dict get $limits resolution] \
        [dict get $limits frequency_ratio] [dict get $limits count_falls]
} -result {{ring.residual_c {} 1.5} {ring.resolution_c {} 0.5} {ring.f_ratio 1.15 {}} {ring.count_step_min 1 {}}}

test calibrate-limits-stretch {stretch rows are not limits} -body {
    list [dict exists $limits trim_spread] [dict exists $limits supply_error]
} -result {0 0}

test calibrate-residual-at-limit {a residual of exactly 1.5 C passes} -body {
    # The middle point 1.875 C high leaves 0.8 x 1.875 = 1.5 C
    set readings [source_temperatures]
    lset readings 2 [expr {[lindex $readings 2] + 1.875}]
    set residual [dict get [calibrate::fit $readings [source_counts]] residual]
    list [near $residual 1.5 1e-9] [calibrate::violations $limits {residual_c 1.5}]
} -result {1 {}}

test calibrate-residual-past-limit {a residual just over 1.5 C fails both rows} -body {
    set readings [source_temperatures]
    lset readings 2 [expr {[lindex $readings 2] + 1.876}]
    set residual [dict get [calibrate::fit $readings [source_counts]] residual]
    lmap row [calibrate::violations $limits [dict create residual_c $residual]] {lindex $row 0}
} -result {fit_residual fit_residual_mc}

test calibrate-resolution-at-limit {200 counts over 100 C is exactly 0.5} -body {
    set resolution [calibrate::resolution $temperatures {400 350 300 250 200}]
    list $resolution [calibrate::violations $limits [dict create resolution_c $resolution]]
} -result {0.5 {}}

test calibrate-resolution-past-limit {199 counts over 100 C fails} -body {
    set resolution [calibrate::resolution $temperatures {399 350 300 250 200}]
    lmap row [calibrate::violations $limits [dict create resolution_c $resolution]] {lindex $row 0}
} -result {resolution resolution_mc}

test calibrate-ratio-at-limit {a ratio of 1.15 passes} -body {
    calibrate::violations $limits {f_ratio 1.15}
} -result {}

test calibrate-ratio-past-limit {a ratio of 1.1499 fails} -body {
    lmap row [calibrate::violations $limits {f_ratio 1.1499}] {lindex $row 0}
} -result {frequency_ratio frequency_ratio_mc}

test calibrate-step-one {a fall of one count is still falling} -body {
    set step [calibrate::step_min $temperatures {1005 1004 1003 1002 1001}]
    list $step [calibrate::falling $temperatures {1005 1004 1003 1002 1001}] \
        [calibrate::violations $limits [dict create count_step_min $step]]
} -result {1 1 {}}

test calibrate-step-zero {a single step of zero is not falling} -body {
    set counts {1005 1004 1004 1002 1001}
    set step [calibrate::step_min $temperatures $counts]
    list $step [calibrate::falling $temperatures $counts] \
        [lmap row [calibrate::violations $limits [dict create count_step_min $step]] {lindex $row 0}]
} -result {0 0 {count_falls count_falls_mc}}

test calibrate-step-rise {a rise gives a negative step} -body {
    calibrate::step_min $temperatures {1005 1004 1006 1002 1001}
} -result -2

test calibrate-step-order {points given hottest first are sorted by temperature} -body {
    calibrate::step_min {100 75 50 25 0} {1001 1002 1003 1004 1005}
} -result 1

# Worst and least picked in both orders

test calibrate-worst-both-orders {a larger error found whether it comes first or last} -body {
    # Residuals of a line through the points: 0.2 C at one end, 0.7 C at
    # the other, so the worst is 0.7 C in either order.
    set counts {100 200 300}
    set low [calibrate::worst_error {10.2 20 29.3} $counts 0.1 0]
    set high [calibrate::worst_error {9.3 20 30.2} $counts 0.1 0]
    list [near $low 0.7 1e-9] [near $high 0.7 1e-9]
} -result {1 1}

test calibrate-step-least-both-orders {the smallest fall found first or last} -body {
    list [calibrate::step_min $temperatures {100 97 90 80 70}] \
        [calibrate::step_min $temperatures {100 90 80 70 67}]
} -result {3 3}

test calibrate-limits-both-sides {a min row and a max row picked apart} -body {
    lsort [lmap row [calibrate::violations $limits {f_ratio 1.14 residual_c 1.6}] {lindex $row 0}]
} -result {fit_residual fit_residual_mc frequency_ratio frequency_ratio_mc}

# Trim at 25 C

test calibrate-trim-exact {the trimmed reading is exact at 25 C} -body {
    set trim [calibrate::trim [source_temperatures] [source_counts] -0.5167 [lindex [source_temperatures] 1]]
    near [dict get $trim error] 0.0 1e-9
} -result 1

test calibrate-trim-slope {a slope 2 % too steep, hand calculation} -body {
    # Counts 1125, 1000 and 875 at 0, 25 and 50 C lie on a slope of
    # -0.2 C per count. Trimmed at 25 C with -0.204, the offset is
    # 25 + 0.204 x 1000 = 229, and 1125 counts read 229 - 229.5 = -0.5 C.
    set trim [calibrate::trim {0 25 50} {1125 1000 875} -0.204]
    list [near [dict get $trim offset] [expr {25 + 0.204 * 1000}] 1e-9] \
        [near [dict get $trim error] 0.5 1e-9]
} -result {1 1}

test calibrate-trim-positive {a rising slope can't trim a falling count} -body {
    calibrate::trim $temperatures {5 4 3 2 1} 0.5
} -returnCodes error -result "calibrate: trim slope 0.5 must be one negative number"

test calibrate-trim-no-point {no point at the trim temperature} -body {
    calibrate::trim {0 50 100} {5 4 3} -0.5
} -returnCodes error -result "calibrate: no point at the trim temperature 25 C"

# Missing and garbled inputs

test calibrate-empty {no counts} -body {
    calibrate::fit $temperatures {}
} -returnCodes error -result "calibrate: no counts given"

test calibrate-short {two points are too few} -body {
    calibrate::fit {0 100} {10 5}
} -returnCodes error -result "calibrate: a fit needs at least three points, got 2"

test calibrate-unequal {five temperatures, four counts} -body {
    calibrate::fit $temperatures {5 4 3 2}
} -returnCodes error -result "calibrate: 5 temperatures but 4 counts"

test calibrate-flat {all counts equal} -body {
    calibrate::resolution $temperatures {7 7 7 7 7}
} -returnCodes error -result "calibrate: every count is 7, so temperature can't be read from it"

test calibrate-garbled {a count that is not a number} -body {
    calibrate::fit $temperatures {5 4 x3 2 1}
} -returnCodes error -result "calibrate: counts value 'x3' is not a number"

test calibrate-nan {NaN is not a number here} -body {
    calibrate::fit $temperatures {5 4 NaN 2 1}
} -returnCodes error -result "calibrate: counts value 'NaN' is not a number"

test calibrate-not-list {an unbalanced brace} -body {
    calibrate::fit $temperatures "5 4 \{3 2 1"
} -returnCodes error -result "calibrate: counts are not a list"

test calibrate-limits-missing {a limits file that is not there} -body {
    calibrate::spec_limits [file join $root tests cases nofile.toml]
} -returnCodes error -match glob -result "calibrate: can't read limits file *nofile.toml"

test calibrate-limits-garbled {a limit that is not a number} -body {
    set path [makeFile "\[\[spec\]\]\nname = \"fit_residual\"\nfigure = \"ring.residual_c\"\nmax = 1.5C\n" garbled.toml]
    calibrate::spec_limits $path
} -returnCodes error -match glob -result "*garbled.toml:4: max = '1.5C' is not a number"

test calibrate-limits-no-name {a row without its name} -body {
    set path [makeFile "\[\[spec\]\]\nfigure = \"ring.residual_c\"\nmax = 1.5\n" noname.toml]
    calibrate::spec_limits $path
} -returnCodes error -match glob -result "*has no name or figure"

# A stretch row gates nothing, so only stretch = true leaves the constraints

test calibrate-limits-stretch {rows with stretch true, false and none} -body {
    set path [makeFile [join {
        {[[spec]]} {name = "kept"} {figure = "ring.residual_c"} {max = 1.5} {stretch = false} {}
        {[[spec]]} {name = "dropped"} {figure = "ring.supply_error_c"} {max = 1} {stretch = true} {}
        {[[spec]]} {name = "plain"} {figure = "ring.f_ratio"} {min = 1.15} {}
    } \n] stretch.toml]
    calibrate::spec_limits $path
} -result {kept {ring.residual_c {} 1.5} plain {ring.f_ratio 1.15 {}}}

test calibrate-limits-stretch-garbled {a stretch that is neither true nor false} -body {
    set path [makeFile "\[\[spec\]\]\nname = \"fit_residual\"\nfigure = \"ring.residual_c\"\nmax = 1.5\nstretch = yes\n" stretchy.toml]
    calibrate::spec_limits $path
} -returnCodes error -match glob -result "*stretchy.toml:5: stretch = yes is neither true nor false"

test calibrate-violations-garbled {a figure that is not a number} -body {
    calibrate::violations $limits {residual_c 1.2.3}
} -returnCodes error -result "calibrate: figure residual_c = '1.2.3' is not a number"

cleanupTests
