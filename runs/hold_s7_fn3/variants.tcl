#!/usr/bin/env tclsh
# The hold of the estimated mode taken apart on the decks of a hold run: the
# ring bench's own numerical error at every point and corner, the hold again
# at a finer time step, and two ideal forms of the wiring model at s7_fn3.
# Usage: tclsh runs/hold_s7_fn3/variants.tcl HOLD OUT ?-j N?
# HOLD is the build/wiring_hold folder that benches/wiring_hold.tcl left;
# the decks there are run again as they are, at ngspice's reltol of 1e-5
# in place of its default of 1e-3, and at s7_fn3 with each ring net's
# capacitance to ground set from the extraction (ideal) and with each stage's
# couplings from its input and output to its own foot and head bars taken
# off ground and put between the nets (ideal_bars). Writes OUT/variants.csv.

set root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
lappend auto_path [file join $root lib]
source [file join $root benches wiring_fit.tcl]
package require dawnring::hold

namespace eval ::variants {
    variable corners {tt ss ff sf fs}
    variable points {carried s5_fn2 s5_fn4 s7_fn3 s9_fn1 mixed_s5}
    variable fine 1e-5
}

# A deck at the finer time step: its one .option line with reltol added
proc ::variants::finer {deck} {
    variable fine
    set count [regsub -all -line {^(\.option .*)$} $deck "\\1 reltol=$fine" result]
    if {$count != 1} {
        error "variants: the deck has $count .option lines, not one"
    }
    return $result
}

# Each net's total capacitance in the extraction, any other net included,
# and each stage's coupling from a net to its own foot or head bar, as a
# mean over the stages
proc ::variants::extracted_totals {text stages} {
    set capacitors [fit::capacitors $text]
    set totals [fit::net_capacitances $text]
    set bars [dict create]
    foreach node {foot head} {
        set bar {}
        set input {}
        set output {}
        for {set stage 1} {$stage < $stages} {incr stage} {
            set net xinv${stage}_$node
            if {![dict exists $totals $net]} {
                error "variants: the extraction has no net $net"
            }
            lappend bar [dict get $totals $net]
            set out [expr {$stage == $stages - 1 ? "fb" : "s[expr {$stage + 1}]"}]
            lappend input [fit::coupling $text $net s$stage]
            lappend output [fit::coupling $text $net $out]
        }
        foreach name {bar input output} {
            dict set bars $node $name [expr {[tcl::mathop::+ {*}[set $name]] / double([llength [set $name]])}]
        }
    }
    return [dict create totals $totals bars $bars]
}

# The estimated deck with the extraction's capacitances. The couplings
# between the loop's neighbours stay as the model puts them, and each ring
# net's capacitance to ground is what the extraction gives it less those.
# With bars, each stage's input and output couple to its own foot and head
# bars by the extraction's mean, taken out of their capacitance to ground.
proc ::variants::ideal {deck extraction bars_apart} {
    set totals [dict get $extraction totals]
    set bars [dict get $extraction bars]
    set coupled [dict create]
    foreach line [split $deck \n] {
        if {[regexp {^cc_\S+ (\S+) (\S+) (\S+)f$} $line -> a b value]} {
            foreach net [list $a $b] {
                dict set coupled $net [expr {([dict exists $coupled $net] ? [dict get $coupled $net] : 0.0) + $value}]
            }
        }
    }
    set lines {}
    set changed 0
    foreach line [split $deck \n] {
        if {[regexp {^cw_(s\d+|fb|vbp|vbn) (\S+) vss \S+f$} $line -> net]} {
            if {![dict exists $totals $net]} {
                error "variants: the extraction has no net $net"
            }
            set value [expr {[dict get $totals $net] - ([dict exists $coupled $net] ? [dict get $coupled $net] : 0.0)}]
            if {$bars_apart && [regexp {^(s\d+|fb)$} $net]} {
                # The NAND drives s1 and the buffer is driven by fb, so s1
                # is only a stage's input and fb only a stage's output
                foreach node {foot head} {
                    if {$net ne "fb"} {
                        set value [expr {$value - [dict get $bars $node input]}]
                    }
                    if {$net ne "s1"} {
                        set value [expr {$value - [dict get $bars $node output]}]
                    }
                }
            }
            set line "cw_$net $net vss ${value}f"
            incr changed
        } elseif {[regexp {^cw_(foot|head) \S+ vss \S+f$} $line -> node]} {
            set bar [dict get $bars $node bar]
            if {$bars_apart} {
                set input [dict get $bars $node input]
                set output [dict get $bars $node output]
                set line "cw_$node $node vss [expr {$bar - $input - $output}]f\nci_$node a $node ${input}f\nco_$node y $node ${output}f"
            } else {
                set line "cw_$node $node vss ${bar}f"
            }
            incr changed
        }
        lappend lines $line
    }
    if {$changed == 0} {
        error "variants: the estimated deck has no wiring capacitors"
    }
    return [join $lines \n]
}

