# Estimated netlists of the ring: the schematics with each finger's junctions
# as Magic extracts them and one wiring capacitor a net, for the optimiser.
# Usage: tclsh layout/estimate.tcl POINT FOLDER ?MODEL?
# FOLDER must lie under build/, since no committed or signed-off cell carries these.

set estimate_root [file dirname [file dirname [file normalize [info script]]]]
source [file join $estimate_root layout netlist.tcl]
source [file join $estimate_root layout leaf.tcl]
source [file join $estimate_root layout tile.tcl]

namespace eval ::estimate {
    variable root $::estimate_root

    # Keys of the wiring model: the scale, the per-micron coefficients (fF/um)
    # and the fixed term of each kind of net (fF)
    variable layers {poly li metal1 metal2}
    variable kinds {stage_output nand_output middle feedback ring_out foot head vbp vbn crossing}

    # Resistances in ohms: a diffusion column's contact and strap to its net,
    # by device type and by what the net is (a rail, a node inside a stack
    # such as foot or head, or any other net), and a gate's poly to its net
    variable resistances {r_n_rail r_p_rail r_n_inner r_p_inner r_n_out r_p_out r_n_gate r_p_gate}

    # Coupling in fF between each two neighbours of the loop (a stage's input
    # and output), which switch in opposite senses, so that it counts twice
    # as much as the same capacitance to ground: a fixed part, and a part for
    # each switch finger, whose drain strap crosses the input's gate bus
    variable couplings {adjacent adjacent_finger}
}

# Drawn widths

# The leaf drawings run with Magic's commands stubbed out, so that the
# widths are the drawing's own
proc ::estimate::drawn {point} {
    set child [interp create]
    try {
        $child eval [list lappend auto_path [file join $::estimate::root lib]]
        $child eval {package require dawnring::point}
        foreach command {box paint label port load units snap} {
            $child eval [list proc $command args {}]
        }
        $child eval [list source [file join $::estimate::root layout leaf.tcl]]
        dict with point {}
        set widths [dict create]
        dict set widths stage [$child eval [list leaf::starved ring_inv_f$fn $fn $point]]
        dict set widths nand [dict get [$child eval [list leaf::nand ring_nand $fn $fp $Ln $Lp $wn $wp]] width]
        set buffer_l [point::fixed buffer_l]
        dict set widths buffer [$child eval [list leaf::inverter ring_buffer [point::fixed buffer_fn] \
            [point::fixed buffer_fp] $buffer_l $buffer_l $wn $wp 1]]
        set bias [dict get $point bias]
        dict set widths bias [$child eval [list leaf::bias ring_bias_$bias $bias $point]]
    } finally {
        interp delete $child
    }
    return $widths
}

# Junctions

# Area and perimeter of each column of a device row, split evenly between
# the devices that share it. columns holds each column's net, devices each
# finger's name in drawing order. Returns {name {net {area perimeter share}
# ...}}, where share is the device's part of the column (1 or 0.5).
proc ::estimate::row_junctions {devices columns width} {
    set count [llength $devices]
    if {[llength $columns] != $count + 1} {
        error "estimate: [llength $columns] columns for $count devices"
    }
    set junctions [dict create]
    foreach name $devices index [lsearch -all $devices *] {
        set sides {}
        foreach column [list $index [expr {$index + 1}]] {
            set inner [expr {$column > 0 && $column < $count}]
            set columns_width [expr {$inner ? $::leaf::inner_column : $::leaf::end_column}]
            set share [expr {$inner ? 0.5 : 1.0}]
            lappend sides [lindex $columns $column] \
                [list [expr {$share * $columns_width * $width}] [expr {$share * 2.0 * ($columns_width + $width)}] $share]
        }
        dict set junctions $name $sides
    }
    return $junctions
}

