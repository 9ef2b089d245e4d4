package ifneeded gatewear 0.1 [list source [file join $dir gatewear.tcl]]
