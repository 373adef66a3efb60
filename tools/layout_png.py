import os
import sys

import klayout.db as db
import klayout.lay as lay

BLOCKS = ["gw_injector", "gw_porhold", "gw_wellbias", "gw_bbics"]


def main(folder, out):
    layout = db.Layout()
    for name in BLOCKS:
        layout.read(os.path.join(folder, f"{name}.gds"))
    top = layout.create_cell("sensor_blocks")

    # blocks side by side, bottoms aligned
    x = 0
    for name in BLOCKS:
        cell = layout.cell(name)
        box = cell.bbox()
        top.insert(db.CellInstArray(cell.cell_index(), db.Trans(x - box.left, -box.bottom)))
        x += box.width() + int(10 / layout.dbu)

    view = lay.LayoutView()
    index = view.create_layout(True)
    view.cellview(index).layout().assign(layout)
    view.cellview(index).cell = view.cellview(index).layout().cell("sensor_blocks")
    view.load_layer_props(os.path.join(os.environ["PDK_ROOT"], "sky130A/libs.tech/klayout/tech/sky130A.lyp"))
    view.max_hier()
    view.set_config("background-color", "#ffffff")
    view.set_config("text-visible", "false")
    view.zoom_fit()
    view.save_image(out, 1600, 500)


if __name__ == "__main__":
    main(sys.argv[1], sys.argv[2])
