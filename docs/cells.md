# Drawing a row cell: what the package gives and what the template demands

Read `tcl/occam/build.tcl` (the cell-script contract), then the four cells in
`cells/` (inv, buf, tie, ssaspl) as worked examples. Units are Magic internal
units (0.005 um); every rule value comes from `occam::R <key>` (keys in
`tcl/occam/rules.tcl`, values in `reports/rules.md`), with the rule's name in
a comment where it is used. Template values come from `occam::row::T <key>`.

## Helpers (tcl/occam/paint.tcl, row.tcl)
- `frame <sites>`: rails (met1 0.48, li1 with mcons on every track), n-well,
  implant hints, boundary, LEF properties, VPWR/VGND/VPB/VNB pins. First call.
- `strip n|p x0 y0 w {node gate node ... node} ?cwin?`: a diffusion strip of
  transistors (scnfet -> nfet_01v8, scpfethvt -> pfet_01v8_hvt); `node~` is an
  uncontacted series node, `node/x` puts its li1 overlap left/right. Returns a
  dict: `g<i>` gate centre x, `n<i>` node centre x, `c<i>` node li1 box,
  `k<i>` node contact cuts, `x1 x2 y1 y2` extent.
- `pcon x y ?pdir? ?ldir?`: poly contact with its poly and li1 pads; returns
  the li1 pad. `mcon x y ?mdir?`: li1-met1 contact; returns the met1 pad.
- `run layer {x1 y1 x2 y2 ...} ?w?`: Manhattan wire (never call it `wire`:
  that is Magic's). `rect layer x1 y1 x2 y2`.
- `pin NAME li x1 y1 x2 y2`: every CDL signal pin, on li1.
  `pinpad box`: widen a li1 pad over the nearest li1 track crossing (x 0.23 +
  0.46 i, y 0.17 + 0.34 j) so a router's via lands there; use it for pins.
- `feature name layer box`: a named spot for the damage tests.
- `access PIN x y ?mdir?`: an access point for the tiled slice macro: an
  mcon (stacking on a poly contact is allowed) with a via1-sized met1 pad
  on the pin's li1, every other net's met1 at least half a via1 plus
  via.5a plus met1.2 from its centre (and two access points a via1 pad
  plus met1.2 apart); the compactor keeps that clearance in the slice.
- `row::pcrow`, `row::ntop`, `row::pbot`, `row::cwin n|p`, `row::track x|y i`.

## Facts the template imposes (learned the hard way)
- Poly contacts: the contact row `pcrow` (1.16 um) is the highest a contact may
  sit without notching the p-implant band; contacts above it are allowed: the
  row template notches the p implant around them (licon.9), and notches near a
  side open to the side. No poly contact may be within licon.9 of p diffusion.
- Neighbouring gates at the contacted pitch (0.42 um) cannot both have a poly
  contact in the same row (their pads break poly.2): alternate rows, or step a
  contact sideways onto a poly jog.
- A li1 strap beside a gate with a contact in the same row breaks li.3 at the
  0.42 um pitch: keep straps out of contact rows, or use met1.
- The band of the VGND/VPWR rails (within 0.24 um of the cell edge) is shared
  with the mirrored row: put no li1 there but the template's rail, and keep
  mcons mcon.2 away from the rail mcons at y = 0 and y = 2.72.
- nfets narrower than 0.42 um extract as special_nfet_01v8: use 0.42 or more
  (and name what the width implies in the CDL).
- Magic's global commands shadow package helpers of the same name;
  `occam::session` refuses such a helper.

## Per cell
- `cells/<name>/<name>.tcl`, `.cdl` (hand-written, full sky130_fd_pr__ names,
  `*.PININFO`, the one source of pin order), `.v` (ports in CDL order, power
  pins inside `ifdef USE_POWER_PINS`).
- `tests/cases/vectors/<name>.vec`: the stimulus (format: scripts/sim.tcl).
- One line in `cells/row.list`; asymmetric cells get a swap case in
  `tests/cases/damage.list`.
- `make check CELL=<name>` runs every per-cell check; `make summary CELL=<name>`.

## Drawn for the slice form
Every row cell is also compacted into a slice cell (`make slice`,
`tcl/occam/compact.tcl`): one-dimensional compaction in x, then in y, with a
tap column added on the left, re-emitted at the slice pitch (6 tracks, 2.04
um). The slice must be smaller than the row cell. At its sides every slice
meets the slice template (`occam::compact::template`): n-well from 1.23 um,
n-implant band up to 1.10 um, p-implant band from 1.32 um (heights above the
VGND side), so any two slices abut. What that asks of a row cell:
- nfets at most 0.60 um wide: the n strip's gates end a poly end cap (0.13)
  and half poly.2 (0.105) above the cell bottom (`row::nbot`; the row
  array needs this too), and licon.14 plus one contact row plus licon.9
  must still fit under the p-implant line;
- pfets: `special_pfet_01v8_hvt` at 0.36 um (`[R gate.wsc]`, diff/tap.2's
  least standard-cell width); 0.42 um pfets do not fit under 2.04 um. Where
  more pull-up is needed, use fingers in parallel (the tie's three);
- exactly one row of poly contacts, between the strips;
- between the n contacts and the p contacts there is room for the contact
  row and about two met1 levels (the latch's Q/Q_N crossing is the most
  that fits); route the rest on li1 beside the strips;
- compaction keeps the topology: shapes that overlap or touch keep their
  order, so draw wires and pads where they may slide (a met1 run that ends
  exactly on a contact's edge stays stacked on it; let it overlap instead);
  a diffusion at a strip's free end is drawn in again after the x pass (no
  stretched junctions), so connect such a node with li1 that may stretch;
- check with `make slice-check CELL=<name>` (compaction, both DRCs of the
  slice alone, LVS against the row CDL with VPB/VNB on the rails, simulation
  and margins of the slice) and `make slice-array` (every slice beside every
  other, each row beside its mirror image). For the critical path of a
  failing compaction:
  `CELLS=<name> BUILD=build/cells OUT=/tmp/<you>/slice PITCH=0 magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc scripts/compact.tcl`
  prints the least height; `occam::compact::critical` holds the chain of
  constraints that set it after `occam::compact::checked`.
- a cell that cannot meet the pitch fails with the height it needs.