# The junction parameters of one device line. Magic gives a device whose
# drain and source are one net the share of one column only.
proc ::estimate::junction_text {sides drain source} {
    lassign $sides left_net left right_net right
    if {$drain eq $source} {
        lassign $left area perimeter
        return [format "ad=%.6g pd=%.6g as=0 ps=0" $area $perimeter]
    }
    set found [dict create]
    foreach net [list $left_net $right_net] side [list $left $right] {
        if {$net ni [list $drain $source]} {
            error "estimate: a column on $net touches a device between $drain and $source"
        }
        dict set found $net $side
    }
    foreach net [list $drain $source] {
        if {![dict exists $found $net]} {
            error "estimate: no column of the device reaches $net"
        }
    }
    lassign [dict get $found $drain] ad pd
    lassign [dict get $found $source] as ps
    return [format "ad=%.6g pd=%.6g as=%.6g ps=%.6g" $ad $pd $as $ps]
}

# What a net is to the resistance of a column on it: a rail, a node inside
# a stack (a stage's foot or head, a NAND's stack), or any other net
proc ::estimate::net_role {net} {
    if {$net in {vdd vss}} {
        return rail
    }
    if {$net in {foot head} || [string match stack* $net]} {
        return inner
    }
    return out
}

# A cell's text from its schematic procedure with junctions on every
# device. A device that no row names stands alone, with an end column on
# each side, as a held-on device of the bias cell does. With a model, each
# drain and source reaches its net through its column's resistance (twice
# it for a device that shares the column, so that the two in parallel give
# the column's own), and each gate on a net that switches (not a rail or a
# bias node) through its poly's. A device with both ends on one net, a
# decoupling finger, carries no current and takes no resistor, and a
# resistance of zero is a plain connection.
proc ::estimate::with_junctions {text junctions {model ""}} {
    set lines {}
    set resistors {}
    foreach line [split $text \n] {
        set fields [regexp -all -inline {\S+} $line]
        if {[string match -nocase x* [lindex $fields 0]] && [string match sky130_fd_pr__* [lindex $fields 5]]} {
            lassign $fields name drain gate source body model_name
            regexp {w=(\S+)} $line -> width
            if {[dict exists $junctions $name]} {
                set sides [dict get $junctions $name]
            } else {
                set sides [dict get [row_junctions [list $name] [list $drain $source] $width] $name]
            }
            set junction [junction_text $sides $drain $source]
            if {$model ne "" && $drain ne $source} {
                set type [expr {[string match *nfet* $model_name] ? "n" : "p"}]
                set shares [dict create]
                foreach {net side} $sides {
                    dict set shares $net [lindex $side 2]
                }
                set pins {}
                foreach pin [list $drain $source] end {d s} {
                    set ohms [expr {[dict get $model r_${type}_[net_role $pin]] / [dict get $shares $pin]}]
                    if {$ohms == 0} {
                        lappend pins $pin
                        continue
                    }
                    set node ${pin}_${name}_$end
                    lappend resistors [format "rw_%s_%s %s %s %.6g" $name $end $pin $node $ohms]
                    lappend pins $node
                }
                lassign $pins drain_node source_node
                if {$gate ni {vdd vss vbp vbn} && [dict get $model r_${type}_gate] != 0} {
                    set gate_node ${gate}_${name}_g
                    lappend resistors [format "rw_%s_g %s %s %.6g" $name $gate $gate_node \
                        [dict get $model r_${type}_gate]]
                } else {
                    set gate_node $gate
                }
                set line [join [concat $name $drain_node $gate_node $source_node [lrange $fields 4 end]] " "]
            }
            append line " " $junction
        }
        lappend lines $line
    }
    set text [join $lines \n]
    if {[llength $resistors] == 0} {
        return $text
    }
    set index [string last ".ends" $text]
    if {$index < 0} {
        error "estimate: the cell has no .ends"
    }
    return "[string range $text 0 $index-1][join $resistors \n]\n[string range $text $index end]"
}

