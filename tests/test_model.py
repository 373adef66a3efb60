import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from model import forms  # noqa: E402
from model.error import ErrorModel  # noqa: E402
from model.parameters import ParameterError, Parameters  # noqa: E402


def parameters(**changes):
    values = {
        "temperature": 27, "r_leg_all_on": 30e3, "r_leg_step0": 2.5e3, "r_leg_step1": 5e3, "r_leg_step2": 10e3,
        "r_leg_step3": 20e3, "z_ref": 10e3, "c_pw": 1e-12, "v_rest": 0.28, "reference_offset": 0.0,
        "replica_current": 250e-9, "trip_current": 1e-6, "hold_current": 1.2e-6, "v_trip_spread": 4e-3,
        "noise_current": 2e-9, "slope_voltage": 0.034, "latch_charge": 30e-15,
        "junction_rise": [0.0, 0.2], "junction_current": [0.0, 0.0],
    }
    return Parameters(values | changes)


def test_thermal_voltage():
    assert forms.thermal_voltage(27) == pytest.approx(0.025865, rel=1e-4)


def test_trip_margin_form():
    margin = forms.trip_margin_form(1.3, 27, 9e-6, 1e-6, 6.25)
    assert margin == pytest.approx(1.3 * 0.025865 * math.log(56.25), rel=1e-4)
    with pytest.raises(ValueError):
        forms.trip_margin_form(1.3, 27, -9e-6, 1e-6, 6.25)


def test_leg_resistance_adds_the_legs_that_are_off():
    steps = [1.0, 2.0, 4.0, 8.0]
    assert forms.leg_resistance(0, 12.0, steps) == 12.0
    assert forms.leg_resistance(15, 12.0, steps) == 27.0
    assert forms.leg_resistance(5, 12.0, steps) == 17.0
    with pytest.raises(ValueError):
        forms.leg_resistance(16, 12.0, steps)


def test_detection_threshold_known_answer():
    # R C = 50 ns: I = (0.1 V / 50 kohm) / (1 - 1/e)
    assert forms.detection_threshold(0.1, 50e3, 1e-12) == pytest.approx(2e-6 / (1 - math.exp(-1)), rel=1e-9)
    # a long pulse needs only the DC current, a short one the charge
    assert forms.detection_threshold(0.1, 50e3, 1e-15) == pytest.approx(2e-6, rel=1e-6)
    assert forms.detection_threshold(0.1, 50e3, 1e-9) == pytest.approx(0.1 * 1e-9 / 50e-9, rel=1e-3)
    with pytest.raises(ValueError):
        forms.detection_threshold(-0.1, 50e3, 1e-12)


def test_return_resistance_adds_the_reference():
    assert forms.return_resistance(60e3, 10e3) == 70e3
    with pytest.raises(ValueError):
        forms.return_resistance(0.0, 10e3)


def test_well_rise_without_junctions_matches_the_closed_form():
    table = forms.Junctions([0.0, 0.3], [0.0, 0.0])
    closed = forms.well_rise(3e-6, 50e3, 1e-12)
    assert forms.well_rise(3e-6, 50e3, 1e-12, table) == pytest.approx(closed, rel=1e-5)
    threshold = forms.junction_threshold(0.1, 50e3, 1e-12, table)
    assert threshold == pytest.approx(forms.detection_threshold(0.1, 50e3, 1e-12), rel=1e-5)


def test_junctions_raise_the_threshold():
    # a linear junction of 50 kohm halves the resistance to ground
    table = forms.Junctions([0.0, 0.3], [0.0, 0.3 / 50e3])
    threshold = forms.junction_threshold(0.1, 50e3, 1e-12, table)
    assert threshold == pytest.approx(forms.detection_threshold(0.1, 25e3, 1e-12), rel=1e-4)


def test_junction_table_refuses_garbled_input():
    with pytest.raises(ValueError):
        forms.Junctions([0.0, 0.1, 0.05], [0.0, 1e-7, 2e-7])
    with pytest.raises(ValueError):
        forms.Junctions([0.0], [0.0])


def test_noise_current_of_a_white_density():
    # white noise through a 50 ns average: sigma^2 = S / (2 t_p)
    frequency = np.linspace(0, 2e9, 400001)
    density = np.full_like(frequency, 1e-12)
    assert forms.noise_current(frequency, density) == pytest.approx(1e-12 / math.sqrt(2 * 50e-9), rel=2e-2)
    with pytest.raises(ValueError):
        forms.noise_current(frequency[:10], density[:9])
    with pytest.raises(ValueError):
        forms.noise_current([1e3, 1e4], [1e-12, math.nan])


