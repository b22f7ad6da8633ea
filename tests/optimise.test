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

# Step rule

test optimise-settings {a sizing run's descent settings, which the proof also uses} -body {
    set optimise::settings
} -result {iterations 20 epsilon 0.5 scale 1.0}

test optimise-step-la {steps on La's eight values at g = 1, and below half an index from n = 15} -body {
    set steps [lmap n {1 2 3 4 14 15 16} {format %.3f [optimise::step 8 $n 1.0 1.0]}]
    list $steps [format %.3f [optimise::step 8 2 -0.5 1.0]] [format %.3f [optimise::step 8 2 1.0 0.25]]
} -result {{7.000 3.500 2.333 1.750 0.500 0.467 0.438} -1.750 0.875}

test optimise-gradient {the paired difference over the mean size, both orders, and clipped} -body {
    # 11 - 10 over 10.5; 100 - 1 over 50.5 is 1.96
    lmap pair {{10 11} {11 10} {1 100} {100 1} {5 5} {0 0}} {
        format %.4f [optimise::gradient {*}$pair 1]
    }
} -result {0.0952 -0.0952 1.0000 -1.0000 0.0000 0.0000}

test optimise-gradient-spacing {F = 10 + index at the edge and one step in: the same slope per index} -body {
    # The edge pair 0 and 1 spans one index, the pair 0 and 2 around index 1
    # spans two. Both are 1 per index; g differs only by the mean size of the
    # pair (10.5 and 11), where the undivided difference gave 0.0952 and 0.1818.
    set edge [optimise::gradient 10.0 11.0 1]
    set inside [optimise::gradient 10.0 12.0 2]
    list [format %.4f $edge] [format %.4f $inside] \
        [format %.4f [expr {$edge * 10.5}]] [format %.4f [expr {$inside * 11.0}]]
} -result {0.0952 0.0909 1.0000 1.0000}

test optimise-gradient-failed {a failed point is the worse of the pair, two are a tie} -body {
    list [optimise::gradient Inf 10.0 1] [optimise::gradient 10.0 Inf 2] [optimise::gradient Inf Inf 2]
} -result {-1.0 1.0 0.0}

test optimise-neighbours {the pair is one step either side, or the edge point and its neighbour} -body {
    lmap case {{8 3} {8 0} {8 7} {8 6} {2 0} {2 1}} {optimise::neighbours {*}$case}
} -result {{2 4} {0 1} {6 7} {5 7} {0 1} {0 1}}

test optimise-clamp {a position is held to the grid, just past and just inside each end} -body {
    lmap place {-0.4 -0.001 0.0 0.001 6.999 7.0 7.001 7.3} {optimise::clamp $place 8}
} -result {0.0 0.0 0.0 0.001 6.999 7.0 7.0 7.0}

test optimise-nearest {a position is rounded to its nearest index, a half by the generator} -body {
    set state 1
    list [optimise::nearest 2.49 state] [optimise::nearest 2.51 state] [optimise::nearest 0.0 state] \
        [lsort -unique [lmap i {1 2 3 4 5 6 7 8} {optimise::nearest 2.5 state}]]
} -result {2 3 0 {2 3}}

# Descents

# The iteration count n and gradient g of every step of a search
proc steps {space evaluate args} {
    set ::steps {}
    set tracer {apply {{command operation} {lappend ::steps [lrange $command 2 3]}}}
    trace add execution optimise::step enter $tracer
    try {
        optimise::search $space $evaluate {*}$args
    } finally {
        trace remove execution optimise::step enter $tracer
    }
    return [lmap step $::steps {lassign $step n g; list $n [format %.4f $g]}]
}

# F rises by 1 in 1000 along La's eight values, so every step is a few
# hundredths of an index and the rounded point never moves
proc gentle {points} {
    lmap point $points {
        dict create F [expr {1000.0 + [lsearch {4 5 6 7 8 10 12 14} [dict get $point La]]}] feasible 1
    }
}

# F = 10 + index along La's eight values
proc linear {points} {
    lmap point $points {
        dict create F [expr {10.0 + [lsearch {4 5 6 7 8 10 12 14} [dict get $point La]]}] feasible 1
    }
}

test optimise-descent-still {a descent ends when its rounded point stops moving} -body {
    # Seed 2 starts at index 6; its pair is 5 and 7, and the point stays
    set search [optimise::search {La {4 5 6 7 8 10 12 14}} gentle -seed 2 -restarts 1 -epsilon 0.5]
    list [dict get $search descents] [lsort [dict keys [dict get $search table]]]
} -result {2 {5 6 7}}

test optimise-descent-epsilon-zero {with epsilon 0 a descent runs its iterations out} -body {
    set search [optimise::search {La {4 5 6 7 8 10 12 14}} gentle -seed 2 -restarts 1 -iterations 9 \
        -epsilon 0]
    dict get $search descents
} -result 9

