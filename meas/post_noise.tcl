lappend auto_path [file dirname [file normalize [info script]]]
package require lombal_meas

meas::report {
    set noise [meas::load noise_high.txt {inoise_spectrum real}]
    set freqs [dict get $noise frequency]
    set nf [meas::nf [dict get $noise inoise_spectrum] 290.0 50.0]
    list \
        nf_high_max_db [meas::worst max $freqs $nf 0.4e9 2.5e9] \
        nf_high_1ghz_db [meas::at $freqs $nf 1e9]
}
