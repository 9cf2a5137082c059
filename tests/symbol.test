package require Tcl 8.6
package require tcltest 2.5
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]

proc read_text {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

proc subckt_ports {path name} {
    foreach line [split [read_text $path] \n] {
        set words [regexp -all -inline {\S+} $line]
        if {[string tolower [lindex $words 0]] eq ".subckt" && [lindex $words 1] eq $name} {
            return [lrange $words 2 end]
        }
    }
    error "$path holds no .subckt $name"
}

# Pins in the order they are stored, which is the order @pinlist writes them.
proc symbol_pins {path} {
    set pins {}
    foreach line [split [read_text $path] \n] {
        if {[regexp {^B 5 \S+ \S+ \S+ \S+ \{(.*)\}$} $line -> properties]} {
            regexp {name=(\S+)} $properties -> name
            regexp {dir=(\S+)} $properties -> direction
            lappend pins $name $direction
        }
    }
    return $pins
}

# SYMBOL
# Pins whose direction is not the customary one for their kind.
proc misdirected {pins} {
    set wrong {}
    dict for {name direction} $pins {
        switch -glob -- $name {
            vdd - vss - bb_* {set expected inout}
            rf_in - hi_gain - lo_* {set expected in}
            out_* {set expected out}
            default {set expected unknown}
        }
        if {$direction ne $expected} {
            lappend wrong $name $direction
        }
    }
    return $wrong
}

proc matches {path args} {
    set text [read_text $path]
    lmap pattern $args {regexp $pattern $text}
}

# Test bodies run at global level beside the variables of tests/all.tcl, so they set none.
test symbol-ports {the symbol pins follow the ports of .subckt lombal} -body {
    dict keys [symbol_pins [file join $root cells lombal.sym]]
} -result [subckt_ports [file join $root cells lombal.spice] lombal]

test symbol-directions {supplies and baseband nodes are inout, controls and LO in, RF outputs out} -body {
    misdirected [symbol_pins [file join $root cells lombal.sym]]
} -result {}

test symbol-definition {the symbol is a subcircuit defined by the IP netlist} -body {
    matches [file join $root cells lombal.sym] {type=subcircuit} {spice_sym_def="tcleval\(\.include } \
        {build/ip/lombal\.spice}
} -result {1 1 1}

# EXAMPLE
# make example netlists tests/cases/lombal_example.sch with xschem and runs it at tt in ngspice.
# The target itself fails on a gain outside its plausible range.
test symbol-example {the example testbench netlists and simulates to a gain at 1 GHz} -body {
    regexp {differential gain \S+ dB at 1 GHz} [exec make -s -C $root example 2>@1]
} -result 1

cleanupTests
