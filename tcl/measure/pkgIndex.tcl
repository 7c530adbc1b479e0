if {![package vsatisfies [package provide Tcl] 8.6]} {return}
package ifneeded measure 1.0 [list source [file join $dir measure.tcl]]
