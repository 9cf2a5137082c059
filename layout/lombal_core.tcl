# PARAMETERS
set unit_w       25      ;# XMCG and XMCS unit, total width (um)
set unit_l       0.13
set unit_nf      10
set cg_units     4
set cs_units     16
set array_cols   5       ;# active columns of the CG and CS array
set array_rows   4
set cg_sites     {{1 1} {1 3} {2 1} {2 3}}   ;# row and column of each CG unit in the active array
set casc_w       360     ;# XMCASC
set casc_nf      144
set switch_l     0.13    ;# range switches, Ct switches and inverters
set res_w        2       ;# rsil load unit
set res_l        6.6
set r1b_units    15      ;# vdd to mid_cg
set r1a_units    2       ;# mid_cg to out_cg
set r2bp_units   5       ;# vdd to mid_cs, first string
set r2bq_units   6       ;# vdd to mid_cs, second string
set r2a_units    1       ;# mid_cs to out_cs, each string
set rb_w         2       ;# XRB, rsil
set rb_l         77
set rg_w         0.5     ;# XRG, rppd
set rg_l         39
set cc2_size     68      ;# XCC2
set cdec_size    40      ;# XCDCG and XCDCASC
set ct1_size     18      ;# XCT1
set ct2_size     29      ;# XCT2
set crel_size    20      ;# XCDREL
set sw1_w        51      ;# XMSW1
set sw1_nf       15
set sw2_w        204     ;# XMSW2
set sw2_nf       60
set mct_w        12      ;# XMCT1
set mct_nf       3
set mct2_w       18      ;# XMCT2
set mct2_nf      6
set mpr_units    2       ;# XMPR units, drawn as one device of all their fingers
set mpr_w        8       ;# each unit
set mpr_nf       2
set mpr_l        0.2
set inv1p_w      2       ;# XMI1P, one finger
set inv1n_w      1       ;# XMI1N, one finger
set inv2p_w      4       ;# XMI2P
set inv2p_nf     2
set inv2n_w      2       ;# XMI2N, one finger

# CURRENTS
# Largest corner currents in mA (fast devices at -40 C and 1.32 V)
set i_r1         1.9     ;# R1 string, mid_cg, out_cg, XMSW1 in the low range, RB and rf_in
set i_r2         3.2     ;# each R2 string
set i_r2s        6.5     ;# both R2 strings: mid_cs, out_cs at the loads, XMSW2 in the low range
set i_casc       9.7     ;# cascode drain and source, d_cs and the CS sources
set i_mpr        0.4     ;# each XMPR unit
set i_vdd        12      ;# supply feed

# Electromigration limits of the process specification, section 2.15 (11 years at 105 C). A 2 um
# rsil head holds six contacts, 1.8 mA at 0.3 mA each, which no wiring here can raise.
set j_m1         1.0     ;# mA per um of Metal1
set j_mx         2.0     ;# mA per um of Metal2 to Metal5 over 0.3 um wide, 0.6 mA below
set j_tm1        15.0    ;# mA per um of TopMetal1
set i_via        0.4     ;# mA per cut, Via1 to Via4
set i_tv1        1.4     ;# mA per TopVia1 cut

# Generated cell names carry a random suffix; a fixed seed keeps the GDS repeatable.
random seed 12345
load lombal_core
drc off

# DRAWING HELPERS
# Contacts over half of each finger on the array units shorten the metal1 fingers, which set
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

# Line width for a current (metal6 is TopMetal1)
proc width {layer current} {
    switch $layer {
        metal1  {set w [expr {max(0.16, $current / $::j_m1)}]}
        metal6  {set w [expr {max(1.64, $current / $::j_tm1)}]}
        default {set w [expr {$current > 0.6 ? $current / $::j_mx : 0.3}]}
    }
    return [expr {ceil($w * 100.0 - 1e-6) / 100.0}]
}

# Side of a square via area that holds n cuts. Magic cuts Via1 to Via4 at a 0.41 um pitch, at
# 0.48 um where the area is 1.42 um or more across, and TopVia1 at 0.84 um.
proc cut_side {n {top 0}} {
    if {$top} {
        set k [expr {max(1, int(ceil(sqrt($n))))}]
        return [expr {0.84 * $k - 0.2}]
    }
    set k [expr {max(2, int(ceil(sqrt($n))))}]
    if {$k <= 3} {return [expr {0.41 * $k - 0.2}]}
    return [expr {0.48 * $k - 0.27}]
}

# Width of a via strip that holds n cuts in rows rows
proc cut_strip {n {rows 1}} {
    set k [expr {max(1, int(ceil(double($n) / $rows)))}]
    return [expr {0.41 * $k - 0.2}]
}

# Via stack from metal lo to metal hi centred at x y, with cuts for a current. Returns the half
# side of its metal pads below TopMetal1.
proc vstack {x y lo hi {current 0}} {
    set side [cut_side [expr {ceil($current / $::i_via)}]]
    set top [cut_side [expr {ceil($current / $::i_tv1)}] 1]
    set pad [expr {$side + 0.2}]
    if {$hi == 6} {set pad5 [expr {max($pad, $top + 0.2)}]} else {set pad5 $pad}
    for {set level $lo} {$level <= $hi} {incr level} {
        switch $level {
            5 {set h [expr {$pad5 / 2.0}]}
            6 {set h [expr {max(1.64, $top + 0.84) / 2.0}]}
            default {set h [expr {$pad / 2.0}]}
        }
        rect metal$level [expr {$x - $h}] [expr {$y - $h}] [expr {$x + $h}] [expr {$y + $h}]
    }
    for {set level $lo} {$level < $hi} {incr level} {
        set h [expr {($level == 5 ? $top : $side) / 2.0}]
        rect via$level [expr {$x - $h}] [expr {$y - $h}] [expr {$x + $h}] [expr {$y + $h}]
    }
    return [expr {$pad / 2.0}]
}

# Stack over a whole rectangle from metal lo to metal hi with as many cuts as fit, for a joint
# whose resistance matters more than its current. TopMetal1 grows to enclose TopVia1 by 0.42 um.
proc landing {x1 y1 x2 y2 lo hi} {
    for {set level $lo} {$level <= $hi} {incr level} {
        set g [expr {$level == 6 ? 0.32 : 0.0}]
        rect metal$level [expr {$x1 - $g}] [expr {$y1 - $g}] [expr {$x2 + $g}] [expr {$y2 + $g}]
    }
    for {set level $lo} {$level < $hi} {incr level} {
        rect via$level [expr {$x1 + 0.05}] [expr {$y1 + 0.05}] [expr {$x2 - 0.05}] [expr {$y2 - 0.05}]
    }
}

# Label and port on a drawn shape
proc pin {name layer x1 y1 x2 y2} {
    rect $layer $x1 $y1 $x2 $y2
    label $name c $layer
    port make
}

# MOS placed by its centre, with its own guard ring, or without one and with gate contacts at
# the top only for a unit of the shared-ring array
proc mos {name type cx cy fw nf l {cover 100} {ring 1}} {
    set hp [expr {($l + 0.38) / 2.0}]
    if {$ring} {
        set x [expr {$cx - $nf * $hp - 0.51}]
        set y [expr {$cy - $fw / 2.0 - 0.59}]
    } else {
        set x [expr {$cx - $nf * $hp - 0.15}]
        set y [expr {$cy - $fw / 2.0 - 0.18}]
    }
    box [grid $x] [grid $y] [grid $x] [grid $y]
    magic::gencell sg13g2::$type $name w $fw l $l nf $nf guard $ring botc $ring viasrc 0 viadrn 0 \
        viagate 0 conn_gates 1 diffcov $cover
}

proc stripes {cx nf parity {l 0.13}} {
    set pitch [expr {$l + 0.38}]
    set xs {}
    for {set k $parity} {$k <= $nf} {incr k 2} {
        lappend xs [expr {$cx + ($k - $nf / 2.0) * $pitch}]
    }
    return $xs
}

