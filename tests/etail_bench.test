source [file join [file dirname [file normalize [info script]]] setup.tcl]
package require dawnring::spice

# The tail-energy bench on stand-in cells whose energy per cycle is known
proc etail_on {rate} {
    global root
    set body [spice::body [file join $root benches etail.sp]]
    append body "\n.param f_ring=$rate"
    set cells [list [file join $root tests cases etail_standin.spice]]
    set deck [spice::compose "tail-energy bench at $rate Hz" tt 1.8 $cells $body]
    return [spice::figures [spice::run [makeDirectory etail-$rate] $deck]]
}

proc near {value expected tolerance} {
    return [expr {abs($value / $expected - 1.0) < $tolerance}]
}

set default [etail_on 200e6]
set fast [etail_on 400e6]

test etail-bench-default {20 fF switched once a ring cycle, and 18 uW at 200 MHz} -body {
    # 0.02 pF x 1.8 V x 1.8 V = 64.8 fJ, 18 uW / 200 MHz = 90 fJ
    near [spice::figure $default etail_fj] 154.8 0.01
} -result 1

test etail-bench-rate {the switched part stays, the steady part halves at 400 MHz} -body {
    near [spice::figure $fast etail_fj] [expr {64.8 + 45.0}] 0.01
} -result 1

test etail-bench-printed-rate {the deck reports the rate that it ran} -body {
    list [expr {[spice::figure $default f_ring_mhz] == 200}] [expr {[spice::figure $fast f_ring_mhz] == 400}]
} -result {1 1}

test etail-bench-driver {the clock's drive is left off the measured supply} -body {
    expr {abs([spice::figure $default driver_fj]) < 0.01}
} -result 1

cleanupTests
