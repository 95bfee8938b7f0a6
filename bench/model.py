#!/usr/bin/env python3
"""Model bench: block parameters from the replica, wiring, offset and calibrate decks at one corner, then the real-number model against the transistors."""
import argparse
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

MODEL_SOURCES = ("model/rawl_model.sv", "rtl/rawl_fsm.sv", "bench/model_sweep.sv")
COSIM_PATH = "$ROOT/build/rtl/rawl_cosim.vvp"
COSIM_IMAGE = ROOT / "build" / "rtl" / "rawl_cosim.vvp"
PARAMETER_FILE = "model_parameters.txt"
CODE_MAX = 63

# seconds before a run counts as hung
DECK_TIMEOUT = {"replica": 600, "wiring": 300, "offset": 900, "calibrate": 1800}
MODEL_TIMEOUT = 300

FIGURE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)\s*$")
RUN = re.compile(r"^run (nominal|sweep|open|shorted) r_zq_ohm=(\S+) code_pu=(\d+) code_pd=(\d+) "
                 r"alarm=([01]) cycles=(\d+)$")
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


def deck_text(name, header, netlist):
    lines = (ROOT / "bench" / f"{name}.sp").read_text().splitlines()
    body = [line.replace(COSIM_PATH, "./rawl_cosim.vvp").replace("$ROOT", str(ROOT)) for line in lines[1:]]
    return "\n".join([lines[0], f'.include "{header}"', f'.include "{netlist}"'] + body) + "\n"


def run_deck(name, folder, header, netlist):
    """One bench deck at the corner of the header, in a folder of its own; returns ngspice's output."""
    work = folder / name
    work.mkdir(exist_ok=True)
    (work / "deck.sp").write_text(deck_text(name, header, netlist))
    if name == "calibrate":
        # ngspice lower-cases d_cosim's sim_args, so make rtl's image is linked beside the deck under a lower-case name
        if not COSIM_IMAGE.is_file():
            raise BenchError(f"{COSIM_IMAGE} is missing; run make rtl")
        link = work / "rawl_cosim.vvp"
        link.unlink(missing_ok=True)
        link.symlink_to(COSIM_IMAGE)
    output = run(["ngspice", "-b", "deck.sp"], work, work / "ngspice.log", DECK_TIMEOUT[name])
    check_log((work / "ngspice.log").read_text(), f"the {name} deck")
    return output, work


def compile_image(sources, top, image):
    run(["iverilog", "-g2012", "-o", str(image), "-s", top, *(str(ROOT / source) for source in sources)],
        ROOT, f"{image}.log", MODEL_TIMEOUT)


def bench(folder, header, netlist, vdd, corner):
    image = folder / "model_sweep.vvp"
    compile_image(MODEL_SOURCES, "model_sweep", image)

    times = {}
    with Timer() as timer:
        output, _ = run_deck("replica", folder, header, netlist)
    times["replica"] = timer
    replica = take(read_figures(output), REPLICA_FIGURES, "replica")

    with Timer() as timer:
        output, _ = run_deck("wiring", folder, header, netlist)
    times["wiring"] = timer
    wiring = take(read_figures(output), WIRING_FIGURES, "wiring")

    with Timer() as timer:
        output, _ = run_deck("offset", folder, header, netlist)
    times["offset"] = timer
    offset = take(read_figures(output), OFFSET_FIGURES, "offset")

    with Timer() as timer:
        _, work = run_deck("calibrate", folder, header, netlist)
    times["calibrate"] = timer
    try:
        digital, _ = calibrate_post.figures(calibrate_post.read_waveforms(work / calibrate_post.DIGITAL_FILE), vdd)
    except calibrate_post.WaveformError as error:
        raise BenchError(f"calibrate deck: {error}")

    parameters = model_parameters(replica, wiring, offset, vdd)
    write_parameters(folder / PARAMETER_FILE, parameters, corner)

    with Timer() as timer:
        output = run(["vvp", "-n", str(image), f"+parameters={folder / PARAMETER_FILE}"], folder,
                     folder / "model.log", MODEL_TIMEOUT)
    times["model"] = timer
    figures, notes = model_figures(read_runs(output), digital)
    return parameters, figures, notes, times


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.parse_args(argv)
    try:
        folder = Path(os.environ["SIGNOFF_DIR"])
        header = Path(os.environ["SIGNOFF_HEADER"])
        netlist = Path(os.environ["SIGNOFF_NETLIST"])
        vdd = float(os.environ["SIGNOFF_VDD"])
        corner = os.environ.get("SIGNOFF_CORNER", "unnamed")
    except (KeyError, ValueError) as error:
        print(f"model bench: needs SIGNOFF_DIR, SIGNOFF_HEADER, SIGNOFF_NETLIST and SIGNOFF_VDD ({error})", file=sys.stderr)
        return 2

    try:
        for path in (header, netlist):
            if not path.is_file():
                raise BenchError(f"{path} is missing")
        parameters, figures, notes, times = bench(folder, header, netlist, vdd, corner)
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
