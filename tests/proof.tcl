# Proof cases of the optimiser: a test function with a known minimum, and
# the recorded ring grids. Sourced by tests/optimise.test and the benchmark.
package require dawnring::optimise
package require dawnring::evaluate

namespace eval ::proof {
    variable root [file dirname [file dirname [file normalize [info script]]]]

    # Seeds 1 to 200 judge the proof. Settings such as the step's scale are
    # chosen on seeds 1001 to 1200 only, so that the seeds that judge the
    # proof never pick its settings.
    variable seeds {}
    variable tuning_seeds {}
    for {set seed 1} {$seed <= 200} {incr seed} {
        lappend seeds $seed
        lappend tuning_seeds [expr {1000 + $seed}]
    }
    unset seed
}

# Test function

# Four variables of eight values, 4096 points. A deep bowl and a shallower
# one at another corner of the grid, with a ripple that makes every second
# grid step along each variable a local minimum.
proc ::proof::function_space {} {
    set values {0 1 2 3 4 5 6 7}
    return [dict create a $values b $values c $values d $values]
}

proc ::proof::function {point} {
    set global 0.0
    set local 0.0
    set ripple 0.0
    foreach name {a b c d} deep {5 2 6 3} shallow {1 6 1 6} {
        set x [dict get $point $name]
        set global [expr {$global + ($x - $deep) ** 2}]
        set local [expr {$local + 0.6 * ($x - $shallow) ** 2}]
        set ripple [expr {$ripple + 1.5 * (1 - cos(acos(-1) * $x))}]
    }
    return [expr {min(20.0 + $global, 23.0 + $local) + $ripple}]
}

proc ::proof::function_batch {points} {
    return [lmap point $points {dict create F [function $point] feasible 1}]
}

# Lowest value over the whole grid
proc ::proof::function_minimum {} {
    set space [function_space]
    set lowest Inf
    for {set number 0} {$number < [optimise::space_size $space]} {incr number} {
        set value [function [optimise::values $space [optimise::nth $space $number]]]
        set lowest [expr {min($lowest, $value)}]
    }
    return $lowest
}

# Recorded grids

# A recorded sweep of a space (ring_grid or split_grid) as a dict of point
# (variable dict) to figures. A point whose evaluation failed holds no figures.
proc ::proof::grid_table {space {path ""}} {
    variable root
    if {$path eq ""} {
        set path [file join $root tests cases $space.csv]
    }
    if {![file readable $path]} {
        error "proof: can't read $path"
    }
    set channel [open $path]
    set lines [split [string trim [read $channel]] \n]
    close $channel
    set lines [lsearch -all -inline -not -glob $lines "#*"]
    set header [split [lindex $lines 0] ,]
    set grid [evaluate::space $space]
    set variables [dict keys $grid]
    if {[lrange $header 0 [llength $variables]-1] ne $variables} {
        error "proof: $path starts with [lrange $header 0 [llength $variables]-1], not $variables"
    }

    set missing [lmap name [evaluate::figures $space] {
        if {$name in $header} continue
        set name
    }]
    if {[llength $missing]} {
        error "proof: $path has no column [lindex $missing 0]"
    }

    set table [dict create]
    foreach line [lrange $lines 1 end] {
        set cells [split $line ,]
        if {[llength $cells] != [llength $header]} {
            error "proof: $path has a row of [llength $cells] fields, not [llength $header]: $line"
        }
        set point [dict create]
        set figures [dict create]
        set failed 0
        foreach name $header value $cells {
            if {$name in $variables} {
                dict set point $name $value
            } elseif {$value eq "failed"} {
                set failed 1
            } elseif {![calibrate::real $value]} {
                error "proof: $path: $name = '$value' is not a number"
            } else {
                dict set figures $name $value
            }
        }
        dict set table $point [expr {$failed ? {} : $figures}]
    }
    if {[dict size $table] != [optimise::space_size $grid]} {
        error "proof: $path holds [dict size $table] points, the grid has [optimise::space_size $grid]"
    }
    return $table
}

# Evaluator on a recorded table, scored as the optimiser scores a run of
# the space, at the corners it was recorded with
proc ::proof::grid_batch {space table base points} {
    set base [evaluate::space_base $space $base]
    set results {}
    foreach point $points {
        set result [evaluate::score [dict get $table $point] [evaluate::point $base $point] $space]
        dict set result point $point
        lappend results $result
    }
    return $results
}

# The design point with no guard bands, and the counter's speed limit at
# the TSPC's rating. Under the split ring's guard bands no point of the
# split grid is feasible, so its proof is judged against the
# specification's limits themselves, where some points are and some are not.
proc ::proof::unguarded {base} {
    return [dict merge $base {guard_ratio 0 guard_residual_c 0 guard_resolution_c 0
        guard_step 0 f_ff_max 1.5e9}]
}

# The ring grid's table
proc ::proof::ring_table {{path ""}} {
    return [grid_table ring_grid $path]
}

# Scored grids

# Every point of a recorded grid scored once, so that a search reads its
# results from a dict
proc ::proof::scored {space table base} {
    set scores [dict create]
    foreach result [grid_batch $space $table $base [dict keys $table]] {
        dict set scores [dict get $result point] $result
    }
    return $scores
}

proc ::proof::lookup {scores points} {
    return [lmap point $points {dict get $scores $point}]
}

# Best F of a scored grid, feasible points first
proc ::proof::scored_optimum {scores} {
    set best ""
    foreach result [dict values $scores] {
        if {$best eq "" || [optimise::compare $result $best] < 0} {
            set best $result
        }
    }
    return $best
}

# Cases

