import os
import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
COPIED = ("rtl", "model", "bench", "tests")
FIGURE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S*)")
DESIGN_SOURCES = ["rtl/rawl_fsm.sv", "rtl/rawl_clock_gate.sv"]
WITHDRAWN = re.compile(r"^withdrawn grant, release \d: 1 window, (\d+) on a stale grant$", re.M)

# mutants of rawl_fsm and the figure that each must raise
LOGIC_FAULTS = [
    "fsm_pu_polarity",
    "fsm_no_final_compare",
    "fsm_wrong_bit",
    "fsm_alarm_updates",
    "fsm_code_pd_late",
    "fsm_two_paths",
    "fsm_restart_on_start",
    "fsm_start_resets_low",
    "fsm_first_strobe",
    "fsm_stale_grant",
    "fsm_withdrawn_grant",
    "fsm_track_two_steps",
    "fsm_track_wrap",
    "fsm_codes_apart",
    "fsm_sat_stuck_low",
]
RESET_FAULTS = ["fsm_alarm_no_reset"]


def run_logic(root, run_dir):
    environment = dict(os.environ, SIGNOFF_DIR=str(run_dir))
    return subprocess.run(["bash", "bench/logic.sh"], cwd=root, env=environment,
                          capture_output=True, text=True, timeout=300)


def figures(run):
    found = {}
    for line in run.stdout.splitlines():
        match = FIGURE.match(line)
        if match:
            assert match[1] not in found, f"{match[1]} printed twice:\n{run.stdout}"
            found[match[1]] = match[2]
    return found


def counts(run):
    assert run.returncode == 0, f"logic.sh failed:\n{run.stdout}{run.stderr}"
    found = figures(run)
    assert set(found) == {"failures", "reset_unknowns"}, run.stdout
    for line in run.stdout.splitlines():
        assert FIGURE.match(line) or line.startswith("note: "), f"stray line: {line}"
    return {name: int(value) for name, value in found.items()}


def assert_failed(run):
    assert run.returncode != 0, run.stdout
    assert figures(run) == {}, run.stdout


def project_copy(tmp_path):
    copy = tmp_path / "copy"
    for folder in COPIED:
        shutil.copytree(ROOT / folder, copy / folder,
                        ignore=shutil.ignore_patterns("__pycache__"))
    return copy


def apply_fault(copy, name):
    patch = copy / "tests" / "faults" / f"{name}.patch"
    assert patch.read_text().startswith("Deliberate test bug"), f"{name}.patch has no test-bug header"
    applied = subprocess.run(["patch", "-p1", "--batch", "--input", str(patch)], cwd=copy,
                             capture_output=True, text=True, timeout=60)
    assert applied.returncode == 0, f"{name} did not apply:\n{applied.stdout}{applied.stderr}"


@pytest.fixture(scope="module")
def design(tmp_path_factory):
    run_dir = tmp_path_factory.mktemp("design") / "run"
    run = run_logic(ROOT, run_dir)
    return counts(run), run_dir


def stale_windows(log):
    found = [int(match[1]) for match in WITHDRAWN.finditer(log)]
    assert len(found) == 6, log
    return sum(found)


def test_design_passes(design):
    assert design[0] == {"failures": 0, "reset_unknowns": 0}


# a request withdrawn by TRACK, followed at once by a new one, while the controller takes up to
# five cycles to lower UPD_ACK: no window may start on the withdrawn request's grant
def test_withdrawn_grant_runs(design):
    tt = (design[1] / "logic_tt.log").read_text()
    assert stale_windows(tt) == 0


def test_design_log(design):
    tt = (design[1] / "logic_tt.log").read_text()
    assert "run nominal at 240 ohm: done at edge 37" in tt
    assert "run open after good at 1e+09 ohm: done at edge 22" in tt

    # both codes up, one up, none up; ALARM at a held 62 skips the pull-down
    assert "window moves 1 1: held 29 29, codes 30 30, alarm 0, sat 0, 11 edges" in tt
    assert "window moves 1 0: held 28 29, codes 29 29, alarm 0, sat 0, 13 edges" in tt
    assert "window moves -1 -1: held 30 30, codes 29 29, alarm 0, sat 0, 15 edges" in tt
    assert "window pull-up 62, 63 not too strong: held 62 30, codes 62 30, alarm 1, sat 1, 8 edges" in tt
    assert "interval 0: 3 requests, 1024 cycles apart" in tt
    assert "interval 1: 2 requests, 2048 cycles apart" in tt
    for corner in ("ss_hot", "ff_cold", "ss_cold"):
        other = (design[1] / f"logic_{corner}.log").read_text()
        assert "run nominal at 240 ohm: done at edge 37" in other
        assert "failures = 0" in other
        assert "window " not in other


