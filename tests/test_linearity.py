import numpy as np
import pytest

from zarva_ladder import linearity
from zarva_ladder.linearity import InputError, analyse, currents_by_code, integer_codes, read_columns

LSB = 100e-9
OFFSET = 5e-9
CODES = np.arange(256)


def staircase(step_errors=None, lsb=LSB):
    """Currents whose step into code k is lsb * (1 + step_errors[k]); the errors must sum to zero."""
    steps = np.full(255, lsb)
    for code, error in (step_errors or {}).items():
        steps[code - 1] += error * lsb
    return OFFSET + np.concatenate(([0.0], np.cumsum(steps)))


# KNOWN STAIRCASES

def test_ideal_staircase():
    result = analyse(staircase())
    assert result.lsb == pytest.approx(LSB, rel=1e-12)
    assert np.allclose(result.dnl, 0, atol=1e-9)
    assert np.allclose(result.inl, 0, atol=1e-9)
    assert result.step_min == pytest.approx(LSB, rel=1e-9)
    assert result.dnl.shape == (255,)
    assert result.inl.shape == (256,)


def test_known_errors():
    result = analyse(staircase({40: 0.3, 90: -0.5, 150: 0.2}))
    assert result.lsb == pytest.approx(LSB, rel=1e-12)
    assert result.dnl[40 - 1] == pytest.approx(0.3, abs=1e-9)
    assert result.dnl[90 - 1] == pytest.approx(-0.5, abs=1e-9)
    assert result.inl[39] == pytest.approx(0.0, abs=1e-9)
    assert result.inl[40] == pytest.approx(0.3, abs=1e-9)
    assert result.inl[100] == pytest.approx(-0.2, abs=1e-9)
    assert result.inl[150] == pytest.approx(0.0, abs=1e-9)
    assert result.step_min == pytest.approx(0.5 * LSB, rel=1e-9)
    assert result.step_min_code == 90


# WORST CASES IN BOTH ORDERS

@pytest.mark.parametrize("errors, abs_max, abs_code, minimum, min_code", [
    ({60: -0.7, 180: 0.4, 200: 0.3}, 0.7, 60, -0.7, 60),
    ({60: 0.3, 180: 0.4, 200: -0.7}, 0.7, 200, -0.7, 200),
    ({60: 0.7, 180: -0.4, 200: -0.3}, 0.7, 60, -0.4, 180),
    ({60: -0.3, 180: -0.4, 200: 0.7}, 0.7, 200, -0.4, 180),
])
def test_dnl_worst(errors, abs_max, abs_code, minimum, min_code):
    result = analyse(staircase(errors))
    assert result.dnl_abs_max == pytest.approx(abs_max, abs=1e-9)
    assert result.dnl_abs_max_code == abs_code
    assert result.dnl_min == pytest.approx(minimum, abs=1e-9)
    assert result.dnl_min_code == min_code
    assert result.step_min == pytest.approx((1 + minimum) * LSB, rel=1e-9)
    assert result.step_min_code == min_code


@pytest.mark.parametrize("bumps, inl_max, inl_code", [
    ({50: 0.6, 100: -0.4}, 0.6, 50),
    ({50: -0.4, 100: 0.6}, 0.6, 100),
    ({50: -0.6, 100: 0.4}, 0.6, 50),
    ({50: 0.4, 100: -0.6}, 0.6, 100),
])
def test_inl_worst(bumps, inl_max, inl_code):
    currents = staircase()
    for code, bump in bumps.items():
        currents[code] += bump * LSB
    result = analyse(currents)
    assert result.inl_abs_max == pytest.approx(inl_max, abs=1e-9)
    assert result.inl_abs_max_code == inl_code
    assert result.inl[inl_code] == pytest.approx(bumps[inl_code], abs=1e-9)


# FAULTS THAT THE FIGURES MUST SHOW

def test_backward_step():
    result = analyse(staircase({100: -1.5, 101: 1.5}))
    assert result.dnl_min == pytest.approx(-1.5, abs=1e-9)
    assert result.dnl_min_code == 100
    assert result.step_min == pytest.approx(-0.5 * LSB, rel=1e-9)
    assert result.step_min_code == 100
    assert result.dnl_abs_max == pytest.approx(1.5, abs=1e-9)


def test_double_scale():
    result = analyse(2 * staircase())
    assert result.lsb == pytest.approx(2 * LSB, rel=1e-12)
    assert result.step_min == pytest.approx(2 * LSB, rel=1e-9)


