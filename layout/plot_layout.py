# ============================================================================
# plot_layout.py  Small PNG of the drawn rate filter
# ============================================================================
"""Render a GDS with the kit's layer colours: plot_layout.py GDS PNG."""

import os
import sys

import klayout.lay as lay

WIDTH = 1200
HEIGHT = 420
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
    view.save_image(png, WIDTH, HEIGHT)
    return 0


if __name__ == "__main__":
    sys.exit(main(*sys.argv[1:3]))
