package ifneeded mocra 0.2 [list source [file join $dir mocra.tcl]]
