#!/usr/bin/env python3
"""Model bench: block parameters from the replica, wiring, offset and calibrate decks at one corner, then the real-number model against the transistors and its drift record of the tracking mode."""
import argparse
import math
import os
import re
import resource
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "bench"))
import calibrate_post  # noqa: E402

MODEL_SOURCES = ("model/rawl_model.sv", "rtl/rawl_fsm.sv", "rtl/rawl_clock_gate.sv", "bench/model_sweep.sv")
DRIFT_SOURCES = ("model/rawl_model.sv", "rtl/rawl_fsm.sv", "rtl/rawl_clock_gate.sv", "bench/model_drift.sv")
COSIM_PATH = "$ROOT/build/rtl/rawl_cosim.vvp"
COSIM_IMAGE = ROOT / "build" / "rtl" / "rawl_cosim.vvp"
PARAMETER_FILE = "model_parameters.txt"
DRIFT_TABLE = "model_drift_table.txt"
DRIFT_RECORD = "model_drift.csv"
CODE_MAX = 63

# parameter sets against temperature, and the drift record's sweep
TEMPERATURES = (-20.0, 27.0, 85.0)
DRIFT_STEP = 0.5

# the model's own order, which the drift table's columns follow
PARAMETER_NAMES = ("ovdd_v", "gm_p_s", "gu_p_s", "gh_p_s", "gm_n_s", "gu_n_s", "gh_n_s",
                   "r_wire_a_ohm", "r_wire_b_ohm", "r_wire_c_ohm", "vos_v", "td_ns")

# seconds before a run counts as hung
DECK_TIMEOUT = {"replica": 600, "wiring": 300, "offset": 900, "calibrate": 1800}
MODEL_TIMEOUT = 300
DRIFT_TIMEOUT = 900

FIGURE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)\s*$")
RUN = re.compile(r"^run (nominal|sweep|open|shorted) r_zq_ohm=(\S+) code_pu=(\d+) code_pd=(\d+) "
                 r"alarm=([01]) cycles=(\d+)$")
FULL_RECORD = re.compile(r"^full r_zq_ohm=(\S+) temperature_c=(\S+) code_pu=(\d+) code_pd=(\d+) alarm=([01]) "
                         r"edges=(\d+)$")
SHORT_RECORD = re.compile(r"^short step=(\d+) temperature_c=(-?\d+\.\d+) code_pu=(\d+) code_pd=(\d+) "
                          r"full_pu=(-?\d+) full_pd=(-?\d+) search_pd=(-?\d+) alarm=([01])$")
ANALYSIS_TEMPERATURE = re.compile(r"^Doing analysis at TEMP = (\S+)")
NGSPICE_ERROR = re.compile(r"^\s*(error|fatal)\b|timestep too small|simulation\(s\) aborted|"
                           r"unable to open|no such command|too (few|many) parameters", re.I)

REPLICA_FIGURES = ("r_main_p_ohm", "r_full_p_ohm", "half_unit_p_ratio",
                   "r_main_n_ohm", "r_full_n_ohm", "half_unit_n_ratio")
WIRING_FIGURES = ("r_wire_a_ohm", "r_wire_b_ohm", "r_wire_c_ohm")
OFFSET_FIGURES = ("offset_mv", "delay_ns")


class BenchError(Exception):
    pass


def read_figures(text):
    """{name: float} of the lines 'name = number'; a name printed with something else maps to None."""
    figures = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if match:
            try:
                figures[match[1].lower()] = float(match[2])
            except ValueError:
                figures[match[1].lower()] = None
    return figures


def take(figures, names, deck):
    taken = {}
    for name in names:
        value = figures.get(name)
        if value is None:
            raise BenchError(f"the {deck} deck printed no number for {name}")
        taken[name] = value
    return taken


