"""The datasheet plots' readers and arithmetic on stand-in run folders, and the replica deck's code file."""
import shutil
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "doc"))
import plots  # noqa: E402
from test_decks import run_deck  # noqa: E402


# pull-up 1/(2.5 + 1.5 + 0.05 mS) + 0.5 ohm of wire a = 247.414 ohm at code 15,
# pull-down 1/(2.0 + 2.0 + 0.025 mS) + 0.25 ohm of wire c = 248.697 ohm at code 40,
# pull-up 1/(2.5 + 1.2 + 0.05 mS) + 0.5 ohm = 267.167 ohm at code 12
def test_driver_error_known():
    parameters = plots.read_parameters(CASES / "plots_model_parameters.txt")
    runs = plots.read_sweep(CASES / "plots_model.log")
    errors, alarms = plots.driver_errors(parameters, runs)
    assert [error[0] for error in errors] == [240, 264]
    assert errors[0][1] == pytest.approx(3.08899, abs=1e-4)
    assert errors[0][2] == pytest.approx(3.62384, abs=1e-4)
    assert errors[1][1] == pytest.approx(1.19949, abs=1e-4)
    assert errors[1][2] == pytest.approx(-5.79650, abs=1e-4)
    assert alarms == [250]


def test_sweep_runs_only():
    runs = plots.read_sweep(CASES / "plots_model.log")
    assert runs == [(240, 15, 40, 0), (250, 32, 32, 1), (264, 12, 40, 0)]


def test_replica_codes_known():
    resistances = plots.read_replica_codes(CASES / "plots_replica_codes.txt")
    assert len(resistances) == 64
    assert resistances[16][0] == pytest.approx(240.964, abs=1e-3)
    assert resistances[42][1] == pytest.approx(242.424, abs=1e-3)
    assert resistances[0] == pytest.approx((1 / 2.55e-3, 1 / 2.025e-3), rel=1e-5)


# the replica deck on the stand-in cells of test_decks writes every code's resistance to its run folder
def test_replica_deck_writes_codes(tmp_path):
    run_deck("replica.sp", "replica_known.spice", tmp_path)
    resistances = plots.read_replica_codes(tmp_path / "replica_codes.txt")
    assert resistances[16][0] == pytest.approx(1 / 4.15e-3, rel=1e-4)
    assert resistances[17][0] == pytest.approx(1 / 4.25e-3, rel=1e-4)
    assert resistances[42][1] == pytest.approx(1 / 4.125e-3, rel=1e-4)
    assert resistances[63][1] == pytest.approx(1 / 5.175e-3, rel=1e-4)


# samples 1.5, -0.5, 2.0 mV: mean 1.0, sigma 1.3229; 0.25, -1.75, 0.5 mV: mean -0.3333, sigma 1.2332
def test_offset_samples_known():
    samples = plots.offset_samples(CASES / "plots_offset", 3)
    assert samples == {1.62: [1.5, -0.5, 2.0], 1.98: [0.25, -1.75, 0.5]}
    assert plots.three_sigma(samples[1.62]) == pytest.approx((-2.96863, 4.96863), abs=1e-4)
    assert plots.three_sigma(samples[1.98]) == pytest.approx((-4.03301, 3.36634), abs=1e-4)
    assert plots.netlist_of(CASES / "plots_offset") == "extracted"


def offset_copy(tmp_path):
    folder = tmp_path / "offset"
    shutil.copytree(CASES / "plots_offset", folder)
    return folder


def test_offset_sample_missing(tmp_path):
    folder = offset_copy(tmp_path)
    shutil.rmtree(folder / "spec" / "offset" / "tt_vdd_1.98_sample_2")
    with pytest.raises(plots.InputError, match="not 1 to 3"):
        plots.offset_samples(folder, 3)


def test_offset_sample_failed(tmp_path):
    folder = offset_copy(tmp_path)
    shutil.copy(CASES / "plots_offset_failed.log", folder / "spec" / "offset" / "tt_vdd_1.62_sample_2" / "run.log")
    with pytest.raises(plots.InputError, match="not a number"):
        plots.offset_samples(folder, 3)


