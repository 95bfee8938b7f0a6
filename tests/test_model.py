"""The real-number model on known parameter files, and the model bench's arithmetic."""
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "bench"))
import model  # noqa: E402


@pytest.fixture(scope="module")
def sweep_image(tmp_path_factory):
    image = tmp_path_factory.mktemp("model") / "model_sweep.vvp"
    build = subprocess.run(["iverilog", "-g2012", "-Wall", "-o", str(image), "-s", "model_sweep",
                            *(str(ROOT / source) for source in model.MODEL_SOURCES)],
                           capture_output=True, text=True, timeout=120)
    assert build.returncode == 0, build.stdout + build.stderr
    return image


def sweep(image, parameters):
    return subprocess.run(["vvp", "-n", str(image), f"+parameters={parameters}"], capture_output=True,
                          text=True, timeout=120)


def nominal(image, case):
    run = sweep(image, CASES / case)
    assert run.returncode == 0, run.stdout + run.stderr
    runs = model.read_runs(run.stdout)
    return next(entry for entry in runs if entry[0] == "nominal"), runs


# G_A = 2.5 mS + c 0.1 mS reaches 1/240 S above code 16; B at 16 with its half finger is 4.16 mS,
# and C = 2.0 mS + c 0.05 mS stays below it up to code 43
def test_model_known_codes(sweep_image):
    run, runs = nominal(sweep_image, "model_known.txt")
    assert run[2:6] == (16, 43, 0, 37)
    open_run = next(entry for entry in runs if entry[0] == "open")
    shorted_run = next(entry for entry in runs if entry[0] == "shorted")
    assert open_run[4] == 1 and shorted_run[4] == 1
    assert open_run[2:4] == (32, 32)


def test_model_offset_sign(sweep_image):
    # +10 mV asks ZQ to rise further before A reads too strong: G_A up to 4.26 mS, code 17
    run, _ = nominal(sweep_image, "model_offset_plus10mv.txt")
    assert run[2] == 17


def test_model_wire(sweep_image):
    # 10 ohm in series lets A reach 4.348 mS behind its wire, code 18
    run, _ = nominal(sweep_image, "model_wire_10ohm.txt")
    assert run[2] == 18


@pytest.mark.parametrize("case", ["model_missing.txt", "model_garbled.txt", "model_word.txt",
                                  "model_negative.txt", "model_unknown.txt", "no_such_file.txt"])
def test_model_refuses_bad_parameters(sweep_image, case):
    run = sweep(sweep_image, CASES / case)
    assert run.returncode != 0
    assert "run nominal" not in run.stdout
    assert "rawl_model:" in run.stdout + run.stderr


REPLICA = {"r_main_p_ohm": 400.0, "r_full_p_ohm": 200.0, "half_unit_p_ratio": 0.5,
           "r_main_n_ohm": 500.0, "r_full_n_ohm": 250.0, "half_unit_n_ratio": 0.4}
WIRING = {"r_wire_a_ohm": 0.25, "r_wire_b_ohm": 0.125, "r_wire_c_ohm": 0.125}
OFFSET = {"offset_mv": -2.0, "delay_ns": 1.5}


def test_parameters_known():
    parameters = model.model_parameters(REPLICA, WIRING, OFFSET, 1.8)
    assert parameters["gm_p_s"] == pytest.approx(2.5e-3)
    assert parameters["gu_p_s"] == pytest.approx(2.5e-3 / 63)
    assert parameters["gh_p_s"] == pytest.approx(0.5 * 2.5e-3 / 63)
    assert parameters["gm_n_s"] == pytest.approx(2.0e-3)
    assert parameters["gh_n_s"] == pytest.approx(0.4 * 2.0e-3 / 63)
    assert parameters["r_wire_a_ohm"] == 0.25
    assert parameters["vos_v"] == pytest.approx(-2.0e-3)
    assert parameters["td_ns"] == 1.5


def test_parameters_refuse_a_replica_that_weakens():
    with pytest.raises(model.BenchError):
        model.model_parameters(REPLICA | {"r_full_p_ohm": 450.0}, WIRING, OFFSET, 1.8)


def test_parameters_refuse_a_negative_wire():
    with pytest.raises(model.BenchError):
        model.model_parameters(REPLICA, WIRING | {"r_wire_b_ohm": -0.1}, OFFSET, 1.8)


