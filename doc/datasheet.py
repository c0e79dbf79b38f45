#!/usr/bin/env python3
"""Write the datasheet's tables and curves from the run folder of `make signoff`."""

import argparse
import csv
import importlib.util
import io
import math
import re
import sys
import tomllib
from collections import defaultdict
from dataclasses import dataclass
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402
from matplotlib.patches import Patch, Polygon, Rectangle  # noqa: E402
from matplotlib.ticker import MaxNLocator  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
from zarva_ladder import model  # noqa: E402
from zarva_ladder.dnl_post import READ_CODES, output_side, pairs_file, read_pairs  # noqa: E402
from zarva_ladder.linearity import (CODE_COUNT, InputError, analyse, currents_by_code,  # noqa: E402
                                    currents_from_controls, read_columns, read_table)
from zarva_ladder.model_bench import LOWEST_DNL_FILE  # noqa: E402

GENERATOR = "doc/datasheet.py"
DEFAULT_RUN = Path("build/signoff/zarva_ladder")
DEFAULT_CONFIG = ROOT / "signoff" / "zarva_ladder.toml"
LAYOUT_SCRIPT = ROOT / "layout" / "npn_array.py"
VALUE_COLUMNS = ("row", "where", "value", "unit", "netlist")
LOGS = ("run.log", "post.log", "command.log")
PRINT_TOLERANCE = 1e-5          # a measure's own line repeats its value to seven digits

SCHEMATIC = "schematic"
EXTRACTED = "extracted array"
MODEL = "model"
NETLISTS = {"schematic": SCHEMATIC, "layout": EXTRACTED}
SOURCE_TEXT = {
    SCHEMATIC: "schematic cells with the extracted array",
    EXTRACTED: "extracted array alone",
    MODEL: "model",
}

# BENCH VECTORS
WAKE_RELEASE = 9.0125e-6        # s, PD release in the wake bench
STEP_EDGE = 100e-9              # s, code change in the step bench
REFERENCE_UNITS = 32            # the LSB is the reference current over 32
DRIFT_SUPPLIES = ("2.7", "3.3", "3.6")

# PICTURES
FIGURE_SIZE = (6.4, 4.2)        # inches at 100 dpi, 640 x 420 px
MAP_SIZE = (6.4, 6.4)
DPI = 100
CORNER_COLOURS = {"tt": "tab:blue", "slow": "tab:green", "fast": "tab:red"}
GROUP_PALETTE = ("black", "tab:blue", "tab:orange", "tab:green", "tab:red", "tab:purple", "tab:brown", "tab:pink",
                 "tab:olive", "tab:cyan", "gold", "navy", "lime")     # REF, S0..S6, B0..B4
DUMMY_COLOUR = "0.88"


# TABLE ROWS

@dataclass(frozen=True)
class Characteristic:
    parameter: str
    conditions: str
    figure: str                 # BENCH.NAME as the bench prints it
    unit: str
    source: str = SCHEMATIC     # MODEL for the model bench's figures, else read from the run
    samples: bool = False       # the mismatch samples in place of the corners

    @property
    def bench(self):
        return self.figure.split(".")[0]

    @property
    def name(self):
        return self.figure.split(".", 1)[1]


