source [file join [file dirname [file normalize [info script]]] setup.tcl]
package require dawnring::spice
package require dawnring::evaluate

set script [file join $root benches study_pick.tcl]

# The records name their guard files relative to the checkout, as a run from
# it would, so the script runs there
set split tests/cases/study/sizing-split.csv
set mixed tests/cases/study/sizing-mixed.csv
set targets {--target-ratio 1.2 --target-residual 1.2 --target-resolution 0.4}

proc pick {args} {
    global root script
    if {[catch {exec tclsh $script {*}$args 2>@1} output]} {
        error [string trim [regsub {\nchild process exited abnormally$} $output ""]]
    }
    return $output
}
cd $root

# Bias and F of each listed point, in order
proc listed {output} {
    set points {}
    foreach {-> bias F} [regexp -all -line -inline {^  \d+\. (\S+) bias, F (\S+) uW: } $output] {
        lappend points $bias $F
    }
    return $points
}

proc lines {path} {
    return [split [string trim [spice::slurp $path]] \n]
}

proc write_lines {path lines} {
    set channel [open $path w]
    puts $channel [join $lines \n]
    close $channel
    return $path
}

# A copy of a record with one figure of the row at index `row` changed
proc edited {record name row column value} {
    global scratch
    set lines [lines $record]
    set space [lindex [lindex $lines 1] [expr {[lsearch [lindex $lines 1] space] + 1}]]
    set index [expr {3 + $row}]
    set cells [split [lindex $lines $index] ,]
    lset cells [lsearch [evaluate::record_columns $space] $column] $value
    return [write_lines [file join $scratch $name] [lreplace $lines $index $index [join $cells ,]]]
}

# Points meeting the design target: seven of the twelve, of which the five
# least F are listed. The split point at La 12 (ratio 1.19 at sf), the mixed
# points at Ld 2 (residual 1.22 C at fs) and Ld 4 (resolution 0.42) meet only
# the guarded limits, and the split point at fh 4 and the failed one neither.

test study-target {the best five by F meeting the design target} -body {
    set output [pick $split $mixed {*}$targets]
    list [regexp -inline -line {^\d+ of .*$} $output] [listed $output]
} -result {{{7 of 12 points meet the design target, 10 the guarded limits}} {split 126.8 mixed 128.8 split 131.8 split 136.8 mixed 141.8}}

test study-target-order {the records and their rows in the other order pick the same points} -body {
    set reversed {}
    foreach record [list $mixed $split] name {mixed.csv split.csv} {
        set lines [lines $record]
        lappend reversed [write_lines [file join $scratch reversed-$name] \
            [concat [lrange $lines 0 2] [lreverse [lrange $lines 3 end]]]]
    }
    listed [pick {*}$reversed {*}$targets]
} -result {split 126.8 mixed 128.8 split 131.8 split 136.8 mixed 141.8}

test study-target-binding {each listed point's worst figures with their corners, at the targets exactly} -body {
    lindex [split [pick $split {*}$targets] \n] 6
} -result "     ratio 1.2 at ss, residual 1.2 C at sf, resolution 0.4 C per count at tt, count step 72 at tt, f(0 C) 0.6 GHz at ff"

test study-target-variables {a listed point's variables} -body {
    lindex [split [pick $mixed {*}$targets] \n] 3
} -result "  1. mixed bias, F 128.8 uW: S 5, fn 1, fp 1, Ln 0.5, Lp 0.15, fh 3, Lh 0.5, ff 6, Lf 0.5, La 14, Lb 4, Lc 4, Ld 1"

test study-target-edges {the split point at Lb 8 just past each target drops out, and the sixth point comes in} -body {
    lmap {column value} {f_ratio_ss 1.1999 residual_c_sf 1.2001 resolution_c_tt 0.4001} {
        listed [pick [edited $split past-$column.csv 6 $column $value] $mixed {*}$targets]
    }
} -result {{split 126.8 mixed 128.8 split 136.8 mixed 141.8 mixed 146.8} {split 126.8 mixed 128.8 split 136.8 mixed 141.8 mixed 146.8} {split 126.8 mixed 128.8 split 136.8 mixed 141.8 mixed 146.8}}

# No point meets a ratio of 1.3, so the study falls back to the guarded limits

