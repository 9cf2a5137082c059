package require Tcl 8.6

set root [pwd]
lappend auto_path [file join $root meas]
package require lombal_meas
package require lombal_fit
package require lombal_model

proc fail {message} {
    puts stderr "model: $message"
    exit 1
}

# RUN FOLDER AND CORNER
foreach name {SIGNOFF_DIR SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_CORNER} {
    if {![info exists env($name)] || $env($name) eq ""} {
        fail "$name is not set; run this through signoff"
    }
}
set folder $env(SIGNOFF_DIR)
set meas::folder $folder
set osdi [file join $root build model lombal.osdi]
foreach path [list $folder $env(SIGNOFF_HEADER) $env(SIGNOFF_NETLIST) $osdi] {
    if {![file exists $path]} {
        fail "$path not found"
    }
}
if {![info exists env(PDK_ROOT)]} {
    fail "PDK_ROOT is not set"
}
set kit [file join $env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice osdi]

# TONES
set tone 2.4e9
set f1 2.40e9
set f2 2.41e9
set period [expr {1.0 / $tone}]
set step [expr {$period / 48.0}]
set settle [expr {3 * $period}]
set window [expr {4 * $period}]
set levels {-35 -29 -24 -20}                ;# dBm available, one tone
set twotone_dbm -30                         ;# each of the two tones

# NGSPICE
# Each deck runs in the run folder with its own start-up file, one thread.
set init [open [file join $folder .spiceinit] w]
puts $init "set num_threads=1\nset ng_nomodcheck\nset numdgt=12"
foreach device {psp103 psp103_nqs r3_cmc mosvar} {
    puts $init "osdi [file join $kit $device.osdi]"
}
puts $init "osdi $osdi"
close $init

proc deck {name text} {
    global folder
    set channel [open [file join $folder $name.sp] w]
    puts $channel [string map [list @HEADER@ $::env(SIGNOFF_HEADER) @NETLIST@ $::env(SIGNOFF_NETLIST) \
        @BENCHES@ [file join $::root benches] @VDD@ {{vdd}}] $text]
    close $channel
}

proc spice {name} {
    global folder
    set log [file join $folder $name.log]
    set status [catch {exec -ignorestderr sh -c "cd '$folder' && ngspice -b $name.sp > $name.log 2>&1"} message]
    set channel [open $log r]
    set text [read $channel]
    close $channel
    foreach line [split $text \n] {
        if {[regexp -nocase {^\s*(error|fatal)|simulation\(s\) aborted|timestep too small|singular matrix} $line]} {
            fail "$name: $line (see $log)"
        }
    }
    if {$status} {
        fail "$name: ngspice failed: $message (see $log)"
    }
    if {![string match "*deck done*" $text]} {
        fail "$name: ngspice stopped before the end of its deck (see $log)"
    }
    return $text
}

# Reads "dc NAME VALUE" lines that a deck echoes.
proc levels {text} {
    set values [dict create]
    foreach {- name value} [regexp -all -inline -line {^dc (\S+) (\S+)$} $text] {
        if {![meas::finite $value]} {
            fail "operating point $name is '$value'"
        }
        dict set values $name $value
    }
    return $values
}

# WIRE LOADS
# The top-level estimates that the whole circuit carries, on the bench's ground
proc wires {} {
    set path [file join $::root cells lombal_wires.spice]
    if {[catch {open $path r} channel]} {
        fail "$path: $channel"
    }
    set text [read $channel]
    close $channel
    set lines {}
    foreach line [split $text \n] {
        set line [string trim $line]
        if {$line eq "" || [string match {\**} $line]} continue
        if {[llength $line] != 4 || ![string match -nocase c* [lindex $line 0]] || [lindex $line 2] ne "vss"} {
            fail "$path: '$line' is not a capacitor to vss"
        }
        lassign $line name node - value
        lappend lines "$name $node 0 $value"
    }
    if {![llength $lines]} {
        fail "$path holds no wire loads"
    }
    join $lines \n
}

