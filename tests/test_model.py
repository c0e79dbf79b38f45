import dataclasses
import importlib.util
import os
import shutil
import subprocess
import sys
import types
from pathlib import Path

import numpy as np
import pytest

from zarva_ladder import model, model_bench
from zarva_ladder.linearity import InputError

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
LSB = 100e-9
REFERENCE = 32 * LSB
LEAK = 1e-15
VOLTAGES = np.linspace(1.2, 2.8, 9)
SLOPE = 1e-3                  # per volt, every group's current in the sweep
OFFSETS = {31: 2.0e-3, 224: -1.5e-3}
ON_LINE = {31: 2.0, 224: 1.8}
PER_UNIT = 2                  # devices a unit in the test netlist


def ideal_terms(**changes):
    terms = model.Terms(reference=REFERENCE, mirror_error=0.0, residual_fraction=0.0, sigma_device=0.1,
                        devices=model.UNITS * 10, reference_devices=320, systematic=np.zeros(12), off_current=np.zeros(12))
    return dataclasses.replace(terms, **changes)


def with_group_error(name, error):
    systematic = np.zeros(12)
    systematic[model.GROUPS.index(name)] = error
    return ideal_terms(systematic=systematic)


def expected_one_group(name, error):
    """Code currents in LSB with one group high by error, then its endpoint DNL and INL."""
    index = model.GROUPS.index(name)
    codes = np.arange(256)
    on = (codes >> index) & 1 if index < 5 else (codes >> 5) > index - 5
    currents = codes + on * model.UNITS[index] * error
    lsb = currents[255] / 255
    return np.diff(currents) / lsb - 1, currents / lsb - codes


# EQUATIONS

def test_ideal_terms_give_zero_inl():
    result, groups = model.nominal(ideal_terms())
    assert result.lsb == pytest.approx(LSB, rel=1e-12)
    assert np.allclose(result.inl, 0, atol=1e-12)
    assert np.allclose(result.dnl, 0, atol=1e-12)
    assert np.allclose(groups, model.UNITS * LSB, rtol=1e-12)


@pytest.mark.parametrize("name, error", [("S3", 0.01), ("S3", -0.01), ("B4", 0.01), ("B1", -0.01)])
def test_one_group_high(name, error):
    result, _ = model.nominal(with_group_error(name, error))
    dnl, inl = expected_one_group(name, error)
    assert np.allclose(result.dnl, dnl, atol=1e-9)
    assert np.allclose(result.inl, inl, atol=1e-9)


def test_one_segment_high_known_values():
    # S3 is on from code 128, so its 0.32 LSB lands on that step; the endpoint LSB grows by 0.32/255
    result, _ = model.nominal(with_group_error("S3", 0.01))
    lsb = 255.32 / 255
    assert result.dnl[127] == pytest.approx(1.32 / lsb - 1, abs=1e-9)
    assert result.dnl[126] == pytest.approx(1 / lsb - 1, abs=1e-9)
    assert result.inl[128] == pytest.approx(128.32 / lsb - 128, abs=1e-9)
    assert result.inl[128] == pytest.approx(0.1592, abs=1e-4)


def test_residual_base_current_sets_lsb_and_unary_error():
    terms = ideal_terms(residual_fraction=0.004, mirror_error=0.001)
    result, groups = model.nominal(terms)
    assert result.lsb == pytest.approx(LSB * 1.001 * 0.996, rel=1e-12)
    assert np.allclose(model.unary_errors(terms, groups), 1.001 * 0.996 - 1, atol=1e-12)
    assert np.allclose(result.inl, 0, atol=1e-12)


def test_reference_group_draw_scales_every_group():
    terms = ideal_terms()
    high = model.group_currents(terms, np.zeros(12), 0.02)[0]
    assert np.allclose(high, model.UNITS * LSB / 1.02, rtol=1e-12)


