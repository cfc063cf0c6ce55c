import os
import sys

import klayout.db as db
import klayout.lay as lay

LEAVES = ["bgr_res", "bgr_mirror", "ota_in", "bgr_pnp"]
GAP_UM = 20.0


def main(layout_dir="build/layout", out="doc/core_layout.png"):
    layers = os.path.join(os.environ["PDK_ROOT"], "sky130A/libs.tech/klayout/tech/sky130A.lyp")
    view = lay.LayoutView()
    index = view.create_layout(True)
    layout = view.cellview(index).layout()
    top = layout.create_cell("core")

    # stack the leaves in a column, largest first
    y = 0.0
    for name in LEAVES:
        leaf = db.Layout()
        leaf.read(os.path.join(layout_dir, name + ".gds"))
        cell = layout.create_cell(name)
        cell.copy_tree(leaf.cell(name))
        box = cell.dbbox()
        shift = db.DCplxTrans(1.0, 0, False, -box.left, y - box.bottom)
        top.insert(db.DCellInstArray(cell.cell_index(), shift))
        y += box.height() + GAP_UM

    view.select_cell(top.cell_index(), index)
    view.load_layer_props(layers)
    view.max_hier()
    view.zoom_fit()
    view.save_image(out, 1200, 900)
    print(f"wrote {out}")


if __name__ == "__main__":
    main(*sys.argv[1:])
