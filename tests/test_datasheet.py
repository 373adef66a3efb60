import math
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "tools"))
import datasheet  # noqa: E402
from datasheet import DatasheetError  # noqa: E402

VALUES = """row,where,value,unit,netlist
ratio_pwell,tt,0.145,,layout
ratio_pwell,fs_hot,0.431,,layout
read_snm,sf_cold sample 29,256.1,mV,schematic
read_snm,tt sample 3,354.2,mV,schematic
"""

CONFIGURATION = """
[[spec]]
name = "ratio_pwell"
figure = "hit.ratio_pwell"
max = 0.5
about = "ratio"

[[spec]]
name = "read_snm"
figure = "snm.read_snm_mv"
min = 120
unit = "mV"
about = "snm"

[[spec]]
name = "model_agreement"
figure = "model.threshold_error_pct"
max = 20
"""


def entries():
    return [("ratio_pwell", "tt", 0.145, "", "layout"), ("ratio_pwell", "fs_hot", 0.431, "", "layout")]


def test_worst_of_a_max_row_in_both_orders():
    assert datasheet.worst(entries(), None, 0.5)[1] == "fs_hot"
    assert datasheet.worst(entries()[::-1], None, 0.5)[1] == "fs_hot"


def test_worst_of_a_min_row_in_both_orders():
    assert datasheet.worst(entries(), 0.2, None)[1] == "tt"
    assert datasheet.worst(entries()[::-1], 0.2, None)[1] == "tt"


def test_worst_needs_a_limit_and_a_value():
    with pytest.raises(DatasheetError):
        datasheet.worst(entries(), None, None)
    with pytest.raises(DatasheetError):
        datasheet.worst([], None, 0.5)


def test_figures_of_a_log(tmp_path):
    log = tmp_path / "command.log"
    log.write_text("trial pwell code 13 5.1 ua: flag 1\ncode = 13\nratio_pwell = 0.145466\ndetect_nwell_ua = nan\nnote = text\n")
    found = datasheet.figures(log)
    assert found["code"] == 13 and found["ratio_pwell"] == pytest.approx(0.145466)
    assert math.isnan(found["detect_nwell_ua"]) and "note" not in found


def test_missing_log_and_missing_figure_fail(tmp_path):
    with pytest.raises(DatasheetError):
        datasheet.figures(tmp_path / "command.log")
    for corner in datasheet.CORNERS:
        (tmp_path / "spec" / "hit" / corner).mkdir(parents=True)
        (tmp_path / "spec" / "hit" / corner / "command.log").write_text("code = 12\n")
    assert datasheet.bench_figures(tmp_path, "hit", ["code"])["fs_hot"]["code"] == 12
    with pytest.raises(DatasheetError):
        datasheet.bench_figures(tmp_path, "hit", ["code", "ratio_pwell"])


def test_row_table_known_answer(tmp_path):
    (tmp_path / "spec").mkdir()
    (tmp_path / "spec" / "values.csv").write_text(VALUES)
    configuration = tmp_path / "limits.toml"
    configuration.write_text(CONFIGURATION)
    text = datasheet.row_table(tmp_path, configuration, "t")
    assert "     - 0.431" in text and "     - fs_hot" in text and "extracted, met" in text
    assert "     - 256.1 mV" in text and "sf_cold sample 29" in text and "schematic, met" in text
    assert "not in this run" in text


def test_garbled_values_fail(tmp_path):
    path = tmp_path / "values.csv"
    path.write_text("row,where,value,unit,netlist\nratio_pwell,tt,lots,,layout\n")
    with pytest.raises(DatasheetError):
        datasheet.values(path)
    path.write_text("row,where,value,unit,netlist\n")
    with pytest.raises(DatasheetError):
        datasheet.values(path)


def test_netlist_label_names_the_extracted_cells(tmp_path):
    configuration = tmp_path / "main.toml"
    configuration.write_text('[[cell]]\nname = "gw_bbics"\nlayout = "build/gds/gw_bbics.gds"\n\n[[cell]]\nname = "gw_other"\n')
    drawn = datasheet.drawn_cells(configuration)
    assert drawn == ["gw_bbics"]
    assert datasheet.netlist_label("schematic", drawn) == "extracted gw_bbics; the rest schematic"
    assert datasheet.netlist_label("schematic", []) == "schematic"
    assert datasheet.netlist_label("layout", drawn) == "extracted"


def test_periphery_rows_say_that_the_sc_hd_cells_have_no_layout(tmp_path):
    (tmp_path / "spec").mkdir()
    (tmp_path / "spec" / "values.csv").write_text(
        "row,where,value,unit,netlist\nread_access,ss_cold,3.2,ns,schematic\nratio,tt,0.2,,schematic\n")
    configuration = tmp_path / "limits.toml"
    configuration.write_text('[[spec]]\nname = "read_access"\nfigure = "access.read_access_ns"\nmax = 5\nunit = "ns"\n\n'
                             '[[spec]]\nname = "ratio"\nfigure = "hit.ratio_pwell"\nmax = 0.5\n')
    text = datasheet.row_table(tmp_path, configuration, "t")
    access, ratio = text.split("   * - ratio")
    assert datasheet.PERIPHERY_NOTE in access and datasheet.PERIPHERY_NOTE not in ratio
