import argparse
import os

import klayout.db as db
import klayout.lay as lay

BLOCKS = ["gw_injector", "gw_porhold", "gw_wellbias", "gw_bbics"]


def layer_pair(text):
    layer, datatype = text.split("/")
    return int(layer), int(datatype)


def main(folder, out, cells=BLOCKS, gap_um=10, size=(1600, 500), hidden=()):
    layout = db.Layout()
    for name in cells:
        layout.read(os.path.join(folder, f"{name}.gds"))
    top = layout.create_cell("picture")

    # cells side by side, bottoms aligned
    x = 0
    for name in cells:
        cell = layout.cell(name)
        box = cell.bbox()
        top.insert(db.CellInstArray(cell.cell_index(), db.Trans(x - box.left, -box.bottom)))
        x += box.width() + int(gap_um / layout.dbu)

    view = lay.LayoutView()
    index = view.create_layout(True)
    view.cellview(index).layout().assign(layout)
    view.cellview(index).cell = view.cellview(index).layout().cell("picture")
    view.load_layer_props(os.path.join(os.environ["PDK_ROOT"], "sky130A/libs.tech/klayout/tech/sky130A.lyp"))
    view.max_hier()

    # markers that cover a whole cell hide what is drawn under them
    layer = view.begin_layers()
    while not layer.at_end():
        properties = layer.current()
        if (properties.source_layer, properties.source_datatype) in set(hidden):
            properties.visible = False
            view.set_layer_properties(layer, properties)
        layer.next()
    view.set_config("background-color", "#ffffff")
    view.set_config("text-visible", "false")
    view.zoom_fit()
    view.save_image(out, *size)


if __name__ == "__main__":
    parser = argparse.ArgumentParser(description="PNG of drawn cells side by side")
    parser.add_argument("folder")
    parser.add_argument("out")
    parser.add_argument("cells", nargs="*", default=BLOCKS)
    parser.add_argument("--gap", type=float, default=10, help="um between cells")
    parser.add_argument("--size", default="1600x500", help="pixels, WIDTHxHEIGHT")
    parser.add_argument("--hide", type=layer_pair, action="append", default=[], help="a layer/datatype to leave out")
    args = parser.parse_args()
    main(args.folder, args.out, args.cells, args.gap, tuple(int(n) for n in args.size.split("x")), args.hide)
