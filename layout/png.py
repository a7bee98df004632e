"""Picture of the mux4 layout from its GDS, in the kit's layer colours."""

import os
import sys

import klayout.lay as lay

LYP = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp")


def main(gds, png, width=1600):
    view = lay.LayoutView()
    view.load_layout(gds, True)
    view.load_layer_props(LYP)
    view.max_hier()
    view.set_config("grid-visible", "false")
    box = view.active_cellview().cell.dbbox().enlarged(0.5, 0.5)
    height = round(width * box.height() / box.width())
    view.zoom_box(box)
    view.save_image(png, width, height)


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit("usage: png.py LAYOUT.gds PICTURE.png")
    main(sys.argv[1], sys.argv[2])
