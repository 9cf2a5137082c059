package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root meas]
package require lombal_fit

set cases [file join $root tests cases]
set base [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}]
set scratch [file join $base lombal_fit_test_[pid]]
file delete -force $scratch
file mkdir $scratch

set pi [expr {acos(-1.0)}]

# HELPERS

# Numbers within a relative tolerance (absolute where zero is expected)
# and every other word exact.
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
customMatch near12 {near 1e-12}
customMatch near9 {near 1e-9}
customMatch near6 {near 1e-6}

proc write {name text} {
    set path [file join $::scratch $name]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
    return $path
}

proc degrees {value} {
    lassign $value re im
    list [expr {hypot($re, $im)}] [expr {atan2($im, $re) * 180.0 / $::pi}]
}

# Samples of an expression in t, from 0 with a fixed step
proc record {count step expression} {
    set times {}
    set values {}
    for {set index 0} {$index < $count} {incr index} {
        set t [expr {$index * $step}]
        lappend times $t
        lappend values [expr $expression]
    }
    list $times $values
}

# SERIES

set series [file join $cases fit_series.txt]
set good [split [string trim [read [set channel [open $series r]]]] \n]
close $channel

proc variant {name row column word} {
    set lines $::good
    set fields [regexp -all -inline {\S+} [lindex $lines $row]]
    lset fields $column $word
    lset lines $row " [join $fields "  "]"
    write $name [join $lines \n]
}

test series-1.1 {columns asked for, in any order} -body {
    fit::series $series {v(out_n) v(in)}
} -match near12 -result {time {0.00000000e+00 2.50000000e-11 5.00000000e-11 7.50000000e-11 1.00000000e-10 1.25000000e-10}
    v(out_n) {-1.20000000e-01 -4.53553391e-01 -5.90000000e-01 -4.53553391e-01 -1.20000000e-01 2.13553391e-01}
    v(in) {0.00000000e+00 7.07106781e-03 1.00000000e-02 7.07106781e-03 6.12323400e-19 -7.07106781e-03}}

test series-1.2 {time alone} -body {
    dict keys [fit::series $series {}]
} -result time

# 1/3 ns printed to 12 digits stays within 1e-6 of the step
test series-1.3 {step that is not a round decimal} -body {
    set text " time  v(a)\n"
    for {set index 0} {$index < 50} {incr index} {
        append text [format " %.12e  %.12e\n" [expr {$index / 3e9}] [expr {$index * 0.1}]]
    }
    llength [dict get [fit::series [write series_third.txt $text] {v(a)}] v(a)]
} -result 50

test series-2.1 {missing file} -body {
    fit::series [file join $scratch nothing.txt] {v(in)}
} -returnCodes error -match glob -result {*/nothing.txt: file not found}

test series-2.2 {empty file} -body {
    fit::series [write series_empty.txt "\n  \n"] {v(in)}
} -returnCodes error -match glob -result {*series_empty.txt: file is empty}

test series-2.3 {no header} -body {
    fit::series [write series_noheader.txt [join [lrange $good 1 end] \n]] {v(in)}
} -returnCodes error -match glob -result {*series_noheader.txt line 1: no header line of vector names}

test series-2.4 {first column not time} -body {
    fit::series [variant series_frequency.txt 0 0 frequency] {v(in)}
} -returnCodes error -match glob -result {*series_frequency.txt: first column is 'frequency', expected time}

test series-2.5 {missing column} -body {
    fit::series $series {v(in) v(out)}
} -returnCodes error -match glob -result {*fit_series.txt: no column v(out)}

test series-2.6 {row cut short} -body {
    set lines $good
    lset lines 3 [join [lrange [lindex $lines 3] 0 end-1]]
    fit::series [write series_cut.txt [join $lines \n]] {v(in)}
} -returnCodes error -match glob -result {*series_cut.txt line 4: 3 fields where the header has 4}

test series-2.7 {garbled word} -body {
    fit::series [file join $cases fit_series_garbled.txt] {v(in)}
} -returnCodes error -match glob -result {*fit_series_garbled.txt line 4: '5.9000O000e-01' is not a finite number}

test series-2.8 {nan in a column not asked for} -body {
    fit::series [variant series_nan.txt 2 3 nan] {v(in)}
} -returnCodes error -match glob -result {*series_nan.txt line 3: 'nan' is not a finite number}