CHARACTERISTICS = (
    # SUPPLY CURRENT
    Characteristic("Power-down current from VDD", "PD high, load included", "pd.ivdd_na", "nA"),
    Characteristic("Power-down current from VDDL", "PD high", "pd.ivddl_na", "nA"),
    Characteristic("Active current, VDD and VDDL together", "code 255 in RUN, output included",
                   "active.supply_ua", "uA"),

    # TRANSFER
    Characteristic("LSB, endpoint", "whole macro driven through its sequencer", "function.lsb_na", "nA"),
    Characteristic("Output current at full scale", "code 255 in RUN", "active.iout_ua", "uA"),
    Characteristic("DNL, largest magnitude", "every code, formed from each pair's current into IOUT",
                   "dnl.dnl_abs_max_lsb", "LSB"),
    Characteristic("INL, largest magnitude", "every code, endpoint line", "dnl.inl_abs_max_lsb", "LSB"),
    Characteristic("Code error over the code pattern", "largest departure from the endpoint line, whole macro "
                   "driven through its sequencer", "function.code_error_max_lsb", "LSB"),
    Characteristic("Lowest DNL, mismatch", "each fixed-seed mismatch sample", "dnl.dnl_min_lsb", "LSB",
                   samples=True),
    Characteristic("Smallest code step, mismatch", "each fixed-seed mismatch sample", "dnl.step_min_na", "nA",
                   samples=True),
    Characteristic("Unary segment error, systematic", "largest of S0 to S6 against the reference current, "
                   "nominal netlists without mismatch, untrimmed", "unary.unary_error_max_pct", "%"),
    Characteristic("Monotonic yield", f"{model.DRAWS:,} draws", "model.monotonic_yield_pct", "%", MODEL),
    Characteristic("INL, model against transistors", "largest difference over every code, endpoint-fitted",
                   "model.inl_error_max_lsb", "LSB", MODEL),
    Characteristic("Code-128 drift", "2.7 to 3.6 V and -40 to 85 C against 3.3 V and 27 C",
                   "drift.code128_drift_pct", "%"),

    # DYNAMICS
    Characteristic("Wake-up time", "PD release to within 1 LSB of final at code 200, sequencer acting",
                   "wake.settle_us", "us"),
    Characteristic("Code step settling", "127 to 128 on one clock edge, to within 0.5 LSB", "step.settle_ns", "ns"),
    Characteristic("Reference start-up", "EN to within 1 % of the final reference current, from the zero state",
                   "startup.settle_us", "us"),

    # SUPPLY MONITOR AND READY
    Characteristic("VDD at VDD_OK rising", "1 ms VDD ramp, power-good filter included", "vdd_monitor.vdd_up", "V"),
    Characteristic("Comparator trip, rising", "1 ms VDD ramp", "vdd_monitor.vdd_trip_up", "V"),
    Characteristic("Comparator trip, falling", "1 ms VDD ramp", "vdd_monitor.vdd_trip_down", "V"),
    Characteristic("Power-good delay", "comparator's rising trip to VDD_OK", "vdd_monitor.filter_us", "us"),
    Characteristic("Comparator trip, rising, mismatch", "each fixed-seed mismatch sample",
                   "vdd_monitor.vdd_trip_up", "V", samples=True),
    Characteristic("READY level with VREF at 0", "PD released once VDD is valid", "vref_zero.ready_max_v", "V"),
)

# WAKE-UP PHASES
# The third field marks a milestone that the wake bench leaves unprinted when the code
# load comes before it.
WAKE_PHASES = (
    ("en_us", "EN high", False),
    ("iref_1pct_us", "reference current within 1 %", True),
    ("nodea_10mv_us", "node A within 10 mV", True),
    ("base_1mv_us", "base line within 1 mV", True),
    ("load_us", "code loaded", False),
    ("settle_us", "output within 1 LSB", False),
)


# CONFIGURATION AND RUN FOLDER

@dataclass(frozen=True)
class Record:
    row: str
    where: str
    value: float
    unit: str
    netlist: str


def read_config(path, root=ROOT):
    """Corners and rows of a configuration and the files it includes."""
    path = Path(path)
    if not path.is_file():
        raise InputError(f"{path}: no such file")
    try:
        data = tomllib.loads(path.read_text())
    except tomllib.TOMLDecodeError as error:
        raise InputError(f"{path}: {error}") from None

    corners, specs = [], {}
    includes = data.get("include", [])
    for include in [includes] if isinstance(includes, str) else includes:
        more_corners, more_specs = read_config(root / include, root)
        corners += more_corners
        specs.update(more_specs)
    corners += data.get("corner", [])
    specs.update({spec["name"]: spec for spec in data.get("spec", [])})
    return corners, specs


def read_values(path):
    """Every record of a run's values.csv, each value a finite number."""
    path = Path(path)
    if not path.is_file():
        raise InputError(f"{path}: no such file")
    with open(path, newline="") as handle:
        reader = csv.DictReader(handle)
        missing = [column for column in VALUE_COLUMNS if column not in (reader.fieldnames or [])]
        if missing:
            raise InputError(f"{path}: no column {', '.join(missing)}")
        records = []
        for number, record in enumerate(reader, start=2):
            text = record["value"]
            try:
                value = float(text)
            except (TypeError, ValueError):
                raise InputError(f"{path}, line {number}: value {text!r} is not a number") from None
            if not math.isfinite(value):
                raise InputError(f"{path}, line {number}: value {text!r} is not finite")
            if not record["row"] or not record["where"]:
                raise InputError(f"{path}, line {number}: no row or place")
            records.append(Record(record["row"], record["where"], value, record["unit"], record["netlist"]))
    if not records:
        raise InputError(f"{path}: no records")
    return records


