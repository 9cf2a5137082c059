package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root meas]
package require lombal_meas

set cases [file join $root tests cases]
set base [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}]
set scratch [file join $base lombal_meas_test_[pid]]
file delete -force $scratch
file mkdir $scratch

# HELPERS

# Numbers within 1e-5 (relative, absolute below 1) and every other word exact.
proc near {expected actual} {
    set want [regexp -all -inline {\S+} $expected]
    set got [regexp -all -inline {\S+} $actual]
    if {[llength $want] != [llength $got]} {
        return 0
    }
    foreach a $want b $got {
        set a [string trim $a "{}"]
        set b [string trim $b "{}"]
        if {[string is double -strict $a] && [string is double -strict $b]} {
            if {$a == $b} {
                continue
            }
            if {abs($a - $b) > 1e-5 * max(1.0, abs($a))} {
                return 0
            }
        } elseif {$a ne $b} {
            return 0
        }
    }
    return 1
}
customMatch near near

proc polar {size degrees} {
    set angle [expr {$degrees * acos(-1.0) / 180.0}]
    list [expr {$size * cos($angle)}] [expr {$size * sin($angle)}]
}

proc fromdb {db {degrees 0}} {
    polar [expr {10.0 ** ($db / 20.0)}] $degrees
}

proc sheet {header rows} {
    set text " $header\n"
    foreach row $rows {
        set fields {}
        foreach value [concat {*}$row] {
            lappend fields [format %.10e $value]
        }
        append text " [join $fields "  "] \n"
    }
    return $text
}

proc folder {name files} {
    set path [file join $::scratch $name]
    file delete -force $path
    file mkdir $path
    foreach {file text} $files {
        set channel [open [file join $path $file] w]
        puts -nonewline $channel $text
        close $channel
    }
    return $path
}

proc write {name text} {
    set path [file join $::scratch $name]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
    return $path
}

# Runs an entry script and returns exit code, stdout and stderr. SIGNOFF_DIR
# is cleared unless -env gives a value.
proc run {script args} {
    set environment ""
    if {[lindex $args 0] eq "-env"} {
        set environment [lindex $args 1]
        set args [lrange $args 2 end]
    }
    set saved [array get ::env SIGNOFF_DIR]
    unset -nocomplain ::env(SIGNOFF_DIR)
    if {$environment ne ""} {
        set ::env(SIGNOFF_DIR) $environment
    }
    set output [file join $::scratch stdout.txt]
    set errors [file join $::scratch stderr.txt]
    set code 0
    if {[catch {exec [info nameofexecutable] [file join $::root meas post_$script.tcl] \
            {*}$args > $output 2> $errors} message options]} {
        set status [dict get $options -errorcode]
        if {[lindex $status 0] ne "CHILDSTATUS"} {
            error $message
        }
        set code [lindex $status 2]
    }
    unset -nocomplain ::env(SIGNOFF_DIR)
    array set ::env $saved
    set result [list $code]
    foreach path [list $output $errors] {
        set channel [open $path r]
        lappend result [string trim [read $channel]]
        close $channel
    }
    return $result
}

# Garbled copies of a good table
proc noheader {text} {
    join [lrange [split $text \n] 1 end] \n
}

proc cut {text} {
    set lines [split $text \n]
    set fields [regexp -all -inline {\S+} [lindex $lines 2]]
    lset lines 2 " [join [lrange $fields 0 end-1] "  "]"
    join $lines \n
}

proc word {text} {
    set lines [split $text \n]
    set fields [regexp -all -inline {\S+} [lindex $lines 1]]
    lset fields end oops
    lset lines 1 " [join $fields "  "]"
    join $lines \n
}

proc rename_column {text from to} {
    set lines [split $text \n]
    lset lines 0 [regsub -all "\\m[string map {( \\( ) \\)} $from]\\M" [lindex $lines 0] $to]
    join $lines \n
}

# TABLE READING

test table-1.1 {ngspice wrdata sample: complex pair and real column} -body {
    set table [meas::table [file join $cases meas_wrdata.txt]]
    list [dict keys $table] [lindex [dict get $table v(b)] 0] \
        [lindex [dict get $table m] end] [llength [dict get $table frequency]]
} -result {{frequency v(b) m} {9.96067682e-01 -6.25847783e-02} -1.44507012e+00 3}

test table-1.2 {blank lines and tabs are tolerated} -body {
    set path [write table_blank.txt "frequency\tx\tx\ty\n\n1e8\t1\t2\t3\n2e8 4 5 6\n\n"]
    meas::table $path
} -result {frequency {1e8 2e8} x {{1 2} {4 5}} y {3 6}}

test table-2.1 {missing file} -body {
    meas::table [file join $scratch absent.txt]
} -returnCodes error -match glob -result {*absent.txt: file not found}

test table-2.2 {empty file} -body {
    meas::table [write table_empty.txt ""]
} -returnCodes error -match glob -result {*table_empty.txt: file is empty}

test table-2.3 {file of blank lines} -body {
    meas::table [write table_spaces.txt "  \n\n \n"]
} -returnCodes error -match glob -result {*: file is empty}

test table-2.4 {header missing} -body {
    meas::table [write table_noheader.txt " 1e8 1 2\n 2e8 3 4\n"]
} -returnCodes error -match glob -result {*line 1: no header line of vector names}

