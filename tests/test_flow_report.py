"""Tests of tools/flow_report.py: known reports in either corner order, and bad inputs."""
import json
import os
import sys

import pytest

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, os.path.join(os.path.dirname(HERE), "tools"))
import flow_report as fr  # noqa: E402

CASES = os.path.join(HERE, "cases")
ROUTE = os.path.join(CASES, "flow_route.json")
FINISH = os.path.join(CASES, "flow_finish.json")


def case(name):
    return os.path.join(CASES, name)


def run(capsys, route=ROUTE, finish=FINISH, corners=case("flow_corners_slow_first.rpt")):
    status = fr.main(["--route", route, "--finish", finish, "--corners", corners])
    out = capsys.readouterr().out
    return status, out


@pytest.mark.parametrize("corners", ["flow_corners_slow_first.rpt", "flow_corners_fast_first.rpt"])
def test_known_case_worst_corner(capsys, corners):
    # setup is worst at slow (1.25 against 3.5), hold at fast (0.0421 against 0.31)
    status, out = run(capsys, corners=case(corners))
    assert status == 0
    assert out == "route_violations = 2\nsetup_slack_ns = 1.2500\nhold_slack_ns = 0.0421\n"


def test_missing_files_fail(capsys, tmp_path):
    absent = str(tmp_path / "absent")
    for kwargs in ({"route": absent}, {"finish": absent}, {"corners": absent}):
        status, out = run(capsys, **kwargs)
        assert status != 0 and out == ""


def test_garbled_value_fails(capsys):
    status, out = run(capsys, corners=case("flow_corners_garbled.rpt"))
    assert status != 0 and out == ""


def test_missing_corner_fails(capsys):
    status, out = run(capsys, corners=case("flow_corners_one.rpt"))
    assert status != 0 and out == ""


def write(tmp_path, name, data):
    path = tmp_path / name
    path.write_text(json.dumps(data) if not isinstance(data, str) else data)
    return str(path)


@pytest.mark.parametrize("route", [
    {"detailedroute__route__drc_errors__iter:0": 0},
    {"detailedroute__route__drc_errors": "0"},
    {"detailedroute__route__drc_errors": -1},
    "{not json",
])
def test_bad_route_metrics_fail(capsys, tmp_path, route):
    status, out = run(capsys, route=write(tmp_path, "route.json", route))
    assert status != 0 and out == ""


@pytest.mark.parametrize("finish", [
    {"finish__timing__hold__ws": 0.0421},
    {"finish__timing__setup__ws": 1.25, "finish__timing__hold__ws": "N/A"},
    # metrics that disagree with the corner report
    {"finish__timing__setup__ws": 1.25, "finish__timing__hold__ws": 0.31},
])
def test_bad_finish_metrics_fail(capsys, tmp_path, finish):
    status, out = run(capsys, finish=write(tmp_path, "finish.json", finish))
    assert status != 0 and out == ""


def test_unconstrained_slack_fails(capsys, tmp_path):
    corners = open(case("flow_corners_slow_first.rpt")).read().replace("0.3100", "1e+30")
    status, out = run(capsys, corners=write(tmp_path, "corners.rpt", corners))
    assert status != 0 and out == ""
