# Ring evaluation at one design point, for the optimiser and the sweep
package require Tcl 8.6
package require dawnring::point
package require dawnring::spice
package require dawnring::calibrate
package require dawnring::optimise
package require dawnring::pool
package provide dawnring::evaluate 1.0

namespace eval ::evaluate {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable magic_rc sky130A/libs.tech/magic/sky130A.magicrc

    # Figures that one evaluation prints
    variable figures {f_t0 f_t25 f_t100 f_ratio power_uw count_t0 count_t100
        count_step_min residual_c resolution_c f_ff_t0}
}

# Design points

# The full point: the fixed keys of the design point with the variables set
proc ::evaluate::point {base variables} {
    set point $base
    dict for {name value} $variables {
        dict set point $name $value
    }
    return $point
}

proc ::evaluate::write_point {path point} {
    set channel [open $path w]
    puts $channel "# Evaluation point, written by the optimiser"
    dict for {name value} $point {
        puts $channel "$name $value"
    }
    close $channel
    return $path
}

# Folder name of a point, such as fn3_Ln1.25_Lp0.15
proc ::evaluate::label {variables} {
    set parts {}
    dict for {name value} $variables {
        lappend parts $name$value
    }
    return [join $parts _]
}

# Spaces

proc ::evaluate::space {name} {
    switch -- $name {
        full {
            # Every variable of the split grid that takes more than one value
            return [dict filter [point::grid split] script {name values} {
                expr {[llength $values] > 1}
            }]
        }
        ring_grid {
            # Sixty plain rings at fp 1 and S 5, swept once for the proof test
            return [dict create fn {1 2 3 4} Ln {0.5 0.75 1.0 1.25 1.5} Lp {0.15 0.25 0.5}]
        }
        default {
            error "evaluate: unknown space '$name' (full or ring_grid)"
        }
    }
}

# The point that a space's variables are set on. The ring grid was recorded
# on plain rings, so its points keep only the design point's keys that no
# grid holds (guard bands, tail energy, speed limit, trim slope).
proc ::evaluate::space_base {name base} {
    switch -- $name {
        full {
            return $base
        }
        ring_grid {
            set sizes [concat topology {*}[lmap topology [point::topologies] {point::keys $topology}]]
            set point [dict filter $base script {key value} {expr {$key ni $sizes}}]
            return [dict merge $point [dict create topology plain S 5 fp 1 \
                wn [point::values wn plain] wp [point::values wp plain]]]
        }
        default {
            error "evaluate: unknown space '$name' (full or ring_grid)"
        }
    }
}

# Cells at the point

proc ::evaluate::schematic_cells {point_file folder} {
    variable root
    set cells [point::ring_cells [point::read $point_file]]
    exec tclsh [file join $root layout netlist.tcl] $point_file [file join $folder cells] 2>@1
    return [lmap cell $cells {file join $folder cells $cell.spice}]
}

# Draws the leaf cells, the ring and the TSPC load at the point and
# extracts them with Magic, so every evaluation sees its own wiring and junctions
proc ::evaluate::extracted_cells {point_file folder} {
    variable root
    variable magic_rc
    set rc [file join [spice::pdk_root] $magic_rc]
    set build [file join $folder layout]
    set saved [array get ::env]
    set ::env(POINT) [file normalize $point_file]
    set ::env(BUILD) [file normalize $build]
    set failed [catch {
        set previous [pwd]
        cd $root
        try {
            exec magic -dnull -noconsole -rcfile $rc [file join $root layout build.tcl] < /dev/null 2>@1
            exec magic -dnull -noconsole -rcfile $rc [file join $root layout extract.tcl] < /dev/null 2>@1
        } finally {
            cd $previous
        }
    } message]
    array unset ::env POINT
    array unset ::env BUILD
    array set ::env $saved
    if {$failed} {
        error "evaluate: layout at $point_file failed: $message"
    }
    set files [lmap cell {ring tspc_toggle} {file join $build extracted $cell.spice}]
    foreach path $files {
        if {![file exists $path]} {
            error "evaluate: Magic wrote no $path"
        }
    }
    return $files
}

# One evaluation

