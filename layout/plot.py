# generates doc/core.png, a plot of the drawn cells, and doc/top.png, the drawn analog top, from build/gds
import os
import sys

import klayout.db as db
import klayout.lay as lay

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
GDS = os.path.join(ROOT, "build", "gds")
LAYER_PROPERTIES = os.path.join(os.environ["PDK_ROOT"], "sky130A", "libs.tech", "klayout", "tech", "sky130A.lyp")
CELLS = ["rawl_comparator", "rawl_ladder", "rawl_sense", "rawl_preplica", "rawl_nreplica"]

# drawn layers worth seeing at this scale; markers and implants would hide the devices
SHOWN = {(64, 20), (65, 20), (65, 44), (66, 20), (66, 13), (67, 20), (68, 20), (69, 20), (70, 20)}


def main(target=os.path.join(ROOT, "doc", "core.png"), width=1200):
    # the cells side by side in one layout
    combined = db.Layout()
    combined.dbu = 0.001
    top = combined.create_cell("core")
    x = 0
    for name in CELLS:
        path = os.path.join(GDS, f"{name}.gds")
        if not os.path.exists(path):
            sys.exit(f"plot: {path} is missing; run make layout first")
        source = db.Layout()
        source.read(path)
        cell = combined.create_cell(name)
        cell.copy_tree(source.top_cell())
        box = cell.bbox()
        top.insert(db.CellInstArray(cell.cell_index(), db.Trans(x - box.left, -box.bottom)))
        x += box.width() + 5000

    draw(combined, "core", SHOWN, target, width)


def analog_top(target=os.path.join(ROOT, "doc", "top.png"), width=900):
    """the whole macro, with the upper metals that carry its routes and straps"""
    path = os.path.join(GDS, "rawl_analog.gds")
    if not os.path.exists(path):
        sys.exit(f"plot: {path} is missing; run make layout first")
    layout = db.Layout()
    layout.read(path)
    draw(layout, "rawl_analog", SHOWN | {(71, 20), (71, 13)}, target, width)


def draw(layout, name, shown, target, width):
    """one cell of a layout, with only the shown layers, to a PNG of the given width"""
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    index = view.create_layout(True)
    view.cellview(index).layout().assign(layout)
    view.cellview(index).cell_name = name
    view.load_layer_props(LAYER_PROPERTIES)
    for properties in view.each_layer():
        properties.visible = (properties.source_layer, properties.source_datatype) in shown
    view.max_hier()
    box = layout.cell(name).dbbox().enlarged(1.0, 1.0)
    height = int(width * box.height() / box.width())
    view.save_image_with_options(target, width, height, 0, 0, 0, box, False)


if __name__ == "__main__":
    main()
    analog_top()
