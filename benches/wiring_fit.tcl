#!/usr/bin/env tclsh
# Fits the wiring model of the estimated mode to the RC extraction at the design point
# Usage: tclsh benches/wiring_fit.tcl ?--out MODEL? ?--corners CSV?

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root layout estimate.tcl]
source [file join $root benches wiring.tcl]
package require dawnring::spice
package require dawnring::calibrate

namespace eval ::fit {
    variable folder [file join $::root build wiring_fit]
}

# Wiring capacitance of every net of a cell's extraction in fF, caps to any
# other net included, with the NET__* pieces joined
proc ::fit::net_capacitances {text} {
    set totals [dict create]
    foreach line [split $text \n] {
        set fields [regexp -all -inline {\S+} $line]
        if {![string match -nocase c* [lindex $fields 0]]} continue
        set value [lindex $fields 3]
        if {![spice::number $value]} {
            error "fit: [lindex $fields 0] has value '$value'"
        }
        foreach node [lrange $fields 1 2] {
            set net [wiring::net $node]
            dict set totals $net [expr {([dict exists $totals $net] ? [dict get $totals $net] : 0.0) + $value * 1e15}]
        }
    }
    return $totals
}

# Least squares of rows {{x1 x2 ...} y}, by the normal equations
proc ::fit::least_squares {rows} {
    set size [llength [lindex $rows 0 0]]
    for {set i 0} {$i < $size} {incr i} {
        for {set j 0} {$j <= $size} {incr j} {
            set a($i,$j) 0.0
        }
    }
    foreach row $rows {
        lassign $row xs y
        for {set i 0} {$i < $size} {incr i} {
            for {set j 0} {$j < $size} {incr j} {
                set a($i,$j) [expr {$a($i,$j) + [lindex $xs $i] * [lindex $xs $j]}]
            }
            set a($i,$size) [expr {$a($i,$size) + [lindex $xs $i] * $y}]
        }
    }

    # Gauss-Jordan with partial pivoting
    for {set column 0} {$column < $size} {incr column} {
        set pivot $column
        for {set i $column} {$i < $size} {incr i} {
            if {abs($a($i,$column)) > abs($a($pivot,$column))} {
                set pivot $i
            }
        }
        if {abs($a($pivot,$column)) < 1e-12} {
            error "fit: the lengths leave coefficient $column undetermined"
        }
        for {set j 0} {$j <= $size} {incr j} {
            set swap $a($column,$j)
            set a($column,$j) $a($pivot,$j)
            set a($pivot,$j) $swap
        }
        for {set i 0} {$i < $size} {incr i} {
            if {$i == $column} continue
            set factor [expr {$a($i,$column) / $a($column,$column)}]
            for {set j $column} {$j <= $size} {incr j} {
                set a($i,$j) [expr {$a($i,$j) - $factor * $a($column,$j)}]
            }
        }
    }
    return [lmap i [lsearch -all [lrepeat $size x] x] {expr {$a($i,$size) / $a($i,$i)}}]
}

# Per-micron coefficients of poly, li and metal1 from the four stage cells
# ring_inv_f1 to f4, which differ in their switch fingers only: the input
# net's gate bus, the output's metal1 track and li straps, and the foot bar
proc ::fit::stage_coefficients {point leaves} {
    set rows {}
    foreach switches {1 2 3 4} {
        set lengths [estimate::lengths [dict replace $point fn $switches]]
        set measured [dict get $leaves $switches]
        set stage [dict get $lengths s2]
        set foot [dict get $lengths foot]
        # Unknowns: poly li metal1 crossing, then the intercepts of a, y and foot
        lappend rows [list [list [dict get $stage poly] 0 0 0 1 0 0] [dict get $measured a]]
        lappend rows [list [list 0 [dict get $stage li] [dict get $stage metal1] [dict get $stage crossing] 0 1 0] \
            [dict get $measured y]]
        lappend rows [list [list 0 [dict get $foot li] [dict get $foot metal1] [dict get $foot crossing] 0 0 1] \
            [dict get $measured foot]]
    }
    lassign [least_squares $rows] poly li metal1 crossing
    return [dict create poly $poly li $li metal1 $metal1 crossing $crossing]
}