def threshold(offset):
    """The replica deck's output moved to the comparator's threshold, OVDD/2 + Vos, where every
    decision is taken. The replicas' secant conductance changes by about 0.07% a millivolt there,
    which is more than a code's margin at some corners."""
    return {"vout_offset": offset["offset_mv"] * 1e-3}


def model_parameters(replica, wiring, offset, vdd):
    """The model's parameters: Gm with the half finger off, Gu = (G(63) - G(0))/63, Gh from code 0 with it on."""
    parameters = {"ovdd_v": vdd}
    for side in ("p", "n"):
        r_main = replica[f"r_main_{side}_ohm"]
        r_full = replica[f"r_full_{side}_ohm"]
        if not 0 < r_full < r_main:
            raise BenchError(f"replica {side}: code 63 ({r_full} ohm) is not stronger than the main device ({r_main} ohm)")
        g_main = 1 / r_main
        g_unit = (1 / r_full - g_main) / CODE_MAX
        parameters[f"gm_{side}_s"] = g_main
        parameters[f"gu_{side}_s"] = g_unit
        parameters[f"gh_{side}_s"] = replica[f"half_unit_{side}_ratio"] * g_unit
    for name in WIRING_FIGURES:
        if not wiring[name] >= 0:
            raise BenchError(f"the wiring deck gives {name} = {wiring[name]}")
        parameters[name] = wiring[name]
    parameters["vos_v"] = offset["offset_mv"] * 1e-3
    parameters["td_ns"] = offset["delay_ns"]
    return parameters


def write_parameters(path, parameters, corner):
    lines = [f"# rawl_model parameters at {corner}, written by bench/model.py"]
    lines += [f"{name} {value:.9g}" for name, value in parameters.items()]
    Path(path).write_text("\n".join(lines) + "\n")


def temperature_label(celsius):
    """Tag of a temperature in folder and file names, m20c for -20 C."""
    return f"{'m' if celsius < 0 else ''}{abs(celsius):g}c"


def interpolate(sets, celsius):
    """Parameters at celsius from the sets {temperature: parameters}, quadratic through all three."""
    if len(sets) != 3:
        raise BenchError(f"quadratic interpolation needs parameter sets at three temperatures, not {sorted(sets)}")
    points = sorted(sets)
    names = list(sets[points[0]])
    for point in points:
        if sorted(sets[point]) != sorted(names):
            raise BenchError(f"the parameter set at {point:g} C names {sorted(sets[point])}, not {sorted(names)}")
        for name, value in sets[point].items():
            if not isinstance(value, (int, float)) or not math.isfinite(value):
                raise BenchError(f"the parameter set at {point:g} C gives {name} = {value}")
    if not points[0] - 1e-9 <= celsius <= points[-1] + 1e-9:
        raise BenchError(f"{celsius:g} C lies outside the parameter sets' {points[0]:g} to {points[-1]:g} C")

    # Lagrange weights
    weights = []
    for i, point in enumerate(points):
        weight = 1.0
        for j, other in enumerate(points):
            if j != i:
                weight *= (celsius - other) / (point - other)
        weights.append(weight)
    return {name: sum(weight * sets[point][name] for weight, point in zip(weights, points)) for name in names}


def drift_temperatures(low=TEMPERATURES[0], high=TEMPERATURES[-1], step=DRIFT_STEP):
    """From low up to high and back down, in equal steps."""
    count = round((high - low) / step)
    if count < 1 or abs(low + count * step - high) > 1e-9:
        raise BenchError(f"{low:g} to {high:g} C is no whole number of {step:g} C steps")
    up = [low + index * step for index in range(count + 1)]
    return up + up[-2::-1]


