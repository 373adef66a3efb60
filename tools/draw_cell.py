#!/usr/bin/env python3
import argparse
import datetime
import json
import re
from pathlib import Path

LAYERS = {
    "nwell": (64, 20), "diff": (65, 20), "tap": (65, 44), "poly": (66, 20), "licon": (66, 44),
    "li": (67, 20), "mcon": (67, 44), "met1": (68, 20), "via1": (68, 44), "met2": (69, 20),
    "nsdm": (93, 44), "psdm": (94, 20), "npc": (95, 20), "substrate_cut": (81, 53),
    "boundary": (235, 4), "met1.label": (68, 5), "met1.pin": (68, 16), "met2.label": (69, 5),
    "met2.pin": (69, 16),
}

CELLS = ["gw_bitcell", "gw_replica_cell"]

GRID = 0.005

# kit rules the placement rests on (um)
CONTACT = 0.17
CONTACT_PITCH = 0.34
CONTACT_TO_GATE = 0.055
CONTACT_ENCLOSURE = 0.04
DIFF_ENCLOSURE = 0.06
TAP_ENCLOSURE = 0.12
LI_ENCLOSURE = 0.08
POLY_ENCLOSURE = (0.05, 0.08)
POLY_CONTACT_TO_DIFF = 0.19
POLY_CONTACT_TO_PDIFF = 0.235
NPC_ENCLOSURE = 0.1
ENDCAP = 0.13
SOURCE_EXTENSION = 0.25
POLY_SPACE = 0.21
POLY_TO_DIFF = 0.075
LI_SPACE = 0.17
DIFF_SPACE = 0.27
IMPLANT_ENCLOSURE = 0.125
WELL_TO_NDIFF = 0.34
WELL_ENCLOSURE = 0.18
MCON_ENCLOSURE = 0.03
MCON_END_ENCLOSURE = 0.06
MET1_SPACE = 0.14
MET2_SPACE = 0.14
VIA_PAD = (0.32, 0.27)
RAIL_HEIGHT = 0.26
BIT_LINE_WIDTH = 0.23
NODE_LINE_WIDTH = CONTACT + 2 * MCON_ENCLOSURE

# diffusion sits half a diffusion space from the side edges, which a mirrored neighbour shares;
# the n-well runs past those edges to keep its enclosure of the p row in a lone cell
SIDE_MARGIN = DIFF_SPACE / 2
WELL_OVERHANG = WELL_ENCLOSURE - SIDE_MARGIN
TAP_WIDTH = CONTACT + 2 * CONTACT_ENCLOSURE
TAP_HEIGHT = CONTACT + 2 * TAP_ENCLOSURE


def snap(value):
    return round(value / GRID) * GRID


def read_devices(path):
    text = Path(path).read_text().replace("\n+", " ")
    devices = {}
    for line in text.splitlines():
        fields = line.split()
        if not fields or not fields[0].upper().startswith("X"):
            continue
        params = dict(re.findall(r"(\w+)=([\d.eE+-]+)", line))
        devices[fields[0].upper()] = dict(
            drain=fields[1], gate=fields[2], source=fields[3], body=fields[4], model=fields[5],
            w=float(params["w"]), l=float(params["l"]))
    return devices


def contacts(span, enclosure):
    count = max(1, int((span - 2 * enclosure - CONTACT) / CONTACT_PITCH + 1e-6) + 1)
    first = (span - CONTACT - (count - 1) * CONTACT_PITCH) / 2 + CONTACT / 2
    return [first + index * CONTACT_PITCH for index in range(count)]