test table-2.5 {line cut short} -body {
    meas::table [write table_cut.txt "frequency a a\n1e8 1 2\n2e8 3\n"]
} -returnCodes error -match glob -result {*line 3: 2 fields where the header has 3}

test table-2.6 {word in place of a number} -body {
    meas::table [write table_word.txt "frequency a\n1e8 1\n2e8 volts\n"]
} -returnCodes error -match glob -result {*line 3: 'volts' is not a finite number}

test table-2.7 {nan from the simulator} -body {
    meas::table [write table_nan.txt "frequency a\n1e8 nan\n"]
} -returnCodes error -match glob -result {*line 2: 'nan' is not a finite number}

test table-2.8 {overflowing number} -body {
    meas::table [write table_huge.txt "frequency a\n1e8 1e400\n"]
} -returnCodes error -match glob -result {*line 2: '1e400' is not a finite number}

test table-2.9 {frequency going down} -body {
    meas::table [write table_down.txt "frequency a\n1e8 1\n3e8 2\n2e8 3\n"]
} -returnCodes error -match glob -result {*line 4: frequency 2e8 does not increase on 3e8}

test table-2.10 {frequency repeated} -body {
    meas::table [write table_repeat.txt "frequency a\n1e8 1\n1e8 2\n"]
} -returnCodes error -match glob -result {*line 3: frequency 1e8 does not increase on 1e8}

test table-2.11 {duplicated real column apart from its twin} -body {
    meas::table [write table_twice.txt "frequency a b a\n1e8 1 2 3\n"]
} -returnCodes error -match glob -result {*: column a repeats but not as a real and imaginary pair}

test table-2.12 {column named three times in a row} -body {
    meas::table [write table_thrice.txt "frequency a a a\n1e8 1 2 3\n"]
} -returnCodes error -match glob -result {*: column a repeats but not as a real and imaginary pair}

test table-2.13 {first column not frequency} -body {
    meas::table [write table_time.txt "time a\n0 1\n"]
} -returnCodes error -match glob -result {*: first column is 'time', expected frequency}

test table-2.14 {header without rows} -body {
    meas::table [write table_bare.txt "frequency a\n"]
} -returnCodes error -match glob -result {*: header but no data rows}

test table-2.15 {complex frequency column} -body {
    meas::table [write table_complexf.txt "frequency frequency a\n1e8 0 1\n"]
} -returnCodes error -match glob -result {*: frequency column is complex}

test column-1.1 {absent column} -body {
    meas::column {frequency {1e8} a {1}} b real
} -returnCodes error -result {no column b}

test column-1.2 {real column asked for as complex} -body {
    meas::column {frequency {1e8} a {1}} a complex
} -returnCodes error -result {column a is real, expected complex}

test column-1.3 {complex column asked for as complex} -body {
    meas::column {frequency {1e8 2e8} a {{1 2} {3 4}}} a complex
} -result {{1 2} {3 4}}

# INTERPOLATION AND BAND WORST

# 1 GHz sits halfway between 100 MHz and 10 GHz in log frequency
test at-1.1 {log-frequency interpolation} -body {
    meas::at {1e8 1e10} {0 20} 1e9
} -match near -result 10

test at-1.2 {samples at both ends} -body {
    list [meas::at {1e8 1e10} {0 20} 1e8] [meas::at {1e8 1e10} {0 20} 1e10]
} -result {0 20}

test at-1.3 {band edge printed a hair past the sweep end} -body {
    meas::at {1e8 1e10} {0 20} 1.0000000001e10
} -result 20

test at-1.4 {single point, exact frequency} -body {
    meas::at {1e9} {3.5} 1e9
} -result 3.5

test at-2.1 {above the data} -body {
    meas::at {1e8 1e10} {0 20} 2e10
} -returnCodes error -result {2e+10 Hz lies outside the data (1e+08 to 1e+10 Hz)}

test at-2.2 {below the data} -body {
    meas::at {1e8 1e10} {0 20} 5e7
} -returnCodes error -result {5e+07 Hz lies outside the data (1e+08 to 1e+10 Hz)}

test at-2.3 {zero frequency} -body {
    meas::at {0 1e10} {0 20} 1e9
} -returnCodes error -result {log-frequency interpolation needs positive frequencies}

test worst-1.1 {min inside, max last} -body {
    list [meas::worst min {1e8 1e9 1e10} {5 1 7} 1e8 1e10] \
        [meas::worst max {1e8 1e9 1e10} {5 1 7} 1e8 1e10]
} -result {1 7}

test worst-1.2 {max first, min last} -body {
    list [meas::worst max {1e8 1e9 1e10} {7 1 0.5} 1e8 1e10] \
        [meas::worst min {1e8 1e9 1e10} {7 1 0.5} 1e8 1e10]
} -result {7 0.5}

# 0.4 GHz: 0 + 10 log10(4) = 6.0206, 2.5 GHz: 10 + 10 log10(2.5) = 13.9794
test worst-1.3 {rising data, worst at both band edges} -body {
    list [meas::worst min {1e8 1e9 1e10} {0 10 20} 0.4e9 2.5e9] \
        [meas::worst max {1e8 1e9 1e10} {0 10 20} 0.4e9 2.5e9]
} -match near -result {6.0206 13.9794}

