import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "tools"))

from flow import FlowError, route_violations, worst_slacks  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"


def test_route_violations_known():
    assert route_violations((CASES / "flow_route.json").read_text()) == 2


def test_worst_slacks_known():
    setup, hold = worst_slacks((CASES / "flow_slack.rpt").read_text())
    assert setup == pytest.approx(17.2851)
    assert hold == pytest.approx(0.0895)


@pytest.mark.parametrize("slow, fast", [(-0.5, 0.25), (0.25, -0.5)])
def test_worst_corner_either_order(slow, fast):
    text = f"setup slow {slow}\nhold slow {fast}\nsetup fast {fast}\nhold fast {slow}\n"
    assert worst_slacks(text) == (-0.5, -0.5)


@pytest.mark.parametrize("text", [
    "",
    "setup slow 17.2851\nhold slow 0.3717\nsetup fast 18.8526\n",
    "setup slow 17.2851\nhold slow 0.3717\nsetup fast 18.8526\nhold fast 0.08x5\n",
    "setup slow 17.2851\nhold slow 0.3717\nsetup fast 18.8526\nhold fast nan\n",
    "setup slow 1e+30\nhold slow 0.3717\nsetup fast 18.8526\nhold fast 0.0895\n",
    "setup slow 17.2851\nhold slow 0.3717\nsetup typical 18.8526\nhold fast 0.0895\n",
    "setup slow 17.2851\nsetup slow 0.3717\nsetup fast 18.8526\nhold fast 0.0895\n",
])
def test_slack_report_broken(text):
    with pytest.raises(FlowError):
        worst_slacks(text)


@pytest.mark.parametrize("text", [
    "",
    '{"detailedroute__route__drc_errors": ',
    '{"detailedroute__route__drc_errors__iter:0": 84}',
    '{"detailedroute__route__drc_errors": "none"}',
    '{"detailedroute__route__drc_errors": -1}',
    "[2]",
])
def test_route_metrics_broken(text):
    with pytest.raises(FlowError):
        route_violations(text)
