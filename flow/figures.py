#!/usr/bin/env python3
import json
import math
import pathlib
import re
import sys

SLACK = re.compile(r"^worst slack (max|min) (\S+)$", re.MULTILINE)
CHECK = re.compile(r"^worst check (recovery|removal) (\S+)$", re.MULTILINE)
STA_WARNING = re.compile(r"^(?:\[WARNING STA-\d+\] .*|Warning \d+: .*|Warning: .*\bnot found\b.*)$", re.MULTILINE)
CONSTRAINT_WARNING = re.compile(r"^Warning: There (?:is|are) \d+ .+\.$|^No clocks have been defined\.$", re.MULTILINE)
POWER = re.compile(r"^Total\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+\S+%$", re.MULTILINE)
SUPPLY_V = 1.95


class FlowError(RuntimeError):
    pass


def violations(route_json, drc_count):
    try:
        metrics = json.loads(open(route_json).read())
    except ValueError as error:
        raise FlowError(f"{route_json}: {error}") from error
    try:
        routing = int(metrics["detailedroute__route__drc_errors"])
        antenna = int(metrics["detailedroute__antenna__violating__nets"])
        layout = int(open(drc_count).read().split()[0])
    except (KeyError, ValueError, IndexError) as error:
        raise FlowError(f"violation counts unreadable: {error!r}") from error
    return routing + antenna + layout


def finite(text, what):
    try:
        value = float(text)
    except ValueError as error:
        raise FlowError(f"{what}: unreadable number {text!r}") from error
    if not math.isfinite(value):
        raise FlowError(f"{what}: {text}, so nothing was timed")
    return value


# check_setup's warnings (unconstrained endpoints, ports without a delay,
# unclocked registers, loops) mean part of the logic went untimed
def slacks(sta_log):
    text = open(sta_log).read()
    warnings = CONSTRAINT_WARNING.findall(text)
    if warnings:
        raise FlowError(f"{sta_log}: {' '.join(warnings)}")
    found = {}
    for kind, value in SLACK.findall(text) + CHECK.findall(text):
        if kind in found:
            raise FlowError(f"{sta_log}: worst slack {kind} printed twice")
        found[kind] = finite(value, f"{sta_log}: worst slack {kind}")
    missing = {"max", "min", "recovery", "removal"} - set(found)
    if missing:
        raise FlowError(f"{sta_log}: no worst slack for {', '.join(sorted(missing))}")
    return found


# an sdc object that is not found leaves its constraint out with only a warning
def sta_warnings(paths):
    found = []
    for path in paths:
        found += [f"{path}: {line}" for line in STA_WARNING.findall(open(path).read())]
    if found:
        raise FlowError("\n".join(found))


def flow_logs(folder):
    paths = sorted(pathlib.Path(folder).glob("*.log"))
    if not paths:
        raise FlowError(f"{folder}: no flow logs")
    return paths


def leakage_ua(sta_log):
    totals = POWER.findall(open(sta_log).read())
    if len(totals) != 1:
        raise FlowError(f"{sta_log}: {len(totals)} power totals")
    return finite(totals[0][2], f"{sta_log}: leakage") / SUPPLY_V * 1e6


def main(route_json, drc_count, slow_log, fast_log, leakage_log, log_folder):
    sta_warnings([slow_log, fast_log, leakage_log, *flow_logs(log_folder)])
    corners = [slacks(slow_log), slacks(fast_log)]
    print(f"violations = {violations(route_json, drc_count)}")
    print(f"setup_slack_ns = {min(min(corner['max'], corner['recovery']) for corner in corners):.4f}")
    print(f"hold_slack_ns = {min(min(corner['min'], corner['removal']) for corner in corners):.4f}")
    print(f"recovery_slack_ns = {min(corner['recovery'] for corner in corners):.4f}")
    print(f"removal_slack_ns = {min(corner['removal'] for corner in corners):.4f}")
    print(f"logic_leakage_ua = {leakage_ua(leakage_log):.4g}")
    return 0


if __name__ == "__main__":
    if len(sys.argv) != 7:
        sys.exit("usage: figures.py ROUTE_JSON DRC_COUNT STA_SLOW STA_FAST STA_LEAKAGE LOG_FOLDER")
    try:
        sys.exit(main(*sys.argv[1:]))
    except (OSError, FlowError, ValueError) as error:
        sys.exit(f"flow: {error}")
