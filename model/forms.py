"""Forms of the p-well error model, in SI units.

The well-current noise is an estimate from .noise: ngspice has no periodic noise analysis and its
devices are silent in transient, so the noise of the clocked sensor is taken from the small-signal
noise of the well at rest.
"""

import math

import numpy as np
from scipy import integrate, optimize, stats

BOLTZMANN = 1.380649e-23
CHARGE = 1.602176634e-19
ZERO_CELSIUS = 273.15
PULSE_WIDTH = 50e-9
# FLAG is read up to 100 ns after the pulse starts
FLAG_WINDOW = 100e-9


def thermal_voltage(temperature):
    """kT/q at a temperature in degrees Celsius."""
    return BOLTZMANN * (temperature + ZERO_CELSIUS) / CHARGE


def trip_margin_form(slope, temperature, trip_current, reference_current, width_ratio):
    """Delta V = n (kT/q) ln(I_hold W_R / (I_R W_2)), with I_hold the current at which MN2 trips;
    width_ratio is W_R / W_2."""
    if min(slope, trip_current, reference_current, width_ratio) <= 0:
        raise ValueError("the trip margin form needs positive slope, currents and width ratio")
    return slope * thermal_voltage(temperature) * math.log(trip_current * width_ratio / reference_current)


def leg_resistance(code, all_on, increments):
    """R_leg at a code: the resistance with every leg on, plus the increment of each leg that is off.

    increments[k] is R_leg(2**k) - R_leg(0); leg k is off while bit k of the code is 1."""
    if len(increments) != 4 or not 0 <= int(code) <= 15 or int(code) != code:
        raise ValueError(f"code {code!r} or increments {increments!r} do not fit four legs")
    return all_on + sum(increment for bit, increment in enumerate(increments) if (int(code) >> bit) & 1)


def return_resistance(leg, reference):
    """R = R_leg + Z_ref: the hit current returns through the legs into PWREF."""
    if leg <= 0 or reference < 0:
        raise ValueError("R_leg must be positive and Z_ref not negative")
    return leg + reference


def detection_threshold(trip_margin, resistance, capacitance, width=PULSE_WIDTH):
    """I_det = (Delta V / R) / (1 - exp(-t_p / (R C_pw))) for a rectangular pulse of width t_p."""
    if min(trip_margin, resistance, capacitance, width) <= 0:
        raise ValueError("the threshold form needs a positive margin, resistance, capacitance and width")
    return trip_margin / resistance / -math.expm1(-width / (resistance * capacitance))


class Junctions:
    """Current that the array's junctions take from the well, against the tap's rise above rest.

    Made from a DC sweep of a current into the hit span: the injected current less the current
    that reaches the tap, at the tap voltage of each point."""

    def __init__(self, rise, current):
        rise, current = np.asarray(rise, float), np.asarray(current, float)
        if rise.shape != current.shape or rise.size < 2 or np.any(np.diff(rise) <= 0):
            raise ValueError("the junction table needs two or more points of rising tap voltage")
        self.rise, self.current = rise, current - np.interp(0.0, rise, current)

    def __call__(self, rise):
        if rise > self.rise[-1]:
            slope = (self.current[-1] - self.current[-2]) / (self.rise[-1] - self.rise[-2])
            return float(self.current[-1] + slope * (rise - self.rise[-1]))
        return float(np.interp(rise, self.rise, self.current))


def trigger_excess(rise, trip_margin, hold_current, slope_voltage):
    """MN2's excess over the hold pmos: I_hold (exp((v - Delta V) / (n kT/q)) - 1), subthreshold."""
    return hold_current * math.expm1((rise - trip_margin) / slope_voltage)


class Well:
    """The p-well tap as seen by a hit: C_pw charged through R = R_leg + Z_ref and the array's junctions,
    and the latch, which flips once MN2's excess over the hold has taken its charge from OUTA."""

    def __init__(self, resistance, capacitance, junctions=None, width=PULSE_WIDTH):
        if min(resistance, capacitance, width) <= 0:
            raise ValueError("the well needs a positive resistance, capacitance and pulse width")
        self.resistance, self.capacitance, self.junctions, self.width = resistance, capacitance, junctions, width

    def loss(self, rise):
        return 0.0 if self.junctions is None else self.junctions(rise)

    def slope(self, current, rise):
        return (current - rise / self.resistance - self.loss(rise)) / self.capacitance

    def rise(self, current):
        """Tap rise at the end of a pulse, from rest."""
        if self.junctions is None:
            return current * self.resistance * -math.expm1(-self.width / (self.resistance * self.capacitance))
        solution = integrate.solve_ivp(lambda time, state: [self.slope(current, state[0])], (0.0, self.width), [0.0],
                                       rtol=1e-7, atol=1e-9, max_step=self.width / 50)
        if not solution.success:
            raise ValueError(f"the well rise did not integrate: {solution.message}")
        return float(solution.y[0, -1])

    def latch_charge(self, current, trip_margin, hold_current, slope_voltage, window):
        """Largest charge that MN2's excess has taken from OUTA within the window after the pulse starts.

        The charge never goes below zero, because the hold pmos holds OUTA at VDD."""
        def slope(time, state):
            rise, charge = state
            drive = current if time < self.width else 0.0
            excess = trigger_excess(rise, trip_margin, hold_current, slope_voltage)
            return [self.slope(drive, rise), excess if charge > 0 or excess > 0 else 0.0]

        state, largest = [0.0, 0.0], 0.0
        for start, stop in ((0.0, self.width), (self.width, window)):
            solution = integrate.solve_ivp(slope, (start, stop), state, rtol=1e-7, atol=[1e-9, 1e-21],
                                           max_step=self.width / 100)
            if not solution.success:
                raise ValueError(f"the well and latch did not integrate: {solution.message}")
            state = [float(solution.y[0, -1]), max(float(solution.y[1, -1]), 0.0)]
            largest = max(largest, float(solution.y[1].max()))
        return largest


