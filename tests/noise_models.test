package require Tcl 8.6
package require tcltest 2.5
namespace import ::tcltest::*

source [file join [file dirname [file normalize [info script]]] .. scripts kit.tcl]

set boltzmann 1.380649e-23
set kelvin 300.15
set run_dir ""

# The run folder is made on first use, so a missing kit fails each test
# instead of stopping the file.
proc run_dir {} {
    global run_dir
    if {$run_dir eq ""} {
        set run_dir [kit::rundir]
    }
    return $run_dir
}

# DECKS

# v1 shorts the resistor, so the output is its noise current and R times
# that current is compared with sqrt(4kTR).
proc rsil_deck {} {
    return [join [list \
        "rsil thermal noise" \
        [kit::lib cornerRES.lib res_typ] \
        ".temp 27" \
        "v1 a 0 dc 1m ac 1" \
        "hsense out 0 v1 1" \
        "xr1 a 0 0 rsil w=1u l=10u b=0" \
        ".control" \
        "set numdgt=12" \
        "op" \
        "let kv_r = v(a) / (-i(v1))" \
        "print kv_r" \
        "noise v(out) v1 dec 1 1e6 1e9" \
        "setplot previous" \
        "let kv_f_low = frequency\[0\]" \
        "let kv_in_low = onoise_spectrum\[0\]" \
        "let kv_f_high = frequency\[3\]" \
        "let kv_in_high = onoise_spectrum\[3\]" \
        "print kv_f_low" \
        "print kv_in_low" \
        "print kv_f_high" \
        "print kv_in_high" \
        ".endc" \
        ".end"] \n]
}

# The drain is held at 0.6 V by an ideal source, and the current in a 0 V
# source is turned into a voltage by a noiseless 1 V/A transimpedance.
proc mos_deck {{extra {}} {output v(out)}} {
    return [join [list \
        "nmos drain noise" \
        [kit::lib cornerMOSlv.lib mos_tt] \
        ".temp 27" \
        "vg g 0 0.6 ac 1" \
        "vd supply 0 0.6" \
        "vsense d supply 0" \
        "hsense out 0 vsense 1" \
        "xm1 d g 0 0 sg13_lv_nmos w=10u l=0.13u ng=10" \
        ".control" \
        "set numdgt=12" \
        {*}$extra \
        "op" \
        "let kv_gm = @n.xm1.nsg13_lv_nmos\[gm\]" \
        "let kv_id = @n.xm1.nsg13_lv_nmos\[ids\]" \
        "let kv_vdss = @n.xm1.nsg13_lv_nmos\[vdss\]" \
        "print kv_gm" \
        "print kv_id" \
        "print kv_vdss" \
        "noise $output vg dec 1 1e6 1e9" \
        "setplot previous" \
        "let kv_f = frequency\[3\]" \
        "let kv_in = onoise_spectrum\[3\]" \
        "print kv_f" \
        "print kv_in" \
        ".endc" \
        ".end"] \n]
}

# CHECKS

proc check_frequency {log name expected} {
    set frequency [kit::value $log $name]
    if {abs($frequency / $expected - 1) > 1e-6} {
        error "noise point $name is at $frequency Hz, expected $expected Hz"
    }
}

proc rsil_figures {log} {
    global boltzmann kelvin
    set r [kit::value $log r]
    if {$r <= 0} {
        error "rsil resistance is $r ohm"
    }
    check_frequency $log f_low 1e6
    check_frequency $log f_high 1e9

    set expected [expr {sqrt(4 * $boltzmann * $kelvin * $r)}]
    set figures [dict create r $r expected $expected]
    foreach band {low high} {
        set current [kit::value $log in_$band]
        if {$current <= 0} {
            error "rsil shows no noise current at the $band point ($current)"
        }
        set density [expr {$current * $r}]
        set deviation [expr {$density / $expected - 1}]
        dict set figures density_$band $density
        dict set figures deviation_$band $deviation
        if {abs($deviation) > 0.02} {
            error [format "rsil noise %.4g V/rtHz at the %s point is %+.2f %% off sqrt(4kTR) = %.4g V/rtHz" \
                $density $band [expr {100 * $deviation}] $expected]
        }
    }
    return $figures
}

proc mos_figures {log} {
    global boltzmann kelvin
    set gm [kit::value $log gm]
    set id [kit::value $log id]
    set vdsat [kit::value $log vdss]
    if {$gm <= 0 || $id <= 0} {
        error "nmos is not conducting (gm $gm S, Id $id A)"
    }
    if {$vdsat >= 0.6} {
        error "nmos is not in saturation (Vdsat $vdsat V at Vds 0.6 V)"
    }
    check_frequency $log f 1e9

    set current [kit::value $log in]
    if {$current <= 0} {
        error "nmos shows no drain noise current ($current)"
    }
    set sid [expr {$current ** 2}]
    set gamma [expr {$sid / (4 * $boltzmann * $kelvin * $gm)}]
    if {$gamma <= 0.5 || $gamma >= 2.5} {
        error [format "nmos gamma %.3f is outside 0.5 to 2.5 (S_id %.4g A^2/Hz, gm %.4g S)" \
            $gamma $sid $gm]
    }
    return [dict create gm $gm id $id vdsat $vdsat sid $sid gamma $gamma]
}

