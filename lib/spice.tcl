# ngspice decks: composing, running in a run folder, and reading figures
package require Tcl 8.6
package require dawnring::pool
package provide dawnring::spice 1.0

namespace eval ::spice {
    variable corners {tt ss ff sf fs}
}

proc ::spice::pdk_root {} {
    global env
    if {![info exists env(PDK_ROOT)] || ![file isdirectory [file join $env(PDK_ROOT) sky130A]]} {
        error "spice: PDK_ROOT does not hold sky130A"
    }
    return $env(PDK_ROOT)
}

proc ::spice::model_line {corner {mismatch 0}} {
    variable corners
    if {$corner ni $corners} {
        error "spice: unknown corner '$corner' (one of $corners)"
    }
    set library [file join [pdk_root] sky130A libs.tech combined sky130.lib.spice]
    return ".lib $library [expr {$mismatch ? "${corner}_mm" : $corner}]"
}

# The checkout's commit, and whether tracked files differ from it, for the
# first line of a generated result
proc ::spice::commit_label {root} {
    set commit [exec git -C $root rev-parse --short HEAD]
    set dirty [exec git -C $root status --porcelain --untracked-files=no]
    return "commit $commit[expr {$dirty ne "" ? " with uncommitted changes" : ""}]"
}

proc ::spice::slurp {path} {
    if {![file readable $path]} {
        error "spice: can't read $path"
    }
    set channel [open $path]
    set text [read $channel]
    close $channel
    return $text
}

# A bench deck less its title line and .end, as signoff reads it
proc ::spice::body {path} {
    set lines [split [slurp $path] \n]
    set kept {}
    foreach line [lrange $lines 1 end] {
        if {[string tolower [string trim $line]] eq ".end"} continue
        lappend kept $line
    }
    return [join $kept \n]
}

# Title, models, seed, cells and body. A seed draws one mismatch sample.
proc ::spice::compose {title corner vdd cell_files body {seed ""}} {
    set text "* $title\n"
    append text [model_line $corner [expr {$seed ne ""}]] \n
    append text ".option seed=[expr {$seed eq "" ? 1 : $seed}] klu\n"
    foreach path $cell_files {
        append text [slurp $path] \n
    }
    append text $body \n
    append text ".param vdd=$vdd\n"
    append text ".end\n"
    return $text
}

# A run folder: its .spiceinit, with one thread, and the deck. Returns the deck's path.
proc ::spice::prepare {folder deck {name run}} {
    file mkdir $folder
    set channel [open [file join $folder .spiceinit] w]
    puts $channel "set num_threads=1\nset ngbehavior=hsa\nset ng_nomodcheck\nset numdgt=10"
    close $channel
    set path [file join $folder $name.sp]
    set channel [open $path w]
    puts -nonewline $channel $deck
    close $channel
    return $path
}

proc ::spice::keep_log {folder name log} {
    set channel [open [file join $folder $name.log] w]
    puts -nonewline $channel $log
    close $channel
}

# One ngspice process with one thread, in its own folder. Returns the log.
proc ::spice::run {folder deck {name run}} {
    global env
    set path [prepare $folder $deck $name]

    set saved [array get env SPICE_USERINIT_DIR]
    set env(SPICE_USERINIT_DIR) [file normalize $folder]
    set failed [catch {exec ngspice -b $path 2>@1} log options]
    array unset env SPICE_USERINIT_DIR
    array set env $saved

    keep_log $folder $name $log
    if {$failed && [lindex [dict get $options -errorcode] 0] ne "CHILDSTATUS"} {
        error "spice: ngspice did not run: $log"
    }
    if {$failed} {
        error "spice: ngspice exited non-zero, see [file join $folder $name.log]"
    }
    return $log
}

# Decks in folders of their own, as {folder deck ...}, run as at most
# `workers` ngspice processes at once. Returns the logs in the same order.
proc ::spice::run_parallel {jobs workers} {
    if {[llength $jobs] % 2} {
        error "spice: jobs must pair each folder with a deck"
    }
    set commands {}
    foreach {folder deck} $jobs {
        set path [prepare $folder $deck]
        lappend commands [list env SPICE_USERINIT_DIR=[file normalize $folder] ngspice -b $path]
    }
    set logs {}
    set failed {}
    foreach {folder deck} $jobs outcome [pool::run $commands $workers] {
        lassign $outcome status log
        keep_log $folder run $log
        if {$status != 0} {
            lappend failed [file join $folder run.log]
        }
        lappend logs $log
    }
    if {[llength $failed]} {
        error "spice: ngspice exited non-zero, see [join $failed {, }]"
    }
    return $logs
}

# A finite decimal number. Tcl's own test also takes NaN, Inf and hex.
proc ::spice::number {value} {
    return [regexp {^\s*[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?\s*$} $value]
}

# Every "name = value" line, as a dict of lists. A failed measure or an
# error line makes the whole log worthless; a value is judged when it is
# asked for.
proc ::spice::figures {log} {
    set figures [dict create]
    set problems {}
    foreach line [split $log \n] {
        if {[regexp -nocase {^\s*(error|fatal)\y} $line] || [regexp -nocase {failed!?\s*$} $line]
                || [regexp {Timestep too small|simulation\(s\) aborted} $line]} {
            lappend problems [string trim $line]
            continue
        }
        if {[regexp {^\s*([A-Za-z_]\w*)\s*=\s*(\S+)} $line -> name value]} {
            dict lappend figures [string tolower $name] $value
        }
    }
    if {[llength $problems]} {
        error "spice: [lindex $problems 0]"
    }
    if {[dict size $figures] == 0} {
        error "spice: the log holds no figures"
    }
    return $figures
}

# The single value of a figure; missing, repeated or not a number is an error
proc ::spice::figure {figures name} {
    if {![dict exists $figures $name]} {
        error "spice: no figure $name"
    }
    set values [dict get $figures $name]
    if {[llength $values] != 1} {
        error "spice: $name was printed [llength $values] times"
    }
    set value [lindex $values 0]
    if {![number $value]} {
        error "spice: $name = '$value' is not a number"
    }
    return $value
}
