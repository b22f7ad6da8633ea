source [file join [file dirname [file normalize [info script]]] setup.tcl]
package require dawnring::point

set good "topology split\nbias split\nS 7\nfn 1\nfp 1\nLn 0.5\nLp 0.15\nfh 2\nLh 0.5\nff 6\nLf 0.5\nLa 7\nLb 4\nwn 0.42\nwp 0.84\nfa 1\nfb 1\n"
set mixed "topology split\nbias mixed\nS 5\nfn 1\nfp 1\nLn 0.5\nLp 0.15\nfh 3\nLh 0.5\nff 6\nLf 0.5\nLa 14\nLb 4\nLc 4\nLd 1\nwn 0.42\nwp 0.84\nfa 1\nfb 1\n"
set plain "topology plain\nfn 3\nfp 1\nLn 1.25\nLp 0.15\nS 5\nwn 0.42\nwp 0.84\n"
set tspc "tspc_wn 0.42\ntspc_wp 0.84\ntspc_lk 1.0\ntspc_l3 0.15\ntspc_lp3 0.15\n"

proc without {text key} {
    return [regsub -line "^$key .*\n" $text ""]
}

# Committed points

test point-committed {the committed point reads as a split ring} -body {
    set point [point::read [file join $root design sensor.point]]
    list [dict get $point topology] [expr {[dict get $point S] in [point::values S]}]
} -result {split 1}

test point-committed-tspc {the committed TSPC sizes read} -body {
    lsort [dict keys [point::read_tspc [file join $root design tspc.point]]]
} -result {tspc_l3 tspc_lk tspc_lp3 tspc_wn tspc_wp}

# Split grid

test point-good {comments are dropped and every key is kept} -body {
    point::parse "# a comment\n$good"
} -result {topology split bias split S 7 fn 1 fp 1 Ln 0.5 Lp 0.15 fh 2 Lh 0.5 ff 6 Lf 0.5 La 7 Lb 4 wn 0.42 wp 0.84 fa 1 fb 1}

test point-fixed-keys {keys outside the grid, such as the guard bands, are kept} -body {
    dict get [point::parse "$good\nguard_ratio 0.0042\n"] guard_ratio
} -result 0.0042

test point-numeric-equal {1 and 1.0 are the same grid value} -body {
    dict get [point::parse [with $good Lb 1]] Lb
} -result 1.0

test point-grid-spelling {a value comes back as the grid writes it, since cell names are made from it} -body {
    set point [point::parse [with [with [with $good fn 1.0] S 7e0] Lb 4.00]]
    list [dict get $point fn] [dict get $point S] [dict get $point Lb]
} -result {1 7 4}

test point-not-finite {NaN, Inf and hex are not numbers} -body {
    lmap value {NaN Inf 0x7} {
        catch {point::parse [with $good S $value]} message
        set message
    }
} -result {{point: S = 'NaN' is not a number} {point: S = 'Inf' is not a number} {point: S = '0x7' is not a number}}

# Just below the lowest and just above the highest value that a point may
# take, the widened grid's for S and fh
set edges {
    S 2 11
    fn 0 5
    fp 0 3
    Ln 0.29 0.76
    Lp 0.14 0.26
    fh 0 7
    Lh 0.34 2.01
    ff 1 9
    Lf 0.49 1.01
    La 3.9 20.1
    Lb 0.99 8.1
    wn 0.41 0.43
    wp 0.83 0.85
    fa 0 2
    fb 0 2
}

test point-edges-cover {the edge cases cover every variable of the split grid} -body {
    expr {[lsort [lmap {key below above} $edges {set key}]] eq [lsort [point::keys split]]}
} -result 1

foreach {key below above} $edges {
    test point-below-$key "$key $below, just below what a split point may take" -body {
        point::parse [with $good $key $below]
    } -returnCodes error -match glob -result "*$key = $below is off the grid*"

    test point-above-$key "$key $above, just above what a split point may take" -body {
        point::parse [with $good $key $above]
    } -returnCodes error -match glob -result "*$key = $above is off the grid*"
}

test point-between-lengths {La between two grid values} -body {
    point::parse [with $good La 9]
} -returnCodes error -match glob -result "*La = 9 is off the grid*"

test point-long-held {La 16 and 20 of revision 3, and the values between them and 14} -body {
    lmap value {16 20 15 18} {
        if {[catch {dict get [point::parse [with $good La $value]] La} result]} {
            set result [string match "*La = $value is off the grid*" $result]
        }
        set result
    }
} -result {16 20 1 1}

