import math
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "doc"))
import mismatch_terms  # noqa: E402

# a over four samples has sigma sqrt(4/3) %, b sigma sqrt(2/3) %, and their covariance is 2/3 %^2
COPY = (1.0, -1.0, 1.0, -1.0)
SEARCH = (1.0, 0.0, 0.0, -1.0)
OFFSETS = {1.98: (1.0, -1.0, 1.0, -1.0), 1.62: (5.0, -5.0, 5.0, -5.0)}
STEP_P_PCT = 2.0


def total(copy, search):
    return 100 * ((1 + copy / 100) * (1 + search / 100) - 1)


def deck(folder, vdd):
    folder.mkdir(parents=True)
    (folder / "run.sp").write_text(f"* run at ff, {vdd} V, -20 C, res low, cap low\n.param vdd={vdd}\n"
                                   f"xdut a b c\n.param vdd={vdd}\n")


def make_runs(runs, corner="ff_cold", vdd=1.98, copy=COPY, search=SEARCH, statuses=None):
    runs.mkdir(parents=True, exist_ok=True)
    for number, (a, b) in enumerate(zip(copy, search), start=1):
        sample = runs / f"calibrate_{corner}" / "spec" / "calibrate" / f"{corner}_sample_{number}"
        deck(sample, vdd)
        (sample / "run.log").write_text(f"idd_point = 1e-9\npu_error_pct = {total(a, b):.9g}\n"
                                        f"pd_error_pct = 0.3\n")
        (sample / "post.log").write_text(f"calibrated = 1\ncode_pu = {20 + number}\ncode_pd = 21\n"
                                         f"pu_copy_error_pct = {a:.9g}\npu_search_error_pct = {b:.9g}\n")
    for supply, values in OFFSETS.items():
        for number, value in enumerate(values, start=1):
            sample = runs / f"offset_{corner}" / "spec" / "offset" / f"{corner}_vdd_{supply}_sample_{number}"
            deck(sample, supply)
            (sample / "run.log").write_text(f"delay_ns = 0.8\noffset_mv = {value:.9g}\n")
    replica = runs / f"replica_{corner}" / "spec" / "replica" / corner
    deck(replica, vdd)
    (replica / "run.log").write_text(f"step_p_pct = {STEP_P_PCT}\nstep_max_pct = 2.2\n")

    statuses = statuses or {}
    with open(runs / "status.txt", "a") as handle:
        for bench in ("calibrate", "offset", "replica"):
            name = f"{bench}_{corner}"
            status, log = statuses.get(name, (0, f"{bench} {corner}: figures\n"))
            handle.write(f"{name} {status}\n")
            (runs / f"{name}.log").write_text(log)
    return runs


def run_record(runs, corners=("ff_cold",), samples=4, offset_samples=4):
    out = runs / "record.txt"
    arguments = [sys.executable, str(ROOT / "doc" / "mismatch_terms.py"), str(runs), "--samples", str(samples),
                 "--offset-samples", str(offset_samples), "--source", "abc1234 with uncommitted changes",
                 "--out", str(out)]
    for corner in corners:
        arguments += ["--corner", corner]
    done = subprocess.run(arguments, capture_output=True, text=True, timeout=60)
    return done, out.read_text() if out.exists() else ""


@pytest.mark.parametrize("vdd", [1.98, 1.62])
def test_known_terms(tmp_path, vdd):
    # the offset samples at the corner's own supply are taken, whichever of the two it is
    make_runs(tmp_path, vdd=vdd)
    terms = mismatch_terms.corner_terms(tmp_path, "ff_cold", 4, 4)
    assert terms["samples"] == 4 and terms["vdd"] == vdd
    assert terms["copy_mean"] == pytest.approx(0, abs=1e-9)
    assert terms["copy_sigma"] == pytest.approx(math.sqrt(4 / 3), rel=1e-6)
    assert terms["search_sigma"] == pytest.approx(math.sqrt(2 / 3), rel=1e-6)
    assert terms["covariance"] == pytest.approx(2 / 3, rel=1e-6)
    assert terms["sum_variance"] == pytest.approx(4 / 3 + 2 / 3 + 4 / 3, rel=1e-6)

    totals = [total(a, b) for a, b in zip(COPY, SEARCH)]
    average = sum(totals) / 4
    variance = sum((value - average) ** 2 for value in totals) / 3
    assert terms["total_mean"] == pytest.approx(average, rel=1e-6)
    assert terms["total_variance"] == pytest.approx(variance, rel=1e-6)

    offset_sigma = math.sqrt(4 / 3) * (1 if vdd == 1.98 else 5)
    assert terms["offset_sigma_mv"] == pytest.approx(offset_sigma, rel=1e-6)
    assert terms["offset_term_pct"] == pytest.approx(100 * 4 * offset_sigma * 1e-3 / vdd, rel=1e-6)
    assert terms["offset_share"] == pytest.approx(terms["offset_term_pct"] ** 2 / (2 / 3), rel=1e-6)
    assert terms["bound_pct"] == pytest.approx(STEP_P_PCT / 2)
    random = math.hypot(math.sqrt(4 / 3), terms["offset_term_pct"])
    assert terms["goal_random_pct"] == pytest.approx(1 + 3 * random, rel=1e-6)
    assert terms["goal_total_pct"] == pytest.approx(1 + 3 * math.sqrt(variance), rel=1e-6)


