source [file join [file dirname [file normalize [info script]]] setup.tcl]
package require dawnring::spice

proc drain_on {cells} {
    global root
    set body [spice::body [file join $root benches ring_drain.sp]]
    set deck [spice::compose "drain bench on $cells" tt 1.8 [list [file join $root tests cases $cells.spice]] $body]
    return [spice::figures [spice::run [makeDirectory drain-$cells] $deck]]
}

set figures [drain_on drain_standin]

test drain-period {the period of the running ring} -body {
    expr {abs([spice::figure $figures period_ns] - 2.0) < 0.005}
} -result 1

test drain-worst-phase {the longest drain of the eight phases, not the shortest} -body {
    # Phases where the sine is below mid-supply at the cut drain for less than 1 ns
    expr {abs([spice::figure $figures drain_ns] - 1.0) < 0.02}
} -result 1

test drain-slow-ring {a ring slower than the split ring at ss and 100 C} -body {
    set slow [drain_on drain_slow]
    list [expr {abs([spice::figure $slow period_ns] - 8.333) < 0.01}] \
        [expr {abs([spice::figure $slow drain_ns] - 1.0) < 0.02}]
} -result {1 1}

test drain-dead {a ring that never starts gives no period} -body {
    drain_on ring_dead
} -returnCodes error -match glob -result "*measure*"

cleanupTests
