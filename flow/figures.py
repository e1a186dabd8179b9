#!/usr/bin/env python3
"""Figures of the xo_trim flow run."""

import argparse
import json
import math
import re
import sys
import xml.etree.ElementTree as ElementTree

CORNERS = ("slow", "fast")


class ReportError(Exception):
    pass


def read_text(path):
    try:
        with open(path, encoding="utf-8") as handle:
            return handle.read()
    except OSError as error:
        raise ReportError(f"{path}: {error.strerror}") from error


def route_violations(path):
    """Detailed-route DRC markers and antenna nets from the route step's metrics."""
    try:
        metrics = json.loads(read_text(path))
    except json.JSONDecodeError as error:
        raise ReportError(f"{path}: not JSON ({error})") from error
    counts = []
    for key in ("detailedroute__route__drc_errors", "detailedroute__antenna__violating__nets"):
        value = metrics.get(key) if isinstance(metrics, dict) else None
        if not isinstance(value, int) or isinstance(value, bool) or value < 0:
            raise ReportError(f"{path}: no count under {key}")
        counts.append(value)
    return tuple(counts)


def drc_violations(path):
    """Items of a KLayout report database."""
    try:
        root = ElementTree.fromstring(read_text(path))
    except ElementTree.ParseError as error:
        raise ReportError(f"{path}: not a report database ({error})") from error
    categories = root.find("categories")
    items = root.find("items")
    if root.tag != "report-database" or categories is None or items is None:
        raise ReportError(f"{path}: not a report database")
    if not categories.findall("category"):
        raise ReportError(f"{path}: the deck checked no rule")
    return len(items.findall("item"))


def number(text, path, what):
    try:
        value = float(text)
    except ValueError as error:
        raise ReportError(f"{path}: {what} is not a number: {text}") from error
    if not math.isfinite(value):
        raise ReportError(f"{path}: {what} is {text}")
    return value


def corner_slacks(path):
    """Corner name, worst setup and worst hold slack (ns) of one timing report."""
    lines = [line.rstrip() for line in read_text(path).splitlines() if line.strip()]
    if not lines or not re.fullmatch(r"corner \S+ .*", lines[0]):
        raise ReportError(f"{path}: no corner header")
    corner = lines[0].split()[1]
    if corner not in CORNERS:
        raise ReportError(f"{path}: unknown corner {corner}")

    slacks = {}
    for index, line in enumerate(lines):
        match = re.fullmatch(r"worst slack (max|min) (\S+)", line)
        if not match:
            continue
        side = match.group(1)
        if side in slacks:
            raise ReportError(f"{path}: two worst {side} slacks")
        if not slacks and index != 1:
            # check_setup writes between the header and the slacks only when it finds a fault
            raise ReportError(f"{path}: check_setup reported: {' / '.join(lines[1:index])}")
        slacks[side] = number(match.group(2), path, f"worst {side} slack")
    for side in ("max", "min"):
        if side not in slacks:
            raise ReportError(f"{path}: no worst {side} slack")
    return corner, slacks["max"], slacks["min"]


def worst_slacks(reports):
    """Worst setup and hold slack over the corners, and where each lies."""
    seen = {}
    for corner, setup, hold in reports:
        if corner in seen:
            raise ReportError(f"the {corner} corner is reported twice")
        seen[corner] = (setup, hold)
    missing = [corner for corner in CORNERS if corner not in seen]
    if missing:
        raise ReportError(f"no report for the {' and '.join(missing)} corner")
    setup_corner = min(seen, key=lambda corner: seen[corner][0])
    hold_corner = min(seen, key=lambda corner: seen[corner][1])
    return seen[setup_corner][0], setup_corner, seen[hold_corner][1], hold_corner


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--route", required=True, help="metrics JSON of the detailed-route step")
    parser.add_argument("--drc", required=True, help="KLayout DRC report database")
    parser.add_argument("--timing", required=True, nargs="+", help="timing report of each corner")
    options = parser.parse_args(argv)

    try:
        route_drc, antenna_nets = route_violations(options.route)
        klayout_drc = drc_violations(options.drc)
        reports = [corner_slacks(path) for path in options.timing]
        setup, setup_corner, hold, hold_corner = worst_slacks(reports)
    except ReportError as error:
        print(f"flow: {error}", file=sys.stderr)
        return 1

    print(f"flow: {route_drc} router DRC markers, {antenna_nets} antenna nets, {klayout_drc} KLayout DRC items")
    for corner, corner_setup, corner_hold in reports:
        print(f"flow: {corner} corner, setup slack {corner_setup:.4f} ns, hold slack {corner_hold:.4f} ns")
    print(f"violations = {route_drc + antenna_nets + klayout_drc}")
    print(f"setup_slack_ns = {setup:.4f}")
    print(f"hold_slack_ns = {hold:.4f}")
    print(f"flow: worst setup at the {setup_corner} corner, worst hold at the {hold_corner} corner")
    return 0


if __name__ == "__main__":
    sys.exit(main())
