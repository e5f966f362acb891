"""Figures of the sequencer's run through the stock flow, read from the flow's own reports."""

import argparse
import json
import math
import sys
from pathlib import Path

CORNERS = ("slow", "fast")
CHECKS = ("setup", "hold")
# physical-only classes of the final report's cell usage, left out of cell_count
PHYSICAL_CLASSES = ("fill_cell", "tap_cell", "endcap_cell")
CLASS_PREFIX = "finish__design__instance__count__class:"
# OpenSTA reports 1e30 s where no path is constrained
UNTIMED_NS = 1e6


class FigureError(Exception):
    pass


def read_text(path):
    try:
        return Path(path).read_text()
    except OSError as error:
        raise FigureError(f"cannot read {path}: {error.strerror}") from None


def read_metrics(path):
    try:
        metrics = json.loads(read_text(path))
    except json.JSONDecodeError as error:
        raise FigureError(f"{path} is not JSON: {error}") from None
    if not isinstance(metrics, dict):
        raise FigureError(f"{path} holds no metrics object")
    return metrics


def metric(metrics, key, path, kind):
    if key not in metrics:
        raise FigureError(f"{path} has no {key}")
    value = metrics[key]
    if isinstance(value, bool) or not isinstance(value, kind):
        raise FigureError(f"{path}: {key} is {value!r}, not a number of the kind expected")
    if isinstance(value, float) and not math.isfinite(value):
        raise FigureError(f"{path}: {key} is {value!r}")
    return value


def route_violations(logs, reports):
    """Violations left after detailed routing: the router's count, checked against its DRC report."""
    path = Path(logs) / "5_2_route.json"
    count = metric(read_metrics(path), "detailedroute__route__drc_errors", path, int)
    if count < 0:
        raise FigureError(f"{path}: negative violation count {count}")
    report = Path(reports) / "5_route_drc.rpt"
    listed = sum(1 for line in read_text(report).splitlines() if line.startswith("violation type:"))
    if listed != count:
        raise FigureError(f"{report} lists {listed} violations where the router counted {count}")
    return count


def corner_slacks(reports):
    """{(corner, check): slack in ns}. The run's hook in the flow's final report step writes these lines,
    on the layout extracted there and under the flow's SDC with its derates; setup includes recovery
    and hold includes removal."""
    path = Path(reports) / "6_corner_slack.rpt"
    slacks = {}
    for number, line in enumerate(read_text(path).splitlines(), 1):
        if not line.strip():
            continue
        fields = line.split()
        if len(fields) != 3 or fields[0] not in CORNERS or fields[1] not in CHECKS:
            raise FigureError(f"{path}:{number}: unreadable line {line!r}")
        corner, check, text = fields
        try:
            value = float(text)
        except ValueError:
            raise FigureError(f"{path}:{number}: {text!r} is not a slack") from None
        if not math.isfinite(value) or abs(value) >= UNTIMED_NS:
            raise FigureError(f"{path}:{number}: {corner} {check} slack {text} means no timed path")
        if (corner, check) in slacks:
            raise FigureError(f"{path}:{number}: {corner} {check} given twice")
        slacks[corner, check] = value
    missing = [f"{corner} {check}" for corner in CORNERS for check in CHECKS if (corner, check) not in slacks]
    if missing:
        raise FigureError(f"{path} has no slack for {', '.join(missing)}")
    return slacks


def worst_slacks(reports):
    slacks = corner_slacks(reports)
    return {check: min(slacks[corner, check] for corner in CORNERS) for check in CHECKS}


def cell_count_and_area(logs):
    """Standard cells less fill, tap and end caps, and the core area in um2, from the final report."""
    path = Path(logs) / "6_report.json"
    metrics = read_metrics(path)
    classes = [key for key in metrics if key.startswith(CLASS_PREFIX)]
    if not classes:
        raise FigureError(f"{path} has no cell count by class")
    count = sum(metric(metrics, key, path, int) for key in classes
                if key[len(CLASS_PREFIX):] not in PHYSICAL_CLASSES)
    area = metric(metrics, "finish__design__core__area", path, (int, float))
    if count <= 0 or area <= 0:
        raise FigureError(f"{path}: {count} cells in a core of {area} um2")
    return count, area


def figures(logs, reports):
    slacks = worst_slacks(reports)
    count, area = cell_count_and_area(logs)
    return {
        "route_violations": route_violations(logs, reports),
        "setup_slack_ns": slacks["setup"],
        "hold_slack_ns": slacks["hold"],
        "cell_count": count,
        "core_area_um2": area,
    }


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("logs", help="the flow's log folder of the design")
    parser.add_argument("reports", help="the flow's report folder of the design")
    arguments = parser.parse_args(argv)
    try:
        found = figures(arguments.logs, arguments.reports)
    except FigureError as error:
        print(f"flow_figures: {error}", file=sys.stderr)
        return 1
    for name, value in found.items():
        print(f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
