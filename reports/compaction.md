# Compaction

Written by `make bench-compact` (scripts/bench_compact.tcl). Each row cell
is compacted in x then y with its own tap column and re-emitted at the
slice pitch, 2.04 um (6 tracks of 0.34 um); areas in um2.

| cell | row (um) | row area | slice (um) | slice area | cut | least height (um) | time (ms) |
|---|---|---|---|---|---|---|---|
| occam_row__inv_1 | 1.380 x 2.72 | 3.75 | 1.410 x 2.04 | 2.88 | 23 % | 2.040 | 88 |
| occam_row__buf_1 | 1.840 x 2.72 | 5.00 | 1.840 x 2.04 | 3.75 | 25 % | 2.040 | 135 |
| occam_row__tie_1 | 2.300 x 2.72 | 6.26 | 2.640 x 2.04 | 5.39 | 14 % | 2.040 | 247 |
| occam_row__ssaspl_1 | 3.680 x 2.72 | 10.01 | 3.705 x 2.04 | 7.56 | 24 % | 2.040 | 648 |
| occam_row__dly_1 | 2.760 x 2.72 | 7.51 | 3.190 x 2.04 | 6.51 | 13 % | 2.040 | 185 |
| occam_row__pgen_1 | 3.220 x 2.72 | 8.76 | 3.390 x 2.04 | 6.92 | 21 % | 2.040 | 406 |
| occam_row__and2_1 | 3.220 x 2.72 | 8.76 | 3.660 x 2.04 | 7.47 | 15 % | 2.040 | 407 |
| occam_row__or2_1 | 3.220 x 2.72 | 8.76 | 3.660 x 2.04 | 7.47 | 15 % | 2.040 | 414 |
| occam_row__mux2_1 | 4.600 x 2.72 | 12.51 | 4.870 x 2.04 | 9.93 | 21 % | 2.040 | 657 |
| occam_row__xor2_1 | 4.600 x 2.72 | 12.51 | 4.910 x 2.04 | 10.02 | 20 % | 2.040 | 805 |
| occam_row__xor3_1 | 7.360 x 2.72 | 20.02 | 7.410 x 2.04 | 15.12 | 24 % | 2.040 | 2261 |
| occam_row__ssaspl_2 | 5.520 x 2.72 | 15.01 | 5.420 x 2.04 | 11.06 | 26 % | 2.040 | 963 |
| occam_row__ssaspl9t_1 | 5.060 x 2.72 | 13.76 | 5.320 x 2.04 | 10.85 | 21 % | 2.040 | 815 |
| occam_row__d2s_1 | 1.840 x 2.72 | 5.00 | 2.220 x 2.04 | 4.53 | 10 % | 2.040 | 231 |
| occam_row__split_1 | 3.220 x 2.72 | 8.76 | 3.570 x 2.04 | 7.28 | 17 % | 2.040 | 395 |
| all | | 146.39 | | 116.72 | 20 % | | |

## Pitch sweep

One of each cell at each candidate pitch: the cells that fit, and their
total area (a cell that does not fit counts at its row area).

The 32-bit macro column: the cells the tiled slice macro holds
(tcl/occam/register.tcl, k = 4: 7 x dly_1, 5 x pgen_1, 40 x ssaspl_1) at that
pitch, without wiring overhead.

| pitch (um) | tracks | cells that fit | total area (um2) | 32-bit macro cells (um2) |
|---|---|---|---|---|
| 1.70 | 5 | 0 of 15 | 146.39 | does not fit |
| 2.04 | 6 | 15 of 15 | 116.72 | 382.5 |
| 2.38 | 7 | 15 of 15 | 136.17 | 446.2 |
| 2.72 | 8 | 15 of 15 | 155.62 | 509.9 |

Whole run: 60 compactions in 33.4 s.
