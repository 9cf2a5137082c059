package require Tcl 8.6
package require lombal_meas
package require lombal_fit
package provide lombal_model 1.0

namespace eval model {}

# BLOCK POLYNOMIAL AT THE TONE
# From the complex amplitudes at a block's input and output over a set of drive levels, the shift of
# the output's mean and the output's second harmonic, returns the small-signal gain G at the tone and
# the coefficients k2 and k3 referred to the block's linear output u, so that the output is
# u + k2 u^2 + k3 u^3, and the second harmonic over the input phasor squared (second). The gain ratio
# out/in is fitted as G + g3 |in|^2 + g5 |in|^4, and only the part of g3 in phase with G is kept,
# since the model's polynomial is real.
proc model::block {inputs outputs shifts seconds} {
    set count [llength $inputs]
    foreach list [list $outputs $shifts $seconds] {
        if {[llength $list] != $count} {
            error "a block fit needs an output, a shift and a second harmonic at every drive level"
        }
    }
    if {$count < 4} {
        error "a block fit needs at least four drive levels, not $count"
    }
    set squares {}
    set ratios {}
    set harmonics {}
    foreach input $inputs output $outputs second $seconds {
        lappend squares [expr {[meas::magnitude $input] ** 2}]
        lappend ratios [meas::divide $output $input]
        lappend harmonics [meas::divide $second [meas::multiply $input $input]]
    }
    lassign [complex_fit $squares $ratios {0 1 2}] gain cubic
    set magnitude [meas::magnitude $gain]
    if {$magnitude == 0.0} {
        error "the block has no gain at the tone"
    }
    set k3 [expr {4.0 / 3.0 * [lindex [meas::divide $cubic $gain] 0] / $magnitude ** 2}]

    # the mean moves by k2 |u|^2 / 2
    set shift [lindex [fit::polyfit $squares $shifts {0 1 2}] 1]
    set k2 [expr {2.0 * $shift / $magnitude ** 2}]

    set second [lindex [complex_fit $squares $harmonics {0 1}] 0]
    dict create gain $gain k2 $k2 k3 $k3 second $second
}

# Least squares of complex values on real powers of x, real and imaginary parts apart.
proc model::complex_fit {xs values powers} {
    set real [fit::polyfit $xs [lmap value $values {lindex $value 0}] $powers]
    set imaginary [fit::polyfit $xs [lmap value $values {lindex $value 1}] $powers]
    lmap re $real im $imaginary {list $re $im}
}

# PASSIVITY
# A fitted input admittance must not deliver power at any frequency that a bench can excite.
proc model::passive {numerator denominator {lowest 1e6} {highest 1e11} {points 400}} {
    set ratio [expr {log($highest / $lowest) / ($points - 1)}]
    for {set index 0} {$index < $points} {incr index} {
        set frequency [expr {$lowest * exp($ratio * $index)}]
        set value [fit::evaluate $numerator $denominator $frequency]
        if {[lindex $value 0] < 0.0} {
            error [format "real part %.3g S at %.3g Hz is negative" [lindex $value 0] $frequency]
        }
    }
    return 1
}

# POWER
# Peak open-circuit amplitude of a source of the given available power into 50 ohm.
proc model::amplitude {dbm} {
    expr {sqrt(8.0 * 50.0 * 1e-3 * 10.0 ** ($dbm / 10.0))}
}
