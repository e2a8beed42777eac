"""Writes doc/ccvd_pump_layout.png, a picture of the drawn pump core, from the
GDS that layout/ccvd_pump.tcl builds. Run with a Python that has the klayout
module ($PYTHON_EXE here).

usage: layout_png.py [GDS] [PNG]
"""

import os
import sys

import klayout.lay as lay

LAYERS = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "sky130A/libs.tech/klayout/tech/sky130A.lyp")
WIDTH, HEIGHT = 900, 760


def main(argv):
    gds = argv[1] if len(argv) > 1 else "build/layout/ccvd_pump.gds"
    png = argv[2] if len(argv) > 2 else "doc/ccvd_pump_layout.png"
    if not os.path.isfile(gds):
        sys.exit(f"layout_png.py: {gds} missing; run make layout first")
    view = lay.LayoutView()
    view.load_layout(gds, True)
    view.load_layer_props(LAYERS)
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.max_hier()
    view.zoom_fit()
    view.save_image(png, WIDTH, HEIGHT)
    if os.path.getsize(png) == 0:
        sys.exit(f"layout_png.py: {png} is empty")


if __name__ == "__main__":
    main(sys.argv)
