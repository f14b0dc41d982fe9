# Compaction

Written by `make bench-compact` (scripts/bench_compact.tcl). Each row cell
is compacted in x then y with its own tap column and re-emitted at the
slice pitch, 2.04 um (6 tracks of 0.34 um); areas in um2.

| cell | row (um) | row area | slice (um) | slice area | cut | least height (um) | time (ms) |
|---|---|---|---|---|---|---|---|
| occam_row__inv_1 | 1.380 x 2.72 | 3.75 | 1.410 x 2.04 | 2.88 | 23 % | 2.040 | 68 |
| occam_row__buf_1 | 1.840 x 2.72 | 5.00 | 1.840 x 2.04 | 3.75 | 25 % | 2.040 | 140 |
| occam_row__tie_1 | 2.300 x 2.72 | 6.26 | 2.640 x 2.04 | 5.39 | 14 % | 2.040 | 192 |
| occam_row__ssaspl_1 | 3.680 x 2.72 | 10.01 | 3.640 x 2.04 | 7.43 | 26 % | 2.040 | 514 |
| occam_row__dly_1 | 2.760 x 2.72 | 7.51 | 3.190 x 2.04 | 6.51 | 13 % | 2.040 | 182 |
| occam_row__pgen_1 | 2.760 x 2.72 | 7.51 | 3.110 x 2.04 | 6.34 | 15 % | 2.040 | 423 |
| occam_row__and2_1 | 3.220 x 2.72 | 8.76 | 3.660 x 2.04 | 7.47 | 15 % | 2.040 | 295 |
| occam_row__or2_1 | 3.220 x 2.72 | 8.76 | 3.660 x 2.04 | 7.47 | 15 % | 2.040 | 310 |
| occam_row__mux2_1 | 4.600 x 2.72 | 12.51 | 4.870 x 2.04 | 9.93 | 21 % | 2.040 | 656 |
| occam_row__xor2_1 | 4.600 x 2.72 | 12.51 | 4.910 x 2.04 | 10.02 | 20 % | 2.040 | 680 |
| occam_row__xor3_1 | 7.360 x 2.72 | 20.02 | 7.410 x 2.04 | 15.12 | 24 % | 2.040 | 1630 |
| occam_row__ssaspl_2 | 5.520 x 2.72 | 15.01 | 5.420 x 2.04 | 11.06 | 26 % | 2.040 | 763 |
| occam_row__ssaspl9t_1 | 5.060 x 2.72 | 13.76 | 5.230 x 2.04 | 10.67 | 22 % | 2.040 | 696 |
| occam_row__d2s_1 | 1.840 x 2.72 | 5.00 | 2.220 x 2.04 | 4.53 | 10 % | 2.040 | 178 |
| occam_row__split_1 | 3.220 x 2.72 | 8.76 | 3.570 x 2.04 | 7.28 | 17 % | 2.040 | 370 |
| all | | 145.14 | | 115.83 | 20 % | | |

## Pitch sweep

One of each cell at each candidate pitch: the cells that fit, and their
total area (a cell that does not fit counts at its row area).

The 32-bit macro column: the cells the tiled slice macro holds (k = 4:
8 x 5 latches, 5 pulse generators, 6 delay stages) at that pitch,
without wiring overhead.

| pitch (um) | tracks | cells that fit | total area (um2) | 32-bit macro cells (um2) |
|---|---|---|---|---|
| 1.70 | 5 | 0 of 15 | 145.14 | does not fit |
| 2.04 | 6 | 15 of 15 | 115.83 | 367.8 |
| 2.38 | 7 | 15 of 15 | 135.14 | 429.1 |
| 2.72 | 8 | 15 of 15 | 154.44 | 490.4 |

Whole run: 60 compactions in 27.4 s.
