#!/usr/bin/env tclsh
# Ring bench on the extracted ring with parts of its parasitics taken away

set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root lib]
package require dawnring::point
package require dawnring::spice
package require dawnring::pool

namespace eval ::wiring {
    # Columns of the table after the variant and its group's capacitance
    variable columns {f_t0 f_t100 f_ratio residual_c resolution_c bow_k power_uw}
}

# Netlist rewriting

# Net groups of a ring of S stages, as patterns over net names
proc ::wiring::groups {stages} {
    set outputs {}
    for {set stage 1} {$stage < $stages} {incr stage} {
        lappend outputs s$stage
    }
    return [dict create fb fb outputs $outputs starved {*_foot *_head} \
        bias {vbp vbn} ring_out ring_out]
}

# Extraction splits each net into pieces named NET__something
proc ::wiring::net {node} {
    return [string tolower [regsub {__.*$} $node ""]]
}

proc ::wiring::member {node patterns} {
    set net [net $node]
    foreach pattern $patterns {
        if {[string match $pattern $net]} {
            return 1
        }
    }
    return 0
}

# The lines with continuations joined, and the indices of ring's .subckt and .ends
proc ::wiring::parse {text source} {
    set lines {}
    foreach line [split $text \n] {
        if {[string match +* $line] && [llength $lines]} {
            lset lines end "[lindex $lines end] [string range $line 1 end]"
        } else {
            lappend lines $line
        }
    }
    set first [lsearch -regexp $lines {(?i)^\s*\.subckt\s+ring(\s|$)}]
    if {$first < 0} {
        error "$source holds no .subckt ring"
    }
    set last [lsearch -start $first -regexp $lines {(?i)^\s*\.ends(\s|$)}]
    if {$last < 0} {
        error "$source: .subckt ring has no .ends"
    }
    return [list $lines $first $last]
}

# Value of an element line in farads or ohms. Signoff writes plain numbers.
proc ::wiring::value {fields source} {
    set value [lindex $fields 3]
    if {![spice::number $value]} {
        error "$source: [lindex $fields 0] has value '$value', not a plain number"
    }
    return $value
}

# Ring's capacitors as {first second farads}
proc ::wiring::capacitors {text source} {
    lassign [parse $text $source] lines first last
    set found {}
    foreach line [lrange $lines $first+1 $last-1] {
        set fields [regexp -all -inline {\S+} $line]
        if {[string match -nocase c* [lindex $fields 0]]} {
            lappend found [list {*}[lrange $fields 1 2] [value $fields $source]]
        }
    }
    return $found
}

# Wiring capacitance of a group in fF, or of its part that reaches one other net
proc ::wiring::capacitance {text source patterns {other ""}} {
    set total 0.0
    foreach capacitor [capacitors $text $source] {
        lassign $capacitor a b farads
        if {![member $a $patterns] && ![member $b $patterns]} continue
        if {$other ne ""} {
            set reaches [expr {([member $a $patterns] && [net $b] eq $other)
                || ([member $b $patterns] && [net $a] eq $other)}]
            if {!$reaches} continue
        }
        set total [expr {$total + $farads * 1e15}]
    }
    return $total
}

# Every net of the ring that carries wiring capacitance but the rails, as
# {net kind total to_vss to_vdd} in fF, in the order of the ring's nodes
proc ::wiring::nodes {text source stages} {
    set nets {}
    foreach capacitor [capacitors $text $source] {
        foreach node [lrange $capacitor 0 1] {
            set name [net $node]
            if {$name ni $nets && $name ni {vdd vss}} {
                lappend nets $name
            }
        }
    }
    set order [list fb ring_out]
    for {set stage 1} {$stage < $stages} {incr stage} {
        lappend order s$stage
    }
    for {set stage 1} {$stage < $stages} {incr stage} {
        lappend order xinv${stage}_foot xinv${stage}_head
    }
    lappend order vbp vbn
    set sorted [concat [lmap name $order {expr {$name in $nets ? $name : [continue]}}] \
        [lsort [lmap name $nets {expr {$name in $order ? [continue] : $name}}]]]
    set rows {}
    foreach name $sorted {
        lappend rows [list $name [kind $name] [capacitance $text $source [list $name]] \
            [capacitance $text $source [list $name] vss] [capacitance $text $source [list $name] vdd]]
    }
    return $rows
}

