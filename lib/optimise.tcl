# Stochastic gradient descent with random restarts on the design grid
package require Tcl 8.6
package provide dawnring::optimise 1.0

namespace eval ::optimise {}

# Generator
#
# Park and Miller's minimal standard generator with Schrage's multiplier, so
# that a seed gives the same search on every machine and Tcl build.

proc ::optimise::generator {seed} {
    if {![string is entier -strict $seed] || $seed < 1 || $seed >= 2147483647} {
        error "optimise: seed $seed must be a whole number from 1 to 2147483646"
    }
    return $seed
}

# Next whole number from 0 to size - 1; the state is held in the caller's variable
proc ::optimise::draw {stateName size} {
    upvar 1 $stateName state
    set state [expr {($state * 48271) % 2147483647}]
    return [expr {$state % $size}]
}

# Space
#
# A space is a dict of variable name to its ordered list of values. Points
# are lists of grid indices in the order of the dict's keys.

proc ::optimise::space_size {space} {
    set size 1
    dict for {name values} $space {
        if {[llength $values] == 0} {
            error "optimise: variable $name has no values"
        }
        set size [expr {$size * [llength $values]}]
    }
    return $size
}

proc ::optimise::values {space index} {
    set point [dict create]
    foreach name [dict keys $space] position $index {
        dict set point $name [lindex [dict get $space $name] $position]
    }
    return $point
}

# The index of point number `number`, counting the last variable fastest
proc ::optimise::nth {space number} {
    set index {}
    foreach name [lreverse [dict keys $space]] {
        set count [llength [dict get $space $name]]
        set index [linsert $index 0 [expr {$number % $count}]]
        set number [expr {$number / $count}]
    }
    return $index
}

# Scores

# Ordering of two evaluations: feasible before infeasible, then lower F.
# Returns -1, 0 or 1 as a is better, equal or worse.
proc ::optimise::compare {a b} {
    set fa [dict get $a feasible]
    set fb [dict get $b feasible]
    if {$fa != $fb} {
        return [expr {$fa ? -1 : 1}]
    }
    return [compare_numbers [dict get $a F] [dict get $b F]]
}

# Infinity compares equal to itself, since Inf - Inf has no sign
proc ::optimise::compare_numbers {a b} {
    if {$a == $b} {
        return 0
    }
    return [expr {$a < $b ? -1 : 1}]
}

# |F(a) - F(b)| below epsilon; two failed points count as no progress
proc ::optimise::settled {a b epsilon} {
    if {$a == Inf && $b == Inf} {
        return 1
    }
    if {$a == Inf || $b == Inf} {
        return 0
    }
    return [expr {abs($a - $b) < $epsilon}]
}

# Search
#
# evaluate is a command prefix called with a list of points (each a dict of
# variable to value). It returns one dict per point with at least F and
# feasible. A failed evaluation must come back as F = Inf, feasible 0.

proc ::optimise::search {space evaluate args} {
    set options [dict merge {
        -seed 1 -budget 100 -restarts 1000 -iterations 20 -epsilon 0.0
        -progress {}
    } $args]
    foreach key [dict keys $args] {
        if {$key ni {-seed -budget -restarts -iterations -epsilon -progress}} {
            error "optimise: unknown option $key"
        }
    }
    dict with options {}
    foreach {name value} [list budget ${-budget} restarts ${-restarts} iterations ${-iterations}] {
        if {![string is entier -strict $value] || $value < 1} {
            error "optimise: $name $value must be a whole number of at least 1"
        }
    }

    set state [generator ${-seed}]
    set names [dict keys $space]
    start run $space $evaluate ${-budget} ${-progress}

    set restart 0
    while {$restart < ${-restarts} && $run(evaluations) < ${-budget} && [llength $run(open)]} {
        incr restart

        set x [unvisited run state]
        lassign [evaluated run [list $x]] current
        if {$current eq ""} break

        set quiet 0
        for {set n 1} {$n <= ${-iterations}} {incr n} {
            # Paired evaluation along one variable
            set variable [draw state [llength $names]]
            set count [llength [dict get $space [lindex $names $variable]]]
            if {$count < 2} continue
            set position [lindex $x $variable]
            set low [expr {max(0, $position - 1)}]
            set high [expr {min($count - 1, $position + 1)}]
            set below [lreplace $x $variable $variable $low]
            set above [lreplace $x $variable $variable $high]
            set pair [evaluated run [list $below $above]]
            if {[llength $pair] < 2} break
            lassign $pair lower upper

            set difference [compare $upper $lower]
            if {$difference == 0} {
                set direction [expr {[draw state 2] ? 1 : -1}]
            } else {
                set direction [expr {-$difference}]
            }

            # 1/n decaying step of a quarter of the range
            set reach [expr {($count - 1) / 4.0}]
            set step [expr {max(1, round($reach / $n))}]
            set target [expr {min($count - 1, max(0, $position + $direction * $step))}]
            set next [lreplace $x $variable $variable $target]
            lassign [evaluated run [list $next]] moved
            if {$moved eq ""} break

            if {[settled [dict get $moved F] [dict get $current F] ${-epsilon}]} {
                incr quiet
            } else {
                set quiet 0
            }
            set x $next
            set current $moved
            if {$quiet >= 2} break
        }
    }
    return [finish run [dict create restarts $restart]]
}

