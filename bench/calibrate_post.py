#!/usr/bin/env python3
"""Digital figures, sense residue and the two terms of the pull-up error of the calibrate bench, from the files that its deck writes."""
import argparse
import bisect
import os
import sys

CODE_BITS = 6
RESET_CODE = 0b100000
EDGE_WINDOW_S = 2e-9

# The residue is read where the strobe's clock edge begins, half of the bench's 1 ns edge before
# it crosses OVDD/2. During the edge the clock couples into the comparator's bias and kicks both
# inputs, which the offset bench already holds and which is no residue of the previous trial.
STROBE_LEAD_S = 0.5e-9
DIGITAL_FILE = "calibrate_digital.txt"
SENSE_FILE = "calibrate_sense.txt"
DRIVE_FILE = "calibrate_drive.txt"

# search, its select, the node that it senses
SEARCHES = (("pu", "sense_pu", "zq"), ("pd", "sense_pd", "npd"))


class WaveformError(Exception):
    pass


class UsageError(Exception):
    pass


def inputs(program, path, vdd, default_file):
    """The waveform file and supply from the arguments, else from signoff's SIGNOFF_DIR and SIGNOFF_VDD."""
    if path is None:
        folder = os.environ.get("SIGNOFF_DIR")
        if not folder:
            raise UsageError(f"{program}: no waveform file and no SIGNOFF_DIR")
        path = os.path.join(folder, default_file)
    if vdd is None:
        try:
            vdd = float(os.environ["SIGNOFF_VDD"])
        except (KeyError, ValueError):
            raise UsageError(f"{program}: no --vdd and no usable SIGNOFF_VDD")
    return path, vdd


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


def crossings(times, values, threshold, rising):
    found = []
    for index in range(1, len(values)):
        before, after = values[index - 1], values[index]
        if (before <= threshold < after) if rising else (before > threshold >= after):
            fraction = (threshold - before) / (after - before)
            found.append(times[index - 1] + fraction * (times[index] - times[index - 1]))
    return found


def value_at(times, values, instant):
    index = bisect.bisect_left(times, instant)
    if index == 0 or index == len(times):
        raise WaveformError(f"{instant:.4e} s lies outside the waveform")
    span = times[index] - times[index - 1]
    fraction = (instant - times[index - 1]) / span if span > 0 else 1.0
    return values[index - 1] + fraction * (values[index] - values[index - 1])


def select_windows(times, select, threshold):
    rises = crossings(times, select, threshold, rising=True)
    falls = crossings(times, select, threshold, rising=False)
    if select[0] > threshold:
        rises.insert(0, times[0])
    windows = []
    for rise in rises:
        fall = next((time for time in falls if time > rise), times[-1])
        windows.append((rise, fall))
    return windows


def deciding_strobes(times, clock, select, threshold):
    # a bit holds its trial for two cycles from the select's rise, and only the second falling edge decides
    falls = crossings(times, clock, threshold, rising=False)
    strobes = []
    for rise, fall in select_windows(times, select, threshold):
        strobes.extend([time for time in falls if rise < time < fall][1::2])
    return strobes


def residues(columns, vdd, alarm, spans=None):
    """Sense residue at the deciding strobes, or with spans only at those inside one of them."""
    threshold = vdd / 2
    times = columns["time"]
    clock = signal(columns, "clk")
    vsen = signal(columns, "vsen")

    results = {}
    notes = []
    for search, select_name, node_name in SEARCHES:
        node = signal(columns, node_name)
        strobes = deciding_strobes(times, clock, signal(columns, select_name), threshold)
        if spans is not None:
            strobes = [strobe for strobe in strobes if any(first < strobe < last for first, last in spans)]
        if not strobes:
            if search == "pd" and alarm:
                notes.append("no pull-down search after ALARM, residue_pd_mv not measured")
                continue
            raise WaveformError(f"{select_name} never selects a deciding strobe"
                                + ("" if spans is None else " inside a window"))
        instants = [strobe - STROBE_LEAD_S for strobe in strobes]
        results[f"residue_{search}_mv"] = 1e3 * max(
            abs(value_at(times, vsen, instant) - value_at(times, node, instant)) for instant in instants)
    return results, notes


def read_drive(path):
    """The driver supply, the pull-up error and the pull-up unit's (volts, amps) points with its
    half finger off, from the deck's drive file."""
    try:
        with open(path) as handle:
            lines = [line.split() for line in handle if line.strip()]
    except OSError as error:
        raise WaveformError(f"cannot read {path}: {error}")

    counts = {"vdrv": 1, "pu_error_pct": 1, "pu_half_off": 2}
    drive = {"vdrv": None, "pu_error_pct": None, "points": []}
    for number, fields in enumerate(lines, start=1):
        name, values = fields[0], fields[1:]
        if name not in counts:
            raise WaveformError(f"{path} line {number}: unknown entry {name}")
        if len(values) != counts[name]:
            raise WaveformError(f"{path} line {number}: {len(values)} values for {name}, {counts[name]} expected")
        try:
            numbers = [float(value) for value in values]
        except ValueError:
            raise WaveformError(f"{path} line {number}: not a number")
        if name == "pu_half_off":
            drive["points"].append(tuple(numbers))
        elif drive[name] is not None:
            raise WaveformError(f"{path} line {number}: {name} given twice")
        else:
            drive[name] = numbers[0]
    if drive["vdrv"] is None:
        raise WaveformError(f"{path} gives no vdrv")
    return drive


