import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "bench"))
import calibrate_post  # noqa: E402

VDD = 1.8
PERIOD_NS = 100
NAMES = ["clk", "start", "done", "alarm"] + [f"code_pu{bit}" for bit in range(6)] + [f"code_pd{bit}" for bit in range(6)]
SENSE_NAMES = ["time", "v(clk)", "v(sense_pu)", "v(sense_pd)", "vsen", "v(zq)", "npd", "i_zq"]

# searches of good_run(): select windows in ns, each with seven bits of two cycles
PULL_UP_WINDOW = (350, 1750)
PULL_DOWN_WINDOW = (1850, 3250)
ZQ_LEVEL = 0.80
NPD_LEVEL = 0.84

# replica A at 5 mS through the pull-up search, unless its last deciding strobe is given its own reading
ZQ_CURRENT = 5e-3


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


def deciding_strobes_ns(window):
    # the clock falls at 100 ns + k 100 ns, and every second fall inside the window decides
    first, last = window
    falls = [time for time in range(100, 6001, 100) if first < time < last]
    return falls[1::2], falls[0::2]


def sense_waveform(residue_pu_mv=(), residue_pd_mv=(), first_strobe_mv=7.0, windows=(PULL_UP_WINDOW, PULL_DOWN_WINDOW),
                   stop_ns=6000, final_zq=None):
    """Sense run on a 1 ns grid: vsen sits on zq or npd plus the given residue around each deciding strobe;
    final_zq, (volts, amps), is zq and A's current around the pull-up search's last deciding strobe."""
    last_strobe = deciding_strobes_ns(windows[0])[0][-1] if windows[0] is not None and final_zq else None
    offsets = {}
    for window, residue_mv in zip(windows, (residue_pu_mv, residue_pd_mv)):
        if window is None:
            continue
        deciding, first = deciding_strobes_ns(window)
        for index, strobe in enumerate(deciding):
            offsets[strobe] = 1e-3 * residue_mv[index % len(residue_mv)] if residue_mv else 0.0
        for strobe in first:
            offsets[strobe] = 1e-3 * first_strobe_mv

    rows = []
    for time_ns in range(0, stop_ns + 1):
        clock = VDD * (time_ns % PERIOD_NS >= PERIOD_NS // 2)
        selects = [VDD * (window is not None and window[0] <= time_ns < window[1]) for window in windows]
        final = last_strobe is not None and abs(time_ns - last_strobe) <= 10
        level, current = final_zq if final else (ZQ_LEVEL, ZQ_CURRENT * (VDD - ZQ_LEVEL))
        node = level if selects[0] else NPD_LEVEL if selects[1] else 0.3
        offset = next((value for strobe, value in offsets.items() if abs(time_ns - strobe) <= 10), 0.02)
        # zq sits at ground during the pull-down search, as with replica A off
        zq = 0.0 if selects[1] else level
        rows.append([time_ns * 1e-9, clock, *selects, node + offset, zq, NPD_LEVEL, current if selects[0] else 0.0])
    return rows


def run(path, sense=CASES / "calibrate_short_sense.txt", drive=CASES / "calibrate_short_drive.txt"):
    return subprocess.run([sys.executable, str(ROOT / "bench" / "calibrate_post.py"), str(path), "--vdd", str(VDD),
                           "--sense", str(sense), "--drive", str(drive)], capture_output=True, text=True)


def parse(output):
    return {line.split(" = ")[0]: float(line.split(" = ")[1]) for line in output.splitlines() if " = " in line}


def digital(figures):
    return {name: value for name, value in figures.items() if not name.startswith(("residue", "pu_"))}


def good_run(code_pu=19, code_pd=27):
    # clock edges at 50 ns + k 100 ns, so 37 of them from 350 ns to 3950 ns
    done = {"done": 1, **code_bits("code_pu", code_pu), **code_bits("code_pd", code_pd)}
    return {320: {"start": 1}, 3955: done}


def test_known_run(tmp_path):
    result = run(write(tmp_path / "run.txt", waveform(good_run())))
    assert result.returncode == 0, result.stderr
    figures = digital(parse(result.stdout))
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
    result = run(CASES / "calibrate_short.txt")
    assert result.returncode == 0, result.stderr
    figures = parse(result.stdout)
    assert digital(figures) == {"calibrated": 1, "code_pu": 5, "code_pd": 40, "cycles_to_done": 2, "alarm": 0}
    assert figures["residue_pu_mv"] == pytest.approx(0.3, rel=1e-3)
    assert figures["residue_pd_mv"] == pytest.approx(0.2, rel=1e-3)
    # A at 4 mS and the unit at 3.9 mS at 0.7 V, against a pull-up error of +1.5%
    assert figures["pu_copy_error_pct"] == pytest.approx(100 * (4 / 3.9 - 1), abs=1e-3)
    assert figures["pu_search_error_pct"] == pytest.approx(100 * (1.015 / (4 / 3.9) - 1), abs=1e-3)


@pytest.mark.parametrize("case", ["calibrate_garbled.txt", "calibrate_missing_column.txt", "no_such_file.txt"])
def test_bad_input_fails(case):
    result = run(CASES / case)
    assert result.returncode != 0
    assert "calibrated" not in result.stdout


def test_empty_file_fails(tmp_path):
    (tmp_path / "empty.txt").write_text("")
    assert run(tmp_path / "empty.txt").returncode != 0


def test_needs_vdd(tmp_path, monkeypatch):
    monkeypatch.delenv("SIGNOFF_VDD", raising=False)
    path = write(tmp_path / "run.txt", waveform(good_run()))
    assert calibrate_post.main([str(path), "--sense", str(CASES / "calibrate_short_sense.txt")]) == 2


def test_single_change_off_the_done_edge_fails(tmp_path):
    events = {320: {"start": 1}, 2000: {**code_bits("code_pu", 19), **code_bits("code_pd", 27)}, 3955: {"done": 1}}
    result = run(write(tmp_path / "run.txt", waveform(events)))
    assert parse(result.stdout)["calibrated"] == 0
    assert "away from the DONE edge" in result.stdout


# the pull-up unit with its half finger off: G (1 + 0.7 (VOUT - 0.8 V)/V), at 0.8 V -/+ 25 mV and at 0.8 V
DRIVE_SLOPE = 0.7
DRIVE_CONDUCTANCE = 4.1e-3


def drive_current(volts, conductance=DRIVE_CONDUCTANCE):
    return conductance * (VDD - volts) * (1 + DRIVE_SLOPE * (volts - ZQ_LEVEL))


def drive_lines(pu_error_pct=-0.5, voltages=(ZQ_LEVEL - 0.025, ZQ_LEVEL, ZQ_LEVEL + 0.025)):
    lines = [f"vdrv {VDD}"] + ([] if pu_error_pct is None else [f"pu_error_pct {pu_error_pct}"])
    return lines + [f"pu_half_off {volts:.6g} {drive_current(volts):.6g}" for volts in voltages]


def sense_run(tmp_path, events=None, drive=None, **sense):
    digital_path = write(tmp_path / "run.txt", waveform(events or good_run()))
    sense_path = write(tmp_path / "sense.txt", sense_waveform(**sense), SENSE_NAMES)
    drive_path = tmp_path / "drive.txt"
    drive_path.write_text("\n".join(drive_lines() if drive is None else drive) + "\n")
    return run(digital_path, sense_path, drive_path)


def test_residue_known_answer(tmp_path):
    # the largest pull-up residue is negative, the largest pull-down one positive
    result = sense_run(tmp_path, residue_pu_mv=(0.05, -0.25, 0.1), residue_pd_mv=(-0.1, 0.4, 0.02))
    assert result.returncode == 0, result.stderr
    figures = parse(result.stdout)
    assert figures["residue_pu_mv"] == pytest.approx(0.25, rel=1e-3)
    assert figures["residue_pd_mv"] == pytest.approx(0.4, rel=1e-3)


@pytest.mark.parametrize("order", [(0.1, 0.3), (0.3, 0.1)])
def test_residue_picks_largest(tmp_path, order):
    figures = parse(sense_run(tmp_path, residue_pu_mv=order, residue_pd_mv=order[::-1]).stdout)
    assert figures["residue_pu_mv"] == pytest.approx(0.3, rel=1e-3)
    assert figures["residue_pd_mv"] == pytest.approx(0.3, rel=1e-3)


def test_residue_ignores_first_strobe(tmp_path):
    figures = parse(sense_run(tmp_path, residue_pu_mv=(0.01,), residue_pd_mv=(0.02,), first_strobe_mv=9.2).stdout)
    assert figures["residue_pu_mv"] == pytest.approx(0.01, rel=1e-3)
    assert figures["residue_pd_mv"] == pytest.approx(0.02, rel=1e-3)


def test_residue_read_before_the_clock_edge(tmp_path):
    # a 2 mV kick inside the falling clock edge, as the strobe couples into the inputs, is no residue
    rows = sense_waveform(residue_pu_mv=(0.05,), residue_pd_mv=(0.05,))
    kicked = []
    for row in rows:
        time_ns = round(row[0] * 1e9)
        if time_ns % PERIOD_NS == 0 and kicked and kicked[-1][1] > VDD / 2:
            before = kicked[-1]
            for fraction in (0.2, 0.3):
                kicked.append([before[0] + fraction * 1e-9, VDD * (1 - fraction), *before[2:4], before[4] + 2e-3,
                               *before[5:]])
        kicked.append(row)
    digital_path = write(tmp_path / "run.txt", waveform(good_run()))
    figures = parse(run(digital_path, write(tmp_path / "sense.txt", kicked, SENSE_NAMES)).stdout)
    assert figures["residue_pu_mv"] == pytest.approx(0.05, rel=1e-3)
    assert figures["residue_pd_mv"] == pytest.approx(0.05, rel=1e-3)


def test_residue_pull_down_against_npd(tmp_path):
    # zq is at ground while npd is sensed, so taking zq would read about 840 mV
    figures = parse(sense_run(tmp_path, residue_pu_mv=(0.0,), residue_pd_mv=(0.06,)).stdout)
    assert figures["residue_pd_mv"] == pytest.approx(0.06, rel=1e-3)


def test_residue_skipped_pull_down_after_alarm(tmp_path):
    events = {320: {"start": 1}, 1755: {"done": 1, "alarm": 1}}
    result = sense_run(tmp_path, events, residue_pu_mv=(0.2,), windows=(PULL_UP_WINDOW, None))
    assert result.returncode == 0, result.stderr
    figures = parse(result.stdout)
    assert figures["alarm"] == 1 and figures["residue_pu_mv"] == pytest.approx(0.2, rel=1e-3)
    assert "residue_pd_mv" not in figures and "not measured" in result.stdout


def test_residue_missing_pull_down_search_fails(tmp_path):
    result = sense_run(tmp_path, residue_pu_mv=(0.2,), windows=(PULL_UP_WINDOW, None))
    assert result.returncode != 0 and "sense_pd" in result.stderr
    assert "residue" not in result.stdout


def test_residue_missing_pull_up_search_fails(tmp_path):
    result = sense_run(tmp_path, windows=(None, PULL_DOWN_WINDOW))
    assert result.returncode != 0 and "sense_pu" in result.stderr


def test_sense_missing_column_fails(tmp_path):
    rows = [row[:4] + row[5:] for row in sense_waveform()]
    digital_path = write(tmp_path / "run.txt", waveform(good_run()))
    result = run(digital_path, write(tmp_path / "sense.txt", rows, SENSE_NAMES[:4] + SENSE_NAMES[5:]))
    assert result.returncode != 0 and "vsen" in result.stderr
    assert "residue" not in result.stdout and "calibrated" not in result.stdout


def test_sense_garbled_fails(tmp_path):
    path = write(tmp_path / "sense.txt", sense_waveform(), SENSE_NAMES)
    lines = path.read_text().splitlines()
    lines[900] = lines[900].replace("e-07", "e-O7", 1)
    path.write_text("\n".join(lines) + "\n")
    result = run(write(tmp_path / "run.txt", waveform(good_run())), path)
    assert result.returncode != 0 and "not a number" in result.stderr


def test_sense_file_missing_fails(tmp_path):
    digital_path = write(tmp_path / "run.txt", waveform(good_run()))
    result = run(digital_path, tmp_path / "no_such_sense.txt")
    assert result.returncode != 0 and "calibrated" not in result.stdout


def test_sense_file_defaults_beside_digital(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", str(VDD))
    write(tmp_path / "calibrate_digital.txt", waveform(good_run()))
    assert calibrate_post.main([]) == 1
    write(tmp_path / "calibrate_sense.txt", sense_waveform(residue_pu_mv=(0.07,)), SENSE_NAMES)
    assert calibrate_post.main([]) == 1
    (tmp_path / "calibrate_drive.txt").write_text("\n".join(drive_lines()) + "\n")
    assert calibrate_post.main([]) == 0


def split(figures):
    return figures["pu_copy_error_pct"], figures["pu_search_error_pct"]


@pytest.mark.parametrize("conductance", [4.2e-3, 4.0e-3], ids=["A stronger", "A weaker"])
def test_split_known_answer(tmp_path, conductance):
    # ZQ sits 12 mV above the unit's middle point at the last strobe, 0.84% up its slope, and every
    # earlier deciding strobe reads A at 5 mS
    volts = ZQ_LEVEL + 0.012
    result = sense_run(tmp_path, final_zq=(volts, conductance * (VDD - volts)))
    assert result.returncode == 0, result.stderr
    copy, search = split(parse(result.stdout))
    expected = conductance / (DRIVE_CONDUCTANCE * (1 + DRIVE_SLOPE * 0.012)) - 1
    assert copy == pytest.approx(100 * expected, abs=1e-3)
    assert (copy > 0) == (conductance > DRIVE_CONDUCTANCE)
    assert search == pytest.approx(100 * (0.995 / (1 + expected) - 1), abs=1e-3)
    assert (1 + copy / 100) * (1 + search / 100) == pytest.approx(0.995, abs=2e-5)


def test_split_reads_the_unit_between_its_points(tmp_path):
    # the unit's points in the other order, with ZQ between the lower two
    volts = ZQ_LEVEL - 0.010
    drive = drive_lines(pu_error_pct=2.0, voltages=(ZQ_LEVEL + 0.025, ZQ_LEVEL - 0.025, ZQ_LEVEL))
    result = sense_run(tmp_path, drive=drive, final_zq=(volts, 4.1e-3 * (VDD - volts)))
    assert result.returncode == 0, result.stderr
    copy, search = split(parse(result.stdout))
    expected = 1 / (1 - DRIVE_SLOPE * 0.010) - 1
    assert copy == pytest.approx(100 * expected, abs=1e-3)
    assert search == pytest.approx(100 * (1.02 / (1 + expected) - 1), abs=1e-3)


def test_split_skipped_after_alarm(tmp_path):
    events = {320: {"start": 1}, 1755: {"done": 1, "alarm": 1}}
    result = sense_run(tmp_path, events, windows=(PULL_UP_WINDOW, None))
    assert result.returncode == 0, result.stderr
    assert "pu_copy_error_pct" not in result.stdout and "pu_search_error_pct" not in result.stdout
    assert "note: ALARM rose, so the pull-up error is not split" in result.stdout


@pytest.mark.parametrize("drive, message", [
    (drive_lines(pu_error_pct=None), "the deck gives no pull-up error"),
    (drive_lines()[:2], "conducts at 0 of its 3 points"),
    (drive_lines()[:4], "conducts at 2 of its 3 points"),
    (drive_lines(voltages=(0.9, 0.925, 0.95)), "outside the pull-up unit's points"),
], ids=["no pull-up error", "unit open", "two points", "ZQ outside"])
def test_split_without_its_inputs_gives_a_note(tmp_path, drive, message):
    result = sense_run(tmp_path, drive=drive)
    assert result.returncode == 0, result.stderr
    assert "pu_copy_error_pct" not in result.stdout and "pu_search_error_pct" not in result.stdout
    assert message in result.stdout


@pytest.mark.parametrize("drive, message", [
    (["pu_error_pct -0.5"] + drive_lines()[2:], "gives no vdrv"),
    (drive_lines() + ["pu_half_off 0.8 4.1e-3 2"], "3 values for pu_half_off"),
    ([line.replace("0.0041", "0.0O41") for line in drive_lines()], "not a number"),
    (drive_lines() + ["pu_half_on 0.8 4.1e-3"], "unknown entry"),
    (drive_lines() + ["pu_error_pct 1.0"], "given twice"),
    (drive_lines()[:2] + [drive_lines()[3]] * 3, "repeat a voltage"),
], ids=["no vdrv", "extra value", "garbled", "unknown entry", "twice", "repeated point"])
def test_split_garbled_drive_fails(tmp_path, drive, message):
    result = sense_run(tmp_path, drive=drive)
    assert result.returncode != 0 and message in result.stderr
    assert "calibrated" not in result.stdout


def test_split_missing_drive_file_fails(tmp_path):
    digital_path = write(tmp_path / "run.txt", waveform(good_run()))
    sense_path = write(tmp_path / "sense.txt", sense_waveform(), SENSE_NAMES)
    result = run(digital_path, sense_path, tmp_path / "no_such_drive.txt")
    assert result.returncode != 0 and "cannot read" in result.stderr


def test_split_missing_current_fails(tmp_path):
    rows = [row[:-1] for row in sense_waveform()]
    digital_path = write(tmp_path / "run.txt", waveform(good_run()))
    result = run(digital_path, write(tmp_path / "sense.txt", rows, SENSE_NAMES[:-1]))
    assert result.returncode != 0 and "i_zq" in result.stderr
    assert "calibrated" not in result.stdout


def test_split_reversed_current_fails(tmp_path):
    # a current into the pin is no pull-up replica's, as with the ammeter turned round
    result = sense_run(tmp_path, final_zq=(ZQ_LEVEL, -4.1e-3))
    assert result.returncode != 0 and "replica A gives" in result.stderr
