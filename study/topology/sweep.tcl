#!/usr/bin/env tclsh
# Schematic topology study for the free-running sensor ring.
#
#   tclsh study/topology/sweep.tcl grid ?-j 3?
#   tclsh study/topology/sweep.tcl stages ?-j 3?
#   tclsh study/topology/sweep.tcl attempts tt|corners|mismatch ?label ...? ?-j 3?
#   tclsh study/topology/sweep.tcl attempts mixed label ... ?-j 2?
#   tclsh study/topology/sweep.tcl ideal
#   tclsh study/topology/sweep.tcl merge

package require Tcl 8.6

set here [file dirname [file normalize [info script]]]
set root [file dirname [file dirname $here]]
lappend auto_path [file join $root lib]
package require dawnring::calibrate
package require dawnring::spice
package require dawnring::pool
set parts_folder [file join $root runs topology]
set attempts_table [file join $root runs topology-attempts.csv]
set steps {ideal stages tt corners mismatch mixed}
set temperatures {0 25 50 75 100}
set window 4e-6
set vdd 1.8

# Skip and measure counts, in ring periods
set skip_periods 4
set measure_periods 10
set points_per_period 500

# Model line of a corner such as ss, or tt_mm for its mismatch section
proc model_line {corner} {
    if {[regsub {_mm$} $corner {} base]} {
        return [spice::model_line $base 1]
    }
    return [spice::model_line $corner]
}

# Devices

proc nfet {name d g s b l w} {
    return "X$name $d $g $s $b sky130_fd_pr__nfet_01v8 L=$l W=$w"
}

proc pfet {name d g s b l w} {
    return "X$name $d $g $s $b sky130_fd_pr__pfet_01v8 L=$l W=$w"
}

# Fingers are repeated instances, never m=
proc fingers {kind count prefix d g s b l w} {
    set lines {}
    for {set i 1} {$i <= $count} {incr i} {
        lappend lines [$kind $prefix$i $d $g $s $b $l $w]
    }
    return $lines
}

# Cells

proc cell_inverter {name fn fp ln lp} {
    set lines [list ".subckt $name a y vdd vss"]
    lappend lines {*}[fingers nfet $fn n y a vss vss $ln 0.42]
    lappend lines {*}[fingers pfet $fp p y a vdd vdd $lp 0.84]
    lappend lines ".ends"
    return [join $lines \n]
}

proc cell_nand {name fn fp ln lp} {
    set lines [list ".subckt $name a b y vdd vss"]
    lappend lines {*}[fingers nfet $fn na y a mid vss $ln 0.42]
    lappend lines {*}[fingers nfet $fn nb mid b vss vss $ln 0.42]
    lappend lines {*}[fingers pfet $fp pa y a vdd vdd $lp 0.84]
    lappend lines {*}[fingers pfet $fp pb y b vdd vdd $lp 0.84]
    lappend lines ".ends"
    return [join $lines \n]
}

# Inverter whose pull-up current passes through a header held at vbp
proc cell_starved_up {name fn fp ln lp fh lh} {
    set lines [list ".subckt $name a y vbp vdd vss"]
    lappend lines {*}[fingers nfet $fn n y a vss vss $ln 0.42]
    lappend lines {*}[fingers pfet $fp p y a head vdd $lp 0.84]
    lappend lines {*}[fingers pfet $fh h head vbp vdd vdd $lh 0.84]
    lappend lines ".ends"
    return [join $lines \n]
}

# Inverter whose pull-down current passes through a footer held at vbn
proc cell_starved_down {name fn fp ln lp ff lf} {
    set lines [list ".subckt $name a y vbn vdd vss"]
    lappend lines {*}[fingers nfet $fn n y a foot vss $ln 0.42]
    lappend lines {*}[fingers nfet $ff f foot vbn vss vss $lf 0.42]
    lappend lines {*}[fingers pfet $fp p y a vdd vdd $lp 0.84]
    lappend lines ".ends"
    return [join $lines \n]
}

# Inverter with a kit poly resistor in series with the pull-down
proc cell_resistor_down {name fn fp ln lp model rw rl} {
    set lines [list ".subckt $name a y vdd vss"]
    lappend lines {*}[fingers nfet $fn n y a foot vss $ln 0.42]
    lappend lines "XR foot vss vss $model W=$rw L=$rl"
    lappend lines {*}[fingers pfet $fp p y a vdd vdd $lp 0.84]
    lappend lines ".ends"
    return [join $lines \n]
}

# Inverter and NAND driving their output through a kit resistor. The
# resistor's third terminal is the deep n-well for res_iso_pw and the
# substrate for the poly resistors.
proc cell_resistor_inverter {name fn fp ln lp model rw rl body} {
    set lines [list ".subckt $name a y vdd vss"]
    lappend lines {*}[fingers nfet $fn n x a vss vss $ln 0.42]
    lappend lines {*}[fingers pfet $fp p x a vdd vdd $lp 0.84]
    lappend lines "XR x y $body $model W=$rw L=$rl"
    lappend lines ".ends"
    return [join $lines \n]
}

proc cell_resistor_nand {name fn fp ln lp model rw rl body} {
    set lines [list ".subckt $name a b y vdd vss"]
    lappend lines {*}[fingers nfet $fn na x a mid vss $ln 0.42]
    lappend lines {*}[fingers nfet $fn nb mid b vss vss $ln 0.42]
    lappend lines {*}[fingers pfet $fp pa x a vdd vdd $lp 0.84]
    lappend lines {*}[fingers pfet $fp pb x b vdd vdd $lp 0.84]
    lappend lines "XR x y $body $model W=$rw L=$rl"
    lappend lines ".ends"
    return [join $lines \n]
}