proc ::fit::fixed_part {coefficients wire} {
    set total 0.0
    foreach layer $::estimate::layers {
        set total [expr {$total + [dict get $coefficients $layer] * [dict get $wire $layer]}]
    }
    return [expr {$total + [dict get $coefficients crossing] * [dict get $wire crossing]}]
}

# Metal2 from the middle node, which differs from a stage output only by
# its climb between the rows, then each kind's fixed term as the mean of
# what its nets carry beyond their lengths
proc ::fit::ring_terms {coefficients lengths measured} {
    set outputs {}
    dict for {net wire} $lengths {
        if {[dict get $wire kind] eq "stage_output"} {
            lappend outputs $net
        }
        if {[dict get $wire kind] eq "middle"} {
            set middle $net
        }
    }
    set stage [dict get $lengths [lindex $outputs 0]]
    set climbed [dict get $lengths $middle]
    set mean [expr {[tcl::mathop::+ {*}[lmap net $outputs {dict get $measured $net}]] / double([llength $outputs])}]
    set partial [dict replace $coefficients metal2 0.0]
    set metal2 [expr {(([dict get $measured $middle] - [fixed_part $partial $climbed])
        - ($mean - [fixed_part $partial $stage])) / ([dict get $climbed metal2] - [dict get $stage metal2])}]
    dict set coefficients metal2 $metal2

    set sums [dict create]
    dict for {net wire} $lengths {
        set value [expr {[dict get $measured $net] - [fixed_part $coefficients $wire]}]
        dict lappend sums [dict get $wire kind] $value
    }
    set terms [dict create]
    dict for {kind values} $sums {
        dict set terms $kind [expr {[tcl::mathop::+ {*}$values] / double([llength $values])}]
    }
    return [dict merge $coefficients $terms]
}

# Ring nets as the lengths name them: foot and head are each stage's, averaged
proc ::fit::ring_measured {text stages} {
    set totals [net_capacitances $text]
    set measured [dict create]
    dict for {net value} $totals {
        if {[regexp {^xinv\d+_(foot|head)$} $net -> node]} {
            dict lappend bars $node $value
        } else {
            dict set measured $net $value
        }
    }
    foreach node {foot head} {
        if {![info exists bars] || ![dict exists $bars $node] || [llength [dict get $bars $node]] != $stages - 1} {
            error "fit: the extraction has no $node net in every stage"
        }
        set values [dict get $bars $node]
        dict set measured $node [expr {[tcl::mathop::+ {*}$values] / double([llength $values])}]
    }
    return $measured
}

# Every coefficient and fixed term but the scale, from the extractions in a folder
proc ::fit::terms {point extracted} {
    set leaves [dict create]
    foreach switches {1 2 3 4} {
        set path [file join $extracted ring_inv_f$switches.spice]
        dict set leaves $switches [net_capacitances [spice::slurp $path]]
    }
    set coefficients [stage_coefficients $point $leaves]
    set ring_path [file join $extracted ring.spice]
    set measured [ring_measured [spice::slurp $ring_path] [dict get $point S]]
    return [ring_terms $coefficients [estimate::lengths $point] $measured]
}

proc ::fit::write_model {path model header} {
    set channel [open $path w]
    puts -nonewline $channel $header
    foreach key [concat scale $::estimate::layers $::estimate::kinds] {
        puts $channel [format "%s %.5g" $key [dict get $model $key]]
    }
    close $channel
}

# f(0 C) at tt of the ring bench on estimated netlists with the given model
proc ::fit::estimated_f0 {point_file model_path run} {
    set cells [estimate::main $point_file [file join $run cells] $model_path]
    set body [spice::body [file join $::root benches ring.sp]]
    set deck [spice::compose "ring bench at tt, estimated cells" tt 1.8 $cells $body]
    return [spice::figure [spice::figures [spice::run $run $deck]] f_t0]
}

