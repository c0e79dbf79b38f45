import importlib.util
import sys
from collections import Counter
from pathlib import Path

import klayout.db as db
import pytest

ROOT = Path(__file__).resolve().parents[1]


def load(name):
    spec = importlib.util.spec_from_file_location(name, ROOT / "layout" / f"{name}.py")
    module = importlib.util.module_from_spec(spec)
    sys.modules[name] = module
    spec.loader.exec_module(module)
    return module


array = load("npn_array")


@pytest.fixture(scope="module")
def drawn():
    grid = array.placement()
    layout, top, nets = array.build(grid)
    return grid, layout, top, nets


# PLACEMENT

def test_device_counts():
    counts = Counter(array.placement().values())
    for group, units in array.GROUPS.items():
        assert counts[group] == units * array.UNITS_PER_LSB
    assert counts[array.DUMMY] == array.SITES ** 2 - 2870
    assert counts[array.DUMMY] == 266


def test_outer_ring_is_dummies():
    grid, last = array.placement(), array.SITES - 1
    ring = [site for site in grid if 0 in site or last in site]
    assert len(ring) == 4 * last
    assert all(grid[site] is array.DUMMY for site in ring)


def test_pairs_mirror_through_centre():
    grid, last = array.placement(), array.SITES - 1
    assert all(grid[row, column] == grid[last - row, last - column] for row, column in grid)


def test_every_group_centred():
    assert array.off_centre(array.placement()) == []


def test_off_centre_group_fails():
    grid = array.placement()
    device = next(site for site, group in sorted(grid.items()) if group == "B0")
    spare = next(site for site, group in sorted(grid.items()) if group is array.DUMMY and 0 not in site)
    grid[device], grid[spare] = array.DUMMY, "B0"
    assert array.off_centre(grid) == ["B0"]


def test_groups_spread_over_rows():
    grid = array.placement()
    for group in ("REF", "S3", "B2"):
        rows = {row for (row, _), name in grid.items() if name == group}
        assert max(rows) - min(rows) > array.SITES // 2


# DRAWN GEOMETRY

def base_bar(row, column):
    x, y = array.site_origin(row, column)
    left, bottom, right, top = array.BASE_BAR
    return db.Region(array.box(x + left, y + bottom, x + right, y + top))


def test_no_dummy_on_base(drawn):
    grid, _, _, nets = drawn
    base = nets["BASE"][array.METAL1]
    dummies = [site for site, group in grid.items() if group is array.DUMMY]
    assert not any(base.interacting(base_bar(*site)).count() for site in dummies)


def test_every_device_on_base(drawn):
    grid, _, _, nets = drawn
    bars = db.Region()
    for site, group in grid.items():
        if group is not array.DUMMY:
            bars += base_bar(*site)
    assert (bars - nets["BASE"][array.METAL1]).is_empty()

