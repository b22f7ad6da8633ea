source [file join [file dirname [file normalize [info script]]] setup.tcl]
package require dawnring::hold

# Five frequencies, 0 C first, of a ring that falls by drop over the range
# and bows by bow (k as hold::figures defines it)
proc curve {cold drop bow} {
    set hot [expr {$cold - $drop}]
    set middle [expr {($cold + $hot - $bow * $drop) / 2.0}]
    return [list $cold [expr {($cold + $middle) / 2.0}] $middle [expr {($middle + $hot) / 2.0}] $hot]
}

proc scaled {frequencies factor} {
    return [lmap frequency $frequencies {expr {$frequency * $factor}}]
}

set reference [curve 2.26e8 3.6e7 -0.006]

# Figures

test hold-figures {ratio and bow of a known curve} -body {
    set figures [hold::figures [curve 2.0e8 4.0e7 0.02]]
    list [format %.4f [dict get $figures ratio]] [format %.4f [dict get $figures bow]]
} -result {1.2500 0.0200}

test hold-figures-hand {the residual of an exact fit by hand: counts 800 780 770 750 720} -body {
    # Least squares of T on the counts gives T = 1025.54 - 1.27688 x count,
    # whose worst error is 7.66 C at 50 C (42.34 C for count 770)
    set figures [hold::figures [scaled {800 780 770 750 720} [expr {1.0 / 4e-6}]]]
    format %.2f [dict get $figures residual_c]
} -result 7.66

test hold-figures-count {four frequencies} -body {
    hold::figures {2e8 1.9e8 1.8e8 1.7e8}
} -returnCodes error -result "hold: 4 frequencies, not 5"

test hold-figures-garbled {a word among the frequencies} -body {
    hold::figures {2e8 1.9e8 fast 1.7e8 1.6e8}
} -returnCodes error -result "hold: frequency 'fast' is not a positive number"

test hold-figures-flat {equal ends leave the ratio's curve undefined} -body {
    hold::figures {2e8 2e8 2e8 2e8 2e8}
} -returnCodes error -result "hold: f(0 C) and f(100 C) are both 2e8"

# Tolerances: f 2 %, ratio and bow 0.005, residual 0.15 C

test hold-same {equal curves hold} -body {
    dict get [hold::corner $reference $reference] misses
} -result {}

test hold-f-inside {f 1.99 % high holds} -body {
    dict get [hold::corner [scaled $reference 1.0199] $reference] misses
} -result {}

test hold-f-past {f 2.01 % high misses} -body {
    dict get [hold::corner [scaled $reference 1.0201] $reference] misses
} -result f_pct

test hold-f-past-low {f 2.01 % low misses, and the error keeps its sign} -body {
    set result [hold::corner [scaled $reference 0.9799] $reference]
    list [dict get $result misses] [format %.2f [dict get $result f_pct]]
} -result {f_pct -2.01}

test hold-f-worst {the largest error of the five temperatures, not the first} -body {
    set estimated [lreplace $reference 3 3 [expr {[lindex $reference 3] * 1.012}]]
    set estimated [lreplace $estimated 0 0 [expr {[lindex $reference 0] * 0.995}]]
    format %.2f [dict get [hold::corner $estimated $reference] f_pct]
} -result 1.20

test hold-f-worst-order {the same errors at the other temperatures} -body {
    set estimated [lreplace $reference 0 0 [expr {[lindex $reference 0] * 1.012}]]
    set estimated [lreplace $estimated 3 3 [expr {[lindex $reference 3] * 0.995}]]
    format %.2f [dict get [hold::corner $estimated $reference] f_pct]
} -result 1.20

test hold-ratio-inside {ratio 0.0049 over holds} -body {
    set drop [expr {2.26e8 - 2.26e8 / (2.26e8 / (2.26e8 - 3.6e7) + 0.0049)}]
    set result [hold::corner [curve 2.26e8 $drop -0.006] $reference]
    list [dict get $result misses] [format %.4f [dict get $result ratio]]
} -result {{} 0.0049}

test hold-ratio-past {ratio 0.0051 over misses} -body {
    set drop [expr {2.26e8 - 2.26e8 / (2.26e8 / (2.26e8 - 3.6e7) + 0.0051)}]
    set result [hold::corner [curve 2.26e8 $drop -0.006] $reference]
    list [lsearch -inline [dict get $result misses] ratio] [format %.4f [dict get $result ratio]]
} -result {ratio 0.0051}