def write_drift_table(path, sets, temperatures, corner):
    """The model's parameters at every temperature of the record, one row each, in the model's order."""
    points = ", ".join(f"{point:g}" for point in sorted(sets))
    lines = [f"# rawl_model parameters against temperature at {corner}, quadratic through {points} C, "
             "written by bench/model.py",
             " ".join(("temperature_c",) + PARAMETER_NAMES)]
    for celsius in temperatures:
        parameters = interpolate(sets, celsius)
        if sorted(parameters) != sorted(PARAMETER_NAMES):
            raise BenchError(f"the parameter sets name {sorted(parameters)}, not the model's parameters")
        lines.append(" ".join([f"{celsius:.3f}"] + [f"{parameters[name]:.9g}" for name in PARAMETER_NAMES]))
    Path(path).write_text("\n".join(lines) + "\n")


def read_drift(text, temperatures):
    """The full calibration {code_pu, code_pd, alarm} and the short calibrations of the drift record."""
    full = None
    records = []
    for line in text.splitlines():
        line = line.strip()
        if line.startswith("full "):
            match = FULL_RECORD.match(line)
            if not match or full is not None:
                raise BenchError(f"the drift record printed a full calibration that cannot be read: '{line}'")
            full = {"code_pu": int(match[3]), "code_pd": int(match[4]), "alarm": int(match[5])}
        elif line.startswith("short "):
            match = SHORT_RECORD.match(line)
            if not match:
                raise BenchError(f"the drift record printed a step that cannot be read: '{line}'")
            record = {"step": int(match[1]), "temperature_c": float(match[2]),
                      "code_pu": int(match[3]), "code_pd": int(match[4]), "full_pu": int(match[5]),
                      "full_pd": int(match[6]), "search_pd": int(match[7]), "alarm": int(match[8])}
            step = len(records) + 1
            if record["step"] != step or step > len(temperatures):
                raise BenchError(f"the drift record printed step {record['step']} where step {step} of "
                                 f"{len(temperatures)} was due")
            if abs(record["temperature_c"] - temperatures[step - 1]) > 1e-3:
                raise BenchError(f"step {step} of the drift record ran at {record['temperature_c']:g} C, "
                                 f"not {temperatures[step - 1]:g} C")
            if max(record["code_pu"], record["code_pd"], record["full_pu"], record["search_pd"]) > CODE_MAX:
                raise BenchError(f"the drift record printed a code above {CODE_MAX}: '{line}'")
            records.append(record)
    if "model_drift finished" not in text:
        raise BenchError("the drift record did not finish")
    if full is None:
        raise BenchError("the drift record printed no full calibration")
    if full["alarm"]:
        raise BenchError("the drift record's full calibration raised ALARM")
    if len(records) != len(temperatures):
        raise BenchError(f"the drift record holds {len(records)} short calibrations, not {len(temperatures)}")
    return full, records


def drift_figures(full, records):
    """Largest distances of the tracked codes over the record, and its counts."""
    updates = 0
    held = (full["code_pu"], full["code_pd"])
    for record in records:
        codes = (record["code_pu"], record["code_pd"])
        if codes != held:
            updates += 1
        held = codes
    return {"tracking_pu_error_lsb": max(abs(record["code_pu"] - record["full_pu"]) for record in records),
            "tracking_pd_error_lsb": max(abs(record["code_pd"] - record["search_pd"]) for record in records),
            "tracking_updates": updates,
            "tracking_short_cals": len(records),
            "tracking_alarms": sum(record["alarm"] for record in records)}


def write_drift_record(path, records):
    columns = ("step", "temperature_c", "code_pu", "code_pd", "full_pu", "full_pd", "search_pd", "alarm")
    lines = [",".join(columns)]
    lines += [",".join(str(record[column]) for column in columns) for record in records]
    Path(path).write_text("\n".join(lines) + "\n")


