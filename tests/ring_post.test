source [file join [file dirname [file normalize [info script]]] setup.tcl]
package require dawnring::spice
package require dawnring::calibrate

set cases [file join $root tests cases ring_post]
set script [file join $root benches ring_post.tcl]

# A design point with the given trim slope, or none
proc point_with {slope} {
    set text "topology plain\nfn 3\nfp 1\nLn 1.25\nLp 0.15\nS 5\nwn 0.42\nwp 0.84\n"
    if {$slope ne ""} {
        append text "trim_slope $slope\n"
    }
    return [makeFile $text point-[string map {- m . p} $slope].point]
}

# Runs the post script; returns its figures, or fails with its message
proc post {log {slope -0.5}} {
    global script cases
    set path [expr {[file pathtype $log] eq "absolute" ? $log : [file join $cases $log]}]
    if {[catch {exec tclsh $script $path [point_with $slope] 2>@1} output]} {
        error [string trim [regsub {\nchild process exited abnormally$} $output ""]]
    }
    return [spice::figures $output]
}

proc figure {figures name} {
    return [spice::figure $figures $name]
}

proc near {value expected tolerance} {
    return [expr {abs($value - $expected) <= $tolerance}]
}

# Hand-written log: 500, 487.5, 475, 462.5 and 450 MHz, so 2000 to 1800
# counts in 4 us on a line of -0.5 C per count, 488 MHz at 25 C with the
# supply 10 mV high, and bit 0 rising at exactly half of each frequency

test ring-post-counts {counts in 4 us, coldest first} -body {
    set figures [post good.log]
    lmap t {0 25 50 75 100} {figure $figures count_t$t}
} -result {2000 1950 1900 1850 1800}

test ring-post-line {a straight line fits with no residual} -body {
    set figures [post good.log]
    list [figure $figures count_step_min] [figure $figures fit_slope] \
        [figure $figures residual_c] [figure $figures resolution_c] [figure $figures fit_r2]
} -result {50 -0.5 0.0000 0.50000 1.00000000}

test ring-post-supply {10 mV more supply, hand calculation} -body {
    # 0.5 MHz more is 2 counts in 4 us, read 2 x -0.5 = -1 C
    figure [post good.log] supply_error_c
} -result -1.0000

test ring-post-trim-typical {trimmed on its own slope, no error} -body {
    set figures [post good.log]
    list [figure $figures trim_slope] [figure $figures trim_error_c]
} -result {-0.5 0.0000}

test ring-post-trim-steep {a typical slope 2 % steeper, hand calculation} -body {
    # Offset 25 + 0.51 x 1950 = 1019.5, so 1800 counts read 101.5 C and
    # 2000 counts read -0.5 C. The larger error is 1.5 C, at 100 C.
    set figures [post good.log -0.51]
    list [figure $figures trim_slope] [figure $figures trim_error_c]
} -result {-0.51 1.5000}

test ring-post-round-down {a count is rounded down, not to nearest} -body {
    set text [string map {"f_t0 = 5.0000000000e+08" "f_t0 = 4.9999990000e+08"} \
        [spice::slurp [file join $cases good.log]]]
    figure [post [makeFile $text just_under.log]] count_t0
} -result 1999

test ring-post-step-least {the smallest step is the least fall, wherever it is} -body {
    set text [string map {"f_t100 = 4.5000000000e+08" "f_t100 = 4.5500000000e+08"} \
        [spice::slurp [file join $cases good.log]]]
    figure [post [makeFile $text short_last.log]] count_step_min
} -result 30

test ring-post-step-zero {a step of zero is printed as zero, not dropped} -body {
    set text [string map {"f_t50 = 4.7500000000e+08" "f_t50 = 4.8750000000e+08"} \
        [spice::slurp [file join $cases good.log]]]
    figure [post [makeFile $text flat_step.log]] count_step_min
} -result 0

# The residual of the unrounded counts, f x 4 us

