import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from zarva_ladder.linearity import InputError, currents_from_controls

ROOT = Path(__file__).resolve().parents[1]
LSB = 100e-9
WEIGHTS = [1, 2, 4, 8, 16] + [32] * 7  # B0 to B4, then S0 to S6
NAMES = ["dnl_abs_max_lsb", "dnl_min_lsb", "inl_abs_max_lsb", "lsb_na"]


def write_controls(directory, weights, order=None):
    order = order if order is not None else range(len(weights))
    lines = [f"{index} {weights[index] * LSB:.10e}" for index in order]
    (directory / "array_controls.txt").write_text("\n".join(lines) + "\n")


def run_post(directory):
    environment = dict(os.environ, SIGNOFF_DIR=str(directory))
    return subprocess.run([sys.executable, "-m", "zarva_ladder.array_post"], cwd=ROOT, env=environment,
                          capture_output=True, text=True, timeout=60)


def figures(completed):
    assert completed.returncode == 0, completed.stderr
    pairs = [line.split(" = ") for line in completed.stdout.splitlines()]
    assert [name for name, _ in pairs] == NAMES
    return {name: float(value) for name, value in pairs}


# CODE CURRENTS FROM CONTROL CURRENTS

def test_codes_from_ideal_controls():
    currents = currents_from_controls(np.array(WEIGHTS) * LSB, zero_current=5e-9)
    assert currents.shape == (256,)
    assert currents[0] == pytest.approx(5e-9)
    assert np.allclose(np.diff(currents), LSB, rtol=1e-12)


def test_codes_follow_each_control():
    currents = currents_from_controls(np.array(WEIGHTS) * LSB)
    assert currents[1] == pytest.approx(1 * LSB)
    assert currents[16] == pytest.approx(16 * LSB)
    assert currents[31] == pytest.approx(31 * LSB)
    assert currents[32] == pytest.approx(32 * LSB)
    assert currents[200] == pytest.approx(200 * LSB)


@pytest.mark.parametrize("controls", [np.ones(11), np.ones(13), np.array([*np.ones(11), np.nan])])
def test_wrong_controls_fail(controls):
    with pytest.raises(InputError):
        currents_from_controls(controls * LSB)


# POST SCRIPT

def test_ideal_array(tmp_path):
    write_controls(tmp_path, WEIGHTS)
    values = figures(run_post(tmp_path))
    assert values["dnl_abs_max_lsb"] == pytest.approx(0, abs=1e-6)
    assert values["lsb_na"] == pytest.approx(100, rel=1e-6)


def test_b4_one_unit_short(tmp_path):
    weights = list(WEIGHTS)
    weights[4] = 15
    write_controls(tmp_path, weights)
    values = figures(run_post(tmp_path))
    lsb_units = 254 / 255
    assert values["dnl_min_lsb"] == pytest.approx(-1, abs=1e-4)  # code 16 adds nothing
    assert values["dnl_abs_max_lsb"] == pytest.approx(2 / lsb_units - 1, abs=1e-4)  # code 32 adds two units


@pytest.mark.parametrize("control", [0, 5])
def test_factor_two_caught(tmp_path, control):
    weights = list(WEIGHTS)
    weights[control] *= 2
    write_controls(tmp_path, weights)
    assert figures(run_post(tmp_path))["dnl_abs_max_lsb"] > 0.5


def test_order_of_rows_does_not_matter(tmp_path):
    weights = list(WEIGHTS)
    weights[8] = 33
    write_controls(tmp_path, weights)
    forward = figures(run_post(tmp_path))
    write_controls(tmp_path, weights, order=reversed(range(12)))
    assert figures(run_post(tmp_path)) == forward


def test_missing_control_fails(tmp_path):
    write_controls(tmp_path, WEIGHTS, order=range(11))
    completed = run_post(tmp_path)
    assert completed.returncode != 0
    assert "missing" in completed.stderr


def test_garbled_file_fails(tmp_path):
    (tmp_path / "array_controls.txt").write_text("0 1.0e-7\n1 garbled\n")
    assert run_post(tmp_path).returncode != 0


def test_no_file_fails(tmp_path):
    assert run_post(tmp_path).returncode != 0
