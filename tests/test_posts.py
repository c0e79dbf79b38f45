import os
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
LSB = 100e-9
OFFSET = 5e-9
CODES = np.arange(256)
DNL_NAMES = ["dnl_abs_max_lsb", "dnl_min_lsb", "step_min_na", "inl_abs_max_lsb", "lsb_na"]
FUNCTION_NAMES = ["lsb_na", "code_error_max_lsb"]
PATTERN = [0, 1, 31, 32, 127, 128, 200, 255]


def run_post(module, directory):
    environment = dict(os.environ, SIGNOFF_DIR=str(directory))
    return subprocess.run([sys.executable, "-m", f"zarva_ladder.{module}"], cwd=ROOT, env=environment,
                          capture_output=True, text=True, timeout=60)


def figures(completed, names):
    assert completed.returncode == 0, completed.stderr
    lines = completed.stdout.splitlines()
    assert [line.split(" = ")[0] for line in lines] == names
    return {name: float(value) for name, value in (line.split(" = ") for line in lines)}


CONTROLS = ["B0", "B1", "B2", "B3", "B4", "S0", "S1", "S2", "S3", "S4", "S5", "S6"]
DNL_NAMES = DNL_NAMES + ["steering_error_lsb", "output_share_min", "off_output_max_na"]
READ_CODES = (31, 224)
LEAK = 1e-15


def controls_on(code):
    binary = [f"B{bit}" for bit in range(5) if code >> bit & 1]
    thermometer = [f"S{segment}" for segment in range(code >> 5)]
    return binary + thermometer


def write_pairs(directory, errors, lsb=LSB, exchanged=(), load_shift=0.0, rows=None):
    """Pair files as the dnl bench writes them: rows 0 to 11 the pairs' output and dump currents, row 12 the load."""
    weights = [(2 ** index if index < 5 else 32) + errors.get(name, 0.0) for index, name in enumerate(CONTROLS)]
    for code in READ_CODES:
        on = controls_on(code)
        outputs, dumps = [], []
        for name, weight in zip(CONTROLS, weights):
            steered, other = (lsb * weight, LEAK) if name in on else (LEAK, lsb * weight)
            if name in exchanged:
                steered, other = other, steered
            outputs.append(steered)
            dumps.append(other)
        outputs.append(sum(outputs) + load_shift * lsb)
        dumps.append(0.0)
        order = rows if rows is not None else range(len(outputs))
        lines = [f"{row} {outputs[row]:.10e} {row} {dumps[row]:.10e}" for row in order]
        (directory / f"dnl_pairs_{code}.txt").write_text("\n".join(lines) + "\n")


def staircase(step_errors):
    steps = np.full(255, LSB)
    for code, error in step_errors.items():
        steps[code - 1] += error * LSB
    return OFFSET + np.concatenate(([0.0], np.cumsum(steps)))


def write_pattern(directory, errors, lsb=LSB):
    currents = [OFFSET + (code + errors.get(code, 0.0)) * lsb for code in PATTERN]
    lines = [f"{code} {current:.10e}" for code, current in zip(PATTERN, currents)]
    (directory / "function_codes.txt").write_text("\n".join(lines) + "\n")


# DNL POST

@pytest.mark.parametrize("errors, expected", [
    ({"S2": -0.6, "S5": 0.6}, {"dnl_abs_max_lsb": 0.6, "dnl_min_lsb": -0.6, "step_min_na": 40.0,
                               "inl_abs_max_lsb": 0.6, "lsb_na": 100.0}),
    ({"S2": 0.6, "S5": -0.6}, {"dnl_abs_max_lsb": 0.6, "dnl_min_lsb": -0.6, "step_min_na": 40.0,
                               "inl_abs_max_lsb": 0.6, "lsb_na": 100.0}),
    ({"S2": 0.7, "S5": -0.3, "S6": -0.4}, {"dnl_abs_max_lsb": 0.7, "dnl_min_lsb": -0.4, "step_min_na": 60.0,
                                           "inl_abs_max_lsb": 0.7, "lsb_na": 100.0}),
    ({"B4": -0.5, "S0": 0.5}, {"dnl_abs_max_lsb": 1.0, "dnl_min_lsb": -0.5, "step_min_na": 50.0,
                               "inl_abs_max_lsb": 0.5, "lsb_na": 100.0}),
])
def test_dnl_post_known(tmp_path, errors, expected):
    write_pairs(tmp_path, errors)
    values = figures(run_post("dnl_post", tmp_path), DNL_NAMES)
    for name, value in expected.items():
        assert values[name] == pytest.approx(value, abs=1e-4), name
    assert values["steering_error_lsb"] == pytest.approx(0.0, abs=1e-4)
    assert values["off_output_max_na"] == pytest.approx(LEAK * 1e9, abs=1e-4)


