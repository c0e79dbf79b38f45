import importlib.util
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
RUN = CASES / "datasheet_run"
CONFIG = CASES / "datasheet_config.toml"
SPEC = importlib.util.spec_from_file_location("datasheet", ROOT / "doc" / "datasheet.py")
datasheet = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(datasheet)

from zarva_ladder import model, model_bench  # noqa: E402
from zarva_ladder.linearity import InputError  # noqa: E402


def characteristic(figure, unit, **options):
    return datasheet.Characteristic("parameter", "conditions", figure, unit, **options)


def row(figure, unit, run=None, **options):
    cells = datasheet.characteristic_row(run or datasheet.Run(RUN, CONFIG), characteristic(figure, unit, **options))
    return dict(zip(["parameter", "conditions", "min", "typ", "max", "unit", "source"], cells))


def copied_run(tmp_path):
    shutil.copytree(RUN, tmp_path / "run")
    return tmp_path / "run"


# TABLE FROM values.csv AND THE LOGS

def test_judged_figure_over_corners_and_crossing_row():
    cells = row("wake.settle_us", "us")
    assert (cells["min"], cells["typ"], cells["max"]) == ("1.317", "1.339", "1.402")
    assert cells["source"] == "schematic"
    assert cells["conditions"] == "conditions, tt, slow, fast and slow at 3.6 V"


def test_layout_netlist_is_the_extracted_array():
    cells = row("step.settle_ns", "ns")
    assert (cells["min"], cells["typ"], cells["max"], cells["source"]) == ("20.6", "20.6", "21.7", "extracted array")


def test_printed_figure_read_from_each_place():
    cells = row("dnl.inl_abs_max_lsb", "LSB")
    assert (cells["min"], cells["typ"], cells["max"]) == ("0.0101", "0.0101", "0.0203")


def test_samples_give_min_and_max_and_no_typical():
    cells = row("dnl.dnl_min_lsb", "LSB", samples=True)
    assert (cells["min"], cells["typ"], cells["max"]) == ("-0.52", "", "-0.33")
    assert cells["conditions"] == "conditions, 2 samples at tt, -40 C, 2.7 V; 2 samples at tt, 85 C, 2.7 V"


def test_model_figure_at_its_one_place():
    cells = row("model.monotonic_yield_pct", "%", source=datasheet.MODEL)
    assert (cells["min"], cells["typ"], cells["max"], cells["source"]) == ("", "99.97", "", "model")


def test_figure_not_in_the_run_is_left_empty():
    cells = row("drift.code128_drift_pct", "%")
    assert (cells["min"], cells["typ"], cells["max"]) == ("", "", "")
    assert cells["conditions"].endswith("no figure in this run")
    assert cells["source"] == "schematic"


@pytest.mark.parametrize("order", [["tt", "slow", "fast"], ["fast", "slow", "tt"]])
def test_summary_in_either_order(order):
    values = {"tt": 2.0, "slow": 3.5, "fast": -1.0}
    assert datasheet.summary({where: values[where] for where in order}, "tt") == (-1.0, 2.0, 3.5)


def table_rows(text):
    """The rows of the last list-table in text, each a list of cells."""
    rows = []
    for line in text.splitlines():
        if line.startswith("   * - "):
            rows.append([line[len("   * - "):]])
        elif line.startswith("     -"):
            rows[-1].append(line[len("     -"):].strip())
    return rows


def test_wake_phases_with_a_milestone_after_the_load():
    rows = table_rows(datasheet.wake_table(datasheet.Run(RUN, CONFIG), "test run"))
    assert rows[0] == ["Phase", "tt", "slow", "fast", "slow at 3.6 V"]
    assert rows[3] == ["node A within 10 mV", "0.812", "", "0.731", "0.901"]
    assert rows[5] == ["code loaded", "1.248", "1.249", "1.247", "1.249"]


def test_figure_repeated_by_its_measure_is_read_once():
    text = "settle_us           =  1.339210e+00\nsettle_us = 1.3392100000e+00\n"
    assert datasheet.printed_value(text, "settle_us") == 1.33921


@pytest.mark.parametrize("text", ["settle_us = 1.339\nsettle_us = 1.402\n", "settle_us = 1.3x9\n", "settle = 1.339\n"])
def test_figure_printed_badly_fails(text):
    with pytest.raises(InputError, match="settle_us"):
        datasheet.printed_value(text, "settle_us")


@pytest.mark.parametrize("old, new, figure, unit, message", [
    ("1.339,us", "1.339,ns", "wake.settle_us", "us", "unit"),
    ("20.6,ns,layout", "20.6,ns,nokit", "step.settle_ns", "ns", "nokit"),
])
def test_bad_record_of_a_row_fails(tmp_path, old, new, figure, unit, message):
    run = copied_run(tmp_path)
    values = run / "spec" / "values.csv"
    values.write_text(values.read_text().replace(old, new))
    with pytest.raises(InputError, match=message):
        row(figure, unit, run=datasheet.Run(run, CONFIG))


@pytest.mark.parametrize("change, message", [
    (lambda text: text.replace("row,where,value,unit,netlist", "row,where,value,unit"), "no column netlist"),
    (lambda text: text.replace("1.361", "1.3.61"), "not a number"),
    (lambda text: text.replace("1.361", "nan"), "not finite"),
    (lambda text: text + "wake_typo,tt,1.4,us,schematic\n", "does not hold"),
])
def test_bad_values_fail(tmp_path, change, message):
    run = copied_run(tmp_path)
    values = run / "spec" / "values.csv"
    values.write_text(change(values.read_text()))
    with pytest.raises(InputError, match=message):
        datasheet.Run(run, CONFIG)


