package ifneeded olpadpath 0.1 [list source [file join $dir olpadpath.tcl]]
