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

    # Figures that an evaluation keeps from each corner's run, from the deck
    # and from its post script. Each is stored with its corner, as residual_c_sf.
    variable deck_figures {f_t0 f_t25 f_t100 f_ratio power_uw}
    variable post_figures {count_t0 count_t25 count_t50 count_t75 count_t100 count_step_min
        residual_c resolution_c}

    # Figures that an evaluation prints beside them for the estimated mode's
    # hold against extraction, which the search and its records do not read
    variable hold_figures {bow_k residual_raw_c}
    variable hold_deck_figures {f_t50 f_t75}

    variable modes {schematic estimated extracted}

    # Options of a sizing run that hold a row to a design target, each with
    # the key that carries it in the point
    variable targets {target-ratio target_ratio target-residual target_residual_c
        target-resolution target_resolution_c}

    # Keys of a file of guard bands (benches/guard.tcl --write), which
    # replace the design point's own in one search
    variable guard_keys {guard_ratio guard_residual_c guard_resolution_c guard_step f_ff_max}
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

# Guard bands

proc ::evaluate::read_guards {path} {
    variable guard_keys
    if {![file readable $path]} {
        error "evaluate: can't read the guard bands $path"
    }
    if {[catch {point::pairs [spice::slurp $path] $path} guards]} {
        error "evaluate: $guards"
    }
    foreach key [dict keys $guards] {
        if {$key ni $guard_keys} {
            error "evaluate: $path: unknown key $key"
        }
    }
    foreach key $guard_keys {
        if {![dict exists $guards $key]} {
            error "evaluate: $path has no $key"
        }
        set value [dict get $guards $key]
        if {![spice::number $value]} {
            error "evaluate: $path: $key = '$value' is not a number"
        }
        if {$key eq "f_ff_max" ? $value <= 0 : $value < 0} {
            error "evaluate: $path: $key = $value is [expr {$key eq "f_ff_max" ? "not above 0" : "negative"}]"
        }
    }
    return $guards
}

# The guard bands of one bias in place of the base's, from the file that the
# pattern names once its %s is replaced by the bias
proc ::evaluate::guarded {base pattern bias} {
    if {[string first %s $pattern] < 0} {
        error "evaluate: the guard pattern '$pattern' holds no %s for the bias"
    }
    return [dict merge $base [read_guards [string map [list %s $bias] $pattern]]]
}

# The point that a sizing run scores against: the base with its bias's guard
# bands from the pattern, unless that is empty, and with each target given a
# value, named as the options name them (target-ratio 1.2)
proc ::evaluate::sizing_base {base pattern bias given} {
    variable targets
    if {$pattern ne ""} {
        set base [guarded $base $pattern $bias]
    }
    dict for {option value} $given {
        if {![dict exists $targets $option]} {
            error "evaluate: unknown target $option"
        }
        if {$value ne ""} {
            dict set base [dict get $targets $option] $value
        }
    }
    return $base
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
        full - full_split {
            # Every variable of the starved ring's grid that takes more than
            # one value. full keeps the bias topology, Lc and Ld as the base
            # has them, and full_split sets the split bias.
            return [varied [point::grid split split]]
        }
        full_mixed {
            # The same with the mixed bias's Lc and Ld
            return [varied [point::grid split mixed]]
        }
        wide_split {
            # The widened grid (point::wide_grid), one space for each bias
            return [varied [point::wide_grid split]]
        }
        wide_mixed {
            return [varied [point::wide_grid mixed]]
        }
        ring_grid {
            # Sixty plain rings at fp 1 and S 5, swept once for the proof test
            return [dict create fn {1 2 3 4} Ln {0.5 0.75 1.0 1.25 1.5} Lp {0.15 0.25 0.5}]
        }
        split_grid {
            # Split rings around the carried point, swept once for the proof test
            return [dict create Lh {0.35 0.5 1.0} La {4 5 6 7 8} Lb {1.0 2 4 8}]
        }
        default {
            unknown_space $name
        }
    }
}

