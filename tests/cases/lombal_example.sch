v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {lombal in a receiver testbench: 1.2 V, 50 ohm source, high range, I and Q switches held on} -520 -340 0 0 0.3 0.3 {}
T {gain = v(out_p, out_n) / v(rf_in)} -520 -300 0 0 0.25 0.25 {}
N -500 20 -500 0 {lab=src}
N -500 0 -400 0 {lab=src}
N -400 0 -400 20 {lab=src}
N -400 80 -400 100 {lab=block}
N -400 100 -320 100 {lab=block}
N -320 100 -320 80 {lab=block}
N -320 20 -320 -100 {lab=rf_in}
N -320 -100 -160 -100 {lab=rf_in}
C {lombal.sym} 0 0 0 0 {name=xlna}
C {devices/lab_pin.sym} 0 -160 3 0 {name=p1 sig_type=std_logic lab=vdd}
C {devices/gnd.sym} 0 160 0 0 {name=l1 lab=GND}
C {devices/lab_pin.sym} -160 -60 0 0 {name=p2 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} -160 -20 0 0 {name=p3 sig_type=std_logic lab=lo_ip}
C {devices/lab_pin.sym} -160 20 0 0 {name=p4 sig_type=std_logic lab=lo_in}
C {devices/lab_pin.sym} -160 60 0 0 {name=p5 sig_type=std_logic lab=lo_qp}
C {devices/lab_pin.sym} -160 100 0 0 {name=p6 sig_type=std_logic lab=lo_qn}
C {devices/lab_pin.sym} 160 -100 2 0 {name=p7 sig_type=std_logic lab=out_p}
C {devices/lab_pin.sym} 160 -60 2 0 {name=p8 sig_type=std_logic lab=out_n}
C {devices/lab_pin.sym} 160 -20 2 0 {name=p9 sig_type=std_logic lab=bb_ip}
C {devices/lab_pin.sym} 160 20 2 0 {name=p10 sig_type=std_logic lab=bb_in}
C {devices/lab_pin.sym} 160 60 2 0 {name=p11 sig_type=std_logic lab=bb_qp}
C {devices/lab_pin.sym} 160 100 2 0 {name=p12 sig_type=std_logic lab=bb_qn}
C {devices/lab_pin.sym} -320 -100 0 0 {name=p13 sig_type=std_logic lab=rf_in}
C {devices/vsource.sym} -500 -170 0 0 {name=Vdd value=1.2 savecurrent=false}
C {devices/lab_pin.sym} -500 -200 0 0 {name=p14 sig_type=std_logic lab=vdd}
C {devices/gnd.sym} -500 -140 0 0 {name=l2 lab=GND}
C {devices/vsource.sym} -500 50 0 0 {name=Vsrc value="dc 0 ac 1" savecurrent=false}
C {devices/gnd.sym} -500 80 0 0 {name=l3 lab=GND}
C {devices/res.sym} -400 50 0 0 {name=Rsrc value=50 footprint=1206 device=resistor m=1}
C {devices/capa.sym} -320 50 0 0 {name=Cblock value=1u footprint=1206 device="ceramic capacitor" m=1}
C {devices/res.sym} -440 220 0 0 {name=Rip value=50 footprint=1206 device=resistor m=1}
C {devices/lab_pin.sym} -440 190 0 0 {name=p15 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} -440 250 0 0 {name=p16 sig_type=std_logic lab=lo_ip}
C {devices/res.sym} -360 220 0 0 {name=Rqp value=50 footprint=1206 device=resistor m=1}
C {devices/lab_pin.sym} -360 190 0 0 {name=p17 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} -360 250 0 0 {name=p18 sig_type=std_logic lab=lo_qp}
C {devices/res.sym} -280 220 0 0 {name=Rin value=50 footprint=1206 device=resistor m=1}
C {devices/lab_pin.sym} -280 190 0 0 {name=p19 sig_type=std_logic lab=lo_in}
C {devices/gnd.sym} -280 250 0 0 {name=l4 lab=GND}
C {devices/res.sym} -200 220 0 0 {name=Rqn value=50 footprint=1206 device=resistor m=1}
C {devices/lab_pin.sym} -200 190 0 0 {name=p20 sig_type=std_logic lab=lo_qn}
C {devices/gnd.sym} -200 250 0 0 {name=l5 lab=GND}
C {devices/code_shown.sym} 260 -300 0 0 {name=NGSPICE only_toplevel=true
value="
.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.lib cornerDIO.lib dio_tt
.temp 27
* The beta-multiplier reference also has a dead state; start from the running one.
.nodeset v(xlna.xref.pg)=0.8 v(xlna.xref.nb)=0.4 v(xlna.xref.sx)=1.2
.control
set num_threads=1
op
if v(xlna.xref.nr) < 0.03
  echo error: the bias reference is off
  quit 1
end
ac dec 20 1e8 5e9
let gain_db = db((v(out_p) - v(out_n)) / v(rf_in))
meas ac gain_1ghz_db find gain_db at=1e9
.endc
"}
