"""The array's capacitance table: sums, the largest coupling in both orders, and bad input refused."""

import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
SPEC = importlib.util.spec_from_file_location("array_table", ROOT / "doc" / "array_table.py")
array_table = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(array_table)

NETLIST = """* two collector lines and a base line
.subckt npn_array BASE C_A C_B VSS
C0 BASE VSS 2f
C1 C_A VSS 1e-15
C2 C_A C_B 3f
C3 BASE C_A
+ 0.5f
C4 BASE C_B 4e-16
.ends npn_array
"""


def by_port(text):
    return {port: row for port, *row in array_table.capacitances(text)}


def test_sums_and_ground_share():
    table = by_port(NETLIST)
    assert table["BASE"][0] == pytest.approx(2.9e-15)
    assert table["BASE"][1] == pytest.approx(2e-15)
    assert table["C_A"][0] == pytest.approx(4.5e-15)
    assert table["C_B"][1] == 0.0


def test_largest_coupling_in_both_orders():
    assert by_port(NETLIST)["BASE"][2] == ("C_A", pytest.approx(0.5e-15))
    swapped = NETLIST.replace("0.5f", "0.3f").replace("4e-16", "6e-16")
    assert by_port(swapped)["BASE"][2] == ("C_B", pytest.approx(0.6e-15))


def test_ports_keep_their_order_without_ground():
    assert [row[0] for row in array_table.capacitances(NETLIST)] == ["BASE", "C_A", "C_B"]


@pytest.mark.parametrize("bad", [
    NETLIST.replace("2f", "two"),
    NETLIST.replace(".subckt npn_array BASE C_A C_B VSS", ""),
    "\n".join(line for line in NETLIST.splitlines() if not line.startswith(("C", "+"))),
    "",
])
def test_garbled_input_fails(bad):
    with pytest.raises(ValueError):
        array_table.capacitances(bad)


def test_missing_gds_fails(tmp_path):
    with pytest.raises((OSError, RuntimeError)):
        array_table.extent_um(tmp_path / "none.gds")
