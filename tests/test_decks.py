"""Known-answer runs of the replica, offset, ladder, calibrate, sense, wiring and straps decks on stand-in cells from tests/cases."""
import math
import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "bench"))
import model  # noqa: E402
FIGURE = re.compile(r"^(\w+)\s*=\s*(\S+)")


def run_deck(deck, case, tmp_path, vdd=1.8, replace=()):
    """Run a bench deck in plain ngspice with the stand-in cells of one case and return its figures."""
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on PATH")
    text = (ROOT / "bench" / deck).read_text()
    for old, new in replace:
        assert old in text, f"{deck} holds no '{old}'"
        text = text.replace(old, new)
    lines = text.splitlines()
    # the stand-ins replace every cell, so the deck's own includes of project cells are dropped
    body = [line for line in lines[1:] if not line.startswith('.include "$ROOT/spice/')]
    # ngspice lower-cases a model's string parameters, so the state machine's image is linked
    # into the run folder under a lower-case name, as the sign-off does
    image = ROOT / "build" / "rtl" / "rawl_cosim.vvp"
    (tmp_path / "rawl_cosim.vvp").symlink_to(image)
    body = [line.replace("$ROOT/build/rtl/rawl_cosim.vvp", "./rawl_cosim.vvp") for line in body]
    text = "\n".join([lines[0], f".param vdd={vdd}", f'.include "{CASES / case}"'] + body) + "\n"
    (tmp_path / "deck.sp").write_text(text)
    run = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=tmp_path, capture_output=True, text=True,
                         timeout=300)
    assert run.returncode == 0, f"ngspice failed:\n{run.stdout}{run.stderr}"
    assert "Unable to open" not in run.stderr, run.stderr
    figures = {}
    for line in run.stdout.splitlines():
        match = FIGURE.match(line.strip())
        if match:
            try:
                figures[match.group(1)] = float(match.group(2))
            except ValueError:
                figures[match.group(1)] = match.group(2)
    return figures, run.stdout


def run_calibrate(case, tmp_path):
    """Run the calibrate deck, whose state machine runs in d_cosim from make rtl's image."""
    if not (ROOT / "build" / "rtl" / "rawl_cosim.vvp").exists():
        pytest.fail("build/rtl/rawl_cosim.vvp is missing; run make rtl")
    return run_deck("calibrate.sp", case, tmp_path, vdd=1.8)


# pull-up G = 2.5 mS + (c + 1/2) 0.1 mS: 240.96 ohm at code 16, 235.29 ohm at 17
# pull-down G = 2.0 mS + (c + 1/2) 0.05 mS: 242.42 ohm at code 42, 239.52 ohm at 43
STEP_STRONG_PCT = 100 * (1 / 4.15e-3 - 1 / 4.25e-3) / 240
STEP_WEAK_PCT = 100 * (1 / 4.125e-3 - 1 / 4.175e-3) / 240


def test_replica_known(tmp_path):
    figures, _ = run_deck("replica.sp", "replica_known.spice", tmp_path)
    assert figures["nonmonotonic_steps"] == 0
    assert figures["nonmonotonic_p_steps"] == 0
    assert figures["nonmonotonic_n_steps"] == 0
    assert figures["bracket_p_code"] == 16
    assert figures["bracket_n_code"] == 42
    assert figures["step_p_pct"] == pytest.approx(STEP_STRONG_PCT, rel=1e-3)
    assert figures["step_n_pct"] == pytest.approx(STEP_WEAK_PCT, rel=1e-3)
    assert figures["step_max_pct"] == pytest.approx(STEP_STRONG_PCT, rel=1e-3)
    assert figures["r_main_ohm"] == pytest.approx(400, rel=1e-3)
    assert figures["r_full_ohm"] == pytest.approx(1 / 5.15e-3, rel=1e-3)
    assert figures["half_unit_p_ratio"] == pytest.approx(0.5, abs=1e-3)
    assert figures["half_unit_n_ratio"] == pytest.approx(0.5, abs=1e-3)


