#!/usr/bin/env python3
"""Sizing tables for grey-well from ngspice sweeps of the SKY130 1.8 V devices."""

import argparse
import concurrent.futures
import csv
import math
import os
import pathlib
import subprocess
import sys
import tempfile
import time

import numpy as np

VDD = 1.8
VDD_LOW = 1.62
VDS_SAT = VDD / 2
VDS_TRIODE = 0.05
VGS_SUB = 0.3
VGS_STEP = 0.01
GDS_STEP = 0.05
WIDTH = 1.0
TEMP_HOT = 85.0
SUPPLIES = (VDD, VDD_LOW)
CORNERS = ("tt", "ss", "ff")
LENGTHS = (0.15, 0.35, 0.5, 1.0, 2.0, 4.0)

DEVICES = {
    "sky130_fd_pr__nfet_01v8": ("n", 0.15),
    "sky130_fd_pr__nfet_01v8_lvt": ("n", 0.15),
    "sky130_fd_pr__pfet_01v8": ("p", 0.15),
    "sky130_fd_pr__pfet_01v8_lvt": ("p", 0.35),
}

# stage name, nmos width, pmos width (um), all at l = 0.15
STAGES = (
    ("min_inv", 0.42, 0.42),
    ("pair_1x", 0.42, 0.84),
    ("pair_2x", 0.84, 1.68),
    ("pair_4x", 1.68, 3.36),
)

NGSPICE_TIMEOUT = 300
MAX_JOBS = 2


class TableError(RuntimeError):
    pass


def device_list():
    return [(name, length) for name, (_, lmin) in DEVICES.items()
            for length in LENGTHS if length >= lmin]


def library_path():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise TableError("PDK_ROOT is not set: point it at the folder that holds sky130A")
    path = pathlib.Path(root) / "sky130A/libs.tech/combined/sky130.lib.spice"
    if not path.is_file():
        raise TableError(f"model library not found: {path}")
    return path


def mos(name, drain, gate, source, bulk, model, width, length):
    if isinstance(width, str):
        size = f"w={{{width}}}"
        area = f"{{{width}*0.29}}"
        perimeter = f"{{2*{width}+0.58}}"
    else:
        size = f"w={width:g}"
        area = f"{width * 0.29:.4g}"
        perimeter = f"{2 * width + 0.58:.4g}"
    return (f"{name} {drain} {gate} {source} {bulk} {model} {size} l={length:g} "
            f"ad={area} as={area} pd={perimeter} ps={perimeter}")


def param_vector(index, model, param):
    return f"@m.xd{index}.m{model}[{param}]"


# deck

