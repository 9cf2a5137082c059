package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root meas]
package require lombal_meas

set cases [file join $root tests cases oppoint]
set base [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}]
set scratch [file join $base lombal_oppoint_test_[pid]]
file delete -force $scratch
file mkdir $scratch

# HELPERS

proc source_lines {} {
    global cases
    set channel [open [file join $cases run.log] r]
    set text [read $channel]
    close $channel
    return $text
}

# Writes a changed copy of the known log and returns its path.
proc variant {name text} {
    global scratch
    set path [file join $scratch $name.log]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
    return $path
}

proc script {path} {
    global root
    set status [catch {exec tclsh [file join $root meas oppoint.tcl] $path} output options]
    if {$status} {
        set code [lindex [dict get $options -errorcode] end]
        return [list $code $output]
    }
    return [list 0 $output]
}

# KNOWN ANSWERS

test oppoint-1.1 {margins, parts and node totals are read} -body {
    set readings [meas::oppoint [file join $cases run.log]]
    list [dict get $readings margins] [dict get $readings nodes out_cg] \
        [dict get $readings parts out_cg] [dict get $readings parts out_cg,behind]
} -result {{xcore.xmcg1 0.2 xcore.xmcs1 0.03 xsf.xmskp 0.049} {1.5e-13 0.002} {cg_drains 6e-14 follower_through_cc 4e-14} {range_switch_on_mid_cg 3e-14}}

test oppoint-1.2 {devices under the margin, lowest first, in either order} -body {
    list [meas::under {a 0.2 b 0.03 c 0.049} 0.05] [meas::under {c 0.049 b 0.03 a 0.2} 0.05] \
        [meas::under {a 0.2 b 0.06} 0.05]
} -result {{{b 0.03} {c 0.049}} {{b 0.03} {c 0.049}} {}}

test oppoint-1.3 {a margin exactly at the limit passes and one just under fails} -body {
    list [meas::under {a 0.05} 0.05] [meas::under {a 0.0499} 0.05]
} -result {{} {{a 0.0499}}}

test oppoint-1.4 {script prints the rest and the time constants and fails on low margins} -body {
    lassign [script [file join $cases run.log]] code output
    list $code [regexp {rest +50\.0 fF} $output] \
        [regexp {time constants: out_cg 75\.0 ps, out_cs 37\.5 ps, ratio 2\.00} $output] \
        [regexp {xcore\.xmcs1 +30\.0 mV} $output] [regexp {xcore\.xmcg1} [lindex [split $output \n] end]]
} -result {1 1 1 1 0}

test oppoint-1.5 {script passes when every margin is met} -body {
    set text [string map {{0.23 0.2 0.03} {0.3 0.2 0.1} {0.249 0.2 0.049} {0.3 0.2 0.1}} [source_lines]]
    lassign [script [variant met $text]] code output
    list $code [lindex [split $output \n] end]
} -result {0 {every listed device is at least 50 mV over Vdsat}}

# GARBLED INPUT

test oppoint-2.1 {missing file} -body {
    meas::oppoint [file join $scratch absent.log]
} -returnCodes error -match glob -result {*absent.log: file not found}

test oppoint-2.2 {word in place of a margin} -body {
    meas::oppoint [variant word [string map {{0.03 0.37} {oops 0.37}} [source_lines]]]
} -returnCodes error -match glob -result {*word.log line 3: 'oops' is not a finite number}

test oppoint-2.3 {margin line cut short} -body {
    meas::oppoint [variant cut [string map {{0.029 0.2 0.049 4.9 53 3.6} {0.029 0.2 0.049 4.9 53}} \
        [string map {{0.249 0.2 0.049 4.9 53 3.6} {0.249 0.2 0.049 4.9 53}} [source_lines]]]]
} -returnCodes error -match glob -result {*cut.log line 4: 'margin' line with 7 fields}

test oppoint-2.4 {node total absent} -body {
    meas::oppoint [variant nonode [string map {{node out_cs 3e-13 0.008} {}} [source_lines]]]
} -returnCodes error -match glob -result {*nonode.log: no admittance of out_cs}

test oppoint-2.5 {no device margins} -body {
    meas::oppoint [variant nomargin [regsub -all -line {^margin .*$} [source_lines] {}]]
} -returnCodes error -match glob -result {*nomargin.log: no device margins}

test oppoint-2.6 {script fails on a garbled log} -body {
    lindex [script [variant garbled [string map {{node out_cg 1.5e-13 0.002} {node out_cg nan 0.002}} [source_lines]]]] 0
} -result 1

test oppoint-2.7 {an ngspice error in the log fails the read} -body {
    meas::oppoint [variant spiceerror "Error: no such device or model name n.xlna.xcore.xmpr3\n[source_lines]"]
} -returnCodes error -match glob -result {*spiceerror.log line 1: ngspice reported 'Error: no such device*}

# CLEAN UP
file delete -force $scratch
cleanupTests
