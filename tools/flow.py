"""Stock OpenROAD flow of gw_trimctl on sky130hd: routed violations and worst slacks."""

import json
import math
import os
import resource
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CONFIG = ROOT / "flow" / "config.mk"
PLATFORM = "sky130hd"
DESIGN = "gw_trimctl"
CORNERS = ("slow", "fast")
TOOLS = ("make", "yosys", "openroad", "klayout")
FLOW_FOLDERS = ("logs", "objects", "reports", "results")

# a slack this large means that no path was timed
NO_PATH_NS = 1e6


class FlowError(Exception):
    pass


def route_violations(text):
    """Violations that the detailed router left, from the metrics of its step."""
    try:
        metrics = json.loads(text)
    except json.JSONDecodeError as error:
        raise FlowError(f"route metrics are not JSON: {error}") from None
    count = metrics.get("detailedroute__route__drc_errors") if isinstance(metrics, dict) else None
    if not isinstance(count, int) or isinstance(count, bool) or count < 0:
        raise FlowError(f"route metrics hold no violation count: {count!r}")
    return count


def worst_slacks(text, corners=CORNERS):
    """Worst setup and hold slack (ns) over the corners, from the lines 'CHECK CORNER SLACK'."""
    slacks = {}
    for number, line in enumerate(text.splitlines(), 1):
        if not line.strip():
            continue
        fields = line.split()
        if len(fields) != 3 or fields[0] not in ("setup", "hold") or fields[1] not in corners:
            raise FlowError(f"slack report line {number} not understood: {line!r}")
        try:
            slack = float(fields[2])
        except ValueError:
            raise FlowError(f"slack report line {number} has no number: {line!r}") from None
        if not math.isfinite(slack) or abs(slack) >= NO_PATH_NS:
            raise FlowError(f"no {fields[0]} path timed at the {fields[1]} corner")
        key = (fields[0], fields[1])
        if key in slacks:
            raise FlowError(f"slack report gives {fields[0]} at {fields[1]} twice")
        slacks[key] = slack
    missing = [f"{check} {corner}" for check in ("setup", "hold") for corner in corners if (check, corner) not in slacks]
    if missing:
        raise FlowError(f"slack report lacks {', '.join(missing)}")
    return (min(slacks["setup", corner] for corner in corners),
            min(slacks["hold", corner] for corner in corners))


def run_flow(work, flow_home):
    for folder in FLOW_FOLDERS:
        shutil.rmtree(work / folder, ignore_errors=True)
    # yosys-abc hangs under a long TMPDIR
    environment = dict(os.environ, TMPDIR="/tmp")
    command = ["make", "-f", str(flow_home / "Makefile"), f"DESIGN_CONFIG={CONFIG}", "finish"]
    log = work / "flow.log"
    with log.open("w") as stream:
        status = subprocess.run(command, cwd=work, env=environment, stdout=stream, stderr=subprocess.STDOUT).returncode
    if status != 0:
        tail = log.read_text(errors="replace").splitlines()[-30:]
        raise FlowError(f"flow exit {status}, log {log}:\n" + "\n".join(tail))


def read(path):
    if not path.is_file():
        raise FlowError(f"missing {path}")
    return path.read_text(errors="replace")


def main():
    flow_home = Path(os.environ.get("FLOW_HOME", "/opt/orfs/flow"))
    work = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "flow").resolve()
    try:
        missing = [tool for tool in TOOLS if shutil.which(tool) is None]
        if missing:
            raise FlowError(f"missing tools: {' '.join(missing)}")
        if not (flow_home / "Makefile").is_file():
            raise FlowError(f"no flow in {flow_home}")
        if not os.environ.get("PDK_ROOT") or not (Path(os.environ["PDK_ROOT"]) / "sky130A").is_dir():
            raise FlowError("PDK_ROOT does not hold sky130A")
        work.mkdir(parents=True, exist_ok=True)

        run_flow(work, flow_home)

        run = Path(PLATFORM, DESIGN, "base")
        violations = route_violations(read(work / "logs" / run / "5_2_route.json"))
        setup, hold = worst_slacks(read(work / "reports" / run / "6_corner_slack.rpt"))
    except FlowError as error:
        print(f"Error: {error}", file=sys.stderr)
        return 1

    print(f"route_violations = {violations}")
    print(f"setup_slack_ns = {setup:.4f}")
    print(f"hold_slack_ns = {hold:.4f}")
    print(f"peak resident memory = {resource.getrusage(resource.RUSAGE_CHILDREN).ru_maxrss / 1024:.1f} MB")
    return 0


if __name__ == "__main__":
    sys.exit(main())
