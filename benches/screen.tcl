#!/usr/bin/env tclsh
# A cheaper screen of an evaluation, measured on recorded runs: the corner that binds most often runs first
# Usage: tclsh benches/screen.tcl ?--cost CSV? ?--out CSV? ?--points CSV?

set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root lib]
package require dawnring::point
package require dawnring::calibrate
package require dawnring::evaluate
package require dawnring::hold
source [file join $root tests proof.tcl]

namespace eval ::screen {
    variable root $::root
}

# The recorded runs that hold every corner's figures at each point, with the
# space and the point they were scored against. The split grid is scored as
# the proof scores it, and the extracted search against the guard bands of
# its commit (those of tests/cases/scoring.point) with the residual held to
# its target of 1.2 C.
proc ::screen::sources {} {
    variable root
    set scoring [point::read [file join $root tests cases scoring.point]]
    return [list \
        [dict create mode schematic path tests/cases/split_grid.csv space split_grid base [proof::unguarded $scoring]] \
        [dict create mode estimated path runs/split-grid-estimated.csv space split_grid base [proof::unguarded $scoring]] \
        [dict create mode extracted path runs/optimise-split.csv space full \
            base [dict replace $scoring target_residual_c 1.2]]]
}

# Records

# A sweep or a search record as a list of {variables figures}, in its order.
# A point whose run failed holds no figures. Where the record keeps F and
# the verdict, both must come back when the figures are scored again.
proc ::screen::table {path space base} {
    if {![file readable $path]} {
        error "screen: can't read $path"
    }
    set lines [split [string trim [spice::slurp $path]] \n]
    set lines [lsearch -all -inline -not -glob $lines "#*"]
    set header [split [lindex $lines 0] ,]
    set variables [dict keys [evaluate::space $space]]
    if {[lrange $header 0 [llength $variables]-1] ne $variables} {
        error "screen: $path starts with [lrange $header 0 [llength $variables]-1], not $variables"
    }
    foreach name [evaluate::figures $space] {
        if {$name ni $header} {
            error "screen: $path has no column $name"
        }
    }
    set base [evaluate::space_base $space $base]

    set entries {}
    foreach line [lrange $lines 1 end] {
        set cells [split $line ,]
        if {[llength $cells] != [llength $header]} {
            error "screen: $path has a row of [llength $cells] fields, not [llength $header]: $line"
        }
        set point [dict create]
        set figures [dict create]
        set recorded [dict create]
        set failed 0
        foreach name $header value $cells {
            if {$name in $variables} {
                dict set point $name $value
            } elseif {$name in {F feasible state conversion_uw}} {
                dict set recorded $name $value
            } elseif {$value eq "failed"} {
                set failed 1
            } elseif {![calibrate::real $value]} {
                error "screen: $path: $name = '$value' is not a number"
            } else {
                dict set figures $name $value
            }
        }
        if {$failed} {
            set figures {}
        }
        if {[dict exists $recorded F]} {
            set result [evaluate::score $figures [evaluate::point $base $point] $space]
            set again [dict get $result F]
            set kept [dict get $recorded F]
            if {$kept ne "Inf" && ![calibrate::real $kept]} {
                error "screen: $path: F = '$kept' is not a number"
            }
            if {($again == Inf) != ($kept eq "Inf")
                    || ($again != Inf && abs($again - $kept) > 1e-9 * max(1.0, abs($kept)))
                    || ([dict exists $recorded feasible] && [dict get $result feasible] ne [dict get $recorded feasible])} {
                error "screen: $path holds F $kept at [optimise::describe $point], and its figures give $again"
            }
        }
        lappend entries [list $point $figures]
    }
    if {[llength $entries] == 0} {
        error "screen: $path holds no points"
    }
    return $entries
}

# Scores on some of the corners