# Inverter starved on both edges, the pull-up through a header held at vbp
# and the pull-down through a footer held at vbn
proc cell_starved_both {name fn fp ln lp fh lh ff lf} {
    set lines [list ".subckt $name a y vbp vbn vdd vss"]
    lappend lines {*}[fingers pfet $fh h head vbp vdd vdd $lh 0.84]
    lappend lines {*}[fingers pfet $fp p y a head vdd $lp 0.84]
    lappend lines {*}[fingers nfet $fn n y a foot vss $ln 0.42]
    lappend lines {*}[fingers nfet $ff f foot vbn vss vss $lf 0.42]
    lappend lines ".ends"
    return [join $lines \n]
}

# Ring deck
#
# A topology is a dict with keys stages (list of cell kinds for stages 1 to
# S - 1), cells (subcircuit text), bias (instance lines on the ring supply)
# and buffer (inverter cell name for the buffer and its load).

proc plain_topology {stages fn fp ln lp} {
    set cells [list \
        [cell_nand ring_nand $fn $fp $ln $lp] \
        [cell_inverter ring_inv $fn $fp $ln $lp]]
    set kinds [lrepeat [expr {$stages - 1}] {ring_inv {}}]
    return [dict create cells $cells stages $kinds bias {} buffer ring_inv \
        nand ring_nand]
}

proc resistor_topology {stages fn fp ln lp model rw rl} {
    set body [expr {$model eq "sky130_fd_pr__res_iso_pw" ? "vdd" : "vss"}]
    set cells [list \
        [cell_resistor_nand ring_nand $fn $fp $ln $lp $model $rw $rl $body] \
        [cell_resistor_inverter ring_inv $fn $fp $ln $lp $model $rw $rl $body] \
        [cell_inverter ring_buffer $fn $fp $ln $lp]]
    set kinds [lrepeat [expr {$stages - 1}] {ring_inv {}}]
    return [dict create cells $cells stages $kinds bias {} buffer ring_buffer \
        nand ring_nand]
}

# Ring with some pull-ups starved through a header that mirrors a bias
# branch of a diode PMOS over a diode NMOS
proc header_topology {stages starved fn fp ln lp fh lh fb lb fd ld} {
    set cells [list \
        [cell_nand ring_nand $fn $fp $ln $lp] \
        [cell_inverter ring_inv $fn $fp $ln $lp] \
        [cell_starved_up ring_starved $fn $fp $ln $lp $fh $lh]]
    set kinds {}
    for {set i 1} {$i < $stages} {incr i} {
        if {$i <= $starved} {
            lappend kinds {ring_starved vbp}
        } else {
            lappend kinds {ring_inv {}}
        }
    }
    set bias [fingers pfet $fb bp vbp vbp vddr vddr $lb 0.84]
    lappend bias {*}[fingers nfet $fd bn vbp vbp 0 0 $ld 0.42]
    return [dict create cells $cells stages $kinds bias $bias buffer ring_inv \
        nand ring_nand]
}

# Current-starved ring with two bias branches of opposite temperature
# coefficient. The header current copies an NMOS with its gate at VDD, which
# falls with temperature, and the footer current copies a PMOS with its gate
# at ground, which rises with temperature because the pfet_01v8 is below its
# zero-temperature-coefficient point at 1.8 V.
proc split_topology {stages fn fp ln lp fh lh ff lf fa la fb lb} {
    set cells [list \
        [cell_nand ring_nand $fn $fp $ln $lp] \
        [cell_starved_both ring_starved $fn $fp $ln $lp $fh $lh $ff $lf] \
        [cell_inverter ring_buffer 1 2 0.15 0.15]]
    set kinds [lrepeat [expr {$stages - 1}] {ring_starved {vbp vbn}}]

    # Header bias, PMOS diode over an NMOS held on
    set bias [fingers pfet 1 ap vbp vbp vddr vddr $lh 0.84]
    lappend bias {*}[fingers nfet $fa an vbp vddr 0 0 $la 0.42]

    # Footer bias, PMOS held on over an NMOS diode
    lappend bias {*}[fingers pfet $fb bp vbn 0 vddr vddr $lb 0.84]
    lappend bias {*}[fingers nfet 1 bn vbn vbn 0 0 $lf 0.42]
    return [dict create cells $cells stages $kinds bias $bias buffer ring_buffer \
        nand ring_nand]
}

# As split_topology, with the footer bias PMOS gate one NMOS gate-source
# voltage below VDD, so that a fast NMOS gives the PMOS less drive and the
# footer copies less current
proc tracked_topology {stages fn fp ln lp fh lh ff lf fa la fb lb lm ls} {
    set topology [split_topology $stages $fn $fp $ln $lp $fh $lh $ff $lf $fa $la $fb $lb]
    set bias [lsearch -all -inline -not -glob [dict get $topology bias] "Xbp*"]
    lappend bias {*}[fingers pfet $fb bp vbn track vddr vddr $lb 0.84]
    lappend bias {*}[fingers nfet 1 tm vddr vddr track 0 $lm 0.42]
    lappend bias {*}[fingers nfet 1 ts track vddr 0 0 $ls 0.42]
    dict set topology bias $bias
    return $topology
}

