import pathlib
import sys

import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1] / "tools"))
import ci_cost  # noqa: E402
from ci_cost import CostError  # noqa: E402


def test_minutes_known_answer():
    runs = [("pattern", "tt", 1200, 2150), ("pattern", "ss_cold", 600, 2160), ("powerup", "tt_sample_1", 6, 60),
            ("powerup", "tt_sample_2", 54, 80), ("pattern", "ff_hot_temp_105", 300, 2100)]
    table = ci_cost.collect(runs)
    assert table[("pattern", "nominal")]["tt"] == [1, 1200, 2150]
    assert table[("powerup", "samples")]["tt"] == [2, 60, 80]
    assert table[("pattern", "temp_105")]["ff_hot"] == [1, 300, 2100]
    assert ci_cost.total_minutes(table) == pytest.approx(36.0)


def test_order_does_not_matter():
    runs = [("snm", "fs_hot_sample_3", 10, 90.0), ("snm", "fs_hot_sample_1", 50, 70.0)]
    assert ci_cost.collect(runs) == ci_cost.collect(runs[::-1])
    assert ci_cost.collect(runs)[("snm", "samples")]["fs_hot"] == [2, 60, 90.0]


def test_sorted_table_rows():
    text = ci_cost.render(ci_cost.collect([("trim", "tt", 60, 100), ("access", "tt", 120, 2000)]), "t")
    assert text.index("* - access") < text.index("* - trim")
    assert "     - 3.0" in text


@pytest.mark.parametrize("name", ["nokit", "tt_sample_x", "ttx", ""])
def test_unknown_run_folder_fails(name):
    with pytest.raises(CostError):
        ci_cost.collect([("pattern", name, 10, 1)])


def test_empty_and_negative_fail():
    with pytest.raises(CostError):
        ci_cost.collect([])
    with pytest.raises(CostError):
        ci_cost.collect([("pattern", "tt", -1, 1)])


def test_missing_log_fails(tmp_path):
    with pytest.raises(CostError):
        ci_cost.run_seconds(tmp_path / "run.log")


RUSAGE = """Maximum ngspice program size = 2157.195 MB.
Current ngspice program size = 2149.645 MB.
Transient iterations = 6753
Transient timepoints = 1448
Accepted timepoints = 1161
Rejected timepoints = 287
"""


def test_peak_of_ngspice_and_of_a_command():
    assert ci_cost.peak_mb(RUSAGE) == pytest.approx(2157.195)
    assert ci_cost.peak_mb("Maximum ngspice program size =  114.953 MB.\n") == pytest.approx(114.953)
    assert ci_cost.peak_mb("code = 13\npeak resident memory = 812.5 MB\n") == pytest.approx(812.5)


def test_peak_takes_the_larger_in_both_orders():
    first = "Maximum ngspice program size = 300.0 MB.\npeak resident memory = 900.0 MB\n"
    second = "peak resident memory = 900.0 MB\nMaximum ngspice program size = 300.0 MB.\n"
    assert ci_cost.peak_mb(first) == ci_cost.peak_mb(second) == pytest.approx(900.0)


def test_missing_or_garbled_peak_fails():
    with pytest.raises(CostError):
        ci_cost.peak_mb("Maximum ngspice program size = lots MB.\n")


def test_transient_statistics_known_answer():
    assert ci_cost.transient_statistics(RUSAGE) == {"points": 1448, "rejected": 287, "iterations": 6753}
    text = ci_cost.render_detail([("pattern", "tt", 600, ci_cost.transient_statistics(RUSAGE))], "t")
    assert "     - 20 %" in text and "     - 4.66" in text and "     - 10.0" in text


def test_missing_statistics_fail():
    with pytest.raises(CostError):
        ci_cost.transient_statistics(RUSAGE.replace("Rejected timepoints = 287", ""))
    with pytest.raises(CostError):
        ci_cost.transient_statistics(RUSAGE.replace("Rejected timepoints = 287", "Rejected timepoints = 2000"))


def test_fault_reruns_are_runs_of_their_own(tmp_path):
    (tmp_path / "spec" / "hit" / "tt").mkdir(parents=True)
    (tmp_path / "faults" / "short_leg" / "run" / "spec" / "model" / "ff_hot").mkdir(parents=True)
    found = ci_cost.run_folders(tmp_path)
    assert [bench for bench, _ in found] == ["hit", "model, fault short_leg"]
    assert found[1][1].name == "ff_hot"


def test_a_folder_without_runs_fails(tmp_path):
    with pytest.raises(CostError):
        ci_cost.run_folders(tmp_path)
