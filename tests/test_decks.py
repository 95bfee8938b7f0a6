"""Known-answer runs of the replica, offset, ladder and calibrate decks on stand-in cells from tests/cases."""
import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
FIGURE = re.compile(r"^(\w+)\s*=\s*(\S+)")


def run_deck(deck, case, tmp_path, vdd=1.8):
    """Run a bench deck in plain ngspice with the stand-in cells of one case and return its figures."""
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on PATH")
    lines = (ROOT / "bench" / deck).read_text().splitlines()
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


# pull-up G = 2.5 mS + (c + 1/2) 0.1 mS: 240.96 ohm at code 16, 235.29 ohm at 17
# pull-down G = 2.0 mS + (c + 1/2) 0.05 mS: 242.42 ohm at code 42, 239.52 ohm at 43
STEP_STRONG_PCT = 100 * (1 / 4.15e-3 - 1 / 4.25e-3) / 240
STEP_WEAK_PCT = 100 * (1 / 4.125e-3 - 1 / 4.175e-3) / 240


def test_replica_known(tmp_path):
    figures, _ = run_deck("replica.sp", "replica_known.spice", tmp_path)
    assert figures["nonmonotonic_steps"] == 0
    assert figures["bracket_p_code"] == 16
    assert figures["bracket_n_code"] == 42
    assert figures["step_p_pct"] == pytest.approx(STEP_STRONG_PCT, rel=1e-3)
    assert figures["step_n_pct"] == pytest.approx(STEP_WEAK_PCT, rel=1e-3)
    assert figures["step_max_pct"] == pytest.approx(STEP_STRONG_PCT, rel=1e-3)
    assert figures["r_main_ohm"] == pytest.approx(400, rel=1e-3)
    assert figures["r_full_ohm"] == pytest.approx(1 / 5.15e-3, rel=1e-3)
    assert figures["half_unit_p_ratio"] == pytest.approx(0.5, abs=1e-3)
    assert figures["half_unit_n_ratio"] == pytest.approx(0.5, abs=1e-3)


def test_replica_cells_exchanged(tmp_path):
    # the larger step, the stronger main device and the weaker full code now come from the other cell
    figures, _ = run_deck("replica.sp", "replica_reversed.spice", tmp_path)
    assert figures["bracket_p_code"] == 42
    assert figures["bracket_n_code"] == 16
    assert figures["step_max_pct"] == pytest.approx(STEP_STRONG_PCT, rel=1e-3)
    assert figures["r_main_ohm"] == pytest.approx(400, rel=1e-3)
    assert figures["r_full_ohm"] == pytest.approx(1 / 5.15e-3, rel=1e-3)


def test_replica_swapped_codes(tmp_path):
    figures, _ = run_deck("replica.sp", "replica_swapped.spice", tmp_path)
    assert figures["nonmonotonic_steps"] == 1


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
    # the state machine runs in d_cosim, so make rtl must have built its image
    if not (ROOT / "build" / "rtl" / "rawl_cosim.vvp").exists():
        pytest.fail("build/rtl/rawl_cosim.vvp is missing; run make rtl")
    figures, _ = run_deck("calibrate.sp", case, tmp_path)
    assert figures["idd_prestart_ua"] == pytest.approx(current_ua, rel=0.01)


def test_missing_cell_fails(tmp_path):
    with pytest.raises(AssertionError):
        run_deck("offset.sp", "no_such_case.spice", tmp_path)