# As split_topology, but each bias branch takes its reference current from an
# NMOS held on (gate at VDD) and a PMOS held on (gate at ground), in parallel
# or in series, so that the sf and fs skews move the header and footer
# currents alike. The vbp branch pairs its NMOS (fa, La) with a PMOS (fc, Lc),
# and the vbn branch its PMOS (fb, Lb) with an NMOS (fd, Ld). The added
# devices keep their bodies on the rails, as in the drawn bias cell.
proc mixed_topology {stages join fn fp ln lp fh lh ff lf fa la fb lb fc lc fd ld} {
    set cells [list \
        [cell_nand ring_nand $fn $fp $ln $lp] \
        [cell_starved_both ring_starved $fn $fp $ln $lp $fh $lh $ff $lf] \
        [cell_inverter ring_buffer 1 2 0.15 0.15]]
    set kinds [lrepeat [expr {$stages - 1}] {ring_starved {vbp vbn}}]
    if {$join ni {parallel series}} {
        error "mixed bias join must be parallel or series, not $join"
    }

    # Header bias, PMOS diode over the held-on pair. In series the PMOS
    # comes first, so that each held-on device has a rail on one side.
    set bias [fingers pfet 1 ap vbp vbp vddr vddr $lh 0.84]
    if {$join eq "parallel"} {
        lappend bias {*}[fingers pfet $fc aq 0 0 vbp vddr $lc 0.84]
        lappend bias {*}[fingers nfet $fa an vbp vddr 0 0 $la 0.42]
    } else {
        lappend bias {*}[fingers pfet $fc aq amid 0 vbp vddr $lc 0.84]
        lappend bias {*}[fingers nfet $fa an amid vddr 0 0 $la 0.42]
    }

    # Footer bias, the held-on pair over an NMOS diode
    if {$join eq "parallel"} {
        lappend bias {*}[fingers pfet $fb bp vbn 0 vddr vddr $lb 0.84]
        lappend bias {*}[fingers nfet $fd bm vddr vddr vbn 0 $ld 0.42]
    } else {
        lappend bias {*}[fingers pfet $fb bp bmid 0 vddr vddr $lb 0.84]
        lappend bias {*}[fingers nfet $fd bm bmid vddr vbn 0 $ld 0.42]
    }
    lappend bias {*}[fingers nfet 1 bn vbn vbn 0 0 $lf 0.42]
    return [dict create cells $cells stages $kinds bias $bias buffer ring_buffer \
        nand ring_nand]
}

proc ring_deck {topology corner seed guess} {
    global skip_periods measure_periods points_per_period temperatures vdd
    set lines [list "* ring topology bench, $corner corner"]
    lappend lines [model_line $corner]
    if {$seed ne ""} {
        lappend lines ".option seed=$seed"
    }
    lappend lines {*}[dict get $topology cells]
    lappend lines "Vring vddr 0 $vdd" "Vbuffer vddb 0 $vdd"
    lappend lines "Venable en 0 pwl 0 0 50p $vdd"

    set stages [dict get $topology stages]
    set count [expr {[llength $stages] + 1}]
    set last "n[expr {$count - 1}]"
    lappend lines "X0 $last en n0 vddr 0 [dict get $topology nand]"
    set index 1
    foreach stage $stages {
        lassign $stage cell ports
        set input "n[expr {$index - 1}]"
        lappend lines [join [list X$index $input n$index {*}$ports vddr 0 $cell]]
        incr index
    }
    lappend lines {*}[dict get $topology bias]
    set buffer [dict get $topology buffer]
    lappend lines "Xbuffer $last out vddb 0 $buffer" "Xload out load vddb 0 $buffer"

    # Each temperature first finds the period with a coarse run, doubling
    # the window until three edges are seen, then runs a fixed count of
    # periods at fine steps.
    set stop [expr {$skip_periods + $measure_periods + 3}]
    set first [expr {$skip_periods + 1}]
    set second [expr {$skip_periods + $measure_periods + 1}]
    lappend lines ".control" "set num_threads=1" "save out vring#branch vbuffer#branch"
    lappend lines "let guess = $guess"
    lappend lines "foreach celsius $temperatures"
    lappend lines "  option temp=\$celsius"
    lappend lines "  let found = 0" "  let tries = 0"
    lappend lines "  while found = 0"
    lappend lines "    let tstop = 6*guess" "    let tstep = guess/100"
    lappend lines "    tran \$&tstep \$&tstop"
    lappend lines "    meas tran e1 when v(out)=[expr {$vdd / 2}] rise=2"
    lappend lines "    meas tran e2 when v(out)=[expr {$vdd / 2}] rise=4"
    lappend lines "    let tries = tries + 1"
    lappend lines "    if length(e2) > 0"
    lappend lines "      let period = (e2 - e1)/2"
    lappend lines "      if period > guess/8"
    lappend lines "        let found = 1"
    lappend lines "      end"
    lappend lines "      let guess = period"
    lappend lines "    else"
    lappend lines "      let guess = guess*2"
    lappend lines "    end"
    lappend lines "    if tries > 12"
    lappend lines "      let found = 2"
    lappend lines "    end"
    lappend lines "  end"
    lappend lines "  if found = 1"
    lappend lines "    let tstop = $stop*period*1.1"
    lappend lines "    let tstep = period/$points_per_period"
    lappend lines "    tran \$&tstep \$&tstop"
    lappend lines "    meas tran ta when v(out)=[expr {$vdd / 2}] rise=$first"
    lappend lines "    meas tran tb when v(out)=[expr {$vdd / 2}] rise=$second"
    lappend lines "    meas tran iring avg vring#branch from=ta to=tb"
    lappend lines "    meas tran ibuffer avg vbuffer#branch from=ta to=tb"
    lappend lines "    meas tran vlow min v(out) from=ta to=tb"
    lappend lines "    meas tran vhigh max v(out) from=ta to=tb"
    lappend lines "    let freq = $measure_periods/(tb - ta)"
    lappend lines "    let pring = -$vdd*iring"
    lappend lines "    let pbuffer = -$vdd*ibuffer"
    lappend lines "    echo RESULT \$celsius \$&freq \$&pring \$&pbuffer \$&vlow \$&vhigh"
    lappend lines "  else"
    lappend lines "    echo RESULT \$celsius failed"
    lappend lines "  end"
    lappend lines "end"
    lappend lines ".endc" ".end"
    return [join $lines \n]
}