# Rows of the starved stage as leaf::starved draws them
proc ::estimate::stage_rows {point switches} {
    dict with point {}
    set junctions [dict create]
    set names [concat [lmap index [range $switches] {string cat xn $index}] \
        [lmap index [range $ff] {string cat xf $index}]]
    set junctions [dict merge $junctions [row_junctions $names \
        [leaf::starved_roles $switches $ff foot vss] $wn]]
    set names [concat [lmap index [range $fp] {string cat xp $index}] \
        [lmap index [range $fh] {string cat xh $index}]]
    return [dict merge $junctions [row_junctions $names [leaf::starved_roles $fp $fh head vdd] $wp]]
}

proc ::estimate::range {count} {
    set values {}
    for {set index 1} {$index <= $count} {incr index} {
        lappend values $index
    }
    return $values
}

# Rows of the NAND: NMOS out A mid B vss B mid A out ..., PMOS vdd A out B vdd ...
proc ::estimate::nand_rows {fn fp wn wp} {
    set names {}
    set columns {y}
    for {set stack 1} {$stack <= $fn} {incr stack} {
        if {$stack % 2} {
            lappend names xna$stack xnb$stack
            lappend columns stack$stack vss
        } else {
            lappend names xnb$stack xna$stack
            lappend columns stack$stack y
        }
    }
    set junctions [row_junctions $names $columns $wn]
    set names {}
    set columns {vdd}
    for {set index 1} {$index <= $fp} {incr index} {
        lappend names xpa$index xpb$index
        lappend columns y vdd
    }
    return [dict merge $junctions [row_junctions $names $columns $wp]]
}

# Rows of a plain inverter: sources and drains alternate from a rail
proc ::estimate::inverter_rows {fn fp wn wp} {
    set columns {vss}
    foreach index [range $fn] {
        lappend columns [expr {$index % 2 ? "y" : "vss"}]
    }
    set junctions [row_junctions [lmap index [range $fn] {string cat xn $index}] $columns $wn]
    set columns {vdd}
    foreach index [range $fp] {
        lappend columns [expr {$index % 2 ? "y" : "vdd"}]
    }
    return [dict merge $junctions [row_junctions [lmap index [range $fp] {string cat xp $index}] $columns $wp]]
}

# Rows of the bias cell as leaf::bias draws them, split or mixed: each
# diode at the left of its decoupling fingers. The held-on devices and the
# mixed bias's two stand alone, so with_junctions gives them end columns.
proc ::estimate::bias_rows {point} {
    dict with point {}
    set decaps [range [point::fixed decap_fingers]]
    set junctions [row_junctions [concat xpa1 [lmap index $decaps {string cat xcp $index}]] \
        [concat vbp [lrepeat [llength $decaps] vdd] vdd] $wp]
    return [dict merge $junctions [row_junctions [concat xnb1 [lmap index $decaps {string cat xcn $index}]] \
        [concat vbn [lrepeat [llength $decaps] vss] vss] $wn]]
}

# Wire lengths

