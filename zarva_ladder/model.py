import dataclasses
from dataclasses import dataclass

import numpy as np
from scipy.interpolate import PchipInterpolator

from zarva_ladder.linearity import (BINARY_BITS, CODE_COUNT, CONTROL_COUNT, SEGMENTS, InputError, analyse,
                                    currents_from_controls)

GROUPS = tuple(f"B{bit}" for bit in range(BINARY_BITS)) + tuple(f"S{segment}" for segment in range(SEGMENTS))
UNITS = np.array([2 ** bit for bit in range(BINARY_BITS)] + [32] * SEGMENTS, dtype=float)
REFERENCE_UNITS = 32
SEGMENT_COLUMNS = slice(BINARY_BITS, CONTROL_COUNT)
CARRY_CODES = tuple(range(32, CODE_COUNT, 32))  # each major carry, 32j + 31 to 32j + 32
DRAWS = 10_000
SEED = 1
DNL_LIMIT = -0.9        # LSB, the specification's mismatch row
UNARY_LIMIT = 0.01      # of the reference current


@dataclass(frozen=True)
class Terms:
    reference: float            # A, the resistor current
    mirror_error: float         # current into node A over the resistor current, less 1
    residual_fraction: float    # base current left at node A after cancellation, over the current into node A
    sigma_device: float         # sigma of one npn13G2's area factor
    devices: np.ndarray         # separately written npn13G2 in B0..B4, S0..S6
    reference_devices: int      # the same in the reference group
    systematic: np.ndarray      # a_g of each group
    off_current: np.ndarray     # A, into IOUT from each group while it steers to the dump line

    def with_units(self, per_unit):
        """The same terms with every group built from per_unit devices a unit."""
        return dataclasses.replace(self, devices=UNITS * per_unit, reference_devices=REFERENCE_UNITS * per_unit)


@dataclass(frozen=True)
class Population:
    yield_pct: float
    dnl_fail_pct: float
    carry_sigma: np.ndarray     # LSB, sigma of the DNL at each of CARRY_CODES
    lowest_dnl: np.ndarray      # LSB, each draw's lowest DNL
    unary_within_pct: float
    unary_sigma_pct: float


# EQUATIONS

def draw_errors(sigma_device, devices, count, generator):
    """e_g of each draw and group: the mean of the group's device draws d_i ~ N(0, sigma_device^2).

    The mean of n independent N(0, s^2) draws is exactly N(0, s^2 / n), so it is drawn directly.
    """
    devices = np.asarray(devices, dtype=float)
    return generator.standard_normal((count, devices.size)) * sigma_device / np.sqrt(devices)


def unit_current(terms, reference_error):
    """I_u from the reference group's current, I_ref (1 + m) (1 - r), shared by its 32 units."""
    reference_group = terms.reference * (1 + terms.mirror_error) * (1 - terms.residual_fraction)
    return reference_group / (REFERENCE_UNITS * (1 + reference_error))


def group_currents(terms, errors, reference_errors):
    """I_g = n_g I_u (1 + e_g) (1 + a_g), one row a draw."""
    errors = np.atleast_2d(errors)
    unit = unit_current(terms, np.atleast_1d(reference_errors))[:, None]
    return UNITS * unit * (1 + errors) * (1 + terms.systematic)


def code_currents(terms, groups):
    """Every code's current into IOUT: the off groups' leakage plus the steps of the groups that are on."""
    return currents_from_controls(groups - terms.off_current, float(np.sum(terms.off_current)))


def nominal(terms):
    groups = group_currents(terms, np.zeros(CONTROL_COUNT), 0.0)[0]
    return analyse(code_currents(terms, groups)), groups


def unary_errors(terms, groups):
    """Each segment's current against the resistor current, less 1."""
    return np.atleast_2d(groups)[:, SEGMENT_COLUMNS] / terms.reference - 1


