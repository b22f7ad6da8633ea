source [file join [file dirname [info script]] setup.tcl]
test crash-a {passes} -body {expr {1 + 1}} -result 2
error "the file stops before cleanupTests"
