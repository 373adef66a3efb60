import pathlib
import sys

import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1] / "tools"))
from logic_bench import read_count  # noqa: E402

LOG = """error: p-well decides at code 9: code 8, expected 9 at 5075.0 ns
checks = 1564
failures = 3
tests/logic/gw_trimctl_tb.sv:503: $finish called at 265538500 (1ps)
"""


def test_known_answer():
    assert read_count(LOG, "failures") == 3
    assert read_count(LOG, "checks") == 1564
    assert read_count("reset_unknowns = 0\n", "reset_unknowns") == 0


def test_missing_line_fails():
    with pytest.raises(ValueError):
        read_count(LOG, "reset_unknowns")
    with pytest.raises(ValueError):
        read_count("", "failures")


def test_garbled_value_fails():
    for text in ("failures = \n", "failures = x\n", "failures = -1\n", "failures = 2.5\n", "failures = 3 4\n"):
        with pytest.raises(ValueError):
            read_count(text, "failures")


def test_repeated_line_fails():
    with pytest.raises(ValueError):
        read_count("failures = 0\nfailures = 2\n", "failures")