@pytest.mark.parametrize("first, second", [("1.4", "1.2"), ("1.2", "1.4")])
def test_row_printed_twice_at_a_place_takes_the_larger_under_a_max(tmp_path, first, second):
    run = copied_run(tmp_path)
    values = run / "spec" / "values.csv"
    lines = [line for line in values.read_text().splitlines() if not line.startswith("wake,tt,")]
    lines += [f"wake,tt,{first},us,schematic", f"wake,tt,{second},us,schematic"]
    values.write_text("\n".join(lines) + "\n")
    assert datasheet.Run(run, CONFIG).values["wake", "tt"].value == 1.4


@pytest.mark.parametrize("first, second", [("0.05", "0.3"), ("0.3", "0.05")])
def test_row_printed_twice_at_a_place_takes_the_smaller_over_a_min(first, second):
    spec = {"name": "dump_loop_pm", "min": 45}
    records = [datasheet.Record("dump_loop_pm", "tt", float(value), "deg", "schematic") for value in (first, second)]
    assert datasheet.worse(spec, *records).value == 0.05


def test_row_printed_twice_with_two_limits_fails():
    spec = {"name": "function_typical", "min": 97, "max": 103}
    records = [datasheet.Record("function_typical", "tt", value, "nA", "schematic") for value in (99.0, 101.0)]
    with pytest.raises(InputError, match="one-sided"):
        datasheet.worse(spec, *records)


def test_missing_values_fail(tmp_path):
    with pytest.raises(InputError, match="no such file"):
        datasheet.Run(tmp_path, CONFIG)


def test_printed_figure_missing_from_a_log_fails():
    with pytest.raises(InputError, match="step_min_na: not printed"):
        row("dnl.step_min_na", "nA")


def test_wake_phase_that_must_be_printed_fails(tmp_path):
    run = copied_run(tmp_path)
    log = run / "spec" / "wake" / "fast" / "run.log"
    log.write_text(log.read_text().replace("load_us = 1.247000e+00\n", ""))
    with pytest.raises(InputError, match="load_us"):
        datasheet.wake_table(datasheet.Run(run, CONFIG), "test run")


def test_missing_log_fails(tmp_path):
    run = copied_run(tmp_path)
    (run / "spec" / "wake" / "slow" / "run.log").unlink()
    with pytest.raises(InputError, match="no log"):
        datasheet.wake_table(datasheet.Run(run, CONFIG), "test run")


# CURVES

def test_code_currents_from_the_pair_files():
    currents = datasheet.code_currents(RUN / "spec" / "dnl" / "tt")
    assert currents[255] == pytest.approx(25.55e-6, rel=1e-6)
    assert currents[127] == pytest.approx(12.7e-6, rel=1e-6)
    assert currents[128] == pytest.approx(12.85e-6, rel=1e-6)
    assert currents[32] - currents[31] == pytest.approx(100e-9, rel=1e-6)


def test_settling_error_in_lsb_of_the_final_reference():
    time, error = datasheet.settling(CASES / "datasheet_wake_curve.txt", 9.0125e-6)
    assert time == pytest.approx([-0.0125e-6, 0, 0.9875e-6, 1.9875e-6, 2.9875e-6], abs=1e-12)
    assert error == pytest.approx([-200, -200, 1.0, -0.5, 0.0], abs=1e-9)


@pytest.mark.parametrize("case, message", [
    ("datasheet_wake_curve_garbled.txt", "not a number"),
    ("datasheet_wake_curve_one_pair.txt", "expected 2 column pair"),
    ("datasheet_wake_curve_absent.txt", "no such file"),
])
def test_bad_curve_fails(case, message):
    with pytest.raises(InputError, match=message):
        datasheet.settling(CASES / case, 9.0125e-6)


def test_release_outside_the_run_fails():
    with pytest.raises(InputError, match="outside the run"):
        datasheet.settling(CASES / "datasheet_wake_curve.txt", 100e-9)


def test_corner_without_pair_files_fails_the_whole_curve():
    with pytest.raises(InputError, match="slow"):
        datasheet.linearity_curves(datasheet.Run(RUN, CONFIG), "test run")


def test_missing_drift_curves_fail(tmp_path):
    with pytest.raises(InputError, match="drift_curve_2.7.txt: no such file"):
        datasheet.drift_curves(tmp_path)


def test_model_draws_read_back(tmp_path):
    lowest = np.linspace(-0.5, -0.1, model.DRAWS)
    model_bench.write_lowest_dnl(tmp_path / model_bench.LOWEST_DNL_FILE, lowest)
    assert datasheet.model_lowest_dnl(tmp_path) == pytest.approx(lowest, abs=1e-6)


def test_model_draws_cut_short_fail(tmp_path):
    model_bench.write_lowest_dnl(tmp_path / model_bench.LOWEST_DNL_FILE, np.full(model.DRAWS - 1, -0.2))
    with pytest.raises(InputError, match="missing"):
        datasheet.model_lowest_dnl(tmp_path)


# SCRIPT

def run_script(*arguments):
    return subprocess.run([sys.executable, str(ROOT / "doc" / "datasheet.py"), *map(str, arguments)],
                          cwd=ROOT, capture_output=True, text=True, timeout=300)


def test_script_writes_nothing_when_a_curve_cannot_be_drawn(tmp_path):
    completed = run_script(RUN, "--config", CONFIG, "--name", "test run", "--out", tmp_path / "doc")
    assert completed.returncode != 0
    assert "nothing written" in completed.stderr
    assert "wake_curve.txt: no such file" in completed.stderr
    assert not (tmp_path / "doc").exists()


def test_script_needs_the_run_named(tmp_path):
    completed = run_script(RUN, "--config", CONFIG, "--name", " ", "--out", tmp_path / "doc")
    assert completed.returncode != 0
    assert "name the run" in completed.stderr
