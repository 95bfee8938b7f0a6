"""The wire-load reader on small flat netlists in the form that signoff extract writes."""
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "doc"))
import wire_loads  # noqa: E402


def test_known_sums():
    rows = wire_loads.wire_loads(CASES / "wire_loads_known.spice", ["zq", "vsen", "npd"])
    assert [row[0] for row in rows] == ["zq", "vsen", "npd"]
    assert rows[0][2] == pytest.approx(14.0, abs=1e-9)
    assert rows[1][2] == pytest.approx(6.5, abs=1e-9)
    assert rows[2][2] == 0.0


def test_estimates_beside():
    rows = wire_loads.wire_loads(CASES / "wire_loads_known.spice", ["zq", "vsen", "npd", "sense_pu", "ovdd"])
    assert [row[1] for row in rows] == [60.0, 15.0, 40.0, 8.0, None]
    assert len(wire_loads.ESTIMATES_FF) == 31
    assert sum(wire_loads.ESTIMATES_FF.values()) == pytest.approx(394.0)
    assert wire_loads.ESTIMATES_FF["pdn_on0"] == 8.0
    assert wire_loads.ESTIMATES_FF["cmp_en"] == 25.0


# plain farads as signoff writes them, and scaled values in fF and pF
def test_units():
    rows = wire_loads.wire_loads(CASES / "wire_loads_units.spice", ["zq", "vsen"])
    assert rows[0][2] == pytest.approx(6.20138, abs=1e-9)
    assert rows[1][2] == pytest.approx(4.7, abs=1e-9)


@pytest.mark.parametrize("text, value", [
    ("7.0138e-16", 7.0138e-16), ("1.5f", 1.5e-15), ("1.5fF", 1.5e-15), ("0.002p", 2e-15), ("2pF", 2e-12),
    ("4.26146E-14", 4.26146e-14), ("1meg", 1e6), (".5f", 5e-16)])
def test_values(text, value):
    assert wire_loads.farads(text, "here") == pytest.approx(value, rel=1e-12)


@pytest.mark.parametrize("text", ["1.5e-1.5", "abc", "1.5x", "f", "1.5 f", "nan", "1e999"])
def test_garbled_values(text):
    with pytest.raises(wire_loads.InputError):
        wire_loads.farads(text, "here")


def test_missing_net():
    with pytest.raises(wire_loads.InputError, match="no net clk"):
        wire_loads.wire_loads(CASES / "wire_loads_known.spice", ["zq", "clk"])


def test_garbled_netlist():
    with pytest.raises(wire_loads.InputError, match="line 4"):
        wire_loads.wire_loads(CASES / "wire_loads_garbled.spice", ["zq"])
    with pytest.raises(wire_loads.InputError, match="line 3"):
        wire_loads.wire_loads(CASES / "wire_loads_no_value.spice", ["zq"])
    with pytest.raises(wire_loads.InputError, match="cannot read"):
        wire_loads.wire_loads(CASES / "wire_loads_absent.spice", ["zq"])


def run(*arguments):
    return subprocess.run([sys.executable, str(ROOT / "doc" / "wire_loads.py"), *map(str, arguments)],
                          capture_output=True, text=True)


def test_command_lines():
    result = run(CASES / "wire_loads_known.spice", "zq", "vsen", "ovdd")
    assert result.returncode == 0
    assert result.stdout.splitlines() == ["net estimate_fF extracted_fF", "zq 60 14.000", "vsen 15 6.500", "ovdd - 4.000"]


def test_command_rst():
    result = run(CASES / "wire_loads_known.spice", "zq", "vsen", "--rst")
    assert result.returncode == 0
    lines = result.stdout.splitlines()
    assert lines[0] == lines[2] == lines[-1]
    assert lines[1].split() == ["Net", "Estimate", "(fF)", "Extracted", "(fF)"]
    assert lines[3].split() == ["``zq``", "60", "14.0"]
    assert lines[4].split() == ["``vsen``", "15", "6.5"]


# the default is every estimated net, which this netlist does not hold
def test_command_fails():
    for arguments in [(CASES / "wire_loads_known.spice",), (CASES / "wire_loads_known.spice", "zq", "clk"),
                      (CASES / "wire_loads_garbled.spice", "zq")]:
        result = run(*arguments)
        assert result.returncode != 0
        assert result.stdout == ""
        assert result.stderr.startswith("wire_loads: ")
