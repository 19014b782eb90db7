"""Renders a GDS to a PNG with the kit's layer colours: render_layout.py GDS PNG [WIDTH]."""

import os
import sys

import klayout.lay as lay

LAYER_PROPERTIES = os.path.join(os.environ["PDK_ROOT"], "sky130A", "libs.tech", "klayout", "tech", "sky130A.lyp")
MARGIN = 1.04


def main():
    gds, png = sys.argv[1], sys.argv[2]
    width = int(sys.argv[3]) if len(sys.argv) > 3 else 800

    view = lay.LayoutView()
    view.load_layout(gds, True)
    view.load_layer_props(LAYER_PROPERTIES)
    view.max_hier()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true")

    box = view.active_cellview().cell.dbbox()
    height = max(1, round(width * box.height() / box.width()))
    view.zoom_box(box.enlarged(box.width() * (MARGIN - 1) / 2, box.height() * (MARGIN - 1) / 2))
    view.save_image(png, width, height)


if __name__ == "__main__":
    main()