# BIAS AND LOADS SHARED BY THE BLOCK BENCHES
set common {
.include @BENCHES@/pad.spice
.include @BENCHES@/source.spice
.include @BENCHES@/lo.spice
vdd vdd 0 @VDD@
rhi vdd hi_gain 1k
xlo lo_ip lo_in lo_qp lo_qn 0 lombal_lo level=@VDD@
xref vdd 0 i_cg i_cs i_casc i_sf i_sink lombal_ref
xreplica vdd 0 i_cg i_cs i_casc i_sf i_sink vb_cg vb_cs vb_casc vb_sf vb_sink vb_rel lombal_replica
xsf vdd 0 out_cg out_cs vb_sf vb_sink out_p out_n lombal_sf
xmixer 0 out_p out_n lo_ip lo_in lo_qp lo_qn bb_ip bb_in bb_qp bb_qn lombal_mixer
* The beta multiplier has a second, dead state; start every solution from the running one.
.nodeset v(xref.pg)={vdd-0.4} v(xref.nb)=0.4 v(xref.sx)={vdd}
.options method=gear
}
set checked {
op
if v(xref.nr) < 0.03
  echo "error: the bias reference is off at the operating point"
  quit 1
end
}

# One tone run a drive level, each level given as the alter lines that set its sources.
proc tones {file_stem nodes settings} {
    global step settle window
    set lines {}
    set index 0
    foreach setting $settings {
        incr index
        lappend lines {*}$setting
        lappend lines "tran $step [expr {$settle + $window + 2 * $step}] 0 $step"
        lappend lines "linearize [join $nodes]"
        lappend lines "wrdata ${file_stem}_$index.txt [join $nodes]"
    }
    join $lines \n
}

proc series {file names} {
    global folder
    if {[catch {fit::series [file join $folder $file] $names} table]} {
        fail $table
    }
    return $table
}

proc amplitude_at {table name frequency} {
    global settle window
    fit::tone [dict get $table time] [dict get $table $name] $frequency $settle $window
}

proc shift_of {table name} {
    global settle window
    set mean [lindex [fit::tone [dict get $table time] [dict get $table $name] 0 $settle $window] 0]
    expr {$mean - [lindex [dict get $table $name] 0]}
}

# Input and output tones, output shift and second harmonic at every drive level of a tone run.
proc readings {file_stem input output} {
    global tone levels
    set result {{} {} {} {}}
    for {set index 1} {$index <= [llength $levels]} {incr index} {
        set table [series ${file_stem}_$index.txt [list $input $output]]
        lset result 0 end+1 [amplitude_at $table $input $tone]
        lset result 1 end+1 [amplitude_at $table $output $tone]
        lset result 2 end+1 [shift_of $table $output]
        lset result 3 end+1 [amplitude_at $table $output [expr {2 * $tone}]]
    }
    return $result
}

# CHAIN WITH ITS LOADS
# The extracted core driven from 50 ohm through the pad, with the followers and the held-on mixer,
# read at the pin and at out_p and out_n. Each branch's response and polynomial come from this one
# deck, so the follower sees the core's own output impedance and frequency response.
set settings [lmap dbm $levels {
    list "alter @vsrc\[sin\] = \[ 0 [model::amplitude $dbm] $tone \]"
}]
deck chain "* lombal model: core, followers and mixer with their loads
.include @HEADER@
.include @NETLIST@
$common
vsrc src 0 dc 0 ac 1 sin(0 0 $tone)
xsource src rfin 0 lombal_source cblock=1u
xpad rfin rf_in 0 lombal_pad
xcore vdd 0 rf_in vb_cg vb_cs vb_casc vb_rel hi_gain out_cg out_cs lombal_core
[wires]
.control
set wr_singlescale
set wr_vecnames
$checked
echo \"dc out_p \$&v(out_p)\"
echo \"dc out_n \$&v(out_n)\"
ac dec 20 1e7 5e9
let branch_p = v(out_p) / v(rfin)
let branch_n = v(out_n) / v(rfin)
let zin = v(rfin) / (-i(vsrc))
wrdata chain_ac.txt branch_p branch_n zin
[tones chain_tone {v(rfin) v(out_p) v(out_n)} $settings]
echo \"deck done\"
.endc
.end"
set bias [levels [spice chain]]

