source [file join [file dirname [file normalize [info script]]] setup.tcl]

# tests/all.tcl on a folder of cases: its exit status and its last line
proc run_all {case} {
    global root
    set status [catch {exec [info nameofexecutable] [file join $root tests all.tcl] \
        [file join $root tests cases runner $case] 2>@1} output]
    # exec adds a line of its own when the child exits non-zero
    regsub {\n?child process exited abnormally$} $output "" output
    return [list $status [lindex [split [string trim $output] \n] end]]
}

test runner-clean {every test passes} -body {
    run_all clean
} -result {0 {2 passed, 0 failed}}

test runner-unlisted {a failure that is not a known miss fails the run} -body {
    run_all unlisted
} -result {1 {1 passed, 1 failed}}

test runner-unlisted-account {an unlisted failure is printed with the result it gave} -body {
    catch {exec [info nameofexecutable] [file join $root tests all.tcl] \
        [file join $root tests cases runner unlisted] 2>@1} output
    set lines [split $output \n]
    set at [lsearch -exact $lines "---- one.test: unlisted-b failed"]
    lrange $lines $at+1 $at+4
} -result {{    ---- Result was:} {    2} {    ---- Result should have been (exact matching):} {    3}}

test runner-listed {a listed miss is counted and printed with its result but does not fail the run} -body {
    set status [catch {exec [info nameofexecutable] [file join $root tests all.tcl] \
        [file join $root tests cases runner listed] 2>@1} output]
    list $status [string match "*unlisted-b: the case fails on purpose (failed)\n      ---- Result was:\n      2\n*" $output] \
        [lindex [split [string trim $output] \n] end]
} -result {0 1 {1 passed, 1 failed}}

test runner-subset {a listed miss in a file that a pattern left out is said not to have run} -body {
    set status [catch {exec [info nameofexecutable] [file join $root tests all.tcl] \
        [file join $root tests cases runner subset] one.test 2>@1} output]
    list $status [string match "*other-b: the case fails on purpose (not in the files run)*" $output] \
        [string match "*one-b: the case passes although it is listed (passed now, remove from the list)*" $output]
} -result {0 1 1}

test runner-crash {a file that stops early fails the run} -body {
    run_all crash
} -result {1 {0 passed, 1 failed}}

test runner-skipped {a skipped test is no pass} -body {
    run_all skipped
} -result {1 {0 passed, 1 failed}}

test runner-empty {a folder with no test files fails} -body {
    run_all none
} -match glob -result {1 {no test files*}}

cleanupTests
