#!/usr/bin/env tclsh
# Mismatch samples of the extracted mixed ring with the added bias devices' own mismatch turned off

set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root lib]
package require dawnring::point
package require dawnring::spice
package require dawnring::pool
package require dawnring::calibrate
# Its netlist reading: each net's pieces joined, and the ring's lines
source [file join $root benches wiring.tcl]

namespace eval ::bias_mismatch {
    variable variants {as_drawn lc_off ld_off both_off vbp_diode_off vbn_diode_off la_off lb_off decoupling_off
        bias_off stages_off all_off}
    variable columns {f_t0 f_t100 f_ratio bow_k residual_c resolution_c count_step_min power_uw}

    # The kit divides a device's threshold mismatch by sqrt(l w mult), and
    # mult is used nowhere else in nfet_01v8 and pfet_01v8, so a huge mult
    # takes away that device's mismatch and leaves its current alone. Every
    # other device still draws the same numbers, since the kit's AGAUSS is
    # still called once per device in the same order.
    variable quiet 1e12

    # The bias cell's devices as {model gate ends body}, one of each
    variable singles {
        vbp_diode {sky130_fd_pr__pfet_01v8 vbp {vbp vdd} vdd}
        vbn_diode {sky130_fd_pr__nfet_01v8 vbn {vbn vss} vss}
        la {sky130_fd_pr__nfet_01v8 vdd {vbp vss} vss}
        lb {sky130_fd_pr__pfet_01v8 vss {vbn vdd} vdd}
        lc {sky130_fd_pr__pfet_01v8 vss {vbp vss} vdd}
        ld {sky130_fd_pr__nfet_01v8 vdd {vbn vdd} vss}
    }

    # Decoupling fingers, at least one on each bias node
    variable fingers {
        vbp {sky130_fd_pr__pfet_01v8 vbp {vdd vdd} vdd}
        vbn {sky130_fd_pr__nfet_01v8 vbn {vss vss} vss}
    }

    # Variants that name devices of the bias cell
    variable named {
        as_drawn {}
        lc_off lc
        ld_off ld
        both_off {lc ld}
        vbp_diode_off vbp_diode
        vbn_diode_off vbn_diode
        la_off la
        lb_off lb
        decoupling_off {decoupling_vbp decoupling_vbn}
    }
}

# Netlist

# Ring's kit transistors as {line name drain gate source body model}
proc ::bias_mismatch::devices {lines first last source} {
    set found {}
    for {set index [expr {$first + 1}]} {$index < $last} {incr index} {
        set fields [regexp -all -inline {\S+} [lindex $lines $index]]
        if {![string match -nocase x* [lindex $fields 0]]} continue
        set model [lindex $fields 5]
        if {$model ni {sky130_fd_pr__nfet_01v8 sky130_fd_pr__pfet_01v8}} {
            error "$source: [lindex $fields 0] is '[join $fields]', not a kit transistor with four terminals"
        }
        if {[lsearch -regexp [lrange $fields 6 end] {(?i)^mult=}] >= 0} {
            error "$source: [lindex $fields 0] already sets mult"
        }
        lappend found [list $index {*}[lrange $fields 0 5]]
    }
    return $found
}

# Line indices of the devices of a shape {model gate ends body}
proc ::bias_mismatch::shaped {devices shape} {
    lassign $shape model gate ends body
    set found {}
    foreach device $devices {
        lassign $device index - drain gate_node source_node body_node device_model
        set pair [lsort [list [wiring::net $drain] [wiring::net $source_node]]]
        if {$device_model eq $model && [wiring::net $gate_node] eq $gate && $pair eq [lsort $ends]
                && [wiring::net $body_node] eq $body} {
            lappend found $index
        }
    }
    return $found
}

# The mixed bias cell's devices by name: the two diodes, the held-on NMOS
# (La) and PMOS (Lb), the added PMOS from vbp to vss (Lc) and NMOS from vdd
# to vbn (Ld), each exactly once, and the decoupling fingers of vbp and vbn.
# Returns a dict of name to line indices.
proc ::bias_mismatch::bias_cell {devices source} {
    variable singles
    variable fingers
    set found [dict create]
    foreach {key shape} $singles {
        set lines_of [shaped $devices $shape]
        if {[llength $lines_of] != 1} {
            error "$source: [llength $lines_of] devices look like the mixed bias's $key device, not one"
        }
        dict set found $key $lines_of
    }
    foreach {node shape} $fingers {
        set lines_of [shaped $devices $shape]
        if {[llength $lines_of] == 0} {
            error "$source: no device looks like a decoupling finger of $node"
        }
        dict set found decoupling_$node $lines_of
    }
    return $found
}

