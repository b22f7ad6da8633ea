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

proc grid_size {bias} {
    set size 1
    foreach key [point::keys split $bias] {
        set size [expr {$size * [llength [point::values $key split $bias]]}]
    }
    return $size
}

test space-size {the revision-3 grid: 1,920,000 split points and 48,000,000 mixed ones} -body {
    list [grid_size split] [grid_size mixed] [expr {[grid_size split] + [grid_size mixed]}]
} -result {1920000 48000000 49920000}

# Starved ring's grid, in the leaf cells and the bias cells

test space-switch-nfet-bins {NMOS switches and the NAND's NMOS: every Ln at wn} -body {
    outside nfet_01v8 [point::values Ln] [point::values wn]
} -result {}

test space-switch-pfet-bins {PMOS switches and the NAND's PMOS: every Lp at wp} -body {
    outside pfet_01v8 [point::values Lp] [point::values wp]
} -result {}

test space-header-bins {headers and the vbp diode: every Lh at wp} -body {
    outside pfet_01v8 [point::values Lh] [point::values wp]
} -result {}

test space-footer-bins {footers and the vbn diode: every Lf at wn} -body {
    outside nfet_01v8 [point::values Lf] [point::values wn]
} -result {}

test space-held-nfet-bins {the NMOS held on in the vbp branch: every La at wn, 16 and 20 um included} -body {
    outside nfet_01v8 [point::values La] [point::values wn]
} -result {}

test space-held-pfet-bins {the PMOS held on in the vbn branch: every Lb at wp} -body {
    outside pfet_01v8 [point::values Lb] [point::values wp]
} -result {}

test space-mixed-pfet-bins {the mixed bias's PMOS beside the held-on NMOS: every Lc at wp} -body {
    outside pfet_01v8 [point::values Lc split mixed] [point::values wp]
} -result {}

test space-mixed-nfet-bins {the mixed bias's NMOS beside the held-on PMOS: every Ld at wn} -body {
    outside nfet_01v8 [point::values Ld split mixed] [point::values wn]
} -result {}

test space-spare-bins {ring_bias_mixed at the lengths it is drawn at beside a split point} -body {
    concat [outside pfet_01v8 [point::fixed spare_Lc] [point::values wp]] \
        [outside nfet_01v8 [point::fixed spare_Ld] [point::values wn]] \
        [expr {[point::fixed spare_Lc] in [point::values Lc split mixed]}] \
        [expr {[point::fixed spare_Ld] in [point::values Ld split mixed]}]
} -result {1 1}

test space-buffer-bins {the output buffer at its fixed length} -body {
    concat [outside nfet_01v8 [point::fixed buffer_l] [point::values wn]] \
        [outside pfet_01v8 [point::fixed buffer_l] [point::values wp]]
} -result {}

test space-decap-bins {the bias decoupling at its fixed sizes} -body {
    concat [outside nfet_01v8 [point::fixed decap_l] [point::fixed decap_wn]] \
        [outside pfet_01v8 [point::fixed decap_l] [point::fixed decap_wp]]
} -result {}

# Plain grid of the recorded ring sweep

test space-plain-nfet-bins {every plain-ring NMOS length at wn} -body {
    outside nfet_01v8 [point::values Ln plain] [point::values wn plain]
} -result {}

test space-plain-pfet-bins {every plain-ring PMOS length at wp} -body {
    outside pfet_01v8 [point::values Lp plain] [point::values wp plain]
} -result {}

test space-bins-read {the bins are read, so a size off every bin is found} -body {
    list [llength [outside nfet_01v8 {0.42 200.0} 0.42]] [llength [outside pfet_01v8 {0.15} 0.01]]
} -result {1 1}

test space-no-device {a device the kit does not have} -body {
    model_bins nokit_fet
} -returnCodes error -match glob -result "no subcircuit nokit_fet in *"

cleanupTests
