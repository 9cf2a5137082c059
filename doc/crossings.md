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
| ss_lowrc_cold | 13.96 | 9.04 | 9.37 | -10.89 | -11.69 | 4.09 | 1.000 | 1.000 | 1.003 |
| ff_highrc_cold | 14.16 | 12.30 | 12.91 | -10.52 | -12.10 | 3.56 | 1.000 | 1.000 | 1.001 |
| tt_highrc_hot | 13.64 | 9.88 | 10.23 | -9.54 | -13.09 | 4.74 | 1.000 | 1.000 | 1.000 |
| ff_highrc_hot | 13.01 | 9.20 | 9.76 | -8.06 | -13.01 | 4.80 | 1.000 | 1.000 | 0.999 |
| ss_lowrc_hot | 14.56 | 7.79 | 8.81 | -9.69 | -13.08 | 4.74 | 1.000 | 1.000 | 1.003 |

Gains, steps, S11 and NF are in dB. The limits are the specification's.

| crossing | rows missed |
|---|---|
| ss_lowrc_cold | gain_high, gain_step_min |
| ff_highrc_cold | none |
| tt_highrc_hot | gain_high, gain_step_min, nf_high |
| ff_highrc_hot | gain_high, gain_step_min, nf_high |
| ss_lowrc_hot | gain_step_min, nf_high |

- Every crossing but ff_highrc_cold misses gain_step_min, and ss_lowrc_hot misses it by 2.2 dB.
- Every crossing at 85 C misses nf_high.
- s11_high is met at ff_highrc_hot by 0.06 dB only.
- k_high, k_low, delta_high, delta_low and mixer_load are met at every crossing (K at least 28, |Delta|
  at most 0.615).
- The reference starts at every crossing, from both supply ramps and from the dead state. In the
  dead-state run V(nr) at release is at most 1.5% of its operating value (ff_highrc_hot), so the run
  does start dead.

No block was changed for these figures. The misses stand until the corner work mends them or they are
kept as rows or listed.

## The run behind the figures

The figures come from one run of `make crossings`, which took 17 s on 4 cores. It simulated the
schematic netlists that make built from cells/ with the estimated wire loads, and cells/ held no
changes against commit da5eac2 at the time. The stretch row nf_1ghz was also printed (3.08 to
4.10 dB) and gates nothing.

Note that the circuit is being resized for the corner work, so this table is a snapshot of the
schematics at that commit. It must be rerun on the resized circuit, and on the extracted core once it
is drawn, before the corners count as closed.
