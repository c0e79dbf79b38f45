import importlib.util
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "layout" / "extracted_array.py"
SAMPLE = ROOT / "tests" / "cases" / "npn_array_extracted_sample.spice"

spec = importlib.util.spec_from_file_location("extracted_array", SCRIPT)
extracted_array = importlib.util.module_from_spec(spec)
spec.loader.exec_module(extracted_array)


def bipolar_lines(text):
    return [line for line in text.splitlines() if line.startswith("X") and " npn13g2" in line.lower()]


@pytest.fixture
def rewritten(tmp_path):
    output = tmp_path / "npn_array.spice"
    completed = subprocess.run([sys.executable, str(SCRIPT), str(SAMPLE), str(output)], capture_output=True, text=True, timeout=60)
    assert completed.returncode == 0, completed.stderr
    return output.read_text()


def test_every_device_without_self_heating(rewritten):
    lines = bipolar_lines(rewritten)
    assert len(lines) == 6
    assert all(line.split()[-1] == "selft=0" for line in lines)
    assert all(line.lower().count("selft=") == 1 for line in lines)


def test_dummies_dropped(rewritten):
    names = {line.split()[0] for line in bipolar_lines(rewritten)}
    assert names == {"X0", "X1", "X2", "X2306", "X3135", "X3136"}
    assert not [line for line in bipolar_lines(rewritten) if line.split()[1:4] == ["VSS"] * 3]


def test_continued_line_joined(rewritten):
    line = next(line for line in bipolar_lines(rewritten) if line.startswith("X3136 "))
    assert line.split()[5:] == ["npn13g2", "nx=1", "selft=0"]


def test_wiring_and_subcircuit_kept(rewritten):
    assert ".subckt npn_array BASE C_REF" in rewritten
    assert "Cw13 BASE VSS 2.71626e-12" in rewritten
    assert rewritten.rstrip().endswith(".ends npn_array")


def test_netlist_without_devices_fails():
    with pytest.raises(ValueError):
        extracted_array.rewrite(".subckt npn_array BASE VSS\nCw0 BASE VSS 1f\n.ends\n")


def test_missing_file_fails(tmp_path):
    completed = subprocess.run([sys.executable, str(SCRIPT), str(tmp_path / "none.spice"), str(tmp_path / "out.spice")],
                               capture_output=True, text=True, timeout=60)
    assert completed.returncode != 0
