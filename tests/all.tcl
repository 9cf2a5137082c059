package require Tcl 8.6

set here [file dirname [file normalize [info script]]]

proc fail {message} {
    puts stderr "all.tcl: $message"
    exit 1
}

# KNOWN MISSES
set misses [dict create]
set listing [file join $here misses.txt]
if {![file isfile $listing]} {
    fail "$listing not found"
}
set channel [open $listing r]
set number 0
foreach line [split [read $channel] \n] {
    incr number
    set line [string trim $line]
    if {$line eq "" || [string index $line 0] eq "#"} {
        continue
    }
    if {![regexp {^(\S+)\s+(\S+)\s+(\S.*)$} $line -> file test reason]} {
        close $channel
        fail "misses.txt line $number: expected 'FILE TESTNAME  reason'"
    }
    dict set misses [list [file tail $file] $test] $reason
}
close $channel

# CHILD HARNESS
# Every test file runs in its own tclsh. A write trace on tcltest's counters
# records the names of the tests run, skipped and failed, because tcltest
# keeps no such list and a test file is free to change its own verbosity. An exit
# inside the test file still reports what ran before it.
set harness {
    package require tcltest
    set ::argv {}
    set ::argc 0
    array set ::tally {Total 0 Passed 0 Skipped 0 Failed 0}
    array set ::seen {Total 0 Passed 0 Skipped 0 Failed 0}
    array set ::names {Total {} Skipped {} Failed {}}

    proc ::count {array key operation} {
        if {$key ni {Total Passed Skipped Failed}} {
            return
        }
        set value $::tcltest::numTests($key)
        if {$value > $::seen($key)} {
            incr ::tally($key) [expr {$value - $::seen($key)}]
            if {$key ne "Passed" && ![catch {uplevel 1 {set name}} test]} {
                lappend ::names($key) $test
            }
        }
        set ::seen($key) $value
    }
    trace add variable ::tcltest::numTests write ::count

    proc ::summary {} {
        flush stdout
        puts "@@result [list [array get ::tally] [array get ::names]]"
        flush stdout
    }
    rename ::exit ::harness_exit
    proc ::exit {{code 0}} {
        if {$code != 0} {
            puts "@@load [list "test file called exit $code"]"
        }
        ::summary
        ::harness_exit $code
    }

    if {[catch {uplevel #0 [list source $::file]} message]} {
        puts "@@load [list [lindex [split $message \n] 0]]"
    }
    ::summary
    ::harness_exit 0
}

# RUN
set files [lsort [glob -nocomplain -directory $here *.test]]
if {![llength $files]} {
    fail "no test files in $here"
}

set passed 0
set failed 0
set skipped 0
set broken 0
set ran [dict create]
foreach path $files {
    set name [file tail $path]
    set script "[list set ::file $path]\n$harness"
    if {[catch {exec [info nameofexecutable] << $script 2>@1} output options]
            && [lindex [dict get $options -errorcode] 0] eq "CHILDSTATUS"} {
        regsub {\n?child process exited abnormally$} $output "" output
    }
    set result ""
    set load ""
    foreach line [split $output \n] {
        if {[string match "@@result *" $line]} {
            set result [lindex [string range $line 9 end] 0]
            set names [lindex [string range $line 9 end] 1]
        } elseif {[string match "@@load *" $line]} {
            set load [lindex [string range $line 7 end] 0]
        } else {
            puts $line
        }
    }

    if {$result eq ""} {
        puts "load error: $name: no result (the test file crashed or exited early)"
        incr failed
        incr broken
        continue
    }
    if {$load ne ""} {
        puts "load error: $name: $load"
        incr failed
        incr broken
    }
    incr passed [dict get $result Passed]
    incr failed [dict get $result Failed]
    incr skipped [dict get $result Skipped]
    foreach test [dict get $names Total] {
        dict set ran [list $name $test] ran
    }
    foreach test [dict get $names Skipped] {
        dict set ran [list $name $test] skipped
    }
    foreach test [dict get $names Failed] {
        if {[dict exists $misses [list $name $test]]} {
            puts "known miss: $name $test  [dict get $misses [list $name $test]]"
            dict unset misses [list $name $test]
        } else {
            puts "failed: $name $test"
            incr broken
        }
    }
}

# Every listed miss left over passed, was skipped or never ran, so the
# list is stale.
dict for {key reason} $misses {
    lassign $key name test
    if {![dict exists $ran $key]} {
        puts "listed miss not run: $name $test  $reason"
    } elseif {[dict get $ran $key] eq "skipped"} {
        puts "listed miss skipped: $name $test  $reason"
    } else {
        puts "listed miss now passes: $name $test  $reason"
    }
    incr broken
}

if {$passed + $failed == 0} {
    puts "no test ran"
    incr broken
}

set line "$passed passed, $failed failed"
if {$skipped} {
    append line ", $skipped skipped"
}
puts $line
exit [expr {$broken > 0}]