def test_leakage_raises_code_zero_only_by_the_off_groups():
    off = np.full(12, 1e-12)
    result, groups = model.nominal(ideal_terms(off_current=off))
    currents = model.code_currents(ideal_terms(off_current=off), groups)
    assert currents[0] == pytest.approx(12e-12, rel=1e-9)
    assert currents[255] == pytest.approx(255 * LSB, rel=1e-12)
    assert currents[31] == pytest.approx(31 * LSB + 7e-12, rel=1e-12)


# POPULATION

def test_carry_sigma_scales_as_inverse_root_of_units():
    few = model.population(ideal_terms().with_units(5))
    many = model.population(ideal_terms().with_units(20))
    assert few.carry_sigma / many.carry_sigma == pytest.approx(np.full(7, 2.0), rel=0.01)


def test_carry_sigma_at_ten_units():
    spread = model.population(ideal_terms())
    assert spread.carry_sigma == pytest.approx(np.full(7, 0.1 * np.sqrt(63 / 10)), rel=0.04)


def test_fixed_seed_repeats():
    terms = ideal_terms().with_units(2)
    first, second = model.population(terms), model.population(terms)
    other = model.population(terms, seed=model.SEED + 1)
    assert 20 < first.yield_pct < 95
    assert first.yield_pct == second.yield_pct
    assert np.array_equal(first.lowest_dnl, second.lowest_dnl)
    assert not np.array_equal(first.lowest_dnl, other.lowest_dnl)


def test_yield_and_dnl_failures_without_mismatch():
    clean = model.population(ideal_terms(sigma_device=0.0), draws=50)
    assert clean.yield_pct == 100.0
    assert clean.dnl_fail_pct == 0.0
    assert clean.unary_within_pct == 100.0

    # S3 4 % low steps 0.28 LSB back into code 128; 3 % low steps only 0.04 LSB forward
    backward = model.population(dataclasses.replace(with_group_error("S3", -0.04), sigma_device=0.0), draws=50)
    assert backward.yield_pct == 0.0
    assert backward.dnl_fail_pct == 100.0
    assert backward.unary_within_pct == 0.0
    short = model.population(dataclasses.replace(with_group_error("S3", -0.03), sigma_device=0.0), draws=50)
    assert short.yield_pct == 100.0
    assert short.dnl_fail_pct == 100.0


def test_draws_are_group_means():
    generator = np.random.default_rng(3)
    errors = model.draw_errors(0.1, [1, 100], 200_000, generator)
    assert np.std(errors, axis=0) == pytest.approx([0.1, 0.01], rel=0.01)


# BLOCK-BENCH TERMS

def test_systematic_terms_from_sweep():
    units = model.UNITS
    sweep = np.outer(1 + SLOPE * (VOLTAGES - 1.2), units * LSB)
    sweep[:, 6] *= 1.01
    reference = np.full(VOLTAGES.size, REFERENCE)
    on_voltage = np.full(12, 2.0)
    share = np.ones(12)
    share[2] = 0.999
    systematic = model.systematic_terms(VOLTAGES, sweep, reference, on_voltage, share)
    expected = np.full(12, 1 + SLOPE * 0.8)
    expected[6] *= 1.01
    expected[2] *= 0.999
    assert systematic == pytest.approx(expected - 1, abs=1e-12)
    conductance = model.output_conductance(VOLTAGES, sweep, on_voltage)
    assert conductance == pytest.approx(units * LSB * SLOPE * np.where(np.arange(12) == 6, 1.01, 1), rel=1e-9)


def test_systematic_terms_outside_sweep():
    sweep = np.outer(np.ones(VOLTAGES.size), model.UNITS * LSB)
    with pytest.raises(InputError, match="outside"):
        model.systematic_terms(VOLTAGES, sweep, np.full(VOLTAGES.size, REFERENCE), np.full(12, 3.1), np.ones(12))


def test_device_sigma_known():
    currents = 10e-9 * (1 + 0.1 * np.random.default_rng(5).standard_normal(256))
    assert model.device_sigma(currents) == pytest.approx(np.std(currents, ddof=1) / np.mean(currents), rel=1e-12)
    assert model.device_sigma(currents) == pytest.approx(0.1, rel=0.15)