# Runs
#
# Every deck runs in its own folder with its own .spiceinit, so that each
# ngspice keeps to one thread, and leaves its output in ngspice.log.

proc run_jobs {jobs workers} {
    set commands {}
    foreach folder $jobs {
        set init [open [file join $folder .spiceinit] w]
        puts $init "set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1"
        close $init
        lappend commands [list sh -c {cd "$1" && exec ngspice -b deck.spice} sh $folder]
    }
    foreach folder $jobs outcome [pool::run $commands $workers] {
        set channel [open [file join $folder ngspice.log] w]
        puts -nonewline $channel [lindex $outcome 1]
        close $channel
    }
    puts stderr "  [llength $jobs] runs"
}

# Figures

proc parse_log {folder} {
    set results {}
    set channel [open [file join $folder ngspice.log] r]
    foreach line [split [read $channel] \n] {
        set words [regexp -all -inline {\S+} $line]
        if {[lindex $words 0] eq "RESULT"} {
            dict set results [lindex $words 1] [lrange $words 2 end]
        }
    }
    close $channel
    return $results
}

# Returns a dict of figures, or an empty dict when a temperature failed
proc figures {results} {
    global temperatures window
    set freqs {}
    set counts {}
    foreach temp $temperatures {
        if {![dict exists $results $temp]} {
            return {}
        }
        set values [dict get $results $temp]
        # A measure that missed its edge leaves the line short
        if {[lindex $values 0] eq "failed" || [llength $values] < 5} {
            return {}
        }
        lappend freqs [lindex $values 0]
    }
    set counts [calibrate::counts $freqs $window]

    # A count that never moves has no fit, and the ring reads as failed
    if {[tcl::mathfunc::min {*}$counts] == [tcl::mathfunc::max {*}$counts]} {
        return {}
    }
    set fit [calibrate::fit $temperatures $counts]
    set falling [expr {[calibrate::step_min $temperatures $counts] >= 1}]
    set resolution [calibrate::resolution $temperatures $counts]
    lassign [dict get $results 25] freq pring pbuffer vlow vhigh
    set swing_low 1e9; set swing_high -1e9
    foreach temp $temperatures {
        lassign [dict get $results $temp] - - - low high
        set swing_low [expr {min($swing_low, $low)}]
        set swing_high [expr {max($swing_high, $high)}]
    }
    return [dict create \
        freqs $freqs counts $counts \
        ratio [expr {[lindex $freqs 0] / [lindex $freqs end]}] \
        residual [dict get $fit residual] \
        resolution $resolution falling $falling \
        ring_uw [expr {$pring * 1e6}] buffer_uw [expr {$pbuffer * 1e6}] \
        out_low $swing_low out_high $swing_high]
}

proc format_figures {figures} {
    if {[dict size $figures] == 0} {
        return [lrepeat 13 failed]
    }
    set row {}
    foreach freq [dict get $figures freqs] {
        lappend row [format %.6g [expr {$freq / 1e6}]]
    }
    lappend row [format %.4f [dict get $figures ratio]]
    lappend row [format %.3f [dict get $figures residual]]
    lappend row [format %.4f [dict get $figures resolution]]
    lappend row [dict get $figures falling]
    lappend row [format %.1f [dict get $figures ring_uw]]
    lappend row [format %.1f [dict get $figures buffer_uw]]
    lappend row [format %.3f [dict get $figures out_low]]
    lappend row [format %.3f [dict get $figures out_high]]
    return $row
}

set figure_columns {f0_mhz f25_mhz f50_mhz f75_mhz f100_mhz ratio residual_c
    resolution_c_per_count falling ring_uw_25c buffer_uw_25c out_min_v out_max_v}

proc csv_header {path command {access w}} {
    set channel [open $path $access]
    header_lines $channel $command
    return $channel
}

# Commit of the tree that ran, and whether it had changes of its own. It is
# read once, at the start, because the rows are written at the end of a run.
proc commit_line {} {
    global root run_commit
    if {[info exists run_commit]} {
        return $run_commit
    }
    set commit [exec git -C $root rev-parse --short HEAD]
    if {[exec git -C $root status --porcelain --untracked-files=no] ne ""} {
        append commit " with uncommitted changes"
    }
    set run_commit $commit
    return $commit
}

proc header_lines {channel command} {
    set now [string trim [exec date -u]]
    puts $channel "# Made by: $command (run $now)"
    puts $channel "# Commit: [commit_line]"
    puts $channel "# Schematic rings at 1.8 V, counts are floor(f x 4 us), power at 25 C"
}

# Part file of a step, opened to write (w) or to add a run (a). A new file
# starts with the title line that merge_attempts looks for.
proc open_part {step command access} {
    global parts_folder
    set path [file join $parts_folder $step.csv]
    set new [expr {$access eq "w" || ![file exists $path]}]
    file mkdir $parts_folder
    set channel [open $path $access]
    if {$new} {
        puts $channel "[part_title $step], written by study/topology/sweep.tcl"
    }
    header_lines $channel $command
    return $channel
}

