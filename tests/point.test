source [file join [file dirname [file normalize [info script]]] setup.tcl]
package require dawnring::point

set good "fn 3\nfp 1\nLn 1.25\nLp 0.15\nS 5\nwn 0.42\nwp 0.84\n"

proc without {text key} {
    return [regsub -line "^$key .*\n" $text ""]
}

test point-committed {the committed point reads} -body {
    dict get [point::read [file join $root design sensor.point]] S
} -match regexp -result {^[3579]$}

test point-good {comments are dropped and every key is kept} -body {
    point::parse "# a comment\n$good"
} -result {fn 3 fp 1 Ln 1.25 Lp 0.15 S 5 wn 0.42 wp 0.84}

test point-numeric-equal {1 and 1.0 are the same grid value} -body {
    dict get [point::parse [string map {"Ln 1.25" "Ln 1"} $good]] Ln
} -result 1

foreach key {fn fp Ln Lp S wn wp} {
    test point-missing-$key "a point without $key stops the flow" -body {
        point::parse [without $good $key]
    } -returnCodes error -match glob -result "*missing key $key*"
}

test point-off-grid-length {Ln just past a grid value} -body {
    point::parse [string map {"Ln 1.25" "Ln 1.26"} $good]
} -returnCodes error -match glob -result "*Ln = 1.26 is off the grid*"

test point-off-grid-stages {an even stage count} -body {
    point::parse [string map {"S 5" "S 4"} $good]
} -returnCodes error -match glob -result "*S = 4 is off the grid*"

test point-off-grid-fingers {five fingers} -body {
    point::parse [string map {"fn 3" "fn 5"} $good]
} -returnCodes error -match glob -result "*fn = 5 is off the grid*"

test point-off-grid-width {a finger width the leaf cells are not drawn for} -body {
    point::parse [string map {"wp 0.84" "wp 0.85"} $good]
} -returnCodes error -match glob -result "*wp = 0.85 is off the grid*"

test point-not-number {a word where a number goes} -body {
    point::parse [string map {"Lp 0.15" "Lp short"} $good]
} -returnCodes error -match glob -result "*Lp = 'short' is not a number*"

test point-odd-words {a value left out} -body {
    point::parse "fn 3 fp"
} -returnCodes error -match glob -result "*not a Tcl dict*"

test point-unbalanced {an open brace} -body {
    point::parse "fn \{3\nfp 1"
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

cleanupTests
