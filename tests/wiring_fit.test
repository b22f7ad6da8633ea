source [file join [file dirname [file normalize [info script]]] setup.tcl]
source [file join $root benches wiring_fit.tcl]

set cases [file join $root tests cases wiring_fit]

proc rounded {values} {
    lmap value $values {format %.3f $value}
}

# Least squares

test fit-least-squares {an exact fit of two coefficients, worked by hand} -body {
    rounded [fit::least_squares {{{1 0} 2} {{0 1} 3} {{1 1} 5}}]
} -result {2.000 3.000}

test fit-least-squares-undetermined {a coefficient that no row touches} -body {
    fit::least_squares {{{1 0} 2} {{2 0} 4}}
} -returnCodes error -result "fit: the lengths leave coefficient 1 undetermined"

# Capacitance

test fit-net-capacitances {each capacitor counts on both its nets, pieces joined, in fF} -body {
    set totals [fit::net_capacitances "C1 a__x vss 1e-15\nC2 a b 2e-15\n"]
    lmap net {a b vss} {format %.2f [dict get $totals $net]}
} -result {3.00 2.00 1.00}

test fit-net-capacitances-garbled {a capacitor whose value is a word} -body {
    fit::net_capacitances "C3 a b thin\n"
} -returnCodes error -result "fit: C3 has value 'thin'"

# Resistance

test fit-pairs-star {three terminals on one centre: each pair is the sum of its two arms} -body {
    set pairs [fit::pair_resistances {{a m 100} {b m 200} {c m 300}} {a b c}]
    rounded [lmap pair {a,b a,c b,c b,a} {dict get $pairs $pair}]
} -result {300.000 400.000 500.000 300.000}

test fit-pairs-series-parallel {an arm of two in series and one of two in parallel} -body {
    set pairs [fit::pair_resistances {{a x 50} {x m 50} {b m 400} {b m 400}} {a b}]
    rounded [dict get $pairs a,b]
} -result 300.000

test fit-pairs-bridge {a balanced bridge: no current in its middle resistor} -body {
    # a-x 100, a-y 100, x-b 100, y-b 100, x-y 1000: two paths of 200 in parallel
    set pairs [fit::pair_resistances {{a x 100} {a y 100} {x b 100} {y b 100} {x y 1000}} {a b}]
    rounded [dict get $pairs a,b]
} -result 100.000

test fit-pairs-apart {two terminals with no path between them} -body {
    fit::pair_resistances {{a m 100} {d e 100}} {a d}
} -returnCodes error -result "fit: the terminals are not connected"

test fit-pairs-no-resistor {a terminal on no resistor} -body {
    fit::pair_resistances {{a m 100}} {a z}
} -returnCodes error -result "fit: terminal z is on no resistor"

test fit-star {the star recovers the arms of a star network} -body {
    set pairs [fit::pair_resistances {{a m 100} {b m 200} {c m 300}} {a b c}]
    set star [fit::star $pairs {a b c}]
    rounded [lmap node {a b c} {dict get $star $node}]
} -result {100.000 200.000 300.000}

test fit-star-two {two terminals share their pair's resistance evenly} -body {
    rounded [dict values [fit::star {a,b 300.0 b,a 300.0} {a b}]]
} -result {150.000 150.000}

test fit-star-one {one terminal makes no star} -body {
    fit::star {} {a}
} -returnCodes error -result "fit: a star needs two terminals or more"

test fit-resistances {every kind of terminal of a small extracted cell, worked by hand} -body {
    set model [fit::resistances [spice::slurp [file join $cases resistances.spice]]]
    lmap key $estimate::resistances {format "%s %.1f" $key [dict get $model $key]}
} -result {{r_n_rail 300.0} {r_p_rail 400.0} {r_n_inner 180.0} {r_p_inner 120.0} {r_n_out 100.0} {r_p_out 300.0} {r_n_gate 100.0} {r_p_gate 250.0}}

