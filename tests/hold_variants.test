source [file join [file dirname [file normalize [info script]]] setup.tcl]
source [file join $root runs hold_s7_fn3 variants.tcl]

# Capacitor values of a deck's lines that start with the given names, in fF
proc deck_values {deck names} {
    set values {}
    foreach name $names {
        if {![regexp -line "^$name \\S+ \\S+ (\\S+)f$" $deck -> value]} {
            error "no line $name"
        }
        lappend values [format %.3f $value]
    }
    return $values
}

# A made-up estimated deck: a stage cell, three ring nets in a loop with
# their couplings, and the two bias nodes
set deck [join {
    ".option seed=1 klu"
    ".subckt ring_inv_f3 a y vbp vbn vdd vss"
    "cw_foot foot vss 1.0f"
    "cw_head head vss 0.5f"
    ".ends ring_inv_f3"
    "cw_s1 s1 vss 2.0f"
    "cw_s2 s2 vss 2.0f"
    "cw_fb fb vss 3.0f"
    "cw_vbp vbp vss 20f"
    "cw_vbn vbn vss 20f"
    "cc_s1_s2 s1 s2 0.2f"
    "cc_s2_fb s2 fb 0.2f"
    "cc_fb_s1 fb s1 0.2f"
} \n]
set extraction [dict create \
    totals [dict create s1 2.6 s2 2.5 fb 3.4 vbp 24.0 vbn 26.0] \
    bars [dict create foot [dict create bar 0.9 input 0.1 output 0.15] \
        head [dict create bar 0.5 input 0.05 output 0.2]]]

# Finer time step

test variants-finer {the deck's one .option line takes reltol} -body {
    regexp -all -line {^\.option seed=1 klu reltol=1e-5$} [variants::finer $deck]
} -result 1

test variants-finer-none {a deck with no .option line} -body {
    variants::finer "cw_s1 s1 vss 2.0f\n"
} -returnCodes error -result "variants: the deck has 0 .option lines, not one"

test variants-finer-two {a deck with two .option lines} -body {
    variants::finer ".option klu\n.option seed=1\n"
} -returnCodes error -result "variants: the deck has 2 .option lines, not one"

# Ideal forms, worked by hand: each ring net's capacitance to ground is its
# extracted total less the model's couplings on it (0.4 fF, two of 0.2 fF):
# s1 2.6 - 0.4 = 2.2, s2 2.5 - 0.4 = 2.1, fb 3.4 - 0.4 = 3.0

test variants-ideal {each net gets the extraction's total less its couplings} -body {
    deck_values [variants::ideal $deck $extraction 0] {cw_s1 cw_s2 cw_fb cw_vbp cw_vbn cw_foot cw_head}
} -result {2.200 2.100 3.000 24.000 26.000 0.900 0.500}

# With the bars apart, a stage's input and output lose their couplings to
# its own bars: s1 is only an input (2.2 - 0.1 - 0.05 = 2.05), fb only an
# output (3.0 - 0.15 - 0.2 = 2.65), s2 both (2.1 - 0.15 - 0.35 = 1.6). The
# bars keep the rest to ground: foot 0.9 - 0.1 - 0.15 = 0.65, head 0.5 -
# 0.05 - 0.2 = 0.25.

test variants-ideal-bars {the couplings to the stage's own bars go between the nets} -body {
    deck_values [variants::ideal $deck $extraction 1] \
        {cw_s1 cw_s2 cw_fb cw_foot ci_foot co_foot cw_head ci_head co_head}
} -result {2.050 1.600 2.650 0.650 0.100 0.150 0.250 0.050 0.200}

test variants-ideal-missing-net {the extraction lacks a ring net of the deck} -body {
    variants::ideal $deck [dict set extraction totals [dict remove [dict get $extraction totals] s2]] 0
} -returnCodes error -result "variants: the extraction has no net s2"

test variants-ideal-no-wiring {a deck without the model's capacitors} -body {
    variants::ideal ".option klu\nR1 a b 1\n" $extraction 0
} -returnCodes error -result "variants: the estimated deck has no wiring capacitors"

# Extracted totals of a three-stage ring's two starved stages: foot totals
# 0.8 and 1.4 fF (mean 1.1), inputs s1 0.1 and s2 0.3 (mean 0.2), outputs
# s2 0.2 and fb 0.4 (mean 0.3); head totals 0.2 and 0.4 (mean 0.3)

set extracted [join {
    "C0 xinv1_foot vss 0.5e-15"
    "C1 xinv1_foot s1 0.1e-15"
    "C2 xinv1_foot__a_1 s2 0.2e-15"
    "C3 xinv2_foot vss 0.7e-15"
    "C4 xinv2_foot s2 0.3e-15"
    "C5 fb xinv2_foot 0.4e-15"
    "C6 xinv1_head vss 0.2e-15"
    "C7 xinv2_head vss 0.4e-15"
} \n]

test variants-extracted-totals {each bar's mean total, input and output coupling over the stages} -body {
    set bars [dict get [variants::extracted_totals $extracted 3] bars]
    lmap key {{foot bar} {foot input} {foot output} {head bar} {head input} {head output}} {
        format %.3f [dict get $bars {*}$key]
    }
} -result {1.100 0.200 0.300 0.300 0.000 0.000}

test variants-extracted-totals-missing {a stage's bar is missing from the extraction} -body {
    variants::extracted_totals [string map {"C7 xinv2_head vss 0.4e-15" ""} $extracted] 3
} -returnCodes error -result "variants: the extraction has no net xinv2_head"

# Run logs: a word where a frequency stands fails where the two runs are
# compared, and a missing temperature fails as the log is read

set good "f_t0 = 1e8\nf_t25 = 1e8\nf_t50 = 1e8\nf_t75 = 1e8\nf_t100 = 9e7\n"

test variants-frequencies-garbled {a run log whose figure is a word} -body {
    hold::corner [variants::frequencies [string map {"f_t50 = 1e8" "f_t50 = fast"} $good]] \
        [variants::frequencies $good]
} -returnCodes error -result "hold: frequency 'fast' is not a positive number"

test variants-frequencies-missing {a run log without f(75 C)} -body {
    variants::frequencies [string map {"f_t75 = 1e8\n" ""} $good]
} -returnCodes error -result "hold: no figure f_t75"

cleanupTests