set chain_ac [meas::load chain_ac.txt {branch_p complex branch_n complex zin complex}]
foreach branch {p n} {
    if {[catch {model::block {*}[readings chain_tone v(rfin) v(out_$branch)]} result]} {
        fail "branch $branch polynomial: $result"
    }
    set polynomial_$branch $result
}

# WHOLE CIRCUIT
# Pin to mixer load with the pad, as the ac bench builds it, for the transistor gain over the band
# in 50 MHz steps, 1 GHz among them.
set band_points 43
deck whole "* lombal model: whole circuit, small signal
.include @HEADER@
.include @NETLIST@
.include @BENCHES@/common.spice
vsrc src 0 dc 0 ac 1
xsource src rfin 0 lombal_source cblock=1u
.control
set wr_singlescale
set wr_vecnames
op
if v(xlna.xref.nr) < 0.03
  echo \"error: the bias reference is off at the operating point\"
  quit 1
end
ac lin $band_points 0.4e9 2.5e9
let gain = (v(out_p) - v(out_n)) / v(rfin)
wrdata whole_ac.txt gain
echo \"deck done\"
.endc
.end"
spice whole
set whole_ac [meas::load whole_ac.txt {gain complex}]

# FIT
# Each branch response is fitted as a rational function over 0.2 to 5 GHz, and the input as an
# admittance over the same band.
set freqs [dict get $chain_ac frequency]
proc band {freqs values} {
    set picked_freqs {}
    set picked_values {}
    foreach frequency $freqs value $values {
        if {$frequency >= 0.2e9 && $frequency <= 5e9} {
            lappend picked_freqs $frequency
            lappend picked_values $value
        }
    }
    list $picked_freqs $picked_values
}
proc coefficients {prefix suffix values first} {
    set result {}
    set index $first
    foreach value [lrange $values $first end] {
        lappend result $prefix$index$suffix $value
        incr index
    }
    return $result
}

# Rational fit at the first order of the list when that fit is stable and passes the check. A
# cubic over a quartic can put a pole right of the axis on a response that hardly rolls off, or an
# admittance can turn active far out of band; the other orders are then tried and the good fit
# with the least residual is taken. model_gain shows what that costs.
proc best_fit {freqs values orders {check {}}} {
    set best {}
    set message "no order tried"
    foreach {zeros poles} $orders {
        if {[catch {
            set result [fit::rational $freqs $values $zeros $poles]
            if {$check ne {}} {
                {*}$check [dict get $result numerator] [dict get $result denominator]
            }
        } message]} {
            continue
        }
        dict set result order $zeros/$poles
        if {$best eq {} || [dict get $result residual] < [dict get $best residual]} {
            set best $result
        }
        if {$zeros == [lindex $orders 0] && $poles == [lindex $orders 1]} {
            break
        }
    }
    if {$best eq {}} {
        error $message
    }
    return $best
}

set parameters {}
foreach branch {p n} {
    lassign [band $freqs [dict get $chain_ac branch_$branch]] band_freqs band_values
    if {[catch {best_fit $band_freqs $band_values {3 4 2 4 3 3 2 3 1 2}} section]} {
        fail "branch $branch response: $section"
    }
    set polynomial [set polynomial_$branch]
    lappend parameters {*}[coefficients b _$branch [dict get $section numerator] 0] \
        {*}[coefficients a _$branch [dict get $section denominator] 1] \
        k2_$branch [dict get $polynomial k2] k3_$branch [dict get $polynomial k3] vdc_$branch [dict get $bias out_$branch]
    puts "fit: branch $branch order [dict get $section order], rms error [format %.4f [dict get $section residual]],\
        k2 [format %.4g [dict get $polynomial k2]] 1/V, k3 [format %.4g [dict get $polynomial k3]] 1/V^2"
}

