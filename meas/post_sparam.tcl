lappend auto_path [file dirname [file normalize [info script]]]
package require lombal_meas

meas::report {
    set names {}
    foreach row {1 2 3} {
        foreach column {1 2 3} {
            lappend names S_${row}_$column complex
        }
    }

    # both ranges are read before anything is printed
    set figures {}
    foreach range {high low} {
        set sparams [meas::load sparam_$range.txt $names]
        set freqs [dict get $sparams frequency]
        set input [meas::db [dict get $sparams S_1_1]]
        set pair [meas::mixed $sparams]
        lassign [meas::rollett [dict get $pair s11] [dict get $pair s12] \
            [dict get $pair s21] [dict get $pair s22]] factors deltas
        lappend figures \
            s11_${range}_max_db [meas::worst max $freqs $input 0.4e9 2.5e9] \
            k_${range}_min [tcl::mathfunc::min {*}$factors] \
            delta_${range}_max [tcl::mathfunc::max {*}$deltas]
    }
    return $figures
}
