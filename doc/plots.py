#!/usr/bin/env python3
"""Datasheet plots of RAWL from the run folders of signoff sim: replica resistance against code,
the real-number model's calibrated driver error and drift record, and the comparator's offset samples."""
import argparse
import csv
import io
import math
import re
import statistics
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "bench"))
import model  # noqa: E402

CORNERS = ("tt", "ss_hot", "ff_cold", "ss_cold")
CODES = 64
REFERENCES_OHM = (216.0, 240.0, 264.0)
OFFSET_LIMIT_MV = 8.0
OFFSET_CORNER = "tt"
OFFSET_SAMPLES = 30
OFFSET_SUPPLIES = (1.62, 1.98)
NETLISTS = {"schematic": "schematic", "layout": "extracted"}

# the pull-up is seen through wire a, as replica A is in the search, and the pull-down through wire c, as replica C is
PARAMETERS = ("gm_p_s", "gu_p_s", "gh_p_s", "gm_n_s", "gu_n_s", "gh_n_s", "r_wire_a_ohm", "r_wire_c_ohm")
WIRE = {"p": "r_wire_a_ohm", "n": "r_wire_c_ohm"}

REPLICA_FILE = "replica_codes.txt"
REPLICA_HEADER = ["code", "r_p_ohm", "r_n_ohm"]
PARAMETER_FILE = "model_parameters.txt"
MODEL_LOG = "model.log"
DRIFT_FILE = "model_drift.csv"
DRIFT_HEADER = ["step", "temperature_c", "code_pu", "code_pd", "full_pu", "full_pd", "search_pd", "alarm"]
OFFSET = re.compile(r"^offset_mv\s*=\s*(\S+)\s*$")
SAMPLE_FOLDER = re.compile(r"^(?P<corner>\w+?)_vdd_(?P<vdd>[0-9.]+)_sample_(?P<seed>\d+)$")

# 640 x 400 pixels
FIGURE_INCHES = (6.4, 4.0)
DPI = 100
COLOURS = {"tt": "tab:blue", "ss_hot": "tab:red", "ff_cold": "tab:green", "ss_cold": "tab:purple"}


class InputError(Exception):
    pass


def number(text, where):
    try:
        value = float(text)
    except ValueError:
        raise InputError(f"{where}: '{text}' is not a number")
    if not math.isfinite(value):
        raise InputError(f"{where}: {text} is not finite")
    return value


def read_text(path):
    try:
        return Path(path).read_text()
    except OSError as error:
        raise InputError(f"cannot read {path}: {error.strerror}")


def read_replica_codes(path):
    """[(r_p, r_n)] for codes 0 to 63, from the file that the replica deck writes."""
    lines = [line.split() for line in read_text(path).splitlines() if line.strip()]
    if not lines or lines[0] != REPLICA_HEADER:
        raise InputError(f"{path}: the first line is not '{' '.join(REPLICA_HEADER)}'")
    rows = lines[1:]
    if len(rows) != CODES:
        raise InputError(f"{path}: {len(rows)} codes, not {CODES}")
    resistances = []
    for code, fields in enumerate(rows):
        where = f"{path}, code {code}"
        if len(fields) != 3 or fields[0] != str(code):
            raise InputError(f"{where}: the line '{' '.join(fields)}' is not 'code r_p r_n'")
        r_p, r_n = (number(field, where) for field in fields[1:])
        if r_p <= 0 or r_n <= 0:
            raise InputError(f"{where}: resistance {r_p} or {r_n} ohm is not positive")
        resistances.append((r_p, r_n))
    return resistances


def read_parameters(path):
    """{name: value} of the model's parameter file, with every name that the driver needs."""
    parameters = {}
    for line_number, line in enumerate(read_text(path).splitlines(), 1):
        fields = line.split()
        if not fields or fields[0].startswith("#"):
            continue
        where = f"{path} line {line_number}"
        if len(fields) != 2:
            raise InputError(f"{where}: '{line.strip()}' is not 'name value'")
        if fields[0] in parameters:
            raise InputError(f"{where}: {fields[0]} given twice")
        parameters[fields[0]] = number(fields[1], where)
    missing = [name for name in PARAMETERS if name not in parameters]
    if missing:
        raise InputError(f"{path}: no {', '.join(missing)}")
    # wires may be zero, conductances must be positive
    for name in PARAMETERS:
        if parameters[name] < 0 or parameters[name] == 0 and not name.startswith("r_wire"):
            raise InputError(f"{path}: {name} = {parameters[name]} is out of range")
    return parameters