def quadratic(points, x):
    """Value at x of the parabola through three (x, y) points."""
    (x0, y0), (x1, y1), (x2, y2) = points
    if len({x0, x1, x2}) < 3:
        raise WaveformError("the pull-up unit's points repeat a voltage")
    return (y0 * (x - x1) * (x - x2) / ((x0 - x1) * (x0 - x2))
            + y1 * (x - x0) * (x - x2) / ((x1 - x0) * (x1 - x2))
            + y2 * (x - x0) * (x - x1) / ((x2 - x0) * (x2 - x1)))


def pull_up_split(columns, vdd, alarm, drive):
    """The pull-up error as two factors: the driver unit against replica A at the same code, both
    with the half finger off, and A against the reference. A is read at the last deciding strobe
    of the pull-up search, the unit at the same ZQ voltage."""
    if alarm:
        return {}, ["ALARM rose, so the pull-up error is not split"]
    times = columns["time"]
    strobes = deciding_strobes(times, signal(columns, "clk"), signal(columns, "sense_pu"), vdd / 2)
    if not strobes:
        return {}, ["no deciding strobe of the pull-up search, so the pull-up error is not split"]
    if drive["pu_error_pct"] is None:
        return {}, ["the deck gives no pull-up error, so it is not split"]
    points = drive["points"]
    if len(points) != 3:
        return {}, [f"the pull-up unit conducts at {len(points)} of its 3 points with the half finger off, "
                    "so the pull-up error is not split"]

    instant = strobes[-1] - STROBE_LEAD_S
    v_zq = value_at(times, signal(columns, "zq"), instant)
    i_a = value_at(times, signal(columns, "i_zq"), instant)
    if not (i_a > 0 and v_zq < vdd):
        raise WaveformError(f"replica A gives {i_a:.4g} A at {v_zq:.4g} V on ZQ at its last deciding strobe")
    voltages = [volts for volts, _ in points]
    if not min(voltages) <= v_zq <= max(voltages):
        return {}, [f"ZQ sits at {v_zq:.4g} V at the last deciding strobe, outside the pull-up unit's points "
                    f"from {min(voltages):.4g} V to {max(voltages):.4g} V, so the pull-up error is not split"]

    g_a = i_a / (vdd - v_zq)
    g_drive = quadratic(points, v_zq) / (drive["vdrv"] - v_zq)
    if not g_drive > 0:
        raise WaveformError(f"the pull-up unit's current interpolates to {g_drive:.4g} S at {v_zq:.4g} V")
    copy = g_a / g_drive - 1
    search = (1 + drive["pu_error_pct"] / 100) / (1 + copy) - 1
    return {"pu_copy_error_pct": 100 * copy, "pu_search_error_pct": 100 * search}, []


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("waveforms", nargs="?", help=f"digital waveforms, default $SIGNOFF_DIR/{DIGITAL_FILE}")
    parser.add_argument("--sense", help=f"sense waveforms, default {SENSE_FILE} beside the digital ones")
    parser.add_argument("--drive", help=f"driver unit readings, default {DRIVE_FILE} beside the digital waveforms")
    parser.add_argument("--vdd", type=float)
    args = parser.parse_args(argv)

    try:
        path, vdd = inputs("calibrate_post", args.waveforms, args.vdd, DIGITAL_FILE)
    except UsageError as error:
        print(error, file=sys.stderr)
        return 2
    sense_path = args.sense or os.path.join(os.path.dirname(path), SENSE_FILE)
    drive_path = args.drive or os.path.join(os.path.dirname(path), DRIVE_FILE)

    try:
        results, reasons = figures(read_waveforms(path), vdd)
        sense = read_waveforms(sense_path)
        sense_results, notes = residues(sense, vdd, results["alarm"])
        split_results, split_notes = pull_up_split(sense, vdd, results["alarm"], read_drive(drive_path))
    except WaveformError as error:
        print(f"calibrate_post: {error}", file=sys.stderr)
        return 1

    for reason in reasons:
        print(f"not calibrated: {reason}")
    for note in notes + split_notes:
        print(f"note: {note}")
    for name in ("calibrated", "code_pu", "code_pd", "cycles_to_done", "alarm"):
        print(f"{name} = {results[name]}")
    for name, value in {**sense_results, **split_results}.items():
        print(f"{name} = {value:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