def worse(spec, first, second):
    """The record further against a row's one-sided limit: the larger under a max, the smaller over a min."""
    if ("max" in spec) == ("min" in spec):
        raise InputError(f"row {spec['name']} at {first.where}: two values, and no one-sided limit to pick the worse")
    if "max" in spec:
        return second if second.value > first.value else first
    return second if second.value < first.value else first


def printed_value(text, name):
    """A figure printed as 'name = number'; lines that repeat it must agree."""
    found = re.findall(rf"(?im)^{re.escape(name)}\s*=\s*(\S+)\s*$", text)
    if not found:
        raise InputError(f"{name}: not printed")
    try:
        values = [float(value) for value in found]
    except ValueError:
        raise InputError(f"{name}: {found} holds a value that is not a number") from None
    if not all(math.isfinite(value) for value in values):
        raise InputError(f"{name}: value not finite")
    if max(values) - min(values) > PRINT_TOLERANCE * max(abs(value) for value in values):
        raise InputError(f"{name}: printed {len(values)} times with different values")
    return values[-1]


def place_folder(run, bench, where):
    """A run's folder as signoff names it from the place of the run."""
    return Path(run) / "spec" / bench / re.sub(r"[^\w.+-]", "_", where)


def is_sample(where):
    return " sample " in where


class Run:
    def __init__(self, folder, config=DEFAULT_CONFIG, root=ROOT):
        self.folder = Path(folder)
        self.corners, self.specs = read_config(config, root)
        if not self.corners:
            raise InputError(f"{config}: no corners")
        self.records = read_values(self.folder / "spec" / "values.csv")

        # A bench may print a row's figure more than once at one place (the dump loop
        # at three codes): the row's worst against its limit stands for the place.
        self.values = {}
        for record in self.records:
            if record.row not in self.specs:
                raise InputError(f"values.csv names a row {record.row!r} that {config} does not hold")
            key = record.row, record.where
            if key in self.values:
                self.values[key] = worse(self.specs[record.row], self.values[key], record)
            else:
                self.values[key] = record

    @property
    def typical(self):
        typical = [corner["name"] for corner in self.corners if corner.get("process") == "tt"]
        if len(typical) != 1:
            raise InputError(f"{len(typical)} corners of typical process, expected one")
        return typical[0]

    @property
    def corner_names(self):
        return [corner["name"] for corner in self.corners]

    def rows_of(self, bench, samples):
        return [name for name, spec in self.specs.items()
                if spec.get("figure", "").split(".")[0] == bench and bool(spec.get("samples")) == samples]

    def places(self, bench, samples=False):
        """Places where the bench ran for its rows, corners first in the configuration's order."""
        rows = self.rows_of(bench, samples)
        found = {record.where for record in self.records if record.row in rows and is_sample(record.where) == samples}
        order = {name: index for index, name in enumerate(self.corner_names)}
        return sorted(found, key=lambda where: (order.get(where, len(order)), where))

    def source(self, bench, samples=False):
        """schematic or extracted array, from the netlist column of the bench's rows."""
        rows = self.rows_of(bench, samples)
        labels = {record.netlist for record in self.records if record.row in rows}
        unknown = labels - set(NETLISTS)
        if unknown:
            raise InputError(f"bench {bench}: netlist {sorted(unknown)[0]!r} is neither schematic nor layout")
        if len(labels) != 1:
            raise InputError(f"bench {bench}: {len(labels)} netlists in values.csv, expected one")
        return NETLISTS[labels.pop()]

    def printed(self, bench, where, names, optional=()):
        """Figures that the bench printed at one place, over its logs; an optional one may be absent (None)."""
        folder = place_folder(self.folder, bench, where)
        logs = [folder / log for log in LOGS if (folder / log).is_file()]
        if not logs:
            raise InputError(f"{folder}: no log of the {bench} bench")
        text = "\n".join(log.read_text(errors="replace") for log in logs)
        absent = [name for name in optional if not re.search(rf"(?im)^{re.escape(name)}\s*=", text)]
        try:
            return {name: None if name in absent else printed_value(text, name) for name in names}
        except InputError as error:
            raise InputError(f"{folder}: {error}") from None

    def figure(self, characteristic):
        """{place: value} of a characteristic, from values.csv where a row judges it, else from the logs."""
        bench, name = characteristic.bench, characteristic.name
        judged = [row for row in self.rows_of(bench, characteristic.samples)
                  if self.specs[row]["figure"] == characteristic.figure]
        values = {}
        for where in self.places(bench, characteristic.samples):
            records = [self.values[row, where] for row in judged if (row, where) in self.values]
            if records:
                if any(record.unit != characteristic.unit for record in records):
                    raise InputError(f"{characteristic.figure} at {where}: unit {records[0].unit!r}, "
                                     f"expected {characteristic.unit!r}")
                values[where] = records[0].value
            else:
                values[where] = self.printed(bench, where, [name])[name]
        return values


