package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set cases [file join $root tests cases datasheet]
set base [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}]
set scratch [file join $base lombal_datasheet_test_[pid]]
file delete -force $scratch
file mkdir $scratch

# HELPERS

proc contents {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

proc write {path text} {
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

# A fresh copy of the cases, so that every test can change its own files.
proc copy {name} {
    global cases scratch
    set folder [file join $scratch $name]
    file delete -force $folder
    file mkdir $folder
    foreach path [glob -directory $cases *] {
        file copy $path $folder
    }
    return $folder
}

proc change {path from to} {
    set text [contents $path]
    if {[string first $from $text] < 0} {
        error "$path holds no '$from'"
    }
    write $path [string map [list $from $to] $text]
}

# The script is run from inside the copy, so that the note names the run folder as "run".
proc script {folder args} {
    global root
    set here [pwd]
    cd $folder
    set status [catch {exec tclsh [file join $root scripts datasheet.tcl] {*}$args \
        2>@1} output options]
    cd $here
    regsub {\n?child process exited abnormally$} $output "" output
    if {$status} {
        return [list [lindex [dict get $options -errorcode] end] $output]
    }
    return [list 0 $output]
}

proc generate {folder} {
    script $folder run datasheet.md limits.toml own.toml
}

proc verify {folder} {
    script $folder --check run datasheet.md limits.toml own.toml
}

# Exit status, the first line of output, and whether the datasheet was left as it was.
proc refused {folder args} {
    set before [contents [file join $folder datasheet.md]]
    lassign [script $folder {*}$args] code output
    list $code [lindex [split $output \n] 0] \
        [expr {[contents [file join $folder datasheet.md]] eq $before}]
}

# TABLE

test datasheet-1.1 {the table is written between the markers and nothing else changes} -body {
    set folder [copy written]
    lassign [generate $folder] code output
    list $code $output [expr {[contents [file join $folder datasheet.md]] eq [contents [file join $folder expected.md]]}]
} -result {0 {wrote the performance table and the operating points of run into datasheet.md} 1}

test datasheet-1.2 {a second run changes nothing} -body {
    set folder [copy twice]
    generate $folder
    set first [contents [file join $folder datasheet.md]]
    generate $folder
    expr {[contents [file join $folder datasheet.md]] eq $first}
} -result 1

test datasheet-1.3 {check mode passes on a current table and writes nothing} -body {
    set folder [copy current]
    file copy -force [file join $folder expected.md] [file join $folder datasheet.md]
    set before [file mtime [file join $folder datasheet.md]]
    lassign [verify $folder] code output
    list $code $output [expr {[file mtime [file join $folder datasheet.md]] == $before}] \
        [glob -nocomplain -directory $folder *.tmp]
} -result {0 {the generated blocks in datasheet.md match run} 1 {}}

test datasheet-1.4 {the status is signoff's, even where the figure is outside the limit} -body {
    set folder [copy status]
    change [file join $folder run report.json] {"name": "startup", "status": "fail"} {"name": "startup", "status": "pass"}
    generate $folder
    regexp -line {^\| startup \|.*\| met \|$} [contents [file join $folder datasheet.md]]
} -result 1

# DRIFT

test datasheet-2.1 {check mode finds a hand edit and prints both lines} -body {
    set folder [copy edited]
    file copy -force [file join $folder expected.md] [file join $folder datasheet.md]
    change [file join $folder datasheet.md] {| 16.56 dB | 14.49 dB |} {| 16.56 dB | 14.50 dB |}
    set before [contents [file join $folder datasheet.md]]
    lassign [verify $folder] code output
    list $code [lrange [split $output \n] 0 1] [lindex [split $output \n] end] \
        [expr {[contents [file join $folder datasheet.md]] eq $before}]
} -result {1 {{- | gain | at least 14 dB | 16.56 dB | 14.50 dB | ss_hot | core extracted | met |} {+ | gain | at least 14 dB | 16.56 dB | 14.49 dB | ss_hot | core extracted | met |}} {datasheet: the performance block in datasheet.md differs from run (- datasheet, + run)} 1}

test datasheet-2.2 {check mode finds a newer run} -body {
    set folder [copy newer]
    file copy -force [file join $folder expected.md] [file join $folder datasheet.md]
    change [file join $folder run spec values.csv] {nf,tt,3.2,} {nf,tt,3.1,}
    change [file join $folder run report.json] {"spec.nf": 3.2} {"spec.nf": 3.1}
    change [file join $folder run report.json] {"3.2 dB (at most 4.5) at tt"} {"3.1 dB (at most 4.5) at tt"}
    lassign [verify $folder] code output
    list $code [lrange [split $output \n] 0 1]
} -result {1 {{- | nf | at most 4.5 dB | 3.20 dB | 3.20 dB | tt | core extracted | met |} {+ | nf | at most 4.5 dB | 3.10 dB | 3.10 dB | tt | core extracted | met |}}}

test datasheet-2.3 {check mode fails on a table the generator never wrote} -body {
    set folder [copy old]
    lindex [verify $folder] 0
} -result 1

# REFUSALS

test datasheet-3.1 {missing run folder} -body {
    set folder [copy norun]
    file delete -force [file join $folder run]
    refused $folder run datasheet.md limits.toml own.toml
} -result {1 {datasheet: run folder run not found} 1}

test datasheet-3.2 {missing report.json} -body {
    set folder [copy noreport]
    file delete [file join $folder run report.json]
    refused $folder run datasheet.md limits.toml own.toml
} -result {1 {datasheet: run/report.json not found} 1}

test datasheet-3.3 {missing values.csv} -body {
    set folder [copy novalues]
    file delete [file join $folder run spec values.csv]
    refused $folder run datasheet.md limits.toml own.toml
} -result {1 {datasheet: run/spec/values.csv not found} 1}

test datasheet-3.4 {missing limits file} -body {
    set folder [copy nolimits]
    file delete [file join $folder limits.toml]
    refused $folder run datasheet.md limits.toml own.toml
} -result {1 {datasheet: limits.toml not found} 1}

test datasheet-3.5 {row of the limits file absent from the report} -body {
    set folder [copy norow]
    change [file join $folder run report.json] \
        {{"name": "nf", "status": "pass", "text": "3.2 dB (at most 4.5) at tt"},} {}
    refused $folder run datasheet.md limits.toml own.toml
} -result {1 {datasheet: run/report.json holds no verdict on row nf} 1}

test datasheet-3.6 {stretch row absent from the report's notes} -body {
    set folder [copy nostretch]
    change [file join $folder run report.json] {"stretch row iip2, } {"row iip2, }
    refused $folder run datasheet.md limits.toml own.toml
} -result {1 {datasheet: run/report.json holds no verdict on row iip2} 1}

test datasheet-3.7 {row judged in the report that no file defines} -body {
    set folder [copy extra]
    change [file join $folder own.toml] {name = "mixer_load"} {name = "switches"}
    refused $folder run datasheet.md limits.toml own.toml
} -result {1 {datasheet: run/report.json judges mixer_load, which no [[spec]] row of limits.toml, own.toml defines} 1}

test datasheet-3.8 {item text that cannot be read} -body {
    set folder [copy garbled]
    change [file join $folder run report.json] {1.474822 deg (at most 10) at ff_hot sample 2} \
        {1.474822 deg at most 10 at ff_hot sample 2}
    refused $folder run datasheet.md limits.toml own.toml
} -result {1 {datasheet: row balance: cannot read '1.474822 deg at most 10 at ff_hot sample 2; 4 values from 0.5 to 1.4748'} 1}

test datasheet-3.9 {row that was not measured} -body {
    set folder [copy unmeasured]
    change [file join $folder run report.json] \
        {"status": "pass", "text": "2 (at least 2) at tt; 3 values from 2 to 2"} \
        {"status": "error", "text": "3 of 3 runs gave no value: at tt, no line 'switches_on_min = number' was printed"}
    refused $folder run datasheet.md limits.toml own.toml
} -result {1 {datasheet: row mixer_load was not measured (error): 3 of 3 runs gave no value: at tt, no line 'switches_on_min = number' was printed} 1}

test datasheet-3.10 {report judged against another limit} -body {
    set folder [copy limit]
    change [file join $folder limits.toml] {min = 14} {min = 15}
    refused $folder run datasheet.md limits.toml own.toml
} -result {1 {datasheet: row gain: report.json judged it against 'at least 14', which is not the limit in limits.toml} 1}

test datasheet-3.11 {worst corner absent from values.csv} -body {
    set folder [copy nocorner]
    change [file join $folder run spec values.csv] "gain,ss_hot,14.4936712,dB,configured\n" {}
    refused $folder run datasheet.md limits.toml own.toml
} -result {1 {datasheet: run/spec/values.csv holds no value of gain at ss_hot} 1}

test datasheet-3.12 {begin marker absent} -body {
    set folder [copy nomarker]
    change [file join $folder datasheet.md] \
        "<!-- performance table: written by make datasheet (scripts/datasheet.tcl); do not edit -->\n" {}
    refused $folder run datasheet.md limits.toml own.toml
} -result {1 {datasheet: datasheet.md needs exactly one line '<!-- performance table: written by make datasheet (scripts/datasheet.tcl); do not edit -->' and one line '<!-- end of performance table -->'} 1}

test datasheet-3.13 {end marker absent in check mode} -body {
    set folder [copy noend]
    change [file join $folder datasheet.md] "<!-- end of performance table -->\n" {}
    lrange [refused $folder --check run datasheet.md limits.toml own.toml] 0 0
} -result 1

test datasheet-3.14 {markers in the wrong order} -body {
    set folder [copy order]
    change [file join $folder datasheet.md] "<!-- end of performance table -->\n" {}
    change [file join $folder datasheet.md] "# mini datasheet\n" "# mini datasheet\n<!-- end of performance table -->\n"
    refused $folder run datasheet.md limits.toml own.toml
} -result {1 {datasheet: datasheet.md: the end marker '<!-- end of performance table -->' comes before its begin marker} 1}

# OPERATING POINTS

test datasheet-4.1 {operating points come from the ac and function runs of every corner} -body {
    set folder [copy points]
    generate $folder
    set text [contents [file join $folder datasheet.md]]
    list [regexp -line {^\| tt \| 1\.2 V \| 27 C \| 0\.265 V \| 0\.386 V \| 454 ohm \| 19\.0 ohm \| 582 ns \| 658 ns \|$} $text] \
        [regexp -line {^\| ff_hot \|.*\| 0\.405, 0\.401 V \|} $text]
} -result {1 1}

test datasheet-4.2 {check mode finds a newer operating point} -body {
    set folder [copy newpoint]
    file copy -force [file join $folder expected.md] [file join $folder datasheet.md]
    change [file join $folder run spec function ss_hot post.log] {range_settle_rise_ns = 701.4} {range_settle_rise_ns = 801.4}
    lassign [verify $folder] code output
    list $code [lrange [split $output \n] 0 1] [lindex [split $output \n] end]
} -result {1 {{- | ss_hot | 1.08 V | 85 C | 0.230 V | 0.335 V | 757 ohm | 26.9 ohm | 612 ns | 701 ns |} {+ | ss_hot | 1.08 V | 85 C | 0.230 V | 0.335 V | 757 ohm | 26.9 ohm | 612 ns | 801 ns |}} {datasheet: the conditions block in datasheet.md differs from run (- datasheet, + run)}}

test datasheet-4.3 {corner without its ac log} -body {
    set folder [copy noaclog]
    file delete [file join $folder run spec ac ss_hot run.log]
    refused $folder run datasheet.md limits.toml own.toml
} -result {1 {datasheet: run/spec/ac/ss_hot/run.log not found} 1}

test datasheet-4.4 {ac log without an output level} -body {
    set folder [copy nolevel]
    change [file join $folder run spec ac tt run.log] "dc out_n 0.385944\n" {}
    refused $folder run datasheet.md limits.toml own.toml
} -result {1 {datasheet: run/spec/ac/tt/run.log gives no out_n} 1}

test datasheet-4.5 {ac log without the switch resistance} -body {
    set folder [copy noron]
    change [file join $folder run spec ac ff_hot run.log] "op ron_switch 380.2\n" {}
    refused $folder run datasheet.md limits.toml own.toml
} -result {1 {datasheet: run/spec/ac/ff_hot/run.log gives no ron_switch} 1}

test datasheet-4.7 {settling figure that is not a number} -body {
    set folder [copy badsettle]
    change [file join $folder run spec function tt post.log] {range_settle_fall_ns = 582.499147} {range_settle_fall_ns = nan}
    refused $folder run datasheet.md limits.toml own.toml
} -result {1 {datasheet: run/spec/function/tt/post.log: 'range_settle_fall_ns = nan' does not end in a number} 1}

test datasheet-4.6 {operating-point markers absent} -body {
    set folder [copy nopoints]
    change [file join $folder datasheet.md] "<!-- end of operating points -->\n" {}
    refused $folder run datasheet.md limits.toml own.toml
} -result {1 {datasheet: datasheet.md needs exactly one line '<!-- operating points: written by make datasheet (scripts/datasheet.tcl); do not edit -->' and one line '<!-- end of operating points -->'} 1}

# CLEAN UP
file delete -force $scratch
cleanupTests
