import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "tools"))

import cell_sweep  # noqa: E402

VIN = np.linspace(0, 1.8, 901)


def test_snm_of_an_ideal_inverter_is_half_the_supply():
    assert cell_sweep.read_snm(VIN, np.where(VIN < 0.9, 1.8, 0.0)) == pytest.approx(0.9, abs=0.005)


def test_snm_of_a_gain_of_two():
    # the square fits between y = 1.8 - 2x and its mirror with a side of 0.3 V
    assert cell_sweep.read_snm(VIN, np.clip(1.8 - 2 * VIN, 0, 1.8)) == pytest.approx(0.3, abs=0.005)


def test_first_crossing():
    sweep = np.array([0.0, 1.0, 2.0, 3.0])
    assert cell_sweep.first_crossing(sweep, np.array([1.8, 1.7, 0.2, 0.1]), 0.9, True) == 2.0
    assert np.isnan(cell_sweep.first_crossing(sweep, np.array([1.8, 1.7, 1.6, 1.5]), 0.9, True))


def test_deck_holds_one_sizing():
    text = cell_sweep.deck("sf_cold", (1.4, 0.84, 1.26))
    assert ".temp -40" in text and ".param vdd=1.62" in text
    assert "XPU1pr qpr qbpr vdd vdd sky130_fd_pr__pfet_01v8 w=1.4" in text
    assert text.count("dc IHIT") == 4


def test_a_narrow_width_is_refused():
    with pytest.raises(SystemExit):
        cell_sweep.main(["--pull-up", "0.3", "--out", "/nonexistent"])
