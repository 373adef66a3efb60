"""Writes the array's netlists of the drawn cells: Magic's extraction of each cell alone (signoff extract,
build/extracted) with the wiring that it puts on the cell's substrate node moved onto the wells that lie
under that wiring in the array.

Under the 81/53 marker Magic gives the cell a substrate node of its own (untied_substrate), and the
extraction ties it to ground. In the array that substrate is the cell's own p-well and n-well, both on
the deep n-well, so each net's capacitance to it is split between VPW and VNW:
- a rail on second metal lies over one well: over the p-well if its centre is below the well edge;
- a bit line runs the cell's height, so it takes the p-well's share of that height;
- any other net (the storage nodes) takes the p-well's share of the cell's area.
The wells' own capacitance to that node (VPW's tap and VNW's bottom) is left out, since the well
junctions are in gw_well_strip and gw_array."""

import argparse
import json
import pathlib
import re
import sys

SUBSTRATE = "untied_substrate"
WELLS = ("VPW", "VNW")
CELLS = ("gw_bitcell", "gw_replica_cell")


class ExtractionError(Exception):
    pass


def shares(dims):
    """The p-well's share of each net's substrate capacitance, by where the net's wiring runs."""
    try:
        width, height = dims["width_um"], dims["height_um"]
        pwell, nwell = dims["pwell_area_um2"], dims["nwell_area_um2"]
        pins = dims["pins"]
    except KeyError as missing:
        raise ExtractionError(f"the drawing's dimensions have no {missing}") from None
    edge = pwell / width
    found = {}
    for net, pin in pins.items():
        if net in WELLS:
            continue
        if "y_um" in pin:
            found[net.lower()] = 1.0 if pin["y_um"] < edge else 0.0
        elif "x_um" in pin:
            found[net.lower()] = edge / height
    return found, pwell / (pwell + nwell)


def place(text, name, dims):
    """The extraction of cell NAME with its substrate capacitance on VPW and VNW."""
    by_net, by_area = shares(dims)
    lines, moved, inside = [], 0, False
    for line in text.splitlines():
        fields = line.split()
        if fields[:2] and fields[0].lower() == ".subckt":
            inside = fields[1].lower() == name.lower()
        if inside and fields and fields[0][0] in "Cc" and SUBSTRATE in (fields[1], fields[2]):
            if len(fields) != 4:
                raise ExtractionError(f"{name}: capacitor line not understood: {line}")
            net = fields[2] if fields[1] == SUBSTRATE else fields[1]
            farads = float(fields[3])
            moved += 1
            if net.upper() in WELLS:
                continue
            share = by_net.get(net.lower(), by_area)
            for well, part in (("VPW", share), ("VNW", 1 - share)):
                if part > 0:
                    lines.append(f"{fields[0]}{well[1].lower()} {net} {well} {farads * part:.5g}")
            continue
        if inside and fields and fields[0][0] in "Rr" and SUBSTRATE in fields[1:3]:
            continue
        lines.append(line)
    if not moved:
        raise ExtractionError(f"{name}: the extraction has no capacitance to {SUBSTRATE}; is it Magic's?")
    if any(SUBSTRATE in line.split()[1:3] for line in lines if line.split()):
        raise ExtractionError(f"{name}: {SUBSTRATE} is still used after its capacitance was moved")
    header = [f"* {name} in the array: written by tools/cell_substrate.py from Magic's extraction; do not edit",
              f"* the {moved} capacitors to {SUBSTRATE} are split between VPW and VNW by where each net runs"]
    return "\n".join(header + lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.split("\n\n")[0])
    parser.add_argument("--dims", default="build/gds", help="folder of the drawing's CELL.dims.json")
    parser.add_argument("--extracted", default="build/extracted", help="folder of Magic's CELL.spice")
    parser.add_argument("--out", default="build/extracted/array")
    parser.add_argument("cells", nargs="*", default=list(CELLS))
    args = parser.parse_args(argv)
    out = pathlib.Path(args.out)
    out.mkdir(parents=True, exist_ok=True)
    try:
        for name in args.cells:
            dims_file = pathlib.Path(args.dims) / f"{name}.dims.json"
            source = pathlib.Path(args.extracted) / f"{name}.spice"
            for path, step in ((dims_file, "make gds draws it"), (source, "signoff extract writes it")):
                if not path.is_file():
                    raise ExtractionError(f"{path} not found: {step}")
            text = place(source.read_text(), name, json.loads(dims_file.read_text()))
            (out / f"{name}.spice").write_text(text)
            print(f"{name}: substrate capacitance placed on the wells in {out / (name + '.spice')}")
    except ExtractionError as error:
        print(f"cell_substrate: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
