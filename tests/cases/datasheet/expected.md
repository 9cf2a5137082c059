# mini datasheet

## Performance

The figures are from the sign-off run.

<!-- performance table: written by make datasheet (scripts/datasheet.tcl); do not edit -->

| row | limit | tt | worst | where | from | status |
|---|---|---|---|---|---|---|
| gain | at least 14 dB | 16.56 dB | 14.49 dB | ss_hot | core extracted | met |
| nf | at most 4.5 dB | 3.20 dB | 3.20 dB | tt | core extracted | met |
| balance | at most 10 deg |  | 1.47 deg | ff_hot sample 2 | core extracted | met |
| startup | 0.95 to 1.05 | 1.00 | 1.07 | ff_hot | core extracted | missed, pending |
| iip2 | at least 25 dBm |  | 12.47 dBm | tt sample 1 | model | missed, stretch, gates nothing |
| mixer_load | at least 2 | 2.00 | 2.00 | tt | core extracted | met |

Written by scripts/datasheet.tcl from run, a run of signoff 1.6c with the verdict OPEN. Every figure is
rounded to two decimals. The tt column gives the value at tt without mismatch, so it is blank for a row
judged on mismatch samples alone. Worst, where and status are as signoff judged the row. The row
mixer_load is the project's own, outside the locked limits.

<!-- end of performance table -->

The noise figure was not rerun.

## Operating points

<!-- operating points: written by make datasheet (scripts/datasheet.tcl); do not edit -->

| corner | supply | temperature | rf_in DC | out_p, out_n DC | mixer switch on | follower output | settling, high to low range | settling, low to high range |
|---|---|---|---|---|---|---|---|---|
| tt | 1.2 V | 27 C | 0.265 V | 0.386 V | 454 ohm | 19.0 ohm | 582 ns | 658 ns |
| ss_hot | 1.08 V | 85 C | 0.230 V | 0.335 V | 757 ohm | 26.9 ohm | 612 ns | 701 ns |
| ff_hot | 1.08 V | 85 C | 0.291 V | 0.405, 0.401 V | 380 ohm | 17.5 ohm | 540 ns | 611 ns |

Written by scripts/datasheet.tcl from run. The DC levels and resistances are the high range's operating
point in the ac bench: the on-resistance of one held-on mixer switch and the output resistance of one
follower, 1/(gm + gds). Settling is the time from the range pin's edge until out_p and out_n are both
back within 5 mV of their operating point, from the function bench with the tone off.

<!-- end of operating points -->

## Plots

None yet.