# The proof's cases in order, each a dict of its space, evaluator, optimum F
# and budget. The ring grid is scored with the design point's guard bands,
# the split grid against the specification's limits (proof::unguarded).
proc ::proof::cases {base} {
    set space [function_space]
    set cases [dict create "test function at 10 %" [dict create space $space \
        evaluate proof::function_batch optimum [function_minimum] \
        budget [expr {[optimise::space_size $space] / 10}]]]
    foreach {name grid point} [list ring ring_grid $base split split_grid [unguarded $base]] {
        set scores [scored $grid [grid_table $grid] $point]
        set optimum [dict get [scored_optimum $scores] F]
        set size [dict size $scores]
        foreach {share divisor} {half 2 "a quarter" 4} {
            dict set cases "$name grid at $share" [dict create space [evaluate::space $grid] \
                evaluate [list proof::lookup $scores] optimum $optimum \
                budget [expr {$size / $divisor}]]
        }
    }
    return $cases
}

# A best F within 5 % of the optimum
proc ::proof::hit {found optimum} {
    return [expr {$found <= $optimum + 0.05 * abs($optimum)}]
}

# Best F of each seed's run, for the descent (search) or random search with
# the case's budget. Options go to the descent, such as -scale when the
# step's scale is being chosen.
proc ::proof::found {kind case seeds args} {
    if {$kind eq "random_search" && [llength $args]} {
        error "proof: random search takes no options, not $args"
    }
    return [lmap seed $seeds {
        set run [optimise::$kind [dict get $case space] [dict get $case evaluate] \
            -seed $seed -budget [dict get $case budget] {*}$args]
        dict get [dict get $run best] result F
    }]
}

proc ::proof::hits {kind case seeds args} {
    set hits 0
    foreach F [found $kind $case $seeds {*}$args] {
        incr hits [hit $F [dict get $case optimum]]
    }
    return $hits
}

# The verdict on two counts of hits over the same count of seeds. The
# descent's rate must exceed random search's rate p by at least three
# binomial standard deviations of p, sqrt(p (1 - p) / N). The margin is in
# those deviations, and Inf when random search always or never hits.
proc ::proof::judge {descent random seeds} {
    foreach {name value} [list descent $descent random $random] {
        if {![string is entier -strict $value] || $value < 0 || $value > $seeds} {
            error "proof: $name hits $value must be a whole number from 0 to $seeds"
        }
    }
    set p [expr {double($random) / $seeds}]
    set rate [expr {double($descent) / $seeds}]
    set sigma [expr {sqrt($p * (1 - $p) / $seeds)}]
    set lead [expr {$rate - $p}]
    if {$sigma > 0} {
        set margin [expr {$lead / $sigma}]
    } elseif {$lead == 0} {
        set margin 0.0
    } else {
        set margin [expr {$lead > 0 ? Inf : -Inf}]
    }
    set holds [expr {$lead > 0 && $lead >= 3 * $sigma}]
    return [dict create descent $rate random $p sigma $sigma margin $margin holds $holds]
}

# One line of the rates table
proc ::proof::line {name verdict seeds} {
    set margin [dict get $verdict margin]
    if {abs($margin) != Inf} {
        set margin [format %+.2f $margin]
    }
    return [format "%-24s descent %.3f, random %.3f, %s sigma over %d seeds: %s" $name \
        [dict get $verdict descent] [dict get $verdict random] $margin $seeds \
        [expr {[dict get $verdict holds] ? "holds" : "misses"}]]
}

# Rates of both methods on one case over a seed list, with the verdict
proc ::proof::rates {case seeds args} {
    set descent [hits search $case $seeds {*}$args]
    set random [hits random_search $case $seeds]
    return [dict merge [judge $descent $random [llength $seeds]] \
        [dict create descent_hits $descent random_hits $random]]
}

# The step's scale

# Shares of the index range tried as the step's scale a
proc ::proof::scales {} {
    return {1.0 0.5 0.25}
}

# Columns of the record of the scales tried, runs/step_scale.csv
proc ::proof::scale_columns {} {
    return {scale case budget seeds descent_hits random_hits descent_rate random_rate margin_sigma holds}
}

# Rows of the record as dicts, checked for every column and number
proc ::proof::scale_record {path} {
    if {![file readable $path]} {
        error "proof: can't read $path"
    }
    set channel [open $path]
    set lines [split [string trim [read $channel]] \n]
    close $channel
    set lines [lsearch -all -inline -not -glob $lines "#*"]
    set columns [scale_columns]
    if {[lindex $lines 0] ne [join $columns ,]} {
        error "proof: $path starts with '[lindex $lines 0]', not [join $columns ,]"
    }
    set rows {}
    foreach line [lrange $lines 1 end] {
        set cells [split $line ,]
        if {[llength $cells] != [llength $columns]} {
            error "proof: $path has a row of [llength $cells] fields, not [llength $columns]: $line"
        }
        set row [dict create]
        foreach name $columns value $cells {
            if {$name ne "case" && ![string is double -strict $value]} {
                error "proof: $path: $name = '$value' is not a number"
            }
            dict set row $name $value
        }
        lappend rows $row
    }
    if {[llength $rows] == 0} {
        error "proof: $path holds no rows"
    }
    return $rows
}

# The scale whose least margin over the cases is the largest. The first
# scale tried wins a tie.
proc ::proof::best_scale {rows} {
    set least [dict create]
    foreach row $rows {
        set scale [dict get $row scale]
        set margin [dict get $row margin_sigma]
        if {![dict exists $least $scale] || $margin < [dict get $least $scale]} {
            dict set least $scale $margin
        }
    }
    set best ""
    dict for {scale margin} $least {
        if {$best eq "" || $margin > [dict get $least $best]} {
            set best $scale
        }
    }
    return $best
}
