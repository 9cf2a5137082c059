v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -700 -1000 0 0 {name=p1 lab=vdd}
C {iopin.sym} -700 -960 0 0 {name=p2 lab=vss}
C {iopin.sym} -700 -920 0 0 {name=p3 lab=i_cg}
C {iopin.sym} -700 -880 0 0 {name=p4 lab=i_cs}
C {iopin.sym} -700 -840 0 0 {name=p5 lab=i_casc}
C {iopin.sym} -700 -800 0 0 {name=p6 lab=i_sf}
C {iopin.sym} -700 -760 0 0 {name=p7 lab=i_sink}
T {BETA MULTIPLIER} 0 -1150 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -900 0 0 {name=MN1 l=0.5u w=25u ng=10 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -930 1 0 {name=l8 sig_type=std_logic lab=nb}
C {lab_pin.sym} 20 -870 3 0 {name=l9 sig_type=std_logic lab=vss}
C {lab_pin.sym} -20 -900 0 0 {name=l10 sig_type=std_logic lab=nb}
C {lab_pin.sym} 20 -900 0 1 {name=l11 sig_type=std_logic lab=vss}
T {MN1: beta-multiplier diode, 10 fingers of 2.5
um at L 0.5 um set Iref near 100 uA with Rref} -60 -830 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 560 -900 0 0 {name=MN2A l=0.5u w=25u ng=10 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 580 -930 1 0 {name=l12 sig_type=std_logic lab=pg}
C {lab_pin.sym} 580 -870 3 0 {name=l13 sig_type=std_logic lab=nr}
C {lab_pin.sym} 540 -900 0 0 {name=l14 sig_type=std_logic lab=nb}
C {lab_pin.sym} 580 -900 0 1 {name=l15 sig_type=std_logic lab=vss}
T {MN2A: copy 1 of 4 of MN1, K = 4 makes gm(MN1)
= 1/Rref} 500 -830 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1120 -900 0 0 {name=MN2B l=0.5u w=25u ng=10 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1140 -930 1 0 {name=l16 sig_type=std_logic lab=pg}
C {lab_pin.sym} 1140 -870 3 0 {name=l17 sig_type=std_logic lab=nr}
C {lab_pin.sym} 1100 -900 0 0 {name=l18 sig_type=std_logic lab=nb}
C {lab_pin.sym} 1140 -900 0 1 {name=l19 sig_type=std_logic lab=vss}
T {MN2B: copy 2 of 4 of MN1, K = 4 makes gm(MN1)
= 1/Rref} 1060 -830 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1680 -900 0 0 {name=MN2C l=0.5u w=25u ng=10 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1700 -930 1 0 {name=l20 sig_type=std_logic lab=pg}
C {lab_pin.sym} 1700 -870 3 0 {name=l21 sig_type=std_logic lab=nr}
C {lab_pin.sym} 1660 -900 0 0 {name=l22 sig_type=std_logic lab=nb}
C {lab_pin.sym} 1700 -900 0 1 {name=l23 sig_type=std_logic lab=vss}
T {MN2C: copy 3 of 4 of MN1, K = 4 makes gm(MN1)
= 1/Rref} 1620 -830 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2240 -900 0 0 {name=MN2D l=0.5u w=25u ng=10 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2260 -930 1 0 {name=l24 sig_type=std_logic lab=pg}
C {lab_pin.sym} 2260 -870 3 0 {name=l25 sig_type=std_logic lab=nr}
C {lab_pin.sym} 2220 -900 0 0 {name=l26 sig_type=std_logic lab=nb}
C {lab_pin.sym} 2260 -900 0 1 {name=l27 sig_type=std_logic lab=vss}
T {MN2D: copy 4 of 4 of MN1, K = 4 makes gm(MN1)
= 1/Rref} 2180 -830 0 0 0.16 0.16 {}
C {sg13g2_pr/rsil.sym} 0 -560 0 0 {name=RREF1 w=2e-6 l=50.4e-6 model=rsil body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 -590 0 0 {name=l28 sig_type=std_logic lab=nr}
C {lab_pin.sym} 0 -530 0 0 {name=l29 sig_type=std_logic lab=r1}
T {RREF1: Rref unit 1 of 5, the RB unit of the
core, so gm follows the rsil sheet} -60 -490 0 0 0.16 0.16 {}
C {sg13g2_pr/rsil.sym} 560 -560 0 0 {name=RREF2 w=2e-6 l=50.4e-6 model=rsil body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 560 -590 0 0 {name=l30 sig_type=std_logic lab=r1}
C {lab_pin.sym} 560 -530 0 0 {name=l31 sig_type=std_logic lab=r2}
T {RREF2: Rref unit 2 of 5, the RB unit of the
core, so gm follows the rsil sheet} 500 -490 0 0 0.16 0.16 {}
C {sg13g2_pr/rsil.sym} 1120 -560 0 0 {name=RREF3 w=2e-6 l=50.4e-6 model=rsil body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1120 -590 0 0 {name=l32 sig_type=std_logic lab=r2}
C {lab_pin.sym} 1120 -530 0 0 {name=l33 sig_type=std_logic lab=r3}
T {RREF3: Rref unit 3 of 5, the RB unit of the
core, so gm follows the rsil sheet} 1060 -490 0 0 0.16 0.16 {}
C {sg13g2_pr/rsil.sym} 1680 -560 0 0 {name=RREF4 w=2e-6 l=50.4e-6 model=rsil body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1680 -590 0 0 {name=l34 sig_type=std_logic lab=r3}
C {lab_pin.sym} 1680 -530 0 0 {name=l35 sig_type=std_logic lab=r4}
T {RREF4: Rref unit 4 of 5, the RB unit of the
core, so gm follows the rsil sheet} 1620 -490 0 0 0.16 0.16 {}
C {sg13g2_pr/rsil.sym} 2240 -560 0 0 {name=RREF5 w=2e-6 l=50.4e-6 model=rsil body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2240 -590 0 0 {name=l36 sig_type=std_logic lab=r4}
C {lab_pin.sym} 2240 -530 0 0 {name=l37 sig_type=std_logic lab=vss}
T {RREF5: Rref unit 5 of 5, the RB unit of the
core, so gm follows the rsil sheet} 2180 -490 0 0 0.16 0.16 {}
T {PMOS MIRROR} 0 -350 0 0 0.3 0.3 {}
T {Every PMOS below is one unit of W 30 um, ng 6, L 0.5 um carrying about 7.5 uA. The width keeps Vdsat near 0.1
V, so the i_casc and i_sf outputs (near 0.9 V) stay saturated at 1.08 V, and L 0.5 um holds the output ratios
within a few percent over their drain voltages} 0 -300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -60 0 0 {name=MPD1 l=0.5u w=30u ng=6 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -90 1 0 {name=l38 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 -30 3 0 {name=l39 sig_type=std_logic lab=pg}
C {lab_pin.sym} -20 -60 0 0 {name=l40 sig_type=std_logic lab=pg}
C {lab_pin.sym} 20 -60 0 1 {name=l41 sig_type=std_logic lab=vdd}
T {MPD1: mirror diode, unit 1 of 13, the 13 units
carry Iref} -60 10 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 560 -60 0 0 {name=MPD2 l=0.5u w=30u ng=6 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 580 -90 1 0 {name=l42 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 580 -30 3 0 {name=l43 sig_type=std_logic lab=pg}
C {lab_pin.sym} 540 -60 0 0 {name=l44 sig_type=std_logic lab=pg}
C {lab_pin.sym} 580 -60 0 1 {name=l45 sig_type=std_logic lab=vdd}
T {MPD2: mirror diode, unit 2 of 13, the 13 units
carry Iref} 500 10 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1120 -60 0 0 {name=MPD3 l=0.5u w=30u ng=6 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1140 -90 1 0 {name=l46 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1140 -30 3 0 {name=l47 sig_type=std_logic lab=pg}
C {lab_pin.sym} 1100 -60 0 0 {name=l48 sig_type=std_logic lab=pg}
C {lab_pin.sym} 1140 -60 0 1 {name=l49 sig_type=std_logic lab=vdd}
T {MPD3: mirror diode, unit 3 of 13, the 13 units
carry Iref} 1060 10 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1680 -60 0 0 {name=MPD4 l=0.5u w=30u ng=6 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1700 -90 1 0 {name=l50 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1700 -30 3 0 {name=l51 sig_type=std_logic lab=pg}
C {lab_pin.sym} 1660 -60 0 0 {name=l52 sig_type=std_logic lab=pg}
C {lab_pin.sym} 1700 -60 0 1 {name=l53 sig_type=std_logic lab=vdd}
T {MPD4: mirror diode, unit 4 of 13, the 13 units
carry Iref} 1620 10 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2240 -60 0 0 {name=MPD5 l=0.5u w=30u ng=6 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2260 -90 1 0 {name=l54 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2260 -30 3 0 {name=l55 sig_type=std_logic lab=pg}
C {lab_pin.sym} 2220 -60 0 0 {name=l56 sig_type=std_logic lab=pg}
C {lab_pin.sym} 2260 -60 0 1 {name=l57 sig_type=std_logic lab=vdd}
T {MPD5: mirror diode, unit 5 of 13, the 13 units
carry Iref} 2180 10 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2800 -60 0 0 {name=MPD6 l=0.5u w=30u ng=6 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2820 -90 1 0 {name=l58 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2820 -30 3 0 {name=l59 sig_type=std_logic lab=pg}
C {lab_pin.sym} 2780 -60 0 0 {name=l60 sig_type=std_logic lab=pg}
C {lab_pin.sym} 2820 -60 0 1 {name=l61 sig_type=std_logic lab=vdd}
T {MPD6: mirror diode, unit 6 of 13, the 13 units
carry Iref} 2740 10 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3360 -60 0 0 {name=MPD7 l=0.5u w=30u ng=6 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3380 -90 1 0 {name=l62 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 3380 -30 3 0 {name=l63 sig_type=std_logic lab=pg}
C {lab_pin.sym} 3340 -60 0 0 {name=l64 sig_type=std_logic lab=pg}
C {lab_pin.sym} 3380 -60 0 1 {name=l65 sig_type=std_logic lab=vdd}
T {MPD7: mirror diode, unit 7 of 13, the 13 units
carry Iref} 3300 10 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3920 -60 0 0 {name=MPD8 l=0.5u w=30u ng=6 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3940 -90 1 0 {name=l66 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 3940 -30 3 0 {name=l67 sig_type=std_logic lab=pg}
C {lab_pin.sym} 3900 -60 0 0 {name=l68 sig_type=std_logic lab=pg}
C {lab_pin.sym} 3940 -60 0 1 {name=l69 sig_type=std_logic lab=vdd}
T {MPD8: mirror diode, unit 8 of 13, the 13 units
carry Iref} 3860 10 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 4480 -60 0 0 {name=MPD9 l=0.5u w=30u ng=6 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 4500 -90 1 0 {name=l70 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 4500 -30 3 0 {name=l71 sig_type=std_logic lab=pg}
C {lab_pin.sym} 4460 -60 0 0 {name=l72 sig_type=std_logic lab=pg}
C {lab_pin.sym} 4500 -60 0 1 {name=l73 sig_type=std_logic lab=vdd}
T {MPD9: mirror diode, unit 9 of 13, the 13 units
carry Iref} 4420 10 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 5040 -60 0 0 {name=MPD10 l=0.5u w=30u ng=6 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 5060 -90 1 0 {name=l74 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 5060 -30 3 0 {name=l75 sig_type=std_logic lab=pg}
C {lab_pin.sym} 5020 -60 0 0 {name=l76 sig_type=std_logic lab=pg}
C {lab_pin.sym} 5060 -60 0 1 {name=l77 sig_type=std_logic lab=vdd}
T {MPD10: mirror diode, unit 10 of 13, the 13
units carry Iref} 4980 10 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 5600 -60 0 0 {name=MPD11 l=0.5u w=30u ng=6 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 5620 -90 1 0 {name=l78 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 5620 -30 3 0 {name=l79 sig_type=std_logic lab=pg}
C {lab_pin.sym} 5580 -60 0 0 {name=l80 sig_type=std_logic lab=pg}
C {lab_pin.sym} 5620 -60 0 1 {name=l81 sig_type=std_logic lab=vdd}
T {MPD11: mirror diode, unit 11 of 13, the 13
units carry Iref} 5540 10 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 6160 -60 0 0 {name=MPD12 l=0.5u w=30u ng=6 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 6180 -90 1 0 {name=l82 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 6180 -30 3 0 {name=l83 sig_type=std_logic lab=pg}
C {lab_pin.sym} 6140 -60 0 0 {name=l84 sig_type=std_logic lab=pg}
C {lab_pin.sym} 6180 -60 0 1 {name=l85 sig_type=std_logic lab=vdd}
T {MPD12: mirror diode, unit 12 of 13, the 13
units carry Iref} 6100 10 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 280 0 0 {name=MPD13 l=0.5u w=30u ng=6 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 250 1 0 {name=l86 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 310 3 0 {name=l87 sig_type=std_logic lab=pg}
C {lab_pin.sym} -20 280 0 0 {name=l88 sig_type=std_logic lab=pg}
C {lab_pin.sym} 20 280 0 1 {name=l89 sig_type=std_logic lab=vdd}
T {MPD13: mirror diode, unit 13 of 13, the 13
units carry Iref} -60 350 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 620 0 0 {name=MPN1 l=0.5u w=30u ng=6 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 590 1 0 {name=l90 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 650 3 0 {name=l91 sig_type=std_logic lab=nb}
C {lab_pin.sym} -20 620 0 0 {name=l92 sig_type=std_logic lab=pg}
C {lab_pin.sym} 20 620 0 1 {name=l93 sig_type=std_logic lab=vdd}
T {MPN1: unit 1 of 13, returns Iref to MN1} -60 690 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 560 620 0 0 {name=MPN2 l=0.5u w=30u ng=6 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 580 590 1 0 {name=l94 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 580 650 3 0 {name=l95 sig_type=std_logic lab=nb}
C {lab_pin.sym} 540 620 0 0 {name=l96 sig_type=std_logic lab=pg}
C {lab_pin.sym} 580 620 0 1 {name=l97 sig_type=std_logic lab=vdd}
T {MPN2: unit 2 of 13, returns Iref to MN1} 500 690 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1120 620 0 0 {name=MPN3 l=0.5u w=30u ng=6 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1140 590 1 0 {name=l98 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1140 650 3 0 {name=l99 sig_type=std_logic lab=nb}
C {lab_pin.sym} 1100 620 0 0 {name=l100 sig_type=std_logic lab=pg}
C {lab_pin.sym} 1140 620 0 1 {name=l101 sig_type=std_logic lab=vdd}
T {MPN3: unit 3 of 13, returns Iref to MN1} 1060 690 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1680 620 0 0 {name=MPN4 l=0.5u w=30u ng=6 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1700 590 1 0 {name=l102 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1700 650 3 0 {name=l103 sig_type=std_logic lab=nb}
C {lab_pin.sym} 1660 620 0 0 {name=l104 sig_type=std_logic lab=pg}
C {lab_pin.sym} 1700 620 0 1 {name=l105 sig_type=std_logic lab=vdd}
T {MPN4: unit 4 of 13, returns Iref to MN1} 1620 690 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2240 620 0 0 {name=MPN5 l=0.5u w=30u ng=6 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2260 590 1 0 {name=l106 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2260 650 3 0 {name=l107 sig_type=std_logic lab=nb}
C {lab_pin.sym} 2220 620 0 0 {name=l108 sig_type=std_logic lab=pg}
C {lab_pin.sym} 2260 620 0 1 {name=l109 sig_type=std_logic lab=vdd}
T {MPN5: unit 5 of 13, returns Iref to MN1} 2180 690 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2800 620 0 0 {name=MPN6 l=0.5u w=30u ng=6 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2820 590 1 0 {name=l110 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2820 650 3 0 {name=l111 sig_type=std_logic lab=nb}
C {lab_pin.sym} 2780 620 0 0 {name=l112 sig_type=std_logic lab=pg}
C {lab_pin.sym} 2820 620 0 1 {name=l113 sig_type=std_logic lab=vdd}
T {MPN6: unit 6 of 13, returns Iref to MN1} 2740 690 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3360 620 0 0 {name=MPN7 l=0.5u w=30u ng=6 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3380 590 1 0 {name=l114 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 3380 650 3 0 {name=l115 sig_type=std_logic lab=nb}
C {lab_pin.sym} 3340 620 0 0 {name=l116 sig_type=std_logic lab=pg}
C {lab_pin.sym} 3380 620 0 1 {name=l117 sig_type=std_logic lab=vdd}
T {MPN7: unit 7 of 13, returns Iref to MN1} 3300 690 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3920 620 0 0 {name=MPN8 l=0.5u w=30u ng=6 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3940 590 1 0 {name=l118 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 3940 650 3 0 {name=l119 sig_type=std_logic lab=nb}
C {lab_pin.sym} 3900 620 0 0 {name=l120 sig_type=std_logic lab=pg}
C {lab_pin.sym} 3940 620 0 1 {name=l121 sig_type=std_logic lab=vdd}
T {MPN8: unit 8 of 13, returns Iref to MN1} 3860 690 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 4480 620 0 0 {name=MPN9 l=0.5u w=30u ng=6 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 4500 590 1 0 {name=l122 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 4500 650 3 0 {name=l123 sig_type=std_logic lab=nb}
C {lab_pin.sym} 4460 620 0 0 {name=l124 sig_type=std_logic lab=pg}
C {lab_pin.sym} 4500 620 0 1 {name=l125 sig_type=std_logic lab=vdd}
T {MPN9: unit 9 of 13, returns Iref to MN1} 4420 690 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 5040 620 0 0 {name=MPN10 l=0.5u w=30u ng=6 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 5060 590 1 0 {name=l126 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 5060 650 3 0 {name=l127 sig_type=std_logic lab=nb}
C {lab_pin.sym} 5020 620 0 0 {name=l128 sig_type=std_logic lab=pg}
C {lab_pin.sym} 5060 620 0 1 {name=l129 sig_type=std_logic lab=vdd}
T {MPN10: unit 10 of 13, returns Iref to MN1} 4980 690 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 5600 620 0 0 {name=MPN11 l=0.5u w=30u ng=6 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 5620 590 1 0 {name=l130 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 5620 650 3 0 {name=l131 sig_type=std_logic lab=nb}
C {lab_pin.sym} 5580 620 0 0 {name=l132 sig_type=std_logic lab=pg}
C {lab_pin.sym} 5620 620 0 1 {name=l133 sig_type=std_logic lab=vdd}
T {MPN11: unit 11 of 13, returns Iref to MN1} 5540 690 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 6160 620 0 0 {name=MPN12 l=0.5u w=30u ng=6 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 6180 590 1 0 {name=l134 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 6180 650 3 0 {name=l135 sig_type=std_logic lab=nb}
C {lab_pin.sym} 6140 620 0 0 {name=l136 sig_type=std_logic lab=pg}
C {lab_pin.sym} 6180 620 0 1 {name=l137 sig_type=std_logic lab=vdd}
T {MPN12: unit 12 of 13, returns Iref to MN1} 6100 690 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 960 0 0 {name=MPN13 l=0.5u w=30u ng=6 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 930 1 0 {name=l138 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 990 3 0 {name=l139 sig_type=std_logic lab=nb}
C {lab_pin.sym} -20 960 0 0 {name=l140 sig_type=std_logic lab=pg}
C {lab_pin.sym} 20 960 0 1 {name=l141 sig_type=std_logic lab=vdd}
T {MPN13: unit 13 of 13, returns Iref to MN1} -60 1030 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1300 0 0 {name=MPCG1 l=0.5u w=30u ng=6 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1270 1 0 {name=l142 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 1330 3 0 {name=l143 sig_type=std_logic lab=i_cg}
C {lab_pin.sym} -20 1300 0 0 {name=l144 sig_type=std_logic lab=pg}
C {lab_pin.sym} 20 1300 0 1 {name=l145 sig_type=std_logic lab=vdd}
T {MPCG1: unit 1 of 7, i_cg is 7/13 of Iref for
the two-finger CG replica, so the CG keeps its Vds margin at ff_hot} -60 1370 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 560 1300 0 0 {name=MPCG2 l=0.5u w=30u ng=6 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 580 1270 1 0 {name=l146 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 580 1330 3 0 {name=l147 sig_type=std_logic lab=i_cg}
C {lab_pin.sym} 540 1300 0 0 {name=l148 sig_type=std_logic lab=pg}
C {lab_pin.sym} 580 1300 0 1 {name=l149 sig_type=std_logic lab=vdd}
T {MPCG2: unit 2 of 7, i_cg is 7/13 of Iref for
the two-finger CG replica} 500 1370 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1120 1300 0 0 {name=MPCG3 l=0.5u w=30u ng=6 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1140 1270 1 0 {name=l150 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1140 1330 3 0 {name=l151 sig_type=std_logic lab=i_cg}
C {lab_pin.sym} 1100 1300 0 0 {name=l152 sig_type=std_logic lab=pg}
C {lab_pin.sym} 1140 1300 0 1 {name=l153 sig_type=std_logic lab=vdd}
T {MPCG3: unit 3 of 7, i_cg is 7/13 of Iref for
the two-finger CG replica} 1060 1370 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1680 1300 0 0 {name=MPCG4 l=0.5u w=30u ng=6 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1700 1270 1 0 {name=l154 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1700 1330 3 0 {name=l155 sig_type=std_logic lab=i_cg}
C {lab_pin.sym} 1660 1300 0 0 {name=l156 sig_type=std_logic lab=pg}
C {lab_pin.sym} 1700 1300 0 1 {name=l157 sig_type=std_logic lab=vdd}
T {MPCG4: unit 4 of 7, i_cg is 7/13 of Iref for
the two-finger CG replica} 1620 1370 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2240 1300 0 0 {name=MPCG5 l=0.5u w=30u ng=6 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2260 1270 1 0 {name=l158 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2260 1330 3 0 {name=l159 sig_type=std_logic lab=i_cg}
C {lab_pin.sym} 2220 1300 0 0 {name=l160 sig_type=std_logic lab=pg}
C {lab_pin.sym} 2260 1300 0 1 {name=l161 sig_type=std_logic lab=vdd}
T {MPCG5: unit 5 of 7, i_cg is 7/13 of Iref for
the two-finger CG replica} 2180 1370 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2800 1300 0 0 {name=MPCG6 l=0.5u w=30u ng=6 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2820 1270 1 0 {name=l162 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2820 1330 3 0 {name=l163 sig_type=std_logic lab=i_cg}
C {lab_pin.sym} 2780 1300 0 0 {name=l164 sig_type=std_logic lab=pg}
C {lab_pin.sym} 2820 1300 0 1 {name=l165 sig_type=std_logic lab=vdd}
T {MPCG6: unit 6 of 7, i_cg is 7/13 of Iref for
the two-finger CG replica} 2740 1370 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3360 1300 0 0 {name=MPCG7 l=0.5u w=30u ng=6 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3380 1270 1 0 {name=l166 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 3380 1330 3 0 {name=l167 sig_type=std_logic lab=i_cg}
C {lab_pin.sym} 3340 1300 0 0 {name=l168 sig_type=std_logic lab=pg}
C {lab_pin.sym} 3380 1300 0 1 {name=l169 sig_type=std_logic lab=vdd}
T {MPCG7: unit 7 of 7, i_cg is 7/13 of Iref for
the two-finger CG replica} 3300 1370 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1640 0 0 {name=MPCS1 l=0.5u w=30u ng=6 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1610 1 0 {name=l174 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 1670 3 0 {name=l175 sig_type=std_logic lab=i_cs}
C {lab_pin.sym} -20 1640 0 0 {name=l176 sig_type=std_logic lab=pg}
C {lab_pin.sym} 20 1640 0 1 {name=l177 sig_type=std_logic lab=vdd}
T {MPCS1: unit 1 of 7, i_cs is 7/13 of Iref for
the two-finger CS replica} -60 1710 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 560 1640 0 0 {name=MPCS2 l=0.5u w=30u ng=6 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 580 1610 1 0 {name=l178 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 580 1670 3 0 {name=l179 sig_type=std_logic lab=i_cs}
C {lab_pin.sym} 540 1640 0 0 {name=l180 sig_type=std_logic lab=pg}
C {lab_pin.sym} 580 1640 0 1 {name=l181 sig_type=std_logic lab=vdd}
T {MPCS2: unit 2 of 7, i_cs is 7/13 of Iref for
the two-finger CS replica} 500 1710 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1120 1640 0 0 {name=MPCS3 l=0.5u w=30u ng=6 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1140 1610 1 0 {name=l182 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1140 1670 3 0 {name=l183 sig_type=std_logic lab=i_cs}
C {lab_pin.sym} 1100 1640 0 0 {name=l184 sig_type=std_logic lab=pg}
C {lab_pin.sym} 1140 1640 0 1 {name=l185 sig_type=std_logic lab=vdd}
T {MPCS3: unit 3 of 7, i_cs is 7/13 of Iref for
the two-finger CS replica} 1060 1710 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1680 1640 0 0 {name=MPCS4 l=0.5u w=30u ng=6 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1700 1610 1 0 {name=l186 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1700 1670 3 0 {name=l187 sig_type=std_logic lab=i_cs}
C {lab_pin.sym} 1660 1640 0 0 {name=l188 sig_type=std_logic lab=pg}
C {lab_pin.sym} 1700 1640 0 1 {name=l189 sig_type=std_logic lab=vdd}
T {MPCS4: unit 4 of 7, i_cs is 7/13 of Iref for
the two-finger CS replica} 1620 1710 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2240 1640 0 0 {name=MPCS5 l=0.5u w=30u ng=6 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2260 1610 1 0 {name=l190 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2260 1670 3 0 {name=l191 sig_type=std_logic lab=i_cs}
C {lab_pin.sym} 2220 1640 0 0 {name=l192 sig_type=std_logic lab=pg}
C {lab_pin.sym} 2260 1640 0 1 {name=l193 sig_type=std_logic lab=vdd}
T {MPCS5: unit 5 of 7, i_cs is 7/13 of Iref for
the two-finger CS replica} 2180 1710 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2800 1640 0 0 {name=MPCS6 l=0.5u w=30u ng=6 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2820 1610 1 0 {name=l194 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2820 1670 3 0 {name=l195 sig_type=std_logic lab=i_cs}
C {lab_pin.sym} 2780 1640 0 0 {name=l196 sig_type=std_logic lab=pg}
C {lab_pin.sym} 2820 1640 0 1 {name=l197 sig_type=std_logic lab=vdd}
T {MPCS6: unit 6 of 7, i_cs is 7/13 of Iref for
the two-finger CS replica} 2740 1710 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3360 1640 0 0 {name=MPCS7 l=0.5u w=30u ng=6 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3380 1610 1 0 {name=l198 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 3380 1670 3 0 {name=l199 sig_type=std_logic lab=i_cs}
C {lab_pin.sym} 3340 1640 0 0 {name=l200 sig_type=std_logic lab=pg}
C {lab_pin.sym} 3380 1640 0 1 {name=l201 sig_type=std_logic lab=vdd}
T {MPCS7: unit 7 of 7, i_cs is 7/13 of Iref for
the two-finger CS replica} 3300 1710 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1980 0 0 {name=MPCA1 l=0.5u w=30u ng=6 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1950 1 0 {name=l202 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 2010 3 0 {name=l203 sig_type=std_logic lab=i_casc}
C {lab_pin.sym} -20 1980 0 0 {name=l204 sig_type=std_logic lab=pg}
C {lab_pin.sym} 20 1980 0 1 {name=l205 sig_type=std_logic lab=vdd}
T {MPCA1: unit 1 of 4, i_casc is 4/13 of Iref for
one cascode finger} -60 2050 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 560 1980 0 0 {name=MPCA2 l=0.5u w=30u ng=6 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 580 1950 1 0 {name=l206 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 580 2010 3 0 {name=l207 sig_type=std_logic lab=i_casc}
C {lab_pin.sym} 540 1980 0 0 {name=l208 sig_type=std_logic lab=pg}
C {lab_pin.sym} 580 1980 0 1 {name=l209 sig_type=std_logic lab=vdd}
T {MPCA2: unit 2 of 4, i_casc is 4/13 of Iref for
one cascode finger} 500 2050 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1120 1980 0 0 {name=MPCA3 l=0.5u w=30u ng=6 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1140 1950 1 0 {name=l210 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1140 2010 3 0 {name=l211 sig_type=std_logic lab=i_casc}
C {lab_pin.sym} 1100 1980 0 0 {name=l212 sig_type=std_logic lab=pg}
C {lab_pin.sym} 1140 1980 0 1 {name=l213 sig_type=std_logic lab=vdd}
T {MPCA3: unit 3 of 4, i_casc is 4/13 of Iref for
one cascode finger} 1060 2050 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1680 1980 0 0 {name=MPCA4 l=0.5u w=30u ng=6 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1700 1950 1 0 {name=l214 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1700 2010 3 0 {name=l215 sig_type=std_logic lab=i_casc}
C {lab_pin.sym} 1660 1980 0 0 {name=l216 sig_type=std_logic lab=pg}
C {lab_pin.sym} 1700 1980 0 1 {name=l217 sig_type=std_logic lab=vdd}
T {MPCA4: unit 4 of 4, i_casc is 4/13 of Iref for
one cascode finger} 1620 2050 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 2320 0 0 {name=MPSF1 l=0.5u w=30u ng=6 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 2290 1 0 {name=l218 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 2350 3 0 {name=l219 sig_type=std_logic lab=i_sf}
C {lab_pin.sym} -20 2320 0 0 {name=l220 sig_type=std_logic lab=pg}
C {lab_pin.sym} 20 2320 0 1 {name=l221 sig_type=std_logic lab=vdd}
T {MPSF1: unit 1 of 4, i_sf is 4/13 of Iref for
the follower level} -60 2390 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 560 2320 0 0 {name=MPSF2 l=0.5u w=30u ng=6 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 580 2290 1 0 {name=l222 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 580 2350 3 0 {name=l223 sig_type=std_logic lab=i_sf}
C {lab_pin.sym} 540 2320 0 0 {name=l224 sig_type=std_logic lab=pg}
C {lab_pin.sym} 580 2320 0 1 {name=l225 sig_type=std_logic lab=vdd}
T {MPSF2: unit 2 of 4, i_sf is 4/13 of Iref for
the follower level} 500 2390 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1120 2320 0 0 {name=MPSF3 l=0.5u w=30u ng=6 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1140 2290 1 0 {name=l226 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1140 2350 3 0 {name=l227 sig_type=std_logic lab=i_sf}
C {lab_pin.sym} 1100 2320 0 0 {name=l228 sig_type=std_logic lab=pg}
C {lab_pin.sym} 1140 2320 0 1 {name=l229 sig_type=std_logic lab=vdd}
T {MPSF3: unit 3 of 4, i_sf is 4/13 of Iref for
the follower level} 1060 2390 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1680 2320 0 0 {name=MPSF4 l=0.5u w=30u ng=6 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1700 2290 1 0 {name=l230 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1700 2350 3 0 {name=l231 sig_type=std_logic lab=i_sf}
C {lab_pin.sym} 1660 2320 0 0 {name=l232 sig_type=std_logic lab=pg}
C {lab_pin.sym} 1700 2320 0 1 {name=l233 sig_type=std_logic lab=vdd}
T {MPSF4: unit 4 of 4, i_sf is 4/13 of Iref for
the follower level} 1620 2390 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 2660 0 0 {name=MPSK1 l=0.5u w=30u ng=6 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 2630 1 0 {name=l234 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 2690 3 0 {name=l235 sig_type=std_logic lab=i_sink}
C {lab_pin.sym} -20 2660 0 0 {name=l236 sig_type=std_logic lab=pg}
C {lab_pin.sym} 20 2660 0 1 {name=l237 sig_type=std_logic lab=vdd}
T {MPSK1: unit 1 of 23, i_sink is 23/13 of Iref
for one sink finger} -60 2730 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 560 2660 0 0 {name=MPSK2 l=0.5u w=30u ng=6 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 580 2630 1 0 {name=l238 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 580 2690 3 0 {name=l239 sig_type=std_logic lab=i_sink}
C {lab_pin.sym} 540 2660 0 0 {name=l240 sig_type=std_logic lab=pg}
C {lab_pin.sym} 580 2660 0 1 {name=l241 sig_type=std_logic lab=vdd}
T {MPSK2: unit 2 of 23, i_sink is 23/13 of Iref
for one sink finger} 500 2730 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1120 2660 0 0 {name=MPSK3 l=0.5u w=30u ng=6 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1140 2630 1 0 {name=l242 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1140 2690 3 0 {name=l243 sig_type=std_logic lab=i_sink}
C {lab_pin.sym} 1100 2660 0 0 {name=l244 sig_type=std_logic lab=pg}
C {lab_pin.sym} 1140 2660 0 1 {name=l245 sig_type=std_logic lab=vdd}
T {MPSK3: unit 3 of 23, i_sink is 23/13 of Iref
for one sink finger} 1060 2730 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1680 2660 0 0 {name=MPSK4 l=0.5u w=30u ng=6 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1700 2630 1 0 {name=l246 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1700 2690 3 0 {name=l247 sig_type=std_logic lab=i_sink}
C {lab_pin.sym} 1660 2660 0 0 {name=l248 sig_type=std_logic lab=pg}
C {lab_pin.sym} 1700 2660 0 1 {name=l249 sig_type=std_logic lab=vdd}
T {MPSK4: unit 4 of 23, i_sink is 23/13 of Iref
for one sink finger} 1620 2730 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2240 2660 0 0 {name=MPSK5 l=0.5u w=30u ng=6 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2260 2630 1 0 {name=l250 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2260 2690 3 0 {name=l251 sig_type=std_logic lab=i_sink}
C {lab_pin.sym} 2220 2660 0 0 {name=l252 sig_type=std_logic lab=pg}
C {lab_pin.sym} 2260 2660 0 1 {name=l253 sig_type=std_logic lab=vdd}
T {MPSK5: unit 5 of 23, i_sink is 23/13 of Iref
for one sink finger} 2180 2730 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2800 2660 0 0 {name=MPSK6 l=0.5u w=30u ng=6 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2820 2630 1 0 {name=l254 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2820 2690 3 0 {name=l255 sig_type=std_logic lab=i_sink}
C {lab_pin.sym} 2780 2660 0 0 {name=l256 sig_type=std_logic lab=pg}
C {lab_pin.sym} 2820 2660 0 1 {name=l257 sig_type=std_logic lab=vdd}
T {MPSK6: unit 6 of 23, i_sink is 23/13 of Iref
for one sink finger} 2740 2730 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3360 2660 0 0 {name=MPSK7 l=0.5u w=30u ng=6 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3380 2630 1 0 {name=l258 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 3380 2690 3 0 {name=l259 sig_type=std_logic lab=i_sink}
C {lab_pin.sym} 3340 2660 0 0 {name=l260 sig_type=std_logic lab=pg}
C {lab_pin.sym} 3380 2660 0 1 {name=l261 sig_type=std_logic lab=vdd}
T {MPSK7: unit 7 of 23, i_sink is 23/13 of Iref
for one sink finger} 3300 2730 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3920 2660 0 0 {name=MPSK8 l=0.5u w=30u ng=6 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3940 2630 1 0 {name=l262 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 3940 2690 3 0 {name=l263 sig_type=std_logic lab=i_sink}
C {lab_pin.sym} 3900 2660 0 0 {name=l264 sig_type=std_logic lab=pg}
C {lab_pin.sym} 3940 2660 0 1 {name=l265 sig_type=std_logic lab=vdd}
T {MPSK8: unit 8 of 23, i_sink is 23/13 of Iref
for one sink finger} 3860 2730 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 4480 2660 0 0 {name=MPSK9 l=0.5u w=30u ng=6 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 4500 2630 1 0 {name=l266 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 4500 2690 3 0 {name=l267 sig_type=std_logic lab=i_sink}
C {lab_pin.sym} 4460 2660 0 0 {name=l268 sig_type=std_logic lab=pg}
C {lab_pin.sym} 4500 2660 0 1 {name=l269 sig_type=std_logic lab=vdd}
T {MPSK9: unit 9 of 23, i_sink is 23/13 of Iref
for one sink finger} 4420 2730 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 5040 2660 0 0 {name=MPSK10 l=0.5u w=30u ng=6 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 5060 2630 1 0 {name=l270 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 5060 2690 3 0 {name=l271 sig_type=std_logic lab=i_sink}
C {lab_pin.sym} 5020 2660 0 0 {name=l272 sig_type=std_logic lab=pg}
C {lab_pin.sym} 5060 2660 0 1 {name=l273 sig_type=std_logic lab=vdd}
T {MPSK10: unit 10 of 23, i_sink is 23/13 of Iref
for one sink finger} 4980 2730 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 5600 2660 0 0 {name=MPSK11 l=0.5u w=30u ng=6 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 5620 2630 1 0 {name=l274 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 5620 2690 3 0 {name=l275 sig_type=std_logic lab=i_sink}
C {lab_pin.sym} 5580 2660 0 0 {name=l276 sig_type=std_logic lab=pg}
C {lab_pin.sym} 5620 2660 0 1 {name=l277 sig_type=std_logic lab=vdd}
T {MPSK11: unit 11 of 23, i_sink is 23/13 of Iref
for one sink finger} 5540 2730 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 6160 2660 0 0 {name=MPSK12 l=0.5u w=30u ng=6 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 6180 2630 1 0 {name=l278 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 6180 2690 3 0 {name=l279 sig_type=std_logic lab=i_sink}
C {lab_pin.sym} 6140 2660 0 0 {name=l280 sig_type=std_logic lab=pg}
C {lab_pin.sym} 6180 2660 0 1 {name=l281 sig_type=std_logic lab=vdd}
T {MPSK12: unit 12 of 23, i_sink is 23/13 of Iref
for one sink finger} 6100 2730 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 3000 0 0 {name=MPSK13 l=0.5u w=30u ng=6 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 2970 1 0 {name=l282 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 3030 3 0 {name=l283 sig_type=std_logic lab=i_sink}
C {lab_pin.sym} -20 3000 0 0 {name=l284 sig_type=std_logic lab=pg}
C {lab_pin.sym} 20 3000 0 1 {name=l285 sig_type=std_logic lab=vdd}
T {MPSK13: unit 13 of 23, i_sink is 23/13 of Iref
for one sink finger} -60 3070 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 560 3000 0 0 {name=MPSK14 l=0.5u w=30u ng=6 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 580 2970 1 0 {name=l286 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 580 3030 3 0 {name=l287 sig_type=std_logic lab=i_sink}
C {lab_pin.sym} 540 3000 0 0 {name=l288 sig_type=std_logic lab=pg}
C {lab_pin.sym} 580 3000 0 1 {name=l289 sig_type=std_logic lab=vdd}
T {MPSK14: unit 14 of 23, i_sink is 23/13 of Iref
for one sink finger} 500 3070 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1120 3000 0 0 {name=MPSK15 l=0.5u w=30u ng=6 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1140 2970 1 0 {name=l290 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1140 3030 3 0 {name=l291 sig_type=std_logic lab=i_sink}
C {lab_pin.sym} 1100 3000 0 0 {name=l292 sig_type=std_logic lab=pg}
C {lab_pin.sym} 1140 3000 0 1 {name=l293 sig_type=std_logic lab=vdd}
T {MPSK15: unit 15 of 23, i_sink is 23/13 of Iref
for one sink finger} 1060 3070 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1680 3000 0 0 {name=MPSK16 l=0.5u w=30u ng=6 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1700 2970 1 0 {name=l294 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1700 3030 3 0 {name=l295 sig_type=std_logic lab=i_sink}
C {lab_pin.sym} 1660 3000 0 0 {name=l296 sig_type=std_logic lab=pg}
C {lab_pin.sym} 1700 3000 0 1 {name=l297 sig_type=std_logic lab=vdd}
T {MPSK16: unit 16 of 23, i_sink is 23/13 of Iref
for one sink finger} 1620 3070 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2240 3000 0 0 {name=MPSK17 l=0.5u w=30u ng=6 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2260 2970 1 0 {name=l298 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2260 3030 3 0 {name=l299 sig_type=std_logic lab=i_sink}
C {lab_pin.sym} 2220 3000 0 0 {name=l300 sig_type=std_logic lab=pg}
C {lab_pin.sym} 2260 3000 0 1 {name=l301 sig_type=std_logic lab=vdd}
T {MPSK17: unit 17 of 23, i_sink is 23/13 of Iref
for one sink finger} 2180 3070 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2800 3000 0 0 {name=MPSK18 l=0.5u w=30u ng=6 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2820 2970 1 0 {name=l302 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2820 3030 3 0 {name=l303 sig_type=std_logic lab=i_sink}
C {lab_pin.sym} 2780 3000 0 0 {name=l304 sig_type=std_logic lab=pg}
C {lab_pin.sym} 2820 3000 0 1 {name=l305 sig_type=std_logic lab=vdd}
T {MPSK18: unit 18 of 23, i_sink is 23/13 of Iref
for one sink finger} 2740 3070 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3360 3000 0 0 {name=MPSK19 l=0.5u w=30u ng=6 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3380 2970 1 0 {name=l306 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 3380 3030 3 0 {name=l307 sig_type=std_logic lab=i_sink}
C {lab_pin.sym} 3340 3000 0 0 {name=l308 sig_type=std_logic lab=pg}
C {lab_pin.sym} 3380 3000 0 1 {name=l309 sig_type=std_logic lab=vdd}
T {MPSK19: unit 19 of 23, i_sink is 23/13 of Iref
for one sink finger} 3300 3070 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3920 3000 0 0 {name=MPSK20 l=0.5u w=30u ng=6 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3940 2970 1 0 {name=l310 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 3940 3030 3 0 {name=l311 sig_type=std_logic lab=i_sink}
C {lab_pin.sym} 3900 3000 0 0 {name=l312 sig_type=std_logic lab=pg}
C {lab_pin.sym} 3940 3000 0 1 {name=l313 sig_type=std_logic lab=vdd}
T {MPSK20: unit 20 of 23, i_sink is 23/13 of Iref
for one sink finger} 3860 3070 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 4480 3000 0 0 {name=MPSK21 l=0.5u w=30u ng=6 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 4500 2970 1 0 {name=l314 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 4500 3030 3 0 {name=l315 sig_type=std_logic lab=i_sink}
C {lab_pin.sym} 4460 3000 0 0 {name=l316 sig_type=std_logic lab=pg}
C {lab_pin.sym} 4500 3000 0 1 {name=l317 sig_type=std_logic lab=vdd}
T {MPSK21: unit 21 of 23, i_sink is 23/13 of Iref
for one sink finger} 4420 3070 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 5040 3000 0 0 {name=MPSK22 l=0.5u w=30u ng=6 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 5060 2970 1 0 {name=l318 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 5060 3030 3 0 {name=l319 sig_type=std_logic lab=i_sink}
C {lab_pin.sym} 5020 3000 0 0 {name=l320 sig_type=std_logic lab=pg}
C {lab_pin.sym} 5060 3000 0 1 {name=l321 sig_type=std_logic lab=vdd}
T {MPSK22: unit 22 of 23, i_sink is 23/13 of Iref
for one sink finger} 4980 3070 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 5600 3000 0 0 {name=MPSK23 l=0.5u w=30u ng=6 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 5620 2970 1 0 {name=l322 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 5620 3030 3 0 {name=l323 sig_type=std_logic lab=i_sink}
C {lab_pin.sym} 5580 3000 0 0 {name=l324 sig_type=std_logic lab=pg}
C {lab_pin.sym} 5620 3000 0 1 {name=l325 sig_type=std_logic lab=vdd}
T {MPSK23: unit 23 of 23, i_sink is 23/13 of Iref
for one sink finger} 5540 3070 0 0 0.16 0.16 {}
T {START-UP} 0 3190 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 3380 0 0 {name=MS1 l=0.5u w=20u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 3350 1 0 {name=l326 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 3410 3 0 {name=l327 sig_type=std_logic lab=sx}
C {lab_pin.sym} -20 3380 0 0 {name=l328 sig_type=std_logic lab=pg}
C {lab_pin.sym} 20 3380 0 1 {name=l329 sig_type=std_logic lab=vdd}
T {MS1: senses pg, far stronger than MS2, so sx
sits at vdd once the loop runs} -60 3450 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 560 3380 0 0 {name=MS2 l=40u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 580 3350 1 0 {name=l330 sig_type=std_logic lab=sx}
C {lab_pin.sym} 580 3410 3 0 {name=l331 sig_type=std_logic lab=vss}
C {lab_pin.sym} 540 3380 0 0 {name=l332 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 580 3380 0 1 {name=l333 sig_type=std_logic lab=vss}
T {MS2: weak pull-down, narrow and 40 um long so
the leg draws under 1 % of Iref} 500 3450 0 0 0.16 0.16 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1120 3380 0 0 {name=MS3 l=0.5u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1140 3350 1 0 {name=l334 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1140 3410 3 0 {name=l335 sig_type=std_logic lab=nb}
C {lab_pin.sym} 1100 3380 0 0 {name=l336 sig_type=std_logic lab=sx}
C {lab_pin.sym} 1140 3380 0 1 {name=l337 sig_type=std_logic lab=vdd}
T {MS3: injects into nb while pg is high, small
enough to be negligible beside MN1} 1060 3450 0 0 0.16 0.16 {}
