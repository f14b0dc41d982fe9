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
tap's load stage (rows 0 and 2; the power straps' vias stand off the
rails into the free rows of that column). Wiring above the cells only,
landing on each pin's access point (an mcon the row cell draws and the
compactor keeps clear for a via1, `occam::access`): met4 one pulse line
per row and the two power straps at the left end (VGND, VPWR; the
slices' met1 rails join by abutment); met2 Q -> D and met3 Q_N -> D_N
up each column, and from T of a group down to L1 of the next on two
tracks right of the next column's CKP stacks; met2/met3 for the clock
chain. Pins: CLK (top), SI/SI_N (bottom), SO/SO_N (right), VPWR/VGND
(met4 straps).

## Size and cells

| width um | height um | area um2 |
|---|---|---|
| 39.410 | 10.200 | 401.98 |

| cell | instances | role |
|---|---|---|
| occam_slice__dly_1 | 7 | delay stages (the chain, its last stage and the last tap's load) |
| occam_slice__pgen_1 | 5 | pulse generators (one per pulse) |
| occam_slice__ssaspl_1 | 40 | latches (L1..Lk and T of every group) |

## Checks

| check | result |
|---|---|
| build | PASS built 39.410 x 10.200 um (401.98 um2), 52 instances, 8.1 s |
| Magic full DRC (flattened) | PASS 0 |
| KLayout deck (sky130A_mr.drc, feol beol offgrid) | PASS 0 |
| netgen LVS against the generated schematic | PASS match uniquely |
| ngspice shift test on the extracted netlist, tt_025C_1v80 | PASS 718 checks of 39 latches over 34 cycles, pulse >= 356.8 ps, gap 129.0 ps, CLK->SO 1923.2 ps, 233.8 s |
| ngspice shift test on the extracted netlist, ss_100C_1v60 | PASS 718 checks of 39 latches over 34 cycles, pulse >= 681.7 ps, gap 262.1 ps, CLK->SO 3678.5 ps, 288.9 s |
| the shift test on the schematic with L1_1's D and D_N swapped (must find it) | PASS the shift test finds L1_1's bit wrong: 7 mismatches |

## Simulation

A pattern (7-bit LFSR) shifted in at SI for bits + 2 clocks; at the end of
every clock each latch's Q/Q_N is compared with the register's model
wherever the model knows the bit (scripts/block_slice_sim.tcl). The
extracted netlist: the macro extracted hierarchically with capacitance
(its wiring to the substrate, to itself and to the slices' shapes) and
each slice's subcircuit its own R-C extraction
(scripts/block_slice_simnet.tcl; a coupling capacitor to a node inside
a slice goes to ground there). A flat R-C extraction of the whole macro
(every wire and via split into resistors of a few ohms) took ngspice over
20 minutes per corner; this one about 5 on a quiet machine (the run
times below are as measured, on a shared machine).

| corner | netlist | result | checks | period ns | narrowest pulse ps | pulses P0..Pk ps | least gap ps | stage rise ps | CLK->SO ps | run s |
|---|---|---|---|---|---|---|---|---|---|---|
| tt_025C_1v80 | extracted (slices R-C, wiring C) | PASS | 718 | 14.00 | 356.8 | 434.7 / 424.6 / 414.6 / 444.8 / 356.8 | 129.0 | 583.2 | 1923.2 | 233.8 |
| ss_100C_1v60 | extracted (slices R-C, wiring C) | PASS | 718 | 14.00 | 681.7 | 834.4 / 801.3 / 797.0 / 843.9 / 681.7 | 262.1 | 1119.6 | 3678.5 | 288.9 |

## Pin access

Each pin's via stack, found by trial in the slice cell
(occam::route::access; x y in Magic units of 0.005 um, pad directions):

```
occam_slice__ssaspl_1 D m2 284 222 y y
occam_slice__ssaspl_1 D_N m2 695 222 y x
occam_slice__ssaspl_1 Q m2 636 318 y y
occam_slice__ssaspl_1 Q_N m3 369 318 y y y
occam_slice__ssaspl_1 CKP m4 46 222 y y y y
occam_slice__pgen_1 A m3 613 212 y y y
occam_slice__pgen_1 B m2 208 212 y y
occam_slice__pgen_1 X m4 387 156 y y y y
occam_slice__dly_1 A m2 229 186 y y
occam_slice__dly_1 X m2 586 273 y y
```
