import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "tools"))

from sensor_bench import device_currents, hold_figures  # noqa: E402


def deck_output(hold_p=1.2e-6, rest_p=30e-9, hold_n=(1e-6, 0.25e-6, 0.25e-6, 0.25e-6, 0.25e-6), rest_n=(5e-9,) * 4, temps=("85", "105")):
    lines = ["Doing analysis at TEMP = 85.000000", "pwell_trip_mv = 1.234000e+02"]
    for temp in temps:
        lines.append(f"device {temp} rest mn2 {rest_p:e}")
        lines += [f"device {temp} rest mp2{unit} {-value:e}" for unit, value in zip("abcd", rest_n)]
        lines.append(f"device {temp} hold mph {-hold_p:e}")
        lines += [f"device {temp} hold {name} {value:e}" for name, value in zip(("mnh", "mnhr0", "mnhr1", "mnhr2", "mnhr3"), hold_n)]
    return "\n".join(lines) + "\n"


def test_known_ratios():
    figures = hold_figures(device_currents(deck_output()))
    assert figures["rest_ratio_p_85c"] == pytest.approx(40.0)
    assert figures["rest_ratio_n_105c"] == pytest.approx(2e-6 / 20e-9)
    assert figures["hold_p_85c_ua"] == pytest.approx(1.2)
    assert figures["rest_n_105c_na"] == pytest.approx(20.0)


def test_every_device_counts_once_as_a_magnitude():
    # a drain named at either end flips the sign of id; one unit off by a factor shows in the sum
    unequal = deck_output(hold_n=(1e-6, 0.5e-6, 0.25e-6, 0.25e-6, 0.25e-6), rest_n=(10e-9, 5e-9, 5e-9, 5e-9))
    figures = hold_figures(device_currents(unequal))
    assert figures["rest_ratio_n_85c"] == pytest.approx(2.25e-6 / 25e-9)
    flipped = unequal.replace("mp2a -", "mp2a ").replace("mph -", "mph ")
    assert hold_figures(device_currents(flipped)) == pytest.approx(figures)


def test_hold_and_rest_are_not_swapped():
    figures = hold_figures(device_currents(deck_output(hold_p=3e-6, rest_p=1e-9)))
    assert figures["rest_ratio_p_85c"] == pytest.approx(3000.0)
    figures = hold_figures(device_currents(deck_output(hold_p=1e-9, rest_p=3e-6)))
    assert figures["rest_ratio_p_85c"] == pytest.approx(1 / 3000)


def test_a_missing_device_fails():
    text = "\n".join(line for line in deck_output().splitlines() if "105 hold mnhr2" not in line)
    with pytest.raises(ValueError, match="mnhr2"):
        hold_figures(device_currents(text))


def test_a_missing_temperature_fails():
    with pytest.raises(ValueError, match="105"):
        hold_figures(device_currents(deck_output(temps=("85",))))


@pytest.mark.parametrize("value", ["$&mph", "nan", "1.2e-0x", ""])
def test_a_garbled_current_fails(value):
    text = deck_output().replace("device 85 hold mph -1.200000e-06", f"device 85 hold mph {value}")
    with pytest.raises(ValueError):
        hold_figures(device_currents(text))


def test_a_repeated_or_zero_current_fails():
    with pytest.raises(ValueError, match="twice"):
        device_currents(deck_output() + "device 85 rest mn2 1e-9\n")
    with pytest.raises(ValueError):
        hold_figures(device_currents(deck_output(rest_p=0.0)))
