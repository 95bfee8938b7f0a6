#!/usr/bin/env python3
"""Short-calibration figures of the track bench, from the waveforms that its deck writes."""
import argparse
import bisect
import sys

import calibrate_post
from calibrate_post import (SEARCHES, STROBE_LEAD_S, UsageError, WaveformError, code_values, crossings,
                            deciding_strobes, inputs, read_waveforms, signal, value_at)

WAVEFORM_FILE = "track_waves.txt"

# codes are read this long after the edge that changes them, and the tracked ones this long before
# the final START
CODE_SETTLE_S = 20e-9
TRACKED_LEAD_S = 1e-9

CODE_NAMES = ("code_pu", "code_pd")
SIGNALS = ("clk", "start", "done", "alarm", "upd_req", "upd_ack", "sense_pu", "sense_pd", "vsen", "zq", "npd",
           "vrefs", "ovdd", "idd")
FIGURE_NAMES = ("short_cals", "short_cal_edges", "short_cals_to_settle", "tracked_distance_lsb",
                "short_cal_energy_nj", "code_pu_full_240", "code_pd_full_240", "code_pu_tracked",
                "code_pd_tracked", "code_pu_full", "code_pd_full")


def level_at(times, values, instant, threshold):
    return value_at(times, values, instant) > threshold


def code_at(times, codes, instant):
    index = bisect.bisect_right(times, instant) - 1
    if index < 0 or instant > times[-1]:
        raise WaveformError(f"{instant:.4e} s lies outside the waveform")
    return codes[index]


def codes_at(times, codes, instant):
    return tuple(code_at(times, codes[name], instant) for name in CODE_NAMES)


def windows(columns, threshold):
    """Each grant as (UPD_ACK rising, UPD_REQ falling)."""
    times = columns["time"]
    request = signal(columns, "upd_req")
    grants = crossings(times, signal(columns, "upd_ack"), threshold, rising=True)
    releases = crossings(times, request, threshold, rising=False)
    found = []
    for grant in grants:
        if not level_at(times, request, grant, threshold):
            raise WaveformError(f"UPD_ACK rises at {grant:.4e} s with UPD_REQ low")
        end = next((time for time in releases if time > grant), None)
        if end is None:
            raise WaveformError(f"the window granted at {grant:.4e} s never ends")
        found.append((grant, end))
    if not found:
        raise WaveformError("UPD_ACK never rises")
    return found


def energy(times, power, first, last):
    """Integral of power from first to last, by trapezoids on the simulator's own time points."""
    inner = [index for index in range(len(times)) if first < times[index] < last]
    points = [(first, value_at(times, power, first))]
    points += [(times[index], power[index]) for index in inner]
    points.append((last, value_at(times, power, last)))
    return sum((later[0] - earlier[0]) * (later[1] + earlier[1]) / 2 for earlier, later in zip(points, points[1:]))


def full_calibration(columns, threshold, start):
    """DONE's rise after a START edge and the instant at which its codes are read, without ALARM."""
    times = columns["time"]
    done = [time for time in crossings(times, signal(columns, "done"), threshold, rising=True) if time > start]
    if not done:
        raise WaveformError(f"DONE never rises after the START at {start:.4e} s")
    settled = done[0] + CODE_SETTLE_S
    if level_at(times, signal(columns, "alarm"), settled, threshold):
        raise WaveformError(f"the full calibration from {start:.4e} s ends with ALARM")
    return done[0], settled


