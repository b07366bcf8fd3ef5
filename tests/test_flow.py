"""benches/flow.py: reading the flow's timing reports, the route log and the configuration's corners."""
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
import flow  # noqa: E402
from benchlib import BenchError  # noqa: E402

SLOW = ("noise\nflow_report corner=slow setup_ns=5.1939 hold_ns=0.3548 late_derate_pct=5.000 "
        "early_derate_pct=4.990 antenna_nets=0\nmore noise\n")
FAST = "flow_report corner=fast setup_ns=6.6554 hold_ns=-0.1543 late_derate_pct=5.010 early_derate_pct=5.000 antenna_nets=2\n"


def test_reports_known_answer_and_worst_picks():
    reports = {"slow": flow.parse_report(SLOW, "slow"), "fast": flow.parse_report(FAST, "fast")}
    assert reports["slow"] == {"setup": 5.1939, "hold": 0.3548, "late": 5.0, "early": 4.99, "antenna": 0}
    got = flow.summary(reports, 0)
    assert got["setup_slack_slow_ns"] == 5.1939 and got["hold_slack_fast_ns"] == -0.1543   # the sign kept
    assert got["setup_slack_fast_ns"] == 6.6554 and got["hold_slack_slow_ns"] == 0.3548
    assert got["derate_pct"] == 4.99                 # the least read-back derate, from either corner
    assert got["antenna_violations"] == 2            # the larger count
    # the other way round: the least derate and the larger antenna count come from the other corner
    swapped = {"slow": dict(reports["slow"], early=5.0, antenna=3), "fast": dict(reports["fast"], late=4.5, antenna=1)}
    got = flow.summary(swapped, 7)
    assert got["derate_pct"] == 4.5 and got["antenna_violations"] == 3 and got["route_violations"] == 7


def test_reports_refuse_what_they_cant_read():
    with pytest.raises(BenchError):
        flow.parse_report("no report here\n", "slow")
    with pytest.raises(BenchError):
        flow.parse_report(SLOW + SLOW, "slow")                 # two lines
    with pytest.raises(BenchError):
        flow.parse_report(SLOW, "fast")                        # another corner's
    with pytest.raises(BenchError):
        flow.parse_report(SLOW.replace("5.1939", "5.19.39"), "slow")
    with pytest.raises(BenchError):
        flow.summary({"slow": flow.parse_report(SLOW, "slow")}, 0)   # a corner missing


def test_route_violations_takes_the_last_iteration():
    log = "[INFO DRT-0199]   Number of violations = 4335.\n...\n[INFO DRT-0199]   Number of violations = 0.\n"
    assert flow.route_violations(log) == 0
    assert flow.route_violations(log.replace("= 0.", "= 12.")) == 12
    with pytest.raises(BenchError):
        flow.route_violations("routing done\n")


def test_corner_libs_from_the_configuration(monkeypatch):
    monkeypatch.setenv("PDK_ROOT", "/kit")
    libs = flow.corner_libs((ROOT / "flow" / "config.mk").read_text())
    assert libs["slow"].name.startswith("sky130_fd_sc_hd__ss_") and libs["fast"].name.startswith("sky130_fd_sc_hd__ff_")
    assert str(libs["slow"]).startswith("/kit/")
    with pytest.raises(BenchError):
        flow.corner_libs("export SLOW_LIB_FILES = a.lib b.lib\nexport FAST_LIB_FILES = c.lib\n")
    with pytest.raises(BenchError):
        flow.corner_libs("export SLOW_LIB_FILES = a.lib\n")


def test_design_figures_and_a_missing_key():
    m = {"finish__design__instance__count__stdcell": 8184, "finish__design__instance__count__class:fill_cell": 1000,
         "finish__design__instance__count__class:tap_cell": 1903, "finish__design__die__area": 147702.0,
         "finish__power__total": 0.00635}
    got = flow.design_figures(m)
    assert got["cells"] == 8184 - 1903 and got["die_area_um2"] == 147702.0 and got["power_mw"] == pytest.approx(6.35)
    with pytest.raises(BenchError):
        flow.design_figures({"finish__power__total": 0.1})
