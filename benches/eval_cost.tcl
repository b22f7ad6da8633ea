#!/usr/bin/env tclsh
# Cost of one evaluation at the five corners in each mode, one mode after another
# Usage: tclsh benches/eval_cost.tcl --out CSV ?--point POINT? ?--modes MODES?

set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root lib]
package require dawnring::spice
package require dawnring::evaluate

# Seconds between looks at the evaluation's process tree. A process that
# lives less than this can be missed, and each figure of a step read from
# the looks is good to about one interval.
set interval 0.25
set ticks 100.0

proc usage {} {
    puts stderr "usage: tclsh benches/eval_cost.tcl --out CSV ?--point POINT? ?--modes MODES?"
    exit 2
}

proc now {} {
    return [expr {[clock milliseconds] / 1000.0}]
}

# Fields of /proc/PID/stat after the command name, which may hold spaces.
# Returns {ppid cpu_s threads start} or "" once the process is gone.
proc stat {pid} {
    global ticks
    if {[catch {open /proc/$pid/stat} channel]} {
        return ""
    }
    set text [read $channel]
    close $channel
    set fields [split [string trim [string range $text [string last ) $text]+2 end]]]
    lassign [lrange $fields 11 12] utime stime
    return [list [lindex $fields 1] [expr {($utime + $stime) / $ticks}] [lindex $fields 17] [lindex $fields 19]]
}

# User and system time of this process's waited-for children, in seconds
proc children_cpu {} {
    global ticks
    set channel [open /proc/self/stat]
    set text [read $channel]
    close $channel
    set fields [split [string trim [string range $text [string last ) $text]+2 end]]]
    return [expr {([lindex $fields 13] + [lindex $fields 14]) / $ticks}]
}

proc command_line {pid} {
    if {[catch {open /proc/$pid/cmdline} channel]} {
        return ""
    }
    fconfigure $channel -translation binary
    set text [read $channel]
    close $channel
    return [split [string trimright $text \0] \0]
}

proc children {pid} {
    if {[catch {open /proc/$pid/task/$pid/children} channel]} {
        return {}
    }
    set text [read $channel]
    close $channel
    return $text
}

# The step that a process belongs to: an ngspice run by its corner's
# folder, anything else by the program and script of its branch's first
# process under the evaluation
proc step {words} {
    set program [file tail [lindex $words 0]]
    if {$program eq "env"} {
        set words [lrange $words [lsearch -glob $words ngspice*] end]
        set program [file tail [lindex $words 0]]
    }
    if {[string match ngspice* $program]} {
        return "ngspice [file tail [file dirname [lindex $words end]]]"
    }
    if {[string match tclsh* $program]} {
        return "tclsh [file tail [lindex $words 1]]"
    }
    if {[lsearch -exact $words extract] >= 0} {
        return "signoff extract"
    }
    return $program
}

# One look at every process under the evaluation
proc look {root_pid} {
    global seen
    set time [now]
    set queue [list $root_pid ""]
    while {[llength $queue]} {
        set queue [lassign $queue pid parent_step]
        set fields [stat $pid]
        if {$fields eq ""} continue
        lassign $fields - cpu threads start
        set key $pid/$start
        if {![dict exists $seen $key]} {
            set words [command_line $pid]
            set name [expr {$pid == $root_pid ? "evaluate" : [step $words]}]
            if {$parent_step ne "" && $parent_step ne "evaluate" && ![string match ngspice* $name]} {
                set name $parent_step
            }
            dict set seen $key [dict create step $name program [file tail [lindex $words 0]] \
                first $time last $time cpu $cpu threads $threads]
        }
        if {[dict get $seen $key program] in {env sh}} {
            set words [command_line $pid]
            dict set seen $key program [file tail [lindex $words 0]]
        }
        dict set seen $key last $time
        dict set seen $key cpu $cpu
        if {$threads > [dict get $seen $key threads]} {
            dict set seen $key threads $threads
        }
        set name [dict get $seen $key step]
        foreach child [children $pid] {
            lappend queue $child $name
        }
    }
}

proc watch {channel root_pid} {
    global done interval
    look $root_pid
    if {!$done} {
        after [expr {int($interval * 1000)}] [list watch $channel $root_pid]
    }
}

proc drain {channel} {
    global output done
    append output [read $channel]
    if {[eof $channel]} {
        set done 1
    }
}