# Metal2 straps of one MOS, odd stripes in one half and even stripes in the other, and one gate
# strap. The even side may be tied to the guard ring. A strap in the halves listed in tall runs on
# past the contacts to the edge of the fingers, for current, while its via1 stay on the shorter
# metal1. Returns the odd, even and gate y ranges.
proc mos_straps {cx cy fw nf {odd_side upper} {gate_side top} {tie_even 0} {cover 100} {bottom_gate 1} {l 0.13} {tall {}}} {
    set hp [expr {($l + 0.38) / 2.0}]
    set hw [expr {$fw / 2.0}]
    set hx [expr {$nf * $hp + 0.51}]
    set reach [expr {$cover / 100.0 * ($hw - 0.07) - 0.08}]
    if {$hw >= 0.8} {
        foreach half {upper lower} {
            set edge($half) [expr {$half in $tall ? max($reach, $hw - 0.15) : $reach}]
        }
        set upper [list [expr {$cy + 0.2}] [expr {$cy + $edge(upper)}]]
        set lower [list [expr {$cy - $edge(lower)}] [expr {$cy - 0.2}]]
        set cuts(upper) [list [expr {$cy + 0.25}] [expr {$cy + $reach - 0.05}]]
        set cuts(lower) [list [expr {$cy - $reach + 0.05}] [expr {$cy - 0.25}]]
    } else {
        set upper [list [expr {$cy - $hw + 0.12}] [expr {$cy + $hw - 0.12}]]
        set lower $upper
        set cuts(upper) [list [expr {$cy - $hw + 0.17}] [expr {$cy + $hw - 0.17}]]
        set cuts(lower) $cuts(upper)
    }
    if {$odd_side eq "upper"} {
        set ranges [list 1 $upper upper 0 $lower lower]
    } else {
        set ranges [list 1 $lower lower 0 $upper upper]
    }
    set result {}
    foreach {parity span half} $ranges {
        lassign $span y1 y2
        lassign $cuts($half) c1 c2
        set xs [stripes $cx $nf $parity $l]
        set x1 [expr {[lindex $xs 0] - 0.13}]
        set x2 [expr {[lindex $xs end] + 0.13}]
        if {$parity == 0 && $tie_even} {
            set x1 [expr {$cx - $hx - 0.13}]
            if {$hw >= 0.8 || $nf > 1} {set x2 [expr {$cx + $hx + 0.13}]}
        }
        rect metal2 $x1 $y1 $x2 $y2
        foreach x $xs {
            rect via1 [expr {$x - 0.1}] $c1 [expr {$x + 0.1}] $c2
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
    set gx [expr {$nf * $hp}]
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

# Via2 from a strap onto a metal3 line of width w at x. The cuts keep 0.05 um of metal3 at
# their sides and of metal2 at their ends.
proc tap2 {x span {w 0.3}} {
    set x [grid $x]
    lassign $span y1 y2
    set inset [expr {($y2 - $y1) > 0.4 ? 0.05 : 0.01}]
    set h [expr {max(0.1, $w / 2.0 - 0.05)}]
    rect via2 [expr {$x - $h}] [expr {$y1 + $inset}] [expr {$x + $h}] [expr {$y2 - $inset}]
}

# Via2 onto a strap and a metal3 leg to y, then a stack up to metal hi for a current
proc riser {x span y {hi 3} {w 0.4} {current 0}} {
    set x [grid $x]
    lassign $span y1 y2
    tap2 $x $span $w
    wire metal3 $w $x [expr {$y < $y1 ? $y2 : $y1}] $x $y
    if {$hi > 3} {vstack $x $y 3 $hi $current}
}

# Nearest x to x0 between lo and hi that keeps clear of others, a list of x and gap pairs
proc free_x {x0 lo hi others} {
    for {set d 0.0} {$d < 40.0} {set d [expr {$d + 0.05}]} {
        foreach x [list [expr {$x0 + $d}] [expr {$x0 - $d}]] {
            if {$x < $lo || $x > $hi} continue
            set ok 1
            foreach item $others {
                lassign $item other gap
                if {abs($x - $other) < $gap} {set ok 0; break}
            }
            if {$ok} {return $x}
        }
    }
    error "no room near $x0"
}

# Risers spread over a wide device: count of them, evenly between x1 and x2
proc spread {x1 x2 count} {
    set xs {}
    for {set i 0} {$i < $count} {incr i} {
        lappend xs [expr {$x1 + ($i + 0.5) * ($x2 - $x1) / $count}]
    }
    return $xs
}

# Dummy MOS: drain, source and gate joined in metal1, with a bar across the fingers from x1 to x2
# and a spine at the centre from y1 to y2, either of which may run on to the ring
proc mos_dummy {cx cy fw x1 x2 y1 y2} {
    rect metal1 $x1 [expr {$cy - 0.2}] $x2 [expr {$cy + 0.2}]
    rect metal1 [expr {$cx - 0.13}] [expr {min($y1, $cy)}] [expr {$cx + 0.13}] [expr {max($y2, $cy + $fw / 2.0 + 0.33)}]
}

proc cap {name cx cy size} {
    set half [expr {$size / 2.0 + 0.6}]
    box [grid [expr {$cx - $half}]] [grid [expr {$cy - $half}]] [grid [expr {$cx - $half}]] [grid [expr {$cy - $half}]]
    magic::gencell sg13g2::cap_cmim $name w $size l $size lmax $size wmax $size
}

# TopMetal1 from a stack onto a capacitor's top plate, which lies 0.8 um inside the cell. The tab
# is as wide as the stack's pad, which would otherwise leave a notch.
proc plate_tab {x y1 y2 {w 1.64}} {wire metal6 $w $x $y1 $x $y2}

proc res {name type cx cy w l {cap 0.35}} {
    box [grid [expr {$cx - $w / 2.0}]] [grid [expr {$cy - $l / 2.0 - $cap}]] \
        [grid [expr {$cx - $w / 2.0}]] [grid [expr {$cy - $l / 2.0 - $cap}]]
    magic::gencell sg13g2::$type $name w $w l $l bar 0 guard 0
}

# Metal1 out from one head of a resistor centred at cy, and a stack tap_off from the centre up to
# metal hi for a current. Returns the half side of the stack's pads.
proc head_tap {x cy head_in tap_off side hi current} {
    set y [expr {$cy + $side * $tap_off}]
    set pad [vstack $x $y 1 $hi $current]
    set half [expr {max(0.98, $pad)}]
    rect metal1 [expr {$x - $half}] [expr {$cy + $side * $head_in}] [expr {$x + $half}] [expr {$y + $side * $pad}]
    rect metal2 [expr {$x - 0.93}] [expr {$cy + $side * ($head_in - 0.04)}] [expr {$x + 0.93}] $y
    return $pad
}

# CG AND CS ARRAY
set fw [expr {double($unit_w) / $unit_nf}]
set unit_span [expr {$unit_nf * 0.51 + 0.3}]
set px [expr {$unit_span + 0.6}]
set py [expr {$fw + 1.0}]
set rows $array_rows
set grid_cols [expr {$array_cols + 2}]
set grid_rows [expr {$rows + 2}]
set array_x 0.0
set array_y 0.0
set array_top [expr {$array_y + $grid_rows * $py}]
set array_right [expr {$array_x + $grid_cols * $px}]

# Unit kinds, with the dummies around the active sites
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

# Units and their straps. The CG drain strap takes the half away from the gate strap, which
# keeps vb_cg off out_cg. Tall source straps keep the sources' series resistance down.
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
                lassign [mos_straps $cx $cy $fw $unit_nf lower top 0 $cover 0 $unit_l upper] drain source gate
                lappend taps($c,out_cg) [list $cy $drain]
                lappend taps($c,rf_in) [list $cy $source]
                lappend taps($c,vb_cg) [list $cy $gate]
            }
            cs {
                lassign [mos_straps $cx $cy $fw $unit_nf upper top 0 $cover 0 $unit_l lower] drain source gate
                lappend taps($c,d_cs) [list $cy $drain]
                lappend taps($c,vss) [list $cy $source]
                lappend taps($c,g_cs) [list $cy $gate]
            }
        }
    }
}