def test_dnl_post_backward_step(tmp_path):
    write_pairs(tmp_path, {"S3": -1.3, "S6": 1.3})
    values = figures(run_post("dnl_post", tmp_path), DNL_NAMES)
    assert values["dnl_min_lsb"] == pytest.approx(-1.3, abs=1e-4)
    assert values["step_min_na"] == pytest.approx(-30.0, abs=1e-3)


def test_dnl_post_double_lsb(tmp_path):
    write_pairs(tmp_path, {}, lsb=2 * LSB)
    values = figures(run_post("dnl_post", tmp_path), DNL_NAMES)
    assert values["lsb_na"] == pytest.approx(200.0, abs=1e-3)
    assert values["step_min_na"] == pytest.approx(200.0, abs=1e-3)
    assert values["dnl_abs_max_lsb"] == pytest.approx(0.0, abs=1e-4)


def test_dnl_post_exchanged_pair(tmp_path):
    # B4 steers to the dump line when on and to IOUT when off, so code 15 carries 31 LSB and
    # code 16 none, against an endpoint LSB of 223/255.
    write_pairs(tmp_path, {}, exchanged=("B4",))
    values = figures(run_post("dnl_post", tmp_path), DNL_NAMES)
    assert values["dnl_min_lsb"] == pytest.approx(-31.0 * 255 / 223 - 1, rel=1e-4)
    assert values["output_share_min"] == pytest.approx(0.0, abs=1e-4)


def test_dnl_post_leaking_switch(tmp_path):
    # S4 sends 0.4 LSB to IOUT when off: every code below 160 is 0.4 LSB high, so the carry
    # from 159 to 160 steps 0.4 LSB short.
    write_pairs(tmp_path, {})
    for code in READ_CODES:
        path = tmp_path / f"dnl_pairs_{code}.txt"
        lines = path.read_text().splitlines()
        if code == 31:
            fields = lines[9].split()
            fields[1] = f"{0.4 * LSB:.10e}"
            lines[9] = " ".join(fields)
        path.write_text("\n".join(lines) + "\n")
    values = figures(run_post("dnl_post", tmp_path), DNL_NAMES)
    assert values["off_output_max_na"] == pytest.approx(40.0, abs=1e-3)
    assert values["dnl_min_lsb"] < -0.35


@pytest.mark.parametrize("shift", [0.3, -0.3])
def test_dnl_post_steering_check(tmp_path, shift):
    write_pairs(tmp_path, {}, load_shift=shift)
    values = figures(run_post("dnl_post", tmp_path), DNL_NAMES)
    assert values["steering_error_lsb"] == pytest.approx(0.3, abs=1e-4)
    assert values["dnl_abs_max_lsb"] == pytest.approx(0.0, abs=1e-4)


def test_dnl_post_rows_in_any_order(tmp_path):
    write_pairs(tmp_path, {"S2": 0.6, "S5": -0.6}, rows=list(reversed(range(13))))
    values = figures(run_post("dnl_post", tmp_path), DNL_NAMES)
    assert values["dnl_min_lsb"] == pytest.approx(-0.6, abs=1e-4)


@pytest.mark.parametrize("rows", [list(range(12)), list(range(13)) + [5], list(range(1, 13))])
def test_dnl_post_rows_wrong(tmp_path, rows):
    write_pairs(tmp_path, {}, rows=rows)
    completed = run_post("dnl_post", tmp_path)
    assert completed.returncode != 0
    assert "dnl_post:" in completed.stderr
    assert completed.stdout == ""


def test_dnl_post_garbled(tmp_path):
    write_pairs(tmp_path, {})
    path = tmp_path / "dnl_pairs_224.txt"
    lines = path.read_text().splitlines()
    lines[10] = lines[10].replace("e-", "e_", 1)
    path.write_text("\n".join(lines) + "\n")
    completed = run_post("dnl_post", tmp_path)
    assert completed.returncode != 0
    assert "line 11" in completed.stderr


