# The row block

Written by scripts/block_row_report.tcl (`make block-row-report`) from the
results of `make block-row-check`. The block (occam_block_row) is a 32-bit shift
register of SSASPL pulsed latches in groups of k = 4 (one temporary latch
per group, tcl/occam/register.tcl) with its pulse generators and delay
chain, and one instance of every other row cell around it
(tcl/occam/block_row.tcl): 62 instances of our cells, instantiated directly
and kept from the resizer. OpenROAD-flow-scripts (platform sky130hd) places
and routes it with our LEF, our Liberty (tt_025C_1v80) and our GDS
(blocks/row/config.mk); nothing routed is committed (`build/block_row/`).

## Size

| die um | die um2 | core um2 | our cells | their area um2 | kit cells (taps) | their area um2 | utilisation |
|---|---|---|---|---|---|---|---|
| 36.550 x 36.550 | 1335.90 | 1111.07 | 62 | 596.82 | 14 | 17.52 | 55.3 % |

The cells abut with no free site between them (no placement padding);
the core is sized for 50 % utilisation (CORE_UTILIZATION) and the
block's pins sit on its left and right sides (blocks/row/config.mk).

## Sign-off

| check | result |
|---|---|
| OpenROAD flow, detailed router violations | PASS routed, 0 router violations |
| Magic full DRC (flattened) | PASS 0 |
| KLayout deck (sky130A_mr.drc, feol beol offgrid) | PASS 0 |
| netgen LVS against the powered netlist, our CDLs, the kit's SPICE | PASS match uniquely |
| OpenSTA, tt_025C_1v80 | PASS 40 latches, setup WNS 1.739 ns, hold WNS 0.356 ns |
| OpenSTA, ss_100C_1v60 | PASS 40 latches, setup WNS 1.501 ns, hold WNS 0.661 ns |
| ngspice shift test on the extraction (C), tt_025C_1v80 | PASS 251 checks of 14 outputs over 36 cycles, CLK->SO 1924.1 ps, 252.5 s |
| ngspice shift test on the extraction (C), ss_100C_1v60 | PASS 251 checks of 14 outputs over 36 cycles, CLK->SO 3821.5 ps, 220.9 s |

## Timing

OpenSTA reads both Liberty files (ours and the kit's at the same corner)
and the router's parasitics. Each pulse generator's output is a clock
generated from CLK's rising edge, rising and falling on that edge
(`-edges {1 1 3}`), its edges placed by the propagated delays of the chain;
a pulsed latch lends no time (its D -> Q arcs are not timed); T of a group
hands over to L1 of the next in the same cycle (multicycle 0)
(scripts/block_row_sta.tcl). CLK period and I/O delays: blocks/row/constraint.sdc.

| corner | pulse clocks | latches | unconstrained latch inputs | setup WNS ns | hold WNS ns | shift test CLK->SO ps |
|---|---|---|---|---|---|---|
| tt_025C_1v80 | 5 | 40 | 0 | 1.739 | 0.356 | 1924.1 |
| ss_100C_1v60 | 5 | 40 | 0 | 1.501 | 0.661 | 3821.5 |