proc ::fit::target_f0 {path} {
    set channel [open $path]
    set lines [split [read $channel] \n]
    close $channel
    set header [split [lindex $lines 1] ,]
    foreach line [lrange $lines 2 end] {
        set fields [split $line ,]
        if {[lindex $fields 0] eq "tt"} {
            set column [lsearch -exact $header f_t0]
            set value [lindex $fields $column]
            if {$column < 0 || ![spice::number $value]} {
                error "fit: $path has no f_t0 at tt"
            }
            return $value
        }
    }
    error "fit: $path has no tt row"
}

proc ::fit::main {arguments} {
    variable folder
    global root
    set out [file join $root design wiring.model]
    set corners_file [file join $root runs ring-corners.csv]
    while {[llength $arguments]} {
        set arguments [lassign $arguments option value]
        switch -- $option {
            --out {set out $value}
            --corners {set corners_file $value}
            default {error "usage: tclsh benches/wiring_fit.tcl ?--out MODEL? ?--corners CSV?"}
        }
    }
    set point_file [file join $root design sensor.point]
    set point [point::read $point_file]
    file delete -force $folder
    file mkdir $folder

    # The drawing at the point, the ring and the four stage cells extracted with RC
    set previous [pwd]
    cd $root
    try {
        exec make build >@stdout 2>@stderr
        exec signoff extract signoff/sensor.toml ring ring_inv_f1 ring_inv_f2 ring_inv_f3 ring_inv_f4 \
            --out [file join $folder signoff] --to [file join $folder extracted] >@stdout 2>@stderr
    } finally {
        cd $previous
    }
    set model [terms $point [file join $folder extracted]]

    # The scale, by the secant method on f(0 C) at tt
    set target [target_f0 $corners_file]
    set trial [file join $folder trial.model]
    set scales {}
    set errors {}
    foreach scale {1.0 1.25 - - - - - -} {
        if {$scale eq "-"} {
            lassign [lrange $scales end-1 end] s0 s1
            lassign [lrange $errors end-1 end] e0 e1
            if {$e1 == $e0} {
                error "fit: f(0 C) does not move with the scale"
            }
            set scale [expr {$s1 - $e1 * ($s1 - $s0) / ($e1 - $e0)}]
        }
        write_model $trial [dict replace $model scale $scale] "# Trial of benches/wiring_fit.tcl\n"
        set f0 [estimated_f0 $point_file $trial [file join $folder scale[llength $scales]]]
        lappend scales $scale
        lappend errors [expr {$f0 / $target - 1.0}]
        puts [format "scale %.5f: f(0 C) %.4f MHz, %+.4f %%" $scale [expr {$f0 / 1e6}] [expr {100 * [lindex $errors end]}]]
        if {[llength $scales] > 1 && abs([lindex $errors end]) < 2e-4} break
    }
    if {abs([lindex $errors end]) >= 2e-4} {
        error "fit: the scale did not settle within 0.02 % of f(0 C) in [llength $scales] runs"
    }
    dict set model scale [lindex $scales end]

    set label [spice::commit_label $root]
    set header "# Generated by tclsh benches/wiring_fit.tcl at $label: the wiring model of the estimated mode.\n"
    append header "# Fitted to signoff extract signoff/sensor.toml ring ring_inv_f1 .. ring_inv_f4 (RC) at design/sensor.point:\n"
    append header "# poly, li and metal1 in fF/um from the four stage cells, metal2 from the ring's middle node against its\n"
    append header "# stage outputs, each kind's fixed term in fF from the ring's nets, and the scale on f(0 C) at tt in\n"
    append header "# [file tail $corners_file] ([format %.4f [expr {$target / 1e6}]] MHz).\n"
    write_model $out $model $header
    puts "wrote $out"
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {fit::main $argv} message]} {
        puts stderr "wiring_fit: $message"
        exit 1
    }
}