def read_runs(text):
    """[(label, r_zq, code_pu, code_pd, alarm, cycles)] of the model sweep's output."""
    runs = []
    for line in text.splitlines():
        if not line.startswith("run "):
            continue
        match = RUN.match(line.strip())
        if not match:
            raise BenchError(f"the model sweep printed a run that cannot be read: '{line.strip()}'")
        run = (match[1], float(match[2]), int(match[3]), int(match[4]), int(match[5]), int(match[6]))
        if max(run[2:4]) > CODE_MAX:
            raise BenchError(f"the model sweep printed a code above {CODE_MAX}: '{line.strip()}'")
        runs.append(run)
    if "model_sweep finished" not in text:
        raise BenchError("the model sweep did not finish")
    labels = [run[0] for run in runs]
    if labels.count("nominal") != 1 or labels.count("open") != 1 or labels.count("shorted") != 1 or labels.count("sweep") < 2:
        raise BenchError(f"the model sweep printed runs {labels}, not one nominal, a sweep, open and shorted")
    return runs


def model_figures(runs, transistors):
    """Figures of the model's runs against the transistor codes {code_pu, code_pd, alarm}."""
    nominal = next(run for run in runs if run[0] == "nominal")
    sweep = [run for run in runs if run[0] == "sweep"]
    _, _, code_pu, code_pd, alarm, cycles = nominal

    figures = {"code_pu_model": code_pu, "code_pd_model": code_pd, "alarm_model": alarm, "cycles_model": cycles,
               "code_pu_transistors": transistors["code_pu"], "code_pd_transistors": transistors["code_pd"]}
    notes = []
    if alarm != transistors["alarm"]:
        # the codes of an alarmed run are the kept ones, so a disagreement counts as full scale
        figures["code_error_lsb"] = CODE_MAX
        notes.append(f"ALARM is {alarm} in the model and {transistors['alarm']} on transistors")
    else:
        figures["code_error_lsb"] = max(abs(code_pu - transistors["code_pu"]), abs(code_pd - transistors["code_pd"]))

    for _, ohm, run_pu, run_pd, run_alarm, _ in (sweep[0], sweep[-1]):
        figures[f"code_pu_{ohm:.0f}"] = run_pu
        figures[f"code_pd_{ohm:.0f}"] = run_pd
    figures["saturated_codes"] = sum(1 for run in sweep if not run[4] and ({run[2], run[3]} & {0, CODE_MAX}))
    figures["alarms_in_range"] = sum(run[4] for run in sweep)
    figures["alarms_open_shorted"] = sum(run[4] for run in runs if run[0] in ("open", "shorted"))
    return figures, notes


def check_log(text, what):
    for line in text.splitlines():
        if NGSPICE_ERROR.search(line):
            raise BenchError(f"{what}: {line.strip()[:200]}")


def check_temperature(text, celsius, what):
    """Every analysis in an ngspice log ran at celsius."""
    seen = []
    for line in text.splitlines():
        match = ANALYSIS_TEMPERATURE.match(line)
        if match:
            try:
                seen.append(float(match[1]))
            except ValueError:
                raise BenchError(f"{what}: cannot read the temperature in '{line.strip()}'")
    if not seen:
        raise BenchError(f"{what}: the log names no analysis temperature")
    wrong = sorted({value for value in seen if abs(value - celsius) > 1e-6})
    if wrong:
        raise BenchError(f"{what}: analyses at {', '.join(f'{value:g}' for value in wrong)} C, not {celsius:g} C")


class Timer:
    """Wall and CPU time of the child processes run inside it."""

    def __enter__(self):
        self.wall = time.monotonic()
        self.cpu = self._children()
        return self

    def __exit__(self, *_):
        self.wall = time.monotonic() - self.wall
        self.cpu = self._children() - self.cpu

    @staticmethod
    def _children():
        usage = resource.getrusage(resource.RUSAGE_CHILDREN)
        return usage.ru_utime + usage.ru_stime


def run(command, folder, log, timeout):
    try:
        done = subprocess.run(command, cwd=folder, capture_output=True, text=True, timeout=timeout)
    except subprocess.TimeoutExpired:
        raise BenchError(f"{command[0]} in {folder} ran past {timeout} s")
    except OSError as error:
        raise BenchError(f"cannot run {command[0]}: {error}")
    Path(log).write_text(done.stdout + done.stderr)
    if done.returncode != 0:
        raise BenchError(f"{' '.join(map(str, command))} exited with {done.returncode}; see {log}")
    return done.stdout


