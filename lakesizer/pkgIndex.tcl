package ifneeded lakesizer 0.1 [list source [file join $dir lakesizer.tcl]]
