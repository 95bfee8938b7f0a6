import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "bench"))
import calibrate_post  # noqa: E402

VDD = 1.8
PERIOD_NS = 100
NAMES = ["clk", "start", "done", "alarm"] + [f"code_pu{bit}" for bit in range(6)] + [f"code_pd{bit}" for bit in range(6)]


def waveform(events, stop_ns=6000, step_ns=5):
    """Sample a run on a whole-ns grid: events maps a time in ns to logic values held from then on."""
    state = {name: 0 for name in NAMES}
    state.update({"code_pu5": 1, "code_pd5": 1})
    rows = []
    for time_ns in range(0, stop_ns + 1, step_ns):
        for event_ns in sorted(events):
            if event_ns == time_ns:
                state.update(events[event_ns])
        clock = int(time_ns % PERIOD_NS >= PERIOD_NS // 2)
        rows.append([time_ns * 1e-9] + [VDD * (clock if name == "clk" else state[name]) for name in NAMES])
    return rows


def write(path, rows, names=None):
    names = names or ["time"] + [f"v({name})" for name in NAMES]
    with open(path, "w") as handle:
        handle.write(" ".join(names) + "\n")
        for row in rows:
            handle.write(" ".join(f"{value:.8e}" for value in row) + "\n")
    return path


def code_bits(prefix, value):
    return {f"{prefix}{bit}": (value >> bit) & 1 for bit in range(6)}


def run(path):
    return subprocess.run([sys.executable, str(ROOT / "bench" / "calibrate_post.py"), str(path), "--vdd", str(VDD)],
                          capture_output=True, text=True)


def parse(output):
    return {line.split(" = ")[0]: int(line.split(" = ")[1]) for line in output.splitlines() if " = " in line}


def good_run(code_pu=19, code_pd=27):
    # clock edges at 50 ns + k 100 ns, so 37 of them from 350 ns to 3950 ns
    done = {"done": 1, **code_bits("code_pu", code_pu), **code_bits("code_pd", code_pd)}
    return {320: {"start": 1}, 3955: done}


def test_known_run(tmp_path):
    result = run(write(tmp_path / "run.txt", waveform(good_run())))
    assert result.returncode == 0, result.stderr
    figures = parse(result.stdout)
    assert figures == {"calibrated": 1, "code_pu": 19, "code_pd": 27, "cycles_to_done": 37, "alarm": 0}


def test_cycle_count_tracks_done(tmp_path):
    events = good_run()
    events[1955] = events.pop(3955)
    figures = parse(run(write(tmp_path / "run.txt", waveform(events))).stdout)
    assert figures["cycles_to_done"] == 17


def test_code_bit_order(tmp_path):
    figures = parse(run(write(tmp_path / "run.txt", waveform(good_run(code_pu=1, code_pd=62)))).stdout)
    assert (figures["code_pu"], figures["code_pd"], figures["calibrated"]) == (1, 62, 1)


def test_alarm(tmp_path):
    events = {320: {"start": 1}, 3955: {"done": 1, "alarm": 1}}
    figures = parse(run(write(tmp_path / "run.txt", waveform(events))).stdout)
    assert figures["calibrated"] == 0 and figures["alarm"] == 1 and figures["code_pu"] == 32


def test_second_change_fails(tmp_path):
    events = good_run()
    events[5000] = code_bits("code_pu", 20)
    result = run(write(tmp_path / "run.txt", waveform(events)))
    assert parse(result.stdout)["calibrated"] == 0
    assert "changed 2 times" in result.stdout


def test_change_before_done_fails(tmp_path):
    events = good_run()
    events[2000] = code_bits("code_pd", 5)
    result = run(write(tmp_path / "run.txt", waveform(events)))
    assert parse(result.stdout)["calibrated"] == 0


@pytest.mark.parametrize("code_pu, code_pd", [(0, 30), (30, 63), (63, 0)])
def test_codes_out_of_range(tmp_path, code_pu, code_pd):
    figures = parse(run(write(tmp_path / "run.txt", waveform(good_run(code_pu, code_pd)))).stdout)
    assert figures["calibrated"] == 0


def test_done_falls_again(tmp_path):
    events = good_run()
    events[5000] = {"done": 0}
    assert parse(run(write(tmp_path / "run.txt", waveform(events))).stdout)["calibrated"] == 0


def test_no_done_fails(tmp_path):
    result = run(write(tmp_path / "run.txt", waveform({320: {"start": 1}})))
    assert result.returncode != 0 and "DONE never rises" in result.stderr


def test_hand_written_case():
    result = run(ROOT / "tests" / "cases" / "calibrate_short.txt")
    assert result.returncode == 0, result.stderr
    assert parse(result.stdout) == {"calibrated": 1, "code_pu": 5, "code_pd": 40, "cycles_to_done": 2, "alarm": 0}


@pytest.mark.parametrize("case", ["calibrate_garbled.txt", "calibrate_missing_column.txt", "no_such_file.txt"])
def test_bad_input_fails(case):
    result = run(ROOT / "tests" / "cases" / case)
    assert result.returncode != 0
    assert "calibrated" not in result.stdout


def test_empty_file_fails(tmp_path):
    (tmp_path / "empty.txt").write_text("")
    assert run(tmp_path / "empty.txt").returncode != 0


def test_needs_vdd(tmp_path, monkeypatch):
    monkeypatch.delenv("SIGNOFF_VDD", raising=False)
    assert calibrate_post.main([str(write(tmp_path / "run.txt", waveform(good_run())))]) == 2


def test_single_change_off_the_done_edge_fails(tmp_path):
    events = {320: {"start": 1}, 2000: {**code_bits("code_pu", 19), **code_bits("code_pd", 27)}, 3955: {"done": 1}}
    result = run(write(tmp_path / "run.txt", waveform(events)))
    assert parse(result.stdout)["calibrated"] == 0
    assert "away from the DONE edge" in result.stdout