test series-2.9 {inf, hex and overflow} -body {
    lmap word {inf -Inf 0x10 1e999} {
        catch {fit::series [variant series_word.txt 5 1 $word] {v(in)}} message
        lindex [split $message :] end
    }
} -result {{ 'inf' is not a finite number} { '-Inf' is not a finite number} { '0x10' is not a finite number} { '1e999' is not a finite number}}

test series-2.10 {time going back} -body {
    fit::series [variant series_back.txt 3 0 2.0e-11] {v(in)}
} -returnCodes error -match glob -result {*series_back.txt line 4: time 2.0e-11 does not increase on 2.50000000e-11}

test series-2.11 {time not uniform} -body {
    fit::series [variant series_uneven.txt 3 0 5.0001e-11] {v(in)}
} -returnCodes error -match glob -result {*series_uneven.txt line 4: time step * differs from the mean step *}

test series-2.12 {header without rows} -body {
    fit::series [write series_bare.txt [lindex $good 0]] {v(in)}
} -returnCodes error -match glob -result {*series_bare.txt: header but no data rows}

# TONE

# 2.4 GHz at 20 samples a period, window of 12 periods from 1 ns in a
# record of 400 samples
set step [expr {1.0 / 48e9}]
set period [expr {1.0 / 2.4e9}]
lassign [record 400 $step {0.3 * cos(2 * $::pi * 2.4e9 * $t + 40 * $::pi / 180)}] times cosine

test tone-1.1 {amplitude and leading phase of a cosine} -body {
    degrees [fit::tone $times $cosine 2.4e9 1e-9 [expr {12 * $period}]]
} -match near6 -result {0.3 40}

test tone-1.2 {sine lags the cosine by 90 degrees} -body {
    set sine [lindex [record 400 $step {0.3 * sin(2 * $::pi * 2.4e9 * $t)}] 1]
    degrees [fit::tone $times $sine 2.4e9 0 [expr {12 * $period}]]
} -match near6 -result {0.3 -90}

test tone-1.3 {mean and second harmonic kept apart} -body {
    set wave {0.7 + 0.3 * cos(2 * $::pi * 2.4e9 * $t) - 0.05 * sin(4 * $::pi * 2.4e9 * $t)}
    set mixed [lindex [record 400 $step $wave] 1]
    list [fit::tone $times $mixed 0 0 [expr {12 * $period}]] \
        [fit::tone $times $mixed 2.4e9 0 [expr {12 * $period}]] \
        [degrees [fit::tone $times $mixed 4.8e9 0 [expr {12 * $period}]]]
} -match near9 -result {{0.7 0} {0.3 0} {0.05 90}}

test tone-2.1 {window of 12.5 periods} -body {
    fit::tone $times $cosine 2.4e9 1e-9 [expr {12.5 * $period}]
} -returnCodes error -match glob -result {window of * s holds 12.5 periods of 2.4e+09 Hz, not a whole number}

test tone-2.2 {window past the end of the record} -body {
    fit::tone $times $cosine 2.4e9 4e-9 [expr {12 * $period}]
} -returnCodes error -match glob -result {window 4e-09 to 9e-09 s lies outside the record (0 to 8.3125e-09 s)}

test tone-2.3 {window of fewer than 8 samples} -body {
    fit::tone $times $cosine 9.6e9 0 [expr {$period / 4}]
} -returnCodes error -result {window holds 5 samples, at least 8 are needed}

test tone-2.4 {window not a whole number of steps} -body {
    fit::tone $times $cosine 7e8 0 [expr {1.0 / 7e8}]
} -returnCodes error -result {window of 1.42857e-09 s is 68.5714 sample steps, not a whole number}

test tone-2.5 {time and value lists of different length} -body {
    fit::tone $times [lrange $cosine 1 end] 2.4e9 0 [expr {12 * $period}]
} -returnCodes error -result {tone needs equal time and value lists (400 and 399)}

test tone-2.6 {nan among the values} -body {
    fit::tone $times [lreplace $cosine 10 10 nan] 2.4e9 0 [expr {12 * $period}]
} -returnCodes error -result {tone value: 'nan' is not a finite number}

