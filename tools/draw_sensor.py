#!/usr/bin/env python3
import argparse
import datetime
import os
from pathlib import Path

import gdstk

# device sizes, one row per schematic device or unit (um)
SIZES = {
    # gw_injector
    "inj.mp": dict(w=1, l=0.15),
    "inj.mn": dict(w=2, l=0.15),
    "inj.unit": dict(w=0.69, l=37.5),
    "inj.p_units": 8,
    "inj.n_units": 3,
    "inj.n_chains": 3,
    # gw_porhold
    "por.divider": dict(w=0.35, l=400, segments=16),
    "por.md": dict(w=1, l=1),
    "por.ml": dict(w=0.42, l=10),
    "por.mc": dict(w=1, l=4),
    "por.ms": dict(w=1, l=0.15),
    "por.mr": dict(w=0.42, l=0.15),
    "por.c": dict(w=22, l=22),
    # gw_wellbias
    "bias.rm": dict(w=0.35, l=31),
    "bias.rm_units": 8,
    "bias.mnd": dict(w=0.5, l=2),
    "bias.mnd_units": 16,
    "bias.mns": dict(w=0.5, l=4),
    "bias.mpr": dict(w=1, l=4),
    "bias.mprn": dict(w=4, l=1),
    "bias.mnrn": dict(w=0.5, l=2),
    "bias.cd": dict(w=45, l=45),
    # gw_bbics
    "bbics.leg": dict(w=0.35, l=1.6),
    "bbics.leg_units": [21, 4, 2, 1],
    "bbics.leg0_parallel": 2,  # leg 0, half a unit
    "bbics.mn1": dict(w=2, l=0.15),
    "bbics.mp1b": dict(w=0.42, l=0.22),
    "bbics.mp1": dict(w=0.42, l=1.8),
    "bbics.mp1_units": [1, 2, 4, 8],
    "bbics.mn2": dict(w=4, l=1, fingers=8),
    "bbics.mnr": dict(w=4, l=1),  # mnr, mn2's replica, in the same unit
    "bbics.mnr_units": 96,
    "bbics.mp2": dict(w=4, l=1),
    "bbics.mph": dict(w=4.4, l=2),  # one finger, as simulated: two narrow fingers hold more (at 3.8 um, two 1.9 um ones tripped 6 mV later)
    "bbics.mnh": dict(w=0.5, l=2),
    "bbics.mna": dict(w=0.42, l=0.5),
    "bbics.mpb": dict(w=2, l=0.5),
    "bbics.mp3": dict(w=1, l=0.15),
    "bbics.mn3": dict(w=1, l=0.15),
    "bbics.mflp": dict(w=3, l=0.35),  # lvt, so the flag switches near half of vdd at -40 c
    "bbics.mfln": dict(w=0.42, l=0.5),
}

LAYERS = {
    "nwell": (64, 20), "diff": (65, 20), "tap": (65, 44), "poly": (66, 20), "licon": (66, 44),
    "polyres": (66, 13), "li": (67, 20), "mcon": (67, 44), "met1": (68, 20), "via1": (68, 44),
    "met2": (69, 20), "via2": (69, 44), "met3": (70, 20), "via3": (70, 44), "met4": (71, 20),
    "capm": (89, 44), "rpm": (86, 20), "nsdm": (93, 44), "psdm": (94, 20), "npc": (95, 20),
    "lvtn": (125, 44), "met3.label": (70, 5), "met3.pin": (70, 16),
}

CELL_LIBRARY = "sky130A/libs.ref/sky130_fd_sc_hd/gds/sky130_fd_sc_hd.gds"
ROW_HEIGHT = 2.72

# std cell pins: name -> (x, y) of the 0.17 um li1 pin square centre
CELL_PINS = {
    "inv_1": {"A": (0.445, 1.19), "Y": (0.905, 1.19)},
    "buf_1": {"A": (0.23, 1.19), "X": (1.14, 1.87)},
    "nor2_1": {"A": (1.15, 1.19), "B": (0.23, 1.19), "Y": (0.235, 2.21)},
    "or2_1": {"A": (1.15, 1.19), "B": (0.23, 1.19), "X": (2.07, 1.87)},
}
# nor2_1 has B right below Y, so B leaves on first metal to a column of its own
CELL_JOGS = {("nor2_1", "B"): 0.69}

GRID = 0.005


def snap(value):
    return round(value / GRID) * GRID