def deck_text(name, header, netlist, celsius=None, values=None):
    """The bench deck behind the header; a temperature given here overrides the header's, and
    values replace the defaults of the deck's own .param lines."""
    lines = (ROOT / "bench" / f"{name}.sp").read_text().splitlines()
    body = [line.replace(COSIM_PATH, "./rawl_cosim.vvp").replace("$ROOT", str(ROOT)) for line in lines[1:]]
    for key, value in (values or {}).items():
        default = [index for index, line in enumerate(body) if line.startswith(f".param {key}=")]
        if len(default) != 1:
            raise BenchError(f"the {name} deck has no single .param {key}= line")
        body[default[0]] = f".param {key}={value:.9g}"
    # the last .temp line in a deck is the one that ngspice uses
    moved = [] if celsius is None else [f".temp {celsius:g}"]
    return "\n".join([lines[0], f'.include "{header}"'] + moved + [f'.include "{netlist}"'] + body) + "\n"


def run_deck(name, folder, header, netlist, celsius, moved=False, values=None):
    """One bench deck at the corner of the header, in a folder of its own, checked to run at celsius;
    moved runs it at celsius in place of the header's temperature. Returns ngspice's output."""
    work = folder / (f"{name}_{temperature_label(celsius)}" if moved else name)
    work.mkdir(exist_ok=True)
    (work / "deck.sp").write_text(deck_text(name, header, netlist, celsius if moved else None, values))
    # one ngspice thread a run, since the benches share the machine
    (work / ".spiceinit").write_text("set num_threads=1\n")
    if name == "calibrate":
        # ngspice lower-cases d_cosim's sim_args, so make rtl's image is linked beside the deck under a lower-case name
        if not COSIM_IMAGE.is_file():
            raise BenchError(f"{COSIM_IMAGE} is missing; run make rtl")
        link = work / "rawl_cosim.vvp"
        link.unlink(missing_ok=True)
        link.symlink_to(COSIM_IMAGE)
    output = run(["ngspice", "-b", "deck.sp"], work, work / "ngspice.log", DECK_TIMEOUT[name])
    log = (work / "ngspice.log").read_text()
    check_log(log, f"the {name} deck")
    check_temperature(log, celsius, f"the {name} deck in {work.name}")
    return output, work


def compile_image(sources, top, image):
    run(["iverilog", "-g2012", "-I", str(ROOT), "-o", str(image), "-s", top,
         *(str(ROOT / source) for source in sources)], ROOT, f"{image}.log", MODEL_TIMEOUT)


def temperature_sets(folder, header, netlist, vdd, celsius, parameters, wiring, times):
    """Parameter sets at TEMPERATURES, the corner's own where it sits at one of them. Replica and
    offset run again at the others; the wiring stays at the corner's temperature."""
    sets = {}
    for point in TEMPERATURES:
        if abs(point - celsius) < 1e-9:
            sets[point] = parameters
            continue
        with Timer() as timer:
            output, _ = run_deck("offset", folder, header, netlist, point, moved=True)
        times[f"offset at {point:g} C"] = timer
        offset = take(read_figures(output), OFFSET_FIGURES, f"offset at {point:g} C")
        with Timer() as timer:
            output, _ = run_deck("replica", folder, header, netlist, point, moved=True,
                                 values=threshold(offset))
        times[f"replica at {point:g} C"] = timer
        replica = take(read_figures(output), REPLICA_FIGURES, f"replica at {point:g} C")
        sets[point] = model_parameters(replica, wiring, offset, vdd)
    return sets


