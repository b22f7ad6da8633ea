#!/usr/bin/env tclsh
# Best points of sizing records against the design target, or failing that the guarded limits

set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root lib]
package require dawnring::point
package require dawnring::spice
package require dawnring::optimise
package require dawnring::evaluate

set picked 5

proc usage {} {
    puts stderr "usage: study_pick.tcl RECORD... ?--target-ratio R? ?--target-residual C? ?--target-resolution C? ?--guards PATTERN?"
    exit 2
}

# Settings of a record from its "# search" line, which must name the space
proc record_settings {path} {
    set settings [evaluate::record_settings $path]
    if {[catch {dict size $settings}] || ![dict exists $settings space]} {
        error "$path: the settings line is not a list of names and values with the space"
    }
    return $settings
}

proc bias_of {space design} {
    set bias [evaluate::space_bias $space]
    return [expr {$bias eq "" ? [dict get $design bias] : $bias}]
}

proc targets_text {targets} {
    set parts {}
    foreach {option text unit} {target-ratio "ratio at least" "" target-residual "residual at most" " C"
            target-resolution "resolution at most" " C per count"} {
        if {[dict exists $targets $option]} {
            lappend parts "$text [dict get $targets $option]$unit"
        }
    }
    return [join $parts ", "]
}

# The worst figure of each constrained row, with its corner
proc binding {result} {
    set worst [dict get $result worst]
    set corners [dict get $result corners]
    set parts {}
    foreach {figure text format scale} {f_ratio ratio %.4g 1 residual_c residual "%.4g C" 1
            resolution_c resolution "%.4g C per count" 1 count_step_min "count step" %g 1
            f_ff_t0 "f(0 C)" "%.4g GHz" 1e9} {
        set value [expr {[dict get $worst $figure] / $scale}]
        lappend parts "$text [format $format $value] at [dict get $corners $figure]"
    }
    return [join $parts ", "]
}

# How far each target row's worst figure is from its target
proc distances {result targets} {
    set worst [dict get $result worst]
    set corners [dict get $result corners]
    set lines {}
    foreach {option figure text sense} {target-ratio f_ratio ratio min target-residual residual_c residual max
            target-resolution resolution_c resolution max} {
        if {![dict exists $targets $option]} continue
        set target [dict get $targets $option]
        set value [dict get $worst $figure]
        set gap [expr {$sense eq "min" ? $target - $value : $value - $target}]
        set verdict [expr {$gap > 0 ? [format "%.4g %s" $gap [expr {$sense eq "min" ? "short" : "over"}]] : "met"}]
        lappend lines [format "%s %.4g at %s against %s: %s" $text $value [dict get $corners $figure] $target $verdict]
    }
    return $lines
}

proc show {entries {scoring target}} {
    set number 0
    foreach entry $entries {
        set result [dict get $entry $scoring]
        puts [format "  %d. %s bias, F %.1f uW: %s" [incr number] [dict get $entry bias] [dict get $result F] \
            [optimise::describe [dict get $entry point]]]
        puts "     [binding $result]"
        if {$scoring eq "bare"} {
            set broken [lmap {row corner} [dict get $result broken_at] {string cat "$row at $corner"}]
            puts "     specification's limits: [expr {[llength $broken] ? "missed, [join $broken {, }]" : "met"}]"
        }
        if {$scoring ne "target"} {
            foreach line [distances $result [dict get $entry targets]] {
                puts "     $line"
            }
        }
    }
}

# Every point under one scoring, those that meet it first, then the least F
proc nearest {scoring entries} {
    return [lsort -command [list apply {{scoring a b} {
        optimise::compare [dict get $a $scoring] [dict get $b $scoring]
    }} $scoring] $entries]
}

# The specification's limits with every guard band at zero. The speed limit
# f_ff_max stays the guard file's, since it is the counter's ceiling and not
# a band of a row.
proc unguarded {base} {
    foreach band {guard_ratio guard_residual_c guard_resolution_c guard_step} {
        dict set base $band 0
    }
    return $base
}

# The points that meet one scoring, least F first
proc by_F {scoring entries} {
    set met [lmap entry $entries {
        if {![dict get $entry $scoring feasible]} continue
        list [dict get $entry $scoring F] $entry
    }]
    return [lmap item [lsort -real -index 0 $met] {lindex $item 1}]
}

