import importlib.util
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
SPEC = importlib.util.spec_from_file_location("array_netlist", ROOT / "scripts" / "array_netlist.py")
array_netlist = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(array_netlist)

UNARY = range(4, 19)
CENTRE = array_netlist.SIDE / 2 - 0.5

# Largest spread of the unary cells' mean squared distances from the centre, in site pitches squared.
# The placement gives 0 on each axis. Under a 1% bow across the matrix's width, 0.5 would move a
# unary cell by about 0.001 LSB.
MOMENT_SPREAD = 0.5


def old_plans():
    """The placement before the halves: sites nearest the centre first, cells 4 to 18 in the same order every round.

    Sites at the same distance come in the matrix's row and column order, as they did.
    """
    half = array_netlist.SIDE // 2
    sites = sorted(((row, column) for row in range(half) for column in range(half)),
                   key=lambda site: ((site[0] + 0.5) ** 2 + (site[1] + 0.5) ** 2, -site[0], -site[1]))
    order = list(UNARY) + [3, 2] + list(UNARY) + [3] + list(UNARY) * 2
    last = {0: 1, 1: 0, 2: array_netlist.SPARE, 3: 1}
    return [dict(zip(sites, order + [last[quadrant]])) for quadrant in range(4)]


def offsets(cells, cell):
    """(row, column) of each of the cell's sites from the matrix centre, in site pitches."""
    return np.array([site for site, owner in cells.items() if owner == cell], float) - CENTRE


def moments(cells, cell):
    """Mean squared distance from the centre along rows and columns, in site pitches squared."""
    return (offsets(cells, cell) ** 2).mean(axis=0)


def radial_spread(cells):
    radial = [moments(cells, cell).sum() for cell in UNARY]
    return max(radial) - min(radial)


def test_every_cell_is_centred():
    # cell 0 is a single unit, so it cannot be centred
    cells = array_netlist.matrix()
    for cell in range(1, len(array_netlist.WEIGHTS)):
        assert np.abs(offsets(cells, cell).mean(axis=0)).max() < 0.01, f"cell {cell}"


def test_unary_cells_share_their_second_moments():
    cells = array_netlist.matrix()
    found = np.array([moments(cells, cell) for cell in UNARY])
    assert np.ptp(found, axis=0).max() <= MOMENT_SPREAD
    assert radial_spread(cells) <= MOMENT_SPREAD
    # the 8-unit cell takes the same moments per unit
    assert moments(cells, 3) == pytest.approx(found.mean(axis=0), abs=MOMENT_SPREAD)


def test_old_order_fails_the_moment_bound():
    cells = array_netlist.matrix(old_plans())
    for cell in range(1, len(array_netlist.WEIGHTS)):
        assert np.abs(offsets(cells, cell).mean(axis=0)).max() < 0.01
    radial = [moments(cells, cell).sum() for cell in UNARY]
    assert (radial[0], max(radial)) == (32.0, 55.0)
    assert radial_spread(cells) > 40 * MOMENT_SPREAD


def test_positions_follow_the_drawn_pitch():
    found = array_netlist.positions()
    assert sorted(found) == [array_netlist.SPARE] + list(range(len(array_netlist.WEIGHTS)))
    assert [len(found[cell]) for cell in range(len(array_netlist.WEIGHTS))] == array_netlist.WEIGHTS
    x, y = np.array([site for sites in found.values() for site in sites]).T
    assert x.max() == pytest.approx(7.5 / 8)
    assert y.max() == pytest.approx(7.5 / 8 * array_netlist.PITCH[1] / array_netlist.PITCH[0])
    assert x.mean() == pytest.approx(0) and y.mean() == pytest.approx(0)


def test_layout_reads_the_pitch_and_every_site():
    lines = array_netlist.placement().splitlines()
    assert lines[0] == f"pitch {array_netlist.PITCH[0]} {array_netlist.PITCH[1]}"
    assert sum(line.startswith("site ") for line in lines) == array_netlist.SIDE ** 2


def test_committed_netlist_is_the_generated_one():
    assert (ROOT / "spice" / "sadtrim_array.spice").read_text() == array_netlist.netlist()
