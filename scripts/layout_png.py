# Layout picture
#
# Generated file: doc/lna_core_layout.png is written by this script from the
# GDS that `make layout` builds. Run it with `make layout-png`.

import os
import sys
from pathlib import Path

import klayout.db as db
import klayout.lay as lay


def main(gds, png, width=900):
    layers = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2" / "libs.tech" / "klayout" / "tech" / "sg13g2.lyp"
    for path in (Path(gds), layers):
        if not path.is_file():
            sys.exit(f"error: {path} is missing")

    # load the layout with the kit's layer colours
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true")
    view.load_layout(str(gds), True)
    view.load_layer_props(str(layers))
    view.max_hier()
    view.zoom_fit()

    # keep the picture's aspect ratio
    box = view.active_cellview().cell.dbbox()
    height = max(1, int(round(width * box.height() / box.width())))
    print(f"layout {box.width():.1f} x {box.height():.1f} um, picture {width} x {height}")
    view.save_image(str(png), width, height)
    print(f"wrote {png}")


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit("usage: layout_png.py LAYOUT.gds PICTURE.png")
    main(sys.argv[1], sys.argv[2])
