# mini datasheet

## Performance

The figures are from the sign-off run.

<!-- performance table: written by make datasheet (scripts/datasheet.tcl); do not edit -->
| row | limit | worst |
|---|---|---|
| gain | at least 14 dB | 14.5 dB |
<!-- end of performance table -->

The noise figure was not rerun.

## Operating points

<!-- operating points: written by make datasheet (scripts/datasheet.tcl); do not edit -->
<!-- end of operating points -->

## Plots

None yet.
