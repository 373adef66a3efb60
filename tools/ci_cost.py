"""Core-minutes and peak memory of every bench run in a signoff output folder, as the tables of doc/ci_cost.rst.

python3 tools/ci_cost.py build/signoff/grey-well build/signoff/sensor --title "run name" --detail pattern,pattern_inverse > table.rst

Every configuration's folder is read, with the reruns of its planted faults (faults/NAME/run/spec),
which count as runs of their own. Each bench run is one ngspice (or bench command) process on one thread, so its core time is its
wall time: from the creation of its run.log (command.log for a command bench), when the process
starts writing, to the log's last change, when it ends. The file system must record creation times (statx); where it does not,
the tool stops instead of guessing. A run's peak memory is ngspice's own "Maximum ngspice program
size" (rusage at the end of every deck) or the "peak resident memory" line that a command bench
prints; a log with neither stops the tool too.
"""
import argparse
import pathlib
import re
import subprocess
import sys

CORNERS = ("tt", "ss_cold", "ff_hot", "sf_cold", "fs_hot")


PEAK = (re.compile(r"Maximum ngspice program size =\s*([0-9.]+) MB"), re.compile(r"peak resident memory =\s*([0-9.]+) MB"))
STATISTICS = {"points": "Transient timepoints", "rejected": "Rejected timepoints", "iterations": "Transient iterations"}


class CostError(Exception):
    pass


def peak_mb(text, log="log"):
    """Largest memory figure that a run's log reports, in MB."""
    values = [float(value) for pattern in PEAK for value in pattern.findall(text)]
    if not values:
        raise CostError(f"{log} reports no peak memory")
    return max(values)


def transient_statistics(text, log="log"):
    """Time points, rejected points and Newton iterations of the last transient that a log's rusage reports."""
    found = {}
    for key, label in STATISTICS.items():
        values = re.findall(rf"^{label} =\s*(\d+)\s*$", text, re.MULTILINE)
        if not values:
            raise CostError(f"{log} has no line '{label} = N'")
        found[key] = int(values[-1])
    if found["points"] < 1 or found["rejected"] > found["points"]:
        raise CostError(f"{log}: {found['rejected']} rejected of {found['points']} time points")
    return found


def run_seconds(log):
    """Seconds from a run.log's creation to its last change."""
    out = subprocess.run(["stat", "-c", "%W %Y", str(log)], capture_output=True, text=True)
    fields = out.stdout.split()
    if out.returncode != 0 or len(fields) != 2:
        raise CostError(f"cannot stat {log}: {out.stderr.strip()}")
    born, changed = int(fields[0]), int(fields[1])
    if born <= 0:
        raise CostError(f"the file system keeps no creation time for {log}")
    if changed < born:
        raise CostError(f"{log} changed before it was created")
    return changed - born


def split_run(name):
    """'ff_hot_sample_12' -> ('ff_hot', 'samples'); 'ff_hot_temp_105' -> ('ff_hot', 'temp_105')."""
    for corner in CORNERS:
        if name == corner:
            return corner, "nominal"
        if name.startswith(corner + "_"):
            rest = name[len(corner) + 1:]
            if re.fullmatch(r"sample_\d+", rest):
                return corner, "samples"
            if re.fullmatch(r"(temp|vdd)_[-0-9.]+", rest):
                return corner, rest
    raise CostError(f"run folder {name!r} names no corner")


def collect(runs):
    """runs: [(bench, run folder name, seconds, peak MB)] -> {(bench, kind): {corner: [count, seconds, peak MB]}}."""
    table = {}
    for bench, name, seconds, peak in runs:
        if seconds < 0:
            raise CostError(f"{bench}/{name}: negative time")
        corner, kind = split_run(name)
        row = table.setdefault((bench, kind), {})
        entry = row.setdefault(corner, [0, 0.0, 0.0])
        entry[0] += 1
        entry[1] += seconds
        entry[2] = max(entry[2], peak)
    if not table:
        raise CostError("no bench runs found")
    return table


