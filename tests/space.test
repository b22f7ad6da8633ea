source [file join [file dirname [file normalize [info script]]] setup.tcl]
package require dawnring::point
package require dawnring::spice

# Bins of one device's model in the kit, as {lmin lmax wmin wmax} in um
proc model_bins {device} {
    set path [file join [spice::pdk_root] sky130A libs.tech combined continuous models_fet.spice]
    set text [spice::slurp $path]
    set start [string first ".subckt  sky130_fd_pr__${device}  " $text]
    if {$start < 0} {
        error "no subcircuit $device in $path"
    }
    set end [string first ".ends" $text $start]
    set body [string range $text $start $end]
    set bins {}
    foreach {-> lmin lmax wmin wmax} [regexp -all -inline \
            {lmin = (\S+) lmax = (\S+) wmin = (\S+)\s*\n\+ wmax = (\S+)} $body] {
        lappend bins [lmap value [list $lmin $lmax $wmin $wmax] {expr {$value * 1e6}}]
    }
    if {[llength $bins] == 0 || [llength $bins] != [regexp -all {\n\.model } $body]} {
        error "read [llength $bins] bins of [regexp -all {\n\.model } $body] models for $device"
    }
    return $bins
}

# ngspice takes a bin when lmin <= L < lmax and wmin <= W < wmax
proc bins_holding {bins length width} {
    set held 0
    foreach bin $bins {
        lassign $bin lmin lmax wmin wmax
        if {$length >= $lmin && $length < $lmax && $width >= $wmin && $width < $wmax} {
            incr held
        }
    }
    return $held
}

proc outside {device lengths width} {
    set bins [model_bins $device]
    set missing {}
    foreach length $lengths {
        if {[bins_holding $bins $length $width] != 1} {
            lappend missing "L=$length W=$width"
        }
    }
    return $missing
}

test space-size {the grid holds the plan's 1152 points} -body {
    set size 1
    foreach key {fn fp Ln Lp S} {
        set size [expr {$size * [llength [point::values $key]]}]
    }
    set size
} -result 1152

test space-nfet-bins {every NMOS length at 0.42 um lies in exactly one nfet_01v8 bin} -body {
    outside nfet_01v8 [point::values Ln] [point::values wn]
} -result {}

test space-pfet-bins {every PMOS length at 0.84 um lies in exactly one pfet_01v8 bin} -body {
    outside pfet_01v8 [point::values Lp] [point::values wp]
} -result {}

test space-bins-read {the bins are read, so a size off every bin is found} -body {
    list [llength [outside nfet_01v8 {0.42 200.0} 0.42]] [llength [outside pfet_01v8 {0.15} 0.01]]
} -result {1 1}

test space-no-device {a device the kit does not have} -body {
    model_bins nokit_fet
} -returnCodes error -match glob -result "no subcircuit nokit_fet in *"

cleanupTests
