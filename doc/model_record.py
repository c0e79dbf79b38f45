#!/usr/bin/env python3
"""Write doc/model_record.rst: the model's mismatch figures against a run's transistor samples, and against K."""

import argparse
import csv
import importlib.util
import re
import sys
import textwrap
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
from zarva_ladder import model, model_bench  # noqa: E402
from zarva_ladder.dnl_post import READ_CODES, output_side, read_pairs  # noqa: E402
from zarva_ladder.linearity import InputError, analyse, currents_from_controls  # noqa: E402

MODEL_POINT = "tt vdd=2.7"            # the model_yield row's place
SAMPLE_ROW = "dnl_mismatch"
UNITS_PER_LSB = (6, 8, 10, 12)
SAMPLE_TOLERANCE = 1e-3               # LSB, values.csv against the DNL formed again here


def load(name, path):
    spec = importlib.util.spec_from_file_location(name, path)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def point_folder(run, bench, where):
    """A run folder as signoff names it from the place of the run."""
    return run / "spec" / bench / re.sub(r"[^\w.+-]", "_", where)


# TRANSISTOR SAMPLES

def sample_places(values_csv):
    """Place and lowest DNL of every sample of the dnl_mismatch row."""
    if not values_csv.is_file():
        raise InputError(f"{values_csv}: no such file")
    with open(values_csv, newline="") as handle:
        reader = csv.DictReader(handle)
        if reader.fieldnames is None or not {"row", "where", "value"} <= set(reader.fieldnames):
            raise InputError(f"{values_csv} has no row, where and value columns")
        samples = [(record["where"], float(record["value"])) for record in reader
                   if record["row"] == SAMPLE_ROW and " sample " in record["where"]]
    if not samples:
        raise InputError(f"{values_csv} holds no sample of {SAMPLE_ROW}")
    return samples


def sample_dnl(run):
    """DNL of every sample at every code, formed from its pair files as the dnl bench forms it."""
    places, rows = [], []
    for where, lowest in sample_places(run / "spec" / "values.csv"):
        folder = point_folder(run, "dnl", where)
        outputs = [read_pairs(folder / f"dnl_pairs_{code}.txt")[0] for code in READ_CODES]
        on, off = output_side(outputs)
        result = analyse(currents_from_controls(on - off, float(off.sum())))
        if abs(result.dnl_min - lowest) > SAMPLE_TOLERANCE:
            raise InputError(f"{folder}: lowest DNL {result.dnl_min:.4f} LSB against {lowest:.4f} in values.csv")
        places.append(where)
        rows.append(result.dnl)
    return places, np.array(rows)


def draws_of(places):
    """Samples that share a seed share their draw, whatever the temperature."""
    return len({re.search(r"sample (\d+)", where)[1] for where in places})


# ARRAY AREA

def array_area_mm2(per_unit, layout, drawn):
    """Area of the matrix for per_unit devices a unit: an even inner square, a dummy ring, and the drawn edges."""
    devices = sum(layout.GROUPS.values()) * per_unit
    inner = int(np.ceil(np.sqrt(devices)))
    inner += inner % 2
    sites = inner + 2
    edge_x = drawn[0] - layout.SITES * layout.PITCH_X
    edge_y = drawn[1] - layout.SITES * layout.PITCH_Y
    return devices, sites, (sites * layout.PITCH_X + edge_x) * (sites * layout.PITCH_Y + edge_y) / 1e6


# RECORD

def table(header, rows):
    lines = [".. list-table::", "   :header-rows: 1", ""]
    for row in [header, *rows]:
        lines += [f"   * - {row[0]}"] + [f"     - {cell}" for cell in row[1:]]
    return lines


def paragraph(text):
    return textwrap.fill(" ".join(text.split()), width=88, break_on_hyphens=False, break_long_words=False)


