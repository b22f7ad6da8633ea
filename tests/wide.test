source [file join [file dirname [file normalize [info script]]] setup.tcl]
package require dawnring::evaluate

set design [point::read [file join $root design sensor.point]]

# The revision-3 grid of the starved ring, as the full spaces must keep it
set revision3 {S {5 7 9} fn {1 2 3 4} fp {1 2} Ln {0.3 0.4 0.5 0.75} Lp {0.15 0.25} fh {1 2 3 4}
    Lh {0.35 0.5 1.0 1.5 2.0} ff {2 4 5 6 8} Lf {0.5 1.0} La {4 5 6 7 8 10 12 14 16 20} Lb {1.0 1.5 2 4 8}}
set mixed_lengths {Lc {1.0 1.5 2 4 8} Ld {0.5 1 2 4 7}}

# Two grids alike, name by name and value by value in order
proc same {one other} {
    return [expr {[list {*}$one] eq [list {*}$other]}]
}

set point_text [point::slurp [file join $root design sensor.point]]

# Spaces

test wide-spaces {the wide spaces widen S and fh and keep every other variable of the revision-3 grid} -body {
    set split [dict replace $revision3 S {3 5 7 9} fh {1 2 3 4 5 6}]
    list [same [evaluate::space wide_split] $split] \
        [same [evaluate::space wide_mixed] [dict merge $split $mixed_lengths]] \
        [optimise::space_size [evaluate::space wide_split]] [optimise::space_size [evaluate::space wide_mixed]]
} -result {1 1 3840000 96000000}

test wide-full-unchanged {the full spaces and point::grid keep the revision-3 grid} -body {
    list [same [evaluate::space full] $revision3] [same [evaluate::space full_split] $revision3] \
        [same [evaluate::space full_mixed] [dict merge $revision3 $mixed_lengths]] \
        [point::values S] [point::values fh split mixed] \
        [lmap space {full full_split full_mixed} {optimise::space_size [evaluate::space $space]}]
} -result {1 1 1 {5 7 9} {1 2 3 4} {1920000 1920000 48000000}}

# The full space of a wide space's bias (full_split for wide_split)
proc full_of {space} {
    return [string map {wide full} $space]
}

test wide-corners {the wide spaces are judged, simulated and printed as the full spaces of their biases} -body {
    lmap space {wide_split wide_mixed} {
        list [expr {[evaluate::corners $space] eq [evaluate::corners [full_of $space]]}] \
            [expr {[evaluate::simulated $space] eq [evaluate::simulated [full_of $space]]}] \
            [expr {[evaluate::figures $space] eq [evaluate::figures [full_of $space]]}]
    }
} -result {{1 1 1} {1 1 1}}

test wide-bias-space {each bias's space on the full and the wide grid, and a grid that is neither} -body {
    list [evaluate::bias_space split] [evaluate::bias_space mixed] \
        [evaluate::bias_space split wide] [evaluate::bias_space mixed wide] \
        [catch {evaluate::bias_space split nokit} message] $message
} -result {full_split full_mixed wide_split wide_mixed 1 {evaluate: grid 'nokit' is neither full nor wide}}

test wide-space-bias {the bias that each space holds, none where the base keeps its own, and an unknown space} -body {
    list [lmap space {full_split full_mixed wide_split wide_mixed full ring_grid split_grid} {
        evaluate::space_bias $space
    }] [lmap bias {split mixed} {
        list [evaluate::space_bias [evaluate::bias_space $bias]] [evaluate::space_bias [evaluate::bias_space $bias wide]]
    }] [catch {evaluate::space_bias nokit} message] $message
} -result {{split mixed split mixed {} {} {}} {{split split} {mixed mixed}} 1 {evaluate: unknown space 'nokit' (full, full_split, full_mixed, wide_split, wide_mixed, ring_grid or split_grid)}}

