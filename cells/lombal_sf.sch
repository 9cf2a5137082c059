v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -600 0 0 {name=p1 lab=vdd}
C {iopin.sym} -400 -570 0 0 {name=p2 lab=vss}
C {iopin.sym} -400 -540 0 0 {name=p3 lab=out_cg}
C {iopin.sym} -400 -510 0 0 {name=p4 lab=out_cs}
C {iopin.sym} -400 -480 0 0 {name=p5 lab=vb_sf}
C {iopin.sym} -400 -450 0 0 {name=p6 lab=vb_sink}
C {iopin.sym} -400 -420 0 0 {name=p7 lab=out_p}
C {iopin.sym} -400 -390 0 0 {name=p8 lab=out_n}
C {sg13g2_pr/cap_cmim.sym} 0 0 0 0 {name=CCP model=cap_cmim w=36e-6 l=36e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 0 -30 0 1 {name=l1 sig_type=std_logic lab=out_cg}
C {lab_pin.sym} 0 30 0 1 {name=l2 sig_type=std_logic lab=g_p}
T {Cc 2 pF, top plate on out_cg: 4 MHz corner with RGP, 0.94 divider; the bottom plate substrate capacitance sits on the gate side} 40 -50 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 300 0 0 0 {name=CCN model=cap_cmim w=36e-6 l=36e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 300 -30 0 1 {name=l3 sig_type=std_logic lab=out_cs}
C {lab_pin.sym} 300 30 0 1 {name=l4 sig_type=std_logic lab=g_n}
C {sg13g2_pr/rppd.sym} 0 200 0 0 {name=RGP w=0.5e-6 l=39e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 170 0 1 {name=l5 sig_type=std_logic lab=vb_sf}
C {lab_pin.sym} 0 230 0 1 {name=l6 sig_type=std_logic lab=g_p}
T {20 kohm gate feed from vb_sf} 40 150 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 300 200 0 0 {name=RGN w=0.5e-6 l=39e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 300 170 0 1 {name=l7 sig_type=std_logic lab=vb_sf}
C {lab_pin.sym} 300 230 0 1 {name=l8 sig_type=std_logic lab=g_n}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 400 0 0 {name=MSFP l=0.13u w=160u ng=32 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 370 0 1 {name=l9 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -20 400 0 0 {name=l10 sig_type=std_logic lab=g_p}
C {lab_pin.sym} 20 430 0 1 {name=l11 sig_type=std_logic lab=out_p}
C {lab_pin.sym} 20 400 0 1 {name=l12 sig_type=std_logic lab=out_p}
T {follower: 5.5 mA at 34 uA/um; 160 um, because a wider follower lowers the sink noise referred to its gate by more than its Cgd costs on out_cg;
bulk on its source in an isolated p-well, so no body effect: 0.7 dB more gain into the mixer} 40 340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 400 0 0 {name=MSFN l=0.13u w=160u ng=32 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 370 0 1 {name=l13 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 280 400 0 0 {name=l14 sig_type=std_logic lab=g_n}
C {lab_pin.sym} 320 430 0 1 {name=l15 sig_type=std_logic lab=out_n}
C {lab_pin.sym} 320 400 0 1 {name=l16 sig_type=std_logic lab=out_n}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 600 0 0 {name=MSKP l=0.7u w=360u ng=24 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 570 0 1 {name=l17 sig_type=std_logic lab=out_p}
C {lab_pin.sym} -20 600 0 0 {name=l18 sig_type=std_logic lab=vb_sink}
C {lab_pin.sym} 20 630 0 1 {name=l19 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 600 0 1 {name=l20 sig_type=std_logic lab=vss}
T {sink: 24 fingers of 15 um, each a copy of its replica finger; L 0.7 um so that its gm, and so its noise, is low for its current; 54 mV over Vdsat at ss_cold} 40 550 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 600 0 0 {name=MSKN l=0.7u w=360u ng=24 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 320 570 0 1 {name=l21 sig_type=std_logic lab=out_n}
C {lab_pin.sym} 280 600 0 0 {name=l22 sig_type=std_logic lab=vb_sink}
C {lab_pin.sym} 320 630 0 1 {name=l23 sig_type=std_logic lab=vss}
C {lab_pin.sym} 320 600 0 1 {name=l24 sig_type=std_logic lab=vss}
T {ISOLATED WELLS} 0 800 0 0 0.3 0.3 {}
C {sg13g2_pr/isolbox.sym} 0 920 0 0 {name=DISOP model=isolbox l=24u w=16u spiceprefix=X}
C {lab_pin.sym} 0 860 0 1 {name=li1 sig_type=std_logic lab=out_p}
C {lab_pin.sym} 0 920 0 1 {name=li2 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 0 980 0 1 {name=li3 sig_type=std_logic lab=vss}
T {p-well of MSFP on nBuLay, 24 x 16 um, with its n-well ring at vdd; its junction capacitance sits on out_p} 40 850 0 0 0.2 0.2 {}
C {sg13g2_pr/isolbox.sym} 300 920 0 0 {name=DISON model=isolbox l=24u w=16u spiceprefix=X}
C {lab_pin.sym} 300 860 0 1 {name=li4 sig_type=std_logic lab=out_n}
C {lab_pin.sym} 300 920 0 1 {name=li5 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 300 980 0 1 {name=li6 sig_type=std_logic lab=vss}
