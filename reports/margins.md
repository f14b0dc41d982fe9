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
| occam_row__ssaspl9t_1 | tt_025C_1v80 | PASS | 189.2 | 189.2 / 184.5 | 151.12 / 43.38 | 3.484 / 3.742 | 0.2655 / 0.2656 |
| occam_row__ssaspl9t_1 | ss_100C_1v60 | PASS | 345.9 | 345.9 / 344.1 | 87.69 / 19.37 | 4.526 / 4.765 | 0.2318 / 0.2343 |
| occam_row__ssaspl_1 | tt_025C_1v80 | PASS | 186.4 | 166.9 / 186.4 | 164.56 / 43.11 | 3.817 / 3.481 | 0.1725 / 0.1725 |
| occam_row__ssaspl_1 | ss_100C_1v60 | PASS | 333.0 | 311.6 / 333.0 | 93.22 / 19.31 | 4.829 / 4.517 | 0.1575 / 0.1568 |
| occam_row__ssaspl_2 | tt_025C_1v80 | PASS | 129.8 | 129.8 / 128.9 | 163.92 / 43.40 | 3.777 / 3.784 | 0.0103 / 0.0105 |
| occam_row__ssaspl_2 | ss_100C_1v60 | PASS | 210.5 | 210.5 / 209.6 | 92.99 / 19.38 | 4.799 / 4.804 | 0.0063 / 0.0061 |