test optimise-descent-default {by default a descent ends on a sizing run's epsilon and iteration cap} -body {
    # As optimise-descent-still, with no settings given
    set still [optimise::search {La {4 5 6 7 8 10 12 14}} gentle -seed 2 -restarts 1]
    set capped [optimise::search {La {4 5 6 7 8 10 12 14}} gentle -seed 2 -restarts 1 -epsilon 0]
    list [dict get $still descents] [dict get $capped descents]
} -result {2 20}

test optimise-step-count-table {a descent whose pairs are all in the table keeps its step} -body {
    # The point never moves, so from the second iteration on the pair and the
    # point are read from the table and n stays 1
    steps {La {4 5 6 7 8 10 12 14}} gentle -seed 2 -restarts 1 -iterations 6 -epsilon 0
} -result {{1 0.0010} {1 0.0010} {1 0.0010} {1 0.0010} {1 0.0010} {1 0.0010}}

test optimise-step-count-new {n counts the iterations that simulated a point, the present pair included} -body {
    # Seed 4 starts at index 4 of eight, and its pair 3 and 5 is new (n 1).
    # The step of 0.5 lands on 3.5, which the generator rounds to 3, a new
    # point. At 3 the pair 2 and 4 holds one new point (n 2), and the step
    # of 0.27 stays at 3. From then on the pair and the point are read from
    # the table, and n stays 2 where the count of iterations gave 3 and 4.
    steps {La {4 5 6 7 8 10 12 14}} linear -seed 4 -restarts 1 -iterations 4 -epsilon 0
} -result {{1 0.0714} {2 0.0769} {2 0.0769} {2 0.0769}}

test optimise-descent-moves {a descent moves against the difference by (a / n) x g} -body {
    # Seed 1 starts at index 7 of eight; F is 10 + index, and failed at 7.
    # The pair 6 and 7 has g = 1, so the first step of 7 reaches index 0.
    set ::visits {}
    optimise::search {La {4 5 6 7 8 10 12 14}} {rising ::visits} -seed 1 -restarts 1 -budget 3
    lmap point $::visits {dict get $point La}
} -setup {
    proc rising {logName points} {
        upvar #0 $logName log
        lmap point $points {
            lappend log $point
            set index [lsearch {4 5 6 7 8 10 12 14} [dict get $point La]]
            expr {$index == 7 ? {F Inf feasible 0} : [list F [expr {10.0 + $index}] feasible 1]}
        }
    }
} -result {14 12 4}

test optimise-descent-ends {a descent moves onto a variable's top and bottom values} -body {
    # F changes fourfold an index toward one end. Seed 4 starts at index 4,
    # g is 0.88 on its pair 3 and 5, and the first step of 6.2 index is
    # clamped at that end.
    set reached {}
    foreach {name sense} {falling -1 rising 1} {
        set ::moves {}
        set tracer {apply {{command code result operation} {lappend ::moves $result}}}
        trace add execution optimise::nearest leave $tracer
        optimise::search {La {4 5 6 7 8 10 12 14}} [list apply {{sense points} {
            lmap point $points {
                set index [lsearch {4 5 6 7 8 10 12 14} [dict get $point La]]
                dict create F [expr {100.0 * 4.0 ** ($sense * $index)}] feasible 1
            }
        }} $sense] -seed 4 -restarts 1 -iterations 3 -epsilon 0
        trace remove execution optimise::nearest leave $tracer
        lappend reached $name $::moves
    }
    set reached
} -result {falling {7 7 7} rising {0 0 0}}

test optimise-two-values {a variable of two values is probed, one of one value is not} -body {
    set search [optimise::search {S {7} Lf {0.5 1.0}} {apply {{points} {
        lmap point $points {dict create F [expr {10.0 * [dict get $point Lf]}] feasible 1}
    }}} -seed 1 -restarts 1 -budget 10]
    list [dict get $search evaluations] [dict get [dict get $search best] index]
} -result {2 {0 0}}

test optimise-one-value-dropped {every iteration probes a variable of two or more values} -body {
    # S and fp have one value each; each of the six iterations steps along La
    llength [steps {S {7} La {4 5 6 7 8 10 12 14} fp {1}} gentle -seed 2 -restarts 1 -iterations 6 \
        -epsilon 0]
} -result 6

test optimise-no-variable {a space whose variables all have one value} -body {
    lmap space {{S {7} fp {1}} {}} {
        catch {optimise::search $space gentle} message
        set message
    }
} -result {{optimise: no variable of the space has two or more values} {optimise: no variable of the space has two or more values}}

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

# Restart points

# The table of a run filled with every point of its space but `left`
proc visited_but {runName space left} {
    upvar 1 $runName run
    for {set number 0} {$number < [optimise::space_size $space]} {incr number} {
        set index [optimise::nth $space $number]
        if {$index ni $left} {
            dict set run(table) $index {F 0 feasible 1}
        }
    }
}

