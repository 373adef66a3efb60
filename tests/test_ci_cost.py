import pathlib
import sys

import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1] / "tools"))
import ci_cost  # noqa: E402
from ci_cost import CostError  # noqa: E402


def test_minutes_known_answer():
    runs = [("pattern", "tt", 1200), ("pattern", "ss_cold", 600), ("powerup", "tt_sample_1", 6),
            ("powerup", "tt_sample_2", 54), ("pattern", "ff_hot_temp_105", 300)]
    table = ci_cost.collect(runs)
    assert table[("pattern", "nominal")]["tt"] == [1, 1200]
    assert table[("powerup", "samples")]["tt"] == [2, 60]
    assert table[("pattern", "temp_105")]["ff_hot"] == [1, 300]
    assert ci_cost.total_minutes(table) == pytest.approx(36.0)


def test_order_does_not_matter():
    runs = [("snm", "fs_hot_sample_3", 10), ("snm", "fs_hot_sample_1", 50)]
    assert ci_cost.collect(runs) == ci_cost.collect(runs[::-1])
    assert ci_cost.collect(runs)[("snm", "samples")]["fs_hot"] == [2, 60]


def test_sorted_table_rows():
    text = ci_cost.render(ci_cost.collect([("trim", "tt", 60), ("access", "tt", 120)]), "t")
    assert text.index("* - access") < text.index("* - trim")
    assert "     - 3.0" in text


@pytest.mark.parametrize("name", ["nokit", "tt_sample_x", "ttx", ""])
def test_unknown_run_folder_fails(name):
    with pytest.raises(CostError):
        ci_cost.collect([("pattern", name, 10)])


def test_empty_and_negative_fail():
    with pytest.raises(CostError):
        ci_cost.collect([])
    with pytest.raises(CostError):
        ci_cost.collect([("pattern", "tt", -1)])


def test_missing_log_fails(tmp_path):
    with pytest.raises(CostError):
        ci_cost.run_seconds(tmp_path / "run.log")
