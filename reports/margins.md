# Pulsed-latch margins

Written by scripts/margins_report.tcl from the results of scripts/margins.tcl
(extracted netlists with parasitic R and C; tt_025C_1v80 = tt, 25 C, 1.80 V;
ss_100C_1v60 = ss, 100 C, 1.60 V).

- Loads 5.0 fF on Q and on Q_N; input edges 50 ps (0-100 %); pulse width measured between the 50 % points.
- Min pulse width: each trial follows a full 1 ns write of the opposite state in the same transient; written = Q and Q_N past 90 %/10 % of VDD from 1 ns after the pulse to the end of the 6 ns slot. Bisection 50-1000 ps to 1 ps; PASS needs <= 500 ps both ways.
- Ratio: Q at 0 V, Q_N at VDD/2 (forced), D=1, D_N=0; I_pd = I(CKP=1) - I(CKP=0) at Q_N, I_pu = P2's current at CKP=0; ratio_n is the mirror side (M1-M3 vs P1). PASS needs > 1 both.
- Noise: CKP low, D and D_N pulsed together against the held state, full swing, 200 ps and 1 ns; worst excursion of Q/Q_N from its rail. PASS needs no flip.
- occam_row__ssaspl_2 (and its slice): Q and Q_N are its output inverters' outputs, so the ratio and noise columns measure those buffers, not the latch core; the core's ratio is in its CDL header (cells/occam_row__ssaspl_2/occam_row__ssaspl_2.drive.tcl).

| Latch | Corner | Result | Min PW (ps) | 0->1 / 1->0 (ps) | I_pd / I_pu (uA) | Ratio D / D_N | Noise 200 ps / 1 ns (V) |
|---|---|---|---|---|---|---|---|
| occam_row__ssaspl9t_1 | tt_025C_1v80 | PASS | 191.9 | 191.9 / 187.3 | 151.12 / 43.38 | 3.484 / 3.742 | 0.2620 / 0.2621 |
| occam_row__ssaspl9t_1 | ss_100C_1v60 | PASS | 355.2 | 355.2 / 353.4 | 87.69 / 19.37 | 4.526 / 4.765 | 0.2296 / 0.2322 |
| occam_row__ssaspl_1 | tt_025C_1v80 | PASS | 186.4 | 167.8 / 186.4 | 164.56 / 43.11 | 3.817 / 3.481 | 0.1725 / 0.1725 |
| occam_row__ssaspl_1 | ss_100C_1v60 | PASS | 333.0 | 311.6 / 333.0 | 93.22 / 19.31 | 4.829 / 4.517 | 0.1574 / 0.1567 |
| occam_row__ssaspl_2 | tt_025C_1v80 | PASS | 101.0 | 101.0 / 101.0 | 0.53 / -208.48 | inf / 3.435 | 0.0105 / 0.0108 |
| occam_row__ssaspl_2 | ss_100C_1v60 | PASS | 156.7 | 155.8 / 156.7 | 0.17 / -125.87 | inf / 165.285 | 0.0065 / 0.0063 |
| occam_slice__ssaspl9t_1 | tt_025C_1v80 | PASS | 203.1 | 203.1 / 200.3 | 153.71 / 43.57 | 3.528 / 3.774 | 0.2164 / 0.2165 |
| occam_slice__ssaspl9t_1 | ss_100C_1v60 | PASS | 390.5 | 386.8 / 390.5 | 88.80 / 19.42 | 4.572 / 4.797 | 0.1889 / 0.1913 |
| occam_slice__ssaspl_1 | tt_025C_1v80 | PASS | 191.0 | 174.3 / 191.0 | 165.08 / 43.51 | 3.794 / 3.542 | 0.1338 / 0.1339 |
| occam_slice__ssaspl_1 | ss_100C_1v60 | PASS | 354.3 | 320.0 / 354.3 | 93.45 / 19.41 | 4.814 / 4.577 | 0.1252 / 0.1242 |
| occam_slice__ssaspl_2 | tt_025C_1v80 | PASS | 102.9 | 102.0 / 102.9 | 0.44 / -210.91 | inf / 3.454 | 0.0081 / 0.0083 |
| occam_slice__ssaspl_2 | ss_100C_1v60 | PASS | 157.6 | 155.8 / 157.6 | 0.14 / -126.96 | inf / 166.625 | 0.0052 / 0.0049 |
