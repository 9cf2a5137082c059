* ESTIMATED WIRE LOADS
* One line a net, capacitance to vss in fF from the planned floorplan; nets inside a leaf are
* reached by their hierarchical names, which ngspice resolves after flattening. The drawn core has
* no lines here: its own wiring comes from its extraction, and the top-level lines stand for the
* routes between the blocks.

* TOP-LEVEL NETS
cw_rf_in rf_in vss 40f
cw_out_cg out_cg vss 25f
cw_out_cs out_cs vss 25f
cw_out_p out_p vss 30f
cw_out_n out_n vss 30f
cw_vb_cg vb_cg vss 20f
cw_vb_cs vb_cs vss 20f
cw_vb_casc vb_casc vss 20f
cw_vb_sf vb_sf vss 20f
cw_vb_sink vb_sink vss 20f
cw_vb_rel vb_rel vss 20f
cw_i_cg i_cg vss 10f
cw_i_cs i_cs vss 10f
cw_i_casc i_casc vss 10f
cw_i_sf i_sf vss 10f
cw_i_sink i_sink vss 10f
cw_hi_gain hi_gain vss 10f
cw_lo_ip lo_ip vss 10f
cw_lo_in lo_in vss 10f
cw_lo_qp lo_qp vss 10f
cw_lo_qn lo_qn vss 10f
cw_bb_ip bb_ip vss 10f
cw_bb_in bb_in vss 10f
cw_bb_qp bb_qp vss 10f
cw_bb_qn bb_qn vss 10f

* FOLLOWERS
cw_sf_g_p xsf.g_p vss 10f
cw_sf_g_n xsf.g_n vss 10f

* REFERENCE
cw_ref_nb xref.nb vss 10f
cw_ref_pg xref.pg vss 20f
cw_ref_nr xref.nr vss 5f
cw_ref_sx xref.sx vss 2f
cw_ref_r1 xref.r1 vss 1f
cw_ref_r2 xref.r2 vss 1f
cw_ref_r3 xref.r3 vss 1f
cw_ref_r4 xref.r4 vss 1f

* REPLICA
cw_replica_d_cg xreplica.d_cg vss 2f
cw_replica_s_cg xreplica.s_cg vss 2f
cw_replica_d_cs xreplica.d_cs vss 2f
cw_replica_g_cs xreplica.g_cs vss 2f
cw_replica_s_ca xreplica.s_ca vss 2f
cw_replica_s_sf xreplica.s_sf vss 2f
cw_replica_o_sk xreplica.o_sk vss 2f
cw_replica_g_sk xreplica.g_sk vss 2f
cw_replica_rl_d xreplica.rl_d vss 2f
cw_replica_rb1 xreplica.rb1 vss 1f
cw_replica_rb2 xreplica.rb2 vss 1f
cw_replica_rb3 xreplica.rb3 vss 1f
cw_replica_rb4 xreplica.rb4 vss 1f
cw_replica_rb5 xreplica.rb5 vss 1f
cw_replica_rb6 xreplica.rb6 vss 1f
cw_replica_rb7 xreplica.rb7 vss 1f
cw_replica_rb8 xreplica.rb8 vss 1f
cw_replica_rb9 xreplica.rb9 vss 1f
cw_replica_rb10 xreplica.rb10 vss 1f
cw_replica_rb11 xreplica.rb11 vss 1f
cw_replica_rb12 xreplica.rb12 vss 1f
cw_replica_rb13 xreplica.rb13 vss 1f
cw_replica_rb14 xreplica.rb14 vss 1f
cw_replica_rb15 xreplica.rb15 vss 1f
cw_replica_rb16 xreplica.rb16 vss 1f
cw_replica_rb17 xreplica.rb17 vss 1f
cw_replica_rb18 xreplica.rb18 vss 1f
cw_replica_rb19 xreplica.rb19 vss 1f