# Metal3 trunks of each column, sources at the outer slots, where their straps reach further.
# A trunk carrying current takes two cuts onto a unit strap and enough cuts onto the cascode.
set i_cs_unit [expr {double($i_casc) / $cs_units}]
set i_cg_unit [expr {double($i_r1) / $cg_units}]
set source_reach [expr {$unit_nf / 2 * 0.51 + 0.13}]
for {set c 1} {$c <= $array_cols} {incr c} {
    set cx [expr {$array_x + ($c + 0.5) * $px}]
    set n_cs [expr {[info exists taps($c,d_cs)] ? [llength $taps($c,d_cs)] : 0}]
    set n_cg [expr {[info exists taps($c,out_cg)] ? [llength $taps($c,out_cg)] : 0}]
    foreach net {vss d_cs} {set load($c,$net) [expr {$n_cs * $i_cs_unit}]}
    foreach net {out_cg rf_in} {set load($c,$net) [expr {$n_cg * $i_cg_unit}]}
    foreach net {g_cs vb_cg} {set load($c,$net) 0}
    set used {}
    foreach net {vss d_cs g_cs vb_cg out_cg rf_in} {
        if {![info exists taps($c,$net)]} continue
        set w [expr {$net eq "vb_cg" ? 0.73 : 0.5}]   ;# two Via2 cuts on each CG gate strap
        if {$load($c,$net) > 0} {
            set cuts [expr {ceil($load($c,$net) / $i_via)}]
            set w [expr {max([width metal3 $load($c,$net)], [cut_strip $cuts 2] + 0.1, [cut_strip 2] + 0.1)}]
        }
        lappend used $net $w
    }
    # Packed from the left end of the source strap; rf_in keeps to the right end, away from out_cg.
    set x [expr {$cx - $source_reach}]
    foreach {net w} $used {
        if {$net eq "rf_in"} {set x [expr {$cx + $source_reach - $w}]}
        set slot($c,$net) [grid [expr {$x + $w / 2.0}]]
        set slot_w($c,$net) $w
        set x [expr {$x + $w + 0.25}]
    }
    set group($c) [list [expr {$cx - $source_reach}] [expr {$x - 0.25}]]
}

# CASCODE
# Tall straps carry the drain and source current; the gate strap is on top, away from out_cs.
set casc_fw [expr {double($casc_w) / $casc_nf}]
set casc_hy [expr {$casc_fw / 2.0 + 0.77}]
set casc_half [expr {$casc_nf * 0.255}]
set casc_x [expr {($array_x + $array_right) / 2.0}]
set casc_y [expr {$ring(bottom) - 0.8 - $casc_hy}]
mos cascode sg13_lv_nmos $casc_x $casc_y $casc_fw $casc_nf $unit_l $cover
lassign [mos_straps $casc_x $casc_y $casc_fw $casc_nf lower top 0 $cover 1 $unit_l {upper lower}] casc_drain casc_source casc_gate

# Metal1 ties from the cascode ring to the array ring
foreach x [list $ring(left) $ring(right)] {
    rect metal1 [expr {$x - 0.16}] [expr {$casc_y + $casc_fw / 2.0 + 0.51}] [expr {$x + 0.16}] $ring(bottom)
}

# BUSES BELOW THE CASCODE
set casc_bottom [expr {$casc_y - $casc_hy}]
set bus_y(vb_casc) [expr {$casc_bottom - 1.0}]
set out_cs_w 2.0
set vss_w 6.0
set out_cs_y [expr {$bus_y(vb_casc) - 2.2}]
set vss_y [expr {$out_cs_y - $out_cs_w / 2.0 - 1.7 - $vss_w / 2.0}]
set g_cs_w 2.0
set bus_y(g_cs) [expr {$vss_y - $vss_w / 2.0 - 0.2 - $g_cs_w / 2.0}]

# rf_in comes down right of the cascode.
set rf_in_x [expr {$casc_x + $casc_half + 3.5}]

# Cascode drain risers in the gaps between the column trunks, about 4 um apart
set blocked {}
for {set c 1} {$c <= $array_cols} {incr c} {lappend blocked $group($c)}
set riser_w 0.8
set picks {}
set last -1e9
set first [expr {$casc_x - $casc_half + 0.6}]
for {set x $first} {$x <= $casc_x + $casc_half - 0.6} {set x [expr {$x + 0.05}]} {
    set free 1
    foreach range $blocked {
        lassign $range a b
        if {$x + $riser_w / 2.0 + 0.3 > $a && $x - $riser_w / 2.0 - 0.3 < $b} {set free 0; break}
    }
    if {$free && $x - $last >= 4.0} {
        lappend picks $x
        set last $x
    }
}
set casc_gate_x [expr {[lindex $picks 0] + 0.4}]
set drain_xs [lrange $picks 1 end]
set i_riser [expr {double($i_casc) / [llength $drain_xs]}]
# Each stack takes at least two TopVia1 cuts.
lassign $casc_drain y1 y2
set drain_y [grid [expr {($y1 + $y2) / 2.0}]]
foreach x $drain_xs {
    vstack [grid $x] $drain_y 2 6 [expr {max($i_riser, 1.5)}]
}
riser $casc_gate_x $casc_gate $bus_y(vb_casc) 4 1.2
lappend bus_span(vb_casc) $casc_gate_x
# A second gate riser at the right end, nearest the decoupling capacitor, feeds the gate strap
# from both ends: fed from one end, the strap and the bus put about 40 ohm between the cascode
# gates and their decoupling, whose noise reached out_cs (make rc with the noise bench).
set casc_gate_x2 [grid [expr {$casc_x + $casc_half - 1.2}]]
riser $casc_gate_x2 $casc_gate $bus_y(vb_casc) 4 1.0
lappend bus_span(vb_casc) $casc_gate_x2

# ARRAY TRUNKS AND BUSES
set bus_y(out_cg) [expr {$array_top + 1.0}]
set bus_y(vb_cg)  [expr {$array_top + 2.4}]
set bus_y(rf_in)  [expr {$array_top + 4.55}]
set bus_w(out_cg) [width metal4 [expr {$i_r1 / 2.0}]]   ;# half the current each side of the drop
set bus_w(vb_cg)  1.0
set bus_w(rf_in)  2.5
set bus_w(g_cs)   $g_cs_w
set top_bus [expr {$bus_y(rf_in) + $bus_w(rf_in) / 2.0}]

for {set c 1} {$c <= $array_cols} {incr c} {
    foreach net {vss d_cs g_cs vb_cg out_cg rf_in} {
        if {![info exists taps($c,$net)]} continue
        set x $slot($c,$net)
        set w $slot_w($c,$net)
        set ends {}
        foreach tap $taps($c,$net) {
            lassign $tap cy span
            tap2 $x $span $w
            lappend ends {*}$span
            # out_cg runs on metal4, a layer further from the straps it crosses
            if {$net eq "out_cg"} {
                lassign $span y1 y2
                set ym [grid [expr {($y1 + $y2) / 2.0}]]
                rect metal3 [expr {$x - $w / 2.0}] [expr {min($y1, $ym - 0.42)}] [expr {$x + $w / 2.0}] [expr {max($y2, $ym + 0.42)}]
                rect via3 [expr {$x - $w / 2.0 + 0.05}] [expr {$ym - 0.32}] [expr {$x + $w / 2.0 - 0.05}] [expr {$ym + 0.32}]
                lappend ends [expr {$ym - 0.42}]
            }
        }
        set low [tcl::mathfunc::min {*}$ends]
        set high [tcl::mathfunc::max {*}$ends]
        switch $net {
            d_cs {
                wire metal3 $w $x [lindex $casc_source 0] $x $high
                tap2 $x $casc_source $w
            }
            out_cg {
                wire metal4 $w $x $low $x [expr {$bus_y(out_cg) + $bus_w(out_cg) / 2.0}]
                lappend bus_span(out_cg) $x
            }
            vss {
                wire metal3 $w $x $vss_y $x $high
                # Doubled on metal5, and tripled over the array where metal4 is free
                wire metal5 $w $x $vss_y $x $high
                landing [expr {$x - $w / 2.0}] $ring(bottom) [expr {$x + $w / 2.0}] $high 3 5
                # The landing on the bus spreads left up to the g_cs trunk of the column before.
                set h [expr {$vss_w / 2.0 - 0.5}]
                set left [expr {$x - $w / 2.0 - 1.5}]
                if {[info exists slot([expr {$c - 1}],g_cs)]} {
                    set left [expr {max($left, $slot([expr {$c - 1}],g_cs) + 0.55)}]
                }
                landing $left [expr {$vss_y - $h}] [expr {$x + $w / 2.0}] [expr {$vss_y + $h}] 3 6
            }
            g_cs {
                wire metal3 $w $x [expr {$bus_y(g_cs) - $g_cs_w / 2.0}] $x $high
                landing [expr {$x - $w / 2.0}] [expr {$bus_y(g_cs) - $g_cs_w / 2.0}] [expr {$x + $w / 2.0}] [expr {$bus_y(g_cs) + $g_cs_w / 2.0}] 3 4
                lappend bus_span(g_cs) $x
            }
            default {
                set bw [expr {[info exists bus_w($net)] ? $bus_w($net) : 0.6}]
                wire metal3 $w $x $low $x [expr {$bus_y($net) + $bw / 2.0}]
                set h [expr {$w / 2.0 - 0.05}]
                rect via3 [expr {$x - $h}] [expr {$bus_y($net) - $bw / 2.0 + 0.05}] [expr {$x + $h}] [expr {$bus_y($net) + $bw / 2.0 - 0.05}]
                lappend bus_span($net) $x
                if {$net eq "vb_cg"} {
                    landing [expr {$x - $w / 2.0 - 0.6}] [expr {$bus_y($net) - $bw / 2.0}] [expr {$x + $w / 2.0 + 0.5}] [expr {$bus_y($net) + $bw / 2.0}] 3 4
                }
                if {$net eq "rf_in"} {
                    landing [expr {$x - $w / 2.0 - 0.5}] [expr {$bus_y($net) - $bw / 2.0}] [expr {$x + $w / 2.0 + 0.6}] [expr {$bus_y($net) + $bw / 2.0}] 3 4
                }
            }
        }
    }
}
set vss_xs {}
for {set c 1} {$c <= $array_cols} {incr c} {lappend vss_xs $slot($c,vss)}

