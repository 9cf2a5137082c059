v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -600 0 0 {name=p1 lab=vdd}
C {iopin.sym} -400 -570 0 0 {name=p2 lab=vss}
C {iopin.sym} -400 -540 0 0 {name=p3 lab=rf_in}
C {iopin.sym} -400 -510 0 0 {name=p4 lab=vb_cg}
C {iopin.sym} -400 -480 0 0 {name=p5 lab=vb_cs}
C {iopin.sym} -400 -450 0 0 {name=p6 lab=vb_casc}
C {iopin.sym} -400 -390 0 0 {name=p8 lab=vb_rel}
C {iopin.sym} -400 -420 0 0 {name=p7 lab=hi_gain}
C {iopin.sym} -400 -360 0 0 {name=p9 lab=out_cg}
C {iopin.sym} -400 -330 0 0 {name=p10 lab=out_cs}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=MCG1 l=0.13u w=25u ng=10 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l1 sig_type=std_logic lab=out_cg}
C {lab_pin.sym} -20 0 0 0 {name=l2 sig_type=std_logic lab=vb_cg}
C {lab_pin.sym} 20 30 0 1 {name=l3 sig_type=std_logic lab=rf_in}
C {lab_pin.sym} 20 0 0 1 {name=l4 sig_type=std_logic lab=vss}
T {CG unit: 4 x 25 um from 6 mirror units gives gm+gmb about 14 mS at tt, Rin near 50 ohm with RB} 40 -50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 120 0 0 0 {name=MCG2 l=0.13u w=25u ng=10 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 140 -30 0 1 {name=l5 sig_type=std_logic lab=out_cg}
C {lab_pin.sym} 100 0 0 0 {name=l6 sig_type=std_logic lab=vb_cg}
C {lab_pin.sym} 140 30 0 1 {name=l7 sig_type=std_logic lab=rf_in}
C {lab_pin.sym} 140 0 0 1 {name=l8 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 240 0 0 0 {name=MCG3 l=0.13u w=25u ng=10 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 260 -30 0 1 {name=l9 sig_type=std_logic lab=out_cg}
C {lab_pin.sym} 220 0 0 0 {name=l10 sig_type=std_logic lab=vb_cg}
C {lab_pin.sym} 260 30 0 1 {name=l11 sig_type=std_logic lab=rf_in}
C {lab_pin.sym} 260 0 0 1 {name=l12 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 360 0 0 0 {name=MCG4 l=0.13u w=25u ng=10 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 380 -30 0 1 {name=l13 sig_type=std_logic lab=out_cg}
C {lab_pin.sym} 340 0 0 0 {name=l14 sig_type=std_logic lab=vb_cg}
C {lab_pin.sym} 380 30 0 1 {name=l15 sig_type=std_logic lab=rf_in}
C {lab_pin.sym} 380 0 0 1 {name=l16 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 300 0 0 {name=MCS1 l=0.13u w=25u ng=10 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 270 0 1 {name=l17 sig_type=std_logic lab=d_cs}
C {lab_pin.sym} -20 300 0 0 {name=l18 sig_type=std_logic lab=g_cs}
C {lab_pin.sym} 20 330 0 1 {name=l19 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 300 0 1 {name=l20 sig_type=std_logic lab=vss}
T {CS unit: n = 4 CG units of the same size and density, gm 4x the CG} 40 250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 120 300 0 0 {name=MCS2 l=0.13u w=25u ng=10 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 140 270 0 1 {name=l21 sig_type=std_logic lab=d_cs}
C {lab_pin.sym} 100 300 0 0 {name=l22 sig_type=std_logic lab=g_cs}
C {lab_pin.sym} 140 330 0 1 {name=l23 sig_type=std_logic lab=vss}
C {lab_pin.sym} 140 300 0 1 {name=l24 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 240 300 0 0 {name=MCS3 l=0.13u w=25u ng=10 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 260 270 0 1 {name=l25 sig_type=std_logic lab=d_cs}
C {lab_pin.sym} 220 300 0 0 {name=l26 sig_type=std_logic lab=g_cs}
C {lab_pin.sym} 260 330 0 1 {name=l27 sig_type=std_logic lab=vss}
C {lab_pin.sym} 260 300 0 1 {name=l28 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 360 300 0 0 {name=MCS4 l=0.13u w=25u ng=10 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 380 270 0 1 {name=l29 sig_type=std_logic lab=d_cs}
C {lab_pin.sym} 340 300 0 0 {name=l30 sig_type=std_logic lab=g_cs}
C {lab_pin.sym} 380 330 0 1 {name=l31 sig_type=std_logic lab=vss}
C {lab_pin.sym} 380 300 0 1 {name=l32 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 480 300 0 0 {name=MCS5 l=0.13u w=25u ng=10 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 500 270 0 1 {name=l33 sig_type=std_logic lab=d_cs}
C {lab_pin.sym} 460 300 0 0 {name=l34 sig_type=std_logic lab=g_cs}
C {lab_pin.sym} 500 330 0 1 {name=l35 sig_type=std_logic lab=vss}
C {lab_pin.sym} 500 300 0 1 {name=l36 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 300 0 0 {name=MCS6 l=0.13u w=25u ng=10 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 270 0 1 {name=l37 sig_type=std_logic lab=d_cs}
C {lab_pin.sym} 580 300 0 0 {name=l38 sig_type=std_logic lab=g_cs}
C {lab_pin.sym} 620 330 0 1 {name=l39 sig_type=std_logic lab=vss}
C {lab_pin.sym} 620 300 0 1 {name=l40 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 720 300 0 0 {name=MCS7 l=0.13u w=25u ng=10 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 740 270 0 1 {name=l41 sig_type=std_logic lab=d_cs}
C {lab_pin.sym} 700 300 0 0 {name=l42 sig_type=std_logic lab=g_cs}
C {lab_pin.sym} 740 330 0 1 {name=l43 sig_type=std_logic lab=vss}
C {lab_pin.sym} 740 300 0 1 {name=l44 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 300 0 0 {name=MCS8 l=0.13u w=25u ng=10 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 860 270 0 1 {name=l45 sig_type=std_logic lab=d_cs}
C {lab_pin.sym} 820 300 0 0 {name=l46 sig_type=std_logic lab=g_cs}
C {lab_pin.sym} 860 330 0 1 {name=l47 sig_type=std_logic lab=vss}
C {lab_pin.sym} 860 300 0 1 {name=l48 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 960 300 0 0 {name=MCS9 l=0.13u w=25u ng=10 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 980 270 0 1 {name=l49 sig_type=std_logic lab=d_cs}
C {lab_pin.sym} 940 300 0 0 {name=l50 sig_type=std_logic lab=g_cs}
C {lab_pin.sym} 980 330 0 1 {name=l51 sig_type=std_logic lab=vss}
C {lab_pin.sym} 980 300 0 1 {name=l52 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1080 300 0 0 {name=MCS10 l=0.13u w=25u ng=10 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1100 270 0 1 {name=l53 sig_type=std_logic lab=d_cs}
C {lab_pin.sym} 1060 300 0 0 {name=l54 sig_type=std_logic lab=g_cs}
C {lab_pin.sym} 1100 330 0 1 {name=l55 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1100 300 0 1 {name=l56 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 300 0 0 {name=MCS11 l=0.13u w=25u ng=10 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 270 0 1 {name=l57 sig_type=std_logic lab=d_cs}
C {lab_pin.sym} 1180 300 0 0 {name=l58 sig_type=std_logic lab=g_cs}
C {lab_pin.sym} 1220 330 0 1 {name=l59 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1220 300 0 1 {name=l60 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1320 300 0 0 {name=MCS12 l=0.13u w=25u ng=10 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1340 270 0 1 {name=l61 sig_type=std_logic lab=d_cs}
C {lab_pin.sym} 1300 300 0 0 {name=l62 sig_type=std_logic lab=g_cs}
C {lab_pin.sym} 1340 330 0 1 {name=l63 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1340 300 0 1 {name=l64 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1440 300 0 0 {name=MCS13 l=0.13u w=25u ng=10 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1460 270 0 1 {name=l65 sig_type=std_logic lab=d_cs}
C {lab_pin.sym} 1420 300 0 0 {name=l66 sig_type=std_logic lab=g_cs}
C {lab_pin.sym} 1460 330 0 1 {name=l67 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1460 300 0 1 {name=l68 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1560 300 0 0 {name=MCS14 l=0.13u w=25u ng=10 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1580 270 0 1 {name=l69 sig_type=std_logic lab=d_cs}
C {lab_pin.sym} 1540 300 0 0 {name=l70 sig_type=std_logic lab=g_cs}
C {lab_pin.sym} 1580 330 0 1 {name=l71 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1580 300 0 1 {name=l72 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1680 300 0 0 {name=MCS15 l=0.13u w=25u ng=10 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1700 270 0 1 {name=l73 sig_type=std_logic lab=d_cs}
C {lab_pin.sym} 1660 300 0 0 {name=l74 sig_type=std_logic lab=g_cs}
C {lab_pin.sym} 1700 330 0 1 {name=l75 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1700 300 0 1 {name=l76 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 300 0 0 {name=MCS16 l=0.13u w=25u ng=10 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 270 0 1 {name=l77 sig_type=std_logic lab=d_cs}
C {lab_pin.sym} 1780 300 0 0 {name=l78 sig_type=std_logic lab=g_cs}
C {lab_pin.sym} 1820 330 0 1 {name=l79 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1820 300 0 1 {name=l80 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 600 0 0 {name=MCASC l=0.13u w=360u ng=144 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 570 0 1 {name=l81 sig_type=std_logic lab=out_cs}
C {lab_pin.sym} -20 600 0 0 {name=l82 sig_type=std_logic lab=vb_casc}
C {lab_pin.sym} 20 630 0 1 {name=l83 sig_type=std_logic lab=d_cs}
C {lab_pin.sym} 20 600 0 1 {name=l84 sig_type=std_logic lab=vss}
T {cascode 360 um at 90% of the CS width: low Vdsat, so the CS and the cascode share the out_cs headroom at ff_hot} 40 550 0 0 0.2 0.2 {}
C {sg13g2_pr/rsil.sym} 600 600 0 0 {name=RB w=2e-6 l=77e-6 model=rsil body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 600 570 0 1 {name=l85 sig_type=std_logic lab=rf_in}
C {lab_pin.sym} 600 630 0 1 {name=l86 sig_type=std_logic lab=vss}
T {RB 270 ohm: the CG carries more of the match, so RB adds less input noise; longer, rf_in rises and the CG runs short of Vds at ff_hot} 640 550 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 800 600 0 0 {name=CC2 model=cap_cmim w=68e-6 l=68e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 800 570 0 1 {name=l87 sig_type=std_logic lab=rf_in}
C {lab_pin.sym} 800 630 0 1 {name=l88 sig_type=std_logic lab=g_cs}
T {Cc2 7 pF: a CS gate divider of 0.88, since the 16 CS gates load it with about 0.6 pF} 840 550 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1000 600 0 0 {name=RG w=0.5e-6 l=39e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1000 570 0 1 {name=l89 sig_type=std_logic lab=vb_cs}
C {lab_pin.sym} 1000 630 0 1 {name=l90 sig_type=std_logic lab=g_cs}
T {RG 20 kohm rppd: CS gate bias, far above the source impedance} 1040 550 0 0 0.2 0.2 {}
C {sg13g2_pr/rsil.sym} 0 900 0 0 {name=R1B1 w=2e-6 l=6.6e-6 model=rsil body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 870 0 1 {name=l91 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 0 930 0 1 {name=l92 sig_type=std_logic lab=r1b_1}
T {R1b: 15 units of 27.5 ohm rsil, shorted in the low range; R1 of 17 units keeps the CG Vds at ff_hot, where its gain otherwise falls and the balance with it} 40 850 0 0 0.2 0.2 {}
C {sg13g2_pr/rsil.sym} 100 900 0 0 {name=R1B2 w=2e-6 l=6.6e-6 model=rsil body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 100 870 0 1 {name=l93 sig_type=std_logic lab=r1b_1}
C {lab_pin.sym} 100 930 0 1 {name=l94 sig_type=std_logic lab=r1b_2}
C {sg13g2_pr/rsil.sym} 200 900 0 0 {name=R1B3 w=2e-6 l=6.6e-6 model=rsil body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 200 870 0 1 {name=l95 sig_type=std_logic lab=r1b_2}
C {lab_pin.sym} 200 930 0 1 {name=l96 sig_type=std_logic lab=r1b_3}
C {sg13g2_pr/rsil.sym} 300 900 0 0 {name=R1B4 w=2e-6 l=6.6e-6 model=rsil body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 300 870 0 1 {name=l97 sig_type=std_logic lab=r1b_3}
C {lab_pin.sym} 300 930 0 1 {name=l98 sig_type=std_logic lab=r1b_4}
C {sg13g2_pr/rsil.sym} 400 900 0 0 {name=R1B5 w=2e-6 l=6.6e-6 model=rsil body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 400 870 0 1 {name=l99 sig_type=std_logic lab=r1b_4}
C {lab_pin.sym} 400 930 0 1 {name=l100 sig_type=std_logic lab=r1b_5}
C {sg13g2_pr/rsil.sym} 500 900 0 0 {name=R1B6 w=2e-6 l=6.6e-6 model=rsil body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 500 870 0 1 {name=l101 sig_type=std_logic lab=r1b_5}
C {lab_pin.sym} 500 930 0 1 {name=l102 sig_type=std_logic lab=r1b_6}
C {sg13g2_pr/rsil.sym} 600 900 0 0 {name=R1B7 w=2e-6 l=6.6e-6 model=rsil body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 600 870 0 1 {name=l103 sig_type=std_logic lab=r1b_6}
C {lab_pin.sym} 600 930 0 1 {name=l104 sig_type=std_logic lab=r1b_7}
C {sg13g2_pr/rsil.sym} 700 900 0 0 {name=R1B8 w=2e-6 l=6.6e-6 model=rsil body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 700 870 0 1 {name=l105 sig_type=std_logic lab=r1b_7}
C {lab_pin.sym} 700 930 0 1 {name=l106 sig_type=std_logic lab=r1b_8}
C {sg13g2_pr/rsil.sym} 800 900 0 0 {name=R1B9 w=2e-6 l=6.6e-6 model=rsil body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 800 870 0 1 {name=l107 sig_type=std_logic lab=r1b_8}
C {lab_pin.sym} 800 930 0 1 {name=l108 sig_type=std_logic lab=r1b_9}
C {sg13g2_pr/rsil.sym} 900 900 0 0 {name=R1B10 w=2e-6 l=6.6e-6 model=rsil body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 900 870 0 1 {name=l109 sig_type=std_logic lab=r1b_9}
C {lab_pin.sym} 900 930 0 1 {name=l110 sig_type=std_logic lab=r1b_10}
C {sg13g2_pr/rsil.sym} 1000 900 0 0 {name=R1B11 w=2e-6 l=6.6e-6 model=rsil body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1000 870 0 1 {name=l111 sig_type=std_logic lab=r1b_10}
C {lab_pin.sym} 1000 930 0 1 {name=l112 sig_type=std_logic lab=r1b_11}
C {sg13g2_pr/rsil.sym} 1100 900 0 0 {name=R1B12 w=2e-6 l=6.6e-6 model=rsil body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1100 870 0 1 {name=l113 sig_type=std_logic lab=r1b_11}
C {lab_pin.sym} 1100 930 0 1 {name=l114 sig_type=std_logic lab=r1b_12}
C {sg13g2_pr/rsil.sym} 1200 900 0 0 {name=R1B13 w=2e-6 l=6.6e-6 model=rsil body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1200 870 0 1 {name=l115 sig_type=std_logic lab=r1b_12}
C {lab_pin.sym} 1200 930 0 1 {name=l116 sig_type=std_logic lab=r1b_13}
C {sg13g2_pr/rsil.sym} 1300 900 0 0 {name=R1B14 w=2e-6 l=6.6e-6 model=rsil body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1300 870 0 1 {name=l117 sig_type=std_logic lab=r1b_13}
C {lab_pin.sym} 1300 930 0 1 {name=l118 sig_type=std_logic lab=r1b_14}
C {sg13g2_pr/rsil.sym} 1400 900 0 0 {name=R1B15 w=2e-6 l=6.6e-6 model=rsil body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1400 870 0 1 {name=lr1b15a sig_type=std_logic lab=r1b_14}
C {lab_pin.sym} 1400 930 0 1 {name=lr1b15b sig_type=std_logic lab=mid_cg}
C {sg13g2_pr/rsil.sym} 0 1100 0 0 {name=R1A1 w=2e-6 l=6.6e-6 model=rsil body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 1070 0 1 {name=l129 sig_type=std_logic lab=mid_cg}
C {lab_pin.sym} 0 1130 0 1 {name=l130 sig_type=std_logic lab=r1a_1}
T {R1a: 2 units, the low-range CG load, 11 to 13 dB below R1 with ro and the switch} 40 1050 0 0 0.2 0.2 {}
C {sg13g2_pr/rsil.sym} 100 1100 0 0 {name=R1A2 w=2e-6 l=6.6e-6 model=rsil body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 100 1070 0 1 {name=l131 sig_type=std_logic lab=r1a_1}
C {lab_pin.sym} 100 1130 0 1 {name=l132 sig_type=std_logic lab=out_cg}
C {sg13g2_pr/rsil.sym} 0 1300 0 0 {name=R2BP1 w=2e-6 l=6.6e-6 model=rsil body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 1270 0 1 {name=l133 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 0 1330 0 1 {name=l134 sig_type=std_logic lab=r2p_1}
T {R2: strings of 6 and 7 units in parallel, 89 ohm, set for balance with the CS at 9 mirror units} 40 1250 0 0 0.2 0.2 {}
C {sg13g2_pr/rsil.sym} 100 1300 0 0 {name=R2BP2 w=2e-6 l=6.6e-6 model=rsil body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 100 1270 0 1 {name=l135 sig_type=std_logic lab=r2p_1}
C {lab_pin.sym} 100 1330 0 1 {name=l136 sig_type=std_logic lab=r2p_2}
C {sg13g2_pr/rsil.sym} 200 1300 0 0 {name=R2BP3 w=2e-6 l=6.6e-6 model=rsil body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 200 1270 0 1 {name=l137 sig_type=std_logic lab=r2p_2}
C {lab_pin.sym} 200 1330 0 1 {name=l138 sig_type=std_logic lab=r2p_3}
C {sg13g2_pr/rsil.sym} 300 1300 0 0 {name=R2BP4 w=2e-6 l=6.6e-6 model=rsil body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 300 1270 0 1 {name=l139 sig_type=std_logic lab=r2p_3}
C {lab_pin.sym} 300 1330 0 1 {name=l140 sig_type=std_logic lab=r2p_4}
C {sg13g2_pr/rsil.sym} 400 1300 0 0 {name=R2BP5 w=2e-6 l=6.6e-6 model=rsil body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 400 1270 0 1 {name=l141 sig_type=std_logic lab=r2p_4}
C {lab_pin.sym} 400 1330 0 1 {name=l142 sig_type=std_logic lab=mid_cs}
C {sg13g2_pr/rsil.sym} 1000 1300 0 0 {name=R2AP w=2e-6 l=6.6e-6 model=rsil body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1000 1270 0 1 {name=l153 sig_type=std_logic lab=mid_cs}
C {lab_pin.sym} 1000 1330 0 1 {name=l154 sig_type=std_logic lab=out_cs}
T {R2a: one unit a string, the low-range CS load} 1040 1250 0 0 0.2 0.2 {}
C {sg13g2_pr/rsil.sym} 0 1500 0 0 {name=R2BQ1 w=2e-6 l=6.6e-6 model=rsil body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 1470 0 1 {name=l155 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 0 1530 0 1 {name=l156 sig_type=std_logic lab=r2q_1}
C {sg13g2_pr/rsil.sym} 100 1500 0 0 {name=R2BQ2 w=2e-6 l=6.6e-6 model=rsil body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 100 1470 0 1 {name=l157 sig_type=std_logic lab=r2q_1}
C {lab_pin.sym} 100 1530 0 1 {name=l158 sig_type=std_logic lab=r2q_2}
C {sg13g2_pr/rsil.sym} 200 1500 0 0 {name=R2BQ3 w=2e-6 l=6.6e-6 model=rsil body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 200 1470 0 1 {name=l159 sig_type=std_logic lab=r2q_2}
C {lab_pin.sym} 200 1530 0 1 {name=l160 sig_type=std_logic lab=r2q_3}
C {sg13g2_pr/rsil.sym} 300 1500 0 0 {name=R2BQ4 w=2e-6 l=6.6e-6 model=rsil body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 300 1470 0 1 {name=l161 sig_type=std_logic lab=r2q_3}
C {lab_pin.sym} 300 1530 0 1 {name=l162 sig_type=std_logic lab=r2q_4}
C {sg13g2_pr/rsil.sym} 400 1500 0 0 {name=R2BQ5 w=2e-6 l=6.6e-6 model=rsil body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 400 1470 0 1 {name=l163 sig_type=std_logic lab=r2q_4}
C {lab_pin.sym} 400 1530 0 1 {name=l164 sig_type=std_logic lab=r2q_5}
C {sg13g2_pr/rsil.sym} 500 1500 0 0 {name=R2BQ6 w=2e-6 l=6.6e-6 model=rsil body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 500 1470 0 1 {name=l165 sig_type=std_logic lab=r2q_5}
C {lab_pin.sym} 500 1530 0 1 {name=l166 sig_type=std_logic lab=mid_cs}
C {sg13g2_pr/rsil.sym} 1000 1500 0 0 {name=R2AQ w=2e-6 l=6.6e-6 model=rsil body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1000 1470 0 1 {name=l173 sig_type=std_logic lab=mid_cs}
C {lab_pin.sym} 1000 1530 0 1 {name=l174 sig_type=std_logic lab=out_cs}
C {sg13g2_pr/cap_cmim.sym} 1200 600 0 0 {name=CDCG model=cap_cmim w=40e-6 l=40e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1200 570 0 1 {name=l175 sig_type=std_logic lab=vb_cg}
C {lab_pin.sym} 1200 630 0 1 {name=l176 sig_type=std_logic lab=vss}
T {CG gate decoupling 2.4 pF: holds the CG gate at RF ground beside the devices} 1240 550 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1400 600 0 0 {name=CDCASC model=cap_cmim w=40e-6 l=40e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1400 570 0 1 {name=l177 sig_type=std_logic lab=vb_casc}
C {lab_pin.sym} 1400 630 0 1 {name=l178 sig_type=std_logic lab=vss}
T {cascode gate decoupling 2.4 pF} 1440 550 0 0 0.2 0.2 {}
T {RANGE SWITCH} 0 1730 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1930 0 0 {name=MI1P l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1900 0 1 {name=lsw1 sig_type=std_logic lab=hi_n}
C {lab_pin.sym} -20 1930 0 0 {name=lsw2 sig_type=std_logic lab=hi_gain}
C {lab_pin.sym} 20 1960 0 1 {name=lsw3 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 1930 0 1 {name=lsw4 sig_type=std_logic lab=vdd}
T {static buffer: minimum inverters, the pin never toggles in use} 40 1880 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 2080 0 0 {name=MI1N l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 2050 0 1 {name=lsw5 sig_type=std_logic lab=hi_n}
C {lab_pin.sym} -20 2080 0 0 {name=lsw6 sig_type=std_logic lab=hi_gain}
C {lab_pin.sym} 20 2110 0 1 {name=lsw7 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 2080 0 1 {name=lsw8 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 1930 0 0 {name=MI2P l=0.13u w=4u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 1900 0 1 {name=lsw9 sig_type=std_logic lab=hi_buf}
C {lab_pin.sym} 180 1930 0 0 {name=lsw10 sig_type=std_logic lab=hi_n}
C {lab_pin.sym} 220 1960 0 1 {name=lsw11 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 220 1930 0 1 {name=lsw12 sig_type=std_logic lab=vdd}
T {second stage drives the 255 um of switch gates} 240 1880 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 2080 0 0 {name=MI2N l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 2050 0 1 {name=lsw13 sig_type=std_logic lab=hi_buf}
C {lab_pin.sym} 180 2080 0 0 {name=lsw14 sig_type=std_logic lab=hi_n}
C {lab_pin.sym} 220 2110 0 1 {name=lsw15 sig_type=std_logic lab=vss}
C {lab_pin.sym} 220 2080 0 1 {name=lsw16 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 1930 0 0 {name=MSW1 l=0.13u w=51u ng=15 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 520 1900 0 1 {name=lsw17 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 480 1930 0 0 {name=lsw18 sig_type=std_logic lab=hi_buf}
C {lab_pin.sym} 520 1960 0 1 {name=lsw19 sig_type=std_logic lab=mid_cg}
C {lab_pin.sym} 520 1930 0 1 {name=lsw20 sig_type=std_logic lab=vdd}
T {shorts R1b in the low range: 51 um puts about 40% of the low-range load in PMOS channel, as MSW2 does on out_cs, and holds the step over 10.5 dB at the corners; its drain on mid_cg is its cost in the high range} 540 1880 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 1930 0 0 {name=MSW2 l=0.13u w=204u ng=60 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 720 1900 0 1 {name=lsw21 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 680 1930 0 0 {name=lsw22 sig_type=std_logic lab=hi_buf}
C {lab_pin.sym} 720 1960 0 1 {name=lsw23 sig_type=std_logic lab=mid_cs}
C {lab_pin.sym} 720 1930 0 1 {name=lsw24 sig_type=std_logic lab=vdd}
T {shorts R2b: 4x MSW1 in the same 3.4 um fingers, so that both branches keep the same share of PMOS channel in their low-range loads and their ratio holds over the corners} 740 1880 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 500 2230 0 0 {name=CT1 model=cap_cmim w=18e-6 l=18e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 500 2200 0 1 {name=lsw25 sig_type=std_logic lab=out_cg}
C {lab_pin.sym} 500 2260 0 1 {name=lsw26 sig_type=std_logic lab=ct_cg}
T {Ct1 0.5 pF: sets the low-range out_cg pole near its high-range one, as Ct2 does on out_cs, so that the branches keep their ratio and phase at 1 GHz and the step stays flat to 2.5 GHz; off, it adds only the switch's drain through its plate} 540 2180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 2380 0 0 {name=MCT1 l=0.13u w=12u ng=3 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 520 2350 0 1 {name=lsw27 sig_type=std_logic lab=ct_cg}
C {lab_pin.sym} 480 2380 0 0 {name=lsw28 sig_type=std_logic lab=hi_n}
C {lab_pin.sym} 520 2410 0 1 {name=lsw29 sig_type=std_logic lab=vss}
C {lab_pin.sym} 520 2380 0 1 {name=lsw30 sig_type=std_logic lab=vss}
T {grounds Ct1 in the low range, Ron about 50 ohm; 12 um keeps its off drain, seen through Ct1, near 8 fF in the high range} 540 2330 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 700 2230 0 0 {name=CT2 model=cap_cmim w=29e-6 l=29e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 700 2200 0 1 {name=lsw31 sig_type=std_logic lab=out_cs}
C {lab_pin.sym} 700 2260 0 1 {name=lsw32 sig_type=std_logic lab=ct_cs}
T {Ct2 1.3 pF: out_cs has a quarter of the out_cg load in either range, so its trim is 2.6 times Ct1 to keep the two low-range time constants in their high-range ratio} 740 2180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 2380 0 0 {name=MCT2 l=0.13u w=18u ng=6 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 720 2350 0 1 {name=lsw33 sig_type=std_logic lab=ct_cs}
C {lab_pin.sym} 680 2380 0 0 {name=lsw34 sig_type=std_logic lab=hi_n}
C {lab_pin.sym} 720 2410 0 1 {name=lsw35 sig_type=std_logic lab=vss}
C {lab_pin.sym} 720 2380 0 1 {name=lsw36 sig_type=std_logic lab=vss}
T {grounds Ct2 in the low range: 18 um, Ron about 35 ohm, keeps Ct2 a capacitor up to 2.5 GHz (Ron Ct2 about 45 ps) so that the step holds at ss_hot there} 740 2330 0 0 0.2 0.2 {}
T {HEADROOM RELIEF} 0 2530 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 2700 0 0 {name=MPR1 l=0.2u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 2670 0 1 {name=lpr1a sig_type=std_logic lab=vdd}
C {lab_pin.sym} -20 2700 0 0 {name=lpr1b sig_type=std_logic lab=vb_rel}
C {lab_pin.sym} 20 2730 0 1 {name=lpr1c sig_type=std_logic lab=out_cs}
C {lab_pin.sym} 20 2700 0 1 {name=lpr1d sig_type=std_logic lab=vdd}
T {PMOS sources beside R2: two units, each carrying the replica diode current (0.24 mA at tt), so the CS cascode keeps its Vdsat at ff_hot; more units cost noise on out_cs} 40 2650 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 120 2700 0 0 {name=MPR2 l=0.2u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 140 2670 0 1 {name=lpr2a sig_type=std_logic lab=vdd}
C {lab_pin.sym} 100 2700 0 0 {name=lpr2b sig_type=std_logic lab=vb_rel}
C {lab_pin.sym} 140 2730 0 1 {name=lpr2c sig_type=std_logic lab=out_cs}
C {lab_pin.sym} 140 2700 0 1 {name=lpr2d sig_type=std_logic lab=vdd}
C {sg13g2_pr/cap_cmim.sym} 1000 2700 0 0 {name=CDREL model=cap_cmim w=20e-6 l=20e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1000 2670 0 1 {name=lpr9a sig_type=std_logic lab=vb_rel}
C {lab_pin.sym} 1000 2730 0 1 {name=lpr9b sig_type=std_logic lab=vdd}
T {gate held to vdd, so supply noise moves the sources' gate and source together} 1040 2650 0 0 0.2 0.2 {}
