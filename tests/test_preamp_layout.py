# Preamplifier layout plan

import copy

import klayout.db as db
import pytest

from kimta import design as design_file
from kimta.layout import preamp, tech

from conftest import ROOT

UNITS = {"CF": 1, "C3": 3, "C10": 10, "C30": 30}
PITCH = (25.62, 24.82)


@pytest.fixture(scope="module")
def loaded():
    return design_file.load(ROOT / "designs" / "preamp.toml", require_sizes=False)


def _arrays(grid):
    found = {}
    for (column, row), place in grid.places.items():
        found.setdefault(place.array, []).append((column, row))
    return found


def test_plan_places_every_unit_inside_a_dummy_ring(loaded):
    grid = preamp.plan_array(loaded, UNITS)
    found = _arrays(grid)
    print(f"{grid.columns} x {grid.rows} places; " + ", ".join(f"{name or 'dummy'} {len(spots)}"
                                                               for name, spots in sorted(found.items())))
    assert (grid.columns, grid.rows) == (11, 7)
    assert {name: len(spots) for name, spots in found.items() if name} == UNITS
    ring = [(column, row) for column in range(-1, 10) for row in range(-1, 6)
            if column in (-1, 9) or row in (-1, 5)]
    assert all(not grid.places[place].array for place in ring)
    assert found["CF"] == [(4, 2)]


def test_centroids_against_hand_figures(loaded):
    offsets = preamp.centroid_offsets(preamp.plan_array(loaded, UNITS), *PITCH)
    print({name: round(value, 3) for name, value in offsets.items()})
    # C3 sits at rows 0, 1 and 3 of the middle column: 2/3 of a row pitch below the centre
    assert offsets["C3"] == pytest.approx(2 / 3 * PITCH[1], abs=1e-9)
    assert offsets["CF"] == offsets["C10"] == offsets["C30"] == 0.0
    assert max(offsets.values()) < PITCH[0]


def test_two_feedback_units_fill_the_middle_column(loaded):
    grid = preamp.plan_array(loaded, UNITS | {"CF": 2})
    found = _arrays(grid)
    middle = sorted(row for (column, row), place in grid.places.items() if column == 4 and 0 <= row < 5
                    and place.array)
    print(f"feedback at {found['CF']}, smallest input array at {found['C3']}")
    assert sorted(found["CF"]) == [(4, 1), (4, 2)]
    assert middle == [0, 1, 2, 3, 4]


@pytest.mark.parametrize("units, words", [
    (UNITS | {"C30": 25}, "C30 has 25 units, which fill no mirrored pair"),
    (UNITS | {"C10": 15}, "C10 has 15 units, which fill no mirrored pair"),
    (UNITS | {"CF": 3}, "CF and C3 hold 6 units, more than the middle column's 5"),
])
def test_plans_that_do_not_fit_fail(loaded, units, words):
    with pytest.raises(preamp.PreampError, match=words) as error:
        preamp.plan_array(loaded, units)
    print(error.value)


def test_a_second_feedback_array_fails(loaded):
    edited = copy.deepcopy(loaded)
    edited.capacitors["C3"].top = "sum"
    with pytest.raises(preamp.PreampError, match="exactly one capacitor must have its top plate on sum"):
        preamp.plan_array(edited, UNITS)


@pytest.mark.parametrize("islands", [80, 94, 7, 2])
def test_replica_rows_split_each_replica_alike_on_both_sides(islands):
    rows = preamp._replica_rows(islands)
    by_kind = {"A": sum(count for kind, count in rows if kind == "A"),
               "B": sum(count for kind, count in rows if kind == "B")}
    print(f"{islands} islands a replica: rows {rows}")
    assert by_kind == {"A": islands // 2, "B": islands // 2}
    assert all(count <= preamp.ISLANDS_PER_ROW for _, count in rows)


@pytest.mark.parametrize("fingers, other", [(162, 162), (160, 164), (0, 0)])
def test_replica_counts_that_do_not_mirror_fail(loaded, fingers, other):
    edited = copy.deepcopy(loaded)
    edited.devices["MR"].fingers, edited.devices["MR2"].fingers = fingers, other
    layout = db.Layout()
    layout.dbu = tech.DBU
    group = preamp.GroupDrawing(layout, edited)
    with pytest.raises(preamp.PreampError, match="MR and MR2 need one finger count, a multiple of 4") as error:
        group.draw(preamp.element_row(layout, edited))
    print(error.value)