test fit-resistances-missing-kind {an extraction with no PMOS has no PMOS column to fit} -body {
    set text [spice::slurp [file join $cases resistances.spice]]
    fit::resistances [join [lsearch -all -inline -not [split $text \n] *pfet*] \n]
} -returnCodes error -result "fit: the extraction has no terminal for r_p_rail"

test fit-resistances-garbled {a resistor whose value is a word} -body {
    set text [spice::slurp [file join $cases resistances.spice]]
    fit::resistances [string map {"Rw7 vss__a vss 400" "Rw7 vss__a vss four"} $text]
} -returnCodes error -result "fit: Rw7 has value 'four'"

# Coupling

test fit-coupling {an input to output coupling in two pieces, and other pairs left out} -body {
    format %.2f [fit::coupling "C1 a__x y 1e-16\nC2 y__z a 2e-16\nC3 a vss 5e-16\nC4 y b 7e-16\n" a y]
} -result 0.30

test fit-coupling-garbled {a coupling whose value is a word} -body {
    fit::coupling "C1 a y wide\n" a y
} -returnCodes error -result "fit: C1 has value 'wide'"

test fit-finger-coupling {the slope of four stage cells' coupling against their fingers, by hand} -body {
    # 0.10, 0.15, 0.20 and 0.25 fF at one to four fingers: 0.05 fF a finger
    set texts [dict create 1 "C1 a y 1.0e-16" 2 "C1 a y 1.5e-16" 3 "C1 a y 2.0e-16" 4 "C1 a y 2.5e-16"]
    format %.3f [fit::finger_coupling $texts]
} -result 0.050

test fit-adjacent {the ring's neighbours of three stages, averaged} -body {
    # s1-s2 0.1, s2-fb 0.2 (two pieces), fb-s1 0.3
    format %.3f [fit::adjacent "C1 s1 s2 1e-16\nC2 s2__a fb 1e-16\nC3 fb__b s2 1e-16\nC4 fb s1 3e-16\n" 3]
} -result 0.200

test fit-adjacent-missing {a ring without one neighbours' coupling} -body {
    fit::adjacent "C1 s1 s2 1e-16\nC4 fb s1 3e-16\n" 3
} -returnCodes error -result "fit: the extraction has no coupling between s2 and fb"

test fit-couplings {the fixed part is what the ring gives less the fingers' part at the point} -body {
    set texts [dict create 1 "C1 a y 1.0e-16" 2 "C1 a y 1.5e-16" 3 "C1 a y 2.0e-16" 4 "C1 a y 2.5e-16"]
    set ring "C1 s1 s2 2e-16\nC2 s2 fb 2e-16\nC4 fb s1 2e-16\n"
    set couplings [fit::couplings $ring $texts {S 3 fn 2}]
    list [format %.3f [dict get $couplings adjacent]] [format %.3f [dict get $couplings adjacent_finger]]
} -result {0.100 0.050}

# The target frequency

test fit-target {f(0 C) at tt from a collected table} -body {
    fit::target_f0 [makeFile "# made for the test\ncorner,f_t0,f_ratio\nss,1.5e8,1.16\ntt,2.25e8,1.19\n" corners.csv]
} -result 2.25e8

test fit-target-no-tt {a table without a tt row} -body {
    fit::target_f0 [makeFile "# made for the test\ncorner,f_t0\nss,1.5e8\n" no_tt.csv]
} -returnCodes error -match glob -result "fit: *no_tt.csv has no tt row"

test fit-target-garbled {a tt row whose f_t0 is a word} -body {
    fit::target_f0 [makeFile "# made for the test\ncorner,f_t0\ntt,fast\n" garbled.csv]
} -returnCodes error -match glob -result "fit: *garbled.csv has no f_t0 at tt"

test fit-target-no-column {a table without f_t0} -body {
    fit::target_f0 [makeFile "# made for the test\ncorner,f_ratio\ntt,1.19\n" no_column.csv]
} -returnCodes error -match glob -result "fit: *no_column.csv has no f_t0 at tt"

cleanupTests
