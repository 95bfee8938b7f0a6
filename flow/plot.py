import argparse
import os
import sys

import klayout.db as db
import klayout.lay as lay

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
GDS = os.path.join(ROOT, "build", "flow", "orfs", "results", "sky130hd", "rawl_fsm", "base", "6_final.gds")
LAYER_PROPERTIES = os.path.join(os.environ.get("PDK_ROOT", ""), "sky130A", "libs.tech", "klayout", "tech", "sky130A.lyp")

# routing layers only; diffusion, poly, wells and implants would hide the wiring
SHOWN = {(67, 20), (68, 20), (69, 20), (70, 20), (71, 20), (72, 20)}


def main(argv):
    parser = argparse.ArgumentParser(description="Plot the routed state machine to a PNG.")
    parser.add_argument("png")
    parser.add_argument("--gds", default=GDS)
    parser.add_argument("--width", type=int, default=640)
    arguments = parser.parse_args(argv)

    for path in (arguments.gds, LAYER_PROPERTIES):
        if not os.path.exists(path):
            sys.exit(f"plot: {path} is missing")

    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    index = view.load_layout(arguments.gds, True)
    view.load_layer_props(LAYER_PROPERTIES)
    for properties in view.each_layer():
        properties.visible = (properties.source_layer, properties.source_datatype) in SHOWN
    view.max_hier()

    top = view.cellview(index).layout().top_cell()
    box = top.dbbox().enlarged(1.0, 1.0)
    height = int(arguments.width * box.height() / box.width())
    view.save_image_with_options(arguments.png, arguments.width, height, 0, 0, 0, box, False)


if __name__ == "__main__":
    main(sys.argv[1:])
