# Stochastic gradient descent with random restarts on the design grid
package require Tcl 8.6
package provide dawnring::optimise 1.0

namespace eval ::optimise {
    # Random draws of a restart point before the grid is walked
    variable draws 100

    # Descent settings of a sizing run. bin/dawnring optimise and the proof
    # both read them from here, so the proof covers the settings of a run.
    # scale is the share of a variable's index range that makes a, the
    # step's scale, chosen by benches/step_scale.tcl on seeds of its own.
    variable settings {iterations 20 epsilon 0.5 scale 1.0}
}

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
#
# progress, when given, is called after every batch of evaluations with the
# restart count, the evaluations done, the budget, the best point so far and
# the space.
#
# record, when given, is called after every batch that was simulated with
# its points, their results and the generator's state when the batch was
# asked for. replay is such a record read back, as a list of {point result
# state} in the order of evaluation: the search takes its batches from it
# instead of simulating them, so a run stopped part way resumes and
# evaluates exactly the points that an unbroken run would. A recorded point
# or state that differs from the search's own is an error.

proc ::optimise::search {space evaluate args} {
    variable settings
    set defaults [dict create -seed 1 -budget 100 -restarts 1000 -progress {} -record {} -replay {}]
    dict for {name value} $settings {
        dict set defaults -$name $value
    }
    foreach key [dict keys $args] {
        if {![dict exists $defaults $key]} {
            error "optimise: unknown option $key"
        }
    }
    set options [dict merge $defaults $args]
    dict with options {}
    foreach {name value} [list budget ${-budget} restarts ${-restarts} iterations ${-iterations}] {
        if {![string is entier -strict $value] || $value < 1} {
            error "optimise: $name $value must be a whole number of at least 1"
        }
    }

    if {![string is double -strict ${-epsilon}] || !(${-epsilon} >= 0) || ${-epsilon} == Inf} {
        error "optimise: epsilon ${-epsilon} must be a number of at least 0"
    }
    if {![string is double -strict ${-scale}] || !(${-scale} > 0) || ${-scale} > 1} {
        error "optimise: scale ${-scale} must be a number above 0 and at most 1"
    }

    # Variables with one value are never drawn
    set names [dict keys $space]
    set varied {}
    foreach name $names {
        if {[llength [dict get $space $name]] > 1} {
            lappend varied [lsearch -exact $names $name]
        }
    }
    if {[llength $varied] == 0} {
        error "optimise: no variable of the space has two or more values"
    }

    set state [generator ${-seed}]
    start run $space $evaluate ${-budget} ${-progress} ${-record} ${-replay}
    set descents {}

    while {$run(restarts) < ${-restarts} && $run(evaluations) < ${-budget} && ![complete run]} {
        incr run(restarts)

        set x [unvisited run state]
        lassign [evaluated run [list $x] $state] current
        if {$current eq ""} {
            incr run(restarts) -1
            break
        }
        set position [lmap index $x {expr {double($index)}}]

        # n counts the iterations of this descent that simulated a point,
        # the present one's pair included; iterations that only read the
        # table leave the step as it was
        set simulated 0
        set quiet 0
        set done 0
        for {set iteration 1} {$iteration <= ${-iterations}} {incr iteration} {
            set before $run(evaluations)

            # Paired evaluation along one variable
            set variable [lindex $varied [draw state [llength $varied]]]
            set count [llength [dict get $space [lindex $names $variable]]]
            lassign [neighbours $count [lindex $x $variable]] low high
            set below [lreplace $x $variable $variable $low]
            set above [lreplace $x $variable $variable $high]
            set pair [evaluated run [list $below $above] $state]
            if {[llength $pair] < 2} break
            lassign $pair lower upper
            set n [expr {max(1, $simulated + ($run(evaluations) > $before))}]

            # Against the difference, clamped to the grid
            set slope [gradient [dict get $lower F] [dict get $upper F] [expr {$high - $low}]]
            set place [clamp [expr {[lindex $position $variable] - [step $count $n $slope ${-scale}]}] $count]
            lset position $variable $place
            set next [lreplace $x $variable $variable [nearest $place state]]
            lassign [evaluated run [list $next] $state] moved
            if {$moved eq ""} break
            incr done
            if {$run(evaluations) > $before} {
                incr simulated
            }

            if {[settled [dict get $moved F] [dict get $current F] ${-epsilon}]} {
                incr quiet
            } else {
                set quiet 0
            }
            set x $next
            set current $moved
            if {$quiet >= 2} break
        }
        lappend descents $done
    }
    if {[llength $run(replay)]} {
        error "optimise: the search ended with [llength $run(replay)] recorded evaluations not taken"
    }
    return [finish run [dict create restarts $run(restarts) descents $descents]]
}

