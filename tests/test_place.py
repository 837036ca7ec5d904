# Row placement

import pytest

from kimta.layout import place

PAIR = {"A": ("M1", "n1", "inn", "tail"), "B": ("M2", "out1", "inp", "tail")}
MIRROR = {"A": ("M3", "n1", "n1", "vss"), "B": ("M4", "out1", "n1", "vss")}


def test_pair_row_shares_tail():
    row = place.plan_row("AABBBBAA", PAIR, "vdd")
    assert row.breaks == []
    assert row.strips() == [["tail", "tail", "n1", "tail", "out1", "tail", "out1", "tail", "n1", "tail", "tail"]]


def test_each_dummy_sits_on_the_diffusion_it_shares(opamp_design):
    for name in ("opamp_pair", "opamp_load"):
        cell = opamp_design.cells[name]
        mosfets = [opamp_design.devices[device] for device in cell.devices]
        letters = {letter: (mos.name, mos.drain, mos.gate, mos.source) for letter, mos in zip("AB", mosfets)}
        row = place.plan_row(cell.pattern, letters, cell.dummy_gate)
        left, right = row.fingers[0], row.fingers[-1]
        assert left.dummy and right.dummy
        assert left.right == row.fingers[1].left
        assert right.left == row.fingers[-2].right
        assert left.left == left.right and right.left == right.right
        assert [left.left, right.right] == cell.dummy_diffusion
        assert left.gate == right.gate == cell.dummy_gate


def test_mirror_abab_breaks_diffusion():
    row = place.plan_row("ABAB", MIRROR, "vss")
    assert len(row.breaks) == 1


@pytest.mark.parametrize("source, outer", [("s", "s"), ("d", "d")])
def test_outer_strips_prefer_the_source(source, outer):
    row = place.plan_row("AA", {"A": ("M", "d", "g", "s")}, source_nets=(source,))
    assert row.strips()[0][0] == row.strips()[0][-1] == outer


def test_bad_pattern_fails():
    with pytest.raises(place.PlaceError):
        place.plan_row("", PAIR)
    with pytest.raises(place.PlaceError, match="letter C"):
        place.plan_row("ABC", PAIR)
