package require Tcl 8.6
package require lombal_meas
package provide lombal_fit 1.0

namespace eval fit {
    variable pi [expr {acos(-1.0)}]
}

# CHECKS

# Raises message unless condition, an expression in the caller, holds
proc fit::check {condition message} {
    if {![uplevel 1 [list expr $condition]]} {
        error $message
    }
}

proc fit::numbers {what values} {
    foreach value $values {
        if {![meas::finite $value]} {
            error "$what: '$value' is not a finite number"
        }
    }
}

proc fit::whole {length frequency} {
    set periods [expr {$length * $frequency}]
    check {abs($periods - round($periods)) <= 1e-6} [format \
        "window of %g s holds %.6g periods of %g Hz, not a whole number" $length $periods $frequency]
}

# TRANSIENT RECORDS

# The time column is checked to 1e-6 of the step. ngspice prints 9 digits
# unless numdgt is raised, which is too few for long records whose step
# is not a round decimal.
proc fit::series {path names} {
    check {[file isfile $path]} "$path: file not found"
    set channel [open $path r]
    set text [read $channel]
    close $channel

    set lines {}
    set number 0
    foreach line [split $text \n] {
        incr number
        if {[string trim $line] ne ""} {
            lappend lines $number [regexp -all -inline {\S+} $line]
        }
    }
    check {[llength $lines]} "$path: file is empty"

    # header
    lassign $lines number header
    set first [lindex $header 0]
    check {![meas::finite $first]} "$path line $number: no header line of vector names"
    check {$first eq "time"} "$path: first column is '$first', expected time"
    set wanted [dict create time 0]
    foreach name $names {
        set index [lsearch -exact $header $name]
        check {$index >= 0} "$path: no column $name"
        dict set wanted $name $index
    }

    # rows
    set width [llength $header]
    set result [dict map {name index} $wanted {list}]
    foreach {number row} [lrange $lines 2 end] {
        check {[llength $row] == $width} \
            "$path line $number: [llength $row] fields where the header has $width"
        foreach word $row {
            if {![meas::finite $word]} {
                error "$path line $number: '$word' is not a finite number"
            }
        }
        dict for {name index} $wanted {
            dict lappend result $name [lindex $row $index]
        }
    }
    set times [dict get $result time]
    check {[llength $times]} "$path: header but no data rows"

    # time axis
    set step [expr {([lindex $times end] - [lindex $times 0]) / max(1, [llength $times] - 1)}]
    set index 0
    foreach {number row} [lrange $lines 4 end] {
        set previous [lindex $times $index]
        set time [lindex $times [incr index]]
        if {$time <= $previous} {
            error "$path line $number: time $time does not increase on $previous"
        }
        if {abs($time - $previous - $step) > 1e-6 * $step} {
            error "$path line $number: time step [expr {$time - $previous}] differs from the mean step $step"
        }
    }
    return $result
}

# SPECTRUM

proc fit::tone {times values frequency from length} {
    variable pi
    set count [llength $times]
    check {$count == [llength $values]} \
        "tone needs equal time and value lists ($count and [llength $values])"
    check {$count >= 8} "tone needs at least 8 samples, not $count"
    numbers "tone" [list $frequency $from $length]
    numbers "tone time" $times
    numbers "tone value" $values
    check {$frequency >= 0 && $length > 0} \
        "tone needs a non-negative frequency and a positive window length"

    # uniform sampling
    set start [lindex $times 0]
    set step [expr {([lindex $times end] - $start) / ($count - 1)}]
    check {$step > 0} "tone needs increasing times"
    for {set index 1} {$index < $count} {incr index} {
        set gap [expr {[lindex $times $index] - [lindex $times $index-1]}]
        if {abs($gap - $step) > 1e-6 * $step} {
            error "sampling is not uniform at sample $index (step $gap, mean $step)"
        }
    }

    # window
    if {$frequency > 0} {
        whole $length $frequency
    }
    # The window must also be a whole number of steps, otherwise the sum
    # does not span whole periods and the result is biased.
    set steps [expr {$length / $step}]
    check {abs($steps - round($steps)) <= 1e-6 * max(1.0, $steps)} \
        [format "window of %g s is %.6g sample steps, not a whole number" $length $steps]
    set steps [expr {int(round($steps))}]
    set first [expr {int(ceil(($from - $start) / $step - 1e-6))}]
    set last [expr {$first + $steps - 1}]
    check {$first >= 0 && $last < $count} [format "window %g to %g s lies outside the record\
        (%g to %g s)" $from [expr {$from + $length}] $start [lindex $times end]]
    check {$steps >= 8} "window holds $steps samples, at least 8 are needed"

    set real 0.0
    set imaginary 0.0
    foreach time [lrange $times $first $last] value [lrange $values $first $last] {
        set angle [expr {2.0 * $pi * $frequency * $time}]
        set real [expr {$real + $value * cos($angle)}]
        set imaginary [expr {$imaginary - $value * sin($angle)}]
    }
    if {$frequency == 0} {
        return [list [expr {$real / $steps}] 0]
    }
    list [expr {2.0 * $real / $steps}] [expr {2.0 * $imaginary / $steps}]
}

