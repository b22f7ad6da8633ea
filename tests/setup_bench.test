source [file join [file dirname [file normalize [info script]]] setup.tcl]
package require dawnring::spice

proc setup_on {cells} {
    global root
    set body [spice::body [file join $root benches setup.sp]]
    set deck [spice::compose "set-up bench on $cells" tt 1.8 [list [file join $root tests cases $cells.spice]] $body]
    return [spice::figures [spice::run [makeDirectory setup-$cells] $deck]]
}

proc near {value expected} {
    expr {abs($value - $expected) <= 0.006}
}

set figures [setup_on setup_standin]

test setup-rise {a rising D needs the stand-in's 0.2 ns lead} -body {
    near [spice::figure $figures setup_rise_ns] 0.2
} -result 1

test setup-fall {a falling D needs the stand-in's 0.35 ns lead} -body {
    near [spice::figure $figures setup_fall_ns] 0.35
} -result 1

test setup-worst {the larger lead of the two edges} -body {
    near [spice::figure $figures setup_ns] 0.35
} -result 1

test setup-worst-swapped {the larger lead when the rising edge needs it} -body {
    set swapped [setup_on setup_standin_swapped]
    list [near [spice::figure $swapped setup_rise_ns] 0.35] [near [spice::figure $swapped setup_ns] 0.35]
} -result {1 1}

test setup-past-bracket {a set-up just beyond the 2 ns bracket gives no figure} -body {
    spice::figure [setup_on setup_slow] setup_ns
} -returnCodes error -result "spice: no figure setup_ns"

test setup-dead {a register that never loads gives no figure} -body {
    spice::figure [setup_on setup_dead] setup_ns
} -returnCodes error -result "spice: no figure setup_ns"

test setup-transparent {a register that follows D after LOAD gives no figure} -body {
    spice::figure [setup_on setup_transparent] setup_ns
} -returnCodes error -result "spice: no figure setup_ns"

cleanupTests