test tone-2.7 {uneven sampling} -body {
    fit::tone [lreplace $times 100 100 [expr {100.5 * $step}]] $cosine 2.4e9 0 [expr {12 * $period}]
} -returnCodes error -match glob -result {sampling is not uniform at sample 100 *}

# TWO TONES

# A = 0.01 at 2.40 and 2.41 GHz, 20 GHz sampling, 100 ns window from 10 ns
set amplitude 0.01
set input {$::amplitude * (cos(2 * $::pi * 2.40e9 * $t) + cos(2 * $::pi * 2.41e9 * $t))}
lassign [record 2200 5e-11 [string map [list X $input] {5 * (X) - 40 * (X) ** 3}]] times cubic
lassign [record 2200 5e-11 [string map [list X $input] {5 * (X) + 3 * (X) ** 2}]] times square
set third [fit::twotone $times $cubic 2.40e9 2.41e9 1e-8 1e-7]
set second [fit::twotone $times $square 2.40e9 2.41e9 1e-8 1e-7]

# low and high 3/4 |a3| A^3 = 3e-5, fundamental |a1 A + 9/4 a3 A^3| = 0.04991
test twotone-1.1 {third-order products} -body {
    lmap name {low high f1 f2} {dict get $third $name}
} -match near6 -result {3e-5 3e-5 0.04991 0.04991}

test twotone-1.2 {no second-order products from a cubic} -body {
    expr {max([dict get $third difference], [dict get $third sum]) < 1e-12}
} -result 1

# difference and sum a2 A^2 = 3e-4, fundamental a1 A
test twotone-1.3 {second-order products} -body {
    concat [lmap name {difference sum f1 f2} {dict get $second $name}] \
        [expr {max([dict get $second low], [dict get $second high]) < 1e-12}]
} -match near6 -result {3e-4 3e-4 0.05 0.05 1}

# Each product at its own level and phase, next to the sum-frequency
# products 2f1+f2 and 2f2+f1, the second harmonic and a DC offset
test twotone-1.4 {every product read at its own frequency} -body {
    set terms {
        0.1 2.40e9 10  0.2 2.41e9 -20  0.03 2.39e9 30  0.04 2.42e9 -40
        0.05 0.01e9 50  0.06 4.81e9 -60  0.5 7.22e9 70  0.7 7.21e9 80
        0.8 4.80e9 90
    }
    set expression 0.9
    foreach {size frequency phase} $terms {
        append expression " + $size * cos(2 * \$::pi * $frequency * \$t + $phase * \$::pi / 180)"
    }
    set products [lindex [record 2200 5e-11 $expression] 1]
    set result [fit::twotone $times $products 2.40e9 2.41e9 1e-8 1e-7]
    lmap name {f1 f2 low high difference sum} {dict get $result $name}
} -match near9 -result {0.1 0.2 0.03 0.04 0.05 0.06}

test twotone-2.1 {tones out of order} -body {
    fit::twotone $times $cubic 2.41e9 2.40e9 1e-8 1e-7
} -returnCodes error -result {twotone needs 0 < f1 < f2 (f1 2.41e9 Hz, f2 2.40e9 Hz)}

test twotone-2.2 {window holding whole periods of f1 only} -body {
    fit::twotone $times $cubic 2.40e9 2.41e9 1e-8 [expr {5 / 2.40e9}]
} -returnCodes error -match glob -result {window of * s holds 5.02083 periods of 2.41e+09 Hz, not a whole number}

test twotone-2.3 {product on DC} -body {
    fit::twotone $times $cubic 1e9 2e9 1e-8 1e-7
} -returnCodes error -result {the product 2*f1-f2 falls on DC}

# INTERCEPT

test intercept-1.1 {third and second order} -body {
    list [fit::intercept -30 1 0.001 3] [fit::intercept -30 1 0.001 2]
} -match near12 -result {0 30}

# The tone amplitude A = 0.01 into 50 ohm is -30 dBm. The fitted IIP3 sits
# 0.0078 dB below the textbook sqrt(4 a1 / 3 |a3|) because the fundamental
# is compressed by 9/4 a3 A^3, while IIP2 is exactly a1/a2.
test intercept-1.2 {intercepts of the two-tone results} -body {
    set iip3 [fit::intercept -30 [dict get $third f1] [dict get $third low] 3]
    set iip2 [fit::intercept -30 [dict get $second f1] [dict get $second difference] 2]
    set textbook [expr {10 * log10(4.0 / 3 * 5 / 40 / 100 / 1e-3)}]
    list $iip3 [expr {abs($iip3 - $textbook) < 0.01}] $iip2
} -match near6 -result {2.21066315 1 14.4369750}

