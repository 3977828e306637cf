package ifneeded hydsa 0.1 [list source [file join $dir hydsa.tcl]]