test study-fallback {the best five meeting the guarded limits, each with its distance from the target} -body {
    set output [pick $split $mixed --target-ratio 1.3 --target-residual 1.2 --target-resolution 0.4]
    list [listed $output] [lrange [split $output \n] 3 8]
} -result [list {mixed 101.8 split 106.8 mixed 116.8 split 126.8 mixed 128.8} [list \
    "No point meets the design target. Best by F meeting the guarded limits:" \
    "  1. mixed bias, F 101.8 uW: S 5, fn 1, fp 1, Ln 0.5, Lp 0.15, fh 3, Lh 0.5, ff 6, Lf 0.5, La 14, Lb 4, Lc 4, Ld 2" \
    "     ratio 1.21 at tt, residual 1.22 C at fs, resolution 0.31 C per count at tt, count step 72 at tt, f(0 C) 0.6 GHz at ff" \
    "     ratio 1.21 at tt against 1.3: 0.09 short" \
    "     residual 1.22 at fs against 1.2: 0.02 over" \
    "     resolution 0.31 at tt against 0.4: met"]]

# Against the target the penalised scores are 187.7 uW at Ld 2 (ratio 0.09
# and residual 0.02 C off), 191.4 uW at La 12 (ratio 0.11 off) and 196.0 uW
# at La 10 (ratio 0.09 off)
test study-fallback-best {the best of all points against the target, with the records in both orders} -body {
    lmap records [list [list $split $mixed] [list $mixed $split]] {
        set output [pick {*}$records --target-ratio 1.3 --target-residual 1.2 --target-resolution 0.4]
        lrange [split $output \n] end-3 end
    }
} -result [lrepeat 2 [list \
    "Best of all points against the design target: mixed bias, F 187.7 uW: S 5, fn 1, fp 1, Ln 0.5, Lp 0.15, fh 3, Lh 0.5, ff 6, Lf 0.5, La 14, Lb 4, Lc 4, Ld 2" \
    "  ratio 1.21 at tt against 1.3: 0.09 short" \
    "  residual 1.22 at fs against 1.2: 0.02 over" \
    "  resolution 0.31 at tt against 0.4: met"]]

test study-fallback-none {no point meets even the guarded limits} -body {
    set output [pick $split --target-ratio 1.3 --guards [file join $scratch strict-%s.txt]]
} -setup {
    write_lines [file join $scratch strict-split.txt] {guard_ratio 0.5 guard_residual_c 0.2 guard_resolution_c 0.05
        guard_step 4 f_ff_max 1.4e9}
} -match glob -result "*0 of 7 points meet the design target, 0 the guarded limits
No point meets the design target or the guarded limits. 6 of 7 meet the specification's limits without guard bands.
Nearest by F against the specification's limits without guard bands, those meeting them first:
*Best of all points against the design target: split bias, F * uW: *"

# Where no point meets even the guarded limits, the five nearest points
# against the specification's limits with every band at zero: those that meet
# them by F, then the rest by F. The mixed record's points all meet them; a
# figure moved just past a limit is scored again as the record's own run
# would have scored it, so that the record still reads back.

proc rescored {record name row column value} {
    global root
    set path [edited $record $name $row $column $value]
    set settings [evaluate::record_settings $path]
    set space [dict get $settings space]
    set bias [evaluate::space_bias $space]
    set base [evaluate::sizing_base [evaluate::space_base $space [point::read [file join $root design sensor.point]]] \
        [dict get $settings guards] $bias {}]
    set lines [lines $path]
    set columns [evaluate::record_columns $space]
    set index [expr {3 + $row}]
    set cells [split [lindex $lines $index] ,]
    set point [dict create]
    set figures [dict create]
    foreach column $columns value $cells {
        if {$column in [dict keys [evaluate::space $space]]} {
            dict set point $column $value
        } elseif {$column ni {state F feasible conversion_uw}} {
            dict set figures $column $value
        }
    }
    set result [evaluate::score $figures [evaluate::point $base $point] $space]
    lset cells [lsearch $columns F] [dict get $result F]
    lset cells [lsearch $columns feasible] [dict get $result feasible]
    return [write_lines $path [lreplace $lines $index $index [join $cells ,]]]
}

set strict [list --target-ratio 1.3 --guards [file join $scratch strict-%s.txt]]
write_lines [file join $scratch strict-mixed.txt] {guard_ratio 0.5 guard_residual_c 0.2 guard_resolution_c 0.05
    guard_step 4 f_ff_max 1.4e9}

