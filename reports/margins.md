# Pulsed-latch margins

Written by scripts/margins_report.tcl from the results of scripts/margins.tcl
(extracted netlists with parasitic R and C; tt_025C_1v80 = tt, 25 C, 1.80 V;
ss_100C_1v60 = ss, 100 C, 1.60 V).

- Loads 5.0 fF on Q and on Q_N; input edges 50 ps (0-100 %); pulse width measured between the 50 % points.
- Min pulse width: each trial follows a full 1 ns write of the opposite state in the same transient; written = Q and Q_N past 90 %/10 % of VDD from 1 ns after the pulse to the end of the 6 ns slot. Bisection 50-1000 ps to 1 ps; PASS needs <= 500 ps both ways.
- Ratio: Q at 0 V, Q_N at VDD/2 (forced), D=1, D_N=0; I_pd = I(CKP=1) - I(CKP=0) at Q_N, I_pu = P2's current at CKP=0; ratio_n is the mirror side (M1-M3 vs P1). PASS needs > 1 both.
- Noise: CKP low, D and D_N pulsed together against the held state, full swing, 200 ps and 1 ns; worst excursion of Q/Q_N from its rail. PASS needs no flip.

| Latch | Corner | Result | Min PW (ps) | 0->1 / 1->0 (ps) | I_pd / I_pu (uA) | Ratio D / D_N | Noise 200 ps / 1 ns (V) |
|---|---|---|---|---|---|---|---|
| occam_row__ssaspl_1 | tt_025C_1v80 | PASS | 235.5 | 207.7 / 235.5 | 144.56 / 43.10 | 3.354 / 3.006 | 0.1406 / 0.1406 |
| occam_row__ssaspl_1 | ss_100C_1v60 | PASS | 414.6 | 384.0 / 414.6 | 80.09 / 19.30 | 4.149 / 3.842 | 0.1294 / 0.1275 |
| occam_row__ssaspl_1__dmg_lonecontact | tt_025C_1v80 | FAIL: 0->1 not written at 1000 ps | inf | inf / inf | 0.02 / 43.22 | 0.000 / 0.000 | 1.8224 / 1.8227 |
| occam_row__ssaspl_1__dmg_lonecontact | ss_100C_1v60 | FAIL: 0->1 not written at 1000 ps | inf | inf / inf | -0.02 / 24.65 | -0.001 / -0.001 | 1.6230 / 1.6242 |