# The constraints judged on the corners run so far, from their figures
# alone: ratio, residual and count step at their worst of these corners, the
# resolution once tt has run and f(0 C) once ff has, as evaluate::worst
# judges them. F is the conversion power (evaluate::score's sum) at tt once
# it has run and at the first corner before, plus the penalty. No row is
# worse on a few corners than on all five, so the violation is never more
# than the whole evaluation's.
proc ::screen::at {figures point corners} {
    set judged [dict create]
    foreach {figure sense} {f_ratio min residual_c max count_step_min min} {
        set value ""
        foreach corner $corners {
            set measured [evaluate::corner_figure $figures ${figure}_$corner]
            if {$value eq "" || ($sense eq "min" ? $measured < $value : $measured > $value)} {
                set value $measured
            }
        }
        dict set judged $figure $value
    }
    set power [expr {"tt" in $corners ? "tt" : [lindex $corners 0]}]
    foreach figure {power_uw f_t25} {
        dict set judged $figure [evaluate::corner_figure $figures ${figure}_$power]
    }
    if {"tt" in $corners} {
        dict set judged resolution_c [evaluate::corner_figure $figures resolution_c_tt]
    }
    if {"ff" in $corners} {
        dict set judged f_ff_t0 [evaluate::corner_figure $figures f_t0_ff]
    }
    set conversion [expr {[dict get $judged power_uw]
        + [dict get $point etail_fj] * 1e-15 * [dict get $judged f_t25] * 1e6}]
    set rows [dict filter [evaluate::constraints $point] script {row limit} {
        dict exists $judged [lindex $limit 0]
    }]
    return [optimise::score [dict replace $judged power_uw $conversion] $rows]
}

# The corner of the largest violation at one corner alone, or "" where no
# corner breaks a row. The first corner of the space's order wins a tie.
proc ::screen::binding {figures point space} {
    set worst ""
    set largest 0.0
    foreach corner [evaluate::corners $space] {
        set violation [dict get [at $figures $point [list $corner]] violation]
        if {$violation > $largest} {
            set largest $violation
            set worst $corner
        }
    }
    return $worst
}

# The violation on the corners run so far that the estimated mode's error
# against extraction could still hide: each row judged there takes the
# hold's tolerance over its bound. A 2 % error of f moves the count step,
# the resolution and f(ff, 0 C) by about 2 % of their bound where they
# meet it.
proc ::screen::margin {point corners} {
    set tolerances $hold::tolerances
    set rows [evaluate::constraints $point]
    set ratio [lindex [dict get $rows frequency_ratio] 1]
    set residual [lindex [dict get $rows fit_residual] 2]
    set share [expr {[dict get $tolerances f_pct] / 100.0}]
    set margin [expr {[dict get $tolerances ratio] / $ratio + [dict get $tolerances residual_c] / $residual
        + $share}]
    foreach corner {tt ff} {
        if {$corner in $corners} {
            set margin [expr {$margin + $share}]
        }
    }
    return $margin
}

# The screen

# Every point of a table scored in full, with the corner that binds there.
# A failed point has neither.
proc ::screen::scores {table base space} {
    set base [evaluate::space_base $space $base]
    return [lmap entry $table {
        lassign $entry variables figures
        if {[dict size $figures] == 0} {
            dict create variables $variables failed 1
        } else {
            set point [evaluate::point $base $variables]
            dict create variables $variables failed 0 figures $figures \
                binding [binding $figures $point $space] full [evaluate::score $figures $point $space]
        }
    }]
}

# Every scored point run corner by corner in the given order, and dropped
# once its violation on the corners run exceeds the margin, at most `depth`
# corners in. Returns a dict a point, with the corners it ran.
proc ::screen::points {scored base space order depth} {
    set base [evaluate::space_base $space $base]
    set results {}
    foreach result $scored {
        if {[dict get $result failed]} {
            lappend results $result
            continue
        }
        set figures [dict get $result figures]
        set point [evaluate::point $base [dict get $result variables]]
        dict set result dropped 0
        dict set result ran $order
        for {set count 1} {$count <= $depth} {incr count} {
            set corners [lrange $order 0 $count-1]
            set screened [at $figures $point $corners]
            set margin [margin $point $corners]
            if {$count == 1} {
                dict set result first [dict get $screened violation]
                dict set result margin $margin
            }
            if {[dict get $screened violation] > $margin} {
                dict set result dropped 1
                dict set result ran $corners
                dict set result screened $screened
                break
            }
        }
        lappend results $result
    }
    return $results
}

# The space's corners, those that bind at more points first; the space's
# own order settles a tie
proc ::screen::order {results space} {
    set counts [dict create]
    foreach corner [evaluate::corners $space] {
        dict set counts $corner 0
    }
    foreach result $results {
        if {![dict get $result failed] && [dict get $result binding] ne ""} {
            dict incr counts [dict get $result binding]
        }
    }
    # lsort is a merge sort, so equal counts keep the space's order
    set ranked [lsort -integer -decreasing -index 1 [lmap {corner count} $counts {list $corner $count}]]
    return [list [lmap entry $ranked {lindex $entry 0}] $counts]
}