# TABLE

def summary(values, typical, samples=False):
    """(min, typ, max) of {place: value}: typ at the typical corner, or the one place; min and max over several."""
    if not values:
        return None, None, None
    figures = list(values.values())
    typ = None if samples else values.get(typical, figures[0] if len(figures) == 1 else None)
    if len(figures) == 1 and not samples:
        return None, typ, None
    return min(figures), typ, max(figures)


def number(value):
    if value is None:
        return ""
    text = f"{value:.4g}"
    return "0" if text == "-0" else text


def setting_text(setting):
    name, _, value = setting.partition("=")
    units = {"vdd": "V", "temp": "C"}
    return f"{value} {units[name]}" if name in units else f"{name} = {value}"


def place_text(where, joined=" at "):
    corner, *settings = where.split(" sample ")[0].split()
    return joined.join([corner, ", ".join(setting_text(setting) for setting in settings)]) if settings else corner


def listed(items):
    items = list(items)
    return items[0] if len(items) == 1 else ", ".join(items[:-1]) + " and " + items[-1]


def places_text(run, places, samples):
    if samples:
        groups = defaultdict(int)
        for where in places:
            groups[place_text(where, ", ")] += 1
        return "; ".join(f"{count} samples at {place}" for place, count in groups.items())
    return listed(place_text(where) for where in places)


def characteristic_row(run, characteristic):
    """Table cells of one characteristic; a figure that the run does not hold is left empty."""
    values = run.figure(characteristic)
    if characteristic.source == MODEL:
        source = MODEL
    elif values:
        source = run.source(characteristic.bench, characteristic.samples)
    else:
        source = characteristic.source
    if values:
        conditions = f"{characteristic.conditions}, {places_text(run, list(values), characteristic.samples)}"
    else:
        conditions = f"{characteristic.conditions}, no figure in this run"
    low, typ, high = summary(values, run.typical, characteristic.samples)
    return [characteristic.parameter, conditions, number(low), number(typ), number(high), characteristic.unit,
            source]


def list_table(header, rows, widths=None):
    lines = [".. list-table::", "   :header-rows: 1"]
    if widths:
        lines.append(f"   :widths: {' '.join(str(width) for width in widths)}")
    lines.append("")
    for row in [header, *rows]:
        lines += [f"   * - {row[0]}"] + [f"     - {cell}" if cell else "     -" for cell in row[1:]]
    return lines


def generated_note(what):
    return [f".. Generated by {GENERATOR} from {what}. Written again by make datasheet; not edited by hand.", ""]


def corner_rows(run):
    rows = []
    for corner in run.corners:
        parameters = corner.get("params", {})
        passives = ", ".join(f"{key} {corner[key]}" for key in ("res", "cap", "hbt") if key in corner) or "typical"
        rows.append([corner["name"], corner.get("process", ""), number(corner.get("vdd")),
                     number(parameters.get("vddl")), number(corner.get("temp")), passives])
    return rows


def characteristics_table(run, name):
    lines = generated_note(f"spec/values.csv and the bench logs of the {name}")
    lines += [f"Every figure below comes from the {name}.", ""]
    lines += list_table(["Corner", "Process", "VDD (V)", "VDDL (V)", "Temperature (C)", "Resistors, capacitors, "
                         "bipolars"], corner_rows(run))
    lines += [""]
    rows = [characteristic_row(run, characteristic) for characteristic in CHARACTERISTICS]
    lines += list_table(["Parameter", "Conditions", "Min", "Typ", "Max", "Unit", "Source"], rows,
                        [22, 38, 8, 8, 8, 6, 10])
    return "\n".join(lines) + "\n"


def wake_table(run, name):
    places = run.places("wake")
    if not places:
        raise InputError("values.csv holds no run of the wake bench")
    names = [figure for figure, _, _ in WAKE_PHASES]
    optional = [figure for figure, _, later in WAKE_PHASES if later]
    phases = {where: run.printed("wake", where, names, optional) for where in places}
    lines = generated_note(f"the wake bench's logs of the {name}")
    lines += [f"Times from PD release in us, {SOURCE_TEXT[run.source('wake')]}, from the {name}. An empty cell is a "
              "milestone that the code load came before.", ""]
    header = ["Phase"] + [place_text(where) for where in places]
    rows = [[label] + [number(phases[where][figure]) for where in places] for figure, label, _ in WAKE_PHASES]
    lines += list_table(header, rows)
    return "\n".join(lines) + "\n"


