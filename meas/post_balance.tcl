lappend auto_path [file dirname [file normalize [info script]]]
package require lombal_meas

meas::report {
    set outputs [meas::load balance.txt {out_p complex out_n complex}]
    set index [meas::row [dict get $outputs frequency] 1e9]
    lassign [meas::balance [lindex [dict get $outputs out_p] $index] \
        [lindex [dict get $outputs out_n] $index]] amplitude phase
    list amplitude_error_db $amplitude phase_error_deg $phase
}