# Lengths in um of each net's wire on each layer, from the floorplan of
# leaf.tcl and tile.tcl at the point, as {net {kind K poly P li L metal1 M1 metal2 M2}}
proc ::estimate::lengths {point {widths ""}} {
    if {$widths eq ""} {
        set widths [drawn $point]
    }
    dict with point {}
    set levels [leaf::levels]
    set first_x $::leaf::first_x
    set height [leaf::get height]
    set top [expr {2 * $height + $::tile::row_gap}]
    set middle [expr {([dict get $levels bus1] + [dict get $levels bus2]) / 2.0}]
    set stage_width [dict get $widths stage]

    # Stage: input track on metal2 from the right edge to the poly contact
    # past the switch gates, gate bus on poly, output track on metal1 from
    # the drains to the left edge, and each drain's li strap to it
    lassign [leaf::columns $first_x [concat [lrepeat $fn $Ln] [lrepeat $ff $Lf]] {}] ncolumns ngates
    lassign [leaf::columns $first_x [concat [lrepeat $fp $Lp] [lrepeat $fh $Lh]] {}] pcolumns pgates
    set gate_start [expr {min([lindex $ngates 0 0], [lindex $pgates 0 0])}]
    set gate_end [expr {max([lindex $ngates $fn-1 1], [lindex $pgates $fp-1 1])}]
    set input_x [expr {$gate_end + 0.2}]
    set input_track [expr {$stage_width - $input_x + 0.155}]
    set gate_bus [expr {$input_x - $gate_start}]
    set strap_length [dict create \
        n [expr {[dict get $levels out2] - [dict get $levels ndiff_y] + 0.02}] \
        p [expr {[dict get $levels pdiff_y] + $wp + 0.02 - [dict get $levels out1]}]]
    set output_track 0.0
    set straps 0.0
    set bars [dict create foot {} head {}]
    foreach columns [list $ncolumns $pcolumns] roles [list [leaf::starved_roles $fn $ff foot vss] \
            [leaf::starved_roles $fp $fh head vdd]] strap [dict values $strap_length] {
        foreach column $columns role $roles {
            set x [expr {([lindex $column 0] + [lindex $column 1]) / 2.0}]
            switch -- $role {
                y {
                    set output_track [expr {max($output_track, $x + 0.115)}]
                    set straps [expr {$straps + $strap}]
                }
                foot - head {
                    dict lappend bars $role $x
                }
            }
        }
    }
    # A drain strap under the foot or head bar couples to it, so each
    # crossing is counted on the stage output and on the bar's node
    set crossings [dict create foot 0 head 0]
    foreach roles [list [leaf::starved_roles $fn $ff foot vss] [leaf::starved_roles $fp $fh head vdd]] \
            node {foot head} {
        set first [lsearch -exact $roles $node]
        set last [lsearch -exact -all $roles $node]
        set last [lindex $last end]
        foreach index [lsearch -exact -all $roles y] {
            if {$index > $first && $index < $last} {
                dict incr crossings $node
            }
        }
    }
    set crossed [expr {[dict get $crossings foot] + [dict get $crossings head]}]
    foreach node {foot head} width [list $wn $wp] {
        set xs [dict get $bars $node]
        dict set bar $node [expr {[tcl::mathfunc::max {*}$xs] - [tcl::mathfunc::min {*}$xs] + 0.23}]
        dict set pads $node [expr {[llength $xs] * ($width + 0.04)}]
    }

    # NAND: its a gates' poly bus, and its output in li from the first
    # drain to the right edge. Columns as leaf::nand draws them.
    set nand_width [dict get $widths nand]
    lassign [leaf::columns $first_x [lrepeat [expr {2 * $fn}] $Ln] {}] - nand_ngates
    lassign [leaf::columns $first_x [lrepeat [expr {2 * $fp}] $Lp] {}] nand_pcolumns nand_pgates
    set a_end 0.0
    foreach gate $nand_ngates index [lsearch -all $nand_ngates *] {
        set stack [expr {$index / 2}]
        if {($index % 2 == 0) == ($stack % 2 == 0)} {
            set a_end [expr {max($a_end, [lindex $gate 1])}]
        }
    }
    foreach gate $nand_pgates index [lsearch -all $nand_pgates *] {
        if {$index % 2 == 0} {
            set a_end [expr {max($a_end, [lindex $gate 1])}]
        }
    }
    lassign [leaf::columns $first_x [lrepeat [expr {2 * $fn}] $Ln] {}] nand_ncolumns
    set first_drain [expr {min([lindex $nand_ncolumns 0 0] + [lindex $nand_ncolumns 0 1],
        [lindex $nand_pcolumns 1 0] + [lindex $nand_pcolumns 1 1]) / 2.0 - 0.085}]
    set nand_output [expr {$nand_width - $first_drain}]
    set nand_drains [expr {1 + $fn / 2}]
    set nand_straps [expr {$nand_drains * [dict get $strap_length n] + $fp * [dict get $strap_length p]}]

    # Buffer: a input pad and gate bus (one NMOS and two PMOS fingers)
    lassign [leaf::columns $first_x [lrepeat [point::fixed buffer_fp] [point::fixed buffer_l]] {}] - buffer_pgates
    set buffer_bus [expr {[lindex $buffer_pgates end 1] - 0.11}]

    # Tiling: the rows and the two risers
    set buffer_width [dict get $widths buffer]
    set lower [expr {($S - 1) / 2}]
    set upper_end [expr {$buffer_width + ($S - 1 - $lower) * $stage_width}]
    set nand_x [expr {$buffer_width + 0.1}]
    set lower_end [expr {$nand_x + $nand_width + $lower * $stage_width}]
    set climb [expr {$top - 2 * [dict get $levels bus1]}]
    set run [expr {$lower_end - 0.3 + 0.155 - $upper_end}]
    set drop [expr {$top - 2 * $middle + 0.33}]

    # Bias buses: metal1 and poly across every stage, metal1 across the
    # buffer and over the bias cell to the riser, and each footer's or
    # header's gate stripe outside its diffusion
    set stripe [expr {[dict get $levels ndiff_y] - [dict get $levels low1] + $::leaf::endcap}]
    set along [expr {($S - 1) * $stage_width}]
    set reach [expr {$lower_end - $upper_end + $buffer_width}]

    # Inside the bias cell: both poly buses over the diodes and decoupling,
    # and each metal1 bus to the drain of its held-on device
    set decaps [point::fixed decap_fingers]
    set decap_l [point::fixed decap_l]
    lassign [leaf::columns $first_x [concat $Lh [lrepeat $decaps $decap_l]] {}] bias_pcolumns bias_pgates
    lassign [leaf::columns $first_x [concat $Lf [lrepeat $decaps $decap_l]] {}] bias_ncolumns bias_ngates
    set bias_bus [expr {max([lindex $bias_pgates end 1], [lindex $bias_ngates end 1])}]
    set held_x [expr {max([lindex $bias_pcolumns end 1], [lindex $bias_ncolumns end 1]) + 0.30}]
    # The lone devices from the left, each 0.30 um after the last: the held-on
    # NMOS (vbp at its left end), the mixed bias's PMOS (vbp at its right
    # end), the held-on PMOS (vbn at its left end) and the mixed bias's NMOS
    # (vbn at its right end). A bus runs to the centre of its last column.
    set lone [list $La left vbp]
    if {$bias eq "mixed"} {
        lappend lone $Lc right vbp
    }
    lappend lone $Lb left vbn
    if {$bias eq "mixed"} {
        lappend lone $Ld right vbn
    }
    set x $held_x
    foreach {length end net} $lone {
        lassign [leaf::columns $x [list $length] {}] lone_columns
        set column [lindex $lone_columns [expr {$end eq "left" ? 0 : "end"}]]
        set ${net}_bus [expr {([lindex $column 0] + [lindex $column 1]) / 2.0 + 0.115}]
        set x [expr {[lindex $lone_columns end 1] + 0.30}]
    }

    # Nets
    set nets [dict create]
    dict set nets s1 [dict create kind nand_output poly $gate_bus li [expr {$nand_output + $nand_straps}] \
        metal1 0.0 metal2 $input_track \
        crossing 0]
    for {set stage 2} {$stage < $S} {incr stage} {
        set kind [expr {$stage == $lower + 1 ? "middle" : "stage_output"}]
        set climbed [expr {$kind eq "middle" ? $climb + $run : 0.0}]
        dict set nets s$stage [dict create kind $kind poly $gate_bus li $straps metal1 $output_track \
            metal2 [expr {$input_track + $climbed}] crossing $crossed]
    }
    dict set nets fb [dict create kind feedback poly [expr {$a_end - 0.11 + $buffer_bus}] li $straps \
        metal1 $output_track metal2 $drop crossing $crossed]
    dict set nets ring_out [dict create kind ring_out poly 0.0 li 0.0 metal1 0.0 metal2 0.0 crossing 0]
    foreach node {foot head} {
        dict set nets $node [dict create kind $node poly 0.0 li [dict get $pads $node] \
            metal1 [dict get $bar $node] metal2 0.0 crossing [dict get $crossings $node]]
    }
    dict set nets vbn [dict create kind vbn poly [expr {$along + $ff * ($S - 1) * $stripe + $bias_bus}] li 0.0 \
        metal1 [expr {$along + $reach + 1.35 + $vbn_bus}] metal2 0.0 crossing 0]
    dict set nets vbp [dict create kind vbp poly [expr {$along + $fh * ($S - 1) * $stripe + $bias_bus}] li 0.0 \
        metal1 [expr {$along + $reach + 1.95 + $vbp_bus}] metal2 0.0 crossing 0]
    return $nets
}