test point-between-switch {Ln between two grid values} -body {
    point::parse [with $good Ln 0.45]
} -returnCodes error -match glob -result "*Ln = 0.45 is off the grid*"

foreach key [point::keys split] {
    test point-missing-$key "a split point without $key stops the flow" -body {
        point::parse [without $good $key]
    } -returnCodes error -result "point: missing key $key"
}

foreach {name text shown} {word short short brace {{}} {} comma 1,5 1,5} {
    test point-not-number-$name "Lh given as $text" -body {
        point::parse [with $good Lh $text]
    } -returnCodes error -result "point: Lh = '$shown' is not a number"
}

# Mixed bias

test point-mixed {a mixed point reads with its two lengths} -body {
    point::parse $mixed
} -result {topology split bias mixed S 5 fn 1 fp 1 Ln 0.5 Lp 0.15 fh 3 Lh 0.5 ff 6 Lf 0.5 La 14 Lb 4 Lc 4 Ld 1 wn 0.42 wp 0.84 fa 1 fb 1}

test point-mixed-spelling {Lc and Ld come back in the grid's spelling} -body {
    set point [point::parse [with [with $mixed Lc 1] Ld 7.0]]
    list [dict get $point Lc] [dict get $point Ld]
} -result {1.0 7}

set mixed_edges {
    Lc 0.99 8.1
    Ld 0.49 7.1
}

test point-mixed-edges-cover {the edge cases cover every length that the mixed bias adds} -body {
    set added [lmap key [point::keys split mixed] {
        if {$key in [point::keys split split]} continue
        set key
    }]
    expr {[lsort [lmap {key below above} $mixed_edges {set key}]] eq [lsort $added]}
} -result 1

foreach {key below above} $mixed_edges {
    test point-below-$key "$key $below, just below the mixed grid" -body {
        point::parse [with $mixed $key $below]
    } -returnCodes error -result "point: $key = $below is off the grid ([point::values $key split mixed])"

    test point-above-$key "$key $above, just above the mixed grid" -body {
        point::parse [with $mixed $key $above]
    } -returnCodes error -result "point: $key = $above is off the grid ([point::values $key split mixed])"

    test point-missing-mixed-$key "a mixed point without $key" -body {
        point::parse [without $mixed $key]
    } -returnCodes error -result "point: missing key $key"

    test point-split-with-$key "$key given with the split bias" -body {
        point::parse "$good$key [lindex [point::values $key split mixed] 0]\n"
    } -returnCodes error -result "point: $key is given, but the split bias has no $key"

    test point-not-number-mixed-$key "$key given as a word" -body {
        point::parse [with $mixed $key long]
    } -returnCodes error -result "point: $key = 'long' is not a number"
}

test point-between-mixed {Lc and Ld between two grid values} -body {
    lmap {key value} {Lc 3 Ld 1.5} {
        catch {point::parse [with $mixed $key $value]} message
        set message
    }
} -result {{point: Lc = 3 is off the grid (1.0 1.5 2 4 8)} {point: Ld = 1.5 is off the grid (0.5 1 2 4 7)}}

test point-no-bias {a starved point without its bias topology} -body {
    point::parse [without $good bias]
} -returnCodes error -result "point: missing key bias"

foreach {name value} {unknown nokit number 1 empty {{}}} {
    test point-bias-$name "bias given as $value" -body {
        point::parse [with $good bias $value]
    } -returnCodes error -result "point: bias = '[lindex $value 0]' is neither split nor mixed"
}

test point-mixed-cells {a mixed point's ring takes the mixed bias cell} -body {
    list [point::ring_cells [point::parse $mixed]] [point::ring_cells [point::parse $good]]
} -result {{ring ring_nand ring_inv_f1 tspc_toggle ring_buffer ring_bias_mixed} {ring ring_nand ring_inv_f1 tspc_toggle ring_buffer ring_bias_split}}

test point-grids {the bias grids and the keys a point may have} -body {
    list [point::biases] [point::keys split mixed] [point::sizes] \
        [catch {point::grid split nokit} message] $message
} -result {{split mixed} {S fn fp Ln Lp fh Lh ff Lf La Lb wn wp fa fb Lc Ld} {topology bias S fn fp Ln Lp fh Lh ff Lf La Lb wn wp fa fb Lc Ld} 1 {point: unknown bias 'nokit' (split or mixed)}}

# Topology

test point-no-topology {a point without its topology} -body {
    point::parse [without $good topology]
} -returnCodes error -result "point: missing key topology"

