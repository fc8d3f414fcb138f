package ifneeded gomatt 0.1 [list source [file join $dir gomatt.tcl]]