# Random search with the same budget, for comparison
proc ::optimise::random_search {space evaluate args} {
    set options [dict merge {-seed 1 -budget 100} $args]
    set state [generator [dict get $options -seed]]
    start run $space $evaluate [dict get $options -budget] {}
    while {[llength $run(open)] && $run(evaluations) < $run(budget)} {
        evaluated run [list [unvisited run state]]
    }
    return [finish run {}]
}

# Search state, an array in the caller: the visited table, the points not
# visited yet (with their positions, so that one leaves in constant time)
# and the count of evaluations
proc ::optimise::start {runName space evaluate budget progress} {
    upvar 1 $runName run
    array unset run
    set run(space) $space
    set run(evaluate) $evaluate
    set run(budget) $budget
    set run(progress) $progress
    set run(evaluations) 0
    set run(table) [dict create]
    set run(open) {}
    set run(where) [dict create]
    set size [space_size $space]
    for {set number 0} {$number < $size} {incr number} {
        set index [nth $space $number]
        lappend run(open) $index
        dict set run(where) $index $number
    }
}

proc ::optimise::finish {runName extra} {
    upvar 1 $runName run
    return [dict merge [dict create table $run(table) evaluations $run(evaluations) \
        size [space_size $run(space)] best [best $run(table)]] $extra]
}

# Evaluates the points not in the table yet, in one call so that they can
# run in parallel. Returns the points' results, or nothing when the budget
# can't cover them.
proc ::optimise::evaluated {runName indices} {
    upvar 1 $runName run
    set wanted {}
    foreach index $indices {
        if {![dict exists $run(table) $index] && $index ni $wanted} {
            lappend wanted $index
        }
    }
    if {[llength $wanted] > $run(budget) - $run(evaluations)} {
        return {}
    }
    if {[llength $wanted]} {
        set points [lmap index $wanted {values $run(space) $index}]
        set results [{*}$run(evaluate) $points]
        if {[llength $results] != [llength $wanted]} {
            error "optimise: [llength $wanted] points evaluated, [llength $results] results"
        }
        foreach index $wanted result $results {
            if {![dict exists $result F] || ![dict exists $result feasible]} {
                error "optimise: the result for $index has no F or feasible"
            }
            dict set run(table) $index $result
            visit run $index
        }
        incr run(evaluations) [llength $wanted]
        if {$run(progress) ne ""} {
            {*}$run(progress) $run(evaluations) $run(budget) [best $run(table)] $run(space)
        }
    }
    return [lmap index $indices {dict get $run(table) $index}]
}

# A point drawn from those not visited yet
proc ::optimise::unvisited {runName stateName} {
    upvar 1 $runName run $stateName state
    if {[llength $run(open)] == 0} {
        error "optimise: every point has been visited"
    }
    return [lindex $run(open) [draw state [llength $run(open)]]]
}

# Moves the last open point into the visited point's place
proc ::optimise::visit {runName index} {
    upvar 1 $runName run
    set position [dict get $run(where) $index]
    set last [lindex $run(open) end]
    lset run(open) $position $last
    dict set run(where) $last $position
    set run(open) [lreplace $run(open) end end]
    dict unset run(where) $index
}

# Lowest point of the table: any feasible point beats every infeasible one
proc ::optimise::best {table} {
    set best ""
    dict for {index result} $table {
        if {$best eq "" || [compare $result [dict get $best result]] < 0} {
            set best [dict create index $index result $result]
        }
    }
    if {$best eq ""} {
        error "optimise: nothing was evaluated"
    }
    return $best
}

# Objective
#
# F is the conversion power in uW. An infeasible point adds a penalty of
# `weight` uW per unit of normalised violation, so that the descent is led
# back toward the feasible region. Constraints are {figure min max} with
# the guard bands already applied.

proc ::optimise::score {figures constraints {weight 1000.0}} {
    if {![dict exists $figures power_uw]} {
        return [dict create F Inf feasible 0 violation Inf figures $figures]
    }
    set violation 0.0
    set broken {}
    dict for {name limit} $constraints {
        lassign $limit figure low high
        if {![dict exists $figures $figure]} {
            error "optimise: no figure $figure for the constraint $name"
        }
        set value [dict get $figures $figure]
        set excess 0.0
        if {$low ne "" && $value < $low} {
            set excess [expr {($low - $value) / max(abs($low), 1e-12)}]
        } elseif {$high ne "" && $value > $high} {
            set excess [expr {($value - $high) / max(abs($high), 1e-12)}]
        }
        if {$excess > 0} {
            set violation [expr {$violation + $excess}]
            lappend broken $name
        }
    }
    set power [dict get $figures power_uw]
    return [dict create F [expr {$power + $weight * $violation}] \
        feasible [expr {[llength $broken] == 0}] violation $violation \
        broken $broken figures $figures]
}
