"""The real-number model on known parameter files, and the model bench's arithmetic."""
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "bench"))
import model  # noqa: E402


def compile_bench(folder, sources, top):
    image = folder / f"{top}.vvp"
    build = subprocess.run(["iverilog", "-g2012", "-Wall", "-I", str(ROOT), "-o", str(image), "-s", top,
                            *(str(ROOT / source) for source in sources)],
                           capture_output=True, text=True, timeout=120)
    assert build.returncode == 0, build.stdout + build.stderr
    return image


@pytest.fixture(scope="module")
def sweep_image(tmp_path_factory):
    return compile_bench(tmp_path_factory.mktemp("model"), model.MODEL_SOURCES, "model_sweep")


@pytest.fixture(scope="module")
def drift_image(tmp_path_factory):
    return compile_bench(tmp_path_factory.mktemp("drift"), model.DRIFT_SOURCES, "model_drift")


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
    for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_VDD", "SIGNOFF_TEMP"):
        monkeypatch.delenv(name, raising=False)
    assert model.main([]) == 2


def corner_environment(monkeypatch, folder):
    (folder / "header.spice").write_text("* header\n")
    monkeypatch.setenv("SIGNOFF_DIR", str(folder))
    monkeypatch.setenv("SIGNOFF_HEADER", str(folder / "header.spice"))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(folder / "cells.spice"))
    monkeypatch.setenv("SIGNOFF_VDD", "1.8")
    monkeypatch.setenv("SIGNOFF_TEMP", "27")


def test_bench_refuses_a_missing_netlist(monkeypatch, tmp_path):
    corner_environment(monkeypatch, tmp_path)
    assert model.main([]) == 1


def test_bench_needs_the_corner_temperature(monkeypatch, tmp_path):
    corner_environment(monkeypatch, tmp_path)
    (tmp_path / "cells.spice").write_text("* cells\n")
    monkeypatch.delenv("SIGNOFF_TEMP")
    assert model.main([]) == 2
    monkeypatch.setenv("SIGNOFF_TEMP", "warm")
    assert model.main([]) == 2


def test_bench_refuses_a_missing_state_machine_image(monkeypatch, tmp_path):
    monkeypatch.setattr(model, "COSIM_IMAGE", tmp_path / "no_such.vvp")
    (tmp_path / "header.spice").write_text("* header\n")
    (tmp_path / "cells.spice").write_text("* cells\n")
    with pytest.raises(model.BenchError, match="make rtl"):
        model.run_deck("calibrate", tmp_path, tmp_path / "header.spice", tmp_path / "cells.spice", 27.0)


# parameter sets against temperature

def test_deck_moves_the_temperature_after_the_header(tmp_path):
    lines = model.deck_text("offset", tmp_path / "header.spice", tmp_path / "cells.spice", -20.0).splitlines()
    assert lines[1] == f'.include "{tmp_path / "header.spice"}"'
    assert lines[2] == ".temp -20"
    assert [line for line in lines if line.startswith(".temp")] == [".temp -20"]
    unmoved = model.deck_text("offset", tmp_path / "header.spice", tmp_path / "cells.spice")
    assert ".temp" not in unmoved


def test_temperature_label():
    assert [model.temperature_label(celsius) for celsius in (-20.0, 27.0, 85.0, 0.5)] == ["m20c", "27c", "85c",
                                                                                        "0.5c"]


def test_check_temperature_reads_every_analysis():
    log = (CASES / "model_ngspice_85c.log").read_text()
    model.check_temperature(log, 85.0, "replica")
    with pytest.raises(model.BenchError, match="85"):
        model.check_temperature(log, -20.0, "replica")


@pytest.mark.parametrize("case", ["model_ngspice_mixed.log", "model_ngspice_no_analysis.log"])
def test_check_temperature_refuses(case):
    with pytest.raises(model.BenchError):
        model.check_temperature((CASES / case).read_text(), 85.0, "replica")


def replica_output(r_main_p):
    figures = REPLICA | {"r_main_p_ohm": r_main_p}
    return "".join(f"{name} = {value}\n" for name, value in figures.items())


