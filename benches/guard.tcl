#!/usr/bin/env tclsh
# Guard bands of the optimiser's constraints from the mismatch samples of the ring bench

set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root lib]
package require dawnring::spice

# The counter's speed limit, which f_ff_max keeps three sigmas of f(0 C) under
set ceiling 1.5e9

proc fail {message} {
    puts stderr "guard: $message"
    exit 1
}

# Sample standard deviation, n - 1
proc sigma {values} {
    set count [llength $values]
    set mean [expr {[tcl::mathop::+ {*}$values] / double($count)}]
    set squares 0.0
    foreach value $values {
        set squares [expr {$squares + ($value - $mean) ** 2}]
    }
    return [expr {sqrt($squares / ($count - 1))}]
}

proc mean {values} {
    return [expr {[tcl::mathop::+ {*}$values] / double([llength $values])}]
}

proc main {arguments} {
    global ceiling
    set samples 30
    if {[lindex $arguments 0] eq "--samples"} {
        set arguments [lassign $arguments - samples]
        if {![string is integer -strict $samples] || $samples < 2} {
            error "--samples '$samples' must be a whole number of at least 2"
        }
    }
    if {[llength $arguments] != 1} {
        fail "usage: guard.tcl ?--samples N? FOLDER (a signoff run's spec/ring folder, the folder above it, or a folder of benches/estimated_samples.tcl)"
    }
    set folder [lindex $arguments 0]
    if {[file isdirectory [file join $folder spec ring]]} {
        set folder [file join $folder spec ring]
    }
    set folders [glob -nocomplain -types d -directory $folder *_sample_*]
    if {[llength $folders] != $samples} {
        error "$folder holds [llength $folders] sample folders, not $samples"
    }
    set numbers [lsort -integer [lmap path $folders {
        if {![regexp {^tt_sample_([1-9][0-9]*)$} [file tail $path] -> number]} {
            error "[file tail $path] is not a sample at tt"
        }
        set number
    }]]
    set expected {}
    for {set number 1} {$number <= $samples} {incr number} {
        lappend expected $number
    }
    if {$numbers ne $expected} {
        error "the samples are not numbered 1 to $samples"
    }

    # Each figure exactly once in its sample's log
    set logs {run.log {f_t0 f_ratio} post.log {residual_c resolution_c count_step_min}}
    set columns [dict create]
    foreach number $numbers {
        set sample [file join $folder tt_sample_$number]
        dict for {log names} $logs {
            set path [file join $sample $log]
            if {[catch {spice::figures [spice::slurp $path]} figures]} {
                error "$path: $figures"
            }
            foreach name $names {
                if {[catch {spice::figure $figures $name} value]} {
                    error "$path: $value"
                }
                dict lappend columns $name $value
            }
        }
    }

    set spread [expr {100.0 * 3 * [sigma [dict get $columns f_t0]] / [mean [dict get $columns f_t0]]}]
    puts "samples = $samples"
    puts [format "guard_ratio = %.4g" [expr {3 * [sigma [dict get $columns f_ratio]]}]]
    puts [format "guard_residual_c = %.4g" [expr {3 * [sigma [dict get $columns residual_c]]}]]
    puts [format "guard_resolution_c = %.4g" [expr {3 * [sigma [dict get $columns resolution_c]]}]]
    puts [format "guard_step = %.4g" [expr {3 * [sigma [dict get $columns count_step_min]]}]]
    puts [format "f_t0_3sigma_pct = %.4g" $spread]
    puts [format "f_ff_max = %.5g" [expr {$ceiling * (1.0 - $spread / 100.0)}]]
}

if {[catch {main $argv} message]} {
    fail $message
}
