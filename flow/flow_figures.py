"""Figures of the routed tulse_cal from the flow's reports: violations and worst slack over the corners."""

import argparse
import json
import math
import re
import sys
from pathlib import Path

CORNERS = ("slow", "fast")
SLACKS = ("setup_slack_ns", "hold_slack_ns")
# a slack larger than this is no path at all (OpenSTA reports an unconstrained design as 1e30)
LARGEST_SLACK_NS = 1000.0

CORNER_LINE = re.compile(r"^(\w+) (\w+) (\S+)$")
NUMBER = re.compile(r"^-?\d+(\.\d+)?([eE][-+]?\d+)?$")


class ReportError(Exception):
    """A report that is missing, incomplete or can't be read."""


def number(text, where):
    if not NUMBER.match(text):
        raise ReportError(f"{where}: '{text}' is not a number")
    value = float(text)
    if not math.isfinite(value) or abs(value) > LARGEST_SLACK_NS:
        raise ReportError(f"{where}: {text} is no slack of a constrained path")
    return value


def read_corners(path):
    """Slack at each corner and the antenna count, from report_corners.tcl's report."""
    path = Path(path)
    if not path.is_file():
        raise ReportError(f"no corner report {path}")
    slacks = {}
    antenna = None
    for line_number, line in enumerate(path.read_text().splitlines(), 1):
        line = line.strip()
        if not line:
            continue
        where = f"{path.name} line {line_number}"
        fields = line.split()
        if fields[0] == "antenna_nets" and len(fields) == 2:
            if not fields[1].isdigit():
                raise ReportError(f"{where}: antenna count '{fields[1]}'")
            antenna = int(fields[1])
            continue
        match = CORNER_LINE.match(line)
        if not match or match.group(1) not in CORNERS or match.group(2) not in SLACKS:
            raise ReportError(f"{where}: unexpected line '{line}'")
        key = (match.group(1), match.group(2))
        if key in slacks:
            raise ReportError(f"{where}: {key[0]} {key[1]} given twice")
        slacks[key] = number(match.group(3), where)

    missing = [f"{corner} {slack}" for corner in CORNERS for slack in SLACKS
               if (corner, slack) not in slacks]
    if missing:
        raise ReportError(f"{path.name} lacks {', '.join(missing)}")
    if antenna is None:
        raise ReportError(f"{path.name} lacks the antenna count")
    return slacks, antenna


def read_json(path):
    path = Path(path)
    if not path.is_file():
        raise ReportError(f"no metrics file {path}")
    try:
        return json.loads(path.read_text())
    except ValueError as error:
        raise ReportError(f"unreadable metrics file {path}: {error}") from error


def read_route_drc(report, metrics):
    """Detailed-route DRC count. The DRC report and the route metrics must agree."""
    report = Path(report)
    if not report.is_file():
        raise ReportError(f"no route DRC report {report}")
    counted = sum(1 for line in report.read_text().splitlines() if line.startswith("violation type:"))
    value = read_json(metrics).get("detailedroute__route__drc_errors")
    if not isinstance(value, int):
        raise ReportError(f"{Path(metrics).name} has no detailed-route DRC count")
    if value != counted:
        raise ReportError(f"route DRC: {counted} in {report.name}, {value} in {Path(metrics).name}")
    return counted


def read_size(metrics):
    data = read_json(metrics)
    try:
        cells = data["finish__design__instance__count__stdcell"]
        area = data["finish__design__instance__area__stdcell"]
        die = data["finish__design__die__area"]
    except KeyError as error:
        raise ReportError(f"{Path(metrics).name} lacks {error}") from error
    if not isinstance(cells, int) or not all(isinstance(value, (int, float)) for value in (area, die)):
        raise ReportError(f"{Path(metrics).name}: cell count or areas are not numbers")
    return cells, float(area), float(die)


def figures(reports, logs):
    reports, logs = Path(reports), Path(logs)
    slacks, antenna = read_corners(reports / "7_corners.rpt")
    drc = read_route_drc(reports / "5_route_drc.rpt", logs / "5_2_route.json")
    cells, area, die = read_size(logs / "6_report.json")
    return {
        "corners": slacks,
        "drc": drc,
        "antenna": antenna,
        "violations": drc + antenna,
        "setup_slack_ns": min(slacks[(corner, "setup_slack_ns")] for corner in CORNERS),
        "hold_slack_ns": min(slacks[(corner, "hold_slack_ns")] for corner in CORNERS),
        "cells": cells,
        "cell_area_um2": area,
        "die_area_um2": die,
    }


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--reports", required=True, help="the flow's reports folder of the design")
    parser.add_argument("--logs", required=True, help="the flow's logs folder of the design")
    arguments = parser.parse_args()
    try:
        result = figures(arguments.reports, arguments.logs)
    except ReportError as error:
        print(f"flow: {error}", file=sys.stderr)
        return 1

    for corner in CORNERS:
        print(f"flow: {corner} setup slack {result['corners'][(corner, 'setup_slack_ns')]:.4f} ns, "
              f"hold slack {result['corners'][(corner, 'hold_slack_ns')]:.4f} ns")
    print(f"flow: {result['drc']} detailed-route DRC, {result['antenna']} antenna violations")
    print(f"violations = {result['violations']}")
    print(f"setup_slack_ns = {result['setup_slack_ns']:.4f}")
    print(f"hold_slack_ns = {result['hold_slack_ns']:.4f}")
    print(f"cells = {result['cells']}")
    print(f"cell_area_um2 = {result['cell_area_um2']:.1f}")
    print(f"die_area_um2 = {result['die_area_um2']:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
