"""Writes doc/layout.png, a picture of the drawn line, from build/layout/line.gds (make layout).

Usage: $PYTHON_EXE doc/layout_png.py [GDS] (a Python with the klayout module). The kit's layer colours are used.
"""
import os
import sys

import klayout.lay as lay

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(HERE)
LYP = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "sky130A", "libs.tech", "klayout", "tech", "sky130A.lyp")


def main():
    gds = sys.argv[1] if len(sys.argv) > 1 else os.path.join(ROOT, "build", "layout", "line.gds")
    if not os.path.isfile(gds):
        sys.exit(f"{gds} is missing: run make layout first")
    view = lay.LayoutView()
    view.load_layout(gds, True)
    if os.path.isfile(LYP):
        view.load_layer_props(LYP)
    view.max_hier()
    view.zoom_fit()
    view.save_image(os.path.join(HERE, "layout.png"), 900, 1000)


if __name__ == "__main__":
    main()
