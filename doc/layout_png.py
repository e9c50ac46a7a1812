# Layout pictures of the macro and its blocks
#
# Generated files: doc/layout_CELL.png are drawn by this script from build/layout/CELL.gds
# (make plots), with the kit's KLayout layer colours. Run it with the Python
# that carries the klayout module ($PYTHON_EXE).

import os
import sys

import klayout.lay as lay

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CELLS = {"channel": (1000, 640), "sos": (640, 480), "readout": (480, 360), "bias": (480, 360), "neuron": (480, 360)}


def draw(cell, size, colours):
    gds = os.path.join(ROOT, "build", "layout", f"{cell}.gds")
    png = os.path.join(ROOT, "doc", f"layout_{cell}.png")
    if not os.path.isfile(gds):
        print(f"layout_png: {gds} is missing (run make layout)", file=sys.stderr)
        return False

    # Load the layout with the kit's colours
    print(f"layout_png: reading {os.path.relpath(gds, ROOT)}", flush=True)
    view = lay.LayoutView()
    view.load_layout(gds, True)
    view.load_layer_props(colours)
    view.set_config("background-color", "#ffffff")
    view.max_hier()
    view.zoom_fit()

    # Write the picture
    view.save_image(png, *size)
    print(f"layout_png: wrote {os.path.relpath(png, ROOT)}", flush=True)
    return True


def main():
    # Check the inputs
    kit = os.environ.get("PDK_ROOT")
    if not kit:
        print("layout_png: PDK_ROOT is not set", file=sys.stderr)
        return 1
    colours = os.path.join(kit, "sky130A", "libs.tech", "klayout", "tech", "sky130A.lyp")
    if not os.path.isfile(colours):
        print(f"layout_png: {colours} is missing", file=sys.stderr)
        return 1

    # Draw every cell, and fail if one is missing
    drawn = [draw(cell, size, colours) for cell, size in CELLS.items()]
    return 0 if all(drawn) else 1


if __name__ == "__main__":
    sys.exit(main())
