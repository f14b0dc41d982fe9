# kit_xor.py -- no occam cell equals a kit cell: KLayout XOR of diffusion,
# poly and met1 (65/20, 66/20, 68/20) of every given cell against every cell
# of sky130_fd_sc_hd (both at their own origin). A cell is equal to a kit
# cell when all three XORs are empty; the nearest kit cell (least total XOR
# area) is reported for each of ours.
# Run: klayout -b -r scripts/kit_xor.py, with env OCCAM_XOR_CELLS = "gds:top
# gds:top ...", OCCAM_XOR_RESULT (result file), OCCAM_XOR_REPORT (Markdown).
import os
import pya

LAYERS = [(65, 20), (66, 20), (68, 20)]
kit_gds = os.path.join(os.environ["PDK_ROOT"], "sky130A/libs.ref/sky130_fd_sc_hd/gds/sky130_fd_sc_hd.gds")


def regions(layout, cell):
    out = []
    for (l, d) in LAYERS:
        li = layout.find_layer(l, d)
        r = pya.Region()
        if li is not None:
            r = pya.Region(cell.begin_shapes_rec(li))
        r.merge()
        out.append(r)
    return out


kit = pya.Layout()
kit.read(kit_gds)
kitcells = []
for c in kit.each_cell():
    if c.is_top() or True:
        regs = regions(kit, c)
        if any(not r.is_empty() for r in regs):
            kitcells.append((c.name, regs))
dbu = kit.dbu

rows = []
equal = []
items = os.environ["OCCAM_XOR_CELLS"].split()
for i, item in enumerate(items, 1):
    gds, top = item.rsplit(":", 1)
    ly = pya.Layout()
    ly.read(gds)
    cell = ly.cell(top)
    if cell is None:
        rows.append((top, None, None, "no cell %s in %s" % (top, gds)))
        continue
    ours = regions(ly, cell)
    scale = ly.dbu / dbu
    if abs(scale - 1.0) > 1e-9:
        ours = [r.transformed(pya.ICplxTrans(scale)) for r in ours]
    best = None
    for name, regs in kitcells:
        area = sum((a ^ b).area() for a, b in zip(ours, regs)) * dbu * dbu
        if best is None or area < best[1]:
            best = (name, area)
        if area == 0:
            equal.append((top, name))
    rows.append((top, best[0], best[1], ""))
    print("kit xor %d of %d %s: nearest %s, XOR area %.3f um2" % (i, len(items), top, best[0], best[1]))

with open(os.environ["OCCAM_XOR_RESULT"], "w") as f:
    errs = [r for r in rows if r[3]]
    if equal:
        f.write("FAIL %d cell(s) equal to a kit cell\n" % len(equal))
        for a, b in equal:
            f.write("  %s equals %s\n" % (a, b))
    elif errs:
        f.write("ERROR %s\n" % errs[0][3])
    else:
        f.write("PASS %d cells against %d kit cells, none equal\n" % (len(rows), len(kitcells)))
    for top, name, area, err in rows:
        if not err:
            f.write("  %s nearest %s %.3f\n" % (top, name, area))
if os.environ.get("OCCAM_XOR_REPORT"):
    with open(os.environ["OCCAM_XOR_REPORT"], "w") as f:
        f.write("# Kit XOR\n\nWritten by `make kit-xor` (scripts/kit_xor.py): every occam cell's\n")
        f.write("diffusion, poly and met1 (65/20, 66/20, 68/20) XORed with every cell of\n")
        f.write("sky130_fd_sc_hd (%d cells with those layers), both at their origin. No\n" % len(kitcells))
        f.write("cell may be equal (all three XORs empty); the nearest kit cell is listed.\n\n")
        f.write("| cell | nearest kit cell | XOR area (um2) |\n|---|---|---|\n")
        for top, name, area, err in rows:
            if err:
                f.write("| %s | %s | |\n" % (top, err))
            else:
                f.write("| %s | %s | %.3f |\n" % (top, name, area))
        f.write("\nEqual cells: %s.\n" % (", ".join("%s = %s" % e for e in equal) if equal else "none"))