# Cascode ring to the vss bus
set casc_ring_right [expr {$casc_x + $casc_half + 0.51}]
rect metal1 [expr {$casc_ring_right - 0.16}] $vss_y [expr {$casc_ring_right + 0.16}] [expr {$casc_y - $casc_hy + 0.3}]
vstack $casc_ring_right $vss_y 1 6

# LOAD RESISTOR ROW
# Each string is a serpentine of units at adjacent sites, linked on the Metal1 of their heads.
# R1 runs from the left end to out_cg at the centre; the R2a units of both strings sit beside
# it, and the R2b strings run on to the right end. out_cg leaves below the row, out_cs above.
set res_pitch [expr {$res_w + 1.0}]
set head_in [expr {$res_l / 2.0 + 0.095}]
set tap_off [expr {$res_l / 2.0 + 2.0}]
set rail_w 2.4
set low_rail_w 4.0      ;# lower rail, which feeds the range switches
set i_r2_unit [expr {max($i_r2, $i_r2s / 2.0)}]
set r1_units [expr {$r1b_units + $r1a_units}]
set row_y [expr {$top_bus + 20.5}]
set row_x [expr {$array_x + ($array_right / 2.0) - ($r1_units + 0.5) * $res_pitch}]
proc site_x {i} {return [expr {$::row_x + ($i + 0.5) * $::res_pitch}]}

# Units of a string from a site on, the first node on a side; returns the next site and the
# side of the last node
proc chain {site nodes side current} {
    global head unit_current
    for {set k 0} {$k < [llength $nodes] - 1} {incr k} {
        set head($site,$side) [lindex $nodes $k]
        set side [expr {-$side}]
        set head($site,$side) [lindex $nodes [expr {$k + 1}]]
        set unit_current($site) $current
        incr site
    }
    return [list $site $side]
}

proc string_nodes {first prefix count mid_at mid last} {
    set nodes [list $first]
    for {set k 1} {$k < $count} {incr k} {
        lappend nodes [expr {$k == $mid_at ? $mid : "$prefix$k"}]
    }
    lappend nodes $last
    return $nodes
}

foreach side {1 -1} {set head(0,$side) dummy0}
set unit_current(0) 0
set r1_start [expr {$r1_units % 2 ? 1 : -1}]
lassign [chain 1 [string_nodes vdd r1_ $r1_units $r1b_units mid_cg out_cg] $r1_start $i_r1] site side
foreach string {pa qa} {
    lassign [chain $site [string_nodes out_cs ${string}_ $r2a_units 0 {} mid_cs] 1 $i_r2_unit] site mid_side
}
set nodes [lreverse [string_nodes vdd q_ $r2bq_units 0 {} mid_cs]]
lassign [chain $site $nodes $mid_side $i_r2_unit] site side
set r2p_start [expr {$r2bp_units % 2 ? 1 : -1}]
lassign [chain $site [string_nodes vdd p_ $r2bp_units 0 {} mid_cs] $r2p_start $i_r2_unit] site side
foreach side {1 -1} {set head($site,$side) dummy1}
set unit_current($site) 0
set sites [expr {$site + 1}]
set row_left [expr {[site_x 0] - $res_w / 2.0 - 0.2}]
set row_right [expr {[site_x [expr {$sites - 1}]] + $res_w / 2.0 + 0.2}]

for {set i 0} {$i < $sites} {incr i} {
    res load$i rsil [site_x $i] $row_y $res_w $res_l
}

# Plates join the heads of one node; a node that leaves the row gets one stack per plate.
set hi_of [dict create vdd 6 out_cg 5 mid_cg 4 mid_cs 4 out_cs 5]
foreach side {1 -1} {
    set i 0
    while {$i < $sites} {
        set net $head($i,$side)
        set j $i
        set sum $unit_current($i)
        set most $unit_current($i)
        while {$j + 1 < $sites && $head([expr {$j + 1}],$side) eq $net} {
            incr j
            set sum [expr {$sum + $unit_current($j)}]
            set most [expr {max($most, $unit_current($j))}]
        }
        set x1 [site_x $i]
        set x2 [site_x $j]
        if {$j > $i} {
            set reach [expr {$head_in + [width metal1 $most]}]
            rect metal1 [expr {$x1 - 0.98}] [expr {$row_y + $side * $head_in}] \
                [expr {$x2 + 0.98}] [expr {$row_y + $side * $reach}]
        }
        if {[dict exists $hi_of $net]} {
            set current [expr {$net eq "vdd" ? $sum : min($sum, $net in {mid_cs out_cs} ? $i_r2s : $i_r1)}]
            set x [expr {$net eq "mid_cs" ? $x2 : ($x1 + $x2) / 2.0}]
            # The CG load nodes take three times the cuts for their current, for the low range.
            set cuts_i [expr {$net in {out_cg mid_cg} ? 3.0 * $current : $current}]
            set pad [head_tap $x $row_y $head_in $tap_off $side [dict get $hi_of $net] $cuts_i]
            lappend row_taps($net) [list $x $side $current $pad]
        }
        set i [expr {$j + 1}]
    }
}

# Dummies at both row ends, shorted on metal2 and held at vdd from the lower rail
foreach i [list 0 [expr {$sites - 1}]] {
    set x [site_x $i]
    wire metal2 1.0 $x [expr {$row_y - $head_in}] $x [expr {$row_y + $head_in}]
    set pad [head_tap $x $row_y $head_in $tap_off -1 6 0]
    lappend row_taps(vdd) [list $x -1 0 $pad]
}

# Stacks under each supply rail. Risers keep clear of those of other nodes and their drops.
foreach side {1 -1} {
    set rail_stacks($side) {}
    set rail_keep($side) {}
}
foreach net [array names row_taps] {
    foreach tap $row_taps($net) {
        lassign $tap x side current pad
        lappend rail_stacks($side) $x
        if {$net ne "vdd"} {
            set half [expr {max($pad, [width metal4 $current] / 2.0)}]
            lappend rail_keep($side) [list $x [expr {$half + 0.75}]]
        } else {
            lappend rail_keep($side) [list $x 1.6]
        }
    }
}
set row_plates_out [expr {$head_in + [width metal1 $i_r2_unit]}]

# The out_cs spine crosses the lower rail on metal5.
set spine_x [lindex [lindex $row_taps(out_cs) 0] 0]
set spine_w [width metal5 $i_r2s]
lappend rail_keep(-1) [list $spine_x [expr {$spine_w / 2.0 + 0.75}]]