test hold-bow-inside {bow 0.0049 apart holds} -body {
    dict get [hold::corner [curve 2.26e8 3.6e7 -0.0011] $reference] misses
} -result {}

test hold-bow-past {bow 0.0051 apart misses, on the bow alone} -body {
    set result [hold::corner [curve 2.26e8 3.6e7 -0.0111] $reference]
    list [lsearch -inline [dict get $result misses] bow] [format %.4f [dict get $result bow]]
} -result {bow -0.0051}

# A curve whose 25 C point rises by shift and 75 C point falls by as much,
# which leaves ratio and bow alone and moves the residual only
proc twisted {shift} {
    global reference
    lassign $reference cold quarter middle three_quarters hot
    return [list $cold [expr {$quarter + $shift}] $middle [expr {$three_quarters - $shift}] $hot]
}

# The twisted curve whose residual is delta C above the reference's, by bisection
proc residual_apart {delta} {
    global reference
    set target [expr {[dict get [hold::figures $reference] residual_c] + $delta}]
    set low 0.0
    set high 2e6
    for {set step 0} {$step < 60} {incr step} {
        set shift [expr {($low + $high) / 2.0}]
        if {[dict get [hold::figures [twisted $shift]] residual_c] < $target} {
            set low $shift
        } else {
            set high $shift
        }
    }
    return [twisted $shift]
}

test hold-residual-inside {residual 0.149 C apart holds} -body {
    set result [hold::corner [residual_apart 0.149] $reference]
    list [dict get $result misses] [format %.3f [dict get $result residual_c]] [format %.4f [dict get $result bow]]
} -result {{} 0.149 0.0000}

test hold-residual-past {residual 0.151 C apart misses} -body {
    set result [hold::corner [residual_apart 0.151] $reference]
    list [dict get $result misses] [format %.3f [dict get $result residual_c]]
} -result {residual_c 0.151}

test hold-residual-past-low {residual 0.151 C under misses too} -body {
    set result [hold::corner $reference [residual_apart 0.151]]
    list [dict get $result misses] [format %.3f [dict get $result residual_c]]
} -result {residual_c -0.151}

test hold-garbled-extracted {a word in the extracted frequencies} -body {
    hold::corner $reference [lreplace $reference 2 2 n/a]
} -returnCodes error -result "hold: frequency 'n/a' is not a positive number"

test hold-zero-estimated {a stopped ring in the estimated frequencies} -body {
    hold::corner [lreplace $reference 4 4 0] $reference
} -returnCodes error -result "hold: frequency '0' is not a positive number"

# Corners

proc named {frequencies corner} {
    set figures [dict create]
    foreach t {0 25 50 75 100} frequency $frequencies {
        dict set figures f_t${t}_$corner $frequency
    }
    return $figures
}

test hold-compare-worst {the worst f error over the corners, in both orders} -body {
    set extracted [dict merge [named $reference tt] [named $reference sf]]
    set first [dict merge [named [scaled $reference 1.01] tt] [named [scaled $reference 0.985] sf]]
    set second [dict merge [named [scaled $reference 0.985] tt] [named [scaled $reference 1.01] sf]]
    lmap estimated [list $first $second] {
        lassign [dict get [hold::compare $estimated $extracted {tt sf}] worst f_pct] value corner
        list [format %.2f $value] $corner
    }
} -result {{-1.50 sf} {-1.50 tt}}

test hold-compare-misses {a miss names its figure and corner} -body {
    set extracted [dict merge [named $reference tt] [named $reference ff]]
    set estimated [dict merge [named $reference tt] [named [scaled $reference 1.03] ff]]
    dict get [hold::compare $estimated $extracted {tt ff}] misses
} -result {{f_pct ff}}

test hold-compare-missing {a corner without its figures} -body {
    hold::compare [named $reference tt] [named $reference ss] {tt}
} -returnCodes error -result "hold: no figure f_t0_tt"

test hold-compare-none {no corners} -body {
    hold::compare {} {} {}
} -returnCodes error -result "hold: no corners to compare"

# Rows of a collected CSV

test hold-csv-row {a corner's row as figures} -body {
    set path [makeFile "# generated\nwhere,f_t0,f_t100\ntt,2e8,1.7e8\nss,1.8e8,1.5e8\n" rows.csv]
    dict get [hold::csv_row $path ss] f_t100
} -result 1.5e8

test hold-csv-short {a row with a field missing} -body {
    set path [makeFile "where,f_t0,f_t100\ntt,2e8\n" short.csv]
    hold::csv_row $path tt
} -returnCodes error -match glob -result "hold: *short.csv: the tt row has 2 fields, not 3"