proc fit::twotone {times values f1 f2 from length} {
    numbers "twotone" [list $f1 $f2 $length]
    check {0 < $f1 && $f1 < $f2} "twotone needs 0 < f1 < f2 (f1 $f1 Hz, f2 $f2 Hz)"
    whole $length $f1
    whole $length $f2
    check {2 * $f1 != $f2} "the product 2*f1-f2 falls on DC"

    set result [dict create]
    foreach {name frequency} [list f1 $f1 f2 $f2 low [expr {abs(2 * $f1 - $f2)}] \
            high [expr {2 * $f2 - $f1}] difference [expr {$f2 - $f1}] sum [expr {$f1 + $f2}]] {
        dict set result $name [meas::magnitude [tone $times $values $frequency $from $length]]
    }
    return $result
}

proc fit::intercept {input_dbm fundamental product order} {
    numbers "intercept" [list $input_dbm $fundamental $product $order]
    check {$fundamental > 0 && $product > 0} \
        "intercept needs positive amplitudes (fundamental $fundamental, product $product)"
    check {$order in {2 3}} "intercept order must be 2 or 3, not $order"
    expr {$input_dbm + 20.0 * log10(double($fundamental) / $product) / ($order - 1)}
}

# LEAST SQUARES

proc fit::norm {vector} {
    expr {sqrt([tcl::mathop::+ 0.0 {*}[lmap value $vector {expr {$value * $value}}]])}
}

# Householder QR on columns scaled to unit norm, so the rank test on the
# diagonal of R works on a scale of one whatever the scales of the columns.
# The data is carried along as an extra column. A singular system raises the
# error code {FIT ZERO column} or {FIT RANK}, which callers reword.
proc fit::lstsq {rows rhs} {
    set count [llength $rows]
    set unknowns [llength [lindex $rows 0]]
    check {$count == [llength $rhs]} "lstsq needs one right-hand side per row ($count rows, [llength $rhs] values)"
    check {$unknowns > 0} "lstsq needs at least one column"
    check {$count >= $unknowns} "lstsq has $count rows for $unknowns unknowns"
    foreach row $rows {
        check {[llength $row] == $unknowns} "lstsq rows differ in length ($unknowns and [llength $row])"
    }
    numbers "lstsq matrix" [concat {*}$rows]
    numbers "lstsq right-hand side" $rhs

    # scaled columns
    set columns {}
    set scales {}
    for {set j 0} {$j < $unknowns} {incr j} {
        set column [lmap row $rows {lindex $row $j}]
        set scale [norm $column]
        if {$scale == 0} {
            error "lstsq system is singular (column $j is zero)" {} [list FIT ZERO $j]
        }
        lappend columns [lmap value $column {expr {$value / $scale}}]
        lappend scales $scale
    }
    lappend columns [lmap value $rhs {expr {double($value)}}]

    # reflections
    for {set k 0} {$k < $unknowns} {incr k} {
        set tail [lrange [lindex $columns $k] $k end]
        set size [norm $tail]
        if {$size < 1e-10} {
            error "lstsq system is singular or rank-deficient" {} {FIT RANK}
        }
        set head [lindex $tail 0]
        lset tail 0 [expr {$head + ($head > 0 ? $size : -$size)}]
        set weight [expr {1.0 / ($size * ($size + abs($head)))}]
        for {set j $k} {$j <= $unknowns} {incr j} {
            set vector [lindex $columns $j]
            set dot 0.0
            foreach v $tail w [lrange $vector $k end] {
                set dot [expr {$dot + $v * $w}]
            }
            set index $k
            foreach v $tail {
                lset vector $index [expr {[lindex $vector $index] - $weight * $dot * $v}]
                incr index
            }
            lset columns $j $vector
        }
    }

    # back substitution
    set target [lindex $columns end]
    set coefficients [lrepeat $unknowns 0.0]
    for {set k [expr {$unknowns - 1}]} {$k >= 0} {incr k -1} {
        set sum [lindex $target $k]
        for {set j [expr {$k + 1}]} {$j < $unknowns} {incr j} {
            set sum [expr {$sum - [lindex $columns $j $k] * [lindex $coefficients $j]}]
        }
        lset coefficients $k [expr {$sum / [lindex $columns $k $k]}]
    }
    lmap value $coefficients scale $scales {expr {$value / $scale}}
}

