package require Tcl 8.6
package require csv
package provide lombal_meas 1.0

namespace eval meas {
    namespace export fail read_text
    variable boltzmann 1.380649e-23
    variable folder ""

    # Plain decimal numbers only. Tcl itself would also take nan, inf and hex.
    variable decimal {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$}
}

# TABLES

proc meas::finite {word} {
    variable decimal
    expr {[regexp $decimal $word] && abs(double($word)) < Inf}
}

proc meas::fields {line} {
    regexp -all -inline {\S+} $line
}

proc meas::contents {path} {
    if {![file isfile $path]} {
        error "$path: file not found"
    }
    set channel [open $path r]
    set text [::read $channel]
    close $channel
    return $text
}

# A command-line script's error: one line on stderr after the script's name, and exit status 1.
proc meas::fail {message} {
    puts stderr "[file rootname [file tail $::argv0]]: $message"
    exit 1
}

# A file's text for a command-line script, which fails when the file is missing or unreadable.
proc meas::read_text {path} {
    if {![file isfile $path]} {
        fail "$path not found"
    }
    if {[catch {contents $path} text]} {
        fail "$path: $text"
    }
    return $text
}

proc meas::table {path} {
    set text [contents $path]

    set lines {}
    set number 0
    foreach line [split $text \n] {
        incr number
        if {[string trim $line] ne ""} {
            lappend lines $number $line
        }
    }
    if {![llength $lines]} {
        error "$path: file is empty"
    }

    # header
    set names [fields [lindex $lines 1]]
    if {[finite [lindex $names 0]]} {
        error "$path line [lindex $lines 0]: no header line of vector names"
    }
    if {[lindex $names 0] ne "frequency"} {
        error "$path: first column is '[lindex $names 0]', expected frequency"
    }
    set layout {}
    set seen {}
    for {set index 0} {$index < [llength $names]} {incr index} {
        set name [lindex $names $index]
        if {$name in $seen} {
            error "$path: column $name repeats but not as a real and imaginary pair"
        }
        lappend seen $name
        if {[lindex $names $index+1] eq $name} {
            lappend layout $name complex $index
            incr index
        } else {
            lappend layout $name real $index
        }
    }
    if {[lindex $layout 1] ne "real"} {
        error "$path: frequency column is complex"
    }

    # rows
    set width [llength $names]
    set columns [dict create]
    foreach {name kind index} $layout {
        dict set columns $name {}
    }
    set previous ""
    foreach {number line} [lrange $lines 2 end] {
        set row [fields $line]
        if {[llength $row] != $width} {
            error "$path line $number: [llength $row] fields where the header has $width"
        }
        foreach word $row {
            if {![finite $word]} {
                error "$path line $number: '$word' is not a finite number"
            }
        }
        set frequency [lindex $row 0]
        if {$previous ne "" && $frequency <= $previous} {
            error "$path line $number: frequency $frequency does not increase on $previous"
        }
        set previous $frequency
        foreach {name kind index} $layout {
            if {$kind eq "complex"} {
                dict lappend columns $name [lrange $row $index $index+1]
            } else {
                dict lappend columns $name [lindex $row $index]
            }
        }
    }
    if {$previous eq ""} {
        error "$path: header but no data rows"
    }
    return $columns
}

proc meas::column {table name kind} {
    if {![dict exists $table $name]} {
        error "no column $name"
    }
    set values [dict get $table $name]
    set found [expr {[llength [lindex $values 0]] == 2 ? "complex" : "real"}]
    if {$found ne $kind} {
        error "column $name is $found, expected $kind"
    }
    return $values
}

# Reads a file of the run folder and keeps frequency and the columns
# asked for, each checked for kind (real or complex).
proc meas::load {file wanted} {
    variable folder
    set path [file join $folder $file]
    set table [table $path]
    set result [dict create frequency [dict get $table frequency]]
    foreach {name kind} $wanted {
        if {[catch {column $table $name $kind} values]} {
            error "$path: $values"
        }
        dict set result $name $values
    }
    return $result
}

# BAND SEARCH

proc meas::at {freqs values frequency} {
    set count [llength $freqs]
    if {$count == 0 || $count != [llength $values]} {
        error "interpolation needs equal, non-empty frequency and value lists"
    }
    set first [lindex $freqs 0]
    set last [lindex $freqs end]
    if {$frequency <= 0 || $first <= 0} {
        error "log-frequency interpolation needs positive frequencies"
    }

    # A point within 1e-9 of a sample takes the sample itself, so band
    # edges that fall on the sweep ends (as printed by ngspice) still count.
    set slack [expr {1e-9 * $frequency}]
    if {$frequency < $first - $slack || $frequency > $last + $slack} {
        error [format "%g Hz lies outside the data (%g to %g Hz)" $frequency $first $last]
    }
    for {set index 0} {$index < $count} {incr index} {
        set sample [lindex $freqs $index]
        if {abs($sample - $frequency) <= $slack} {
            return [lindex $values $index]
        }
        if {$sample > $frequency} {
            break
        }
    }

    set lower [lindex $freqs $index-1]
    set upper [lindex $freqs $index]
    set below [lindex $values $index-1]
    set above [lindex $values $index]
    set weight [expr {log($frequency / $lower) / log($upper / $lower)}]
    expr {$below + $weight * ($above - $below)}
}

