"""Threshold searches and waveform measures of the hit bench."""

import math

import numpy as np


def crossing(time, wave, level, start=0.0):
    """First time at or after start at which wave is at or above level, interpolated; nan if never."""
    time, wave = np.asarray(time, float), np.asarray(wave, float)
    if time.shape != wave.shape or time.size < 2:
        raise ValueError("time and wave need the same length, two points at least")
    found = np.flatnonzero((wave >= level) & (time >= start))
    if not found.size:
        return math.nan
    index = found[0]
    if index == 0 or time[index - 1] < start:
        return float(time[index])
    fraction = (level - wave[index - 1]) / (wave[index] - wave[index - 1])
    return float(time[index - 1] + fraction * (time[index] - time[index - 1]))


def window_max(time, wave, start, stop):
    """Largest value in [start, stop]. A window with no sample is an error, never a quiet flag."""
    time, wave = np.asarray(time, float), np.asarray(wave, float)
    inside = (time >= start) & (time <= stop)
    if time.shape != wave.shape or not inside.any():
        raise ValueError(f"no sample between {start:g} and {stop:g} s")
    return float(wave[inside].max())


def value_at(time, wave, when):
    time, wave = np.asarray(time, float), np.asarray(wave, float)
    if time.shape != wave.shape or not time[0] <= when <= time[-1]:
        raise ValueError(f"{when:g} s is outside the run")
    return float(np.interp(when, time, wave))


def charge(time, current, start, stop):
    """Integral of current over [start, stop], trapezoidal, with the ends interpolated."""
    time, current = np.asarray(time, float), np.asarray(current, float)
    if time.shape != current.shape or not time[0] <= start < stop <= time[-1]:
        raise ValueError("the window must lie inside the run")
    inside = (time > start) & (time < stop)
    points = np.concatenate(([start], time[inside], [stop]))
    values = np.concatenate(([np.interp(start, time, current)], current[inside], [np.interp(stop, time, current)]))
    return float(np.trapezoid(values, points))


class BoundError(RuntimeError):
    """The bracket of a bisection does not hold the threshold."""


def bisect(trial, low, high, steps, quiet_low=False):
    """Least amplitude for which trial(amplitude) is true, by geometric bisection between checked bounds.

    quiet_low skips the trial of the lower bound, for a caller that knows it to be false.
    Returns (quiet, active): the largest amplitude found false and the smallest found true."""
    if not 0 < low < high or steps < 1:
        raise ValueError("bisect needs 0 < low < high and one step at least")
    if not quiet_low and trial(low):
        raise BoundError(f"the lower bound {low:g} already acts")
    if not trial(high):
        raise BoundError(f"the upper bound {high:g} does not act")
    for _ in range(steps):
        middle = math.sqrt(low * high)
        if trial(middle):
            high = middle
        else:
            low = middle
    return low, high


def steps_to_resolve(low, high, resolution):
    """Bisection steps that narrow a geometric bracket from high / low to resolution or finer."""
    if not 0 < low < high or not resolution > 1:
        raise ValueError("steps_to_resolve needs 0 < low < high and a resolution above 1")
    return max(1, math.ceil(math.log2(math.log(high / low) / math.log(resolution))))


def least_code(trial, codes=16):
    """Least code for which trial(code) is true, when every code above a true one is true too.

    Tries the most sensitive code, then the least, then bisects between a false and a true code:
    six trials where a walk from code 0 takes up to sixteen. None if the last code is false."""
    if codes < 2:
        raise ValueError("least_code needs two codes at least")
    low, high = 0, codes - 1
    if not trial(high):
        return None
    if trial(low):
        return low
    while high - low > 1:
        middle = (low + high) // 2
        if trial(middle):
            high = middle
        else:
            low = middle
    return high


def bisect_within(trial, guess, fallback, steps_for, quiet_low=False):
    """bisect() inside a narrow bracket guessed from an earlier threshold, and inside the wide
    fallback bracket when a bound of the guess fails its check. steps_for(low, high) gives the steps;
    quiet_low holds for the guess's lower bound only."""
    low, high = guess
    if fallback[0] <= low < high <= fallback[1]:
        try:
            return bisect(trial, low, high, steps_for(low, high), quiet_low)
        except BoundError:
            pass
    return bisect(trial, *fallback, steps_for(*fallback))


def trim_bits(code):
    """TRIM3..0 levels (0 or 1) for a code 0..15; leg k is on while bit k is 0."""
    if not 0 <= int(code) <= 15 or int(code) != code:
        raise ValueError(f"trim code {code!r} is not 0 to 15")
    return [(int(code) >> bit) & 1 for bit in range(4)]