proc fit::polyfit {xs ys powers} {
    set count [llength $xs]
    set unknowns [llength $powers]
    check {$count == [llength $ys]} "polyfit needs equal x and y lists ($count and [llength $ys])"
    check {$unknowns > 0} "polyfit needs at least one power"
    check {$count >= $unknowns} "polyfit has $count points for $unknowns unknowns"
    numbers "polyfit x" $xs
    numbers "polyfit y" $ys
    foreach power $powers {
        check {[string is digit -strict $power]} "polyfit power '$power' is not a non-negative integer"
    }
    set powers [lmap power $powers {scan $power %d}]
    check {[llength [lsort -unique -integer $powers]] == $unknowns} "polyfit powers repeat ($powers)"

    set rows [lmap x $xs {lmap power $powers {expr {double($x) ** $power}}}]
    try {
        lstsq $rows $ys
    } trap {FIT ZERO} {message options} {
        set power [lindex $powers [lindex [dict get $options -errorcode] 2]]
        error "polyfit system is singular (column x^$power is zero)"
    } trap {FIT RANK} {} {
        error "polyfit system is singular or rank-deficient (powers $powers)"
    }
}

# RATIONAL FIT

# Complex polynomial in ascending powers at the complex point s
proc fit::horner {coefficients s} {
    set sum {0.0 0.0}
    foreach coefficient [lreverse $coefficients] {
        lassign [meas::multiply $sum $s] re im
        set sum [list [expr {$re + $coefficient}] $im]
    }
    return $sum
}

proc fit::evaluate {numerator denominator frequency {scale 1e9}} {
    check {[llength $numerator] && [llength $denominator]} \
        "evaluate needs numerator and denominator coefficients"
    numbers "evaluate" [concat $numerator $denominator [list $frequency $scale]]
    check {$scale > 0} "evaluate scale must be positive, not $scale"
    set s [list 0.0 [expr {double($frequency) / $scale}]]
    set bottom [horner $denominator $s]
    check {[meas::magnitude $bottom] > 0} "evaluate denominator is zero at $frequency Hz"
    meas::divide [horner $numerator $s] $bottom
}

# Routh array, highest power first. A zero anywhere in the first column
# means a root on or right of the imaginary axis.
proc fit::hurwitz {coefficients} {
    check {[llength $coefficients]} "hurwitz needs at least one coefficient"
    numbers "hurwitz" $coefficients
    set degree [expr {[llength $coefficients] - 1}]
    check {[lindex $coefficients end] != 0} "hurwitz leading coefficient (s^$degree) is zero"

    set upper {}
    set lower {}
    foreach {even odd} [lreverse $coefficients] {
        lappend upper [expr {double($even)}]
        if {$odd ne ""} {
            lappend lower [expr {double($odd)}]
        }
    }
    set positive [expr {[lindex $upper 0] > 0}]
    while {[llength $lower]} {
        set pivot [lindex $lower 0]
        if {$pivot == 0 || ($pivot > 0) != $positive} {
            return 0
        }
        set ratio [expr {[lindex $upper 0] / $pivot}]
        set next {}
        foreach above [lrange $upper 1 end] below [lrange $lower 1 end] {
            lappend next [expr {$above - $ratio * ($below eq "" ? 0.0 : $below)}]
        }
        set upper $lower
        set lower $next
    }
    return 1
}

