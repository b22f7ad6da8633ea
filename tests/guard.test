source [file join [file dirname [file normalize [info script]]] setup.tcl]
package require dawnring::spice
package require dawnring::evaluate

set script [file join $root benches guard.tcl]

# Sample folders as signoff leaves them, from tests/cases/guard_samples.txt
proc samples {name} {
    global root
    set folder [makeDirectory $name]
    set channel [open [file join $root tests cases guard_samples.txt]]
    foreach line [split [read $channel] \n] {
        if {$line eq "" || [string match "#*" $line]} continue
        lassign $line sample f_t0 f_ratio residual resolution step
        set path [file join $folder tt_sample_$sample]
        file mkdir $path
        write [file join $path run.log] [join [list \
            "Doing analysis at TEMP = 0.000000 and TNOM = 27.000000" \
            "t_first             =  2.647793e-08" \
            "f_t0 = $f_t0" "f_ratio = $f_ratio"] \n]
        write [file join $path post.log] [join [list \
            "count_step_min = $step" "residual_c = $residual" "resolution_c = $resolution"] \n]
    }
    close $channel
    return $folder
}

proc write {path text} {
    set channel [open $path w]
    puts $channel $text
    close $channel
}

proc edit {path from to} {
    set channel [open $path]
    set text [read $channel]
    close $channel
    write $path [string map [list $from $to] $text]
}

proc guard {folder} {
    global script
    if {[catch {exec tclsh $script {*}$folder 2>@1} output]} {
        error [string trim [regsub {\nchild process exited abnormally$} $output ""]]
    }
    return $output
}

# Three sigmas of d = 1 %, 0.01, 0.1, 0.02 and 1 are 3.0512858 d, and
# f_ff_max is 1.5 GHz x (1 - 0.030512858) = 1.45423 GHz

test guard-sigmas {three sample sigmas against the hand calculation} -body {
    guard [samples clean]
} -result "samples = 30
guard_ratio = 0.03051
guard_residual_c = 0.3051
guard_resolution_c = 0.06103
guard_step = 3.051
f_t0_3sigma_pct = 3.051
f_ff_max = 1.4542e+09"

test guard-signoff-folder {the signoff run's folder, with spec/ring below it} -body {
    set run [makeDirectory signoff]
    file mkdir [file join $run spec]
    file rename [samples ring] [file join $run spec ring]
    lindex [split [guard $run] \n] 1
} -result "guard_ratio = 0.03051"

test guard-missing-sample {a missing sample fails} -body {
    set folder [samples missing]
    file delete -force [file join $folder tt_sample_17]
    guard $folder
} -returnCodes error -match glob -result "guard: * holds 29 sample folders, not 30"

test guard-extra-sample {a 31st sample fails} -body {
    set folder [samples extra]
    file copy [file join $folder tt_sample_3] [file join $folder tt_sample_31]
    guard $folder
} -returnCodes error -match glob -result "guard: * holds 31 sample folders, not 30"

test guard-renumbered-sample {thirty samples that are not 1 to 30 fail} -body {
    set folder [samples renumbered]
    file rename [file join $folder tt_sample_30] [file join $folder tt_sample_31]
    guard $folder
} -returnCodes error -result "guard: the samples are not numbered 1 to 30"

test guard-garbled-figure {a garbled figure fails} -body {
    set folder [samples garbled]
    edit [file join $folder tt_sample_7 post.log] "residual_c = 0.5" "residual_c = 0.5O"
    guard $folder
} -returnCodes error -match glob -result "guard: *tt_sample_7/post.log: spice: residual_c = '0.5O' is not a number"

test guard-missing-figure {a sample without one figure fails} -body {
    set folder [samples lacking]
    edit [file join $folder tt_sample_30 post.log] "count_step_min = 29" ""
    guard $folder
} -returnCodes error -match glob -result "guard: *tt_sample_30/post.log: spice: no figure count_step_min"

