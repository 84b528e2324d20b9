import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "flow"))
import flow  # noqa: E402

TOP = {"devices": [10, 10], "nets": [20, 20], "badnets": [], "badelements": [], "pins": [["a", "b"], ["a", "b"]]}


def test_slack_read():
    text = "worst slack max -0.1234\nworst slack min 0.0500\n"
    assert flow.worst_slack(text, "max") == -0.1234
    assert flow.worst_slack(text, "min") == 0.05


@pytest.mark.parametrize("text", ["", "worst slack max INF\n", "worst slack max 1e30\n",
                                  "worst slack max 1\nworst slack max 2\n"])
def test_slack_missing_is_an_error(text):
    with pytest.raises(flow.FlowError):
        flow.worst_slack(text, "max")


def test_lvs_counts():
    assert flow.lvs_errors([TOP]) == 0
    bad = dict(TOP, devices=[10, 9], badnets=[{}], pins=[["a", "b"], ["a", "(no pin, node is c)"]])
    assert flow.lvs_errors([{}, bad]) == 3


@pytest.mark.parametrize("report", [[], {}, [{"devices": [1, 1]}]])
def test_lvs_missing_is_an_error(report):
    with pytest.raises(flow.FlowError):
        flow.lvs_errors(report)


def test_power_and_drc():
    text = "Group Internal Switching Leakage Total\nTotal 1.0e-04 2.0e-04 1.0e-09 3.0e-04 100.0%\n"
    assert flow.total_power_mw(text) == pytest.approx(0.3)
    with pytest.raises(flow.FlowError):
        flow.total_power_mw("Sequential 1 2 3 4 50.0%\n")
    assert flow.route_drc({"detailedroute__route__drc_errors": 0}) == 0
    with pytest.raises(flow.FlowError):
        flow.route_drc({})
    with pytest.raises(flow.FlowError):
        flow.magic_drc("")