def test_replica_known_off_centre(tmp_path):
    # linear stand-ins read the same resistances with the outputs 0.2 V above OVDD/2; taking
    # OVDD/2 across either cell would read the pull-up 29% high and the pull-down 18% low
    figures, _ = run_deck("replica.sp", "replica_known.spice", tmp_path,
                          replace=[(".param vout_offset=0", ".param vout_offset=0.2")])
    assert figures["r_main_p_ohm"] == pytest.approx(400, rel=1e-3)
    assert figures["r_main_n_ohm"] == pytest.approx(500, rel=1e-3)
    assert figures["r_full_p_ohm"] == pytest.approx(1 / 8.8e-3, rel=1e-3)
    assert figures["bracket_p_code"] == 16
    assert figures["bracket_n_code"] == 42


def test_replica_cells_exchanged(tmp_path):
    # the larger step, the stronger main device and the weaker full code now come from the other cell
    figures, _ = run_deck("replica.sp", "replica_reversed.spice", tmp_path)
    assert figures["bracket_p_code"] == 42
    assert figures["bracket_n_code"] == 16
    assert figures["step_max_pct"] == pytest.approx(STEP_STRONG_PCT, rel=1e-3)
    assert figures["r_main_ohm"] == pytest.approx(400, rel=1e-3)
    assert figures["r_full_ohm"] == pytest.approx(1 / 5.15e-3, rel=1e-3)


@pytest.mark.parametrize("case, steps_p, steps_n", [("replica_swapped.spice", 1, 0),
                                                    ("replica_swapped_n.spice", 0, 1)])
def test_replica_swapped_codes(tmp_path, case, steps_p, steps_n):
    # each cell's own count, with the swapped codes in one cell and then the other
    figures, _ = run_deck("replica.sp", case, tmp_path)
    assert figures["nonmonotonic_steps"] == 1
    assert figures["nonmonotonic_p_steps"] == steps_p
    assert figures["nonmonotonic_n_steps"] == steps_n


def test_replica_without_bracket_gives_no_step(tmp_path):
    figures, output = run_deck("replica.sp", "replica_no_bracket.spice", tmp_path)
    assert "step_max_pct" not in figures
    assert "step_p_pct" not in figures
    assert "rawl_preplica does not bracket 240 ohm" in output


@pytest.mark.parametrize("case, offset_mv", [("comparator_offset_plus3mv.spice", 3.0),
                                             ("comparator_offset_minus3mv.spice", -3.0)])
def test_offset_known(tmp_path, case, offset_mv):
    # one stand-in is slower rising, the other slower falling: the deck keeps the slower of both
    figures, _ = run_deck("offset.sp", case, tmp_path)
    assert figures["offset_mv"] == pytest.approx(offset_mv, abs=0.05)
    assert 3.0 <= figures["delay_ns"] <= 3.2


def test_offset_without_decision_fails(tmp_path):
    figures, _ = run_deck("offset.sp", "comparator_stuck.spice", tmp_path)
    assert figures["offset_mv"] == "failed"
    assert figures["delay_ns"] == "failed"


@pytest.mark.parametrize("case, error_pct", [("ladder_high.spice", 0.1), ("ladder_low.spice", -0.1)])
def test_ladder_known(tmp_path, case, error_pct):
    figures, _ = run_deck("ladder.sp", case, tmp_path)
    assert figures["vref_error_pct"] == pytest.approx(error_pct, abs=0.002)


def test_ladder_without_reference_fails(tmp_path):
    figures, _ = run_deck("ladder.sp", "ladder_dead.spice", tmp_path)
    assert figures["vref_error_pct"] == pytest.approx(-100, abs=0.01)


@pytest.mark.parametrize("case, current_ua", [("calibrate_prestart_1ua.spice", 1.0),
                                              ("calibrate_prestart_half_ua.spice", 0.5)])
def test_calibrate_prestart_current(tmp_path, case, current_ua):
    figures, _ = run_calibrate(case, tmp_path)
    assert figures["idd_prestart_ua"] == pytest.approx(current_ua, rel=0.01)


def test_missing_cell_fails(tmp_path):
    with pytest.raises(AssertionError):
        run_deck("offset.sp", "no_such_case.spice", tmp_path)


# calibrate deck timing: START crosses OVDD/2 at 520.5 ns, the 10 MHz clock at 50.5 ns + k 100 ns
VDD = 1.8
START_NS = 520.5
FIRST_EDGE_NS = 550.5
PERIOD_NS = 100.0

# The logic's outputs, DONE among them, follow the clock's crossing by 1.05 ns to 1.55 ns. The
# input bridge sees the crossing at the next time point, at most at the ramp's end 0.5 ns later,
# and d_cosim adds its own 1 ns.
LOGIC_LAG_NS = 1.3
SUPPLY_REL = 5e-4

