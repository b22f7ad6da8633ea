#!/usr/bin/env tclsh
# Optimiser benchmark on the proof cases, the test function and the recorded
# ring and split grids: evaluations and distance from the optimum, against
# random search with the same budget

set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root lib]
package require dawnring::point
source [file join $root tests proof.tcl]

proc main {} {
    global root
    set space [proof::function_space]
    set size [optimise::space_size $space]
    set optimum [proof::function_minimum]
    set budget [expr {$size / 10}]
    puts [format "test function: %d points, minimum F %.2f, budget %d evaluations" $size $optimum $budget]
    compare $space proof::function_batch $optimum $budget

    set base [point::read [file join $root design sensor.point]]
    set table [proof::ring_table]
    set size [dict size $table]
    set optimum [dict get [proof::ring_optimum $table $base] F]
    set budget [expr {$size / 2}]
    puts [format "\nring grid: %d points swept, optimum F %.2f uW, budget %d evaluations" $size $optimum $budget]
    compare [evaluate::space ring_grid] [list proof::ring_batch $table $base] $optimum $budget

    # The split grid against the specification's limits, as its proof has it,
    # and with the guard bands of the design point
    set table [proof::grid_table split_grid]
    set size [dict size $table]
    set budget [expr {$size / 2}]
    foreach {name point} [list "specification's limits" [proof::unguarded $base] \
            "guard bands of the design point" $base] {
        set best [proof::grid_optimum split_grid $table $point]
        set feasible [llength [lsearch -all [lmap result \
            [proof::grid_batch split_grid $table $point [dict keys $table]] {dict get $result feasible}] 1]]
        puts [format "\nsplit grid, %s: %d points swept, %d feasible, optimum F %.2f uW at %s, budget %d evaluations" \
            $name $size $feasible [dict get $best F] [optimise::describe [dict get $best point]] $budget]
        compare [evaluate::space split_grid] [list proof::grid_batch split_grid $table $point] \
            [dict get $best F] $budget
    }
}

proc compare {space evaluate optimum budget} {
    puts [format "%-8s %5s %6s %11s %10s %9s" method seed used "within 5 %" "best F" distance]
    foreach method {search random_search} {
        set hits 0
        set distances {}
        foreach seed $proof::seeds {
            set ::trace {}
            set run [optimise::$method $space [list traced $evaluate] -seed $seed -budget $budget]
            set found [dict get [dict get $run best] result F]
            set distance [expr {100.0 * ($found - $optimum) / abs($optimum)}]
            set reached [first_within $::trace $optimum]
            if {$distance <= 5.0} {
                incr hits
            }
            lappend distances $distance
            puts [format "%-8s %5d %6d %11s %10.2f %8.2f%%" [expr {$method eq "search" ? "sgd" : "random"}] \
                $seed [dict get $run evaluations] $reached $found $distance]
        }
        puts [format "%s: %d of %d seeds within 5 %%, mean distance %.2f %%" \
            [expr {$method eq "search" ? "sgd" : "random"}] $hits [llength $proof::seeds] \
            [expr {[tcl::mathop::+ {*}$distances] / [llength $distances]}]]
    }
}

# Keeps every result in evaluation order
proc traced {evaluate points} {
    set results [{*}$evaluate $points]
    lappend ::trace {*}$results
    return $results
}

# Evaluations until the best so far first lies within 5 % of the optimum
proc first_within {trace optimum} {
    set count 0
    foreach result $trace {
        incr count
        if {[dict get $result F] <= $optimum + 0.05 * abs($optimum)} {
            return $count
        }
    }
    return never
}

main