# The line indices of the devices whose mismatch a variant takes away
proc ::bias_mismatch::selection {devices source variant} {
    variable variants
    variable named
    if {$variant ni $variants} {
        error "bias_mismatch: unknown variant '$variant' ([join $variants {, }])"
    }
    set cell [bias_cell $devices $source]

    # Every transistor whose four nets are all bias nodes or rails
    set bias {}
    foreach device $devices {
        set nets [lmap node [lrange $device 2 5] {wiring::net $node}]
        if {[llength [lsearch -all -inline -not -regexp $nets {^(vbp|vbn|vdd|vss)$}]] == 0} {
            lappend bias [lindex $device 0]
        }
    }

    switch -- $variant {
        bias_off {set quieted $bias}
        stages_off {
            set quieted [lmap device $devices {
                expr {[lindex $device 0] in $bias ? [continue] : [lindex $device 0]}
            }]
            if {[llength $quieted] == 0} {
                error "$source: ring has no transistor outside the bias cell"
            }
        }
        all_off {set quieted [lmap device $devices {lindex $device 0}]}
        default {
            set quieted [concat {*}[lmap key [dict get $named $variant] {dict get $cell $key}]]
        }
    }
    return [lsort -integer $quieted]
}

# The netlist with the mismatch of a variant's devices taken away
proc ::bias_mismatch::rewrite {text source variant} {
    variable quiet
    lassign [wiring::parse $text $source] lines first last
    foreach index [selection [devices $lines $first $last $source] $source $variant] {
        lset lines $index "[lindex $lines $index] mult=$quiet"
    }
    return [join $lines \n]
}

# Statistics

# Sample standard deviation, as benches/guard.tcl takes it
proc ::bias_mismatch::sigma {values} {
    set count [llength $values]
    if {$count < 2} {
        error "bias_mismatch: a sigma needs two values or more, not $count"
    }
    set mean [mean $values]
    set squares 0.0
    foreach value $values {
        set squares [expr {$squares + ($value - $mean) ** 2}]
    }
    return [expr {sqrt($squares / ($count - 1))}]
}

proc ::bias_mismatch::mean {values} {
    if {[llength $values] == 0} {
        error "bias_mismatch: no values to average"
    }
    return [expr {[tcl::mathop::+ {*}$values] / double([llength $values])}]
}

# One variant's figures over its samples, from rows of {seed figures}. The
# limits are the mismatch rows' max residual and min ratio.
proc ::bias_mismatch::summary {rows residual_max ratio_min} {
    set residuals {}
    set ratios {}
    set bows {}
    set worst_seed ""
    set over 0
    set under 0
    foreach row $rows {
        lassign $row seed figures
        foreach name {residual_c f_ratio bow_k} {
            if {![dict exists $figures $name] || ![spice::number [dict get $figures $name]]} {
                error "bias_mismatch: seed $seed has no number for $name"
            }
        }
        set residual [dict get $figures residual_c]
        if {$worst_seed eq "" || $residual > [lindex $residuals $worst_at]} {
            set worst_seed $seed
            set worst_at [llength $residuals]
        }
        lappend residuals $residual
        lappend ratios [dict get $figures f_ratio]
        lappend bows [dict get $figures bow_k]
        if {$residual > $residual_max} {
            incr over
        }
        if {[dict get $figures f_ratio] < $ratio_min} {
            incr under
        }
    }
    return [dict create samples [llength $rows] \
        residual_worst [tcl::mathfunc::max {*}$residuals] worst_seed $worst_seed \
        residual_mean [mean $residuals] residual_sigma [sigma $residuals] \
        residual_over $over \
        ratio_least [tcl::mathfunc::min {*}$ratios] ratio_mean [mean $ratios] ratio_sigma [sigma $ratios] \
        ratio_under $under bow_mean [mean $bows] bow_sigma [sigma $bows]]
}

# Mean and largest change of a figure from as_drawn at the same seeds, in
# the figure's unit or, with relative, in percent of as_drawn's value
proc ::bias_mismatch::shift {rows baseline name {relative 0}} {
    set changes {}
    foreach row $rows {
        lassign $row seed figures
        if {![dict exists $baseline $seed]} {
            error "bias_mismatch: as_drawn has no seed $seed"
        }
        set drawn [dict get $baseline $seed $name]
        set change [expr {abs([dict get $figures $name] - $drawn)}]
        lappend changes [expr {$relative ? 100.0 * $change / abs($drawn) : $change}]
    }
    return [list [mean $changes] [tcl::mathfunc::max {*}$changes]]
}

