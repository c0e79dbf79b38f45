#!/usr/bin/env python3
"""Write the README's results table from the values of signoff runs.

Reads OUT/spec/values.csv of each configuration's last `signoff run` and the
limits of its rows from the configuration and the files it includes, and prints
a Markdown table: one line a row, its limit, and its figure at tt, slow and
fast, with any other place (a crossing kept as a row, mismatch samples) in the
last column, at its worst. A row with no figure anywhere is printed as such.
"""

import argparse
import csv
import sys
import tomllib
from collections import defaultdict
from pathlib import Path

CORNERS = ["tt", "slow", "fast"]


def specs(config):
    """Every [[spec]] of a configuration and its includes, by name."""
    data = tomllib.loads(Path(config).read_text())
    found = {}
    includes = data.get("include", [])
    for include in [includes] if isinstance(includes, str) else includes:
        found.update(specs(include))
    for spec in data.get("spec", []):
        found[spec["name"]] = spec
    return found


def limit_text(spec):
    parts = []
    if "min" in spec:
        parts.append(f"at least {spec['min']}")
    if "max" in spec:
        parts.append(f"at most {spec['max']}")
    return " and ".join(parts) + f" {spec.get('unit', '')}".rstrip()


def worst(spec, values):
    """The value nearest to failing: the largest against a maximum, the smallest against a minimum."""
    if "max" in spec and "min" not in spec:
        return max(values)
    if "min" in spec and "max" not in spec:
        return min(values)
    # Both limits: the value with the smallest margin to either.
    return min(values, key=lambda value: min(value - spec["min"], spec["max"] - value))


def table(config, values_csv):
    rows = specs(config)
    figures = defaultdict(lambda: defaultdict(list))
    netlists = defaultdict(set)
    with open(values_csv, newline="") as handle:
        reader = csv.DictReader(handle)
        if reader.fieldnames is None or not {"row", "where", "value", "netlist"} <= set(reader.fieldnames):
            raise ValueError(f"{values_csv} has no row, where, value and netlist columns")
        for record in reader:
            if record["row"] not in rows:
                raise ValueError(f"{values_csv} names a row {record['row']!r} that {config} does not hold")
            where = record["where"] if record["where"] in CORNERS else "other"
            figures[record["row"]][where].append(float(record["value"]))
            netlists[record["row"]].add(record["netlist"])
    lines = []
    for name, spec in rows.items():
        cells = []
        for where in CORNERS + ["other"]:
            values = figures[name].get(where)
            cells.append(f"{worst(spec, values):.4g}" + (f" ({len(values)})" if len(values) > 1 else "")
                         if values else "")
        netlist = ", ".join(sorted(netlists[name])) or "no figure"
        lines.append(f"| {name} | {limit_text(spec)} | " + " | ".join(cells) + f" | {netlist} |")
    return lines


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("pairs", nargs="+", help="CONFIG=OUT pairs, e.g. signoff/npn_array.toml=build/signoff/npn_array")
    arguments = parser.parse_args()
    print("| Row | Limit | tt | slow | fast | other places, worst (count) | netlist |")
    print("|---|---|---|---|---|---|---|")
    for pair in arguments.pairs:
        config, _, out = pair.partition("=")
        if not out:
            sys.exit(f"expected CONFIG=OUT, got {pair!r}")
        print("\n".join(table(config, Path(out) / "spec" / "values.csv")))


if __name__ == "__main__":
    main()