def test_device_sigma_shared_draws():
    # 128 draws, each shared by two copies as m=2 gives
    currents = np.repeat(10e-9 * (1 + 0.1 * np.random.default_rng(5).standard_normal(128)), 2)
    with pytest.raises(InputError, match="128 of 256 device currents repeat"):
        model.device_sigma(currents)


def test_device_sigma_no_draw():
    with pytest.raises(InputError, match="not one draw"):
        model.device_sigma(np.full(256, 10e-9))


def test_device_sigma_too_few():
    with pytest.raises(InputError, match="at least 200"):
        model.device_sigma(10e-9 * (1 + 0.1 * np.random.default_rng(5).standard_normal(100)))


# BLOCK-BENCH FILES

def line_weight(index):
    """A group's current on IOUT against its nominal, from the line voltage at its read code."""
    return 1 + SLOPE * ((ON_LINE[31] if index < 5 else ON_LINE[224]) - 1.2)


def expected_inl_max(errors):
    """Largest endpoint INL of the known folder's code currents, summed code by code."""
    weights = [model.UNITS[index] * (1 + errors.get(name, 0.0)) * line_weight(index) for index, name in enumerate(model.GROUPS)]
    currents = []
    for code in range(256):
        on = [bit for bit in range(5) if code >> bit & 1] + [5 + segment for segment in range(code >> 5)]
        currents.append(sum(weights[index] for index in on))
    currents = np.array(currents)
    return float(np.max(np.abs(currents / (currents[255] / 255) - np.arange(256))))


def write_table(path, rows):
    path.write_text("\n".join(" ".join(f"{value:.10e}" for value in row) for row in rows) + "\n")


def array_netlist(per_unit=PER_UNIT, extra=""):
    lines = [".subckt npn_array BASE C_REF C_S0 C_S1 C_S2 C_S3 C_S4 C_S5 C_S6 C_B0 C_B1 C_B2 C_B3 C_B4 VSS"]
    for name, units in [("REF", 32)] + list(zip(model.GROUPS, model.UNITS.astype(int))):
        lines += [f"X{name}_{index} C_{name} BASE VSS VSS npn13g2 nx=1 selft=0" for index in range(units * per_unit)]
    return "\n".join(lines + [extra, ".ends npn_array", ""])


def write_folder(directory, model_errors=None, core_errors=None, direct_shift=0.0, residual_na=3.2):
    """Block-bench files as the model's benches write them, for known group errors."""
    model_errors = np.array([model_errors.get(name, 0.0) if model_errors else 0.0 for name in model.GROUPS])
    core_errors = np.array([core_errors.get(name, 0.0) if core_errors else 0.0 for name in model.GROUPS])
    unit = {"reference_ua": 3.2, "node_a_in_ua": 3.2032, "reference_group_ua": 3.2032 - residual_na * 1e-3,
            "residual_base_na": residual_na, "helper_base_na": 32.0, "cancel_na": 31.5, "array_base_na": 64.0,
            "beta_helper": 800.0, "beta_unit": 450.0, "vbe_unit_v": 0.54}
    (directory / "model_unit.log").write_text("Circuit: unit\n" + "".join(f"{name} = {value:.10e}\n" for name, value in unit.items()))

    sweep = np.outer(1 + SLOPE * (VOLTAGES - 1.2), model.UNITS * LSB) * (1 + model_errors)
    rows = [[value for current in [*row, REFERENCE] for value in (voltage, current)] for voltage, row in zip(VOLTAGES, sweep)]
    write_table(directory / "output_groups.txt", rows)

    on_at_31 = np.arange(12) < 5
    for code in (31, 224):
        on = on_at_31 if code == 31 else ~on_at_31
        group = model.UNITS * LSB * (1 + SLOPE * (ON_LINE[code] - 1.2))
        output = np.where(on, group, LEAK)
        dump = np.where(on, LEAK, group)
        line = np.full(12, ON_LINE[code])
        iout = 2.4 if code == 31 else 2.1
        rows = [[index, output[index], index, dump[index], index, line[index]] for index in range(12)]
        rows.append([12, iout, 12, iout + OFFSETS[code], 12, 0.0])
        write_table(directory / f"steering_{code}.txt", rows)

    currents = 10e-9 * (1 + 0.1 * np.random.default_rng(7).standard_normal(256))
    write_table(directory / "mismatch_currents.txt", [[index, current] for index, current in enumerate(currents)])

    # Transistor side, as the dnl bench writes its pairs
    weights = model.UNITS * LSB * (1 + core_errors)
    for code in (0, 31, 224, 255):
        on = np.array([(code >> bit) & 1 for bit in range(5)] + [(code >> 5) > segment for segment in range(7)], dtype=bool)
        group = weights * (1 + SLOPE * (np.where(np.arange(12) < 5, ON_LINE[31], ON_LINE[224]) - 1.2))
        output = np.where(on, group, LEAK)
        if code == 255:
            output[0] += direct_shift * LSB
        dump = np.where(on, LEAK, group)
        rows = [[index, output[index], index, dump[index]] for index in range(12)] + [[12, output.sum(), 12, 0.0]]
        write_table(directory / f"core_pairs_{code}.txt", rows)

    (directory / "cells.spice").write_text(array_netlist())
    return currents


