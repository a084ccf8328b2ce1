import shutil
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))

import flow
from flow import FlowError

CASES = Path(__file__).parent / "cases"


def tree(tmp_path, corners="flow_corners.rpt", drc="flow_drc_empty.rpt", route="flow_route.log",
         final="flow_final.log"):
    """A flow folder holding the given case files where the flow writes its reports."""
    reports = tmp_path / "reports" / flow.PLATFORM / flow.DESIGN / "base"
    logs = tmp_path / "logs" / flow.PLATFORM / flow.DESIGN / "base"
    reports.mkdir(parents=True)
    logs.mkdir(parents=True)
    for source, target in ((corners, reports / "6_corners.rpt"), (drc, reports / "5_route_drc.rpt"),
                           (route, logs / "5_2_route.log"), (final, logs / "6_report.log")):
        if source:
            shutil.copy(CASES / source, target)
    return tmp_path


def blocks(name):
    return flow.sections((CASES / name).read_text())


# SLACK AND POWER

def test_corner_slacks_real_report():
    report = blocks("flow_corners.rpt")
    assert flow.corner_slacks(report, "setup") == {"slow": 239.74, "fast": 382.12}
    assert flow.corner_slacks(report, "hold") == {"slow": 57.38, "fast": 19.60}


def test_worst_corner_in_both_orders(tmp_path):
    values = flow.figures(tree(tmp_path / "plain"))
    assert values["setup_slack_ns"] == pytest.approx(0.23974)   # slow is worse
    assert values["hold_slack_ns"] == pytest.approx(0.01960)    # fast is worse

    values = flow.figures(tree(tmp_path / "swapped", corners="flow_corners_swapped.rpt"))
    assert values["setup_slack_ns"] == pytest.approx(0.20130)   # fast is worse
    assert values["hold_slack_ns"] == pytest.approx(0.00875)    # slow is worse


def test_negative_slack_stays_negative(tmp_path):
    values = flow.figures(tree(tmp_path, corners="flow_corners_negative.rpt"))
    assert values["setup_slack_ns"] == pytest.approx(-0.0125)
    assert values["setup_slack_slow_ns"] == pytest.approx(-0.0125)
    assert values["hold_slack_ns"] == pytest.approx(-0.00325)
    assert values["hold_slack_fast_ns"] == pytest.approx(-0.00325)


def test_power_at_the_slow_corner():
    report = blocks("flow_corners.rpt")
    assert flow.total_power_w(flow.section(report, "power slow")) == pytest.approx(1.80e-4)
    assert flow.total_power_w(flow.section(report, "power fast")) == pytest.approx(2.85e-4)


def test_time_unit():
    assert flow.time_unit_ns(" time 1ps\n capacitance 1fF\n") == pytest.approx(1e-3)
    assert flow.time_unit_ns(" time 1ns\n") == pytest.approx(1.0)
    with pytest.raises(FlowError):
        flow.time_unit_ns(" capacitance 1fF\n")


@pytest.mark.parametrize("case", [
    "flow_corners_no_hold_fast.rpt", "flow_corners_garbled.rpt", "flow_corners_truncated.rpt",
    "flow_corners_no_total.rpt", "flow_corners_unclocked.rpt", None,
])
def test_bad_corner_report_fails(tmp_path, case):
    with pytest.raises(FlowError):
        flow.figures(tree(tmp_path, corners=case))


def test_slack_block_without_groups_fails():
    with pytest.raises(FlowError):
        flow.worst_group_slack("Group                                  Slack\n"
                               "--------------------------------------------\n\n")


# ROUTING

def test_drc_count():
    assert flow.drc_count((CASES / "flow_drc.rpt").read_text()) == 3
    assert flow.drc_count((CASES / "flow_drc_empty.rpt").read_text()) == 0
    with pytest.raises(FlowError):
        flow.drc_count((CASES / "flow_drc_garbled.rpt").read_text())


def test_router_log():
    assert flow.router_final_count((CASES / "flow_route.log").read_text()) == 0
    assert flow.router_final_count((CASES / "flow_route_left.log").read_text()) == 3
    assert flow.antenna_count((CASES / "flow_route.log").read_text()) == 0
    assert flow.antenna_count((CASES / "flow_route_left.log").read_text()) == 2
    with pytest.raises(FlowError):
        flow.router_final_count((CASES / "flow_route_unfinished.log").read_text())
    with pytest.raises(FlowError):
        flow.antenna_count((CASES / "flow_route_unfinished.log").read_text())


def test_violations_add_drc_and_antenna(tmp_path):
    values = flow.figures(tree(tmp_path, drc="flow_drc.rpt", route="flow_route_left.log"))
    assert (values["drc_violations"], values["antenna_violations"], values["violations"]) == (3, 2, 5)


@pytest.mark.parametrize("drc, route", [
    ("flow_drc.rpt", "flow_route.log"),           # report and log disagree
    ("flow_drc_garbled.rpt", "flow_route.log"),
    (None, "flow_route.log"),
    ("flow_drc_empty.rpt", "flow_route_unfinished.log"),
    ("flow_drc_empty.rpt", None),
])
def test_bad_routing_reports_fail(tmp_path, drc, route):
    with pytest.raises(FlowError):
        flow.figures(tree(tmp_path, drc=drc, route=route))


# CELLS AND AREA

def test_cells_and_area():
    log = (CASES / "flow_final.log").read_text()
    assert flow.logic_cells(log) == 4059 - 2246 - 160
    assert flow.design_area_um2(log) == 219
    with pytest.raises(FlowError):
        flow.logic_cells("Report metrics stage 6, finish...\n")