def test_lowest_bit_at_twice_its_weight():
    unit = LSB
    currents = OFFSET + unit * (CODES + (CODES & 1))
    result = analyse(currents)
    assert result.lsb == pytest.approx(256 * unit / 255, rel=1e-12)
    assert result.dnl_min == pytest.approx(-1.0, abs=1e-9)
    assert result.dnl_min_code == 2
    assert result.dnl_abs_max == pytest.approx(1.0, abs=1e-9)
    assert result.dnl[0] == pytest.approx(2 * 255 / 256 - 1, abs=1e-9)
    assert result.step_min == pytest.approx(0.0, abs=1e-18)
    assert result.inl_abs_max == pytest.approx(254 / 256, abs=1e-9)


def test_segment_at_twice_its_weight():
    currents = OFFSET + LSB * (CODES + 32 * (CODES >= 224))
    result = analyse(currents)
    lsb = 287 * LSB / 255
    assert result.lsb == pytest.approx(lsb, rel=1e-12)
    assert result.dnl_abs_max == pytest.approx(33 * LSB / lsb - 1, abs=1e-9)
    assert result.dnl_abs_max_code == 224
    assert result.dnl_min == pytest.approx(LSB / lsb - 1, abs=1e-9)


# INPUT CHECKS

def test_codes_reordered():
    currents = staircase({40: 0.3, 90: -0.3})
    order = np.random.default_rng(1).permutation(256)
    assert np.array_equal(currents_by_code(CODES[order], currents[order], CODES), currents)


def test_sweep_codes_near_integers():
    codes = CODES + np.where(CODES % 2, 1e-9, -1e-9)
    assert np.array_equal(integer_codes(codes), CODES)


@pytest.mark.parametrize("codes, message", [
    (np.delete(CODES, 77), "missing"),
    (np.where(CODES == 77, 78, CODES), "appears 2 times"),
    (np.where(CODES == 77, 77.4, CODES), "not an integer"),
    (np.where(CODES == 255, 256, CODES), "missing"),
])
def test_bad_codes(codes, message):
    currents = np.resize(staircase(), codes.shape)
    with pytest.raises(InputError, match=message):
        currents_by_code(codes, currents, CODES)


def test_extra_code():
    codes = np.append(CODES, 256)
    with pytest.raises(InputError, match="unexpected code 256"):
        currents_by_code(codes, np.append(staircase(), 0.0), CODES)


def test_short_input():
    with pytest.raises(InputError, match="expected 256"):
        analyse(staircase()[:255])


def test_not_finite():
    currents = staircase()
    currents[10] = np.nan
    with pytest.raises(InputError, match="not finite"):
        analyse(currents)


@pytest.mark.parametrize("currents", [staircase()[::-1], np.full(256, 1e-6)])
def test_endpoint_lsb_not_positive(currents):
    with pytest.raises(InputError, match="not positive"):
        analyse(currents)


# READING

def test_read_pairs(tmp_path):
    path = tmp_path / "sweep.txt"
    path.write_text(" 0.000000e+00  1.0e-09  0.0 3.0\n\n 1.000000e+00  2.0e-09  1.0 4.0\n")
    codes, currents = read_columns(path)
    assert np.array_equal(codes, [0.0, 1.0])
    assert np.array_equal(currents, [1e-9, 2e-9])


def test_read_missing_file(tmp_path):
    with pytest.raises(InputError, match="no such file"):
        read_columns(tmp_path / "absent.txt")


@pytest.mark.parametrize("text, message", [
    ("", "no data"),
    ("0 1e-9\n1 2e-9 3\n", "column pairs"),
    ("0 1e-9\n1\n", "column pairs"),
    ("0 1e-9\n1 2e-9x\n", "not a number"),
    ("0 1e-9\n1 inf\n", "not finite"),
    ("code iout\n0 1e-9\n", "not a number"),
])
def test_read_garbled(tmp_path, text, message):
    path = tmp_path / "sweep.txt"
    path.write_text(text)
    with pytest.raises(InputError, match=message):
        read_columns(path)


# CODE WALK

def test_control_matrix_rows():
    rows = linearity.control_matrix([0, 1, 31, 32, 96, 255])
    assert rows[0].tolist() == [0] * 12
    assert rows[1].tolist() == [1, 0, 0, 0, 0] + [0] * 7
    assert rows[2].tolist() == [1] * 5 + [0] * 7
    assert rows[3].tolist() == [0] * 5 + [1] + [0] * 6
    assert rows[4].tolist() == [0] * 5 + [1, 1, 1] + [0] * 4
    assert rows[5].tolist() == [1] * 12


def test_control_sum_reaches_every_code():
    weights = [1, 2, 4, 8, 16] + [32] * 7
    assert linearity.currents_from_controls(weights).tolist() == list(range(256))


@pytest.mark.parametrize("controls", [[1.0] * 11, [1.0] * 11 + [float("nan")]])
def test_control_sum_refuses_bad_controls(controls):
    with pytest.raises(linearity.InputError):
        linearity.currents_from_controls(controls)
