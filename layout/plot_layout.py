"""Renders a drawn layout (GDS) to a small PNG with the kit's layer colours.

Run with KLayout in batch mode (it makes docs/plots/ring_bank_layout.png from the bank's GDS):
    klayout -zz -r layout/plot_layout.py -rd gds=build/layout/pll_ring_bank.gds -rd png=docs/plots/ring_bank_layout.png
Optional: -rd width=1600 (pixels; the height follows the cell's aspect).
"""
import os

import pya

gds = globals().get("gds")
png = globals().get("png")
if not gds or not png or not os.path.isfile(gds):
    raise SystemExit(f"plot_layout: need -rd gds=FILE (existing) and -rd png=FILE, got gds={gds!r} png={png!r}")
width = int(globals().get("width", "1600"))

view = pya.LayoutView()
view.load_layout(gds, 0)
lyp = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "sky130A/libs.tech/klayout/tech/sky130A.lyp")
if os.path.isfile(lyp):
    view.load_layer_props(lyp)
view.max_hier()
view.zoom_fit()
box = view.active_cellview().cell.dbbox()
height = max(200, int(width * box.height() / box.width()))
view.save_image(png, width, height)
print(f"plot_layout: wrote {png} ({width} x {height}) from {gds}")