# stand-in values, as stated in each case's first lines
KNOWN_RUNS = {
    "calibrate_known_alarm.spice": {
        "in_range": False, "pull_up_ohm": 252.0, "pull_down_ohm": 230.4,
        "always_a": VDD / 1.8e6, "before_a": 0.0, "after_a": VDD / 600e3,
        "outputs_a": {"cmp_en": VDD * 0.5e-3, "sense_pu": VDD * 2e-3, "sense_pd": VDD * 1e-3},
    },
    "calibrate_known_full.spice": {
        "in_range": True, "pull_up_ohm": 228.0, "pull_down_ohm": 249.6,
        "always_a": VDD / 3.6e6, "before_a": VDD / 900e3, "after_a": 0.0,
        "outputs_a": {"cmp_en": VDD * 0.25e-3, "sense_pu": VDD * 1.5e-3, "sense_pd": VDD * 3e-3},
    },
}


def change_ns(count):
    """Time at which the logic's outputs change on the count-th rising clock edge after START."""
    return FIRST_EDGE_NS + (count - 1) * PERIOD_NS + LOGIC_LAG_NS


def cycle_plan(in_range):
    """Edges after START on which rtl/rawl_fsm.sv raises and lowers its outputs, and raises DONE."""
    wake = 3                    # two synchroniser edges, then IDLE to WAKE raises cmp_en
    pull_up = wake + 4          # four wake cycles
    search = 2 * 7              # six bits and the final comparison, two cycles each
    pull_up_end = pull_up + search
    if not in_range:
        return {"cmp_en": (wake, pull_up_end), "sense_pu": (pull_up, pull_up_end)}, pull_up_end + 1
    pull_down = pull_up_end + 1  # one release cycle
    pull_down_end = pull_down + search
    plan = {"cmp_en": (wake, pull_down_end), "sense_pu": (pull_up, pull_up_end),
            "sense_pd": (pull_down, pull_down_end)}
    return plan, pull_down_end + 1


def expected_supply(run):
    """Average OVDD current from START to DONE (mA), after DONE (uA) and before START (uA)."""
    plan, done = cycle_plan(run["in_range"])
    window_ns = change_ns(done) - START_NS
    # the stand-in's extra load changes on the first rise of cmp_en
    charge = run["before_a"] * (change_ns(plan["cmp_en"][0]) - START_NS)
    charge += run["after_a"] * (change_ns(done) - change_ns(plan["cmp_en"][0]))
    for output, (rise, fall) in plan.items():
        charge += run["outputs_a"][output] * (change_ns(fall) - change_ns(rise))
    run_ma = 1e3 * (run["always_a"] + charge / window_ns)
    idle_ua = 1e6 * (run["always_a"] + run["after_a"])
    prestart_ua = 1e6 * (run["always_a"] + run["before_a"])
    return run_ma, idle_ua, prestart_ua


def final_levels(folder):
    """Levels of the calibrate deck's digital waveforms at the end of the run."""
    lines = (folder / "calibrate_digital.txt").read_text().split("\n")
    rows = [line.split() for line in lines if line.strip()]
    return {name.lower(): float(value) > VDD / 2 for name, value in zip(rows[0], rows[-1])}


def final_code(levels, prefix):
    return sum(levels[f"v({prefix}{bit})"] << bit for bit in range(6))


@pytest.mark.parametrize("case", sorted(KNOWN_RUNS))
def test_calibrate_errors_known(tmp_path, case):
    # the pull-up and the pull-down stand-ins differ in sign and size, in both orders
    run = KNOWN_RUNS[case]
    figures, _ = run_calibrate(case, tmp_path)
    pull_up_pct = 100 * (run["pull_up_ohm"] - 240) / 240
    pull_down_pct = 100 * (run["pull_down_ohm"] - 240) / 240
    assert figures["pu_error_pct"] == pytest.approx(pull_up_pct, abs=0.01)
    assert figures["pd_error_pct"] == pytest.approx(pull_down_pct, abs=0.01)


