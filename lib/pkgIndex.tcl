package ifneeded dawnring::point 1.0 [list source [file join $dir point.tcl]]
package ifneeded dawnring::spice 1.0 [list source [file join $dir spice.tcl]]
package ifneeded dawnring::calibrate 1.0 [list source [file join $dir calibrate.tcl]]