test ring-post-raw-middle {a middle count 0.08 over the line, kept only unrounded} -body {
    # 475.02 MHz is 1900.08 counts. The middle point of five moves the
    # fit's mean by a fifth of that and leaves four fifths at 50 C, so
    # 0.8 x 0.08 x 0.5 C per count = 0.032 C. The counter reads 1900.
    set text [string map {"f_t50 = 4.7500000000e+08" "f_t50 = 4.7502000000e+08"} \
        [spice::slurp [file join $cases good.log]]]
    set figures [post [makeFile $text raw_middle.log]]
    list [figure $figures residual_c] [figure $figures residual_raw_c]
} -result {0.0000 0.0320}

test ring-post-raw-rounding {a count rounded down leaves a residual that the unrounded fit has not} -body {
    set text [string map {"f_t0 = 5.0000000000e+08" "f_t0 = 4.9999990000e+08"} \
        [spice::slurp [file join $cases good.log]]]
    set figures [post [makeFile $text raw_rounding.log]]
    list [figure $figures count_t0] [figure $figures residual_c] [figure $figures residual_raw_c]
} -result {1999 0.2016 0.0001}

test ring-post-raw-bowed {integer counts give the same residual both ways} -body {
    set figures [post bowed.log]
    expr {[figure $figures residual_c] == [figure $figures residual_raw_c] && [figure $figures residual_c] > 1}
} -result 1

# Bit 0 against the ring. Each gap log is good.log with the bit-0 rates
# changed as its test says.

test ring-post-edges-good {bit 0 at half the ring, and a straight line} -body {
    set figures [post good.log]
    list [figure $figures edge_gap_pct] [figure $figures bow_k]
} -result {0.0000 0.00000}

test ring-post-edges-bowed {gap and bow, hand calculation} -body {
    # f_t50 = 474 MHz, so the bow is (500 + 450 - 2 x 474) / (500 - 450) = 0.04.
    # r_t25 = 243.5 MHz, twice that is 487 against 487.5, a gap of 0.5 / 487.5.
    set figures [post bowed.log]
    list [figure $figures edge_gap_pct] [figure $figures bow_k]
} -result {0.1026 0.04000}

test ring-post-edges-over {1.01 % breaks the 1 % rows} -body {
    # r_t50 = 235.10125 MHz, so 2 r = 470.2025 MHz = 475 MHz x 0.9899
    set gap [figure [post gap_over.log] edge_gap_pct]
    set limits [calibrate::spec_limits [file join $root signoff sensor.toml]]
    list $gap [calibrate::violations $limits [dict create edge_gap_pct $gap]]
} -result {1.0100 {{ring_edges_agree 1.0100 1} {ring_edges_agree_mc 1.0100 1}}}

test ring-post-edges-inside {0.99 %, with 2 r above f, meets them} -body {
    # r_t50 = 239.85125 MHz, so 2 r = 479.7025 MHz = 475 MHz x 1.0099
    set gap [figure [post gap_inside.log] edge_gap_pct]
    set limits [calibrate::spec_limits [file join $root signoff sensor.toml]]
    list $gap [calibrate::violations $limits [dict create edge_gap_pct $gap]]
} -result {0.9900 {}}

test ring-post-edges-hot-worst {0.5 % at 0 C and 2 % at 100 C} -body {
    # r_t0 = 248.75 MHz (2 r = 497.5) and r_t100 = 220.5 MHz (2 r = 441)
    figure [post gap_hot.log] edge_gap_pct
} -result 2.0000

test ring-post-edges-cold-worst {2 % at 0 C and 0.5 % at 100 C} -body {
    # r_t0 = 245 MHz (2 r = 490) and r_t100 = 223.875 MHz (2 r = 447.75)
    figure [post gap_cold.log] edge_gap_pct
} -result 2.0000

test ring-post-edges-missing {a log without the bit-0 rate at 50 C} -body {
    post no_bit0.log
} -returnCodes error -result "ring_post: spice: no figure r_t50"

test ring-post-edges-garbled {a bit-0 rate with letters in it} -body {
    post garbled_bit0.log
} -returnCodes error -result "ring_post: spice: r_t25 = '2.437500OOOOe+08' is not a number"

# Bad logs and points, each a failure with its reason

test ring-post-missing {no log} -body {
    post nofile.log
} -returnCodes error -match glob -result "ring_post: spice: can't read *nofile.log"

test ring-post-empty {an empty log} -body {
    post empty.log
} -returnCodes error -result "ring_post: spice: the log holds no figures"

