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

RUN = re.compile(r"^(?P<bench>\w+) (?P<corner>\w+): (?P<figures>.*)$")
ROW = re.compile(r"^row (?P<row>\w+), (?P<verdict>met|missed|not measured)")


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

    runs = []
    rows = []
    for line in completed.stdout.splitlines():
        run = RUN.match(line)
        if run and run["bench"] in BENCHES and run["corner"] in CROSSINGS:
            runs.append((run["bench"], run["corner"], run["figures"]))
        elif ROW.match(line):
            rows.append(line)

    # Every run and every row goes into the table, failures too.
    lines = [f"Crossings run on {datetime.date.today().isoformat()} at commit {commit()}, with the extracted array;",
             f"signoff sim exited {completed.returncode}.", "", ".. list-table::", "   :header-rows: 1", "",
             "   * - Bench", "     - Crossing", "     - Figures"]
    for bench, corner, figures in sorted(runs, key=lambda run: (BENCHES.index(run[0]), CROSSINGS.index(run[1]))):
        lines += [f"   * - {bench}", f"     - {corner}", f"     - {figures}"]
    printed = {(bench, corner) for bench, corner, _ in runs}
    missing = [(bench, corner) for bench in BENCHES for corner in CROSSINGS if (bench, corner) not in printed]
    lines += ["", "Runs that printed no figures: " + (", ".join(f"{b} at {c}" for b, c in missing) or "none") + ".",
              "", "Rows, each at its worst crossing:", ""]
    lines += [f"- {row}" for row in rows]
    table = "\n".join(lines) + "\n"
    (arguments.out / "results.rst").write_text(table)
    print(table)
    failed = sum(1 for row in rows if ", met" not in row)
    print(f"{len(runs)} runs, {len(missing)} without figures, {len(rows)} rows, {failed} not met")
    if completed.returncode != 0 or missing or not rows:
        raise SystemExit(f"signoff sim exited {completed.returncode}; see {arguments.out}/signoff.log")


if __name__ == "__main__":
    main()
