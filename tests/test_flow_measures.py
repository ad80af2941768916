import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

import flow  # noqa: E402


def report(slow_setup, slow_hold, fast_setup, fast_hold):
    return (f"corner slow\nworst slack max {slow_setup}\nworst slack min {slow_hold}\n"
            f"corner fast\nworst slack max {fast_setup}\nworst slack min {fast_hold}\n")


def test_slacks_of_each_corner():
    slacks = flow.corner_slacks(report("1.2500", "0.3100", "4.5000", "0.1200"))
    assert slacks == {"slow": {"setup": 1.25, "hold": 0.31}, "fast": {"setup": 4.5, "hold": 0.12}}


def test_worst_in_both_orders():
    one = flow.corner_slacks(report("1.25", "0.31", "4.5", "0.12"))
    assert flow.worst(one, "setup") == (1.25, "slow")
    assert flow.worst(one, "hold") == (0.12, "fast")
    other = flow.corner_slacks(report("4.5", "0.12", "1.25", "0.31"))
    assert flow.worst(other, "setup") == (1.25, "fast")
    assert flow.worst(other, "hold") == (0.12, "slow")


def test_negative_slack_is_kept_with_its_sign():
    slacks = flow.corner_slacks(report("-0.4000", "0.2", "0.3", "-0.0500"))
    assert flow.worst(slacks, "setup") == (-0.4, "slow")
    assert flow.worst(slacks, "hold") == (-0.05, "fast")


def test_max_and_min_are_not_swapped():
    slacks = flow.corner_slacks("corner slow\nworst slack min 0.2\nworst slack max 3.0\n"
                                "corner fast\nworst slack max 5.0\nworst slack min 0.1\n")
    assert slacks["slow"] == {"setup": 3.0, "hold": 0.2}


@pytest.mark.parametrize("text", [
    "",
    "corner slow\nworst slack max 1.0\nworst slack min 0.1\n",
    "corner slow\nworst slack max 1.0\ncorner fast\nworst slack max 1.0\nworst slack min 0.1\n",
    report("1.0", "0.1", "2.0", "0.2") + "corner typical\nworst slack max 1\nworst slack min 1\n",
    report("1.0", "0.1", "2.0", "0.2") + "worst slack max 0.5\n",
    report("1.0", "0.1", "2.0", "0.2").replace("worst slack min 0.1", "worst slack min INF"),
    report("1.0", "0.1", "2.0", "0.2").replace("worst slack min 0.1", "worst slack min nan"),
    report("1.0", "0.1", "2.0", "0.2").replace("worst slack min 0.1", "worst slack min"),
    report("1.0", "0.1", "2.0", "0.2").replace("worst slack max 2.0", "Error: no paths"),
    "worst slack max 1.0\n" + report("1.0", "0.1", "2.0", "0.2"),
])
def test_missing_or_garbled_report_fails(text):
    with pytest.raises(flow.FlowError):
        flow.corner_slacks(text)


def test_route_violations():
    assert flow.route_violations({"detailedroute__route__drc_errors": 0}) == 0
    assert flow.route_violations({"detailedroute__route__drc_errors": 7}) == 7


@pytest.mark.parametrize("metrics", [{}, {"detailedroute__route__drc_errors": "ERR"},
                                     {"detailedroute__route__drc_errors": -1},
                                     {"detailedroute__route__drc_errors": 1.5},
                                     {"detailedroute__route__drc_errors": True}])
def test_route_violations_unread(metrics):
    with pytest.raises(flow.FlowError):
        flow.route_violations(metrics)


def test_design_figures():
    figures = flow.design_figures({"finish__design__instance__count__stdcell": 1500,
                                   "finish__design__instance__area__stdcell": 17000.5,
                                   "finish__design__instance__utilization": 0.42})
    assert figures == {"cells": 1500, "area_um2": 17000.5, "utilisation_pct": pytest.approx(42.0)}
    with pytest.raises(flow.FlowError):
        flow.design_figures({"finish__design__instance__count__stdcell": 1500})


def test_missing_json_report_fails(tmp_path):
    with pytest.raises(flow.FlowError):
        flow.read_json(tmp_path / "absent.json")
    garbled = tmp_path / "garbled.json"
    garbled.write_text("{\"detailedroute")
    with pytest.raises(flow.FlowError):
        flow.read_json(garbled)
