# Worker pool: child processes, at most N at once
package require Tcl 8.6
package provide dawnring::pool 1.0

namespace eval ::pool {
    variable state
}

# Runs each command (a list, as for exec) and returns one {status output}
# per command in the same order. Status is 0 when the command exited 0.
proc ::pool::run {commands workers} {
    variable state
    if {![string is entier -strict $workers] || $workers < 1} {
        error "pool: workers $workers must be a whole number of at least 1"
    }
    array unset state
    set state(queue) {}
    set number 0
    foreach command $commands {
        lappend state(queue) [list $number $command]
        set state(output,$number) ""
        incr number
    }
    set state(total) $number
    set state(running) 0
    for {set worker 0} {$worker < $workers} {incr worker} {
        next_job
    }
    while {$state(running) > 0} {
        vwait ::pool::state(running)
    }
    set results {}
    for {set number 0} {$number < $state(total)} {incr number} {
        lappend results [list $state(status,$number) $state(output,$number)]
    }
    array unset state
    return $results
}

proc ::pool::next_job {} {
    variable state
    if {[llength $state(queue)] == 0} {
        return
    }
    set state(queue) [lassign $state(queue) job]
    lassign $job number command
    if {[catch {open |[concat $command [list 2>@1]] r} channel]} {
        set state(status,$number) 1
        set state(output,$number) "pool: can't start [lindex $command 0]: $channel"
        next_job
        return
    }
    fconfigure $channel -blocking 0
    fileevent $channel readable [list ::pool::reader $channel $number]
    incr state(running)
}

proc ::pool::reader {channel number} {
    variable state
    append state(output,$number) [read $channel]
    if {![eof $channel]} {
        return
    }
    fconfigure $channel -blocking 1
    set state(status,$number) [catch {close $channel}]
    next_job
    incr state(running) -1
}