# The summary table of a run's rows, as a dict of variant to {seed figures}
# rows, written to path and printed
proc ::bias_mismatch::report {table chosen path first_line residual_max ratio_min} {
    set names {samples residual_worst worst_seed residual_mean residual_sigma residual_over
        ratio_least ratio_mean ratio_sigma ratio_under bow_mean bow_sigma}
    set shifts {residual_shift_mean residual_shift_max bow_shift_mean bow_shift_max f_t0_shift_pct_mean f_t0_shift_pct_max}
    set whole {samples worst_seed residual_over ratio_under}
    set baseline [dict create]
    if {[dict exists $table as_drawn]} {
        foreach row [dict get $table as_drawn] {
            dict set baseline {*}$row
        }
    }
    set channel [open $path w]
    puts $channel $first_line
    puts $channel [join [concat variant $names $shifts] ,]
    set shown {residual_worst worst_seed residual_mean residual_sigma residual_over ratio_least ratio_sigma bow_sigma
        residual_shift_mean bow_shift_mean f_t0_shift_pct_mean}
    set line "%-9s[string repeat { %9s} [llength $shown]]"
    puts [format $line variant worst seed mean sigma over r_least r_sigma k_sigma dres dk df_pct]
    foreach variant $chosen {
        if {![dict exists $table $variant]} {
            error "bias_mismatch: no rows of $variant"
        }
        set rows [dict get $table $variant]
        set figures [summary $rows $residual_max $ratio_min]
        if {[dict size $baseline]} {
            lassign [shift $rows $baseline residual_c] residual_mean residual_max_shift
            lassign [shift $rows $baseline bow_k] bow_mean bow_max
            lassign [shift $rows $baseline f_t0 1] f_mean f_max
            set figures [dict merge $figures [dict create residual_shift_mean $residual_mean residual_shift_max $residual_max_shift \
                bow_shift_mean $bow_mean bow_shift_max $bow_max f_t0_shift_pct_mean $f_mean f_t0_shift_pct_max $f_max]]
        }
        set values [lmap name [concat $names $shifts] {
            if {![dict exists $figures $name]} {
                string cat ""
            } elseif {$name in $whole} {
                dict get $figures $name
            } else {
                format %.4f [dict get $figures $name]
            }
        }]
        puts $channel [join [concat $variant $values] ,]
        puts [format $line $variant {*}[lmap name $shown {lindex $values [lsearch [concat $names $shifts] $name]}]]
    }
    close $channel
}

# Rows of the runs' tables, as report takes them. A variant may come from
# one table only, so that its seeds are one run's.
proc ::bias_mismatch::read_runs {paths} {
    variable columns
    set table [dict create]
    foreach path $paths {
        set lines [split [string trim [spice::slurp $path]] \n]
        set header [join [concat variant seed $columns] ,]
        if {[lindex $lines 1] ne $header} {
            error "$path: the second line is not '$header'"
        }
        set own [dict create]
        foreach line [lrange $lines 2 end] {
            set fields [split $line ,]
            if {[llength $fields] != [llength $columns] + 2} {
                error "$path: '$line' has [llength $fields] fields, not [expr {[llength $columns] + 2}]"
            }
            set fields [lassign $fields variant seed]
            if {[dict exists $table $variant]} {
                error "$path: $variant is in an earlier table too"
            }
            dict lappend own $variant [list $seed [dict create {*}[concat {*}[lmap name $columns value $fields {list $name $value}]]]]
        }
        set table [dict merge $table $own]
    }
    return $table
}

# Runs

# One sample in a pool child: the ring bench deck as bin/dawnring composes
# it, at tt with the kit's mismatch models and the seed, then the post script
proc ::bias_mismatch::bench {seed folder files} {
    global root
    variable columns
    set body [spice::body [file join $root benches ring.sp]]
    wiring::run_deck $folder \
        [spice::compose "ring bench at tt, [file tail [file dirname $folder]] seed $seed" tt 1.8 $files $body $seed] $columns
}

proc ::bias_mismatch::usage {} {
    puts stderr "usage: tclsh benches/bias_mismatch.tcl \[-j N\] \[--seeds FIRST-LAST\] \[--variants NAME,...\] \[--out CSV\] \[--no-extract\]"
    puts stderr "       tclsh benches/bias_mismatch.tcl --from CSV,...   (the summary of runs already made)"
    exit 2
}

