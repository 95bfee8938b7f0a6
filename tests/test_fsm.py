import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
SOURCES = ["rtl/rawl_clock_gate.sv", "rtl/rawl_fsm.sv"]


def test_synthesis(tmp_path):
    # the latches of the three clock gates (sequence, tracking and interval counter) are the only ones
    sources = " ".join(str(ROOT / source) for source in SOURCES)
    script = (f"read_slang {sources}; synth -top rawl_fsm; check -assert; "
              "select -assert-count 3 t:$_DLATCH_*; stat")
    synthesis = subprocess.run(["yosys", "-q", "-p", script], capture_output=True, text=True,
                               cwd=tmp_path, timeout=300)
    assert synthesis.returncode == 0, f"yosys failed:\n{synthesis.stdout}{synthesis.stderr}"
