source [file join [file dirname [file normalize [info script]]] setup.tcl]
source [file join $root benches screen.tcl]

# The proof's scoring of the split grid: the specification's limits alone
set base [proof::unguarded [point::read [file join $root tests cases scoring.point]]]

# Figures of a point that meets every row at every corner by a wide margin
proc good_figures {} {
    set figures [dict create]
    foreach corner {tt ss ff sf fs} {
        dict for {name value} {f_t0 5e8 f_t25 4.8e8 f_t100 4.2e8 f_ratio 1.21 power_uw 100.0
                count_t0 2000 count_t25 1920 count_t50 1840 count_t75 1760 count_t100 1680
                count_step_min 60 residual_c 0.5 resolution_c 0.31} {
            dict set figures ${name}_$corner $value
        }
    }
    dict set figures f_t0_ff 6e8
    return $figures
}

# A recorded run copied into the scratch folder with one line changed
proc spoiled {source name number script} {
    set lines [split [string trim [spice::slurp [file join $::root $source]]] \n]
    set line [lindex $lines $number]
    set lines [lreplace $lines $number $number [apply [list line $script] $line]]
    set path [file join [tcltest::temporaryDirectory] $name]
    set channel [open $path w]
    puts $channel [join $lines \n]
    close $channel
    return $path
}

# Margin

test screen-margin {the hold's tolerances over the bounds of the rows judged} -body {
    lmap corners {sf tt ff {sf tt} {tt ff}} {
        format %.6f [screen::margin $base $corners]
    }
} -result {0.124348 0.144348 0.144348 0.144348 0.164348}

test screen-margin-past {a point just past the margin at its first corner is dropped there} -body {
    set margin [screen::margin $base sf]
    lmap hair {-1e-6 1e-6} {
        set figures [dict replace [good_figures] residual_c_sf [expr {1.5 * (1 + $margin) + $hair}]]
        set scored [screen::scores [list [list {Lh 0.5 La 7 Lb 4} $figures]] $base split_grid]
        set result [lindex [screen::points $scored $base split_grid {sf fs tt ss ff} 1] 0]
        list [dict get $result dropped] [dict get $result ran]
    }
} -result {{0 {sf fs tt ss ff}} {1 sf}}

test screen-ordered {the ordered screen drops once the corners run so far exceed the margin} -body {
    set margin [screen::margin $base {sf fs}]
    set figures [dict replace [good_figures] residual_c_fs [expr {1.5 * (1 + $margin) + 1e-6}]]
    set scored [screen::scores [list [list {Lh 0.5 La 7 Lb 4} $figures]] $base split_grid]
    set result [lindex [screen::points $scored $base split_grid {sf fs tt ss ff} 4] 0]
    list [dict get $result dropped] [dict get $result ran] [format %.4f [dict get $result first]]
} -result {1 {sf fs} 0.0000}

# Corners

test screen-binding-order {the corner of the larger violation, in both orders} -body {
    lmap {sf fs} {2.0 1.8 1.8 2.0 1.8 1.8} {
        screen::binding [dict replace [good_figures] residual_c_sf $sf residual_c_fs $fs] $base split_grid
    }
} -result {sf fs sf}

test screen-binding-none {a point that breaks nothing binds at no corner} -body {
    screen::binding [good_figures] $base split_grid
} -result {}

test screen-binding-rows {tt alone carries the resolution and ff alone f(0 C)} -body {
    list [screen::binding [dict replace [good_figures] resolution_c_sf 0.9 resolution_c_tt 0.55] $base split_grid] \
        [screen::binding [dict replace [good_figures] f_t0_ff 1.6e9] $base split_grid]
} -result {tt ff}

test screen-at-whole {on all five corners the screen scores a point as the evaluation does} -body {
    set figures [dict replace [good_figures] residual_c_sf 2.0 f_ratio_fs 1.1 resolution_c_tt 0.6]
    set point [evaluate::point $base {Lh 0.5 La 7 Lb 4}]
    set whole [evaluate::score $figures $point split_grid]
    set screened [screen::at $figures $point {sf tt ff fs ss}]
    set parts [lmap corner {tt ss ff sf fs} {dict get [screen::at $figures $point [list $corner]] violation}]
    list [expr {abs([dict get $screened F] - [dict get $whole F]) < 1e-9}] \
        [expr {abs([dict get $screened violation] - [dict get $whole violation]) < 1e-12}] \
        [expr {[tcl::mathfunc::max {*}$parts] <= [dict get $whole violation]}]
} -result {1 1 1}

test screen-order {corners by how often they bind, ties in the space's order} -body {
    set scored [lmap binding {fs sf fs sf tt ""} {dict create failed 0 binding $binding}]
    screen::order $scored split_grid
} -result {{sf fs tt ss ff} {tt 1 ss 0 ff 0 sf 2 fs 2}}