# One evaluation, watched. Returns its wall time, its tree's CPU time from
# the kernel's count for waited-for children, and the looks at its processes.
proc evaluation {point mode folder} {
    global root seen output done
    file delete -force $folder
    set seen [dict create]
    set output ""
    set done 0
    set command [list [info nameofexecutable] [file join $root bin dawnring] evaluate $point $folder \
        --mode $mode --jobs 1]
    set cpu [children_cpu]
    set start [now]
    set channel [open |[concat $command [list 2>@1]] r]
    fconfigure $channel -blocking 0
    fileevent $channel readable [list drain $channel]
    watch $channel [pid $channel]
    vwait done
    fconfigure $channel -blocking 1
    set failed [catch {close $channel} message]
    set wall [expr {[now] - $start}]
    set cpu [expr {[children_cpu] - $cpu}]
    foreach pending [after info] {
        after cancel $pending
    }
    if {$failed} {
        error "the $mode evaluation failed: [string trim $output]"
    }
    evaluate::read_figures $output full
    return [dict create wall $wall cpu $cpu seen $seen]
}

# One row per step: the span from its first to its last look, the CPU
# time of its processes at their last look, and the most threads that any
# of its programs had
proc steps {seen} {
    set rows [dict create]
    dict for {key process} $seen {
        set name [dict get $process step]
        set program [dict get $process program]
        if {![dict exists $rows $name]} {
            dict set rows $name [dict create first [dict get $process first] last [dict get $process last] \
                cpu 0.0 programs [dict create]]
        }
        dict with rows $name {
            set first [expr {min($first, [dict get $process first])}]
            set last [expr {max($last, [dict get $process last])}]
            set cpu [expr {$cpu + [dict get $process cpu]}]
            if {![dict exists $programs $program] || [dict get $programs $program] < [dict get $process threads]} {
                dict set programs $program [dict get $process threads]
            }
        }
    }
    return $rows
}

proc main {arguments} {
    global root argv interval
    set out ""
    set point [file join $root design sensor.point]
    set modes $evaluate::modes
    while {[llength $arguments]} {
        set arguments [lassign $arguments option value]
        switch -- $option {
            --out {set out $value}
            --point {set point $value}
            --modes {set modes $value}
            default usage
        }
    }
    if {$out eq ""} usage
    foreach mode $modes {
        if {$mode ni $evaluate::modes} usage
    }

    set lines {}
    foreach mode $modes {
        set measured [evaluation $point $mode [file join $root build eval_cost $mode]]
        puts [format "%s: %.1f s wall, %.1f s CPU" $mode [dict get $measured wall] [dict get $measured cpu]]
        lappend lines [format "%s,evaluation,%.1f,%.1f," $mode [dict get $measured wall] [dict get $measured cpu]]
        set rest_wall [dict get $measured wall]
        set rest_cpu [dict get $measured cpu]
        dict for {name row} [steps [dict get $measured seen]] {
            set programs [join [lmap {program threads} [dict get $row programs] {string cat $program:$threads}] " "]
            set line [format "%s,%s,%.2f,%.2f,%s" $mode $name \
                [expr {[dict get $row last] - [dict get $row first]}] [dict get $row cpu] $programs]
            puts "  $line"
            lappend lines $line
            if {$name ne "evaluate"} {
                set rest_wall [expr {$rest_wall - ([dict get $row last] - [dict get $row first])}]
                set rest_cpu [expr {$rest_cpu - [dict get $row cpu]}]
            }
        }

        # What no look caught: the evaluation's own work and its short children
        lappend lines [format "%s,rest,%.2f,%.2f," $mode $rest_wall $rest_cpu]
        flush stdout
    }

    # The label is taken before the file is opened, since opening it empties a tracked file
    set label [spice::commit_label $root]
    set cores [lindex [regexp -inline -line {^Cpus_allowed_list:\s*(\S+)} [spice::slurp /proc/self/status]] 1]
    set channel [open $out w]
    puts $channel "# Generated by tclsh benches/eval_cost.tcl [join $argv] at $label, on CPU $cores:\
        bin/dawnring evaluate [file tail $point] --jobs 1 at the five corners, one mode after another.\
        An evaluation's wall and CPU times are the whole command's (CPU from the kernel's count of its\
        waited-for processes). Each step's are read from looks at its processes every $interval s,\
        from first to last look, so they are good to about $interval s and miss processes shorter than that."
    puts $channel "mode,step,wall_s,cpu_s,threads"
    puts $channel [join $lines \n]
    close $channel
    puts "wrote $out"
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {main $argv} message]} {
        puts stderr "eval_cost: $message"
        exit 1
    }
}
