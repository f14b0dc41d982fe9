# Compaction

Written by `make bench-compact` (scripts/bench_compact.tcl). Each row cell
is compacted in x then y with its own tap column and re-emitted at the
slice pitch, 2.04 um (6 tracks of 0.34 um); areas in um2.

| cell | row (um) | row area | slice (um) | slice area | cut | least height (um) | time (ms) |
|---|---|---|---|---|---|---|---|
| occam_row__inv_1 | 1.380 x 2.72 | 3.75 | 1.410 x 2.04 | 2.88 | 23 % | 2.040 | 65 |
| occam_row__buf_1 | 1.840 x 2.72 | 5.00 | 1.840 x 2.04 | 3.75 | 25 % | 2.040 | 146 |
| occam_row__tie_1 | 2.300 x 2.72 | 6.26 | 2.640 x 2.04 | 5.39 | 14 % | 2.040 | 176 |
| occam_row__ssaspl_1 | 3.680 x 2.72 | 10.01 | 4.175 x 2.04 | 8.52 | 15 % | 2.040 | 660 |
| all | | 25.02 | | 20.53 | 18 % | | |

## Pitch sweep

One of each cell at each candidate pitch: the cells that fit, and their
total area (a cell that does not fit counts at its row area).

| pitch (um) | tracks | cells that fit | total area (um2) |
|---|---|---|---|
| 1.70 | 5 | 0 of 4 | 25.02 |
| 2.04 | 6 | 4 of 4 | 20.53 |
| 2.38 | 7 | 4 of 4 | 23.95 |
| 2.72 | 8 | 4 of 4 | 27.38 |

Whole run: 16 compactions in 5.0 s.
