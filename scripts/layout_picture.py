# ---------------------------------------------------------------------------
# layout_picture.py  small PNG of the drawn core from its GDS
# ---------------------------------------------------------------------------
"""Draw build/layout/larlna_core.gds into a PNG with the kit's layer colours.

Run with $PYTHON_EXE, which has the klayout module (make picture):
    layout_picture.py IN.gds OUT.png
"""

import os
import sys

import klayout.lay as lay

LAYER_PROPERTIES = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"),
                                "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp")
WIDTH_PIXELS = 480


def main(argv):
    if len(argv) != 3:
        print("usage: layout_picture.py IN.gds OUT.png", file=sys.stderr)
        return 2

    view = lay.LayoutView()
    index = view.load_layout(argv[1], True)
    layout = view.cellview(index).layout()
    box = layout.top_cell().dbbox()
    if os.path.exists(LAYER_PROPERTIES):
        view.load_layer_props(LAYER_PROPERTIES)
    view.max_hier()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true")
    view.zoom_box(box.enlarged(0.02 * box.width(), 0.02 * box.height()))

    height = max(1, round(WIDTH_PIXELS * box.height() / box.width()))
    view.save_image(argv[2], WIDTH_PIXELS, height)
    print(f"layout_picture: {box.width():.1f} x {box.height():.1f} um")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