test optimise-draw-last {a restart finds the one point left, by draws and by the walk} -body {
    # Of 12 points the draws find it. Of 4096, 100 draws miss it and the
    # walk over the grid reads every point.
    optimise::start small [counting_space] {counting ::visits} 100 {}
    visited_but small [counting_space] {{1 2}}
    set state 1
    set drawn [lsort -unique [lmap i {1 2 3 4 5 6 7 8} {optimise::unvisited small state}]]

    optimise::start large [proof::function_space] proof::function_batch 100 {}
    visited_but large [proof::function_space] {{3 0 7 5}}
    set ::reads 0
    trace add execution optimise::nth enter {apply {args {incr ::reads}}}
    set state 1
    set found [optimise::unvisited large state]
    trace remove execution optimise::nth enter {apply {args {incr ::reads}}}
    list $drawn $found $::reads
} -result {{{1 2}} {3 0 7 5} 4196}

test optimise-draw-none {a restart on a full table stops with an error} -body {
    optimise::start run [counting_space] {counting ::visits} 100 {}
    visited_but run [counting_space] {}
    set state 1
    optimise::unvisited run state
} -returnCodes error -result "optimise: every point has been visited"

test optimise-full-space {a search on the 1,920,000-point grid reads only the points it draws} -body {
    # Listing the grid before the search would reach nth 1,920,000 times
    set ::reads 0
    trace add execution optimise::nth enter {apply {args {incr ::reads}}}
    set search [optimise::search [evaluate::space full] full_bowl -seed 4 -budget 12]
    trace remove execution optimise::nth enter {apply {args {incr ::reads}}}
    list [dict get $search size] [dict get $search evaluations] [expr {$::reads <= 100}]
} -setup {
    # Stand-in of the sensor evaluator: a bowl over the grid indices
    proc full_bowl {points} {
        set space [evaluate::space full]
        lmap point $points {
            set F 50.0
            dict for {name value} $point {
                set F [expr {$F + [lsearch -exact [dict get $space $name] $value] ** 2}]
            }
            dict create F $F feasible 1
        }
    }
} -result {1920000 12 1}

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

test optimise-failed-pair {a pair with both points failed leaves the variable where it is} -body {
    # Seed 1 starts on the middle of three points, between two failed ones
    set search [optimise::search {x {0 1 2}} {apply {{points} {
        lmap point $points {expr {[dict get $point x] == 1 ? {F 10.0 feasible 1} : {F Inf feasible 0}}}
    }}} -seed 1 -restarts 1 -iterations 5 -epsilon 0]
    list [dict get $search evaluations] [dict get $search descents] [dict get $search table]
} -result {3 5 {1 {F 10.0 feasible 1} 0 {F Inf feasible 0} 2 {F Inf feasible 0}}}

test optimise-bad-score {a result whose F is not a number or Inf} -body {
    lmap F {NaN -Inf 12x {}} {
        catch {optimise::search [counting_space] [list apply {{F points} {
            lmap point $points {dict create F $F feasible 1}
        }} $F] -budget 5} message
        set message
    }
} -result {{optimise: the result for 1 3 has F = 'NaN', not a number or Inf} {optimise: the result for 1 3 has F = '-Inf', not a number or Inf} {optimise: the result for 1 3 has F = '12x', not a number or Inf} {optimise: the result for 1 3 has F = '', not a number or Inf}}

test optimise-bad-result {an evaluator that returns too few results} -body {
    optimise::search [counting_space] {apply {{points} {return {}}}} -budget 5
} -returnCodes error -match glob -result "optimise: * points evaluated, 0 results"

test optimise-bad-option {an unknown option} -body {
    optimise::search [counting_space] {counting ::visits} -budjet 5
} -returnCodes error -result "optimise: unknown option -budjet"

test optimise-counts-one {budget, restarts and iterations of 1 are taken} -body {
    dict get [optimise::search [counting_space] {counting ::visits} -budget 1 -restarts 1 -iterations 1] evaluations
} -result 1

test optimise-counts-zero {budget, restarts and iterations of 0 are refused} -body {
    lmap option {-budget -restarts -iterations} {
        catch {optimise::search [counting_space] {counting ::visits} $option 0} message
        set message
    }
} -result {{optimise: budget 0 must be a whole number of at least 1} {optimise: restarts 0 must be a whole number of at least 1} {optimise: iterations 0 must be a whole number of at least 1}}

test optimise-bad-epsilon {epsilon must be a number of at least 0} -body {
    lmap epsilon {-0.1 abc NaN} {
        catch {optimise::search [counting_space] {counting ::visits} -epsilon $epsilon} message
        set message
    }
} -result {{optimise: epsilon -0.1 must be a number of at least 0} {optimise: epsilon abc must be a number of at least 0} {optimise: epsilon NaN must be a number of at least 0}}

