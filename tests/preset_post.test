source [file join [file dirname [file normalize [info script]]] setup.tcl]
package require dawnring::spice

set post [file join $root benches preset_post.tcl]

# A short transient of one stand-in with a preset, in a folder of its own
proc preset_run {name cell preset {analysis "tran 10p 1n"}} {
    global root
    set body [join [list "Vdd vdd 0 \{vdd\}" "X1 vdd 0 $cell" ".param level=0" \
        {*}$preset ".control" $analysis ".endc"] \n]
    set deck [spice::compose "preset check, $name" tt 1.8 \
        [list [file join $root tests cases preset holder.spice]] $body]
    set folder [makeDirectory $name]
    spice::run $folder $deck
    return $folder
}

# A run folder written by hand: run.sp and run.log
proc preset_files {name deck log} {
    set folder [makeDirectory $name]
    makeFile $deck run.sp $folder
    makeFile $log run.log $folder
    return $folder
}

proc solution {rows} {
    set text "Initial Transient Solution\n--------------------------\n\nNode                                   Voltage\n----                                   -------\n"
    foreach {node value} $rows {
        append text [format "%-38s %s\n" $node $value]
    }
    return "$text\n"
}

proc post_on {folder} {
    global post
    return [spice::figures [exec tclsh $post $folder 2>@1]]
}

test preset-pieces-reached {a preset reaches both pieces of its net through the wiring} -body {
    set figures [post_on [preset_run reached holder {".ic v(x1.n)=\{level\}"}]]
    list [spice::figure $figures preset_nets] [spice::figure $figures preset_pieces] \
        [expr {[spice::figure $figures preset_offset_mv] < 1.0}]
} -result {1 2 1}

test preset-piece-pulled {a piece that a driver holds away from the preset fails} -body {
    post_on [preset_run pulled holder_pulled {".ic v(x1.n)=\{level\}"}]
} -returnCodes error -match glob -result "*piece x1.n__p1 starts at*"

test preset-missing-net {ngspice stops on a preset net that the netlist lacks} -body {
    preset_run missing holder {".ic v(x1.nosuch)=\{level\}"}
} -returnCodes error -match glob -result "*exited non-zero*"

test preset-missing-net-log {the log of that run names the .ic line} -body {
    catch {preset_run missing_log holder {".ic v(x1.nosuch)=\{level\}"}}
    regexp {\.ic syntax error} [spice::slurp [file join [temporaryDirectory] missing_log run.log]]
} -result 1

test preset-missing-net-literal {a missing net with a plain number, which ngspice only warns of, fails here} -body {
    post_on [preset_run literal holder {".ic v(x1.n)=\{level\}" ".ic v(x1.nosuch)=0"}]
} -returnCodes error -match glob -result "*names x1.nosuch, which is not in the netlist*"

test preset-uic {without an initial operating point the pieces are not preset} -body {
    post_on [preset_run uic holder {".ic v(x1.n)=\{level\}"} "tran 10p 1n uic"]
} -returnCodes error -match glob -result "*no initial transient solution*"

test preset-kit-spelling {a net in the kit schematic's spelling, which has no pieces} -body {
    set figures [post_on [preset_run kit holder_kit {".ic v(x1.n#)=\{level\}"}]]
    list [spice::figure $figures preset_nets] [spice::figure $figures preset_pieces]
} -result {0 0}

test preset-kit-spelling-wrong {the extracted spelling on the kit schematic stops ngspice} -body {
    preset_run kit_wrong holder_kit {".ic v(x1.n)=\{level\}"}
} -returnCodes error -match glob -result "*exited non-zero*"

# The limit is a tenth of vdd from the net's own level
set deck ".ic v(x1.n)=\{level\}\n"

test preset-limit-inside {a piece 0.179 V from its net at 1.8 V passes} -body {
    set folder [preset_files inside $deck [solution {vdd 1.8 x1.n 0 x1.n__a 0.179}]]
    spice::figure [post_on $folder] preset_offset_mv
} -result 179.0000

test preset-limit-past {a piece 0.181 V from its net at 1.8 V fails} -body {
    post_on [preset_files past $deck [solution {vdd 1.8 x1.n 0 x1.n__a 0.181}]]
} -returnCodes error -match glob -result "*piece x1.n__a*"

test preset-worst-either-order {the worst piece is found in either order} -body {
    set first [post_on [preset_files order1 $deck [solution {vdd 1.8 x1.n 1.8 x1.n__a 1.75 x1.n__b 1.7}]]]
    set second [post_on [preset_files order2 $deck [solution {vdd 1.8 x1.n 1.8 x1.n__a 1.7 x1.n__b 1.75}]]]
    list [spice::figure $first preset_offset_mv] [spice::figure $second preset_offset_mv]
} -result {100.0000 100.0000}

test preset-every-solution {a piece off in the second of two solutions fails} -body {
    set log "[solution {vdd 1.8 x1.n 0 x1.n__a 0}][solution {vdd 1.8 x1.n 0 x1.n__a 0.9}]"
    post_on [preset_files second $deck $log]
} -returnCodes error -match glob -result "*piece x1.n__a starts at 0.9*"

test preset-top-level-net {pieces of a top-level net sit inside the instance it feeds} -body {
    set folder [preset_files top ".ic v(q0)=0\n" \
        [solution {vdd 1.8 q0 0 xcounter.q0__label1 0.01 xcounter.xbit0.q0__other 1.8}]]
    spice::figure [post_on $folder] preset_pieces
} -result 1

test preset-no-preset {a deck without .ic fails} -body {
    post_on [preset_files nopreset "* no preset\n" [solution {vdd 1.8 x1.n 0}]]
} -returnCodes error -match glob -result "*presets no net*"

test preset-garbled-log {a garbled row of the solution fails} -body {
    post_on [preset_files garbled2 $deck [string map {"x1.n  " "x1.n 0 0"} [solution {vdd 1.8 x1.n 0}]]]
} -returnCodes error -match glob -result "*garbled*"

test preset-missing-log {a folder without run.log fails} -body {
    set folder [makeDirectory nolog]
    makeFile $deck run.sp $folder
    post_on $folder
} -returnCodes error -match glob -result "*can't read*run.log*"

test preset-net-not-in-solution {a preset net absent from the solution fails} -body {
    post_on [preset_files absent $deck [solution {vdd 1.8 x1.m 0}]]
} -returnCodes error -match glob -result "*x1.n is not in the initial solution*"

test preset-decks-generated {the committed decks hold exactly what the preset generator writes} -body {
    set folder [makeDirectory generated]
    foreach name {counter sensor} {
        file copy -force [file join $root benches $name.sp] $folder
    }
    exec tclsh [file join $root benches counter_preset.tcl] $folder
    lmap name {counter counter_kit sensor sensor_kit} {
        expr {[spice::slurp [file join $folder $name.sp]] eq [spice::slurp [file join $root benches $name.sp]]}
    }
} -result {1 1 1 1}

test preset-decks-spelling {the kit decks name the flip-flops' nets with #, the others without} -body {
    set counts {}
    foreach name {counter counter_kit sensor sensor_kit} {
        set text [spice::slurp [file join $root benches $name.sp]]
        lappend counts [regexp -all {a_1108_47#\)} $text] [regexp -all {a_1108_47\)} $text]
    }
    set counts
} -result {0 12 12 0 0 12 12 0}

cleanupTests