proc part_title {step} {
    return "# Step $step of runs/topology-attempts.csv"
}

# Study runs

proc run_folder {study name} {
    global root
    set folder [file join $root build topology $study $name]
    file mkdir $folder
    return $folder
}

proc write_deck {folder text} {
    set channel [open [file join $folder deck.spice] w]
    puts $channel $text
    close $channel
}

proc study_grid {workers command} {
    global root figure_columns
    set jobs {}
    set points {}
    foreach fn {1 2 3 4} {
        foreach fp {1 2 3 4} {
            foreach ln {0.5 0.75 1.0 1.25 1.5 2.0} {
                foreach lp {0.15 0.25 0.5} {
                    set name "s5_n${fn}_p${fp}_ln${ln}_lp${lp}"
                    set folder [run_folder grid $name]
                    set guess [expr {1e-9 * $ln / $fn}]
                    write_deck $folder [ring_deck \
                        [plain_topology 5 $fn $fp $ln $lp] tt "" $guess]
                    lappend jobs $folder
                    lappend points [list 5 $fn $fp $ln $lp $folder]
                }
            }
        }
    }
    run_jobs $jobs $workers
    set channel [csv_header [file join $root runs topology-grid.csv] $command]
    puts $channel [join [list stages fn fp ln_um lp_um {*}$figure_columns] ,]
    foreach point $points {
        set folder [lindex $point end]
        set row [lrange $point 0 end-1]
        lappend row {*}[format_figures [figures [parse_log $folder]]]
        puts $channel [join $row ,]
    }
    close $channel
}

# Runs a list of configurations {label kind stages args} at the given
# corners and seeds, and returns rows {label kind stages args corner seed
# figures}
proc run_configs {study configs corners seeds workers} {
    set jobs {}
    set rows {}
    foreach config $configs {
        lassign $config label kind stages arguments
        foreach corner $corners {
            foreach seed $seeds {
                set name [join [list $label $corner {*}$seed] _]
                set folder [run_folder $study $name]
                set topology [${kind}_topology $stages {*}$arguments]
                write_deck $folder [ring_deck $topology $corner $seed 1e-9]
                lappend jobs $folder
                lappend rows [list $config $corner $seed $folder]
            }
        }
    }
    run_jobs $jobs $workers
    set result {}
    foreach row $rows {
        lassign $row config corner seed folder
        lappend result [list {*}$config $corner $seed [figures [parse_log $folder]]]
    }
    return $result
}

proc study_stages {workers command} {
    # Lowest residual at ratio 1.15 or more, and at 1.14 or more
    set points {{1 3 0.5 0.5} {3 1 2.0 0.5}}
    set configs {}
    foreach point $points {
        foreach stages {3 5 9} {
            lassign $point fn fp ln lp
            lappend configs [list "s${stages}_n${fn}_p${fp}_ln${ln}_lp${lp}" \
                plain $stages $point]
        }
    }
    set rows [run_configs stages $configs tt {{}} $workers]
    set channel [open_part stages $command w]
    foreach row $rows {
        lassign $row label kind stages arguments corner seed figures
        puts $channel [join [list stages $label $kind $stages \
            [join $arguments " "] $corner $seed {*}[format_figures $figures]] ,]
    }
    close $channel
    merge_attempts
}

# Ideal curves at a ratio of 1.15, with f(0 C) = 500 MHz
proc study_ideal {command} {
    global temperatures window
    set ratio 1.15
    set high 500e6
    set low [expr {$high / $ratio}]
    set channel [open_part ideal $command w]
    foreach shape {linear_period linear_frequency} {
        set results {}
        foreach temp $temperatures {
            set x [expr {$temp / 100.0}]
            if {$shape eq "linear_period"} {
                set freq [expr {1.0 / (1.0 / $high + $x * (1.0 / $low - 1.0 / $high))}]
            } else {
                set freq [expr {$high + $x * ($low - $high)}]
            }
            dict set results $temp [list $freq 0 0 0 1.8]
        }
        puts $channel [join [list ideal $shape formula 0 "f0=500MHz ratio=1.15" \
            none {} {*}[format_figures [figures $results]]] ,]

        # Same curve without the rounding of counts
        set counts {}
        foreach temp $temperatures {
            lappend counts [expr {[lindex [dict get $results $temp] 0] * $window}]
        }
        set exact [dict get [calibrate::fit $temperatures $counts] residual]
        puts $channel "# $shape without count rounding: residual [format %.3f $exact] C"
    }
    close $channel
    merge_attempts
}

# Rows are added to the step's part file, so that a later run of a step
# keeps the rows of the earlier ones
proc write_rows {step rows command} {
    set channel [open_part $step $command a]
    foreach row $rows {
        lassign $row label kind stages arguments corner seed figures
        puts $channel [join [list $step $label $kind $stages \
            [join $arguments " "] $corner $seed {*}[format_figures $figures]] ,]
    }
    close $channel
    merge_attempts
}