test optimise-bad-scale {the step's share of the range must be above 0 and at most 1} -body {
    set messages [lmap scale {0 1.0001 -0.5 abc} {
        catch {optimise::search [counting_space] {counting ::visits} -scale $scale} message
        set message
    }]
    set taken [lmap scale {1 0.0001} {
        dict get [optimise::search [counting_space] {counting ::visits} -scale $scale -budget 4] evaluations
    }]
    list $messages $taken
} -result {{{optimise: scale 0 must be a number above 0 and at most 1} {optimise: scale 1.0001 must be a number above 0 and at most 1} {optimise: scale -0.5 must be a number above 0 and at most 1} {optimise: scale abc must be a number above 0 and at most 1}} {4 4}}

# Progress

test optimise-progress {one line per batch with restarts, evaluations of the budget and the best so far} -body {
    set ::lines {}
    optimise::search [counting_space] {counting ::visits} -seed 3 -budget 5 -progress {apply {args {
        lappend ::lines [optimise::progress_line {*}$args]
    }}}
    set ::lines
} -result {{restarts 1, evaluations 1 of 5, best F 9.0 uW at x 2, y 1 (feasible)} {restarts 1, evaluations 2 of 5, best F 5.0 uW at x 1, y 1 (feasible)} {restarts 1, evaluations 4 of 5, best F 4.0 uW at x 1, y 0 (feasible)} {restarts 2, evaluations 5 of 5, best F 4.0 uW at x 1, y 0 (feasible)}}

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

test optimise-score-over-max {the penalty of a figure over its maximum, by hand} -body {
    # 1.8 against 1.5 is 20 % over, 200 uW at 1000 uW per unit
    set score [optimise::score {power_uw 120 residual_c 1.8} {fit {residual_c "" 1.5}}]
    list [format %.3f [dict get $score F]] [dict get $score feasible] [dict get $score broken]
} -result {320.000 0 fit}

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

# Recorded grids

set base [point::read [file join $root tests cases scoring.point]]

test optimise-ring-table {the recorded grid is whole} -body {
    dict size [proof::ring_table]
} -result 60

# Resuming a search from its record

# The record callback's arguments, kept as {point result state} entries
proc keep {listName points results state} {
    upvar #0 $listName entries
    foreach point $points result $results {
        lappend entries [list $point $result $state]
    }
}

# The test function, stopping the run like a killed job once a batch would
# take it past limit points
proc stopping {limit points} {
    if {$::simulated + [llength $points] > $limit} {
        error "stopped"
    }
    incr ::simulated [llength $points]
    return [proof::function_batch $points]
}

proc stopped_record {seed limit} {
    set ::part {}
    set ::simulated 0
    catch {optimise::search [proof::function_space] [list stopping $limit] -seed $seed -budget 300 \
        -record {keep ::part}}
    return $::part
}

test optimise-resume-same {a search stopped part way and resumed evaluates what an unbroken one does} -body {
    set ::whole {}
    set unbroken [optimise::search [proof::function_space] proof::function_batch -seed 7 -budget 300 \
        -record {keep ::whole}]
    set part [stopped_record 7 130]
    set ::rest {}
    set ::simulated 0
    set resumed [optimise::search [proof::function_space] {stopping 1000} -seed 7 -budget 300 \
        -replay $part -record {keep ::rest}]
    list [expr {[llength $part] > 100 && [llength $part] <= 130}] \
        [expr {[concat $part $::rest] eq $::whole}] \
        [expr {$::simulated == [llength $::whole] - [llength $part]}] \
        [expr {[dict get $resumed best] eq [dict get $unbroken best]}] \
        [expr {[dict get $resumed evaluations] == [dict get $unbroken evaluations]}]
} -result {1 1 1 1 1}

test optimise-resume-seed {a record of another seed does not resume} -body {
    optimise::search [proof::function_space] proof::function_batch -seed 8 -budget 300 \
        -replay [stopped_record 7 130]
} -returnCodes error -match glob -result "optimise: the record was asked for at generator state *, the search is at *"

test optimise-resume-point {a record with one point changed does not resume} -body {
    set part [stopped_record 7 130]
    lset part 40 0 [dict replace [lindex $part 40 0] a 9]
    optimise::search [proof::function_space] proof::function_batch -seed 7 -budget 300 -replay $part
} -returnCodes error -match glob -result "optimise: the record holds a 9, * where the search asks for a *"

test optimise-resume-cut {a record cut inside a batch does not resume} -body {
    # The first pair of the record, cut after its first point
    set part [stopped_record 7 130]
    set cut ""
    for {set index 1} {$index < [llength $part]} {incr index} {
        if {[lindex $part $index 2] eq [lindex $part [expr {$index - 1}] 2]} {
            set cut [expr {$index - 1}]
            break
        }
    }
    optimise::search [proof::function_space] proof::function_batch -seed 7 -budget 300 \
        -replay [lrange $part 0 $cut]
} -returnCodes error -result "optimise: the record ends inside a batch of 2 points"

test optimise-resume-budget {a record longer than the budget does not resume} -body {
    optimise::search [proof::function_space] proof::function_batch -seed 7 -budget 60 \
        -replay [stopped_record 7 130]
} -returnCodes error -match glob -result "optimise: the search ended with * recorded evaluations not taken"