# Searches of several spaces
#
# runs is a list of {label space evaluate record replay}, such as one run
# for each bias topology. The runs are searched one after another from the
# same seed, each on an equal share of the budget; the other options go to
# every search, and progress is called with the run's label first. Returns
# each search by label and the label of the best, where any feasible point
# beats every infeasible one, then the least F, and the first run wins a tie.

proc ::optimise::searches {runs args} {
    set options [dict merge {-budget 100 -progress {}} $args]
    set progress [dict get $options -progress]
    set shares [shares [dict get $options -budget] [llength $runs]]
    set options [dict remove $options -budget -progress]
    set done [dict create]
    foreach run $runs share $shares {
        lassign $run label space evaluate record replay
        if {[dict exists $done $label]} {
            error "optimise: two runs are labelled '$label'"
        }
        set told [expr {$progress eq "" ? {} : [list {*}$progress $label]}]
        dict set done $label [search $space $evaluate {*}$options -budget $share -progress $told \
            -record $record -replay $replay]
    }
    return [dict create searches $done chosen [chosen $done]]
}

# Equal shares of a budget, whole evaluations each. An odd budget leaves
# its last evaluation unspent, since an equal share is the point of the split.
proc ::optimise::shares {budget count} {
    if {![string is entier -strict $budget] || $budget < 1} {
        error "optimise: budget $budget must be a whole number of at least 1"
    }
    if {![string is entier -strict $count] || $count < 1} {
        error "optimise: $count searches can't share a budget"
    }
    set share [expr {$budget / $count}]
    if {$share < 1} {
        error "optimise: a budget of $budget can't give each of $count searches an evaluation"
    }
    return [lrepeat $count $share]
}

# The label of the search whose best point is best, the first on a tie
proc ::optimise::chosen {searches} {
    if {[dict size $searches] == 0} {
        error "optimise: no search to choose from"
    }
    set chosen [lindex [dict keys $searches] 0]
    set best [dict get $searches $chosen best result]
    dict for {label search} $searches {
        set result [dict get $search best result]
        if {[compare $result $best] < 0} {
            set chosen $label
            set best $result
        }
    }
    return $chosen
}

# The two points of a paired evaluation along a variable of count values:
# one step either side, or at an edge the point and its one neighbour
proc ::optimise::neighbours {count position} {
    return [list [expr {max(0, $position - 1)}] [expr {min($count - 1, $position + 1)}]]
}

# Paired difference F(upper) - F(lower) per index of the pair's spacing,
# over the mean size of the two, clipped to -1 .. 1. A failed point
# (F = Inf) is the worse of the pair, and two failed points are a tie (0).
proc ::optimise::gradient {lower upper spacing} {
    if {$lower == Inf || $upper == Inf} {
        return [expr {double([compare_numbers $upper $lower])}]
    }
    set mean [expr {(abs($lower) + abs($upper)) / 2.0}]
    if {$mean == 0} {
        return 0.0
    }
    return [expr {max(-1.0, min(1.0, ($upper - $lower) / double($spacing) / $mean))}]
}

# Position held to the grid of count values
proc ::optimise::clamp {place count} {
    return [expr {min($count - 1.0, max(0.0, $place))}]
}

# Grid index nearest a position; the generator picks the side of a half
proc ::optimise::nearest {place stateName} {
    upvar 1 $stateName state
    set below [expr {int(floor($place))}]
    if {$place - $below == 0.5} {
        return [expr {$below + [draw state 2]}]
    }
    return [expr {round($place)}]
}

# Step in index of iteration n along a variable of count values, for the
# normalised gradient g: (a / n) x g with a the share `scale` of the whole
# index range, no floor
proc ::optimise::step {count n gradient scale} {
    return [expr {$scale * ($count - 1.0) / $n * $gradient}]
}

# Random search with the same budget, for comparison
proc ::optimise::random_search {space evaluate args} {
    set options [dict merge {-seed 1 -budget 100} $args]
    set state [generator [dict get $options -seed]]
    start run $space $evaluate [dict get $options -budget] {} {} {}
    while {![complete run] && $run(evaluations) < $run(budget)} {
        evaluated run [list [unvisited run state]]
    }
    return [finish run {}]
}

