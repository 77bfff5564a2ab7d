#!/usr/bin/env python3
#-------------------------------------------------------------------------------
# report.py  Slack and violations from the flow's reports
#-------------------------------------------------------------------------------
import argparse
import json
import math
import sys
import xml.etree.ElementTree as ElementTree

SETUP = "finish__timing__setup__ws"
HOLD = "finish__timing__hold__ws"
ROUTE_DRC = "detailedroute__route__drc_errors"
ANTENNA = "detailedroute__antenna__violating__nets"


def metric(path, key):
    """One finite number from an ORFS metrics file."""
    try:
        with open(path) as stream:
            metrics = json.load(stream)
    except json.JSONDecodeError as problem:
        raise ValueError(f"{path} is garbled: {problem}") from None
    if not isinstance(metrics, dict) or key not in metrics:
        raise ValueError(f"{path} has no {key}")
    value = metrics[key]
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise ValueError(f"{path}: {key} is not a finite number: {value!r}")
    return float(value)


def count(path, key):
    value = metric(path, key)
    if value < 0 or value != int(value):
        raise ValueError(f"{path}: {key} is no count: {value!r}")
    return int(value)


def drc_items(path):
    """Markers in a KLayout report database."""
    try:
        root = ElementTree.parse(path).getroot()
    except ElementTree.ParseError as problem:
        raise ValueError(f"{path} is garbled: {problem}") from None
    items = root.find("items")
    if root.tag != "report-database" or items is None:
        raise ValueError(f"{path} is no KLayout report database with an items list")
    return len(items.findall("item"))


def figures(final_metrics, route_metrics, drc_report):
    """setup_slack_ns, hold_slack_ns (worst of the flow's corners) and violations."""
    return {
        "setup_slack_ns": metric(final_metrics, SETUP),
        "hold_slack_ns":  metric(final_metrics, HOLD),
        "violations":     count(route_metrics, ROUTE_DRC) + count(route_metrics, ANTENNA) + drc_items(drc_report),
    }


def main(argv):
    parser = argparse.ArgumentParser(description="Print the flow's slack and violations.")
    parser.add_argument("final_metrics", help="6_report.json")
    parser.add_argument("route_metrics", help="5_2_route.json")
    parser.add_argument("drc_report", help="KLayout .lyrdb of the final GDS")
    args = parser.parse_args(argv)

    try:
        found = figures(args.final_metrics, args.route_metrics, args.drc_report)
    except (OSError, ValueError) as problem:
        print(f"report: {problem}", file=sys.stderr)
        return 1

    for name, value in found.items():
        print(f"{name} = {value:g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
