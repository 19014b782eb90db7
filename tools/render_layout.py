"""Renders a GDS to a PNG with the kit's layer colours: render_layout.py GDS PNG [LONG_SIDE]."""

import os
import sys

import klayout.lay as lay

LAYER_PROPERTIES = os.path.join(os.environ["PDK_ROOT"], "sky130A", "libs.tech", "klayout", "tech", "sky130A.lyp")
MARGIN = 1.04


def main():
    gds, png = sys.argv[1], sys.argv[2]
    long_side = int(sys.argv[3]) if len(sys.argv) > 3 else 800

    view = lay.LayoutView()
    view.load_layout(gds, True)
    view.load_layer_props(LAYER_PROPERTIES)
    view.max_hier()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    # The bit slices' labels lie 1.6 um apart, under one line of text at this scale,
    # so labels are left out.
    view.set_config("text-visible", "false")

    box = view.active_cellview().cell.dbbox()
    scale = long_side / max(box.width(), box.height())
    width = max(1, round(box.width() * scale))
    height = max(1, round(box.height() * scale))
    view.zoom_box(box.enlarged(box.width() * (MARGIN - 1) / 2, box.height() * (MARGIN - 1) / 2))
    view.save_image(png, width, height)


if __name__ == "__main__":
    main()
