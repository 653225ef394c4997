package ifneeded faradsizer 0.1 [list source [file join $dir faradsizer.tcl]]