proc ::evaluate::varied {grid} {
    return [dict filter $grid script {name values} {
        expr {[llength $values] > 1}
    }]
}

proc ::evaluate::unknown_space {name} {
    error "evaluate: unknown space '$name' (full, full_split, full_mixed, wide_split, wide_mixed, ring_grid or split_grid)"
}

# The space of the full or the widened grid that holds one bias topology.
# The bias is never a variable of a search (design review R21), so each
# topology is searched in a space of its own.
proc ::evaluate::bias_space {bias {grid full}} {
    if {$bias ni [point::biases]} {
        error "evaluate: bias '$bias' is neither [join [point::biases] { nor }]"
    }
    if {$grid ni {full wide}} {
        error "evaluate: grid '$grid' is neither full nor wide"
    }
    return ${grid}_$bias
}

# The bias topology that a space holds, the inverse of bias_space, or ""
# for a space that keeps its base point's bias
proc ::evaluate::space_bias {name} {
    switch -- $name {
        full_split - wide_split {
            return split
        }
        full_mixed - wide_mixed {
            return mixed
        }
        full - ring_grid - split_grid {
            return ""
        }
        default {
            unknown_space $name
        }
    }
}

# The point that a space's variables are set on. The ring grid was recorded
# on plain rings, so its points keep only the design point's keys that no
# grid holds (guard bands, tail energy, speed limit, trim slope).
proc ::evaluate::space_base {name base} {
    switch -- $name {
        full - split_grid {
            return $base
        }
        full_split - wide_split {
            return [dict replace [dict remove $base Lc Ld] bias split]
        }
        full_mixed - wide_mixed {
            # Lc and Ld come from the search's variables
            return [dict replace [dict remove $base Lc Ld] bias mixed]
        }
        ring_grid {
            set sizes [point::sizes]
            set point [dict filter $base script {key value} {expr {$key ni $sizes}}]
            return [dict merge $point [dict create topology plain S 5 fp 1 \
                wn [point::values wn plain] wp [point::values wp plain]]]
        }
        default {
            unknown_space $name
        }
    }
}

# Corners at which a space's constraints are judged. The ring grid was
# recorded at tt, with only f(ff, 0 C) taken from ff.
proc ::evaluate::corners {name} {
    switch -- $name {
        full - full_split - full_mixed - wide_split - wide_mixed - split_grid {
            return {tt ss ff sf fs}
        }
        ring_grid {
            return {tt}
        }
        default {
            unknown_space $name
        }
    }
}

# Corners that an evaluation simulates: the judged ones, and ff for the
# counter's speed limit
proc ::evaluate::simulated {name} {
    set corners [corners $name]
    if {"ff" ni $corners} {
        lappend corners ff
    }
    return $corners
}

# Figures that an evaluation of the space prints, corner by corner
proc ::evaluate::figures {name} {
    variable deck_figures
    variable post_figures
    set names {}
    foreach corner [simulated $name] {
        foreach figure [concat $deck_figures $post_figures] {
            lappend names ${figure}_$corner
        }
    }
    return $names
}

# Cells at the point

proc ::evaluate::schematic_cells {point_file folder} {
    variable root
    set cells [point::ring_cells [point::read $point_file]]
    exec tclsh [file join $root layout netlist.tcl] $point_file [file join $folder cells] 2>@1
    return [lmap cell $cells {file join $folder cells $cell.spice}]
}

# The schematics with each finger's junctions and each net's wiring from
# the fitted model (design/wiring.model), written into the run folder
proc ::evaluate::estimated_cells {point_file folder} {
    variable root
    set failed [catch {
        exec tclsh [file join $root layout estimate.tcl] $point_file [file join $folder cells] 2>@1
    } message]
    if {$failed} {
        error "evaluate: estimated netlists at $point_file failed: $message"
    }
    set point [point::read $point_file]
    return [lmap cell [point::ring_cells $point] {file join $folder cells $cell.spice}]
}

