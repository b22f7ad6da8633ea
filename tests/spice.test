source [file join [file dirname [file normalize [info script]]] setup.tcl]
package require dawnring::spice

proc log_case {name} {
    global root
    return [spice::slurp [file join $root tests cases logs $name.log]]
}

test spice-figures-good {names are lower case, values kept in order} -body {
    set figures [spice::figures [log_case good]]
    list [spice::figure $figures f_t0] [spice::figure $figures power_uw] [spice::figure $figures supply]
} -result {4.622243e+08 1.354729e+02 -7.747987e-05}

test spice-failed-measure {a failed measure voids the log} -body {
    spice::figures [log_case failed_measure]
} -returnCodes error -match glob -result "*measure*t_last*"

test spice-garbled {a figure that is no number fails when asked for} -body {
    spice::figure [spice::figures [log_case garbled]] f_t0
} -returnCodes error -result "spice: f_t0 = '4.62x243e+08' is not a number"

test spice-nan {NaN is not a number here} -body {
    spice::figure [dict create f_t0 NaN] f_t0
} -returnCodes error -result "spice: f_t0 = 'NaN' is not a number"

test spice-truncated {a log cut off before the prints} -body {
    spice::figure [spice::figures [log_case truncated]] f_ratio
} -returnCodes error -match glob -result "*no figure f_ratio*"

test spice-empty {an empty log} -body {
    spice::figures [log_case empty]
} -returnCodes error -match glob -result "*no figures*"

test spice-twice {a figure printed twice is not one figure} -body {
    spice::figure [spice::figures [log_case twice]] f_ratio
} -returnCodes error -match glob -result "*printed 2 times*"

test spice-missing-log {a log that is not there} -body {
    spice::slurp [file join $root tests cases logs no-such.log]
} -returnCodes error -match glob -result "*can't read*"

test spice-corner {a corner that the kit's library does not have} -body {
    spice::model_line nokit
} -returnCodes error -match glob -result "*unknown corner 'nokit'*"

test spice-mismatch-section {a seed selects the mismatch section} -body {
    list [lindex [spice::model_line ss] end] [lindex [spice::model_line tt 1] end]
} -result {ss tt_mm}

test spice-no-kit {a PDK_ROOT without sky130A} -setup {
    set saved $env(PDK_ROOT)
    set env(PDK_ROOT) [makeDirectory nokit]
} -body {
    spice::model_line tt
} -cleanup {
    set env(PDK_ROOT) $saved
} -returnCodes error -match glob -result "*does not hold sky130A*"

test spice-body {the title line and .end are dropped} -body {
    set path [makeFile "Title line\nV1 a 0 1\n.end\n" deck.sp]
    spice::body $path
} -result "V1 a 0 1\n"

# Every ngspice run is one thread, set in its folder's own .spiceinit

test spice-run-init {the run folder's .spiceinit} -body {
    set folder [makeDirectory init]
    spice::run $folder "init test\nV1 a 0 1\nR1 a 0 1k\n.op\n.end\n"
    lsort [split [string trim [spice::slurp [file join $folder .spiceinit]]] \n]
} -result {{set ng_nomodcheck} {set ngbehavior=hsa} {set num_threads=1} {set numdgt=10}}

# Decks run side by side, each in its own folder. The ten digits of each
# figure come from numdgt in the folder's own .spiceinit.

test spice-parallel-order {logs come back in the order of the decks} -body {
    set folder [makeDirectory parallel]
    set jobs {}
    foreach name {first second third} volts {1 2 3} {
        lappend jobs [file join $folder $name] \
            "$name\nV1 a 0 $volts\nR1 a 0 1k\n.control\nop\nlet $name = v(a)\nprint $name\n.endc\n.end\n"
    }
    set logs [spice::run_parallel $jobs 2]
    list [lmap log $logs name {first second third} {spice::figure [spice::figures $log] $name}] \
        [lmap name {first second third} {file exists [file join $folder $name .spiceinit]}]
} -result {{1.0000000000e+00 2.0000000000e+00 3.0000000000e+00} {1 1 1}}

test spice-parallel-failed {a deck that fails is named, and the others keep their logs} -body {
    set folder [makeDirectory parallel-failed]
    set jobs [list [file join $folder good] "good\nV1 a 0 1\nR1 a 0 1k\n.op\n.end\n" \
        [file join $folder bad] "bad\nV1 a 0 1\nX1 a b nosuch\n.op\n.end\n"]
    set code [catch {spice::run_parallel $jobs 2} message]
    list $code [string match "spice: ngspice exited non-zero, see *bad/run.log" $message] \
        [file exists [file join $folder good run.log]]
} -result {1 1 1}

test spice-parallel-unpaired {a folder without its deck} -body {
    spice::run_parallel [list [makeDirectory unpaired]] 1
} -returnCodes error -result "spice: jobs must pair each folder with a deck"

cleanupTests