# What a net of the ring is, for the node table
proc ::wiring::kind {name} {
    switch -glob -- $name {
        fb {return feedback}
        s1 {return "NAND output"}
        s[0-9]* {return "stage output"}
        *_foot {return foot}
        *_head {return head}
        vbp - vbn {return bias}
        ring_out {return "buffer output"}
        default {return other}
    }
}

# The netlist with one change made inside ring: as_extracted, no_junctions,
# no_wiring_c, no_wire_r, or no_c, which drops every capacitor that touches
# a net of the group
proc ::wiring::rewrite {text source change {patterns {}}} {
    if {$change ni {as_extracted no_junctions no_wiring_c no_wire_r no_c}} {
        error "wiring: unknown change '$change'"
    }
    lassign [parse $text $source] lines first last
    set kept [lrange $lines 0 $first]
    foreach line [lrange $lines $first+1 $last-1] {
        set fields [regexp -all -inline {\S+} $line]
        set kind [string tolower [string index [lindex $fields 0] 0]]
        switch -- $change,$kind {
            no_junctions,x {
                set line [regsub -all -nocase {(^|\s)(ad|as|pd|ps)=\S+} $line {\1\2=0}]
            }
            no_wiring_c,c {
                continue
            }
            no_wire_r,r {
                # A milliohm keeps every node, and ngspice solves it as it is
                value $fields $source
                set line [join [lreplace $fields 3 3 1m]]
            }
            no_c,c {
                if {[member [lindex $fields 1] $patterns] || [member [lindex $fields 2] $patterns]} {
                    continue
                }
            }
        }
        lappend kept $line
    }
    return [join [concat $kept [lrange $lines $last end]] \n]
}

# Runs

# One variant's bench in a pool child: the deck as bin/dawnring composes it,
# then the post script on its log. Prints the table's figures and the time.
proc ::wiring::bench {corner folder files} {
    global root
    variable columns
    set body [spice::body [file join $root benches ring.sp]]
    run_deck $folder [spice::compose "ring bench at $corner, [file tail $folder]" $corner 1.8 $files $body] $columns
}

# Runs a ring bench deck in its folder, then the post script on its log,
# and prints the given figures and the time taken
proc ::wiring::run_deck {folder deck columns} {
    global root
    set started [clock milliseconds]
    set figures [spice::figures [spice::run $folder $deck]]
    set posted [exec [info nameofexecutable] [file join $root benches ring_post.tcl] \
        [file join $folder run.log] 2>@1]
    set channel [open [file join $folder post.log] w]
    puts $channel $posted
    close $channel
    set figures [dict merge $figures [spice::figures $posted]]
    foreach name $columns {
        puts "$name = [spice::figure $figures $name]"
    }
    puts [format "seconds = %.1f" [expr {([clock milliseconds] - $started) / 1000.0}]]
}

# The checkout's commit, labelled as bin/dawnring labels its files
proc ::wiring::write {path text} {
    set channel [open $path w]
    puts $channel $text
    close $channel
    return $path
}

proc ::wiring::usage {} {
    puts stderr "usage: tclsh benches/wiring.tcl \[--corner tt|ss|ff|sf|fs\] \[-j N\] \[--out CSV\] \[--no-extract\]"
    exit 2
}

