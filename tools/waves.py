"""Plots a write and a read of the pattern run with both wells, for the datasheet: python3 tools/waves.py --out doc."""

import argparse
import subprocess
import sys
import tomllib
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))

from write_memory_benches import common, inputs, ns, well_nodes  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
WORK = Path("build/waves")
FIRST, PERIOD = 40e-9, 20e-9
# address 5 sits in row 1 and column 1 of each group; it holds 0 before the write, so both cycles move the cell
CYCLES = [(5, 1, 0xF), (5, 0, 0)]
SIGNALS = ["v(clk)", "v(xmacro.wl1)", "v(xmacro.bl1)", "v(xmacro.blb1)", "v(q0)", "v(xmacro.xarray.xr1.xc1.q)"]


def deck():
    stop = FIRST + len(CYCLES) * PERIOD
    wells = well_nodes("pw") + well_nodes("nw")
    lines = ["waves: a write and a read of address 5, the pattern run's deck and options", ".include netlist/gw_macro.sp"]
    lines += common(FIRST) + inputs(CYCLES, FIRST)
    lines += [".option klu", ".option bypass=1", ".control",
              "save " + " ".join(SIGNALS + [f"v({node})" for node in wells]),
              f"tran 1n {ns(stop)} 0 0.2n",
              "wrdata waves.txt " + " ".join(SIGNALS + [f"v({node})" for node in wells]),
              ".endc", ".end"]
    return "\n".join(lines), len(SIGNALS), len(well_nodes("pw"))


def configuration():
    """The main configuration's corners and cells with this one bench, so that the run simulates
    the same netlists (the sensor blocks as extracted)."""
    main = (ROOT / "signoff" / "grey-well.toml").read_text()
    tomllib.loads(main)
    head = main.split("[[bench]]")[0]
    return head + '\n[[bench]]\nname = "waves"\ndeck = "build/waves/waves.sp"\nminutes = 20\n'


def plot(data, signals, wells, out):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    # wrdata writes a time column before every vector
    time = data[:, 0] * 1e9
    column = lambda k: data[:, 2 * k + 1]
    figure, axes = plt.subplots(4, 1, figsize=(7, 8), dpi=100, sharex=True)
    labels = ["CLK", "WL1", "BL1", "BLB1", "Q0", "cell r1 c1, Q"]
    for k in (0, 1):
        axes[0].plot(time, column(k), label=labels[k], linewidth=1)
    for k in (2, 3, 4, 5):
        axes[1].plot(time, column(k), label=labels[k], linewidth=1)
    for axis in axes[:2]:
        axis.set_ylabel("V")
        axis.legend(fontsize=7, ncol=4, loc="lower left")
    for axis, first, name in ((axes[2], signals, "p-well"), (axes[3], signals + wells, "n-well")):
        for k in list(range(first + 1, first + wells)) + [first]:
            start = column(k)[np.searchsorted(time, FIRST * 1e9 - 1)]
            axis.plot(time, 1e3 * (column(k) - start), linewidth=1.2 if k == first else 0.6,
                      color="tab:blue" if k == first else "tab:gray", zorder=3 if k == first else 2)
        axis.set_ylabel(f"{name} (mV)")
    axes[3].set_xlabel("time (ns)")
    axes[3].set_xlim(FIRST * 1e9 - 4, (FIRST + len(CYCLES) * PERIOD) * 1e9)
    axes[0].set_title("write, then read, of address 5; well excursions at the tap (blue) and span centres (grey)", fontsize=9)
    figure.tight_layout()
    figure.savefig(out)
    plt.close(figure)


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--out", type=Path, default=ROOT / "doc")
    parser.add_argument("--corner", default="tt")
    arguments = parser.parse_args()
    work = ROOT / WORK
    work.mkdir(parents=True, exist_ok=True)
    text, signals, wells = deck()
    (work / "waves.sp").write_text(text)
    (work / "waves.toml").write_text(configuration())
    run = subprocess.run(["signoff", "sim", str(WORK / "waves.toml"), "waves", "--corner", arguments.corner,
                          "--out", str(WORK / "run"), "-j", "1"], cwd=ROOT)
    result = work / "run" / "spec" / "waves" / arguments.corner / "waves.txt"
    if run.returncode != 0 or not result.is_file():
        sys.exit(f"waves: the run failed (exit {run.returncode}); see {WORK / 'run'}")
    data = np.loadtxt(result)
    if data.ndim != 2 or data.shape[1] != 2 * (signals + 2 * wells):
        sys.exit(f"waves: {result} has {data.shape} values, not {2 * (signals + 2 * wells)} columns")
    plot(data, signals, wells, arguments.out / "datasheet_pattern.png")


if __name__ == "__main__":
    main()