@pytest.mark.parametrize("case", sorted(KNOWN_RUNS))
def test_calibrate_supply_known(tmp_path, case):
    run = KNOWN_RUNS[case]
    figures, _ = run_calibrate(case, tmp_path)
    _, done = cycle_plan(run["in_range"])
    assert figures["t_done"] * 1e9 == pytest.approx(change_ns(done), abs=0.5)
    levels = final_levels(tmp_path)
    assert levels["v(done)"]
    assert levels["v(alarm)"] != run["in_range"]
    # both searches end at 31, and ALARM keeps the reset codes
    codes = (31, 31) if run["in_range"] else (32, 32)
    assert (final_code(levels, "code_pu"), final_code(levels, "code_pd")) == codes

    run_ma, idle_ua, prestart_ua = expected_supply(run)
    assert figures["idd_avg_ma"] == pytest.approx(run_ma, rel=SUPPLY_REL)
    assert figures["idd_idle_ua"] == pytest.approx(idle_ua, rel=SUPPLY_REL)
    assert figures["idd_prestart_ua"] == pytest.approx(prestart_ua, rel=SUPPLY_REL)


@pytest.mark.parametrize("case, open_figure, other_figure, other_pct",
                         [("calibrate_open_pullup.spice", "pu_error_pct", "pd_error_pct",
                           100 * (230.4 - 240) / 240),
                          ("calibrate_open_pulldown.spice", "pd_error_pct", "pu_error_pct",
                           100 * (228 - 240) / 240)],
                         ids=["pull-up open", "pull-down open"])
def test_calibrate_open_driver_gives_no_error(tmp_path, case, open_figure, other_figure, other_pct):
    figures, output = run_calibrate(case, tmp_path)
    assert open_figure not in figures
    assert figures[other_figure] == pytest.approx(other_pct, abs=0.01)

    # the open unit gives no resistance at any point, and the other one its own at all three
    open_side, other_side = open_figure[:2], other_figure[:2]
    other_ohm = 240 * (1 + other_pct / 100)
    unit = {"pu": "pull-up", "pd": "pull-down"}
    for percent in (20, 50, 80):
        assert f"ron_{open_side}_{percent}" not in figures
        assert f"the {unit[open_side]} unit does not conduct at {percent}% of OVDD" in output
        assert figures[f"ron_{other_side}_{percent}"] == pytest.approx(other_ohm / 240, rel=1e-4)
    assert "mm_pupd_pct" not in figures
    assert "no pull-up and pull-down pair at OVDD/2 for mm_pupd_pct" in output

    drive = (tmp_path / "calibrate_drive.txt").read_text()
    assert ("pu_half_off" in drive) == (open_side == "pd")
    assert ("pu_error_pct" in drive) == (open_side == "pd")


def test_calibrate_without_done_gives_no_supply_figures(tmp_path):
    figures, output = run_calibrate("calibrate_no_clock.spice", tmp_path)
    assert "t_done" not in figures
    assert "idd_avg_ma" not in figures
    assert "idd_idle_ua" not in figures
    assert "idd_prestart_ua" not in figures
    assert "no six clock phases between reset release and START" in output
    # the driver units still hold the reset codes, which are no calibration's result
    assert "pu_error_pct" not in figures
    assert "pd_error_pct" not in figures
    assert not [name for name in figures if name.startswith(("ron_", "mm_"))]
    assert "DONE is low when the driver units are read" in output
    assert (tmp_path / "calibrate_drive.txt").read_text().split() == ["vdrv", "1.8"]


@pytest.mark.parametrize("case, r_zq, r_npd", [("sense_known.spice", 1000, 2000),
                                               ("sense_reversed.spice", 2000, 1000)])
def test_sense_known(tmp_path, case, r_zq, r_npd):
    # the larger select gate is kept, whichever of the two it is
    figures, _ = run_deck("sense.sp", case, tmp_path)
    assert figures["r_zq_ohm"] == pytest.approx(r_zq, rel=1e-3)
    assert figures["r_npd_ohm"] == pytest.approx(r_npd, rel=1e-3)
    assert figures["r_sense_kohm"] == pytest.approx(2.0, rel=1e-3)
    assert figures["r_reference_kohm"] == pytest.approx(3.0, rel=1e-3)


def test_sense_without_operating_point_fails(tmp_path):
    with pytest.raises(AssertionError, match="DC solution failed"):
        run_deck("sense.sp", "sense_shorted.spice", tmp_path)


