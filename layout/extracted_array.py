#!/usr/bin/env python3
"""Turn signoff's extraction of npn_array into the netlist that the benches simulate."""

import argparse
import sys
from pathlib import Path

MODEL = "npn13g2"
SELF_HEATING_OFF = "selft=0"


def logical_lines(text):
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def is_bipolar(words):
    return len(words) > 5 and words[0][0] in "Xx" and words[5].lower() == MODEL


def rewrite(text, ground="VSS"):
    """Every npn13G2 gets selft=0; one with collector, base and emitter all on ground is dropped."""
    kept, dropped, marked = [], 0, 0
    for line in logical_lines(text):
        words = line.split()
        if not is_bipolar(words):
            kept.append(line)
            continue
        if all(node == ground for node in words[1:4]):
            dropped += 1
            continue
        parameters = [word for word in words[6:] if not word.lower().startswith("selft=")]
        kept.append(" ".join(words[:6] + parameters + [SELF_HEATING_OFF]))
        marked += 1
    if not marked:
        raise ValueError(f"no {MODEL} device in the netlist")
    return "\n".join(kept) + "\n", marked, dropped


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("source", type=Path)
    parser.add_argument("output", type=Path)
    parser.add_argument("--ground", default="VSS")
    arguments = parser.parse_args()

    try:
        text, marked, dropped = rewrite(arguments.source.read_text(), arguments.ground)
    except (OSError, ValueError) as error:
        sys.exit(f"extracted_array: {error}")
    header = f"* Written by layout/extracted_array.py from {arguments.source}: selft=0 on {marked} npn13G2, {dropped} dummies dropped.\n"
    arguments.output.parent.mkdir(parents=True, exist_ok=True)
    arguments.output.write_text(header + text)
    print(f"{arguments.output}: {marked} npn13G2 with selft=0, {dropped} dummies dropped")


if __name__ == "__main__":
    main()