def bench(folder, header, netlist, vdd, corner, celsius):
    image = folder / "model_sweep.vvp"
    compile_image(MODEL_SOURCES, "model_sweep", image)
    drift_image = folder / "model_drift.vvp"
    compile_image(DRIFT_SOURCES, "model_drift", drift_image)

    times = {}
    with Timer() as timer:
        output, _ = run_deck("offset", folder, header, netlist, celsius)
    times["offset"] = timer
    offset = take(read_figures(output), OFFSET_FIGURES, "offset")

    with Timer() as timer:
        output, _ = run_deck("replica", folder, header, netlist, celsius, values=threshold(offset))
    times["replica"] = timer
    replica = take(read_figures(output), REPLICA_FIGURES, "replica")

    with Timer() as timer:
        output, _ = run_deck("wiring", folder, header, netlist, celsius)
    times["wiring"] = timer
    wiring = take(read_figures(output), WIRING_FIGURES, "wiring")

    with Timer() as timer:
        _, work = run_deck("calibrate", folder, header, netlist, celsius)
    times["calibrate"] = timer
    try:
        digital, _ = calibrate_post.figures(calibrate_post.read_waveforms(work / calibrate_post.DIGITAL_FILE), vdd)
    except calibrate_post.WaveformError as error:
        raise BenchError(f"calibrate deck: {error}")

    parameters = model_parameters(replica, wiring, offset, vdd)
    write_parameters(folder / PARAMETER_FILE, parameters, corner)
    sets = temperature_sets(folder, header, netlist, vdd, celsius, parameters, wiring, times)
    for point, values in sets.items():
        write_parameters(folder / f"model_parameters_{temperature_label(point)}.txt", values,
                         f"{corner}, {point:g} C, wiring at {celsius:g} C")

    with Timer() as timer:
        output = run(["vvp", "-n", str(image), f"+parameters={folder / PARAMETER_FILE}"], folder,
                     folder / "model.log", MODEL_TIMEOUT)
    times["model"] = timer
    figures, notes = model_figures(read_runs(output), digital)

    temperatures = drift_temperatures()
    write_drift_table(folder / DRIFT_TABLE, sets, temperatures, corner)
    with Timer() as timer:
        output = run(["vvp", "-n", str(drift_image), f"+table={folder / DRIFT_TABLE}"], folder,
                     folder / "model_drift.log", DRIFT_TIMEOUT)
    times["drift record"] = timer
    full, records = read_drift(output, temperatures)
    write_drift_record(folder / DRIFT_RECORD, records)
    figures.update(drift_figures(full, records))
    return parameters, figures, notes, times


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.parse_args(argv)
    try:
        folder = Path(os.environ["SIGNOFF_DIR"])
        header = Path(os.environ["SIGNOFF_HEADER"])
        netlist = Path(os.environ["SIGNOFF_NETLIST"])
        vdd = float(os.environ["SIGNOFF_VDD"])
        celsius = float(os.environ["SIGNOFF_TEMP"])
        corner = os.environ.get("SIGNOFF_CORNER", "unnamed")
    except (KeyError, ValueError) as error:
        print(f"model bench: needs SIGNOFF_DIR, SIGNOFF_HEADER, SIGNOFF_NETLIST, SIGNOFF_VDD and SIGNOFF_TEMP ({error})",
              file=sys.stderr)
        return 2

    try:
        for path in (header, netlist):
            if not path.is_file():
                raise BenchError(f"{path} is missing")
        parameters, figures, notes, times = bench(folder, header, netlist, vdd, corner, celsius)
    except BenchError as error:
        print(f"model bench: {error}", file=sys.stderr)
        return 1

    for note in notes:
        print(f"note: {note}")
    for name, timer in times.items():
        print(f"note: {name} took {timer.wall:.1f} s wall and {timer.cpu:.1f} s of CPU")
    for name, value in parameters.items():
        print(f"{name} = {value:.6g}")
    for name, value in figures.items():
        print(f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
