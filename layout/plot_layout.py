# ============================================================================
# plot_layout.py  Small PNG of the drawn rate filter
# ============================================================================
"""Render a GDS with the kit's layer colours: plot_layout.py GDS PNG."""

import os
import sys

import klayout.lay as lay

WIDTH = 1200
LYP = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"),
                   "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp")


def main(gds, png):
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true")
    view.load_layout(gds, True)
    view.load_layer_props(LYP)
    view.max_hier()
    view.zoom_fit()
    # height from the cell's aspect, with a margin
    box = view.active_cellview().cell.dbbox()
    height = max(200, min(1200, int(WIDTH * box.height() / box.width() * 1.08)))
    view.save_image(png, WIDTH, height)
    return 0


if __name__ == "__main__":
    sys.exit(main(*sys.argv[1:3]))
