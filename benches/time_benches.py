#!/usr/bin/env python3
"""CPU time of each bench's run at one corner, from a finished signoff run.

Each run folder that signoff left under OUT/spec/BENCH/CORNER is run again as
signoff ran it (its run.log.cmd, with the start-up file from OUT/spice), one
ngspice process a worker, and the process's own user and system time is read
with wait4. The run's files are written again in place. A run that exits
non-zero is listed as failed with its time.
"""

import argparse
import os
import subprocess
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path


def cpu_seconds(folder, spice):
    """Run one folder's command and return (exit status, CPU seconds)."""
    command = (folder / "run.log.cmd").read_text().strip()
    environment = dict(os.environ, SPICE_USERINIT_DIR=str(spice), PDK="ihp-sg13g2")
    with open(folder / "timing.log", "w") as log:
        process = subprocess.Popen(["bash", "-c", command], stdout=log, stderr=subprocess.STDOUT, env=environment)
        _, status, usage = os.wait4(process.pid, 0)
    return os.waitstatus_to_exitcode(status), usage.ru_utime + usage.ru_stime


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("out", type=Path, nargs="?", default=Path("build/signoff/zarva_ladder"))
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--jobs", type=int, default=os.cpu_count())
    arguments = parser.parse_args()

    # Absolute, because each run changes into its own folder first.
    spice = arguments.out.resolve() / "spice"
    folders = sorted(path.parent for path in (arguments.out / "spec").glob(f"*/{arguments.corner}/run.log.cmd"))
    if not folders or not (spice / ".spiceinit").is_file():
        raise SystemExit(f"no run folders at {arguments.corner} or no start-up file under {arguments.out}")
    with ThreadPoolExecutor(arguments.jobs) as pool:
        results = list(pool.map(lambda folder: cpu_seconds(folder, spice), folders))
    failed = 0
    for folder, (code, seconds) in zip(folders, results):
        print(f"{folder.parent.name:14s} {seconds:8.1f} s" + ("" if code == 0 else f"  failed, exit {code}"))
        failed += code != 0
    if failed:
        raise SystemExit(f"{failed} runs failed")


if __name__ == "__main__":
    main()
