lappend auto_path [file dirname [file normalize [info script]]]
package require lombal_meas
package require lombal_fit

meas::report {
    set table [fit::series [file join $meas::folder twotone.txt] {output}]
    set spectrum [fit::twotone [dict get $table time] [dict get $table output] 2.40e9 2.41e9 10e-9 100e-9]
    set fundamental [expr {sqrt([dict get $spectrum f1] * [dict get $spectrum f2])}]
    set third [expr {max([dict get $spectrum low], [dict get $spectrum high])}]
    list \
        iip3_transistor_dbm [fit::intercept -30 $fundamental $third 3] \
        iip2_transistor_dbm [fit::intercept -30 $fundamental [dict get $spectrum difference] 2]
}
