#!/usr/bin/env python3
"""Run the unary bench at tt with the npn13G2 self-heating node on and off.

Every npn13G2 of the macro carries selft=0. This script writes a copy of the
leaf cells and of the extracted array with selft=1 into build/selft/, a
configuration that names that copy, and runs the unary bench at tt on both.
It is outside CI; its table is recorded in doc/crossings.rst.
"""

import argparse
import re
import subprocess
from pathlib import Path

CONFIG = Path("signoff/zarva_ladder.toml")
EXTRACTED = "build/layout/npn_array.extracted.spice"


SELFT_OFF = re.compile(r"\bselft=0\b", re.IGNORECASE)


def selft_on(text, required=True):
    """The same netlist with every selft=0 set to 1; a required netlist with none is an error."""
    changed, count = SELFT_OFF.subn("selft=1", text)
    if required and count == 0:
        raise ValueError("no selft=0 in the netlist")
    return changed


def write_copy(out):
    cells = out / "cells"
    cells.mkdir(parents=True, exist_ok=True)
    for cell in Path("cells").glob("*.spice"):
        (cells / cell.name).write_text(selft_on(cell.read_text(), required=False))
    (out / "npn_array.extracted.spice").write_text(selft_on(Path(EXTRACTED).read_text()))
    config = CONFIG.read_text()
    for old, new in [('schematic = "cells/{cell}.spice"', f'schematic = "{cells}/{{cell}}.spice"'),
                     (f'extracted = "{EXTRACTED}"', f'extracted = "{out}/npn_array.extracted.spice"')]:
        if old not in config:
            raise SystemExit(f"{CONFIG} has no line {old}")
        config = config.replace(old, new)
    path = out / "zarva_ladder_selft.toml"
    path.write_text(config)
    return path


def run(config, out):
    command = ["signoff", "sim", str(config), "unary", "--corner", "tt", "--samples", "0", "--out", str(out)]
    completed = subprocess.run(command, capture_output=True, text=True)
    (out.parent / (out.name + ".log")).write_text(completed.stdout + completed.stderr)
    if completed.returncode != 0:
        raise SystemExit(f"signoff sim exited {completed.returncode}; see {out}.log")
    return completed.stdout


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", type=Path, default=Path("build/selft"))
    arguments = parser.parse_args()
    config = write_copy(arguments.out)
    for label, path in [("selft=0", CONFIG), ("selft=1", config)]:
        print(f"== {label}")
        print(run(path, arguments.out / label.replace("=", "")))


if __name__ == "__main__":
    main()