# Seconds of one core at each corner and for the whole evaluation, from
# the cost bench's table
proc ::screen::costs {path} {
    if {![file readable $path]} {
        error "screen: can't read $path"
    }
    set lines [lsearch -all -inline -not -glob [split [string trim [spice::slurp $path]] \n] "#*"]
    if {[lindex $lines 0] ne "mode,step,wall_s,cpu_s,threads"} {
        error "screen: $path starts with '[lindex $lines 0]', not the cost bench's columns"
    }
    set costs [dict create]
    foreach line [lrange $lines 1 end] {
        lassign [split $line ,] mode step wall
        if {![calibrate::real $wall]} {
            error "screen: $path: the wall time of $mode $step is '$wall'"
        }
        if {$step eq "evaluation"} {
            dict set costs $mode evaluation $wall
        } elseif {[regexp {^ngspice (\w+)$} $step -> corner]} {
            dict set costs $mode $corner $wall
        }
    }
    foreach mode $evaluate::modes {
        foreach part {evaluation tt ss ff sf fs} {
            if {![dict exists $costs $mode $part]} {
                error "screen: $path has no time for $part in the $mode mode"
            }
        }
    }
    return $costs
}

proc ::screen::median {values} {
    set values [lsort -real $values]
    set count [llength $values]
    if {$count == 0} {
        return ""
    }
    set middle [expr {$count / 2}]
    if {$count % 2} {
        return [lindex $values $middle]
    }
    return [expr {([lindex $values $middle-1] + [lindex $values $middle]) / 2.0}]
}

# What the screen saves and what it moves on one table. The saving counts
# the corner runs that the dropped points skip and their seconds at the
# design point; a failed point is left out. moved is the full F less the
# screen's F of each dropped point, and flipped the share of pairs of
# points that the search would order otherwise.
proc ::screen::summary {results space cost} {
    set corners [evaluate::corners $space]
    set evaluated [lmap result $results {
        if {[dict get $result failed]} continue
        set result
    }]
    set count [llength $evaluated]
    set runs 0
    set saved_seconds 0.0
    set dropped 0
    set feasible 0
    set feasible_dropped 0
    set moved {}
    set full {}
    set seen {}
    foreach result $evaluated {
        incr runs [llength [dict get $result ran]]
        set score [dict get $result full]
        if {[dict get $score feasible]} {
            incr feasible
            incr feasible_dropped [dict get $result dropped]
        }
        if {[dict get $result dropped]} {
            incr dropped
            foreach corner $corners {
                if {$corner ni [dict get $result ran]} {
                    set saved_seconds [expr {$saved_seconds + [dict get $cost $corner]}]
                }
            }
            lappend moved [expr {[dict get $score F] - [dict get $result screened F]}]
            lappend seen [dict get $result screened]
        } else {
            lappend seen $score
        }
        lappend full $score
    }

    # The best point by the full scores, and by the scores that the search
    # would see, with each dropped point's screen score in place of its own
    set best 0
    set best_seen 0
    for {set index 1} {$index < $count} {incr index} {
        if {[optimise::compare [lindex $full $index] [lindex $full $best]] < 0} {
            set best $index
        }
        if {[optimise::compare [lindex $seen $index] [lindex $seen $best_seen]] < 0} {
            set best_seen $index
        }
    }
    set pairs 0
    set flipped 0
    for {set one 0} {$one < $count} {incr one} {
        for {set other [expr {$one + 1}]} {$other < $count} {incr other} {
            incr pairs
            set before [optimise::compare [lindex $full $one] [lindex $full $other]]
            set after [optimise::compare [lindex $seen $one] [lindex $seen $other]]
            incr flipped [expr {$before != $after}]
        }
    }
    set best_result [lindex $evaluated $best]
    set all [expr {$count * [llength $corners]}]
    return [dict create points $count feasible $feasible dropped $dropped \
        runs $all saved_runs [expr {$all - $runs}] \
        seconds [expr {$count * [dict get $cost evaluation]}] saved_seconds $saved_seconds \
        feasible_dropped $feasible_dropped best [dict get $best_result variables] \
        best_F [dict get $best_result full F] best_dropped [dict get $best_result dropped] \
        best_kept [expr {$best_seen == $best}] \
        flipped [expr {$pairs ? double($flipped) / $pairs : 0.0}] \
        moved_least [expr {[llength $moved] ? [tcl::mathfunc::min {*}$moved] : ""}] \
        moved_median [median $moved] \
        moved_most [expr {[llength $moved] ? [tcl::mathfunc::max {*}$moved] : ""}]]
}

