import re
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "tools"))

import hit_bench  # noqa: E402


def control_parameters():
    text = (ROOT / "rtl" / "gw_trimctl.sv").read_text()
    found = dict(re.findall(r"parameter int unsigned (\w+_CYCLES) = (\d+)", text))
    assert set(found) == {"RESET_CYCLES", "SETTLE_CYCLES", "PULSE_CYCLES", "WAIT_CYCLES"}, found
    return {name: int(value) for name, value in found.items()}


def test_search_step_follows_the_test_control():
    cycles = control_parameters()
    assert hit_bench.WAIT_CYCLES == cycles["WAIT_CYCLES"]
    assert hit_bench.RESET_CYCLES == cycles["RESET_CYCLES"]
    assert hit_bench.SETTLE_CYCLES == cycles["SETTLE_CYCLES"]
    assert hit_bench.HIT_WIDTH == pytest.approx(cycles["PULSE_CYCLES"] * hit_bench.TEST_CLOCK)


def test_search_step_times():
    # p-pulse 30 to 80 ns, its flag sampled 100 ns later, the n-pulse after 300 ns of reset and settling
    assert hit_bench.SEARCH_P_SAMPLE == pytest.approx(180e-9)
    assert hit_bench.SEARCH_N_START == pytest.approx(480e-9)
    assert hit_bench.SEARCH_N_SAMPLE == pytest.approx(630e-9)