# 0.4 GHz: 20 - 10 log10(4) = 13.9794, 2.5 GHz: 10 - 10 log10(2.5) = 6.0206
test worst-1.4 {falling data, worst at both band edges} -body {
    list [meas::worst max {1e8 1e9 1e10} {20 10 0} 0.4e9 2.5e9] \
        [meas::worst min {1e8 1e9 1e10} {20 10 0} 0.4e9 2.5e9]
} -match near -result {13.9794 6.0206}

# 0.9 GHz: 99 - 98 log10(9) = 5.48423, 2.1 GHz: 1 + 98 log(1.05)/log(5) = 3.97087
test worst-1.5 {samples outside the band are ignored} -body {
    meas::worst max {1e8 1e9 2e9 1e10} {99 1 1 99} 0.9e9 2.1e9
} -match near -result 5.48423

test worst-2.1 {band starts below the data} -body {
    meas::worst min {1e8 1e9 1e10} {0 10 20} 5e7 1e9
} -returnCodes error -result {5e+07 Hz lies outside the data (1e+08 to 1e+10 Hz)}

test worst-2.2 {band ends above the data} -body {
    meas::worst min {1e8 1e9 2e9} {0 10 20} 0.4e9 2.5e9
} -returnCodes error -result {2.5e+09 Hz lies outside the data (1e+08 to 2e+09 Hz)}

test worst-2.3 {too few points} -body {
    meas::worst min {1e9} {3} 1e9 2e9
} -returnCodes error -result {too few points (1) for a band}

test worst-2.4 {empty band} -body {
    meas::worst min {1e8 1e10} {0 1} 1e9 1e9
} -returnCodes error -result {band 1e9 to 1e9 Hz is empty}

test worst-2.5 {neither min nor max} -body {
    meas::worst mean {1e8 1e10} {0 1} 1e8 1e10
} -returnCodes error -result {worst takes min or max, not mean}

test row-1.1 {exact row} -body {
    meas::row {5e8 1e9 2e9} 1e9
} -result 1

test row-1.2 {row within the tolerance} -body {
    meas::row {5e8 1.0000005e9 2e9} 1e9
} -result 1

test row-2.1 {row outside the tolerance} -body {
    meas::row {5e8 1.00001e9 2e9} 1e9
} -returnCodes error -result {no row at 1e+09 Hz (relative tolerance 1e-06)}

# COMPLEX ARITHMETIC

test complex-1.1 {product, quotient and magnitude, each within 1e-12} -body {
    set got [concat [meas::multiply {1 2} {3 -4}] [meas::divide {11 2} {3 -4}] [meas::magnitude {3 -4}]]
    lmap value $got expected {11 2 1 2 5} {expr {abs($value - $expected) <= 1e-12 * abs($expected)}}
} -result {1 1 1 1 1}

test complex-2.1 {division by zero} -body {
    meas::divide {1 0} {0 0}
} -returnCodes error -result {complex division by zero}

# dB AND GAIN STEP

test db-1.1 {magnitudes 5, 0.5, 1 and 2} -body {
    meas::db {{3 4} {0 -0.5} {1 0} {-2 0}}
} -match near -result {13.9794 -6.0206 0 6.0206}

test db-2.1 {zero magnitude} -body {
    meas::db {{1 0} {0 0}}
} -returnCodes error -result {zero magnitude has no dB value}

test step-1.1 {high over low, per frequency} -body {
    meas::step {{10 0} {1 0}} {{1 0} {0 0.5}}
} -match near -result {20 6.0206}

test step-1.2 {order of the ranges matters} -body {
    meas::step {{0 0.5}} {{1 0}}
} -match near -result {-6.0206}

# MIXED-MODE CONVERSION AND STABILITY

proc threeport {entries} {
    set sparams [dict create]
    foreach name {S_1_1 S_1_2 S_1_3 S_2_1 S_2_2 S_2_3 S_3_1 S_3_2 S_3_3} {
        dict set sparams $name [list {0 0}]
    }
    foreach {name value} $entries {
        dict set sparams $name [list $value]
    }
    return $sparams
}

set half [expr {sqrt(0.5)}]

test mixed-1.1 {ideal balun gives Sd1 = S1d = 1} -body {
    set pair [meas::mixed [threeport [list S_2_1 [list $half 0] S_3_1 [list -$half 0] \
        S_1_2 [list $half 0] S_1_3 [list -$half 0]]]]
    dict map {name value} $pair {lindex $value 0}
} -match near -result {s11 {0 0} s12 {1 0} s21 {1 0} s22 {0 0}}

test mixed-1.2 {ideal balun with ports 2 and 3 swapped gives Sd1 = -1} -body {
    set pair [meas::mixed [threeport [list S_2_1 [list -$half 0] S_3_1 [list $half 0] \
        S_1_2 [list -$half 0] S_1_3 [list $half 0]]]]
    dict map {name value} $pair {lindex $value 0}
} -match near -result {s11 {0 0} s12 {-1 0} s21 {-1 0} s22 {0 0}}

# S1d = 0.08/sqrt2 = 0.0565685, Sd1 = (1 + 0.4j)/sqrt2, Sdd = (0.2 - 0.05 - 0.03 + 0.1)/2 = 0.11
test mixed-1.3 {non-reciprocal three-port with a differential reflection} -body {
    set pair [meas::mixed [threeport {S_1_1 {0.1 0} S_1_2 {0.05 0} S_1_3 {-0.03 0}
        S_2_1 {0.6 0.2} S_3_1 {-0.4 -0.2} S_2_2 {0.2 0} S_2_3 {0.05 0}
        S_3_2 {0.03 0} S_3_3 {0.1 0}}]]
    dict map {name value} $pair {lindex $value 0}
} -match near -result {s11 {0.1 0} s12 {0.0565685 0} s21 {0.707107 0.282843} s22 {0.11 0}}

