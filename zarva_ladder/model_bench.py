import os
import re
import resource
import subprocess
import sys
from pathlib import Path

import numpy as np

from zarva_ladder import model
from zarva_ladder.dnl_post import READ_CODES, output_side, read_pairs
from zarva_ladder.linearity import (CONTROL_COUNT, InputError, analyse, control_matrix, currents_by_code,
                                    currents_from_controls, format_figure, read_columns, read_table)

ROOT = Path(__file__).resolve().parents[1]
BENCHES = ROOT / "benches" / "model"
CORE_CODES = (0, 31, 224, 255)
DIRECT_CODES = (0, 255)
MINUTES = 30
LOWEST_DNL_FILE = "model_lowest_dnl.txt"    # draw, lowest DNL in LSB

KIT_SECTION = re.compile(r"(?im)^(\.lib\s+\S*corner(?:MOSlv|MOShv|RES|CAP|HBT)\.lib\s+)(\w+)[ \t]*$")
SEED_OPTION = re.compile(r"(?i)\bseed\s*=\s*\d+\s*")
FAILED = re.compile(r"(?im)^\s*(error|fatal)\b|simulation\(s\) aborted|timestep too small|no such vector|"
                    r"unable to open|too (few|many) parameters for subcircuit|undefined parameter|transient op")

UNIT_NAMES = ("reference_ua", "node_a_in_ua", "reference_group_ua", "residual_base_na", "helper_base_na",
              "cancel_na", "array_base_na", "beta_helper", "beta_unit", "vbe_unit_v")
GROUP_LINE = re.compile(r"(?i)^x\S*\s+(c_\w+)\s+base\s+vss\s+vss\s+npn13g2\b(.*)$")


# DECKS

def mismatch_header(text):
    """The corner's header with the kit's _mismatch sections in place of the plain ones and no seed."""
    sections = KIT_SECTION.findall(text)
    if not any("hbt" in section.lower() for _, section in sections):
        raise InputError("the header loads no HBT section of the kit")
    def mismatched(match):
        return match[1] + match[2] + ("" if match[2].endswith("_mismatch") else "_mismatch")

    text = KIT_SECTION.sub(mismatched, text)
    return SEED_OPTION.sub("", text)


def compose(deck, header, netlist, parameters=None):
    """A run deck: the bench's title, the header and the cells, then its own lines and parameters."""
    title, *body = deck.read_text().splitlines()
    lines = [title, f'.include "{header}"', f'.include "{netlist}"']
    for line in body:
        match = re.match(r"(?i)^\s*\.include\s+(\S+)", line)
        if match and not Path(match[1]).is_absolute():
            line = f'.include "{(deck.parent / match[1]).resolve()}"'
        if line.strip().lower() != ".end":
            lines.append(line)
    lines += [f".param {name} = {value!r}" for name, value in (parameters or {}).items()]
    return "\n".join(lines + [".end"]) + "\n"


def simulate(name, directory, header, netlist, parameters=None):
    """Run benches/model/NAME.sp in directory; its log, or InputError if ngspice failed."""
    deck = directory / f"model_{name}.sp"
    deck.write_text(compose(BENCHES / f"{name}.sp", header, netlist, parameters))
    log = directory / f"model_{name}.log"
    try:
        completed = subprocess.run(["ngspice", "-b", deck.name], cwd=directory, capture_output=True, text=True,
                                   timeout=60 * MINUTES)
    except subprocess.TimeoutExpired:
        raise InputError(f"{name} bench: ngspice ran past {MINUTES} minutes") from None
    text = completed.stdout + completed.stderr
    log.write_text(text)
    failure = FAILED.search(text)
    if completed.returncode or failure:
        cause = failure[0].strip() if failure else f"exit {completed.returncode}"
        raise InputError(f"{name} bench: ngspice failed ({cause}), see {log}")
    return text


def run_benches(directory, header, netlist):
    mismatch = directory / "model_mismatch_header.spice"
    mismatch.write_text(mismatch_header(read_text(header)))

    unit = read_printed(simulate("unit", directory, header, netlist), UNIT_NAMES)
    simulate("output", directory, header, netlist)
    simulate("steering", directory, header, netlist, {"unit": unit["reference_group_ua"] * 1e-6 / model.REFERENCE_UNITS})
    simulate("mismatch", directory, mismatch, netlist, {"vbe": unit["vbe_unit_v"]})
    simulate("core", directory, header, netlist)


# READING

