import json
import math
import re
import sys
from pathlib import Path

TYPICAL_SUPPLY_V = 1.8
CORNERS = ("slow", "fast")

# TRACK-high groups, each pattern matched against a whole routed instance name
REGISTER = r"\$_DFFE?_[A-Z0-9]+_"
CLOCK_BUFFER = r"clkbuf_\d+(?:_\d+__f)?_"
SYNCHRONISERS = ("reset_meta", "reset_n", "start_meta", "start_sync", "start_last", "track_meta",
                 "track_sync", "short_meta", "short_sync", "short_last", "ack_meta", "ack_sync")
SEQUENCE_REGISTERS = ("state", "wake_count", "bit_mask", "second_cycle", "neighbour", "search_pu",
                      "search_pd", "range_fault", "armed", "start_latched", "sense_pu", "sense_pd",
                      "cmp_en", "code_pu", "code_pd", "done", "alarm", "upd_req", "busy", "sat")
TRACK_GROUPS = (
    ("track_sync_ua", [rf"(?:{'|'.join(SYNCHRONISERS)}){REGISTER}"]),
    ("track_clock_root_ua", [rf"{CLOCK_BUFFER}clk"]),
    ("track_clock_tree_ua", [rf"{CLOCK_BUFFER}track_clock"]),
    ("track_counter_low_ua", [rf"count_low\[\d+\]{REGISTER}"]),
    ("track_counter_high_ua", [rf"count_high\[\d+\]{REGISTER}", rf"{CLOCK_BUFFER}count_clock"]),
    ("track_gates_ua", [r"(?:sequence|track|count)_gate\.icg"]),
    ("track_other_ua", [
        rf"ack_seen_low{REGISTER}",
        rf"(?:{'|'.join(SEQUENCE_REGISTERS)})(?:\[\d+\])?{REGISTER}",
        rf"{CLOCK_BUFFER}gated_clock",
        r"_\d+_",
        r"(?:input|output|place|hold)\d+",
        rf"[\w\[\]]+{REGISTER}_\d+",
        r"ANTENNA_\d+",
        r"FILLER_\d+_\d+",
        r"TAP_TAPCELL_ROW_\d+_\d+",
    ]),
)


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


def total_power(path):
    """Total power of report_power in W, and the figure as printed."""
    text = read_text(path)
    columns = single_match(r"^Total((?:\s+\S+){4})\s+[\d.]+%\s*$", text, path, "total power line")
    printed = columns.split()[3]
    return finite(printed, path, "total power"), printed


def supply_current_ua(path):
    """Total power of report_power over the typical supply, in uA."""
    power, _ = total_power(path)
    if power <= 0:
        raise ReportError(f"{path}: total power is {power}")
    return power / TYPICAL_SUPPLY_V * 1e6


def half_unit(text):
    """Rounding bound of a printed number, none for a zero, which the report prints exactly."""
    mantissa, _, exponent = text.lower().partition("e")
    if float(mantissa) == 0:
        return 0.0
    return 0.5 * 10 ** (int(exponent or "0") - len(mantissa.partition(".")[2]))


def instance_powers(path):
    """Total power of every instance in a report_power -instances listing, in W, with its
    rounding bound."""
    text = read_text(path)
    lines = text.splitlines()
    headers = [index for index, line in enumerate(lines)
               if re.fullmatch(r"\s+Internal\s+Switching\s+Leakage\s+Total\s*", line)]
    if len(headers) != 1:
        raise ReportError(f"{path}: expected one instance listing, found {len(headers)}")
    start = headers[0]
    units = lines[start + 1] if start + 1 < len(lines) else ""
    rule = lines[start + 2] if start + 2 < len(lines) else ""
    if (not re.fullmatch(r"\s+(?:Power\s+){4}\(Watts\)\s*", units)
            or not re.fullmatch(r"-+", rule.strip())):
        raise ReportError(f"{path}: instance listing has no column header")

    powers = {}
    bound = 0.0
    for number, line in enumerate(lines[start + 3:], start + 4):
        if not line.strip():
            continue
        fields = line.split()
        if len(fields) != 5:
            raise ReportError(f"{path}:{number}: not an instance line: {line.strip()!r}")
        for column in fields[:3]:
            finite(column, f"{path}:{number}", "power")
        name = re.sub(r"\\(.)", r"\1", fields[4])
        if name in powers:
            raise ReportError(f"{path}:{number}: instance {name} listed twice")
        powers[name] = finite(fields[3], f"{path}:{number}", "total power")
        bound += half_unit(fields[3])
    if not powers:
        raise ReportError(f"{path}: instance listing is empty")
    return powers, bound


def grouped_current_ua(path, groups=TRACK_GROUPS):
    """Supply current of each group of instances, in uA, checked against the report's total."""
    powers, bound = instance_powers(path)
    totals = {group: 0.0 for group, _ in groups}
    for name, power in powers.items():
        found = [group for group, patterns in groups
                 if any(re.fullmatch(pattern, name) for pattern in patterns)]
        if len(found) != 1:
            where = " and ".join(found) if found else "no group"
            raise ReportError(f"{path}: instance {name} is in {where}")
        totals[found[0]] += power

    total, printed = total_power(path)
    if abs(sum(totals.values()) - total) > bound + half_unit(printed):
        raise ReportError(f"{path}: instances sum to {sum(totals.values()):.5g} W against a total "
                          f"of {total:.5g} W")
    return {group: power / TYPICAL_SUPPLY_V * 1e6 for group, power in totals.items()}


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

    try:
        values.update(grouped_current_ua(reports / "power_track.rpt"))
    except ReportError as error:
        errors.append(f"track breakdown: {error}")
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