# Attempts at tt, each {label kind stages arguments}. The split and tracked
# arguments are fn fp ln lp of the switches, header fingers and length,
# footer fingers and length, then the bias devices.
proc attempt_configs {} {
    set pw sky130_fd_pr__res_iso_pw
    set hp sky130_fd_pr__res_high_po
    return [list \
        {wide_n6_ln1.5 plain 5 {6 1 1.5 0.15}} \
        {wide_n6_ln2.0 plain 5 {6 1 2.0 0.15}} \
        {wide_n8_ln1.5 plain 5 {8 1 1.5 0.15}} \
        {wide_n8_ln2.0 plain 5 {8 1 2.0 0.15}} \
        [list pwell_l10 resistor 5 [list 1 1 0.15 0.15 $pw 2.65 10]] \
        [list poly_ln1.0_l10 resistor 5 [list 1 2 1.0 0.15 $hp 0.35 10]] \
        [list poly_ln1.0_l30 resistor 5 [list 1 2 1.0 0.15 $hp 0.35 30]] \
        [list poly_ln2.0_l30 resistor 5 [list 1 2 2.0 0.15 $hp 0.35 30]] \
        {split_s5_la4 split 5 {1 1 0.15 0.15 1 0.5 8 0.5 1 4.0 1 4.0}} \
        {split_s5_la8 split 5 {1 1 0.15 0.15 1 0.5 8 0.5 1 8.0 1 4.0}} \
        {split_s5_la16 split 5 {1 1 0.15 0.15 1 0.5 8 0.5 1 16.0 1 4.0}} \
        {split_s5_la8_f4 split 5 {1 1 0.15 0.15 1 0.5 4 0.5 1 8.0 1 4.0}} \
        {split_s5_la8_f16 split 5 {1 1 0.15 0.15 1 0.5 16 0.5 1 8.0 1 4.0}} \
        {split_s7_la7 split 7 {1 1 0.15 0.15 1 0.5 8 0.5 1 7.0 1 4.0}} \
        {split_s7_la8 split 7 {1 1 0.15 0.15 1 0.5 8 0.5 1 8.0 1 4.0}} \
        {tracked_s7 tracked 7 {1 1 0.15 0.15 1 0.5 8 0.5 1 8.0 8 0.5 0.5 8.0}} \
        {split_s7_la7_lh1 split 7 {1 1 0.15 0.15 1 1.0 8 0.5 1 7.0 1 4.0}} \
        {split_s7_la10_lh1 split 7 {1 1 0.15 0.15 1 1.0 8 0.5 1 10.0 1 4.0}} \
        {split_s7_la7_lh2 split 7 {1 1 0.15 0.15 1 2.0 8 0.5 1 7.0 1 4.0}} \
        {split_s7_la16_lh2 split 7 {1 1 0.15 0.15 1 2.0 8 0.5 1 16.0 1 4.0}} \
        {split_s7_la7_lb2_ff4 split 7 {1 1 0.15 0.15 1 0.5 4 0.5 1 7.0 1 2.0}} \
        {split_s7_la7_lb8_ff16 split 7 {1 1 0.15 0.15 1 0.5 16 0.5 1 7.0 1 8.0}} \
        {split_s7_la7_fh2 split 7 {1 1 0.15 0.15 2 0.5 8 0.5 1 7.0 1 4.0}} \
        {split_s7_la7_ff4 split 7 {1 1 0.15 0.15 1 0.5 4 0.5 1 7.0 1 4.0}} \
        {split_s7_la7_lp0.5 split 7 {1 1 0.15 0.5 1 0.5 8 0.5 1 7.0 1 4.0}} \
        {split_s7_la7_ln0.5 split 7 {1 1 0.5 0.15 1 0.5 8 0.5 1 7.0 1 4.0}} \
        {split_s9_la6 split 9 {1 1 0.15 0.15 1 0.5 8 0.5 1 6.0 1 4.0}} \
        {split_s7_la7_fp2 split 7 {1 2 0.15 0.15 1 0.5 8 0.5 1 7.0 1 4.0}} \
        {split_s7_la7_fp2_ln0.5 split 7 {1 2 0.5 0.15 1 0.5 8 0.5 1 7.0 1 4.0}} \
        {split_s7_la7_ln0.3 split 7 {1 1 0.3 0.15 1 0.5 8 0.5 1 7.0 1 4.0}} \
        {split_s7_la7_fn2 split 7 {2 1 0.15 0.15 1 0.5 8 0.5 1 7.0 1 4.0}} \
        {split_s7_la7_lp0.25 split 7 {1 1 0.15 0.25 1 0.5 8 0.5 1 7.0 1 4.0}} \
        {split_s7_la5_ln0.5 split 7 {1 1 0.5 0.15 1 0.5 8 0.5 1 5.0 1 4.0}} \
        {split_s7_la7_ln0.5_fh2 split 7 {1 1 0.5 0.15 2 0.5 8 0.5 1 7.0 1 4.0}} \
        {split_s9_la6_ln0.3 split 9 {1 1 0.3 0.15 1 0.5 8 0.5 1 6.0 1 4.0}} \
        {split_s7_la7_lb1_ff2 split 7 {1 1 0.15 0.15 1 0.5 2 0.5 1 7.0 1 1.0}} \
        {split_s7_la5_ln0.5_fh2 split 7 {1 1 0.5 0.15 2 0.5 8 0.5 1 5.0 1 4.0}} \
        {split_s7_la4_ln0.5_fh2 split 7 {1 1 0.5 0.15 2 0.5 8 0.5 1 4.0 1 4.0}} \
        {split_s7_la7_ln0.5_fh3 split 7 {1 1 0.5 0.15 3 0.5 8 0.5 1 7.0 1 4.0}} \
        {split_s7_la5_ln0.5_fh3 split 7 {1 1 0.5 0.15 3 0.5 8 0.5 1 5.0 1 4.0}} \
        {split_s7_la7_ln0.75_fh3 split 7 {1 1 0.75 0.15 3 0.5 8 0.5 1 7.0 1 4.0}} \
        {split_s7_la7_fn2_ln0.3_fh2 split 7 {2 1 0.3 0.15 2 0.5 8 0.5 1 7.0 1 4.0}} \
        {split_s5_la6_ln0.5_fh2 split 5 {1 1 0.5 0.15 2 0.5 8 0.5 1 6.0 1 4.0}} \
        {split_s9_la6_ln0.5_fh2 split 9 {1 1 0.5 0.15 2 0.5 8 0.5 1 6.0 1 4.0}} \
        {split_s7_la7_ln0.5_fh2_ff2 split 7 {1 1 0.5 0.15 2 0.5 2 0.5 1 7.0 1 4.0}} \
        {split_s7_la7_ln0.5_fh2_ff4 split 7 {1 1 0.5 0.15 2 0.5 4 0.5 1 7.0 1 4.0}} \
        {split_s7_la7_ln0.5_fh2_ff16 split 7 {1 1 0.5 0.15 2 0.5 16 0.5 1 7.0 1 4.0}} \
        {split_s7_la6_ln0.5_fh2 split 7 {1 1 0.5 0.15 2 0.5 8 0.5 1 6.0 1 4.0}} \
        {split_s7_la6_ln0.5_fh2_ff4 split 7 {1 1 0.5 0.15 2 0.5 4 0.5 1 6.0 1 4.0}} \
        {split_s7_la8_ln0.5_fh3 split 7 {1 1 0.5 0.15 3 0.5 8 0.5 1 8.0 1 4.0}} \
        {split_s7_la7_ln0.4_fh2 split 7 {1 1 0.4 0.15 2 0.5 8 0.5 1 7.0 1 4.0}} \
        {split_s7_la7_fn2_ff4 split 7 {2 1 0.15 0.15 1 0.5 4 0.5 1 7.0 1 4.0}} \
        {split_s7_la7_ln0.5_fh2_ff5 split 7 {1 1 0.5 0.15 2 0.5 5 0.5 1 7.0 1 4.0}} \
        {split_s7_la7_ln0.5_fh2_ff6 split 7 {1 1 0.5 0.15 2 0.5 6 0.5 1 7.0 1 4.0}} \
        {split_s7_la8_ln0.5_fh3_lh0.35 split 7 {1 1 0.5 0.15 3 0.35 8 0.5 1 8.0 1 4.0}} \
        {split_s7_la8_ln0.5_fh4_lh0.35 split 7 {1 1 0.5 0.15 4 0.35 8 0.5 1 8.0 1 4.0}} \
        {split_s7_la8_ln0.5_fh3_lf1 split 7 {1 1 0.5 0.15 3 0.5 8 1.0 1 8.0 1 4.0}} \
        {split_s7_la8_ln0.5_fh3_ff7 split 7 {1 1 0.5 0.15 3 0.5 7 0.5 1 8.0 1 4.0}} \
        {split_s7_la10_ln0.5_fh4 split 7 {1 1 0.5 0.15 4 0.5 8 0.5 1 10.0 1 4.0}} \
        {split_s7_la8_fn2_ln0.5_fh3 split 7 {2 1 0.5 0.15 3 0.5 8 0.5 1 8.0 1 4.0}}]
}

