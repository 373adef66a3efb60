"""Sensor bench: benches/sensor.sp with its device probes resolved in the netlist that is simulated."""

import math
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


# the deck's device currents, one line each: "device TEMP rest|hold NAME AMPERES"
DEVICE = re.compile(r"^device\s+(\S+)\s+(\S+)\s+(\S+)\s+(.*?)\s*$", re.MULTILINE)
TEMPERATURES = ("85", "105")
# hold devices and triggers of each side of the latch
HOLD = {"p": ("mph",), "n": ("mnh", "mnhr0", "mnhr1", "mnhr2", "mnhr3")}
REST = {"p": ("mn2",), "n": ("mp2a", "mp2b", "mp2c", "mp2d")}


def device_currents(text):
    """{(temp, role, device): amperes} from the deck's device lines. A value that is not a finite
    number, or a device given twice, is an error."""
    currents = {}
    for temp, role, name, value in DEVICE.findall(text):
        try:
            amperes = float(value)
        except ValueError:
            raise ValueError(f"device {name} at {temp} C ({role}): {value!r} is not a number") from None
        if not math.isfinite(amperes):
            raise ValueError(f"device {name} at {temp} C ({role}) is {value}")
        if (temp, role, name) in currents:
            raise ValueError(f"device {name} at {temp} C ({role}) is given twice")
        currents[(temp, role, name)] = amperes
    return currents


def hold_figures(currents):
    """Hold and rest currents of both latch sides at each temperature, and their ratios.

    Each side adds its devices as magnitudes, because an extracted device may call either end
    its drain."""
    def total(temp, role, names):
        missing = [name for name in names if (temp, role, name) not in currents]
        if missing:
            raise ValueError(f"no {role} current of {', '.join(missing)} at {temp} C")
        return sum(abs(currents[(temp, role, name)]) for name in names)

    figures = {}
    for temp in TEMPERATURES:
        for side in ("p", "n"):
            hold, rest = total(temp, "hold", HOLD[side]), total(temp, "rest", REST[side])
            if rest <= 0 or hold <= 0:
                raise ValueError(f"{side}-side currents at {temp} C: hold {hold:g} A, rest {rest:g} A")
            figures[f"hold_{side}_{temp}c_ua"] = hold * 1e6
            figures[f"rest_{side}_{temp}c_na"] = rest * 1e9
            figures[f"rest_ratio_{side}_{temp}c"] = hold / rest
    return figures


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
    for name, value in hold_figures(device_currents(run.stdout)).items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (ProbeError, OSError, ValueError) as error:
        print(f"Error: {error}", file=sys.stderr)
        sys.exit(1)
