import json
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "tools"))

import well_loads  # noqa: E402

DIMS = ROOT / "build" / "gds" / "gw_bitcell.dims.json"


def junction(net, area, perimeter, shared):
    return {"net": net, "area_um2": area, "perimeter_um": perimeter, "shared_by": shared,
            "share_area_um2": area / shared, "share_perimeter_um": perimeter / shared}


def small_cell():
    devices = {}
    for name, model, width, drain, source in (
            ("XPG1", "nfet", 0.5, ("BL", 0.2, 2.0, 1), ("Q", 0.4, 3.0, 2)),
            ("XPG2", "nfet", 0.5, ("BLB", 0.2, 2.0, 1), ("QB", 0.4, 3.0, 2)),
            ("XPD1", "nfet", 1.0, ("Q", 0.4, 3.0, 2), ("VSS", 0.3, 2.4, 2)),
            ("XPD2", "nfet", 1.0, ("QB", 0.4, 3.0, 2), ("VSS", 0.3, 2.4, 2)),
            ("XPU1", "pfet", 0.8, ("Q", 0.3, 3.0, 1), ("VDD", 0.3, 2.0, 2)),
            ("XPU2", "pfet", 0.8, ("QB", 0.3, 3.0, 1), ("VDD", 0.3, 2.0, 2))):
        devices[name] = {"model": f"sky130_fd_pr__{model}_01v8", "w_um": width, "l_um": 0.15,
                         "drain": junction(*drain), "source": junction(*source)}
    return {"width_um": 2.0, "height_um": 4.0, "pwell_area_um2": 4.0, "pwell_perimeter_um": 8.0,
            "nwell_area_um2": 4.0, "junctions": devices}


def test_cell_load_takes_the_drawn_shares():
    text = well_loads.cell_load(small_cell())
    assert ("XPDON VSS VDD VSS VPW sky130_fd_pr__nfet_01v8 w={1*cells} l=0.15 nf={cells}\n"
            "+ ad={0.2*cells} as={0.15*cells} pd={1.5*cells} ps={1.2*cells}") in text
    assert "XPUON VDD VSS VDD VNW sky130_fd_pr__pfet_01v8 w={0.8*cells}" in text


def test_array_load_counts_every_cell():
    text = well_loads.array_load(small_cell())
    assert "w={1*cells} l=0.15 nf={cells}" in text
    assert "XPG1 VDD VSS VDD PWTAP sky130_fd_pr__nfet_01v8 w={0.5*bitcells}" in text
    # 16 rows of 17 cells of 4 um2, and two 34 um edges for each of 8 row pairs
    assert "sw_pw_dnw_cj*1e-12*1088/1.61+3.743e-16*sw_func_pw_dnw_cj*544/1.41" in text


def test_well_strip_spans_follow_the_pitch():
    text = well_loads.well_strip(small_cell())
    # a 2 um pitch puts the strap 4 um from the span centre, across a 4 um strip doubled
    assert "RP0 PWA0 PWS0 r={sw_pw_rs*4/8}" in text
    assert "sw_pw_dnw_cj*1e-12*32/1.61+3.743e-16*sw_func_pw_dnw_cj*16/1.41" in text


def test_a_drawing_without_junctions_is_refused(tmp_path):
    dims = small_cell()
    del dims["junctions"]["XPU2"]
    path = tmp_path / "dims.json"
    path.write_text(json.dumps(dims))
    with pytest.raises(well_loads.DrawingError, match="XPU2"):
        well_loads.load(path)
    with pytest.raises(well_loads.DrawingError, match="make gds"):
        well_loads.load(tmp_path / "missing.json")


def test_the_committed_loads_match_the_drawing():
    assert DIMS.is_file(), "the drawn cell's dimensions are missing: run make gds first"
    dims = well_loads.load(DIMS)
    for name, text in (("gw_cell_load", well_loads.cell_load(dims)), ("gw_array_load", well_loads.array_load(dims)),
                       ("gw_well_strip", well_loads.well_strip(dims))):
        assert (ROOT / "netlist" / f"{name}.sp").read_text() == text, f"{name}.sp is stale: run python3 tools/well_loads.py"