test mixed-1.4 {input taken from port 2 by mistake changes S11} -body {
    set pair [meas::mixed [threeport {S_1_1 {0.1 0} S_2_2 {0.3 0}}]]
    lindex [dict get $pair s11] 0
} -result {0.1 0}

test rollett-1.1 {matched 6 dB attenuator} -body {
    meas::rollett {{0 0}} {{0.5 0}} {{0.5 0}} {{0 0}}
} -match near -result {2.125 0.25}

# Delta = 0.25 - 0.2 = 0.05, K = (1 - 0.25 - 0.25 + 0.0025)/(2 * 0.2) = 1.25625
test rollett-1.2 {mismatched two-port with gain} -body {
    meas::rollett {{0.5 0}} {{0.1 0}} {{2 0}} {{0.5 0}}
} -match near -result {1.25625 0.05}

# S11 S22 = -0.25, Delta = -0.5, K = (1 - 0.25 - 0.25 + 0.25)/0.5 = 1.5
test rollett-1.3 {Delta kept complex until its magnitude} -body {
    meas::rollett {{0 0.5}} {{0.5 0}} {{0.5 0}} {{0 0.5}}
} -match near -result {1.5 0.5}

test rollett-1.4 {no reverse transmission gives K = Inf without an error} -body {
    meas::rollett {{0.5 0} {0 0}} {{0 0} {0.5 0}} {{2 0} {0.5 0}} {{0.4 0} {0 0}}
} -match near -result {{Inf 2.125} {0.2 0.25}}

# NOISE FIGURE

# 4 k T Rs at 290 K and 50 ohm is 8.0077642e-19 V^2/Hz, root 8.948611e-10; the densities are the
# circuit's own noise, taken with a noiseless source.
test nf-1.1 {noiseless circuit, noise equal to the source's, three times the source's power} -body {
    meas::nf {0 8.948611e-10 1.5499448e-9} 290 50
} -match near -result {0 3.0103 6.0206}

test nf-1.2 {temperature and source resistance are used} -body {
    list [meas::nf {9.10386350e-10} 300.15 50] [meas::nf {8.948611e-10} 290 100]
} -match near -result {3.0103 1.76091}

test nf-2.1 {negative density} -body {
    meas::nf {1e-9 -1e-9} 290 50
} -returnCodes error -result {noise density -1e-9 V/sqrt(Hz) is not a finite number of at least 0}

test nf-2.3 {density not finite} -body {
    meas::nf {Inf} 290 50
} -returnCodes error -result {noise density Inf V/sqrt(Hz) is not a finite number of at least 0}

test nf-2.2 {negative temperature} -body {
    meas::nf {1e-9} -290 50
} -returnCodes error -result {noise figure needs positive temperature and source resistance}

# OUTPUT BALANCE

test balance-1.1 {perfect antiphase pair} -body {
    meas::balance {1 0} {-1 0}
} -match near -result {0 0}

# out_p twice out_n, phase apart 170 degrees
test balance-1.2 {6 dB and 10 degrees off} -body {
    meas::balance {2 0} [polar 1 -170]
} -match near -result {6.0206 10}

test balance-1.3 {same error with out_p and out_n swapped} -body {
    meas::balance [polar 1 -170] {2 0}
} -match near -result {6.0206 10}

# 20 log10(1/1.1) = -0.827854, arg(vp/vn) = 5 - (-160) = 165
test balance-1.4 {small amplitude error, 15 degrees} -body {
    meas::balance [polar 1 5] [polar 1.1 -160]
} -match near -result {0.827854 15}

test balance-1.5 {in-phase outputs are 180 degrees off} -body {
    meas::balance {0 1} {0 1}
} -match near -result {0 180}

test balance-2.1 {dead output} -body {
    meas::balance {1 0} {0 0}
} -returnCodes error -result {balance needs non-zero out_p and out_n}

# POST_AC

proc actable {gains steps} {
    set rows {}
    foreach frequency {1e8 1e9 1e10} gain $gains step $steps {
        lappend rows [list $frequency [fromdb $gain 90] [fromdb [expr {$gain - $step}] -30]]
    }
    sheet "frequency  gain_high  gain_high  gain_low  gain_low" $rows
}

# gain 10 + 10 log10(4) = 16.0206, step 10 + 2 log10(4) = 11.2041 and 12 + 2 log10(2.5) = 12.7959
set rising [actable {10 20 20} {10 12 14}]
set falling [actable {20 20 10} {14 12 10}]

test post_ac-1.1 {rising gain and step, worst at the band edges} -body {
    run ac [folder ac_rising [list ac.txt $rising]]
} -match near -result {0 {gain_high_min_db = 16.0206
step_min_db = 11.2041
step_max_db = 12.7959} {}}

test post_ac-1.2 {falling gain and step, worst at the other edges} -body {
    run ac [folder ac_falling [list ac.txt $falling]]
} -match near -result {0 {gain_high_min_db = 16.0206
step_min_db = 11.2041
step_max_db = 12.7959} {}}

