"""Draw a drawn cell's GDS to a small PNG with the kit's layer colours.

usage: png.py LAYOUT.gds OUTPUT.png
"""

import os
import sys

import klayout.db as db
import klayout.lay as lay

WIDTH = 640
HEIGHT = 400
LAYER_PROPERTIES = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp")


def draw(layout_path, image_path):
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.load_layout(layout_path)
    if not os.path.exists(LAYER_PROPERTIES):
        raise SystemExit(f"png.py: no layer properties at {LAYER_PROPERTIES}")
    view.load_layer_props(LAYER_PROPERTIES)
    view.max_hier()
    view.zoom_fit()
    view.save_image(image_path, WIDTH, HEIGHT)


if __name__ == "__main__":
    if len(sys.argv) != 3:
        raise SystemExit(__doc__.strip().splitlines()[-1])
    draw(*sys.argv[1:])
