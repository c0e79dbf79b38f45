#!/usr/bin/env python3
"""Run each block's shortest bench at the corner crossings and tabulate the rows."""

import argparse
import datetime
import subprocess
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

CONFIG = "benches/crossings.toml"
CROSSINGS = ["ss_cold_high", "ff_hot_low", "tt_passives_wcs_hot_low", "sf_cold", "sf_hot", "fs_cold", "fs_hot"]

# (bench, blocks it stands for)
BENCHES = [
    ("vi_loop", "vi_opamp, vi_stage, start_bias"),
    ("mirror_loop", "npn_mirror, npn_array"),
    ("dump_loop", "dump_buffer"),
    ("unary", "cascodes, vcas_bias, base_cancel"),
    ("step", "level_shifter, steer"),
    ("wake", "nodea_precharge, sequencer"),
    ("pd", "en_shifter, power-down clamps"),
    ("vdd_monitor", "vdd_monitor"),
]


def run(bench, crossing, out):
    folder = out / f"{crossing}_{bench}"
    command = ["signoff", "sim", CONFIG, bench, "--corner", crossing, "-j", "1", "--samples", "0", "--out", str(folder)]
    completed = subprocess.run(command, capture_output=True, text=True)
    lines = completed.stdout.splitlines()
    rows = [line[len("row "):] for line in lines if line.startswith("row ")]
    if completed.returncode != 0 or not rows:
        rows = rows or [f"bench gave no row (exit {completed.returncode}): "
                        + next((line for line in lines if line.startswith(bench)), completed.stderr.strip()[-200:])]
    (folder.parent / f"{crossing}_{bench}.log").write_text(completed.stdout + completed.stderr)
    return bench, crossing, rows


def commit():
    completed = subprocess.run(["git", "rev-parse", "--short", "HEAD"], capture_output=True, text=True)
    dirty = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"], capture_output=True, text=True)
    return completed.stdout.strip() + (" with uncommitted changes" if dirty.stdout.strip() else "")


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--jobs", type=int, default=4)
    parser.add_argument("--out", type=Path, default=Path("build/crossings"))
    parser.add_argument("--bench", action="append", help="only these benches")
    arguments = parser.parse_args()

    arguments.out.mkdir(parents=True, exist_ok=True)
    benches = [entry for entry in BENCHES if not arguments.bench or entry[0] in arguments.bench]
    jobs = [(bench, crossing) for bench, _ in benches for crossing in CROSSINGS]
    with ThreadPoolExecutor(arguments.jobs) as pool:
        results = list(pool.map(lambda job: run(*job, arguments.out), jobs))

    blocks = dict(BENCHES)
    failed = 0
    lines = [f"Crossings run on {datetime.date.today().isoformat()} at commit {commit()}, schematic.", "",
             ".. list-table::", "   :header-rows: 1", "", "   * - Bench (blocks)", "     - Crossing", "     - Rows"]
    for bench, crossing, rows in results:
        failed += sum(1 for row in rows if ", met " not in row)
        lines += [f"   * - {bench} ({blocks[bench]})", f"     - {crossing}", "     - " + rows[0]]
        lines += [f"       {row}" for row in rows[1:]]
    table = "\n".join(lines) + "\n"
    (arguments.out / "results.rst").write_text(table)
    print(table)
    print(f"{len(results)} runs, {failed} rows not met")
    raise SystemExit(1 if failed else 0)


if __name__ == "__main__":
    main()
