"""Renders each drawn block's GDS to a small PNG for the datasheet.

Run by make plots through $PYTHON_EXE, which has the klayout module:
    python3 doc/plots/layout.py build/layout doc/plots
"""
import os
import sys

import klayout.db as db
import klayout.lay as lay

CELLS = ["pa_driver", "pa_stack", "pa_bias", "det_env", "test_mux"]
WIDTH = 640
HEIGHT = 520


def render(gds, png, layer_properties):
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    index = view.load_layout(gds, True)
    view.max_hier()
    view.load_layer_props(layer_properties)
    view.zoom_fit()
    view.save_image(png, WIDTH, HEIGHT)
    layout = view.cellview(index).layout()
    top = layout.top_cell()
    box = top.dbbox()
    return top.name, box.width(), box.height()


def main():
    if len(sys.argv) != 3:
        sys.exit("usage: layout.py GDS_FOLDER PNG_FOLDER")
    source, target = sys.argv[1:]
    layer_properties = os.path.join(os.environ["PDK_ROOT"], "sky130A", "libs.tech", "klayout", "tech", "sky130A.lyp")
    if not os.path.exists(layer_properties):
        sys.exit(f"no layer properties at {layer_properties}")
    for cell in CELLS:
        gds = os.path.join(source, f"{cell}.gds")
        if not os.path.exists(gds):
            sys.exit(f"no layout {gds}: run make layout")
        name, width, height = render(gds, os.path.join(target, f"layout_{cell}.png"), layer_properties)
        if name != cell:
            sys.exit(f"{gds} has top cell {name}, not {cell}")
        print(f"{cell}: {width:.1f} um by {height:.1f} um")


if __name__ == "__main__":
    main()