set admittances [lmap value [dict get $chain_ac zin] {meas::divide {1.0 0.0} $value}]
lassign [band $freqs $admittances] band_freqs band_values
if {[catch {best_fit $band_freqs $band_values {2 3 1 2 2 2 1 1} model::passive} input]} {
    fail "input admittance: $input"
}
lappend parameters {*}[coefficients c "" [dict get $input numerator] 0] \
    {*}[coefficients d "" [dict get $input denominator] 1]
puts "fit: input admittance order [dict get $input order], rms error [format %.4f [dict get $input residual]]"

set card "lombal_model lombal"
foreach {name value} $parameters {
    append card " $name=[format %.6g $value]"
}
set channel [open [file join $folder model.card] w]
puts $channel ".model $card"
close $channel

# MODEL
set amplitude [model::amplitude $twotone_dbm]
set span [expr {1.0 / ($f2 - $f1)}]
set model_step [expr {$span / 40000.0}]
set start 10e-9
deck model "* lombal model: two tones at 2.40 and 2.41 GHz into the Verilog-A model
vtone1 src 0 dc 0 ac 1 sin(0 $amplitude $f1)
vtone2 src mid dc 0 sin(0 $amplitude $f2)
rsource mid rfin 50
nlombal rfin 0 out_p out_n lombal_model
.model $card
.options reltol=1e-6 vntol=1e-9
.control
set wr_singlescale
set wr_vecnames
ac lin $band_points 0.4e9 2.5e9
let gain = (v(out_p) - v(out_n)) / v(rfin)
wrdata model_ac.txt gain
tran $model_step [expr {$start + $span + 2 * $model_step}] 0 $model_step
linearize v(out_p) v(out_n)
let output = v(out_p) - v(out_n)
wrdata model_tone.txt output
echo \"deck done\"
.endc
.end"
spice model
set model_ac [meas::load model_ac.txt {gain complex}]
set table [series model_tone.txt {output}]
if {[catch {fit::twotone [dict get $table time] [dict get $table output] $f1 $f2 $start $span} spectrum]} {
    fail "model two-tone: $spectrum"
}
set fundamental [expr {sqrt([dict get $spectrum f1] * [dict get $spectrum f2])}]
set third [expr {max([dict get $spectrum low], [dict get $spectrum high])}]
set iip3 [fit::intercept $twotone_dbm $fundamental $third 3]
set iip2 [fit::intercept $twotone_dbm $fundamental [dict get $spectrum difference] 2]

# FIGURES
# The model against the transistors at 1 GHz, which the row judges, and at worst over the band
set band_freqs [dict get $whole_ac frequency]
if {$band_freqs ne [dict get $model_ac frequency]} {
    fail "model and whole-circuit sweeps differ in frequency"
}
set model_db [meas::db [dict get $model_ac gain]]
set transistor_db [meas::db [dict get $whole_ac gain]]
set row [meas::row $band_freqs 1e9]
set band_error 0.0
foreach frequency $band_freqs model $model_db transistor $transistor_db {
    if {abs($model - $transistor) >= $band_error} {
        set band_error [expr {abs($model - $transistor)}]
        set band_at $frequency
    }
}
puts "gain at 1 GHz: model [format %.3f [lindex $model_db $row]] dB, transistors [format %.3f [lindex $transistor_db $row]] dB"
puts "gain over 0.4 to 2.5 GHz: largest difference [format %.3f $band_error] dB at [format %.2f [expr {$band_at / 1e9}]] GHz"
puts "iip3_high_dbm = [format %.4g $iip3]"
puts "iip2_high_dbm = [format %.4g $iip2]"
puts "gain_error_db = [format %.4g [expr {abs([lindex $model_db $row] - [lindex $transistor_db $row])}]]"
puts "gain_band_error_db = [format %.4g $band_error]"
puts "model_gain_high_db = [format %.5g [tcl::mathfunc::min {*}$model_db]]"
