import json
import math
import re
import sys
from pathlib import Path

TYPICAL_SUPPLY_V = 1.8
CORNERS = ("slow", "fast")


class ReportError(Exception):
    pass


def read_text(path):
    try:
        return Path(path).read_text()
    except OSError as error:
        raise ReportError(f"{path}: cannot be read ({error.strerror})") from None


def finite(text, path, what):
    try:
        value = float(text)
    except ValueError:
        raise ReportError(f"{path}: {what} is not a number: {text!r}") from None
    if not math.isfinite(value):
        raise ReportError(f"{path}: {what} is {text}")
    return value


def single_match(pattern, text, path, what):
    found = re.findall(pattern, text, re.MULTILINE)
    if len(found) != 1:
        raise ReportError(f"{path}: expected one {what}, found {len(found)}")
    return found[0]


def worst_slack(path):
    """Worse of setup and hold slack, in ns, from report_worst_slack -max and -min."""
    text = read_text(path)
    setup = single_match(r"^worst slack max (\S+)\s*$", text, path, "setup slack")
    hold = single_match(r"^worst slack min (\S+)\s*$", text, path, "hold slack")
    return min(finite(setup, path, "setup slack"), finite(hold, path, "hold slack"))


def metric(path, key):
    try:
        metrics = json.loads(read_text(path))
    except json.JSONDecodeError as error:
        raise ReportError(f"{path}: not JSON ({error.msg})") from None
    if not isinstance(metrics, dict) or key not in metrics:
        raise ReportError(f"{path}: no metric {key}")
    value = metrics[key]
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise ReportError(f"{path}: metric {key} is not a number: {value!r}")
    return finite(str(value), path, key)


def count(value, path, what):
    if value < 0 or value != int(value):
        raise ReportError(f"{path}: {what} is not a count: {value}")
    return int(value)


def unrouted_nets(path):
    text = read_text(path)
    found = single_match(r"^unrouted nets (\S+)\s*$", text, path, "unrouted net count")
    return count(finite(found, path, "unrouted nets"), path, "unrouted nets")


def violations(route_metrics, unrouted_report):
    """Routing DRC errors, unrouted nets and nets that break the antenna rule, summed."""
    drc = metric(route_metrics, "detailedroute__route__drc_errors")
    antenna = metric(route_metrics, "detailedroute__antenna__violating__nets")
    return (count(drc, route_metrics, "DRC errors")
            + count(antenna, route_metrics, "antenna nets")
            + unrouted_nets(unrouted_report))


def supply_current_ua(path):
    """Total power of report_power over the typical supply, in uA."""
    text = read_text(path)
    columns = single_match(r"^Total((?:\s+\S+){4})\s+[\d.]+%\s*$", text, path, "total power line")
    power = finite(columns.split()[3], path, "total power")
    if power <= 0:
        raise ReportError(f"{path}: total power is {power}")
    return power / TYPICAL_SUPPLY_V * 1e6


def figures(work):
    """Every figure that can be read from a run in work, and the errors of those that cannot."""
    work = Path(work)
    reports = work / "reports"
    logs = work / "orfs" / "logs" / "sky130hd" / "rawl_fsm" / "base"
    final = logs / "6_report.json"
    readers = {
        "slack_slow_ns": lambda: worst_slack(reports / "timing_slow.rpt"),
        "slack_fast_ns": lambda: worst_slack(reports / "timing_fast.rpt"),
        "violations": lambda: violations(logs / "5_2_route.json", reports / "unrouted.rpt"),
        "core_area_um2": lambda: metric(final, "finish__design__core__area"),
        "die_area_um2": lambda: metric(final, "finish__design__die__area"),
        "cells": lambda: count(metric(final, "finish__design__instance__count"), final, "cells"),
        "idle_current_ua": lambda: supply_current_ua(reports / "power_idle.rpt"),
        "track_current_ua": lambda: supply_current_ua(reports / "power_track.rpt"),
        "run_current_ua": lambda: supply_current_ua(reports / "power_run.rpt"),
    }
    values = {}
    errors = []
    for name, reader in readers.items():
        try:
            values[name] = reader()
        except ReportError as error:
            errors.append(f"{name}: {error}")
    return values, errors


def main(argv):
    if len(argv) != 2:
        print("usage: read_reports.py WORK", file=sys.stderr)
        return 2
    values, errors = figures(argv[1])
    for name, value in values.items():
        print(f"{name} = {value}" if isinstance(value, int) else f"{name} = {value:.6g}")
    for error in errors:
        print(f"error: {error}", file=sys.stderr)
    return 1 if errors else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