# RANGE SWITCHES
# Their drains feed a metal4 bus below the row, the mid node, and their sources rise to the lower
# supply rail. Risers are spread so that no strap segment carries more than its share.
set rail_y(1) [expr {$row_y + $tap_off}]
set rail_y(-1) [expr {$row_y - $tap_off}]
set mid_w(mid_cg) [expr {max(2.0, [width metal4 $i_r1])}]   ;# wide for the low-range load
set mid_w(mid_cs) [width metal4 $i_r2s]
set mid_bus_y [expr {$row_y - $row_plates_out - 1.0 - $mid_w(mid_cs) / 2.0}]
set sw_fw [expr {max(double($sw1_w) / $sw1_nf, double($sw2_w) / $sw2_nf)}]
set sw_y [expr {$mid_bus_y - $mid_w(mid_cs) / 2.0 - 0.8 - $sw_fw / 2.0 - 0.77}]
set hi_buf_y [expr {$sw_y - 3.3}]
set hi_n_y [expr {$sw_y - 4.3}]
set inv_vss_y [expr {$sw_y - 5.3}]

# Mid nodes down from the row
foreach net {mid_cg mid_cs} {
    set mid_xs($net) {}
    foreach tap $row_taps($net) {
        lassign $tap x side current
        set w [width metal4 $current]
        if {$net eq "mid_cg"} {set w [expr {max($w, $mid_w($net))}]}
        wire metal4 $w $x [expr {$row_y + $side * $tap_off}] $x [expr {$mid_bus_y - $mid_w($net) / 2.0}]
        lappend mid_xs($net) $x
    }
}

# The mid_cs heads of the R2a units carry the whole low-range load current. Under their plate a via
# array joins Metal1 to Metal4, which drops to the mid bus as wide as the plate: a stack of a few cuts
# at one end of the plate was most of the low-range wiring.
set i [expr {$r1_units + 1}]
set j $i
while {$head([expr {$j + 1}],-1) eq "mid_cs"} {incr j}
proc plate_drop {x1 x2 net} {
    global row_y row_plates_out head_in mid_bus_y mid_w
    set top [expr {$row_y - $head_in - 0.6}]   ;# clear of the cuts in the rsil heads
    landing $x1 [expr {$row_y - $row_plates_out + 0.05}] $x2 $top 1 4
    rect metal4 $x1 [expr {$mid_bus_y - $mid_w($net) / 2.0}] $x2 $top
}
plate_drop [expr {[site_x $i] - 0.98}] [expr {[site_x $j] + 0.98}] mid_cs

set sw_x(mid_cg) [expr {[lindex $mid_xs(mid_cg) 0] - $sw1_nf * 0.255 - 2.0}]
# XMSW2 stays centred on the mid_cs plates, whose first tap sits at its right end.
set sw_x(mid_cs) [expr {([tcl::mathfunc::min {*}$mid_xs(mid_cs)] + [tcl::mathfunc::max {*}$mid_xs(mid_cs)] - $res_pitch) / 2.0}]
set rail_right(-1) [tcl::mathfunc::max {*}$rail_stacks(-1)]
foreach {name net w nf current} [list sw1 mid_cg $sw1_w $sw1_nf $i_r1 sw2 mid_cs $sw2_w $sw2_nf $i_r2s] {
    set x0 $sw_x($net)
    set fwk [expr {double($w) / $nf}]
    mos $name sg13_lv_pmos $x0 $sw_y $fwk $nf $switch_l $cover
    lassign [mos_straps $x0 $sw_y $fwk $nf upper bottom 1 $cover 1 $switch_l {upper lower}] drain source gate
    set reach [expr {$nf * 0.255 - 0.3}]
    set count [expr {max(2, int(ceil($current / 1.2)))}]
    set each [expr {double($current) / $count}]
    set drains [spread [expr {$x0 - $reach}] [expr {$x0 + $reach}] $count]
    # The low-range load current crosses these risers, so they take three times the cuts that
    # their current needs. A single Via2 cut is about 9 ohm against a load of about 22 ohm.
    set stack_i [expr {3.0 * $each}]
    foreach x $drains {riser $x $drain $mid_bus_y 4 1.2 $stack_i}
    set xs [concat $drains $mid_xs($net)]
    wire metal4 $mid_w($net) [expr {[tcl::mathfunc::min {*}$xs] - 0.41}] $mid_bus_y \
        [expr {[tcl::mathfunc::max {*}$xs] + 0.41}] $mid_bus_y
    set step [expr {2.0 * $reach / $count}]
    set others {}
    foreach item $rail_keep(-1) {
        lassign $item x gap
        lappend others [list $x [expr {$gap + 0.3}]]
    }
    foreach x $drains {lappend others [list $x 1.5]}
    set sources {}
    foreach x $drains {
        set x [free_x [expr {$x + $step / 2.0}] [expr {$x0 - $reach}] [expr {$x0 + $reach}] $others]
        riser $x $source $rail_y(-1) 6 1.2 $stack_i
        lappend others [list $x 1.5]
        lappend sources [list $x 1.5]
        set rail_right(-1) [expr {max($rail_right(-1), $x)}]
    }
    set sw_sources($name) [lmap item $sources {lindex $item 0}]
    # The gate leg runs down and the drain legs up, so the gate keeps clear of the sources only.
    set sw_gate_x($name) [free_x $x0 [expr {$x0 - $reach}] [expr {$x0 + $reach}] $sources]
    riser $sw_gate_x($name) $gate $hi_buf_y 4 0.4
}
# The same under the mid_cg plate, which carries the low-range current of R1a, clear of the
# XMSW1 source stacks under the rail
set i [expr {$r1b_units}]
plate_drop [expr {max([site_x $i] - 0.98, [tcl::mathfunc::max {*}$sw_sources(sw1)] + 1.6)}] \
    [expr {[site_x [expr {$i + 1}]] + 0.98}] mid_cg

set sw_left [expr {$sw_x(mid_cg) - $sw1_nf * 0.255 - 0.7}]

# INVERTERS
set inv_y $sw_y
set inv2p_fw [expr {double($inv2p_w) / $inv2p_nf}]
set inv2p_x [expr {$sw_left - 2.0 - $inv2p_nf * 0.255 - 0.7}]
set inv2n_x [expr {$inv2p_x - 4.0}]
set inv1p_x [expr {$inv2p_x - 7.5}]
set inv1n_x [expr {$inv2p_x - 11.0}]
mos inv1n sg13_lv_nmos $inv1n_x $inv_y $inv1n_w 1 $switch_l
mos inv1p sg13_lv_pmos $inv1p_x $inv_y $inv1p_w 1 $switch_l
mos inv2n sg13_lv_nmos $inv2n_x $inv_y $inv2n_w 1 $switch_l
mos inv2p sg13_lv_pmos $inv2p_x $inv_y $inv2p_fw $inv2p_nf $switch_l
lassign [mos_straps $inv1n_x $inv_y $inv1n_w 1 upper bottom 1] inv1n_out inv1n_rail inv1n_gate
lassign [mos_straps $inv1p_x $inv_y $inv1p_w 1 upper bottom 1] inv1p_out inv1p_rail inv1p_gate
lassign [mos_straps $inv2n_x $inv_y $inv2n_w 1 upper bottom 1] inv2n_out inv2n_rail inv2n_gate
lassign [mos_straps $inv2p_x $inv_y $inv2p_fw $inv2p_nf upper bottom 1] inv2p_out inv2p_rail inv2p_gate
set gate_join [expr {$inv_y - 2.5}]
set hi_n_join [expr {$inv_y + 2.5}]
set hi_buf_join [expr {$inv_y + 3.5}]

# Gate taps sit right of centre, clear of the rail risers on the left.
foreach {x gate} [list $inv1n_x $inv1n_gate $inv1p_x $inv1p_gate $inv2n_x $inv2n_gate $inv2p_x $inv2p_gate] {
    riser [expr {$x + 0.25}] $gate $gate_join 4
}
wire metal4 0.6 [expr {$inv1n_x - 0.16}] $gate_join [expr {$inv1p_x + 0.66}] $gate_join
riser [expr {$inv1n_x - 0.7}] $inv1n_rail $inv_vss_y 5
riser [expr {$inv2n_x - 0.765}] $inv2n_rail $inv_vss_y 5

