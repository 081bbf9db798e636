package ifneeded mocra 0.1 [list source [file join $dir mocra.tcl]]
