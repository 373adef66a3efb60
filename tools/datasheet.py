"""Writes the datasheet's tables and plots from one signoff run of the main configuration.

python3 tools/datasheet.py build/signoff/grey-well "run name" --out doc
"""

import argparse
import csv
import math
import re
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CORNERS = ("tt", "ss_cold", "ff_hot", "sf_cold", "fs_hot")
NETLIST = {"schematic": "schematic", "layout": "extracted", "model": "model", "": "logic"}
FIGURE = re.compile(r"^([A-Za-z]\w*) = (\S+)\s*$")
# figures whose benches run the periphery's sc_hd cells from the kit's netlists, which carry no
# junction areas and no wiring
PERIPHERY_FIGURES = ("access.read_access_ns", "pattern.supply_current_ua", "pattern_inverse.supply_current_ua")
PERIPHERY_NOTE = ("sc_hd cells from the kit's netlists, without junction areas or wiring, so the read path is faster"
                  " and the current lower than with the cells' layout")


class DatasheetError(Exception):
    pass


def limits(configuration):
    """Every [[spec]] row of a configuration and its includes: name -> (figure, min, max, unit, stretch, about)."""
    rows, seen = {}, set()

    def read(path):
        if path in seen:
            raise DatasheetError(f"{path} is included twice")
        seen.add(path)
        data = tomllib.loads(path.read_text())
        if "include" in data:
            read(ROOT / data["include"])
        for spec in data.get("spec", []):
            rows[spec["name"]] = (spec["figure"], spec.get("min"), spec.get("max"), spec.get("unit", ""),
                                  spec.get("stretch", False), spec.get("about", ""))

    read(Path(configuration))
    return rows


def values(path):
    """values.csv of a run: [(row, where, value, unit, netlist)]; a garbled value stops the tool."""
    if not path.is_file():
        raise DatasheetError(f"{path} is missing")
    found = []
    with path.open() as file:
        for entry in csv.DictReader(file):
            try:
                value = float(entry["value"])
            except (TypeError, ValueError):
                raise DatasheetError(f"{path}: row {entry.get('row')} at {entry.get('where')} has no number") from None
            found.append((entry["row"], entry["where"], value, entry["unit"], entry["netlist"]))
    if not found:
        raise DatasheetError(f"{path} holds no row")
    return found


def worst(entries, minimum, maximum):
    """The entry furthest toward the row's limit: the largest for a max row, the smallest for a min row."""
    if not entries:
        raise DatasheetError("no value to judge")
    if maximum is not None:
        return max(entries, key=lambda entry: entry[2])
    if minimum is not None:
        return min(entries, key=lambda entry: entry[2])
    raise DatasheetError("a row without a limit")


def figures(log):
    """'name = number' lines of a bench's log; nan stays nan, anything else not a number stops the tool."""
    if not log.is_file():
        raise DatasheetError(f"{log} is missing")
    found = {}
    for line in log.read_text(errors="replace").splitlines():
        match = FIGURE.match(line)
        if match:
            try:
                found[match.group(1)] = float(match.group(2))
            except ValueError:
                continue
    return found


def bench_figures(run, bench, names):
    """The named figures of one bench at every corner: {corner: {name: value}}."""
    table = {}
    for corner in CORNERS:
        folder = run / "spec" / bench / corner
        log = next((folder / name for name in ("command.log", "run.log") if (folder / name).is_file()), folder / "command.log")
        found = figures(log)
        missing = [name for name in names if name not in found]
        if missing:
            raise DatasheetError(f"{log} prints no {', '.join(missing)}")
        table[corner] = {name: found[name] for name in names}
    return table


def number(value, digits=3):
    return "nan" if not math.isfinite(value) else f"{value:.{digits}g}"


def list_table(title, header, rows):
    lines = [f".. list-table:: {title}", "   :header-rows: 1", ""]
    for row in [header] + rows:
        lines.append(f"   * - {row[0]}")
        lines += [f"     - {cell}" for cell in row[1:]]
    return "\n".join(lines) + "\n"


def drawn_cells(configuration):
    """Cells that the configuration simulates from their layout's extraction."""
    return [cell["name"] for cell in tomllib.loads(Path(configuration).read_text()).get("cell", []) if cell.get("layout")]