test study-nearest {the five nearest points against the specification's limits, least F first} -body {
    set output [pick $mixed {*}$strict]
    list [listed $output] [lrange [split $output \n] 2 7]
} -result [list {mixed 101.8 mixed 116.8 mixed 128.8 mixed 141.8 mixed 146.8} [list \
    "No point meets the design target or the guarded limits. 5 of 5 meet the specification's limits without guard bands." \
    "Nearest by F against the specification's limits without guard bands, those meeting them first:" \
    "  1. mixed bias, F 101.8 uW: S 5, fn 1, fp 1, Ln 0.5, Lp 0.15, fh 3, Lh 0.5, ff 6, Lf 0.5, La 14, Lb 4, Lc 4, Ld 2" \
    "     ratio 1.21 at tt, residual 1.22 C at fs, resolution 0.31 C per count at tt, count step 72 at tt, f(0 C) 0.6 GHz at ff" \
    "     specification's limits: met" \
    "     ratio 1.21 at tt against 1.3: 0.09 short"]]

test study-nearest-order {the rows in the other order list the same points} -body {
    set lines [lines $mixed]
    set reversed [write_lines [file join $scratch nearest-reversed.csv] \
        [concat [lrange $lines 0 2] [lreverse [lrange $lines 3 end]]]]
    listed [pick $reversed {*}$strict]
} -result {mixed 101.8 mixed 116.8 mixed 128.8 mixed 141.8 mixed 146.8}

