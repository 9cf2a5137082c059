* 50 OHM SOURCE
* The source resistor sits at 290 K (temp is in Celsius) so that .noise reads the standard noise figure.
* cblock stands for the board capacitor: 1 uF in small-signal benches, 50 pF in transients.
.subckt lombal_source src rfin vss cblock=1u
rsource src block 50 temp=16.85
cboard block rfin {cblock}
.ends lombal_source
