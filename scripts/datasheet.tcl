package require Tcl 8.6
package require json
package require struct::list

set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root meas]
package require lombal_meas

# Each generated block of the datasheet, with its marker lines and the procedure that writes it
set blocks {
    performance {<!-- performance table: written by make datasheet (scripts/datasheet.tcl); do not edit -->}
        {<!-- end of performance table -->} table_lines
    conditions {<!-- operating points: written by make datasheet (scripts/datasheet.tcl); do not edit -->}
        {<!-- end of operating points -->} conditions_lines
}

namespace import meas::fail meas::read_text

# Relative difference, for numbers that two files of one run give at different precision.
proc close_to {a b tolerance} {
    expr {abs($a - $b) <= $tolerance * max(abs($a), abs($b), 1e-30)}
}

# ROWS
proc spec_rows {paths} {
    set files {}
    foreach path $paths {
        lappend files $path [read_text $path]
    }
    if {[catch {meas::spec_rows $files} rows]} {
        fail $rows
    }
    return $rows
}

# REPORT
proc read_report {path} {
    if {[catch {json::json2dict [read_text $path]} report]} {
        fail "$path: $report"
    }
    foreach key {version verdict figures {checks spec items} {checks spec notes}} {
        if {[catch {dict get $report {*}$key}]} {
            fail "$path holds no [join $key .]"
        }
    }
    return $report
}

# Each row that signoff judged, as {status text pending stretch}. signoff judges a stretch row in a
# note alone, whose status is met, missed or measured, any of them perhaps "on the schematic".
proc judged_rows {path report} {
    set judged [dict create]
    foreach item [dict get $report checks spec items] {
        foreach key {name status text} {
            if {![dict exists $item $key]} {
                fail "$path: a spec item has no $key"
            }
        }
        set pending [expr {[dict exists $item pending] ? [dict get $item pending] : ""}]
        dict set judged [dict get $item name] [list [dict get $item status] [dict get $item text] $pending 0]
    }
    foreach note [dict get $report checks spec notes] {
        if {[regexp {^stretch row (\S+), ([^:]+): (.*)$} $note -> name status text]} {
            dict set judged $name [list $status $text "" 1]
        }
    }
    return $judged
}

# The worst figure's text, "14.49367 dB (at least 14) at ss_hot; 5 values from 14.494 to 17.837".
proc parse_text {name row text} {
    set where_part $text
    set cut [string first "; " $text]
    if {$cut >= 0} {
        set where_part [string range $text 0 $cut-1]
        set spread [string range $text $cut+2 end]
        if {![regexp {^[0-9]+ values from \S+ to \S+(, [0-9]+ outside)?$} $spread]} {
            fail "row $name: cannot read '$text'"
        }
    }
    if {![regexp {^(\S+)(?: (\S+))? \(([^()]*)\) at (\S.*)$} $where_part -> value unit limits where]} {
        fail "row $name: cannot read '$text'"
    }
    if {![meas::finite $value]} {
        fail "row $name: '$value' in '$text' is not a number"
    }
    if {$unit ne [dict get $row unit]} {
        fail "row $name: report.json gives the unit '$unit' and [dict get $row file] '[dict get $row unit]'"
    }

    # limits as the limits file gives them
    set given [dict create]
    foreach part [split $limits ,] {
        set part [string trim $part]
        if {[regexp {^at (least|most) (\S+)$} $part -> word bar] && [meas::finite $bar]} {
            dict set given [expr {$word eq "least" ? "min" : "max"}] $bar
        } elseif {$part ne "no limit"} {
            fail "row $name: cannot read the limit '$limits' in '$text'"
        }
    }
    foreach key {min max} {
        set bar [dict get $row $key]
        set read [expr {[dict exists $given $key] ? [dict get $given $key] : ""}]
        if {($bar eq "") != ($read eq "") || ($bar ne "" && ![close_to $bar $read 1e-6])} {
            fail "row $name: report.json judged it against '$limits', which is not the limit in [dict get $row file]"
        }
    }
    return [list $value $where]
}

# VALUES
proc read_values {path} {
    if {[catch {meas::run_values $path [read_text $path]} values]} {
        fail $values
    }
    return $values
}

# TABLE
# Every figure is given with two decimals and its unit.
proc quantity {value unit} {
    set text [format %.2f $value]
    if {[regexp {^-0\.0+$} $text]} {
        set text [string range $text 1 end]
    }
    return [string trim "$text $unit"]
}

proc limit_text {row} {
    set unit [dict get $row unit]
    set min [dict get $row min]
    set max [dict get $row max]
    if {$min ne "" && $max ne ""} {
        return [string trim "$min to $max $unit"]
    }
    if {$min ne ""} {
        return [string trim "at least $min $unit"]
    }
    if {$max ne ""} {
        return [string trim "at most $max $unit"]
    }
    return none
}