test hold-csv-no-corner {a corner that the file lacks} -body {
    set path [makeFile "where,f_t0,f_t100\ntt,2e8,1.7e8\n" tt.csv]
    hold::csv_row $path fs
} -returnCodes error -match glob -result "hold: *tt.csv has no row fs"

# A line of the hold bench's table

source [file join $root benches wiring_hold.tcl]

test hold-row-misses {two misses make one field, so the line has the header's fields} -body {
    set result [dict create f_pct 2.5 ratio_estimated 1.01 ratio_extracted 1.02 bow_estimated -0.3 \
        bow_extracted -0.2 residual_c_estimated 9.0 residual_c_extracted 8.0 misses {f_pct bow residual_c}]
    set point {topology split bias split S 7 fn 3}
    set fields [split [row s7 $point tt 3.9e7 3.8e7 $result] ,]
    list [llength $fields] [lindex $fields end] [lrange $fields 0 5]
} -result {26 {f_pct;bow;residual_c} {s7 split 7 3 - -}}

test hold-row-none {a corner that holds says none} -body {
    set result [dict create f_pct 0.1 ratio_estimated 1.2 ratio_extracted 1.2 bow_estimated 0 \
        bow_extracted 0 residual_c_estimated 0.2 residual_c_extracted 0.2 misses {}]
    lindex [split [row c {bias mixed Lc 4 Ld 1} ff 2e8 2e8 $result] ,] end
} -result none

# The recorded hold of tests/cases/wiring_hold/hold.csv, judged again from its
# columns: every hold point at all five corners, each within the tolerances.
# A point that misses stays a listed miss (tests/known_misses).

# Misses of one point's rows, as {figure corner}, from the table's own columns
proc table_misses {rows point} {
    set misses {}
    set corners {}
    foreach row $rows {
        if {[dict get $row point] ne $point} continue
        set corner [dict get $row corner]
        lappend corners $corner
        foreach {name estimated extracted} {
            ratio ratio_estimated ratio_extracted
            bow bow_estimated bow_extracted
            residual_c residual_raw_estimated residual_raw_extracted
        } {
            foreach key [list $estimated $extracted] {
                if {![spice::number [dict get $row $key]]} {
                    error "hold: $point at $corner: $key = '[dict get $row $key]' is not a number"
                }
            }
            if {abs([dict get $row $estimated] - [dict get $row $extracted]) > [dict get $hold::tolerances $name]} {
                lappend misses [list $name $corner]
            }
        }
        if {abs([dict get $row f_pct]) > [dict get $hold::tolerances f_pct]} {
            lappend misses [list f_pct $corner]
        }
    }
    if {[lsort $corners] ne [lsort {tt ss ff sf fs}]} {
        error "hold: $point has corners [join $corners {, }], not the five"
    }
    return $misses
}

set hold_rows [hold::csv_rows [file join $root tests cases wiring_hold hold.csv]]

foreach point {carried s5_fn2 s5_fn4 s7_fn3 s9_fn1 mixed_s5} {
    test hold-table-$point "the recorded hold at $point is within every tolerance at the five corners" -body {
        table_misses $hold_rows $point
    } -result {}
}

test hold-table-current {the recorded table was made with the committed model} -body {
    # The table's first line names the commit it ran at; the model and the
    # estimated netlists' writer must read as they did there
    regexp {at commit ([0-9a-f]+)} [lindex [split [spice::slurp [file join $root tests cases wiring_hold hold.csv]] \n] 0] -> commit
    set changed [exec git -C $root diff $commit -- design/wiring.model layout/estimate.tcl]
    expr {$changed eq ""}
} -result 1

test hold-table-short {a point with four corners} -body {
    table_misses [lrange $hold_rows 0 3] carried
} -returnCodes error -result "hold: carried has corners tt, ss, ff, sf, not the five"

test hold-table-past {a ratio just past its tolerance in a row of the table} -body {
    set row [lindex $hold_rows 0]
    dict set row ratio_estimated [expr {[dict get $row ratio_extracted] + 0.0051}]
    table_misses [lreplace [lrange $hold_rows 0 4] 0 0 $row] carried
} -result {{ratio tt}}

test hold-table-garbled {a bow that is a word} -body {
    set row [lindex $hold_rows 0]
    dict set row bow_extracted flat
    table_misses [lreplace [lrange $hold_rows 0 4] 0 0 $row] carried
} -returnCodes error -result "hold: carried at tt: bow_extracted = 'flat' is not a number"

cleanupTests
