# PARAMETERS
set unit_w       25      ;# XMCG and XMCS unit, total width (um)
set unit_l       0.13
set unit_nf      10
set cg_units     4
set cs_units     16
set array_cols   5       ;# active columns of the CG and CS array
set casc_w       240     ;# XMCASC
set casc_nf      96
set switch_l     0.13    ;# range switches, Ct switches and inverters
set res_w        2       ;# rsil load unit
set res_l        6.6
set r1b_units    17      ;# vdd to mid_cg
set r1a_units    2       ;# mid_cg to out_cg
set r2bp_units   9       ;# vdd to mid_cs, first string
set r2bq_units   8       ;# vdd to mid_cs, second string
set r2a_units    1       ;# mid_cs to out_cs, each string
set rb_w         2       ;# XRB, rsil
set rb_l         50.4
set rg_w         0.5     ;# XRG, rppd
set rg_l         39
set cc2_size     68      ;# XCC2
set cdec_size    40      ;# XCDCG and XCDCASC
set ct_size      16      ;# XCT1 and XCT2
set sw1_w        60      ;# XMSW1
set sw1_nf       20
set sw2_w        210     ;# XMSW2
set sw2_nf       70
set mct_w        24      ;# XMCT1 and XMCT2
set mct_nf       6
set inv1p_w      2       ;# XMI1P, one finger
set inv1n_w      1       ;# XMI1N, one finger
set inv2p_w      4       ;# XMI2P
set inv2p_nf     2
set inv2n_w      2       ;# XMI2N, one finger

# Generated cell names carry a random suffix; a fixed seed keeps the GDS repeatable.
random seed 12345
load lombal_core
drc off

# DRAWING HELPERS
# Contacts over half of each finger on the large devices shorten the metal1 fingers, which set
# most of their drain to source capacitance. The cost is a little source and drain resistance.
set cover 50
proc grid {v} {return [format %.3f [expr {round($v / 0.005) * 0.005}]]}

proc rect {layer x1 y1 x2 y2} {
    box [grid [expr {min($x1, $x2)}]] [grid [expr {min($y1, $y2)}]] \
        [grid [expr {max($x1, $x2)}]] [grid [expr {max($y1, $y2)}]]
    paint $layer
}

# Wire of a given width between two points on one axis
proc wire {layer width x1 y1 x2 y2} {
    set h [expr {$width / 2.0}]
    if {$x1 == $x2} {
        rect $layer [expr {$x1 - $h}] $y1 [expr {$x2 + $h}] $y2
    } else {
        rect $layer $x1 [expr {$y1 - $h}] $x2 [expr {$y2 + $h}]
    }
}

# Stacked vias from metal lo to metal hi at one point (metal6 is TopMetal1)
proc stack {x y lo hi} {
    set x [grid $x]
    set y [grid $y]
    for {set level $lo} {$level < $hi} {incr level} {
        set upper [expr {$level + 1}]
        rect metal$level [expr {$x - 0.41}] [expr {$y - 0.41}] [expr {$x + 0.41}] [expr {$y + 0.41}]
        if {$upper == 6} {
            rect metal6 [expr {$x - 0.82}] [expr {$y - 0.82}] [expr {$x + 0.82}] [expr {$y + 0.82}]
        } else {
            rect metal$upper [expr {$x - 0.41}] [expr {$y - 0.41}] [expr {$x + 0.41}] [expr {$y + 0.41}]
        }
    }
    for {set level $lo} {$level < $hi} {incr level} {
        rect via$level [expr {$x - 0.31}] [expr {$y - 0.31}] [expr {$x + 0.31}] [expr {$y + 0.31}]
    }
}

proc pin {name layer x y} {
    box [grid [expr {$x - 0.1}]] [grid [expr {$y - 0.1}]] [grid [expr {$x + 0.1}]] [grid [expr {$y + 0.1}]]
    label $name c $layer
    port make
}

# MOS placed by its centre, with its own guard ring, or without one and with gate contacts at
# the top only for a unit of the shared-ring array
proc mos {name type cx cy fw nf l {cover 100} {ring 1}} {
    if {$ring} {
        set x [expr {$cx - $nf * 0.255 - 0.51}]
        set y [expr {$cy - $fw / 2.0 - 0.59}]
    } else {
        set x [expr {$cx - $nf * 0.255 - 0.15}]
        set y [expr {$cy - $fw / 2.0 - 0.18}]
    }
    box [grid $x] [grid $y] [grid $x] [grid $y]
    magic::gencell sg13g2::$type $name w $fw l $l nf $nf guard $ring botc $ring viasrc 0 viadrn 0 \
        viagate 0 conn_gates 1 diffcov $cover
}

proc stripes {cx nf parity} {
    set xs {}
    for {set k $parity} {$k <= $nf} {incr k 2} {
        lappend xs [expr {$cx + ($k - $nf / 2.0) * 0.51}]
    }
    return $xs
}

