#!/usr/bin/env python3
"""Digital figures of the calibrate bench, from the waveforms that its deck writes."""
import argparse
import os
import sys

CODE_BITS = 6
RESET_CODE = 0b100000
EDGE_WINDOW_S = 2e-9


class WaveformError(Exception):
    pass


def read_waveforms(path):
    try:
        with open(path) as handle:
            lines = [line.split() for line in handle if line.strip()]
    except OSError as error:
        raise WaveformError(f"cannot read {path}: {error}")
    if len(lines) < 3:
        raise WaveformError(f"{path} holds no waveform")

    names = [name.lower() for name in lines[0]]
    if names[0] != "time":
        raise WaveformError(f"{path} has no time column")
    columns = {name: [] for name in names}
    for number, fields in enumerate(lines[1:], start=2):
        if len(fields) != len(names):
            raise WaveformError(f"{path} line {number}: {len(fields)} fields, {len(names)} expected")
        try:
            values = [float(field) for field in fields]
        except ValueError:
            raise WaveformError(f"{path} line {number}: not a number")
        for name, value in zip(names, values):
            columns[name].append(value)

    times = columns["time"]
    if any(later < earlier for earlier, later in zip(times, times[1:])):
        raise WaveformError(f"{path}: time runs backwards")
    return columns


def signal(columns, name):
    for key in (name, f"v({name})"):
        if key in columns:
            return columns[key]
    raise WaveformError(f"no column for {name}")


def logic_levels(values, threshold):
    return [value > threshold for value in values]


def rising_edges(times, levels):
    return [times[index] for index in range(1, len(levels)) if levels[index] and not levels[index - 1]]


def code_values(columns, prefix, threshold):
    bits = [logic_levels(signal(columns, f"{prefix}{bit}"), threshold) for bit in range(CODE_BITS)]
    return [sum(bits[bit][index] << bit for bit in range(CODE_BITS)) for index in range(len(bits[0]))]


def changes(times, codes, after):
    return [(times[index], codes[index]) for index in range(1, len(codes))
            if times[index] > after and codes[index] != codes[index - 1]]


def figures(columns, vdd):
    threshold = vdd / 2
    times = columns["time"]
    start = rising_edges(times, logic_levels(signal(columns, "start"), threshold))
    if not start:
        raise WaveformError("START never rises")
    t_start = start[0]

    done_levels = logic_levels(signal(columns, "done"), threshold)
    done = [time for time in rising_edges(times, done_levels) if time > t_start]
    if not done:
        raise WaveformError("DONE never rises after START")
    t_done = done[0]

    clock = [time for time in rising_edges(times, logic_levels(signal(columns, "clk"), threshold))
             if t_start < time <= t_done]

    alarm_levels = logic_levels(signal(columns, "alarm"), threshold)
    alarm_seen = any(level for time, level in zip(times, alarm_levels) if time > t_start)
    done_fell = any(not level for time, level in zip(times, done_levels) if time > t_done)

    results = {"cycles_to_done": len(clock), "alarm": int(alarm_seen)}
    reasons = []
    if len(done) > 1 or done_fell:
        reasons.append("DONE fell or rose again after the run")
    if alarm_seen:
        reasons.append("ALARM rose")

    for name in ("code_pu", "code_pd"):
        codes = code_values(columns, name, threshold)
        results[name] = codes[-1]
        moves = changes(times, codes, t_start)
        if len(moves) > 1:
            reasons.append(f"{name} changed {len(moves)} times")
        if any(abs(time - t_done) > EDGE_WINDOW_S for time, _ in moves):
            reasons.append(f"{name} changed away from the DONE edge")
        if not moves and codes[-1] != RESET_CODE:
            reasons.append(f"{name} differs from the reset code without a change")
        if not 1 <= codes[-1] <= 62:
            reasons.append(f"{name} is {codes[-1]}, outside 1 to 62")

    results["calibrated"] = int(not reasons)
    return results, reasons


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("waveforms", nargs="?")
    parser.add_argument("--vdd", type=float)
    args = parser.parse_args(argv)

    path = args.waveforms
    if path is None:
        folder = os.environ.get("SIGNOFF_DIR")
        if not folder:
            print("calibrate_post: no waveform file and no SIGNOFF_DIR", file=sys.stderr)
            return 2
        path = os.path.join(folder, "calibrate_digital.txt")
    vdd = args.vdd
    if vdd is None:
        try:
            vdd = float(os.environ["SIGNOFF_VDD"])
        except (KeyError, ValueError):
            print("calibrate_post: no --vdd and no usable SIGNOFF_VDD", file=sys.stderr)
            return 2

    try:
        results, reasons = figures(read_waveforms(path), vdd)
    except WaveformError as error:
        print(f"calibrate_post: {error}", file=sys.stderr)
        return 1

    for reason in reasons:
        print(f"not calibrated: {reason}")
    for name in ("calibrated", "code_pu", "code_pd", "cycles_to_done", "alarm"):
        print(f"{name} = {results[name]}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