# The point at Ld 2 (row 2, least F) at each limit stays first, and just past
# it drops behind the four that meet them, with the row it misses named
test study-nearest-edges {the least-F point exactly at each limit, and just past it} -body {
    lmap {column at past} {f_ratio_sf 1.15 1.1499 residual_c_fs 1.5 1.5001 resolution_c_tt 0.5 0.5001} {
        set output [pick [rescored $mixed at-$column.csv 2 $column $at] {*}$strict]
        set first [lrange [listed $output] 0 1]
        set output [pick [rescored $mixed past-$column.csv 2 $column $past] {*}$strict]
        list $first [regexp -inline -line {^No point .*$} $output] [lrange [listed $output] 0 8] \
            [regexp -inline -line {missed, .*$} $output]
    }
} -result [list \
    [list {mixed 101.8} {{No point meets the design target or the guarded limits. 4 of 5 meet the specification's limits without guard bands.}} \
        {mixed 116.8 mixed 128.8 mixed 141.8 mixed 146.8 mixed} {{missed, frequency_ratio at sf}}] \
    [list {mixed 101.8} {{No point meets the design target or the guarded limits. 4 of 5 meet the specification's limits without guard bands.}} \
        {mixed 116.8 mixed 128.8 mixed 141.8 mixed 146.8 mixed} {{missed, fit_residual at fs}}] \
    [list {mixed 101.8} {{No point meets the design target or the guarded limits. 4 of 5 meet the specification's limits without guard bands.}} \
        {mixed 116.8 mixed 128.8 mixed 141.8 mixed 146.8 mixed} {{missed, resolution at tt}}]]

# Two points past a limit, in both orders of F: the one with the smaller
# penalised F comes first among those that miss
test study-nearest-missing-order {two points past the limits are listed after those that meet them, the lesser F first} -body {
    set once [rescored $mixed two-a.csv 0 residual_c_fs 1.6]
    set twice [rescored $once two-b.csv 2 residual_c_fs 2.5]
    set output [pick $twice {*}$strict]
    set swapped [rescored [rescored $mixed two-c.csv 0 residual_c_fs 2.5] two-d.csv 2 residual_c_fs 1.6]
    set other [pick $swapped {*}$strict]
    list [regexp -all -inline -line {^  \d\. .*Ld \d$} $output] [regexp -all -inline -line {^  \d\. .*Ld \d$} $other]
} -match glob -result {{{*1. mixed bias, F 116.8*Ld 4} {*2. mixed bias, F 141.8*Ld 1} {*3. mixed bias, F 146.8*Ld 1} {*4. mixed bias, F *Ld 1} {*5. mixed bias, F *Ld 2}} {{*1. mixed bias, F 116.8*Ld 4} {*2. mixed bias, F 141.8*Ld 1} {*3. mixed bias, F 146.8*Ld 1} {*4. mixed bias, F *Ld 2} {*5. mixed bias, F *Ld 1}}}

# Guard bands and targets given against the records' own

test study-guards-given {guard files given in place of the records' own} -body {
    set folder [makeDirectory given]
    foreach bias {split mixed} {
        set lines [lines tests/cases/study/guards-$bias.txt]
        write_lines [file join $folder guards-$bias.txt] \
            [string map {"guard_ratio 0.02" "guard_ratio 0.05" "guard_ratio 0.03" "guard_ratio 0.05"} $lines]
    }
    set output [pick $split $mixed {*}$targets --guards [file join $folder guards-%s.txt]]
    list [lindex [split $output \n] 0] [regexp -inline -line {^\d+ of .*$} $output]
} -result [list "$split: split bias, 7 points, guard bands from [file join $scratch given guards-split.txt], target ratio at least 1.2, residual at most 1.2 C, resolution at most 0.4 C per count" {{7 of 12 points meet the design target, 9 the guarded limits}}]

test study-record-target {a record's own target, and one given in its place} -body {
    set lines [lines $split]
    lset lines 1 [string map {" guards " " target-resolution 0.41 guards "} [lindex $lines 1]]
    set record [write_lines [file join $scratch own-target.csv] $lines]
    set own [pick $record]
    set given [pick $record --target-resolution 0.35]
    list [lindex [split $own \n] 0] [regexp -inline -line {^\d+ of .*$} $own] [regexp -inline -line {^\d+ of .*$} $given]
} -result [list "[file join $scratch own-target.csv]: split bias, 7 points, guard bands from tests/cases/study/guards-split.txt, target resolution at most 0.41 C per count" {{5 of 7 points meet the design target, 5 the guarded limits}} {{4 of 7 points meet the design target, 5 the guarded limits}}]

test study-no-target {records made without a target and none given} -body {
    pick $split $mixed
} -returnCodes error -result "study_pick: tests/cases/study/sizing-split.csv: no design target, from its settings or given"

test study-target-refused {a target off its row's range} -body {
    lmap option {{--target-ratio 1.1} {--target-resolution 0.5001} {--target-residual 1.2C}} {
        catch {pick $split {*}$option} message
        set message
    }
} -result {{study_pick: evaluate: target_ratio 1.1 must be a number of at least the limit 1.15} {study_pick: evaluate: target_resolution_c 0.5001 must be a number above 0 and at most the limit 0.5} {study_pick: evaluate: target_residual_c 1.2C must be a number above 0 and at most the limit 1.5}}

# Records and guard files that can't be read

test study-record-missing {a record that is not there} -body {
    pick $split [file join $scratch none.csv] {*}$targets
} -returnCodes error -match glob -result "study_pick: can't read the record *none.csv"

test study-record-garbled {a garbled F and a garbled figure} -body {
    lmap {column value} {F 12x.8 power_uw_tt 40.O} {
        catch {pick [edited $split garbled-$column.csv 0 $column $value] {*}$targets} message
        regsub {^study_pick: evaluate: \S+: } $message {}
    }
} -result {{F = '12x.8' is not a number} {power_uw_tt = '40.O' is not a number}}

test study-record-rescored {a row whose F its figures do not give} -body {
    pick [edited $mixed rescored.csv 1 F 146.9] {*}$targets
} -returnCodes error -match glob -result "study_pick: evaluate: *rescored.csv holds F 146.9 (1) at S 5, *, Lc 8, Ld 1, and its figures give 146.816 (1)"

test study-record-no-settings {a record without its settings line} -body {
    set lines [lines $split]
    pick [write_lines [file join $scratch unset.csv] [lreplace $lines 1 1]] {*}$targets
} -returnCodes error -match glob -result "study_pick: *unset.csv has no settings line"

test study-record-other-space {a record whose settings name another space than its columns} -body {
    set lines [lines $split]
    lset lines 1 [string map {full_split full_mixed} [lindex $lines 1]]
    pick [write_lines [file join $scratch other.csv] $lines] {*}$targets
} -returnCodes error -match glob -result "study_pick: evaluate: *other.csv does not have the columns of a record of the space full_mixed"

test study-record-garbled-settings {a settings line that is not names and values} -body {
    set lines [lines $split]
    pick [write_lines [file join $scratch odd.csv] [lreplace $lines 1 1 "# search seed 1 space"]] {*}$targets
} -returnCodes error -match glob -result "study_pick: *odd.csv: the settings line is not a list of names and values with the space"

test study-guards-missing {a guard file that is not there} -body {
    pick $split {*}$targets --guards [file join $scratch absent-%s.txt]
} -returnCodes error -match glob -result "study_pick: evaluate: can't read the guard bands *absent-split.txt"

test study-guards-lacking {a guard file without one of its keys} -body {
    write_lines [file join $scratch lacking-split.txt] {guard_ratio 0.02 guard_residual_c 0.2 guard_resolution_c 0.05 guard_step 4}
    pick $split {*}$targets --guards [file join $scratch lacking-%s.txt]
} -returnCodes error -match glob -result "study_pick: evaluate: *lacking-split.txt has no f_ff_max"

test study-usage {no record, an unknown option, an option without its value} -body {
    lmap arguments [list {} [list $split --target-bow 1] [list $split --guards]] {
        catch {pick {*}$arguments} message
        string range $message 0 16
    }
} -result {{usage: study_pick} {usage: study_pick} {usage: study_pick}}

cleanupTests
