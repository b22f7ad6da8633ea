# Calibration of count against temperature
package require Tcl 8.6
package require dawnring::spice
package provide dawnring::calibrate 1.0

namespace eval ::calibrate {
    # Counting window of the specification
    variable window 4e-6
}

# Input checks

proc ::calibrate::real {value} {
    return [spice::number $value]
}

proc ::calibrate::numbers {what values} {
    if {[catch {llength $values} size]} {
        error "calibrate: $what are not a list"
    }
    if {$size == 0} {
        error "calibrate: no $what given"
    }
    foreach value $values {
        if {![real $value]} {
            error "calibrate: $what value '$value' is not a number"
        }
    }
    return $values
}

proc ::calibrate::get {row key} {
    return [expr {[dict exists $row $key] ? [dict get $row $key] : ""}]
}

proc ::calibrate::pairs {temperatures counts} {
    numbers temperatures $temperatures
    numbers counts $counts
    if {[llength $temperatures] != [llength $counts]} {
        error "calibrate: [llength $temperatures] temperatures but [llength $counts] counts"
    }
    if {[llength $counts] < 3} {
        error "calibrate: a fit needs at least three points, got [llength $counts]"
    }
    if {[tcl::mathfunc::min {*}$counts] == [tcl::mathfunc::max {*}$counts]} {
        error "calibrate: every count is [lindex $counts 0], so temperature can't be read from it"
    }
}

# Counts in the window, rounded down as the counter does
proc ::calibrate::counts {frequencies {window ""}} {
    if {$window eq ""} {
        set window $::calibrate::window
    }
    numbers frequencies $frequencies
    set counts {}
    foreach frequency $frequencies {
        if {$frequency <= 0} {
            error "calibrate: frequency $frequency is not positive"
        }
        lappend counts [expr {entier(floor($frequency * $window))}]
    }
    return $counts
}

# Least-squares fit of temperature = slope x count + offset. Returns slope,
# offset, r2 and residual (the largest error of the fit, in C).
proc ::calibrate::fit {temperatures counts} {
    pairs $temperatures $counts
    set size [llength $counts]
    set count_mean [expr {[tcl::mathop::+ {*}$counts] / double($size)}]
    set temperature_mean [expr {[tcl::mathop::+ {*}$temperatures] / double($size)}]
    set sxx 0.0
    set sxy 0.0
    set syy 0.0
    foreach count $counts temperature $temperatures {
        set dx [expr {$count - $count_mean}]
        set dy [expr {$temperature - $temperature_mean}]
        set sxx [expr {$sxx + $dx * $dx}]
        set sxy [expr {$sxy + $dx * $dy}]
        set syy [expr {$syy + $dy * $dy}]
    }
    if {$syy == 0} {
        error "calibrate: every temperature is [lindex $temperatures 0]"
    }
    set slope [expr {$sxy / $sxx}]
    set offset [expr {$temperature_mean - $slope * $count_mean}]

    set residual [worst_error $temperatures $counts $slope $offset]
    set squares 0.0
    foreach count $counts temperature $temperatures {
        set error [expr {$temperature - ($slope * $count + $offset)}]
        set squares [expr {$squares + $error * $error}]
    }
    return [dict create slope $slope offset $offset \
        r2 [expr {1.0 - $squares / $syy}] residual $residual]
}

# Largest error in C of a line against the points
proc ::calibrate::worst_error {temperatures counts slope offset} {
    set worst 0.0
    foreach count $counts temperature $temperatures {
        set error [expr {abs($slope * $count + $offset - $temperature)}]
        if {$error > $worst} {
            set worst $error
        }
    }
    return $worst
}

# Temperature range over count range, in C per count
proc ::calibrate::resolution {temperatures counts} {
    pairs $temperatures $counts
    set span [expr {[tcl::mathfunc::max {*}$temperatures] - [tcl::mathfunc::min {*}$temperatures]}]
    set range [expr {[tcl::mathfunc::max {*}$counts] - [tcl::mathfunc::min {*}$counts]}]
    return [expr {double($span) / $range}]
}