proc ::variants::frequencies {log} {
    return [hold::frequencies [dict map {name values} [spice::figures $log] {lindex $values 0}] ""]
}

proc ::variants::main {arguments} {
    variable corners
    variable points
    set given $arguments
    set workers 1
    set positional {}
    while {[llength $arguments]} {
        set arguments [lassign $arguments argument]
        if {$argument eq "-j"} {
            set arguments [lassign $arguments workers]
        } else {
            lappend positional $argument
        }
    }
    if {[llength $positional] != 2 || ![string is integer -strict $workers] || $workers < 1} {
        error "usage: tclsh runs/hold_s7_fn3/variants.tcl HOLD OUT ?-j N?"
    }
    lassign $positional hold out
    set label [spice::commit_label $::root]
    set runs [file join $::root build hold_variants]
    file delete -force $runs

    # Every run: {name point corner variant deck}
    set jobs {}
    set planned {}
    foreach point $points {
        foreach corner $corners {
            foreach mode {estimated extracted} {
                set path [file join $hold $point $mode $corner run.sp]
                if {![file exists $path]} {
                    error "variants: no deck $path"
                }
                set deck [spice::slurp $path]
                set folder [file join $runs $point $corner ${mode}_fine]
                lappend jobs $folder [finer $deck]
                dict set planned $point $corner ${mode}_fine $folder
            }
        }
    }
    set extraction [extracted_totals [spice::slurp [file join $hold s7_fn3 extracted layout extracted ring.spice]] 7]
    foreach corner $corners {
        set deck [spice::slurp [file join $hold s7_fn3 estimated $corner run.sp]]
        foreach variant {ideal ideal_bars} apart {0 1} {
            set changed [ideal $deck $extraction $apart]
            foreach precision {"" _fine} {
                set folder [file join $runs s7_fn3 $corner $variant$precision]
                lappend jobs $folder [expr {$precision eq "" ? $changed : [finer $changed]}]
                dict set planned s7_fn3 $corner $variant$precision $folder
            }
        }
    }
    spice::run_parallel $jobs $workers

    set rows {}
    foreach point $points {
        foreach corner $corners {
            set logs [dict create \
                estimated [file join $hold $point estimated $corner run.log] \
                extracted [file join $hold $point extracted $corner run.log]]
            dict for {name folder} [dict get $planned $point $corner] {
                dict set logs $name [file join $folder run.log]
            }
            set frequencies [dict map {name path} $logs {frequencies [spice::slurp $path]}]
            set pairs [list bench_precision extracted_fine extracted \
                hold estimated extracted hold_fine estimated_fine extracted_fine]
            if {$point eq "s7_fn3"} {
                lappend pairs ideal ideal extracted ideal_fine ideal_fine extracted_fine \
                    ideal_bars ideal_bars extracted ideal_bars_fine ideal_bars_fine extracted_fine
            }
            foreach {comparison mine theirs} $pairs {
                set result [hold::corner [dict get $frequencies $mine] [dict get $frequencies $theirs]]
                set misses [dict get $result misses]
                lappend rows [join [list $point $corner $comparison $mine $theirs \
                    [format %+.3f [dict get $result f_pct]] [format %+.4f [dict get $result ratio]] \
                    [format %+.4f [dict get $result bow]] [format %.4f [dict get $result bow_estimated]] \
                    [format %.4f [dict get $result bow_extracted]] [format %+.3f [dict get $result residual_c]] \
                    [expr {[llength $misses] ? [join $misses ";"] : "none"}]] ,]
            }
        }
    }
    file mkdir $out
    set channel [open [file join $out variants.csv] w]
    puts $channel "# Generated by tclsh runs/hold_s7_fn3/variants.tcl [join $given { }] at $label, on the decks of the hold run that made tests/cases/wiring_hold/hold.csv: each comparison judged by lib/hold.tcl's tolerances (f 2 %, ratio and bow 0.005, residual 0.15 C); _fine runs at reltol 1e-5"
    puts $channel "point,corner,comparison,run,against,f_pct,ratio,bow,bow_run,bow_against,residual_c,misses"
    puts $channel [join $rows \n]
    close $channel
    puts "wrote [file join $out variants.csv]"
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {variants::main $argv} message]} {
        puts stderr "variants: $message"
        exit 1
    }
}
