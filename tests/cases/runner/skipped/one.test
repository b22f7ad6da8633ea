source [file join [file dirname [info script]] setup.tcl]
test skipped-a {needs a constraint that is never set} -constraints neverSet -body {expr {1 + 1}} -result 2
cleanupTests