def netlist_label(netlist, drawn):
    """signoff calls a run "schematic" when any of its cells is; name the extracted ones too."""
    if netlist == "schematic" and drawn:
        return "extracted " + ", ".join(drawn) + "; the rest schematic"
    return NETLIST.get(netlist, netlist)


def row_table(run, configuration, title):
    specs, found = limits(configuration), values(run / "spec" / "values.csv")
    drawn = drawn_cells(configuration)
    rows = []
    for name, (figure, minimum, maximum, unit, stretch, about) in specs.items():
        entries = [entry for entry in found if entry[0] == name]
        limit = " and ".join(part for part in (f"at least {minimum:g}" if minimum is not None else "",
                                               f"at most {maximum:g}" if maximum is not None else "") if part)
        if not entries:
            rows.append([name, about, f"{limit} {unit}".strip(), "not in this run", "", ""])
            continue
        _, where, value, unit_seen, netlist = worst(entries, minimum, maximum)
        held = (minimum is None or value >= minimum) and (maximum is None or value <= maximum)
        status = ("met" if held else "missed") + (", stretch" if stretch else "")
        label = netlist_label(netlist, drawn) + (f"; {PERIPHERY_NOTE}" if figure in PERIPHERY_FIGURES else "")
        rows.append([name, about, f"{limit} {unit}".strip(), f"{number(value, 4)} {unit_seen}".strip(), where,
                     f"{label}, {status}"])
    return list_table(title, ["row", "what", "limit", "worst", "where", "netlist, status"], rows)


def threshold_table(hit, title):
    header = ["corner", "held code", "p-well code 8 (uA)", "p-well held (uA)", "p-well upset (uA)", "p-well ratio",
              "n-well code 8 (uA)", "n-well held (uA)", "n-well upset (uA)", "n-well ratio"]
    rows = []
    for corner in CORNERS:
        f = hit[corner]
        rows.append([corner, number(f["code"], 2)] + [
            number(value) for well in ("pwell", "nwell") for value in (
                f[f"detect_{well}_code8_ua"], f[f"detect_{well}_ua"],
                min(f[f"upset_{well}_idle_ua"], f[f"upset_{well}_read_ua"]), f[f"ratio_{well}"])])
    return list_table(title, header, rows)


HARDENING_NAMES = ["c_pw_held_pf", "upset_pwell_read_ua", "detect_pwell_ua", "slew_pwell_ua_per_pf", "flag_delay_pwell_ns",
                   "flag_delay_nwell_ns", "ratio_pwell_20ns", "ratio_nwell_20ns", "tap_share_pwell"]


def hardening_table(hit, title):
    header = ["corner", "C_pw held (pF)", "p-well read upset (uA)", "p-well held (uA)", "slew (uA/pF)", "p-well flag (ns)",
              "n-well flag (ns)", "20 ns ratio, p-well", "20 ns ratio, n-well", "tap share, p-well"]
    rows = [[corner] + [number(hit[corner][name]) for name in HARDENING_NAMES] for corner in CORNERS]
    return list_table(title, header, rows)


MODEL_NAMES = ["code", "model_threshold_ua", "transistor_threshold_ua", "threshold_error_pct", "p_miss",
               "no_code_share_pwell", "threshold_sigma_ua"] + [f"model_threshold_code{code}_ua" for code in range(16)]
DIP_NAMES = ["alarm_after_dip_1v0", "alarm_after_dip_1v2", "blind_window_us_1v0", "blind_window_us_1v2"]


def model_table(model, title):
    header = ["corner", "code", "model (uA)", "transistors (uA)", "error (%)", "sigma (uA)", "p_miss", "no-code share"]
    rows = [[corner, number(model[corner]["code"], 2), number(model[corner]["model_threshold_ua"]),
             number(model[corner]["transistor_threshold_ua"]), number(model[corner]["threshold_error_pct"], 2),
             number(model[corner]["threshold_sigma_ua"], 2), number(model[corner]["p_miss"], 2),
             number(model[corner]["no_code_share_pwell"], 2)] for corner in CORNERS]
    return list_table(title, header, rows)