proc meas::worst {which freqs values fmin fmax} {
    if {$which ni {min max}} {
        error "worst takes min or max, not $which"
    }
    if {!($fmin < $fmax)} {
        error "band $fmin to $fmax Hz is empty"
    }
    if {[llength $freqs] < 2} {
        error "too few points ([llength $freqs]) for a band"
    }
    set picked [list [at $freqs $values $fmin] [at $freqs $values $fmax]]
    foreach frequency $freqs value $values {
        if {$frequency > $fmin && $frequency < $fmax} {
            lappend picked $value
        }
    }
    tcl::mathfunc::$which {*}$picked
}

proc meas::row {freqs frequency {tolerance 1e-6}} {
    set best -1
    set distance Inf
    for {set index 0} {$index < [llength $freqs]} {incr index} {
        set offset [expr {abs([lindex $freqs $index] - $frequency)}]
        if {$offset <= $tolerance * abs($frequency) && $offset < $distance} {
            set best $index
            set distance $offset
        }
    }
    if {$best < 0} {
        error [format "no row at %g Hz (relative tolerance %g)" $frequency $tolerance]
    }
    return $best
}

# COMPLEX ARITHMETIC

proc meas::add {a b} {
    lassign $a ar ai
    lassign $b br bi
    list [expr {$ar + $br}] [expr {$ai + $bi}]
}

proc meas::subtract {a b} {
    lassign $a ar ai
    lassign $b br bi
    list [expr {$ar - $br}] [expr {$ai - $bi}]
}

proc meas::multiply {a b} {
    lassign $a ar ai
    lassign $b br bi
    list [expr {$ar * $br - $ai * $bi}] [expr {$ar * $bi + $ai * $br}]
}

proc meas::divide {a b} {
    lassign $a ar ai
    lassign $b br bi
    set size [expr {$br * $br + $bi * $bi}]
    if {$size == 0} {
        error "complex division by zero"
    }
    list [expr {($ar * $br + $ai * $bi) / $size}] [expr {($ai * $br - $ar * $bi) / $size}]
}

proc meas::scale {a factor} {
    lassign $a ar ai
    list [expr {$ar * $factor}] [expr {$ai * $factor}]
}

proc meas::conjugate {a} {
    lassign $a ar ai
    list $ar [expr {-$ai}]
}

proc meas::magnitude {a} {
    lassign $a ar ai
    expr {hypot($ar, $ai)}
}

proc meas::db {values} {
    lmap value $values {
        set size [magnitude $value]
        if {$size == 0} {
            error "zero magnitude has no dB value"
        }
        expr {20.0 * log10($size)}
    }
}

# TWO-PORT FIGURES

# Input is a dict of the nine S_i_j lists of a three-port (port 1 the
# single-ended input, ports 2 and 3 out_p and out_n). Output is the
# single-ended to differential two-port as s11 s12 s21 s22.
proc meas::mixed {sparams} {
    set half [expr {sqrt(0.5)}]
    set result [dict create s11 {} s12 {} s21 {} s22 {}]
    foreach s11 [dict get $sparams S_1_1] s12 [dict get $sparams S_1_2] \
            s13 [dict get $sparams S_1_3] s21 [dict get $sparams S_2_1] \
            s22 [dict get $sparams S_2_2] s23 [dict get $sparams S_2_3] \
            s31 [dict get $sparams S_3_1] s32 [dict get $sparams S_3_2] \
            s33 [dict get $sparams S_3_3] {
        set sdd [subtract [subtract $s22 $s23] [subtract $s32 $s33]]
        dict lappend result s11 $s11
        dict lappend result s12 [scale [subtract $s12 $s13] $half]
        dict lappend result s21 [scale [subtract $s21 $s31] $half]
        dict lappend result s22 [scale $sdd 0.5]
    }
    return $result
}

