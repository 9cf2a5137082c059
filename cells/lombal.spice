* lombal top level: balun LNA, range switch, followers and I/Q mixer load

.subckt lombal vdd vss rf_in hi_gain lo_ip lo_in lo_qp lo_qn out_p out_n bb_ip bb_in bb_qp bb_qn

* BIAS
xref vdd vss i_cg i_cs i_casc i_sf i_sink lombal_ref
xreplica vdd vss i_cg i_cs i_casc i_sf i_sink vb_cg vb_cs vb_casc vb_sf vb_sink vb_rel lombal_replica

* BALUN CORE WITH ITS RANGE SWITCH
xcore vdd vss rf_in vb_cg vb_cs vb_casc vb_rel hi_gain out_cg out_cs lombal_core

* FOLLOWERS AND MIXER LOAD
xsf vdd vss out_cg out_cs vb_sf vb_sink out_p out_n lombal_sf
xmixer vss out_p out_n lo_ip lo_in lo_qp lo_qn bb_ip bb_in bb_qp bb_qn lombal_mixer

* Wire loads are estimates until a block is drawn; a drawn block's lines go when its extraction comes in.
.include lombal_wires.spice

.ends lombal