test point-unknown-topology {a topology with no grid} -body {
    point::parse [with $good topology nokit]
} -returnCodes error -result "point: topology = 'nokit' is neither split nor plain"

test point-plain {a plain point reads} -body {
    point::parse $plain
} -result {topology plain fn 3 fp 1 Ln 1.25 Lp 0.15 S 5 wn 0.42 wp 0.84}

test point-plain-length {Ln 1.25 lies on the plain grid only} -body {
    list [dict get [point::parse $plain] Ln] [catch {point::parse [with $good Ln 1.25]} message] $message
} -result {1.25 1 {point: Ln = 1.25 is off the grid (0.3 0.4 0.5 0.75)}}

test point-plain-off-grid {Ln 0.3 of the split grid is off the plain grid} -body {
    point::parse [with $plain Ln 0.3]
} -returnCodes error -match glob -result "*Ln = 0.3 is off the grid (0.5 *"

test point-plain-missing {a plain point is held to the plain grid's keys} -body {
    point::parse [without $plain fp]
} -returnCodes error -result "point: missing key fp"

test point-plain-bias {a plain point has no bias cell to name or size} -body {
    lmap line {"bias split" "bias mixed" "Lc 4" "Ld 1"} {
        catch {point::parse "$plain$line\n"} message
        set message
    }
} -result [list {*}[lrepeat 2 "point: bias is given, but the plain ring has no bias cell"] \
    "point: Lc is given, but the plain ring has no bias cell" "point: Ld is given, but the plain ring has no bias cell"]

# Structure

test point-odd-words {a value left out} -body {
    point::parse "topology split bias split fn"
} -returnCodes error -match glob -result "*not a Tcl dict*"

test point-unbalanced {an open brace} -body {
    point::parse "topology split\nfn \{3\nfp 1"
} -returnCodes error -match glob -result "*not a Tcl dict*"

test point-empty {an empty file} -body {
    point::parse "# nothing\n"
} -returnCodes error -match glob -result "*not a Tcl dict*"

test point-twice {a key given twice} -body {
    point::parse "$good\nfn 2\n"
} -returnCodes error -match glob -result "*fn is given twice*"

test point-no-file {a missing file} -body {
    point::read [file join [temporaryDirectory] no-such.point]
} -returnCodes error -match glob -result "*can't read*"

# TSPC sizes

test point-tspc-good {the TSPC sizes read from text and from a file} -body {
    set path [makeFile $tspc good-tspc.point]
    list [point::parse_tspc "# sizes\n$tspc"] [dict get [point::read_tspc $path] tspc_lk]
} -result {{tspc_wn 0.42 tspc_wp 0.84 tspc_lk 1.0 tspc_l3 0.15 tspc_lp3 0.15} 1.0}

foreach key {tspc_wn tspc_wp tspc_lk tspc_l3 tspc_lp3} {
    test point-tspc-missing-$key "TSPC sizes without $key" -body {
        point::parse_tspc [without $tspc $key]
    } -returnCodes error -result "tspc point: missing key $key"
}

test point-tspc-zero {a zero length} -body {
    point::parse_tspc [with $tspc tspc_l3 0]
} -returnCodes error -result "tspc point: tspc_l3 = '0' is not a positive number"

test point-tspc-negative {a negative width} -body {
    point::parse_tspc [with $tspc tspc_wp -0.84]
} -returnCodes error -result "tspc point: tspc_wp = '-0.84' is not a positive number"

test point-tspc-word {a word where a length goes} -body {
    point::parse_tspc [with $tspc tspc_lk long]
} -returnCodes error -result "tspc point: tspc_lk = 'long' is not a positive number"

test point-tspc-not-finite {NaN, a length that overflows to Inf, and hex} -body {
    lmap value {NaN 1e400 0x1} {
        catch {point::parse_tspc [with $tspc tspc_wn $value]} message
        set message
    }
} -result {{tspc point: tspc_wn = 'NaN' is not a positive number} {tspc point: tspc_wn = '1e400' is not a positive number} {tspc point: tspc_wn = '0x1' is not a positive number}}

test point-tspc-unknown {a key the TSPC does not have} -body {
    point::parse_tspc "$tspc\ntspc_lk2 1.0\n"
} -returnCodes error -result "tspc point: unknown key tspc_lk2"

test point-tspc-no-file {a missing TSPC file} -body {
    point::read_tspc [file join [temporaryDirectory] no-such-tspc.point]
} -returnCodes error -match glob -result "*can't read*"

cleanupTests
