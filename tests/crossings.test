source [file join [file dirname [file normalize [info script]]] setup.tcl]
source [file join $root benches crossings.tcl]

# signoff sim of the ring bench at ff, 100 C and 1.71 V on the carried ring,
# its output and the values it wrote
set fixtures [file join $root tests fixtures crossings]
set output [spice::slurp [file join $fixtures ring_ff_100c_1v71.out]]
set values [file join $fixtures ring_ff_100c_1v71.csv]

test crossings-rows {every value with its verdict} -body {
    set rows [crossings::rows $output $values]
    list [llength $rows] [lindex $rows 2] [lindex $rows 4]
} -result {7 {fit_residual 1.5668 C missed} {supply_error -9.1553 C measured}}

test crossings-garbled-verdict {a verdict that is neither met, missed nor measured} -body {
    crossings::rows [string map {"fit_residual, missed:" "fit_residual, unclear:"} $output] $values
} -returnCodes error -match glob -result "crossings: can't read 'row fit_residual, unclear: *"

test crossings-no-verdict {a value without its verdict} -body {
    set lines [lsearch -all -inline -not [split $output \n] "row count_fits,*"]
    crossings::rows [join $lines \n] $values
} -returnCodes error -result "crossings: no verdict for count_fits"

test crossings-no-value {a verdict without its value} -body {
    set lines [lsearch -all -inline -not [split [spice::slurp $values] \n] "count_fits,*"]
    crossings::rows $output [makeFile [join $lines \n] short_values.csv]
} -returnCodes error -result "crossings: no value for count_fits"

test crossings-garbled-value {a value that is no number} -body {
    set text [string map {1.5668 1.56x8} [spice::slurp $values]]
    crossings::rows $output [makeFile $text garbled_values.csv]
} -returnCodes error -match glob -result "crossings: *: fit_residual = '1.56x8' is not a number"

test crossings-missing-values {no values file} -body {
    crossings::rows $output [file join $fixtures nofile.csv]
} -returnCodes error -match glob -result "spice: can't read *"

test crossings-empty-values {a values file with its header alone} -body {
    crossings::rows "" [makeFile "row,where,value,unit,netlist\n" empty_values.csv]
} -returnCodes error -match glob -result "crossings: * holds no rows"

test crossings-finished {a run that printed its closing line} -body {
    crossings::finished $output "ring at ff"
} -result {}

test crossings-unfinished {a run cut off before its closing line} -body {
    crossings::finished [join [lrange [split $output \n] 0 3] \n] "ring at ff"
} -returnCodes error -match glob -result "crossings: signoff sim of ring at ff did not finish:*"

cleanupTests