class Block:
    def __init__(self, name, library):
        self.cell = gdstk.Cell(name)
        self.library = library
        self.pins = []
        self.x = 0.0
        self.top = 0.0
        self.well_start = None
        self.well_top = 0.0
        self.caps = []

    def rect(self, layer, x0, y0, x1, y1):
        self.cell.add(gdstk.rectangle((snap(x0), snap(y0)), (snap(x1), snap(y1)), *LAYERS[layer]))
        self.top = max(self.top, y1)

    def square(self, layer, x, y, size):
        self.rect(layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)

    # a pin on li1 (mcon, first metal pad, via1) or on first metal (via1 alone)
    def pin(self, x, y, net, on="li"):
        if on == "li":
            self.square("mcon", x, y, 0.17)
            self.rect("met1", x - 0.13, y - 0.18, x + 0.13, y + 0.18)
        self.square("via1", x, y, 0.15)
        self.pins.append((snap(x), snap(y), net))

    # transistors
    def mos(self, kind, w, l, strips, gate, lvt=False, y=1.0):
        fingers = len(strips) - 1
        x0 = self.x + 1.3
        pitch = l + 0.31
        width = 0.6 + fingers * l + (fingers - 1) * 0.31
        self.rect("diff", x0, y, x0 + width, y + w)
        implant = "nsdm" if kind == "n" else "psdm"
        self.rect(implant, x0 - 0.125, y - 0.125, x0 + width + 0.125, y + w + 0.125)
        if kind == "p":
            self.well_top = max(self.well_top, y + w)
        if lvt:
            self.rect("lvtn", x0 - 0.18, y - 0.18, x0 + width + 0.18, y + w + 0.18)

        # gates joined by a poly bar below the diffusion, contacted at its left end
        gate_x = x0 - 0.4
        bar = (y - 0.55, y - 0.2)
        for finger in range(fingers):
            left = x0 + 0.3 + finger * pitch
            self.rect("poly", left, bar[0], left + l, y + w + 0.13)
        self.rect("poly", gate_x - 0.165, bar[0], x0 + 0.3 + (fingers - 1) * pitch + l, bar[1])
        gate_y = (bar[0] + bar[1]) / 2
        self.square("licon", gate_x, gate_y, 0.17)
        self.square("npc", gate_x, gate_y, 0.37)
        self.rect("li", gate_x - 0.085, gate_y - 0.165, gate_x + 0.085, gate_y + 0.165)
        self.pin(gate_x, gate_y, gate)

        # source and drain strips
        contacts = max(1, int((w - 0.25) / 0.34) + 1)
        span = 0.17 + (contacts - 1) * 0.34
        first = y + (w - span) / 2 + 0.085
        for index, net in enumerate(strips):
            sx = x0 + 0.145 + index * pitch
            for row in range(contacts):
                self.square("licon", sx, first + row * 0.34, 0.17)
            low = min(first - 0.165, y + w / 2 - 0.2)
            high = max(first + (contacts - 1) * 0.34 + 0.165, y + w / 2 + 0.2)
            self.rect("li", sx - 0.085, low, sx + 0.085, high)
            if net:
                self.pin(sx, first + (contacts - 1) * 0.34, net)

        # body tap along the bottom, against latch-up
        tap_low, tap_high = y - 1.26, y - 0.85
        self.rect("tap", x0 - 1.06, tap_low, x0 + width - 0.13, tap_high)
        self.rect("psdm" if kind == "n" else "nsdm", x0 - 1.3, tap_low - 0.125, x0 + width, tap_high + 0.125)
        tap_y = (tap_low + tap_high) / 2
        contacts = int((width + 0.93 - 0.24 - 0.17) / 0.34) + 1
        for index in range(contacts):
            self.square("licon", x0 - 0.935 + index * 0.34, tap_y, 0.17)
        self.rect("li", x0 - 1.1, tap_y - 0.085, x0 - 0.85 + (contacts - 1) * 0.34 + 0.085, tap_y + 0.085)
        self.pin(x0 - 0.935, tap_y, "VSS" if kind == "n" else "VDD")
        self.x = x0 + width

    def well(self):
        self.x += 0.6
        self.well_start = self.x
        self.well_top = 0.0

    def end_well(self):
        self.rect("nwell", self.well_start, -0.5, self.x + 0.4, self.well_top + 0.45)
        self.x += 0.6

    # poly resistors: a row of bars, joined into chains by li1 bridges at their heads;
    # chains list (units, nets at the nodes, numbered from the start of the chain), or
    # (units, [net, net], "parallel") for bars in parallel
    def resistors(self, w, l, chains, dummies=1, y=0.0):
        pitch = 1.0 if w < 0.5 else 1.4
        x0 = self.x + 1.2

        def bar(index):
            xc = x0 + index * pitch
            self.rect("poly", xc - w / 2, y, xc + w / 2, y + l + 4.16)
            self.rect("polyres", xc - w / 2, y + 2.08, xc + w / 2, y + 2.08 + l)
            for low in (y + 0.08, y + l + 2.08):
                self.rect("licon", xc - 0.095, low, xc + 0.095, low + 2.0)
            self.rect("li", xc - w / 2, y, xc + w / 2, y + 2.16)
            self.rect("li", xc - w / 2, y + l + 2.0, xc + w / 2, y + l + 4.16)
            return xc

        index = 0
        for side in range(dummies):
            xc = bar(index)
            self.pin(xc, y + l + 3.1, "VSS")
            outer = xc - pitch / 2
            self.rect("li", outer - 0.085, y + 0.7, xc, y + 1.4)
            self.pin(outer, y + 1.05, "VSS")
            index += 1
        for chain in chains:
            units, nets = chain[:2]
            if len(chain) > 2 and chain[2] == "parallel":
                # bars side by side, joined at both heads: nets[0] at the first bar's foot, nets[1]
                # at the last bar's head
                for unit in range(units):
                    xc = bar(index)
                    if unit + 1 < units:
                        for level in (y + l + 2.7, y + 0.7):
                            self.rect("li", xc, level, xc + pitch, level + 0.7)
                    if unit == 0:
                        self.pin(xc, y + 1.05, nets[0])
                    if unit + 1 == units:
                        self.pin(xc, y + l + 3.1, nets[1])
                    index += 1
                continue
            for unit in range(units):
                xc = bar(index)
                top = unit % 2 == 0
                if unit + 1 < units:
                    level = y + l + 2.7 if top else y + 0.7
                    self.rect("li", xc, level, xc + pitch, level + 0.7)
                start, end = (y + 1.05, y + l + 3.1) if top else (y + l + 3.1, y + 1.05)
                if unit == 0 and nets.get(0):
                    self.pin(xc, start, nets[0])
                if nets.get(unit + 1):
                    self.pin(xc, end, nets[unit + 1])
                index += 1
        for side in range(dummies):
            xc = bar(index)
            self.pin(xc, y + l + 3.1, "VSS")
            outer = xc + pitch / 2
            self.rect("li", xc, y + 0.7, outer + 0.085, y + 1.4)
            self.pin(outer, y + 1.05, "VSS")
            index += 1
        last = x0 + (index - 1) * pitch
        self.rect("rpm", x0 - w / 2 - 0.46, y - 0.2, last + w / 2 + 0.46, y + l + 4.36)
        self.rect("psdm", x0 - w / 2 - 0.11, y - 0.11, last + w / 2 + 0.11, y + l + 4.27)
        self.rect("npc", x0 - w / 2 - 0.095, y - 0.095, last + w / 2 + 0.095, y + l + 4.255)
        self.x = last + w / 2 + 0.46 + 0.6

    # kit cells between two taps, VSS riser on the left tap and VDD riser on the right one
    def cells(self, entries, y=1.0):
        x = self.x + 1.5
        tap = self.library["sky130_fd_sc_hd__tapvpwrvgnd_1"]
        self.cell.add(gdstk.Reference(tap, (snap(x), snap(y))))
        self.pin(x + 0.23, y, "VSS", on="met1")
        x += 0.46
        for name, nets in entries:
            kit = self.library[f"sky130_fd_sc_hd__{name}"]
            self.cell.add(gdstk.Reference(kit, (snap(x), snap(y))))
            for port, net in nets.items():
                px, py = CELL_PINS[name][port]
                jog = CELL_JOGS.get((name, port))
                column = px if jog is None else jog
                self.square("mcon", x + px, y + py, 0.17)
                self.rect("met1", x + px - 0.16, y + py - 0.13, x + column + 0.16, y + py + 0.13)
                self.pin(x + column, y + py, net, on="met1")
            x += kit.bounding_box()[1][0] - 0.19
        self.cell.add(gdstk.Reference(tap, (snap(x), snap(y))))
        self.pin(x + 0.23, y + ROW_HEIGHT, "VDD", on="met1")
        self.top = max(self.top, y + ROW_HEIGHT + 0.24)
        self.x = x + 0.46 + 1.5

    def mim(self, w, l, net):
        self.caps.append((w, l, net))

    # every pin rises on second metal to its net's third-metal track above the devices; a track
    # spans only its own pins, the nets in first get the lowest tracks, and a net in spaced has an
    # empty track above it
    def route(self, ports, first=(), spaced=()):
        risers = sorted(self.pins)
        for a in range(len(risers)):
            for b in range(a + 1, len(risers)):
                if risers[b][0] - risers[a][0] >= 0.42:
                    break
                assert risers[a][2] == risers[b][2] and risers[a][0] == risers[b][0], (risers[a], risers[b])
        spans = {}
        for x, _, net in risers:
            low, high = spans.get(net, (x, x))
            spans[net] = (min(low, x), max(high, x))
        left = min(low for low, _ in spans.values()) - 0.6

        # capacitor plates start right of their top-plate strap
        straps = []
        cx = left + 2.0
        for w, l, net in self.caps:
            straps.append((cx, w, l, net))
            low, high = spans.get(net, (cx - 1.0, cx - 1.0))
            spans[net] = (min(low, cx - 1.0), max(high, cx - 1.0))
            cx += w + 3.0

        nets = sorted(spans, key=lambda net: (net == "VSS", net not in first, net))
        base = self.top + 1.0
        tracks, index = {}, 0
        for net in nets:
            tracks[net] = base + index * 0.75
            index += 2 if net in spaced else 1
        for net, ty in tracks.items():
            low, high = spans[net]
            self.rect("met3", low - 0.3, ty - 0.17, max(high + 0.3, low + 0.7), ty + 0.17)
        seen = set()
        for x, y, net in risers:
            self.rect("met2", x - 0.14, y - 0.16, x + 0.14, tracks[net] + 0.185)
            if (x, net) not in seen:
                self.square("via2", x, tracks[net], 0.2)
                seen.add((x, net))
        for net in ports:
            ty = tracks[net]
            low = spans[net][0] - 0.3
            self.rect("met3.pin", low, ty - 0.17, low + 1.0, ty + 0.17)
            self.cell.add(gdstk.Label(net, (snap(low + 0.5), snap(ty)), layer=70, texttype=5))

        # capacitors above the tracks, bottom plate on the VSS track, top plate down to its net
        ground_top = tracks["VSS"] + 0.17
        for cx, w, l, net in straps:
            y0 = ground_top + 1.0
            self.rect("met3", cx - 0.2, ground_top - 0.1, cx + w + 0.2, y0 + l + 0.2)
            self.rect("capm", cx, y0, cx + w, y0 + l)
            self.rect("met4", cx + 0.195, y0 + 0.195, cx + w - 0.195, y0 + l - 0.195)
            count = int((w - 0.8 - 0.2) / 0.4) + 1
            rows = int((l - 0.8 - 0.2) / 0.4) + 1
            for i in range(count):
                for j in range(rows):
                    self.square("via3", cx + 0.5 + i * 0.4, y0 + 0.5 + j * 0.4, 0.2)
            strap = cx - 1.0
            self.rect("met4", strap - 0.2, tracks[net] - 0.2, cx + 1.0, y0 + 1.0)
            self.square("via3", strap, tracks[net], 0.2)