# Search state, an array in the caller: the visited table, the count of
# evaluations and of restarts
proc ::optimise::start {runName space evaluate budget progress {record {}} {replay {}}} {
    upvar 1 $runName run
    array unset run
    set run(space) $space
    set run(size) [space_size $space]
    set run(evaluate) $evaluate
    set run(budget) $budget
    set run(progress) $progress
    set run(record) $record
    set run(replay) $replay
    set run(evaluations) 0
    set run(restarts) 0
    set run(table) [dict create]
}

proc ::optimise::complete {runName} {
    upvar 1 $runName run
    return [expr {[dict size $run(table)] >= $run(size)}]
}

proc ::optimise::finish {runName extra} {
    upvar 1 $runName run
    return [dict merge [dict create table $run(table) evaluations $run(evaluations) \
        size $run(size) best [best $run(table)]] $extra]
}

# Evaluates the points not in the table yet, in one call so that they can
# run in parallel, or takes them from the replayed record. Returns the
# points' results, or nothing when the budget can't cover them. state is the
# generator's, kept with the record.
proc ::optimise::evaluated {runName indices {state ""}} {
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
        if {[llength $run(replay)]} {
            set results [replayed run $points $state]
        } else {
            set results [{*}$run(evaluate) $points]
            if {[llength $results] != [llength $wanted]} {
                error "optimise: [llength $wanted] points evaluated, [llength $results] results"
            }
            if {$run(record) ne ""} {
                {*}$run(record) $points $results $state
            }
        }
        foreach index $wanted result $results {
            check $index $result
            dict set run(table) $index $result
        }
        incr run(evaluations) [llength $wanted]
        if {$run(progress) ne ""} {
            {*}$run(progress) $run(restarts) $run(evaluations) $run(budget) [best $run(table)] $run(space)
        }
    }
    return [lmap index $indices {dict get $run(table) $index}]
}

# The next batch of the replayed record, which must hold these points in
# this order, asked for at this generator state
proc ::optimise::replayed {runName points state} {
    upvar 1 $runName run
    if {[llength $run(replay)] < [llength $points]} {
        error "optimise: the record ends inside a batch of [llength $points] points"
    }
    set results {}
    foreach point $points entry [lrange $run(replay) 0 [llength $points]-1] {
        lassign $entry recorded result kept
        if {$kept ne $state} {
            error "optimise: the record was asked for at generator state $kept, the search is at $state"
        }
        if {[dict keys $recorded] ne [dict keys $point]
                || [lmap {name value} $recorded {set value}] ne [dict values $point]} {
            error "optimise: the record holds [describe $recorded] where the search asks for [describe $point]"
        }
        lappend results $result
    }
    set run(replay) [lrange $run(replay) [llength $points] end]
    return $results
}

# A result must hold a number or Inf as F, never NaN or -Inf, since the
# paired difference and the ordering can't take them
proc ::optimise::check {index result} {
    if {[catch {dict size $result}] || ![dict exists $result F] || ![dict exists $result feasible]} {
        error "optimise: the result for $index has no F or feasible"
    }
    set value [dict get $result F]
    if {![string is double -strict $value] || $value != $value || $value == -Inf} {
        error "optimise: the result for $index has F = '$value', not a number or Inf"
    }
    if {![string is boolean -strict [dict get $result feasible]]} {
        error "optimise: the result for $index has feasible = '[dict get $result feasible]'"
    }
}

# A restart point not visited yet. Points are drawn at random and drawn again
# when visited, up to a count of draws; only then is the grid walked for the
# unvisited points, which happens when the grid is nearly full.
proc ::optimise::unvisited {runName stateName} {
    upvar 1 $runName run $stateName state
    variable draws
    for {set tries 0} {$tries < $draws} {incr tries} {
        set index [nth $run(space) [draw state $run(size)]]
        if {![dict exists $run(table) $index]} {
            return $index
        }
    }
    set open {}
    for {set number 0} {$number < $run(size)} {incr number} {
        set index [nth $run(space) $number]
        if {![dict exists $run(table) $index]} {
            lappend open $index
        }
    }
    if {[llength $open] == 0} {
        error "optimise: every point has been visited"
    }
    return [lindex $open [draw state [llength $open]]]
}

# Progress

proc ::optimise::describe {variables} {
    return [join [lmap {name value} $variables {string cat "$name $value"}] ", "]
}

# One line after a batch of evaluations, from the search's progress call
proc ::optimise::progress_line {restarts done budget best space} {
    set result [dict get $best result]
    set state [expr {[dict get $result feasible] ? "feasible" : "infeasible"}]
    return [format "restarts %d, evaluations %d of %d, best F %.1f uW at %s (%s)" $restarts $done \
        $budget [dict get $result F] [describe [values $space [dict get $best index]]] $state]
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