test ring-post-truncated {a log cut short before f_t75} -body {
    post truncated.log
} -returnCodes error -result "ring_post: spice: no figure f_t75"

test ring-post-garbled {a frequency with a letter in it} -body {
    post garbled.log
} -returnCodes error -result "ring_post: spice: f_t75 = '4.62500O0000e+08' is not a number"

test ring-post-nan {a frequency of nan} -body {
    post nan.log
} -returnCodes error -result "ring_post: spice: f_t100 = 'nan' is not a number"

test ring-post-failed-measure {a failed measure voids the log} -body {
    post failed_measure.log
} -returnCodes error -result "ring_post: spice: Error: measure  t_last  when(WHEN) : out of interval"

test ring-post-twice {a figure printed twice} -body {
    post twice.log
} -returnCodes error -result "ring_post: spice: f_t25_vplus was printed 2 times"

test ring-post-flat {a ring whose count does not change with temperature} -body {
    post flat.log
} -returnCodes error -result "ring_post: calibrate: every count is 2000, so temperature can't be read from it"

test ring-post-no-slope {a point without the typical slope} -body {
    post good.log ""
} -returnCodes error -match glob -result "ring_post: *: no trim_slope for the one-point trim"

test ring-post-rising-slope {a positive typical slope} -body {
    post good.log 0.5
} -returnCodes error -result "ring_post: calibrate: trim slope 0.5 must be one negative number"

test ring-post-no-folder {no log named and no SIGNOFF_DIR} -body {
    set saved [array get env SIGNOFF_DIR]
    array unset env SIGNOFF_DIR
    set code [catch {exec tclsh $script 2>@1} output]
    array set env $saved
    list $code [regsub {\nchild process exited abnormally$} $output ""]
} -result {1 {ring_post: SIGNOFF_DIR is not set and no log was given}}

# A mismatch sample runs no raised-supply pass, so it prints no supply error,
# and its other figures are those of the same log as a nominal run

test ring-post-sample {a mismatch sample has every figure but the supply error} -body {
    set nominal [post good.log]
    set sample [post sample.log]
    set same [expr {[dict remove $nominal supply_error_c] eq $sample}]
    list [dict exists $sample supply_error_c] [dict exists $nominal supply_error_c] $same
} -result {0 1 1}

test ring-post-sample-vplus {a mismatch sample that printed the raised-supply pass} -body {
    post sample_vplus.log
} -returnCodes error -result "ring_post: a mismatch sample printed f_t25_vplus, but its pass is left out of samples"

test ring-post-no-vplus {a nominal run without the raised-supply pass} -body {
    post no_vplus.log
} -returnCodes error -result "ring_post: spice: no figure f_t25_vplus"

test ring-post-no-mismatch {a log without the mismatch flag} -body {
    post no_mismatch.log
} -returnCodes error -result "ring_post: spice: no figure mismatch_on"

test ring-post-mismatch-half {a mismatch flag that is neither 0 nor 1} -body {
    post mismatch_half.log
} -returnCodes error -result "ring_post: mismatch_on = 5.000000e-01 is neither 0 nor 1"

# The deck and the post script together, on stand-in cells whose answer is
# known: 487.5 MHz at 25 C rises by 0.1 % for 10 mV, which is 1.95 counts in
# 4 us and -0.975 C on the -0.5 C per count line. 500 and 450 MHz give
# exactly 2000 and 1800 counts, so a measured frequency a few ppm low rounds
# down by one, and either count is taken.

test ring-post-standin {deck and post script on the stand-in ring} -body {
    set body [spice::body [file join $root benches ring.sp]]
    set deck [spice::compose "ring bench on the stand-in" tt 1.8 \
        [list [file join $root tests cases ring_standin.spice]] $body]
    set folder [makeDirectory standin]
    spice::run $folder $deck
    set figures [post [file join $folder run.log]]
    list [near [figure $figures supply_error_c] -0.975 0.01] \
        [near [figure $figures fit_slope] -0.5 0.005] \
        [figure $figures count_t0] [figure $figures count_t100]
} -match regexp -result {^1 1 (2000|1999) (1800|1799)$}

cleanupTests
