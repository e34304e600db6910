"""Render the left end of sc_array (dummy, cells 0 to 5, group switch 0 and its segment park) to a PNG. Runs under KLayout's Python."""

import os
import sys

import klayout.db as db
import klayout.lay as lay

LAYERS = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2", "libs.tech", "klayout", "tech", "sg13g2.lyp")


def main():
    gds, png = sys.argv[1], sys.argv[2]
    view = lay.LayoutView()
    view.load_layout(gds, 0)
    view.load_layer_props(LAYERS)
    view.max_hier()
    view.zoom_box(db.DBox(-1.5, -14.0, 120.0, 19.0))
    view.save_image(png, 1600, 436)


if __name__ == "__main__":
    main()