test intercept-2.1 {zero product} -body {
    fit::intercept -30 1 0 3
} -returnCodes error -result {intercept needs positive amplitudes (fundamental 1, product 0)}

test intercept-2.2 {negative fundamental} -body {
    fit::intercept -30 -1 0.001 3
} -returnCodes error -match glob -result {intercept needs positive amplitudes*}

test intercept-2.3 {fourth order} -body {
    fit::intercept -30 1 0.001 4
} -returnCodes error -result {intercept order must be 2 or 3, not 4}

test intercept-2.4 {nan input level} -body {
    fit::intercept nan 1 0.001 3
} -returnCodes error -result {intercept: 'nan' is not a finite number}

# POLYFIT

set xs {1e-4 3e-4 1e-3 3e-3 1e-2 3e-2 1e-1}

test polyfit-1.1 {cubic without a square term} -body {
    fit::polyfit $xs [lmap x $xs {expr {0.5 - 2 * $x + 0.25 * $x ** 3}}] {0 1 3}
} -match near9 -result {0.5 -2 0.25}

test polyfit-1.2 {coefficients follow the order of the powers} -body {
    fit::polyfit $xs [lmap x $xs {expr {0.5 - 2 * $x + 0.25 * $x ** 3}}] {3 0 1}
} -match near9 -result {0.25 0.5 -2}

test polyfit-1.3 {negative x, odd powers and y of both signs} -body {
    set points {-0.1 -0.06 -0.02 -1e-3 2e-3 0.03 0.08}
    list [fit::polyfit $points [lmap x $points {expr {0.5 - 2 * $x + 0.25 * $x ** 3}}] {0 1 3}] \
        [fit::polyfit $points [lmap x $points {expr {3 * $x - 70 * $x ** 3}}] {1 3}]
} -match near9 -result {{0.5 -2 0.25} {3 -70}}

# Line through (0,0) (1,1) (2,1) is 1/6 + x/2
test polyfit-1.4 {true least squares, points in either order} -body {
    list [fit::polyfit {0 1 2} {0 1 1} {0 1}] [fit::polyfit {2 1 0} {1 1 0} {0 1}]
} -match near12 -result {{0.16666666666666667 0.5} {0.16666666666666667 0.5}}

test polyfit-2.1 {lists of different length} -body {
    fit::polyfit {1 2 3} {1 2} {0 1}
} -returnCodes error -result {polyfit needs equal x and y lists (3 and 2)}

test polyfit-2.2 {fewer points than unknowns} -body {
    fit::polyfit {1 2} {1 2} {0 1 2}
} -returnCodes error -result {polyfit has 2 points for 3 unknowns}

test polyfit-2.3 {inf among the y values} -body {
    fit::polyfit {1 2 3} {1 Inf 3} {0 1}
} -returnCodes error -result {polyfit y: 'Inf' is not a finite number}

test polyfit-2.4 {repeated power} -body {
    fit::polyfit {1 2 3} {1 2 3} {1 0 1}
} -returnCodes error -result {polyfit powers repeat (1 0 1)}

test polyfit-2.5 {negative power} -body {
    fit::polyfit {1 2 3} {1 2 3} {0 -1}
} -returnCodes error -result {polyfit power '-1' is not a non-negative integer}

test polyfit-2.6 {every x equal} -body {
    fit::polyfit {0.01 0.01 0.01} {1 2 3} {0 1}
} -returnCodes error -result {polyfit system is singular or rank-deficient (powers 0 1)}

test polyfit-2.7 {every x zero} -body {
    fit::polyfit {0 0 0} {1 2 3} {1}
} -returnCodes error -result {polyfit system is singular (column x^1 is zero)}

# LEAST SQUARES

test lstsq-1.1 {overdetermined system} -body {
    fit::lstsq {{1 0} {0 1} {1 1}} {1 2 4}
} -match near12 -result {1.3333333333333333 2.3333333333333333}