proc status_text {stretch status pending} {
    set word [dict get {pass met fail missed met met missed missed measured measured
        "met on the schematic" met "missed on the schematic" missed "measured on the schematic" measured} $status]
    if {$stretch} {
        return [dict get {met "met, stretch" missed "missed, stretch, gates nothing" measured "measured, stretch"} $word]
    }
    if {$word eq "missed" && $pending ne ""} {
        return "$word, pending"
    }
    return $word
}

proc table_lines {run spec_files} {
    set rows [spec_rows $spec_files]
    if {![file isdirectory $run]} {
        fail "run folder $run not found"
    }
    set report_path [file join $run report.json]
    set report [read_report $report_path]
    set values_path [file join $run spec values.csv]
    set values [read_values $values_path]
    set judged [judged_rows $report_path $report]
    set figures [dict get $report figures]

    dict for {name entry} $judged {
        if {![dict exists $rows $name]} {
            fail "$report_path judges $name, which no \[\[spec\]\] row of [join $spec_files {, }] defines"
        }
    }

    set lines [list "| row | limit | tt | worst | where | from | status |" "|---|---|---|---|---|---|---|"]
    set own {}
    dict for {name row} $rows {
        if {![dict exists $judged $name]} {
            fail "$report_path holds no verdict on row $name"
        }
        lassign [dict get $judged $name] status text pending stretch
        if {$stretch != [dict get $row stretch]} {
            fail "row $name is [expr {$stretch ? "" : "not "}]a stretch row in $report_path, unlike in [dict get $row file]"
        }
        set valid {pass fail}
        if {$stretch} {
            set valid {met missed measured {met on the schematic} {missed on the schematic} {measured on the schematic}}
        }
        if {$status ni $valid} {
            fail "row $name was not measured ($status): $text"
        }
        lassign [parse_text $name $row $text] value where

        # worst figure, where signoff found it
        if {![dict exists $figures spec.$name]} {
            fail "$report_path has no figure spec.$name"
        }
        set worst [dict get $figures spec.$name]
        if {![string is double -strict $worst] || ![close_to $worst $value 1e-6]} {
            fail "row $name: the figure spec.$name is '$worst' and the text gives $value"
        }
        if {![dict exists $values $name $where]} {
            fail "$values_path holds no value of $name at $where"
        }
        lassign [dict get $values $name $where] listed unit
        if {![close_to $listed $worst 1e-9] || $unit ne [dict get $row unit]} {
            fail "$values_path gives $name at $where as $listed $unit, and $report_path as $worst [dict get $row unit]"
        }

        # value at tt without mismatch
        set typical ""
        if {[dict exists $values $name tt]} {
            set typical [quantity [lindex [dict get $values $name tt] 0] $unit]
        }

        set from [expr {[string match model.* [dict get $row figure]] ? "model" : "core extracted"}]
        lappend lines "| $name | [limit_text $row] | $typical | [quantity $worst $unit] | $where | $from\
            | [status_text $stretch $status $pending] |"
        if {[dict get $row file] ne [lindex $spec_files 0]} {
            lappend own $name
        }
    }

    # note
    set note "Written by scripts/datasheet.tcl from $run, a run of signoff [dict get $report version] with\
        the verdict [dict get $report verdict]. Every figure is rounded to two decimals. The tt column gives\
        the value at tt without mismatch, so it is blank for a row judged on mismatch samples alone. Worst,\
        where and status are as signoff judged the row."
    if {[llength $own] == 1} {
        append note " The row [lindex $own 0] is the project's own, outside the locked limits."
    } elseif {[llength $own] > 1} {
        append note " The rows [join [lrange $own 0 end-1] {, }] and [lindex $own end] are the project's own,\
            outside the locked limits."
    }
    return [list "" {*}$lines "" {*}[wrap $note 105] ""]
}

# OPERATING POINTS
# Per corner, from the same run: the ac bench's "dc NODE VOLTS" lines and its deck's title, and the
# function bench's settling figures.
proc run_lines {path pattern} {
    set found {}
    foreach line [split [read_text $path] \n] {
        if {[regexp $pattern $line -> name value]} {
            if {![meas::finite $value]} {
                fail "$path: '$line' does not end in a number"
            }
            dict set found $name $value
        }
    }
    return $found
}