class Cell:
    def __init__(self, name):
        # imported here: the picture runs under the klayout python, which has no gdstk
        import gdstk
        self.gdstk = gdstk
        self.cell = gdstk.Cell(name)
        self.shapes = {}

    def rect(self, layer, x0, y0, x1, y1):
        box = self.gdstk.rectangle((snap(x0), snap(y0)), (snap(x1), snap(y1)), *LAYERS[layer])
        self.cell.add(box)
        self.shapes.setdefault(layer, []).append(box)

    def square(self, layer, x, y, size):
        self.rect(layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)

    def label(self, layer, text, x0, y0, x1, y1):
        self.rect(f"{layer}.pin", x0, y0, x1, y1)
        layer_number, _ = LAYERS[layer]
        self.cell.add(self.gdstk.Label(text, (snap((x0 + x1) / 2), snap((y0 + y1) / 2)),
                                       layer=layer_number, texttype=5))

    # a contact column across a diffusion row, li strip over it
    def column(self, x, y0, height):
        ys = [y0 + offset for offset in contacts(height, DIFF_ENCLOSURE)]
        for y in ys:
            self.square("licon", x, y, CONTACT)
        half = CONTACT / 2 + LI_ENCLOSURE
        self.rect("li", x - half, ys[0] - CONTACT / 2, x + half, ys[-1] + CONTACT / 2)

    # li to a horizontal second-metal rail through first metal
    def riser(self, x, y):
        self.square("mcon", x, y, CONTACT)
        self.rect("met1", x - VIA_PAD[0] / 2, y - VIA_PAD[1] / 2, x + VIA_PAD[0] / 2, y + VIA_PAD[1] / 2)
        self.square("via1", x, y, 0.15)

    def poly_contact(self, x, y, enclosure):
        ex, ey = enclosure
        self.rect("poly", x - CONTACT / 2 - ex, y - CONTACT / 2 - ey, x + CONTACT / 2 + ex, y + CONTACT / 2 + ey)
        self.square("licon", x, y, CONTACT)


