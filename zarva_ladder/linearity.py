import os
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

CODE_COUNT = 256
FULL_SCALE = CODE_COUNT - 1
CODE_TOLERANCE = 1e-3          # sweep values are written as floats near each integer


class InputError(ValueError):
    pass


@dataclass(frozen=True)
class Linearity:
    lsb: float                 # A, endpoint
    dnl: np.ndarray            # LSB, codes 1..255
    inl: np.ndarray            # LSB, codes 0..255
    step_min: float            # A
    step_min_code: int
    dnl_abs_max: float
    dnl_abs_max_code: int
    dnl_min: float
    dnl_min_code: int
    inl_abs_max: float
    inl_abs_max_code: int


# READING

def read_table(path):
    """Every column pair of a whitespace table, as written by ngspice wrdata, one row a line."""
    path = Path(path)
    if not path.is_file():
        raise InputError(f"{path}: no such file")

    rows = []
    for number, line in enumerate(path.read_text().splitlines(), start=1):
        fields = line.split()
        if not fields:
            continue
        if len(fields) < 2 or len(fields) % 2 or (rows and len(fields) != len(rows[0])):
            raise InputError(f"{path}, line {number}: expected column pairs, got '{line.strip()}'")
        try:
            values = [float(field) for field in fields]
        except ValueError:
            raise InputError(f"{path}, line {number}: not a number in '{line.strip()}'") from None
        if not np.all(np.isfinite(values)):
            raise InputError(f"{path}, line {number}: value not finite in '{line.strip()}'")
        rows.append(values)

    if not rows:
        raise InputError(f"{path}: no data")
    return np.array(rows)


def read_columns(path):
    """First column pair of a whitespace table, as written by ngspice wrdata."""
    table = read_table(path)
    return table[:, 0], table[:, 1]


def integer_codes(values):
    values = np.asarray(values, dtype=float)
    codes = np.rint(values)
    off = np.abs(values - codes) > CODE_TOLERANCE
    if np.any(off):
        raise InputError(f"code {values[off][0]!r} is not an integer")
    return codes.astype(int)


def currents_by_code(codes, currents, expected):
    """Currents in the order of the expected codes, each of which must appear exactly once."""
    codes = integer_codes(codes)
    currents = np.asarray(currents, dtype=float)
    expected = np.asarray(expected, dtype=int)

    if codes.shape != currents.shape:
        raise InputError("codes and currents differ in length")
    if not np.all(np.isfinite(currents)):
        raise InputError("current not finite")

    unique, counts = np.unique(codes, return_counts=True)
    repeated = unique[counts > 1]
    if repeated.size:
        raise InputError(f"code {repeated[0]} appears {counts[counts > 1][0]} times")
    missing = np.setdiff1d(expected, codes)
    if missing.size:
        raise InputError(f"{missing.size} code(s) missing, first {missing[0]}")
    extra = np.setdiff1d(codes, expected)
    if extra.size:
        raise InputError(f"unexpected code {extra[0]}")

    order = {code: index for index, code in enumerate(codes)}
    return currents[[order[code] for code in expected]]


# FIGURES

def endpoint_lsb(zero_current, full_current):
    lsb = (full_current - zero_current) / FULL_SCALE
    if not np.isfinite(lsb) or lsb <= 0:
        raise InputError(f"endpoint LSB is {lsb:.4g} A, not positive")
    return lsb


def code_errors(codes, currents, zero_current, lsb):
    """Deviation of each current from the endpoint line, in LSB."""
    codes = np.asarray(codes, dtype=float)
    return (np.asarray(currents, dtype=float) - (zero_current + codes * lsb)) / lsb


def analyse(currents):
    currents = np.asarray(currents, dtype=float)
    if currents.shape != (CODE_COUNT,):
        raise InputError(f"expected {CODE_COUNT} currents, got {currents.size}")
    if not np.all(np.isfinite(currents)):
        raise InputError("current not finite")

    lsb = endpoint_lsb(currents[0], currents[FULL_SCALE])
    steps = np.diff(currents)
    dnl = steps / lsb - 1
    inl = code_errors(np.arange(CODE_COUNT), currents, currents[0], lsb)

    # DNL index i belongs to code i + 1
    step_index = int(np.argmin(steps))
    dnl_abs_index = int(np.argmax(np.abs(dnl)))
    dnl_min_index = int(np.argmin(dnl))
    inl_abs_code = int(np.argmax(np.abs(inl)))

    return Linearity(
        lsb=lsb,
        dnl=dnl,
        inl=inl,
        step_min=float(steps[step_index]),
        step_min_code=step_index + 1,
        dnl_abs_max=float(abs(dnl[dnl_abs_index])),
        dnl_abs_max_code=dnl_abs_index + 1,
        dnl_min=float(dnl[dnl_min_index]),
        dnl_min_code=dnl_min_index + 1,
        inl_abs_max=float(abs(inl[inl_abs_code])),
        inl_abs_max_code=inl_abs_code,
    )


def format_figure(name, value):
    return f"{name} = {value:.4f}"


# CONTROLS

BINARY_BITS = 5
SEGMENTS = 7
CONTROL_COUNT = BINARY_BITS + SEGMENTS


def control_matrix(codes):
    """One row a code: the five binary controls, then the seven thermometer segments."""
    codes = np.asarray(codes, dtype=int)[:, None]
    binary = (codes >> np.arange(BINARY_BITS)) & 1
    thermometer = (codes >> BINARY_BITS) > np.arange(SEGMENTS)
    return np.hstack([binary, thermometer]).astype(float)


def currents_from_controls(controls, zero_current=0.0):
    """All 256 code currents as the code-0 current plus the currents of the controls that are on."""
    controls = np.asarray(controls, dtype=float)
    if controls.shape != (CONTROL_COUNT,):
        raise InputError(f"expected {CONTROL_COUNT} control currents, got {controls.size}")
    if not np.all(np.isfinite(controls)) or not np.isfinite(zero_current):
        raise InputError("current not finite")
    return zero_current + control_matrix(np.arange(CODE_COUNT)) @ controls


def read_controls(path, extra=0):
    """Control currents B0 to B4 and S0 to S6 as rows 0 to 11, then any extra rows, each exactly once."""
    indices, currents = read_columns(path)
    return currents_by_code(indices, currents, np.arange(CONTROL_COUNT + extra))


# POST SCRIPTS

def print_figures(program, figures):
    """Figures from the run folder $SIGNOFF_DIR, printed as 'name = value'; exit non-zero on bad input."""
    directory = os.environ.get("SIGNOFF_DIR")
    if not directory:
        sys.exit(f"{program}: SIGNOFF_DIR is not set")

    try:
        values = figures(Path(directory))
    except InputError as error:
        sys.exit(f"{program}: {error}")

    for name, value in values.items():
        print(format_figure(name, value))