test lstsq-1.2 {columns six decades apart} -body {
    fit::lstsq {{1 1e6} {1 2e6} {1 3e6} {1 4e6}} {2.5 4.5 6.5 8.5}
} -match near9 -result {0.5 2e-6}

test lstsq-2.1 {zero column} -body {
    list [catch {fit::lstsq {{1 0} {2 0} {3 0}} {1 2 3}} message options] $message \
        [dict get $options -errorcode]
} -result {1 {lstsq system is singular (column 1 is zero)} {FIT ZERO 1}}

test lstsq-2.2 {dependent columns} -body {
    list [catch {fit::lstsq {{1 2} {2 4} {3 6}} {1 2 3}} message options] $message \
        [dict get $options -errorcode]
} -result {1 {lstsq system is singular or rank-deficient} {FIT RANK}}

test lstsq-2.3 {rows of different length} -body {
    fit::lstsq {{1 2} {3} {4 5}} {1 2 3}
} -returnCodes error -result {lstsq rows differ in length (2 and 1)}

test lstsq-2.4 {fewer rows than unknowns} -body {
    fit::lstsq {{1 2 3} {4 5 6}} {1 2}
} -returnCodes error -result {lstsq has 2 rows for 3 unknowns}

test lstsq-2.5 {right-hand side too short} -body {
    fit::lstsq {{1 0} {0 1} {1 1}} {1 2}
} -returnCodes error -result {lstsq needs one right-hand side per row (3 rows, 2 values)}

# EVALUATE

test evaluate-1.1 {one pole at its corner lags by 45 degrees} -body {
    set value [fit::evaluate {1} {1 1} 1e9]
    list $value [expr {[lindex $value 1] < 0}]
} -match near12 -result {{0.5 -0.5} 1}

test evaluate-1.2 {coefficients in ascending powers} -body {
    list [fit::evaluate {1} {1 2} 1e9] [fit::evaluate {1} {2 1} 1e9]
} -match near12 -result {{0.2 -0.4} {0.4 -0.2}}

test evaluate-1.3 {scale and DC} -body {
    list [fit::evaluate {1} {1 1} 2e9 2e9] [fit::evaluate {-3 5 7} {2 1 4} 0]
} -match near12 -result {{0.5 -0.5} {-1.5 0}}

test evaluate-2.1 {no numerator} -body {
    fit::evaluate {} {1 1} 1e9
} -returnCodes error -result {evaluate needs numerator and denominator coefficients}

test evaluate-2.2 {nan coefficient} -body {
    fit::evaluate {1} {1 nan} 1e9
} -returnCodes error -result {evaluate: 'nan' is not a finite number}

test evaluate-2.3 {zero scale} -body {
    fit::evaluate {1} {1 1} 1e9 0
} -returnCodes error -result {evaluate scale must be positive, not 0}

test evaluate-2.4 {on a pole} -body {
    fit::evaluate {1} {1 0 1} 1e9
} -returnCodes error -result {evaluate denominator is zero at 1e9 Hz}

# HURWITZ

proc product {args} {
    set result {1.0}
    foreach factor $args {
        set sum [lrepeat [expr {[llength $result] + [llength $factor] - 1}] 0.0]
        set i 0
        foreach a $result {
            set j $i
            foreach b $factor {
                lset sum $j [expr {[lindex $sum $j] + $a * $b}]
                incr j
            }
            incr i
        }
        set result $sum
    }
    return $result
}

test hurwitz-1.1 {first and second order} -body {
    lmap polynomial {{1 1} {1 -1} {-1 -1} {1 2 1} {1 -2 1} {1 0 1}} {fit::hurwitz $polynomial}
} -result {1 0 1 1 0 0}

# 1 + s + s^2 + 2 s^3 has every coefficient positive and a right-half-plane pair
test hurwitz-1.2 {third order} -body {
    lmap polynomial {{1 2 3 4} {4 3 2 1} {1 1 1 1} {1 1 1 2} {2 1 1 1}} {fit::hurwitz $polynomial}
} -result {1 1 0 0 0}

test hurwitz-1.3 {fourth order} -body {
    set stable [product {1 1} {1 0.5} {1 0.2 1}]
    set unstable [product {1 1} {1 0.5} {1 -0.2 1}]
    list [fit::hurwitz $stable] [fit::hurwitz [lreverse $stable]] [fit::hurwitz $unstable] \
        [fit::hurwitz [lreverse $unstable]] [fit::hurwitz {1 2.724 1.379 0.259 0.0382}]
} -result {1 1 0 0 1}

