import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "tools"))

import cell_substrate  # noqa: E402

DIMS = {
    "width_um": 2.0, "height_um": 4.0, "pwell_area_um2": 3.0, "nwell_area_um2": 5.0,
    "pins": {"BL": {"layer": "met1", "x_um": 0.2}, "VPW": {"layer": "met2", "y_um": 0},
             "WL": {"layer": "met2", "y_um": 0.4}, "VDD": {"layer": "met2", "y_um": 3.0},
             "VNW": {"layer": "met2", "y_um": 4.0}},
}

EXTRACTED = """* cell, extracted by Magic
.subckt cell BL WL VDD VSS VNW VPW
X0 q WL BL VPW sky130_fd_pr__nfet_01v8 w=0.84 l=0.15
Cw0 BL untied_substrate 2e-16
Cw1 VDD untied_substrate 1e-16
Cw2 VNW untied_substrate 9e-16
Cw3 VPW untied_substrate 1e-16
Cw4 WL untied_substrate 1e-16
Cw5 q untied_substrate 8e-17
Cw6 BL WL 5e-17
Rfloat0 untied_substrate 0 1e15
Rsubstrate untied_substrate 0 1m
.ends cell
"""


def test_each_net_goes_to_the_well_under_its_wiring():
    text = cell_substrate.place(EXTRACTED, "cell", DIMS)
    # the p-well is 1.5 um of the 4 um height: a bit line gets 0.375 of its capacitance on VPW
    assert "Cw0p BL VPW 7.5e-17" in text and "Cw0n BL VNW 1.25e-16" in text
    # a rail over the n-well goes wholly to VNW, one over the p-well wholly to VPW
    assert "Cw1n VDD VNW 1e-16" in text and "Cw1p" not in text
    assert "Cw4p WL VPW 1e-16" in text and "Cw4n" not in text
    # a net without a pin takes the p-well's share of the area, 3 of 8 um2
    assert "Cw5p q VPW 3e-17" in text and "Cw5n q VNW 5e-17" in text
    # the wells' own capacitance to the substrate node and its ties are gone; other wiring stays
    assert not [line for line in text.splitlines() if not line.startswith("*") and "untied_substrate" in line]
    assert "Cw6 BL WL 5e-17" in text


def test_an_extraction_without_a_substrate_node_is_refused():
    plain = EXTRACTED.replace("untied_substrate", "VSS")
    with pytest.raises(cell_substrate.ExtractionError, match="no capacitance to untied_substrate"):
        cell_substrate.place(plain, "cell", DIMS)


def test_missing_dimensions_are_named():
    with pytest.raises(cell_substrate.ExtractionError, match="pins"):
        cell_substrate.place(EXTRACTED, "cell", {k: v for k, v in DIMS.items() if k != "pins"})


def test_a_missing_extraction_fails_with_its_path(tmp_path, capsys):
    (tmp_path / "cell.dims.json").write_text("{}")
    assert cell_substrate.main(["--dims", str(tmp_path), "--extracted", str(tmp_path), "--out", str(tmp_path / "o"), "cell"]) == 1
    assert "cell.spice not found" in capsys.readouterr().err