# Outputs, rails and joins
foreach {x out} [list [expr {$inv1n_x + 0.255}] $inv1n_out [expr {$inv1p_x + 0.255}] $inv1p_out] {
    riser $x $out $hi_n_join 4
}
foreach {x out} [list [expr {$inv2n_x + 0.255}] $inv2n_out [lindex [stripes $inv2p_x $inv2p_nf 1] 0] $inv2p_out] {
    riser $x $out $hi_buf_join 4
}
foreach x [list [expr {$inv1p_x - 0.765}] [expr {$inv2p_x + $inv2p_nf * 0.255 + 0.51}]] \
        rail [list $inv1p_rail $inv2p_rail] {
    riser $x $rail $rail_y(-1) 6
}
set hi_n_x [expr {($inv1p_x + $inv2n_x) / 2.0}]
set hi_buf_x [expr {$inv2p_x + $inv2p_nf * 0.255 + 1.4}]
wire metal4 0.6 [expr {$inv1n_x + 0.255 - 0.41}] $hi_n_join [expr {$hi_n_x + 0.3}] $hi_n_join
wire metal4 0.6 $hi_n_x [expr {$hi_n_y - 0.3}] $hi_n_x $hi_n_join
wire metal4 0.6 [expr {$hi_n_x - 0.3}] $gate_join [expr {$inv2p_x + 0.66}] $gate_join
wire metal4 0.6 [expr {$inv2n_x + 0.255 - 0.41}] $hi_buf_join [expr {$hi_buf_x + 0.3}] $hi_buf_join
wire metal4 0.6 $hi_buf_x $hi_buf_join $hi_buf_x [expr {$hi_buf_y - 0.3}]
wire metal4 0.6 $hi_buf_x $hi_buf_y $sw_gate_x(sw2) $hi_buf_y

# hi_gain leaves on metal2 under the inverters' metal3.
set hi_gain_x [expr {$inv1n_x + 1.4}]
vstack $hi_gain_x $gate_join 2 4

# OUT_CG
# Down from the row on metal5 to the bus above the CG columns. Ct1 and the left edge hang on a
# narrow metal5 line, which carries no current.
set out_cg_tap [lindex $row_taps(out_cg) 0]
set out_cg_x [lindex $out_cg_tap 0]
set w [expr {max(2.0, [width metal5 $i_r1])}]
wire metal5 $w $out_cg_x $rail_y(-1) $out_cg_x $bus_y(out_cg)
vstack $out_cg_x $bus_y(out_cg) 4 5 $i_r1
lappend bus_span(out_cg) $out_cg_x

# A trim capacitor of a given side and its switch of w um in nf fingers: the capacitor's half side
# with its margin, and the switch's finger width, half width, half height and strap reach
proc trim_geometry {size w nf} {
    set fw [expr {double($w) / $nf}]
    list [expr {$size / 2.0 + 0.6}] $fw [expr {$nf * 0.255 + 0.69}] [expr {$fw / 2.0 + 0.77}] \
        [grid [expr {0.75 * $nf * 0.255}]]
}

# Ct1 and its switch, left of the array
lassign [trim_geometry $ct1_size $mct_w $mct_nf] ct_half mct_fw mct_hx mct_hy mct_reach
set ct1_x [expr {$ring(left) - 1.2 - $ct_half}]
# Its top edge stays 4.2 um above the out_cg bus, which lands on its top plate.
set ct1_y [expr {$bus_y(out_cg) + 4.2 - $ct_half}]
cap ct1 $ct1_x $ct1_y $ct1_size
set ct1_tap [expr {$ct1_x + $ct_half + 1.0}]
wire metal5 0.3 $out_cg_x $bus_y(out_cg) $ct1_tap $bus_y(out_cg)
vstack $ct1_tap $bus_y(out_cg) 5 6
wire metal6 1.64 $ct1_tap $bus_y(out_cg) [expr {$ct1_x + $ct_half - 2.0}] $bus_y(out_cg)

set mct1_x [expr {$ct1_x - $ct_half - 1.0 - $mct_hx}]
set mct1_y $ct1_y
mos mct1 sg13_lv_nmos $mct1_x $mct1_y $mct_fw $mct_nf $switch_l
lassign [mos_straps $mct1_x $mct1_y $mct_fw $mct_nf upper bottom 1] mct1_drain mct1_source mct1_gate
set tab_y [expr {$mct1_y + $mct_hy + 0.8}]
riser $mct1_x $mct1_drain $tab_y 5
wire metal5 0.84 [expr {$mct1_x - 0.42}] $tab_y [expr {$ct1_x - $ct_half + 0.5}] $tab_y
set mct1_gate_y [expr {$mct1_y - $mct_hy - 1.0}]
set hi_n_left [expr {$mct1_x - $mct_hx - 1.0}]
riser [expr {$mct1_x - $mct_reach}] $mct1_gate $mct1_gate_y 4
wire metal4 0.6 [expr {$hi_n_left - 0.3}] $mct1_gate_y [expr {$mct1_x - $mct_reach + 0.3}] $mct1_gate_y
wire metal3 0.4 $hi_n_left $mct1_gate_y $hi_n_left $hi_n_y
vstack $hi_n_left $hi_n_y 3 4
vstack $hi_n_left $mct1_gate_y 3 4
riser [expr {$mct1_x + $mct_reach}] $mct1_source $vss_y 5

# RF_IN
# The bus above the array comes down right of the cascode on a wide metal5 line and meets the Cc2
# top plate below the TopMetal1 buses. The input signal flows here, so the line is wide for its
# resistance rather than its current.
set rf_in_w 4.0
set h [expr {$rf_in_w / 2.0}]
lappend bus_span(rf_in) $rf_in_x
landing [expr {$rf_in_x - $h}] [expr {$bus_y(rf_in) - $bus_w(rf_in) / 2.0}] [expr {$rf_in_x + $h}] [expr {$bus_y(rf_in) + $bus_w(rf_in) / 2.0}] 4 5
set rf_in_turn [expr {$vss_y - $vss_w / 2.0 - 1.74 - 1.32}]
wire metal5 $rf_in_w $rf_in_x $bus_y(rf_in) $rf_in_x $rf_in_turn
set rf_in_col [tcl::mathfunc::max {*}[lmap key [array names slot *,rf_in] {set slot($key)}]]
landing [expr {$rf_in_col - 0.36}] [expr {$bus_y(rf_in) - $bus_w(rf_in) / 2.0}] $rf_in_x [expr {$bus_y(rf_in) + $bus_w(rf_in) / 2.0}] 4 5
landing [expr {$rf_in_x - $h}] [expr {$rf_in_turn - 1.0}] [expr {$rf_in_x + $h}] [expr {$rf_in_turn + 1.0}] 5 6

# CC2, RB AND RG
set cc2_half [expr {$cc2_size / 2.0 + 0.6}]
set cc2_top [expr {$rf_in_turn - 1.5}]
set cc2_x [expr {$rf_in_x + 4.0 - $cc2_half}]
set cc2_y [expr {$cc2_top - $cc2_half}]
cap cc2 $cc2_x $cc2_y $cc2_size
plate_tab $rf_in_x $rf_in_turn [expr {$cc2_top - 1.5}] [expr {$rf_in_w + 0.64}]
set g_cs_x [expr {$cc2_x + 10.0}]
lappend bus_span(g_cs) $g_cs_x
landing [expr {$g_cs_x - 1.0}] [expr {$bus_y(g_cs) - $g_cs_w / 2.0}] [expr {$g_cs_x + 1.0}] [expr {$bus_y(g_cs) + $g_cs_w / 2.0}] 4 5
wire metal5 2.0 $g_cs_x $bus_y(g_cs) $g_cs_x [expr {$cc2_top - 0.5}]

# RB beside Cc2, vss at its upper end and rf_in at its lower end
set rb_x [expr {$cc2_x - $cc2_half - 3.2}]
set rb_head_in [expr {$rb_l / 2.0 + 0.095}]
set rb_tap_off [expr {$rb_l / 2.0 + 2.0}]
set rb_y [expr {$cc2_top - $rb_tap_off - 1.0}]
res rb rsil $rb_x $rb_y $rb_w $rb_l
foreach side {1 -1} hi {5 6} {
    head_tap $rb_x $rb_y $rb_head_in $rb_tap_off $side $hi $i_r1
}
set rb_top [expr {$rb_y + $rb_tap_off}]
set rb_bottom [expr {$rb_y - $rb_tap_off}]
wire metal5 [width metal5 $i_r1] $rb_x $rb_top $rb_x $vss_y
set rb_join [expr {max($rb_bottom, $cc2_y - $cc2_half + 2.0)}]
wire metal6 1.64 $rb_x $rb_bottom $rb_x [expr {$rb_join + 0.82}]
wire metal6 1.64 [expr {$rb_x - 0.82}] $rb_join [expr {$cc2_x - $cc2_half + 2.0}] $rb_join