# CURVES

def code_currents(folder):
    """The 256 code currents that reach IOUT, from the dnl bench's pair files at one place."""
    outputs = [read_pairs(Path(folder) / pairs_file(code))[0] for code in READ_CODES]
    on, off = output_side(outputs)
    return currents_from_controls(on - off, float(off.sum()))


def read_curve(path, columns):
    """Time or sweep and the values of a wrdata file of `columns` pairs sharing one scale."""
    table = read_table(path)
    if table.shape[1] != 2 * columns:
        raise InputError(f"{path}: expected {columns} column pair(s), got {table.shape[1] // 2}")
    scale = table[:, 0]
    if np.any(table[:, 0::2] != scale[:, None]):
        raise InputError(f"{path}: the scale columns differ")
    if table.shape[0] < 2 or np.any(np.diff(scale) <= 0):
        raise InputError(f"{path}: the scale does not rise through the file")
    return scale, table[:, 1::2]


def settling(path, start):
    """Time from start and output error in LSB of the final value, LSB the final reference current over 32."""
    time, values = read_curve(path, 2)
    output, reference = values.T
    if not time[0] <= start <= time[-1]:
        raise InputError(f"{path}: {start:g} s lies outside the run, {time[0]:g} to {time[-1]:g} s")
    lsb = reference[-1] / REFERENCE_UNITS
    if not lsb > 0:
        raise InputError(f"{path}: final reference current {reference[-1]:g} A is not positive")
    return time - start, (output - output[-1]) / lsb


def drift_curves(folder):
    curves = {}
    for supply in DRIFT_SUPPLIES:
        temperature, current = read_curve(Path(folder) / f"drift_curve_{supply}.txt", 1)
        curves[supply] = temperature, current[:, 0]
    return curves


def model_lowest_dnl(folder):
    indices, lowest = read_columns(Path(folder) / LOWEST_DNL_FILE)
    try:
        return currents_by_code(indices, lowest, np.arange(model.DRAWS))
    except InputError as error:
        raise InputError(f"{Path(folder) / LOWEST_DNL_FILE}: {error}") from None


def footer(figure, detail, name):
    text = f"{detail}\n{name}, drawn by {GENERATOR}"
    figure.text(0.01, 0.01, text, fontsize=7, color="0.35", ha="left", va="bottom", linespacing=1.4)


def png(figure, description):
    buffer = io.BytesIO()
    figure.savefig(buffer, format="png", dpi=DPI, metadata={"Software": GENERATOR, "Description": description})
    plt.close(figure)
    return buffer.getvalue()


def corner_figure():
    figure, axes = plt.subplots(figsize=FIGURE_SIZE)
    figure.subplots_adjust(left=0.14, right=0.97, top=0.95, bottom=0.21)
    return figure, axes


def linearity_curves(run, name):
    corners = run.corner_names
    results = {}
    for corner in corners:
        currents = code_currents(place_folder(run.folder, "dnl", corner))
        results[corner] = currents, analyse(currents)
    note = f"dnl bench, {SOURCE_TEXT[run.source('dnl')]}"
    codes = np.arange(CODE_COUNT)

    pictures = {}
    for kind, label in (("iout", "IOUT (uA)"), ("dnl", "DNL (LSB)"), ("inl", "INL (LSB)")):
        figure, axes = corner_figure()
        for corner in corners:
            currents, result = results[corner]
            if kind == "iout":
                axes.plot(codes, currents * 1e6, label=corner, color=CORNER_COLOURS.get(corner))
            elif kind == "dnl":
                axes.plot(codes[1:], result.dnl, label=corner, color=CORNER_COLOURS.get(corner), lw=0.9)
            else:
                axes.plot(codes, result.inl, label=corner, color=CORNER_COLOURS.get(corner), lw=0.9)
        axes.set_xlabel("code")
        axes.set_ylabel(label)
        axes.set_xlim(0, CODE_COUNT - 1)
        axes.grid(alpha=0.3)
        axes.legend(fontsize=8)
        footer(figure, note, name)
        pictures[f"datasheet_{kind}.png"] = png(figure, f"{label} against code, {note}, {name}")
    return pictures


