import os
import sys
import tempfile

import klayout.db as db
import klayout.lay as lay
import matplotlib

matplotlib.use("Agg")
import matplotlib.image as image
import matplotlib.pyplot as plt

LEAVES = ["bgr_res", "bgr_mirror", "ota_in", "bgr_pnp"]
GAP_UM = 40.0
WIDTH, HEIGHT = 1200, 900


def main(layout_dir="build/layout", out="doc/core_layout.png"):
    layers = os.path.join(os.environ["PDK_ROOT"], "sky130A/libs.tech/klayout/tech/sky130A.lyp")
    view = lay.LayoutView()
    index = view.create_layout(True)
    layout = view.cellview(index).layout()
    top = layout.create_cell("core")

    # stack the leaves in a column, largest first, with room above each for its name
    y = 0.0
    places = []
    for name in LEAVES:
        leaf = db.Layout()
        leaf.read(os.path.join(layout_dir, name + ".gds"))
        cell = layout.create_cell(name)
        cell.copy_tree(leaf.cell(name))
        box = cell.dbbox()
        shift = db.DCplxTrans(1.0, 0, False, -box.left, y - box.bottom)
        top.insert(db.DCellInstArray(cell.cell_index(), shift))
        places.append((name, y + box.height(), box.width(), box.height()))
        y += box.height() + GAP_UM

    view.select_cell(top.cell_index(), index)
    view.load_layer_props(layers)
    view.max_hier()
    view.resize(WIDTH, HEIGHT)
    view.zoom_fit()
    visible = view.box()

    # the view's picture, named leaf by leaf at the top left of each
    with tempfile.TemporaryDirectory() as folder:
        raw = os.path.join(folder, "core.png")
        view.save_image(raw, WIDTH, HEIGHT)
        picture = image.imread(raw)
    figure = plt.figure(figsize=(WIDTH / 100, HEIGHT / 100), dpi=100)
    axes = figure.add_axes([0, 0, 1, 1])
    axes.imshow(picture)
    axes.set_axis_off()
    for name, leaf_top, width, height in places:
        column = (0.0 - visible.left) / visible.width() * WIDTH
        row = (visible.top - leaf_top - 3.0) / visible.height() * HEIGHT
        axes.text(column, row, f"{name}  {width:.0f} x {height:.0f} um", color="white", fontsize=11,
                  va="bottom", ha="left", backgroundcolor="black")
    figure.savefig(out, dpi=100)
    plt.close(figure)
    print(f"wrote {out}")


if __name__ == "__main__":
    main(*sys.argv[1:])
