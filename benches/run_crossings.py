#!/usr/bin/env python3
"""Run each block's shortest bench at the corner crossings and tabulate the rows."""

import argparse
import datetime
import re
import subprocess
from pathlib import Path

CONFIG = "benches/crossings.toml"
CROSSINGS = ["ss_cold_high", "ff_hot_low", "tt_passives_wcs_hot_low", "sf_cold", "sf_hot", "fs_cold", "fs_hot"]

# Each block's shortest bench: the V-to-I loop, the mirror loop with the array, the dump
# buffer, the cascodes with the base-current cancellation, the level shifters and steering
# pairs, the precharge with the sequencer, the power-down clamps, the supply monitor.
BENCHES = ["vi_loop", "mirror_loop", "dump_loop", "unary", "step", "wake", "pd", "vdd_monitor"]

ROW = re.compile(r"^row (?P<row>\w+), (?P<verdict>met|missed|not measured)[^:]*: (?P<text>.*)$")
CORNER = re.compile(r" at (?P<corner>\w+)$")


def commit():
    head = subprocess.run(["git", "rev-parse", "--short", "HEAD"], capture_output=True, text=True).stdout.strip()
    dirty = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"], capture_output=True, text=True)
    return head + (" with uncommitted changes" if dirty.stdout.strip() else "")


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--jobs", type=int, default=4)
    parser.add_argument("--out", type=Path, default=Path("build/crossings"))
    arguments = parser.parse_args()

    # One call, so the drawn array is extracted once for every run.
    command = ["signoff", "sim", CONFIG, *BENCHES, "--corner", ",".join(CROSSINGS),
               "-j", str(arguments.jobs), "--samples", "0", "--out", str(arguments.out / "runs")]
    completed = subprocess.run(command, capture_output=True, text=True)
    arguments.out.mkdir(parents=True, exist_ok=True)
    (arguments.out / "signoff.log").write_text(completed.stdout + completed.stderr)

    rows = []
    for line in completed.stdout.splitlines():
        match = ROW.match(line)
        if match:
            corner = CORNER.search(line)
            rows.append((match["row"], corner["corner"] if corner else "?", match["verdict"], match["text"]))
    if completed.returncode != 0 or not rows:
        raise SystemExit(f"signoff sim exited {completed.returncode} with {len(rows)} rows; see {arguments.out}/signoff.log")

    failed = sum(1 for row in rows if row[2] != "met")
    lines = [f"Crossings run on {datetime.date.today().isoformat()} at commit {commit()}, with the extracted array.",
             "", ".. list-table::", "   :header-rows: 1", "", "   * - Row", "     - Crossing", "     - Verdict",
             "     - Figure"]
    for row, corner, verdict, text in sorted(rows, key=lambda row: (row[0], CROSSINGS.index(row[1])
                                                                     if row[1] in CROSSINGS else 99)):
        lines += [f"   * - {row}", f"     - {corner}", f"     - {verdict}", f"     - {text}"]
    table = "\n".join(lines) + "\n"
    (arguments.out / "results.rst").write_text(table)
    print(table)
    print(f"{len(rows)} rows, {failed} not met")
    raise SystemExit(1 if failed else 0)


if __name__ == "__main__":
    main()