def test_sense_load_known(tmp_path):
    figures, _ = run_deck("sense_load.sp", "sense_load_known.spice", tmp_path)
    assert figures["c_sense_selected_ff"] == pytest.approx(90, rel=1e-3)
    assert figures["c_sense_deselected_ff"] == pytest.approx(40, rel=1e-3)
    assert figures["c_sense_vrefs_ff"] == pytest.approx(120, rel=1e-3)
    assert figures["c_comparator_clk_high_ff"] == pytest.approx(175, rel=1e-3)
    assert figures["c_comparator_clk_low_ff"] == pytest.approx(150, rel=1e-3)


def test_sense_load_without_comparator_fails(tmp_path):
    with pytest.raises(AssertionError):
        run_deck("sense_load.sp", "sense_known.spice", tmp_path)


@pytest.mark.parametrize("case, straps", [("wiring_known.spice", (0.5, 0.2, 0.3)),
                                          ("wiring_rotated.spice", (0.3, 0.5, 0.2))])
def test_wiring_known(tmp_path, case, straps):
    figures, output = run_deck("wiring.sp", case, tmp_path)
    for name, ohm in zip(model.WIRING_FIGURES, straps):
        assert figures[name] == pytest.approx(ohm, rel=0.01)
    assert model.take(model.read_figures(output), model.WIRING_FIGURES, "wiring") == pytest.approx(
        dict(zip(model.WIRING_FIGURES, straps)), rel=0.01)


@pytest.mark.parametrize("case, name", [("wiring_open.spice", "r_wire_c_ohm"),
                                        ("wiring_no_zqa.spice", "r_wire_a_ohm")],
                         ids=["rnc open", "zqa missing"])
def test_wiring_open_strap_is_refused(tmp_path, case, name):
    figures, output = run_deck("wiring.sp", case, tmp_path)
    assert figures[name] == "failed"
    with pytest.raises(model.BenchError, match=name):
        model.take(model.read_figures(output), model.WIRING_FIGURES, "wiring")


# straps deck stand-ins: A and B 2.5 mS + code 0.1 mS, C 2.0 mS + code 0.1 mS, at codes 20 and 21
G_A = 2.5e-3 + 20 * 0.1e-3
G_C = 2.0e-3 + 21 * 0.1e-3


@pytest.mark.parametrize("case, rza, rnb, rnc, pull_up_pct, pull_down_pct",
                         [("straps_a.spice", 2.4, 0, 0, -1.0, -1.0),
                          ("straps_b.spice", 0, 2.4, 0, 0, 1.0),
                          ("straps_c.spice", 0, 0, 2.4, 0, -1.0),
                          ("straps_b_above_c.spice", 0.24, 1.2, 0.48, -0.1, 0.2),
                          ("straps_c_above_b.spice", 0.24, 0.48, 1.2, -0.1, -0.4)])
def test_straps_known(tmp_path, case, rza, rnb, rnc, pull_up_pct, pull_down_pct):
    figures, _ = run_deck("straps.sp", case, tmp_path)
    assert figures["i_a_ma"] == pytest.approx(1e3 * 1.8 / (1 / G_A + rza + 240), rel=1e-4)
    assert figures["i_b_ma"] == pytest.approx(1e3 * 1.8 / (1 / G_A + rnb + rnc + 1 / G_C), rel=1e-4)
    assert figures["r_strap_a_ohm"] == pytest.approx(rza, abs=1e-4)
    assert figures["r_strap_b_ohm"] == pytest.approx(rnb, abs=1e-4)
    assert figures["r_strap_c_ohm"] == pytest.approx(rnc, abs=1e-4)
    assert figures["strap_shift_pu_pct"] == pytest.approx(pull_up_pct, abs=1e-4)
    assert figures["strap_shift_pd_pct"] == pytest.approx(pull_down_pct, abs=1e-4)


@pytest.mark.parametrize("case, message", [("straps_no_npdb.spice", "r_strap_b_ohm is -1E+30 ohm"),
                                           ("straps_open_a.spice", "replica A carries 0 mA")],
                         ids=["npdb missing", "rza open"])
def test_straps_without_a_strap_give_no_shift(tmp_path, case, message):
    figures, output = run_deck("straps.sp", case, tmp_path)
    assert "strap_shift_pu_pct" not in figures
    assert "strap_shift_pd_pct" not in figures
    assert message in output


# calibrate deck on a stand-in with fine codes: A and B 3.95 mS + code 6 uS behind a 1.5 ohm strap,
# C 3.90 mS + code 6 uS, the driver units alike; each search ends on the strongest code that still
# leaves its sense point at or below OVDD/2
CALIBRATE_PARAMETERS = ".param rzq=240 zq_route=0 ground_offset=0"