proc ::bias_mismatch::main {arguments} {
    global root argv
    variable columns
    variable variants
    set workers 2
    set first 1
    set last 30
    set chosen {as_drawn lc_off ld_off both_off}
    set out ""
    set from ""
    set extract 1
    while {[llength $arguments]} {
        set arguments [lassign $arguments option]
        switch -- $option {
            -j {set arguments [lassign $arguments workers]}
            --seeds {
                set arguments [lassign $arguments seeds]
                if {![regexp {^([0-9]+)-([0-9]+)$} $seeds -> first last] || $first < 1 || $last < $first} usage
            }
            --variants {
                set arguments [lassign $arguments names]
                set chosen [split $names ,]
            }
            --out {set arguments [lassign $arguments out]}
            --from {set arguments [lassign $arguments from]}
            --no-extract {set extract 0}
            default usage
        }
    }
    if {[llength $chosen] == 0} usage
    foreach variant $chosen {
        if {$variant ni $variants} usage
    }
    set out [file normalize [expr {$out eq "" ? [file join $root runs bias-mismatch.csv] : $out}]]
    set limits [calibrate::spec_limits [file join $root signoff sensor.limits.toml]]
    set residual_max [lindex [dict get $limits fit_residual_mc] 2]
    set ratio_min [lindex [dict get $limits frequency_ratio_mc] 1]
    set limits_note "over and under count samples past the mismatch rows' limits ($residual_max C, $ratio_min)"

    # Summary of earlier runs' tables, beside the first
    if {$from ne ""} {
        set paths [lmap path [split $from ,] {file normalize $path}]
        set table [read_runs $paths]
        set chosen [lmap variant $variants {expr {[dict exists $table $variant] ? $variant : [continue]}}]
        set summary_out [regsub {\.csv$} [lindex $paths 0] {}]-summary.csv
        set names [join [lmap path $paths {file tail $path}] " and "]
        report $table $chosen $summary_out \
            "# Generated by benches/bias_mismatch.tcl [join $argv] at [spice::commit_label $root], from the runs in $names; $limits_note" \
            $residual_max $ratio_min
        puts "wrote $summary_out"
        return
    }

    # Signoff reads its configuration's paths from the checkout's top
    cd $root
    set point [point::read [file join $root design sensor.point]]
    if {[dict get $point bias] ne "mixed"} {
        error "design/sensor.point has the [dict get $point bias] bias, which has no Lc or Ld device"
    }
    if {$extract} {
        exec signoff extract [file join $root signoff sensor.toml] ring tspc_toggle >@stdout 2>@stderr
    }
    set source [file join $root build extracted ring.spice]
    set extracted [spice::slurp $source]
    set load [file join $root build extracted tspc_toggle.spice]

    # A netlist for each variant, and a run for each variant and seed
    set runs {}
    set commands {}
    foreach variant $chosen {
        set folder [file join $root build bias_mismatch $variant]
        file delete -force $folder
        file mkdir $folder
        set ring [file join $folder ring.spice]
        set channel [open $ring w]
        puts $channel [rewrite $extracted $source $variant]
        close $channel
        for {set seed $first} {$seed <= $last} {incr seed} {
            lappend runs [list $variant $seed]
            lappend commands [list [info nameofexecutable] [file join $root benches bias_mismatch.tcl] \
                --bench $seed [file join $folder seed$seed] $ring $load]
        }
    }
    # The label is taken before the runs, since a commit can land while they go
    set label [spice::commit_label $root]
    set started [clock seconds]
    set outcomes [pool::run $commands $workers]
    set elapsed [expr {[clock seconds] - $started}]

    # Rows of every run
    set table [dict create]
    set failures 0
    set lines {}
    foreach run $runs outcome $outcomes {
        lassign $run variant seed
        lassign $outcome status output
        if {$status != 0 || [catch {spice::figures $output} figures]
                || [catch {lmap name [concat $columns seconds] {spice::figure $figures $name}} values]} {
            puts stderr "bias_mismatch: $variant seed $seed failed: [lindex [split [string trim $output] \n] end]"
            lappend lines [join [list $variant $seed {*}[lrepeat [llength $columns] failed]] ,]
            incr failures
            continue
        }
        dict lappend table $variant [list $seed $figures]
        lappend lines [join [list $variant $seed {*}[lrange $values 0 end-1]] ,]
    }
    set channel [open $out w]
    puts $channel "# Generated by benches/bias_mismatch.tcl [join $argv] at $label, ring bench at tt_mm and 1.8 V on the RC-extracted ring, seeds $first to $last as signoff numbers its samples"
    puts $channel [join [concat variant seed $columns] ,]
    puts $channel [join $lines \n]
    close $channel
    if {$failures} {
        puts stderr "bias_mismatch: $failures of [llength $runs] runs failed, wrote $out"
        exit 1
    }

    # Each variant's spread, and its change from as_drawn at the same seeds
    set summary_out [regsub {\.csv$} $out {}]-summary.csv
    report $table $chosen $summary_out \
        "# Generated by benches/bias_mismatch.tcl [join $argv] at $label, from the runs in [file tail $out]; $limits_note" \
        $residual_max $ratio_min
    puts "[llength $runs] runs in $elapsed s on $workers workers, wrote $out and $summary_out"
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[lindex $argv 0] eq "--bench"} {
        set status [catch {bias_mismatch::bench [lindex $argv 1] [lindex $argv 2] [lrange $argv 3 end]} message]
    } else {
        set status [catch {bias_mismatch::main $argv} message]
    }
    if {$status} {
        puts stderr "bias_mismatch: $message"
        exit 1
    }
}
