"""Draws the layout plots of the datasheet from the GDS files that make layout writes.

Run by make layout_plots with the Python that carries the klayout module.
"""

import os
import sys

import klayout.lay as lay

CELLS = ["insera_ea", "insera_buf", "insera_cc", "insera_div"]
LAYER_PROPERTIES = os.path.join(os.environ["PDK_ROOT"], "sky130A/libs.tech/klayout/tech/sky130A.lyp")
WIDTH = 640


def draw(cell, out_dir):
    gds = os.path.join("build/layout", cell + ".gds")
    if not os.path.isfile(gds):
        sys.exit("layout_plots: " + gds + " is missing; run make layout first")

    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.load_layout(gds, True)
    view.load_layer_props(LAYER_PROPERTIES)
    view.max_hier()
    view.zoom_fit()

    box = view.box()
    height = max(1, int(WIDTH * box.height() / max(box.width(), 1e-9)))
    target = os.path.join(out_dir, "layout_" + cell.replace("insera_", "") + ".png")
    view.save_image(target, WIDTH, height)
    print("layout_plots: wrote " + target)


def main():
    out_dir = sys.argv[1] if len(sys.argv) > 1 else "doc"
    for cell in CELLS:
        draw(cell, out_dir)


if __name__ == "__main__":
    main()
