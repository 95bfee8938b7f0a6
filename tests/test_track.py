import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "bench"))
import track_post  # noqa: E402

VDD = 1.8
PERIOD_NS = 100
STEP_NS = 10
LOGIC = ["clk", "start", "track", "short_start", "upd_req", "upd_ack", "busy", "done", "alarm", "cmp_en",
         "sense_pu", "sense_pd"]
CODES = [f"code_pu{bit}" for bit in range(6)] + [f"code_pd{bit}" for bit in range(6)]
NAMES = ["time"] + [f"v({name})" for name in LOGIC] + ["vsen", "v(zq)", "npd", "vrefs", "v(ovdd)", "idd"] + [
    f"v({name})" for name in CODES]

# levels of the sensed nodes, and vsen away from a deciding strobe
ZQ_LEVEL = 0.80
NPD_LEVEL = 0.84
UNSETTLED_V = 0.02
FULL_MA = 5.0
FULL_RESIDUE_MV = 3.0

# vrefs, and its offset at the first deciding strobe of a full calibration
VREF_LEVEL = 0.9
FULL_VREF_OFFSET_UV = 500.0


def code_bits(value_pu, value_pd):
    bits = {f"code_pu{bit}": (value_pu >> bit) & 1 for bit in range(6)}
    bits.update({f"code_pd{bit}": (value_pd >> bit) & 1 for bit in range(6)})
    return bits