# Metal2 straps of one MOS, odd stripes in one half and even stripes in the other, and one gate
# strap. The even side may be tied to the guard ring. Returns the odd, even and gate y ranges.
proc mos_straps {cx cy fw nf {odd_side upper} {gate_side top} {tie_even 0} {cover 100} {bottom_gate 1}} {
    set hw [expr {$fw / 2.0}]
    set hx [expr {$nf * 0.255 + 0.51}]
    set reach [expr {$cover / 100.0 * ($hw - 0.07)}]
    if {$hw >= 0.8} {
        set upper [list [expr {$cy + 0.2}] [expr {$cy + $reach - 0.08}]]
        set lower [list [expr {$cy - $reach + 0.08}] [expr {$cy - 0.2}]]
    } else {
        set upper [list [expr {$cy - $hw + 0.12}] [expr {$cy + $hw - 0.12}]]
        set lower $upper
    }
    if {$odd_side eq "upper"} {
        set ranges [list 1 $upper 0 $lower]
    } else {
        set ranges [list 1 $lower 0 $upper]
    }
    set result {}
    foreach {parity span} $ranges {
        lassign $span y1 y2
        set xs [stripes $cx $nf $parity]
        set x1 [expr {[lindex $xs 0] - 0.13}]
        set x2 [expr {[lindex $xs end] + 0.13}]
        if {$parity == 0 && $tie_even} {
            set x1 [expr {$cx - $hx - 0.13}]
            if {$hw >= 0.8 || $nf > 1} {set x2 [expr {$cx + $hx + 0.13}]}
        }
        rect metal2 $x1 $y1 $x2 $y2
        foreach x $xs {
            rect via1 [expr {$x - 0.1}] [expr {$y1 + 0.05}] [expr {$x + 0.1}] [expr {$y2 - 0.05}]
        }
        if {$parity == 0 && $tie_even} {
            foreach x [list [expr {$cx - $hx}] [expr {$cx + $hx}]] {
                if {$x < $x1 || $x > $x2} continue
                rect metal1 [expr {$x - 0.13}] $y1 [expr {$x + 0.13}] $y2
                rect via1 [expr {$x - 0.1}] [expr {$y1 + 0.05}] [expr {$x + 0.1}] [expr {$y2 - 0.05}]
            }
        }
        lappend result $span
    }
    if {$gate_side eq "top"} {
        set g [list [expr {$cy + $hw + 0.11}] [expr {$cy + $hw + 0.33}]]
    } else {
        set g [list [expr {$cy - $hw - 0.33}] [expr {$cy - $hw - 0.11}]]
    }
    lassign $g y1 y2
    set gx [expr {$nf * 0.255}]
    set bars [list [expr {$cy + $hw + 0.11}]]
    if {$bottom_gate} {lappend bars [expr {$cy - $hw - 0.33}]}
    foreach bar $bars {
        rect metal1 [expr {$cx - $gx}] $bar [expr {$cx + $gx}] [expr {$bar + 0.22}]
    }
    set mx [expr {max($gx, 0.4)}]
    rect metal2 [expr {$cx - $mx}] $y1 [expr {$cx + $mx}] $y2
    set count [expr {max(1, int($gx / 0.6))}]
    for {set i 0} {$i < $count} {incr i} {
        set x [grid [expr {$cx - $gx + (2 * $i + 1) * $gx / $count}]]
        rect via1 [expr {$x - 0.1}] [expr {$y1 + 0.01}] [expr {$x + 0.1}] [expr {$y2 - 0.01}]
    }
    lappend result $g
    return $result
}

# Via2 from a strap onto a metal3 line at x
proc tap2 {x span} {
    set x [grid $x]
    lassign $span y1 y2
    set inset [expr {($y2 - $y1) > 0.4 ? 0.05 : 0.01}]
    rect via2 [expr {$x - 0.1}] [expr {$y1 + $inset}] [expr {$x + 0.1}] [expr {$y2 - $inset}]
}

# Via2 onto a strap and a metal3 leg to y, then vias up to metal hi
proc riser {x span y {hi 3}} {
    set x [grid $x]
    lassign $span y1 y2
    tap2 $x $span
    wire metal3 0.4 $x [expr {$y < $y1 ? $y2 : $y1}] $x $y
    if {$hi > 3} {stack $x $y 3 $hi}
}

# First x from x0, in steps along dir, at least gap from every x in others
proc clear_of {x0 dir others {gap 1.2}} {
    set x $x0
    set moved 1
    while {$moved} {
        set moved 0
        foreach other $others {
            if {abs($x - $other) < $gap} {
                set x [expr {$x + $dir * 0.51}]
                set moved 1
                break
            }
        }
    }
    return $x
}

# Dummy MOS: drain, source and gate joined in metal1, with a bar across the fingers from x1 to x2
# and a spine at the centre from y1 to y2, either of which may run on to the ring
proc mos_dummy {cx cy fw x1 x2 y1 y2} {
    rect metal1 $x1 [expr {$cy - 0.2}] $x2 [expr {$cy + 0.2}]
    rect metal1 [expr {$cx - 0.13}] [expr {min($y1, $cy)}] [expr {$cx + 0.13}] [expr {max($y2, $cy + $fw / 2.0 + 0.33)}]
}

# Sites of a rows x cols grid nearest the centre, taken in mirrored pairs
proc centroid_sites {rows cols count} {
    set rc [expr {($rows - 1) / 2.0}]
    set cc [expr {($cols - 1) / 2.0}]
    set sites {}
    for {set r 0} {$r < $rows} {incr r} {
        for {set c 0} {$c < $cols} {incr c} {
            lappend sites [list [expr {hypot($r - $rc, $c - $cc)}] $r $c]
        }
    }
    set picked {}
    foreach site [lsort -real -index 0 $sites] {
        if {[llength $picked] >= $count} break
        lassign $site d r c
        if {"$r $c" in $picked} continue
        lappend picked "$r $c"
        set mirror "[expr {$rows - 1 - $r}] [expr {$cols - 1 - $c}]"
        if {[llength $picked] < $count && $mirror ni $picked} {lappend picked $mirror}
    }
    return $picked
}

# Mirrored interleave of na a-units and nb b-units
proc interleave {na nb} {
    set left {}
    set ha [expr {$na / 2}]
    set hb [expr {$nb / 2}]
    set turn a
    while {$ha + $hb > 0} {
        if {($turn eq "a" && $ha > 0) || $hb == 0} {
            lappend left a
            incr ha -1
            set turn b
        } else {
            lappend left b
            incr hb -1
            set turn a
        }
    }
    set middle {}
    if {$na % 2} {lappend middle a}
    if {$nb % 2} {lappend middle b}
    return [concat $left $middle [lreverse $left]]
}