def read_sweep(path):
    """[(r_zq, code_pu, code_pd, alarm)] of the sweep runs in the model's log, read as the model bench reads it."""
    try:
        runs = model.read_runs(read_text(path))
    except model.BenchError as error:
        raise InputError(f"{path}: {error}")
    return [(r_zq, code_pu, code_pd, alarm) for label, r_zq, code_pu, code_pd, alarm, _ in runs if label == "sweep"]


def driver_ohm(parameters, side, code):
    """Driver at its code with the half finger on, in series with its wire."""
    conductance = parameters[f"gm_{side}_s"] + code * parameters[f"gu_{side}_s"] + parameters[f"gh_{side}_s"]
    return 1 / conductance + parameters[WIRE[side]]


def error_pct(resistance, reference):
    return 100 * (resistance - reference) / reference


def driver_errors(parameters, runs):
    """[(r_zq, pull-up %, pull-down %)] of the calibrated runs, and the references at which ALARM rose."""
    errors = []
    alarms = []
    for r_zq, code_pu, code_pd, alarm in runs:
        if alarm:
            alarms.append(r_zq)
            continue
        errors.append((r_zq, error_pct(driver_ohm(parameters, "p", code_pu), r_zq),
                       error_pct(driver_ohm(parameters, "n", code_pd), r_zq)))
    return errors, alarms


def read_drift(path):
    """{column: [values]} of the model's drift record, one entry a short calibration in step order."""
    lines = [line.split(",") for line in read_text(path).splitlines() if line.strip()]
    if not lines or lines[0] != DRIFT_HEADER:
        raise InputError(f"{path}: the first line is not '{','.join(DRIFT_HEADER)}'")
    if len(lines) < 2:
        raise InputError(f"{path} holds no short calibration")
    columns = {name: [] for name in DRIFT_HEADER}
    for number_, fields in enumerate(lines[1:], 2):
        where = f"{path} line {number_}"
        if len(fields) != len(DRIFT_HEADER):
            raise InputError(f"{where}: {len(fields)} fields, not {len(DRIFT_HEADER)}")
        for name, field in zip(DRIFT_HEADER, fields):
            columns[name].append(number(field, where))
        if columns["step"][-1] != len(columns["step"]):
            raise InputError(f"{where}: step {columns['step'][-1]:g} out of order")
    return columns


def read_offset(path):
    """The offset in mV printed in one run's log."""
    values = [match[1] for match in map(OFFSET.match, read_text(path).splitlines()) if match]
    if len(values) != 1:
        raise InputError(f"{path}: offset_mv printed {len(values)} times, not once")
    return number(values[0], path)


def offset_samples(folder, samples):
    """{OVDD: [offset in mV by seed]} from the run folders of the offset bench."""
    bench = Path(folder) / "spec" / "offset"
    if not bench.is_dir():
        raise InputError(f"{bench} is missing")
    found = {}
    for run in sorted(bench.iterdir()):
        match = SAMPLE_FOLDER.match(run.name)
        if match and match["corner"] == OFFSET_CORNER:
            found.setdefault(float(match["vdd"]), {})[int(match["seed"])] = run / "run.log"
    values = {}
    for vdd in OFFSET_SUPPLIES:
        runs = found.get(vdd, {})
        if sorted(runs) != list(range(1, samples + 1)):
            raise InputError(f"{bench}: samples {sorted(runs)} at OVDD = {vdd} V, not 1 to {samples}")
        values[vdd] = [read_offset(runs[seed]) for seed in sorted(runs)]
    return values


def three_sigma(values):
    """Mean minus and plus three sample standard deviations, as the offset row is judged."""
    mean = statistics.fmean(values)
    sigma = statistics.stdev(values)
    return mean - 3 * sigma, mean + 3 * sigma