proc ::wiring::main {arguments} {
    global root argv
    variable columns
    set corner tt
    set workers 2
    set out ""
    set extract 1
    while {[llength $arguments]} {
        set arguments [lassign $arguments option]
        switch -- $option {
            --corner {set arguments [lassign $arguments corner]}
            -j {set arguments [lassign $arguments workers]}
            --out {set arguments [lassign $arguments out]}
            --no-extract {set extract 0}
            default usage
        }
    }
    if {$corner ni $::spice::corners} usage
    set out [file normalize [expr {$out eq "" ? [file join $root runs wiring-$corner.csv] : $out}]]

    # Signoff reads its configuration's paths from the checkout's top
    cd $root
    if {$extract} {
        exec signoff extract [file join $root signoff sensor.toml] ring tspc_toggle >@stdout 2>@stderr
    }
    set source [file join $root build extracted ring.spice]
    set extracted [spice::slurp $source]
    set load [file join $root build extracted tspc_toggle.spice]

    # Variants as {name change group}
    set point [point::read [file join $root design sensor.point]]
    set groups [groups [dict get $point S]]
    set variants {
        {extracted as_extracted ""} {schematic "" ""} {no_junctions no_junctions ""}
        {no_wiring_c no_wiring_c ""} {no_wire_r no_wire_r ""}
    }
    foreach group [dict keys $groups] {
        lappend variants [list no_c_$group no_c $group]
    }

    set commands {}
    foreach variant $variants {
        lassign $variant name change group
        set folder [file join $root build wiring $name]
        file delete -force $folder
        file mkdir $folder
        if {$name eq "schematic"} {
            set files [lmap cell [point::ring_cells $point] {file join $root cells $cell.spice}]
        } else {
            set patterns [expr {$group eq "" ? {} : [dict get $groups $group]}]
            set ring [write [file join $folder ring.spice] [rewrite $extracted $source $change $patterns]]
            set files [list $ring $load]
        }
        lappend commands [list [info nameofexecutable] [file join $root benches wiring.tcl] --bench $corner $folder {*}$files]
    }
    # The label is taken before the runs, since a commit can land while they go
    set label [spice::commit_label $root]
    set started [clock seconds]
    set outcomes [pool::run $commands $workers]
    set elapsed [expr {[clock seconds] - $started}]

    # Table
    set header [concat variant wiring_c_ff $columns]
    set rows {}
    set times {}
    set failures 0
    foreach variant $variants outcome $outcomes {
        lassign $variant name - group
        lassign $outcome status output
        set row [list $name [expr {$group eq "" ? "" : [format %.2f [capacitance $extracted $source [dict get $groups $group]]]}]]
        if {$status == 0 && ![catch {spice::figures $output} figures]
                && ![catch {lmap column [concat $columns seconds] {spice::figure $figures $column}} values]} {
            lappend row {*}[lrange $values 0 end-1]
            lappend times [lindex $values end]
        } else {
            puts stderr "wiring: $name failed: [lindex [split [string trim $output] \n] end]"
            lappend row {*}[lrepeat [llength $columns] failed]
            lappend times ""
            incr failures
        }
        lappend rows $row
    }

    set channel [open $out w]
    puts $channel "# Generated by benches/wiring.tcl [join $argv] at $label, ring bench at $corner and 1.8 V on the RC-extracted ring"
    puts $channel [join $header ,]
    foreach row $rows {
        puts $channel [join $row ,]
    }
    close $channel

    set line "%-14s %11s %16s %16s %14s %10s %12s %8s %12s %7s"
    puts [format $line {*}$header run_s]
    foreach row $rows time $times {
        puts [format $line {*}$row $time]
    }
    # Node table beside the variants' table
    set node_out [regsub {\.csv$} $out {}]-nodes.csv
    set channel [open $node_out w]
    puts $channel "# Generated by benches/wiring.tcl [join $argv] at $label, wiring capacitance of each net of the RC-extracted ring in fF"
    puts $channel "net,kind,wiring_c_ff,to_vss_ff,to_vdd_ff"
    puts [format "%-14s %-14s %8s %8s %8s" net kind wiring to_vss to_vdd]
    foreach row [nodes $extracted $source [dict get $point S]] {
        lassign $row name kind total vss vdd
        puts $channel [format "%s,%s,%.3f,%.3f,%.3f" $name $kind $total $vss $vdd]
        puts [format "%-14s %-14s %8.3f %8.3f %8.3f" $name $kind $total $vss $vdd]
    }
    close $channel
    puts "[llength $variants] runs in $elapsed s on $workers workers, wrote $out and $node_out"
    if {$failures} {
        puts stderr "wiring: $failures of [llength $variants] runs failed"
        exit 1
    }
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[lindex $argv 0] eq "--bench"} {
        set status [catch {wiring::bench [lindex $argv 1] [lindex $argv 2] [lrange $argv 3 end]} message]
    } else {
        set status [catch {wiring::main $argv} message]
    }
    if {$status} {
        puts stderr "wiring: $message"
        exit 1
    }
}
