"""Draws doc/layout.png, the core's three drawn leaves side by side, from build/layout/LEAF.gds.

Run by `make layout-png` after `make layout`, with the kit's KLayout Python ($PYTHON_EXE).
"""
import os
import sys

import klayout.db as db
import klayout.lay as lay

LEAVES = ["ref", "startup", "ea"]
GAP_UM = 10.0


def main(build, out):
    layout = db.Layout()
    for leaf in LEAVES:
        path = os.path.join(build, leaf + ".gds")
        if not os.path.exists(path):
            sys.exit(f"layout_png: {path} is missing; run make layout first")
        layout.read(path)
    core = layout.create_cell("core")
    x = 0
    for leaf in LEAVES:
        cell = layout.cell(leaf)
        box = cell.bbox()
        # place each leaf's lower-left corner on the baseline, left to right
        shift = db.Trans(x - box.left, -box.bottom)
        core.insert(db.CellInstArray(cell.cell_index(), shift))
        x += box.width() + int(GAP_UM / layout.dbu)
    tmp = os.path.join(build, "core_view.gds")
    layout.write(tmp)

    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.load_layout(tmp, True)
    kit = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp")
    view.load_layer_props(kit)
    view.cellview(0).set_cell_name("core")
    view.max_hier()
    view.zoom_fit()
    bbox = core.bbox()
    width = 1600
    height = max(200, int(width * bbox.height() / bbox.width()) + 40)
    view.save_image(out, width, height)


if __name__ == "__main__":
    main(sys.argv[1] if len(sys.argv) > 1 else "build/layout",
         sys.argv[2] if len(sys.argv) > 2 else "doc/layout.png")
