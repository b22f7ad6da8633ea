# Design point reader
package require Tcl 8.6
package provide dawnring::point 1.0

namespace eval ::point {
    # Starved ring and its bias cell, the revision-3 grid. wn, wp, fa and fb
    # are fixed by the leaf cells and the bias cell. The bias topology and the
    # lengths that only the mixed bias has are in biases below.
    variable grids [dict create \
        split [dict create \
            S {5 7 9} \
            fn {1 2 3 4} \
            fp {1 2} \
            Ln {0.3 0.4 0.5 0.75} \
            Lp {0.15 0.25} \
            fh {1 2 3 4} \
            Lh {0.35 0.5 1.0 1.5 2.0} \
            ff {2 4 5 6 8} \
            Lf {0.5 1.0} \
            La {4 5 6 7 8 10 12 14 16 20} \
            Lb {1.0 1.5 2 4 8} \
            wn {0.42} \
            wp {0.84} \
            fa {1} \
            fb {1}] \
        plain [dict create \
            fn {1 2 3 4} \
            fp {1 2 3 4} \
            Ln {0.5 0.75 1.0 1.25 1.5 2.0} \
            Lp {0.15 0.25 0.5} \
            S {3 5 7 9} \
            wn {0.42} \
            wp {0.84}]]

    # The split grid widened past the edges where the revision-3 study's best
    # points sat, for a search of its own. A point may take these values,
    # while grid and the full spaces keep the revision-3 ones, so that a
    # record of those spaces still replays over the same space.
    variable widened [dict create \
        S {3 5 7 9} \
        fh {1 2 3 4 5 6}]

    # Bias topologies of the starved ring and the lengths each one adds: the
    # mixed bias's PMOS beside the held-on NMOS (Lc) and NMOS beside the
    # held-on PMOS (Ld)
    variable biases [dict create \
        split {} \
        mixed [dict create \
            Lc {1.0 1.5 2 4 8} \
            Ld {0.5 1 2 4 7}]]

    # Devices that no grid varies: the ring's output buffer, the bias
    # decoupling (fingers, width and length in um), and the lengths that
    # ring_bias_mixed is drawn at when the point's bias is split
    variable fixed [dict create \
        buffer_fn 1 buffer_fp 2 buffer_l 0.15 \
        decap_fingers 4 decap_wn 0.42 decap_wp 0.84 decap_l 4.0 \
        spare_Lc 1.0 spare_Ld 0.5]

    # TSPC first counter bit, read from its own file
    variable tspc_keys {tspc_wn tspc_wp tspc_lk tspc_l3 tspc_lp3}
}

proc ::point::topologies {} {
    variable grids
    return [dict keys $grids]
}

proc ::point::biases {} {
    variable biases
    return [dict keys $biases]
}

# The grid of a topology. The starved ring's grid also holds the lengths of
# its bias topology, so grid split mixed has Lc and Ld and grid split none.
proc ::point::grid {{topology split} {bias split}} {
    variable grids
    variable biases
    if {![dict exists $grids $topology]} {
        error "point: unknown topology '$topology' ([join [dict keys $grids] { or }])"
    }
    if {![dict exists $biases $bias]} {
        error "point: unknown bias '$bias' ([join [dict keys $biases] { or }])"
    }
    if {$topology ne "split"} {
        return [dict get $grids $topology]
    }
    return [dict merge [dict get $grids $topology] [dict get $biases $bias]]
}

# The starved ring's grid with the widened values
proc ::point::wide_grid {{bias split}} {
    variable widened
    return [dict merge [grid split $bias] $widened]
}

proc ::point::keys {{topology split} {bias split}} {
    return [dict keys [grid $topology $bias]]
}

proc ::point::values {key {topology split} {bias split}} {
    set grid [grid $topology $bias]
    if {![dict exists $grid $key]} {
        error "point: unknown variable '$key'"
    }
    return [dict get $grid $key]
}

# Every key that a grid or a bias topology can give a point
proc ::point::sizes {} {
    set keys {topology bias}
    foreach topology [topologies] {
        foreach bias [biases] {
            foreach key [keys $topology $bias] {
                if {$key ni $keys} {
                    lappend keys $key
                }
            }
        }
    }
    return $keys
}

