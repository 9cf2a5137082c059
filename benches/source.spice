* 50 OHM SOURCE
* cblock stands for the board capacitor: 1 uF in small-signal benches, 50 pF in transients.
* The noise bench makes the resistor noiseless (noisy=0) and adds the source's own noise at 290 K in
* its post script: ngspice 45 gives a resistor with temp=16.85 the noise of 317 K at every corner.
.subckt lombal_source src rfin vss cblock=1u noisy=1
rsource src block 50 noisy={noisy}
cboard block rfin {cblock}
.ends lombal_source
