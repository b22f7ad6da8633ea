# Runs every tests/*.test file in its own tclsh and judges the results.
# tcltest exits 0 even when a test fails, so failures are read from the output.

# An optional argument names another folder of test files (the runner's own
# tests), and a second one a pattern of file names (make test-optimiser).
set here [file dirname [file normalize [info script]]]
set pattern *.test
if {[llength $argv] > 2} {
    puts "usage: tclsh tests/all.tcl ?FOLDER? ?PATTERN?"
    exit 1
}
if {[llength $argv] >= 1} {
    set here [file normalize [lindex $argv 0]]
}
if {[llength $argv] == 2} {
    set pattern [lindex $argv 1]
}

proc known_misses {path} {
    set misses [dict create]
    if {![file exists $path]} {
        return $misses
    }
    set channel [open $path]
    foreach line [split [read $channel] \n] {
        set line [string trim $line]
        if {$line eq "" || [string match "#*" $line]} continue
        set reason [string trim [string range $line [string length [lindex $line 0]] end]]
        dict set misses [lindex $line 0] $reason
    }
    close $channel
    return $misses
}

# tcltest's account of a failed test, from its first "----" line, such as
# the result it gave against the one it should have given, each line indented
proc account {output test indent} {
    set lines {}
    set inside 0
    foreach line [split $output \n] {
        if {$line eq "==== $test FAILED"} {
            break
        }
        if {[string match "==== $test *FAILED" $line]} {
            set inside 1
        } elseif {$inside && ([llength $lines] || [string match "---- *" $line])} {
            lappend lines "$indent$line"
        }
    }
    return [join $lines \n]
}

set misses [known_misses [file join $here known_misses]]
set passed 0
set failed 0
set unexpected {}
set listed {}
set accounts [dict create]
set sources {}
set files [lsort [glob -nocomplain -directory $here $pattern]]
if {[llength $files] == 0} {
    puts "no test files in $here"
    exit 1
}

foreach file $files {
    set name [file tail $file]
    set channel [open $file]
    append sources [read $channel] \n
    close $channel
    set status [catch {exec [info nameofexecutable] $file 2>@1} output]
    set total [regexp -line -inline {^\S+:\s+Total\s+(\d+)\s+Passed\s+(\d+)\s+Skipped\s+(\d+)\s+Failed\s+(\d+)} $output]
    if {$total eq ""} {
        puts "---- $name did not finish:"
        puts $output
        incr failed
        lappend unexpected $name
        continue
    }
    lassign $total -> count pass skip fail
    if {$skip > 0} {
        puts "---- $name skipped $skip tests, which counts as failing"
        incr failed $skip
        lappend unexpected "$name (skipped)"
    }
    incr passed $pass
    foreach {-> test} [regexp -all -line -inline {^==== (\S+) FAILED} $output] {
        incr failed
        if {[dict exists $misses $test]} {
            lappend listed $test
            dict set accounts $test [account $output $test "      "]
        } else {
            lappend unexpected $test
            puts "---- $name: $test failed"
            set text [account $output $test "    "]
            if {$text ne ""} {
                puts $text
            }
        }
    }
    if {$status} {
        puts "---- $name exited with an error:\n$output"
        incr failed
        lappend unexpected $name
    }
}

if {[dict size $misses]} {
    puts "Known misses (tests/known_misses):"
    dict for {test reason} $misses {
        # a miss whose test is in none of the files run (a pattern chose
        # others) was not run, so it is neither failed nor passed
        if {$test in $listed} {
            set seen failed
        } elseif {[regexp "(^|\n)\\s*test\\s+[regsub -all {\W} $test {\\&}]\\s" $sources]} {
            set seen "passed now, remove from the list"
        } else {
            set seen "not in the files run"
        }
        puts "  $test: $reason ($seen)"
        if {[dict exists $accounts $test] && [dict get $accounts $test] ne ""} {
            puts [dict get $accounts $test]
        }
    }
}
puts "$passed passed, $failed failed"
exit [expr {[llength $unexpected] > 0}]