# CG AND CS ARRAY
set fw [expr {double($unit_w) / $unit_nf}]
set unit_span [expr {$unit_nf * 0.51 + 0.3}]
set px [expr {$unit_span + 0.6}]
set py [expr {$fw + 1.0}]
set rows [expr {($cg_units + $cs_units + $array_cols - 1) / $array_cols}]
set grid_cols [expr {$array_cols + 2}]
set grid_rows [expr {$rows + 2}]
set array_x 0.0
set array_y 0.0
set array_top [expr {$array_y + $grid_rows * $py}]
set array_right [expr {$array_x + $grid_cols * $px}]

# Unit kinds, CG nearest the centre
set cg_sites [centroid_sites $rows $array_cols $cg_units]
set cs_left $cs_units
for {set r 0} {$r < $grid_rows} {incr r} {
    for {set c 0} {$c < $grid_cols} {incr c} {
        set kind dummy
        if {$r > 0 && $r <= $rows && $c > 0 && $c <= $array_cols} {
            if {"[expr {$r - 1}] [expr {$c - 1}]" in $cg_sites} {
                set kind cg
            } elseif {$cs_left > 0} {
                set kind cs
                incr cs_left -1
            }
        }
        set unit_kind($r,$c) $kind
    }
}

# Shared substrate ring around the array
set ring(left)   [expr {$array_x - 0.5}]
set ring(right)  [expr {$array_right + 0.5}]
set ring(bottom) [expr {$array_y - 0.5}]
set ring(top)    [expr {$array_top + 0.3}]
foreach {x1 y1 x2 y2} [list $ring(left) $ring(bottom) $ring(right) $ring(bottom) \
        $ring(left) $ring(top) $ring(right) $ring(top) \
        $ring(left) $ring(bottom) $ring(left) $ring(top) \
        $ring(right) $ring(bottom) $ring(right) $ring(top)] {
    rect psd [expr {$x1 - 0.18}] [expr {$y1 - 0.18}] [expr {$x2 + 0.18}] [expr {$y2 + 0.18}]
    rect psc [expr {$x1 - 0.08}] [expr {$y1 - 0.08}] [expr {$x2 + 0.08}] [expr {$y2 + 0.08}]
    rect metal1 [expr {$x1 - 0.13}] [expr {$y1 - 0.13}] [expr {$x2 + 0.13}] [expr {$y2 + 0.13}]
}

# Metal3 trunks of a column. Every trunk must land inside the narrower of the drain and source straps.
set strap_reach [expr {(($unit_nf - 1) / 2) * 0.51 + ($unit_nf % 2 ? 0.255 : 0.0) + 0.13 - 0.15}]
set slot_pitch [expr {min(0.9, 2.0 * $strap_reach / 5.0)}]
set trunk_w [expr {min(0.4, $slot_pitch - 0.22)}]
set slot_names {g_cs vb_cg rf_in vss d_cs out_cg}
foreach name $slot_names index {0 1 2 3 4 5} {
    set slot($name) [grid [expr {($index - 2.5) * $slot_pitch}]]
}
# vb_cg runs between out_cg and rf_in, so that the two stay apart.
set bus_y(out_cg) [expr {$array_top + 1.0}]
set bus_y(vb_cg)  [expr {$array_top + 2.2}]
set bus_y(rf_in)  [expr {$array_top + 3.4}]
set top_bus $bus_y(rf_in)
set bus_y(vss)    [expr {$array_y - 1.0}]
set bus_y(g_cs)   [expr {$array_y - 2.2}]

# Units and their straps. The CG drain strap takes the half away from the gate strap, which
# keeps vb_cg off out_cg.
set index 0
for {set r 0} {$r < $grid_rows} {incr r} {
    for {set c 0} {$c < $grid_cols} {incr c} {
        set cx [expr {$array_x + ($c + 0.5) * $px}]
        set cy [expr {$array_y + $r * $py + $fw / 2.0 + 0.405}]
        incr index
        mos unit$index sg13_lv_nmos $cx $cy $fw $unit_nf $unit_l $cover 0
        switch $unit_kind($r,$c) {
            dummy {
                set x1 [expr {$c == 0 ? $ring(left) : $cx - $unit_span / 2.0 + 0.02}]
                set x2 [expr {$c == $grid_cols - 1 ? $ring(right) : $cx + $unit_span / 2.0 - 0.02}]
                set y1 [expr {$r == 0 ? $ring(bottom) : $cy}]
                set y2 [expr {$r == $grid_rows - 1 ? $ring(top) : $cy}]
                mos_dummy $cx $cy $fw $x1 $x2 $y1 $y2
            }
            cg {
                lassign [mos_straps $cx $cy $fw $unit_nf lower top 0 $cover 0] drain source gate
                lappend taps($c,out_cg) [list $cy $drain]
                lappend taps($c,rf_in) [list $cy $source]
                lappend taps($c,vb_cg) [list $cy $gate]
            }
            cs {
                lassign [mos_straps $cx $cy $fw $unit_nf upper top 0 $cover 0] drain source gate
                lappend taps($c,d_cs) [list $cy $drain]
                lappend taps($c,vss) [list $cy $source]
                lappend taps($c,g_cs) [list $cy $gate]
            }
        }
    }
}