# Model file

proc ::estimate::read_model {path} {
    variable layers
    variable kinds
    variable resistances
    variable couplings
    set model [point::pairs [point::slurp $path] $path]
    foreach key [concat scale $layers $kinds $resistances $couplings] {
        if {![dict exists $model $key]} {
            error "$path: missing key $key"
        }
        set value [dict get $model $key]
        if {![point::number $value]} {
            error "$path: $key = '$value' is not a number"
        }
    }
    if {[dict get $model scale] <= 0} {
        error "$path: scale must be positive"
    }
    foreach key [dict keys $model] {
        if {$key ni [concat scale $layers $kinds $resistances $couplings]} {
            error "$path: unknown key $key"
        }
    }
    foreach key [concat $resistances $couplings] {
        if {[dict get $model $key] < 0} {
            error "$path: $key must not be negative"
        }
    }
    return $model
}

# Wiring capacitance of each net in fF, before the scale
proc ::estimate::wiring {model lengths} {
    variable layers
    set capacitances [dict create]
    dict for {net wire} $lengths {
        set total [expr {[dict get $model [dict get $wire kind]] + [dict get $model crossing] * [dict get $wire crossing]}]
        foreach layer $layers {
            set total [expr {$total + [dict get $model $layer] * [dict get $wire $layer]}]
        }
        dict set capacitances $net $total
    }
    return $capacitances
}