def figures(columns, vdd):
    threshold = vdd / 2
    times = columns["time"]
    for name in SIGNALS:
        signal(columns, name)
    codes = {name: code_values(columns, name, threshold) for name in CODE_NAMES}

    starts = crossings(times, signal(columns, "start"), threshold, rising=True)
    if len(starts) < 2:
        raise WaveformError("START rises fewer than twice")
    first_done, first_read = full_calibration(columns, threshold, starts[0])
    final_start = starts[-1]
    _, final_read = full_calibration(columns, threshold, final_start)

    granted = windows(columns, threshold)
    if any(grant < first_done or end > final_start for grant, end in granted):
        raise WaveformError("a window lies outside the time between the first DONE and the final START")
    if level_at(times, signal(columns, "upd_req"), final_start, threshold):
        raise WaveformError("UPD_REQ is still high at the final START")

    clock = crossings(times, signal(columns, "clk"), threshold, rising=True)
    power = [voltage * current for voltage, current in zip(signal(columns, "ovdd"), signal(columns, "idd"))]
    alarm = signal(columns, "alarm")

    rows = []
    for grant, end in granted:
        before = codes_at(times, codes, grant)
        after = codes_at(times, codes, end + CODE_SETTLE_S)
        rows.append({
            "edges": sum(1 for time in clock if grant < time <= end),
            "before": before,
            "after": after,
            "alarm": level_at(times, alarm, end + CODE_SETTLE_S, threshold),
            "energy_nj": 1e9 * energy(times, power, grant, end),
            "window": (grant, end),
        })

    tracked = codes_at(times, codes, final_start - TRACKED_LEAD_S)
    full_240 = codes_at(times, codes, first_read)
    full = codes_at(times, codes, final_read)
    results = {
        "short_cals": len(rows),
        "short_cal_edges": max(row["edges"] for row in rows),
        "tracked_distance_lsb": max(abs(held - found) for held, found in zip(tracked, full)),
        "short_cal_energy_nj": max(row["energy_nj"] for row in rows),
        "code_pu_full_240": full_240[0],
        "code_pd_full_240": full_240[1],
        "code_pu_tracked": tracked[0],
        "code_pd_tracked": tracked[1],
        "code_pu_full": full[0],
        "code_pd_full": full[1],
    }
    settled = next((number for number, row in enumerate(rows, start=1)
                    if row["after"] == row["before"] and not row["alarm"]), None)
    if settled is not None:
        results["short_cals_to_settle"] = settled
    return results, rows


def residues(columns, vdd, rows):
    """Sense residue at the deciding strobes inside the windows, as the calibrate bench reads it."""
    return calibrate_post.residues(columns, vdd, any(row["alarm"] for row in rows),
                                   [row["window"] for row in rows])


def vref_settling(columns, vdd, rows):
    """Largest change of vrefs from the first to the last deciding strobe of a window, in uV."""
    threshold = vdd / 2
    times = columns["time"]
    clock = signal(columns, "clk")
    vrefs = signal(columns, "vrefs")
    strobes = sorted(strobe for _, select_name, _ in SEARCHES
                     for strobe in deciding_strobes(times, clock, signal(columns, select_name), threshold))

    changes = []
    notes = []
    for number, row in enumerate(rows, start=1):
        first, last = row["window"]
        inside = [strobe for strobe in strobes if first < strobe < last]
        if len(inside) < 2:
            notes.append(f"window {number} holds fewer than two deciding strobes, no vrefs change read")
            continue
        earliest, latest = (value_at(times, vrefs, strobe - STROBE_LEAD_S) for strobe in (inside[0], inside[-1]))
        changes.append(abs(earliest - latest))
    if not changes:
        raise WaveformError("no window holds two deciding strobes, so vrefs cannot be compared")
    return 1e6 * max(changes), notes


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("waveforms", nargs="?", help=f"waveforms, default $SIGNOFF_DIR/{WAVEFORM_FILE}")
    parser.add_argument("--vdd", type=float)
    args = parser.parse_args(argv)

    try:
        path, vdd = inputs("track_post", args.waveforms, args.vdd, WAVEFORM_FILE)
    except UsageError as error:
        print(error, file=sys.stderr)
        return 2

    try:
        columns = read_waveforms(path)
        results, rows = figures(columns, vdd)
        sense_results, notes = residues(columns, vdd, rows)
        sense_results["vref_settling_uv"], vref_notes = vref_settling(columns, vdd, rows)
    except WaveformError as error:
        print(f"track_post: {error}", file=sys.stderr)
        return 1

    for number, row in enumerate(rows, start=1):
        (pu_before, pd_before), (pu_after, pd_after) = row["before"], row["after"]
        print(f"window {number}: {row['edges']} edges, pull-up {pu_before} to {pu_after}, "
              f"pull-down {pd_before} to {pd_after}, {row['energy_nj']:.3f} nJ"
              + (", ALARM" if row["alarm"] else ""))
    if "short_cals_to_settle" not in results:
        notes.append("every short calibration changed a code, short_cals_to_settle not found")
    notes += vref_notes
    for note in notes:
        print(f"note: {note}")
    for name in FIGURE_NAMES:
        if name in results:
            value = results[name]
            print(f"{name} = {value:.4g}" if isinstance(value, float) else f"{name} = {value}")
    for name, value in sense_results.items():
        print(f"{name} = {value:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