# One search for each bias topology

# Test function on the full grid at one bias: a bowl over the indices of
# the bias's own space, raised by offset uW
proc bias_bowl {name offset points} {
    set space [evaluate::space $name]
    lmap point $points {
        set F $offset
        dict for {variable value} $point {
            set index [lsearch -exact [dict get $space $variable] $value]
            if {$index < 0} {
                error "$variable $value is not in the space $name"
            }
            set F [expr {$F + ($index - 1) ** 2}]
        }
        dict create F $F feasible 1
    }
}

# Each point that a search asks for, made a design point on base as the
# evaluator makes it, checked by the point reader and logged as its bias, Lc
# and Ld
proc drawn {logName name base points} {
    upvar #0 $logName log
    foreach variables $points {
        set point [evaluate::point [evaluate::space_base $name $base] $variables]
        set point [point::parse [join [lmap {key value} $point {string cat "$key $value"}] \n] $name]
        lappend log [lmap key {bias Lc Ld} {
            expr {[dict exists $point $key] ? [dict get $point $key] : "none"}
        }]
    }
    return [bias_bowl $name 40.0 $points]
}

# Searches of both biases on base, each logging what it asks for in ::asked
proc drawn_both {base} {
    array unset ::asked
    set runs {}
    foreach bias {split mixed} {
        set ::asked($bias) {}
        set name [evaluate::bias_space $bias]
        lappend runs [list $bias [evaluate::space $name] [list drawn ::asked($bias) $name $base] {} {}]
    }
    optimise::searches $runs -seed 3 -budget 160
    set seen {}
    foreach bias {split mixed} {
        lappend seen [llength $::asked($bias)] \
            [lsort -unique [lmap entry $::asked($bias) {lindex $entry 0}]] \
            [llength [lsort -unique [lmap entry $::asked($bias) {lindex $entry 1}]]] \
            [llength [lsort -unique [lmap entry $::asked($bias) {lindex $entry 2}]]] \
            [expr {"none" in [concat {*}[lmap entry $::asked($bias) {lrange $entry 1 2}]]}]
    }
    return $seen
}

test optimise-bias-own-points {each bias's search draws only its own bias's points, Lc and Ld only on mixed ones} -body {
    list [drawn_both $base] [drawn_both [dict merge $base {bias mixed Lc 4 Ld 1}]]
} -result {{80 split 1 1 1 80 mixed 5 5 0} {80 split 1 1 1 80 mixed 5 5 0}}

test optimise-full-mixed-space {a search on the 48,000,000 mixed points reads only the points it draws} -body {
    set ::reads 0
    trace add execution optimise::nth enter {apply {args {incr ::reads}}}
    set search [optimise::search [evaluate::space full_mixed] {bias_bowl full_mixed 40.0} -seed 4 -budget 12]
    trace remove execution optimise::nth enter {apply {args {incr ::reads}}}
    list [dict get $search size] [dict get $search evaluations] [expr {$::reads <= 100}]
} -result {48000000 12 1}

# The test function, stopping the run like a killed job once a batch would
# take the runs together past limit points
proc halting {limit evaluate points} {
    if {$::simulated + [llength $points] > $limit} {
        error "stopped"
    }
    incr ::simulated [llength $points]
    return [{*}$evaluate $points]
}

# Both biases searched on budget, each recording into ::kept(bias) and
# replaying its own entry of replays. The mixed bowl lies 30 uW lower.
proc both_biases {limit budget {replays {{} {}}}} {
    array unset ::kept
    set ::simulated 0
    set runs {}
    foreach bias {split mixed} offset {40.0 10.0} replay $replays {
        set ::kept($bias) {}
        set name [evaluate::bias_space $bias]
        lappend runs [list $bias [evaluate::space $name] [list halting $limit [list bias_bowl $name $offset]] \
            [list keep ::kept($bias)] $replay]
    }
    return [optimise::searches $runs -seed 5 -budget $budget]
}

# A run of both biases stopped after limit points, resumed from its records,
# against an unbroken one: the part recorded before the stop, whether the
# records join up to the unbroken run's, the points simulated after the
# resume, and whether the searches and the choice are the same
proc stopped_and_resumed {limit} {
    set unbroken [both_biases 100000 300]
    set whole [list $::kept(split) $::kept(mixed)]
    catch {both_biases $limit 300}
    set part [list $::kept(split) $::kept(mixed)]
    set resumed [both_biases 100000 300 $part]
    set joined [expr {[list [concat [lindex $part 0] $::kept(split)] [concat [lindex $part 1] $::kept(mixed)]]
        eq $whole}]
    return [list [llength [lindex $part 0]] [llength [lindex $part 1]] $joined \
        [expr {$::simulated == 300 - [llength [concat {*}$part]]}] \
        [expr {[dict get $resumed chosen] eq [dict get $unbroken chosen]}] \
        [expr {[dict map {bias search} [dict get $resumed searches] {dict remove $search table}]
            eq [dict map {bias search} [dict get $unbroken searches] {dict remove $search table}]}]]
}

