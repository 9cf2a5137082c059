lappend auto_path [file dirname [file normalize [info script]]]
package require lombal_meas
package require lombal_fit

# Each output must come back within 5 mV of its operating point before the pin's next edge; 5 mV
# of output DC is about 0.03 dB of gain at tt.
meas::report {
    set names {v(hi_gain) v(out_p) v(out_n)}
    set wave [fit::series [file join $meas::folder settle.txt] $names]
    set times [dict get $wave time]
    set pin [dict get $wave v(hi_gain)]
    set supply [lindex $pin 0]
    set edges [meas::edges $times $pin [expr {$supply / 2.0}]]
    if {[lmap edge $edges {lindex $edge 1}] ne {fall rise}} {
        error "settle.txt: range pin edges are '$edges', expected one fall and then one rise"
    }
    set stops [list [lindex $edges 1 0] [lindex $times end]]
    set figures {}
    foreach edge $edges stop $stops {
        lassign $edge start direction
        set worst 0.0
        foreach name {v(out_p) v(out_n)} {
            set values [dict get $wave $name]
            if {[catch {meas::settle $times $values [lindex $values 0] 5e-3 $start $stop} settle]} {
                error "$name after the $direction at [format %.2f [expr {$start * 1e9}]] ns: $settle"
            }
            set worst [expr {max($worst, $settle)}]
        }
        lappend figures range_settle_${direction}_ns [expr {$worst * 1e9}]
    }
    return $figures
}
