# ---------------------------------------------------------------------------
# plot_layout.py   Picture of a drawn leaf from its GDS
# ---------------------------------------------------------------------------
import os
import sys

import klayout.db as db
import klayout.lay as lay

LAYERS = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp")


def main(gds, png, width=1600):
    layout = db.Layout()
    layout.read(gds)
    box = layout.top_cell().dbbox()
    height = int(width * box.height() / box.width()) + 40

    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true")
    view.load_layout(gds)
    view.load_layer_props(LAYERS)
    view.max_hier()
    view.zoom_box(box.enlarged(2.0, 2.0))
    view.save_image(png, width, height)


if __name__ == "__main__":
    main(sys.argv[1], sys.argv[2], *[int(arg) for arg in sys.argv[3:]])
