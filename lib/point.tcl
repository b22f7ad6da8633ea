# Design point reader
package require Tcl 8.6
package provide dawnring::point 1.0

namespace eval ::point {
    variable grid [dict create \
        fn {1 2 3 4} \
        fp {1 2 3 4} \
        Ln {0.5 0.75 1.0 1.25 1.5 2.0} \
        Lp {0.15 0.25 0.5} \
        S {3 5 7 9} \
        wn {0.42} \
        wp {0.84}]
}

proc ::point::keys {} {
    variable grid
    return [dict keys $grid]
}

proc ::point::values {key} {
    variable grid
    if {![dict exists $grid $key]} {
        error "point: unknown variable '$key'"
    }
    return [dict get $grid $key]
}

# Comment lines are dropped, the rest must be one Tcl dict.
proc ::point::parse {text {source "point"}} {
    variable grid
    set body {}
    foreach line [split $text \n] {
        if {[string match "#*" [string trimleft $line]]} continue
        append body $line \n
    }
    if {[catch {dict size $body} size] || $size == 0} {
        error "$source: not a Tcl dict of name value pairs"
    }
    set point [dict create]
    foreach {key value} $body {
        if {[dict exists $point $key]} {
            error "$source: $key is given twice"
        }
        dict set point $key $value
    }
    foreach key [dict keys $grid] {
        if {![dict exists $point $key]} {
            error "$source: missing key $key"
        }
        set value [dict get $point $key]
        if {![string is double -strict $value]} {
            error "$source: $key = '$value' is not a number"
        }
        if {[lsearch -exact -real [dict get $grid $key] $value] < 0} {
            error "$source: $key = $value is off the grid ([dict get $grid $key])"
        }
    }
    return $point
}

proc ::point::read {path} {
    if {![file readable $path]} {
        error "point: can't read $path"
    }
    set channel [open $path]
    set text [::read $channel]
    close $channel
    return [parse $text $path]
}
