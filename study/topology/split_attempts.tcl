#!/usr/bin/env tclsh
# Splits runs/topology-attempts.csv into the part file of each step in runs/topology/
#
#   tclsh study/topology/split_attempts.tcl

set here [file dirname [file normalize [info script]]]
source [file join $here sweep.tcl]

# Table, as comment lines and rows
set channel [open $attempts_table r]
set comments {}
set rows {}
foreach line [split [string trimright [read $channel] \n] \n] {
    if {[string match "#*" $line]} {
        lappend comments $line
    } elseif {![string match "step,*" $line]} {
        lappend rows $line
    }
}
close $channel

# The merge keeps a comment line once, so the Commit and Schematic lines that
# csv_header writes for every run are only under the first run. Each run here
# gets them back, and keeps the other comment lines that follow its own.
set shared [lrange $comments 1 2]
set runs {}
foreach line $comments {
    if {[regexp {^# Made by: tclsh (?:benches|study)/topology/sweep.tcl (.*) \(run [^)]*\)$} $line -> command]} {
        lappend runs [dict create made $line command $command extra {}]
    } elseif {$line ni $shared} {
        set last [lindex $runs end]
        dict lappend last extra $line
        lset runs end $last
    }
}

# Step, labels and row count of each run. A run without labels (ideal, stages,
# attempts tt of every configuration) takes the rows the step's other runs
# leave, so there may be one of them a step.
set factors {tt 1 corners 5 mismatch 30}
foreach step $steps {
    set step_rows($step) [lsearch -all -inline -glob $rows "$step,*"]
    set unknown($step) {}
    set known($step) 0
}
set index 0
foreach run $runs {
    set words [dict get $run command]
    set at [lsearch -exact $words -j]
    if {$at >= 0} {
        set words [lreplace $words $at [expr {$at + 1}]]
    }
    if {[lindex $words 0] eq "attempts"} {
        set step [lindex $words 1]
        set labels [lrange $words 2 end]
    } else {
        set step [lindex $words 0]
        set labels {}
    }
    dict set run step $step
    dict set run labels $labels
    if {[llength $labels]} {
        dict set run count [expr {[llength $labels] * [dict get $factors $step]}]
        incr known($step) [dict get $run count]
    } elseif {$unknown($step) ne ""} {
        error "two runs of step $step without labels"
    } else {
        set unknown($step) $index
    }
    lset runs $index $run
    incr index
}
foreach step $steps {
    if {$unknown($step) ne ""} {
        set run [lindex $runs $unknown($step)]
        dict set run count [expr {[llength $step_rows($step)] - $known($step)}]
        lset runs $unknown($step) $run
    }
}

# Part files, each run's comment lines ahead of its rows
file mkdir $parts_folder
foreach step $steps {
    set channel [open [file join $parts_folder $step.csv] w]
    puts $channel "[part_title $step], split from that table by study/topology/split_attempts.tcl"
    set next 0
    foreach run $runs {
        if {[dict get $run step] ne $step} {
            continue
        }
        puts $channel [dict get $run made]
        puts $channel [join $shared \n]
        foreach line [dict get $run extra] {
            puts $channel $line
        }
        set last [expr {$next + [dict get $run count] - 1}]
        foreach row [lrange $step_rows($step) $next $last] {
            set label [lindex [split $row ,] 1]
            if {[llength [dict get $run labels]] && $label ni [dict get $run labels]} {
                error "row $label of step $step is not one of [dict get $run command]"
            }
            puts $channel $row
        }
        set next [expr {$last + 1}]
    }
    if {$next != [llength $step_rows($step)]} {
        error "step $step has [llength $step_rows($step)] rows, its runs $next"
    }
    close $channel
}
