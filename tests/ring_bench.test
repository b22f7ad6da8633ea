source [file join [file dirname [file normalize [info script]]] setup.tcl]
package require dawnring::spice

# The ring bench's own measurement, run on stand-in cells whose answers are known
proc bench_on {cells} {
    global root
    set body [spice::body [file join $root benches ring.sp]]
    set deck [spice::compose "ring bench on $cells" tt 1.8 [list [file join $root tests cases $cells.spice]] $body]
    return [spice::figures [spice::run [makeDirectory bench-$cells] $deck]]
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

test ring-bench-dead {a ring that never starts gives no frequency} -body {
    bench_on ring_dead
} -returnCodes error -match glob -result "*ring_out gave 0 of 47 rising edges*"

cleanupTests