def render(name, samples_run, model_run, gds):
    model_folder = point_folder(model_run, "model", MODEL_POINT)
    terms, printed = model_bench.terms_from_folder(model_folder, model_folder / "cells.spice")
    places, dnl = sample_dnl(samples_run)
    spread = model.population(terms)
    carry_index = [code - 1 for code in model.CARRY_CODES]
    draws = draws_of(places)

    # One column of samples for each place, since a seed draws the same part at every place
    groups = {}
    for index, where in enumerate(places):
        groups.setdefault(where.split(" sample ")[0], []).append(index)
    columns = [f"{place} ({len(members)})" for place, members in groups.items()]
    lowest = {place: dnl[members].min(axis=1) for place, members in groups.items()}

    if not gds.is_file():
        raise InputError(f"{gds}: no such file")
    layout = load("npn_array_layout", ROOT / "layout" / "npn_array.py")
    drawn = load("array_table", ROOT / "doc" / "array_table.py").extent_um(gds)
    against_units = []
    for per_unit in UNITS_PER_LSB:
        result = model.population(terms.with_units(per_unit))
        devices, sites, area = array_area_mm2(per_unit, layout, drawn)
        against_units.append([per_unit, f"{result.yield_pct:.2f}", f"{result.dnl_fail_pct:.2f}",
                              f"{np.mean(result.carry_sigma):.3f}", devices, f"{sites} x {sites}", f"{area:.4f}"])

    lines = [
        "Model record",
        "============",
        "",
        paragraph("""The static model (``zarva_ladder/model.py``) is held here to the transistors where
                  mismatch makes them differ, which the model's row at tt cannot show. This record is
                  written by ``doc/model_record.py`` (``make model-record``) outside CI."""),
        "",
        paragraph(f"""The figures come from {name}. The model's terms are those of its bench at tt, 2.7 V: sigma
                  of one npn13G2 {100 * terms.sigma_device:.2f} %, K = {terms.reference_devices // model.REFERENCE_UNITS},
                  beta {printed['beta_unit']:.1f} at VBE {printed['vbe_unit_v']:.4f} V. It takes {model.DRAWS:,} draws
                  with numpy seed {model.SEED}. The transistor side is the {len(places)} fixed-seed samples of the row
                  ``{SAMPLE_ROW}`` on schematic cells with the extracted array, each formed from its pair files as the
                  dnl bench forms it."""),
        "",
        paragraph(f"""Note that a sample's seed sets its draw at every place, and the kit's area factor does not move
                  with temperature, so the {len(places)} samples hold {draws} independent draws. A sigma from {draws}
                  draws has a standard error of about {100 / np.sqrt(2 * (draws - 1)):.0f} %, and a mean one of
                  {1 / np.sqrt(draws):.2f} sigma."""),
        "",
        "Major carries",
        "-------------",
        "",
        "Sigma of the DNL at each carry from code 32j + 31 to 32j + 32, in LSB.",
        "",
        *table(["Carry to code", "Model", *columns],
               [[code, f"{sigma:.3f}", *(f"{np.std(dnl[members, index], ddof=1):.3f}" for members in groups.values())]
                for code, sigma, index in zip(model.CARRY_CODES, spread.carry_sigma, carry_index)]),
        "",
        "Lowest DNL",
        "----------",
        "",
        "Each part's lowest DNL over its 255 steps, in LSB.",
        "",
        *table(["Statistic", "Model", *columns], [
            [statistic, f"{function(spread.lowest_dnl):.3f}", *(f"{function(values):.3f}" for values in lowest.values())]
            for statistic, function in (("mean", np.mean), ("sigma", lambda values: np.std(values, ddof=1)),
                                        ("lowest", np.min))
        ]),
        "",
        "Units per LSB",
        "-------------",
        "",
        paragraph(f"""The model's yield with every group built from K devices a unit, the other terms unchanged.
                  The area is the matrix of sites that K needs (an even inner square and a dummy ring at the
                  drawn pitch) with the drawn array's edges for its straps, so only K = {layout.UNITS_PER_LSB} is
                  drawn ({drawn[0]:.2f} x {drawn[1]:.2f} um)."""),
        "",
        *table(["K", "Monotonic yield (%)", "Any DNL below -0.9 LSB (%)", "Carry sigma (LSB)", "Devices", "Sites",
                "Area (mm2)"], against_units),
        "",
    ]
    return "\n".join(lines)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("run", type=Path, help="output folder of the run, e.g. build/signoff/zarva_ladder")
    parser.add_argument("--name", required=True, help="which run, as the record names it")
    parser.add_argument("--model-run", type=Path, help="the model bench's run folder, if not the same run")
    parser.add_argument("--gds", type=Path, default=ROOT / "build" / "layout" / "npn_array.gds")
    parser.add_argument("--out", type=Path, default=ROOT / "doc" / "model_record.rst")
    arguments = parser.parse_args()
    if not arguments.name.strip():
        sys.exit("model_record: name the run that the record comes from")
    try:
        text = render(arguments.name.strip(), arguments.run, arguments.model_run or arguments.run, arguments.gds)
    except (InputError, OSError, ValueError) as error:
        sys.exit(f"model_record: {error}")
    arguments.out.write_text(text)


if __name__ == "__main__":
    main()