test optimise-bias-unbroken {both biases from one seed on 150 evaluations each, the mixed bowl chosen} -body {
    set search [both_biases 100000 300]
    list [dict keys [dict get $search searches]] \
        [lmap bias {split mixed} {dict get $search searches $bias evaluations}] \
        [lmap bias {split mixed} {llength $::kept($bias)}] [dict get $search chosen]
} -result {{split mixed} {150 150} {150 150} mixed}

test optimise-bias-resume-split {both biases stopped inside the split search and resumed} -body {
    stopped_and_resumed 100
} -result {100 0 1 1 1 1}

test optimise-bias-resume-mixed {both biases stopped inside the mixed search and resumed} -body {
    stopped_and_resumed 230
} -result {150 80 1 1 1 1}

test optimise-bias-resume-between {both biases stopped as the split search ends, and resumed} -body {
    stopped_and_resumed 150
} -result {150 0 1 1 1 1}

test optimise-bias-resume-swapped {the records of the two biases swapped do not resume} -body {
    catch {both_biases 230 300}
    both_biases 100000 300 [list $::kept(mixed) $::kept(split)]
} -returnCodes error -match glob -result "optimise: the record holds * where the search asks for *"

# Shares of the budget

test optimise-shares {equal shares, an odd budget's last evaluation unspent} -body {
    list [optimise::shares 8 2] [optimise::shares 7 2] [optimise::shares 2 2] [optimise::shares 401 2] \
        [optimise::shares 5 1]
} -result {{4 4} {3 3} {1 1} {200 200} 5}

test optimise-shares-short {a budget of 1 can't be shared by two searches} -body {
    optimise::shares 1 2
} -returnCodes error -result "optimise: a budget of 1 can't give each of 2 searches an evaluation"

test optimise-shares-garbled {a budget or count that is no whole number} -body {
    lmap {budget count} {0 2 7.5 2 abc 2 8 0 8 x} {
        catch {optimise::shares $budget $count} message
        set message
    }
} -result {{optimise: budget 0 must be a whole number of at least 1} {optimise: budget 7.5 must be a whole number of at least 1} {optimise: budget abc must be a whole number of at least 1} {optimise: 0 searches can't share a budget} {optimise: x searches can't share a budget}}

test optimise-bias-budget-odd {an odd budget gives each bias the same share, one evaluation unspent} -body {
    set search [both_biases 100000 7]
    list [lmap bias {split mixed} {dict get $search searches $bias evaluations}] [expr {$::simulated}]
} -result {{3 3} 6}

test optimise-bias-budget-least {a budget of 2 gives each bias one evaluation} -body {
    set search [both_biases 100000 2]
    lmap bias {split mixed} {dict get $search searches $bias evaluations}
} -result {1 1}

test optimise-bias-labels {two runs of one label} -body {
    optimise::searches [list [list split [proof::function_space] proof::function_batch {} {}] \
        [list split [proof::function_space] proof::function_batch {} {}]] -budget 10
} -returnCodes error -result "optimise: two runs are labelled 'split'"

# The choice between the biases' best points

proc best_of {F feasible} {
    return [dict create best [dict create index {0} result [dict create F $F feasible $feasible]]]
}

test optimise-chosen-lower {both feasible: the least F, in both orders} -body {
    list [optimise::chosen [dict create split [best_of 90.0 1] mixed [best_of 95.0 1]]] \
        [optimise::chosen [dict create mixed [best_of 95.0 1] split [best_of 90.0 1]]] \
        [optimise::chosen [dict create split [best_of 95.0 1] mixed [best_of 90.0 1]]] \
        [optimise::chosen [dict create mixed [best_of 90.0 1] split [best_of 95.0 1]]]
} -result {split split mixed mixed}

test optimise-chosen-feasible {a feasible best beats a cheaper infeasible one, either bias and order} -body {
    list [optimise::chosen [dict create split [best_of 120.0 1] mixed [best_of 80.0 0]]] \
        [optimise::chosen [dict create mixed [best_of 80.0 0] split [best_of 120.0 1]]] \
        [optimise::chosen [dict create split [best_of 80.0 0] mixed [best_of 120.0 1]]] \
        [optimise::chosen [dict create mixed [best_of 120.0 1] split [best_of 80.0 0]]]
} -result {split split mixed mixed}

test optimise-chosen-infeasible {both infeasible: the least F, and a failed point never chosen} -body {
    list [optimise::chosen [dict create split [best_of 900.0 0] mixed [best_of 1100.0 0]]] \
        [optimise::chosen [dict create split [best_of Inf 0] mixed [best_of 1100.0 0]]] \
        [optimise::chosen [dict create mixed [best_of 1100.0 0] split [best_of Inf 0]]]
} -result {split mixed mixed}

