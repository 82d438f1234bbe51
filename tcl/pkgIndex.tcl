package ifneeded fetsize 0.1 [list source [file join $dir fetsize.tcl]]