@pytest.mark.parametrize("name", LOGIC_FAULTS)
def test_logic_fault_caught(tmp_path, design, name):
    copy = project_copy(tmp_path)
    apply_fault(copy, name)
    assert counts(run_logic(copy, tmp_path / "run"))["failures"] > 0


@pytest.mark.parametrize("name", RESET_FAULTS)
def test_reset_fault_caught(tmp_path, name):
    copy = project_copy(tmp_path)
    apply_fault(copy, name)
    assert counts(run_logic(copy, tmp_path / "run"))["reset_unknowns"] > 0


def test_every_fsm_fault_listed():
    patches = {path.stem for path in (ROOT / "tests" / "faults").glob("fsm_*.patch")}
    assert patches == set(LOGIC_FAULTS + RESET_FAULTS)


# the d_cosim wrapper with two of its 41 outputs swapped must disagree with the state machine
@pytest.mark.parametrize("first, second", [("sat", "busy"), ("busy", "sat")])
def test_cosim_swapped_outputs_caught(tmp_path, design, first, second):
    copy = project_copy(tmp_path)
    wrapper = copy / "rtl" / "rawl_cosim.sv"
    text = wrapper.read_text()
    ports = {name: re.search(rf"\.{name}\s*\((dout\[\d+\])\)", text) for name in (first, second)}
    assert all(ports.values()), text
    text = text.replace(ports[first][0], f".{first} ({ports[second][1]})", 1)
    text = text.replace(ports[second][0], f".{second} ({ports[first][1]})", 1)
    wrapper.write_text(text)
    assert counts(run_logic(copy, tmp_path / "run"))["failures"] > 0


def test_cosim_image_builds(tmp_path):
    build = subprocess.run(["iverilog", "-g2012", "-Wall", "-o", str(tmp_path / "rawl_cosim.vvp"),
                            "-s", "rawl_cosim", str(ROOT / "rtl/rawl_cosim.sv")]
                           + [str(ROOT / source) for source in DESIGN_SOURCES],
                           capture_output=True, text=True, timeout=120)
    assert build.returncode == 0, f"iverilog failed:\n{build.stdout}{build.stderr}"
    assert "warning" not in build.stderr.lower(), build.stderr


@pytest.mark.parametrize("corner", ["tt", "ff_cold"])
def test_missing_parameters_fail(tmp_path, corner):
    copy = project_copy(tmp_path)
    (copy / "model" / "parameters" / f"{corner}.txt").unlink()
    assert_failed(run_logic(copy, tmp_path / "run"))


# the model's own bad parameter files, seen through the logic bench's script
@pytest.mark.parametrize("case", ["model_garbled.txt", "model_word.txt", "model_missing.txt"])
def test_garbled_parameters_fail(tmp_path, case):
    copy = project_copy(tmp_path)
    shutil.copy(copy / "tests" / "cases" / case, copy / "model" / "parameters" / "tt.txt")
    run = run_logic(copy, tmp_path / "run")
    assert_failed(run)
    assert "vvp failed at tt" in run.stderr


@pytest.mark.parametrize("source", ["rtl/rawl_fsm.sv", "rtl/rawl_clock_gate.sv", "rtl/rawl_cosim.sv",
                                    "model/rawl_model.sv", "bench/harness.svh",
                                    "bench/logic_tb.sv", "bench/logic_reset_tb.sv"])
def test_missing_source_fails(tmp_path, source):
    copy = project_copy(tmp_path)
    (copy / source).unlink()
    assert_failed(run_logic(copy, tmp_path / "run"))


def test_cut_source_fails(tmp_path):
    copy = project_copy(tmp_path)
    source = copy / "rtl" / "rawl_fsm.sv"
    source.write_text("".join(source.read_text().splitlines(keepends=True)[:105]))
    run = run_logic(copy, tmp_path / "run")
    assert_failed(run)
    assert "iverilog failed" in run.stderr