test post_ac-1.3 {dip inside the band} -body {
    set rows {}
    foreach frequency {1e8 5e8 1e9 2e9 1e10} gain {20 18 15 18 20} step {11 11 13 11 11} {
        lappend rows [list $frequency [fromdb $gain] [fromdb [expr {$gain - $step}]]]
    }
    run ac [folder ac_dip [list ac.txt [sheet "frequency gain_high gain_high gain_low gain_low" $rows]]]
} -match near -result {0 {gain_high_min_db = 15
step_min_db = 11
step_max_db = 13} {}}

test post_ac-1.4 {run folder from SIGNOFF_DIR} -body {
    run ac -env [folder ac_env [list ac.txt $rising]]
} -match near -result {0 {gain_high_min_db = 16.0206
step_min_db = 11.2041
step_max_db = 12.7959} {}}

test post_ac-1.5 {argument wins over SIGNOFF_DIR} -body {
    run ac -env [folder ac_wrong {}] [folder ac_right [list ac.txt $rising]]
} -match near -result {0 {gain_high_min_db = 16.0206
step_min_db = 11.2041
step_max_db = 12.7959} {}}

test post_ac-2.1 {no run folder} -body {
    run ac
} -result {1 {} {post_ac: no run folder given (argument or SIGNOFF_DIR)}}

test post_ac-2.2 {run folder does not exist} -body {
    run ac [file join $scratch nowhere]
} -match glob -result {1 {} {post_ac: run folder */nowhere not found}}

test post_ac-2.3 {missing file} -body {
    run ac [folder ac_missing {}]
} -match glob -result {1 {} {post_ac: */ac_missing/ac.txt: file not found}}

test post_ac-2.4 {header missing} -body {
    run ac [folder ac_noheader [list ac.txt [noheader $rising]]]
} -match glob -result {1 {} {post_ac: *ac.txt line 1: no header line of vector names}}

test post_ac-2.5 {line cut short} -body {
    run ac [folder ac_cut [list ac.txt [cut $rising]]]
} -match glob -result {1 {} {post_ac: *ac.txt line 3: 4 fields where the header has 5}}

test post_ac-2.6 {word in place of a number} -body {
    run ac [folder ac_word [list ac.txt [word $rising]]]
} -match glob -result {1 {} {post_ac: *ac.txt line 2: 'oops' is not a finite number}}

test post_ac-2.7 {absent column} -body {
    run ac [folder ac_column [list ac.txt [rename_column $rising gain_low gain_mid]]]
} -match glob -result {1 {} {post_ac: *ac.txt: no column gain_low}}

test post_ac-2.8 {real gain where a complex one is expected} -body {
    set text [sheet "frequency gain_high gain_high gain_low" {{1e8 1 0 1} {1e10 1 0 1}}]
    run ac [folder ac_real [list ac.txt $text]]
} -match glob -result {1 {} {post_ac: *ac.txt: column gain_low is real, expected complex}}

test post_ac-2.9 {sweep stops short of the band} -body {
    set rows {}
    foreach frequency {1e8 1e9 2e9} {
        lappend rows [list $frequency {10 0} {1 0}]
    }
    run ac [folder ac_short [list ac.txt [sheet "frequency gain_high gain_high gain_low gain_low" $rows]]]
} -result {1 {} {post_ac: 2.5e+09 Hz lies outside the data (1e+08 to 2e+09 Hz)}}

test post_ac-2.10 {dead low range} -body {
    set rows {}
    foreach frequency {1e8 1e9 1e10} {
        lappend rows [list $frequency {10 0} {0 0}]
    }
    run ac [folder ac_dead [list ac.txt [sheet "frequency gain_high gain_high gain_low gain_low" $rows]]]
} -result {1 {} {post_ac: zero magnitude has no dB value}}

# POST_SPARAM

# Three-port with S11 = r, S21 = S12 = j a/sqrt2 and S31 = S13 = -j a/sqrt2,
# so S11m = r, Sd1 = S1d = j a, Sdd = 0, |Delta| = a^2, K = (1 - r^2 + a^4)/(2 a^2).
proc sptable {reflections transmissions} {
    set header frequency
    foreach name {S_1_1 S_1_2 S_1_3 S_2_1 S_2_2 S_2_3 S_3_1 S_3_2 S_3_3} {
        append header "  $name  $name"
    }
    set rows {}
    foreach frequency {1e7 1e9 2e10} r $reflections a $transmissions {
        set forward [list 0 [expr {$a * sqrt(0.5)}]]
        set backward [list 0 [expr {-$a * sqrt(0.5)}]]
        lappend rows [list $frequency [list $r 0] $forward $backward \
            $forward {0 0} {0 0} $backward {0 0} {0 0}]
    }
    sheet $header $rows
}

# high: K {2.045 1.0934375 1.0161111}, |Delta| {0.25 0.64 0.81}
# high S11 at 0.4 GHz: -13.9794 - 6.0206 log10(40)/2 = -18.8021
# low: K {0.99972645 1.0934375 2.045}, |Delta| {0.9025 0.64 0.25}
# low S11 at 2.5 GHz: -20 + 6.0206 log10(2.5)/log10(20) = -18.1585
set sphigh [sptable {0.2 0.1 0.1} {0.5 0.8 0.9}]
set splow [sptable {0.1 0.1 0.2} {0.95 0.8 0.5}]