def netlist_of(folder):
    """'schematic' or 'extracted', from the netlist column of the run's values.csv."""
    path = Path(folder) / "spec" / "values.csv"
    try:
        with open(path, newline="") as handle:
            kinds = {row["netlist"] for row in csv.DictReader(handle)}
    except OSError as error:
        raise InputError(f"cannot read {path}: {error.strerror}")
    except (KeyError, csv.Error):
        raise InputError(f"{path} has no netlist column")
    if len(kinds) != 1 or not kinds <= NETLISTS.keys():
        raise InputError(f"{path}: netlists {sorted(kinds)}, not one of {sorted(NETLISTS)}")
    return NETLISTS[kinds.pop()]


def read_inputs(replica, model, offset, samples):
    corner_folder = {bench: Path(folder) / "spec" / bench for bench, folder in (("replica", replica), ("model", model))}
    return {
        "replica": {corner: read_replica_codes(corner_folder["replica"] / corner / REPLICA_FILE) for corner in CORNERS},
        "replica_netlist": netlist_of(replica),
        "model": {corner: driver_errors(read_parameters(corner_folder["model"] / corner / PARAMETER_FILE),
                                        read_sweep(corner_folder["model"] / corner / MODEL_LOG)) for corner in CORNERS},
        "drift": {corner: read_drift(corner_folder["model"] / corner / DRIFT_FILE) for corner in CORNERS},
        "offset": offset_samples(offset, samples),
        "offset_netlist": netlist_of(offset),
    }


def new_figure(panels=1):
    import matplotlib
    matplotlib.use("Agg")
    from matplotlib import pyplot
    figure, axes = pyplot.subplots(1, panels, figsize=FIGURE_INCHES, dpi=DPI, sharey=True)
    return pyplot, figure, axes


def save(pyplot, figure, path):
    from PIL import Image, PngImagePlugin
    figure.tight_layout()
    buffer = io.BytesIO()
    figure.savefig(buffer, format="png", dpi=DPI)
    pyplot.close(figure)
    # a palette of 256 colours keeps the antialiased lines well under 100 kB
    image = Image.open(buffer).convert("RGB").quantize(colors=256, dither=Image.Dither.NONE)
    text = PngImagePlugin.PngInfo()
    text.add_text("Comment", "generated by doc/plots.py (make plots)")
    image.save(path, optimize=True, pnginfo=text)


def plot_replica(resistances, netlist, path):
    pyplot, figure, axes = new_figure()
    codes = range(CODES)
    for corner in CORNERS:
        axes.plot(codes, [r_p for r_p, _ in resistances[corner]], color=COLOURS[corner],
                  label=f"rawl_preplica {corner}")
        axes.plot(codes, [r_n for _, r_n in resistances[corner]], color=COLOURS[corner], linestyle="--",
                  label=f"rawl_nreplica {corner}")
    for ohm in REFERENCES_OHM:
        axes.axhline(ohm, color="black", linewidth=0.8, linestyle="-" if ohm == 240 else ":")
        axes.annotate(f"{ohm:.0f}", (CODES - 1, ohm), xytext=(3, 0), textcoords="offset points", fontsize=7,
                      va="center", annotation_clip=False)
    axes.set_xlim(0, CODES - 1)
    axes.set_xlabel("code, half finger on")
    axes.set_ylabel("resistance at OVDD/2 (ohm)")
    axes.set_title(f"Replica resistance against code, {netlist}", fontsize=9)
    axes.grid(True, color="0.9")
    axes.legend(fontsize=7, ncol=2)
    save(pyplot, figure, path)


def plot_model_error(errors, path):
    pyplot, figure, panels = new_figure(2)
    for axes, column, side in zip(panels, (1, 2), ("pull-up", "pull-down")):
        for corner in CORNERS:
            calibrated, alarms = errors[corner]
            axes.plot([run[0] for run in calibrated], [run[column] for run in calibrated], color=COLOURS[corner],
                      marker=".", markersize=4, linewidth=1, label=corner)
            if alarms:
                axes.plot(alarms, [0] * len(alarms), color=COLOURS[corner], marker="x", linestyle="none",
                          label=f"ALARM {corner}")
        axes.axhline(0, color="black", linewidth=0.8)
        axes.set_xlabel("reference from ZQ to VSS (ohm)")
        axes.set_title(f"{side}, through wire {'a' if side == 'pull-up' else 'c'}", fontsize=8)
        axes.grid(True, color="0.9")
    panels[0].set_ylabel("driver error against the reference (%)")
    panels[0].legend(fontsize=7)
    figure.suptitle("Calibrated driver error, from the real-number model, 1/(Gm + c Gu + Gh) with its wire",
                     fontsize=9)
    save(pyplot, figure, path)