def test_figures_known(tmp_path):
    currents = write_folder(tmp_path, direct_shift=0.5)
    values = model_bench.figures(tmp_path, tmp_path / "cells.spice")
    assert values["inl_error_max_lsb"] == pytest.approx(0.0, abs=1e-6)
    assert values["superposition_error_0_lsb"] == pytest.approx(0.0, abs=1e-6)
    formed_lsb = (31 * line_weight(0) + 224 * line_weight(5)) / 255
    assert values["superposition_error_255_lsb"] == pytest.approx(0.5 / formed_lsb, abs=1e-6)
    assert values["units_per_lsb"] == PER_UNIT
    assert values["sigma_device_pct"] == pytest.approx(100 * np.std(currents, ddof=1) / np.mean(currents), rel=1e-6)
    assert values["mirror_ratio_error_ppm"] == pytest.approx(1000.0, rel=1e-6)
    assert values["residual_base_na"] == pytest.approx(3.2, rel=1e-9)
    assert values["dump_offset_31_mv"] == pytest.approx(2.0, abs=1e-6)
    assert values["dump_offset_224_mv"] == pytest.approx(-1.5, abs=1e-6)
    assert values["gout_s0_ps"] == pytest.approx(32 * LSB * SLOPE * 1e12, rel=1e-6)
    assert values["gout_b0_ps"] == pytest.approx(LSB * SLOPE * 1e12, rel=1e-6)
    # 3.2032 uA into node A less 3.2 nA leaves 100 nA a unit; binary lines sit 0.2 V above the segments'
    assert values["lsb_na"] == pytest.approx(100 * formed_lsb, rel=1e-6)
    sigma = np.std(currents, ddof=1) / np.mean(currents)
    for code in model.CARRY_CODES:
        assert values[f"sigma_dnl_carry_{code}_lsb"] == pytest.approx(sigma * np.sqrt(63 / PER_UNIT), rel=0.05)


def test_figures_see_a_transistor_group_error(tmp_path):
    write_folder(tmp_path, core_errors={"S3": 0.01})
    values = model_bench.figures(tmp_path, tmp_path / "cells.spice")
    assert values["inl_transistor_max_lsb"] == pytest.approx(expected_inl_max({"S3": 0.01}), abs=1e-6)
    assert values["inl_model_max_lsb"] == pytest.approx(expected_inl_max({}), abs=1e-6)
    assert values["inl_model_max_lsb"] < 0.01
    assert values["inl_error_max_lsb"] == pytest.approx(0.1592, abs=0.01)


