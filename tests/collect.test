source [file join [file dirname [file normalize [info script]]] setup.tcl]

# dawnring collect on committed ring bench logs: a corner and a mismatch
# sample, which leaves out the raised-supply pass
set cases [file join $root tests cases collect]

proc collect {runs} {
    global root scratch
    set out [file join $scratch [file tail $runs].csv]
    exec [info nameofexecutable] [file join $root bin dawnring] collect $out [file join $::cases $runs] 2>@1
    set lines [lrange [split [string trim [tcltest::viewFile $out]] \n] 1 end]
    file delete $out
    return $lines
}

proc column {lines row name} {
    set header [split [lindex $lines 0] ,]
    return [lindex [split [lindex $lines $row] ,] [lsearch -exact $header $name]]
}

test collect-corner-and-sample {the sample's row leaves the raised-supply figures empty} -body {
    set lines [collect runs]
    list [llength $lines] [column $lines 1 where] [column $lines 1 f_t25_vplus] [column $lines 1 supply_error_c] \
        [column $lines 2 where] [column $lines 2 f_t25_vplus] [column $lines 2 supply_error_c] [column $lines 2 residual_c]
} -result {3 tt 1.9714933885e+08 -7.5838 tt_sample_1 {} {} 0.3154}

test collect-sample-raised {a sample that prints the raised-supply pass fails} -body {
    collect sample_vplus
} -returnCodes error -match glob -result "*tt_sample_1 prints f_t25_vplus, which a mismatch sample leaves out*"

test collect-corner-without-raised {a corner without the raised-supply pass fails} -body {
    collect corner_no_vplus
} -returnCodes error -match glob -result "*no figure f_t25_vplus*"

test collect-no-runs {an empty folder fails} -body {
    collect missing
} -returnCodes error -match glob -result "*no ring bench runs in*"

cleanupTests
