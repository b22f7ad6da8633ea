#!/usr/bin/env tclsh
# Post script of the counter and sensor benches: every net that the deck
# presets with .ic, with every piece that RC extraction split it into, must
# start the transient at its preset level.
#
#   tclsh benches/preset_post.tcl ?FOLDER?     (FOLDER holds run.sp and run.log)
#
# ngspice holds a preset net at its level while it solves the initial
# operating point, and the net's other pieces follow through the wiring
# resistance. With uic there is no operating point and the pieces start at
# 0 V, so a log without an initial solution fails here.

set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root lib]
package require dawnring::spice

proc fail {message} {
    puts stderr "preset_post: $message"
    exit 1
}

proc slurp {path} {
    if {[catch {spice::slurp $path} text]} {
        fail $text
    }
    return $text
}

# Nets preset by the deck's .ic lines
proc preset_nets {deck} {
    set nets {}
    foreach line [split $deck \n] {
        if {[regexp -nocase {^\s*\.ic\y} $line]} {
            foreach {- net} [regexp -all -inline -nocase {v\(([^)]+)\)} $line] {
                lappend nets [string tolower $net]
            }
        }
    }
    if {![llength $nets]} {
        fail "run.sp presets no net"
    }
    return $nets
}

# Every "Initial Transient Solution" table of the log, as a list of dicts
proc solutions {log} {
    set tables {}
    set lines [split $log \n]
    set count [llength $lines]
    for {set index 0} {$index < $count} {incr index} {
        if {[string trim [lindex $lines $index]] ne "Initial Transient Solution"} continue

        # Title rule, blank, column heads and their rule come before the rows
        while {$index < $count && ![regexp {^\s*Node\s+Voltage\s*$} [lindex $lines $index]]} {
            incr index
        }
        incr index 2
        set table [dict create]
        for {} {$index < $count} {incr index} {
            set line [string trim [lindex $lines $index]]
            if {$line eq ""} break
            if {[llength $line] != 2 || ![spice::number [lindex $line 1]]} {
                fail "run.log: garbled line in the initial solution: $line"
            }
            dict set table [string tolower [lindex $line 0]] [lindex $line 1]
        }
        if {![dict size $table]} {
            fail "run.log: an initial solution without rows"
        }
        lappend tables $table
    }
    return $tables
}

proc main {arguments} {
    global env
    if {[llength $arguments] > 1} {
        fail "usage: preset_post.tcl ?FOLDER?"
    }
    set folder [lindex $arguments 0]
    if {$folder eq ""} {
        if {![info exists env(SIGNOFF_DIR)]} {
            fail "SIGNOFF_DIR is not set and no folder was given"
        }
        set folder $env(SIGNOFF_DIR)
    }
    set nets [preset_nets [slurp [file join $folder run.sp]]]
    set log [slurp [file join $folder run.log]]

    if {[regexp -nocase {IC on non-existent node - ([^,\s]+)} $log -> missing]} {
        fail "the preset names $missing, which is not in the netlist"
    }
    set tables [solutions $log]
    if {![llength $tables]} {
        fail "run.log has no initial transient solution (uic, or the run failed)"
    }

    set pieces {}
    set worst 0.0
    set worst_piece ""
    foreach table $tables {
        if {![dict exists $table vdd]} {
            fail "run.log: the initial solution has no vdd node"
        }
        set limit [expr {0.1 * [dict get $table vdd]}]
        foreach net $nets {
            # ngspice leaves nodes with # out of the table; those are the kit
            # schematic's, which RC extraction never splits
            if {[string first # $net] >= 0} continue
            if {![dict exists $table $net]} {
                fail "preset net $net is not in the initial solution"
            }
            set level [dict get $table $net]
            regsub -all {[][{}()*+?.\\^$|]} $net {\\&} quoted
            set pattern [expr {[string first . $net] < 0 ? "^(\[^.\]+\\.)?${quoted}__" : "^${quoted}__"}]
            dict for {node value} $table {
                if {![regexp $pattern $node]} continue
                dict set pieces $node 1
                set offset [expr {abs($value - $level)}]
                if {$offset > $worst} {
                    set worst $offset
                    set worst_piece $node
                }
                if {$offset > $limit} {
                    fail "piece $node starts at $value V, $offset V from its net $net ($level V)"
                }
            }
        }
    }
    puts "preset_nets = [llength [lsort -unique [lsearch -all -inline -not $nets *#*]]]"
    puts "preset_pieces = [dict size $pieces]"
    puts [format "preset_offset_mv = %.4f" [expr {1000.0 * $worst}]]
}

main $argv
