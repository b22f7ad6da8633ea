# Design point reader
package require Tcl 8.6
package provide dawnring::point 1.0

namespace eval ::point {
    # Split-bias starved ring, the revision-2 grid. wn, wp, fa and fb are
    # fixed by the leaf cells and the bias cell.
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
            La {4 5 6 7 8 10 12 14} \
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

    # Devices that no grid varies: the ring's output buffer and the bias
    # decoupling (fingers, width and length in um)
    variable fixed [dict create \
        buffer_fn 1 buffer_fp 2 buffer_l 0.15 \
        decap_fingers 4 decap_wn 0.42 decap_wp 0.84 decap_l 4.0]

    # TSPC first counter bit, read from its own file
    variable tspc_keys {tspc_wn tspc_wp tspc_lk tspc_l3 tspc_lp3}
}

proc ::point::topologies {} {
    variable grids
    return [dict keys $grids]
}

proc ::point::grid {{topology split}} {
    variable grids
    if {![dict exists $grids $topology]} {
        error "point: unknown topology '$topology' ([join [dict keys $grids] { or }])"
    }
    return [dict get $grids $topology]
}

proc ::point::keys {{topology split}} {
    return [dict keys [grid $topology]]
}

proc ::point::values {key {topology split}} {
    set grid [grid $topology]
    if {![dict exists $grid $key]} {
        error "point: unknown variable '$key'"
    }
    return [dict get $grid $key]
}

# Cells of the ring and its TSPC load that a bench of the point needs
proc ::point::ring_cells {point} {
    set cells [list ring ring_nand ring_inv_f[dict get $point fn] tspc_toggle]
    if {[dict get $point topology] eq "split"} {
        lappend cells ring_buffer ring_bias
    }
    return $cells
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
    set point [pairs $text $source]
    if {![dict exists $point topology]} {
        error "$source: missing key topology"
    }
    set topology [dict get $point topology]
    if {![dict exists $grids $topology]} {
        error "$source: topology = '$topology' is neither [join [dict keys $grids] { nor }]"
    }
    set grid [dict get $grids $topology]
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