# Mixed-bias rings around the carried ring. The arguments are the join of
# the held-on pairs, then as for the split ring, then fc, Lc, fd and Ld. The
# first eight give both branches the same pair (Lc = Lb, Ld = La).
proc mixed_configs {} {
    set configs {}
    foreach {join la lb} {
        parallel 7 4
        parallel 7 8
        parallel 10 4
        parallel 7 2
        parallel 4 8
        series 7 4
        series 4 2
        series 4 1
    } {
        set label "mix_[string range $join 0 2]_la${la}_lb${lb}"
        lappend configs [list $label mixed 7 \
            [list $join 1 1 0.5 0.15 2 0.5 6 0.5 1 $la 1 $lb 1 $lb 1 $la]]
    }

    # Shorter NMOS in the vbn branch, then header, footer and La moves
    lappend configs \
        {mix_par_la7_lb4_ld2 mixed 7 {parallel 1 1 0.5 0.15 2 0.5 6 0.5 1 7 1 4 1 4 1 2}} \
        {mix_par_la7_lb4_ld1 mixed 7 {parallel 1 1 0.5 0.15 2 0.5 6 0.5 1 7 1 4 1 4 1 1}} \
        {mix_par_la7_lb4_ld0.5 mixed 7 {parallel 1 1 0.5 0.15 2 0.5 6 0.5 1 7 1 4 1 4 1 0.5}} \
        {mix_par_la7_lb4_ff5 mixed 7 {parallel 1 1 0.5 0.15 2 0.5 5 0.5 1 7 1 4 1 4 1 7}} \
        {mix_par_la7_lb4_fh3 mixed 7 {parallel 1 1 0.5 0.15 3 0.5 6 0.5 1 7 1 4 1 4 1 7}} \
        {mix_par_la7_lb4_ld1_ff5 mixed 7 {parallel 1 1 0.5 0.15 2 0.5 5 0.5 1 7 1 4 1 4 1 1}} \
        {mix_par_la7_lb4_ld1_fh3 mixed 7 {parallel 1 1 0.5 0.15 3 0.5 6 0.5 1 7 1 4 1 4 1 1}} \
        {mix_par_la6_lb4 mixed 7 {parallel 1 1 0.5 0.15 2 0.5 6 0.5 1 6 1 4 1 4 1 6}} \
        {mix_par_la5_lb4 mixed 7 {parallel 1 1 0.5 0.15 2 0.5 6 0.5 1 5 1 4 1 4 1 5}}

    # Around the two rings that met 1.2 C, and the split ring at the sizes of
    # the first
    lappend configs \
        {mix_par_la7_lb4_ld2_fh3 mixed 7 {parallel 1 1 0.5 0.15 3 0.5 6 0.5 1 7 1 4 1 4 1 2}} \
        {mix_par_la7_lb4_ld0.5_fh3 mixed 7 {parallel 1 1 0.5 0.15 3 0.5 6 0.5 1 7 1 4 1 4 1 0.5}} \
        {mix_par_la8_lb4_ld1_fh3 mixed 7 {parallel 1 1 0.5 0.15 3 0.5 6 0.5 1 8 1 4 1 4 1 1}} \
        {mix_par_la7_lb2_ld1_fh3 mixed 7 {parallel 1 1 0.5 0.15 3 0.5 6 0.5 1 7 1 2 1 2 1 1}} \
        {mix_par_la7_lb4_ld1_fh3_ff5 mixed 7 {parallel 1 1 0.5 0.15 3 0.5 5 0.5 1 7 1 4 1 4 1 1}} \
        {mix_par_la7_lb4_ld2_ff5 mixed 7 {parallel 1 1 0.5 0.15 2 0.5 5 0.5 1 7 1 4 1 4 1 2}} \
        {mix_par_la8_lb4_ld1_ff5 mixed 7 {parallel 1 1 0.5 0.15 2 0.5 5 0.5 1 8 1 4 1 4 1 1}} \
        {split_s7_la7_ln0.5_fh3_ff6 split 7 {1 1 0.5 0.15 3 0.5 6 0.5 1 7.0 1 4.0}}
    return $configs
}