# CASCODE
set casc_fw [expr {double($casc_w) / $casc_nf}]
set casc_hy [expr {$casc_fw / 2.0 + 0.59}]
set casc_x [expr {($array_x + $array_right) / 2.0}]
set casc_y [expr {$array_y - 3.4 - $casc_hy}]
mos cascode sg13_lv_nmos $casc_x $casc_y $casc_fw $casc_nf $unit_l $cover
# Drain strap below, gate strap at the top, so that out_cs runs clear of vb_casc.
lassign [mos_straps $casc_x $casc_y $casc_fw $casc_nf lower top 0 $cover] casc_drain casc_source casc_gate
set bus_y(out_cs)  [expr {$casc_y - $casc_hy - 1.0}]
set bus_y(vb_casc) [expr {$casc_y - $casc_hy - 2.6}]

# Metal1 ties from the cascode ring to the array ring, and the array ring down to the vss bus
foreach x [list $ring(left) $ring(right)] {
    rect metal1 [expr {$x - 0.16}] [expr {$casc_y + $casc_hy}] [expr {$x + 0.16}] $ring(bottom)
}
stack $ring(left) $bus_y(vss) 1 4

# ARRAY TRUNKS AND BUSES
foreach net {out_cg rf_in vb_cg vss g_cs d_cs} {set bus_span($net) {}}
for {set c 1} {$c <= $array_cols} {incr c} {
    set cx [expr {$array_x + ($c + 0.5) * $px}]
    foreach net $slot_names {
        if {![info exists taps($c,$net)]} continue
        set x [expr {$cx + $slot($net)}]
        set ends {}
        foreach tap $taps($c,$net) {
            lassign $tap cy span
            tap2 $x $span
            lappend ends {*}$span
            if {$net eq "out_cg"} {
                lassign $span y1 y2
                set ym [grid [expr {($y1 + $y2) / 2.0}]]
                rect metal3 [expr {$x - 0.15}] [expr {min($y1, $ym - 0.25)}] [expr {$x + 0.15}] [expr {max($y2, $ym + 0.25)}]
                rect via3 [expr {$x - 0.1}] [expr {$ym - 0.1}] [expr {$x + 0.1}] [expr {$ym + 0.1}]
            }
        }
        set low [tcl::mathfunc::min {*}$ends]
        set high [tcl::mathfunc::max {*}$ends]
        if {$net eq "d_cs"} {
            lassign $casc_source y1 y2
            wire metal3 $trunk_w $x $y1 $x $high
            tap2 $x $casc_source
            lassign $casc_drain y1 y2
            wire metal3 $trunk_w $x $y2 $x $bus_y(out_cs)
            tap2 $x $casc_drain
            rect via3 [expr {$x - 0.1}] [expr {$bus_y(out_cs) - 0.2}] [expr {$x + 0.1}] [expr {$bus_y(out_cs) + 0.2}]
            lappend bus_span(out_cs) $x
            set xg [expr {$cx + $slot(vb_cg)}]
            wire metal3 $trunk_w $xg [lindex $casc_gate 1] $xg $bus_y(vb_casc)
            tap2 $xg $casc_gate
            rect via3 [expr {$xg - 0.1}] [expr {$bus_y(vb_casc) - 0.2}] [expr {$xg + 0.1}] [expr {$bus_y(vb_casc) + 0.2}]
            lappend bus_span(vb_casc) $xg
            continue
        }
        # The out_cg trunk runs on metal4, a layer further from the straps it crosses.
        if {$net eq "out_cg"} {
            wire metal4 0.3 $x $low $x $bus_y($net)
            lappend bus_span($net) $x
            continue
        } elseif {$net in {rf_in vb_cg}} {
            wire metal3 $trunk_w $x $low $x [expr {$bus_y($net) + 0.3}]
        } else {
            wire metal3 $trunk_w $x [expr {$bus_y($net) - 0.3}] $x $high
        }
        rect via3 [expr {$x - 0.1}] [expr {$bus_y($net) - 0.2}] [expr {$x + 0.1}] [expr {$bus_y($net) + 0.2}]
        lappend bus_span($net) $x
    }
}

# LOAD RESISTOR ROW
proc res {name type cx cy w l {cap 0.35}} {
    box [grid [expr {$cx - $w / 2.0}]] [grid [expr {$cy - $l / 2.0 - $cap}]] \
        [grid [expr {$cx - $w / 2.0}]] [grid [expr {$cy - $l / 2.0 - $cap}]]
    magic::gencell sg13g2::$type $name w $w l $l bar 0 guard 0
}

set res_pitch [expr {$res_w + 1.0}]
set r1_units [expr {$r1b_units + $r1a_units}]
set r2p_units [expr {$r2bp_units + $r2a_units}]
set r2q_units [expr {$r2bq_units + $r2a_units}]
set order [interleave $r1_units [expr {$r2p_units + $r2q_units}]]
set sites [expr {[llength $order] + 2}]
# The row is held at its left end, where the CS-side switch and Ct sit beside the vb_cg
# decoupling capacitor, and grows to the right with the unit count.
set row_x [expr {$array_x - 69.2}]
set head [expr {$res_l / 2.0 + 0.2}]
set head_out [expr {$res_l / 2.0 + 0.345}]
set escape_y [expr {$top_bus + 10.5}]
set rail_offset [expr {$head_out + 3.75}]
set row_y [expr {$escape_y + 1.25 + $rail_offset}]
foreach side {1 -1} {
    set rail_y($side) [expr {$row_y + $side * $rail_offset}]
    foreach string {r1 p q} index {0 1 2} {
        set track_y($string,$side) [expr {$row_y + $side * ($head_out + 0.6 + $index)}]
    }
}
proc site_x {i} {return [expr {$::row_x + ($i + 0.5) * $::res_pitch}]}

