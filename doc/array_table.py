#!/usr/bin/env python3
"""Write the array's table of area and extracted capacitances.

Reads the project's copy of the array's extraction (capacitance only) and the
drawn GDS, and prints a reStructuredText table: for each port of the array but VSS,
the sum of every extracted capacitor on it, its share to VSS and the other
net it couples to most; then the drawn extent and area of the top cell.
"""

import argparse
import sys
from collections import defaultdict
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "layout"))
from extracted_array import logical_lines  # noqa: E402  continuation lines joined as for the benches' copy

SUFFIXES = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}


def farads(word):
    """A SPICE value: a plain number or one with a one-letter scale (f, p, n, u, m)."""
    try:
        return float(word)
    except ValueError:
        pass
    scale = SUFFIXES.get(word[-1:].lower())
    if scale is None:
        raise ValueError(f"capacitance {word!r} is not a number")
    try:
        return float(word[:-1]) * scale
    except ValueError:
        raise ValueError(f"capacitance {word!r} is not a number") from None


def capacitances(text, ground="VSS"):
    """Ports in order but ground, and for each: total, to ground, and couplings by net, in farads."""
    ports = None
    to_net = defaultdict(lambda: defaultdict(float))
    found = 0
    for line in logical_lines(text):
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        if words[0].lower() == ".subckt":
            ports = words[2:]
        elif words[0][0] in "Cc":
            if len(words) < 4:
                raise ValueError(f"capacitor line has no value: {line!r}")
            first, second, value = words[1], words[2], farads(words[3])
            to_net[first][second] += value
            to_net[second][first] += value
            found += 1
    if ports is None:
        raise ValueError("no .subckt line")
    if not found:
        raise ValueError("no capacitor in the netlist")
    table = []
    for port in ports:
        if port == ground:
            continue
        couplings = {net: value for net, value in to_net[port].items() if net != ground}
        largest = max(couplings.items(), key=lambda item: item[1]) if couplings else (None, 0.0)
        table.append((port, sum(to_net[port].values()), to_net[port][ground], largest))
    return table


def extent_um(gds):
    import klayout.db as db

    layout = db.Layout()
    layout.read(str(gds))
    tops = layout.top_cells()
    if len(tops) != 1:
        raise ValueError(f"{gds} has {len(tops)} top cells")
    box = tops[0].dbbox()
    return box.width(), box.height()


def render(table, width, height):
    lines = [".. list-table::", "   :header-rows: 1", "",
             "   * - Net", "     - Total (fF)", "     - To VSS (fF)", "     - Largest coupling (fF)"]
    for port, total, ground, (net, value) in table:
        coupling = f"{value * 1e15:.1f} to {net}" if net else "none"
        lines += [f"   * - {port}", f"     - {total * 1e15:.1f}", f"     - {ground * 1e15:.1f}", f"     - {coupling}"]
    lines += ["", f"Drawn extent {width:.2f} x {height:.2f} um, {width * height / 1e6:.4f} mm2."]
    return "\n".join(lines)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("extracted", type=Path)
    parser.add_argument("gds", type=Path)
    arguments = parser.parse_args()
    try:
        table = capacitances(arguments.extracted.read_text())
        width, height = extent_um(arguments.gds)
    except (OSError, ValueError, RuntimeError) as error:
        sys.exit(f"array_table: {error}")
    print(render(table, width, height))


if __name__ == "__main__":
    main()