# Cells of the ring and its TSPC load that a bench of the point needs
proc ::point::ring_cells {point} {
    set cells [list ring ring_nand ring_inv_f[dict get $point fn] tspc_toggle]
    if {[dict get $point topology] eq "split"} {
        lappend cells ring_buffer ring_bias_[dict get $point bias]
    }
    return $cells
}

# The point as a bias cell of the given topology is drawn at: a mixed cell
# beside a split point takes the spare lengths of Lc and Ld
proc ::point::bias_point {point bias} {
    if {$bias eq "split"} {
        return [dict remove $point Lc Ld]
    }
    if {$bias ne "mixed"} {
        error "point: unknown bias '$bias' ([join [biases] { or }])"
    }
    foreach key {Lc Ld} {
        if {![dict exists $point $key]} {
            dict set point $key [fixed spare_$key]
        }
    }
    return $point
}

proc ::point::fixed {key} {
    variable fixed
    return [dict get $fixed $key]
}

# Comment lines are dropped, the rest must be one Tcl dict
proc ::point::pairs {text source} {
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
    return $point
}

proc ::point::parse {text {source "point"}} {
    variable grids
    variable biases
    set point [pairs $text $source]
    if {![dict exists $point topology]} {
        error "$source: missing key topology"
    }
    set topology [dict get $point topology]
    if {![dict exists $grids $topology]} {
        error "$source: topology = '$topology' is neither [join [dict keys $grids] { nor }]"
    }

    # Only the starved ring has a bias cell, and a device that its bias
    # topology lacks must not be given a length
    set extras [lsort -unique [concat bias {*}[lmap {name lengths} $biases {dict keys $lengths}]]]
    if {$topology eq "split"} {
        if {![dict exists $point bias]} {
            error "$source: missing key bias"
        }
        set bias [dict get $point bias]
        if {![dict exists $biases $bias]} {
            error "$source: bias = '$bias' is neither [join [dict keys $biases] { nor }]"
        }
        set grid [wide_grid $bias]
        foreach key $extras {
            if {$key ne "bias" && [dict exists $point $key] && ![dict exists $grid $key]} {
                error "$source: $key is given, but the $bias bias has no $key"
            }
        }
    } else {
        set grid [grid $topology]
        foreach key $extras {
            if {[dict exists $point $key]} {
                error "$source: $key is given, but the $topology ring has no bias cell"
            }
        }
    }

    foreach key [dict keys $grid] {
        if {![dict exists $point $key]} {
            error "$source: missing key $key"
        }
        set value [dict get $point $key]
        if {![number $value]} {
            error "$source: $key = '$value' is not a number"
        }
        set index [lsearch -exact -real [dict get $grid $key] $value]
        if {$index < 0} {
            error "$source: $key = $value is off the grid ([dict get $grid $key])"
        }

        # The grid's own spelling, since cell names are made from it (2.0 is 2)
        dict set point $key [lindex [dict get $grid $key] $index]
    }
    return $point
}

# A finite decimal number. Tcl's own test also takes NaN, Inf and hex.
proc ::point::number {value} {
    return [regexp {^\s*[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?\s*$} $value]
}

# TSPC sizes: every key present and a positive length or width in um
proc ::point::parse_tspc {text {source "tspc point"}} {
    variable tspc_keys
    set point [pairs $text $source]
    foreach key $tspc_keys {
        if {![dict exists $point $key]} {
            error "$source: missing key $key"
        }
        set value [dict get $point $key]
        if {![number $value] || $value <= 0 || $value == Inf} {
            error "$source: $key = '$value' is not a positive number"
        }
    }
    foreach key [dict keys $point] {
        if {$key ni $tspc_keys} {
            error "$source: unknown key $key"
        }
    }
    return $point
}

proc ::point::slurp {path} {
    if {![file readable $path]} {
        error "point: can't read $path"
    }
    set channel [open $path]
    set text [::read $channel]
    close $channel
    return $text
}

proc ::point::read {path} {
    return [parse [slurp $path] $path]
}

proc ::point::read_tspc {path} {
    return [parse_tspc [slurp $path] $path]
}