test post_sparam-1.1 {both ranges, worst first in one and last in the other} -body {
    run sparam [folder sp_good [list sparam_high.txt $sphigh sparam_low.txt $splow]]
} -match near -result {0 {s11_high_max_db = -18.8021
k_high_min = 1.0161111
delta_high_max = 0.81
s11_low_max_db = -18.1585
k_low_min = 0.99972645
delta_low_max = 0.9025} {}}

test post_sparam-1.2 {columns found by name in any order} -body {
    set lines [split $sphigh \n]
    set reordered {}
    foreach line $lines {
        set fields [regexp -all -inline {\S+} $line]
        if {![llength $fields]} {
            continue
        }
        # swap the S_1_1 and S_3_3 pairs
        lappend reordered " [join [concat [lindex $fields 0] [lrange $fields 17 18] \
            [lrange $fields 3 16] [lrange $fields 1 2]] "  "]"
    }
    run sparam [folder sp_order [list sparam_high.txt [join $reordered \n] sparam_low.txt $splow]]
} -match near -result {0 {s11_high_max_db = -18.8021
k_high_min = 1.0161111
delta_high_max = 0.81
s11_low_max_db = -18.1585
k_low_min = 0.99972645
delta_low_max = 0.9025} {}}

test post_sparam-2.1 {low range file missing} -body {
    run sparam [folder sp_nolow [list sparam_high.txt $sphigh]]
} -match glob -result {1 {} {post_sparam: */sparam_low.txt: file not found}}

test post_sparam-2.2 {high range file missing} -body {
    run sparam [folder sp_nohigh [list sparam_low.txt $splow]]
} -match glob -result {1 {} {post_sparam: */sparam_high.txt: file not found}}

test post_sparam-2.3 {header missing} -body {
    run sparam [folder sp_noheader [list sparam_high.txt $sphigh sparam_low.txt [noheader $splow]]]
} -match glob -result {1 {} {post_sparam: *sparam_low.txt line 1: no header line of vector names}}

test post_sparam-2.4 {line cut short} -body {
    run sparam [folder sp_cut [list sparam_high.txt [cut $sphigh] sparam_low.txt $splow]]
} -match glob -result {1 {} {post_sparam: *sparam_high.txt line 3: 18 fields where the header has 19}}

test post_sparam-2.5 {word in place of a number} -body {
    run sparam [folder sp_word [list sparam_high.txt [word $sphigh] sparam_low.txt $splow]]
} -match glob -result {1 {} {post_sparam: *sparam_high.txt line 2: 'oops' is not a finite number}}

test post_sparam-2.6 {absent column} -body {
    run sparam [folder sp_column [list sparam_high.txt $sphigh \
        sparam_low.txt [rename_column $splow S_2_3 S_2_4]]]
} -match glob -result {1 {} {post_sparam: *sparam_low.txt: no column S_2_3}}

test post_sparam-2.7 {unilateral at every point leaves K infinite} -body {
    set header frequency
    foreach name {S_1_1 S_1_2 S_1_3 S_2_1 S_2_2 S_2_3 S_3_1 S_3_2 S_3_3} {
        append header "  $name  $name"
    }
    set rows {}
    foreach frequency {1e8 1e10} {
        lappend rows [list $frequency {0.1 0} {0 0} {0 0} {0.7 0} {0 0} {0 0} {-0.7 0} {0 0} {0 0}]
    }
    set text [sheet $header $rows]
    run sparam [folder sp_unilateral [list sparam_high.txt $text sparam_low.txt $text]]
} -result {1 {} {post_sparam: k_high_min is not a finite number (Inf)}}

# POST_NOISE

proc noisetable {frequencies figures} {
    set rows {}
    foreach frequency $frequencies figure $figures {
        lappend rows [list $frequency [expr {sqrt(4 * 1.380649e-23 * 290 * 50 * (10 ** ($figure / 10.0) - 1))}]]
    }
    sheet "frequency  inoise_spectrum" $rows
}

# 2 + 2 log10(2.5) = 2.79588
test post_noise-1.1 {rising NF, worst at the upper edge} -body {
    run noise [folder nf_rising [list noise_high.txt [noisetable {1e8 1e9 1e10} {1 2 4}]]]
} -match near -result {0 {nf_high_max_db = 2.79588
nf_high_1ghz_db = 2} {}}

# 4 - 2 log10(4) = 2.79588
test post_noise-1.2 {falling NF, worst at the lower edge} -body {
    run noise [folder nf_falling [list noise_high.txt [noisetable {1e8 1e9 1e10} {4 2 1}]]]
} -match near -result {0 {nf_high_max_db = 2.79588
nf_high_1ghz_db = 2} {}}

# 1 GHz halfway in log frequency, 2.5 GHz at 1 + 2 log10(25)/2 = 2.39794
test post_noise-1.3 {1 GHz interpolated between samples} -body {
    run noise [folder nf_sparse [list noise_high.txt [noisetable {1e8 1e10} {1 3}]]]
} -match near -result {0 {nf_high_max_db = 2.39794
nf_high_1ghz_db = 2} {}}

# ngspice noise of a 50 ohm resistor at 27 C referred to its own EMF, taken as the circuit's noise
# beside a noiseless 50 ohm source: NF = 10 log10(1 + 300.15/290)
test post_noise-1.4 {ngspice output of a resistor alone} -body {
    run noise [file join $cases meas_noise_resistor]
} -match near -result {0 {nf_high_max_db = 3.085644
nf_high_1ghz_db = 3.085644} {}}