def well_rise(current, resistance, capacitance, junctions=None, width=PULSE_WIDTH):
    """Tap rise at the end of a pulse: C_pw dv/dt = I - v / R - I_j(v), from rest."""
    return Well(resistance, capacitance, junctions, width).rise(current)


def junction_threshold(trip_margin, resistance, capacitance, junctions, width=PULSE_WIDTH):
    """The least pulse current whose well rise reaches the trip margin, with the junctions' loss."""
    well = Well(resistance, capacitance, junctions, width)
    low = detection_threshold(trip_margin, resistance, capacitance, width)
    high = 2 * low
    while well.rise(high) < trip_margin:
        high *= 2
        if high > 1e3 * low:
            raise ValueError("the junctions hold the well below the trip margin")
    return optimize.brentq(lambda current: well.rise(current) - trip_margin, low, high, xtol=low * 1e-6)


def latch_threshold(trip_margin, resistance, capacitance, junctions, hold_current, slope_voltage, latch_charge,
                    window, width=PULSE_WIDTH):
    """The least pulse current for which MN2 takes the latch's charge from OUTA within the window."""
    if min(hold_current, slope_voltage, latch_charge) <= 0 or window <= width:
        raise ValueError("the latch needs a positive hold, slope and charge, and a window past the pulse")
    well = Well(resistance, capacitance, junctions, width)

    def short(current):
        return well.latch_charge(current, trip_margin, hold_current, slope_voltage, window) - latch_charge

    low = 0.5 * detection_threshold(trip_margin, resistance, capacitance, width)
    high = 2 * low
    while short(high) < 0:
        high *= 2
        if high > 1e3 * low:
            raise ValueError("no pulse current flips the latch")
    if short(low) >= 0:
        raise ValueError("half the static threshold already flips the latch")
    return optimize.brentq(short, low, high, xtol=low * 1e-5)


def noise_current(frequency, spectrum, width=PULSE_WIDTH):
    """RMS of the well current's noise averaged over the pulse: sqrt of the integral of S_i(f) sinc^2(f t_p).

    spectrum is the input-referred current noise density in A/sqrt(Hz) at each frequency."""
    frequency, spectrum = np.asarray(frequency, float), np.asarray(spectrum, float)
    if frequency.shape != spectrum.shape or frequency.size < 2 or np.any(np.diff(frequency) <= 0):
        raise ValueError("the noise spectrum needs two or more points at rising frequencies")
    if np.any(~np.isfinite(spectrum)) or np.any(spectrum < 0):
        raise ValueError("the noise spectrum holds a negative or non-finite density")
    return math.sqrt(np.trapezoid(spectrum ** 2 * np.sinc(frequency * width) ** 2, frequency))


def threshold_spread(offset_spread, noise):
    """Standard deviation of the threshold, offset and noise being independent."""
    if offset_spread < 0 or noise < 0:
        raise ValueError("spreads cannot be negative")
    return math.hypot(offset_spread, noise)


def miss_probability(upset, threshold, spread):
    """Probability that a die's threshold lies above a hit at the upset threshold."""
    if upset <= 0 or threshold <= 0 or spread < 0:
        raise ValueError("miss probability needs positive currents and a spread not negative")
    if spread == 0:
        return float(threshold > upset)
    return float(stats.norm.sf((upset - threshold) / spread))


def no_code_share(threshold_last_code, spread, reference):
    """Share of dies whose last code does not flag on the reference current (p-well side)."""
    if threshold_last_code <= 0 or reference <= 0 or spread < 0:
        raise ValueError("no-code share needs positive currents and a spread not negative")
    if spread == 0:
        return float(threshold_last_code > reference)
    return float(stats.norm.sf((reference - threshold_last_code) / spread))


def worst_threshold(thresholds):
    """The highest threshold of a set of samples, the least sensitive die."""
    values = [float(value) for value in thresholds]
    if not values or not all(math.isfinite(value) for value in values):
        raise ValueError("worst threshold needs finite values")
    return max(values)


def error_pct(model, transistors):
    """|model - transistors| / transistors, in per cent."""
    if not transistors > 0 or not math.isfinite(model):
        raise ValueError("the transistor threshold must be positive and the model's finite")
    return abs(model - transistors) / transistors * 100