def fake_decks(monkeypatch, garble=None):
    """run_deck stood in by fixed figures whose main pull-up resistance is 400 ohm plus the temperature."""
    calls = []

    def run_deck(name, folder, header, netlist, celsius, moved=False, values=None):
        calls.append((name, celsius, moved) + ((values,) if values else ()))
        if name == "replica":
            text = replica_output(400.0 + celsius)
        else:
            text = "offset_mv = -2.0\ndelay_ns = 1.5\n"
        if garble and garble == (name, celsius):
            text = text.replace("delay_ns = 1.5", "delay_ns = failed").replace("r_full_n_ohm = 250.0\n", "")
        return text, folder

    monkeypatch.setattr(model, "run_deck", run_deck)
    return calls


def test_temperature_sets_reuse_the_corner(monkeypatch, tmp_path):
    calls = fake_decks(monkeypatch)
    own = {"marker": 1.0}
    sets = model.temperature_sets(tmp_path, None, None, 1.8, 27.0, own, WIRING, {})
    # the replica deck runs at each temperature's own threshold, OVDD/2 + Vos
    threshold = {"vout_offset": pytest.approx(-0.002)}
    assert calls == [("offset", -20.0, True), ("replica", -20.0, True, threshold),
                     ("offset", 85.0, True), ("replica", 85.0, True, threshold)]
    assert sets[27.0] is own
    assert sets[-20.0]["gm_p_s"] == pytest.approx(1 / 380.0)
    assert sets[85.0]["gm_p_s"] == pytest.approx(1 / 485.0)


def test_temperature_sets_run_all_three_off_the_list(monkeypatch, tmp_path):
    calls = fake_decks(monkeypatch)
    sets = model.temperature_sets(tmp_path, None, None, 1.8, 125.0, {}, WIRING, {})
    assert [call[1] for call in calls if call[0] == "replica"] == [-20.0, 27.0, 85.0]
    assert sorted(sets) == [-20.0, 27.0, 85.0]


@pytest.mark.parametrize("garble", [("replica", 85.0), ("offset", -20.0)])
def test_temperature_sets_refuse_a_failed_run(monkeypatch, tmp_path, garble):
    fake_decks(monkeypatch, garble)
    with pytest.raises(model.BenchError):
        model.temperature_sets(tmp_path, None, None, 1.8, 27.0, {}, WIRING, {})


def sets_of(function):
    return {celsius: {"linear": 2.0 + 0.01 * celsius, "curved": function(celsius)} for celsius in (85.0, -20.0, 27.0)}


def test_interpolation_known_answers():
    sets = sets_of(lambda celsius: 1.0 - 0.002 * celsius + 3e-5 * celsius ** 2)
    at_50 = model.interpolate(sets, 50.0)
    assert at_50["linear"] == pytest.approx(2.5, rel=1e-12)
    assert at_50["curved"] == pytest.approx(1.0 - 0.1 + 0.075, rel=1e-12)
    assert model.interpolate(sets, 0.0)["curved"] == pytest.approx(1.0, rel=1e-12)
    for celsius in (-20.0, 27.0, 85.0):
        assert model.interpolate(sets, celsius) == pytest.approx(sets[celsius], rel=1e-12)


def test_interpolation_catches_a_swapped_pair_of_temperatures():
    sets = sets_of(lambda celsius: 1.0 + 1e-4 * celsius ** 2)
    swapped = {-20.0: sets[27.0], 27.0: sets[-20.0], 85.0: sets[85.0]}
    assert model.interpolate(sets, 0.0)["curved"] == pytest.approx(1.0, rel=1e-12)
    assert model.interpolate(swapped, 0.0)["curved"] != pytest.approx(1.0, rel=1e-3)


@pytest.mark.parametrize("change", ["two sets", "missing", "not a number", "outside"])
def test_interpolation_refuses(change):
    sets = sets_of(lambda celsius: 1.0)
    celsius = 10.0
    if change == "two sets":
        del sets[27.0]
    elif change == "missing":
        del sets[85.0]["curved"]
    elif change == "not a number":
        sets[-20.0]["linear"] = float("nan")
    else:
        celsius = 90.0
    with pytest.raises(model.BenchError):
        model.interpolate(sets, celsius)


