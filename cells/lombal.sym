v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
spice_sym_def="tcleval(.include [expr \{[info exists ::lombal_spice] ? $::lombal_spice : [file normalize [file dirname [abs_sym_path lombal.sym]]/../build/ip/lombal.spice]\}])"
}
V {}
S {}
E {}
L 4 -140 -140 140 -140 {}
L 4 140 -140 140 140 {}
L 4 140 140 -140 140 {}
L 4 -140 140 -140 -140 {}
L 4 0 -160 0 -140 {}
L 4 0 140 0 160 {}
L 4 -160 -100 -140 -100 {}
L 4 -160 -60 -140 -60 {}
L 4 -160 -20 -140 -20 {}
L 4 -160 20 -140 20 {}
L 4 -160 60 -140 60 {}
L 4 -160 100 -140 100 {}
L 4 140 -100 160 -100 {}
L 4 140 -60 160 -60 {}
L 4 140 -20 160 -20 {}
L 4 140 20 160 20 {}
L 4 140 60 160 60 {}
L 4 140 100 160 100 {}
B 5 -2.5 -162.5 2.5 -157.5 {name=vdd dir=inout sim_pinnumber=1}
B 5 -2.5 157.5 2.5 162.5 {name=vss dir=inout sim_pinnumber=2}
B 5 -162.5 -102.5 -157.5 -97.5 {name=rf_in dir=in sim_pinnumber=3}
B 5 -162.5 -62.5 -157.5 -57.5 {name=hi_gain dir=in sim_pinnumber=4}
B 5 -162.5 -22.5 -157.5 -17.5 {name=lo_ip dir=in sim_pinnumber=5}
B 5 -162.5 17.5 -157.5 22.5 {name=lo_in dir=in sim_pinnumber=6}
B 5 -162.5 57.5 -157.5 62.5 {name=lo_qp dir=in sim_pinnumber=7}
B 5 -162.5 97.5 -157.5 102.5 {name=lo_qn dir=in sim_pinnumber=8}
B 5 157.5 -102.5 162.5 -97.5 {name=out_p dir=out sim_pinnumber=9}
B 5 157.5 -62.5 162.5 -57.5 {name=out_n dir=out sim_pinnumber=10}
B 5 157.5 -22.5 162.5 -17.5 {name=bb_ip dir=inout sim_pinnumber=11}
B 5 157.5 17.5 162.5 22.5 {name=bb_in dir=inout sim_pinnumber=12}
B 5 157.5 57.5 162.5 62.5 {name=bb_qp dir=inout sim_pinnumber=13}
B 5 157.5 97.5 162.5 102.5 {name=bb_qn dir=inout sim_pinnumber=14}
T {vdd} 5 -135 0 0 0.2 0.2 {}
T {vss} 5 115 0 0 0.2 0.2 {}
T {rf_in} -135 -106 0 0 0.2 0.2 {}
T {hi_gain} -135 -66 0 0 0.2 0.2 {}
T {lo_ip} -135 -26 0 0 0.2 0.2 {}
T {lo_in} -135 14 0 0 0.2 0.2 {}
T {lo_qp} -135 54 0 0 0.2 0.2 {}
T {lo_qn} -135 94 0 0 0.2 0.2 {}
T {out_p} 135 -106 0 1 0.2 0.2 {}
T {out_n} 135 -66 0 1 0.2 0.2 {}
T {bb_ip} 135 -26 0 1 0.2 0.2 {}
T {bb_in} 135 14 0 1 0.2 0.2 {}
T {bb_qp} 135 54 0 1 0.2 0.2 {}
T {bb_qn} 135 94 0 1 0.2 0.2 {}
T {@symname} -40 -30 0 0 0.35 0.35 {}
T {@name} 145 -170 0 0 0.25 0.25 {}
