# Plot of the drawn core cells for doc/core_layout.png, made with
#   $PYTHON_EXE layout/plot.py
# after make layout (KLayout's Python module, headless).

import os
import sys

import klayout.db as db
import klayout.lay as lay

CELLS = ["pfd", "charge_pump"]
OUTPUT = "doc/core_layout.png"

# GDS layer, datatype and colour
LAYERS = {
    (64, 20): 0x9fd89f,  # nwell
    (65, 20): 0xc8a000,  # diffusion
    (66, 20): 0xe02020,  # poly
    (67, 20): 0x7070ff,  # li
    (68, 20): 0x2040c0,  # metal1
    (69, 20): 0xc040c0,  # metal2
    (70, 20): 0x20a0a0,  # metal3
    (71, 20): 0x806020,  # metal4
}


def main():
    paths = [f"build/layout/{cell}.gds" for cell in CELLS if os.path.exists(f"build/layout/{cell}.gds")]
    if not paths:
        sys.exit("no drawn cell in build/layout; run make layout first")

    # cells stacked top to bottom, 5 um apart
    layout = db.Layout()
    top = layout.create_cell("core")
    y = 0.0
    for path in paths:
        part = db.Layout()
        part.read(path)
        source = part.top_cell()
        target = layout.create_cell(source.name)
        target.copy_tree(source)
        box = target.dbbox()
        shift = db.DTrans(db.DVector(-box.left, y - box.top))
        top.insert(db.DCellInstArray(target.cell_index(), shift))
        y -= box.height() + 5.0
    layout.write("build/layout/core_plot.gds")

    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.load_layout("build/layout/core_plot.gds", True)
    view.max_hier()
    entry = view.begin_layers()
    while not entry.at_end():
        props = entry.current()
        colour = LAYERS.get((props.source_layer, props.source_datatype))
        props.visible = colour is not None
        if colour is not None:
            props.fill_color = colour
            props.frame_color = colour
            props.dither_pattern = 1 if (props.source_layer, props.source_datatype) == (64, 20) else 5
        view.set_layer_properties(entry, props)
        entry.next()
    view.zoom_fit()
    box = top.dbbox()
    width = 1600
    height = max(200, int(width * box.height() / box.width()) + 40)
    view.save_image_with_options(OUTPUT, width, height, 0, 0, 0, db.DBox(), False)
    print(f"wrote {OUTPUT}")


if __name__ == "__main__":
    main()