def test_threshold_spread_and_miss_probability():
    assert forms.threshold_spread(3e-9, 4e-9) == pytest.approx(5e-9)
    assert forms.miss_probability(10e-6, 10e-6, 1e-6) == pytest.approx(0.5)
    assert forms.miss_probability(12e-6, 10e-6, 1e-6) == pytest.approx(0.02275, rel=1e-3)
    assert forms.miss_probability(8e-6, 10e-6, 1e-6) == pytest.approx(1 - 0.02275, rel=1e-3)
    assert forms.no_code_share(10e-6, 1e-6, 12e-6) == pytest.approx(0.02275, rel=1e-3)
    with pytest.raises(ValueError):
        forms.threshold_spread(-1e-9, 0.0)


def test_worst_threshold_in_both_orders():
    assert forms.worst_threshold([4e-6, 5e-6]) == 5e-6
    assert forms.worst_threshold([5e-6, 4e-6]) == 5e-6
    with pytest.raises(ValueError):
        forms.worst_threshold([])
    with pytest.raises(ValueError):
        forms.worst_threshold([4e-6, math.nan])


def test_error_pct_in_both_orders():
    assert forms.error_pct(6e-6, 5e-6) == pytest.approx(20.0)
    assert forms.error_pct(4e-6, 5e-6) == pytest.approx(20.0)
    with pytest.raises(ValueError):
        forms.error_pct(5e-6, 0.0)


def test_trip_margin_from_the_replica_form():
    # 1 uA against 250 nA over 96 units of 4 um and eight: a current ratio of 48
    model = ErrorModel(parameters(temperature=27, slope_voltage=0.034))
    assert model.trip_margin == pytest.approx(0.034 * math.log(48), rel=1e-9)
    shifted = ErrorModel(parameters(reference_offset=0.01))
    assert shifted.trip_margin == pytest.approx(0.034 * math.log(48) + 0.01, rel=1e-9)
    # a replica current above the trip current's share gives a negative margin
    assert ErrorModel(parameters(replica_current=48e-6)).trip_margin == pytest.approx(-0.034 * math.log(4), rel=1e-9)
    with pytest.raises(ValueError):
        ErrorModel(parameters(replica_current=0.0)).trip_margin
    assert ErrorModel(parameters()).hold_current == 1.2e-6


def test_error_model_composes_the_forms():
    model = ErrorModel(parameters())
    margin = 0.034 * math.log(48)
    resistance = 30e3 + 2.5e3 + 20e3 + 10e3
    assert model.resistance(9) == pytest.approx(resistance)
    assert model.threshold(9, form="plain") == pytest.approx(forms.detection_threshold(margin, resistance, 1e-12), rel=1e-9)
    assert model.threshold(9, form="static") == pytest.approx(forms.detection_threshold(margin, resistance, 1e-12), rel=1e-5)
    assert model.threshold(9) > model.threshold(9, form="static")
    with pytest.raises(ValueError):
        model.threshold(9, form="fast")
    assert model.threshold(15) < model.threshold(0)
    assert model.spread(9) > 0


def test_parameters_round_trip(tmp_path):
    path = tmp_path / "parameters.txt"
    parameters().write(path)
    assert Parameters.read(path) == parameters()


def test_parameters_refuse_a_missing_or_garbled_value():
    text = parameters().text()
    with pytest.raises(ParameterError):
        Parameters.parse(text.replace("z_ref = ", "z_ref_old = "))
    with pytest.raises(ParameterError):
        Parameters.parse(text.replace("c_pw = 1e-12", "c_pw ="))
    with pytest.raises(ParameterError):
        Parameters.parse(text.replace("c_pw = 1e-12", "c_pw = one"))
    with pytest.raises(ParameterError):
        Parameters.parse(text.replace("junction_current = 0 0", "junction_current = 0"))
    with pytest.raises(ParameterError):
        Parameters.parse(text.replace("replica_current = ", "replica = "))


def test_trigger_excess_known_answer():
    assert forms.trigger_excess(0.1, 0.1, 1e-6, 0.03) == 0.0
    assert forms.trigger_excess(0.13, 0.1, 1e-6, 0.03) == pytest.approx(1e-6 * (math.e - 1))
    assert forms.trigger_excess(0.07, 0.1, 1e-6, 0.03) == pytest.approx(1e-6 * (math.exp(-1) - 1))


def test_latch_threshold_grows_with_the_latch_charge():
    table = forms.Junctions([0.0, 0.3], [0.0, 0.0])
    static = forms.junction_threshold(0.12, 70e3, 1e-12, table)
    light = forms.latch_threshold(0.12, 70e3, 1e-12, table, 1.3e-6, 0.034, 1e-15, forms.FLAG_WINDOW)
    heavy = forms.latch_threshold(0.12, 70e3, 1e-12, table, 1.3e-6, 0.034, 60e-15, forms.FLAG_WINDOW)
    # a light latch flips once the well has passed the trip for a moment after the pulse's end
    assert static < light < static * 1.1
    assert heavy > light * 1.1
    with pytest.raises(ValueError):
        forms.latch_threshold(0.12, 70e3, 1e-12, table, 1.3e-6, 0.034, 30e-15, 40e-9)