proc rsil_noise_check {} {
    return [rsil_figures [kit::run [run_dir] rsil_noise [rsil_deck]]]
}

proc mos_noise_check {{extra {}} {output v(out)}} {
    return [mos_figures [kit::run [run_dir] mos_noise [mos_deck $extra $output]]]
}

# RSIL THERMAL NOISE

test noise_models-1.1 {rsil of 10 squares gives sqrt(4kTR) at 1 MHz} -body {
    set figures [rsil_noise_check]
    dict with figures {
        puts [format "rsil w=1u l=10u: R = %.4f ohm, sqrt(4kTR) = %.5g V/rtHz, 1 MHz %.5g V/rtHz (%+.4f %%)" \
            $r $expected $density_low [expr {100 * $deviation_low}]]
    }
    return ok
} -result ok

test noise_models-1.2 {rsil of 10 squares gives sqrt(4kTR) at 1 GHz} -body {
    set figures [rsil_noise_check]
    dict with figures {
        puts [format "rsil w=1u l=10u: R = %.4f ohm, sqrt(4kTR) = %.5g V/rtHz, 1 GHz %.5g V/rtHz (%+.4f %%)" \
            $r $expected $density_high [expr {100 * $deviation_high}]]
    }
    return ok
} -result ok

# NMOS CHANNEL NOISE

test noise_models-2.1 {nmos drain noise at 1 GHz gives 0.5 < gamma < 2.5} -body {
    set figures [mos_noise_check]
    dict with figures {
        puts [format "sg13_lv_nmos W=10u L=0.13u ng=10, Vgs 0.6 V, Vds 0.6 V: Id = %.4g A, gm = %.5g S, Vdsat = %.4f V, S_id(1 GHz) = %.5g A^2/Hz, gamma = %.4f" \
            $id $gm $vdsat $sid $gamma]
    }
    return ok
} -result ok

# KNOWN-BAD CASES

test noise_models-3.1 {nmos with its thermal noise switched off fails the check} -body {
    mos_noise_check {"altermod xm1:sg13g2_lv_nmos_psp fnto=0"}
} -returnCodes error -match glob -result {nmos gamma * is outside 0.5 to 2.5*}

test noise_models-3.2 {deck whose noise output node does not exist fails the check} -body {
    mos_noise_check {} v(nonode)
} -returnCodes error -match glob -result {kit: mos_noise: ngspice *}

test noise_models-3.3 {noise line that ngspice rejects fails the check} -body {
    mos_noise_check {} "v(out) vg dec"
} -returnCodes error -match glob -result {kit: mos_noise: ngspice *}

# ngspice exits with status 0 here, so only the error line shows the fault
test noise_models-3.4 {error line in a run that exits cleanly fails the check} -body {
    mos_noise_check {"let kv_probe = @n.xm1.nsg13_lv_nmos\[nosuchpar\]"}
} -returnCodes error -match glob -result {kit: mos_noise: ngspice reported Error: no such parameter nosuchpar*}

test noise_models-3.5 {output without the noise value is not read as zero} -body {
    mos_figures "kv_gm = 1.9e-03\nkv_id = 1.8e-04\nkv_vdss = 0.18\nkv_f = 1e9\n"
} -returnCodes error -result {kit: no value kv_in in the ngspice output}

test noise_models-3.6 {printed zero noise fails the check} -body {
    mos_figures "kv_gm = 1.9e-03\nkv_id = 1.8e-04\nkv_vdss = 0.18\nkv_f = 1e9\nkv_in = 0.000000e+00\n"
} -returnCodes error -result {nmos shows no drain noise current (0.0)}

test noise_models-3.7 {missing ngspice fails the check} -setup {
    set saved $kit::ngspice
    set kit::ngspice [file join [temporaryDirectory] no-ngspice]
} -body {
    mos_noise_check
} -cleanup {
    set kit::ngspice $saved
} -returnCodes error -match glob -result {kit: ngspice * not found on PATH}

test noise_models-3.8 {missing kit fails the check} -setup {
    set saved $kit::pdk
    set kit::pdk nokit
} -body {
    mos_noise_check
} -cleanup {
    set kit::pdk $saved
} -returnCodes error -match glob -result {kit: kit nokit not found under *}

# Run logs are kept when a test failed.
if {$run_dir ne ""} {
    if {$tcltest::numTests(Failed) == 0} {
        file delete -force $run_dir
    } else {
        puts "ngspice decks and logs kept in $run_dir"
    }
}
cleanupTests
