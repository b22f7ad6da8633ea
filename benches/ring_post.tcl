#!/usr/bin/env tclsh
# Ring bench post script: counts and calibration figures from the deck's log

set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root lib]
package require dawnring::spice
package require dawnring::calibrate
package require dawnring::point

set temperatures {0 25 50 75 100}

proc fail {message} {
    puts stderr "ring_post: $message"
    exit 1
}

proc main {arguments} {
    global root env temperatures
    if {[llength $arguments] > 2} {
        fail "usage: ring_post.tcl ?LOG? ?POINT?"
    }
    lassign $arguments log point_file
    if {$log eq ""} {
        if {![info exists env(SIGNOFF_DIR)]} {
            fail "SIGNOFF_DIR is not set and no log was given"
        }
        set log [file join $env(SIGNOFF_DIR) run.log]
    }
    if {$point_file eq ""} {
        set point_file [file join $root design sensor.point]
    }

    set point [point::read $point_file]
    if {![dict exists $point trim_slope]} {
        error "$point_file: no trim_slope for the one-point trim"
    }
    set slope [dict get $point trim_slope]

    set figures [spice::figures [spice::slurp $log]]
    set frequencies [lmap t $temperatures {spice::figure $figures f_t$t}]

    # A mismatch sample runs no raised-supply pass, so it has no supply error
    set mismatch [spice::figure $figures mismatch_on]
    if {$mismatch != 0 && $mismatch != 1} {
        error "mismatch_on = $mismatch is neither 0 nor 1"
    }
    set sample [expr {$mismatch == 1}]
    if {$sample && [dict exists $figures f_t25_vplus]} {
        error "a mismatch sample printed f_t25_vplus, but its pass is left out of samples"
    }
    if {!$sample} {
        set raised [spice::figure $figures f_t25_vplus]
    }
    set rates [lmap t $temperatures {spice::figure $figures r_t$t}]

    # Counts in the 4 us window
    set counts [calibrate::counts $frequencies]
    set fit [calibrate::fit $temperatures $counts]

    # The same fit on the unrounded counts, which a model can be held to
    # without the counter's rounding
    set exact [lmap frequency $frequencies {expr {$frequency * $::calibrate::window}}]
    set exact_fit [calibrate::fit $temperatures $exact]
    set trim [calibrate::trim $temperatures $counts $slope]

    # Reading change at 25 C for 10 mV more supply, taken on the unrounded
    # count so that the counter's rounding does not hide it
    if {!$sample} {
        set counts_raised [expr {($raised - [lindex $frequencies 1]) * $::calibrate::window}]
        set supply_error [expr {[dict get $fit slope] * $counts_raised}]
    }

    # Ring frequency against twice the bit-0 rate, the worst temperature
    set gap 0.0
    foreach frequency $frequencies rate $rates {
        set gap [expr {max($gap, 100.0 * abs($frequency - 2.0 * $rate) / $frequency)}]
    }

    # Bow of frequency against temperature, from the ends and the middle
    lassign $frequencies cold - middle - hot
    if {$cold == $hot} {
        error "f_t0 and f_t100 are both $cold, so the bow is not defined"
    }
    set bow [expr {($cold + $hot - 2.0 * $middle) / ($cold - $hot)}]

    foreach t $temperatures count $counts {
        puts "count_t$t = $count"
    }
    puts "count_step_min = [calibrate::step_min $temperatures $counts]"
    puts [format "fit_slope = %.6g" [dict get $fit slope]]
    puts [format "fit_offset = %.6g" [dict get $fit offset]]
    puts [format "fit_r2 = %.8f" [dict get $fit r2]]
    puts [format "residual_c = %.4f" [dict get $fit residual]]
    puts [format "residual_raw_c = %.4f" [dict get $exact_fit residual]]
    puts [format "resolution_c = %.5f" [calibrate::resolution $temperatures $counts]]
    puts [format "trim_slope = %.6g" $slope]
    puts [format "trim_error_c = %.4f" [dict get $trim error]]
    if {!$sample} {
        puts [format "supply_error_c = %.4f" $supply_error]
    }
    puts [format "edge_gap_pct = %.4f" $gap]
    puts [format "bow_k = %.5f" $bow]
}

if {[catch {main $argv} message]} {
    fail $message
}