def read_text(path):
    path = Path(path)
    if not path.is_file():
        raise InputError(f"{path}: no such file")
    return path.read_text(errors="replace")


def read_printed(text, names):
    """Values that ngspice printed as 'name = number', each exactly once."""
    values = {}
    for name in names:
        found = re.findall(rf"(?im)^{re.escape(name)}\s*=\s*(\S+)\s*$", text)
        if len(found) != 1:
            raise InputError(f"{name}: printed {len(found)} times, expected once")
        try:
            values[name] = float(found[0])
        except ValueError:
            raise InputError(f"{name}: '{found[0]}' is not a number") from None
        if not np.isfinite(values[name]):
            raise InputError(f"{name}: value not finite")
    return values


def read_output_groups(path):
    """Line voltages of the sweep, the twelve groups' currents at each, and the reference group's."""
    table = read_table(path)
    if table.shape[1] != 2 * (CONTROL_COUNT + 1):
        raise InputError(f"{path}: expected {CONTROL_COUNT + 1} column pairs")
    scales = table[:, 0::2]
    if np.any(scales != scales[:, :1]):
        raise InputError(f"{path}: the sweep columns differ")
    currents = table[:, 1::2]
    return scales[:, 0], currents[:, :CONTROL_COUNT], currents[:, CONTROL_COUNT]


def read_steering(path):
    """Output, dump and line columns of the steering bench, rows 0 to 12 each exactly once."""
    table = read_table(path)
    if table.shape[1] != 6:
        raise InputError(f"{path}: expected index, output, index, dump, index, line on each line")
    if np.any(table[:, 0] != table[:, 2]) or np.any(table[:, 0] != table[:, 4]):
        raise InputError(f"{path}: the columns of indices differ")
    rows = np.arange(CONTROL_COUNT + 1)
    return [currents_by_code(table[:, 0], table[:, column], rows) for column in (1, 3, 5)]


def read_mismatch(path):
    indices, currents = read_columns(path)
    return currents_by_code(indices, currents, np.arange(indices.size))


def array_devices(netlist):
    """Separately written npn13G2 on each collector line of npn_array: B0..B4, S0..S6, then REF."""
    body = re.search(r"(?ims)^\.subckt\s+npn_array\b(.*?)^\.ends\b", netlist)
    if not body:
        raise InputError("the netlist holds no npn_array")
    counts = {}
    for line in body[1].splitlines():
        match = GROUP_LINE.match(line.strip())
        if not match:
            continue
        if re.search(r"(?i)\b(m|nx)\s*=\s*(?!1\b)", match[2]):
            raise InputError(f"'{line.strip()}': an npn13G2 with m or Nx other than 1 is not one draw a device")
        counts[match[1].upper()] = counts.get(match[1].upper(), 0) + 1
    names = [f"C_{name}" for name in model.GROUPS] + ["C_REF"]
    if missing := [name for name in names if name not in counts]:
        raise InputError(f"npn_array has no npn13G2 on {', '.join(missing)}")
    return np.array([counts[name] for name in names[:-1]]), counts["C_REF"]


# FIGURES

def transistor_side(directory):
    """Code currents formed from the core's read codes, and the pairs' outputs at every core code."""
    outputs = {code: read_pairs(directory / f"core_pairs_{code}.txt")[0] for code in CORE_CODES}
    on, off = output_side([outputs[code] for code in READ_CODES])
    return currents_from_controls(on - off, float(off.sum())), outputs