def stand_in_codes(zq_route, ground_offset, vdd=1.8):
    reference = (240 + zq_route) * (vdd / 2) / (vdd / 2 + ground_offset)
    code_pu = math.floor((1 / (reference - 1.5) - 3.95e-3) / 6e-6)
    code_pd = math.floor((3.95e-3 + 6e-6 * code_pu - 3.90e-3) / 6e-6)
    return code_pu, code_pd


@pytest.mark.parametrize("zq_route, ground_offset, codes", [(0, 0, (40, 48)), (2, 0, (34, 42)), (0, 0.01, (48, 56))],
                         ids=["plain", "route 2 ohm", "ground 10 mV"])
def test_calibrate_reference_offsets(tmp_path, zq_route, ground_offset, codes):
    if not (ROOT / "build" / "rtl" / "rawl_cosim.vvp").exists():
        pytest.fail("build/rtl/rawl_cosim.vvp is missing; run make rtl")
    parameters = f".param rzq=240 zq_route={zq_route} ground_offset={ground_offset}"
    figures, _ = run_deck("calibrate.sp", "straps_calibrate.spice", tmp_path,
                          replace=[(CALIBRATE_PARAMETERS, parameters)])
    assert stand_in_codes(zq_route, ground_offset) == codes
    levels = final_levels(tmp_path)
    assert not levels["v(alarm)"]
    assert (final_code(levels, "code_pu"), final_code(levels, "code_pd")) == codes
    pull_up_ohm = 1 / (3.95e-3 + 6e-6 * codes[0])
    pull_down_ohm = 1 / (3.90e-3 + 6e-6 * codes[1])
    assert figures["pu_error_pct"] == pytest.approx(100 * (pull_up_ohm - 240) / 240, abs=0.01)
    assert figures["pd_error_pct"] == pytest.approx(100 * (pull_down_ohm - 240) / 240, abs=0.01)


# calibrate deck on a stand-in whose A, B and C are those above, with the comparator's threshold
# 12 mV above OVDD/2 and driver units that have a half finger and a known slope against VOUT
SPLIT_THRESHOLD = 0.012


def split_pull_up(code, vout, half, vdd=1.8):
    return (3.95e-3 + 6e-6 * code + 60e-6 * half) * (1 + 0.7 * (vout - vdd / 2))


def split_pull_down(code, vout, half, vdd=1.8):
    return (3.90e-3 + 6e-6 * code + 30e-6 * half) * (1 - 0.5 * (vout - vdd / 2))


def replica_a_at_pin(code):
    return 1 / (1 / (3.95e-3 + 6e-6 * code) + 1.5)


def split_search(zq_route, ground_offset, vdd=1.8):
    """The stand-in's pull-up code and ZQ's voltage at its final comparison."""
    pad = 240 + zq_route
    trip = vdd / 2 + SPLIT_THRESHOLD
    pin_trip = (trip + ground_offset) / pad / (vdd - trip)
    code = math.floor((1 / (1 / pin_trip - 1.5) - 3.95e-3) / 6e-6)
    conductance = replica_a_at_pin(code)
    v_zq = (vdd * conductance - ground_offset / pad) / (conductance + 1 / pad)
    return code, v_zq


def run_post(folder, vdd=1.8):
    post = subprocess.run([sys.executable, str(ROOT / "bench" / "calibrate_post.py"),
                           str(folder / "calibrate_digital.txt"), "--vdd", str(vdd)],
                          capture_output=True, text=True, timeout=120)
    assert post.returncode == 0, post.stdout + post.stderr
    figures = {}
    for line in post.stdout.splitlines():
        match = FIGURE.match(line.strip())
        if match:
            figures[match.group(1)] = float(match.group(2))
    return figures, post.stdout


