package ifneeded bharal 0.1 [list source [file join $dir bharal.tcl]]
