#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# figures.py    Routing and slack figures of the controller flow
# ------------------------------------------------------------------------------

import math
import re
import sys

CORNERS = ("slow", "fast")
TIMING_KEYS = ("corner", "setup_slack_ns", "hold_slack_ns", "constraint_errors",
               "electrical_violations")

# OpenSTA reports 1e30 where no path is timed.
LARGEST_SLACK_NS = 1e6


class FlowError(Exception):
    pass


def read_text(path):
    try:
        with open(path) as handle:
            return handle.read()
    except OSError as error:
        raise FlowError(f"cannot read {path}: {error.strerror}")


# ---------------------------------------------------------------- routing

def route_violations(report_path, log_path):
    """Violations left by the detailed router, counted in its final report.

    The router writes an empty report when it ends clean, so its log must show
    that it finished and give the same count in its last iteration.
    """
    count = 0
    for number, line in enumerate(read_text(report_path).splitlines(), 1):
        if line.startswith("violation type:"):
            count += 1
        elif line.strip() and not (line[0].isspace() and count):
            raise FlowError(f"{report_path}:{number}: not a violation record: {line.strip()!r}")

    log = read_text(log_path)
    finished = log.find("Complete detail routing.")
    if finished < 0:
        raise FlowError(f"{log_path}: detailed routing did not complete")
    logged = re.findall(r"Number of violations = (\d+)\.", log[:finished])
    if not logged:
        raise FlowError(f"{log_path}: no violation count before the end of routing")
    if int(logged[-1]) != count:
        raise FlowError(f"{report_path} holds {count} violations, {log_path} gives {logged[-1]}")
    return count


# ---------------------------------------------------------------- timing

def read_timing(path):
    values = {}
    for number, line in enumerate(read_text(path).splitlines(), 1):
        if not line.strip():
            continue
        match = re.fullmatch(r"\s*([a-z_]+)\s*=\s*(\S+)\s*", line)
        if not match or match.group(1) not in TIMING_KEYS or match.group(1) in values:
            raise FlowError(f"{path}:{number}: unexpected line {line.strip()!r}")
        values[match.group(1)] = match.group(2)

    missing = [key for key in TIMING_KEYS if key not in values]
    if missing:
        raise FlowError(f"{path}: no {', '.join(missing)}")
    if values["corner"] not in CORNERS:
        raise FlowError(f"{path}: unknown corner {values['corner']!r}")

    timing = {"corner": values["corner"]}
    for key in ("setup_slack_ns", "hold_slack_ns"):
        try:
            timing[key] = float(values[key])
        except ValueError:
            raise FlowError(f"{path}: {key} is not a number: {values[key]!r}")
        if not math.isfinite(timing[key]) or abs(timing[key]) >= LARGEST_SLACK_NS:
            raise FlowError(f"{path}: {key} = {values[key]}, so no path was timed")
    for key in ("constraint_errors", "electrical_violations"):
        if not values[key].isdigit():
            raise FlowError(f"{path}: {key} is not a count: {values[key]!r}")
        timing[key] = int(values[key])
    if timing["constraint_errors"]:
        raise FlowError(f"{path}: check_setup found {timing['constraint_errors']} kinds of constraint error")
    return timing


def worst_timing(reports):
    """Worse slack of the slow and fast corners; each corner exactly once."""
    corners = sorted(report["corner"] for report in reports)
    if corners != sorted(CORNERS):
        raise FlowError(f"timing reports cover {corners}, not {list(CORNERS)}")
    return {
        "setup_slack_ns": min(report["setup_slack_ns"] for report in reports),
        "hold_slack_ns": min(report["hold_slack_ns"] for report in reports),
        "electrical_violations": max(report["electrical_violations"] for report in reports),
    }


# ---------------------------------------------------------------- main

def main(arguments):
    if len(arguments) < 3:
        print("usage: figures.py DRC_REPORT ROUTE_LOG TIMING_REPORT...", file=sys.stderr)
        return 2
    try:
        figures = {"route_violations": route_violations(arguments[0], arguments[1])}
        figures.update(worst_timing([read_timing(path) for path in arguments[2:]]))
    except FlowError as error:
        print(f"figures: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name:<21} = {value:.4f}" if isinstance(value, float) else f"{name:<21} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
