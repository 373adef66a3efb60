"""Sensor bench: benches/sensor.sp with its device probes resolved in the netlist that is simulated."""

import os
import re
import subprocess
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

from probes import ProbeError, Resolver  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
DECK = ROOT / "benches" / "sensor.sp"

# lines after which a run's figures are worthless; a failed measure is one of them
FAILED = re.compile(r"^\s*(stderr\s+)?(Error|ERROR|Fatal)\b|Timestep too small|simulation\(s\) aborted|"
                    r"could not find a valid modelname|Unable to open|no such vector|failed!?$", re.MULTILINE)


def deck(header, netlist):
    title, body = DECK.read_text().split("\n", 1)
    body = body.replace(".include netlist/", f".include {ROOT}/netlist/")
    resolver = Resolver(Path(netlist).read_text(), {"x1": "gw_sensor"})
    return "\n".join([title, f".include {header}", f".include {netlist}", resolver.rewrite(body)])


def main():
    header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    path = folder / "sensor.sp"
    path.write_text(deck(header, netlist))
    run = subprocess.run(["ngspice", "-b", str(path)], cwd=folder, capture_output=True, text=True)
    print(run.stdout, end="")
    print(run.stderr, end="", file=sys.stderr)
    failed = FAILED.search(run.stdout + run.stderr)
    if run.returncode != 0 or failed:
        print(f"Error: ngspice exit {run.returncode}{', ' + failed.group(0).strip() if failed else ''}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (ProbeError, OSError) as error:
        print(f"Error: {error}", file=sys.stderr)
        sys.exit(1)
