# The estimated mode held against extraction, corner by corner
package require Tcl 8.6
package require dawnring::spice
package require dawnring::calibrate
package provide dawnring::hold 1.0

namespace eval ::hold {
    variable temperatures {0 25 50 75 100}

    # Largest differences that hold: f in %, the others as differences
    variable tolerances [dict create f_pct 2.0 ratio 0.005 bow 0.005 residual_c 0.15]
}

# Ratio, bow and the fit residual of the unrounded counts from the five
# frequencies, 0 C first
proc ::hold::figures {frequencies} {
    variable temperatures
    if {[llength $frequencies] != [llength $temperatures]} {
        error "hold: [llength $frequencies] frequencies, not [llength $temperatures]"
    }
    foreach frequency $frequencies {
        if {![spice::number $frequency] || $frequency <= 0} {
            error "hold: frequency '$frequency' is not a positive number"
        }
    }
    lassign $frequencies cold - middle - hot
    if {$cold == $hot} {
        error "hold: f(0 C) and f(100 C) are both $cold"
    }
    set counts [lmap frequency $frequencies {expr {$frequency * $::calibrate::window}}]
    return [dict create ratio [expr {double($cold) / $hot}] \
        bow [expr {($cold + $hot - 2.0 * $middle) / ($cold - $hot)}] \
        residual_c [dict get [calibrate::fit $temperatures $counts] residual]]
}

# The five frequencies of a corner from a dict of figures named as an
# evaluation prints them (f_t0_tt) or as a corner's row (f_t0)
proc ::hold::frequencies {figures corner} {
    variable temperatures
    set values {}
    foreach t $temperatures {
        set key [expr {$corner eq "" ? "f_t$t" : "f_t${t}_$corner"}]
        if {![dict exists $figures $key]} {
            error "hold: no figure $key"
        }
        lappend values [dict get $figures $key]
    }
    return $values
}

# One corner: the largest error of f over the five temperatures in %, with
# its sign, and the differences of ratio, bow and residual, estimated less
# extracted, each with whether it holds
proc ::hold::corner {estimated extracted} {
    variable tolerances
    set f_pct 0.0
    foreach mine $estimated theirs $extracted {
        if {![spice::number $theirs] || $theirs <= 0} {
            error "hold: frequency '$theirs' is not a positive number"
        }
        if {![spice::number $mine] || $mine <= 0} {
            error "hold: frequency '$mine' is not a positive number"
        }
        set error [expr {100.0 * ($mine / double($theirs) - 1.0)}]
        if {abs($error) > abs($f_pct)} {
            set f_pct $error
        }
    }
    set mine [figures $estimated]
    set theirs [figures $extracted]
    set result [dict create f_pct $f_pct]
    foreach name {ratio bow residual_c} {
        dict set result $name [expr {[dict get $mine $name] - [dict get $theirs $name]}]
        dict set result ${name}_estimated [dict get $mine $name]
        dict set result ${name}_extracted [dict get $theirs $name]
    }
    set misses {}
    dict for {name limit} $tolerances {
        if {abs([dict get $result $name]) > $limit} {
            lappend misses $name
        }
    }
    dict set result misses $misses
    return $result
}

# Every corner, and the worst of each difference over them as {value corner}
proc ::hold::compare {estimated extracted corners} {
    variable tolerances
    if {[llength $corners] == 0} {
        error "hold: no corners to compare"
    }
    set results [dict create]
    set worst [dict create]
    foreach corner $corners {
        set result [corner [frequencies $estimated $corner] [frequencies $extracted $corner]]
        dict set results $corner $result
        foreach name [dict keys $tolerances] {
            set value [dict get $result $name]
            if {![dict exists $worst $name] || abs($value) > abs([lindex [dict get $worst $name] 0])} {
                dict set worst $name [list $value $corner]
            }
        }
    }
    set misses [concat {*}[lmap corner $corners {
        lmap name [dict get $results $corner misses] {list $name $corner}
    }]]
    return [dict create corners $results worst $worst misses $misses]
}

# Every row of a CSV table, its comment lines left out, as a dict of its
# header's names. A row named by its first field must have every field.
proc ::hold::csv_rows {path} {
    set text [spice::slurp $path]
    set lines [lmap line [split $text \n] {expr {[string match "#*" $line] || $line eq "" ? [continue] : $line}}]
    set header [split [lindex $lines 0] ,]
    set rows {}
    foreach line [lrange $lines 1 end] {
        set fields [split $line ,]
        if {[llength $fields] != [llength $header]} {
            error "hold: $path: the [lindex $fields 0] row has [llength $fields] fields, not [llength $header]"
        }
        set row [dict create]
        foreach name $header value $fields {
            dict set row $name $value
        }
        lappend rows $row
    }
    return $rows
}

# A corner's row of a CSV written by bin/dawnring collect, as a dict of figures
proc ::hold::csv_row {path corner} {
    foreach row [csv_rows $path] {
        if {[lindex [dict values $row] 0] eq $corner} {
            return $row
        }
    }
    error "hold: $path has no row $corner"
}