# R1 runs left to right and the R2 strings right to left, so out_cg and out_cs leave
# from opposite ends of the row.
set chain(r1) {}
set b_sites {}
set i 0
foreach kind $order {
    incr i
    if {$kind eq "a"} {lappend chain(r1) $i} else {lappend b_sites $i}
}
set chain(p) {}
set chain(q) {}
foreach site [lreverse $b_sites] kind [interleave $r2p_units $r2q_units] {
    if {$kind eq "a"} {lappend chain(p) $site} else {lappend chain(q) $site}
}
set mid_units(r1) $r1b_units
set mid_units(p) $r2bp_units
set mid_units(q) $r2bq_units

for {set i 0} {$i < $sites} {incr i} {
    res load$i rsil [site_x $i] $row_y $res_w $res_l
}

# Metal2 stub from a resistor end to a metal3 line at y
proc res_end {x side y} {
    set from [expr {$::row_y + $side * $::head}]
    wire metal2 0.6 $x $from $x [expr {$y + $side * 0.25}]
    rect via2 [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
}

# Dummies at both row ends, shorted and held at vdd
foreach i [list 0 [expr {$sites - 1}]] {
    wire metal2 1.0 [site_x $i] [expr {$row_y - $head}] [site_x $i] [expr {$row_y + $head}]
    foreach side {1 -1} {res_end [site_x $i] $side $rail_y($side)}
}

# Strings and their links. Each string starts on the side that leaves the free end of its last
# unit at the bottom, facing the array.
foreach string {r1 p q} {
    set units $chain($string)
    set n [llength $units]
    set offset [expr {$n % 2}]
    for {set k 0} {$k < $n} {incr k} {
        set out_side($k) [expr {($k + $offset) % 2 == 0 ? 1 : -1}]
    }
    set x0 [site_x [lindex $units 0]]
    res_end $x0 [expr {-$out_side(0)}] $rail_y([expr {-$out_side(0)}])
    for {set k 0} {$k < $n - 1} {incr k} {
        set side $out_side($k)
        set xa [site_x [lindex $units $k]]
        set xb [site_x [lindex $units [expr {$k + 1}]]]
        set y $track_y($string,$side)
        res_end $xa $side $y
        res_end $xb $side $y
        wire metal3 0.5 [expr {min($xa, $xb) - 0.25}] $y [expr {max($xa, $xb) + 0.25}] $y
    }
    set base $mid_units($string)
    set tap [expr {$base < $n - 1 ? $base : $base - 1}]
    set x [site_x [lindex $units $tap]]
    set y $track_y($string,$out_side([expr {$base - 1}]))
    rect via3 [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
    wire metal4 0.6 $x [expr {$y + 0.3}] $x $escape_y
    set escape($string,mid) $x
    set x [site_x [lindex $units end]]
    wire metal2 0.6 $x [expr {$row_y - $head}] $x $escape_y
    stack $x $escape_y 2 4
    set escape($string,out) $x
}

proc cap {name cx cy size} {
    set half [expr {$size / 2.0 + 0.6}]
    box [grid [expr {$cx - $half}]] [grid [expr {$cy - $half}]] [grid [expr {$cx - $half}]] [grid [expr {$cy - $half}]]
    magic::gencell sg13g2::cap_cmim $name w $size l $size lmax $size wmax $size
}

# TopMetal1 from a stack down or up onto a capacitor's top plate
proc plate_tab {x y1 y2} {wire metal6 1.64 $x $y1 $x $y2}

# RANGE SWITCH, CG SIDE
set sw_fw [expr {double($sw1_w) / $sw1_nf}]
set sw_y [expr {$top_bus + 4.5}]
set sw1_x $escape(r1,mid)
mos sw1 sg13_lv_pmos $sw1_x $sw_y $sw_fw $sw1_nf $switch_l $cover
# The load tap takes the half away from the gate strap, here and on the CS side.
lassign [mos_straps $sw1_x $sw_y $sw_fw $sw1_nf lower top 1 $cover] sw1_drain sw1_source sw1_gate
set strap_mid [expr {([lindex $sw1_drain 0] + [lindex $sw1_drain 1]) / 2.0}]

# Load tap, gate and supply
wire metal4 0.6 $escape(r1,mid) $escape_y $escape(r1,mid) $strap_mid
stack $escape(r1,mid) $strap_mid 2 4
set hi_buf_y [expr {$rail_y(-1) - 3.7}]
set hi_n_y [expr {$rail_y(-1) - 5.2}]
set escapes [lmap key [array names escape] {set escape($key)}]
set sw1_reach [grid [expr {0.8 * $sw1_nf * 0.255}]]
set sw1_gate_x [clear_of [expr {$sw1_x - $sw1_reach}] 1 $escapes]
riser $sw1_gate_x $sw1_gate $hi_buf_y 5
riser [clear_of [expr {$sw1_x + $sw1_reach}] -1 $escapes] $sw1_source $rail_y(-1)

# Ct1 and its switch
set ct_half [expr {$ct_size / 2.0 + 0.6}]
set mct_fw [expr {double($mct_w) / $mct_nf}]
set mct_hx [expr {$mct_nf * 0.255 + 0.51}]
set mct_hy [expr {$mct_fw / 2.0 + 0.59}]
set mct_reach [grid [expr {0.75 * $mct_nf * 0.255}]]
set ct1_x [expr {max($escape(r1,out) - 0.74, $array_right + 1.0 + $ct_half)}]
set ct1_link [expr {$bus_y(out_cg) - 1.9}]
set ct1_y [expr {$ct1_link - 2.0 - $ct_half}]
cap ct1 $ct1_x $ct1_y $ct_size
wire metal4 0.6 $escape(r1,out) $escape_y $escape(r1,out) $ct1_link
stack $escape(r1,out) $ct1_link 4 6
rect metal6 [expr {min($escape(r1,out), $ct1_x) - 0.82}] [expr {$ct1_link - 0.82}] \
    [expr {max($escape(r1,out), $ct1_x) + 0.82}] [expr {$ct1_link + 0.82}]
plate_tab $ct1_x $ct1_link [expr {$ct1_y + $ct_half - 1.2}]

set mct1_x [grid [expr {$ct1_x + $ct_half + 1.5 + $mct_hx}]]
set mct1_y [grid [expr {max($ct1_y - $mct_hy - 1.0, $bus_y(vss) + 2.2 + $mct_hy)}]]
mos mct1 sg13_lv_nmos $mct1_x $mct1_y $mct_fw $mct_nf $switch_l
lassign [mos_straps $mct1_x $mct1_y $mct_fw $mct_nf upper bottom 1] mct1_drain mct1_source mct1_gate
set ct1_tab [expr {$mct1_y + $mct_hy + 1.0}]
wire metal5 0.8 [expr {$ct1_x + $ct_half - 0.5}] $ct1_tab $mct1_x $ct1_tab
stack $mct1_x $ct1_tab 3 5
riser $mct1_x $mct1_drain $ct1_tab
riser [expr {$mct1_x + $mct_reach}] $mct1_source [expr {$bus_y(vss) - 0.3}]
rect via3 [expr {$mct1_x + $mct_reach - 0.1}] [expr {$bus_y(vss) - 0.2}] [expr {$mct1_x + $mct_reach + 0.1}] [expr {$bus_y(vss) + 0.2}]
lappend bus_span(vss) [expr {$mct1_x + $mct_reach}]
set mct1_gate_y [expr {$mct1_y - $mct_hy - 1.0}]
riser [expr {$mct1_x - $mct_reach}] $mct1_gate $mct1_gate_y 5
set drop_right [expr {$mct1_x + $mct_hx + 1.5}]
wire metal5 0.6 [expr {$mct1_x - $mct_reach}] $mct1_gate_y $drop_right $mct1_gate_y
wire metal5 0.6 $drop_right [expr {$mct1_gate_y - 0.3}] $drop_right $hi_n_y

# RANGE SWITCH, CS SIDE
set sw2_fw [expr {double($sw2_w) / $sw2_nf}]
set sw2_x [expr {($escape(p,mid) + $escape(q,mid)) / 2.0}]
mos sw2 sg13_lv_pmos $sw2_x $sw_y $sw2_fw $sw2_nf $switch_l $cover
lassign [mos_straps $sw2_x $sw_y $sw2_fw $sw2_nf lower top 1 $cover] sw2_drain sw2_source sw2_gate
foreach string {p q} {
    wire metal4 0.6 $escape($string,mid) $escape_y $escape($string,mid) $strap_mid
    stack $escape($string,mid) $strap_mid 2 4
}
set sw2_reach [grid [expr {0.6 * $sw2_nf * 0.255}]]
riser [clear_of [expr {$sw2_x + $sw2_reach}] -1 $escapes] $sw2_gate $hi_buf_y 5
riser [clear_of [expr {$sw2_x - $sw2_reach}] 1 $escapes] $sw2_source $rail_y(-1)

# out_cs down to the cascode bus, Ct2 and its switch
set out_cs_join [expr {$escape_y - 1.2}]
set out_cs_x [expr {min($escape(p,out), $escape(q,out)) + 3.0}]
foreach string {p q} {
    wire metal4 0.6 $escape($string,out) $escape_y $escape($string,out) $out_cs_join
}
wire metal4 0.6 [expr {min($escape(p,out), $escape(q,out)) - 0.3}] $out_cs_join \
    [expr {max($escape(p,out), $escape(q,out)) + 0.3}] $out_cs_join
wire metal4 0.6 $out_cs_x $out_cs_join $out_cs_x [expr {$bus_y(out_cs) - 0.3}]
lappend bus_span(out_cs) $out_cs_x

set ct2_x [expr {$out_cs_x - 1.4 - $ct_half}]
set ct2_y [expr {$top_bus - 0.68 - $ct_half}]
cap ct2 $ct2_x $ct2_y $ct_size
stack $out_cs_x $ct2_y 4 6
wire metal6 1.64 [expr {$ct2_x + $ct_half - 1.5}] $ct2_y $out_cs_x $ct2_y
set tab_y [expr {$ct2_y - $ct_half - 2.4}]
set mct2_y [grid [expr {$tab_y - 0.91 - $mct_hy}]]
mos mct2 sg13_lv_nmos $ct2_x $mct2_y $mct_fw $mct_nf $switch_l
lassign [mos_straps $ct2_x $mct2_y $mct_fw $mct_nf upper bottom 1] mct2_drain mct2_source mct2_gate
wire metal5 0.8 $ct2_x [expr {$ct2_y - $ct_half + 0.5}] $ct2_x $tab_y
stack $ct2_x $tab_y 3 5
riser $ct2_x $mct2_drain $tab_y
set mct2_vss_y [expr {$mct2_y - $mct_hy - 1.0}]
set mct2_gate_y [expr {$mct2_y - $mct_hy - 2.5}]
riser [expr {$ct2_x + $mct_reach}] $mct2_source $mct2_vss_y 5
riser [expr {$ct2_x - $mct_reach}] $mct2_gate $mct2_gate_y 5
set inv_right [expr {min($ct2_x + 3.9, $sw2_x - $sw2_nf * 0.255 - 2.1)}]
set inv1n_x [expr {$inv_right - 12.5}]
set drop_left [expr {min($ct2_x - $ct_half - 1.8, $inv1n_x - 2.0)}]
wire metal5 0.6 $drop_left $mct2_gate_y [expr {$ct2_x - $mct_reach}] $mct2_gate_y
wire metal5 0.6 $drop_left [expr {$mct2_gate_y - 0.3}] $drop_left $hi_n_y

# DECOUPLING AND COUPLING CAPACITORS
set cdec_half [expr {$cdec_size / 2.0 + 0.6}]
set cdcg_right [expr {$array_x - 13.8}]
set cdcg_x [expr {$cdcg_right - $cdec_half}]
set cdcg_y [expr {$top_bus + 0.6 - $cdec_half}]
set cdcg_left [expr {$cdcg_x - $cdec_half}]
cap cdcg $cdcg_x $cdcg_y $cdec_size
set vb_cg_x [expr {$cdcg_right - 6.2}]
set vb_cg_y [expr {$top_bus + 1.7}]
wire metal4 0.6 $vb_cg_x $bus_y(vb_cg) $vb_cg_x $vb_cg_y
stack $vb_cg_x $vb_cg_y 4 6
plate_tab $vb_cg_x $vb_cg_y [expr {$cdcg_y + $cdec_half - 1.2}]
lappend bus_span(vb_cg) $vb_cg_x
set vss_x [expr {$cdcg_right - 1.2}]
stack $vss_x $bus_y(vss) 4 5
lappend bus_span(vss) $vss_x

# Cc2 below the cascode
set band_top [expr {$cdcg_y - $cdec_half - 2.9}]
set cc2_half [expr {$cc2_size / 2.0 + 0.6}]
set cc2_x [expr {$array_x - 11.0 + $cc2_half}]
set cc2_y [expr {$band_top - $cc2_half}]
cap cc2 $cc2_x $cc2_y $cc2_size
set rf_in_x [expr {$array_x - 5.0}]
set rf_in_y [expr {$band_top + 1.5}]
stack $rf_in_x $bus_y(rf_in) 4 5
lappend bus_span(rf_in) $rf_in_x
wire metal5 0.6 $rf_in_x $bus_y(rf_in) $rf_in_x $rf_in_y
stack $rf_in_x $rf_in_y 5 6
plate_tab $rf_in_x $rf_in_y [expr {$band_top - 1.5}]
set g_cs_x [expr {$array_x + 1.0}]
stack $g_cs_x $bus_y(g_cs) 4 5
lappend bus_span(g_cs) $g_cs_x
wire metal5 0.6 $g_cs_x $bus_y(g_cs) $g_cs_x [expr {$band_top - 0.5}]

# RB beside Cc2, its far end to the decoupling capacitor's vss plate
set rb_x [expr {$array_x - 17.0}]
set rb_top [expr {$band_top - 0.3}]
set rb_y [expr {$rb_top - $rb_l / 2.0 - 0.2}]
res rb rsil $rb_x $rb_y $rb_w $rb_l
wire metal5 0.6 $rf_in_x $rf_in_y [expr {$rb_x - 0.3}] $rf_in_y
wire metal5 0.6 $rb_x $rf_in_y $rb_x $rb_top
stack $rb_x $rb_top 2 5
set rb_bottom [expr {$rb_y - $rb_l / 2.0 - 0.2}]
stack $rb_x $rb_bottom 2 4
set rb_return [expr {$rb_x - 2.5}]
wire metal4 0.6 [expr {$rb_return - 0.3}] $rb_bottom $rb_x $rb_bottom
wire metal4 0.6 $rb_return $rb_bottom $rb_return [expr {$cdcg_y - $cdec_half + 1.1}]
stack $rb_return [expr {$cdcg_y - $cdec_half + 1.1}] 4 5

# RG beside Cc2, its far end to the Cc2 bottom plate
set rg_x [expr {$cc2_x + $cc2_half + 2.3}]
set rg_top [expr {$band_top - 0.3}]
set rg_y [expr {$rg_top - $rg_l / 2.0 - 0.24}]
res rg rppd $rg_x $rg_y $rg_w $rg_l 0.43
stack $rg_x $rg_top 2 4
set rg_bottom [expr {$rg_y - $rg_l / 2.0 - 0.24}]
stack $rg_x $rg_bottom 2 5
wire metal5 0.6 [expr {$cc2_x + $cc2_half - 0.5}] $rg_bottom $rg_x $rg_bottom

# vb_casc decoupling
set cdcasc_x [expr {$rg_x + 2.5 + $cdec_half}]
set cdcasc_y [expr {$band_top - $cdec_half}]
cap cdcasc $cdcasc_x $cdcasc_y $cdec_size
set vb_casc_x [expr {$cdcasc_x - 7.6}]
stack $vb_casc_x $bus_y(vb_casc) 4 6
plate_tab $vb_casc_x $bus_y(vb_casc) [expr {$band_top - 1.5}]
lappend bus_span(vb_casc) $vb_casc_x
set vss_return [expr {$vb_casc_x + 2.5}]
wire metal4 0.6 $vss_return $bus_y(vss) $vss_return [expr {$band_top - 1.5}]
stack $vss_return [expr {$band_top - 1.5}] 4 5
lappend bus_span(vss) $vss_return

# INVERTERS
set inv_y $sw_y
set inv1p_x [expr {$inv1n_x + 3.5}]
set inv2n_x [expr {$inv1n_x + 7.0}]
set inv2p_x [expr {$inv1n_x + 11.0}]
set inv2p_fw [expr {double($inv2p_w) / $inv2p_nf}]
mos inv1n sg13_lv_nmos $inv1n_x $inv_y $inv1n_w 1 $switch_l
mos inv1p sg13_lv_pmos $inv1p_x $inv_y $inv1p_w 1 $switch_l
mos inv2n sg13_lv_nmos $inv2n_x $inv_y $inv2n_w 1 $switch_l
mos inv2p sg13_lv_pmos $inv2p_x $inv_y $inv2p_fw $inv2p_nf $switch_l
lassign [mos_straps $inv1n_x $inv_y $inv1n_w 1 upper bottom 1] inv1n_out inv1n_rail inv1n_gate
lassign [mos_straps $inv1p_x $inv_y $inv1p_w 1 upper bottom 1] inv1p_out inv1p_rail inv1p_gate
lassign [mos_straps $inv2n_x $inv_y $inv2n_w 1 upper bottom 1] inv2n_out inv2n_rail inv2n_gate
lassign [mos_straps $inv2p_x $inv_y $inv2p_fw $inv2p_nf upper bottom 1] inv2p_out inv2p_rail inv2p_gate
set gate_join [expr {$inv_y - 3.0}]
set vss_line [expr {$inv_y - 4.1}]
set hi_n_join [expr {$escape_y - 1.2}]
set hi_buf_join [expr {$escape_y - 0.4}]

# Gate taps sit right of centre, clear of the rail risers on the left.
foreach {x gate} [list $inv1n_x $inv1n_gate $inv1p_x $inv1p_gate $inv2n_x $inv2n_gate $inv2p_x $inv2p_gate] {
    riser [expr {$x + 0.25}] $gate $gate_join 4
}
wire metal4 0.6 [expr {$inv1n_x - 0.16}] $gate_join [expr {$inv1p_x + 0.66}] $gate_join
wire metal4 0.6 [expr {$inv2n_x - 0.16}] $gate_join [expr {$inv2p_x + 0.66}] $gate_join
riser [expr {$inv1n_x - 0.7}] $inv1n_rail $vss_line 5
riser [expr {$inv2n_x - 0.765}] $inv2n_rail $vss_line 5
wire metal5 0.6 [expr {$inv1n_x - 0.7}] $vss_line [expr {$cdcg_left + 1.0}] $vss_line

# Outputs, rails and joins
foreach {x out} [list [expr {$inv1n_x + 0.255}] $inv1n_out [expr {$inv1p_x + 0.255}] $inv1p_out] {
    riser $x $out $hi_n_join 4
}
foreach {x out} [list [expr {$inv2n_x + 0.255}] $inv2n_out [lindex [stripes $inv2p_x $inv2p_nf 1] 0] $inv2p_out] {
    riser $x $out $hi_buf_join 4
}
riser [expr {$inv1p_x - 0.765}] $inv1p_rail $rail_y(-1)
riser [expr {$inv2p_x + $inv2p_nf * 0.255 + 0.51}] $inv2p_rail $rail_y(-1)
set hi_n_x [expr {($inv1p_x + $inv2n_x) / 2.0}]
set hi_buf_x [expr {$inv2p_x + $inv2p_nf * 0.255 + 0.55}]
wire metal4 0.6 [expr {$inv1n_x + 0.255 - 0.41}] $hi_n_join [expr {$hi_n_x + 0.3}] $hi_n_join
wire metal4 0.6 $hi_n_x $gate_join $hi_n_x $hi_n_join
wire metal4 0.6 [expr {$hi_n_x - 0.3}] $gate_join $inv2n_x $gate_join
stack $hi_n_x $hi_n_y 4 5
wire metal4 0.6 [expr {$inv2n_x + 0.255 - 0.41}] $hi_buf_join [expr {$hi_buf_x + 0.3}] $hi_buf_join
wire metal4 0.6 $hi_buf_x $hi_buf_join $hi_buf_x $hi_buf_y
stack $hi_buf_x $hi_buf_y 4 5
wire metal5 0.6 [expr {$ct2_x + $mct_reach}] $mct2_vss_y [expr {$cdcg_left + 1.0}] $mct2_vss_y

# CONTROL LINES
wire metal5 0.6 [expr {$drop_left - 0.3}] $hi_n_y [expr {$drop_right + 0.3}] $hi_n_y
wire metal5 0.6 $hi_buf_x $hi_buf_y $sw1_gate_x $hi_buf_y

# SUPPLY RAILS
set rail_left [expr {min($row_x - 11.0, $drop_left - 1.0)}]
set rail_right [expr {$row_x + $sites * $res_pitch + 1.0}]
foreach side {1 -1} {
    wire metal3 1.0 $rail_left $rail_y($side) $rail_right $rail_y($side)
}
foreach x [list [expr {$rail_left + 0.5}] [expr {$rail_right - 0.5}]] {
    wire metal4 0.6 $x $rail_y(-1) $x $rail_y(1)
    foreach side {1 -1} {
        rect via3 [expr {$x - 0.2}] [expr {$rail_y($side) - 0.3}] [expr {$x + 0.2}] [expr {$rail_y($side) + 0.3}]
    }
}

# BUSES
lappend bus_span(out_cg) $escape(r1,out)
lappend bus_span(out_cs) $out_cs_x
foreach net [array names bus_span] {
    if {$bus_span($net) eq {}} continue
    set x1 [expr {[tcl::mathfunc::min {*}$bus_span($net)] - 0.41}]
    set x2 [expr {[tcl::mathfunc::max {*}$bus_span($net)] + 0.41}]
    wire metal4 0.6 $x1 $bus_y($net) $x2 $bus_y($net)
}

# PORTS
pin vdd metal3 [expr {$row_x}] $rail_y(1)
pin vss metal4 [expr {$array_x - 10.0}] $bus_y(vss)
pin rf_in metal4 [expr {$array_x - 3.0}] $bus_y(rf_in)
pin vb_cg metal4 [expr {$array_x - 10.0}] $bus_y(vb_cg)
pin vb_cs metal4 $rg_x $rg_top
pin vb_casc metal4 [expr {$vb_casc_x - 3.0}] $bus_y(vb_casc)
pin hi_gain metal4 $inv1n_x $gate_join
pin out_cg metal4 [expr {$escape(r1,out) - 1.0}] $bus_y(out_cg)
pin out_cs metal4 [expr {$array_x - 20.0}] $bus_y(out_cs)

select top cell
gds write lombal_core.gds
quit -noprompt
