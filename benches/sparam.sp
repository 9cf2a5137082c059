* lombal sparam: three-port S-parameters from 10 MHz to 20 GHz in both ranges
.include common.spice

* PORTS
* Ports carry DC, so each is blocked as the board would block it.
vport1 port1 0 dc 0 ac 1 portnum 1 z0 50
cblock1 port1 rfin 1u
vport2 port2 0 dc 0 ac 0 portnum 2 z0 50
cblock2 port2 out_p 1u
vport3 port3 0 dc 0 ac 0 portnum 3 z0 50
cblock3 port3 out_n 1u

.control
set wr_singlescale
set wr_vecnames

* HIGH RANGE
op
if v(xlna.xref.nr) < 0.03
  echo "error: the bias reference is off at the operating point"
  quit 1
end
sp dec 40 1e7 2e10
wrdata sparam_high.txt S_1_1 S_1_2 S_1_3 S_2_1 S_2_2 S_2_3 S_3_1 S_3_2 S_3_3

* LOW RANGE
alter vhi dc=0
sp dec 40 1e7 2e10
wrdata sparam_low.txt S_1_1 S_1_2 S_1_3 S_2_1 S_2_2 S_2_3 S_3_1 S_3_2 S_3_3
.endc
.end