def test_offset_count_checked():
    with pytest.raises(plots.InputError):
        plots.offset_samples(CASES / "plots_offset", 30)


@pytest.mark.parametrize("reader, case", [
    (plots.read_parameters, "plots_model_parameters_missing.txt"),
    (plots.read_parameters, "plots_model_parameters_garbled.txt"),
    (plots.read_parameters, "no_such_file.txt"),
    (plots.read_sweep, "plots_model_garbled.log"),
    (plots.read_sweep, "plots_model_unfinished.log"),
    (plots.read_sweep, "no_such_file.log"),
    (plots.read_replica_codes, "plots_replica_garbled.txt"),
    (plots.read_replica_codes, "plots_model.log"),
    (plots.read_replica_codes, "no_such_file.txt"),
    (plots.read_drift, "plots_model_drift_garbled.csv"),
    (plots.read_drift, "plots_model_drift_order.csv"),
    (plots.read_drift, "plots_model.log"),
    (plots.read_drift, "no_such_file.csv"),
    (plots.read_offset, "plots_offset_failed.log"),
    (plots.read_offset, "plots_offset_twice.log"),
    (plots.read_offset, "no_such_file.log"),
])
def test_bad_input_fails(reader, case):
    with pytest.raises(plots.InputError):
        reader(CASES / case)


def test_drift_record_known():
    record = plots.read_drift(CASES / "plots_model_drift.csv")
    assert record["step"] == [1, 2, 3]
    assert record["temperature_c"] == [-20.0, -19.5, -19.0]
    assert record["code_pu"] == [50, 50, 49]
    assert record["full_pu"] == [50, 50, 50]
    assert record["search_pd"] == [27, 27, 27]
    assert record["full_pd"] == [27, 28, 26]


def test_netlist_mixed_fails(tmp_path):
    (tmp_path / "spec").mkdir()
    shutil.copy(CASES / "plots_values_mixed.csv", tmp_path / "spec" / "values.csv")
    with pytest.raises(plots.InputError, match="netlists"):
        plots.netlist_of(tmp_path)


def run_folders(tmp_path, model_log="plots_model.log"):
    """Stand-in output of the replica, model and offset benches at every corner."""
    replica = tmp_path / "replica"
    model = tmp_path / "model"
    for corner in plots.CORNERS:
        (replica / "spec" / "replica" / corner).mkdir(parents=True)
        shutil.copy(CASES / "plots_replica_codes.txt", replica / "spec" / "replica" / corner / "replica_codes.txt")
        (model / "spec" / "model" / corner).mkdir(parents=True)
        shutil.copy(CASES / "plots_model_parameters.txt", model / "spec" / "model" / corner / "model_parameters.txt")
        shutil.copy(CASES / model_log, model / "spec" / "model" / corner / "model.log")
        shutil.copy(CASES / "plots_model_drift.csv", model / "spec" / "model" / corner / "model_drift.csv")
    shutil.copy(CASES / "plots_values_schematic.csv", replica / "spec" / "values.csv")
    return ["--replica", str(replica), "--model", str(model), "--offset", str(CASES / "plots_offset"),
            "--samples", "3", "--out", str(tmp_path / "doc")]


def test_main_draws(tmp_path):
    from PIL import Image
    assert plots.main(run_folders(tmp_path)) == 0
    for name in ("replica_resistance.png", "model_error.png", "model_drift.png", "offset_samples.png"):
        path = tmp_path / "doc" / name
        assert Image.open(path).size == (640, 400)
        assert path.stat().st_size < 100_000


def test_main_bad_input_fails(tmp_path, capsys):
    arguments = run_folders(tmp_path, model_log="plots_model_garbled.log")
    assert plots.main(arguments) == 1
    assert "a run that cannot be read" in capsys.readouterr().err
    assert not (tmp_path / "doc").exists()


def test_main_missing_folder_fails(tmp_path, capsys):
    arguments = run_folders(tmp_path)
    shutil.rmtree(tmp_path / "replica" / "spec" / "replica" / "ss_cold")
    assert plots.main(arguments) == 1
    assert "cannot read" in capsys.readouterr().err
    assert not (tmp_path / "doc").exists()