def test_figures_see_a_model_group_error(tmp_path):
    write_folder(tmp_path, model_errors={"S3": 0.01}, core_errors={"S3": 0.01})
    values = model_bench.figures(tmp_path, tmp_path / "cells.spice")
    assert values["inl_error_max_lsb"] == pytest.approx(0.0, abs=1e-6)
    assert values["inl_model_max_lsb"] == pytest.approx(expected_inl_max({"S3": 0.01}), abs=1e-6)


@pytest.mark.parametrize("residual_na, error_pct", [(3.2, 0.06), (-3.2, 0.2601)])
def test_residual_moves_unary_error(tmp_path, residual_na, error_pct):
    # 3.2032 uA enters node A against 3.2 uA in the resistor, and the segments' lines add 0.06 %
    write_folder(tmp_path, residual_na=residual_na)
    values = model_bench.figures(tmp_path, tmp_path / "cells.spice")
    assert values["unary_error_nominal_max_pct"] == pytest.approx(error_pct, abs=1e-4)


@pytest.mark.parametrize("name", ["model_unit.log", "output_groups.txt", "steering_31.txt", "steering_224.txt",
                                  "mismatch_currents.txt", "core_pairs_0.txt", "core_pairs_31.txt",
                                  "core_pairs_224.txt", "core_pairs_255.txt", "cells.spice"])
def test_missing_output_fails(tmp_path, name):
    write_folder(tmp_path)
    (tmp_path / name).unlink()
    with pytest.raises(InputError, match="no such file"):
        model_bench.figures(tmp_path, tmp_path / "cells.spice")


@pytest.mark.parametrize("name, line", [("output_groups.txt", 3), ("steering_224.txt", 7), ("mismatch_currents.txt", 100),
                                        ("core_pairs_255.txt", 4)])
def test_garbled_output_fails(tmp_path, name, line):
    write_folder(tmp_path)
    path = tmp_path / name
    lines = path.read_text().splitlines()
    lines[line - 1] = lines[line - 1].replace("e-", "e_", 1)
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(InputError, match=f"line {line}"):
        model_bench.figures(tmp_path, tmp_path / "cells.spice")


def test_short_sweep_row_fails(tmp_path):
    write_folder(tmp_path)
    path = tmp_path / "output_groups.txt"
    path.write_text("\n".join(" ".join(line.split()[:24]) for line in path.read_text().splitlines()) + "\n")
    with pytest.raises(InputError, match="column pairs"):
        model_bench.figures(tmp_path, tmp_path / "cells.spice")


def test_garbled_unit_log_fails(tmp_path):
    write_folder(tmp_path)
    shutil.copy(CASES / "model_unit_garbled.log", tmp_path / "model_unit.log")
    with pytest.raises(InputError, match="beta_helper"):
        model_bench.figures(tmp_path, tmp_path / "cells.spice")


def test_unit_log_known():
    values = model_bench.read_printed((CASES / "model_unit_tt.log").read_text(), model_bench.UNIT_NAMES)
    assert values["beta_unit"] == pytest.approx(446.6083, abs=1e-4)
    assert values["residual_base_na"] == pytest.approx(-0.5321, abs=1e-4)
    assert values["vbe_unit_v"] == pytest.approx(0.5435, abs=1e-4)


def test_unit_term_printed_twice_fails():
    with pytest.raises(InputError, match="2 times"):
        model_bench.read_printed("beta_unit = 450\nbeta_unit = 451\n", ["beta_unit"])


def test_array_devices_counted():
    devices, reference = model_bench.array_devices(array_netlist(per_unit=3))
    assert reference == 96
    assert np.array_equal(devices, model.UNITS * 3)


def test_array_with_copies_fails():
    with pytest.raises(InputError, match="one draw a device"):
        model_bench.array_devices(array_netlist(extra="XM C_S2 BASE VSS VSS npn13g2 nx=1 m=2 selft=0"))


def test_array_group_missing_fails():
    netlist = "\n".join(line for line in array_netlist().splitlines() if not line.startswith("XB2_"))
    with pytest.raises(InputError, match="C_B2"):
        model_bench.array_devices(netlist)


# DECKS