# RG right of Cc2, g_cs at its upper end
set rg_x [expr {$cc2_x + $cc2_half + 2.0}]
set rg_top [expr {$bus_y(g_cs) - $g_cs_w / 2.0 - 0.6}]
set rg_y [expr {$rg_top - $rg_l / 2.0 - 0.24}]
res rg rppd $rg_x $rg_y $rg_w $rg_l 0.43
vstack $rg_x $rg_top 2 4
wire metal4 0.82 $rg_x $rg_top $rg_x $bus_y(g_cs)
lappend bus_span(g_cs) $rg_x
set rg_bottom [expr {$rg_y - $rg_l / 2.0 - 0.24}]
vstack $rg_x $rg_bottom 2 4

# VB_CASC DECOUPLING
# Its plate is reached below the vss bus, which the drop crosses on metal3.
set cdec_half [expr {$cdec_size / 2.0 + 0.6}]
set cdcasc_left [expr {$rg_x + 2.5}]
set cdcasc_x [expr {$cdcasc_left + $cdec_half}]
set vb_casc_stack_y [expr {$vss_y - $vss_w / 2.0 - 1.74 - 0.82}]
set cdcasc_top [expr {$vb_casc_stack_y - 0.42 - 0.6}]
set cdcasc_y [expr {$cdcasc_top - $cdec_half}]
cap cdcasc $cdcasc_x $cdcasc_y $cdec_size
set vb_casc_x [expr {$cdcasc_left + 2.5}]
lappend bus_span(vb_casc) $vb_casc_x
wire metal3 1.2 $vb_casc_x $bus_y(vb_casc) $vb_casc_x $vb_casc_stack_y
vstack $vb_casc_x $bus_y(vb_casc) 3 4 2.0
vstack $vb_casc_x $vb_casc_stack_y 3 5 2.0
vstack $vb_casc_x $vb_casc_stack_y 5 6
plate_tab $vb_casc_x $vb_casc_stack_y [expr {$cdcasc_top - 1.5}]
set vss_tab_x [expr {$cdcasc_x + 10.0}]
vstack $vss_tab_x $vss_y 5 6
wire metal5 0.84 $vss_tab_x $vss_y $vss_tab_x [expr {$cdcasc_top - 0.5}]

# OUT_CS
# The load current comes straight down from the R2a plate on a metal5 spine, over the array on
# TopMetal1 and along a TopMetal1 line over the cascode drain straps. Only the XMPR current uses
# the short exit above the row.
set spine_turn $sw_y
wire metal5 $spine_w $spine_x $rail_y(1) $spine_x $spine_turn
vstack $spine_x $spine_turn 5 6 $i_r2s

# TopMetal1 over the spine up to below the lower rail, with a via array.
set h [expr {$spine_w / 2.0}]
landing [expr {$spine_x - $h}] $spine_turn [expr {$spine_x + $h}] [expr {$rail_y(-1) - $low_rail_w / 2.0 - 1.64 - 0.35}] 5 6
wire metal6 1.64 $spine_x $spine_turn $spine_x $drain_y
set nearest [lindex $drain_xs 0]
foreach x $drain_xs {
    if {abs($x - $spine_x) < abs($nearest - $spine_x)} {set nearest $x}
}
rect metal6 $nearest [expr {$drain_y - 1.16}] $spine_x [expr {$drain_y + 1.16}]
set exit_x $spine_x
set mpr_fingers [expr {$mpr_units * $mpr_nf}]
set mpr_fw [expr {double($mpr_w) / $mpr_nf}]
set mpr_hp [expr {($mpr_l + 0.38) / 2.0}]
set mpr_half [expr {$mpr_fingers * $mpr_hp + 0.97}]
set mpr_y [expr {$row_y + $row_plates_out + 0.8 + $mpr_fw / 2.0 + 1.05}]
set i_mprs [expr {$mpr_units * $i_mpr}]
set exit_w [width metal4 $i_mprs]
set route_w 1.64
set route_y [expr {$mpr_y + $mpr_fw / 2.0 + 1.05 + 1.2 + $route_w / 2.0}]
wire metal4 $exit_w $exit_x $rail_y(1) $exit_x $route_y
vstack $exit_x $route_y 4 6 [expr {max($i_mprs, 1.5)}]

# XMPR units, sources on the upper rail and drains on the route
set mpr_x [expr {$exit_x + $exit_w / 2.0 + 1.0 + $mpr_half}]
mos mpr sg13_lv_pmos $mpr_x $mpr_y $mpr_fw $mpr_fingers $mpr_l $cover
lassign [mos_straps $mpr_x $mpr_y $mpr_fw $mpr_fingers upper top 1 $cover 1 $mpr_l {upper lower}] mpr_drain mpr_source mpr_gate
set gate_x [expr {$mpr_x + $mpr_fingers * $mpr_hp - 0.2}]
set count [expr {max(1, int(ceil($i_mprs / 1.2)))}]
set each [expr {$i_mprs / $count}]
set drain_lo [expr {$mpr_x - ($mpr_fingers / 2 - 1) * 2.0 * $mpr_hp + 0.32}]
set count [expr {min($count, int(($gate_x - 1.05 - $drain_lo) / 1.3) + 1)}]
set top_stacks {}
foreach x [spread [expr {$mpr_x - $mpr_half + 1.3}] [expr {$mpr_x + $mpr_half - 1.3}] $count] {
    riser $x $mpr_source $rail_y(1) 6 0.8 $each
    lappend top_stacks $x
}
set route_end $exit_x
foreach x [spread $drain_lo [expr {$gate_x - 1.05}] $count] {
    riser $x $mpr_drain $route_y 6 0.8 [expr {$i_mprs / $count}]
    set route_end [expr {max($route_end, $x)}]
}
wire metal6 $route_w [expr {$exit_x - 0.82}] $route_y [expr {$route_end + 0.82}] $route_y

# XCDREL above the route, its vdd plate down to the upper rail and its vb_rel plate from the gate
set crel_half [expr {$crel_size / 2.0 + 0.6}]
set crel_x [expr {$mpr_x + $mpr_half + 1.5 + $crel_half}]
set crel_y [expr {$route_y + $route_w / 2.0 + 2.8 + $crel_half}]
cap crel $crel_x $crel_y $crel_size
set vb_rel_y [expr {$mpr_y + $mpr_fw / 2.0 + 1.4}]
set vb_rel_x [expr {$crel_x - $crel_half - 1.3}]
riser $gate_x $mpr_gate $vb_rel_y 4 0.4
wire metal4 0.6 [expr {$gate_x - 0.3}] $vb_rel_y [expr {$vb_rel_x + 0.3}] $vb_rel_y
wire metal4 0.6 $vb_rel_x $vb_rel_y $vb_rel_x $crel_y
vstack $vb_rel_x $crel_y 4 6
wire metal6 1.64 $vb_rel_x $crel_y [expr {$crel_x - $crel_half + 2.0}] $crel_y
set crel_tab_x [free_x [expr {$crel_x + $crel_half - 2.0}] $crel_x [expr {$crel_x + $crel_half - 1.0}] $rail_keep(1)]
wire metal5 0.84 $crel_tab_x $rail_y(1) $crel_tab_x [expr {$crel_y - $crel_half + 0.5}]
vstack $crel_tab_x $rail_y(1) 5 6
lappend top_stacks $crel_tab_x

