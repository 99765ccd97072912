#!/usr/bin/env python3
# Flow figures

import argparse
import json
import math
import sys

CHECKS = ("setup", "hold")

# Detailed-route DRC count after the last routing pass, and the nets that
# check_antennas still flags after the flow's antenna repair
ROUTE_METRICS = (
    "detailedroute__route__drc_errors",
    "detailedroute__antenna__violating__nets",
)

FINISH_METRICS = {
    "setup": "finish__timing__setup__ws",
    "hold": "finish__timing__hold__ws",
}

# Largest difference between the corner report and the flow's own worst
# slack, in ns
AGREEMENT_NS = 1e-3


class FlowError(Exception):
    pass


def read_metrics(path):
    try:
        with open(path) as handle:
            metrics = json.load(handle)
    except OSError as error:
        raise FlowError(f"cannot read metrics {path}: {error.strerror}")
    except ValueError as error:
        raise FlowError(f"metrics {path} are not JSON: {error}")
    if not isinstance(metrics, dict):
        raise FlowError(f"metrics {path} hold no table of metrics")
    return metrics


def metric(metrics, key, path):
    if key not in metrics:
        raise FlowError(f"metrics {path} have no {key}")
    value = metrics[key]
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise FlowError(f"metric {key} in {path} is not a number: {value!r}")
    return value


def route_violations(metrics, path):
    total = 0
    for key in ROUTE_METRICS:
        value = metric(metrics, key, path)
        if value < 0 or value != int(value):
            raise FlowError(f"metric {key} in {path} is not a count: {value!r}")
        total += int(value)
    return total


def read_corner_slack(path, corners):
    try:
        with open(path) as handle:
            lines = handle.readlines()
    except OSError as error:
        raise FlowError(f"cannot read slack report {path}: {error.strerror}")

    slack = {}
    for number, line in enumerate(lines, 1):
        words = line.split()
        if not words or words[0].startswith("#"):
            continue
        where = f"{path} line {number}"
        if len(words) >= 3 and words[1] in CHECKS and words[2] == "none":
            raise FlowError(f"{where}: no {words[1]} path at corner {words[0]}")
        if len(words) != 4 or words[1] not in CHECKS:
            raise FlowError(f"{where} is not 'corner check slack endpoint': {line.strip()!r}")
        corner, check = words[0], words[1]
        try:
            value = float(words[2])
        except ValueError:
            raise FlowError(f"{where}: slack {words[2]!r} is not a number")
        if not math.isfinite(value):
            raise FlowError(f"{where}: slack {words[2]!r} is not finite")
        if (corner, check) in slack:
            raise FlowError(f"{where}: {check} at corner {corner} given twice")
        slack[corner, check] = value

    for corner in corners:
        for check in CHECKS:
            if (corner, check) not in slack:
                raise FlowError(f"slack report {path} has no {check} slack at corner {corner}")
    unknown = sorted({corner for corner, _ in slack} - set(corners))
    if unknown:
        raise FlowError(f"slack report {path} names corners outside {' '.join(corners)}: {' '.join(unknown)}")
    return slack


def worst_slack(slack, check):
    corner = min((name for name, kind in slack if kind == check), key=lambda name: slack[name, check])
    return slack[corner, check], corner


def main(argv=None):
    parser = argparse.ArgumentParser(description="Print the violations and worst slack of a finished flow run.")
    parser.add_argument("--route", required=True, help="metrics of the detailed route stage (5_2_route.json)")
    parser.add_argument("--finish", required=True, help="metrics of the final report stage (6_report.json)")
    parser.add_argument("--slack", required=True, help="worst slack at each corner (6_corner_slack.rpt)")
    parser.add_argument("--corners", required=True, help="the flow's corners, separated by spaces")
    args = parser.parse_args(argv)

    try:
        corners = args.corners.split()
        if not corners:
            raise FlowError("no corners given")
        violations = route_violations(read_metrics(args.route), args.route)
        finish = read_metrics(args.finish)
        slack = read_corner_slack(args.slack, corners)
        figures = {}
        for check in CHECKS:
            value, corner = worst_slack(slack, check)
            flow_value = metric(finish, FINISH_METRICS[check], args.finish)
            if abs(value - flow_value) > AGREEMENT_NS:
                raise FlowError(
                    f"worst {check} slack {value:.4f} ns at corner {corner} differs from "
                    f"{FINISH_METRICS[check]} {flow_value:.4f} ns")
            print(f"flow: worst {check} slack at corner {corner}", file=sys.stderr)
            figures[check] = value
    except FlowError as error:
        print(f"flow: {error}", file=sys.stderr)
        return 1

    print(f"violations = {violations}")
    # Print six significant digits, so that a slack just below zero never reads as zero.
    print(f"setup_slack_ns = {figures['setup']:.6g}")
    print(f"hold_slack_ns = {figures['hold']:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