HEADER = """* tt
.lib /kit/models/cornerMOSlv.lib mos_tt
.lib /kit/models/cornerMOShv.lib mos_tt
.lib /kit/models/cornerRES.lib res_typ
.lib /kit/models/cornerCAP.lib cap_typ
.lib /kit/models/cornerHBT.lib hbt_typ
.lib /kit/models/cornerDIO.lib dio_tt
.option seed=3 reltol=1e-4 method=gear klu
.temp 27
"""


def test_mismatch_header():
    text = model_bench.mismatch_header(HEADER)
    for section in ("mos_tt_mismatch", "res_typ_mismatch", "cap_typ_mismatch", "hbt_typ_mismatch"):
        assert section in text
    assert "cornerDIO.lib dio_tt\n" in text
    assert "seed" not in text
    assert ".option reltol=1e-4 method=gear klu" in text
    assert text.count("_mismatch") == 5
    assert model_bench.mismatch_header(text) == text


def test_mismatch_header_without_hbt_fails():
    with pytest.raises(InputError, match="HBT"):
        model_bench.mismatch_header(HEADER.replace("cornerHBT.lib hbt_typ", "cornerNOKIT.lib nokit_typ"))


def test_compose(tmp_path):
    deck = tmp_path / "bench.sp"
    deck.write_text("title line\n.include include/part.spi\nR1 a 0 1k\n.end\n")
    text = model_bench.compose(deck, Path("/run/header.spice"), Path("/run/cells.spice"), {"vbe": 0.54})
    lines = text.splitlines()
    assert lines[:3] == ["title line", '.include "/run/header.spice"', '.include "/run/cells.spice"']
    assert lines[3] == f'.include "{tmp_path / "include" / "part.spi"}"'
    assert lines[-2:] == [".param vbe = 0.54", ".end"]
    assert text.count(".end\n") == 1


def test_committed_mismatch_deck_is_generated():
    generated = subprocess.run([sys.executable, str(ROOT / "benches/model/gen_mismatch.py"), "/dev/stdout"],
                               capture_output=True, text=True, check=True).stdout
    text = (ROOT / "benches/model/mismatch.sp").read_text()
    assert generated == text
    assert sum(line.startswith("XQ") and " npn13G2 " in line for line in text.splitlines()) == 256
    assert " m=" not in text


def test_simulation_error_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(model_bench, "BENCHES", tmp_path)
    (tmp_path / "broken.sp").write_text("broken bench\nR1 a 0 1k\nXU a b missing_cell\n.op\n")
    (tmp_path / "header.spice").write_text("* none\n")
    (tmp_path / "cells.spice").write_text("* none\n")
    with pytest.raises(InputError, match="broken bench: ngspice failed"):
        model_bench.simulate("broken", tmp_path, tmp_path / "header.spice", tmp_path / "cells.spice")


def test_command_without_environment():
    environment = {name: value for name, value in os.environ.items() if not name.startswith("SIGNOFF_")}
    completed = subprocess.run([sys.executable, "-m", "zarva_ladder.model_bench"], cwd=ROOT, env=environment,
                               capture_output=True, text=True, timeout=60)
    assert completed.returncode != 0
    assert "is not set" in completed.stderr
    assert completed.stdout == ""


# RECORD

RECORD_SPEC = importlib.util.spec_from_file_location("model_record", ROOT / "doc" / "model_record.py")
model_record = importlib.util.module_from_spec(RECORD_SPEC)
RECORD_SPEC.loader.exec_module(model_record)
SAMPLE_PLACES = ["tt temp=-40 vdd=2.7 sample 1", "tt temp=-40 vdd=2.7 sample 2", "tt temp=85 vdd=2.7 sample 1"]


