import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "flow"))
import read_reports  # noqa: E402

# where a run keeps each report, and the stand-in for it
WORK_LAYOUT = {
    "reports/timing_slow.rpt": "flow_timing_setup_worse.rpt",
    "reports/timing_fast.rpt": "flow_timing_hold_worse.rpt",
    "reports/unrouted.rpt": "flow_unrouted.rpt",
    "reports/power_idle.rpt": "flow_power_idle.rpt",
    "reports/power_track.rpt": "flow_power_idle.rpt",
    "reports/power_run.rpt": "flow_power_idle.rpt",
    "orfs/logs/sky130hd/rawl_fsm/base/5_2_route.json": "flow_route_metrics.json",
    "orfs/logs/sky130hd/rawl_fsm/base/6_report.json": "flow_final_metrics.json",
}


def make_work(folder):
    for target, case in WORK_LAYOUT.items():
        (folder / target).parent.mkdir(parents=True, exist_ok=True)
        shutil.copy(CASES / case, folder / target)
    return folder


def run_reader(work):
    run = subprocess.run([sys.executable, str(ROOT / "flow" / "read_reports.py"), str(work)],
                         capture_output=True, text=True, timeout=60)
    figures = dict(line.split(" = ") for line in run.stdout.splitlines())
    return run.returncode, figures, run.stderr


def test_setup_worse():
    assert read_reports.worst_slack(CASES / "flow_timing_setup_worse.rpt") == pytest.approx(0.125)


def test_hold_worse():
    assert read_reports.worst_slack(CASES / "flow_timing_hold_worse.rpt") == pytest.approx(-0.0625)


def test_violations_summed():
    total = read_reports.violations(CASES / "flow_route_metrics.json", CASES / "flow_unrouted.rpt")
    assert total == 3 + 2 + 4


def test_idle_current():
    # 3.7386 uW at 1.8 V
    assert read_reports.supply_current_ua(CASES / "flow_power_idle.rpt") == pytest.approx(2.0770, abs=1e-4)


def test_missing_report_fails(tmp_path):
    with pytest.raises(read_reports.ReportError):
        read_reports.worst_slack(tmp_path / "timing_slow.rpt")


def test_garbled_report_fails():
    with pytest.raises(read_reports.ReportError):
        read_reports.worst_slack(CASES / "flow_timing_garbled.rpt")


def test_garbled_metrics_fail(tmp_path):
    metrics = tmp_path / "5_2_route.json"
    metrics.write_text('{"detailedroute__route__drc_errors": 0, "detailedroute__antenna__violating__nets": "none"}')
    with pytest.raises(read_reports.ReportError):
        read_reports.violations(metrics, CASES / "flow_unrouted.rpt")


def test_reader_prints_every_figure(tmp_path):
    status, figures, errors = run_reader(make_work(tmp_path))
    assert status == 0, errors
    assert float(figures["slack_slow_ns"]) == pytest.approx(0.125)
    assert float(figures["slack_fast_ns"]) == pytest.approx(-0.0625)
    assert figures["violations"] == "9"
    assert float(figures["core_area_um2"]) == pytest.approx(5885.64)
    assert figures["cells"] == "374"
    assert float(figures["idle_current_ua"]) == pytest.approx(2.077, abs=1e-3)
    assert float(figures["track_current_ua"]) == pytest.approx(2.077, abs=1e-3)


def test_reader_fails_without_a_report(tmp_path):
    work = make_work(tmp_path)
    (work / "reports" / "timing_fast.rpt").unlink()
    status, figures, errors = run_reader(work)
    assert status != 0
    assert "slack_fast_ns" not in figures
    assert "slack_slow_ns" in figures
    assert "timing_fast.rpt" in errors