test optimise-chosen-tie {equal bests: the first run} -body {
    list [optimise::chosen [dict create split [best_of 90.0 1] mixed [best_of 90.0 1]]] \
        [optimise::chosen [dict create mixed [best_of 90.0 1] split [best_of 90.0 1]]]
} -result {split mixed}

test optimise-chosen-unlabelled {one run with no label, as bin/dawnring optimise makes without --bias} -body {
    set search [optimise::searches [list [list "" [proof::function_space] proof::function_batch {} {}]] \
        -seed 7 -budget 30]
    set alone [optimise::search [proof::function_space] proof::function_batch -seed 7 -budget 30]
    list [dict keys [dict get $search searches]] [dict get $search chosen] \
        [expr {[dict get $search searches {} best] eq [dict get $alone best]}]
} -result {{{}} {} 1}

test optimise-chosen-none {no search to choose from} -body {
    optimise::chosen {}
} -returnCodes error -result "optimise: no search to choose from"

# Copies of the recorded ring grid, cut or spoiled
proc ring_lines {} {
    global root
    return [split [string trim [spice::slurp [file join $root tests cases ring_grid.csv]]] \n]
}

test optimise-ring-table-garbled {a garbled table fails} -body {
    set lines [ring_lines]
    set row [split [lindex $lines 2] ,]
    lset row 3 [lindex $row 3]x
    lset lines 2 [join $row ,]
    proof::ring_table [makeFile [join $lines \n] garbled_grid.csv]
} -returnCodes error -match glob -result "proof: *: f_t0_tt = '*x' is not a number"

test optimise-ring-table-short {a table with points missing fails} -body {
    proof::ring_table [makeFile [join [lrange [ring_lines] 0 2] \n] short_grid.csv]
} -returnCodes error -match glob -result "proof: * holds 1 points, the grid has 60"