class Run:
    """A run on a 10 ns grid. The clock rises through OVDD/2 at 45 ns + k 100 ns, and the logic
    changes 15 ns after an edge, so each change crosses OVDD/2 10 ns after its edge."""

    def __init__(self, codes=(18, 20)):
        self.events = {}
        self.current_ma = {}
        self.residues = {}
        self.vref_offsets = {}
        self.edge = 1
        self.set(0, code_bits(32, 32))
        self.set(0, {"track": 1})
        self.full(codes)

    def time(self, edge):
        return 60 + (edge - 1) * PERIOD_NS

    def set(self, time_ns, levels):
        self.events.setdefault(time_ns, {}).update(levels)

    def select(self, name, first_edge, cycles, residues_mv):
        # the deciding strobe of a comparison is the second falling clock edge of its two cycles
        first, last = self.time(first_edge), self.time(first_edge + cycles)
        self.set(first, {name: 1})
        self.set(last, {name: 0})
        strobes = [first + 35 + (2 * number + 1) * PERIOD_NS for number in range(cycles // 2)]
        for number, strobe in enumerate(strobes):
            self.residues[strobe] = residues_mv[number % len(residues_mv)]
        return strobes

    def full(self, codes, alarm=0):
        """START, then a short stand-in of a full calibration: both selects, DONE and the codes."""
        start = self.edge
        self.set(self.time(start) - 20, {"start": 1})
        self.set(self.time(start + 2), {"start": 0, "done": 0, "busy": 1, "cmp_en": 1})
        self.current_ma[(self.time(start + 2), self.time(start + 12))] = FULL_MA
        strobes = self.select("sense_pu", start + 3, 4, (FULL_RESIDUE_MV,))
        self.vref_offsets[strobes[0]] = FULL_VREF_OFFSET_UV
        self.select("sense_pd", start + 8, 4, (FULL_RESIDUE_MV,))
        self.set(self.time(start + 12), {"cmp_en": 0})
        self.set(self.time(start + 13), {"done": 1, "busy": 0, "alarm": alarm, **code_bits(*codes)})
        self.edge = start + 16

    def window(self, codes, pu_compares=2, pd_compares=2, current_ma=4.0, residues_pu=(0.05,), residues_pd=(0.05,),
               vref_offset_uv=0.0, alarm=0, ends=True):
        """A request, the grant half a cycle later, and a short calibration of 7 + 2 (pu + pd) edges,
        with vrefs off its level by vref_offset_uv at the first deciding strobe."""
        request = self.edge
        self.set(self.time(request) + 40, {"short_start": 1})
        self.set(self.time(request + 3), {"upd_req": 1, "short_start": 0})
        grant = self.time(request + 3) + 50
        self.set(grant, {"upd_ack": 1})

        def edge(number):
            return self.time(request + 3 + number)

        pull_down = 6 + 2 * pu_compares
        end = pull_down + 2 * pd_compares + 1
        self.set(edge(3), {"cmp_en": 1, "busy": 1})
        self.current_ma[(edge(3), edge(end - 1))] = current_ma
        strobes = self.select("sense_pu", request + 3 + 5, 2 * pu_compares, residues_pu)
        if strobes:
            self.vref_offsets[strobes[0]] = vref_offset_uv
        self.select("sense_pd", request + 3 + pull_down, 2 * pd_compares, residues_pd)
        self.set(edge(end - 1), {"cmp_en": 0})
        if ends:
            self.set(edge(end), {"upd_req": 0, "busy": 0, "alarm": alarm, **code_bits(*codes)})
            self.set(edge(end) + 50, {"upd_ack": 0})
        self.edge = request + 3 + end + 5
        return end

    def rows(self, stop_edge=None):
        levels = {name: 0 for name in LOGIC + CODES}
        stop_ns = self.time(stop_edge or self.edge + 2)
        rows = []
        for time_ns in range(0, stop_ns + 1, STEP_NS):
            levels.update(self.events.get(time_ns, {}))
            clock = int((time_ns - 50) % PERIOD_NS < PERIOD_NS // 2 and time_ns >= 50)
            selected = "pu" if levels["sense_pu"] else "pd" if levels["sense_pd"] else None
            residue = next((value for strobe, value in self.residues.items() if abs(time_ns - strobe) <= 15), None)
            vref_offset = next((value for strobe, value in self.vref_offsets.items() if abs(time_ns - strobe) <= 15),
                               0.0)
            offset = UNSETTLED_V if residue is None else 1e-3 * residue
            node = ZQ_LEVEL if selected == "pu" else NPD_LEVEL
            vsen = node + offset if selected else 0.3
            zq = 0.0 if selected == "pd" else ZQ_LEVEL
            current = sum(value for (first, last), value in self.current_ma.items() if first <= time_ns < last)
            rows.append([time_ns * 1e-9] + [VDD * (clock if name == "clk" else levels[name]) for name in LOGIC]
                        + [vsen, zq, NPD_LEVEL, VREF_LEVEL + 1e-6 * vref_offset, VDD, 1e-3 * current]
                        + [VDD * levels[name] for name in CODES])
        return rows


def write(path, rows, names=NAMES):
    # a row equal to both of its neighbours adds nothing to a piecewise-linear waveform
    kept = [row for index, row in enumerate(rows)
            if index in (0, len(rows) - 1) or not rows[index - 1][1:] == row[1:] == rows[index + 1][1:]]
    with open(path, "w") as handle:
        handle.write(" ".join(names) + "\n")
        for row in kept:
            handle.write(" ".join(f"{value:.7g}" for value in row) + "\n")
    return path


def known_run():
    """Full calibration to 18/20, windows of 15 and 13 edges, a settled third window, then a full calibration."""
    run = Run((18, 20))
    run.window((17, 19), current_ma=4.0, residues_pu=(0.05, 0.12), residues_pd=(0.02, 0.07), vref_offset_uv=-12.0)
    run.window((17, 18), pu_compares=2, pd_compares=1, current_ma=5.0, residues_pu=(0.08,), residues_pd=(0.03,),
               vref_offset_uv=30.0)
    run.window((17, 18), current_ma=3.0, residues_pu=(0.01,), residues_pd=(0.01,))
    run.full((17, 19))
    return run


def run_post(path, vdd=VDD):
    return subprocess.run([sys.executable, str(ROOT / "bench" / "track_post.py"), str(path), "--vdd", str(vdd)],
                          capture_output=True, text=True)


def parse(output):
    return {line.split(" = ")[0]: float(line.split(" = ")[1]) for line in output.splitlines() if " = " in line}


def figures_of(tmp_path, run, **rows):
    result = run_post(write(tmp_path / "track_waves.txt", run.rows(**rows)))
    assert result.returncode == 0, result.stderr
    return parse(result.stdout)


def energy_nj(current_ma, edges):
    # the window's current flows from the third edge to the one before the last
    return VDD * current_ma * 1e-3 * (edges - 4) * PERIOD_NS * 1e-9 * 1e9


def test_known_case():
    result = run_post(CASES / "track_known.txt")
    assert result.returncode == 0, result.stderr
    figures = parse(result.stdout)
    assert figures == pytest.approx({
        "short_cals": 3, "short_cal_edges": 15, "short_cals_to_settle": 3, "tracked_distance_lsb": 1,
        "short_cal_energy_nj": energy_nj(5.0, 13),
        "code_pu_full_240": 18, "code_pd_full_240": 20, "code_pu_tracked": 17, "code_pd_tracked": 18,
        "code_pu_full": 17, "code_pd_full": 19, "residue_pu_mv": 0.12, "residue_pd_mv": 0.07,
        "vref_settling_uv": 30.0}, rel=1e-3)
    assert "window 2: 13 edges, pull-up 17 to 17, pull-down 19 to 18" in result.stdout


def test_known_case_is_the_generated_one(tmp_path):
    written = write(tmp_path / "track_waves.txt", known_run().rows())
    assert written.read_text() == (CASES / "track_known.txt").read_text()


@pytest.mark.parametrize("compares, edges", [(((1, 1), (2, 2)), 15), (((2, 2), (1, 1)), 15),
                                             (((2, 1), (1, 1)), 13)])
def test_edges_largest_window(tmp_path, compares, edges):
    run = Run()
    lengths = [run.window((18, 20), *pair) for pair in compares]
    run.full((18, 20))
    assert max(lengths) == edges
    assert figures_of(tmp_path, run)["short_cal_edges"] == edges


@pytest.mark.parametrize("currents", [(4.0, 6.0), (6.0, 4.0)])
def test_energy_largest_window(tmp_path, currents):
    run = Run()
    for current in currents:
        run.window((18, 20), current_ma=current)
    run.full((18, 20))
    figures = figures_of(tmp_path, run)
    # 1.8 V x 6 mA x 1.1 us, while the full calibrations' 5 mA stays outside the windows
    assert figures["short_cal_energy_nj"] == pytest.approx(11.88, rel=1e-3)


def test_energy_scales_with_supply(tmp_path):
    run = Run()
    run.window((18, 20), current_ma=2.0)
    run.full((18, 20))
    rows = run.rows()
    ovdd = NAMES.index("v(ovdd)")
    for row in rows:
        row[ovdd] = 0.9
    result = run_post(write(tmp_path / "track_waves.txt", rows))
    assert parse(result.stdout)["short_cal_energy_nj"] == pytest.approx(0.9 * 2e-3 * 1.1e-6 * 1e9, rel=1e-3)


@pytest.mark.parametrize("tracked, full, distance", [((17, 19), (19, 20), 2), ((17, 19), (18, 21), 2),
                                                      ((17, 19), (16, 19), 1), ((20, 19), (20, 18), 1)])
def test_tracked_distance_both_codes(tmp_path, tracked, full, distance):
    run = Run()
    run.window(tracked)
    run.full(full)
    figures = figures_of(tmp_path, run)
    assert figures["tracked_distance_lsb"] == distance
    assert (figures["code_pu_tracked"], figures["code_pd_tracked"]) == tracked
    assert (figures["code_pu_full"], figures["code_pd_full"]) == full


@pytest.mark.parametrize("steps, settled", [([(17, 19), (17, 19)], 2), ([(18, 20)], 1),
                                            ([(17, 20), (17, 19), (17, 19)], 3)])
def test_settling_count(tmp_path, steps, settled):
    run = Run((18, 20))
    for codes in steps:
        run.window(codes)
    run.full(steps[-1])
    assert figures_of(tmp_path, run)["short_cals_to_settle"] == settled


def test_never_settled_prints_no_count(tmp_path):
    run = Run((18, 20))
    run.window((17, 19))
    run.window((16, 18))
    run.full((16, 18))
    result = run_post(write(tmp_path / "track_waves.txt", run.rows()))
    assert result.returncode == 0, result.stderr
    assert "short_cals_to_settle" not in parse(result.stdout)
    assert "short_cals_to_settle not found" in result.stdout


def test_alarm_window_is_not_settled(tmp_path):
    run = Run((18, 20))
    run.window((18, 20), alarm=1)
    run.window((18, 20))
    run.full((18, 20))
    result = run_post(write(tmp_path / "track_waves.txt", run.rows()))
    assert parse(result.stdout)["short_cals_to_settle"] == 2
    assert "window 1: 15 edges, pull-up 18 to 18, pull-down 20 to 20" in result.stdout and "ALARM" in result.stdout


@pytest.mark.parametrize("order", [(0.1, 0.3), (0.3, 0.1)])
def test_residue_largest_inside_windows(tmp_path, order):
    # the full calibrations' strobes carry 3 mV, which is no residue of a short calibration
    run = Run()
    run.window((18, 20), residues_pu=order, residues_pd=order[::-1])
    run.full((18, 20))
    figures = figures_of(tmp_path, run)
    assert figures["residue_pu_mv"] == pytest.approx(0.3, rel=1e-3)
    assert figures["residue_pd_mv"] == pytest.approx(0.3, rel=1e-3)


def test_residue_skips_first_strobe(tmp_path):
    # vsen is 20 mV off at the first strobe of each comparison and settled at the second
    run = Run()
    run.window((18, 20), residues_pu=(0.01,), residues_pd=(0.02,))
    run.full((18, 20))
    figures = figures_of(tmp_path, run)
    assert figures["residue_pu_mv"] == pytest.approx(0.01, rel=1e-3)
    assert figures["residue_pd_mv"] == pytest.approx(0.02, rel=1e-3)


@pytest.mark.parametrize("offset_uv", [30.0, -30.0])
def test_vref_settling_one_window(tmp_path, offset_uv):
    # the full calibrations' first strobes carry 500 uV, which no window holds
    run = Run()
    run.window((18, 20))
    run.window((18, 20), vref_offset_uv=offset_uv)
    run.window((18, 20))
    run.full((18, 20))
    assert figures_of(tmp_path, run)["vref_settling_uv"] == pytest.approx(30.0, rel=1e-3)


@pytest.mark.parametrize("offsets_uv", [(20.0, -45.0), (-45.0, 20.0)])
def test_vref_settling_largest_window(tmp_path, offsets_uv):
    run = Run()
    for offset in offsets_uv:
        run.window((18, 20), vref_offset_uv=offset)
    run.full((18, 20))
    assert figures_of(tmp_path, run)["vref_settling_uv"] == pytest.approx(45.0, rel=1e-3)


def test_vref_settling_skips_single_strobe_window(tmp_path):
    # a pull-up search that ends in ALARM after its first comparison leaves one deciding strobe
    run = Run()
    run.window((18, 20), pu_compares=1, pd_compares=0, vref_offset_uv=80.0, alarm=1)
    run.window((18, 20), vref_offset_uv=10.0)
    run.full((18, 20))
    result = run_post(write(tmp_path / "track_waves.txt", run.rows()))
    assert result.returncode == 0, result.stderr
    assert parse(result.stdout)["vref_settling_uv"] == pytest.approx(10.0, rel=1e-3)
    assert "window 1 holds fewer than two deciding strobes" in result.stdout


def test_vref_settling_without_two_strobes_fails(tmp_path):
    run = Run()
    run.window((18, 20), pu_compares=1, pd_compares=0, vref_offset_uv=80.0, alarm=1)
    run.full((18, 20))
    result = run_post(write(tmp_path / "track_waves.txt", run.rows()))
    assert result.returncode != 0 and "two deciding strobes" in result.stderr
    assert " = " not in result.stdout


def test_missing_vrefs_fails(tmp_path):
    column = NAMES.index("vrefs")
    rows = [row[:column] + row[column + 1:] for row in known_run().rows()]
    names = NAMES[:column] + NAMES[column + 1:]
    result = run_post(write(tmp_path / "track_waves.txt", rows, names))
    assert result.returncode != 0 and "vrefs" in result.stderr
    assert " = " not in result.stdout


@pytest.mark.parametrize("case", ["track_garbled.txt", "track_missing_column.txt", "no_such_file.txt"])
def test_bad_input_fails(case):
    result = run_post(CASES / case)
    assert result.returncode != 0
    assert " = " not in result.stdout


def test_empty_file_fails(tmp_path):
    (tmp_path / "empty.txt").write_text("")
    assert run_post(tmp_path / "empty.txt").returncode != 0


def test_window_without_end_fails(tmp_path):
    run = Run()
    run.window((17, 19), ends=False)
    run.full((17, 19))
    result = run_post(write(tmp_path / "track_waves.txt", run.rows()))
    assert result.returncode != 0 and "never ends" in result.stderr


def test_no_window_fails(tmp_path):
    run = Run()
    run.full((18, 20))
    result = run_post(write(tmp_path / "track_waves.txt", run.rows()))
    assert result.returncode != 0 and "UPD_ACK never rises" in result.stderr


def test_no_final_calibration_fails(tmp_path):
    run = Run()
    run.window((17, 19))
    result = run_post(write(tmp_path / "track_waves.txt", run.rows()))
    assert result.returncode != 0 and "START rises fewer than twice" in result.stderr


def test_final_calibration_unfinished_fails(tmp_path):
    run = Run()
    run.window((17, 19))
    run.full((17, 19))
    stop = run.edge - 6
    result = run_post(write(tmp_path / "track_waves.txt", run.rows(stop_edge=stop)))
    assert result.returncode != 0 and "DONE never rises" in result.stderr


def test_final_calibration_with_alarm_fails(tmp_path):
    run = Run()
    run.window((17, 19))
    run.full((17, 19), alarm=1)
    result = run_post(write(tmp_path / "track_waves.txt", run.rows()))
    assert result.returncode != 0 and "ends with ALARM" in result.stderr


def test_pending_request_at_final_start_fails(tmp_path):
    run = Run()
    run.window((17, 19))
    run.set(run.time(run.edge) - 60, {"upd_req": 1})
    run.full((17, 19))
    result = run_post(write(tmp_path / "track_waves.txt", run.rows()))
    assert result.returncode != 0 and "still high at the final START" in result.stderr


def test_grant_without_request_fails(tmp_path):
    run = Run()
    run.window((17, 19))
    run.set(run.time(run.edge), {"upd_ack": 1})
    run.set(run.time(run.edge + 2), {"upd_ack": 0})
    run.edge += 4
    run.full((17, 19))
    result = run_post(write(tmp_path / "track_waves.txt", run.rows()))
    assert result.returncode != 0 and "with UPD_REQ low" in result.stderr


def test_missing_pull_down_comparison_fails(tmp_path):
    rows = known_run().rows()
    select = NAMES.index("v(sense_pd)")
    for row in rows:
        row[select] = 0.0
    result = run_post(write(tmp_path / "track_waves.txt", rows))
    assert result.returncode != 0 and "sense_pd" in result.stderr


def test_needs_vdd(tmp_path, monkeypatch):
    monkeypatch.delenv("SIGNOFF_VDD", raising=False)
    path = write(tmp_path / "track_waves.txt", known_run().rows())
    assert track_post.main([str(path)]) == 2


def test_default_file_in_run_folder(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", str(VDD))
    assert track_post.main([]) == 1
    write(tmp_path / "track_waves.txt", known_run().rows())
    assert track_post.main([]) == 0


def plot_run(tmp_path, case=CASES / "track_known.txt", corner="tt"):
    folder = tmp_path / "run" / "spec" / "track" / corner
    folder.mkdir(parents=True)
    (folder / "track_waves.txt").write_text(Path(case).read_text())
    return tmp_path / "run"


def test_timing_plot_written(tmp_path):
    from PIL import Image
    out = tmp_path / "timing.png"
    result = subprocess.run([sys.executable, str(ROOT / "doc" / "track_timing.py"), str(plot_run(tmp_path)),
                             "--window", "2", "--source", "test run", "--out", str(out)],
                            capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    assert out.stat().st_size < 150_000
    comment = Image.open(out).info["Comment"]
    assert "doc/track_timing.py" in comment and "spec/track/tt/track_waves.txt" in comment
    assert "test run" in comment


@pytest.mark.parametrize("arguments", [["--window", "4"], ["--window", "0"], ["--corner", "ss_cold"]])
def test_timing_plot_needs_window_and_run(tmp_path, arguments):
    out = tmp_path / "timing.png"
    result = subprocess.run([sys.executable, str(ROOT / "doc" / "track_timing.py"), str(plot_run(tmp_path)),
                             *arguments, "--out", str(out)], capture_output=True, text=True)
    assert result.returncode == 1
    assert not out.exists()


def test_timing_plot_garbled_fails(tmp_path):
    out = tmp_path / "timing.png"
    result = subprocess.run([sys.executable, str(ROOT / "doc" / "track_timing.py"),
                             str(plot_run(tmp_path, CASES / "track_garbled.txt")), "--out", str(out)],
                            capture_output=True, text=True)
    assert result.returncode == 1 and "not a number" in result.stderr
    assert not out.exists()


def run_track_deck(case, tmp_path):
    """The track deck in plain ngspice on stand-in cells, as tests/test_decks.py runs the other decks."""
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on PATH")
    image = ROOT / "build" / "rtl" / "rawl_cosim.vvp"
    if not image.exists():
        pytest.fail("build/rtl/rawl_cosim.vvp is missing; run make rtl")
    (tmp_path / "rawl_cosim.vvp").symlink_to(image)
    lines = (ROOT / "bench" / "track.sp").read_text().splitlines()
    body = [line.replace("$ROOT/build/rtl/rawl_cosim.vvp", "./rawl_cosim.vvp") for line in lines[1:]
            if not line.startswith('.include "$ROOT/spice/')]
    text = "\n".join([lines[0], f".param vdd={VDD}", f'.include "{case}"'] + body) + "\n"
    (tmp_path / "deck.sp").write_text(text)
    run = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=tmp_path, capture_output=True, text=True, timeout=600)
    assert run.returncode == 0, f"ngspice failed:\n{run.stdout}{run.stderr}"
    figures = {}
    for match in re.finditer(r"^(\w+)\s*=\s*(\S+)", run.stdout, re.MULTILINE):
        figures[match.group(1)] = float(match.group(2))
    return figures


def test_deck_on_stand_ins(tmp_path):
    figures = run_track_deck(CASES / "track_standin.spice", tmp_path)
    assert figures["r_reference_240_ohm"] == pytest.approx(240, abs=0.01)
    assert figures["r_reference_step_ohm"] == pytest.approx(246, abs=0.01)
    # both units end weaker than the stepped reference, by different amounts
    assert figures["pu_tracked_error_pct"] == pytest.approx(100 * (1 / 4.05e-3 - 246) / 246, abs=0.005)
    assert figures["pd_tracked_error_pct"] == pytest.approx(100 * (1 / 4.0475e-3 - 246) / 246, abs=0.005)

    result = run_post(tmp_path / "track_waves.txt")
    assert result.returncode == 0, result.stderr
    post = parse(result.stdout)
    assert post["short_cals"] == 4 and post["short_cal_edges"] == 15
    assert (post["code_pu_full_240"], post["code_pd_full_240"]) == (16, 47)
    assert (post["code_pu_tracked"], post["code_pd_tracked"]) == (15, 45)
    assert (post["code_pu_full"], post["code_pd_full"]) == (15, 45)
    assert post["short_cals_to_settle"] == 3 and post["tracked_distance_lsb"] == 0
    assert post["vref_settling_uv"] == pytest.approx(100, rel=1e-3)
