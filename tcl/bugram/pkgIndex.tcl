package ifneeded bugram 0.1 [list source [file join $dir bugram.tcl]]