def population(terms, draws=DRAWS, seed=SEED):
    generator = np.random.default_rng(seed)
    errors = draw_errors(terms.sigma_device, terms.devices, draws, generator)
    reference_errors = draw_errors(terms.sigma_device, [terms.reference_devices], draws, generator)[:, 0]
    groups = group_currents(terms, errors, reference_errors)

    results = [analyse(code_currents(terms, row)) for row in groups]
    dnl = np.array([result.dnl for result in results])
    lowest = np.array([result.dnl_min for result in results])
    monotonic = np.array([result.step_min > 0 for result in results])
    unary = unary_errors(terms, groups)
    within = np.all(np.abs(unary) <= UNARY_LIMIT, axis=1)

    # DNL index i belongs to code i + 1
    return Population(
        yield_pct=100 * float(np.mean(monotonic)),
        dnl_fail_pct=100 * float(np.mean(lowest < DNL_LIMIT)),
        carry_sigma=np.std(dnl[:, [code - 1 for code in CARRY_CODES]], axis=0, ddof=1),
        lowest_dnl=lowest,
        unary_within_pct=100 * float(np.mean(within)),
        unary_sigma_pct=100 * float(np.std(unary, ddof=1)),
    )


# TERMS FROM THE BLOCK BENCHES

def systematic_terms(line_voltages, group_sweep, reference_sweep, on_voltage, on_share):
    """a_g of each group, against an equal share of the reference group's current.

    group_sweep holds each group's current at each line voltage and reference_sweep the reference
    group's; on_voltage is each group's line voltage while it steers to IOUT, and on_share the part
    of its current that reaches IOUT there.
    """
    line_voltages = np.asarray(line_voltages, dtype=float)
    group_sweep = np.asarray(group_sweep, dtype=float)
    on_voltage = np.asarray(on_voltage, dtype=float)
    if group_sweep.shape != (line_voltages.size, CONTROL_COUNT) or on_voltage.shape != (CONTROL_COUNT,):
        raise InputError(f"expected {CONTROL_COUNT} groups at each of {line_voltages.size} line voltages")
    if np.any(np.diff(line_voltages) <= 0):
        raise InputError("line voltages must rise through the sweep")
    if np.any(on_voltage < line_voltages[0]) or np.any(on_voltage > line_voltages[-1]):
        raise InputError(f"a group's line voltage {on_voltage.min():.3f} to {on_voltage.max():.3f} V lies outside "
                         f"the sweep, {line_voltages[0]:.3f} to {line_voltages[-1]:.3f} V")

    groups = PchipInterpolator(line_voltages, group_sweep, axis=0)
    reference = PchipInterpolator(line_voltages, reference_sweep)
    at_line = np.array([groups(voltage)[index] for index, voltage in enumerate(on_voltage)])
    share = at_line / (UNITS * reference(on_voltage) / REFERENCE_UNITS)
    return share * np.asarray(on_share, dtype=float) - 1


def output_conductance(line_voltages, group_sweep, on_voltage):
    """S, each group's dI/dV at its line voltage while on."""
    groups = PchipInterpolator(np.asarray(line_voltages, dtype=float), np.asarray(group_sweep, dtype=float), axis=0)
    slope = groups.derivative()
    return np.array([slope(voltage)[index] for index, voltage in enumerate(np.asarray(on_voltage, dtype=float))])


def device_sigma(currents, least=200, resolution=1e-9):
    """Relative sigma of the collector currents of separately written devices at one VBE.

    Currents that repeat within resolution come from a shared draw, as copies made with m give,
    and equal currents everywhere from no draw at all; either fails.
    """
    currents = np.asarray(currents, dtype=float)
    if currents.size < least:
        raise InputError(f"{currents.size} devices, at least {least} needed")
    if not np.all(np.isfinite(currents)) or np.any(currents <= 0):
        raise InputError("a device current is not positive")
    mean = float(np.mean(currents))
    gaps = np.diff(np.sort(currents)) / mean
    repeated = int(np.sum(gaps < resolution))
    if repeated:
        raise InputError(f"{repeated} of {currents.size} device currents repeat another: "
                         "the spread is not one draw for each separately written device")
    return float(np.std(currents, ddof=1)) / mean