def injector(block):
    size = SIZES
    block.cells([("inv_1", {"A": "INJ_P", "Y": "INJPB"})])
    block.well()
    block.mos("p", size["inj.mp"]["w"], size["inj.mp"]["l"], ["PL", "VDD"], "INJPB")
    block.end_well()
    unit = size["inj.unit"]
    p_units, n_units = size["inj.p_units"], size["inj.n_units"]
    block.resistors(unit["w"], unit["l"], [(p_units, {0: "PL", p_units: "PWTAP"})]
                    + [(n_units, {0: "NWTAP", n_units: "NL"})] * size["inj.n_chains"])
    block.mos("n", size["inj.mn"]["w"], size["inj.mn"]["l"], ["NL", "VSS"], "INJ_N")
    block.route(["NWTAP", "PWTAP", "INJ_P", "INJ_N", "VDD", "VSS"])


def alternate(count, first, second):
    return [first if index % 2 == 0 else second for index in range(count + 1)]


def porhold(block):
    size = SIZES
    divider = size["por.divider"]
    segments = divider["segments"]
    block.resistors(divider["w"], divider["l"] / segments, [
        (2 * segments, {0: "VDD", segments: "SENSE", 2 * segments: "VSS"}),
    ])
    block.mos("n", size["por.md"]["w"], size["por.md"]["l"], ["DETB", "VSS"], "SENSE")
    block.mos("n", size["por.mr"]["w"], size["por.mr"]["l"], ["DLY", "VSS"], "DETB", lvt=True)
    block.well()
    block.mos("p", size["por.ml"]["w"], size["por.ml"]["l"], ["DETB", None, "VDD"], "VSS", lvt=True)
    block.mos("p", size["por.mc"]["w"], size["por.mc"]["l"], ["DLY", None, "HC2"], "HOLDP", lvt=True)
    block.mos("p", size["por.ms"]["w"], size["por.ms"]["l"], ["HC2", "VDD"], "DETB")
    block.end_well()
    block.cells([("inv_1", {"A": "DLY", "Y": "PORI"}), ("buf_1", {"A": "PORI", "X": "POR"})])
    block.mim(size["por.c"]["w"], size["por.c"]["l"], "DLY")
    block.route(["VDD", "VSS", "HOLDP", "POR"])


