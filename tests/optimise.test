source [file join [file dirname [file normalize [info script]]] setup.tcl]
package require dawnring::optimise
source [file join $root tests proof.tcl]

# A small grid whose F is the point's number, so every result is known
proc counting_space {} {
    return [dict create x {0 1 2} y {0 1 2 3}]
}

proc counting {logName points} {
    upvar #0 $logName log
    set results {}
    foreach point $points {
        lappend log $point
        lappend results [dict create F [expr {[dict get $point x] * 4 + [dict get $point y]}] feasible 1]
    }
    return $results
}

# Generator

test optimise-generator-repeats {a seed gives the same draws} -body {
    set first 5
    set second 5
    set a [lmap i {1 2 3 4 5} {optimise::draw first 1000}]
    set b [lmap i {1 2 3 4 5} {optimise::draw second 1000}]
    list [expr {$a eq $b}] [llength [lsort -unique $a]]
} -result {1 5}

test optimise-generator-known {the minimal standard generator's first value} -body {
    # 48271 x 1 mod (2^31 - 1) is 48271
    set state 1
    optimise::draw state 2147483647
} -result 48271

test optimise-generator-seed {a seed of zero would stick at zero} -body {
    optimise::generator 0
} -returnCodes error -result "optimise: seed 0 must be a whole number from 1 to 2147483646"

# Ordering and the best point

test optimise-compare-feasible {a feasible point beats a cheaper infeasible one, both orders} -body {
    set cheap [dict create F 10 feasible 0]
    set dear [dict create F 100 feasible 1]
    list [optimise::compare $dear $cheap] [optimise::compare $cheap $dear]
} -result {-1 1}

test optimise-compare-lower {the lower F wins, both orders} -body {
    set low [dict create F 10 feasible 1]
    set high [dict create F 11 feasible 1]
    list [optimise::compare $low $high] [optimise::compare $high $low] [optimise::compare $low $low]
} -result {-1 1 0}

test optimise-compare-failed {a failed point never wins} -body {
    set failed [dict create F Inf feasible 0]
    set penalised [dict create F 1e9 feasible 0]
    list [optimise::compare $penalised $failed] [optimise::compare $failed $penalised] \
        [optimise::compare $failed $failed]
} -result {-1 1 0}

test optimise-best-both-orders {the best of the table, first or last} -body {
    set a [dict create {0 0} {F 5 feasible 1} {0 1} {F 7 feasible 1} {0 2} {F 9 feasible 1}]
    set b [dict create {0 0} {F 9 feasible 1} {0 1} {F 7 feasible 1} {0 2} {F 5 feasible 1}]
    list [dict get [optimise::best $a] index] [dict get [optimise::best $b] index]
} -result {{0 0} {0 2}}

test optimise-best-feasible {the lowest feasible point, not the lowest F} -body {
    set table [dict create {0 0} {F 1 feasible 0} {0 1} {F 50 feasible 1} {0 2} {F 40 feasible 1}]
    dict get [optimise::best $table] index
} -result {0 2}

test optimise-best-empty {an empty table has no best point} -body {
    optimise::best {}
} -returnCodes error -result "optimise: nothing was evaluated"

test optimise-settled {|F(n+1) - F(n)| strictly below epsilon, and failed points} -body {
    # With epsilon 0 a descent never settles, even on a step clamped at the
    # grid edge; only its iteration count ends it
    list [optimise::settled 10.0 10.4 0.5] [optimise::settled 10.0 10.6 0.5] \
        [optimise::settled 10.0 10.0 0.0] [optimise::settled Inf Inf 0.5] [optimise::settled Inf 10 0.5]
} -result {1 0 0 1 0}

# Search rules

test optimise-no-revisit {no point is evaluated twice} -body {
    set ::visits {}
    set search [optimise::search [counting_space] {counting ::visits} -seed 3 -budget 12]
    list [llength $::visits] [llength [lsort -unique $::visits]] [dict get $search evaluations]
} -result {12 12 12}

test optimise-every-point {the search ends when every point is visited} -body {
    set ::visits {}
    set search [optimise::search [counting_space] {counting ::visits} -seed 7 -budget 1000 -restarts 1000]
    list [dict size [dict get $search table]] [dict get $search evaluations] \
        [dict get [dict get $search best] index]
} -result {12 12 {0 0}}

test optimise-restarts-unvisited {a restart draws only from points not visited} -body {
    optimise::start run [counting_space] {counting ::visits} 100 {}
    set space [counting_space]
    for {set number 0} {$number < 12} {incr number} {
        if {$number != 6} {
            optimise::visit run [optimise::nth $space $number]
        }
    }
    set state 1
    set drawn [lsort -unique [lmap i {1 2 3 4 5 6 7 8} {optimise::unvisited run state}]]
    optimise::visit run [optimise::nth $space 6]
    list $drawn [optimise::nth $space 6] [catch {optimise::unvisited run state} message] $message
} -result {{{1 2}} {1 2} 1 {optimise: every point has been visited}}

test optimise-budget {the budget is a count of evaluations} -body {
    set ::visits {}
    optimise::search [proof::function_space] {counting_function ::visits} -seed 2 -budget 25
    llength $::visits
} -setup {
    proc counting_function {logName points} {
        upvar #0 $logName log
        lappend log {*}$points
        return [proof::function_batch $points]
    }
} -result 25

