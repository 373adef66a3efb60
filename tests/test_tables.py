import math
import pathlib
import shutil
import sys

import numpy as np
import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1] / "tools"))

import tables  # noqa: E402
from tables import TableError  # noqa: E402

THERMAL_VOLTAGE = 1.380649e-23 * 300.15 / 1.602176634e-19


def write_wrdata(path, names, rows):
    lines = [" ".join(names)]
    lines += [" ".join(f"{value:.8e}" for value in row) for row in rows]
    path.write_text("\n".join(lines) + "\n")


# wrdata parsing

def test_wrdata_reads_named_columns(tmp_path):
    path = tmp_path / "sweep.txt"
    write_wrdata(path, ["v-sweep", "i(vi0)", "i(vi1)"], [[0.0, 1e-9, 2e-9], [0.1, 3e-9, 5e-9]])
    data = tables.read_wrdata(path, ["i(vi0)", "i(vi1)"], rows=2)
    assert data["scale"] == pytest.approx([0.0, 0.1])
    assert data["i(vi1)"] == pytest.approx([2e-9, 5e-9])


def test_wrdata_missing_file(tmp_path):
    with pytest.raises(TableError):
        tables.read_wrdata(tmp_path / "absent.txt", ["i(vi0)"])


@pytest.mark.parametrize("text", [
    "",
    "v-sweep i(vi0)\n",
    "v-sweep i(vi0)\n0.0 1e-9\n0.1\n",
    "v-sweep i(vi0)\n0.0 1e-9\n0.1 nan\n",
    "v-sweep i(vi0)\n0.0 1e-9\n0.1 1.0e-9x\n",
    "v-sweep i(vi9)\n0.0 1e-9\n0.1 2e-9\n",
])
def test_wrdata_garbled(tmp_path, text):
    path = tmp_path / "sweep.txt"
    path.write_text(text)
    with pytest.raises(TableError):
        tables.read_wrdata(path, ["i(vi0)"])


def test_wrdata_truncated_sweep(tmp_path):
    path = tmp_path / "sweep.txt"
    write_wrdata(path, ["v-sweep", "i(vi0)"], [[0.0, 1e-9], [0.1, 2e-9]])
    with pytest.raises(TableError):
        tables.read_wrdata(path, ["i(vi0)"], rows=3)


@pytest.mark.skipif(shutil.which("ngspice") is None, reason="ngspice not installed")
def test_ngspice_failure_raises(tmp_path):
    deck = "* broken\nx1 a b no_such_cell\nv1 a 0 1\n.control\nop\nquit\n.endc\n.end\n"
    with pytest.raises(TableError):
        tables.run_ngspice(deck, tmp_path)


# gm/ID, gds, threshold, fT

def test_gm_over_id_exponential():
    slope_factor = 1.4
    vgs = np.linspace(0.0, 0.4, 41)
    current = 1e-12 * np.exp(vgs / (slope_factor * THERMAL_VOLTAGE))
    expected = 1 / (slope_factor * THERMAL_VOLTAGE)
    assert tables.gm_over_id(vgs, current) == pytest.approx(np.full(41, expected), rel=1e-3)


def test_gm_over_id_square_law():
    vgs = np.linspace(0.6, 1.8, 121)
    current = 2e-4 * (vgs - 0.45) ** 2
    ratio = tables.gm_over_id(vgs, current)
    assert ratio[40:80] == pytest.approx(2 / (vgs[40:80] - 0.45), rel=2e-3)
    gm = tables.transconductance(vgs, current)
    assert gm[40:80] == pytest.approx(4e-4 * (vgs[40:80] - 0.45), rel=2e-3)


def test_gm_over_id_rejects_bad_sweeps():
    vgs = np.linspace(0, 1, 11)
    with pytest.raises(TableError):
        tables.gm_over_id(vgs, np.linspace(-1e-9, 1e-6, 11))
    with pytest.raises(TableError):
        tables.gm_over_id(vgs[::-1], np.linspace(1e-9, 1e-6, 11))
    with pytest.raises(TableError):
        tables.gm_over_id(vgs, np.linspace(1e-9, 1e-6, 10))


def test_output_conductance():
    low = np.array([1.00e-4, 2.00e-4])
    high = np.array([1.01e-4, 1.98e-4])
    assert tables.output_conductance(low, high, 0.1) == pytest.approx([1e-5, -2e-5])
    with pytest.raises(TableError):
        tables.output_conductance(low, high, 0.0)


