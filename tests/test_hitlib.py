import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "tools"))

from hitlib import BoundError, bisect, bisect_within, charge, crossing, least_code, steps_to_resolve, trim_bits, value_at, window_max  # noqa: E402


def ramp():
    time = np.linspace(0, 100e-9, 1001)
    return time, np.clip((time - 20e-9) / 10e-9, 0, 1) * 1.8


def test_crossing_of_a_ramp():
    time, wave = ramp()
    assert crossing(time, wave, 0.9) == pytest.approx(25e-9, rel=1e-3)
    assert crossing(time, wave, 0.9, start=30e-9) == pytest.approx(30e-9, rel=1e-3)


def test_crossing_of_a_falling_edge_is_not_a_rise():
    time, wave = ramp()
    assert math.isnan(crossing(time, 1.8 - wave, 0.9, start=40e-9))


def test_crossing_rejects_garbled_input():
    with pytest.raises(ValueError):
        crossing([0.0, 1.0], [0.0], 0.5)


def test_window_max_and_value_at():
    time, wave = ramp()
    assert window_max(time, wave, 0, 22e-9) == pytest.approx(0.36, rel=1e-3)
    assert value_at(time, wave, 25e-9) == pytest.approx(0.9, rel=1e-6)
    with pytest.raises(ValueError):
        window_max(time, wave, 200e-9, 300e-9)
    with pytest.raises(ValueError):
        value_at(time, wave, 200e-9)


def test_charge_of_a_known_pulse():
    time = np.linspace(0, 200e-9, 2001)
    current = np.where((time >= 50e-9) & (time <= 100e-9), 20e-6, 0.0)
    assert charge(time, current, 0, 200e-9) == pytest.approx(1e-12, rel=1e-2)
    assert charge(time, -current, 0, 200e-9) == pytest.approx(-1e-12, rel=1e-2)
    with pytest.raises(ValueError):
        charge(time, current, 0, 300e-9)


def test_bisect_finds_a_known_threshold():
    calls = []

    def trial(amplitude):
        calls.append(amplitude)
        return amplitude >= 37e-6

    quiet, active = bisect(trial, 1e-6, 400e-6, 12)
    assert quiet < 37e-6 <= active
    assert active == pytest.approx(37e-6, rel=0.02)
    assert calls[:2] == [1e-6, 400e-6]


def test_steps_to_resolve_reach_the_resolution():
    for low, high in ((5e-6, 320e-6), (0.5e-6, 140e-6), (20e-6, 1.28e-3)):
        steps = steps_to_resolve(low, high, 1.03)
        assert (high / low) ** (0.5 ** steps) <= 1.03
        assert (high / low) ** (0.5 ** (steps - 1)) > 1.03
    assert steps_to_resolve(5e-6, 320e-6, 1.03) == 8


def test_steps_to_resolve_refuses_a_bad_bracket():
    with pytest.raises(ValueError):
        steps_to_resolve(1e-3, 1e-6, 1.03)
    with pytest.raises(ValueError):
        steps_to_resolve(1e-6, 1e-3, 1.0)


def test_bisect_checks_both_bounds():
    with pytest.raises(BoundError):
        bisect(lambda amplitude: True, 1e-6, 1e-3, 5)
    with pytest.raises(BoundError):
        bisect(lambda amplitude: False, 1e-6, 1e-3, 5)
    with pytest.raises(ValueError):
        bisect(lambda amplitude: True, 1e-3, 1e-6, 5)


def test_bisect_after_a_flagging_trial_does_not_keep_the_flag():
    # a quiet trial that follows a flagging one must read quiet, so the threshold is not driven to the lower bound
    seen = iter([False, True, True, False, False, True, False, True])
    quiet, active = bisect(lambda amplitude: next(seen), 1e-6, 64e-6, 6)
    assert 1e-6 < quiet < active < 64e-6


def test_trim_bits_are_binary_and_checked():
    assert trim_bits(8) == [0, 0, 0, 1]
    assert trim_bits(1) == [1, 0, 0, 0]
    with pytest.raises(ValueError):
        trim_bits(16)
    with pytest.raises(ValueError):
        trim_bits(2.5)


def test_least_code_finds_each_first_code():
    for first in range(16):
        tried = []

        def trial(code):
            tried.append(code)
            return code >= first

        assert least_code(trial) == first
        assert len(tried) <= 6
        assert first in tried and (first == 0 or first - 1 in tried)


def test_least_code_without_a_true_code():
    assert least_code(lambda code: False) is None


def test_least_code_refuses_a_single_code():
    with pytest.raises(ValueError):
        least_code(lambda code: True, codes=1)


def test_bisect_within_the_guess():
    threshold = 7.3e-6
    trials = []

    def trial(amplitude):
        trials.append(amplitude)
        return amplitude >= threshold

    steps = lambda low, high: steps_to_resolve(low, high, 1.03)
    quiet, active = bisect_within(trial, (5e-6, 10e-6), (0.5e-6, 640e-6), steps)
    assert quiet < threshold <= active and active / quiet <= 1.03
    assert min(trials) == 5e-6 and max(trials) == 10e-6


def test_bisect_within_falls_back_on_either_failed_bound():
    steps = lambda low, high: steps_to_resolve(low, high, 1.03)
    for threshold in (3e-6, 12e-6):
        quiet, active = bisect_within(lambda amplitude: amplitude >= threshold, (5e-6, 10e-6), (0.5e-6, 640e-6), steps)
        assert quiet < threshold <= active and active / quiet <= 1.03


def test_bisect_within_refuses_a_guess_outside_the_fallback():
    trials = []

    def trial(amplitude):
        trials.append(amplitude)
        return amplitude >= 7e-6

    bisect_within(trial, (0.1e-6, 10e-6), (0.5e-6, 640e-6), lambda low, high: steps_to_resolve(low, high, 1.03))
    assert 0.1e-6 not in trials


def test_bisect_skips_a_known_quiet_lower_bound():
    tried = []

    def trial(amplitude):
        tried.append(amplitude)
        return amplitude >= 2.0

    low, high = bisect(trial, 1.0, 4.0, 3, quiet_low=True)
    assert 1.0 not in tried and 4.0 in tried and len(tried) == 4
    assert low < 2.0 <= high


def test_bisect_within_keeps_the_checks_of_the_wide_bracket():
    tried = []

    def trial(amplitude):
        tried.append(amplitude)
        return amplitude >= 8.0

    # the guess's upper bound fails, so the wide bracket is checked at both ends
    bisect_within(trial, (1.0, 4.0), (0.5, 16.0), lambda low, high: 4, quiet_low=True)
    assert 0.5 in tried and 16.0 in tried
