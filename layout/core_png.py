# ----------------------------------------------------------------------------
# core_png.py   Picture of the drawn core cells for the datasheet
# ----------------------------------------------------------------------------
"""Render build/gds/{rf_gm,lo_quad,if_amp}.gds side by side into one PNG,
with the kit's layer colours. Usage: core_png.py GDS_FOLDER OUT.png"""

import os
import sys

import klayout.db as db
import klayout.lay as lay

CELLS = ("rf_gm", "lo_quad", "if_amp")
GAP_UM = 10.0


def main(folder, out):
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("core")
    x = 0.0
    for name in CELLS:
        path = os.path.join(folder, f"{name}.gds")
        if not os.path.exists(path):
            print(f"core_png: {path} missing; run make layout", file=sys.stderr)
            return 1
        source = db.Layout()
        source.read(path)
        cell = source.cell(name)
        if cell is None:
            print(f"core_png: no cell {name} in {path}", file=sys.stderr)
            return 1
        target = layout.create_cell(name)
        target.copy_tree(cell)
        box = target.dbbox()
        top.insert(db.DCellInstArray(target.cell_index(),
                                     db.DTrans(x - box.left, -box.bottom)))
        x += box.width() + GAP_UM

    view = lay.LayoutView()
    index = view.load_layout_from_layout(layout) if hasattr(view, "load_layout_from_layout") else None
    if index is None:
        scratch = out + ".gds"
        layout.write(scratch)
        index = view.load_layout(scratch, True)
        os.remove(scratch)
    properties = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.tech", "klayout",
                              "tech", "sg13g2.lyp")
    view.load_layer_props(properties)
    view.set_config("text-visible", "false")
    view.set_config("grid-visible", "false")
    view.max_hier()
    view.zoom_fit()
    view.save_image(out, 1200, 420)
    return 0


if __name__ == "__main__":
    if len(sys.argv) != 3:
        print(__doc__, file=sys.stderr)
        sys.exit(2)
    sys.exit(main(sys.argv[1], sys.argv[2]))
