import argparse
import json
import math
import re
import sys

CORNERS = ("slow", "fast")
CHECKS = ("setup", "hold")
ROUTE_KEYS = ("detailedroute__route__drc_errors", "detailedroute__antenna__violating__nets")

# OpenSTA gives about 1e30 where no path is constrained.
UNCONSTRAINED = 1e29


class FigureError(Exception):
    pass


def read_text(path):
    try:
        with open(path) as file:
            return file.read()
    except OSError as error:
        raise FigureError(f"cannot read {path}: {error.strerror}")


def route_violations(path):
    try:
        metrics = json.loads(read_text(path))
    except json.JSONDecodeError as error:
        raise FigureError(f"{path}: not JSON ({error.msg})")
    if not isinstance(metrics, dict):
        raise FigureError(f"{path}: no metrics object")

    total = 0
    for key in ROUTE_KEYS:
        value = metrics.get(key)
        if isinstance(value, bool) or not isinstance(value, int) or value < 0:
            raise FigureError(f"{path}: {key} missing or not a count")
        total += value
    return total


def worst_slacks(path):
    slacks = {}
    for number, line in enumerate(read_text(path).splitlines(), 1):
        if not line.strip():
            continue
        fields = line.split()
        if len(fields) != 3 or fields[0] not in CORNERS or fields[1] not in CHECKS:
            raise FigureError(f"{path}:{number}: unreadable line '{line}'")
        key = (fields[0], fields[1])
        if key in slacks:
            raise FigureError(f"{path}:{number}: {fields[0]} {fields[1]} given twice")
        try:
            value = float(fields[2])
        except ValueError:
            raise FigureError(f"{path}:{number}: unreadable slack '{fields[2]}'")
        if not math.isfinite(value) or abs(value) >= UNCONSTRAINED:
            raise FigureError(f"{path}:{number}: no constrained path for {fields[0]} {fields[1]}")
        slacks[key] = value

    worst = {}
    for check in CHECKS:
        missing = [corner for corner in CORNERS if (corner, check) not in slacks]
        if missing:
            raise FigureError(f"{path}: no {check} slack at {', '.join(missing)}")
        worst[check] = min(slacks[(corner, check)] for corner in CORNERS)
    return worst


def gate_failures(path):
    counts = re.findall(r"^failures = (\d+)$", read_text(path), re.MULTILINE)
    if len(counts) != 1:
        raise FigureError(f"{path}: the testbench did not print its failure count once")
    return int(counts[0])


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--route", required=True, help="metrics JSON of the detailed route")
    parser.add_argument("--slack", required=True, help="worst slack of each corner")
    parser.add_argument("--gates", required=True, help="log of the routed netlist's testbench run")
    arguments = parser.parse_args()

    try:
        violations = route_violations(arguments.route)
        worst = worst_slacks(arguments.slack)
        failures = gate_failures(arguments.gates)
    except FigureError as error:
        print(f"flow figures: {error}", file=sys.stderr)
        return 1

    print(f"violations = {violations}")
    print(f"setup_slack_ns = {worst['setup']:.4f}")
    print(f"hold_slack_ns = {worst['hold']:.4f}")
    print(f"gate_failures = {failures}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