# Ct2 and its switch right of rf_in, reached from the cascode line
lassign [trim_geometry $ct2_size $mct2_w $mct2_nf] ct_half mct_fw mct_hx mct_hy mct_reach
set ct2_x [expr {$rf_in_x + $rf_in_w / 2.0 + 1.5 + $ct_half}]
set ct2_y [expr {$array_y + 4.0 + $ct_half}]
cap ct2 $ct2_x $ct2_y $ct2_size
set ct2_link [expr {$ct2_x - $ct_half + 2.0}]
wire metal6 1.64 [expr {[lindex $drain_xs 0] - 0.82}] $drain_y [expr {$ct2_link + 0.82}] $drain_y
wire metal6 1.64 $ct2_link $drain_y $ct2_link [expr {$ct2_y - $ct_half + 2.0}]
set ct2_bottom [expr {$ct2_y - $ct_half}]
set mct2_y [expr {$ct2_bottom - 1.5 - $mct_hy}]
mos mct2 sg13_lv_nmos $ct2_x $mct2_y $mct_fw $mct2_nf $switch_l
lassign [mos_straps $ct2_x $mct2_y $mct_fw $mct2_nf upper bottom 1] mct2_drain mct2_source mct2_gate
set tab_y [expr {$ct2_bottom - 0.6}]
wire metal5 0.84 $ct2_x $tab_y $ct2_x [expr {$ct2_bottom + 0.5}]
riser $ct2_x $mct2_drain $tab_y 5
set mct2_gate_y [expr {$mct2_y - $mct_hy - 1.0}]
set hi_n_right [expr {$ct2_x + $ct_half + 1.2}]
riser [expr {$ct2_x + $mct_reach}] $mct2_gate $mct2_gate_y 4
wire metal4 0.6 [expr {$ct2_x + $mct_reach - 0.3}] $mct2_gate_y [expr {$hi_n_right + 0.3}] $mct2_gate_y
wire metal3 0.4 $hi_n_right $mct2_gate_y $hi_n_right $hi_n_y
vstack $hi_n_right $hi_n_y 3 4
vstack $hi_n_right $mct2_gate_y 3 4
riser [expr {$ct2_x - $mct_reach}] $mct2_source $vss_y 6

# CONTROL LINES
wire metal4 0.6 [expr {$hi_n_left - 0.41}] $hi_n_y [expr {$hi_n_right + 0.41}] $hi_n_y

# VB_CG DECOUPLING
# Above the R1 half of the row, reached round the left end of the row
set left_x [expr {$row_left - 2.0}]
set vb_cg_x [expr {$left_x - 1.6}]
set vss_left [expr {$left_x - 3.4}]
set cdcg_x [expr {$row_left + $cdec_half}]
set cdcg_y [expr {$row_y + $row_plates_out + 1.5 + $cdec_half}]
cap cdcg $cdcg_x $cdcg_y $cdec_size
# The CG gates need an RF ground, so the line up to the plate is wide and its stack a via array,
# sized for resistance rather than current. A wider bus under Ct1 would couple vb_cg to ct_cg
# and out_cg, which costs more gain than its resistance saves.
lappend bus_span(vb_cg) $vb_cg_x
wire metal4 2.0 $vb_cg_x $bus_y(vb_cg) $vb_cg_x $cdcg_y
vstack $vb_cg_x $cdcg_y 4 6 8.0
wire metal6 3.16 $vb_cg_x $cdcg_y [expr {$cdcg_x - $cdec_half + 2.0}] $cdcg_y

# VSS ON THE LEFT
# One metal5 line from the end of the vss bus past RB and MCT1, up the left side to the
# inverters and the Cdcg plate
set vss_bus_left [lindex $vss_xs 0]
wire metal5 [width metal5 $i_r1] $vss_bus_left $vss_y [expr {$vss_left - 0.42}] $vss_y
set cdcg_plate_y [expr {$cdcg_y - $cdec_half + 4.0}]
wire metal5 0.84 $vss_left $vss_y $vss_left [expr {$cdcg_plate_y + 0.42}]
wire metal5 0.84 [expr {$vss_left - 0.42}] $cdcg_plate_y [expr {$cdcg_x - $cdec_half + 0.5}] $cdcg_plate_y
wire metal5 0.84 [expr {$vss_left - 0.42}] $inv_vss_y [expr {$inv2n_x - 0.765 + 0.42}] $inv_vss_y

# SUPPLY RAILS
# TopMetal1 on both sides of the row, joined at its left end
set rail_right(1) [tcl::mathfunc::max {*}[concat $rail_stacks(1) $top_stacks]]
foreach side {1 -1} {
    set w [expr {$side < 0 ? $low_rail_w : $rail_w}]
    wire metal6 $w [expr {$left_x - 0.82}] $rail_y($side) [expr {$rail_right($side) + 1.2}] $rail_y($side)
}
wire metal6 1.64 $left_x $rail_y(-1) $left_x $rail_y(1)

# BUSES
foreach net [array names bus_span] {
    if {$bus_span($net) eq {}} continue
    set x1 [expr {[tcl::mathfunc::min {*}$bus_span($net)] - 0.41}]
    set x2 [expr {[tcl::mathfunc::max {*}$bus_span($net)] + 0.41}]
    set bw [expr {[info exists bus_w($net)] ? $bus_w($net) : 0.6}]
    wire metal4 $bw $x1 $bus_y($net) $x2 $bus_y($net)
}
# The vb_casc bus widens downward into the free band above the vss bus, except under the rf_in
# column, so that its length adds little to the cascode gates' resistance to their decoupling.
set h [expr {$rf_in_w / 2.0 + 0.6}]
foreach {x1 x2} [list [expr {$casc_gate_x - 0.41}] [expr {$rf_in_x - $h}] [expr {$rf_in_x + $h}] [expr {$vb_casc_x + 0.41}]] {
    rect metal4 $x1 [expr {$bus_y(vb_casc) - 2.7}] $x2 [expr {$bus_y(vb_casc) + 0.3}]
}

set vss_end [expr {max($vss_tab_x, $ct2_x - $mct_reach, $casc_ring_right) + 1.2}]
wire metal6 $vss_w [expr {$vss_bus_left - 1.2}] $vss_y $vss_end $vss_y

# PORTS
# Each port is a stub out to the edge of the block, in the netlist's order.
select top cell
lassign [box values] edge_left edge_bottom edge_right edge_top
proc edge_pin {name layer w side at from} {
    global edge_left edge_bottom edge_right edge_top
    set h [expr {$w / 2.0}]
    switch $side {
        left   {wire $layer $w $edge_left $at $from $at; pin $name $layer $edge_left [expr {$at - $h}] [expr {$edge_left + 0.5}] [expr {$at + $h}]}
        right  {wire $layer $w $from $at $edge_right $at; pin $name $layer [expr {$edge_right - 0.5}] [expr {$at - $h}] $edge_right [expr {$at + $h}]}
        bottom {wire $layer $w $at $edge_bottom $at $from; pin $name $layer [expr {$at - $h}] $edge_bottom [expr {$at + $h}] [expr {$edge_bottom + 0.5}]}
        top    {wire $layer $w $at $from $at $edge_top; pin $name $layer [expr {$at - $h}] [expr {$edge_top - 0.5}] [expr {$at + $h}] $edge_top}
    }
}
edge_pin vdd metal6 $low_rail_w left $rail_y(-1) $left_x
# The vss pin is a tall plate between the out_cs line and Cc2, to keep the array's return short.
# Left of RB it runs further down, but stays under 30 um wide, beyond which TopMetal1 needs slits.
set vss_plate_low [expr {$vss_y - 5.7}]
set vss_plate_high [expr {$vss_y + 5.0}]
set vss_plate_deep [expr {$vss_y - 40.0}]
rect metal6 $edge_left $vss_plate_low $vss_bus_left $vss_plate_high
rect metal6 $edge_left $vss_plate_deep [expr {min($rb_x - 2.3, $edge_left + 29.5)}] $vss_plate_high
pin vss metal6 $edge_left $vss_plate_deep [expr {$edge_left + 0.5}] $vss_plate_high
edge_pin rf_in metal6 $rf_in_w bottom $rf_in_x [expr {$cc2_y - $cc2_half + 2.0}]
edge_pin vb_cg metal6 1.64 top [expr {$cdcg_x - 8.0}] [expr {$cdcg_y + $cdec_half - 2.0}]
edge_pin vb_cs metal4 0.82 bottom $rg_x $rg_bottom
edge_pin vb_casc metal6 1.64 bottom [expr {$cdcasc_x - 8.0}] [expr {$cdcasc_y - $cdec_half + 2.0}]
edge_pin vb_rel metal6 1.64 top $crel_x [expr {$crel_y + $crel_half - 2.0}]
edge_pin hi_gain metal2 0.6 left $gate_join $hi_gain_x
edge_pin out_cg metal6 1.64 left $ct1_y $ct1_x
# out_cs is read at the R2a plate, on the XMPR route up to the top edge: the spine from the cascode to
# the plate carries the signal current of a current source, so its resistance stays out of the load.
edge_pin out_cs metal6 1.64 top $exit_x $route_y

select top cell
gds write lombal_core.gds
quit -noprompt
