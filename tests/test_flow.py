import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "flow"))
import pin_order  # noqa: E402
import read_reports  # noqa: E402

# where a run keeps each report, and the stand-in for it
WORK_LAYOUT = {
    "reports/timing_slow.rpt": "flow_timing_setup_worse.rpt",
    "reports/timing_fast.rpt": "flow_timing_hold_worse.rpt",
    "reports/unrouted.rpt": "flow_unrouted.rpt",
    "reports/power_idle.rpt": "flow_power_idle.rpt",
    "reports/power_track.rpt": "flow_power_track.rpt",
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
    assert float(figures["track_current_ua"]) == pytest.approx(2.121, abs=1e-3)
    assert float(figures["track_clock_tree_ua"]) == pytest.approx(0.4, abs=1e-4)


# TRACK-high breakdown
TRACK_REPORT = CASES / "flow_power_track.rpt"
TRACK_BREAKDOWN = {
    "track_sync_ua": 0.3,
    "track_clock_root_ua": 0.5,
    "track_clock_tree_ua": 0.4,
    "track_counter_low_ua": 0.6,
    "track_counter_high_ua": 0.09,
    "track_gates_ua": 0.15,
    "track_other_ua": 0.081,
}


def edited_copy(source, folder, old, new):
    """a copy of a case in folder with its first old replaced by new"""
    text = source.read_text()
    assert old in text
    path = folder / source.name
    path.write_text(text.replace(old, new, 1))
    return path


def test_track_breakdown():
    groups = read_reports.grouped_current_ua(TRACK_REPORT)
    assert groups == pytest.approx(TRACK_BREAKDOWN, abs=1e-4)
    total = read_reports.supply_current_ua(TRACK_REPORT)
    assert sum(groups.values()) == pytest.approx(total, abs=1e-4)


def test_track_breakdown_in_reverse_order(tmp_path):
    lines = TRACK_REPORT.read_text().splitlines()
    path = tmp_path / "power_track.rpt"
    path.write_text("\n".join(lines[:14] + lines[14:][::-1]) + "\n")
    assert read_reports.grouped_current_ua(path) == pytest.approx(TRACK_BREAKDOWN, abs=1e-4)


def test_track_breakdown_missing_report_fails(tmp_path):
    with pytest.raises(read_reports.ReportError, match="cannot be read"):
        read_reports.grouped_current_ua(tmp_path / "power_track.rpt")


def test_track_breakdown_without_listing_fails():
    with pytest.raises(read_reports.ReportError, match="instance listing"):
        read_reports.grouped_current_ua(CASES / "flow_power_idle.rpt")


@pytest.mark.parametrize("old, new", [
    (" 3.6000e-07 short_meta", " n/a short_meta"),
    (" 2.7000e-07 track_gate.icg", " track_gate.icg"),
    ("FILLER_0_0", "FILLER_0_0 extra"),
    ("--------------------------------------------\n 1.0800e-06", " 1.0800e-06"),
])
def test_track_breakdown_garbled_fails(tmp_path, old, new):
    with pytest.raises(read_reports.ReportError):
        read_reports.grouped_current_ua(edited_copy(TRACK_REPORT, tmp_path, old, new))


def test_track_breakdown_unknown_instance_fails(tmp_path):
    path = edited_copy(TRACK_REPORT, tmp_path, "ack_seen_low$_DFFE_PN1P_", "ack_seen_high$_DFFE_PN1P_")
    with pytest.raises(read_reports.ReportError, match="ack_seen_high.* is in no group"):
        read_reports.grouped_current_ua(path)


def test_track_breakdown_instance_in_two_groups_fails():
    groups = read_reports.TRACK_GROUPS + (("track_root_copy_ua", [r"clkbuf_0_clk"]),)
    with pytest.raises(read_reports.ReportError, match="clkbuf_0_clk is in track_clock_root_ua and "):
        read_reports.grouped_current_ua(TRACK_REPORT, groups)


@pytest.mark.parametrize("total", ["7.6356e-06", "3.8180e-06", "-3.8178e-06"])
def test_track_breakdown_sum_off_the_total_fails(tmp_path, total):
    path = edited_copy(TRACK_REPORT, tmp_path, "3.8178e-06 100.0%", f"{total} 100.0%")
    with pytest.raises(read_reports.ReportError, match="sum to"):
        read_reports.grouped_current_ua(path)


def test_reader_fails_without_a_report(tmp_path):
    work = make_work(tmp_path)
    (work / "reports" / "timing_fast.rpt").unlink()
    status, figures, errors = run_reader(work)
    assert status != 0
    assert "slack_fast_ns" not in figures
    assert "slack_slow_ns" in figures
    assert "timing_fast.rpt" in errors


# analog-facing pins
ORDERED_DEF = CASES / "flow_pins_ordered.def"


def test_analog_pins_follow_the_ports():
    declarations = re.findall(r"^\s*(?:input|output)\s+logic\s*(?:\[(\d+):(\d+)\])?\s*(\w+)",
                              (ROOT / "rtl" / "rawl_fsm.sv").read_text(), re.MULTILINE)
    ports = []
    for high, low, name in declarations:
        if high:
            ports += [f"{name}[{bit}]" for bit in range(int(high), int(low) - 1, -1)]
        else:
            ports.append(name)
    names = pin_order.analog_pins()
    assert len(names) == 26
    assert [port for port in ports if port in names] == names


def test_pins_in_order():
    centres = pin_order.top_edge_order(ORDERED_DEF, pin_order.analog_pins())
    assert centres[0] == pytest.approx(10.23)
    assert centres[-1] == pytest.approx(10.23 + 25 * 0.46)


def test_swapped_pins_fail():
    with pytest.raises(pin_order.PinError, match=r"pub_on\[2\] is not right of pub_on\[3\]"):
        pin_order.top_edge_order(CASES / "flow_pins_swapped.def", pin_order.analog_pins())


def test_reversed_list_fails():
    with pytest.raises(pin_order.PinError, match="not right of"):
        pin_order.top_edge_order(ORDERED_DEF, pin_order.analog_pins()[::-1])


@pytest.mark.parametrize("pitch_um", [0.23, 0.92])
def test_other_pitch_fails(pitch_um):
    with pytest.raises(pin_order.PinError, match="um right of"):
        pin_order.top_edge_order(ORDERED_DEF, pin_order.analog_pins(), pitch_um=pitch_um)


def test_pin_on_another_layer_fails(tmp_path):
    path = edited_copy(ORDERED_DEF, tmp_path, "+ NET cmp_en + DIRECTION OUTPUT + USE SIGNAL\n      + PORT\n        + LAYER met2",
                      "+ NET cmp_en + DIRECTION OUTPUT + USE SIGNAL\n      + PORT\n        + LAYER met3")
    with pytest.raises(pin_order.PinError, match="cmp_en is on met3"):
        pin_order.top_edge_order(path, pin_order.analog_pins())


def test_pin_off_the_top_edge_fails(tmp_path):
    path = edited_copy(ORDERED_DEF, tmp_path, "+ PLACED ( 10230 50362 ) N", "+ PLACED ( 10230 50000 ) N")
    with pytest.raises(pin_order.PinError, match="clk is on met2"):
        pin_order.top_edge_order(path, pin_order.analog_pins())


def test_host_pin_on_the_top_edge_fails(tmp_path):
    path = edited_copy(ORDERED_DEF, tmp_path, "+ PLACED ( 14830 242 ) N", "+ PLACED ( 30000 50362 ) N")
    with pytest.raises(pin_order.PinError, match="done is on the top edge"):
        pin_order.top_edge_order(path, pin_order.analog_pins())


def test_missing_pin_fails(tmp_path):
    path = edited_copy(ORDERED_DEF, tmp_path, "- sense_pd + NET sense_pd", "- sense_pd_b + NET sense_pd_b")
    with pytest.raises(pin_order.PinError, match=r"no pin sense_pd\b"):
        pin_order.top_edge_order(path, pin_order.analog_pins())


def test_unplaced_pin_fails(tmp_path):
    path = edited_copy(ORDERED_DEF, tmp_path, "\n        + PLACED ( 10690 50362 ) N ;", " ;")
    with pytest.raises(pin_order.PinError, match="cmp is not placed"):
        pin_order.top_edge_order(path, pin_order.analog_pins())


@pytest.mark.parametrize("old, new", [
    ("PINS 30 ;", "PINS 31 ;"),
    ("+ PLACED ( 10690 50362 ) N ;", "+ PLACED ( 10690 ) N ;"),
    ("+ PLACED ( 10690 50362 ) N ;", "+ PLACED ( 10690 50362 ) FS ;"),
    ("+ DIRECTION INPUT + USE SIGNAL", "+ DIRECTION INPUT + SHAPE FEEDTHRU"),
    ("DIEAREA ( 0 0 ) ( 50605 50605 ) ;", ""),
    ("END PINS", "END PIN"),
])
def test_garbled_def_fails(tmp_path, old, new):
    with pytest.raises(pin_order.PinError):
        pin_order.top_edge_order(edited_copy(ORDERED_DEF, tmp_path, old, new), pin_order.analog_pins())


def test_missing_def_fails(tmp_path):
    with pytest.raises(pin_order.PinError):
        pin_order.top_edge_order(tmp_path / "6_final.def", pin_order.analog_pins())


@pytest.mark.parametrize("case, status", [("flow_pins_ordered.def", 0), ("flow_pins_swapped.def", 1)])
def test_pin_check_status(case, status):
    run = subprocess.run([sys.executable, str(ROOT / "flow" / "pin_order.py"), str(CASES / case)],
                         capture_output=True, text=True, timeout=60)
    assert run.returncode == status, run.stderr