test guard-figure-twice {a figure printed twice fails} -body {
    set folder [samples twice]
    edit [file join $folder tt_sample_2 run.log] "f_ratio = 1.17" "f_ratio = 1.17\nf_ratio = 1.17"
    guard $folder
} -returnCodes error -match glob -result "guard: *tt_sample_2/run.log: spice: f_ratio was printed 2 times"

test guard-failed-run {a sample whose ngspice run failed fails} -body {
    set folder [samples failed]
    edit [file join $folder tt_sample_11 run.log] "f_t0 = 2.02e8" "Error: ring_out gave 3 of 16 rising edges at 0 C"
    guard $folder
} -returnCodes error -match glob -result "guard: *tt_sample_11/run.log: spice: Error: ring_out gave 3 of 16 *"

test guard-no-log {a sample without its post log fails} -body {
    set folder [samples unposted]
    file delete [file join $folder tt_sample_5 post.log]
    guard $folder
} -returnCodes error -match glob -result "guard: *tt_sample_5/post.log: *"

test guard-samples-count {--samples takes another count of samples} -body {
    set folder [samples counted]
    file copy [file join $folder tt_sample_3] [file join $folder tt_sample_31]
    lindex [split [guard [list --samples 31 $folder]] \n] 0
} -result "samples = 31"

test guard-samples-short {--samples 31 over thirty folders fails} -body {
    guard [list --samples 31 [samples short]]
} -returnCodes error -match glob -result "guard: * holds 30 sample folders, not 31"

test guard-samples-garbled {a count that is not a whole number fails} -body {
    guard [list --samples 3O [samples garbled_count]]
} -returnCodes error -result "guard: --samples '3O' must be a whole number of at least 2"

test guard-samples-one {one sample has no sigma} -body {
    guard [list --samples 1 [samples one]]
} -returnCodes error -result "guard: --samples '1' must be a whole number of at least 2"

# The guard bands of one bias topology written for bin/dawnring optimise --guards

test guard-write {--write puts the five values into a file that the optimiser reads back} -body {
    set folder [samples written]
    set path [file join [makeDirectory write] guards-split.txt]
    set printed [guard [list --samples 30 --write $path $folder]]
    set lines [split [string trim [spice::slurp $path]] \n]
    list [string match "# Generated by benches/guard.tcl --samples 30 --write $path $folder at commit *, from the samples in $folder" \
            [lindex $lines 0]] \
        [lrange $lines 1 end] [evaluate::read_guards $path] [lindex [split $printed \n] end]
} -result {1 {{guard_ratio 0.03051} {guard_residual_c 0.3051} {guard_resolution_c 0.06103} {guard_step 3.051} {f_ff_max 1.4542e+09}} {guard_ratio 0.03051 guard_residual_c 0.3051 guard_resolution_c 0.06103 guard_step 3.051 f_ff_max 1.4542e+09} {f_ff_max = 1.4542e+09}}

test guard-write-order {--write after --samples or before it} -body {
    set folder [samples ordered]
    set first [file join [makeDirectory order] first.txt]
    set second [file join [makeDirectory order] second.txt]
    guard [list --write $first --samples 30 $folder]
    guard [list --samples 30 --write $second $folder]
    expr {[lrange [split [spice::slurp $first] \n] 1 end] eq [lrange [split [spice::slurp $second] \n] 1 end]}
} -result 1

test guard-write-failed {a run that fails writes no file} -body {
    set folder [samples unwritten]
    file delete -force [file join $folder tt_sample_17]
    set path [file join [makeDirectory unwritten_out] guards.txt]
    list [catch {guard [list --write $path $folder]} message] [file exists $path]
} -result {1 0}

test guard-write-no-file {--write without its file} -body {
    guard [list --write [samples nameless]]
} -returnCodes error -match glob -result "guard: usage: *"

test guard-unknown-option {an option that the bench does not take} -body {
    guard [list --sample 30 [samples unknown]]
} -returnCodes error -match glob -result "guard: usage: *"

cleanupTests
