package ifneeded lombal_meas 1.0 [list source [file join $dir lombal_meas.tcl]]
