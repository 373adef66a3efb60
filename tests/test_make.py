import re
import subprocess
import tomllib
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent


def built_inputs():
    """Files under build/ that a configuration or a deck names: layouts, the project's own extractions,
    and files that decks load."""
    paths = set()
    for config in ROOT.glob("signoff/*.toml"):
        text = config.read_text()
        data = tomllib.loads(text)
        for cell in data.get("cell", []) + [data.get("library", {})]:
            for key in ("layout", "extracted"):
                if cell.get(key, "").startswith("build/"):
                    paths.add(cell[key])
    for deck in ROOT.glob("benches/*.sp"):
        paths |= set(re.findall(r"\$ROOT/(build/[\w./{}-]+)", deck.read_text()))
    return sorted(paths)


def planned(target):
    result = subprocess.run(["make", "-n", "-B", target], cwd=ROOT, capture_output=True, text=True, check=True)
    return result.stdout


def builds(commands, path):
    """A command of the plan writes the file, or the folder that holds it (the {cell} of a library key)."""
    folder = str(Path(path).parent)
    return path in commands or re.search(rf"(--out|-o)\s+{re.escape(folder)}(/|\s|$)", commands) is not None


def test_the_inputs_are_found():
    names = built_inputs()
    assert "build/gds/gw_bbics.gds" in names
    assert "build/extracted/array/gw_bitcell.spice" in names
    assert "build/rtl/gw_trimctl.vvp" in names


@pytest.mark.parametrize("target", ["typical", "test", "crossings"])
def test_target_builds_what_its_benches_simulate(target):
    commands = planned(target)
    missing = [path for path in built_inputs() if not builds(commands, path)]
    assert not missing, f"make {target} simulates files that it does not build: {missing}"


def test_a_plan_without_the_layout_is_caught():
    assert not builds("python3 tools/tables.py --out build/tables\n", "build/gds/gw_bbics.gds")
    assert builds("python3 tools/draw_sensor.py --out build/gds\n", "build/gds/gw_bbics.gds")
    assert builds("iverilog -g2012 -o build/rtl/gw_trimctl.vvp rtl/gw_trimctl.sv\n", "build/rtl/gw_trimctl.vvp")