def write_samples(run, lowest_values, errors):
    """A run folder with values.csv and each sample's pair files, as signoff leaves them."""
    (run / "spec").mkdir(parents=True)
    lines = ["row,where,value,unit,netlist", "dnl,tt,0.0010,LSB,schematic"]
    lines += [f"dnl_mismatch,{where},{value:.4f},LSB,schematic" for where, value in zip(SAMPLE_PLACES, lowest_values)]
    lines += [f"monotonic_mismatch,{where},50.0,nA,schematic" for where in SAMPLE_PLACES]
    (run / "spec" / "values.csv").write_text("\n".join(lines) + "\n")
    for where, error in zip(SAMPLE_PLACES, errors):
        folder = model_record.point_folder(run, "dnl", where)
        folder.mkdir(parents=True)
        weights = model.UNITS * LSB
        weights[model.GROUPS.index("S1")] *= 1 + error
        for code in (31, 224):
            on = np.array([(code >> bit) & 1 for bit in range(5)] + [(code >> 5) > segment for segment in range(7)], dtype=bool)
            output, dump = np.where(on, weights, LEAK), np.where(on, LEAK, weights)
            rows = [[index, output[index], index, dump[index]] for index in range(12)] + [[12, output.sum(), 12, 0.0]]
            write_table(folder / f"dnl_pairs_{code}.txt", rows)


def lowest_for(error):
    """Lowest DNL with S1 off by error: its step into code 64 moves by 32 error LSB."""
    lsb = (255 + 32 * error) / 255
    return min(1 / lsb - 1, (1 + 32 * error) / lsb - 1)


def test_record_samples_known(tmp_path):
    errors = [-0.01, 0.005, -0.01]
    write_samples(tmp_path, [lowest_for(error) for error in errors], errors)
    places, dnl = model_record.sample_dnl(tmp_path)
    assert places == SAMPLE_PLACES
    assert dnl[:, 63] == pytest.approx([lowest_for(-0.01), (1 + 0.16) / ((255 + 0.16) / 255) - 1, lowest_for(-0.01)], abs=1e-6)
    assert model_record.draws_of(places) == 2


def test_record_samples_against_values(tmp_path):
    write_samples(tmp_path, [lowest_for(-0.01), -0.5, lowest_for(-0.01)], [-0.01, 0.005, -0.01])
    with pytest.raises(InputError, match="values.csv"):
        model_record.sample_dnl(tmp_path)


def test_record_sample_folder_missing(tmp_path):
    errors = [-0.01, 0.005, -0.01]
    write_samples(tmp_path, [lowest_for(error) for error in errors], errors)
    shutil.rmtree(model_record.point_folder(tmp_path, "dnl", SAMPLE_PLACES[1]))
    with pytest.raises(InputError, match="no such file"):
        model_record.sample_dnl(tmp_path)


def test_record_without_samples(tmp_path):
    (tmp_path / "spec").mkdir()
    (tmp_path / "spec" / "values.csv").write_text("row,where,value,unit,netlist\ndnl,tt,0.0010,LSB,schematic\n")
    with pytest.raises(InputError, match="no sample"):
        model_record.sample_dnl(tmp_path)


def test_record_point_folder():
    folder = model_record.point_folder(Path("run"), "dnl", "tt temp=-40 vdd=2.7 sample 12")
    assert folder == Path("run/spec/dnl/tt_temp_-40_vdd_2.7_sample_12")


@pytest.mark.parametrize("per_unit, devices, sites", [(6, 1722, 44), (10, 2870, 56), (12, 3444, 62)])
def test_record_array_area(per_unit, devices, sites):
    layout = types.SimpleNamespace(GROUPS={"REF": 32, **{f"S{index}": 32 for index in range(7)},
                                           **{f"B{index}": 2 ** index for index in range(5)}},
                                   SITES=56, PITCH_X=6.70, PITCH_Y=7.11)
    found = model_record.array_area_mm2(per_unit, layout, (390.28, 398.38))
    assert found[:2] == (devices, sites)
    edge_x, edge_y = 390.28 - 56 * 6.70, 398.38 - 56 * 7.11
    assert found[2] == pytest.approx((sites * 6.70 + edge_x) * (sites * 7.11 + edge_y) / 1e6, rel=1e-12)
    if per_unit == 10:
        assert found[2] == pytest.approx(390.28 * 398.38 / 1e6, rel=1e-12)
