#!/usr/bin/env python3
"""Draw a layout to a small PNG (KLayout's LayoutView, the kit's layer colours): doc/plots/ring_layout.png
is written by `make layout-png` from build/layout/pll_ring.gds, the GDS that layout/ring.tcl writes.

    $PYTHON_EXE layout/png.py IN.gds OUT.png [WIDTH_PX]
"""
import os
import sys

import klayout.db as db
import klayout.lay as lay


def main(argv):
    if len(argv) not in (3, 4):
        print(__doc__.strip().splitlines()[-1])
        return 2
    gds, png = argv[1], argv[2]
    width = int(argv[3]) if len(argv) == 4 else 900
    if not os.path.isfile(gds):
        print(f"png.py: no {gds}", file=sys.stderr)
        return 1
    lyp = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "sky130A", "libs.tech", "klayout", "tech",
                       "sky130A.lyp")
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true")
    view.load_layout(gds, True)
    if os.path.isfile(lyp):
        view.load_layer_props(lyp)
    view.max_hier()
    box = view.cellview(0).cell.dbbox()
    height = max(100, int(width * box.height() / max(box.width(), 1e-9) * 1.04))
    view.resize(width, height)
    view.zoom_fit()
    view.save_image(png, width, height)
    print(f"png.py: wrote {png} ({width} x {height} px)")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