def test_drift_temperatures():
    temperatures = model.drift_temperatures()
    assert len(temperatures) == 421
    assert temperatures[0] == -20.0 and temperatures[210] == 85.0 and temperatures[-1] == -20.0
    assert {round(abs(b - a), 9) for a, b in zip(temperatures, temperatures[1:])} == {0.5}
    assert temperatures[:211] == sorted(temperatures[:211])
    with pytest.raises(model.BenchError):
        model.drift_temperatures(-20.0, 85.0, 0.4)


def known_parameters(**change):
    parameters = {}
    for line in (CASES / "model_known.txt").read_text().splitlines():
        if not line.startswith("#"):
            name, value = line.split()
            parameters[name] = float(value)
    return parameters | change


# drift record

def test_drift_record_known_answers(drift_image):
    run = subprocess.run(["vvp", "-n", str(drift_image), f"+table={CASES / 'model_drift_known.txt'}"],
                         capture_output=True, text=True, timeout=120)
    assert run.returncode == 0, run.stdout + run.stderr
    full, records = model.read_drift(run.stdout, [0.0, 1.0, 2.0, 3.0])
    assert (full["code_pu"], full["code_pd"]) == (16, 43)
    assert [(record["code_pu"], record["code_pd"]) for record in records] == [(16, 43), (17, 43), (18, 42), (19, 43)]
    assert [record["full_pu"] for record in records] == [16, 17, 19, 19]
    assert [record["search_pd"] for record in records] == [43, 43, 41, 43]
    assert model.drift_figures(full, records) == {"tracking_pu_error_lsb": 1, "tracking_pd_error_lsb": 1,
                                                  "tracking_updates": 3, "tracking_short_cals": 4,
                                                  "tracking_alarms": 0}


def test_drift_table_runs_in_the_bench(drift_image, tmp_path):
    # gm_p_s falls by 0.1 mS (one step) from -20 to 27 C, linearly: 2.45 mS at 3.5 C gives code 17
    sets = {celsius: known_parameters(gm_p_s=2.5e-3 - 0.1e-3 * (celsius + 20.0) / 47.0)
            for celsius in (-20.0, 27.0, 85.0)}
    temperatures = [-20.0, 3.5, 27.0, 85.0, 27.0]
    table = tmp_path / "table.txt"
    model.write_drift_table(table, sets, temperatures, "test")
    run = subprocess.run(["vvp", "-n", str(drift_image), f"+table={table}"], capture_output=True, text=True,
                         timeout=120)
    assert run.returncode == 0, run.stdout + run.stderr
    full, records = model.read_drift(run.stdout, temperatures)
    assert [record["full_pu"] for record in records] == [16, 17, 17, 18, 17]
    assert [record["code_pu"] for record in records] == [16, 17, 17, 18, 17]
    model.write_drift_record(tmp_path / "record.csv", records)
    rows = (tmp_path / "record.csv").read_text().splitlines()
    assert rows[0] == "step,temperature_c,code_pu,code_pd,full_pu,full_pd,search_pd,alarm"
    assert rows[2].startswith("2,3.5,17,")
    assert len(rows) == 6


@pytest.mark.parametrize("case", ["model_drift_garbled.txt", "model_drift_short_row.txt", "model_drift_columns.txt",
                                  "model_drift_negative.txt", "model_drift_empty.txt", "no_such_table.txt"])
def test_drift_record_refuses_a_bad_table(drift_image, case):
    run = subprocess.run(["vvp", "-n", str(drift_image), f"+table={CASES / case}"], capture_output=True, text=True,
                         timeout=120)
    assert run.returncode != 0
    assert "model_drift finished" not in run.stdout
    assert "model_drift:" in run.stdout + run.stderr or "rawl_model:" in run.stdout + run.stderr


KNOWN_TEMPERATURES = [0.0, 1.0, 2.0, 3.0]