proc ::screen::usage {} {
    puts stderr "usage: tclsh benches/screen.tcl ?--cost CSV? ?--out CSV? ?--points CSV?"
    exit 2
}

proc ::screen::main {arguments} {
    variable root
    global argv
    set options [dict create cost runs/eval-cost.csv out "" points ""]
    foreach {option value} $arguments {
        set key [string trimleft $option -]
        if {![string match --* $option] || ![dict exists $options $key] || $value eq ""} usage
        dict set options $key $value
    }
    set cost [costs [file join $root [dict get $options cost]]]

    # Two screens on each record: the corner that binds most often alone,
    # and every corner in order of how often it binds, each able to drop
    set summaries {}
    set rows {}
    foreach source [sources] {
        dict with source {}
        set scored [scores [table [file join $root $path] $space $base] $base $space]
        lassign [order $scored $space] order counts
        set corners [llength $order]
        foreach {screen depth} [list first 1 ordered [expr {$corners - 1}]] {
            set results [points $scored $base $space $order $depth]
            set summary [summary $results $space [dict get $cost $mode]]
            lappend summaries [list $mode $path $screen [expr {$screen eq "first" ? [lindex $order 0] : $order}] \
                [dict get [lindex $results 0] margin] $counts $summary]
            foreach result $results {
                if {[dict get $result failed]} continue
                set full [dict get $result full]
                set screened [expr {[dict get $result dropped] ? [dict get $result screened] : $full}]
                lappend rows [join [list $mode $screen [evaluate::label [dict get $result variables]] \
                    [expr {[dict get $result binding] eq "" ? "none" : [dict get $result binding]}] \
                    [format %.4f [dict get $result first]] [format %.4f [dict get $full violation]] \
                    [llength [dict get $result ran]] [format %.1f [dict get $full F]] \
                    [format %.1f [dict get $screened F]]] ,]
            }
        }
    }

    set lines {}
    foreach entry $summaries {
        lassign $entry mode path screen order margin counts summary
        dict with summary {}
        set line [list $mode $path $points $feasible]
        foreach corner {tt ss ff sf fs} {
            lappend line [expr {[dict exists $counts $corner] ? [dict get $counts $corner] : 0}]
        }
        lappend line $screen [join $order " "] [format %.4f $margin] $dropped $runs $saved_runs \
            [format %.3f [expr {double($saved_runs) / $runs}]] [format %.0f $seconds] \
            [format %.0f $saved_seconds] [format %.3f [expr {$saved_seconds / $seconds}]] \
            $feasible_dropped [evaluate::label $best] [format %.1f $best_F] $best_dropped $best_kept \
            [format %.3f $flipped] {*}[lmap value [list $moved_least $moved_median $moved_most] {
                expr {$value eq "" ? "" : [format %.1f $value]}
            }]
        lappend lines [join $line ,]
    }
    set header {mode record points feasible binds_tt binds_ss binds_ff binds_sf binds_fs screen order
        margin dropped corner_runs saved_runs saved_share core_s saved_core_s saved_core_share
        feasible_dropped best best_F best_dropped best_kept flipped moved_least moved_median moved_most}
    puts [join $header ,]
    puts [join $lines \n]

    # The label is taken before the files are opened, since opening one empties a tracked file
    set label [spice::commit_label $root]
    set about "Generated by tclsh benches/screen.tcl [join $argv] at $label,\
        from the recorded runs named in each row and the corner times of [dict get $options cost]"
    if {[dict get $options out] ne ""} {
        set channel [open [dict get $options out] w]
        puts $channel "# $about. margin is the first corner's, moved the full F less the screen's F\
            of the dropped points in uW, flipped the share of pairs of points ordered otherwise."
        puts $channel [join $header ,]
        puts $channel [join $lines \n]
        close $channel
    }
    if {[dict get $options points] ne ""} {
        set channel [open [dict get $options points] w]
        puts $channel "# $about. Violations are normalised, violation_first at the first corner alone."
        puts $channel "mode,screen,point,binding,violation_first,violation,corners_run,F,F_seen"
        puts $channel [join $rows \n]
        close $channel
    }
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {screen::main $argv} message]} {
        puts stderr "screen: $message"
        exit 1
    }
}