proc find_configs {labels {configs {}}} {
    if {![llength $configs]} {
        set configs [attempt_configs]
    }
    set found {}
    foreach config $configs {
        if {[lindex $config 0] in $labels} {
            lappend found $config
        }
    }
    if {[llength $found] != [llength $labels]} {
        error "unknown attempt in $labels"
    }
    return $found
}

proc study_attempts {workers command arguments} {
    set step [lindex $arguments 0]
    set labels [lrange $arguments 1 end]
    switch -- $step {
        tt {
            set configs [expr {[llength $labels] ? [find_configs $labels] : [attempt_configs]}]
            set rows [run_configs tt $configs tt {{}} $workers]
        }
        corners {
            set rows [run_configs corners [find_configs $labels] \
                {tt ss ff sf fs} {{}} $workers]
        }
        mismatch {
            set seeds {}
            for {set seed 1} {$seed <= 30} {incr seed} {
                lappend seeds $seed
            }
            set configs [concat [attempt_configs] [mixed_configs]]
            set rows [run_configs mismatch [find_configs $labels $configs] tt_mm \
                $seeds $workers]
        }
        mixed {
            set rows [run_configs mixed [find_configs $labels [mixed_configs]] \
                {tt ss ff sf fs} {{}} $workers]
        }
        default {
            error "attempts step must be tt, corners, mismatch or mixed"
        }
    }
    write_rows $step $rows $command
}

# Rebuilds the attempts table from the part files of every step. Comment
# lines are kept once each, in the order first seen, and rows in step order.
proc merge_attempts {} {
    global parts_folder attempts_table steps figure_columns
    set columns [list step label topology stages parameters corner seed {*}$figure_columns]
    set comments {}
    set body {}
    foreach step $steps {
        set path [file join $parts_folder $step.csv]
        if {![file exists $path]} {
            error "missing part file $path"
        }
        set channel [open $path r]
        set lines [split [string trimright [read $channel] \n] \n]
        close $channel
        if {![string match "[part_title $step]*" [lindex $lines 0]]} {
            error "$path: first line is not \"[part_title $step]\""
        }
        set number 1
        foreach line [lrange $lines 1 end] {
            incr number
            if {[string match "#*" $line]} {
                if {$line ni $comments} {
                    lappend comments $line
                }
                continue
            }
            set fields [split $line ,]
            if {[llength $fields] != [llength $columns]} {
                error "$path line $number: [llength $fields] fields, not [llength $columns]"
            }
            if {[lindex $fields 0] ne $step} {
                error "$path line $number: row of step [lindex $fields 0]"
            }
            lappend body $line
        }
    }
    set channel [open $attempts_table w]
    puts $channel [join $comments \n]
    puts $channel [join $columns ,]
    puts $channel [join $body \n]
    close $channel
}

# Command line

proc main {argv} {
    set workers 3
    set command "tclsh study/topology/sweep.tcl [join $argv]"
    set index [lsearch -exact $argv -j]
    if {$index >= 0} {
        set workers [lindex $argv [expr {$index + 1}]]
        set argv [lreplace $argv $index [expr {$index + 1}]]
    }
    if {$workers > 3} {
        error "at most 3 ngspice workers"
    }
    set study [lindex $argv 0]
    commit_line
    switch -- $study {
        grid { study_grid $workers $command }
        stages { study_stages $workers $command }
        attempts { study_attempts $workers $command [lrange $argv 1 end] }
        ideal { study_ideal $command }
        merge { merge_attempts }
        default {
            puts stderr "usage: sweep.tcl grid|stages|ideal|merge|attempts tt|corners|mismatch|mixed ?label ...? ?-j N?"
            exit 2
        }
    }
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    main $argv
}