def settling_curve(run, name, bench, edge, window, scale, band, xlabel, what, picture, title):
    """|IOUT - final| in LSB against time from an edge at every corner, from the bench's curve files."""
    figure, axes = corner_figure()
    limit = run.specs[bench].get("max")
    for corner in run.corner_names:
        time, error = settling(place_folder(run.folder, bench, corner) / f"{bench}_curve.txt", edge)
        shown = (time >= window[0]) & (time <= window[1])
        axes.semilogy(time[shown] * scale, np.maximum(np.abs(error[shown]), 1e-3), label=corner,
                      color=CORNER_COLOURS.get(corner), lw=0.9)
    axes.axhline(band, color="0.4", ls="--", lw=0.8)
    if limit is not None:
        axes.axvline(limit, color="0.4", ls=":", lw=0.8)
    axes.set_xlabel(xlabel)
    axes.set_ylabel("|IOUT - final| (LSB)")
    axes.set_ylim(1e-3, 1e3)
    axes.grid(alpha=0.3, which="both")
    axes.legend(fontsize=8)
    note = f"{bench} bench, {what}, {SOURCE_TEXT[run.source(bench)]}"
    footer(figure, note, name)
    return {picture: png(figure, f"{title}, {note}, {name}")}


def wake_curve(run, name):
    # The band is 1 LSB and the limit the wake row's, in microseconds.
    return settling_curve(run, name, "wake", WAKE_RELEASE, (-0.2e-6, np.inf), 1e6, 1.0,
                          "time from PD release (us)", "code 200", "datasheet_wake.png", "Wake-up")


def step_curve(run, name):
    # The band is 0.5 LSB and the limit the step row's, in nanoseconds.
    return settling_curve(run, name, "step", STEP_EDGE, (-20e-9, 200e-9), 1e9, 0.5,
                          "time from the code change (ns)", "127 to 128", "datasheet_step.png", "Code step")


def drift_curve(run, name):
    curves = drift_curves(place_folder(run.folder, "drift", run.typical))
    figure, axes = corner_figure()
    for supply, (temperature, current) in curves.items():
        axes.plot(temperature, current * 1e6, marker="o", ms=3, label=f"{supply} V")
    axes.set_xlabel("temperature (C)")
    axes.set_ylabel("IOUT at code 128 (uA)")
    axes.grid(alpha=0.3)
    axes.legend(fontsize=8)
    note = f"drift bench at {run.typical}, {SOURCE_TEXT[run.source('drift')]}"
    footer(figure, note, name)
    return {"datasheet_drift.png": png(figure, f"Code-128 current over temperature, {note}, {name}")}


def mismatch_histograms(run, name):
    lowest = Characteristic("", "", "dnl.dnl_min_lsb", "LSB", samples=True)
    samples = run.figure(lowest)
    if not samples:
        raise InputError("values.csv holds no mismatch sample of the dnl bench")
    places = sorted({where for row, where in run.values if run.specs[row]["figure"] == "model.monotonic_yield_pct"})
    if len(places) != 1:
        raise InputError(f"values.csv holds the model's yield at {len(places)} places, expected one")
    draws = model_lowest_dnl(place_folder(run.folder, "model", places[0]))

    transistors = np.array(list(samples.values()))
    limit = next((spec["min"] for spec in run.specs.values()
                  if spec.get("figure") == "dnl.dnl_min_lsb" and spec.get("samples") and "min" in spec), None)
    low = min(transistors.min(), draws.min(), limit if limit is not None else np.inf)
    high = max(transistors.max(), draws.max())
    bins = np.linspace(low - 0.02, high + 0.02, 41)

    figure, (left, right) = plt.subplots(1, 2, figsize=FIGURE_SIZE, sharex=True)
    figure.subplots_adjust(left=0.1, right=0.97, top=0.92, bottom=0.27, wspace=0.3)
    left.hist(transistors, bins=bins, color="tab:blue")
    left.set_title(f"transistors, {transistors.size} samples", fontsize=9)
    right.hist(draws, bins=bins, color="tab:orange")
    right.set_title(f"model, {draws.size:,} draws, {place_text(places[0])}", fontsize=9)
    for axes in (left, right):
        axes.set_xlabel("lowest DNL (LSB)")
        axes.grid(alpha=0.3)
        if limit is not None:
            axes.axvline(limit, color="0.4", ls=":", lw=0.8)
    left.set_ylabel("parts")
    left.yaxis.set_major_locator(MaxNLocator(integer=True))
    note = (f"transistors: dnl bench, {SOURCE_TEXT[run.source('dnl', samples=True)]}, "
            f"{places_text(run, list(samples), True)}\nmodel: model bench, {place_text(places[0])}")
    footer(figure, note, name)
    return {"datasheet_mismatch.png": png(figure, f"Lowest DNL, {note}, {name}")}