def sweep_deck(lib, corner, devices):
    lines = [f"* grey-well sizing sweep, corner {corner}",
             f".lib {lib} {corner}",
             "",
             "* bias: nmos from g and d, pmos from their mirror images",
             f"vg g 0 {VDS_SAT}",
             f"vd d 0 {VDS_SAT}",
             f"vs s 0 {VDD}",
             "eg gm 0 g 0 -1",
             "ed dm 0 d 0 -1",
             "es sm 0 s 0 -1",
             ""]

    for index, (model, length) in enumerate(devices):
        polarity = DEVICES[model][0]
        gate, drain, diode = ("g", "d", "s") if polarity == "n" else ("gm", "dm", "sm")
        if polarity == "n":
            lines.append(f"vi{index} {drain} nd{index} 0")
            lines.append(f"vj{index} {diode} nj{index} 0")
        else:
            lines.append(f"vi{index} nd{index} {drain} 0")
            lines.append(f"vj{index} nj{index} {diode} 0")
        lines.append(mos(f"xd{index}", f"nd{index}", gate, "0", "0", model, WIDTH, length))
        lines.append(mos(f"xs{index}", f"nj{index}", f"nj{index}", "0", "0", model, WIDTH, length))
    lines.append("")

    lines += [".subckt tinv a y vdd vss wn=0.42 wp=0.84",
              mos("xn", "y", "a", "vss", "vss", "sky130_fd_pr__nfet_01v8", "wn", 0.15),
              mos("xp", "y", "a", "vdd", "vdd", "sky130_fd_pr__pfet_01v8", "wp", 0.15),
              ".ends tinv", ""]

    # fan-out-of-4 chains: a driver loaded by the stage and three dummies, the stage
    # loaded by four copies, every copy loaded by a four times wider inverter
    for supply_index, supply in enumerate(SUPPLIES):
        rail = f"vdd{supply_index}"
        lines.append(f"vr{supply_index} {rail} 0 {supply}")
        lines.append(f"vp{supply_index} in{supply_index} 0 "
                     f"pulse(0 {supply} 0.5n 100p 100p 1.9n 4n)")
        for stage_index, (stage, wn, wp) in enumerate(STAGES):
            tag = f"{supply_index}_{stage_index}"
            size = f"wn={wn:g} wp={wp:g}"
            wide = f"wn={4 * wn:g} wp={4 * wp:g}"
            lines.append(f"xa{tag} in{supply_index} a{tag} {rail} 0 tinv {size}")
            lines.append(f"xb{tag} a{tag} b{tag} {rail} 0 tinv {size}")
            for copy in range(3):
                lines.append(f"xm{tag}_{copy} a{tag} m{tag}_{copy} {rail} 0 tinv {size}")
                lines.append(f"xn{tag}_{copy} m{tag}_{copy} 0 {rail} 0 tinv {wide}")
            for copy in range(4):
                lines.append(f"xl{tag}_{copy} b{tag} l{tag}_{copy} {rail} 0 tinv {size}")
                lines.append(f"xk{tag}_{copy} l{tag}_{copy} 0 {rail} 0 tinv {wide}")
        lines.append("")

    currents = " ".join(f"i(vi{index})" for index in range(len(devices)))
    diodes = " ".join(f"i(vj{index})" for index in range(len(devices)))
    cgg = " ".join(param_vector(index, model, "cgg") for index, (model, _) in enumerate(devices))
    diode_cgg = " ".join(f"@m.xs{index}.m{model}[cgg]" for index, (model, _) in enumerate(devices))
    nodes = " ".join(f"v(a{s}_{t}) v(b{s}_{t})"
                     for s in range(len(SUPPLIES)) for t in range(len(STAGES)))
    lo, hi = VDS_SAT - GDS_STEP, VDS_SAT + GDS_STEP
    supply_lo, supply_hi = min(SUPPLIES), max(SUPPLIES)

    lines += [".control",
              "set wr_singlescale",
              "set wr_vecnames",
              "option temp=27",
              f"save {currents} {cgg}",
              f"dc vg 0 {VDD} {VGS_STEP} vd {lo:g} {hi:g} {GDS_STEP:g}",
              f"wrdata sat27.txt {currents} {cgg}",
              f"save {currents}",
              f"alter vg dc={VDD}",
              f"alter vd dc={VDS_TRIODE}",
              "op",
              f"wrdata triode.txt {currents}",
              f"save {diodes} {diode_cgg}",
              f"dc vs {supply_lo} {supply_hi} {supply_hi - supply_lo:g}",
              f"wrdata diode.txt {diodes} {diode_cgg}",
              f"save {nodes}",
              "tran 2p 4.5n 0 2p",
              f"wrdata fo4.txt {nodes}",
              f"option temp={TEMP_HOT:g}",
              f"alter vd dc={VDS_SAT}",
              f"save {currents}",
              f"dc vg 0 {VDD} {VGS_STEP}",
              f"wrdata sat85.txt {currents}",
              "quit",
              ".endc",
              ".end", ""]
    return "\n".join(lines)


# ngspice