test wide-base {a wide space's base sets its bias, as the full space of the same bias does} -body {
    set mixed [dict merge $design {bias mixed Lc 4 Ld 1}]
    lmap from [list $design $mixed] {
        list [expr {[evaluate::space_base wide_split $from] eq [evaluate::space_base full_split $from]}] \
            [expr {[evaluate::space_base wide_mixed $from] eq [evaluate::space_base full_mixed $from]}]
    }
} -result {{1 1} {1 1}}

test wide-point-written {a point of the widened values on a wide space's base is written and read back} -body {
    set points {}
    foreach {space variables} {wide_split {S 3 fh 6} wide_mixed {S 3 fh 5 Lc 8 Ld 0.5}} {
        set path [evaluate::write_point [makeFile {} $space.point] \
            [evaluate::point [evaluate::space_base $space $design] $variables]]
        set point [point::read $path]
        lappend points [lmap key {bias S fh Lc} {expr {[dict exists $point $key] ? [dict get $point $key] : "-"}}]
    }
    set points
} -result {{split 3 6 -} {mixed 3 5 8}}

test wide-space-unknown {the spaces that an unknown space's message lists} -body {
    evaluate::corners nokit
} -returnCodes error -result "evaluate: unknown space 'nokit' (full, full_split, full_mixed, wide_split, wide_mixed, ring_grid or split_grid)"

# Points

test wide-parse {S 3 and fh 5 and 6 parse, in the grid's spelling} -body {
    lmap {key value} {S 3 S 3.0 fh 5 fh 6e0} {
        dict get [point::parse [with $point_text $key $value]] $key
    }
} -result {3 3 5 6}

# S 2, S 11, fh 0 and fh 7 lie just past the widened grid, S 1 further out
# and S 4 between two of its values
test wide-parse-past {S and fh just past the widened grid, and between its values} -body {
    lmap {key value} {S 1 S 2 S 4 S 11 fh 0 fh 7} {
        catch {point::parse [with $point_text $key $value]} message
        set message
    }
} -result {{point: S = 1 is off the grid (3 5 7 9)} {point: S = 2 is off the grid (3 5 7 9)} {point: S = 4 is off the grid (3 5 7 9)} {point: S = 11 is off the grid (3 5 7 9)} {point: fh = 0 is off the grid (1 2 3 4 5 6)} {point: fh = 7 is off the grid (1 2 3 4 5 6)}}

test wide-parse-garbled {S and fh given as words or left out} -body {
    set messages {}
    foreach {key value} {S three fh {{}}} {
        catch {point::parse [with $point_text $key $value]} message
        lappend messages $message
    }
    foreach key {S fh} {
        catch {point::parse [regsub -line "^$key .*\n" $point_text ""]} message
        lappend messages $message
    }
    set messages
} -result {{point: S = 'three' is not a number} {point: fh = '' is not a number} {point: missing key S} {point: missing key fh}}

test wide-grid-bias {the widened grid of an unknown bias} -body {
    point::wide_grid nokit
} -returnCodes error -result "point: unknown bias 'nokit' (split or mixed)"

# A search of the wide space with a stand-in evaluator

# Figures of a point that meets every constraint by a wide margin at every corner
proc good_figures {} {
    set figures [dict create]
    foreach corner {tt ss ff sf fs} {
        dict for {name value} {f_t0 5e8 f_t25 4.8e8 f_t100 4.2e8 f_ratio 1.21 power_uw 100.0
                count_t0 2000 count_t100 1680 count_step_min 60 residual_c 0.5 resolution_c 0.31} {
            dict set figures ${name}_$corner $value
        }
    }
    dict set figures f_t0_ff 6e8
    return $figures
}

# The conversion power is a bowl over the grid indices, lowest at S 3, fh 6
# and the second value of every other variable, and 20 uW lower on the
# mixed bias
proc bowl_figures {name variables} {
    set space [evaluate::space $name]
    set figures [good_figures]
    set power [expr {[string match *_mixed $name] ? 60.0 : 80.0}]
    dict for {variable value} $variables {
        set index [lsearch -exact [dict get $space $variable] $value]
        set centre [expr {[dict exists {S 0 fh 5} $variable] ? [dict get {S 0 fh 5} $variable] : 1}]
        set power [expr {$power + ($index - $centre) ** 2}]
    }
    dict set figures power_uw_tt $power
    return $figures
}