# Returns two lists, K and |Delta| per frequency.
proc meas::rollett {s11 s12 s21 s22} {
    set factors {}
    set deltas {}
    foreach a11 $s11 a12 $s12 a21 $s21 a22 $s22 {
        set loop [multiply $a12 $a21]
        set delta [magnitude [subtract [multiply $a11 $a22] $loop]]
        set reverse [magnitude $loop]

        # With no reverse transmission K is reported as Inf (stable by that
        # term). A min over a sweep then still picks any finite K, and an
        # entry script refuses to print a figure that stays Inf.
        if {$reverse == 0} {
            lappend factors Inf
        } else {
            set input [magnitude $a11]
            set output [magnitude $a22]
            lappend factors [expr {(1.0 - $input**2 - $output**2 + $delta**2) / (2.0 * $reverse)}]
        }
        lappend deltas $delta
    }
    list $factors $deltas
}

# Noise figure in dB for each input-referred density of the circuit's own noise (V/sqrt(Hz), taken
# with a noiseless source resistor): F = 1 + density^2 / (4 k T R) for a source of R ohm at T kelvin.
proc meas::nf {inoise temperature resistance} {
    variable boltzmann
    if {!($temperature > 0 && $resistance > 0)} {
        error "noise figure needs positive temperature and source resistance"
    }
    set reference [expr {4.0 * $boltzmann * $temperature * $resistance}]
    lmap density $inoise {
        if {!($density >= 0 && $density < Inf)} {
            error "noise density $density V/sqrt(Hz) is not a finite number of at least 0"
        }
        expr {10.0 * log10(1.0 + $density**2 / $reference)}
    }
}

# Returns amplitude error (dB) and phase error (degrees) of vp against vn.
proc meas::balance {vp vn} {
    set positive [magnitude $vp]
    set negative [magnitude $vn]
    if {$positive == 0 || $negative == 0} {
        error "balance needs non-zero out_p and out_n"
    }
    lassign [multiply $vp [conjugate $vn]] real imaginary
    set angle [expr {atan2($imaginary, $real) * 180.0 / acos(-1.0)}]
    list [expr {abs(20.0 * log10($positive / $negative))}] \
        [expr {abs(180.0 - abs($angle))}]
}

proc meas::step {high low} {
    lmap up [db $high] down [db $low] {
        expr {$up - $down}
    }
}

# SIGN-OFF FILES

