v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -600 0 0 {name=p1 lab=vdd}
C {iopin.sym} -400 -570 0 0 {name=p2 lab=vss}
C {iopin.sym} -400 -540 0 0 {name=p3 lab=hi_gain}
C {iopin.sym} -400 -510 0 0 {name=p4 lab=mid_cg}
C {iopin.sym} -400 -480 0 0 {name=p5 lab=mid_cs}
C {iopin.sym} -400 -450 0 0 {name=p6 lab=out_cg}
C {iopin.sym} -400 -420 0 0 {name=p7 lab=out_cs}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=MI1P l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l1 sig_type=std_logic lab=hi_n}
C {lab_pin.sym} -20 0 0 0 {name=l2 sig_type=std_logic lab=hi_gain}
C {lab_pin.sym} 20 30 0 1 {name=l3 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 0 0 1 {name=l4 sig_type=std_logic lab=vdd}
T {static buffer: minimum inverters, the pin never toggles in use} 40 -50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 150 0 0 {name=MI1N l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 120 0 1 {name=l5 sig_type=std_logic lab=hi_n}
C {lab_pin.sym} -20 150 0 0 {name=l6 sig_type=std_logic lab=hi_gain}
C {lab_pin.sym} 20 180 0 1 {name=l7 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 150 0 1 {name=l8 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 0 0 0 {name=MI2P l=0.13u w=4u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 -30 0 1 {name=l9 sig_type=std_logic lab=hi_buf}
C {lab_pin.sym} 180 0 0 0 {name=l10 sig_type=std_logic lab=hi_n}
C {lab_pin.sym} 220 30 0 1 {name=l11 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 220 0 0 1 {name=l12 sig_type=std_logic lab=vdd}
T {second stage drives the 150 um of switch gates} 240 -50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 150 0 0 {name=MI2N l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 120 0 1 {name=l13 sig_type=std_logic lab=hi_buf}
C {lab_pin.sym} 180 150 0 0 {name=l14 sig_type=std_logic lab=hi_n}
C {lab_pin.sym} 220 180 0 1 {name=l15 sig_type=std_logic lab=vss}
C {lab_pin.sym} 220 150 0 1 {name=l16 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 0 0 0 {name=MSW1 l=0.13u w=30u ng=10 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 520 -30 0 1 {name=l17 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 480 0 0 0 {name=l18 sig_type=std_logic lab=hi_buf}
C {lab_pin.sym} 520 30 0 1 {name=l19 sig_type=std_logic lab=mid_cg}
C {lab_pin.sym} 520 0 0 1 {name=l20 sig_type=std_logic lab=vdd}
T {shorts R1b in the low range: Ron well under R1a, small enough that its drain adds little to mid_cg} 540 -50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 0 0 0 {name=MSW2 l=0.13u w=120u ng=40 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 720 -30 0 1 {name=l21 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 680 0 0 0 {name=l22 sig_type=std_logic lab=hi_buf}
C {lab_pin.sym} 720 30 0 1 {name=l23 sig_type=std_logic lab=mid_cs}
C {lab_pin.sym} 720 0 0 1 {name=l24 sig_type=std_logic lab=vdd}
T {shorts R2b: 4x MSW1 to track the R1/R2 ratio} 740 -50 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 500 300 0 0 {name=CT1 model=cap_cmim w=16e-6 l=16e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 500 270 0 1 {name=l25 sig_type=std_logic lab=out_cg}
C {lab_pin.sym} 500 330 0 1 {name=l26 sig_type=std_logic lab=ct_cg}
T {Ct 0.4 pF: keeps the low-range out_cg pole where the high range has it} 540 250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 450 0 0 {name=MCT1 l=0.13u w=24u ng=6 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 520 420 0 1 {name=l27 sig_type=std_logic lab=ct_cg}
C {lab_pin.sym} 480 450 0 0 {name=l28 sig_type=std_logic lab=hi_n}
C {lab_pin.sym} 520 480 0 1 {name=l29 sig_type=std_logic lab=vss}
C {lab_pin.sym} 520 450 0 1 {name=l30 sig_type=std_logic lab=vss}
T {grounds Ct in the low range, Ron 25 ohm, small off capacitance in the high range} 540 400 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 700 300 0 0 {name=CT2 model=cap_cmim w=16e-6 l=16e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 700 270 0 1 {name=l31 sig_type=std_logic lab=out_cs}
C {lab_pin.sym} 700 330 0 1 {name=l32 sig_type=std_logic lab=ct_cs}
T {same on out_cs} 740 250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 450 0 0 {name=MCT2 l=0.13u w=24u ng=6 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 720 420 0 1 {name=l33 sig_type=std_logic lab=ct_cs}
C {lab_pin.sym} 680 450 0 0 {name=l34 sig_type=std_logic lab=hi_n}
C {lab_pin.sym} 720 480 0 1 {name=l35 sig_type=std_logic lab=vss}
C {lab_pin.sym} 720 450 0 1 {name=l36 sig_type=std_logic lab=vss}