# Smallest fall in count from one temperature to the next, the points taken
# in rising temperature. Zero or less means the count does not strictly fall.
proc ::calibrate::step_min {temperatures counts} {
    pairs $temperatures $counts
    set points [lsort -real -index 0 [lmap t $temperatures c $counts {list $t $c}]]
    set least ""
    foreach this [lrange $points 0 end-1] next [lrange $points 1 end] {
        if {[lindex $this 0] == [lindex $next 0]} {
            error "calibrate: temperature [lindex $this 0] is given twice"
        }
        set fall [expr {[lindex $this 1] - [lindex $next 1]}]
        if {$least eq "" || $fall < $least} {
            set least $fall
        }
    }
    return $least
}

proc ::calibrate::falling {temperatures counts} {
    return [expr {[step_min $temperatures $counts] >= 1}]
}

# One-point trim: keep the given slope and move the offset so that the
# reading is exact at the trim temperature. Returns offset and error (the
# largest error left over the points, in C).
proc ::calibrate::trim {temperatures counts slope {at 25}} {
    pairs $temperatures $counts
    numbers slope $slope
    if {[llength $slope] != 1 || $slope >= 0} {
        error "calibrate: trim slope $slope must be one negative number"
    }
    set index [lsearch -exact -real $temperatures $at]
    if {$index < 0} {
        error "calibrate: no point at the trim temperature $at C"
    }
    set offset [expr {$at - $slope * [lindex $counts $index]}]
    return [dict create offset $offset \
        error [worst_error $temperatures $counts $slope $offset]]
}

# Limits

# Binding rows of a limits file, as a dict of name to {figure min max}. Only
# the [[spec]] tables and their name, figure, min and max keys are read.
proc ::calibrate::spec_limits {path} {
    if {![file readable $path]} {
        error "calibrate: can't read limits file $path"
    }
    set channel [open $path]
    set lines [split [read $channel] \n]
    close $channel
    set rows [dict create]
    set row ""
    set inside 0
    set number 0
    foreach line [concat $lines {{[[end]]}}] {
        incr number
        set line [string trim $line]
        if {[string match {\[*} $line]} {
            if {$inside} {
                if {![dict exists $row name] || ![dict exists $row figure]} {
                    error "calibrate: $path: a \[\[spec\]\] table ending before line $number has no name or figure"
                }
                if {![dict exists $row stretch]} {
                    dict set rows [dict get $row name] [list [dict get $row figure] \
                        [get $row min] [get $row max]]
                }
            }
            set row [dict create]
            set inside [expr {$line eq {[[spec]]}}]
            continue
        }
        if {!$inside || $line eq "" || [string match "#*" $line]} {
            continue
        }
        if {![regexp {^(\w+)\s*=\s*(.*)$} $line -> key value]} {
            error "calibrate: $path:$number: can't read '$line'"
        }
        if {$key in {min max}} {
            if {![real $value]} {
                error "calibrate: $path:$number: $key = '$value' is not a number"
            }
            dict set row $key $value
        } elseif {$key in {name figure}} {
            if {![regexp {^"([^"]*)"$} $value -> value]} {
                error "calibrate: $path:$number: $key = $value is not a string"
            }
            dict set row $key $value
        } elseif {$key eq "stretch"} {
            if {$value ni {true false}} {
                error "calibrate: $path:$number: stretch = $value is neither true nor false"
            }
            if {$value} {
                dict set row stretch 1
            }
        }
    }
    return $rows
}

# Rows of the limits that the figures break, as {name value bound} triples.
# Figures are keyed by the limits' figure names without the bench (f_ratio,
# residual_c, ...); rows whose figure is not given are left out.
proc ::calibrate::violations {limits figures} {
    set broken {}
    dict for {name limit} $limits {
        lassign $limit figure low high
        set key [lindex [split $figure .] end]
        if {![dict exists $figures $key]} {
            continue
        }
        set value [dict get $figures $key]
        if {![real $value]} {
            error "calibrate: figure $key = '$value' is not a number"
        }
        if {$low ne "" && $value < $low} {
            lappend broken [list $name $value $low]
        } elseif {$high ne "" && $value > $high} {
            lappend broken [list $name $value $high]
        }
    }
    return $broken
}