# Reversal keeps every root in its half plane, so only a zero at one end
# shows the order. {0 1 1} is s + s^2 with a root at the origin, while
# {1 1 0} is 1 + s + 0 s^2 with a zero leading coefficient.
test hurwitz-1.4 {coefficients in ascending powers} -body {
    list [fit::hurwitz {0 1 1}] [catch {fit::hurwitz {1 1 0}} message] $message
} -result {0 1 {hurwitz leading coefficient (s^2) is zero}}

test hurwitz-2.1 {empty list} -body {
    fit::hurwitz {}
} -returnCodes error -result {hurwitz needs at least one coefficient}

test hurwitz-2.2 {inf and hex coefficients} -body {
    lmap word {Inf 0x10} {
        catch {fit::hurwitz [list 1 $word 1]} message
        set message
    }
} -result {{hurwitz: 'Inf' is not a finite number} {hurwitz: '0x10' is not a finite number}}

# RATIONAL FIT

# 40 log-spaced points from 0.2 to 5 GHz
set freqs {}
for {set index 0} {$index < 40} {incr index} {
    lappend freqs [expr {0.2e9 * 25.0 ** ($index / 39.0)}]
}
set numerator {3.76 5.74 -0.0924 0.0105}
set denominator {1 2.724 1.379 0.259 0.0382}
set exact [lmap f $freqs {fit::evaluate $numerator $denominator $f}]

# Gain -3.9 through a section at 4.1 GHz with Q 0.62, a shelf from a zero
# at 1.5 GHz to a pole at 3 GHz and a delay of 25 ps
proc branch {f} {
    set x [expr {$f / 1e9}]
    set section [meas::divide {-3.9 0} [list [expr {1 - ($x / 4.1) ** 2}] [expr {$x / 4.1 / 0.62}]]]
    set shelf [meas::divide [list 1 [expr {$x / 1.5}]] [list 1 [expr {$x / 3.0}]]]
    set angle [expr {-2 * $::pi * $f * 25e-12}]
    meas::multiply [meas::multiply $section $shelf] [list [expr {cos($angle)}] [expr {sin($angle)}]]
}
set delayed [lmap f $freqs {branch $f}]

test rational-1.1 {known coefficients recovered} -body {
    set result [fit::rational $freqs $exact 3 4]
    list [dict get $result numerator] [dict get $result denominator] \
        [expr {[dict get $result residual] < 1e-12}]
} -match near6 -result {{3.76 5.74 -0.0924 0.0105} {1 2.724 1.379 0.259 0.0382} 1}

test rational-1.2 {negative gain keeps its sign} -body {
    set values [lmap f $freqs {fit::evaluate {-3.9 -1.2 0.3 0.01} $denominator $f}]
    set result [fit::rational $freqs $values 3 4]
    concat [dict get $result numerator] [dict get $result denominator]
} -match near6 -result {-3.9 -1.2 0.3 0.01 1 2.724 1.379 0.259 0.0382}

# Coefficient k scales by 2^k when s is taken in units of 2 GHz
test rational-1.3 {scale} -body {
    set result [fit::rational $freqs $exact 3 4 -scale 2e9]
    concat [dict get $result numerator] [dict get $result denominator]
} -match near6 -result {3.76 11.48 -0.3696 0.084 1 5.448 5.516 2.072 0.6112}

test rational-1.4 {five points for eight unknowns} -body {
    set five {0.3e9 0.8e9 1.5e9 2.7e9 4.6e9}
    set result [fit::rational $five [lmap f $five {fit::evaluate $numerator $denominator $f}] 3 4]
    concat [dict get $result numerator] [dict get $result denominator]
} -match near6 -result {3.76 5.74 -0.0924 0.0105 1 2.724 1.379 0.259 0.0382}

