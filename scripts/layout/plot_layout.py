import os
import sys

import klayout.lay as lay

LAYOUT = "build/layout/write_column.gds"
IMAGE = "doc/write_column_layout.png"
LAYER_PROPERTIES = os.path.join(os.environ.get("PDK_ROOT", ""), "sky130A/libs.tech/klayout/tech/sky130A.lyp")
SIZE = (1800, 420)


def main():
    if not os.path.exists(LAYOUT):
        sys.exit(f"{LAYOUT} is missing: run make layout first")
    view = lay.LayoutView()
    view.load_layout(LAYOUT, True)
    if os.path.exists(LAYER_PROPERTIES):
        view.load_layer_props(LAYER_PROPERTIES)
    view.max_hier()
    view.zoom_fit()
    view.save_image(IMAGE, *SIZE)


if __name__ == "__main__":
    main()