# The [[spec]] blocks of configuration files, given as path and text pairs in turn, as a dict from
# row name to its name, figure, min, max, unit and stretch, with the file and line of its block.
# Only single-line values are read, which is all that these keys take.
proc meas::spec_rows {files} {
    set rows [dict create]
    foreach {path text} $files {
        set blocks {}
        set inside 0
        set number 0
        foreach line [split $text \n] {
            incr number
            set line [string trim $line]
            if {[string match {\[*} $line]} {
                set inside [expr {$line eq {[[spec]]}}]
                if {$inside} {
                    lappend blocks [dict create file $path line $number stretch 0 min "" max "" unit ""]
                }
                continue
            }
            if {!$inside || ![regexp {^(\w+)\s*=\s*(.*)$} $line -> key value]} {
                continue
            }
            if {$key ni {name figure min max unit stretch}} {
                continue
            }
            if {[regexp {^"((?:[^"\\]|\\.)*)"} $value -> quoted]} {
                set value $quoted
            } else {
                set value [string trim [lindex [split $value #] 0]]
            }
            if {$key in {min max} && ![finite $value]} {
                error "$path line $number: $key = $value is not a number"
            }
            if {$key eq "stretch" && $value ni {true false}} {
                error "$path line $number: stretch = $value is neither true nor false"
            }
            if {$key eq "stretch"} {
                set value [expr {$value eq "true"}]
            }
            set block [lindex $blocks end]
            dict set block $key $value
            lset blocks end $block
        }

        foreach block $blocks {
            set line [dict get $block line]
            if {![dict exists $block name]} {
                error "$path line $line: a \[\[spec\]\] block has no name"
            }
            set name [dict get $block name]
            if {[dict exists $rows $name]} {
                error "$path line $line: row $name is defined twice"
            }
            if {![dict exists $block figure]} {
                error "$path line $line: row $name has no figure"
            }
            dict set rows $name $block
        }
    }
    if {![dict size $rows]} {
        error "no \[\[spec\]\] row in [join [dict keys $files] {, }]"
    }
    return $rows
}

# A run's values.csv, given as its path and text, as a dict from row to where to value and unit
proc meas::run_values {path text} {
    set lines [split [string trim $text] \n]
    if {[lindex $lines 0] ne "row,where,value,unit,netlist"} {
        error "$path: the header is '[lindex $lines 0]', expected row,where,value,unit,netlist"
    }
    set values [dict create]
    set number 1
    foreach line [lrange $lines 1 end] {
        incr number
        if {[catch {csv::split $line} fields] || [llength $fields] != 5} {
            error "$path line $number: expected 5 fields"
        }
        lassign $fields row where value unit
        if {![finite $value]} {
            error "$path line $number: '$value' is not a number"
        }
        dict set values $row $where [list $value $unit]
    }
    return $values
}

# SETTLING

# Times at which values cross level, each as a list of time and direction (rise or fall),
# interpolated between samples.
proc meas::edges {times values level} {
    if {[llength $times] != [llength $values] || [llength $times] < 2} {
        error "edges need two or more samples of time and value"
    }
    set result {}
    set previous_time [lindex $times 0]
    set previous [lindex $values 0]
    foreach time [lrange $times 1 end] value [lrange $values 1 end] {
        if {($previous - $level) * ($value - $level) < 0 || ($value == $level && $previous != $level)} {
            set crossing [expr {$previous_time + ($level - $previous) / double($value - $previous) * ($time - $previous_time)}]
            lappend result [list $crossing [expr {$value > $previous ? "rise" : "fall"}]]
        }
        set previous_time $time
        set previous $value
    }
    return $result
}

# Time after start at which values last leave reference by more than tolerance before stop. The
# value must be inside at stop, or the window was too short to say.
proc meas::settle {times values reference tolerance start stop} {
    if {!($start < $stop)} {
        error "settling window $start to $stop is empty"
    }
    set last $start
    set inside 0
    set seen 0
    foreach time $times value $values {
        if {$time < $start || $time > $stop} continue
        incr seen
        set inside [expr {abs($value - $reference) <= $tolerance}]
        if {!$inside} {
            set last $time
        }
    }
    if {$seen < 2} {
        error "fewer than two samples between $start and $stop"
    }
    if {!$inside} {
        error "not within $tolerance of $reference by $stop"
    }
    expr {$last - $start}
}

# ENTRY SCRIPTS

# Runs body as a lambda with the run folder set. The body returns name and
# value pairs, which are printed only once every one of them is a
# finite number. Any error goes to stderr as one line and exits 1.
proc meas::report {body} {
    variable folder
    try {
        if {[llength $::argv] > 1} {
            error "usage: tclsh $::argv0 ?run_folder?"
        }
        if {[llength $::argv] == 1} {
            set folder [lindex $::argv 0]
        } elseif {[info exists ::env(SIGNOFF_DIR)] && $::env(SIGNOFF_DIR) ne ""} {
            set folder $::env(SIGNOFF_DIR)
        } else {
            error "no run folder given (argument or SIGNOFF_DIR)"
        }
        if {![file isdirectory $folder]} {
            error "run folder $folder not found"
        }
        set figures [apply [list {} $body ::]]
        set lines {}
        foreach {name value} $figures {
            if {![finite $value]} {
                error "$name is not a finite number ($value)"
            }
            lappend lines [format "%s = %.9g" $name $value]
        }
    } on error message {
        fail [lindex [split $message \n] 0]
    }
    puts [join $lines \n]
}

# OPERATING POINT AID

# Reads the lines that the oppoint deck echoes: "margin DEVICE vds vdsat margin id gm gds",
# "cap NODE PART farad", "behind NODE PART farad" and "node NODE farad siemens".
proc meas::oppoint {path} {
    set text [contents $path]

    set margins {}
    set parts [dict create]
    set nodes [dict create]
    set number 0
    foreach line [split $text \n] {
        incr number
        set words [fields $line]
        set kind [lindex $words 0]
        if {[string match -nocase error* $kind]} {
            error "$path line $number: ngspice reported '[string trim $line]'"
        }
        switch -- $kind {
            margin - cap - behind - node {}
            default continue
        }
        set counts {margin 8 cap 4 behind 4 node 4}
        if {[llength $words] != [dict get $counts $kind]} {
            error "$path line $number: '$kind' line with [llength $words] fields"
        }
        foreach word [lrange $words [expr {$kind eq "margin" ? 2 : ($kind eq "node" ? 2 : 3)}] end] {
            if {![finite $word]} {
                error "$path line $number: '$word' is not a finite number"
            }
        }
        switch -- $kind {
            margin {lappend margins [lindex $words 1] [lindex $words 4]}
            cap {dict lappend parts [lindex $words 1] [lindex $words 2] [lindex $words 3]}
            behind {dict lappend parts [lindex $words 1],behind [lindex $words 2] [lindex $words 3]}
            node {dict set nodes [lindex $words 1] [lrange $words 2 3]}
        }
    }
    if {![llength $margins]} {
        error "$path: no device margins"
    }
    foreach node {out_cg out_cs} {
        if {![dict exists $nodes $node]} {
            error "$path: no admittance of $node"
        }
        if {![dict exists $parts $node]} {
            error "$path: no capacitance parts of $node"
        }
    }
    dict create margins $margins parts $parts nodes $nodes
}

# Devices under the margin, lowest first.
proc meas::under {margins limit} {
    set low {}
    foreach {device margin} $margins {
        if {$margin < $limit} {
            lappend low [list $device $margin]
        }
    }
    lsort -real -index 1 $low
}
