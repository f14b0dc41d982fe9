# The tiled slice macro

Written by scripts/block_slice_report.tcl (`make block-slice-report`) from the
results of `make block-slice-check`. The macro (occam_block_slice) is a
32-bit shift register of pulsed latches in groups of
k = 4 (one temporary latch per group), assembled and
routed inside Magic by scripts/block_slice.tcl from the slice cells
(tcl/occam/register.tcl holds its structure; tcl/occam/route.tcl the
routing helpers). Nothing built is committed: `build/block_slice/`.

## Floorplan

k+1 = 5 rows of slices, odd rows mirrored in y so that neighbours
share a rail; row r holds the latches of pulse k-r (row 0 = L1 of every
group ... row k = T), one column per group; left of them, each row's
delay stage beside the latches and its pulse generator (the chain runs
down the rows), and at the far left the chain's last stage and the last
tap's load stage (rows 0, 1; the power straps run over the free rows
above). Wiring above the cells only: met4 one pulse line per row and the
two power straps at the left end (VGND, VPWR; the slices' met1 rails
join by abutment); met2 Q -> D
and met3 Q_N -> D_N up each column, and from T of a group down to L1 of
the next; met2/met3 for the clock chain. Pins: CLK (top), SI/SI_N
(bottom), SO/SO_N (right), VPWR/VGND (met4 straps).

## Size and cells

Not built: ERROR 6 pins have no access point (see build/block_slice/occam_block_slice/access.txt)

