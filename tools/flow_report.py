"""Figures of the sequencer's OpenROAD flow"""
import argparse
import json
import math
import sys

CORNERS = ("slow", "fast")
FIGURES = ("setup_slack_ns", "hold_slack_ns")
# the metrics' worst slack and the worst of the per-corner report, which it must match
METRICS = {"setup_slack_ns": "finish__timing__setup__ws", "hold_slack_ns": "finish__timing__hold__ws"}
ROUTE_KEY = "detailedroute__route__drc_errors"
AGREEMENT_NS = 1e-3


class ReportError(Exception):
    pass


def number(text, where):
    try:
        value = float(text)
    except (TypeError, ValueError):
        raise ReportError(f"{where}: {text!r} is not a number") from None
    # an unconstrained design reports a slack of about 1e30
    if not math.isfinite(value) or abs(value) > 1e6:
        raise ReportError(f"{where}: {text!r} is no real slack")
    return value


def read_json(path):
    try:
        with open(path) as handle:
            data = json.load(handle)
    except OSError as error:
        raise ReportError(f"{path}: {error.strerror}") from None
    except json.JSONDecodeError as error:
        raise ReportError(f"{path}: not JSON ({error})") from None
    if not isinstance(data, dict):
        raise ReportError(f"{path}: not a table of metrics")
    return data


def route_violations(path):
    data = read_json(path)
    if ROUTE_KEY not in data:
        raise ReportError(f"{path}: no {ROUTE_KEY}")
    value = data[ROUTE_KEY]
    if isinstance(value, bool) or not isinstance(value, int) or value < 0:
        raise ReportError(f"{path}: {ROUTE_KEY} = {value!r} is not a count")
    return value


def corner_slacks(path):
    """{(corner, figure): slack} from lines 'CORNER FIGURE VALUE'."""
    try:
        with open(path) as handle:
            lines = handle.read().splitlines()
    except OSError as error:
        raise ReportError(f"{path}: {error.strerror}") from None
    slacks = {}
    for count, line in enumerate(lines, 1):
        words = line.split()
        if not words:
            continue
        where = f"{path}:{count}"
        if len(words) != 3 or words[1] not in FIGURES:
            raise ReportError(f"{where}: unreadable line {line!r}")
        key = (words[0], words[1])
        if key in slacks:
            raise ReportError(f"{where}: {words[0]} {words[1]} given twice")
        slacks[key] = number(words[2], where)
    missing = [f"{corner} {figure}" for corner in CORNERS for figure in FIGURES if (corner, figure) not in slacks]
    if missing:
        raise ReportError(f"{path}: no {', '.join(missing)}")
    return slacks


def figures(route, finish, corners):
    slacks = corner_slacks(corners)
    metrics = read_json(finish)
    result = {"route_violations": route_violations(route)}
    for figure in FIGURES:
        worst = min(slacks[(corner, figure)] for corner in CORNERS)
        key = METRICS[figure]
        if key not in metrics:
            raise ReportError(f"{finish}: no {key}")
        overall = number(metrics[key], f"{finish}: {key}")
        if abs(overall - worst) > AGREEMENT_NS:
            raise ReportError(f"{figure}: {corners} gives {worst} ns at worst, {finish} {overall} ns")
        result[figure] = worst
    return result


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--route", required=True, help="the detailed route's metrics (5_2_route.json)")
    parser.add_argument("--finish", required=True, help="the final report's metrics (6_report.json)")
    parser.add_argument("--corners", required=True, help="worst slack at each corner (6_corner_slack.rpt)")
    args = parser.parse_args(argv)
    try:
        result = figures(args.route, args.finish, args.corners)
    except ReportError as error:
        print(f"flow_report: {error}", file=sys.stderr)
        return 1
    print(f"route_violations = {result['route_violations']}")
    print(f"setup_slack_ns = {result['setup_slack_ns']:.4f}")
    print(f"hold_slack_ns = {result['hold_slack_ns']:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
