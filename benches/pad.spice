* PAD AND BONDWIRE
* Every element has Q 10 at 1 GHz; the 150 fF stands for the pad with its ESD diodes.
.subckt lombal_pad rfin rf_in vss
rwire rfin wire 0.63
lwire wire rf_in 1n
cpad rf_in vss 150f
rpad rf_in vss 10.6k
.ends lombal_pad