proc conditions_lines {run spec_files} {
    set values [read_values [file join $run spec values.csv]]
    set corners {}
    dict for {row places} $values {
        foreach where [dict keys $places] {
            if {![string match "* sample *" $where] && $where ni $corners} {
                lappend corners $where
            }
        }
    }
    set lines [list "| corner | supply | temperature | rf_in DC | out_p, out_n DC | mixer switch on | follower output\
        | settling, high to low range | settling, low to high range |" "|---|---|---|---|---|---|---|---|---|"]
    foreach corner $corners {
        set deck [file join $run spec ac $corner run.sp]
        if {![regexp {^\* run at [^,]+, (\S+) V, (\S+) C} [lindex [split [read_text $deck] \n] 0] -> supply temperature]} {
            fail "$deck: the title line gives no supply and temperature"
        }
        set log [file join $run spec ac $corner run.log]
        set levels [run_lines $log {^(?:dc|op) (\S+) (\S+)$}]
        set settling [run_lines [file join $run spec function $corner post.log] {^(range_settle_\w+_ns) = (\S+)$}]
        foreach {source found names} [list $log $levels {rf_in out_p out_n ron_switch rout_follower} \
                function/$corner/post.log $settling {range_settle_fall_ns range_settle_rise_ns}] {
            foreach name $names {
                if {![dict exists $found $name]} {
                    fail "$source gives no $name"
                }
            }
        }
        set outputs [format %.3f [dict get $levels out_p]]
        if {[format %.3f [dict get $levels out_n]] ne $outputs} {
            append outputs ", [format %.3f [dict get $levels out_n]]"
        }
        lappend lines "| $corner | $supply V | $temperature C | [format %.3f [dict get $levels rf_in]] V | $outputs V\
            | [format %.0f [dict get $levels ron_switch]] ohm | [format %.1f [dict get $levels rout_follower]] ohm\
            | [format %.0f [dict get $settling range_settle_fall_ns]] ns | [format %.0f [dict get $settling range_settle_rise_ns]] ns |"
    }
    set note "Written by scripts/datasheet.tcl from $run. The DC levels and resistances are the high range's\
        operating point in the ac bench: the on-resistance of one held-on mixer switch and the output\
        resistance of one follower, 1/(gm + gds). Settling is the time from the range pin's edge until out_p and out_n are both back\
        within 5 mV of their operating point, from the function bench with the tone off."
    return [list "" {*}$lines "" {*}[wrap $note 105] ""]
}

proc wrap {text width} {
    set lines {}
    set line ""
    foreach word [split $text " "] {
        if {$line ne "" && [string length "$line $word"] > $width} {
            lappend lines $line
            set line $word
        } else {
            set line [string trim "$line $word"]
        }
    }
    lappend lines $line
    return $lines
}

# DATASHEET
# The lines before a block, those between its markers and those after it.
proc split_datasheet {lines path begin_marker end_marker} {
    set begin [lsearch -all -exact $lines $begin_marker]
    set end [lsearch -all -exact $lines $end_marker]
    if {[llength $begin] != 1 || [llength $end] != 1} {
        fail "$path needs exactly one line '$begin_marker' and one line '$end_marker'"
    }
    if {$end < $begin} {
        fail "$path: the end marker '$end_marker' comes before its begin marker"
    }
    return [list [lrange $lines 0 $begin] [lrange $lines $begin+1 $end-1] [lrange $lines $end end]]
}

proc difference {old new} {
    set lines {}
    foreach change [struct::list lcsInvert [struct::list longestCommonSubsequence $old $new] \
            [llength $old] [llength $new]] {
        lassign $change kind left right
        if {$kind ne "added"} {
            foreach line [lrange $old {*}$left] {
                lappend lines "- $line"
            }
        }
        if {$kind ne "deleted"} {
            foreach line [lrange $new {*}$right] {
                lappend lines "+ $line"
            }
        }
    }
    return [join $lines \n]
}

# MAIN
set check [expr {[lindex $argv 0] eq "--check"}]
set arguments [lrange $argv $check end]
if {[llength $arguments] < 3} {
    fail "usage: tclsh scripts/datasheet.tcl ?--check? RUN_FOLDER DATASHEET SPEC_FILE ..."
}
set spec_files [lassign $arguments run datasheet]

set lines [split [read_text $datasheet] \n]
set drift 0
foreach {name begin_marker end_marker writer} $blocks {
    lassign [split_datasheet $lines $datasheet $begin_marker $end_marker] head body tail
    set block [$writer $run $spec_files]
    if {$check && $body ne $block} {
        puts [difference $body $block]
        puts stderr "datasheet: the $name block in $datasheet differs from $run (- datasheet, + run)"
        set drift 1
    }
    set lines [concat $head $block $tail]
}

if {$check} {
    if {$drift} {
        exit 1
    }
    puts "the generated blocks in $datasheet match $run"
    exit 0
}

set temporary $datasheet.tmp
if {[catch {
    set channel [open $temporary w]
    puts -nonewline $channel [join $lines \n]
    close $channel
    file rename -force $temporary $datasheet
} message]} {
    file delete $temporary
    fail "$datasheet: $message"
}
puts "wrote the performance table and the operating points of $run into $datasheet"
