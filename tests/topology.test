source [file join [file dirname [file normalize [info script]]] setup.tcl]
source [file join $root study topology sweep.tcl]

set committed_parts [file join $root runs topology]
set committed_table [file join $root runs topology-attempts.csv]

proc contents {path} {
    set channel [open $path rb]
    set text [read $channel]
    close $channel
    return $text
}

proc rows_of {path step} {
    return [lsearch -all -inline -glob [split [contents $path] \n] "$step,*"]
}

# The merge reads and writes copies in the scratch folder, never runs/
proc copy_parts {name} {
    global committed_parts parts_folder attempts_table
    set folder [makeDirectory $name]
    set parts_folder [file join $folder parts]
    set attempts_table [file join $folder attempts.csv]
    file copy $committed_parts $parts_folder
    return $parts_folder
}

proc failed_row {label} {
    return [list $label split 7 {1 1 0.5 0.15 3 0.5 8 0.5 1 7.0 1 4.0} tt {} {}]
}

test topology-merge-committed {the committed parts merge into the committed table exactly} -body {
    copy_parts committed
    merge_attempts
    expr {[contents $attempts_table] eq [contents $committed_table]}
} -result 1

test topology-merge-rewritten {a step written anew leaves the other steps' rows} -body {
    copy_parts rewritten
    set channel [open_part stages "tclsh study/topology/sweep.tcl stages -j 3" w]
    puts $channel [join [list stages s5_again plain 5 "1 3 0.5 0.5" tt "" {*}[lrepeat 13 failed]] ,]
    close $channel
    merge_attempts
    list [lmap step {ideal tt corners mismatch} {
        expr {[rows_of $attempts_table $step] eq [rows_of $committed_table $step]}
    }] [lmap row [rows_of $attempts_table stages] {lindex [split $row ,] 1}]
} -result {{1 1 1 1} s5_again}

test topology-merge-appended {a rerun of an attempts step keeps its earlier rows and adds its own header} -body {
    copy_parts appended
    set command "tclsh study/topology/sweep.tcl attempts corners split_s7_la7 -j 3"
    write_rows corners [list [failed_row split_s7_la7]] $command
    set before [rows_of $committed_table corners]
    set after [rows_of $attempts_table corners]
    set committed [split [contents $committed_table] \n]
    set added [lmap line [lsearch -all -inline -glob [split [contents $attempts_table] \n] "#*"] {
        if {$line in $committed} continue
        expr {[string match "# Made by: $command *" $line] || [string match "# Commit: *" $line]}
    }]
    list [expr {[lrange $after 0 end-1] eq $before}] [lindex [split [lindex $after end] ,] 1] $added
} -result {1 split_s7_la7 {1 1}}

test topology-merge-missing {a missing part file is an error naming it, and no table is written} -body {
    file delete [file join [copy_parts missing] corners.csv]
    list [catch merge_attempts message] $message [file exists $attempts_table]
} -match glob -result {1 {missing part file */missing/parts/corners.csv} 0}

test topology-merge-garbled {a row with a field too few is an error naming its line} -body {
    set path [file join [copy_parts garbled] tt.csv]
    set lines [split [contents $path] \n]
    lset lines 4 [join [lrange [split [lindex $lines 4] ,] 0 end-1] ,]
    set channel [open $path w]
    puts -nonewline $channel [join $lines \n]
    close $channel
    merge_attempts
} -returnCodes error -match glob -result {*/garbled/parts/tt.csv line 5: 19 fields, not 20}

test topology-merge-untitled {an empty part file is an error} -body {
    close [open [file join [copy_parts untitled] ideal.csv] w]
    merge_attempts
} -returnCodes error -match glob -result {*/untitled/parts/ideal.csv: first line is not "# Step ideal of runs/topology-attempts.csv"}

cleanupTests
