import os
import sys

import klayout.lay as lay

LAYOUT = "build/layout/write_column.gds"
IMAGE = "doc/write_column_layout.png"
LAYER_PROPERTIES = os.path.join(os.environ.get("PDK_ROOT", ""), "sky130A/libs.tech/klayout/tech/sky130A.lyp")
SIZE = (960, 640)


def main(layout=LAYOUT, image=IMAGE):
    if not os.path.exists(layout):
        sys.exit(f"{layout} is missing: run make layout first")
    view = lay.LayoutView()
    view.load_layout(layout, True)
    if os.path.exists(LAYER_PROPERTIES):
        view.load_layer_props(LAYER_PROPERTIES)
    view.set_config("text-visible", "false")
    view.max_hier()
    view.zoom_fit()
    view.save_image(image, *SIZE)


if __name__ == "__main__":
    main(*sys.argv[1:3])
