source [file join [file dirname [file normalize [info script]]] setup.tcl]
package require dawnring::spice
package require dawnring::point

# The ring bench's own measurement, run on stand-in cells whose answers are known
proc bench_on {cells {seed ""}} {
    global root
    set body [spice::body [file join $root benches ring.sp]]
    set deck [spice::compose "ring bench on $cells" tt 1.8 [list [file join $root tests cases $cells.spice]] $body $seed]
    return [spice::figures [spice::run [makeDirectory bench-$cells$seed] $deck]]
}

# The post script on a bench's log, with a plain point for its trim slope
proc post_on {cells} {
    global root
    set point [makeFile "topology plain\nfn 3\nfp 1\nLn 1.25\nLp 0.15\nS 5\nwn 0.42\nwp 0.84\ntrim_slope -0.5\n" plain.point]
    set log [file join [temporaryDirectory] bench-$cells run.log]
    return [spice::figures [exec tclsh [file join $root benches ring_post.tcl] $log $point 2>@1]]
}

proc near {value expected tolerance} {
    return [expr {abs($value / $expected - 1.0) < $tolerance}]
}

set figures [bench_on ring_standin]

test ring-bench-frequencies {each temperature's frequency, colder first} -body {
    lmap {name expected} {f_t0 5.0e8 f_t25 4.875e8 f_t50 4.75e8 f_t75 4.625e8 f_t100 4.5e8} {
        near [spice::figure $figures $name] $expected 1e-3
    }
} -result {1 1 1 1 1}

test ring-bench-ratio {f(0 C) over f(100 C), not the inverse} -body {
    near [spice::figure $figures f_ratio] [expr {5.0 / 4.5}] 1e-3
} -result 1

test ring-bench-power {supply power at 25 C in uW, positive} -body {
    # 1.8 V across 18 kohm x (1 + 0.001 x (25 - 27)) = 17964 ohm
    near [spice::figure $figures power_uw] [expr {1.8 * 1.8 / 17964.0 * 1e6}] 1e-3
} -result 1

# Below 1.8 V half the supply lies under the 0.9 V at which every measure is
# taken. The late stand-in's third rise crosses 0.855 V inside the first 4 ns
# try and 0.9 V after it; counted at half the supply, that rise sent the deck
# to time a third 0.9 V rise that the try did not hold, and ngspice printed
# an error (make crossings at ff, 100 C and 1.71 V on the mixed ring).
test ring-bench-low-supply {at 1.71 V a rise cut off between half the supply and 0.9 V is not counted} -body {
    set body [spice::body [file join $root benches ring.sp]]
    set deck [spice::compose "ring bench at 1.71 V" tt 1.71 [list [file join $root tests cases ring_standin_late.spice]] $body]
    set log [spice::run [makeDirectory bench-late] $deck]
    list [regexp -all -line {^Error} $log] [near [spice::figure [spice::figures $log] f_t0] 5.615e8 1e-3] \
        [near [spice::figure [spice::figures $log] f_t100] [expr {5.615e8 * 0.9}] 1e-3]
} -result {0 1 1}

test ring-bench-dead {a ring that never starts gives no frequency} -body {
    bench_on ring_dead
} -returnCodes error -match glob -result "*ring_out gave 0 of 16 rising edges*"

# Bit 0 of the stand-in changes state at every rise of ring_out, on the same
# phase, so its crossings in the span of 10 ring periods number 10 exactly
# and twice its rate is f. The span's ends fall on bit-0 edges here, the
# hardest case for counting them.

test ring-bench-bit0-rates {bit 0 rises at half of each frequency} -body {
    lmap {name expected} {r_t0 2.5e8 r_t25 2.4375e8 r_t50 2.375e8 r_t75 2.3125e8 r_t100 2.25e8} {
        near [spice::figure $figures $name] $expected 1e-3
    }
} -result {1 1 1 1 1}

test ring-bench-edges-divided {an exact divide-by-two reads no gap} -body {
    spice::figure [post_on ring_standin] edge_gap_pct
} -result 0.0000

test ring-bench-edges-undivided {a bit 0 that does not divide reads 100 %} -body {
    # 20 crossings in 10 periods, so r = f and |f - 2 r| / f = 1
    set undivided [bench_on ring_undivided]
    list [near [spice::figure $undivided r_t0] 5e8 1e-3] \
        [spice::figure [post_on ring_undivided] edge_gap_pct]
} -result {1 100.0000}

# The 0 C pass on the schematic cells of the design point, with the
# waveforms written out. Bit 0's rises are counted again from them in Tcl,
# only its rising crossings of mid-supply this time. The span holds 10 ring
# periods, an even number, so the deck's rate gives 5 rises and the waveform
# 5 whatever bit 0's phase. A rate off by two would give 10 or 2.5.

test ring-bench-edges-schematic {bit-0 rises from the deck and from its waveform} -body {
    set folder [makeDirectory bench-schematic]
    set waves [file join $folder waves.txt]
    set cold {
        "foreach t 0 25 50 75 100 25" "foreach t 0"
        "let f_ratio = f_t0 / f_t100" "let f_ratio = 0"
    }
    lappend cold "print power_uw" "print power_uw\nset wr_singlescale\nwrdata $waves v(bit0) v(ring_out)"
    set body [string map $cold [spice::body [file join $root benches ring.sp]]]
    set cells [lmap cell [point::ring_cells [point::read [file join $root design sensor.point]]] {
        file join $root cells $cell.spice
    }]
    set deck [spice::compose "ring bench at tt and 0 C, schematic cells" tt 1.8 $cells $body]
    set figures [spice::figures [spice::run $folder $deck]]
    set first [spice::figure $figures t_first]
    set last [spice::figure $figures t_last]
    set deck_rises [expr {[spice::figure $figures r_t0] * ($last - $first)}]

    # Rising crossings of 0.9 V, each timed at the sample after it
    set bit_rises 0
    set ring_rises 0
    set previous ""
    foreach line [split [string trim [spice::slurp $waves]] \n] {
        lassign $line time bit ring
        if {$previous ne "" && $time >= $first && $time < $last} {
            lassign $previous bit_before ring_before
            incr bit_rises [expr {$bit_before <= 0.9 && $bit > 0.9}]
            incr ring_rises [expr {$ring_before <= 0.9 && $ring > 0.9}]
        }
        set previous [list $bit $ring]
    }
    list $ring_rises [format %.2f $deck_rises] $bit_rises
} -result {10 5.00 5}

# A seed draws a mismatch sample from the kit's tt_mm, whose MC_MM_SWITCH is
# 1, and the bench leaves the raised-supply pass out of it

test ring-bench-sample {a mismatch sample runs five passes} -body {
    set sample [bench_on ring_standin 7]
    list [expr {[spice::figure $sample mismatch_on] == 1}] [dict exists $sample f_t25_vplus] \
        [near [spice::figure $sample f_t100] 4.5e8 1e-3] \
        [expr {[spice::figure $figures mismatch_on] == 0}] [dict exists $figures f_t25_vplus]
} -result {1 0 1 1 1}

test ring-bench-sample-post {the post script on the sample prints no supply error} -body {
    set posted [post_on ring_standin7]
    list [dict exists $posted supply_error_c] [spice::figure $posted count_step_min]
} -result {0 50}

cleanupTests
