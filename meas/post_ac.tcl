lappend auto_path [file dirname [file normalize [info script]]]
package require lombal_meas

meas::report {
    set ac [meas::load ac.txt {gain_high complex gain_low complex}]
    set freqs [dict get $ac frequency]
    set high [dict get $ac gain_high]
    set low [dict get $ac gain_low]

    set gain [meas::db $high]
    set step [meas::step $high $low]
    list \
        gain_high_min_db [meas::worst min $freqs $gain 0.4e9 2.5e9] \
        step_min_db [meas::worst min $freqs $step 0.4e9 2.5e9] \
        step_max_db [meas::worst max $freqs $step 0.4e9 2.5e9]
}
