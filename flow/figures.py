#!/usr/bin/env python3
# ==============================================================================
# figures.py  slack and violation counts of the flow
# ==============================================================================

import argparse
import json
import math
import sys
import xml.etree.ElementTree as ET

CORNERS = ("slow", "fast")
KINDS   = ("setup", "hold")

# OpenSTA gives 1e39 ns for a corner with no constrained path.
SLACK_LIMIT_NS = 1e6

ROUTE_ERRORS = "detailedroute__route__drc_errors"
ANTENNA_NETS = "detailedroute__antenna__violating__nets"

DRC_PASSED = "KLayout DRC Check Passed"
DRC_FAILED = "Violations were detected"


class FlowError(Exception):
    pass


def read(path):
    try:
        with open(path, encoding="utf-8") as file:
            return file.read()
    except OSError as error:
        raise FlowError(f"{path}: {error.strerror}") from None


# ---- slack ----

def slack(path):
    """Worst slack of each kind over the corners, from lines 'kind corner ns'."""
    found = {}
    for number, line in enumerate(read(path).splitlines(), 1):
        fields = line.split()
        if not fields:
            continue
        if len(fields) != 3 or fields[0] not in KINDS or fields[1] not in CORNERS:
            raise FlowError(f"{path}:{number}: unparsed line '{line}'")
        kind, corner, text = fields
        try:
            value = float(text)
        except ValueError:
            raise FlowError(f"{path}:{number}: no number in '{line}'") from None
        if not math.isfinite(value) or abs(value) >= SLACK_LIMIT_NS:
            raise FlowError(f"{path}:{number}: no constrained {kind} path at {corner}")
        if (kind, corner) in found:
            raise FlowError(f"{path}:{number}: {kind} at {corner} given twice")
        found[kind, corner] = value

    worst = {}
    for kind in KINDS:
        missing = [corner for corner in CORNERS if (kind, corner) not in found]
        if missing:
            raise FlowError(f"{path}: no {kind} slack at {', '.join(missing)}")
        worst[kind] = min(found[kind, corner] for corner in CORNERS)
    return worst


# ---- detailed route ----

def route_counts(path):
    """Routing DRC violations and antenna nets of the route step's metrics.

    The step checks antennas once after repair and again at its end, and
    writes each key both times: the last value is the final one."""
    try:
        metrics = json.loads(read(path))
    except json.JSONDecodeError as error:
        raise FlowError(f"{path}: {error}") from None
    if not isinstance(metrics, dict):
        raise FlowError(f"{path}: no metrics object")

    counts = []
    for key in (ROUTE_ERRORS, ANTENNA_NETS):
        value = metrics.get(key)
        if isinstance(value, bool) or not isinstance(value, int) or value < 0:
            raise FlowError(f"{path}: no count {key}")
        counts.append(value)
    return tuple(counts)


# ---- KLayout DRC ----

def drc_count(report, log):
    """Markers in a KLayout report database, held to the run's own verdict."""
    try:
        root = ET.fromstring(read(report))
    except ET.ParseError as error:
        raise FlowError(f"{report}: {error}") from None
    items = root.find("items")
    if root.tag != "report-database" or items is None:
        raise FlowError(f"{report}: no items of a report database")
    count = len(items.findall("item"))

    text = read(log)
    passed = DRC_PASSED in text
    failed = DRC_FAILED in text
    if passed == failed:
        raise FlowError(f"{log}: no verdict of the DRC run")
    if passed != (count == 0):
        raise FlowError(f"{log}: verdict disagrees with {count} markers in {report}")
    return count


# ---- figures ----

def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("--slack", required=True)
    parser.add_argument("--route", required=True)
    parser.add_argument("--drc", required=True)
    parser.add_argument("--drc-log", required=True)
    args = parser.parse_args(argv)

    figures = []
    failed = False

    try:
        worst = slack(args.slack)
        figures.append(("setup_slack_ns", f"{worst['setup']:.3f}"))
        figures.append(("hold_slack_ns", f"{worst['hold']:.3f}"))
    except FlowError as error:
        print(f"figures.py: {error}", file=sys.stderr)
        failed = True

    try:
        route_errors, antenna_nets = route_counts(args.route)
        layout_errors = drc_count(args.drc, args.drc_log)
        figures.append(("violations", str(route_errors + antenna_nets + layout_errors)))
    except FlowError as error:
        print(f"figures.py: {error}", file=sys.stderr)
        failed = True

    for name, value in figures:
        print(f"{name} = {value}")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
