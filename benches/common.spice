* DEVICE UNDER TEST AND ITS SURROUNDINGS
* Shared by the benches with a steady supply: pad, range pin and the mixer held on.
.include ../cells/lombal.spice
.include pad.spice
.include source.spice
.include lo.spice

vdd vdd 0 {vdd}
* The range pin is static; a transient may drop it at range_edge with a 100 ps edge.
.param range_edge=1
vhi hi_drive 0 dc {vdd} pwl(0 {vdd} {range_edge} {vdd} {range_edge+100p} 0)
rhi hi_drive hi_gain 1k
xlo lo_ip lo_in lo_qp lo_qn 0 lombal_lo level={vdd}
xpad rfin rf_in 0 lombal_pad
* The beta multiplier has a second, dead state; start every solution from the running one.
.nodeset v(xlna.xref.pg)={vdd-0.4} v(xlna.xref.nb)=0.4 v(xlna.xref.sx)={vdd}

xlna vdd 0 rf_in hi_gain lo_ip lo_in lo_qp lo_qn out_p out_n bb_ip bb_in bb_qp bb_qn lombal
