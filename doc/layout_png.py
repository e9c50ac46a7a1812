# Layout picture of the drawn section
#
# Generated file: doc/layout.png is drawn by this script from build/layout/sos.gds
# (make plots), with the kit's KLayout layer colours. Run it with the Python
# that carries the klayout module ($PYTHON_EXE).

import os
import sys

import klayout.lay as lay

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
GDS = os.path.join(ROOT, "build", "layout", "sos.gds")
PNG = os.path.join(ROOT, "doc", "layout.png")
WIDTH, HEIGHT = 800, 600


def main():
    # Check the inputs
    kit = os.environ.get("PDK_ROOT")
    if not kit:
        print("layout_png: PDK_ROOT is not set", file=sys.stderr)
        return 1
    colours = os.path.join(kit, "sky130A", "libs.tech", "klayout", "tech", "sky130A.lyp")
    for path in (GDS, colours):
        if not os.path.isfile(path):
            print(f"layout_png: {path} is missing (run make layout)", file=sys.stderr)
            return 1

    # Load the layout with the kit's colours
    print(f"layout_png: reading {os.path.relpath(GDS, ROOT)}", flush=True)
    view = lay.LayoutView()
    view.load_layout(GDS, True)
    view.load_layer_props(colours)
    view.set_config("background-color", "#ffffff")
    view.max_hier()
    view.zoom_fit()

    # Write the picture
    view.save_image(PNG, WIDTH, HEIGHT)
    print(f"layout_png: wrote {os.path.relpath(PNG, ROOT)}", flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main())
