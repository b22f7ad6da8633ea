#!/usr/bin/env tclsh
# Mismatch samples of the ring bench at tt on the estimated netlists, in
# folders as signoff leaves them, for benches/guard.tcl
# Usage: tclsh benches/estimated_samples.tcl FOLDER ?--samples N? ?-j N? ?--point POINT?

set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root lib]
package require dawnring::point
package require dawnring::spice
package require dawnring::evaluate

proc usage {} {
    puts stderr "usage: estimated_samples.tcl FOLDER ?--samples N? ?-j N? ?--point POINT?"
    exit 2
}

# Sample k takes seed k in the kit's tt_mm section, as signoff's samples do
proc samples {folder count workers point_file} {
    global root
    set cells [evaluate::estimated_cells $point_file $folder]
    set body [spice::body [file join $root benches ring.sp]]
    set jobs {}
    for {set sample 1} {$sample <= $count} {incr sample} {
        lappend jobs [file join $folder tt_sample_$sample] \
            [spice::compose "ring bench at tt, estimated cells, sample $sample" tt 1.8 $cells $body $sample]
    }
    spice::run_parallel $jobs $workers
    foreach {run -} $jobs {
        set posted [exec tclsh [file join $root benches ring_post.tcl] [file join $run run.log] $point_file 2>@1]
        set channel [open [file join $run post.log] w]
        puts -nonewline $channel $posted
        close $channel
    }
}

proc main {arguments} {
    global root
    if {[llength $arguments] < 1} usage
    set arguments [lassign $arguments folder]
    set options [dict create samples 100 j 1 point [file join $root design sensor.point]]
    foreach {option value} $arguments {
        set key [string trimleft $option -]
        if {![dict exists $options $key] || $value eq ""} usage
        dict set options $key $value
    }
    dict with options {}
    if {![string is integer -strict $samples] || $samples < 2} {
        error "--samples $samples must be a whole number of at least 2"
    }
    if {![string is integer -strict $j] || $j < 1} {
        error "-j $j must be a whole number of at least 1"
    }
    point::read $point
    file delete -force $folder
    file mkdir $folder
    samples $folder $samples $j $point
    puts "wrote $samples samples into $folder"
}

if {[catch {main $argv} message]} {
    puts stderr "estimated_samples: $message"
    exit 1
}