proc fit::rational {freqs values numerator denominator args} {
    set count [llength $freqs]
    check {$count == [llength $values]} \
        "rational needs equal frequency and value lists ($count and [llength $values])"
    foreach {name degree} [list numerator $numerator denominator $denominator] {
        check {[string is digit -strict $degree]} \
            "rational $name degree must be a non-negative integer, not '$degree'"
    }
    set m [scan $numerator %d]
    set n [scan $denominator %d]
    check {$n >= 1} "rational denominator degree must be at least 1, not $n"
    set unknowns [expr {$m + 1 + $n}]
    set least [expr {$unknowns / 2 + 1}]
    check {$count >= $least} "rational fit of degree $m over $n needs at least $least points, not $count"
    numbers "rational frequency" $freqs
    foreach frequency $freqs value $values {
        check {[llength $value] == 2} "rational value '$value' is not a complex pair"
        numbers "rational value" $value
        check {$frequency > 0} "rational frequency $frequency is not positive"
        check {[meas::magnitude $value] > 0} "rational value at $frequency Hz is zero"
    }

    # options
    set options [dict create -scale 1e9 -iterations 50 -tolerance 1e-10]
    check {[llength $args] % 2 == 0} "rational options come in pairs: $args"
    foreach {option value} $args {
        check {[dict exists $options $option]} \
            "unknown rational option $option, expected one of [join [dict keys $options] {, }]"
        if {$option eq "-iterations"} {
            check {[string is digit -strict $value] && [scan $value %d] >= 1} \
                "rational -iterations must be a positive count, not '$value'"
            set value [scan $value %d]
        } else {
            check {[meas::finite $value] && $value > 0} "rational $option must be a positive number, not '$value'"
        }
        dict set options $option $value
    }
    set scale [dict get $options -scale]
    set limit [dict get $options -iterations]
    set tolerance [dict get $options -tolerance]

    # powers of s
    set points {}
    set powers {}
    foreach frequency $freqs {
        set s [list 0.0 [expr {double($frequency) / $scale}]]
        set power {1.0 0.0}
        set terms [list $power]
        for {set k 1} {$k <= max($m, $n)} {incr k} {
            lappend terms [set power [meas::multiply $power $s]]
        }
        lappend points $s
        lappend powers $terms
    }

    # Sanathanan-Koerner iteration
    # Every row is divided by |D| of the previous pass, so that at convergence
    # the error is |N/D - H| rather than the linearised |N - H D|.
    set weights [lrepeat $count 1.0]
    set previous [lrepeat $unknowns 0.0]
    for {set iteration 1} {$iteration <= $limit} {incr iteration} {
        set rows {}
        set rhs {}
        foreach value $values terms $powers weight $weights {
            set real {}
            set imaginary {}
            foreach power [lrange $terms 0 $m] {
                lassign $power x y
                lappend real [expr {$weight * $x}]
                lappend imaginary [expr {$weight * $y}]
            }
            foreach power [lrange $terms 1 $n] {
                lassign [meas::multiply $value $power] x y
                lappend real [expr {-$weight * $x}]
                lappend imaginary [expr {-$weight * $y}]
            }
            lassign $value x y
            lappend rows $real $imaginary
            lappend rhs [expr {$weight * $x}] [expr {$weight * $y}]
        }
        try {
            set coefficients [lstsq $rows $rhs]
        } trap FIT {} {
            error "rational system is singular or rank-deficient at iteration $iteration"
        }
        set top [lrange $coefficients 0 $m]
        set bottom [list 1.0 {*}[lrange $coefficients $m+1 end]]

        # convergence
        set change [tcl::mathfunc::max {*}[lmap a $coefficients b $previous {expr {abs($a - $b)}}]]
        set largest [tcl::mathfunc::max {*}[lmap a [concat $top $bottom] {expr {abs($a)}}]]
        if {$change < $tolerance * $largest} {
            break
        }
        set previous $coefficients

        # weights
        set weights {}
        foreach s $points frequency $freqs {
            set size [meas::magnitude [horner $bottom $s]]
            check {$size > 0} "rational denominator is zero at $frequency Hz at iteration $iteration"
            lappend weights [expr {1.0 / $size}]
        }
    }
    check {$iteration <= $limit} [format "rational fit did not converge in %d iterations\
        (last change %.3g of the largest coefficient)" $limit [expr {$change / $largest}]]
    check {[hurwitz $bottom]} "rational fit is unstable: denominator {$bottom} has a root on or right of the imaginary axis"

    # residual
    set sum 0.0
    foreach s $points value $values {
        lassign [meas::divide [meas::divide [horner $top $s] [horner $bottom $s]] $value] re im
        set sum [expr {$sum + ($re - 1.0) ** 2 + $im ** 2}]
    }
    dict create numerator $top denominator $bottom residual [expr {sqrt($sum / $count)}] \
        iterations $iteration
}
