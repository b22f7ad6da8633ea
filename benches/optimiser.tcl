#!/usr/bin/env tclsh
# Hit rates of the descent and of random search with the same budget on the
# proof's cases and seeds, at a sizing run's settings

set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root lib]
package require dawnring::point
source [file join $root tests proof.tcl]

proc main {} {
    global root
    set seeds $proof::seeds
    set count [llength $seeds]
    set settings $optimise::settings
    puts [format "%d seeds (%d to %d), iterations %d, epsilon %s, step scale a = %s of the index range" \
        $count [lindex $seeds 0] [lindex $seeds end] [dict get $settings iterations] \
        [dict get $settings epsilon] [dict get $settings scale]]
    puts "A hit is a best point within 5 % of the optimum. The proof holds where the descent's rate"
    puts "is at least the bar, random search's rate plus three binomial sigmas of it, and above it.\n"
    puts [format "%-24s %6s %10s %8s %8s %6s %8s  %-7s %9s %9s" case budget optimum descent random bar margin \
        verdict "descent d" "random d"]

    set cases [proof::cases [point::read [file join $root tests cases scoring.point]]]
    dict for {name case} $cases {
        set optimum [dict get $case optimum]
        set found [dict create]
        set hits [dict create]
        foreach kind {search random_search} {
            dict set found $kind [proof::found $kind $case $seeds]
            dict set hits $kind [tcl::mathop::+ {*}[lmap F [dict get $found $kind] {proof::hit $F $optimum}]]
        }
        set verdict [proof::judge [dict get $hits search] [dict get $hits random_search] $count]
        set bar [expr {[dict get $verdict random] + 3 * [dict get $verdict sigma]}]
        set margin [dict get $verdict margin]
        if {abs($margin) != Inf} {
            set margin [format %+.2f $margin]
        }
        puts [format "%-24s %6d %10.2f %8.3f %8.3f %6.3f %8s  %-7s %8.2f%% %8.2f%%" $name \
            [dict get $case budget] $optimum [dict get $verdict descent] [dict get $verdict random] $bar \
            $margin [expr {[dict get $verdict holds] ? "holds" : "misses"}] \
            [distance [dict get $found search] $optimum] [distance [dict get $found random_search] $optimum]]
    }
    puts "\nmargin in sigmas of random search's rate; d is the mean distance of the best point from the optimum"
}

# Mean distance of the best points from the optimum, in per cent of it
proc distance {found optimum} {
    set total 0.0
    foreach F $found {
        set total [expr {$total + 100.0 * ($F - $optimum) / abs($optimum)}]
    }
    return [expr {$total / [llength $found]}]
}

main
