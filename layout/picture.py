"""Picture of a drawn cell from its GDS, with the kit's layer colours."""

import os
import sys

import klayout.db as db
import klayout.lay as lay


def picture(gds, png, width=800):
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.load_layout(gds, True)
    properties = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.tech", "klayout", "tech", "sg13g2.lyp")
    view.load_layer_props(properties)
    view.max_hier()
    top = view.cellview(0).layout().top_cell().dbbox()
    height = max(1, round(width * top.height() / top.width()))
    view.zoom_box(top.enlarged(1.0, 1.0))
    view.save_image(png, width, height)
    print(f"{png}: {top.width():.1f} x {top.height():.1f} um ({top.width() * top.height():.0f} um2)")


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit("usage: picture.py CELL.gds CELL.png")
    picture(sys.argv[1], sys.argv[2])
