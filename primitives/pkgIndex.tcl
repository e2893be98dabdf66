# ----------------------------------------------------------------------------
# pkgIndex.tcl    Package index of the layout primitives
# ----------------------------------------------------------------------------

package ifneeded primitives 1.0 [list source [file join $dir primitives.tcl]]
