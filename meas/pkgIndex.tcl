package ifneeded lombal_meas 1.0 [list source [file join $dir lombal_meas.tcl]]
package ifneeded lombal_fit 1.0 [list source [file join $dir lombal_fit.tcl]]
package ifneeded lombal_model 1.0 [list source [file join $dir lombal_model.tcl]]
