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

# Every capacitor of a cell's extraction as {net net fF}, with the NET__*
# pieces joined into their nets
proc ::fit::capacitors {text} {
    set capacitors {}
    foreach line [split $text \n] {
        set fields [regexp -all -inline {\S+} $line]
        if {![string match -nocase c* [lindex $fields 0]]} continue
        set value [lindex $fields 3]
        if {![spice::number $value]} {
            error "fit: [lindex $fields 0] has value '$value'"
        }
        lappend capacitors [list [wiring::net [lindex $fields 1]] [wiring::net [lindex $fields 2]] \
            [expr {$value * 1e15}]]
    }
    return $capacitors
}

# Wiring capacitance of every net of a cell's extraction in fF, caps to any
# other net included
proc ::fit::net_capacitances {text} {
    set totals [dict create]
    foreach capacitor [capacitors $text] {
        lassign $capacitor first second farads
        foreach net [list $first $second] {
            dict set totals $net [expr {([dict exists $totals $net] ? [dict get $totals $net] : 0.0) + $farads}]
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

# Resistances

# The resistors of an extraction as {from to ohms}, and each device's
# drain, gate and source node with its type (n or p), from the lines of a
# flattened cell
proc ::fit::network {text} {
    set resistors {}
    set devices {}
    foreach line [split $text \n] {
        set fields [regexp -all -inline {\S+} $line]
        set first [lindex $fields 0]
        if {[string match -nocase r* $first] && [llength $fields] >= 4} {
            set value [lindex $fields 3]
            if {![spice::number $value]} {
                error "fit: $first has value '$value'"
            }
            lappend resistors [list [lindex $fields 1] [lindex $fields 2] [expr {double($value)}]]
        } elseif {[string match -nocase x* $first] && [string match sky130_fd_pr__*fet* [lindex $fields 5]]} {
            lassign $fields name drain gate source - model
            lappend devices [list $name [expr {[string match *nfet* $model] ? "n" : "p"}] $drain $gate $source]
        }
    }
    return [list $resistors $devices]
}

# Effective resistance between every two of the given terminals of a
# resistor network: the other nodes are eliminated one by one (fewest
# neighbours first), and the reduced network is solved with the first
# terminal grounded. Terminals must be connected. Returns a dict a,b -> ohms.
proc ::fit::pair_resistances {resistors terminals} {
    set links [dict create]
    foreach resistor $resistors {
        lassign $resistor from to ohms
        if {$from eq $to} continue
        set g [expr {1.0 / max($ohms, 1e-6)}]
        foreach {x y} [list $from $to $to $from] {
            set old [expr {[dict exists $links $x $y] ? [dict get $links $x $y] : 0.0}]
            dict set links $x $y [expr {$old + $g}]
        }
    }
    foreach terminal $terminals {
        if {![dict exists $links $terminal]} {
            error "fit: terminal $terminal is on no resistor"
        }
    }
    # Eliminate the inner nodes
    set inner [lmap node [dict keys $links] {expr {$node in $terminals ? [continue] : $node}}]
    while {[llength $inner]} {
        set best ""
        foreach node $inner {
            set degree [dict size [dict get $links $node]]
            if {$best eq "" || $degree < $least} {
                set best $node
                set least $degree
            }
        }
        set neighbours [dict get $links $best]
        set total [tcl::mathop::+ 0.0 {*}[dict values $neighbours]]
        dict unset links $best
        foreach x [dict keys $neighbours] {
            dict unset links $x $best
        }
        foreach {x gx} $neighbours {
            foreach {y gy} $neighbours {
                if {$x eq $y} continue
                set old [expr {[dict exists $links $x $y] ? [dict get $links $x $y] : 0.0}]
                dict set links $x $y [expr {$old + $gx * $gy / $total}]
            }
        }
        set inner [lsearch -all -inline -not -exact $inner $best]
    }
    # Laplacian of the terminals with the first grounded, inverted by Gauss-Jordan
    set rest [lrange $terminals 1 end]
    set size [llength $rest]
    for {set i 0} {$i < $size} {incr i} {
        set x [lindex $rest $i]
        for {set j 0} {$j < 2 * $size} {incr j} {
            set m($i,$j) [expr {$j == $size + $i ? 1.0 : 0.0}]
        }
        set m($i,$i) [tcl::mathop::+ 0.0 {*}[dict values [dict get $links $x]]]
        for {set j 0} {$j < $size} {incr j} {
            set y [lindex $rest $j]
            if {$i != $j && [dict exists $links $x $y]} {
                set m($i,$j) [expr {-[dict get $links $x $y]}]
            }
        }
    }
    for {set column 0} {$column < $size} {incr column} {
        if {abs($m($column,$column)) < 1e-15} {
            error "fit: the terminals are not connected"
        }
        set pivot $m($column,$column)
        for {set j 0} {$j < 2 * $size} {incr j} {
            set m($column,$j) [expr {$m($column,$j) / $pivot}]
        }
        for {set i 0} {$i < $size} {incr i} {
            if {$i == $column || $m($i,$column) == 0.0} continue
            set factor $m($i,$column)
            for {set j 0} {$j < 2 * $size} {incr j} {
                set m($i,$j) [expr {$m($i,$j) - $factor * $m($column,$j)}]
            }
        }
    }
    set pairs [dict create]
    foreach x $terminals i [concat -1 [lsearch -all $rest *]] {
        foreach y $terminals j [concat -1 [lsearch -all $rest *]] {
            if {$x eq $y} continue
            set zxx [expr {$i < 0 ? 0.0 : $m($i,[expr {$size + $i}])}]
            set zyy [expr {$j < 0 ? 0.0 : $m($j,[expr {$size + $j}])}]
            set zxy [expr {$i < 0 || $j < 0 ? 0.0 : $m($i,[expr {$size + $j}])}]
            dict set pairs $x,$y [expr {$zxx + $zyy - 2.0 * $zxy}]
        }
    }
    return $pairs
}

# Each terminal's resistance to a common centre, the star that best gives
# the pair resistances in least squares: with s_a the sum of a's pair
# resistances and T terminals, x_a = (s_a - X) / (T - 2), X = sum s / (2T - 2).
# Two terminals share their pair's resistance evenly.
proc ::fit::star {pairs terminals} {
    set count [llength $terminals]
    if {$count < 2} {
        error "fit: a star needs two terminals or more"
    }
    if {$count == 2} {
        set half [expr {[dict get $pairs [join $terminals ,]] / 2.0}]
        return [dict create [lindex $terminals 0] $half [lindex $terminals 1] $half]
    }
    set sums [dict create]
    foreach x $terminals {
        dict set sums $x [tcl::mathop::+ 0.0 {*}[lmap y $terminals {
            expr {$x eq $y ? 0.0 : [dict get $pairs $x,$y]}
        }]]
    }
    set whole [expr {[tcl::mathop::+ {*}[dict values $sums]] / (2.0 * $count - 2.0)}]
    set star [dict create]
    foreach x $terminals {
        dict set star $x [expr {([dict get $sums $x] - $whole) / ($count - 2.0)}]
    }
    return $star
}

# What an extracted net is to a column on it, as estimate::net_role has it
# for the cells' own nets
proc ::fit::extracted_role {net} {
    if {$net in {vdd vss}} {
        return rail
    }
    if {[regexp {^(s\d+|fb|ring_out|en|vbp|vbn)$} $net]} {
        return out
    }
    return inner
}

# Mean resistance of each kind of terminal of an extracted cell, as the
# model's r_ keys: diffusion columns by device type and net role, and gates
# on nets that switch. A column whose devices all have drain and source on
# one node (decoupling) carries no current and is left out.
proc ::fit::resistances {text} {
    lassign [network $text] resistors devices
    set by_net [dict create]
    foreach resistor $resistors {
        dict lappend by_net [wiring::net [lindex $resistor 0]] $resistor
    }
    # Each terminal node's kind
    set kinds [dict create]
    set carrying [dict create]
    foreach device $devices {
        lassign $device name type drain gate source
        foreach node [list $drain $source] {
            dict set kinds $node diffusion$type
            if {$drain ne $source} {
                dict set carrying $node 1
            }
        }
        set net [wiring::net $gate]
        if {$net ni {vdd vss vbp vbn} && (![dict exists $kinds $gate] || ![string match diffusion* [dict get $kinds $gate]])} {
            dict set kinds $gate gate$type
        }
    }
    set values [dict create]
    dict for {net list} $by_net {
        set terminals {}
        dict for {node kind} $kinds {
            if {[wiring::net $node] ne $net} continue
            if {[string match diffusion* $kind] && ![dict exists $carrying $node]} continue
            lappend terminals $node
        }
        # Terminals by connected piece of the net
        foreach piece [pieces $list $terminals] {
            if {[llength $piece] < 2} continue
            set star [star [pair_resistances $list $piece] $piece]
            dict for {node ohms} $star {
                set kind [dict get $kinds $node]
                set type [string index $kind end]
                if {[string match gate* $kind]} {
                    dict lappend values r_${type}_gate $ohms
                } else {
                    dict lappend values r_${type}_[extracted_role $net] $ohms
                }
            }
        }
    }
    set model [dict create]
    foreach key $::estimate::resistances {
        if {![dict exists $values $key]} {
            error "fit: the extraction has no terminal for $key"
        }
        set list [dict get $values $key]
        dict set model $key [expr {[tcl::mathop::+ {*}$list] / double([llength $list])}]
    }
    return $model
}

# The terminals grouped by the connected pieces of a resistor list
proc ::fit::pieces {resistors terminals} {
    set parent [dict create]
    foreach resistor $resistors {
        lassign $resistor a b
        foreach node [list $a $b] {
            if {![dict exists $parent $node]} {
                dict set parent $node $node
            }
        }
        set ra [root_of parent $a]
        set rb [root_of parent $b]
        if {$ra ne $rb} {
            dict set parent $ra $rb
        }
    }
    set groups [dict create]
    foreach terminal $terminals {
        if {![dict exists $parent $terminal]} continue
        dict lappend groups [root_of parent $terminal] $terminal
    }
    return [dict values $groups]
}

proc ::fit::root_of {name node} {
    upvar 1 $name parent
    while {[dict get $parent $node] ne $node} {
        set node [dict get $parent $node]
    }
    return $node
}

# Coupling

# Coupling in fF between two nets of an extraction, pieces joined
proc ::fit::coupling {text a b} {
    set total 0.0
    foreach capacitor [capacitors $text] {
        lassign $capacitor first second farads
        if {[lsort [list $first $second]] eq [lsort [list $a $b]]} {
            set total [expr {$total + $farads}]
        }
    }
    return $total
}

# The coupling's part for each switch finger, as the slope of the input to
# output coupling of the four stage cells against their fingers
proc ::fit::finger_coupling {leaves} {
    set rows {}
    dict for {switches text} $leaves {
        lappend rows [list [list $switches 1] [coupling $text a y]]
    }
    return [lindex [least_squares $rows] 0]
}

# The mean coupling in fF between the loop's neighbours in an extraction
proc ::fit::adjacent {text stages} {
    set pairs [dict create]
    foreach capacitor [capacitors $text] {
        lassign $capacitor first second farads
        set key [join [lsort [list $first $second]] ,]
        dict set pairs $key [expr {([dict exists $pairs $key] ? [dict get $pairs $key] : 0.0) + $farads}]
    }
    set values {}
    foreach pair [estimate::loop_pairs $stages] {
        set key [join [lsort $pair] ,]
        if {![dict exists $pairs $key]} {
            error "fit: the extraction has no coupling between [join $pair { and }]"
        }
        lappend values [dict get $pairs $key]
    }
    return [expr {[tcl::mathop::+ {*}$values] / double([llength $values])}]
}

# The coupling's part for each finger from the stage cells, and its fixed
# part from what the ring's neighbours couple by at the point's fingers
proc ::fit::couplings {ring_text texts point} {
    set finger [finger_coupling $texts]
    set fixed [expr {[adjacent $ring_text [dict get $point S]] - [dict get $point fn] * $finger}]
    return [dict create adjacent $fixed adjacent_finger $finger]
}

# Every coefficient and fixed term but the scale, from the extractions in a folder
proc ::fit::terms {point extracted} {
    set leaves [dict create]
    set texts [dict create]
    foreach switches {1 2 3 4} {
        set path [file join $extracted ring_inv_f$switches.spice]
        dict set texts $switches [spice::slurp $path]
        dict set leaves $switches [net_capacitances [dict get $texts $switches]]
    }
    set coefficients [stage_coefficients $point $leaves]
    set ring_path [file join $extracted ring.spice]
    set ring_text [spice::slurp $ring_path]
    set measured [ring_measured $ring_text [dict get $point S]]
    return [dict merge [ring_terms $coefficients [estimate::lengths $point] $measured] \
        [resistances $ring_text] [couplings $ring_text $texts $point]]
}

proc ::fit::write_model {path model header} {
    set channel [open $path w]
    puts -nonewline $channel $header
    foreach key [concat scale $::estimate::layers $::estimate::kinds $::estimate::resistances $::estimate::couplings] {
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
    append header "# stage outputs, each kind's fixed term in fF from the ring's nets, the coupling between neighbours of\n"
    append header "# the loop in fF (its part for each switch finger from the four stage cells' input to output coupling,\n"
    append header "# its fixed part from the ring), each kind of terminal's resistance in ohms as the mean of its star arms in the ring's\n"
    append header "# resistor networks, and the scale on f(0 C) at tt in [file tail $corners_file] ([format %.4f [expr {$target / 1e6}]] MHz).\n"
    write_model $out $model $header
    puts "wrote $out"
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {fit::main $argv} message]} {
        puts stderr "wiring_fit: $message"
        exit 1
    }
}
