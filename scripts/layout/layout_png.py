# ==============================================================================
# layout_png.py                  small PNG of a GDS, for doc/img
# ==============================================================================
"""Generates the layout pictures of doc/img (make layout-png) from a GDS.

    $PYTHON_EXE scripts/layout/layout_png.py GDS PNG
"""

import os
import sys

import klayout.lay as lay

WIDTH = 900


def render(gds, png):
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true")
    layers = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"),
                          "ihp-sg13g2", "libs.tech", "klayout", "tech", "sg13g2.lyp")
    view.load_layout(gds, True)
    if os.path.exists(layers):
        view.load_layer_props(layers)
    view.max_hier()

    box = view.active_cellview().cell.dbbox().enlarged(0.5, 0.5)
    height = max(1, round(WIDTH * box.height() / box.width()))
    view.save_image_with_options(png, WIDTH, height, 0, 0, 0, box, False)


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit("usage: layout_png.py GDS PNG")
    render(sys.argv[1], sys.argv[2])
