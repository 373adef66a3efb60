"""Core-minutes of every bench run in a signoff output folder, as the table of doc/ci_cost.rst.

python3 tools/ci_cost.py build/signoff/grey-well "run name" > table.rst

Each bench run is one ngspice (or bench command) process on one thread, so its core time is its
wall time: from the creation of its run.log (command.log for a command bench), when the process
starts writing, to the log's last change, when it ends. The file system must record creation times (statx); where it does not,
the tool stops instead of guessing.
"""
import pathlib
import re
import subprocess
import sys

CORNERS = ("tt", "ss_cold", "ff_hot", "sf_cold", "fs_hot")


class CostError(Exception):
    pass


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
    """runs: [(bench, run folder name, seconds)] -> {(bench, kind): {corner: [count, seconds]}}."""
    table = {}
    for bench, name, seconds in runs:
        if seconds < 0:
            raise CostError(f"{bench}/{name}: negative time")
        corner, kind = split_run(name)
        row = table.setdefault((bench, kind), {})
        entry = row.setdefault(corner, [0, 0.0])
        entry[0] += 1
        entry[1] += seconds
    if not table:
        raise CostError("no bench runs found")
    return table


def total_minutes(table):
    return sum(seconds for row in table.values() for _, seconds in row.values()) / 60


def render(table, title):
    lines = [".. list-table:: " + title, "   :header-rows: 1", "",
             "   * - bench", "     - runs"] + [f"     - {c}" for c in CORNERS] + ["     - sum"]
    for (bench, kind) in sorted(table):
        row = table[(bench, kind)]
        label = bench if kind == "nominal" else f"{bench} ({kind.replace('_', ' ')})"
        count = sum(n for n, _ in row.values())
        lines += [f"   * - {label}", f"     - {count}"]
        lines += [f"     - {row[c][1] / 60:.1f}" if c in row else "     - " for c in CORNERS]
        lines.append(f"     - {sum(s for _, s in row.values()) / 60:.1f}")
    lines += ["   * - all", "     - " + str(sum(n for row in table.values() for n, _ in row.values()))]
    lines += ["     - " for _ in CORNERS] + [f"     - {total_minutes(table):.1f}"]
    return "\n".join(lines)


def main():
    if len(sys.argv) != 3:
        sys.exit("usage: ci_cost.py SIGNOFF_FOLDER TITLE")
    spec = pathlib.Path(sys.argv[1]) / "spec"
    if not spec.is_dir():
        raise CostError(f"{spec} is not a signoff output folder")
    runs = []
    for folder in sorted(path for path in spec.glob("*/*") if path.is_dir()):
        logs = [folder / name for name in ("run.log", "command.log") if (folder / name).is_file()]
        if len(logs) != 1:
            raise CostError(f"{folder} holds {len(logs)} of run.log and command.log, not one")
        runs.append((folder.parent.name, folder.name, run_seconds(logs[0])))
    print(render(collect(runs), sys.argv[2]))


if __name__ == "__main__":
    try:
        main()
    except CostError as error:
        sys.exit(f"ci_cost: {error}")