test post_noise-2.1 {missing file} -body {
    run noise [folder nf_missing {}]
} -match glob -result {1 {} {post_noise: */nf_missing/noise_high.txt: file not found}}

set noise [noisetable {1e8 1e9 1e10} {1 2 4}]

test post_noise-2.2 {header missing} -body {
    run noise [folder nf_noheader [list noise_high.txt [noheader $noise]]]
} -match glob -result {1 {} {post_noise: *noise_high.txt line 1: no header line of vector names}}

test post_noise-2.3 {line cut short} -body {
    run noise [folder nf_cut [list noise_high.txt [cut $noise]]]
} -match glob -result {1 {} {post_noise: *noise_high.txt line 3: 1 fields where the header has 2}}

test post_noise-2.4 {word in place of a number} -body {
    run noise [folder nf_word [list noise_high.txt [word $noise]]]
} -match glob -result {1 {} {post_noise: *noise_high.txt line 2: 'oops' is not a finite number}}

test post_noise-2.5 {absent column} -body {
    run noise [folder nf_column [list noise_high.txt [rename_column $noise inoise_spectrum onoise_spectrum]]]
} -match glob -result {1 {} {post_noise: *noise_high.txt: no column inoise_spectrum}}

test post_noise-2.6 {sweep starts above the band} -body {
    run noise [folder nf_short [list noise_high.txt [noisetable {5e8 1e9 1e10} {1 2 4}]]]
} -result {1 {} {post_noise: 4e+08 Hz lies outside the data (5e+08 to 1e+10 Hz)}}

# POST_BALANCE

proc balancetable {frequencies pairs} {
    set rows {}
    foreach frequency $frequencies pair $pairs {
        lappend rows [list $frequency {*}$pair]
    }
    sheet "frequency  out_p  out_p  out_n  out_n" $rows
}

set balance [balancetable {5e8 1e9 2e9} [list {{1 0} {-1 0}} [list {2 0} [polar 1 -170]] {{1 0} {1 0}}]]

test post_balance-1.1 {row at 1 GHz picked from three} -body {
    run balance [folder bal_good [list balance.txt $balance]]
} -match near -result {0 {amplitude_error_db = 6.0206
phase_error_deg = 10} {}}

test post_balance-1.2 {single row, swapped outputs} -body {
    run balance [folder bal_single [list balance.txt [balancetable {1e9} [list [list [polar 1 -170] {2 0}]]]]]
} -match near -result {0 {amplitude_error_db = 6.0206
phase_error_deg = 10} {}}

test post_balance-1.3 {row printed a hair off 1 GHz} -body {
    run balance [folder bal_hair [list balance.txt [balancetable {1.0000005e9} [list [list [polar 1 5] [polar 1.1 -160]]]]]]
} -match near -result {0 {amplitude_error_db = 0.827854
phase_error_deg = 15} {}}

test post_balance-2.1 {no row at 1 GHz} -body {
    run balance [folder bal_absent [list balance.txt [balancetable {5e8 1.00001e9} {{{1 0} {-1 0}} {{1 0} {-1 0}}}]]]
} -result {1 {} {post_balance: no row at 1e+09 Hz (relative tolerance 1e-06)}}

test post_balance-2.2 {missing file} -body {
    run balance [folder bal_missing {}]
} -match glob -result {1 {} {post_balance: */bal_missing/balance.txt: file not found}}

test post_balance-2.3 {header missing} -body {
    run balance [folder bal_noheader [list balance.txt [noheader $balance]]]
} -match glob -result {1 {} {post_balance: *balance.txt line 1: no header line of vector names}}

test post_balance-2.4 {line cut short} -body {
    run balance [folder bal_cut [list balance.txt [cut $balance]]]
} -match glob -result {1 {} {post_balance: *balance.txt line 3: 4 fields where the header has 5}}

test post_balance-2.5 {word in place of a number} -body {
    run balance [folder bal_word [list balance.txt [word $balance]]]
} -match glob -result {1 {} {post_balance: *balance.txt line 2: 'oops' is not a finite number}}

test post_balance-2.6 {absent column} -body {
    run balance [folder bal_column [list balance.txt [rename_column $balance out_n out_m]]]
} -match glob -result {1 {} {post_balance: *balance.txt: no column out_n}}

# SIGN-OFF FILES

test meas-spec-1.1 {rows of two files, quoted and plain values, comments and other tables skipped} -body {
    set rows [meas::spec_rows [list a.toml "\[\[spec\]\]\nname = \"gain\"\nfigure = \"ac.gain_db\"\nmin = 14 # dB\nunit = \"dB\"\n\[\[bench\]\]\nname = \"ac\"\nmin = 3" \
        b.toml "\[\[spec\]\]\nname = \"nf\"\nfigure = \"noise.nf_db\"\nmax = 4.5\nstretch = true"]]
    list [dict keys $rows] [dict get $rows gain min] [dict get $rows gain max] [dict get $rows gain unit] \
        [dict get $rows nf max] [dict get $rows nf stretch] [dict get $rows nf file] [dict get $rows nf line]
} -result {{gain nf} 14 {} dB 4.5 1 b.toml 1}

test meas-spec-1.2 {a row defined in both files} -body {
    meas::spec_rows [list a.toml "\[\[spec\]\]\nname = \"gain\"\nfigure = \"x\"" b.toml "\n\[\[spec\]\]\nname = \"gain\"\nfigure = \"y\""]
} -returnCodes error -result {b.toml line 2: row gain is defined twice}

