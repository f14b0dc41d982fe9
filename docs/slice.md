# The slice form

A slice cell (`occam_slice__<x>`) is its row cell (`occam_row__<x>`) compacted
by `occam::compact` (tcl/occam/compact.tcl), never drawn by hand:
`make slice` (or `make slice CELL=occam_row__<x>`) builds
`build/slice/<slice>/<slice>.mag` and `.gds`; `reports/compaction.md`
(`make bench-compact`) gives the sizes, the cut and the time.

## What a slice is

| | row form | slice form |
|---|---|---|
| height | 2.72 um (kit template) | 2.04 um: 6 tracks of 0.34 um (`occam::compact::pitch_tracks`) |
| width | whole sites of 0.46 um | as compacted (0.005 um grid) |
| taps | kit `tapvpwrvgnd_1` beside the row | its own: a column on the left, p tap (to VGND) low, n tap (to VPWR) high, each on a li1 strap to its rail |
| rails | met1 0.48 um, li1 under, VPWR top / VGND bottom | met1 0.23 um (as wide as the rail mcons need, met1.4), li1 under, centred on the top and bottom sides |
| pins | li1, on the hd track grid | li1 where compaction put them; no body pins (VPB/VNB are tied by the slice's taps); access points (below) kept clear for a via1 |
| sides | kit template | the slice template: n-well from 1.23 um, n+ band up to 1.10 um, p+ band from 1.32 um on the right side; on the left (tap column) p+ below 0.68 um, n+ above |

Layers, as the project states them: **rails** on met1 (VPWR top, VGND bottom,
shared with the mirrored neighbour above or below); **differential data and
pulses** in the cells on li1 (pins) and met1 (inside a cell); met2 and up are
free over every slice for the wiring that joins slices (pulse lines, data from
one bit to the next).

![one slice: occam_slice__ssaspl_1](img/slice_ssaspl_1.png)

The drive-1 latch as a slice (4.175 x 2.04 um, 8.52 um2) and as a row cell
(3.68 x 2.72 um, 10.01 um2) for comparison:

![the same latch in row form](img/row_ssaspl_1.png)

## How slices tile

Slices abut side by side in any order (their sides all meet the slice
template, so wells and implants line up), and stack in y as bit-slice
columns: a row of slices beside its own mirror image, sharing the rail.
`make slice-array` checks exactly that with both DRCs: every slice beside
every other (an Euler sequence of all pairs), each row beside its mirror
image, the whole set again mirrored in x.

![the slice abutment array](img/slice_array.png)

## How the compactor works

1. Read the row cell's rectangles (and its implant hints as pseudo layers).
2. Add the tap column; slim the met1 rails.
3. Compact in x: one constraint graph over every rectangle edge (widths,
   spacings within and between layers, contact surrounds, gate and poly end
   caps, well and implant enclosures, fixed device W and L, order of touching
   shapes), solved by longest path; the diffusion at a strip's free end is
   drawn in again (no stretched junctions); Magic's DRC checks the result and
   shapes at an error are frozen for another pass.
4. Compact in y the same way, with the slice template held on the sides.
   An access point (`occam::access` in the row cell: an mcon on a pin,
   listed in the cell property `occam_access`) becomes a pseudo shape of a
   via1's size riding on that mcon; every other met1 keeps met1.2 beyond a
   via1's pad from it (and two access points keep two pads apart), and
   the slice gets the via1's met1 pad back (square, via.1a with via.5a)
   and the property with the point's new place.
5. Stretch in y to the slice pitch; move to the origin; write through a
   temporary file (nothing half-written).

Every rule value comes from `occam::rules`, asked of Magic. A cell that cannot
meet the pitch stops with the cell's name and the height it needs; geometry
the compactor does not understand stops with the cell, layer and rule.

## The tiled slice macro

`make block-slice` (scripts/block_slice.tcl, inside Magic) assembles
`occam_block_slice`, a 32-bit shift register of pulsed latches in groups of
k = 4 (tcl/occam/register.tcl holds the structure: per group L1..L4 and a
temporary latch T; per clock five pulses P0..P4 from a chain of delay
stages and pulse generators), and routes it with tcl/occam/route.tcl.
`make block-slice-check` checks it; `reports/block_slice.md` has its size
and figures.

![the tiled slice macro](img/block_slice.png)

- **Floorplan.** Five rows of slices (2.04 um each, odd rows mirrored in y,
  rails shared), one column of latches per group (row r = the latch of
  pulse 4-r: L1 at the bottom, T on top); left of them a column of delay
  stages and a column of pulse generators (one per row, the chain runs
  down the rows), and at the far left the chain's last stage (row 0) and
  the last tap's load stage (row 2). Cells abut: their met1 rails, wells
  and implants join as in `make slice-array`.
- **Pin access.** The latch (CKP, D, D_N), the pulse generator (A, B, X)
  and the delay stage (A) carry access points drawn in their row cells
  (`occam::access`), which the compactor keeps clear; the other pins (Q,
  Q_N, the stage's X) are reached where `occam::route::access` finds a via
  stack that Magic's DRC accepts in the slice alone. The latch's CKP
  access sits at its left side, so that the hop tracks pass between it and
  D.
- **Wiring** (above the cells only): met4 one pulse line per row over every
  CKP; met2 Q -> D and met3 Q_N -> D_N up each column (D_N's via2 steps
  left of the next column's CKP stack); from T of a group to L1 of the
  next on a met2 and a met3 track just right of the next column's CKP
  stacks; met2 and met3 for the clock chain; two met4 power straps at the
  left end, their vias standing off the rails into that column's free
  rows. Pins: CLK (top), SI/SI_N (bottom), SO/SO_N (right), VGND/VPWR
  (met4 straps).
- **Checks.** Magic full DRC of the flattened macro, the KLayout deck
  (feol beol offgrid), a check that every instance pin lies on the net the
  register names (the hierarchical extraction), netgen LVS of the flattened
  extraction against the schematic scripts/block_slice_sch.tcl generates
  from register.tcl and the row cells' CDLs, and the shift test
  (scripts/block_slice_sim.tcl) at tt_025C_1v80 and ss_100C_1v60 on the
  macro's hierarchical extraction with capacitance in which each slice is
  its own R-C extraction (scripts/block_slice_simnet.tcl). The shift test
  is shown to find a schematic with one latch's D and D_N swapped.