@pytest.mark.parametrize("vth", [0.35, 0.62])
def test_threshold_square_law(vth):
    vgs = np.linspace(0, 1.8, 181)
    overdrive = np.clip(vgs - vth, 0, None)
    current = 1e-4 * overdrive ** 2 + 1e-12
    assert tables.threshold(vgs, current) == pytest.approx(vth, abs=0.01)


def test_threshold_needs_current():
    with pytest.raises(TableError):
        tables.threshold(np.linspace(0, 1, 11), np.zeros(11))


def test_transit_frequency():
    assert tables.transit_frequency(2 * math.pi * 1e-3, 1e-15) == pytest.approx(1e12)
    with pytest.raises(TableError):
        tables.transit_frequency(1e-3, 0.0)


# crossings and delays

def ramp(time, start, width, low, high):
    return low + (high - low) * np.clip((time - start) / width, 0, 1)


def test_crossing_both_directions():
    time = np.linspace(0, 4e-9, 4001)
    signal = ramp(time, 1e-9, 1e-10, 0, 1.8) - ramp(time, 3e-9, 1e-10, 0, 1.8)
    assert tables.crossing(time, signal, 0.9, rising=True) == pytest.approx(1.05e-9, abs=1e-12)
    assert tables.crossing(time, signal, 0.9, rising=False) == pytest.approx(3.05e-9, abs=1e-12)
    assert tables.crossing(time, -signal, -0.9, rising=True) == pytest.approx(3.05e-9, abs=1e-12)
    with pytest.raises(TableError):
        tables.crossing(time, signal, 0.9, rising=True, after=2e-9)


def inverter_waveforms(fall_delay, rise_delay, start_high=False, supply=1.8):
    time = np.linspace(0, 5e-9, 5001)
    edge = 1e-10
    step_in = ramp(time, 1e-9, edge, 0, supply) - ramp(time, 3e-9, edge, 0, supply)
    first_out, second_out = (rise_delay, fall_delay) if start_high else (fall_delay, rise_delay)
    step_out = ramp(time, 1e-9 + first_out, edge, 0, supply) \
        - ramp(time, 3e-9 + second_out, edge, 0, supply)
    if start_high:
        return time, supply - step_in, step_out
    return time, step_in, supply - step_out


@pytest.mark.parametrize("fall_delay,rise_delay", [(50e-12, 80e-12), (80e-12, 50e-12)])
@pytest.mark.parametrize("start_high", [False, True])
def test_inverter_delays(fall_delay, rise_delay, start_high):
    time, vin, vout = inverter_waveforms(fall_delay, rise_delay, start_high)
    fall, rise = tables.inverter_delays(time, vin, vout, 1.8)
    assert fall == pytest.approx(fall_delay, abs=1e-12)
    assert rise == pytest.approx(rise_delay, abs=1e-12)


def test_inverter_delays_stuck_output():
    time, vin, _ = inverter_waveforms(50e-12, 80e-12)
    with pytest.raises(TableError):
        tables.inverter_delays(time, vin, np.full_like(time, 1.8), 1.8)


def test_worst_both_orders():
    assert tables.worst([50e-12, 80e-12]) == 80e-12
    assert tables.worst([80e-12, 50e-12]) == 80e-12
    with pytest.raises(TableError):
        tables.worst([])


# deck

def test_deck_devices(tmp_path):
    devices = tables.device_list()
    assert ("sky130_fd_pr__pfet_01v8_lvt", 0.15) not in devices
    assert ("sky130_fd_pr__pfet_01v8_lvt", 0.35) in devices
    assert ("sky130_fd_pr__nfet_01v8", 0.15) in devices
    deck = tables.sweep_deck(tmp_path / "sky130.lib.spice", "tt", devices)
    mos_lines = [line for line in deck.splitlines() if line.startswith("x") and "_fd_pr__" in line]
    assert mos_lines
    for line in mos_lines:
        for key in ("ad=", "as=", "pd=", "ps="):
            assert key in line


def test_library_path_needs_pdk_root(monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(TableError, match="PDK_ROOT is not set"):
        tables.library_path()


def test_library_path_wrong_kit(monkeypatch, tmp_path):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "nokit"))
    with pytest.raises(TableError, match="model library not found"):
        tables.library_path()
