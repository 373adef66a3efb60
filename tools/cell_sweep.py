"""Bitcell sizing sweep: p-well upset current, the cell's share of C_pw, write trip and read SNM
of every sizing in a grid, at the five corners, from one ngspice run a corner."""

import argparse
import csv
import itertools
import math
import pathlib
import sys
from concurrent.futures import ProcessPoolExecutor

import numpy as np

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))

from tables import TableError, library_path, read_wrdata, run_ngspice  # noqa: E402

CORNERS = {
    "tt": ("tt", 1.8, 27),
    "ss_cold": ("ss", 1.62, -40),
    "ff_hot": ("ff", 1.98, 85),
    "sf_cold": ("sf", 1.62, -40),
    "fs_hot": ("fs", 1.62, 85),
}
PULL_UP = (0.42, 0.6, 0.8, 1.0, 1.2)
PASS_GATE = (0.42, 0.55, 0.7)
PULL_DOWN = (0.84, 1.05, 1.26)

# the hit bench's read precharges the bit lines through 2 kohm
BIT_LINE_OHMS = 2e3
# every sweep has a cell of its own and a run holds one sizing: with many cells on one swept source,
# the first cell that flipped made ngspice solve the whole circuit afresh and lose every stored state
CURRENT_TOP, CURRENT_STEP = 400e-6, 0.25e-6
# 30 MHz, as the hit bench's C_pw
AC_FREQUENCY = 30e6
# drain length of an unshared junction, as in the schematic cell
DIFFUSION = 0.21

HEADER = ["corner", "pu_um", "pg_um", "pd_um", "upset_pwell_idle_ua", "upset_pwell_read_ua", "upset_nwell_idle_ua",
          "upset_nwell_read_ua", "c_pw_cell_ff", "write_trip_v", "read_snm_mv"]


def nfet(name, drain, gate, source, bulk, width, model="nfet_01v8"):
    area, perimeter = width * DIFFUSION, 2 * (width + DIFFUSION)
    return (f"X{name} {drain} {gate} {source} {bulk} sky130_fd_pr__{model} w={width} l=0.15 "
            f"ad={area:.4g} as={area:.4g} pd={perimeter:.4g} ps={perimeter:.4g}")


def pfet(name, drain, gate, source, bulk, width):
    return nfet(name, drain, gate, source, bulk, width, "pfet_01v8")


def cell(tag, sizing, bl, blb, wl, vpw="0"):
    """A 6T cell holding '1' on q{tag}."""
    pull_up, pass_gate, pull_down = sizing
    q, qb = f"q{tag}", f"qb{tag}"
    return [nfet(f"PG1{tag}", bl, wl, q, vpw, pass_gate), nfet(f"PG2{tag}", blb, wl, qb, vpw, pass_gate),
            nfet(f"PD1{tag}", q, qb, "0", vpw, pull_down), nfet(f"PD2{tag}", qb, q, "0", vpw, pull_down),
            pfet(f"PU1{tag}", q, qb, "vdd", "vdd", pull_up), pfet(f"PU2{tag}", qb, q, "vdd", "vdd", pull_up),
            f".nodeset v({q})={{vdd}} v({qb})=0"]


