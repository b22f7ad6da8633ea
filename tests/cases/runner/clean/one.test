source [file join [file dirname [info script]] setup.tcl]
test clean-a {passes} -body {expr {1 + 1}} -result 2
test clean-b {passes} -body {string length abc} -result 3
cleanupTests