def draw(name, devices):
    cell = Cell(name)
    left_gate = devices.get("XPG1") or devices["XPG"]
    right_gate = devices.get("XPG2")
    pd, pu = devices["XPD1"], devices["XPU1"]
    pg_width = max(gate["w"] for gate in (left_gate, right_gate) if gate)
    pg_length = left_gate["l"]
    gate_length = max(pd["l"], pu["l"])
    n_width = max(pg_width, pd["w"])
    shared_width = min(pg_width, pd["w"])

    # columns, left half: bit line, pass gate, storage node, inverter gate, rails in the middle.
    # The pass gate and pull-down stand in line on one n row and share a drain one contact long.
    x_left = SIDE_MARGIN
    x_bit = x_left + CONTACT_ENCLOSURE + CONTACT / 2
    x_pass = x_bit + CONTACT / 2 + CONTACT_TO_GATE + pg_length / 2
    drain = CONTACT + 2 * CONTACT_TO_GATE
    if pg_width != pd["w"]:
        # the drain steps between the two widths, so its wider part clears the narrower gate's poly
        # end and still reaches the source extension out from the wider gate
        drain = max(drain, POLY_TO_DIFF + SOURCE_EXTENSION)
    # pass-gate pads take the long enclosure across, to sit low against the mirrored row's pads
    pass_pad = (POLY_ENCLOSURE[1], POLY_ENCLOSURE[0])
    x_gate = max(x_pass + pg_length / 2 + drain + gate_length / 2,
                 x_pass + CONTACT / 2 + pass_pad[0] + POLY_SPACE + gate_length / 2)
    x_q = x_gate - gate_length / 2 - CONTACT_TO_GATE - CONTACT / 2
    # the gate contact sits over the gate's outer half, so its pad ends at the gate's inner edge
    x_gate_contact = x_gate + gate_length / 2 - POLY_ENCLOSURE[0] - CONTACT / 2
    if pg_width + ENDCAP + POLY_SPACE > n_width + POLY_CONTACT_TO_DIFF - POLY_ENCLOSURE[1]:
        # a pass gate as wide as the n row ends beside the low pad, which moves in to clear it
        x_gate_contact = max(x_gate_contact, x_pass + pg_length / 2 + POLY_SPACE + POLY_ENCLOSURE[0] + CONTACT / 2)
    x_mid = max(x_gate + gate_length / 2 + CONTACT_TO_GATE + CONTACT / 2,
                max(x_gate + gate_length / 2, x_gate_contact + CONTACT / 2 + POLY_ENCLOSURE[0]) + POLY_SPACE / 2,
                x_q + NODE_LINE_WIDTH / 2 + MET1_SPACE + VIA_PAD[0] / 2)
    width = 2 * x_mid

    def mirror(x):
        return width - x

    # rows from the bottom edge: half p-tap, pass-gate contacts, n row, cross-coupling, p row,
    # half n-tap. Both taps are centred on the edges that the mirrored rows share, so the array
    # has one tap row per row pair.
    tap_top = TAP_HEIGHT / 2
    y_word = max(RAIL_HEIGHT + MET2_SPACE, VIA_PAD[1] + MET1_SPACE)
    y_pass_contact = POLY_SPACE / 2 + POLY_ENCLOSURE[0] + CONTACT / 2
    word_li = (CONTACT / 2 + LI_SPACE, max(CONTACT / 2 + LI_SPACE + CONTACT, y_pass_contact + CONTACT / 2))
    word_pad_top = y_word + CONTACT / 2

    def lowest(span):
        return contacts(span, DIFF_ENCLOSURE)[0] - CONTACT / 2

    n_bottom = max(y_pass_contact + CONTACT / 2 + POLY_CONTACT_TO_DIFF,
                   tap_top + DIFF_SPACE,
                   word_li[1] + LI_SPACE + LI_ENCLOSURE - lowest(shared_width),
                   word_pad_top + LI_SPACE - lowest(pd["w"]))
    n_top = n_bottom + n_width
    y_low = n_top + POLY_CONTACT_TO_DIFF + CONTACT / 2
    y_high = y_low + CONTACT + LI_SPACE
    p_bottom = y_high + CONTACT / 2 + POLY_CONTACT_TO_PDIFF
    p_top = p_bottom + pu["w"]
    well_bottom = n_top + WELL_TO_NDIFF
    ntap_half = CONTACT / 2 + CONTACT_ENCLOSURE
    height = p_top + DIFF_SPACE + ntap_half
    well_top = height + ntap_half + WELL_ENCLOSURE

    # diffusion: the pass-gate part and the pull-down part of the n row overlap on the drain
    pass_top = n_bottom + pg_width
    pull_top = n_bottom + pd["w"]
    if pd["w"] >= pg_width:
        pass_end, pull_start = x_gate - gate_length / 2, x_pass + pg_length / 2 + POLY_TO_DIFF
    else:
        pass_end, pull_start = x_gate - gate_length / 2 - POLY_TO_DIFF, x_pass + pg_length / 2
    p_left = x_q - CONTACT / 2 - CONTACT_ENCLOSURE
    cell.rect("diff", x_left, n_bottom, pass_end, pass_top)
    if right_gate:
        cell.rect("diff", mirror(pass_end), n_bottom, mirror(x_left), pass_top)
        cell.rect("diff", pull_start, n_bottom, mirror(pull_start), pull_top)
    else:
        cell.rect("diff", pull_start, n_bottom, mirror(p_left), pull_top)
    cell.rect("diff", p_left, p_bottom, mirror(p_left), p_top)
    cell.rect("tap", x_mid - TAP_WIDTH / 2, -tap_top, x_mid + TAP_WIDTH / 2, tap_top)
    cell.rect("tap", SIDE_MARGIN, height - ntap_half, mirror(SIDE_MARGIN), height + ntap_half)

    # implants and wells, run out to the edges that a neighbour shares
    cell.rect("nsdm", 0, n_bottom - IMPLANT_ENCLOSURE, width, n_top + IMPLANT_ENCLOSURE)
    tap_implant = tap_top + IMPLANT_ENCLOSURE
    cell.rect("psdm", x_mid - TAP_WIDTH / 2 - IMPLANT_ENCLOSURE, -tap_implant,
              x_mid + TAP_WIDTH / 2 + IMPLANT_ENCLOSURE, tap_implant)
    cell.rect("psdm", 0, p_bottom - IMPLANT_ENCLOSURE, width, p_top + IMPLANT_ENCLOSURE)
    cell.rect("nsdm", 0, height - ntap_half - IMPLANT_ENCLOSURE, width, height + ntap_half + IMPLANT_ENCLOSURE)
    cell.rect("nwell", -WELL_OVERHANG, well_bottom, width + WELL_OVERHANG, well_top)
    # the cut makes Magic see the p-well as a region of its own, so the NMOS bodies stay on VPW
    # and apart from VSS once the array sits beside blocks that tap the substrate to ground
    cell.rect("substrate_cut", -WELL_OVERHANG, -tap_implant, width + WELL_OVERHANG, well_top)
    cell.rect("boundary", 0, 0, width, height)

    # pass gates: each rises from its own contact below the n row
    npc_half = CONTACT / 2 + NPC_ENCLOSURE
    pass_xs = [x_pass, mirror(x_pass)] if right_gate else [x_pass]
    for x in pass_xs:
        cell.poly_contact(x, y_pass_contact, pass_pad)
        cell.rect("poly", x - pg_length / 2, y_pass_contact, x + pg_length / 2, pass_top + ENDCAP)
        # the npc runs to the edge and merges with the mirrored row's, because the gap between
        # the two would be under the npc spacing
        cell.rect("npc", x - npc_half, 0, x + npc_half, y_pass_contact + npc_half)
        cell.rect("li", x - CONTACT / 2 - LI_ENCLOSURE, y_pass_contact - CONTACT / 2,
                  x + CONTACT / 2 + LI_ENCLOSURE, word_li[1])

    # word line: li across the pass-gate contacts to the riser in the middle
    word_end = pass_xs[-1] if right_gate else x_mid
    cell.rect("li", x_pass - CONTACT / 2, word_li[0], word_end + CONTACT / 2, word_li[1])
    cell.rect("li", x_mid - CONTACT / 2, word_li[0], x_mid + CONTACT / 2, word_pad_top)

    # inverter gates through both rows, contacts in the gap: the left one high, the right one low
    for x, y in ((x_gate, y_high), (mirror(x_gate), y_low)):
        cell.rect("poly", x - pd["l"] / 2, n_bottom - ENDCAP, x + pd["l"] / 2, y)
        cell.rect("poly", x - pu["l"] / 2, y, x + pu["l"] / 2, p_top + ENDCAP)
    cell.poly_contact(x_gate_contact, y_high, POLY_ENCLOSURE)
    cell.poly_contact(mirror(x_gate_contact), y_low, POLY_ENCLOSURE)
    cell.rect("npc", x_gate_contact - npc_half, y_low - npc_half, mirror(x_gate_contact) + npc_half, y_high + npc_half)

    # storage nodes: li stubs on each row, joined on first metal because an li column would block
    # the other node's strip to its gate
    node_contacts = [n_bottom + y for y in contacts(shared_width, DIFF_ENCLOSURE)]
    p_contacts = [p_bottom + y for y in contacts(pu["w"], DIFF_ENCLOSURE)]
    for x in (x_q, mirror(x_q)):
        for y in node_contacts + p_contacts:
            cell.square("licon", x, y, CONTACT)
        cell.square("mcon", x, node_contacts[-1], CONTACT)
        cell.square("mcon", x, p_contacts[0], CONTACT)
        cell.rect("met1", x - NODE_LINE_WIDTH / 2, node_contacts[-1] - CONTACT / 2 - MCON_END_ENCLOSURE,
                  x + NODE_LINE_WIDTH / 2, p_contacts[0] + CONTACT / 2 + MCON_END_ENCLOSURE)
    reach = CONTACT / 2 + LI_ENCLOSURE
    cell.rect("li", x_q - CONTACT / 2, node_contacts[0] - reach, x_q + CONTACT / 2, y_low + CONTACT / 2)
    cell.rect("li", mirror(x_q) - CONTACT / 2, node_contacts[0] - reach, mirror(x_q) + CONTACT / 2,
              node_contacts[-1] + reach)
    cell.rect("li", x_q - CONTACT / 2, p_contacts[0] - reach, x_q + CONTACT / 2, p_contacts[-1] + reach)
    cell.column(x_mid, n_bottom, pd["w"])
    cell.column(x_mid, p_bottom, pu["w"])

    # cross-coupling: q to the right gates low in the gap, qb to the left gates high
    cell.rect("li", x_q - CONTACT / 2, y_low - CONTACT / 2, mirror(x_gate_contact) + reach, y_low + CONTACT / 2)
    if pd["gate"] == "QB":
        cell.rect("li", mirror(x_q) - CONTACT / 2, y_high - CONTACT / 2, mirror(x_q) + CONTACT / 2,
                  p_contacts[-1] + reach)
        cell.rect("li", x_gate_contact - reach, y_high - CONTACT / 2, mirror(x_q) + CONTACT / 2, y_high + CONTACT / 2)
    else:
        # replica: the left gates go up the middle to the p row's VDD contacts
        cell.rect("li", mirror(x_q) - CONTACT / 2, p_contacts[0] - reach, mirror(x_q) + CONTACT / 2,
                  p_contacts[-1] + reach)
        cell.rect("li", x_gate_contact - reach, y_high - CONTACT / 2, x_mid + CONTACT / 2, y_high + CONTACT / 2)
        cell.rect("li", x_mid - CONTACT / 2, y_high - CONTACT / 2, x_mid + CONTACT / 2, p_contacts[0])

    # tap contacts
    cell.square("licon", x_mid, 0, CONTACT)
    cell.rect("li", x_mid - reach, -CONTACT / 2, x_mid + reach, CONTACT / 2)
    ntap_xs = [SIDE_MARGIN + x for x in contacts(width - 2 * SIDE_MARGIN, TAP_ENCLOSURE)]
    for x in ntap_xs:
        cell.square("licon", x, height, CONTACT)
    cell.rect("li", ntap_xs[0] - reach, height - CONTACT / 2, ntap_xs[-1] + reach, height + CONTACT / 2)

    # bit lines on first metal, full height
    bit_lines = [("BL", x_bit)]
    if right_gate:
        bit_lines.append(("BLB", mirror(x_bit)))
    for net, x in bit_lines:
        cell.column(x, n_bottom, pg_width)
        cell.square("mcon", x, n_bottom + contacts(pg_width, DIFF_ENCLOSURE)[-1], CONTACT)
        cell.rect("met1", x - BIT_LINE_WIDTH / 2, 0, x + BIT_LINE_WIDTH / 2, height)
        cell.label("met1", net, x - BIT_LINE_WIDTH / 2, height / 2 - 0.2, x + BIT_LINE_WIDTH / 2, height / 2 + 0.2)

    # rails on second metal; VPW and VNW lie on the shared edges
    rails = {
        "VPW": 0,
        "WL": y_word,
        "VSS": (n_bottom + pull_top) / 2,
        "VDD": (p_bottom + p_top) / 2,
        "VNW": height,
    }
    for net, y in rails.items():
        cell.riser(x_mid, y)
        cell.rect("met2", 0, y - RAIL_HEIGHT / 2, width, y + RAIL_HEIGHT / 2)
        label_bottom, label_top = max(y - RAIL_HEIGHT / 2, 0), min(y + RAIL_HEIGHT / 2, height)
        cell.label("met2", net, 0.05, label_bottom, 0.45, label_top)

    # junction probes: a point inside each diffusion piece, by the net drawn there
    node_middle = n_bottom + shared_width / 2
    pull_middle = (n_bottom + pull_top) / 2
    p_middle = (p_bottom + p_top) / 2
    bit_middle = n_bottom + pg_width / 2
    probes = {
        "XPD1": {"Q": (x_q, node_middle), "VSS": (x_mid, pull_middle)},
        "XPD2": {"QB": (mirror(x_q), node_middle), "VSS": (x_mid, pull_middle)},
        "XPU1": {"Q": (x_q, p_middle), "VDD": (x_mid, p_middle)},
        "XPU2": {"QB": (mirror(x_q), p_middle), "VDD": (x_mid, p_middle)},
    }
    probes["XPG1" if right_gate else "XPG"] = {"BL": (x_bit, bit_middle), "Q": (x_q, node_middle)}
    if right_gate:
        probes["XPG2"] = {"BLB": (mirror(x_bit), bit_middle), "QB": (mirror(x_q), node_middle)}

    drawn = {
        "cell": name,
        "width_um": width,
        "height_um": height,
        "pwell_area_um2": width * well_bottom,
        "pwell_perimeter_um": 2 * (width + well_bottom),
        "nwell_area_um2": width * (height - well_bottom),
        "nwell_perimeter_um": 2 * (width + height - well_bottom),
        "well_edge_um": width,
        "bit_line_um": height,
        "bit_line_layer": "met1",
        "bit_line_width_um": BIT_LINE_WIDTH,
        "bit_lines": len(bit_lines),
        "word_line_um": width,
        "word_line_layer": "met2, strapping li to a poly contact on each pass gate",
        "word_line_width_um": RAIL_HEIGHT,
    }
    drawn = {key: round(value, 4) if isinstance(value, float) else value for key, value in drawn.items()}
    drawn["pins"] = {net: {"layer": "met1", "x_um": round(x, 4)} for net, x in bit_lines}
    drawn["pins"].update({net: {"layer": "met2", "y_um": round(y, 4)} for net, y in rails.items()})
    drawn["junctions"] = junctions(cell, devices, probes)
    return cell.cell, drawn


