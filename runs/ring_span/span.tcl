#!/usr/bin/env tclsh
# Ring frequency over spans of whole periods against a 40-period reference
#
# Usage: tclsh runs/ring_span/span.tcl RING_FOLDER OUT
# RING_FOLDER holds signoff's ring run folders (tt, sf, fs, tt_sample_1). Each
# deck is run again with rises.ctl in place of its control block, which
# prints the first 60 rise times of ring_out at 0 C and at 100 C.

set here [file dirname [file normalize [info script]]]
set root [file dirname [file dirname $here]]
lappend auto_path [file join $root lib]
package require dawnring::spice

if {[llength $argv] != 2} {
    puts stderr "usage: span.tcl RING_FOLDER OUT"
    exit 2
}
lassign $argv source out
set control [spice::slurp [file join $here rises.ctl]]

# Decks with the rise-time control block
set runs {tt sf fs tt_sample_1}
foreach run $runs {
    set deck [spice::slurp [file join $source $run run.sp]]
    if {![regexp {(?s)^(.*?)\.control\n.*?\.endc\n(.*)$} $deck -> head tail]} {
        error "span: $source/$run/run.sp has no control block"
    }
    set folder [file join $out $run]
    file mkdir $folder
    file copy -force [file join $source $run cells.spice] [file join $folder cells.spice]
    spice::run $folder "$head$control$tail"
}

# Offsets of each span's frequency from the reference, in per cent
set spans {{6 21} {6 11} {6 10} {4 10} {3 10} {6 20} {6 6}}
set header [format "%-12s %4s" run temp]
foreach span $spans {
    append header [format " %9s" [join $span +]]
}
puts $header
foreach run $runs {
    set rises [dict create]
    foreach line [split [spice::slurp [file join $out $run run.log]] \n] {
        if {[regexp {^rise (\d+) (\d+) (\S+)} $line -> temp number time]} {
            dict set rises $temp $number $time
        }
    }
    foreach temp {0 100} {
        if {![dict exists $rises $temp 60]} {
            error "span: $run at $temp C printed fewer than 60 rises"
        }
        set reference [expr {40.0 / ([dict get $rises $temp 60] - [dict get $rises $temp 20])}]
        set row [format "%-12s %4d" $run $temp]
        foreach span $spans {
            lassign $span first count
            set frequency [expr {$count / ([dict get $rises $temp [expr {$first + $count}]] \
                - [dict get $rises $temp $first])}]
            append row [format " %+8.4f%%" [expr {100.0 * ($frequency / $reference - 1.0)}]]
        }
        puts $row
    }
}
