lappend auto_path [file dirname [file normalize [info script]]]
package require lombal_meas

if {[llength $argv] != 1} {
    puts stderr "usage: tclsh oppoint.tcl RUN_LOG"
    exit 2
}
if {[catch {meas::oppoint [lindex $argv 0]} readings]} {
    puts stderr "oppoint: $readings"
    exit 1
}

# CAPACITANCE BY CONTRIBUTOR
# The rest is the node total less the listed parts: rsil bodies, the range switch behind its
# segment, and the input side of the CG and cascode.
set nodes [dict get $readings nodes]
set parts [dict get $readings parts]
set constants {}
foreach node {out_cg out_cs} {
    lassign [dict get $nodes $node] total conductance
    puts [format "%s at 2.5 GHz: %.0f fF in all, %.2f mS" $node [expr {$total * 1e15}] [expr {$conductance * 1e3}]]
    set listed 0
    foreach {part value} [dict get $parts $node] {
        puts [format "  %-28s %6.1f fF" $part [expr {$value * 1e15}]]
        set listed [expr {$listed + $value}]
    }
    puts [format "  %-28s %6.1f fF" rest [expr {($total - $listed) * 1e15}]]
    if {[dict exists $parts $node,behind]} {
        foreach {part value} [dict get $parts $node,behind] {
            puts [format "  %-28s %6.1f fF, behind its segment, inside the rest" $part [expr {$value * 1e15}]]
        }
    }
    dict set constants $node [expr {$total / $conductance}]
}
set ratio [expr {[dict get $constants out_cg] / [dict get $constants out_cs]}]
puts [format "time constants: out_cg %.1f ps, out_cs %.1f ps, ratio %.2f" \
    [expr {[dict get $constants out_cg] * 1e12}] [expr {[dict get $constants out_cs] * 1e12}] $ratio]

# HEADROOM
set low [meas::under [dict get $readings margins] 0.05]
if {![llength $low]} {
    puts "every listed device is at least 50 mV over Vdsat"
    exit 0
}
puts "under 50 mV over Vdsat:"
foreach entry $low {
    lassign $entry device margin
    puts [format "  %-16s %6.1f mV" $device [expr {$margin * 1e3}]]
}
exit 1