- occam_slice__ssaspl_1 D (to m2): li1 1.335 1.025 1.915 1.195 um; every trial failed (68 x touches another net's met1); met1 over or within met1.2 of it: net Q_N (1.405 0.885 1.545 1.335 um), net Q (1.685 0.935 2.055 1.255 um)
- occam_slice__ssaspl_1 D_N (to m3): li1 3.085 1.025 3.415 1.195 um; every trial failed (56 x touches another net's met1); met1 over or within met1.2 of it: net Q (2.945 0.885 3.325 1.335 um)
- occam_slice__pgen_1 A (to m3): li1 2.615 0.895 2.785 1.225 um; every trial failed (56 x touches another net's met1); met1 over or within met1.2 of it: an unlabelled internal net (2.715 0.755 2.855 1.365 um)
- occam_slice__pgen_1 B (to m2): li1 0.085 0.860 0.325 1.190 um; every trial failed (84 x touches another net's met1); met1 over or within met1.2 of it: an unlabelled internal net (0.070 0.720 0.465 1.330 um)
- occam_slice__pgen_1 X (to m4): li1 1.455 0.255 1.755 1.735 um; every trial failed (1344 x touches another net's met1); met1 over or within met1.2 of it: an unlabelled internal net (1.315 0.305 1.895 1.685 um), net VGND (1.315 0.115 1.895 0.115 um)
- occam_slice__dly_1 A (to m2): li1 0.955 0.765 1.125 1.095 um; every trial failed (28 x touches another net's met1); met1 over or within met1.2 of it: an unlabelled internal net (0.815 0.785 1.265 1.045 um)

The floorplan (the cells placed, before routing) would be:

| width um | height um | area um2 |
|---|---|---|
| 38.610 | 10.200 | 393.82 |

| cell | instances | role |
|---|---|---|
| occam_slice__dly_1 | 7 | delay stages (the chain, its last stage and the last tap's load) |
| occam_slice__pgen_1 | 5 | pulse generators (one per pulse) |
| occam_slice__ssaspl_1 | 40 | latches (L1..Lk and T of every group) |

## Checks

| check | result |
|---|---|
| build | ERROR 6 pins have no access point (see build/block_slice/occam_block_slice/access.txt) |
| Magic full DRC (flattened) | ERROR the macro was not built: 6 pins have no access point (see build/block_slice/occam_block_slice/access.txt) |
| KLayout deck (sky130A_mr.drc, feol beol offgrid) | ERROR the macro was not built (6 pins have no access point (see build/block_slice/occam_block_slice/access.txt)) |
| netgen LVS against the generated schematic | ERROR the macro was not built (6 pins have no access point (see build/block_slice/occam_block_slice/access.txt)) |
| ngspice shift test, extracted with R and C, tt_025C_1v80 | ERROR the macro was not built (6 pins have no access point (see build/block_slice/occam_block_slice/access.txt)) |
| ngspice shift test, extracted with R and C, ss_100C_1v60 | ERROR the macro was not built (6 pins have no access point (see build/block_slice/occam_block_slice/access.txt)) |

## Simulation

A pattern (7-bit LFSR) shifted in at SI for bits + 2 clocks; at the end of
every clock each latch's Q/Q_N is compared with the register's model
wherever the model knows the bit (scripts/block_slice_sim.tcl).

| corner | netlist | result | checks | period ns | narrowest pulse ps | pulses P0..Pk ps | least gap ps | stage rise ps | CLK->SO ps | run s |
|---|---|---|---|---|---|---|---|---|---|---|
| tt_025C_1v80 | extracted (R, C) | ERROR | - | - | - | - / - / - / - / - | - | - | - | - |
| tt_025C_1v80 | slices only (pre-layout) | PASS | 718 | 14.00 | 411.4 | 439.8 / 452.8 / 446.1 / 451.0 / 411.4 | 25.8 | 483.6 | 1571.0 | 130.5 |
| ss_100C_1v60 | extracted (R, C) | ERROR | - | - | - | - / - / - / - / - | - | - | - | - |
| ss_100C_1v60 | slices only (pre-layout) | PASS | 718 | 14.00 | 796.7 | 856.3 / 870.5 / 870.4 / 871.2 / 796.7 | 45.5 | 921.9 | 2979.3 | 137.2 |

## Pin access

Each pin's via stack, found by trial in the slice cell
(occam::route::access; x y in Magic units of 0.005 um, pad directions):

```
occam_slice__ssaspl_1 D m2 BLOCKED 68 x touches another net's met1 li1 {333 205 367 239} {267 205 333 239} {367 205 383 239}
    met1 of other nets: net Q_N (1.405 0.885 1.545 1.335 um), net Q (1.685 0.935 2.055 1.255 um)
occam_slice__ssaspl_1 D_N m3 BLOCKED 56 x touches another net's met1 li1 {633 205 667 239} {617 205 633 239} {667 205 683 239}
    met1 of other nets: net Q (2.945 0.885 3.325 1.335 um)
occam_slice__ssaspl_1 Q m2 636 318 y y
occam_slice__ssaspl_1 Q_N m3 369 318 y y y
occam_slice__ssaspl_1 CKP m4 124 222 y y y y
occam_slice__pgen_1 A m3 BLOCKED 56 x touches another net's met1 li1 {523 195 557 229} {523 229 557 245} {523 179 557 195}
    met1 of other nets: an unlabelled internal net (2.715 0.755 2.855 1.365 um)
occam_slice__pgen_1 B m2 BLOCKED 84 x touches another net's met1 li1 {31 188 65 222} {17 222 65 238} {17 188 31 222} {17 172 65 188}
    met1 of other nets: an unlabelled internal net (0.070 0.720 0.465 1.330 um)
occam_slice__pgen_1 X m4 BLOCKED 1344 x touches another net's met1 li1 {291 297 325 331} {325 297 351 331} {291 279 351 297} {317 117 351 279} {291 331 351 347} {291 101 351 117} {291 67 325 101} {325 67 351 101} {291 51 351 67}
    met1 of other nets: an unlabelled internal net (1.315 0.305 1.895 1.685 um), net VGND (1.315 0.115 1.895 0.115 um)
occam_slice__dly_1 A m2 BLOCKED 28 x touches another net's met1 li1 {191 169 225 203} {191 203 225 219} {191 153 225 169}
    met1 of other nets: an unlabelled internal net (0.815 0.785 1.265 1.045 um)
occam_slice__dly_1 X m3 586 273 y y y
```