def test_take_refuses_missing_and_failed_figures():
    figures = model.read_figures("offset_mv = failed\ndelay_ns = 1.2e+00\n")
    assert figures == {"offset_mv": None, "delay_ns": 1.2}
    with pytest.raises(model.BenchError):
        model.take(figures, model.OFFSET_FIGURES, "offset")
    with pytest.raises(model.BenchError):
        model.take({"delay_ns": 1.2}, model.OFFSET_FIGURES, "offset")


def runs(nominal_codes, sweep_alarms=(0, 0, 0), open_alarm=1, shorted_alarm=1, sweep_codes=(20, 20)):
    listed = [("nominal", 240.0, *nominal_codes, 0, 37)]
    for ohm, alarm in zip((216.0, 240.0, 264.0), sweep_alarms):
        listed.append(("sweep", ohm, *sweep_codes, alarm, 37))
    listed += [("open", 1e9, 32, 32, open_alarm, 22), ("shorted", 1.0, 32, 32, shorted_alarm, 22)]
    return listed


@pytest.mark.parametrize("codes, error", [((17, 20), 0), ((19, 21), 2), ((18, 17), 3)])
def test_code_error_takes_the_worse_code(codes, error):
    # the pull-up differs more in one case and the pull-down in the other
    figures, _ = model.model_figures(runs(codes), {"code_pu": 17, "code_pd": 20, "alarm": 0})
    assert figures["code_error_lsb"] == error


def test_code_error_counts_an_alarm_disagreement_as_full_scale():
    figures, notes = model.model_figures(runs((17, 20)), {"code_pu": 17, "code_pd": 20, "alarm": 1})
    assert figures["code_error_lsb"] == 63
    assert notes


def test_sweep_counts():
    figures, _ = model.model_figures(runs((17, 20), sweep_alarms=(1, 0, 0), open_alarm=0),
                                     {"code_pu": 17, "code_pd": 20, "alarm": 0})
    assert figures["alarms_in_range"] == 1
    assert figures["alarms_open_shorted"] == 1
    assert figures["code_pu_216"] == 20 and "code_pu_264" in figures
    saturated, _ = model.model_figures(runs((17, 20), sweep_codes=(63, 40)),
                                       {"code_pu": 17, "code_pd": 20, "alarm": 0})
    assert saturated["saturated_codes"] == 3


def test_read_runs_refuses_an_unfinished_or_short_sweep():
    text = "\n".join(f"run {label} r_zq_ohm={ohm} code_pu=1 code_pd=1 alarm=0 cycles=37"
                     for label, ohm in (("nominal", 240), ("sweep", 216), ("sweep", 264), ("open", 1e9),
                                        ("shorted", 1)))
    assert len(model.read_runs(text + "\nmodel_sweep finished\n")) == 5
    with pytest.raises(model.BenchError):
        model.read_runs(text)
    garbled = text.replace("code_pu=1 code_pd=1 alarm=0 cycles=37\nrun sweep r_zq_ohm=264", "code_pu=1x code_pd=1 alarm=0 cycles=37\nrun sweep r_zq_ohm=264")
    assert garbled != text
    with pytest.raises(model.BenchError):
        model.read_runs(garbled + "\nmodel_sweep finished\n")
    with pytest.raises(model.BenchError):
        model.read_runs(text.replace("code_pd=1", "code_pd=64", 1) + "\nmodel_sweep finished\n")
    without_open = "\n".join(line for line in text.splitlines() if "open" not in line)
    with pytest.raises(model.BenchError):
        model.read_runs(without_open + "\nmodel_sweep finished\n")


def test_bench_refuses_to_run_without_its_environment(monkeypatch):
    for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_VDD"):
        monkeypatch.delenv(name, raising=False)
    assert model.main([]) == 2


def test_bench_refuses_a_missing_netlist(monkeypatch, tmp_path):
    (tmp_path / "header.spice").write_text("* header\n")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_HEADER", str(tmp_path / "header.spice"))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(tmp_path / "cells.spice"))
    monkeypatch.setenv("SIGNOFF_VDD", "1.8")
    assert model.main([]) == 1


def test_bench_refuses_a_missing_state_machine_image(monkeypatch, tmp_path):
    monkeypatch.setattr(model, "COSIM_IMAGE", tmp_path / "no_such.vvp")
    (tmp_path / "header.spice").write_text("* header\n")
    (tmp_path / "cells.spice").write_text("* cells\n")
    with pytest.raises(model.BenchError, match="make rtl"):
        model.run_deck("calibrate", tmp_path, tmp_path / "header.spice", tmp_path / "cells.spice")