def dip_table(dip, title):
    header = ["corner", "alarm after a dip to 1.0 V", "blind window after 1.0 V (us)", "alarm after a dip to 1.2 V",
              "blind window after 1.2 V (us)"]
    rows = [[corner, number(dip[corner]["alarm_after_dip_1v0"], 1), number(dip[corner]["blind_window_us_1v0"]),
             number(dip[corner]["alarm_after_dip_1v2"], 1), number(dip[corner]["blind_window_us_1v2"])] for corner in CORNERS]
    return list_table(title, header, rows)


HIT_NAMES = ["code", "detect_pwell_code8_ua", "detect_pwell_ua", "upset_pwell_idle_ua", "upset_pwell_read_ua", "ratio_pwell",
             "detect_nwell_code8_ua", "detect_nwell_ua", "upset_nwell_idle_ua", "upset_nwell_read_ua", "ratio_nwell"]


def ratio_plot(hit, out):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, axis = plt.subplots(figsize=(6, 3.2), dpi=100)
    positions = range(len(CORNERS))
    for offset, well in ((-0.18, "pwell"), (0.18, "nwell")):
        axis.bar([p + offset for p in positions], [hit[c][f"ratio_{well}"] for c in CORNERS], width=0.36,
                 label=well.replace("well", "-well"))
    axis.axhline(0.5, color="black", linewidth=1, linestyle="--", label="limit 0.5")
    axis.set_xticks(list(positions), CORNERS)
    axis.set_ylabel("detection / upset threshold")
    axis.legend(fontsize=8)
    figure.tight_layout()
    figure.savefig(out)
    plt.close(figure)


def threshold_plot(hit, model, out):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, axes = plt.subplots(1, 2, figsize=(7.5, 3.4), dpi=100)
    colours = dict(zip(CORNERS, ("tab:blue", "tab:orange", "tab:green", "tab:red", "tab:purple")))
    for corner in CORNERS:
        curve = [model[corner][f"model_threshold_code{code}_ua"] for code in range(16)]
        axes[0].plot(range(16), curve, color=colours[corner], linewidth=1, label=f"{corner}, model")
        axes[0].plot([8, hit[corner]["code"]], [hit[corner]["detect_pwell_code8_ua"], hit[corner]["detect_pwell_ua"]],
                     "o", color=colours[corner])
        axes[1].plot([8, hit[corner]["code"]], [hit[corner]["detect_nwell_code8_ua"], hit[corner]["detect_nwell_ua"]],
                     "o-", color=colours[corner], linewidth=0.8, label=corner)
    for axis, well in zip(axes, ("p-well: model (lines), transistors (dots)", "n-well: transistors")):
        axis.set_xlabel("trim code")
        axis.set_ylabel("detection threshold (uA)")
        axis.set_title(well, fontsize=9)
    axes[0].legend(fontsize=6)
    axes[1].set_xlim(7, 16)
    figure.tight_layout()
    figure.savefig(out)
    plt.close(figure)


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("run", type=Path, help="signoff output folder of the main configuration")
    parser.add_argument("title", help="the run that made the figures, named in every table")
    parser.add_argument("--out", type=Path, default=ROOT / "doc")
    parser.add_argument("--configuration", type=Path, default=ROOT / "signoff" / "grey-well.toml")
    arguments = parser.parse_args()

    hit = bench_figures(arguments.run, "hit", HIT_NAMES + HARDENING_NAMES)
    model = bench_figures(arguments.run, "model", MODEL_NAMES)
    dip = bench_figures(arguments.run, "dip", DIP_NAMES)
    text = [f".. generated by tools/datasheet.py from {arguments.title}; rerun it rather than edit this file", "",
            row_table(arguments.run, arguments.configuration, f"Rows, {arguments.title}"),
            threshold_table(hit, f"Thresholds before trim (code 8) and after trim (held code), {arguments.title}"),
            hardening_table(hit, f"The p-well's slew at the read upset threshold, flag delays and 20 ns hits, {arguments.title}"),
            model_table(model, f"Error model against one transistor threshold at the held code, {arguments.title}"),
            dip_table(dip, f"Supply dip of 1 us, {arguments.title}")]
    (arguments.out / "datasheet_figures.rst").write_text("\n".join(text))
    ratio_plot(hit, arguments.out / "datasheet_ratio.png")
    threshold_plot(hit, model, arguments.out / "datasheet_thresholds.png")


if __name__ == "__main__":
    try:
        main()
    except DatasheetError as error:
        sys.exit(f"datasheet: {error}")