# A section alone misses the delayed branch by several percent, degree 3
# over 4 follows it. The residual must be the rms of |H/d - 1|.
test rational-1.5 {delayed branch with a shelf} -body {
    set section [fit::rational $freqs $delayed 0 2]
    set result [fit::rational $freqs $delayed 3 4]
    set sum 0.0
    foreach f $freqs value $delayed {
        set model [fit::evaluate [dict get $result numerator] [dict get $result denominator] $f]
        lassign [meas::divide $model $value] re im
        set sum [expr {$sum + ($re - 1) ** 2 + $im ** 2}]
    }
    set residual [dict get $result residual]
    list [expr {[dict get $section residual] > 0.05}] [expr {$residual < 1e-4}] \
        [expr {sqrt($sum / 40) / $residual}] [expr {[dict get $result iterations] > 2}]
} -match near9 -result {1 1 1 1}

test rational-2.1 {iteration limit reached} -body {
    fit::rational $freqs $delayed 3 4 -iterations 1
} -returnCodes error -match glob -result {rational fit did not converge in 1 iterations*}

test rational-2.2 {right-half-plane poles} -body {
    fit::rational $freqs [lmap f $freqs {fit::evaluate {2} {1 -0.5 0.3} $f}] 0 2
} -returnCodes error -match glob -result {rational fit is unstable: denominator *}

# The spare pole and zero of a fit above the order of the data cancel
# anywhere, so the system has no single solution.
test rational-2.3 {data of lower order than the fit} -body {
    fit::rational $freqs [lmap f $freqs {fit::evaluate {1} {1 1} $f}] 3 4
} -returnCodes error -result {rational system is singular or rank-deficient at iteration 1}

test rational-2.4 {every point at one frequency} -body {
    fit::rational [lrepeat 10 1e9] [lrepeat 10 {1 -1}] 1 2
} -returnCodes error -result {rational system is singular or rank-deficient at iteration 1}

test rational-2.5 {lists of different length} -body {
    fit::rational [lrange $freqs 1 end] $exact 3 4
} -returnCodes error -result {rational needs equal frequency and value lists (39 and 40)}

test rational-2.6 {four points for eight unknowns} -body {
    fit::rational [lrange $freqs 0 3] [lrange $exact 0 3] 3 4
} -returnCodes error -result {rational fit of degree 3 over 4 needs at least 5 points, not 4}

test rational-2.7 {nan and inf} -body {
    list [catch {fit::rational {1e9 2e9 3e9} {{1 0} {nan 0} {1 0}} 0 1} message] $message \
        [catch {fit::rational {1e9 Inf 3e9} {{1 0} {1 0} {1 0}} 0 1} message] $message
} -result {1 {rational value: 'nan' is not a finite number} 1 {rational frequency: 'Inf' is not a finite number}}

test rational-2.8 {zero and negative frequency} -body {
    lmap f {0 -1e9} {
        catch {fit::rational [list $f 2e9 3e9] {{1 0} {1 0} {1 0}} 0 1} message
        set message
    }
} -result {{rational frequency 0 is not positive} {rational frequency -1e9 is not positive}}

test rational-2.9 {zero value} -body {
    fit::rational {1e9 2e9 3e9} {{1 0} {0 0} {1 0}} 0 1
} -returnCodes error -result {rational value at 2e9 Hz is zero}

test rational-2.10 {value that is not a complex pair} -body {
    fit::rational {1e9 2e9 3e9} {{1 0} 1 {1 0}} 0 1
} -returnCodes error -result {rational value '1' is not a complex pair}

test rational-2.11 {degrees} -body {
    lmap degrees {{-1 2} {2 0} {2 x}} {
        catch {fit::rational $freqs $exact {*}$degrees} message
        set message
    }
} -result {{rational numerator degree must be a non-negative integer, not '-1'} {rational denominator degree must be at least 1, not 0} {rational denominator degree must be a non-negative integer, not 'x'}}

test rational-2.12 {option values} -body {
    lmap option {{-iterations 2s} {-iterations 0} {-scale 0} {-tolerance nan}} {
        catch {fit::rational $freqs $exact 3 4 {*}$option} message
        set message
    }
} -result {{rational -iterations must be a positive count, not '2s'} {rational -iterations must be a positive count, not '0'} {rational -scale must be a positive number, not '0'} {rational -tolerance must be a positive number, not 'nan'}}

test rational-2.13 {unknown option} -body {
    fit::rational $freqs $exact 3 4 -f0 1e9
} -returnCodes error -result {unknown rational option -f0, expected one of -scale, -iterations, -tolerance}

# CLEAN UP
file delete -force $scratch
cleanupTests
