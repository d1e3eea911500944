#!/usr/bin/env python3
"""Figures of the routed March controller from the stock flow's final reports."""

import argparse
import json
import re
import sys
from pathlib import Path

CORNERS = ("slow", "fast")
DERATE_TYPES = ("cell_delay", "net_delay")
PATH_TYPES = ("clock", "data")
EDGES = ("rise", "fall")
DERATE_FLAGS = {"early", "late", "cell_check", *DERATE_TYPES, *PATH_TYPES, *EDGES}
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


class ReportError(Exception):
    pass


def read_text(path):
    try:
        return Path(path).read_text()
    except OSError as error:
        raise ReportError(f"{path}: cannot be read ({error.strerror})") from None


def parse_corners(text, corners=CORNERS):
    """Worst setup and hold slack for each corner, and the clock periods."""
    slacks = {}
    periods = {}
    for number, line in enumerate(text.splitlines(), 1):
        fields = line.split()
        if not fields:
            continue
        if fields[0] == "worst_slack" and len(fields) == 4 and fields[2] in ("setup", "hold"):
            key = (fields[1], fields[2])
            if key in slacks:
                raise ReportError(f"line {number}: {fields[1]} {fields[2]} given twice")
            slacks[key] = to_float(fields[3], number)
        elif fields[0] == "clock" and len(fields) == 3:
            periods[fields[1]] = to_float(fields[2], number)
        else:
            raise ReportError(f"line {number}: not understood: {line.strip()}")

    missing = [f"{c} {k}" for c in corners for k in ("setup", "hold") if (c, k) not in slacks]
    if missing:
        raise ReportError("no worst slack for " + ", ".join(missing))
    extra = sorted({c for c, _ in slacks} - set(corners))
    if extra:
        raise ReportError("unexpected corner " + ", ".join(extra))
    if len(periods) != 1:
        raise ReportError(f"expected one clock, found {len(periods)}")
    return slacks, next(iter(periods.values()))


def to_float(text, number):
    if not re.fullmatch(NUMBER, text):
        raise ReportError(f"line {number}: {text!r} is not a number")
    return float(text)


def parse_derate(text):
    """Smallest early and late derate, in percent, over cell and net delays of every path."""
    factors = {}
    for number, line in enumerate(text.splitlines(), 1):
        words = line.split()
        if not words or words[0] != "set_timing_derate":
            continue
        flags = {w[1:] for w in words[1:] if w.startswith("-")}
        values = [w for w in words[1:] if not w.startswith("-")]
        if len(values) != 1 or not re.fullmatch(NUMBER, values[0]):
            raise ReportError(f"line {number}: only a global derate is read: {line.strip()}")
        if flags - DERATE_FLAGS or len(flags & {"early", "late"}) != 1:
            raise ReportError(f"line {number}: not understood: {line.strip()}")
        kinds = flags & {"cell_delay", "net_delay", "cell_check"} or set(DERATE_TYPES)
        paths = flags & set(PATH_TYPES) or set(PATH_TYPES)
        edges = flags & set(EDGES) or set(EDGES)
        timing = "early" if "early" in flags else "late"
        for kind in kinds:
            for path in paths:
                for edge in edges:
                    factors[(kind, path, edge, timing)] = float(values[0])

    margins = []
    for kind in DERATE_TYPES:
        for path in PATH_TYPES:
            for edge in EDGES:
                early = factors.get((kind, path, edge, "early"), 1.0)
                late = factors.get((kind, path, edge, "late"), 1.0)
                margins.append(min(1.0 - early, late - 1.0) * 100.0)
    return round(min(margins), 6)


def count_drc(text):
    """Violations listed by the detailed router's DRC report."""
    count = sum(1 for line in text.splitlines() if line.strip().startswith("violation type:"))
    if count == 0 and text.strip():
        raise ReportError("DRC report lists no violation type but is not empty")
    return count


def route_metrics(text):
    try:
        metrics = json.loads(text)
    except json.JSONDecodeError as error:
        raise ReportError(f"route metrics: {error}") from None
    keys = ("detailedroute__route__drc_errors", "detailedroute__antenna__violating__nets")
    values = []
    for key in keys:
        value = metrics.get(key) if isinstance(metrics, dict) else None
        if not isinstance(value, int) or isinstance(value, bool) or value < 0:
            raise ReportError(f"route metrics: no count {key}")
        values.append(value)
    return tuple(values)


def figures(work, platform="sky130hd", design="march_bist", variant="base"):
    reports = Path(work) / "reports" / platform / design / variant
    logs = Path(work) / "logs" / platform / design / variant

    def section(parse, path):
        try:
            return parse(read_text(path))
        except ReportError as error:
            raise ReportError(f"{path.name}: {error}") from None

    slacks, period = section(parse_corners, reports / "6_corners.rpt")
    derate = section(parse_derate, reports / "6_applied.sdc")
    drc_listed = section(count_drc, reports / "5_route_drc.rpt")
    drc, antenna = section(route_metrics, logs / "5_2_route.json")
    if drc != drc_listed:
        raise ReportError(f"router counted {drc} DRC violations, its report lists {drc_listed}")

    return {
        "setup_slack_ns": min(slacks[(c, "setup")] for c in CORNERS),
        "hold_slack_ns": min(slacks[(c, "hold")] for c in CORNERS),
        "violations": drc + antenna,
        "period_ns": period,
        "derate_pct": derate,
    }, slacks


def number(value):
    return f"{value:.6g}" if isinstance(value, float) else str(value)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("work", help="the flow's WORK_HOME")
    args = parser.parse_args(argv)
    try:
        values, slacks = figures(args.work)
    except ReportError as error:
        print(f"report.py: {error}", file=sys.stderr)
        return 1
    for (corner, check), slack in sorted(slacks.items()):
        print(f"{corner} {check} slack {slack:.4f} ns", file=sys.stderr)
    for name, value in values.items():
        print(f"{name} = {number(value)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
