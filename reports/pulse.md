# Pulse generator margin

Written by scripts/pulse.tcl from its results (extracted netlists with
parasitic R and C; tt_025C_1v80 = tt, 25 C, 1.80 V; ss_100C_1v60 = ss,
100 C, 1.60 V).

- Path: an ideal clock edge (50 ps) into a chain of occam_row__dly_1; pulse i is
  occam_row__pgen_1 with A = tap i and B = tap i+1, taps 1 stage(s) apart;
  5 pulses (k = 4 and the temporary latch), each loading its taps as in the register.
- Load on each pulse: the CKP pins of 5 extracted latches (5 fF on each Q and Q_N)
  and 5 fF of wire. Widths are 50 % to 50 % at the latch pins; the narrowest
  of 5 pulses x 3 clock cycles counts. Edges are 10-90 %, the slowest.
- Margin stated by the project: the pulse must be at least 25 % longer than the
  largest minimum writing pulse (reports/margins.md) of the latches it clocks.
  Also checked: neighbouring pulses do not overlap at 50 % (gap > 0), every pulse
  passes 90 % of VDD, and every latch is written both ways. Both high: the highest
  level two neighbouring pulses reach at the same instant (where one falls as the next rises).

| Corner | Result | Delay stage rise / fall (ps) | Pulse (ps) | Pulse edge rise / fall (ps) | Gap to next pulse (ps) | Both high (V) | Latch min PW (ps) | Required (ps) | Margin |
|---|---|---|---|---|---|---|---|---|---|
| tt_025C_1v80 | PASS | 483.3 / 225.6 | 407.7 | 409.6 / 140.0 | 20.9 | 0.821 | 189.2 | 236.5 | 116 % |
| ss_100C_1v60 | PASS | 933.4 / 423.0 | 787.3 | 759.7 / 212.1 | 41.9 | 0.726 | 345.9 | 432.4 | 128 % |
