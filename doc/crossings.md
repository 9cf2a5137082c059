# Crossings

The bias of lombal is constant-gm, and Rref is rsil like the loads, so the gain follows R1/Rref while
the devices and the resistors move together. The five locked corners pair slow devices with high
resistors and capacitors and fast devices with low ones. The crossings pair them the other way round,
and add tt devices with high passives, at the ends of the specification's supply and temperature
ranges. They show where the tracking stops holding.

| crossing | devices | res, cap, hbt | vdd | temperature |
|---|---|---|---|---|
| ss_lowrc_cold | ss | bcs | 1.08 V | -40 C |
| ff_highrc_cold | ff | wcs | 1.32 V | -40 C |
| tt_highrc_hot | tt | wcs | 1.08 V | 85 C |
| ff_highrc_hot | ff | wcs | 1.08 V | 85 C |
| ss_lowrc_hot | ss | bcs | 1.08 V | 85 C |

The crossings are [[corner]] blocks in aids/lombal_crossings.toml, which includes the sign-off
configuration and, through it, the locked limits. The file is kept out of signoff/ because CI runs
every configuration there. We run the shortest benches that cover every block at each crossing: ac for
the core, replica, followers and mixer, sparam and noise for the match and noise at the pin, and
startup for the reference.

```
make crossings
```

The target runs `signoff sim aids/lombal_crossings.toml ac sparam noise startup` at the five crossings
with no mismatch samples, on 4 cores. It exits non-zero while any row misses. The table and the
figures are left in build/signoff/lombal_crossings.sim.ac+sparam+noise+startup/spec/.

## Results

| crossing | gain_high_min_db | step_min_db | step_max_db | s11_high_max_db | s11_low_max_db | nf_high_max_db | bias_ratio_10ns | bias_ratio_10us | bias_ratio_dead |
|---|---|---|---|---|---|---|---|---|---|
| limit | at least 14 | at least 10 | at most 14 | at most -8 | at most -8 | at most 4.5 | 0.95 to 1.05 | 0.95 to 1.05 | 0.95 to 1.05 |
| ss_lowrc_cold | 15.50 | 9.70 | 10.13 | -9.90 | -11.02 | 3.26 | 1.000 | 1.000 | 1.013 |
| ff_highrc_cold | 17.56 | 12.37 | 12.49 | -9.15 | -10.68 | 2.61 | 1.000 | 1.000 | 1.006 |
| tt_highrc_hot | 15.11 | 10.98 | 11.48 | -8.59 | -9.53 | 4.12 | 1.000 | 1.000 | 1.017 |
| ff_highrc_hot | 15.75 | 11.38 | 11.88 | -8.55 | -9.72 | 3.90 | 1.000 | 1.000 | 1.010 |
| ss_lowrc_hot | 15.23 | 10.07 | 10.36 | -9.25 | -10.50 | 4.18 | 1.000 | 1.000 | 1.017 |

Gains, steps, S11 and NF are in dB. The limits are the specification's.

- gain_step_min misses at the crossing of slow devices and low resistors at -40 C: 9.70 dB at
  ss_lowrc_cold, at 0.4 GHz, and holds at ss_lowrc_hot with 10.07 dB. There the PMOS range switch has
  its highest resistance beside the lowest R1a and R2a, so the low range falls least. A wider switch
  would close it but adds capacitance on mid_cg and mid_cs, which costs gain_high and nf_high at
  ss_hot. The miss stands on the pending list.
- Every other row is met at every crossing: gain_high with 1.11 dB of margin at worst (tt_highrc_hot),
  nf_high 4.18 dB at worst (ss_lowrc_hot), s11_high -8.55 dB at worst (ff_highrc_hot), K at least 29.0 and
  |Delta| at most 0.83 in both ranges, and mixer_load.
- The reference starts at every crossing, from both supply ramps and from the dead state.

## Wiring resistance of the drawn core

`make rc` extracts the core with resistance and capacitance (aids/lombal_rc.toml, parasitics = "rc")
and runs the ac and noise benches at the five locked corners, outside CI. The capacitance-only figures
beside it are those of the CI run of the same revision, `signoff run signoff/lombal.toml`.

| corner | gain_high_min_db, C | gain_high_min_db, R and C | difference | step_min_db, C | step_min_db, R and C | difference |
|---|---|---|---|---|---|---|
| tt | 16.49 | 15.87 | -0.63 | 11.28 | 10.73 | -0.56 |
| ss_cold | 15.09 | 14.77 | -0.32 | 10.71 | 10.32 | -0.38 |
| ss_hot | 14.40 | 13.81 | -0.60 | 10.64 | 10.23 | -0.41 |
| ff_cold | 17.83 | 17.43 | -0.40 | 11.58 | 10.81 | -0.77 |
| ff_hot | 16.43 | 15.58 | -0.85 | 10.79 | 10.20 | -0.59 |

| corner | nf_high_max_db, C | nf_high_max_db, R and C | difference |
|---|---|---|---|
| tt | 3.37 | 3.77 | +0.40 |
| ss_cold | 3.26 | 3.57 | +0.30 |
| ss_hot | 4.37 | 4.84 | +0.47 |
| ff_cold | 2.71 | 3.02 | +0.31 |
| ff_hot | 3.82 | 4.29 | +0.48 |

The resistance run stays within 0.3 dB of the capacitance-only run for the gain at no corner (ss_cold is
0.32 dB off) and for the step at no corner. With resistance, gain_high misses at ss_hot (13.81 dB) and
nf_high misses at ss_hot (4.84 dB against at most 4.5); the step holds its 10 dB limit at every corner.
Both NF columns take the source at 290 K (a noiseless source resistor and its 4kTR added in the post
script). The cascode gates' wiring to their decoupling, cut from about 42 to 12 ohm, took 0.07 to
0.12 dB of NF off each corner with resistance (doc/failures.md, attempt 7). Setting one
net's wire resistors to zero at a time in scratch copies of these runs showed where the rest sits: the
vss return of the CS units (about 0.5 ohm from their sources to the pin, much of it in the units' own
contacts and cuts), rf_in (about 4.3 ohm from the CG sources to the pin), vb_cg, g_cs and d_cs for the
gain; g_cs (about 3.6 ohm from the CS gates to Cc2) and vss for the noise; and the low-range current
path through mid_cs, the supply, mid_cg and out_cg, with the rsil heads, for the step.
doc/failures.md records the attempts. The capacitance-only extraction in CI cannot see this, so the
item stands on the pending list.

## The run behind the figures

The crossing figures come from one run of `make crossings` and the resistance figures from one run of
`make rc`, both on this revision, with the core from its Magic extraction and the other blocks from
their schematics with estimated wire loads. The stretch row nf_1ghz was also printed at the crossings
(2.25 to 3.60 dB) and gates nothing.

The previous core, before the signal-path redesign, missed gain_high at every crossing, nf_high at the
three hot ones and gain_step_max at ff_highrc_cold (14.42 dB).