proc bowl_batch {name base points} {
    set base [evaluate::space_base $name $base]
    lmap variables $points {
        set result [evaluate::score [bowl_figures $name $variables] [evaluate::point $base $variables] $name]
        dict set result point $variables
        set result
    }
}

test wide-search {a search of the 3,840,000 widened split points reads only the points it draws, the widened values among them} -body {
    set ::reads 0
    set ::drawn {}
    trace add execution optimise::nth enter {apply {args {incr ::reads}}}
    set search [optimise::search [evaluate::space wide_split] drawn_batch -seed 4 -budget 40]
    trace remove execution optimise::nth enter {apply {args {incr ::reads}}}
    list [dict get $search size] [dict get $search evaluations] [expr {$::reads <= 300}] \
        [lsort -integer -unique [lmap point $::drawn {dict get $point S}]] \
        [expr {[llength [lsearch -all -regexp [lmap point $::drawn {dict get $point fh}] {^[56]$}]] > 0}]
} -setup {
    proc drawn_batch {points} {
        lappend ::drawn {*}$points
        return [bowl_batch wide_split $::design $points]
    }
} -result {3840000 40 1 {3 5 7 9} 1}

# Records of both biases of one grid from seed 5 on a budget of 40, as
# bin/dawnring optimise --space GRID --bias both --out STEM.csv would make
# them, with the bowl's figures in place of simulations
proc bowl_records {stem grid} {
    global design
    set runs {}
    foreach bias {split mixed} {
        set name [evaluate::bias_space $bias $grid]
        set path $stem-$bias.csv
        set settings [list seed 5 space $name mode schematic \
            iterations [dict get $optimise::settings iterations] epsilon [dict get $optimise::settings epsilon] \
            scale [dict get $optimise::settings scale] target-residual {}]
        set channel [open $path w]
        puts $channel "# Written by tests/wide.test\n# search $settings\n[join [evaluate::record_columns $name] ,]"
        close $channel
        lappend runs [list $bias [evaluate::space $name] [list bowl_batch $name $design] \
            [list append_record $path $name] {}]
    }
    return [optimise::searches $runs -seed 5 -budget 40]
}

proc append_record {path name points results state} {
    set channel [open $path a]
    puts $channel [join [evaluate::record_rows $name $points $results $state] \n]
    close $channel
}

# bin/dawnring with ngspice left off the path, so that a point that the
# records do not hold fails at once where it would otherwise be simulated
proc dawnring_offline {args} {
    global root
    exec env PATH=/usr/bin:/bin [info nameofexecutable] [file join $root bin dawnring] {*}$args 2>@1
}

test wide-resume {a run of both biases on the wide grid resumed from whole records simulates nothing and picks as the search did} -body {
    set stem [file join $scratch wide]
    set search [bowl_records $stem wide]
    set output [dawnring_offline optimise --space wide --bias both --seed 5 --budget 40 -j 1 --out $stem.csv --resume]
    set found {}
    foreach bias {split mixed} {
        set name [evaluate::bias_space $bias wide]
        set variables [optimise::values [evaluate::space $name] [dict get $search searches $bias best index]]
        lappend found [expr {[string first "$bias: space $name of [optimise::space_size [evaluate::space $name]] points, 20 evaluations, record $stem-$bias.csv" $output] >= 0}] \
            [expr {[string first "resuming from $stem-$bias.csv: 20 recorded evaluations" $output] >= 0}] \
            [expr {[string first "$bias best: [optimise::describe $variables], " $output] >= 0}]
    }
    list $found [dict get $search chosen] [regexp -line -inline {^chosen: the \S+ bias} $output] \
        [string match "*failed*" $output]
} -result {{1 1 1 1 1 1} mixed {{chosen: the mixed bias}} 0}