def test_dnl_post_short_line(tmp_path):
    write_pairs(tmp_path, {})
    path = tmp_path / "dnl_pairs_31.txt"
    lines = path.read_text().splitlines()
    lines[3] = " ".join(lines[3].split()[:2])
    path.write_text("\n".join(lines) + "\n")
    completed = run_post("dnl_post", tmp_path)
    assert completed.returncode != 0
    assert "line 4" in completed.stderr


@pytest.mark.parametrize("code", READ_CODES)
def test_dnl_post_missing_file(tmp_path, code):
    write_pairs(tmp_path, {})
    (tmp_path / f"dnl_pairs_{code}.txt").unlink()
    completed = run_post("dnl_post", tmp_path)
    assert completed.returncode != 0
    assert "no such file" in completed.stderr


def test_dnl_post_without_directory():
    environment = {name: value for name, value in os.environ.items() if name != "SIGNOFF_DIR"}
    completed = subprocess.run([sys.executable, "-m", "zarva_ladder.dnl_post"], cwd=ROOT, env=environment,
                               capture_output=True, text=True, timeout=60)
    assert completed.returncode != 0
    assert "SIGNOFF_DIR" in completed.stderr


# FUNCTION POST

def test_function_post_case_file(tmp_path):
    shutil.copy(CASES / "function_codes_known.txt", tmp_path / "function_codes.txt")
    values = figures(run_post("function_post", tmp_path), FUNCTION_NAMES)
    assert values["lsb_na"] == pytest.approx(100.0, abs=1e-6)
    assert values["code_error_max_lsb"] == pytest.approx(0.4, abs=1e-6)


@pytest.mark.parametrize("errors", [{31: -0.7, 128: 0.3, 200: 0.2}, {31: 0.2, 128: 0.3, 200: -0.7},
                                    {1: 0.7, 32: -0.3}, {127: -0.3, 200: 0.7}])
def test_function_post_worst(tmp_path, errors):
    write_pattern(tmp_path, errors)
    values = figures(run_post("function_post", tmp_path), FUNCTION_NAMES)
    assert values["lsb_na"] == pytest.approx(100.0, abs=1e-6)
    assert values["code_error_max_lsb"] == pytest.approx(0.7, abs=1e-6)


def test_function_post_double_lsb(tmp_path):
    write_pattern(tmp_path, {}, lsb=2 * LSB)
    values = figures(run_post("function_post", tmp_path), FUNCTION_NAMES)
    assert values["lsb_na"] == pytest.approx(200.0, abs=1e-6)
    assert values["code_error_max_lsb"] == pytest.approx(0.0, abs=1e-6)


def test_function_post_bit_at_twice_its_weight(tmp_path):
    units = [code + 16 * ((code >> 4) & 1) for code in PATTERN]
    path = tmp_path / "function_codes.txt"
    path.write_text("".join(f"{code} {OFFSET + unit * LSB:.10e}\n" for code, unit in zip(PATTERN, units)))
    values = figures(run_post("function_post", tmp_path), FUNCTION_NAMES)
    assert values["lsb_na"] == pytest.approx(100.0 * 271 / 255, abs=1e-3)
    assert values["code_error_max_lsb"] == pytest.approx(47 * 255 / 271 - 31, abs=1e-4)


@pytest.mark.parametrize("case, message", [
    ("function_codes_short.txt", "missing, first 128"),
    ("function_codes_garbled.txt", "line 6"),
])
def test_function_post_bad_case(tmp_path, case, message):
    shutil.copy(CASES / case, tmp_path / "function_codes.txt")
    completed = run_post("function_post", tmp_path)
    assert completed.returncode != 0
    assert message in completed.stderr
    assert completed.stdout == ""


def test_function_post_missing_file(tmp_path):
    completed = run_post("function_post", tmp_path)
    assert completed.returncode != 0
    assert "no such file" in completed.stderr


def test_function_post_unexpected_code(tmp_path):
    path = tmp_path / "function_codes.txt"
    write_pattern(tmp_path, {})
    path.write_text(path.read_text() + "64 6.405e-06\n")
    completed = run_post("function_post", tmp_path)
    assert completed.returncode != 0
    assert "unexpected code 64" in completed.stderr


def test_function_post_falling_endpoints(tmp_path):
    path = tmp_path / "function_codes.txt"
    path.write_text("".join(f"{code} {(255 - code) * LSB:.6e}\n" for code in PATTERN))
    completed = run_post("function_post", tmp_path)
    assert completed.returncode != 0
    assert "not positive" in completed.stderr
