#!/usr/bin/env python3
"""Logic bench: the self-checking bench and the reset test of gw_trimctl in Icarus."""

import argparse
import os
import re
import resource
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
RTL = ROOT / "rtl" / "gw_trimctl.sv"
BENCH_DIR = ROOT / "tests" / "logic"

# figure printed, top module, sources besides the RTL, and a count that must be above zero
BENCHES = [
    ("failures", "gw_trimctl_tb", ["gw_sensor_model.sv", "gw_trimctl_tb.sv"], "checks"),
    ("reset_unknowns", "gw_trimctl_reset_tb", ["gw_trimctl_reset_tb.sv"], "samples"),
]

LINE = re.compile(r"^\s*(\w+)\s*=(.*)$")


class BenchError(RuntimeError):
    pass


def read_count(text, name):
    """The count that a log gives on its one 'name = N' line."""
    values = []
    for line in text.splitlines():
        match = LINE.match(line)
        if match and match.group(1) == name:
            values.append(match.group(2).strip())
    if not values:
        raise ValueError(f"no '{name} = N' line")
    if len(values) > 1:
        raise ValueError(f"{len(values)} '{name} = N' lines")
    if not re.fullmatch(r"\d+", values[0]):
        raise ValueError(f"garbled '{name}' value: {values[0]!r}")
    return int(values[0])


def run(command, log, cwd):
    result = subprocess.run(command, cwd=cwd, capture_output=True, text=True)
    log.write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise BenchError(f"{command[0]} exited {result.returncode}, see {log}")
    return result.stdout


def run_bench(figure, top, sources, guard, work):
    image = work / f"{top}.vvp"
    run(["iverilog", "-g2012", "-Wall", "-s", top, "-o", str(image), str(RTL)]
        + [str(BENCH_DIR / source) for source in sources], work / f"{top}.compile.log", work)
    output = run(["vvp", "-n", str(image)], work / f"{top}.log", work)
    for line in output.splitlines():
        if line.startswith(("error:", "unknown:")):
            print(f"{top}: {line}", file=sys.stderr)
    if read_count(output, guard) == 0:
        raise BenchError(f"{top} made no {guard}")
    return read_count(output, figure)


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--out", type=Path, default=Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "logic")))
    args = parser.parse_args()
    args.out.mkdir(parents=True, exist_ok=True)
    # a bench that cannot run prints no figure and fails the command
    status = 0
    for figure, top, sources, guard in BENCHES:
        try:
            value = run_bench(figure, top, sources, guard, args.out.resolve())
        except (BenchError, ValueError, OSError) as exc:
            print(f"{top}: {exc}", file=sys.stderr)
            status = 1
            continue
        print(f"{figure} = {value}")
    print(f"peak resident memory = {resource.getrusage(resource.RUSAGE_CHILDREN).ru_maxrss / 1024:.1f} MB")
    return status


if __name__ == "__main__":
    sys.exit(main())
