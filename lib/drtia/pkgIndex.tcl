package ifneeded drtia 0.1 [list source [file join $dir drtia.tcl]]