def run_ngspice(deck, workdir):
    workdir = pathlib.Path(workdir)
    (workdir / "sweep.sp").write_text(deck)
    (workdir / ".spiceinit").write_text("set num_threads=1\n")
    environment = dict(os.environ, OMP_NUM_THREADS="1")
    try:
        result = subprocess.run(["ngspice", "-b", "sweep.sp"], cwd=workdir, capture_output=True,
                                text=True, timeout=NGSPICE_TIMEOUT, env=environment)
    except subprocess.TimeoutExpired as error:
        raise TableError(f"ngspice timed out in {workdir}") from error
    (workdir / "sweep.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise TableError(f"ngspice exited with {result.returncode} in {workdir}")
    for line in (result.stdout + result.stderr).splitlines():
        lowered = line.lower()
        if lowered.startswith("error") or "simulation interrupted" in lowered \
                or "doanalyses: " in lowered or "singular matrix" in lowered:
            raise TableError(f"ngspice reported a failure in {workdir}: {line.strip()}")


def read_wrdata(path, names, rows=None):
    """Read a wrdata file written with wr_singlescale and wr_vecnames."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise TableError(f"missing ngspice output {path}")
    lines = [line for line in path.read_text().splitlines() if line.strip()]
    if len(lines) < 2:
        raise TableError(f"no data in {path}")

    header = lines[0].split()
    body = []
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        if len(fields) != len(header):
            raise TableError(f"{path}:{number}: {len(fields)} fields, header has {len(header)}")
        try:
            body.append([float(field) for field in fields])
        except ValueError as error:
            raise TableError(f"{path}:{number}: {error}") from error
    data = np.array(body)
    if not np.all(np.isfinite(data)):
        raise TableError(f"non-finite value in {path}")
    if rows is not None and data.shape[0] != rows:
        raise TableError(f"{path}: {data.shape[0]} rows, expected {rows}")

    columns = {name.lower(): data[:, index] for index, name in enumerate(header)}
    columns["scale"] = data[:, 0]
    missing = [name for name in names if name.lower() not in columns]
    if missing:
        raise TableError(f"{path}: missing vectors {', '.join(missing[:3])}")
    return columns


# measurements

def gm_over_id(vgs, current):
    """gm/ID as the slope of ln(ID) against VGS."""
    vgs = np.asarray(vgs, dtype=float)
    current = np.asarray(current, dtype=float)
    if vgs.shape != current.shape or vgs.size < 3:
        raise TableError("gm/ID needs matching sweeps of at least three points")
    if np.any(np.diff(vgs) <= 0):
        raise TableError("gm/ID needs a rising VGS sweep")
    if np.any(current <= 0):
        raise TableError("gm/ID needs a positive drain current")
    return np.gradient(np.log(current), vgs)


def transconductance(vgs, current):
    return gm_over_id(vgs, current) * np.asarray(current, dtype=float)


def output_conductance(current_low, current_high, step):
    if step <= 0:
        raise TableError("gds needs a positive VDS step")
    return (np.asarray(current_high) - np.asarray(current_low)) / step


def threshold(vgs, current):
    """Threshold by extrapolating sqrt(ID) from its steepest point (saturation)."""
    vgs = np.asarray(vgs, dtype=float)
    root = np.sqrt(np.clip(np.asarray(current, dtype=float), 0, None))
    slope = np.gradient(root, vgs)
    peak = int(np.argmax(slope))
    if slope[peak] <= 0:
        raise TableError("threshold needs a rising drain current")
    return vgs[peak] - root[peak] / slope[peak]


def transit_frequency(gm, cgg):
    cgg = np.asarray(cgg, dtype=float)
    if np.any(cgg <= 0):
        raise TableError("fT needs a positive gate capacitance")
    return np.asarray(gm) / (2 * math.pi * cgg)


def value_at(x, y, x0):
    x = np.asarray(x, dtype=float)
    if not x[0] <= x0 <= x[-1]:
        raise TableError(f"{x0} lies outside the sweep {x[0]} to {x[-1]}")
    return float(np.interp(x0, x, y))


def crossing(time, signal, level, rising, after=0.0):
    """First time after `after` at which `signal` crosses `level` in the given direction."""
    time = np.asarray(time, dtype=float)
    signal = np.asarray(signal, dtype=float)
    above = signal > level
    if rising:
        hits = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        hits = np.nonzero(above[:-1] & ~above[1:])[0]
    hits = hits[time[hits + 1] > after]
    if hits.size == 0:
        edge = "rising" if rising else "falling"
        raise TableError(f"no {edge} crossing of {level:g} after {after:g}")
    k = hits[0]
    fraction = (level - signal[k]) / (signal[k + 1] - signal[k])
    return time[k] + fraction * (time[k + 1] - time[k])


def inverter_delays(time, vin, vout, supply):
    """Input-to-output delays of an inverting stage at half supply: (tphl, tplh)."""
    half = supply / 2
    vin = np.asarray(vin, dtype=float)
    start = vin[0] > half
    first = crossing(time, vin, half, rising=not start)
    output_first = crossing(time, vout, half, rising=start, after=first)
    second = crossing(time, vin, half, rising=start, after=output_first)
    output_second = crossing(time, vout, half, rising=not start, after=second)
    rise_delay = output_first - first if start else output_second - second
    fall_delay = output_second - second if start else output_first - first
    return fall_delay, rise_delay


def worst(values):
    values = list(values)
    if not values:
        raise TableError("worst of nothing")
    return max(values)


# tables

def sweep_corner(lib, corner, devices, workdir):
    workdir = pathlib.Path(workdir)
    workdir.mkdir(parents=True, exist_ok=True)
    run_ngspice(sweep_deck(lib, corner, devices), workdir)

    count = len(devices)
    points = int(round(VDD / VGS_STEP)) + 1
    currents = [f"i(vi{index})" for index in range(count)]
    cgg = [param_vector(index, model, "cgg") for index, (model, _) in enumerate(devices)]
    diodes = [f"i(vj{index})" for index in range(count)]
    diode_cgg = [f"@m.xs{index}.m{model}[cgg]" for index, (model, _) in enumerate(devices)]
    nodes = [f"v({kind}{s}_{t})" for s in range(len(SUPPLIES)) for t in range(len(STAGES))
             for kind in "ab"]

    sat = read_wrdata(workdir / "sat27.txt", currents + cgg, rows=3 * points)
    hot = read_wrdata(workdir / "sat85.txt", currents, rows=points)
    triode = read_wrdata(workdir / "triode.txt", currents, rows=1)
    diode = read_wrdata(workdir / "diode.txt", diodes + diode_cgg, rows=2)
    fo4 = read_wrdata(workdir / "fo4.txt", nodes)

    vgs = sat["scale"][:points]
    if not np.allclose(vgs, np.linspace(0, VDD, points), atol=1e-6):
        raise TableError(f"unexpected VGS sweep in {workdir / 'sat27.txt'}")
    supplies = diode["scale"]

    sweep_rows, device_rows = [], []
    for index, (model, length) in enumerate(devices):
        current = sat[currents[index]]
        low, mid, high = (current[k * points:(k + 1) * points] for k in range(3))
        capacitance = sat[cgg[index]][points:2 * points]
        ratio = gm_over_id(vgs, mid)
        gm = ratio * mid
        gds = output_conductance(low, high, 2 * GDS_STEP)
        ft = transit_frequency(gm, capacitance)
        vth = threshold(vgs, mid)
        for k in range(points):
            sweep_rows.append([corner, model, length, WIDTH, VDS_SAT, vgs[k], mid[k] / WIDTH,
                               ratio[k], gm[k], gds[k], gm[k] / gds[k] if gds[k] > 0 else math.inf,
                               capacitance[k], ft[k], vth])

        on_current = triode[currents[index]][0]
        if on_current <= 0:
            raise TableError(f"{model} l={length}: no triode current")
        ron = VDS_TRIODE / on_current * WIDTH / length
        row = [corner, model, length, WIDTH, vth, ron,
               value_at(vgs, mid, VGS_SUB) / WIDTH,
               value_at(vgs, hot[currents[index]], VGS_SUB) / WIDTH]
        for supply in SUPPLIES:
            k = int(np.argmin(np.abs(supplies - supply)))
            if abs(supplies[k] - supply) > 1e-6:
                raise TableError(f"diode sweep misses {supply} V")
            idsat = diode[diodes[index]][k]
            cdiode = diode[diode_cgg[index]][k]
            row += [idsat / WIDTH, cdiode / WIDTH, cdiode * supply / idsat]
        device_rows.append(row)

    delay_rows = []
    time = fo4["scale"]
    for s, supply in enumerate(SUPPLIES):
        for t, (stage, wn, wp) in enumerate(STAGES):
            fall, rise = inverter_delays(time, fo4[f"v(a{s}_{t})"], fo4[f"v(b{s}_{t})"], supply)
            delay_rows.append([corner, supply, stage, wn, wp, 0.15, fall * 1e12, rise * 1e12,
                               (fall + rise) / 2 * 1e12, worst([fall, rise]) * 1e12])
    return sweep_rows, device_rows, delay_rows


SWEEP_HEADER = ["corner", "device", "l_um", "w_um", "vds_v", "vgs_v", "id_per_w_a_um", "gm_id_per_v",
                "gm_s", "gds_s", "gm_gds", "cgg_f", "ft_hz", "vth_v"]
DEVICE_HEADER = ["corner", "device", "l_um", "w_um", "vth_v", "ron_wl_ohm", "isub_27c_a_um",
                 "isub_85c_a_um"] + [f"{name}_{supply:.2f}_{unit}".replace(".", "v")
                                     for supply in SUPPLIES
                                     for name, unit in (("idsat", "a_um"), ("cgg", "f_um"),
                                                        ("cv_i", "s"))]
DELAY_HEADER = ["corner", "vdd_v", "stage", "wn_um", "wp_um", "l_um", "tphl_ps", "tplh_ps",
                "tpd_ps", "worst_ps"]


def write_csv(path, header, rows):
    with open(path, "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(header)
        for row in rows:
            writer.writerow([f"{value:.6g}" if isinstance(value, float) else value for value in row])


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", default="build/tables", help="output folder")
    parser.add_argument("--corners", default=",".join(CORNERS), help="comma-separated kit corners")
    args = parser.parse_args(argv)

    corners = [corner for corner in args.corners.split(",") if corner]
    out = pathlib.Path(args.out)
    out.mkdir(parents=True, exist_ok=True)
    lib = library_path()
    devices = device_list()
    start = time.monotonic()

    runs = out / "runs"
    runs.mkdir(exist_ok=True)
    with concurrent.futures.ThreadPoolExecutor(max_workers=MAX_JOBS) as pool:
        futures = {corner: pool.submit(sweep_corner, lib, corner, devices, runs / corner)
                   for corner in corners}
        results = {corner: future.result() for corner, future in futures.items()}

    sweep_rows, device_rows, delay_rows = [], [], []
    for corner in corners:
        sweep, device, delay = results[corner]
        sweep_rows += sweep
        device_rows += device
        delay_rows += delay

    # gmid.csv is the make target, so it is written last
    write_csv(out / "devices.csv", DEVICE_HEADER, device_rows)
    write_csv(out / "delay.csv", DELAY_HEADER, delay_rows)
    write_csv(out / "gmid.csv", SWEEP_HEADER, sweep_rows)
    print(f"tables: {len(sweep_rows)} sweep rows, {len(device_rows)} devices, "
          f"{len(delay_rows)} delays, corners {' '.join(corners)}, "
          f"{time.monotonic() - start:.0f} s")


if __name__ == "__main__":
    try:
        main()
    except TableError as error:
        sys.exit(f"tables: {error}")
