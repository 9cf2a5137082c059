# Design failures

Each entry is a failure met while the circuit was built, with its cause and the fix. The figures come
from the sizing runs made at tt, 1.2 V, 27 C while each block was built. Those decks were scratch work
and are not kept, so the figures are a record of the design steps, not signed-off results. The
schematic figures of the finished circuit are in the README.

## CS branch gain half of the budget
The first core had a 20 x 20 um cap_cmim as Cc2, about 0.6 pF. The CS gate then saw a divider of 0.85 and
the CS branch gave a gain of 2.7 where 5 was planned. The cap was sized from a wrong density. Cc2 is now
52 x 52 um (4 pF), and the divider is 0.89 at 1 GHz.

## Follower loss into two mixer switches
With a follower of 1.6 mA (gm 17 mS) the followers and mixer lost 5.8 dB at 1 GHz. Each output drives an
I and a Q switch in series with its 2 pF baseband capacitor. The followers now run 3.7 mA each. A follower
of 200 um at 5.2 mA gave only 0.2 dB more, so the current stopped there.

## Follower input capacitance on out_cg
A 200 um follower put about 90 fF of Cgd on out_cg through its 2 pF coupling cap. The CG branch lost
3 dB between 0.4 and 2.5 GHz while the CS branch lost 1.9 dB. The follower is now 100 um at 37 uA/um, and
a smaller follower of 60 um lost more in the follower than it gained at out_cg.

## Range-switch parasitics in the high range
PMOS switches of 60 um and 240 um and 0.6 pF trim caps on 40 um NMOS switches cost 1.1 dB of high-range gain
at 2.5 GHz. The PMOS switches are now 30 um and 120 um and the trim caps 0.4 pF on 24 um NMOS switches.

## Wide load resistors
Load units of rsil 4 um wide put about five times the substrate capacitance of a 2 um strip on out_cg and
out_cs. The units are now 2 um wide. The R2 strings carry 2.15 mA each, about 1.1 mA/um, which the layout
must check against the kit's current rule.

## Range step under 10 dB
With a 41 ohm unit, R1a of two units and the PMOS on-resistance in series gave a step of 9.6 to 10 dB. The
switch resistance adds to the short segment. A 27.5 ohm unit, with R1a two units and R2a half a unit,
gave 11.0 to 11.4 dB over the band.

## Trim capacitors off balance
A 0.15 pF Ct left the low range flatter than the high range, and the step fell from 10.9 to 9.6 dB across
the band. A 0.6 pF Ct did the reverse (11.0 to 11.9 dB). Ct is 0.4 pF.

## R2 strings left open
One edit of the core wired each R2 string's last unit to an inner node instead of mid_cs, so the CS
stage had no DC load and the CS branch gain fell to -40 dB. The ac bench showed it at once. The strings
were rewired and the netlist's R2 units checked by name.

## Wire load on a node that no longer existed
After a load unit was removed, the wire-load file still named the old chain node. The capacitor alone
on it made the matrix singular, ngspice fell back to a transient operating point, and the bias came
up in another state with the CG in triode (Vds 0.05 V). The ac analysis found the right point again, but
noise and S-parameters did not (S11 read -6 dB). The wire file was brought back in line with the
netlist, every bench now starts from a .nodeset of the running reference, and each bench stops with an
error when the reference current is off.

## Replica fingers unlike the core's
The follower and sink replicas were drawn for a 200 um follower and 15 um sink fingers, while the core
had a 100 um follower and 10 um sink fingers. Current per um depends on the finger width in this
model, so the sinks ran 19% low. The core sinks now use 15 um fingers, and the follower and cascode
replicas were resized to the core's density.

## Bias gates without RF decoupling
vb_cg and vb_casc reach the core through the replica's 10 kohm filters with 1.4 pF at the replica.
Those caps sit far from the core, so 2.4 pF cap_cmim decoupling was placed in the core on both gates.
Together with the replica fixes above, the tt gain rose from 14.1 to 14.6 dB and the NF fell from 4.27 to 4.13 dB.