# A cell's text with capacitors to vss before its .ends, in fF times the scale
proc ::estimate::with_capacitors {text capacitances scale} {
    set lines {}
    dict for {net farads} $capacitances {
        lappend lines [format "cw_%s %s vss %.6gf" $net $net [expr {$scale * $farads}]]
    }
    set index [string last ".ends" $text]
    if {$index < 0} {
        error "estimate: the cell has no .ends"
    }
    return "[string range $text 0 $index-1][join $lines \n]\n[string range $text $index end]"
}

# The loop's nets in order, NAND output first, and each two neighbours
proc ::estimate::loop_pairs {stages} {
    set loop {}
    for {set stage 1} {$stage < $stages} {incr stage} {
        lappend loop s$stage
    }
    lappend loop fb
    set pairs {}
    foreach a $loop b [concat [lrange $loop 1 end] [lindex $loop 0]] {
        lappend pairs [list $a $b]
    }
    return $pairs
}

# The ring's wiring with each loop net's two couplings to its neighbours
# taken out of its capacitance to ground, and the coupling capacitors, in
# fF before the scale. The totals that the model gives stay as they were.
proc ::estimate::split_couplings {capacitances stages adjacent} {
    set pairs [loop_pairs $stages]
    foreach pair $pairs {
        foreach net $pair {
            if {![dict exists $capacitances $net]} {
                error "estimate: the wiring has no net $net"
            }
            dict set capacitances $net [expr {[dict get $capacitances $net] - $adjacent}]
        }
    }
    return [list $capacitances [lmap pair $pairs {list {*}$pair $adjacent}]]
}

