source [file join [file dirname [info script]] setup.tcl]
test unlisted-a {passes} -body {expr {1 + 1}} -result 2
test unlisted-b {fails and is not listed} -body {expr {1 + 1}} -result 3
cleanupTests
