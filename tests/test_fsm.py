import shutil
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
BENCH_SOURCES = ["tests/tb_rawl_fsm.sv", "rtl/rawl_fsm.sv", "rtl/rawl_cosim.sv"]
COSIM_SOURCES = ["rtl/rawl_cosim.sv", "rtl/rawl_fsm.sv"]
FAULT_PATCH = "tests/faults/fsm_pu_polarity.patch"


def compile_image(root, sources, top, image):
    build = subprocess.run(
        ["iverilog", "-g2012", "-Wall", "-o", str(image), "-s", top]
        + [str(root / source) for source in sources],
        capture_output=True, text=True, timeout=120)
    assert build.returncode == 0, f"iverilog failed:\n{build.stdout}{build.stderr}"
    assert "warning" not in build.stderr.lower(), build.stderr


def run_bench(root, work):
    image = work / "tb_rawl_fsm.vvp"
    compile_image(root, BENCH_SOURCES, "tb_rawl_fsm", image)
    run = subprocess.run(["vvp", "-n", str(image)], capture_output=True, text=True, timeout=300)
    assert run.returncode == 0, f"vvp failed:\n{run.stdout}{run.stderr}"
    return run.stdout.splitlines()


def verdict(lines):
    found = [line for line in lines if line in ("PASS", "FAIL")]
    assert len(found) == 1, "bench printed no single PASS or FAIL line:\n" + "\n".join(lines)
    return found[0]


def test_bench_passes(tmp_path):
    lines = run_bench(ROOT, tmp_path)
    assert verdict(lines) == "PASS", "\n".join(lines)
    assert "failures = 0" in lines
    assert "reset_unknowns = 0" in lines
    assert "cycles_to_done = 36" in lines


def test_bench_catches_pull_up_polarity(tmp_path):
    # the fault goes into a copy, never into the tree
    copy = tmp_path / "copy"
    for folder in ("rtl", "tests"):
        shutil.copytree(ROOT / folder, copy / folder)

    patch = subprocess.run(
        ["patch", "-p1", "--batch", "--input", str(copy / FAULT_PATCH)],
        cwd=copy, capture_output=True, text=True, timeout=60)
    assert patch.returncode == 0, f"patch did not apply:\n{patch.stdout}{patch.stderr}"

    lines = run_bench(copy, tmp_path)
    assert verdict(lines) == "FAIL"


def test_cosim_image_builds(tmp_path):
    compile_image(ROOT, COSIM_SOURCES, "rawl_cosim", tmp_path / "rawl_cosim.vvp")


def test_synthesis(tmp_path):
    # the clock gate is the only latch
    script = (f"read_slang {ROOT / 'rtl/rawl_fsm.sv'}; synth -top rawl_fsm; check -assert; "
              "select -assert-count 1 t:$_DLATCH_*; stat")
    synthesis = subprocess.run(["yosys", "-q", "-p", script], capture_output=True, text=True,
                               cwd=tmp_path, timeout=300)
    assert synthesis.returncode == 0, f"yosys failed:\n{synthesis.stdout}{synthesis.stderr}"
