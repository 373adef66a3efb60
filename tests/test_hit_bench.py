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


def test_hit_pulse_width_is_a_parameter():
    text = hit_bench.deck("header.spice", "cells.spice")
    assert "IHP xs.xr8.xc1.q xs.s4pwa0 PULSE(0 {ap} 30n 1n 1n {hw} 1)" in text
    assert "IHN xs.s4nwa0 xs.xr8.xc1.qb PULSE(0 {an} 30n 1n 1n {hw} 1)" in text
    assert hit_bench.SHORT_WIDTH == pytest.approx(20e-9)


def test_short_hit_bracket_holds_the_same_charge():
    # a 20 ns pulse carrying the charge of the 50 ns threshold needs 2.5 times its current
    assert hit_bench.SHORT_REACH == pytest.approx(hit_bench.HIT_WIDTH / hit_bench.SHORT_WIDTH)