# Saving

test screen-summary {corner runs and seconds saved, and what the dropped points move} -body {
    set points {}
    foreach {variables sf fs} {{Lh 0.5 La 7 Lb 4} 0.5 0.5 {Lh 0.5 La 7 Lb 8} 3.0 4.5 {Lh 0.5 La 8 Lb 8} 6.0 9.0} {
        lappend points [list $variables [dict replace [good_figures] residual_c_sf $sf residual_c_fs $fs]]
    }
    set scored [screen::scores $points $base split_grid]
    set results [screen::points $scored $base split_grid {sf fs tt ss ff} 1]
    set cost {evaluation 90.0 tt 20.0 ss 16.0 ff 17.0 sf 18.0 fs 19.0}
    set summary [screen::summary $results split_grid $cost]
    dict with summary {}
    list $points $feasible $dropped $runs $saved_runs $seconds $saved_seconds $feasible_dropped \
        [evaluate::label $best] $best_dropped $best_kept [format %.1f $moved_least] [format %.1f $moved_most]
} -result {3 1 2 15 8 270.0 144.0 0 Lh0.5_La7_Lb4 0 1 1000.0 2000.0}

# Inputs

test screen-records {the recorded runs read back, the search's F and verdicts scored again} -body {
    lmap source [screen::sources] {
        llength [screen::table [file join $root [dict get $source path]] [dict get $source space] [dict get $source base]]
    }
} -result {60 60 60}

test screen-missing {a missing record} -body {
    screen::table [file join [tcltest::temporaryDirectory] none.csv] split_grid $base
} -returnCodes error -match glob -result {screen: can't read */none.csv}

test screen-garbled {a garbled figure} -body {
    set path [spoiled tests/cases/split_grid.csv garbled.csv 5 {regsub {^([^,]*,[^,]*,[^,]*,)[^,]*} $line {\1 1.2e8x}}]
    screen::table $path split_grid $base
} -cleanup {
    file delete $path
} -returnCodes error -match glob -result {screen: *: f_t0_tt = ' 1.2e8x' is not a number}

test screen-short-row {a row short of a field} -body {
    set path [spoiled tests/cases/split_grid.csv short.csv 5 {regsub {,[^,]*$} $line {}}]
    screen::table $path split_grid $base
} -cleanup {
    file delete $path
} -returnCodes error -match glob -result {screen: * has a row of 67 fields, not 68: *}

test screen-missing-column {a record without a figure's column} -body {
    set path [spoiled tests/cases/split_grid.csv column.csv 1 {string map {residual_c_sf residual_sf} $line}]
    screen::table $path split_grid $base
} -cleanup {
    file delete $path
} -returnCodes error -match glob -result {screen: * has no column residual_c_sf}

test screen-recorded-score {a search record whose F its figures do not give} -body {
    set path [spoiled runs/optimise-split.csv score.csv 2 {
        set cells [split $line ,]
        join [lreplace $cells 11 11 [expr {[lindex $cells 11] + 1.0}]] ,
    }]
    set source [lindex [screen::sources] 2]
    screen::table $path full [dict get $source base]
} -cleanup {
    file delete $path
} -returnCodes error -match glob -result {screen: * holds F * at S 5, fn 1, *, and its figures give 2912.88*}

test screen-costs-missing {a cost table without one corner's time} -body {
    set path [file join [tcltest::temporaryDirectory] cost.csv]
    set channel [open $path w]
    puts $channel [string map {"schematic,ngspice tt," "schematic,ngspice xx,"} \
        [spice::slurp [file join $root runs eval-cost.csv]]]
    close $channel
    screen::costs $path
} -cleanup {
    file delete $path
} -returnCodes error -match glob -result {screen: */cost.csv has no time for tt in the schematic mode}

test screen-costs-garbled {a cost table with a time that is not a number} -body {
    set path [file join [tcltest::temporaryDirectory] cost.csv]
    set channel [open $path w]
    puts $channel [regsub {\nestimated,evaluation,[^,]*,} [spice::slurp [file join $root runs eval-cost.csv]] \
        "\nestimated,evaluation,97 s,"]
    close $channel
    screen::costs $path
} -cleanup {
    file delete $path
} -returnCodes error -match glob -result {screen: */cost.csv: the wall time of estimated evaluation is '97 s'}

test screen-record-current {runs/screen.csv is what the bench gives on the committed runs} -body {
    set out [file join [tcltest::temporaryDirectory] screen.csv]
    exec [info nameofexecutable] [file join $root benches screen.tcl] --out $out
    set lines [lmap path [list [file join $root runs screen.csv] $out] {
        lsearch -all -inline -not -glob [split [string trim [spice::slurp $path]] \n] "#*"
    }]
    expr {[lindex $lines 0] eq [lindex $lines 1]}
} -cleanup {
    file delete $out
} -result 1

cleanupTests
