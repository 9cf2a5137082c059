v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -600 0 0 {name=p1 lab=vss}
C {iopin.sym} -400 -570 0 0 {name=p2 lab=out_p}
C {iopin.sym} -400 -540 0 0 {name=p3 lab=out_n}
C {iopin.sym} -400 -510 0 0 {name=p4 lab=lo_ip}
C {iopin.sym} -400 -480 0 0 {name=p5 lab=lo_in}
C {iopin.sym} -400 -450 0 0 {name=p6 lab=lo_qp}
C {iopin.sym} -400 -420 0 0 {name=p7 lab=lo_qn}
C {iopin.sym} -400 -390 0 0 {name=p8 lab=bb_ip}
C {iopin.sym} -400 -360 0 0 {name=p9 lab=bb_in}
C {iopin.sym} -400 -330 0 0 {name=p10 lab=bb_qp}
C {iopin.sym} -400 -300 0 0 {name=p11 lab=bb_qn}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=MIP1 l=0.13u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l1 sig_type=std_logic lab=out_p}
C {lab_pin.sym} -20 0 0 0 {name=l2 sig_type=std_logic lab=lo_ip}
C {lab_pin.sym} 20 30 0 1 {name=l3 sig_type=std_logic lab=bb_ip}
C {lab_pin.sym} 20 0 0 1 {name=l4 sig_type=std_logic lab=vss}
T {switch 4 um: held on, Ron about 450 ohm at tt and 760 ohm at ss_hot. Under a 25% LO each 2 pF baseband capacitor is reached half the period,
so its pole is 1/(2 pi 2 (Ron + 28 ohm of follower) 2 pF), 51 MHz at ss_hot, over twice a 20 MHz baseband channel; a wider switch only loads the follower more} 40 -50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 0 0 0 {name=MIP2 l=0.13u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 -30 0 1 {name=l5 sig_type=std_logic lab=out_n}
C {lab_pin.sym} 180 0 0 0 {name=l6 sig_type=std_logic lab=lo_ip}
C {lab_pin.sym} 220 30 0 1 {name=l7 sig_type=std_logic lab=bb_in}
C {lab_pin.sym} 220 0 0 1 {name=l8 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 0 0 0 {name=MIN1 l=0.13u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 -30 0 1 {name=l9 sig_type=std_logic lab=out_p}
C {lab_pin.sym} 380 0 0 0 {name=l10 sig_type=std_logic lab=lo_in}
C {lab_pin.sym} 420 30 0 1 {name=l11 sig_type=std_logic lab=bb_in}
C {lab_pin.sym} 420 0 0 1 {name=l12 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 0 0 0 {name=MIN2 l=0.13u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 -30 0 1 {name=l13 sig_type=std_logic lab=out_n}
C {lab_pin.sym} 580 0 0 0 {name=l14 sig_type=std_logic lab=lo_in}
C {lab_pin.sym} 620 30 0 1 {name=l15 sig_type=std_logic lab=bb_ip}
C {lab_pin.sym} 620 0 0 1 {name=l16 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 200 0 0 {name=MQP1 l=0.13u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 170 0 1 {name=l17 sig_type=std_logic lab=out_p}
C {lab_pin.sym} -20 200 0 0 {name=l18 sig_type=std_logic lab=lo_qp}
C {lab_pin.sym} 20 230 0 1 {name=l19 sig_type=std_logic lab=bb_qp}
C {lab_pin.sym} 20 200 0 1 {name=l20 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 200 0 0 {name=MQP2 l=0.13u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 170 0 1 {name=l21 sig_type=std_logic lab=out_n}
C {lab_pin.sym} 180 200 0 0 {name=l22 sig_type=std_logic lab=lo_qp}
C {lab_pin.sym} 220 230 0 1 {name=l23 sig_type=std_logic lab=bb_qn}
C {lab_pin.sym} 220 200 0 1 {name=l24 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 200 0 0 {name=MQN1 l=0.13u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 170 0 1 {name=l25 sig_type=std_logic lab=out_p}
C {lab_pin.sym} 380 200 0 0 {name=l26 sig_type=std_logic lab=lo_qn}
C {lab_pin.sym} 420 230 0 1 {name=l27 sig_type=std_logic lab=bb_qn}
C {lab_pin.sym} 420 200 0 1 {name=l28 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 200 0 0 {name=MQN2 l=0.13u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 170 0 1 {name=l29 sig_type=std_logic lab=out_n}
C {lab_pin.sym} 580 200 0 0 {name=l30 sig_type=std_logic lab=lo_qn}
C {lab_pin.sym} 620 230 0 1 {name=l31 sig_type=std_logic lab=bb_qp}
C {lab_pin.sym} 620 200 0 1 {name=l32 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} 0 400 0 0 {name=CBIP model=cap_cmim w=36.5e-6 l=36.5e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 0 370 0 1 {name=l33 sig_type=std_logic lab=bb_ip}
C {lab_pin.sym} 0 430 0 1 {name=l34 sig_type=std_logic lab=vss}
T {baseband 2 pF a node} 40 350 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 200 400 0 0 {name=CBIN model=cap_cmim w=36.5e-6 l=36.5e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 200 370 0 1 {name=l35 sig_type=std_logic lab=bb_in}
C {lab_pin.sym} 200 430 0 1 {name=l36 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} 400 400 0 0 {name=CBQP model=cap_cmim w=36.5e-6 l=36.5e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 400 370 0 1 {name=l37 sig_type=std_logic lab=bb_qp}
C {lab_pin.sym} 400 430 0 1 {name=l38 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} 600 400 0 0 {name=CBQN model=cap_cmim w=36.5e-6 l=36.5e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 600 370 0 1 {name=l39 sig_type=std_logic lab=bb_qn}
C {lab_pin.sym} 600 430 0 1 {name=l40 sig_type=std_logic lab=vss}
