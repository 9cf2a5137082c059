package require Tcl 8.6

source [file join [file dirname [file normalize [info script]]] kit.tcl]

set devices {sg13_lv_nmos sg13_lv_pmos}
set lengths {0.13 0.5}
set width 10
set fingers 10
set vds 0.6
set vgs_start 0.3
set vgs_stop 1.0
set vgs_step 0.01
set summary_length 0.13
set summary_targets {8 10 12 15}

set columns {vgs id_per_um gm_id gm_gds ft_ghz vdsat gmb_gm}
set quantities {ids gm gds gmb cgg cgsol cgdol vdss}

# DECK

proc gmid_deck {device length} {
    global width fingers vds vgs_start vgs_stop vgs_step quantities

    # pmos is swept with negative gate and drain voltages, source and bulk at 0
    set sign [expr {$device eq "sg13_lv_pmos" ? -1 : 1}]
    set inner "@n.xm1.n$device"
    set saved {}
    foreach name $quantities {
        lappend saved "$inner\[$name\]"
    }
    set saved [join $saved " "]

    return [join [list \
        "gm/Id curve of $device L=${length}u" \
        [kit::lib cornerMOSlv.lib mos_tt] \
        ".temp 27" \
        "vg g 0 [expr {$sign * $vgs_start}]" \
        "vd d 0 [expr {$sign * $vds}]" \
        "xm1 d g 0 0 $device w=${width}u l=${length}u ng=$fingers" \
        ".save $saved" \
        ".control" \
        "set wr_singlescale" \
        "set wr_vecnames" \
        "option numdgt=12" \
        "dc vg [expr {$sign * $vgs_start}] [expr {$sign * $vgs_stop}] [expr {$sign * $vgs_step}]" \
        "wrdata [file_tag $device $length].dat $saved" \
        ".endc" \
        ".end"] \n]
}

# TABLE FROM ONE RUN

proc gmid_table {dir device length} {
    global width vgs_start vgs_stop vgs_step quantities

    set tag [file_tag $device $length]
    set data [file join $dir $tag.dat]
    file delete $data
    kit::run $dir $tag [gmid_deck $device $length]
    lassign [kit::read_columns $data] names rows

    set expected [list v-sweep]
    foreach name $quantities {
        lappend expected "@n.xm1.n$device\[$name\]"
    }
    if {$names ne $expected} {
        error "$tag: columns in $data are {$names}, expected {$expected}"
    }
    set count [expr {round(($vgs_stop - $vgs_start) / $vgs_step) + 1}]
    if {[llength $rows] != $count} {
        error "$tag: [llength $rows] sweep points, expected $count"
    }

    set table {}
    set index 0
    foreach row $rows {
        lassign $row sweep ids gm gds gmb cgg cgsol cgdol vdss
        set vgs [expr {abs($sweep)}]
        set grid [expr {$vgs_start + $index * $vgs_step}]
        if {abs($vgs - $grid) > 1e-9} {
            error "$tag: point $index is at Vgs $vgs, expected $grid"
        }
        foreach {name value} [list ids $ids gm $gm gds $gds vdss $vdss] {
            if {$value <= 0} {
                error "$tag: $name is $value at Vgs $vgs"
            }
        }

        # cgg of PSP is intrinsic only, the overlap terms are reported apart
        set gate_cap [expr {$cgg + $cgsol + $cgdol}]
        if {$gate_cap <= 0} {
            error "$tag: gate capacitance is $gate_cap at Vgs $vgs"
        }

        lappend table [list $vgs \
            [expr {$ids / $width * 1e6}] \
            [expr {$gm / $ids}] \
            [expr {$gm / $gds}] \
            [expr {$gm / (2 * acos(-1) * $gate_cap) / 1e9}] \
            $vdss \
            [expr {$gmb / $gm}]]
        incr index
    }
    return $table
}

proc file_tag {device length} {
    return ${device}_l[expr {round($length * 1000)}]n
}

proc write_table {file device length table} {
    global width fingers vds columns
    set channel [open $file w]
    puts $channel "# $device W = $width um, ng = $fingers, L = $length um, |Vds| = $vds V, mos_tt, 27 C"
    puts $channel "# vgs and vdsat in V (magnitudes), id_per_um in uA/um, gm_id in 1/V"
    puts $channel "# ft_ghz is gm / (2 pi (cgg + cgsol + cgdol)) in GHz"
    puts $channel [format_row $columns]
    foreach row $table {
        lassign $row vgs density gm_id gm_gds ft vdsat gmb_gm
        puts $channel [format_row [list \
            [format %.3f $vgs] [format %.6g $density] [format %.4f $gm_id] \
            [format %.2f $gm_gds] [format %.3f $ft] [format %.4f $vdsat] \
            [format %.4f $gmb_gm]]]
    }
    close $channel
}

proc format_row {fields} {
    set text {}
    foreach field $fields {
        append text [format %-12s $field]
    }
    return [string trimright $text]
}

# INTERPOLATION AT A GIVEN gm/Id

# gm/Id falls with Vgs above threshold, so the table is walked down from
# strong inversion and the first bracket is taken.
proc at_gm_id {table target} {
    for {set index [expr {[llength $table] - 1}]} {$index > 0} {incr index -1} {
        set upper [lindex $table $index]
        set lower [lindex $table [expr {$index - 1}]]
        set high [lindex $upper 2]
        set low [lindex $lower 2]
        if {($low - $target) * ($high - $target) <= 0 && $low != $high} {
            set fraction [expr {($target - $low) / double($high - $low)}]
            set result {}
            foreach a $lower b $upper {
                lappend result [expr {$a + $fraction * ($b - $a)}]
            }
            return $result
        }
    }
    error "gm/Id $target is outside the swept range"
}

# MAIN

proc main {arguments} {
    global devices lengths summary_length summary_targets vds

    if {[llength $arguments] != 1} {
        error "usage: tclsh scripts/gmid.tcl OUTPUT_FOLDER"
    }
    set output [lindex $arguments 0]
    file mkdir $output
    set dir [kit::rundir]

    foreach device $devices {
        foreach length $lengths {
            set table [gmid_table $dir $device $length]
            set file [file join $output [file_tag $device $length].txt]
            write_table $file $device $length $table
            puts "wrote $file ([llength $table] points)"
            dict set tables $device $length $table
        }
    }

    foreach device $devices {
        puts ""
        puts "$device L = $summary_length um, |Vds| = $vds V"
        puts [format_row {gm_id vgs id_per_um gm_gds ft_ghz vdsat}]
        set table [dict get $tables $device $summary_length]
        foreach target $summary_targets {
            lassign [at_gm_id $table $target] vgs density gm_id gm_gds ft vdsat
            puts [format_row [list $target [format %.3f $vgs] [format %.3f $density] \
                [format %.1f $gm_gds] [format %.2f $ft] [format %.3f $vdsat]]]
        }
    }

    file delete -force $dir
}

if {[catch {main $argv} message]} {
    puts stderr "gmid: $message"
    exit 1
}