def terms_from_folder(directory, netlist):
    """The model's terms from the block benches' files in directory, and the printed terms."""
    unit = read_printed(read_text(directory / "model_unit.log"), UNIT_NAMES)
    voltages, group_sweep, reference_sweep = read_output_groups(directory / "output_groups.txt")
    steering = {code: read_steering(directory / f"steering_{code}.txt") for code in READ_CODES}
    sigma = model.device_sigma(read_mismatch(directory / "mismatch_currents.txt"))
    devices, reference_devices = array_devices(read_text(netlist))

    # Each group is read on IOUT at the read code where it is on, as the dnl bench reads it
    on_first = control_matrix(READ_CODES).astype(bool)[0]
    first, second = (steering[code] for code in READ_CODES)
    to_output = np.where(on_first, first[0][:CONTROL_COUNT], second[0][:CONTROL_COUNT])
    to_dump = np.where(on_first, first[1][:CONTROL_COUNT], second[1][:CONTROL_COUNT])
    off_output = np.where(on_first, second[0][:CONTROL_COUNT], first[0][:CONTROL_COUNT])
    on_voltage = np.where(on_first, first[2][:CONTROL_COUNT], second[2][:CONTROL_COUNT])
    if np.any(to_output <= 0):
        raise InputError("a group's current into IOUT is not positive where it is on")

    input_current = unit["node_a_in_ua"] * 1e-6
    terms = model.Terms(
        reference=unit["reference_ua"] * 1e-6,
        mirror_error=unit["node_a_in_ua"] / unit["reference_ua"] - 1,
        residual_fraction=unit["residual_base_na"] * 1e-9 / input_current,
        sigma_device=sigma,
        devices=devices,
        reference_devices=reference_devices,
        systematic=model.systematic_terms(voltages, group_sweep, reference_sweep, on_voltage,
                                          to_output / (to_output + to_dump)),
        off_current=off_output,
    )

    conductance = model.output_conductance(voltages, group_sweep, on_voltage)
    printed = {
        "beta_unit": unit["beta_unit"],
        "vbe_unit_v": unit["vbe_unit_v"],
        "beta_helper": unit["beta_helper"],
        "residual_base_na": unit["residual_base_na"],
        "helper_base_na": unit["helper_base_na"],
        "cancel_na": unit["cancel_na"],
        "array_base_na": unit["array_base_na"],
        "mirror_ratio_error_ppm": 1e6 * terms.mirror_error,
        "sigma_device_pct": 100 * sigma,
        "units_per_lsb": reference_devices / model.REFERENCE_UNITS,
        **{f"gout_{name.lower()}_ps": 1e12 * value for name, value in zip(model.GROUPS, conductance)},
        **{f"dump_offset_{code}_mv": 1e3 * (steering[code][1][CONTROL_COUNT] - steering[code][0][CONTROL_COUNT])
           for code in READ_CODES},
    }
    return terms, printed


def write_lowest_dnl(path, lowest):
    rows = np.column_stack([np.arange(lowest.size), lowest])
    np.savetxt(path, rows, fmt=["%d", "%.6f"])


def figures(directory, netlist):
    terms, printed = terms_from_folder(directory, netlist)
    formed, outputs = transistor_side(directory)
    transistors = analyse(formed)
    modelled, groups = model.nominal(terms)
    spread = model.population(terms)
    write_lowest_dnl(directory / LOWEST_DNL_FILE, spread.lowest_dnl)

    values = {
        "inl_error_max_lsb": float(np.max(np.abs(modelled.inl - transistors.inl))),
        "inl_model_max_lsb": modelled.inl_abs_max,
        "inl_transistor_max_lsb": transistors.inl_abs_max,
        **{f"superposition_error_{code}_lsb": (outputs[code][:CONTROL_COUNT].sum() - formed[code]) / transistors.lsb
           for code in DIRECT_CODES},
        "lsb_na": modelled.lsb * 1e9,
        "monotonic_yield_pct": spread.yield_pct,
        "dnl_mismatch_fail_pct": spread.dnl_fail_pct,
        **{f"sigma_dnl_carry_{code}_lsb": sigma for code, sigma in zip(model.CARRY_CODES, spread.carry_sigma)},
        "lowest_dnl_mean_lsb": float(np.mean(spread.lowest_dnl)),
        "lowest_dnl_sigma_lsb": float(np.std(spread.lowest_dnl, ddof=1)),
        "unary_error_nominal_max_pct": 100 * float(np.max(np.abs(model.unary_errors(terms, groups)))),
        "unary_sigma_pct": spread.unary_sigma_pct,
        "unary_within_1pct_pct": spread.unary_within_pct,
    }
    return values | printed


def main():
    try:
        directory = Path(os.environ["SIGNOFF_DIR"])
        header = Path(os.environ["SIGNOFF_HEADER"])
        netlist = Path(os.environ["SIGNOFF_NETLIST"])
    except KeyError as missing:
        sys.exit(f"model_bench: {missing.args[0]} is not set")

    try:
        run_benches(directory, header, netlist)
        values = figures(directory, netlist)
    except InputError as error:
        sys.exit(f"model_bench: {error}")

    # The bench's own CPU, ngspice and the model's draws together
    usages = [resource.getrusage(who) for who in (resource.RUSAGE_SELF, resource.RUSAGE_CHILDREN)]
    values["cpu_s"] = sum(usage.ru_utime + usage.ru_stime for usage in usages)
    for name, value in values.items():
        print(format_figure(name, value))


if __name__ == "__main__":
    main()
