import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
NAMES = ["violations", "setup_slack_ns", "hold_slack_ns", "gate_failures"]


def run_figures(route="flow_route_known.json", slack="flow_slack_known.rpt", gates="flow_gates_known.log"):
    command = [sys.executable, str(ROOT / "flow" / "figures.py"),
               "--route", str(CASES / route), "--slack", str(CASES / slack), "--gates", str(CASES / gates)]
    return subprocess.run(command, cwd=ROOT, capture_output=True, text=True, timeout=60)


def figures(completed):
    assert completed.returncode == 0, completed.stderr
    lines = completed.stdout.splitlines()
    assert [line.split(" = ")[0] for line in lines] == NAMES
    return {name: float(value) for name, value in (line.split(" = ") for line in lines)}


# KNOWN REPORTS

def test_known_reports():
    assert figures(run_figures()) == {"violations": 5, "setup_slack_ns": 12.5, "hold_slack_ns": -0.042,
                                      "gate_failures": 7}


def test_worst_corner_in_either_order():
    result = figures(run_figures(slack="flow_slack_fast_first.rpt"))
    assert result["setup_slack_ns"] == 8.75
    assert result["hold_slack_ns"] == -0.05


# MISSING AND GARBLED REPORTS

@pytest.mark.parametrize("report", [
    {"route": "no_such_route.json"},
    {"slack": "no_such_slack.rpt"},
    {"gates": "no_such_gates.log"},
    {"route": "flow_route_garbled.json"},
    {"route": "flow_route_no_antenna.json"},
    {"slack": "flow_slack_garbled.rpt"},
    {"slack": "flow_slack_no_fast_hold.rpt"},
    {"slack": "flow_slack_unconstrained.rpt"},
    {"gates": "flow_gates_cut.log"},
])
def test_bad_report_fails(report):
    completed = run_figures(**report)
    assert completed.returncode != 0
    assert completed.stdout == ""
    assert "flow figures:" in completed.stderr