test optimise-ring-table-column {a table without one of the figures fails} -body {
    set lines [lmap line [ring_lines] {
        if {[string match #* $line]} {
            set line
        } else {
            join [lreplace [split $line ,] end end] ,
        }
    }]
    proof::ring_table [makeFile [join $lines \n] narrow_grid.csv]
} -returnCodes error -match glob -result "proof: * has no column *"

test optimise-split-table {the split grid straddles the limits} -body {
    set table [proof::grid_table split_grid]
    set results [proof::grid_batch split_grid $table [proof::unguarded $base] [dict keys $table]]
    set feasible [llength [lsearch -all [lmap result $results {dict get $result feasible}] 1]]
    expr {$feasible > 0 && $feasible < [dict size $table] ? "ok" : "$feasible feasible"}
} -result ok

test optimise-grid-optima {the optima of the recorded grids, and the lower of two unequal scores in both orders} -body {
    set ring [proof::scored_optimum [proof::scored ring_grid [proof::ring_table] $base]]
    set split [proof::scored_optimum [proof::scored split_grid [proof::grid_table split_grid] \
        [proof::unguarded $base]]]
    set low {F 10.0 feasible 1 point a}
    set high {F 11.0 feasible 1 point b}
    list [dict get $ring point] [format %.1f [dict get $ring F]] [dict get $ring feasible] \
        [dict get $split point] [format %.1f [dict get $split F]] [dict get $split feasible] \
        [dict get [proof::scored_optimum [dict create a $low b $high]] point] \
        [dict get [proof::scored_optimum [dict create b $high a $low]] point]
} -result {{fn 4 Ln 0.5 Lp 0.15} 993.7 0 {Lh 0.35 La 7 Lb 4} 131.3 1 a a}

# The verdict

test optimise-judge-bar {the descent must lead random search by three sigmas: just past and just short} -body {
    # p = 0.5 over 200 seeds: sigma 0.0354, so the bar is a rate of 0.6061
    lmap descent {121 122} {
        set verdict [proof::judge $descent 100 200]
        list [dict get $verdict holds] [format %.2f [dict get $verdict margin]]
    }
} -result {{0 2.97} {1 3.11}}

test optimise-judge-order {unequal rates in both orders} -body {
    lmap pair {{122 100} {100 122}} {
        set verdict [proof::judge {*}$pair 200]
        list [dict get $verdict holds] [format %.2f [dict get $verdict margin]]
    }
} -result {{1 3.11} {0 -3.19}}

test optimise-judge-certain {random search that never or always hits} -body {
    # With sigma 0 the descent must still do better, never merely as well
    lmap pair {{0 0} {1 0} {200 200} {199 200}} {
        set verdict [proof::judge {*}$pair 200]
        list [dict get $verdict holds] [dict get $verdict margin]
    }
} -result {{0 0.0} {1 Inf} {0 0.0} {0 -Inf}}

test optimise-judge-garbled {hit counts that are no whole number of the seeds} -body {
    lmap pair {{201 100} {100 -1} {1.5 100} {{} 100}} {
        catch {proof::judge {*}$pair 200} message
        set message
    }
} -result {{proof: descent hits 201 must be a whole number from 0 to 200} {proof: random hits -1 must be a whole number from 0 to 200} {proof: descent hits 1.5 must be a whole number from 0 to 200} {proof: descent hits  must be a whole number from 0 to 200}}

test optimise-hit {within 5 % of the optimum, just past and just inside, and for a negative optimum} -body {
    list [proof::hit 105.0 100.0] [proof::hit 105.001 100.0] [proof::hit -95.0 -100.0] [proof::hit -94.9 -100.0]
} -result {1 0 1 0}

test optimise-seed-lists {the proof's seeds and the seeds that choose settings} -body {
    set both [concat $proof::seeds $proof::tuning_seeds]
    list [llength $proof::seeds] [llength [lsort -unique $proof::seeds]] [llength $proof::tuning_seeds] \
        [llength [lsort -unique $both]] [llength [lmap seed $both {optimise::generator $seed}]]
} -result {200 200 200 400 400}

# Cases of the proof, built once
proc proof_case {name} {
    global base
    if {![info exists ::cases]} {
        set ::cases [proof::cases $base]
    }
    return [dict get $::cases $name]
}

proc proof_verdict {name} {
    set verdict [proof::rates [proof_case $name] $proof::seeds]
    set line [proof::line $name $verdict [llength $proof::seeds]]
    puts $line
    return [expr {[dict get $verdict holds] ? "holds" : $line}]
}

# The step's scale, chosen on the tuning seeds (runs/step_scale.csv)

test optimise-best-scale {the scale with the largest least margin, in both orders} -body {
    set rows {}
    foreach {scale margins} {1.0 {5.0 2.0} 0.5 {3.0 2.5} 0.25 {9.0 -1.0}} {
        foreach margin $margins {
            lappend rows [dict create scale $scale margin_sigma $margin]
        }
    }
    list [proof::best_scale $rows] [proof::best_scale [lreverse $rows]]
} -result {0.5 0.5}

proc scale_lines {} {
    global root
    return [split [string trim [spice::slurp [file join $root runs step_scale.csv]]] \n]
}

test optimise-scale-record-garbled {a garbled record of the scales fails} -body {
    set lines [scale_lines]
    set row [split [lindex $lines 3] ,]
    lset row 4 [lindex $row 4]x
    lset lines 3 [join $row ,]
    proof::scale_record [makeFile [join $lines \n] garbled_scale.csv]
} -returnCodes error -match glob -result "proof: *: descent_hits = '*x' is not a number"

test optimise-scale-record-short {a record with a field missing, no rows or no file fails} -body {
    set lines [scale_lines]
    lset lines 3 [join [lrange [split [lindex $lines 3] ,] 0 end-1] ,]
    lmap path [list [makeFile [join $lines \n] short_scale.csv] \
        [makeFile [join [lrange [scale_lines] 0 1] \n] empty_scale.csv] \
        [file join [temporaryDirectory] no_scale.csv]] {
        catch {proof::scale_record $path} message
        string map [list $path PATH] $message
    }
} -match glob -result {{proof: PATH has a row of 9 fields, not 10: *} {proof: PATH holds no rows} {proof: can't read PATH}}

test optimise-scale-record-current {the record of the scales is current, and the setting is its choice} -body {
    set rows [proof::scale_record [file join $root runs step_scale.csv]]
    set stale {}
    set random [dict create]
    foreach row $rows {
        set case [proof_case [dict get $row case]]
        set name [dict get $row case]
        if {![dict exists $random $name]} {
            dict set random $name [proof::hits random_search $case $proof::tuning_seeds]
        }
        set descent [proof::hits search $case $proof::tuning_seeds -scale [dict get $row scale]]
        if {$descent != [dict get $row descent_hits] || [dict get $random $name] != [dict get $row random_hits]} {
            lappend stale "[dict get $row scale] $name: $descent and [dict get $random $name]"
        }
    }
    list [llength $rows] [lsort -unique [lmap row $rows {dict get $row scale}]] $stale \
        [expr {[proof::best_scale $rows] == [dict get $optimise::settings scale]}]
} -result {15 {0.25 0.5 1.0} {} 1}

# The proof by hit rates, on the proof's own seeds, at a sizing run's settings

test optimise-proof-function {the descent beats random search on the test function at 10 % of its grid} -body {
    proof_verdict "test function at 10 %"
} -result holds

test optimise-proof-ring {the descent beats random search on the ring grid at half the grid} -body {
    proof_verdict "ring grid at half"
} -result holds

test optimise-proof-ring-quarter {the descent beats random search on the ring grid at a quarter of the grid} -body {
    proof_verdict "ring grid at a quarter"
} -result holds

test optimise-proof-split {the descent beats random search on the split grid at half the grid} -body {
    proof_verdict "split grid at half"
} -result holds

test optimise-proof-split-quarter {the descent beats random search on the split grid at a quarter of the grid} -body {
    proof_verdict "split grid at a quarter"
} -result holds

cleanupTests
