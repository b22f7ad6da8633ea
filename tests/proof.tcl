# Proof cases of the optimiser: a test function with a known minimum, and
# the recorded ring grids. Sourced by tests/optimise.test and the benchmark.
package require dawnring::optimise
package require dawnring::evaluate

namespace eval ::proof {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable seeds {1 2 3 4 5 6 7 8 9 10}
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

# Best F of the whole table, feasible points first
proc ::proof::grid_optimum {space table base} {
    set best ""
    foreach result [grid_batch $space $table $base [dict keys $table]] {
        if {$best eq "" || [optimise::compare $result $best] < 0} {
            set best $result
        }
    }
    return $best
}

# The design point with no guard bands, and the counter's speed limit at
# the TSPC's rating. Under the split ring's guard bands no point of the
# split grid is feasible, so its proof is judged against the
# specification's limits themselves, where some points are and some are not.
proc ::proof::unguarded {base} {
    return [dict merge $base {guard_ratio 0 guard_residual_c 0 guard_resolution_c 0
        guard_step 0 f_ff_max 1.5e9}]
}

# The ring grid's table, evaluator and optimum
proc ::proof::ring_table {{path ""}} {
    return [grid_table ring_grid $path]
}

proc ::proof::ring_batch {table base points} {
    return [grid_batch ring_grid $table $base $points]
}

proc ::proof::ring_optimum {table base} {
    return [grid_optimum ring_grid $table $base]
}

# Share of seeds whose best point lies within 5 % of the optimum
proc ::proof::hits {kind space evaluate optimum budget} {
    variable seeds
    set hits 0
    foreach seed $seeds {
        set search [optimise::$kind $space $evaluate -seed $seed -budget $budget]
        set found [dict get [dict get $search best] result F]
        if {$found <= $optimum + 0.05 * abs($optimum)} {
            incr hits
        }
    }
    return $hits
}
