#!/usr/bin/env python3
import argparse
import re
import sys

TIME_UNITS = {"ps": 1e-3, "ns": 1.0, "us": 1e3}
COUNTS = {
    "slew": re.compile(r"^max slew violation count (\d+)$"),
    "cap": re.compile(r"^max cap violation count (\d+)$"),
    "fanout": re.compile(r"^max fanout violation count (\d+)$"),
    "antenna": re.compile(r"^\[INFO ANT-0002\] Found (\d+) net violations\.$"),
}


class ReportError(Exception):
    pass


def read_lines(path):
    try:
        with open(path) as handle:
            return handle.read().splitlines()
    except OSError as error:
        raise ReportError(f"cannot read {path}: {error.strerror}")


# CORNER REPORT
def read_corner(path):
    """Worst max and min slack in ns and the electrical and antenna counts of one corner's report."""
    scale = None
    slacks = {"max": [], "min": []}
    counts = {}
    path_type = None
    for number, line in enumerate(read_lines(path), 1):
        where = f"{path}:{number}"
        text = line.strip()
        if text.startswith("[ERROR") or text.startswith("Error") or text == "No paths found.":
            raise ReportError(f"{where}: {text}")

        unit = re.fullmatch(r"time 1(\w+)", text)
        if unit:
            if unit.group(1) not in TIME_UNITS:
                raise ReportError(f"{where}: unknown time unit {unit.group(1)}")
            scale = TIME_UNITS[unit.group(1)]
            continue

        if text.startswith("Startpoint:"):
            if path_type is not None:
                raise ReportError(f"{where}: path without a slack line")
            continue
        if text.startswith("Path Type:"):
            kind = text.split(":", 1)[1].strip()
            if kind not in slacks or path_type is not None:
                raise ReportError(f"{where}: unexpected '{text}'")
            path_type = kind
            continue
        if "slack" in text:
            match = re.fullmatch(r"(-?\d+\.\d+)\s+slack \((MET|VIOLATED)\)", text)
            if not match or path_type is None:
                raise ReportError(f"{where}: unparsed slack line '{text}'")
            value = float(match.group(1))
            if (match.group(2) == "VIOLATED") != (value < 0):
                raise ReportError(f"{where}: slack sign and verdict disagree")
            slacks[path_type].append(value)
            path_type = None
            continue

        for name, pattern in COUNTS.items():
            found = pattern.match(text)
            if found:
                if name in counts:
                    raise ReportError(f"{where}: second {name} count")
                counts[name] = int(found.group(1))

    if path_type is not None:
        raise ReportError(f"{path}: the last path has no slack line")
    if scale is None:
        raise ReportError(f"{path}: no time unit")
    for kind, values in slacks.items():
        if not values:
            raise ReportError(f"{path}: no {kind} path")
    missing = sorted(set(COUNTS) - set(counts))
    if missing:
        raise ReportError(f"{path}: no {', '.join(missing)} count")
    return {
        "setup": min(slacks["max"]) * scale,
        "hold": min(slacks["min"]) * scale,
        "electrical": counts["slew"] + counts["cap"] + counts["fanout"],
        "antenna": counts["antenna"],
    }


# ROUTING
def read_routing(drc_report, route_log):
    """Violations left by the detailed router, from its report and the last count of its log."""
    listed = sum(1 for line in read_lines(drc_report) if line.strip().startswith("violation type:"))
    log = read_lines(route_log)
    if not any("[INFO DRT-0198] Complete detail routing." in line for line in log):
        raise ReportError(f"{route_log}: the detailed router did not complete")
    counted = map(re.compile(r"\[INFO DRT-0199\]\s+Number of violations = (\d+)\.").search, log)
    logged = [int(found.group(1)) for found in counted if found]
    if not logged:
        raise ReportError(f"{route_log}: no violation count")
    if logged[-1] != listed:
        raise ReportError(f"{drc_report} lists {listed} violations, {route_log} counts {logged[-1]}")
    return listed


# FIGURES
def figures(drc_report, route_log, corner_reports):
    if len(corner_reports) < 2:
        raise ReportError("a slow and a fast corner report are needed")
    corners = [read_corner(path) for path in corner_reports]
    antenna = {corner["antenna"] for corner in corners}
    if len(antenna) != 1:
        raise ReportError(f"antenna counts differ between corners: {sorted(antenna)}")
    violations = read_routing(drc_report, route_log) + antenna.pop()
    violations += sum(corner["electrical"] for corner in corners)
    return {
        "violations": violations,
        "setup_slack_ns": min(corner["setup"] for corner in corners),
        "hold_slack_ns": min(corner["hold"] for corner in corners),
    }


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("--drc", required=True, help="detailed router's DRC report")
    parser.add_argument("--route-log", required=True, help="detailed router's log")
    parser.add_argument("corners", nargs="+", help="one timing report a corner")
    args = parser.parse_args(argv)
    try:
        values = figures(args.drc, args.route_log, args.corners)
    except ReportError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    print(f"violations = {values['violations']}")
    print(f"setup_slack_ns = {values['setup_slack_ns']:.4f}")
    print(f"hold_slack_ns = {values['hold_slack_ns']:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