test optimise-failed-stored {a failed evaluation is stored as infeasible with F = Inf} -body {
    proc failing {points} {
        lmap point $points {
            expr {[dict get $point x] == 0 ? {F Inf feasible 0} : [list F [expr {[dict get $point x] * 4 + [dict get $point y]}] feasible 1]}
        }
    }
    set search [optimise::search [counting_space] failing -seed 1 -budget 1000]
    set failed [dict filter [dict get $search table] script {index result} {
        expr {[dict get $result F] == Inf}
    }]
    list [dict size $failed] [dict get [dict get $search best] index]
} -result {4 {1 0}}

test optimise-bad-result {an evaluator that returns too few results} -body {
    optimise::search [counting_space] {apply {{points} {return {}}}} -budget 5
} -returnCodes error -match glob -result "optimise: * points evaluated, 0 results"

test optimise-bad-option {an unknown option} -body {
    optimise::search [counting_space] {counting ::visits} -budjet 5
} -returnCodes error -result "optimise: unknown option -budjet"

# Objective

test optimise-score-feasible {a point inside every constraint scores its power} -body {
    set score [optimise::score {power_uw 120 f_ratio 1.2} {ratio {f_ratio 1.15 ""}}]
    list [dict get $score F] [dict get $score feasible]
} -result {120.0 1}

test optimise-score-penalty {the penalty grows with the normalised violation} -body {
    # 1.104 against 1.15 is 4 % short, 40 uW at 1000 uW per unit
    set score [optimise::score {power_uw 120 f_ratio 1.104} {ratio {f_ratio 1.15 ""}}]
    list [format %.3f [dict get $score F]] [dict get $score feasible] [dict get $score broken]
} -result {160.000 0 ratio}

test optimise-score-max {a figure over a maximum, and just at it} -body {
    list [dict get [optimise::score {power_uw 1 residual_c 1.5} {fit {residual_c "" 1.5}}] feasible] \
        [dict get [optimise::score {power_uw 1 residual_c 1.5001} {fit {residual_c "" 1.5}}] feasible]
} -result {1 0}

test optimise-score-missing {a constraint whose figure was not measured} -body {
    optimise::score {power_uw 1} {fit {residual_c "" 1.5}}
} -returnCodes error -result "optimise: no figure residual_c for the constraint fit"

test optimise-score-no-power {a point without power scores infinity} -body {
    dict get [optimise::score {} {}] F
} -result Inf

# Proof on the test function

test optimise-function-grid {the test function has 4096 points, a known minimum and local minima} -body {
    set space [proof::function_space]
    set minima 0
    for {set number 0} {$number < 4096} {incr number} {
        set index [optimise::nth $space $number]
        set value [proof::function [optimise::values $space $index]]
        set lowest 1
        foreach variable {0 1 2 3} {
            foreach step {-1 1} {
                set position [expr {[lindex $index $variable] + $step}]
                if {$position < 0 || $position > 7} continue
                set other [lreplace $index $variable $variable $position]
                if {[proof::function [optimise::values $space $other]] < $value} {
                    set lowest 0
                }
            }
        }
        incr minima $lowest
    }
    list [optimise::space_size $space] [proof::function_minimum] [expr {$minima > 1}]
} -result {4096 22.0 1}

test optimise-proof-function {within 5 % of the minimum for 8 of 10 seeds with 10 % of the grid} -body {
    set hits [proof::hits search [proof::function_space] proof::function_batch \
        [proof::function_minimum] 409]
    expr {$hits >= 8 ? "ok" : "$hits of 10"}
} -result ok

test optimise-proof-random {random search with the same budget does worse} -body {
    set minimum [proof::function_minimum]
    set descent [proof::hits search [proof::function_space] proof::function_batch $minimum 409]
    set random [proof::hits random_search [proof::function_space] proof::function_batch $minimum 409]
    expr {$random < 8 && $random < $descent ? "ok" : "random $random, descent $descent"}
} -result ok

# Proof on the recorded ring grid

set base [point::read [file join $root design sensor.point]]

test optimise-ring-table {the recorded grid is whole} -body {
    dict size [proof::ring_table]
} -result 60

test optimise-proof-ring {within 5 % of the sweep's optimum for 8 of 10 seeds with half the grid} -body {
    set table [proof::ring_table]
    set optimum [dict get [proof::ring_optimum $table $base] F]
    set hits [proof::hits search [evaluate::space ring_grid] [list proof::ring_batch $table $base] $optimum 30]
    expr {$hits >= 8 ? "ok" : "$hits of 10"}
} -result ok

test optimise-ring-table-garbled {a garbled table fails} -body {
    set path [makeFile "fn,Ln,Lp,f_t0\n1,0.5,0.15,4.5e8x\n" garbled_grid.csv]
    proof::ring_table $path
} -returnCodes error -match glob -result "proof: *: f_t0 = '4.5e8x' is not a number"

test optimise-ring-table-short {a table with points missing fails} -body {
    set path [makeFile "fn,Ln,Lp,f_t0\n1,0.5,0.15,4.5e8\n" short_grid.csv]
    proof::ring_table $path
} -returnCodes error -match glob -result "proof: * holds 1 points, the grid has 60"

cleanupTests