# Draws the leaf cells, the ring and the TSPC load at the point with Magic,
# and extracts them with resistance and capacitance through signoff's own
# extraction, so that every evaluation sees its own wiring as sign-off does.
# The build and schematics entries of [vars] point signoff at the point's own
# layout and schematics.
proc ::evaluate::extracted_cells {point_file folder} {
    variable root
    variable magic_rc
    set rc [file join [spice::pdk_root] $magic_rc]
    set build [file normalize [file join $folder layout]]
    set saved [array get ::env]
    set ::env(POINT) [file normalize $point_file]
    set ::env(BUILD) $build
    set failed [catch {
        set previous [pwd]
        cd $root
        try {
            exec magic -dnull -noconsole -rcfile $rc [file join $root layout build.tcl] < /dev/null 2>@1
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

    # signoff extract checks the layout against the point's own schematics
    set schematics [file normalize [file join $folder cells]]
    exec tclsh [file join $root layout netlist.tcl] $point_file $schematics 2>@1
    set extracted [file join $build extracted]
    set failed [catch {
        set previous [pwd]
        cd $root
        try {
            exec signoff extract [file join signoff sensor.toml] -D build=$build -D schematics=$schematics \
                ring tspc_toggle --out [file join $build signoff] --to $extracted 2>@1
        } finally {
            cd $previous
        }
    } message]
    if {$failed} {
        error "evaluate: extraction at $point_file failed: $message"
    }
    set files [lmap cell {ring tspc_toggle} {file join $extracted $cell.spice}]
    foreach path $files {
        if {![file exists $path]} {
            error "evaluate: signoff extract wrote no $path"
        }
    }
    return $files
}

# One evaluation

# The whole ring bench with its post script at each corner, every corner in
# a run folder of its own, at most `workers` corners at once. Returns the
# figures, named with their corner.
proc ::evaluate::run {point_file folder corners {mode schematic} {workers 1}} {
    variable root
    variable deck_figures
    variable post_figures
    variable hold_figures
    variable hold_deck_figures
    variable modes
    foreach corner $corners {
        if {$corner ni {tt ss ff sf fs}} {
            error "evaluate: unknown corner '$corner'"
        }
    }
    if {$mode ni $modes} {
        error "evaluate: unknown mode '$mode' (schematic, estimated or extracted)"
    }
    file mkdir $folder
    set cells [${mode}_cells $point_file $folder]
    set body [spice::body [file join $root benches ring.sp]]
    set jobs {}
    foreach corner $corners {
        lappend jobs [file join $folder $corner] \
            [spice::compose "ring bench at $corner, $mode cells" $corner 1.8 $cells $body]
    }
    set logs [spice::run_parallel $jobs $workers]

    set figures [dict create]
    foreach corner $corners log $logs {
        set printed [spice::figures $log]
        foreach name [concat $deck_figures $hold_deck_figures] {
            dict set figures ${name}_$corner [spice::figure $printed $name]
        }
        set posted [exec tclsh [file join $root benches ring_post.tcl] \
            [file join $folder $corner run.log] $point_file 2>@1]
        set printed [spice::figures $posted]
        foreach name [concat $post_figures $hold_figures] {
            dict set figures ${name}_$corner [spice::figure $printed $name]
        }
    }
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

    # A sizing run may hold a row to a design target in place of its guarded
    # limit. The residual's guard band is mostly the rounding of the counts.
    foreach {key row figure sense} {
        target_ratio frequency_ratio f_ratio min
        target_residual_c fit_residual residual_c max
        target_resolution_c resolution resolution_c max
    } {
        if {![dict exists $point $key]} continue
        set target [dict get $point $key]
        lassign [dict get $limits $row] - low high
        if {$sense eq "min"} {
            if {![spice::number $target] || $target < $low} {
                error "evaluate: $key $target must be a number of at least the limit $low"
            }
            dict set rows $row [list $figure $target ""]
        } else {
            if {![spice::number $target] || $target <= 0 || $target > $high} {
                error "evaluate: $key $target must be a number above 0 and at most the limit $high"
            }
            dict set rows $row [list $figure "" $target]
        }
    }
    if {![dict exists $point f_ff_max]} {
        error "evaluate: the design point has no f_ff_max"
    }
    dict set rows counter_speed [list f_ff_t0 "" [dict get $point f_ff_max]]
    return $rows
}

# The figures that the constraints and the objective read, each taken at
# its worst judged corner: the least ratio and count step, the largest
# residual, the resolution at tt as its specification row has it, f(ff, 0 C)
# and the power and frequency at tt. Returns the figures and their corners.
proc ::evaluate::worst {figures name} {
    set corners [corners $name]
    set picked [dict create]
    set where [dict create]
    foreach {figure sense judged} [list \
        f_ratio min $corners \
        residual_c max $corners \
        count_step_min min $corners \
        resolution_c max tt \
        power_uw max tt \
        f_t25 max tt] {
        set value ""
        foreach corner $judged {
            set measured [corner_figure $figures ${figure}_$corner]
            if {$value eq "" || ($sense eq "min" ? $measured < $value : $measured > $value)} {
                set value $measured
                dict set where $figure $corner
            }
        }
        dict set picked $figure $value
    }
    dict set picked f_ff_t0 [corner_figure $figures f_t0_ff]
    dict set where f_ff_t0 ff
    return [dict create figures $picked corners $where]
}

proc ::evaluate::corner_figure {figures key} {
    if {![dict exists $figures $key]} {
        error "evaluate: no figure $key"
    }
    set value [dict get $figures $key]
    if {![spice::number $value]} {
        error "evaluate: $key = '$value' is not a number"
    }
    return $value
}

# Conversion power at tt: ring power at 25 C plus the counter's energy per
# ring cycle times the ring frequency. The ring's power is the bench's Vdd,
# which feeds the stages, the output buffer and both bias branches (the ring
# cell passes its vdd to ring_buffer and ring_bias), and not the TSPC load.
proc ::evaluate::score {figures point name} {
    if {[dict size $figures] == 0} {
        return [dict create F Inf feasible 0 violation Inf figures {}]
    }
    if {![dict exists $point etail_fj]} {
        error "evaluate: the design point has no etail_fj"
    }
    set worst [worst $figures $name]
    set judged [dict get $worst figures]
    set conversion [expr {[dict get $judged power_uw]
        + [dict get $point etail_fj] * 1e-15 * [dict get $judged f_t25] * 1e6}]
    set rows [constraints $point]
    set scored [optimise::score [dict replace $judged power_uw $conversion] $rows]

    # The figures stay as measured, with the estimate beside them
    dict set scored figures [dict replace $figures conversion_uw $conversion]
    dict set scored worst $judged
    set corners [dict get $worst corners]
    dict set scored corners $corners
    dict set scored broken_at [concat {*}[lmap row [dict get $scored broken] {
        list $row [dict get $corners [lindex [dict get $rows $row] 0]]
    }]]
    return $scored
}

# Record of a sizing run
#
# One row a point, in the order of evaluation: the variables, the
# generator's state when its batch was asked for, F, feasible, the
# conversion power and every figure, "failed" where the run gave none.

proc ::evaluate::record_columns {name} {
    return [concat [dict keys [space $name]] state F feasible conversion_uw [figures $name]]
}

proc ::evaluate::record_rows {name points results state} {
    set rows {}
    foreach variables $points result $results {
        set figures [dict get $result figures]
        set row [concat [dict values $variables] $state [dict get $result F] [dict get $result feasible]]
        foreach column [concat conversion_uw [figures $name]] {
            lappend row [expr {[dict exists $figures $column] ? [dict get $figures $column] : "failed"}]
        }
        lappend rows [join $row ,]
    }
    return $rows
}

# The settings of a sizing record, as its "# search" line gives them. A
# record without one fails, with what it is needed for after the reason.
proc ::evaluate::record_settings {path {needed ""}} {
    if {![file readable $path]} {
        error "can't read the record $path"
    }
    foreach line [split [spice::slurp $path] \n] {
        if {[string match "# search *" $line]} {
            return [string range $line 9 end]
        }
    }
    error "$path has no settings line$needed"
}

# The record read back for a resumed search, as {point result state} in the
# order of evaluation. Each point is scored again from its figures against
# base, and a recorded F or verdict that the figures do not give again stops
# the resume, since the scoring or the design point has changed since.
proc ::evaluate::read_record {path name base} {
    if {![file readable $path]} {
        error "evaluate: can't read the record $path"
    }
    set lines [split [string trim [spice::slurp $path]] \n]
    set lines [lsearch -all -inline -not -glob $lines "#*"]
    set columns [record_columns $name]
    if {[lindex $lines 0] ne [join $columns ,]} {
        error "evaluate: $path does not have the columns of a record of the space $name"
    }
    set variables [dict keys [space $name]]
    set base [space_base $name $base]
    set entries {}
    foreach line [lrange $lines 1 end] {
        set cells [split $line ,]
        if {[llength $cells] != [llength $columns]} {
            error "evaluate: $path has a row of [llength $cells] fields, not [llength $columns]: $line"
        }
        set point [dict create]
        set figures [dict create]
        foreach column $columns value $cells {
            if {$column in $variables} {
                dict set point $column $value
            } elseif {$column eq "state"} {
                if {![string is entier -strict $value]} {
                    error "evaluate: $path: state = '$value' is not a whole number"
                }
                set state $value
            } elseif {$column eq "F"} {
                if {$value ne "Inf" && ![calibrate::real $value]} {
                    error "evaluate: $path: F = '$value' is not a number"
                }
                set recorded $value
            } elseif {$column eq "feasible"} {
                set feasible $value
            } elseif {$column ne "conversion_uw" && $value ne "failed"} {
                if {![calibrate::real $value]} {
                    error "evaluate: $path: $column = '$value' is not a number"
                }
                dict set figures $column $value
            }
        }
        set result [score $figures [point $base $point] $name]
        set again [dict get $result F]
        if {($again == Inf) != ($recorded eq "Inf")
                || ($again != Inf && abs($again - $recorded) > 1e-9 * max(1.0, abs($recorded)))
                || [dict get $result feasible] ne $feasible} {
            error "evaluate: $path holds F $recorded ($feasible) at [optimise::describe $point], and its figures give $again ([dict get $result feasible])"
        }
        dict set result point $point
        lappend entries [list $point $result $state]
    }
    return $entries
}

# Evaluator for optimise::search: runs the points of a space through the
# pool, one child process a point, each in its own folder. A point that
# fails is stored as infeasible with F = Inf.
proc ::evaluate::batch {name base folder mode workers corner_workers points} {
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
            evaluate $point_file $run --mode $mode --space $name --jobs $corner_workers]
        lappend labels $label
    }
    set results {}
    foreach outcome [pool::run $commands $workers] variables $points label $labels {
        lassign $outcome status output
        set figures {}
        if {$status == 0 && ![catch {read_figures $output $name} read]} {
            set figures $read
        } else {
            set message [lindex [split [string trim $output] \n] end]
            puts stderr "evaluate: $label failed: $message"
        }
        set result [score $figures [point $base $variables] $name]
        dict set result point $variables
        lappend results $result
    }
    return $results
}

proc ::evaluate::read_figures {output space} {
    set printed [spice::figures $output]
    set result [dict create]
    foreach name [figures $space] {
        dict set result $name [spice::figure $printed $name]
    }
    return $result
}