@pytest.mark.parametrize("percent", [20, 50, 80])
def test_calibrate_driver_resistance_known(tmp_path, percent):
    # the pull-up unit's resistance falls with VOUT and the pull-down unit's rises, both half finger on
    if not (ROOT / "build" / "rtl" / "rawl_cosim.vvp").exists():
        pytest.fail("build/rtl/rawl_cosim.vvp is missing; run make rtl")
    figures, _ = run_deck("calibrate.sp", "calibrate_split_known.spice", tmp_path)
    levels = final_levels(tmp_path)
    code_pu, code_pd = final_code(levels, "code_pu"), final_code(levels, "code_pd")
    assert code_pu == split_search(0, 0)[0] == 59

    vout = percent / 100 * VDD
    pull_up = 1 / split_pull_up(code_pu, vout, 1) / 240
    pull_down = 1 / split_pull_down(code_pd, vout, 1) / 240
    assert figures[f"ron_pu_{percent}"] == pytest.approx(pull_up, rel=1e-4)
    assert figures[f"ron_pd_{percent}"] == pytest.approx(pull_down, rel=1e-4)

    # the errors keep their meaning, the resistance at OVDD/2 against 240 ohm
    at_half_pu = 1 / split_pull_up(code_pu, VDD / 2, 1)
    at_half_pd = 1 / split_pull_down(code_pd, VDD / 2, 1)
    assert figures["pu_error_pct"] == pytest.approx(100 * (at_half_pu - 240) / 240, abs=1e-3)
    assert figures["pd_error_pct"] == pytest.approx(100 * (at_half_pd - 240) / 240, abs=1e-3)
    assert figures["mm_pupd_pct"] == pytest.approx(100 * (at_half_pu - at_half_pd) / 240, abs=1e-3)
    assert figures["mm_pupd_pct"] < 0


@pytest.mark.parametrize("zq_route, ground_offset", [(0, 0), (2, 0.005)], ids=["plain", "route and ground"])
def test_calibrate_pull_up_split_known(tmp_path, zq_route, ground_offset):
    # The half finger is 1.4% of the unit and ZQ sits 12 mV above OVDD/2, worth 0.8% on the unit's
    # slope; reading the pad's resistor in place of the pin would miss the 5 mV offset's 0.5%.
    if not (ROOT / "build" / "rtl" / "rawl_cosim.vvp").exists():
        pytest.fail("build/rtl/rawl_cosim.vvp is missing; run make rtl")
    parameters = f".param rzq=240 zq_route={zq_route} ground_offset={ground_offset}"
    figures, _ = run_deck("calibrate.sp", "calibrate_split_known.spice", tmp_path,
                          replace=[(CALIBRATE_PARAMETERS, parameters)])
    post, _ = run_post(tmp_path)
    code, v_zq = split_search(zq_route, ground_offset)
    assert post["code_pu"] == code
    assert abs(v_zq - VDD / 2 - SPLIT_THRESHOLD) < 1e-3

    copy = replica_a_at_pin(code) / split_pull_up(code, v_zq, 0) - 1
    total = figures["pu_error_pct"] / 100
    assert total == pytest.approx(1 / split_pull_up(code, VDD / 2, 1) / 240 - 1, abs=1e-5)
    assert post["pu_copy_error_pct"] == pytest.approx(100 * copy, abs=2e-3)
    assert post["pu_search_error_pct"] == pytest.approx(100 * ((1 + total) / (1 + copy) - 1), abs=2e-3)


@pytest.mark.parametrize("percent", [20, 50, 80])
def test_unit_leg_known(tmp_path, percent):
    # each cell's own leg at every point, with unequal values so that a swap shows
    figures, _ = run_deck("unit_leg.sp", "unit_leg_known.spice", tmp_path)
    assert figures[f"r_leg_p_{percent}"] == pytest.approx(10e3, rel=1e-6)
    assert figures[f"r_leg_n_{percent}"] == pytest.approx(12e3, rel=1e-6)
    assert figures[f"poly_share_p_{percent}"] == pytest.approx(0.4, abs=1e-6)
    assert figures[f"poly_share_n_{percent}"] == pytest.approx(0.75, abs=1e-6)


def test_unit_leg_open_gives_no_figure(tmp_path):
    figures, output = run_deck("unit_leg.sp", "unit_leg_open.spice", tmp_path)
    assert not [name for name in figures if name.startswith(("r_leg_n", "poly_share_n"))]
    assert "the pull-down leg does not conduct at 80% of OVDD" in output
    assert figures["r_leg_p_50"] == pytest.approx(10e3, rel=1e-6)


def test_unit_leg_without_drain_node_fails(tmp_path):
    # the poly share needs the leg's inner node; without it ngspice prints no number for it
    figures, _ = run_deck("unit_leg.sp", "unit_leg_no_drain.spice", tmp_path)
    assert not isinstance(figures.get("poly_share_p_50"), float)
    assert not isinstance(figures.get("poly_share_n_50"), float)
