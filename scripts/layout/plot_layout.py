import argparse
import os
import sys

import klayout.db as db
import klayout.lay as lay

LAYOUT = "build/layout/write_column.gds"
IMAGE = "doc/write_column_layout.png"
LAYER_PROPERTIES = os.path.join(os.environ.get("PDK_ROOT", ""), "sky130A/libs.tech/klayout/tech/sky130A.lyp")
SIZE = (960, 640)


def main(layout=LAYOUT, image=IMAGE, window=None, size=SIZE):
    """Write a PNG of the layout; window is (x0, y0, x1, y1) in um, or the whole layout."""
    if not os.path.exists(layout):
        sys.exit(f"{layout} is missing: run make layout first")
    view = lay.LayoutView()
    view.load_layout(layout, True)
    if os.path.exists(LAYER_PROPERTIES):
        view.load_layer_props(LAYER_PROPERTIES)
    view.set_config("text-visible", "false")
    view.max_hier()
    if window:
        view.zoom_box(db.DBox(*window))
    else:
        view.zoom_fit()
    view.save_image(image, *size)


if __name__ == "__main__":
    parser = argparse.ArgumentParser(description="Picture of a drawn layout.")
    parser.add_argument("layout", nargs="?", default=LAYOUT)
    parser.add_argument("image", nargs="?", default=IMAGE)
    parser.add_argument("--window", type=float, nargs=4, metavar=("X0", "Y0", "X1", "Y1"),
                        help="area to show, in um")
    parser.add_argument("--size", type=int, nargs=2, default=SIZE, metavar=("WIDTH", "HEIGHT"))
    args = parser.parse_args()
    main(args.layout, args.image, args.window, tuple(args.size))