# A cell's text with coupling capacitors {a b fF} before its .ends, times the scale
proc ::estimate::with_couplings {text couplings scale} {
    set lines {}
    foreach coupling $couplings {
        lassign $coupling a b farads
        lappend lines [format "cc_%s_%s %s %s %.6gf" $a $b $a $b [expr {$scale * $farads}]]
    }
    set index [string last ".ends" $text]
    if {$index < 0} {
        error "estimate: the cell has no .ends"
    }
    return "[string range $text 0 $index-1][join $lines \n]\n[string range $text $index end]"
}

proc ::estimate::header {cell point_file model_file} {
    return "* $cell: estimated by layout/estimate.tcl from $point_file and $model_file, for the optimiser only; not a schematic.\n"
}

proc ::estimate::write {folder cell point_file model_file body} {
    set channel [open [file join $folder $cell.spice] w]
    puts -nonewline $channel "[header $cell $point_file $model_file]$body\n"
    close $channel
}

# Estimated netlists never go where the committed or signed-off cells live
proc ::estimate::check_folder {folder} {
    variable root
    set build [file normalize [file join $root build]]
    set target [file normalize $folder]
    if {[string first $build/ $target/] != 0} {
        error "estimate: $folder is not under build/, and estimated netlists are kept there only"
    }
}

proc ::estimate::main {point_file folder {model_file ""}} {
    variable root
    if {$model_file eq ""} {
        set model_file [file join $root design wiring.model]
    }
    check_folder $folder
    set point [point::read $point_file]
    set model [read_model $model_file]
    dict with point {}
    if {$topology ne "split"} {
        error "estimate: the wiring model is fitted to the starved ring, not a $topology ring"
    }
    file mkdir $folder
    set widths [drawn $point]
    set wiring [wiring $model [lengths $point $widths]]
    set scale [dict get $model scale]

    set cell ring_inv_f$fn
    set text [with_junctions [netlist::starved $cell $fn $point] [stage_rows $point $fn] $model]
    set text [with_capacitors $text [dict filter $wiring key foot head] $scale]
    write $folder $cell $point_file $model_file $text
    write $folder ring_nand $point_file $model_file \
        [with_junctions [netlist::nand $fn $fp $Ln $Lp $wn $wp] [nand_rows $fn $fp $wn $wp] $model]
    set buffer_l [point::fixed buffer_l]
    set buffer_fn [point::fixed buffer_fn]
    set buffer_fp [point::fixed buffer_fp]
    write $folder ring_buffer $point_file $model_file \
        [with_junctions [netlist::inverter ring_buffer $buffer_fn $buffer_fp $buffer_l $buffer_l $wn $wp] \
            [inverter_rows $buffer_fn $buffer_fp $wn $wp] $model]
    write $folder ring_bias_$bias $point_file $model_file \
        [with_junctions [netlist::bias ring_bias_$bias $bias $point] [bias_rows $point] $model]
    set ring_nets [dict filter $wiring script {net -} {expr {$net ni {foot head}}}]
    set adjacent [expr {[dict get $model adjacent] + $fn * [dict get $model adjacent_finger]}]
    lassign [split_couplings $ring_nets $S $adjacent] ring_nets couplings
    write $folder ring $point_file $model_file \
        [with_couplings [with_capacitors [netlist::ring $fn $S $topology $bias] $ring_nets $scale] $couplings $scale]
    set tspc_file [file join $root design tspc.point]
    netlist::write $folder tspc_toggle $tspc_file [netlist::tspc_toggle [point::read_tspc $tspc_file]]
    return [lmap cell [point::ring_cells $point] {file join $folder $cell.spice}]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[llength $argv] ni {2 3}} {
        puts stderr "usage: tclsh layout/estimate.tcl POINT FOLDER ?MODEL?"
        exit 2
    }
    if {[catch {estimate::main {*}$argv} message]} {
        puts stderr "estimate: $message"
        exit 1
    }
}