def junctions(cell, devices, probes):
    gdstk = cell.gdstk
    pieces = gdstk.boolean(cell.shapes["diff"], cell.shapes["poly"], "not")
    owners = {}
    found = {}
    for device, points in probes.items():
        for net, point in points.items():
            index = next(i for i, piece in enumerate(pieces) if piece.contain(point))
            found[(device, net)] = index
            owners[index] = owners.get(index, 0) + 1
    result = {}
    for device, points in probes.items():
        spec = devices[device]
        entry = {"model": spec["model"], "w_um": spec["w"], "l_um": spec["l"]}
        for side in ("drain", "source"):
            net = spec[side]
            index = found[(device, net)]
            piece = pieces[index]
            area, perimeter = piece.area(), piece.perimeter()
            shared = owners[index]
            entry[side] = {
                "net": net,
                "area_um2": round(area, 5),
                "perimeter_um": round(perimeter, 4),
                "shared_by": shared,
                "share_area_um2": round(area / shared, 5),
                "share_perimeter_um": round(perimeter / shared, 4),
            }
        result[device] = entry
    return result


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--out", default="build/gds")
    parser.add_argument("--netlists", default="netlist")
    parser.add_argument("cells", nargs="*", default=CELLS)
    args = parser.parse_args()
    import gdstk

    out = Path(args.out)
    out.mkdir(parents=True, exist_ok=True)
    for name in args.cells:
        devices = read_devices(Path(args.netlists) / f"{name}.sp")
        cell, drawn = draw(name, devices)
        library = gdstk.Library(unit=1e-6, precision=5e-9)
        library.add(cell)
        # a fixed date keeps the files equal from one run to the next
        library.write_gds(out / f"{name}.gds", timestamp=datetime.datetime(2026, 1, 1))
        (out / f"{name}.dims.json").write_text(json.dumps(drawn, indent=2) + "\n")
        print(f"{name}: {drawn['width_um']:.3f} x {drawn['height_um']:.3f} um")
        print(f"  p-well {drawn['pwell_area_um2']:.3f} um2, {drawn['pwell_perimeter_um']:.3f} um;"
              f" n-well {drawn['nwell_area_um2']:.3f} um2, {drawn['nwell_perimeter_um']:.3f} um")
        print(f"  bit line {drawn['bit_line_um']:.3f} um ({drawn['bit_line_layer']}),"
              f" word line {drawn['word_line_um']:.3f} um a cell")
        for device, entry in drawn["junctions"].items():
            sides = "  ".join(
                f"{side} {entry[side]['net']} {entry[side]['area_um2']:.4f} um2 {entry[side]['perimeter_um']:.3f} um"
                f" /{entry[side]['shared_by']}" for side in ("drain", "source"))
            print(f"  {device} w {entry['w_um']} l {entry['l_um']}: {sides}")


if __name__ == "__main__":
    main()
