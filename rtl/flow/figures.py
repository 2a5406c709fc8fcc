#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# figures.py  flow figures of tune_fll from metrics and slack
# ----------------------------------------------------------------------------
import argparse
import json
import re
import sys
from pathlib import Path

CORNERS = ("slow", "fast")
SLACK_LINE = re.compile(
    r"^slack (\w+) setup (-?\d+(?:\.\d+)?(?:[eE][-+]?\d+)?) hold (-?\d+(?:\.\d+)?(?:[eE][-+]?\d+)?)$")


class FigureError(Exception):
    pass


def read_metrics(path):
    try:
        metrics = json.loads(Path(path).read_text())
    except (OSError, ValueError) as error:
        raise FigureError(f"{path}: {error}")
    if not isinstance(metrics, dict):
        raise FigureError(f"{path}: not a table of metrics")
    return metrics


def metric(metrics, key, path):
    value = metrics.get(key)
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise FigureError(f"{path}: no number for {key}")
    return value


def read_slack(path):
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise FigureError(f"{path}: {error}")
    slack = {}
    for line in text.splitlines():
        match = SLACK_LINE.match(line.strip())
        if match:
            slack[match.group(1)] = (float(match.group(2)), float(match.group(3)))
    missing = [corner for corner in CORNERS if corner not in slack]
    if missing:
        raise FigureError(f"{path}: no slack line for {', '.join(missing)}")
    # an unconstrained corner reports a slack of about 1e30
    for corner, values in slack.items():
        if any(abs(value) > 1e6 for value in values):
            raise FigureError(f"{path}: no constrained path at {corner}")
    return slack


def figures(logs, timing):
    logs = Path(logs)
    route_path = logs / "5_2_route.json"
    report_path = logs / "6_report.json"
    route = read_metrics(route_path)
    report = read_metrics(report_path)
    slack = read_slack(timing)

    drv = sum(metric(report, f"finish__timing__drv__{kind}", report_path)
              for kind in ("max_slew", "max_cap", "max_fanout"))
    result = {
        "flow_drc_violations": metric(route, "detailedroute__route__drc_errors", route_path),
        "flow_antenna_violations": metric(route, "detailedroute__antenna__violating__nets", route_path),
        "flow_drv_violations": drv,
        "flow_setup_slack_ns": min(slack[corner][0] for corner in CORNERS),
        "flow_hold_slack_ns": min(slack[corner][1] for corner in CORNERS),
    }
    for corner in CORNERS:
        result[f"flow_setup_slack_{corner}_ns"] = slack[corner][0]
        result[f"flow_hold_slack_{corner}_ns"] = slack[corner][1]
    result["flow_cells"] = metric(report, "finish__design__instance__count__stdcell", report_path)
    result["flow_area_um2"] = metric(report, "finish__design__instance__area__stdcell", report_path)
    return result


def main(argv=None):
    parser = argparse.ArgumentParser(description="flow figures of tune_fll")
    parser.add_argument("--logs", required=True, help="the flow's log folder of the design")
    parser.add_argument("--timing", required=True, help="output of report.tcl")
    args = parser.parse_args(argv)
    try:
        values = figures(args.logs, args.timing)
    except FigureError as error:
        print(f"figures.py: {error}", file=sys.stderr)
        return 1
    for name, value in values.items():
        print(f"{name} = {value:g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
