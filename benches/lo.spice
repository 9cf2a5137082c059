* BENCH LO
* The mixer is held with its I and Q switches on together (lo_ip and lo_qp at vdd), the heavier of the
* two loads that a 25% or a 50% LO can present to each follower; every gate is fed through 50 ohm.
.subckt lombal_lo lo_ip lo_in lo_qp lo_qn vss level=1.2
vip drive_ip vss {level}
vqp drive_qp vss {level}
rip drive_ip lo_ip 50
rin vss lo_in 50
rqp drive_qp lo_qp 50
rqn vss lo_qn 50
.ends lombal_lo
