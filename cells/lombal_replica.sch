v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -1300 -1000 0 0 {name=p1 lab=vdd}
C {iopin.sym} -1300 -960 0 0 {name=p2 lab=vss}
C {iopin.sym} -1300 -920 0 0 {name=p3 lab=i_cg}
C {iopin.sym} -1300 -880 0 0 {name=p4 lab=i_cs}
C {iopin.sym} -1300 -840 0 0 {name=p5 lab=i_casc}
C {iopin.sym} -1300 -800 0 0 {name=p6 lab=i_sf}
C {iopin.sym} -1300 -760 0 0 {name=p7 lab=i_sink}
C {iopin.sym} -1300 -720 0 0 {name=p8 lab=vb_cg}
C {iopin.sym} -1300 -680 0 0 {name=p9 lab=vb_cs}
C {iopin.sym} -1300 -640 0 0 {name=p10 lab=vb_casc}
C {iopin.sym} -1300 -600 0 0 {name=p11 lab=vb_sf}
C {iopin.sym} -1300 -560 0 0 {name=p12 lab=vb_sink}
C {iopin.sym} -1300 -520 0 0 {name=p13 lab=vb_rel}
T {CG REPLICA} 0 -1150 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -900 0 0 {name=MCG l=0.13u w=5u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -930 1 0 {name=l13 sig_type=std_logic lab=d_cg}
C {lab_pin.sym} 20 -870 3 0 {name=l14 sig_type=std_logic lab=s_cg}
C {lab_pin.sym} -20 -900 0 0 {name=l15 sig_type=std_logic lab=i_cg}
C {lab_pin.sym} 20 -900 0 1 {name=l16 sig_type=std_logic lab=vss}
T {MCG: one CG unit (W 25 um ng 10) scaled by 1/5
at the same 2.5 um finger} -60 -830 0 0 0.16 0.16 {}
C {sg13g2_pr/rsil.sym} 0 -560 0 0 {name=RDCG w=0.5e-6 l=260e-6 model=rsil body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 -590 0 0 {name=l17 sig_type=std_logic lab=i_cg}
C {lab_pin.sym} 0 -530 0 0 {name=l18 sig_type=std_logic lab=d_cg}
T {RDCG: drops about 0.2 V, so MCG sees the Vds
of the core CG stage} -60 -490 0 0 0.16 0.16 {}
C {sg13g2_pr/rsil.sym} 560 -900 0 0 {name=RB1 w=2e-6 l=77e-6 model=rsil body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 560 -930 0 0 {name=l19 sig_type=std_logic lab=s_cg}
C {lab_pin.sym} 560 -870 0 0 {name=l20 sig_type=std_logic lab=rb1}
T {RB1: RB unit 1 of 20 (4 units times 5), puts
s_cg at V(rf_in)} 500 -830 0 0 0.16 0.16 {}
C {sg13g2_pr/rsil.sym} 1120 -900 0 0 {name=RB2 w=2e-6 l=77e-6 model=rsil body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1120 -930 0 0 {name=l21 sig_type=std_logic lab=rb1}
C {lab_pin.sym} 1120 -870 0 0 {name=l22 sig_type=std_logic lab=rb2}
T {RB2: RB unit 2 of 20 (4 units times 5), puts
s_cg at V(rf_in)} 1060 -830 0 0 0.16 0.16 {}
C {sg13g2_pr/rsil.sym} 1680 -900 0 0 {name=RB3 w=2e-6 l=77e-6 model=rsil body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1680 -930 0 0 {name=l23 sig_type=std_logic lab=rb2}
C {lab_pin.sym} 1680 -870 0 0 {name=l24 sig_type=std_logic lab=rb3}
T {RB3: RB unit 3 of 20 (4 units times 5), puts
s_cg at V(rf_in)} 1620 -830 0 0 0.16 0.16 {}
C {sg13g2_pr/rsil.sym} 2240 -900 0 0 {name=RB4 w=2e-6 l=77e-6 model=rsil body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2240 -930 0 0 {name=l25 sig_type=std_logic lab=rb3}
C {lab_pin.sym} 2240 -870 0 0 {name=l26 sig_type=std_logic lab=rb4}
T {RB4: RB unit 4 of 20 (4 units times 5), puts
s_cg at V(rf_in)} 2180 -830 0 0 0.16 0.16 {}
C {sg13g2_pr/rsil.sym} 2800 -900 0 0 {name=RB5 w=2e-6 l=77e-6 model=rsil body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2800 -930 0 0 {name=l27 sig_type=std_logic lab=rb4}
C {lab_pin.sym} 2800 -870 0 0 {name=l28 sig_type=std_logic lab=rb5}
T {RB5: RB unit 5 of 20 (4 units times 5), puts
s_cg at V(rf_in)} 2740 -830 0 0 0.16 0.16 {}
C {sg13g2_pr/rsil.sym} 3360 -900 0 0 {name=RB6 w=2e-6 l=77e-6 model=rsil body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 3360 -930 0 0 {name=l29 sig_type=std_logic lab=rb5}
C {lab_pin.sym} 3360 -870 0 0 {name=l30 sig_type=std_logic lab=rb6}
T {RB6: RB unit 6 of 20 (4 units times 5), puts
s_cg at V(rf_in)} 3300 -830 0 0 0.16 0.16 {}
C {sg13g2_pr/rsil.sym} 3920 -900 0 0 {name=RB7 w=2e-6 l=77e-6 model=rsil body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 3920 -930 0 0 {name=l31 sig_type=std_logic lab=rb6}
C {lab_pin.sym} 3920 -870 0 0 {name=l32 sig_type=std_logic lab=rb7}
T {RB7: RB unit 7 of 20 (4 units times 5), puts
s_cg at V(rf_in)} 3860 -830 0 0 0.16 0.16 {}
C {sg13g2_pr/rsil.sym} 4480 -900 0 0 {name=RB8 w=2e-6 l=77e-6 model=rsil body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 4480 -930 0 0 {name=l33 sig_type=std_logic lab=rb7}
C {lab_pin.sym} 4480 -870 0 0 {name=l34 sig_type=std_logic lab=rb8}
T {RB8: RB unit 8 of 20 (4 units times 5), puts
s_cg at V(rf_in)} 4420 -830 0 0 0.16 0.16 {}
C {sg13g2_pr/rsil.sym} 5040 -900 0 0 {name=RB9 w=2e-6 l=77e-6 model=rsil body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 5040 -930 0 0 {name=l35 sig_type=std_logic lab=rb8}
C {lab_pin.sym} 5040 -870 0 0 {name=l36 sig_type=std_logic lab=rb9}
T {RB9: RB unit 9 of 20 (4 units times 5), puts
s_cg at V(rf_in)} 4980 -830 0 0 0.16 0.16 {}
C {sg13g2_pr/rsil.sym} 5600 -900 0 0 {name=RB10 w=2e-6 l=77e-6 model=rsil body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 5600 -930 0 0 {name=l37 sig_type=std_logic lab=rb9}
C {lab_pin.sym} 5600 -870 0 0 {name=l38 sig_type=std_logic lab=rb10}
T {RB10: RB unit 10 of 20 (4 units times 5), puts
s_cg at V(rf_in)} 5540 -830 0 0 0.16 0.16 {}
C {sg13g2_pr/rsil.sym} 560 -560 0 0 {name=RB11 w=2e-6 l=77e-6 model=rsil body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 560 -590 0 0 {name=l39 sig_type=std_logic lab=rb10}
C {lab_pin.sym} 560 -530 0 0 {name=l40 sig_type=std_logic lab=rb11}
T {RB11: RB unit 11 of 20 (4 units times 5), puts
s_cg at V(rf_in)} 500 -490 0 0 0.16 0.16 {}
C {sg13g2_pr/rsil.sym} 1120 -560 0 0 {name=RB12 w=2e-6 l=77e-6 model=rsil body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1120 -590 0 0 {name=l41 sig_type=std_logic lab=rb11}
C {lab_pin.sym} 1120 -530 0 0 {name=l42 sig_type=std_logic lab=rb12}
T {RB12: RB unit 12 of 20 (4 units times 5), puts
s_cg at V(rf_in)} 1060 -490 0 0 0.16 0.16 {}
C {sg13g2_pr/rsil.sym} 1680 -560 0 0 {name=RB13 w=2e-6 l=77e-6 model=rsil body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1680 -590 0 0 {name=l43 sig_type=std_logic lab=rb12}
C {lab_pin.sym} 1680 -530 0 0 {name=l44 sig_type=std_logic lab=rb13}
T {RB13: RB unit 13 of 20 (4 units times 5), puts
s_cg at V(rf_in)} 1620 -490 0 0 0.16 0.16 {}
C {sg13g2_pr/rsil.sym} 2240 -560 0 0 {name=RB14 w=2e-6 l=77e-6 model=rsil body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2240 -590 0 0 {name=l45 sig_type=std_logic lab=rb13}
C {lab_pin.sym} 2240 -530 0 0 {name=l46 sig_type=std_logic lab=rb14}
T {RB14: RB unit 14 of 20 (4 units times 5), puts
s_cg at V(rf_in)} 2180 -490 0 0 0.16 0.16 {}
C {sg13g2_pr/rsil.sym} 2800 -560 0 0 {name=RB15 w=2e-6 l=77e-6 model=rsil body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2800 -590 0 0 {name=l47 sig_type=std_logic lab=rb14}
C {lab_pin.sym} 2800 -530 0 0 {name=l48 sig_type=std_logic lab=rb15}
T {RB15: RB unit 15 of 20 (4 units times 5), puts
s_cg at V(rf_in)} 2740 -490 0 0 0.16 0.16 {}
C {sg13g2_pr/rsil.sym} 3360 -560 0 0 {name=RB16 w=2e-6 l=77e-6 model=rsil body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 3360 -590 0 0 {name=l49 sig_type=std_logic lab=rb15}
C {lab_pin.sym} 3360 -530 0 0 {name=l50 sig_type=std_logic lab=rb16}
T {RB16: RB unit 16 of 20 (4 units times 5), puts
s_cg at V(rf_in)} 3300 -490 0 0 0.16 0.16 {}
C {sg13g2_pr/rsil.sym} 3920 -560 0 0 {name=RB17 w=2e-6 l=77e-6 model=rsil body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 3920 -590 0 0 {name=l51 sig_type=std_logic lab=rb16}
C {lab_pin.sym} 3920 -530 0 0 {name=l52 sig_type=std_logic lab=rb17}
T {RB17: RB unit 17 of 20 (4 units times 5), puts
s_cg at V(rf_in)} 3860 -490 0 0 0.16 0.16 {}
C {sg13g2_pr/rsil.sym} 4480 -560 0 0 {name=RB18 w=2e-6 l=77e-6 model=rsil body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 4480 -590 0 0 {name=l53 sig_type=std_logic lab=rb17}
C {lab_pin.sym} 4480 -530 0 0 {name=l54 sig_type=std_logic lab=rb18}
T {RB18: RB unit 18 of 20 (4 units times 5), puts
s_cg at V(rf_in)} 4420 -490 0 0 0.16 0.16 {}
C {sg13g2_pr/rsil.sym} 5040 -560 0 0 {name=RB19 w=2e-6 l=77e-6 model=rsil body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 5040 -590 0 0 {name=l55 sig_type=std_logic lab=rb18}
C {lab_pin.sym} 5040 -530 0 0 {name=l56 sig_type=std_logic lab=rb19}
T {RB19: RB unit 19 of 20 (4 units times 5), puts
s_cg at V(rf_in)} 4980 -490 0 0 0.16 0.16 {}
C {sg13g2_pr/rsil.sym} 5600 -560 0 0 {name=RB20 w=2e-6 l=77e-6 model=rsil body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 5600 -590 0 0 {name=l57 sig_type=std_logic lab=rb19}
C {lab_pin.sym} 5600 -530 0 0 {name=l58 sig_type=std_logic lab=vss}
T {RB20: RB unit 20 of 20 (4 units times 5), puts
s_cg at V(rf_in)} 5540 -490 0 0 0.16 0.16 {}
T {CS AND CASCODE REPLICA} 0 -350 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -100 0 0 {name=MCA1 l=0.13u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -130 1 0 {name=l59 sig_type=std_logic lab=i_cs}
C {lab_pin.sym} 20 -70 3 0 {name=l60 sig_type=std_logic lab=d_cs}
C {lab_pin.sym} -20 -100 0 0 {name=l61 sig_type=std_logic lab=i_casc}
C {lab_pin.sym} 20 -100 0 1 {name=l62 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 140 -100 0 0 {name=MCA2 l=0.13u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 160 -130 1 0 {name=l59_mca2 sig_type=std_logic lab=i_cs}
C {lab_pin.sym} 160 -70 3 0 {name=l60_mca2 sig_type=std_logic lab=d_cs}
C {lab_pin.sym} 120 -100 0 0 {name=l61_mca2 sig_type=std_logic lab=i_casc}
C {lab_pin.sym} 160 -100 0 1 {name=l62_mca2 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 280 -100 0 0 {name=MCA3 l=0.13u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 300 -130 1 0 {name=l59_mca3 sig_type=std_logic lab=i_cs}
C {lab_pin.sym} 300 -70 3 0 {name=l60_mca3 sig_type=std_logic lab=d_cs}
C {lab_pin.sym} 260 -100 0 0 {name=l61_mca3 sig_type=std_logic lab=i_casc}
C {lab_pin.sym} 300 -100 0 1 {name=l62_mca3 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 420 -100 0 0 {name=MCA4 l=0.13u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 440 -130 1 0 {name=l59_mca4 sig_type=std_logic lab=i_cs}
C {lab_pin.sym} 440 -70 3 0 {name=l60_mca4 sig_type=std_logic lab=d_cs}
C {lab_pin.sym} 400 -100 0 0 {name=l61_mca4 sig_type=std_logic lab=i_casc}
C {lab_pin.sym} 440 -100 0 1 {name=l62_mca4 sig_type=std_logic lab=vss}
T {MCA1 to MCA4: four 3 um units at about 1.3 times
the density of the core cascode (W 360 um ng 144)} -60 -30 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 240 0 0 {name=MCS1 l=0.13u w=5u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 210 1 0 {name=l63 sig_type=std_logic lab=d_cs}
C {lab_pin.sym} 20 270 3 0 {name=l64 sig_type=std_logic lab=vss}
C {lab_pin.sym} -20 240 0 0 {name=l65 sig_type=std_logic lab=g_cs}
C {lab_pin.sym} 20 240 0 1 {name=l66 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 140 240 0 0 {name=MCS2 l=0.13u w=5u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 160 210 1 0 {name=l63_mcs2 sig_type=std_logic lab=d_cs}
C {lab_pin.sym} 160 270 3 0 {name=l64_mcs2 sig_type=std_logic lab=vss}
C {lab_pin.sym} 120 240 0 0 {name=l65_mcs2 sig_type=std_logic lab=g_cs}
C {lab_pin.sym} 160 240 0 1 {name=l66_mcs2 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 280 240 0 0 {name=MCS3 l=0.13u w=5u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 300 210 1 0 {name=l63_mcs3 sig_type=std_logic lab=d_cs}
C {lab_pin.sym} 300 270 3 0 {name=l64_mcs3 sig_type=std_logic lab=vss}
C {lab_pin.sym} 260 240 0 0 {name=l65_mcs3 sig_type=std_logic lab=g_cs}
C {lab_pin.sym} 300 240 0 1 {name=l66_mcs3 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 420 240 0 0 {name=MCS4 l=0.13u w=5u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 440 210 1 0 {name=l63_mcs4 sig_type=std_logic lab=d_cs}
C {lab_pin.sym} 440 270 3 0 {name=l64_mcs4 sig_type=std_logic lab=vss}
C {lab_pin.sym} 400 240 0 0 {name=l65_mcs4 sig_type=std_logic lab=g_cs}
C {lab_pin.sym} 440 240 0 1 {name=l66_mcs4 sig_type=std_logic lab=vss}
T {MCS1 to MCS4: core CS stage (W 400 um ng 160
in all) scaled by 1/20 in four unit instances, so
no single device sets vb_cs for all 16 CS units} -60 310 0 0 0.16 0.16 {}
C {sg13g2_pr/rppd.sym} 560 -100 0 0 {name=RCS1 w=0.5e-6 l=38e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 560 -130 0 0 {name=l67 sig_type=std_logic lab=i_cs}
C {lab_pin.sym} 560 -70 0 0 {name=l68 sig_type=std_logic lab=g_cs}
T {RCS1: with RCS2 puts the MCA drain 1.4 times
the MCS gate-drain voltage above d_cs, for MCA
headroom} 500 -30 0 0 0.16 0.16 {}
C {sg13g2_pr/rppd.sym} 560 240 0 0 {name=RCS2 w=0.5e-6 l=95e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 560 210 0 0 {name=l69 sig_type=std_logic lab=g_cs}
C {lab_pin.sym} 560 270 0 0 {name=l70 sig_type=std_logic lab=d_cs}
T {RCS2: about 50 kohm, the divider takes about a
tenth of i_cs and all of it still flows in MCS} 500 310 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1120 -100 0 0 {name=MCD l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1140 -130 1 0 {name=l71 sig_type=std_logic lab=i_casc}
C {lab_pin.sym} 1140 -70 3 0 {name=l72 sig_type=std_logic lab=s_ca}
C {lab_pin.sym} 1100 -100 0 0 {name=l73 sig_type=std_logic lab=i_casc}
C {lab_pin.sym} 1140 -100 0 1 {name=l74 sig_type=std_logic lab=vss}
T {MCD: a 1 um finger at 2.5 times the core cascode
density, so vb_casc follows Vdsat over the corners} 1060 -30 0 0 0.16 0.16 {}
C {sg13g2_pr/rppd.sym} 1120 240 0 0 {name=RCA w=0.5e-6 l=13.5e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1120 210 0 0 {name=l75 sig_type=std_logic lab=s_ca}
C {lab_pin.sym} 1120 270 0 0 {name=l76 sig_type=std_logic lab=vss}
T {RCA: 7 kohm of rppd, whose drop holds with
temperature, so the CS keeps its margin at -40 C and
the cascode keeps its own at 85 C} 1060 310 0 0 0.16 0.16 {}
T {FOLLOWER AND SINK REPLICA} 0 450 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 700 0 0 {name=MSL l=0.13u w=2.64u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 670 1 0 {name=l77 sig_type=std_logic lab=i_sf}
C {lab_pin.sym} 20 730 3 0 {name=l78 sig_type=std_logic lab=s_sf}
C {lab_pin.sym} -20 700 0 0 {name=l79 sig_type=std_logic lab=i_sf}
C {lab_pin.sym} 20 700 0 1 {name=l80 sig_type=std_logic lab=s_sf}
T {MSL: narrow follower copy near the core
density per um, vb_sf is one Vgs above s_sf} -60 770 0 0 0.16 0.16 {}
C {sg13g2_pr/rsil.sym} 0 1040 0 0 {name=RSL w=0.5e-6 l=705e-6 model=rsil body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 1010 0 0 {name=l81 sig_type=std_logic lab=s_sf}
C {lab_pin.sym} 0 1070 0 0 {name=l82 sig_type=std_logic lab=vss}
T {RSL: sets the follower output near 0.33 V,
rsil like Rref so the level does not move with
the sheet} -60 1110 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 560 700 0 0 {name=MSF l=0.13u w=5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 580 670 1 0 {name=l83 sig_type=std_logic lab=i_sink}
C {lab_pin.sym} 580 730 3 0 {name=l84 sig_type=std_logic lab=o_sk}
C {lab_pin.sym} 540 700 0 0 {name=l85 sig_type=std_logic lab=i_sf}
C {lab_pin.sym} 580 700 0 1 {name=l86 sig_type=std_logic lab=o_sk}
T {MSF: one follower finger (W 160 um ng 32),
holds the sink drain at the follower output} 500 770 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 560 1040 0 0 {name=MSK l=0.7u w=15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 580 1010 1 0 {name=l87 sig_type=std_logic lab=o_sk}
C {lab_pin.sym} 580 1070 3 0 {name=l88 sig_type=std_logic lab=vss}
C {lab_pin.sym} 540 1040 0 0 {name=l89 sig_type=std_logic lab=g_sk}
C {lab_pin.sym} 580 1040 0 1 {name=l90 sig_type=std_logic lab=vss}
T {MSK: one sink finger (W 360 um ng 24, L 0.7 um), a
narrower finger would run at a lower density} 500 1110 0 0 0.16 0.16 {}
C {sg13g2_pr/rppd.sym} 1120 700 0 0 {name=RSK1 w=0.5e-6 l=17e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1120 670 0 0 {name=l91 sig_type=std_logic lab=i_sink}
C {lab_pin.sym} 1120 730 0 0 {name=l92 sig_type=std_logic lab=g_sk}
T {RSK1: with RSK2 puts the MSF drain 1.4 times
the MSK gate-drain voltage above o_sk, for MSF
headroom} 1060 770 0 0 0.16 0.16 {}
C {sg13g2_pr/rppd.sym} 1120 1040 0 0 {name=RSK2 w=0.5e-6 l=43e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1120 1010 0 0 {name=l93 sig_type=std_logic lab=g_sk}
C {lab_pin.sym} 1120 1070 0 0 {name=l94 sig_type=std_logic lab=o_sk}
T {RSK2: about 22 kohm, the divider takes about a
twentieth of i_sink and all of it still flows
in MSK} 1060 1110 0 0 0.16 0.16 {}
T {OUTPUT FILTERS} 0 1250 0 0 0.3 0.3 {}
C {sg13g2_pr/rppd.sym} 0 1500 0 0 {name=RFCG w=0.5e-6 l=19e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 1470 0 0 {name=l95 sig_type=std_logic lab=i_cg}
C {lab_pin.sym} 0 1530 0 0 {name=l96 sig_type=std_logic lab=vb_cg}
T {RFCG: about 10 kohm with no DC current,
filters vb_cg with CFCG} -60 1570 0 0 0.16 0.16 {}
C {sg13g2_pr/cap_cmim.sym} 0 1840 0 0 {name=CFCG model=cap_cmim w=30e-6 l=30e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 0 1810 0 0 {name=l97 sig_type=std_logic lab=vb_cg}
C {lab_pin.sym} 0 1870 0 0 {name=l98 sig_type=std_logic lab=vss}
T {CFCG: 30 um square, about 1.4 pF to vss} -60 1910 0 0 0.16 0.16 {}
C {sg13g2_pr/rppd.sym} 560 1500 0 0 {name=RFCS w=0.5e-6 l=19e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 560 1470 0 0 {name=l99 sig_type=std_logic lab=g_cs}
C {lab_pin.sym} 560 1530 0 0 {name=l100 sig_type=std_logic lab=vb_cs}
T {RFCS: about 10 kohm with no DC current,
filters vb_cs with CFCS} 500 1570 0 0 0.16 0.16 {}
C {sg13g2_pr/cap_cmim.sym} 560 1840 0 0 {name=CFCS model=cap_cmim w=30e-6 l=30e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 560 1810 0 0 {name=l101 sig_type=std_logic lab=vb_cs}
C {lab_pin.sym} 560 1870 0 0 {name=l102 sig_type=std_logic lab=vss}
T {CFCS: 30 um square, about 1.4 pF to vss} 500 1910 0 0 0.16 0.16 {}
C {sg13g2_pr/rppd.sym} 1120 1500 0 0 {name=RFCASC w=0.5e-6 l=19e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1120 1470 0 0 {name=l103 sig_type=std_logic lab=i_casc}
C {lab_pin.sym} 1120 1530 0 0 {name=l104 sig_type=std_logic lab=vb_casc}
T {RFCASC: about 10 kohm with no DC current,
filters vb_casc with CFCASC} 1060 1570 0 0 0.16 0.16 {}
C {sg13g2_pr/cap_cmim.sym} 1120 1840 0 0 {name=CFCASC model=cap_cmim w=30e-6 l=30e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1120 1810 0 0 {name=l105 sig_type=std_logic lab=vb_casc}
C {lab_pin.sym} 1120 1870 0 0 {name=l106 sig_type=std_logic lab=vss}
T {CFCASC: 30 um square, about 1.4 pF to vss} 1060 1910 0 0 0.16 0.16 {}
C {sg13g2_pr/rppd.sym} 1680 1500 0 0 {name=RFSF w=0.5e-6 l=19e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1680 1470 0 0 {name=l107 sig_type=std_logic lab=i_sf}
C {lab_pin.sym} 1680 1530 0 0 {name=l108 sig_type=std_logic lab=vb_sf}
T {RFSF: about 10 kohm with no DC current,
filters vb_sf with CFSF} 1620 1570 0 0 0.16 0.16 {}
C {sg13g2_pr/cap_cmim.sym} 1680 1840 0 0 {name=CFSF model=cap_cmim w=30e-6 l=30e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1680 1810 0 0 {name=l109 sig_type=std_logic lab=vb_sf}
C {lab_pin.sym} 1680 1870 0 0 {name=l110 sig_type=std_logic lab=vss}
T {CFSF: 30 um square, about 1.4 pF to vss} 1620 1910 0 0 0.16 0.16 {}
C {sg13g2_pr/rppd.sym} 2240 1500 0 0 {name=RFSINK w=0.5e-6 l=19e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2240 1470 0 0 {name=l111 sig_type=std_logic lab=g_sk}
C {lab_pin.sym} 2240 1530 0 0 {name=l112 sig_type=std_logic lab=vb_sink}
T {RFSINK: about 10 kohm with no DC current,
filters vb_sink with CFSINK} 2180 1570 0 0 0.16 0.16 {}
C {sg13g2_pr/cap_cmim.sym} 2240 1840 0 0 {name=CFSINK model=cap_cmim w=30e-6 l=30e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 2240 1810 0 0 {name=l113 sig_type=std_logic lab=vb_sink}
C {lab_pin.sym} 2240 1870 0 0 {name=l114 sig_type=std_logic lab=vss}
T {CFSINK: 30 um square, about 1.4 pF to vss} 2180 1910 0 0 0.16 0.16 {}
T {SOURCE GATE LINE} 0 2200 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 2400 0 0 {name=MRL l=0.7u w=15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 2370 1 0 {name=lrl1 sig_type=std_logic lab=rl_d}
C {lab_pin.sym} 20 2430 3 0 {name=lrl2 sig_type=std_logic lab=vss}
C {lab_pin.sym} -20 2400 0 0 {name=lrl3 sig_type=std_logic lab=vb_sink}
C {lab_pin.sym} 20 2400 0 1 {name=lrl4 sig_type=std_logic lab=vss}
T {MRL: one sink finger on vb_sink, so the sources
beside R2 follow the bias current} -60 2470 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 560 2400 0 0 {name=MPRD l=0.2u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 580 2370 1 0 {name=lrl5 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 580 2430 3 0 {name=lrl6 sig_type=std_logic lab=rl_d}
C {lab_pin.sym} 540 2400 0 0 {name=lrl7 sig_type=std_logic lab=rl_d}
C {lab_pin.sym} 580 2400 0 1 {name=lrl8 sig_type=std_logic lab=vdd}
T {MPRD: diode of one core source unit (W 8 um,
L 0.2 um); each unit copies its current} 500 2470 0 0 0.16 0.16 {}
C {sg13g2_pr/rppd.sym} 1120 2400 0 0 {name=RFREL w=0.5e-6 l=19e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1120 2370 0 0 {name=lrl9 sig_type=std_logic lab=rl_d}
C {lab_pin.sym} 1120 2430 0 0 {name=lrl10 sig_type=std_logic lab=vb_rel}
T {RFREL: about 10 kohm with no DC current, filters
vb_rel with the 0.6 pF held to vdd in the core} 1060 2470 0 0 0.16 0.16 {}
T {MSL and MSF sit in isolated p-wells with their bulk on the source, as the followers do, so vb_sf tracks them.
Their isolation junctions carry no signal and are left out: with them ngspice stalls in the dead-state start at ff_cold.} 0 6000 0 0 0.2 0.2 {}
