"""render.py -- PNG picture of a GDS cell (development and docs).
usage: python3 render.py in.gds TOP out.png [scale_px_per_um]"""
import sys
import klayout.db as db
import klayout.lay as lay

gds, top, png = sys.argv[1:4]
view = lay.LayoutView()
view.load_layout(gds, True)
view.max_hier()
# layer: (colour, dither pattern; -1 = outline only)
colors = {(64, 20): (0x8080ff, -1), (65, 20): (0x30c030, 2), (66, 20): (0xff3030, 3),
          (66, 44): (0xffffff, 0), (65, 44): (0x90ff90, 3), (93, 44): (0x00c0c0, -1), (94, 20): (0xffa000, -1), (67, 20): (0x4090ff, 9), (67, 44): (0xffff00, 0),
          (68, 20): (0xc000c0, 10), (235, 4): (0xffffff, -1),
          (69, 20): (0x30c0c0, -1), (70, 20): (0xffa000, -1), (71, 20): (0x40ff40, -1)}
view.clear_layers()
ly = view.cellview(0).layout()
for li in ly.layer_indexes():
    info = ly.get_info(li)
    key = (info.layer, info.datatype)
    if key not in colors:
        continue
    p = lay.LayerPropertiesNode()
    p.source = f"{info.layer}/{info.datatype}@1"
    col, dither = colors[key]
    p.fill_color = col
    p.frame_color = col
    p.dither_pattern = 1 if dither < 0 else dither
    p.transparent = dither < 0
    view.insert_layer(view.end_layers(), p)
cell = ly.cell(top)
view.select_cell(cell.cell_index(), 0)
view.zoom_box(cell.dbbox().enlarged(0.3, 0.3))
scale = float(sys.argv[4]) if len(sys.argv) > 4 else 300
b = cell.dbbox().enlarged(0.3, 0.3)
view.save_image(png, int(b.width() * scale), int(b.height() * scale))