# The ring bench at tt over temperature with its post script, and the ring
# at ff and 0 C for the counter's speed limit. Returns the figures.
proc ::evaluate::run {point_file folder {mode schematic}} {
    variable root
    file mkdir $folder
    switch -- $mode {
        schematic {set cells [schematic_cells $point_file $folder]}
        extracted {set cells [extracted_cells $point_file $folder]}
        default {error "evaluate: unknown mode '$mode' (schematic or extracted)"}
    }
    set body [spice::body [file join $root benches ring.sp]]

    set deck [spice::compose "ring bench at tt, $mode cells" tt 1.8 $cells $body]
    set log [spice::run [file join $folder tt] $deck]
    set figures [dict create]
    foreach name {f_t0 f_t25 f_t100 f_ratio power_uw} {
        dict set figures $name [spice::figure [spice::figures $log] $name]
    }
    set posted [exec tclsh [file join $root benches ring_post.tcl] \
        [file join $folder tt run.log] $point_file 2>@1]
    foreach name {count_t0 count_t100 count_step_min residual_c resolution_c} {
        dict set figures $name [spice::figure [spice::figures $posted] $name]
    }

    # Only the 0 C pass of the same bench
    set changes {
        "foreach t 0 25 50 75 100 25" "foreach t 0"
        "let f_ratio = f_t0 / f_t100" "let f_ratio = 0"
    }
    foreach {line -} $changes {
        if {[string first $line $body] < 0} {
            error "evaluate: benches/ring.sp has no line '$line'"
        }
    }
    set cold [string map $changes $body]
    set deck [spice::compose "ring at ff and 0 C, $mode cells" ff 1.8 $cells $cold]
    set log [spice::run [file join $folder ff] $deck]
    dict set figures f_ff_t0 [spice::figure [spice::figures $log] f_t0]
    return $figures
}

# Objective

# Constraints of the optimiser: the specification's limits from the locked
# file, narrowed by the guard bands in the design point, plus the counter's
# speed limit
proc ::evaluate::constraints {point} {
    variable root
    set limits [calibrate::spec_limits [file join $root signoff sensor.limits.toml]]
    set rows [dict create]
    foreach {row figure guard sense} {
        frequency_ratio f_ratio guard_ratio min
        fit_residual residual_c guard_residual_c max
        resolution resolution_c guard_resolution_c max
        count_falls count_step_min guard_step min
    } {
        if {![dict exists $limits $row]} {
            error "evaluate: the limits have no row $row"
        }
        if {![dict exists $point $guard]} {
            error "evaluate: the design point has no $guard"
        }
        lassign [dict get $limits $row] - low high
        set band [dict get $point $guard]
        if {$sense eq "min"} {
            dict set rows $row [list $figure [expr {$low + $band}] ""]
        } else {
            dict set rows $row [list $figure "" [expr {$high - $band}]]
        }
    }
    if {![dict exists $point f_ff_max]} {
        error "evaluate: the design point has no f_ff_max"
    }
    dict set rows counter_speed [list f_ff_t0 "" [dict get $point f_ff_max]]
    return $rows
}

# Conversion power at tt: ring power at 25 C plus the counter's energy per
# ring cycle times the ring frequency
proc ::evaluate::score {figures point} {
    if {[dict size $figures] == 0} {
        return [dict create F Inf feasible 0 violation Inf figures {}]
    }
    if {![dict exists $point etail_fj]} {
        error "evaluate: the design point has no etail_fj"
    }
    set conversion [expr {[dict get $figures power_uw]
        + [dict get $point etail_fj] * 1e-15 * [dict get $figures f_t25] * 1e6}]
    set scored [optimise::score [dict replace $figures power_uw $conversion] [constraints $point]]

    # The figures stay as measured, with the estimate beside them
    dict set scored figures [dict replace $figures conversion_uw $conversion]
    return $scored
}

# Evaluator for optimise::search: runs the points through the pool, one
# child process a point, each in its own folder. A point that fails is
# stored as infeasible with F = Inf.
proc ::evaluate::batch {base folder mode workers points} {
    variable root
    set commands {}
    set labels {}
    foreach variables $points {
        set label [label $variables]
        set run [file join $folder $label]
        file delete -force $run
        file mkdir $run
        set point_file [write_point [file join $run sensor.point] [point $base $variables]]
        lappend commands [list [info nameofexecutable] [file join $root bin dawnring] \
            evaluate $point_file $run --mode $mode]
        lappend labels $label
    }
    set results {}
    foreach outcome [pool::run $commands $workers] variables $points label $labels {
        lassign $outcome status output
        set figures {}
        if {$status == 0 && ![catch {read_figures $output} read]} {
            set figures $read
        } else {
            set message [lindex [split [string trim $output] \n] end]
            puts stderr "evaluate: $label failed: $message"
        }
        set result [score $figures [point $base $variables]]
        dict set result point $variables
        lappend results $result
    }
    return $results
}

proc ::evaluate::read_figures {output} {
    variable figures
    set printed [spice::figures $output]
    set result [dict create]
    foreach name $figures {
        dict set result $name [spice::figure $printed $name]
    }
    return $result
}
