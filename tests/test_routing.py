# Routing of differential pairs, trunk order and gate contacts

import klayout.db as db
import pytest

from kimta import comparator, design
from kimta.layout import block, cells, devices, place, route, tech

from conftest import ROOT, listed_miss

COMPARATOR = ROOT / "designs" / "comparator.toml"


def _draw(loaded, name):
    layout = db.Layout()
    layout.dbu = tech.DBU
    return layout, cells.draw(layout, loaded, name)


@pytest.fixture(scope="module")
def comparator_design(comparator_sized):
    return comparator.sized_design(comparator_sized[0], COMPARATOR)


# Pair lengths

def _wires(first, second):
    return {"a": [("met2", first), ("met3", 10.0)], "b": [("met2", second), ("met3", 10.0)]}


@pytest.mark.parametrize("order", [1, -1])
def test_pair_lengths_just_inside_and_past(order):
    inside = (90.0, 94.0)[::order]     # totals 100 and 104: 4%
    past = (90.0, 95.6)[::order]       # totals 100 and 105.6: 5.6%
    rows = block.check_pairs(_wires(*inside), [("a", "b")])
    print(f"lengths {rows[0][2]:.1f} and {rows[0][3]:.1f} um: {rows[0][6]:.3f}")
    assert rows[0][6] == pytest.approx(0.04)
    with pytest.raises(block.BlockError, match="not routed alike"):
        block.check_pairs(_wires(*past), [("a", "b")])


def test_pair_on_other_layers_fails():
    wires = {"a": [("met2", 10.0)], "b": [("met3", 10.0)]}
    with pytest.raises(block.BlockError, match="met2 against b"):
        block.check_pairs(wires, [("a", "b")])


def test_pair_net_without_wire_fails():
    with pytest.raises(block.BlockError, match="b has no wire"):
        block.check_pairs({"a": [("met2", 1.0)]}, [("a", "b")])


def test_drawn_pairs_are_alike(opamp_design):
    _, drawn = _draw(opamp_design, "opamp")
    for first, second, one, two, layers, _, difference in block.pair_lengths(drawn.wires, opamp_design.cells["opamp"].pairs):
        print(f"opamp: {first} {one:.1f} um, {second} {two:.1f} um on {'/'.join(layers)}: {difference:.2%}")
        assert difference <= block.LENGTH_TOLERANCE


def test_mirrored_pairs_on_the_same_layers(comparator_design):
    # The two nets of a pair cross on different tracks, so their drops differ
    # in length; make wirecap holds their extracted capacitance within 10%
    _, drawn = _draw(comparator_design, "comparator")
    for first, second, one, two, layers, others, difference in block.pair_lengths(
            drawn.wires, comparator_design.cells["comparator"].pairs):
        print(f"comparator: {first} {one:.1f} um, {second} {two:.1f} um on {'/'.join(layers)}: {difference:.2%}")
        assert layers == others
        assert difference <= 0.10


# Trunk order

def test_trunk_order_of_the_opamp(opamp_design):
    cell = opamp_design.cells["opamp"]
    block.check_trunk_order(cell.trunks, cell.pairs, cell.shielded)
    print(f"opamp: {' '.join(cell.trunks)}")


@pytest.mark.parametrize("order, message", [
    (["out", "vss", "inn", "n1", "inp", "out1"], "inn and n1 stand side by side"),
    (["out", "vss", "n1", "inp", "out1", "inn"], "n1 and inp stand side by side"),
    (["out", "n1", "vss", "inn", "inp", "vdd", "out1"], "no supply trunk between out and n1"),
    (["n1", "out1", "vdd", "inn", "inp", "out"], "no supply trunk between out and inn"),
])
def test_trunk_order_faults(order, message):
    with pytest.raises(block.BlockError, match=message):
        block.check_trunk_order(order, [("inn", "inp"), ("n1", "out1")], ["out"])


def test_trunk_list_must_name_every_net(opamp_design):
    cell = opamp_design.cells["opamp"]
    short = design.Cell("opamp", cell.ports, trunks=[net for net in cell.trunks if net != "tail"])
    with pytest.raises(block.BlockError, match="must list"):
        block._trunk_order(short, cell.trunks)
    repeated = design.Cell("opamp", cell.ports, trunks=cell.trunks + ["out"])
    with pytest.raises(block.BlockError, match="only a supply"):
        block._trunk_order(repeated, cell.trunks)
    unknown = design.Cell("opamp", cell.ports, trunks=cell.trunks + ["nowhere"])
    with pytest.raises(block.BlockError, match="name no net"):
        block._trunk_order(unknown, cell.trunks)


# Gate contacts

def _pads(row, heads=False, w=1.0, l=1.0):
    layout = db.Layout()
    layout.dbu = tech.DBU
    canvas = devices.Canvas(layout, "row")
    gates = {finger.gate for finger in row.fingers if not finger.dummy}
    top = {row.fingers[0].gate} if not row.fingers[0].dummy else {row.fingers[1].gate}
    geometry = devices.mos_row(canvas, row, w, l, "n", top, gates - top, heads)
    return geometry


