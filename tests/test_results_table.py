"""The README's results table: the worst value chosen against each kind of limit, and bad input refused."""

import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
SPEC = importlib.util.spec_from_file_location("results_table", ROOT / "doc" / "results_table.py")
results_table = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(results_table)

CONFIG = """
[[spec]]
name = "settle"
figure = "b.settle_us"
max = 2.0
unit = "us"

[[spec]]
name = "margin"
figure = "b.pm_deg"
min = 45
unit = "deg"

[[spec]]
name = "trip"
figure = "b.trip_v"
min = 2.2
max = 2.65
unit = "V"
"""


@pytest.mark.parametrize("values", [[1.2, 1.9], [1.9, 1.2]])
def test_worst_against_a_maximum_is_the_largest(values):
    assert results_table.worst({"max": 2.0}, values) == 1.9


@pytest.mark.parametrize("values", [[80.0, 53.0], [53.0, 80.0]])
def test_worst_against_a_minimum_is_the_smallest(values):
    assert results_table.worst({"min": 45}, values) == 53.0


@pytest.mark.parametrize("values", [[2.3, 2.6], [2.6, 2.3]])
def test_worst_between_two_limits_is_the_nearest_to_either(values):
    # 2.6 is 0.05 V from the upper limit, 2.3 is 0.1 V from the lower one.
    assert results_table.worst({"min": 2.2, "max": 2.65}, values) == 2.6


def write(tmp_path, csv_text):
    config = tmp_path / "macro.toml"
    config.write_text(CONFIG)
    values = tmp_path / "values.csv"
    values.write_text(csv_text)
    return config, values


def test_table_places_corners_and_other_places(tmp_path):
    config, values = write(tmp_path, "row,where,value,unit,netlist\n"
                                     "settle,tt,1.5,us,schematic\nsettle,slow,1.7,us,schematic\n"
                                     "settle,slow vdd=3.6,1.8,us,schematic\nsettle,fast,1.4,us,schematic\n"
                                     "margin,tt,60,deg,extracted\n")
    lines = results_table.table(config, values)
    assert lines[0] == "| settle | at most 2.0 us | 1.5 | 1.7 | 1.4 | 1.8 | schematic |"
    assert lines[1] == "| margin | at least 45 deg | 60 |  |  |  | extracted |"
    assert lines[2].endswith("| no figure |")


def test_garbled_values_fail(tmp_path):
    config, values = write(tmp_path, "row,where,value\nsettle,tt,1.5\n")
    with pytest.raises(ValueError):
        results_table.table(config, values)
    config, values = write(tmp_path, "row,where,value,unit,netlist\nsettle,tt,fast,us,schematic\n")
    with pytest.raises(ValueError):
        results_table.table(config, values)


def test_unknown_row_fails(tmp_path):
    config, values = write(tmp_path, "row,where,value,unit,netlist\nunlisted_row,tt,1.0,us,schematic\n")
    with pytest.raises(ValueError):
        results_table.table(config, values)


def test_missing_values_fail(tmp_path):
    config, _ = write(tmp_path, "")
    with pytest.raises(FileNotFoundError):
        results_table.table(config, tmp_path / "absent.csv")