# PLACEMENT MAP

def load_layout():
    spec = importlib.util.spec_from_file_location("npn_array_layout", LAYOUT_SCRIPT)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def group_colours(layout):
    names = list(layout.GROUPS)
    if len(names) > len(GROUP_PALETTE):
        raise InputError(f"{len(names)} groups in the layout script, {len(GROUP_PALETTE)} colours")
    colours = {group: matplotlib.colors.to_rgb(colour) for group, colour in zip(names, GROUP_PALETTE)}
    colours[layout.DUMMY] = matplotlib.colors.to_rgb(DUMMY_COLOUR)
    return colours


def placement_map():
    layout = load_layout()
    grid = layout.placement()
    _, _, nets = layout.build(grid)
    colours = group_colours(layout)
    names = list(layout.GROUPS)
    index = {group: number for number, group in enumerate(names)}
    index[layout.DUMMY] = len(names)
    palette = [colours[group] for group in names] + [colours[layout.DUMMY]]
    sites = layout.SITES
    image = np.array([[index[grid[row, column]] for column in range(sites)] for row in range(sites)])

    figure = plt.figure(figsize=MAP_SIZE)
    matrix = figure.add_axes([0.1, 0.35, 0.58, 0.58])
    strip = figure.add_axes([0.1, 0.1, 0.58, 0.13])
    width, height = sites * layout.PITCH_X, sites * layout.PITCH_Y
    half_x, half_y = layout.PITCH_X / 2, layout.PITCH_Y / 2
    matrix.imshow(image, origin="lower", cmap=matplotlib.colors.ListedColormap(palette),
                  vmin=-0.5, vmax=len(palette) - 0.5, interpolation="nearest",
                  extent=(-half_x, width - half_x, -half_y, height - half_y), aspect="equal")

    # One row at full width, sites and Metal3 collector lines
    row = sites // 2
    for edge, marker in ((-half_x - 5, ">"), (width - half_x + 5, "<")):
        matrix.plot(edge, row * layout.PITCH_Y, marker=marker, color="black", ms=5, clip_on=False)
    bottom = row * layout.PITCH_Y + layout.RING_BOTTOM[0]
    for column in range(sites):
        x, _ = layout.site_origin(row, column)
        strip.add_patch(Rectangle((x - half_x, bottom), layout.PITCH_X, layout.PITCH_Y,
                                  facecolor=colours[grid[row, column]], alpha=0.35, edgecolor="white", lw=0.3))
    band = layout.db.Region(layout.box(-50, bottom, width + 50, bottom + layout.PITCH_Y))
    for net in filter(None, layout.TRACKS):
        group = net.removeprefix("C_")
        for layer in (layout.METAL2, layout.METAL3):
            for polygon in (nets[net][layer] & band).each():
                points = [(point.x / 1000, point.y / 1000) for point in polygon.each_point_hull()]
                strip.add_patch(Polygon(points, closed=True, facecolor=colours[group], lw=0))
    strip.set_ylim(bottom, bottom + layout.PITCH_Y)
    span = (-half_x - 8, width + 20)
    strip.set_xlim(*span)
    matrix.set_xlim(*span)
    matrix.set_ylim(*span)
    strip.set_xlabel("x (um)")
    strip.set_yticks([])
    strip.set_title(f"row {row}: sites, Metal2 jogs and Metal3 collector lines (height stretched)", fontsize=8)
    matrix.set_ylabel("y (um)")
    matrix.set_title(f"{sites} x {sites} sites, {layout.UNITS_PER_LSB} npn13G2 a unit", fontsize=9)

    counts = defaultdict(int)
    for group in grid.values():
        counts[group] += 1
    handles = [Patch(facecolor=colours[group], label=f"{group} ({counts[group]})") for group in names]
    handles.append(Patch(facecolor=colours[layout.DUMMY], label=f"dummy ({counts[layout.DUMMY]})"))
    figure.legend(handles=handles, loc="upper left", bbox_to_anchor=(0.72, 0.93), fontsize=8, frameon=False)
    figure.text(0.01, 0.01, f"placement and wiring from layout/npn_array.py, drawn by {GENERATOR}", fontsize=7,
                color="0.35", ha="left", va="bottom")
    return {"npn_array_layout.png": png(figure, f"Placement of npn_array by group, drawn by {GENERATOR}")}


