#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# flow.py             Slack and route figures of the sequencer's flow
# ---------------------------------------------------------------------------
"""Reads the reports that `make flow` wrote under build/flow.

Each corner's report holds four OpenSTA sections. Setup and recovery are the
late checks, hold and removal the early ones, and each figure is the worst
of its checks over both corners.
"""
import json
import re
import sys
from pathlib import Path

ROOT     = Path(__file__).resolve().parents[1]
TIMING   = ROOT / "build" / "flow" / "timing"
ROUTE    = ROOT / "build" / "flow" / "logs" / "sky130hd" / "seq" / "base" / "5_2_route.json"
CORNERS  = ("slow", "fast")
SECTIONS = ("setup", "recovery", "hold", "removal")
LATE     = ("setup", "recovery")
EARLY    = ("hold", "removal")
ROUTE_KEY = "detailedroute__route__drc_errors"

SLACK = re.compile(r"^\s*(-?\d+(?:\.\d+)?)\s+slack \((MET|VIOLATED)\)\s*$")


def fail(message):
    raise SystemExit(f"flow: {message}")


def read_timing(path, corner):
    """Slack in ns of each section of one corner's report."""
    if not path.is_file():
        fail(f"no timing report {path}")
    lines = path.read_text().splitlines()
    if f"corner {corner}" not in lines:
        fail(f"{path.name} is not the {corner} corner's report")

    slacks, section = {}, None
    for line in lines:
        if line.startswith("section "):
            section = line.split(None, 1)[1].strip()
            if section not in SECTIONS or section in slacks:
                fail(f"{path.name}: unexpected section '{section}'")
            slacks[section] = None
        elif section and "slack (" in line:
            match = SLACK.match(line)
            if not match or slacks[section] is not None:
                fail(f"{path.name}, {section}: cannot read '{line.strip()}'")
            value = float(match.group(1))
            if (value < 0) != (match.group(2) == "VIOLATED"):
                fail(f"{path.name}, {section}: sign and verdict disagree in '{line.strip()}'")
            slacks[section] = value

    for name in SECTIONS:
        if slacks.get(name) is None:
            fail(f"{path.name}: no {name} slack")
    return slacks


def read_route(path):
    """Violations left by the detailed router."""
    if not path.is_file():
        fail(f"no route metrics {path}")
    try:
        value = json.loads(path.read_text())[ROUTE_KEY]
    except (ValueError, KeyError):
        fail(f"{path.name}: no {ROUTE_KEY}")
    if not isinstance(value, int) or isinstance(value, bool) or value < 0:
        fail(f"{path.name}: {ROUTE_KEY} is {value!r}")
    return value


def figures(timing=TIMING, route=ROUTE):
    corners = {corner: read_timing(timing / f"{corner}.rpt", corner) for corner in CORNERS}
    worst = {name: min(slacks[name] for slacks in corners.values()) for name in SECTIONS}
    return {
        "setup_slack_ns":    min(worst[name] for name in LATE),
        "hold_slack_ns":     min(worst[name] for name in EARLY),
        "recovery_slack_ns": worst["recovery"],
        "removal_slack_ns":  worst["removal"],
        "route_violations":  read_route(route),
    }


def main():
    for name, value in figures().items():
        print(f"{name} = {value}")


if __name__ == "__main__":
    main()