proc main {arguments} {
    global root picked
    set records {}
    set given [dict create]
    set guards ""
    while {[llength $arguments]} {
        set arguments [lassign $arguments argument]
        if {![string match --* $argument]} {
            lappend records $argument
            continue
        }
        set arguments [lassign $arguments value]
        set option [string range $argument 2 end]
        if {$value eq "" || ($option ni [dict keys $evaluate::targets] && $option ne "guards")} {
            usage
        }
        if {$option eq "guards"} {
            set guards $value
        } else {
            dict set given $option $value
        }
    }
    if {[llength $records] == 0} {
        usage
    }
    set design [point::read [file join $root design sensor.point]]

    # Each record is read back against its own settings, which checks every
    # row's F and verdict, and then scored twice: against the design target
    # and against the guarded limits. The study's targets and guard bands
    # are those given, or else the record's own.
    set entries {}
    set heads {}
    foreach path $records {
        set settings [record_settings $path]
        set space [dict get $settings space]
        set bias [bias_of $space $design]
        set own_guards [expr {[dict exists $settings guards] ? [dict get $settings guards] : ""}]
        set own_targets [dict filter $settings script {option value} {
            expr {$option in [dict keys $evaluate::targets] && $value ne ""}
        }]
        set base [evaluate::space_base $space $design]
        set kept [evaluate::read_record $path $space [evaluate::sizing_base $base $own_guards $bias $own_targets]]

        set targets [dict merge $own_targets $given]
        if {[dict size $targets] == 0} {
            error "$path: no design target, from its settings or given"
        }
        set study_guards [expr {$guards ne "" ? $guards : $own_guards}]
        set guarded [evaluate::sizing_base $base $study_guards $bias {}]
        set targeted [evaluate::sizing_base $base $study_guards $bias $targets]
        evaluate::constraints $targeted
        lappend heads "$path: $bias bias, [llength $kept] points, guard bands from\
            [expr {$study_guards eq "" ? "the design point" : [string map [list %s $bias] $study_guards]}],\
            target [targets_text $targets]"

        foreach entry $kept {
            lassign $entry point result
            set figures [dict get $result figures]
            lappend entries [dict create bias $bias point $point targets $targets \
                target [evaluate::score $figures [evaluate::point $targeted $point] $space] \
                limits [evaluate::score $figures [evaluate::point $guarded $point] $space] \
                bare [evaluate::score $figures [evaluate::point [unguarded $guarded] $point] $space]]
        }
    }

    puts [join $heads \n]
    set meeting [by_F target $entries]
    set limited [by_F limits $entries]
    puts "[llength $meeting] of [llength $entries] points meet the design target, [llength $limited] the guarded limits"
    if {[llength $meeting]} {
        puts "Best by F meeting the design target:"
        show [lrange $meeting 0 $picked-1]
        return
    }
    if {[llength $limited]} {
        puts "No point meets the design target. Best by F meeting the guarded limits:"
        show [lrange $limited 0 $picked-1] limits
    } else {
        # The specification's limits alone, which the extracted ring's
        # mismatch samples then check in place of the guard bands
        set bare [by_F bare $entries]
        puts "No point meets the design target or the guarded limits.\
            [llength $bare] of [llength $entries] meet the specification's limits without guard bands."
        puts "Nearest by F against the specification's limits without guard bands, those meeting them first:"
        show [lrange [nearest bare [lmap entry $entries {
            if {[dict get $entry bare F] == Inf} continue
            set entry
        }]] 0 $picked-1] bare
    }

    # The best of all points against the target: a feasible point first, then the least F
    set best [lindex [lsort -command {apply {{a b} {
        optimise::compare [dict get $a target] [dict get $b target]
    }}} $entries] 0]
    if {$best eq "" || [dict get $best target F] == Inf} {
        puts "No point has figures."
        return
    }
    puts [format "Best of all points against the design target: %s bias, F %.1f uW: %s" \
        [dict get $best bias] [dict get $best target F] [optimise::describe [dict get $best point]]]
    foreach line [distances [dict get $best target] [dict get $best targets]] {
        puts "  $line"
    }
}

if {[catch {main $argv} message]} {
    puts stderr "study_pick: $message"
    exit 1
}
