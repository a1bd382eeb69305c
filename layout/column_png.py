# nyq_col as one PNG, cut into four heights side by side
import os
import pya

gds = globals().get("gds", "build/layout/nyq_col.gds")
png = globals().get("png", "doc/column_layout.png")
lyp = os.path.join(os.environ["PDK_ROOT"], "sky130A/libs.tech/klayout/tech/sky130A.lyp")
parts = 4
gap_um = 3.0

layout = pya.Layout()
layout.read(gds)
top = layout.cell("nyq_col")
if top is None:
    raise SystemExit("column_png: %s holds no cell nyq_col" % gds)
box = top.bbox()
dbu = layout.dbu
step = (box.height() + parts - 1) // parts
sheet = layout.create_cell("column_sheet")
for i in range(parts):
    cut = pya.Box(box.left, box.bottom + i * step, box.right, min(box.top, box.bottom + (i + 1) * step))
    piece = layout.clip(top.cell_index(), cut)
    dx = i * (box.width() + int(gap_um / dbu)) - box.left
    dy = -cut.bottom
    sheet.insert(pya.CellInstArray(piece, pya.Trans(dx, dy)))

view = pya.LayoutView()
index = view.show_layout(layout, False)
view.active_cellview().cell = sheet
view.load_layer_props(lyp)
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.max_hier()
view.zoom_fit()
bb = sheet.dbbox()
height_px = 800
width_px = int(height_px * bb.width() / bb.height()) + 1
view.save_image(png, width_px, height_px)
print("column_png: wrote %s (%d x %d px), nyq_col %.2f x %.2f um" % (png, width_px, height_px,
      box.width() * dbu, box.height() * dbu))
