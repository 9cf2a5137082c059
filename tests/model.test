package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root meas]
package require lombal_model

# HELPERS

proc near {tolerance expected actual} {
    set want [regexp -all -inline {\S+} $expected]
    set got [regexp -all -inline {\S+} $actual]
    if {[llength $want] != [llength $got]} {
        return 0
    }
    foreach a $want b $got {
        set a [string trim $a "{}"]
        set b [string trim $b "{}"]
        if {[string is double -strict $a] && [string is double -strict $b]} {
            if {abs($a - $b) > $tolerance * ($a == 0 ? 1.0 : abs($a))} {
                return 0
            }
        } elseif {$a ne $b} {
            return 0
        }
    }
    return 1
}
customMatch near9 {near 1e-9}
customMatch near6 {near 1e-6}

proc polar {size angle} {
    list [expr {$size * cos($angle)}] [expr {$size * sin($angle)}]
}

# Drive levels of a block with gain G, output polynomial k2, k3 (and k5 on u^5 if given) and a
# second harmonic of second times the input phasor squared.
proc levels {gain k2 k3 second {k5 0.0}} {
    set inputs {}
    set outputs {}
    set shifts {}
    set seconds {}
    set size [meas::magnitude $gain]
    foreach amplitude {0.01 0.02 0.035 0.05 0.06} {
        set input [polar $amplitude 0.3]
        set linear [expr {$size * $amplitude}]
        set factor [expr {1.0 + 0.75 * $k3 * $linear ** 2 + 0.625 * $k5 * $linear ** 4}]
        lappend inputs $input
        lappend outputs [meas::multiply $gain [list [expr {[lindex $input 0] * $factor}] [expr {[lindex $input 1] * $factor}]]]
        lappend shifts [expr {0.5 * $k2 * $linear ** 2}]
        lappend seconds [meas::multiply $second [meas::multiply $input $input]]
    }
    list $inputs $outputs $shifts $seconds
}

proc pick {result keys} {
    lmap key $keys {dict get $result $key}
}

# AVAILABLE POWER

test amplitude-1.1 {-30 dBm available from 50 ohm is 20 mV peak open-circuit} -body {
    model::amplitude -30
} -match near9 -result 0.02

test amplitude-1.2 {0 dBm is 632 mV} -body {
    model::amplitude 0
} -match near9 -result 0.632455532

# BLOCK POLYNOMIAL

test block-1.1 {gain, k2, k3 and the second harmonic come back from a known block} -body {
    pick [model::block {*}[levels {1.2 -3.5} 0.8 -2.0 {0.3 0.1}]] {gain k2 k3 second}
} -match near9 -result {{1.2 -3.5} 0.8 -2.0 {0.3 0.1}}

test block-1.2 {an expanding block keeps its sign} -body {
    pick [model::block {*}[levels {-2.0 0.5} -0.4 1.5 {-0.2 0.05}]] {k2 k3}
} -match near9 -result {-0.4 1.5}

test block-1.3 {a fifth-order term does not move k3} -body {
    dict get [model::block {*}[levels {1.2 -3.5} 0.8 -2.0 {0.3 0.1} 3.0]] k3
} -match near6 -result -2.0

test block-1.4 {the input phase does not turn the second harmonic} -body {
    set data [levels {1.0 0.0} 0.0 0.0 {0.0 0.5}]
    dict get [model::block {*}$data] second
} -match near9 -result {0.0 0.5}

test block-2.1 {three drive levels are refused} -body {
    lassign [levels {1.2 -3.5} 0.8 -2.0 {0.3 0.1}] inputs outputs shifts seconds
    model::block [lrange $inputs 0 2] [lrange $outputs 0 2] [lrange $shifts 0 2] [lrange $seconds 0 2]
} -returnCodes error -match glob -result {*at least four drive levels*}

test block-2.2 {a missing shift is refused} -body {
    lassign [levels {1.2 -3.5} 0.8 -2.0 {0.3 0.1}] inputs outputs shifts seconds
    model::block $inputs $outputs [lrange $shifts 1 end] $seconds
} -returnCodes error -match glob -result {*at every drive level*}

test block-2.3 {a block with no gain is refused} -body {
    lassign [levels {1.2 -3.5} 0.8 -2.0 {0.3 0.1}] inputs outputs shifts seconds
    model::block $inputs [lmap output $outputs {list 0.0 0.0}] $shifts $seconds
} -returnCodes error -match glob -result {*no gain*}

test block-2.4 {a garbled amplitude fails} -body {
    lassign [levels {1.2 -3.5} 0.8 -2.0 {0.3 0.1}] inputs outputs shifts seconds
    model::block $inputs [lreplace $outputs 1 1 {nan 0.2}] $shifts $seconds
} -returnCodes error -match glob -result *

# PASSIVITY

test passive-1.1 {a conductance with a pole is passive} -body {
    model::passive {0.02} {1 0.5}
} -result 1

test passive-1.2 {an admittance whose real part turns negative is refused} -body {
    model::passive {0.02 -0.05} {1 0.1}
} -returnCodes error -match glob -result {*is negative*}

cleanupTests
