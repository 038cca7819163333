"""Picture of the drawn core, written as doc/core_layout.png (make layout_png).

Usage: python3 tools/layout_png.py GDS PNG
"""

import os
import sys

import klayout.lay as lay

LAYER_PROPERTIES = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "sky130A", "libs.tech", "klayout", "tech",
                                "sky130A.lyp")


def main(argv):
    if len(argv) != 3:
        print("usage: layout_png.py GDS PNG", file=sys.stderr)
        return 2
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.load_layout(argv[1], 0)
    view.max_hier()
    view.load_layer_props(LAYER_PROPERTIES)
    view.zoom_fit()
    view.save_image(argv[2], 800, 700)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