def test_covariance_sign(tmp_path):
    # b turned round: the covariance changes sign and the variances stay
    make_runs(tmp_path, search=tuple(-value for value in SEARCH))
    terms = mismatch_terms.corner_terms(tmp_path, "ff_cold", 4, 4)
    assert terms["covariance"] == pytest.approx(-2 / 3, rel=1e-6)
    assert terms["sum_variance"] == pytest.approx(4 / 3 + 2 / 3 - 4 / 3, rel=1e-6)


def test_record_of_two_corners(tmp_path):
    make_runs(tmp_path)
    make_runs(tmp_path, corner="ff_hot_1v98", copy=(0.2, 0.1, 0.0, -0.1), search=(-0.3, 0.1, 0.2, 0.4))
    done, text = run_record(tmp_path, corners=("ff_cold", "ff_hot_1v98"))
    assert done.returncode == 0, done.stdout + done.stderr
    assert text.startswith("# written by make mismatch-terms from commit abc1234 with uncommitted changes:")
    assert "# signoff sim exit status: calibrate_ff_cold 0, offset_ff_cold 0, replica_ff_cold 0, " \
           "calibrate_ff_hot_1v98 0" in text
    assert "failed" not in text
    assert "ff_cold, OVDD 1.98 V" in text and "ff_hot_1v98, OVDD 1.98 V" in text
    assert "covariance of a and b: +0.666667 %^2" in text
    assert "ff_cold_sample_4: 24, -1.0000, -1.0000, -1.9900" in text
    assert text.count("quantisation bound, half of step_p_pct 2 %: 1.0000 %") == 2


def test_failed_run_is_recorded(tmp_path):
    log = "calibrate ff_cold mismatch: 1 of 4 runs failed: the post of bench calibrate exited with 1\n"
    make_runs(tmp_path, statuses={"calibrate_ff_cold": (1, log)})
    done, text = run_record(tmp_path)
    assert done.returncode != 0
    assert "calibrate_ff_cold 1" in text
    assert "# failed: calibrate_ff_cold: calibrate ff_cold mismatch: 1 of 4 runs failed" in text


def test_unmet_row_status_is_recorded(tmp_path):
    # a row missed by a sample fails signoff sim, and the record keeps that status
    log = "row pull_up_error_mismatch, not met on the schematic: 7.2 % (at most 7) at ff_cold\n"
    make_runs(tmp_path, statuses={"calibrate_ff_cold": (1, log)})
    done, text = run_record(tmp_path)
    assert done.returncode == 0, done.stdout + done.stderr
    assert "calibrate_ff_cold 1" in text


@pytest.mark.parametrize("change, message", [
    (lambda runs: (runs / "calibrate_ff_cold/spec/calibrate/ff_cold_sample_3/post.log").write_text(
        "calibrated = 1\ncode_pu = 23\nnote: ALARM rose, so the pull-up error is not split\n"),
     "prints no pu_copy_error_pct (note: ALARM rose"),
    (lambda runs: (runs / "calibrate_ff_cold/spec/calibrate/ff_cold_sample_2/run.log").write_text(
        "pu_error_pct = 0.1.2\n"), "pu_error_pct = 0.1.2, not a number"),
    (lambda runs: (runs / "calibrate_ff_cold/spec/calibrate/ff_cold_sample_2/post.log").write_text(
        "code_pu = 22\npu_copy_error_pct = 0.1\npu_copy_error_pct = 0.2\npu_search_error_pct = 0.3\n"),
     "pu_copy_error_pct 2 times"),
    (lambda runs: __import__("shutil").rmtree(runs / "calibrate_ff_cold/spec/calibrate/ff_cold_sample_4"),
     "has no ff_cold_sample_4"),
    (lambda runs: (runs / "offset_ff_cold/spec/offset/ff_cold_vdd_1.98_sample_1/run.log").write_text(
        "offset_mv = failed\n"), "offset_mv = failed, not a number"),
    (lambda runs: (runs / "replica_ff_cold/spec/replica/ff_cold/run.log").write_text("step_max_pct = 2.2\n"),
     "prints no step_p_pct"),
    (lambda runs: (runs / "status.txt").unlink(), "cannot read"),
], ids=["split missing", "garbled", "twice", "sample folder missing", "offset failed", "no step", "no status"])
def test_missing_or_garbled_input_fails(tmp_path, change, message):
    make_runs(tmp_path)
    change(tmp_path)
    done, text = run_record(tmp_path)
    assert done.returncode != 0
    assert "# failed: " in text and message in text


def test_one_sample_gives_no_sigma(tmp_path):
    make_runs(tmp_path, copy=(0.1,), search=(0.2,))
    done, text = run_record(tmp_path, samples=1)
    assert done.returncode != 0 and "at least two samples" in text