def test_read_drift_known():
    full, records = model.read_drift((CASES / "model_drift_known.log").read_text(), KNOWN_TEMPERATURES)
    assert full == {"code_pu": 16, "code_pd": 43, "alarm": 0}
    assert records[2] == {"step": 3, "temperature_c": 2.0, "code_pu": 18, "code_pd": 42, "full_pu": 19,
                          "full_pd": 43, "search_pd": 41, "alarm": 0}


@pytest.mark.parametrize("change", ["unfinished", "garbled", "step missing", "wrong temperature", "no full",
                                    "full alarm", "code 64", "too few"])
def test_read_drift_refuses(change):
    text = (CASES / "model_drift_known.log").read_text()
    temperatures = KNOWN_TEMPERATURES
    edited = {"unfinished": lambda: text.replace("model_drift finished\n", ""),
              "garbled": lambda: text.replace("step=3 temperature_c=2.000 code_pu=18", "step=3 temperature_c=2.000 code_pu=1x"),
              "step missing": lambda: "".join(line for line in text.splitlines(True) if "step=2 " not in line),
              "wrong temperature": lambda: text.replace("temperature_c=3.000", "temperature_c=30.000"),
              "no full": lambda: "".join(line for line in text.splitlines(True) if not line.startswith("full")),
              "full alarm": lambda: text.replace("alarm=0 edges=37", "alarm=1 edges=37"),
              "code 64": lambda: text.replace("full_pu=17", "full_pu=64"),
              "too few": lambda: text}[change]()
    if change == "too few":
        temperatures = KNOWN_TEMPERATURES + [4.0]
    else:
        assert edited != text
    with pytest.raises(model.BenchError):
        model.read_drift(edited, temperatures)


def record(step, code_pu, code_pd, full_pu, search_pd, alarm=0, full_pd=None):
    return {"step": step, "temperature_c": float(step), "code_pu": code_pu, "code_pd": code_pd, "full_pu": full_pu,
            "full_pd": search_pd if full_pd is None else full_pd, "search_pd": search_pd, "alarm": alarm}


FULL = {"code_pu": 20, "code_pd": 30, "alarm": 0}


@pytest.mark.parametrize("first, second", [((22, 30), (20, 31)), ((20, 31), (22, 30))])
def test_drift_figures_take_the_largest_distance_in_either_order(first, second):
    records = [record(1, 20, 30, *first), record(2, 20, 30, *second)]
    figures = model.drift_figures(FULL, records)
    assert figures["tracking_pu_error_lsb"] == 2
    assert figures["tracking_pd_error_lsb"] == 1
    # the tracked codes sit below the targets in one case and above in the other
    flipped = model.drift_figures(FULL, [record(1, 22, 31, 20, 30), record(2, 19, 30, 20, 30)])
    assert flipped["tracking_pu_error_lsb"] == 2 and flipped["tracking_pd_error_lsb"] == 1


def test_drift_figures_judge_the_pull_down_against_b_at_the_tracked_code():
    # a full calibration's pull-down two steps off while the B search agrees
    figures = model.drift_figures(FULL, [record(1, 21, 32, 21, 32, full_pd=34)])
    assert figures["tracking_pd_error_lsb"] == 0


def test_drift_figures_count_updates_and_alarms():
    records = [record(1, 20, 30, 20, 30), record(2, 21, 30, 21, 30), record(3, 21, 31, 21, 31),
               record(4, 21, 31, 21, 31, alarm=1), record(5, 20, 31, 20, 31)]
    figures = model.drift_figures(FULL, records)
    assert figures["tracking_updates"] == 3
    assert figures["tracking_short_cals"] == 5
    assert figures["tracking_alarms"] == 1


def test_deck_values_replace_the_default(tmp_path):
    text = model.deck_text("replica", tmp_path / "header.spice", tmp_path / "cells.spice",
                           values=model.threshold({"offset_mv": -0.5}))
    assert ".param vout_offset=-0.0005\n" in text
    assert ".param vout_offset=0\n" not in text


def test_deck_values_refuse_a_parameter_the_deck_lacks(tmp_path):
    with pytest.raises(model.BenchError):
        model.deck_text("wiring", tmp_path / "header.spice", tmp_path / "cells.spice",
                        values={"vout_offset": 0.001})
