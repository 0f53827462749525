# ==============================================================================
# pkgIndex.tcl    packages of the doubler's Tcl library
# ==============================================================================
package ifneeded measure 1.0 [list source [file join $dir measure.tcl]]
package ifneeded bench   1.0 [list source [file join $dir bench.tcl]]
package ifneeded settled 1.0 [list source [file join $dir settled.tcl]]
package ifneeded blocks  1.0 [list source [file join $dir blocks.tcl]]