def wellbias(block):
    size = SIZES
    rm = size["bias.rm"]
    units = size["bias.rm_units"]
    block.resistors(rm["w"], rm["l"], [(units, {0: "VDD", 2: "RM2", units: "HOLDN"})])
    mnd = size["bias.mnd"]
    block.mos("n", mnd["w"], mnd["l"], ["VSS", "VSS"], "VSS")
    block.mos("n", mnd["w"], mnd["l"], alternate(size["bias.mnd_units"], "VSS", "HOLDN"), "HOLDN")
    block.mos("n", mnd["w"], mnd["l"], ["VSS", "VSS"], "VSS")
    block.mos("n", size["bias.mns"]["w"], size["bias.mns"]["l"], ["HOLDP", "VSS"], "HOLDN")
    block.mos("n", size["bias.mnrn"]["w"], size["bias.mnrn"]["l"], ["HOLDR", "VSS"], "HOLDR")

    block.well()
    block.mos("p", size["bias.mpr"]["w"], size["bias.mpr"]["l"], ["HOLDP", "VDD", "PWREF", "VDD"], "HOLDP", lvt=True)
    block.mos("p", size["bias.mprn"]["w"], size["bias.mprn"]["l"], ["HOLDR", "VDD"], "RM2", lvt=True)
    block.end_well()
    block.mim(size["bias.cd"]["w"], size["bias.cd"]["l"], "PWREF")
    block.route(["VDD", "VSS", "PWREF", "HOLDP", "HOLDN", "HOLDR"])


