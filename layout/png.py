# ============================================================================
# png.py  draws the drawn core's layouts into one PNG
# ============================================================================
# Usage: $PYTHON_EXE layout/png.py OUT.png CELL.gds ... (side by side)

import os
import sys

import klayout.db as db
import klayout.lay as lay

LAYERS = os.path.join(os.environ["PDK_ROOT"], "sky130A/libs.tech/klayout/tech/sky130A.lyp")
WIDTH, HEIGHT = 1200, 600

# Metal, capm and cut layers only, so the plates and the wiring stay legible
SHOWN = {(64, 20), (65, 20), (66, 20), (67, 20), (68, 20), (69, 20), (70, 20),
         (71, 20), (72, 20), (89, 44), (71, 44), (70, 44), (69, 44)}


def main(out, paths):
    if not paths:
        sys.exit("png.py: no layout given")
    layout = db.Layout()
    top = layout.create_cell("core")
    x = 0
    for path in paths:
        if not os.path.exists(path):
            sys.exit(f"png.py: no file {path}")
        part = db.Layout()
        part.read(path)
        name = os.path.splitext(os.path.basename(path))[0]
        if not part.has_cell(name):
            sys.exit(f"png.py: {path} has no cell {name}")
        box = part.cell(name).dbbox()
        target = layout.create_cell(name)
        target.copy_tree(part.cell(name))
        top.insert(db.DCellInstArray(target.cell_index(), db.DTrans(x - box.left, -box.bottom)))
        x += box.width() + 20

    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    index = view.show_layout(layout, False)
    view.load_layer_props(LAYERS)
    iterator = view.begin_layers()
    while not iterator.at_end():
        node = iterator.current()
        node.visible = (node.source_layer, node.source_datatype) in SHOWN
        iterator.next()
    view.active_cellview().cell = top
    view.max_hier()
    view.zoom_fit()
    view.save_image(out, WIDTH, HEIGHT)
    print(f"wrote {out} from cell view {index}")


if __name__ == "__main__":
    main(sys.argv[1], sys.argv[2:])