def plot_drift(records, path):
    pyplot, figure, panels = new_figure(2)
    for axes, tracked, reference, title in zip(panels, ("code_pu", "code_pd"), ("full_pu", "search_pd"),
                                               ("pull-up against a full calibration",
                                                "pull-down against a search against B")):
        for corner in CORNERS:
            record = records[corner]
            axes.plot(record["step"], record[tracked], color=COLOURS[corner], linewidth=1, label=f"tracked {corner}")
            axes.plot(record["step"], record[reference], color=COLOURS[corner], linewidth=0, marker=".",
                      markersize=1.5)
        axes.set_xlabel("short calibration, -20 to 85 C and back")
        axes.set_title(title, fontsize=8)
        axes.grid(True, color="0.9")
    panels[0].set_ylabel("code")
    panels[0].legend(fontsize=7)
    figure.suptitle("Tracked codes (lines) and their references (dots), from the model's drift record", fontsize=9)
    save(pyplot, figure, path)


def plot_offset(samples, netlist, path):
    pyplot, figure, axes = new_figure()
    for vdd, colour, marker in zip(OFFSET_SUPPLIES, ("tab:blue", "tab:red"), ("o", "x")):
        values = samples[vdd]
        low, high = three_sigma(values)
        axes.plot(range(1, len(values) + 1), values, color=colour, marker=marker, linestyle="none",
                  markerfacecolor="none", label=f"common mode {vdd / 2:.3g} V")
        axes.axhline(low, color=colour, linestyle=":", linewidth=1,
                     label=f"mean -/+ 3 sigma, {low:.2f} / {high:+.2f} mV")
        axes.axhline(high, color=colour, linestyle=":", linewidth=1)
    for limit in (-OFFSET_LIMIT_MV, OFFSET_LIMIT_MV):
        axes.axhline(limit, color="black", linewidth=1.2, label="limit +/-8 mV" if limit > 0 else None)
    # room below the limit for the legend
    axes.set_ylim(-1.9 * OFFSET_LIMIT_MV, 1.2 * OFFSET_LIMIT_MV)
    axes.set_xlabel("mismatch sample (seed)")
    axes.set_ylabel("input offset (mV)")
    count = len(samples[OFFSET_SUPPLIES[0]])
    axes.set_title(f"Comparator offset, {netlist}, {count} samples at {OFFSET_CORNER}", fontsize=9)
    axes.grid(True, color="0.9")
    axes.legend(fontsize=7, ncol=2, loc="lower center")
    save(pyplot, figure, path)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--replica", default="build/plots/replica", help="signoff sim output of the replica bench")
    parser.add_argument("--model", default="build/model_parameters", help="signoff sim output of the model bench")
    parser.add_argument("--offset", default="build/plots/offset", help="signoff sim output of the offset bench")
    parser.add_argument("--samples", type=int, default=OFFSET_SAMPLES, help="offset samples at each supply")
    parser.add_argument("--out", default="doc", help="folder for the PNG files")
    args = parser.parse_args(argv)
    if args.samples < 2:
        parser.error("--samples takes 2 or more, for a standard deviation")

    try:
        inputs = read_inputs(args.replica, args.model, args.offset, args.samples)
    except InputError as error:
        print(f"plots: {error}", file=sys.stderr)
        return 1
    try:
        import matplotlib  # noqa: F401
    except ImportError:
        print("plots: matplotlib is not installed (python3 -m pip install matplotlib)", file=sys.stderr)
        return 1

    out = Path(args.out)
    out.mkdir(parents=True, exist_ok=True)
    plot_replica(inputs["replica"], inputs["replica_netlist"], out / "replica_resistance.png")
    plot_model_error(inputs["model"], out / "model_error.png")
    plot_drift(inputs["drift"], out / "model_drift.png")
    plot_offset(inputs["offset"], inputs["offset_netlist"], out / "offset_samples.png")
    for name in ("replica_resistance.png", "model_error.png", "model_drift.png", "offset_samples.png"):
        print(f"plots: wrote {out / name} ({(out / name).stat().st_size} bytes)")
    return 0


if __name__ == "__main__":
    sys.exit(main())
