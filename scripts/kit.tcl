package require Tcl 8.6

namespace eval kit {
    variable pdk ihp-sg13g2
    variable ngspice ngspice
    variable osdi_files {psp103.osdi psp103_nqs.osdi r3_cmc.osdi mosvar.osdi}
    variable run_count 0

    # ngspice often keeps going and exits with status 0 after these,
    # so the log is scanned for them line by line.
    variable failure_patterns {
        {(?i)\merror\M}
        {(?i)\mfatal\M}
        {(?i)aborted}
        {(?i)interrupted}
        {(?i)too few parameters}
        {(?i)unknown (model|subckt|device|parameter)}
        {(?i)no such (vector|variable|parameter|plot|instance)}
        {(?i)no matching instances}
        {(?i)not available or has zero length}
        {(?i)singular matrix}
        {(?i)timestep too small}
        {(?i)stepping failed}
        {(?i)no convergence}
        {(?i)can(no|')t (open|find|load)}
    }
}

proc kit::fail {message} {
    return -code error -errorcode {KIT FAIL} "kit: $message"
}

# KIT LOCATION

proc kit::root {} {
    variable pdk
    if {![info exists ::env(PDK_ROOT)] || $::env(PDK_ROOT) eq ""} {
        fail "PDK_ROOT is not set"
    }
    set root [file join $::env(PDK_ROOT) $pdk]
    if {![file isdirectory $root]} {
        fail "kit $pdk not found under $::env(PDK_ROOT)"
    }
    return $root
}

proc kit::ngspice_dir {} {
    return [file join [root] libs.tech ngspice]
}

proc kit::lib {file section} {
    set path [file join [ngspice_dir] models $file]
    if {![file readable $path]} {
        fail "model file $path not found"
    }
    return ".lib $path $section"
}

proc kit::osdi_paths {} {
    variable osdi_files
    set paths {}
    foreach name $osdi_files {
        set path [file join [ngspice_dir] osdi $name]
        if {![file readable $path]} {
            fail "OSDI library $path not found"
        }
        lappend paths $path
    }
    return $paths
}

# RUN FOLDER

proc kit::rundir {{parent ""}} {
    variable run_count
    if {$parent eq ""} {
        if {[info exists ::env(TMPDIR)] && [file isdirectory $::env(TMPDIR)]} {
            set parent $::env(TMPDIR)
        } else {
            set parent /tmp
        }
    }
    find_ngspice

    # KLU is left off on purpose because it breaks .noise
    set init [list "set num_threads=1" "set ng_nomodcheck" "option sparse"]
    foreach path [osdi_paths] {
        lappend init "osdi $path"
    }

    while 1 {
        set dir [file join $parent lombal-kit-[pid]-[incr run_count]]
        if {![file exists $dir]} break
    }
    file mkdir $dir
    set channel [open [file join $dir .spiceinit] w]
    puts $channel [join $init \n]
    close $channel
    return $dir
}

# NGSPICE BATCH RUN

proc kit::find_ngspice {} {
    variable ngspice
    set command [auto_execok $ngspice]
    if {$command eq ""} {
        fail "ngspice ($ngspice) not found on PATH"
    }
    return $command
}

proc kit::run {dir name deck} {
    variable failure_patterns
    set command [find_ngspice]
    if {![file readable [file join $dir .spiceinit]]} {
        fail "$dir has no .spiceinit, make it with kit::rundir"
    }

    set deck_file [file join $dir $name.cir]
    set log_file [file join $dir $name.log]
    set channel [open $deck_file w]
    puts $channel $deck
    close $channel

    set saved_dir [pwd]
    set had_init [info exists ::env(SPICE_USERINIT_DIR)]
    if {$had_init} {
        set saved_init $::env(SPICE_USERINIT_DIR)
    }
    set ::env(SPICE_USERINIT_DIR) $dir
    cd $dir
    try {
        set status [catch {exec {*}$command -b $name.cir >& $log_file} message options]
    } finally {
        cd $saved_dir
        if {$had_init} {
            set ::env(SPICE_USERINIT_DIR) $saved_init
        } else {
            unset ::env(SPICE_USERINIT_DIR)
        }
    }

    if {![file readable $log_file]} {
        fail "$name: ngspice wrote no log ($message)"
    }
    set channel [open $log_file r]
    set log [read $channel]
    close $channel

    if {$status} {
        set code [dict get $options -errorcode]
        if {[lindex $code 0] eq "CHILDSTATUS"} {
            fail "$name: ngspice exited with status [lindex $code 2], see $log_file"
        }
        fail "$name: ngspice did not run ($message)"
    }

    set bad {}
    foreach line [split $log \n] {
        foreach pattern $failure_patterns {
            if {[regexp -- $pattern $line]} {
                lappend bad [string trim $line]
                break
            }
        }
    }
    if {[llength $bad]} {
        fail "$name: ngspice reported [join [lrange $bad 0 2] { | }] (see $log_file)"
    }
    return $log
}

# PRINTED VALUES

# Decks print scalars as "kv_NAME = VALUE" so only our own lines are read.
proc kit::value {log name} {
    set found {}
    foreach line [split $log \n] {
        if {[regexp -- "^kv_${name}\\s*=\\s*(\\S+)\\s*$" [string trim $line] -> text]} {
            lappend found $text
        }
    }
    if {[llength $found] == 0} {
        fail "no value kv_$name in the ngspice output"
    }
    if {[llength $found] > 1} {
        fail "kv_$name printed [llength $found] times"
    }
    set text [lindex $found 0]
    if {![finite $text]} {
        fail "kv_$name is not a finite number ($text)"
    }
    return [expr {double($text)}]
}

proc kit::finite {text} {
    if {![string is double -strict $text]} {
        return 0
    }
    if {[catch {expr {double($text)}} number]} {
        return 0
    }
    return [expr {$number == $number && abs($number) != Inf}]
}

proc kit::read_columns {file} {
    if {![file readable $file]} {
        fail "ngspice wrote no data file $file"
    }
    set channel [open $file r]
    set lines [split [string trim [read $channel]] \n]
    close $channel
    if {[llength $lines] < 2} {
        fail "$file holds no data rows"
    }
    set names [regexp -all -inline {\S+} [lindex $lines 0]]
    set rows {}
    set number 1
    foreach text [lrange $lines 1 end] {
        incr number
        set line [regexp -all -inline {\S+} $text]
        if {[llength $line] != [llength $names]} {
            fail "$file line $number has [llength $line] fields, expected [llength $names]"
        }
        foreach field $line {
            if {![finite $field]} {
                fail "$file line $number: bad field $field"
            }
        }
        lappend rows $line
    }
    return [list $names $rows]
}
