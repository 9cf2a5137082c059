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
| ss_lowrc_cold | 12.86 | 10.56 | 11.61 | -10.29 | -11.08 | 4.34 | 1.000 | 1.000 | 1.004 |
| ff_highrc_cold | 13.01 | 12.59 | 14.42 | -9.97 | -11.15 | 3.79 | 1.000 | 1.000 | 1.002 |
| tt_highrc_hot | 12.80 | 10.62 | 12.69 | -9.68 | -11.13 | 5.05 | 1.000 | 1.000 | 1.002 |
| ff_highrc_hot | 13.07 | 11.02 | 13.07 | -9.46 | -11.16 | 4.91 | 1.000 | 1.000 | 1.001 |
| ss_lowrc_hot | 13.93 | 10.09 | 11.48 | -9.95 | -11.68 | 4.95 | 1.000 | 1.000 | 1.003 |

Gains, steps, S11 and NF are in dB. The limits are the specification's.

| crossing | rows missed |
|---|---|
| ss_lowrc_cold | gain_high |
| ff_highrc_cold | gain_high, gain_step_max |
| tt_highrc_hot | gain_high, nf_high |
| ff_highrc_hot | gain_high, nf_high |
| ss_lowrc_hot | gain_high, nf_high |

- gain_high misses at every crossing, as it does at ss_cold, ss_hot and tt among the locked corners.
- nf_high misses at every crossing at 85 C, as it does at ss_hot and ff_hot.
- gain_step_max misses at ff_highrc_cold only, by 0.42 dB. That crossing puts the lowest switch
  resistance (fast devices, -40 C, 1.32 V) beside the highest load resistors, so the low range falls
  furthest. Over the locked corners and the crossings together the step spans 10.09 to 14.42 dB, wider
  than the 4 dB that the specification allows, so no switch size holds both ends. The spread comes from
  the high-range CG gain, which follows the CG's ro and Vds margin, and it is listed on the pending list
  as a crossing miss.
- s11_high and s11_low are met at every crossing, with 1.46 dB of margin at worst (ff_highrc_hot).
- k_high, k_low, delta_high, delta_low and mixer_load are met at every crossing (K at least 56,
  |Delta| at most 0.62).
- The reference starts at every crossing, from both supply ramps and from the dead state.

## The run behind the figures

The figures come from one run of `make crossings` on the revision that widened the range switches to
60 and 210 um. It simulated the core from its Magic extraction and the other blocks from their
schematics with estimated wire loads. The stretch row nf_1ghz was also printed (3.19 to 4.16 dB) and
gates nothing.

An earlier run, on the schematic core before the corner work, missed gain_step_min at four crossings
(7.79 dB at worst, ss_lowrc_hot) and s11_high came within 0.06 dB of its limit at ff_highrc_hot. The
resized circuit holds both.
