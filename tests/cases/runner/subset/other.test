source [file join [file dirname [info script]] setup.tcl]
test other-b {fails and is listed} -body {expr {1 + 1}} -result 3
cleanupTests