def bbics(block):
    size = SIZES
    bits = range(4)

    # p-well legs: base, then legs 3 to 0, each shorted by its switch
    leg = size["bbics.leg"]
    units = size["bbics.leg_units"]
    nodes = ["PWTAP", "PL3", "PL2", "PL1", "PL0", "PWREF"]
    ends = {sum(units[:index]): node for index, node in enumerate(nodes[:5])}
    block.resistors(leg["w"], leg["l"], [(sum(units), ends), (size["bbics.leg0_parallel"], ["PL0", "PWREF"], "parallel")])
    mn1 = size["bbics.mn1"]
    block.mos("n", mn1["w"], mn1["l"], ["VSS", "VSS"], "VSS")
    for bit in reversed(bits):
        block.mos("n", mn1["w"], mn1["l"], [nodes[4 - bit], nodes[5 - bit]], f"TRIMB{bit}")
    block.mos("n", mn1["w"], mn1["l"], ["VSS", "VSS"], "VSS")

    # n-well legs, one unit device each between dummies
    block.well()
    mp1 = size["bbics.mp1"]
    block.mos("p", size["bbics.mp1b"]["w"], size["bbics.mp1b"]["l"], ["NWTAP", "VDD"], "VSS")
    block.mos("p", mp1["w"], mp1["l"], ["VDD", "VDD"], "VDD")
    for bit, count in enumerate(size["bbics.mp1_units"]):
        for unit in range(count):
            block.mos("p", mp1["w"], mp1["l"], ["NWTAP", "VDD"], f"TRIM{bit}")
    block.mos("p", mp1["w"], mp1["l"], ["VDD", "VDD"], "VDD")
    block.end_well()

    block.cells([("inv_1", {"A": f"TRIM{bit}", "Y": f"TRIMB{bit}"}) for bit in bits] + [
        ("nor2_1", {"A": "RST", "B": "POR", "Y": "RSTB"}),
        ("inv_1", {"A": "RSTB", "Y": "RSTI"}),
        ("or2_1", {"A": "FLAG", "B": "ALARM_IN", "X": "ALARM"}),
    ])

    # latch, n side and n-well triggers: OUTB only, ahead of the trigger row
    block.mos("n", size["bbics.mnh"]["w"], size["bbics.mnh"]["l"], alternate(4, "VSS", "OUTB"), "HOLDR")
    block.mos("n", size["bbics.mnh"]["w"], size["bbics.mnh"]["l"], ["OUTB", "VSS"], "HOLDN")
    block.mos("n", size["bbics.mn3"]["w"], size["bbics.mn3"]["l"], ["OUTB", "VSS"], "RSTI")
    block.well()
    block.mos("p", size["bbics.mp2"]["w"], size["bbics.mp2"]["l"], alternate(4, "VDD", "OUTB"), "NWTAP", lvt=True)
    block.end_well()

    # mn2 and its replica mnr in one row, common centroid: a dummy, half of mnr, half of mn2, the
    # devices on OUTA, the other half of mn2, the other half of mnr, a dummy. OUTA spans only its
    # own devices and mn2: 15.0 fF of wire, against 17.5 fF on a 47 um track past the n-side holds before
    mn2, mnr = size["bbics.mn2"], size["bbics.mnr"]
    half_mnr = size["bbics.mnr_units"] // 2
    block.mos("n", mnr["w"], mnr["l"], ["VSS", "VSS"], "VSS", lvt=True)
    block.mos("n", mnr["w"], mnr["l"], alternate(half_mnr, "VSS", "PWREF"), "PWREF", lvt=True)
    block.mos("n", mn2["w"], mn2["l"], alternate(mn2["fingers"] // 2, "VSS", "OUTA"), "PWTAP", lvt=True)
    block.mos("n", size["bbics.mna"]["w"], size["bbics.mna"]["l"], ["OUTA", "VSS"], "OUTB", lvt=True)
    block.mos("n", size["bbics.mfln"]["w"], size["bbics.mfln"]["l"], ["FLAG", "VSS"], "OUTA")
    block.well()
    block.mos("p", size["bbics.mflp"]["w"], size["bbics.mflp"]["l"], ["FLAG", "VDD"], "OUTA", lvt=True)
    block.mos("p", size["bbics.mp3"]["w"], size["bbics.mp3"]["l"], ["OUTA", "VDD"], "RSTB")
    block.mos("p", size["bbics.mph"]["w"], size["bbics.mph"]["l"], ["OUTA", "VDD"], "HOLDP", lvt=True)
    block.mos("p", size["bbics.mpb"]["w"], size["bbics.mpb"]["l"], ["OUTB", "VDD"], "OUTA", lvt=True)
    block.end_well()
    block.mos("n", mn2["w"], mn2["l"], alternate(mn2["fingers"] // 2, "VSS", "OUTA"), "PWTAP", lvt=True)
    block.mos("n", mnr["w"], mnr["l"], alternate(half_mnr, "VSS", "PWREF"), "PWREF", lvt=True)
    block.mos("n", mnr["w"], mnr["l"], ["VSS", "VSS"], "VSS", lvt=True)
    block.route(["NWTAP", "PWTAP", "PWREF", "HOLDP", "HOLDN", "HOLDR"] + [f"TRIM{bit}" for bit in bits]
                + ["RST", "POR", "ALARM_IN", "FLAG", "ALARM", "VDD", "VSS"], first=["OUTA", "OUTB"],
                spaced=["OUTA", "OUTB"])


BLOCKS = {"gw_injector": injector, "gw_porhold": porhold, "gw_wellbias": wellbias, "gw_bbics": bbics}


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--out", default="build/gds")
    parser.add_argument("blocks", nargs="*", default=list(BLOCKS))
    args = parser.parse_args()
    kit = gdstk.read_gds(Path(os.environ["PDK_ROOT"]) / CELL_LIBRARY)
    out = Path(args.out)
    out.mkdir(parents=True, exist_ok=True)
    for name in args.blocks:
        kit_cells = {cell.name: cell for cell in kit.cells}
        block = Block(name, kit_cells)
        BLOCKS[name](block)
        library = gdstk.Library(unit=1e-6, precision=5e-9)
        library.add(block.cell, *block.cell.dependencies(True))
        # a fixed date keeps the files equal from one run to the next
        library.write_gds(out / f"{name}.gds", timestamp=datetime.datetime(2026, 1, 1))
        (x0, y0), (x1, y1) = block.cell.bounding_box()
        print(f"{name}: {x1 - x0:.2f} x {y1 - y0:.2f} um")


if __name__ == "__main__":
    main()