def total_minutes(table):
    return sum(entry[1] for row in table.values() for entry in row.values()) / 60


def render(table, title):
    lines = [".. list-table:: " + title, "   :header-rows: 1", "",
             "   * - bench", "     - runs"] + [f"     - {c}" for c in CORNERS] + ["     - sum", "     - peak MB"]
    for (bench, kind) in sorted(table):
        row = table[(bench, kind)]
        label = bench if kind == "nominal" else f"{bench} ({kind.replace('_', ' ')})"
        count = sum(entry[0] for entry in row.values())
        lines += [f"   * - {label}", f"     - {count}"]
        lines += [f"     - {row[c][1] / 60:.1f}" if c in row else "     - " for c in CORNERS]
        lines.append(f"     - {sum(entry[1] for entry in row.values()) / 60:.1f}")
        lines.append(f"     - {max(entry[2] for entry in row.values()):.0f}")
    lines += ["   * - all", "     - " + str(sum(entry[0] for row in table.values() for entry in row.values()))]
    lines += ["     - " for _ in CORNERS] + [f"     - {total_minutes(table):.1f}",
                                             f"     - {max(entry[2] for row in table.values() for entry in row.values()):.0f}"]
    return "\n".join(lines)


def render_detail(details, title):
    """details: [(bench, run folder name, seconds, statistics)] -> one row a run."""
    lines = [".. list-table:: " + title, "   :header-rows: 1", "",
             "   * - run", "     - minutes", "     - time points", "     - rejected", "     - iterations a point"]
    for bench, name, seconds, found in sorted(details):
        lines += [f"   * - {bench} {name.replace('_', ' ')}", f"     - {seconds / 60:.1f}", f"     - {found['points']}",
                  f"     - {100 * found['rejected'] / found['points']:.0f} %",
                  f"     - {found['iterations'] / found['points']:.2f}"]
    return "\n".join(lines)


def run_folders(output):
    """(bench label, run folder) of a signoff output folder and of its faults' reruns."""
    spec = pathlib.Path(output) / "spec"
    if not spec.is_dir():
        raise CostError(f"{spec} is not a signoff output folder")
    found = [(path.parent.name, path) for path in spec.glob("*/*") if path.is_dir()]
    for rerun in sorted(pathlib.Path(output).glob("faults/*/run/spec")):
        fault = rerun.parent.parent.name
        found += [(f"{path.parent.name}, fault {fault}", path) for path in rerun.glob("*/*") if path.is_dir()]
    return sorted(found)


def main():
    parser = argparse.ArgumentParser(description="core-minutes and peak memory of a signoff run's benches")
    parser.add_argument("folders", nargs="+", help="signoff output folders, one a configuration")
    parser.add_argument("--title", required=True)
    parser.add_argument("--detail", default="", help="benches whose runs get a row each, with commas between them")
    arguments = parser.parse_args()
    detailed = {name for name in arguments.detail.split(",") if name}
    runs, details = [], []
    for output in arguments.folders:
        for bench, folder in run_folders(output):
            logs = [folder / name for name in ("run.log", "command.log") if (folder / name).is_file()]
            if len(logs) != 1:
                raise CostError(f"{folder} holds {len(logs)} of run.log and command.log, not one")
            text = logs[0].read_text(errors="replace")
            seconds = run_seconds(logs[0])
            runs.append((bench, folder.name, seconds, peak_mb(text, logs[0])))
            if bench in detailed:
                details.append((bench, folder.name, seconds, transient_statistics(text, logs[0])))
    print(render(collect(runs), arguments.title))
    if detailed:
        if not details:
            raise CostError(f"no runs of {', '.join(sorted(detailed))}")
        print()
        print(render_detail(details, arguments.title + ", " + ", ".join(sorted(detailed))))


if __name__ == "__main__":
    try:
        main()
    except CostError as error:
        sys.exit(f"ci_cost: {error}")