def deck(corner, sizing):
    process, vdd, temp = CORNERS[corner]
    pull_up, pass_gate, pull_down = sizing
    lines = [f"* grey-well bitcell sizing sweep, corner {corner}, pull-up {pull_up}, pass gate {pass_gate}, pull-down {pull_down}",
             f".lib {library_path()} {process}", f".param vdd={vdd}", f".temp {temp}", "VDD vdd 0 {vdd}"]

    # hit into the p-well from the '1' node and from the n-well into the '0' node, idle and in a read
    for mode, word in (("r", "vdd"), ("i", "0")):
        for well in "pn":
            tag = f"{well}{mode}"
            lines += ["", f"RBL{tag} bl{tag} vdd {BIT_LINE_OHMS:g}", f"RBLB{tag} blb{tag} vdd {BIT_LINE_OHMS:g}"]
            lines += cell(tag, sizing, f"bl{tag}", f"blb{tag}", word)
            lines += [f"IHIT{tag} q{tag} 0 0" if well == "p" else f"IHIT{tag} vdd qb{tag} 0"]

    # write through the bit line, the other one at vdd
    lines += ["", "VWRITE wbl 0 {vdd}"] + cell("w", sizing, "wbl", "vdd", "vdd")

    # idle cell on a well of its own, for its share of C_pw
    lines += ["", f"RCBL cbl vdd {BIT_LINE_OHMS:g}", f"RCBLB cblb vdd {BIT_LINE_OHMS:g}", "VPW vpw 0 DC 0 AC 1"]
    lines += cell("c", sizing, "cbl", "cblb", "0", "vpw")

    # read half cell: inverter from vin, its output pulled up through the pass gate to a bit line at vdd
    lines += ["", "VIN vin 0 0", pfet("HU", "h", "vin", "vdd", "vdd", pull_up), nfet("HD", "h", "vin", "0", "0", pull_down),
              nfet("HG", "vdd", "vdd", "h", "0", pass_gate)]

    lines += ["", ".control", "set wr_singlescale", "set wr_vecnames", "option numdgt=7"]
    for tag in ("pr", "pi", "nr", "ni"):
        node = f"q{tag}" if tag[0] == "p" else f"qb{tag}"
        lines += [f"dc IHIT{tag} 0 {CURRENT_TOP:g} {CURRENT_STEP:g}", f"wrdata upset_{tag}.txt v({node})"]
    lines += [f"dc VWRITE {vdd} 0 -0.002", "wrdata write.txt v(qw)", f"dc VIN 0 {vdd} 0.002", "wrdata transfer.txt v(h)",
              f"ac lin 1 {AC_FREQUENCY:g} {AC_FREQUENCY:g}", "wrdata wells.txt imag(i(vpw))", "quit", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def first_crossing(sweep, values, level, falling):
    below = values < level if falling else values > level
    hits = np.nonzero(below)[0]
    return float(sweep[hits[0]]) if hits.size else math.nan


def read_snm(vin, vout):
    """Side of the largest square in a lobe of the symmetric read butterfly.

    In coordinates turned by 45 degrees (s along the diagonal, d across it) the mirrored curve is
    the first one reflected in d, so a lobe's square has the diagonal s_A(d) - s_A(-d).
    """
    along, across = (vin + vout) / math.sqrt(2), (vin - vout) / math.sqrt(2)
    reach = min(-across.min(), across.max())
    offsets = np.linspace(-reach, 0, 2000)[:-1]
    separation = np.interp(offsets, across, along) - np.interp(-offsets, across, along)
    # the lobe runs from the metastable point (d = 0) out to the first sign change
    signs = np.sign(separation[::-1])
    changes = np.nonzero(signs != signs[0])[0]
    lobe = separation[::-1][:changes[0]] if changes.size else separation
    return float(np.max(np.abs(lobe))) / math.sqrt(2)


def sweep_sizing(corner, sizing, workdir):
    workdir = pathlib.Path(workdir)
    workdir.mkdir(parents=True, exist_ok=True)
    text = deck(corner, sizing)
    # a finished run of the same deck is read again rather than rerun
    if not ((workdir / "sweep.sp").is_file() and (workdir / "sweep.sp").read_text() == text and (workdir / "transfer.txt").is_file()):
        run_ngspice(text, workdir)
    vdd = CORNERS[corner][1]
    figures = []
    for tag in ("pi", "pr", "ni", "nr"):
        data = read_wrdata(workdir / f"upset_{tag}.txt", [])
        node = data[f"v(q{tag})" if tag[0] == "p" else f"v(qb{tag})"]
        figures.append(first_crossing(data["scale"], node, vdd / 2, tag[0] == "p") * 1e6)
    wells = read_wrdata(workdir / "wells.txt", [])
    capacitance = abs(wells["imag(i(vpw))"][0]) / (2 * math.pi * AC_FREQUENCY)
    write = read_wrdata(workdir / "write.txt", [])
    trip = first_crossing(write["scale"], write["v(qw)"], vdd / 2, True)
    transfer = read_wrdata(workdir / "transfer.txt", [])
    snm = read_snm(transfer["scale"], transfer["v(h)"])
    return [corner, *sizing, *figures, capacitance * 1e15, trip, snm * 1e3]


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", default="build/sweep", help="folder of the runs and of cell_sweep.csv")
    parser.add_argument("--corners", default=",".join(CORNERS))
    parser.add_argument("--jobs", type=int, default=1)
    for name, widths in (("pull-up", PULL_UP), ("pass-gate", PASS_GATE), ("pull-down", PULL_DOWN)):
        parser.add_argument(f"--{name}", default=",".join(f"{width:g}" for width in widths), help="comma-separated widths (um)")
    args = parser.parse_args(argv)
    corners = [corner for corner in args.corners.split(",") if corner]
    unknown = [corner for corner in corners if corner not in CORNERS]
    if unknown:
        parser.error(f"unknown corner {unknown[0]}: choose from {', '.join(CORNERS)}")
    try:
        grid = [[float(width) for width in text.split(",")] for text in (args.pull_up, args.pass_gate, args.pull_down)]
    except ValueError as error:
        parser.error(f"a width is not a number: {error}")
    if any(width < 0.42 for widths in grid for width in widths):
        parser.error("every width must be at least 0.42 um, the kit's least nfet_01v8 width in this cell")
    sizings = list(itertools.product(*grid))
    out = pathlib.Path(args.out)
    with ProcessPoolExecutor(max_workers=args.jobs) as pool:
        out.mkdir(parents=True, exist_ok=True)
        results = [pool.submit(sweep_sizing, corner, sizing, out / corner / "_".join(f"{width:g}" for width in sizing))
                   for corner in corners for sizing in sizings]
        rows = [result.result() for result in results]
    with open(out / "cell_sweep.csv", "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(HEADER)
        writer.writerows([[f"{value:.4g}" if isinstance(value, float) else value for value in row] for row in rows])
    print(f"{len(rows)} rows in {out / 'cell_sweep.csv'}")


if __name__ == "__main__":
    try:
        main()
    except TableError as error:
        print(f"Error: {error}", file=sys.stderr)
        sys.exit(1)