test meas-spec-1.3 {a limit that is not a number} -body {
    meas::spec_rows [list a.toml "\[\[spec\]\]\nname = \"gain\"\nfigure = \"x\"\nmin = 1e"]
} -returnCodes error -result {a.toml line 4: min = 1e is not a number}

test meas-values-1.1 {rows by where, with units} -body {
    set values [meas::run_values v.csv "row,where,value,unit,netlist\ngain,ss_hot,14.5,dB,schematic\ngain,tt,16.5,dB,schematic\nk,tt,30,,schematic\n"]
    list [dict get $values gain tt] [dict get $values gain ss_hot] [dict get $values k tt]
} -result {{16.5 dB} {14.5 dB} {30 {}}}

test meas-values-1.2 {a header of another file} -body {
    meas::run_values v.csv "row,value\ngain,1"
} -returnCodes error -result {v.csv: the header is 'row,value', expected row,where,value,unit,netlist}

test meas-values-1.3 {a word in place of a value} -body {
    meas::run_values v.csv "row,where,value,unit,netlist\ngain,tt,oops,dB,schematic"
} -returnCodes error -result {v.csv line 2: 'oops' is not a number}

# SETTLING

test meas-settle-1.1 {edges of a pin that falls and rises, interpolated} -body {
    meas::edges {0 1 2 3 4 5} {1.2 1.2 0 0 1.2 1.2} 0.6
} -result {{1.5 fall} {3.5 rise}}

test meas-settle-1.2 {a level touched at a sample counts once} -body {
    meas::edges {0 1 2} {1 0.5 0} 0.5
} -result {{1.0 fall}}

test meas-settle-1.3 {edges need two samples} -body {
    meas::edges {0} {1} 0.5
} -returnCodes error -result {edges need two or more samples of time and value}

# 0.2 exp(-t) is within 0.01 of 0 after ln(20) = 3.0; the last sample outside is at 2.9.
test meas-settle-2.1 {decay measured from the window's start} -body {
    set times {}
    set values {}
    for {set k 0} {$k <= 100} {incr k} {
        lappend times [expr {$k * 0.1}]
        lappend values [expr {$k < 10 ? 0.0 : 0.2 * exp(-($k - 10) * 0.1)}]
    }
    format %.3f [meas::settle $times $values 0.0 0.01 1.0 10.0]
} -result 2.900

test meas-settle-2.2 {a value that never leaves settles at once} -body {
    meas::settle {0 1 2 3} {0.5 0.501 0.499 0.5} 0.5 0.01 0 3
} -result 0

test meas-settle-2.3 {still outside at the window's end} -body {
    meas::settle {0 1 2 3} {0.5 0.7 0.6 0.55} 0.5 0.01 0 3
} -returnCodes error -result {not within 0.01 of 0.5 by 3}

test meas-settle-2.4 {empty window} -body {
    meas::settle {0 1 2 3} {0 0 0 0} 0 0.01 2 2
} -returnCodes error -result {settling window 2 to 2 is empty}

# POST_FUNCTION

# Pin falls at 10 ns and rises at 60 ns; each output steps away by 0.2 V and decays with 10 ns.
proc settletable {tau_n {flat 0}} {
    set lines [list " time v(hi_gain) v(out_p) v(out_n)"]
    for {set k 0} {$k <= 1000} {incr k} {
        set time [expr {$k * 0.1e-9}]
        set pin [expr {$flat || $time < 10e-9 || $time >= 60e-9 ? 1.2 : 0.0}]
        set p 0.4
        set n 0.4
        if {$time >= 10e-9 && $time < 60e-9} {
            set p [expr {0.4 + 0.2 * exp(-($time - 10e-9) / 10e-9)}]
            set n [expr {0.4 + 0.2 * exp(-($time - 10e-9) / $tau_n)}]
        } elseif {$time >= 60e-9} {
            set p [expr {0.4 - 0.2 * exp(-($time - 60e-9) / 10e-9)}]
            set n $p
        }
        lappend lines [format " %.6e %.6e %.6e %.6e" $time $pin $p $n]
    }
    return "[join $lines \n]\n"
}

# 10 ns ln(40) = 36.9 ns to within 5 mV; the last sample outside lies 0.1 ns before.
test post_function-1.1 {both edges timed on the slower output} -body {
    run function [folder fn_settle [list settle.txt [settletable 10e-9]]]
} -match regexp -result {^0 {range_settle_fall_ns = 36\.[89]\d*
range_settle_rise_ns = 36\.[89]\d*} {}$}

test post_function-1.2 {an output that has not settled before the next edge} -body {
    run function [folder fn_slow [list settle.txt [settletable 30e-9]]]
} -match glob -result {1 {} {post_function: v(out_n) after the fall at 9.95 ns: not within 5e-3 of 4.000000e-01 by 5.995e-8}}

test post_function-1.3 {no range edge} -body {
    run function [folder fn_flat [list settle.txt [settletable 10e-9 1]]]
} -match glob -result {1 {} {post_function: settle.txt: range pin edges are '', expected one fall and then one rise}}

test post_function-1.4 {missing file} -body {
    run function [folder fn_missing {}]
} -match glob -result {1 {} {post_function: */fn_missing/settle.txt: file not found}}

# CLEAN UP
file delete -force $scratch
cleanupTests