def test_every_gate_has_a_head_at_its_middle():
    row = place.plan_row("AABBBBAA", {"A": ("M1", "d1", "inp", "tail"), "B": ("M2", "d2", "inn", "tail")}, "vdd")
    geometry = _pads(row, l=1.3)
    middles = sorted((x0 + x1) / 2 for finger, x0, x1 in geometry.gates if not finger.dummy)
    pads = sorted(x for _, x, _, _ in geometry.pads)
    print(f"{len(pads)} heads over {len(middles)} gates")
    assert pads == pytest.approx(middles, abs=tech.GRID)
    assert {side for net, _, _, side in geometry.pads if net == "inp"} == {"top"}
    assert {side for net, _, _, side in geometry.pads if net == "inn"} == {"bottom"}


def test_short_gates_of_one_net_share_a_head_contacted_in_its_middle():
    row = place.plan_row("ABBA", {"A": ("MC1", "d2", "inp", "d2"), "B": ("MC2", "d1", "inn", "d1")})
    geometry = _pads(row, heads=True, w=0.42, l=0.15)
    inn = [x for net, x, _, _ in geometry.pads if net == "inn"]
    middles = [(x0 + x1) / 2 for finger, x0, x1 in geometry.gates if finger.gate == "inn"]
    assert inn == pytest.approx([(middles[0] + middles[1]) / 2], abs=tech.GRID)
    assert len([net for net, _, _, _ in geometry.pads if net == "inp"]) == 2


def test_short_gates_of_two_nets_side_by_side_fail():
    row = place.plan_row("AB", {"A": ("M1", "x", "g1", "s"), "B": ("M2", "y", "g2", "s")})
    with pytest.raises(ValueError, match="too close for heads"):
        _pads(row, heads=True, w=0.42, l=0.15)


# Buses

def test_pair_buses_share_a_span(opamp_design):
    _, drawn = _draw(opamp_design, "opamp_pair")
    spans = {net: [length for layer, length in drawn.wires[net] if layer == "met2"] for net in ("inp", "inn", "n1", "out1")}
    print(f"met2 bus lengths {spans}")
    assert spans["inp"] == spans["inn"]
    assert spans["n1"] == spans["out1"]


def test_listed_bus_of_a_missing_net_fails():
    net = route.Net("a", [route.Endpoint(0.0, 0.5, "", 0.26, None)])
    with pytest.raises(route.RouteError, match="no such net"):
        route.place_buses([net], {"top": ["b"]})


def test_net_listed_on_both_sides_gets_two_buses():
    net = route.Net("tail", [route.Endpoint(0.0, 0.5, "", 0.26, None)])
    placed = route.place_buses([net], {"top": ["tail"], "bottom": ["tail"]})
    assert sorted(item.side for item in placed) == ["bottom", "top"]


def test_separate_devices_mirror_in_the_second_half():
    row = place.each_row([("MA", "a", "g1", "s", 0.42, 0.15, 1), ("MB", "b", "g2", "s", 0.42, 0.15, 1)])
    assert [(finger.left, finger.right) for finger in row.fingers] == [("s", "a"), ("b", "s")]
    assert row.breaks == [0]


# The comparator's rings, quad and mirror images

def test_comparator_rings_and_mirror(comparator_design, tmp_path):
    from kimta.layout import inspect

    path = cells.write_cell(comparator_design, "comparator", tmp_path / "comparator.gds")
    rings, quad, (pair, offset) = inspect.check_mirror_cell(comparator_design, "comparator", path)
    for ring in rings:
        print(f"ring of {ring.label}: {ring.polarity}-tap on {ring.net}")
    assert [(ring.polarity, ring.net) for ring in rings] == [("n", "vdd"), ("p", "vss")]
    print(f"quad centroids {quad * 1000:.0f} nm apart, widest mirror pair {pair} at {offset * 1000:.0f} nm")
    assert quad <= tech.GRID and offset <= tech.GRID


# Weaknesses found by the review of this router, kept as cases

@listed_miss("check_pairs compares the set of layers and the total length, not the length on each layer; in the "
             "comparator's stacked rows of commit 3f057e0 d1 had 31.6 um of met1 against 44.6 um for d2")
def test_pair_lengths_are_held_on_each_layer():
    wires = {"a": [("met1", 100.0), ("met4", 1.0)], "b": [("met1", 1.0), ("met4", 100.0)]}
    with pytest.raises(block.BlockError):
        block.check_pairs(wires, [("a", "b")])


@listed_miss("check_trunk_order takes the inputs from the first pair and the drains from the second, so a design "
             "that lists its pairs in another order is not checked")
def test_trunk_order_names_inputs_and_drains():
    with pytest.raises(block.BlockError):
        block.check_trunk_order(["vss", "inp", "d1", "vdd"], [("inp", "inn"), ("x1", "x2"), ("d1", "d2")])
