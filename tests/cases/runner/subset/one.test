source [file join [file dirname [info script]] setup.tcl]
test one-a {passes} -body {expr {1 + 1}} -result 2
test one-b {passes although it is listed} -body {expr {1 + 1}} -result 2
cleanupTests