# CURVE SECTION

# Each curve: what draws it, its title, and each file with its caption
CURVES = {
    "linearity": (linearity_curves, "IOUT, DNL and INL against code", (
        ("datasheet_iout.png", "IOUT against code at tt, slow and fast."),
        ("datasheet_dnl.png", "DNL against code at tt, slow and fast."),
        ("datasheet_inl.png", "Endpoint INL against code at tt, slow and fast."),
    )),
    "wake": (wake_curve, "wake-up at code 200", (
        ("datasheet_wake.png", "Output error against time from PD release at code 200 (the dashed line is 1 LSB, "
                               "the dotted line the specification's limit)."),
    )),
    "step": (step_curve, "the code step from 127 to 128", (
        ("datasheet_step.png", "Output error against time from a code step from 127 to 128 (the dashed line is "
                               "0.5 LSB, the dotted line the specification's limit)."),
    )),
    "drift": (drift_curve, "code-128 current over temperature", (
        ("datasheet_drift.png", f"Code-128 current over temperature at {listed(DRIFT_SUPPLIES)} V, tt."),
    )),
    "mismatch": (mismatch_histograms, "lowest DNL of the mismatch samples and the model's draws", (
        ("datasheet_mismatch.png", "Lowest DNL of each transistor mismatch sample beside that of each of the "
                                   f"model's {model.DRAWS:,} draws (the dotted line is the specification's limit)."),
    )),
}


def curve_source(run, curve):
    if curve == "mismatch":
        return f"{SOURCE_TEXT[run.source('dnl', samples=True)]} and the model"
    return SOURCE_TEXT[run.source("dnl" if curve == "linearity" else curve)]


def curves_section(run, name, drawn):
    lines = generated_note(f"the bench vectors of the {name}")
    for curve, (_, _, captions) in CURVES.items():
        for file, caption in captions:
            if curve in drawn:
                lines += [f".. figure:: {file}", "", f"   {caption} From the {name}, {curve_source(run, curve)}.", ""]
    left_out = [title for curve, (_, title, _) in CURVES.items() if curve not in drawn]
    if left_out:
        lines += [f"Not drawn from the {name}: {listed(left_out)}.", ""]
    return "\n".join(lines)


# WRITING

def outputs(run, name, left_out=()):
    """Every file to write, by name; an error in any of them fails the whole set."""
    files, errors = {}, []
    for label, build in (("table", lambda: {"datasheet_table.rst": characteristics_table(run, name)}),
                         ("wake phases", lambda: {"datasheet_wake.rst": wake_table(run, name)}),
                         ("placement map", placement_map)):
        try:
            files.update(build())
        except InputError as error:
            errors.append(f"{label}: {error}")
    drawn = []
    for curve, (build, _, _) in CURVES.items():
        if curve in left_out:
            continue
        try:
            files.update(build(run, name))
            drawn.append(curve)
        except InputError as error:
            errors.append(f"{curve} curve: {error}")
    if not errors:
        files["datasheet_curves.rst"] = curves_section(run, name, drawn)
    return files, errors


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("run", nargs="?", type=Path, default=DEFAULT_RUN,
                        help=f"run folder of make signoff (default {DEFAULT_RUN})")
    parser.add_argument("--name", required=True,
                        help='the run, without an article, e.g. "clean-clone CI run of 1234abc"')
    parser.add_argument("--config", type=Path, default=DEFAULT_CONFIG)
    parser.add_argument("--out", type=Path, default=ROOT / "doc")
    parser.add_argument("--leave-out", action="append", default=[], choices=sorted(CURVES),
                        help="a curve not to draw; the curve section says so")
    arguments = parser.parse_args()
    if not arguments.name.strip():
        sys.exit("datasheet: name the run with --name")

    try:
        run = Run(arguments.run, arguments.config)
        files, errors = outputs(run, arguments.name.strip(), arguments.leave_out)
    except InputError as error:
        sys.exit(f"datasheet: {error}")
    if errors:
        sys.exit("datasheet: nothing written\n" + "\n".join(f"  {error}" for error in errors))

    arguments.out.mkdir(parents=True, exist_ok=True)
    for file, content in files.items():
        path = arguments.out / file
        if isinstance(content, bytes):
            path.write_bytes(content)
        else:
            path.write_text(content)
        print(f"wrote {path}")


if __name__ == "__main__":
    main()