test wide-resume-full-records {records of the full grid do not resume a wide run, nor wide records a full one} -body {
    set full [file join $scratch full]
    set wide [file join $scratch wide_other]
    bowl_records $full full
    bowl_records $wide wide
    set messages {}
    foreach {stem grid own} [list $full wide full $wide full wide] {
        catch {dawnring_offline optimise --space $grid --bias both --seed 5 --budget 40 --out $stem.csv --resume} message
        lappend messages [string match "*$stem-split.csv was made with the settings {seed 5 space ${own}_split *}, not {seed 5 space ${grid}_split *}*" $message]
    }
    set messages
} -result {1 1}

test wide-study-pick {benches/study_pick.tcl reads the bias of each wide record from its space} -body {
    set stem [file join $scratch picked]
    bowl_records $stem wide
    set output [exec [info nameofexecutable] [file join $root benches study_pick.tcl] \
        $stem-split.csv $stem-mixed.csv --target-residual 1.2 2>@1]
    list [regexp -all -line "^$stem-split.csv: split bias, 20 points, " $output] \
        [regexp -all -line "^$stem-mixed.csv: mixed bias, 20 points, " $output]
} -result {1 1}

# Options of bin/dawnring optimise

test wide-no-bias {--space wide without --bias} -body {
    dawnring_offline optimise --space wide --budget 4
} -returnCodes error -match glob -result "*dawnring: --space wide is searched one bias at a time: give --bias split, mixed or both*"

test wide-write {--write with the wide space, with and without --bias} -body {
    set messages {}
    foreach options {{--space wide --write} {--space wide --bias split --write} {--space wide_split --write}} {
        catch {dawnring_offline optimise {*}$options --budget 4} message
        lappend messages [lindex [regexp -line -inline {^dawnring: .*$} $message] 0]
    }
    join $messages \n
} -result {dawnring: only the full space is written to design/sensor.point, not wide
dawnring: only the full space is written to design/sensor.point, not wide
dawnring: only the full space is written to design/sensor.point, not wide_split}

test wide-bias-own-space {--bias with a space of one bias} -body {
    dawnring_offline optimise --space wide_split --bias split --budget 4
} -returnCodes error -match glob -result "*dawnring: --bias picks the bias of the full or the wide space, not of wide_split*"

test wide-evaluate-unknown {bin/dawnring evaluate refuses an unknown space before it writes anything} -body {
    set path [makeFile [with [with $point_text S 3] fh 6] evaluate_nokit.point]
    set folder [file join $scratch evaluate_nokit]
    catch {dawnring_offline evaluate $path $folder --space nokit} message
    list [lindex [regexp -line -inline {^dawnring: .*$} $message] 0] [file exists $folder]
} -result {{dawnring: evaluate: unknown space 'nokit' (full, full_split, full_mixed, wide_split, wide_mixed, ring_grid or split_grid)} 0}

test wide-evaluate {bin/dawnring evaluate at S 3 and fh 6 on each wide space writes the estimated cells and reaches ngspice at every corner} -body {
    set seen {}
    set resized [regsub -all -line {^L[cd] .*\n} [with [with $point_text S 3] fh 6] ""]
    foreach {space bias} {wide_split split wide_mixed mixed} {
        set text [with $resized bias $bias]
        if {$bias eq "mixed"} {
            append text "Lc 8\nLd 0.5\n"
        }
        set path [makeFile $text $space.point]
        set folder [file join $scratch evaluate_$space]
        catch {dawnring_offline evaluate $path $folder --space $space --mode estimated} message
        set ring [spice::slurp [file join $folder cells ring.spice]]
        set stage [spice::slurp [file join $folder cells ring_inv_f1.spice]]
        lappend seen [regexp -all -line {^xinv\d} $ring] [regexp -all -line {^xh\d} $stage] \
            [regexp -line -inline {^xbias .*$} $ring] \
            [string match "*ngspice exited non-zero, see [join [lmap corner {tt ss ff sf fs} {file join $folder $corner run.log}] {, }]*" $message]
    }
    set seen
} -result {2 6 {{xbias vbp vbn vdd vss ring_bias_split}} 1 2 6 {{xbias vbp vbn vdd vss ring_bias_mixed}} 1}

cleanupTests
