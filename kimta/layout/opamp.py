# Op-amp layout cells

import klayout.db as db

from kimta.layout import devices, place, route, tech
from kimta.layout.tech import rule

RING_MARGIN = 0.8


def _row_devices(design, cell):
    """(name, drain, gate, source) per letter, a series device as one link per letter."""
    mosfets = [design.devices[name] for name in cell.devices]
    first = mosfets[0]
    for mos in mosfets[1:]:
        if cell.pattern == "each" and (mos.polarity, mos.bulk) != (first.polarity, first.bulk):
            raise ValueError(f"cell {cell.name}: the devices of one row must share polarity and bulk")
        if cell.pattern != "each" and (mos.model, mos.w, mos.l, mos.bulk) != (first.model, first.w, first.l, first.bulk):
            raise ValueError(f"cell {cell.name}: the devices of one row must share model, finger size and bulk")
    if first.series > 1:
        nodes = [first.source] + [f"{first.drain}{index}" for index in range(1, first.series)] + [first.drain]
        links = [(first.name, nodes[index + 1], first.gate, nodes[index]) for index in range(first.series)]
        return first, dict(zip("ABCDEFGH", links))
    return first, {letter: (mos.name, mos.drain, mos.gate, mos.source) for letter, mos in zip("ABCDEFGH", mosfets)}


def design_pairs(design):
    """Every differential pair of nets that a block of the design names."""
    return [pair for cell in design.cells.values() for pair in cell.pairs]


class Drawn:
    """A drawn cell with the points where the block router may land on each net.

    access maps a net to a list of (metal, x, y); wires maps a net to the
    (layer, length) of each wire drawn for it.
    """

    def __init__(self, cell, access, wires=None):
        self.cell = cell
        self.access = access
        self.wires = wires or {}


def _plan(design, cell):
    """The first device of the row and the row of fingers."""
    first, letters = _row_devices(design, cell)
    if cell.pattern == "each":
        mosfets = [design.devices[name] for name in cell.devices]
        return first, place.each_row([(mos.name, mos.drain, mos.gate, mos.source, mos.w, mos.l, mos.fingers)
                                      for mos in mosfets])
    if cell.islands:
        return first, place.separate(cell.row_pattern(design.devices), letters)
    return first, place.plan_row(cell.row_pattern(design.devices), letters, cell.dummy_gate)


def row_cell(layout, design, cell):
    first, row = _plan(design, cell)
    w, l, polarity = first.w, first.l, first.polarity
    canvas = devices.Canvas(layout, cell.name)

    # gates of short fingers, or of more than two nets, get heads of their own
    gates = []
    for finger in row.fingers:
        if not finger.dummy and finger.gate not in gates:
            gates.append(finger.gate)
    shortest = min(finger.l or l for finger in row.fingers)
    heads = cell.heads or cell.pattern == "each" or len(gates) > 2 or shortest + devices.STRIP < 2 * route.PAD_CLEARANCE
    top_gates, bottom_gates = {gates[0]}, set(gates[1:])
    geometry = devices.mos_row(canvas, row, w, l, polarity, top_gates, bottom_gates, heads)

    # straps, buses and the ring
    ring_net = first.bulk
    tap_polarity = "n" if polarity == "p" else "p"

    def make_ring(content):
        inner = content.enlarged(RING_MARGIN, RING_MARGIN)
        outer = devices.tap_ring(canvas, inner.left, inner.bottom, inner.right, inner.top, tap_polarity)
        if polarity == "p":
            devices.nwell(canvas, outer, rule("difftap.10"))
        return outer

    nets = route.place_buses(route.plan_nets(canvas, geometry, ring_net, heads), cell.buses)
    pins, ring = route.route(canvas, geometry, nets, make_ring, design_pairs(design), cell.buses)

    # dummy gates tied to the ring with li
    head_y = geometry.height + devices.BUS_GAP + devices.BUS_HEIGHT / 2
    dummies = [(x0 + x1) / 2 for finger, x0, x1 in geometry.gates if finger.dummy]
    middle = (ring.left + ring.right) / 2
    half = rule("licon.1") / 2 + rule("li.5")
    for x in dummies:
        devices.poly_contact(canvas, x, head_y, metal=False)
        edge = ring.left + devices.RING_TAP / 2 if x < middle else ring.right - devices.RING_TAP / 2
        canvas.box("li", min(x, edge), head_y - half, max(x, edge), head_y + half)

    # pins
    for name, (metal, box) in pins.items():
        canvas.pin(metal, name, *box)
    ring_x = ring.left + devices.RING_TAP / 2
    ring_y = (ring.bottom + ring.top) / 2
    side = devices.RING_METAL / 2
    canvas.pin("met1", ring_net, ring_x - side, ring_y - 0.5, ring_x + side, ring_y + 0.5)

    # landing points: bus ends, pads and the ring's right side
    access, wires = {}, {}
    for net in nets:
        if net.access:
            access.setdefault(net.name, []).append(net.access)
        wires.setdefault(net.name, []).extend(net.wires)
    access.setdefault(ring_net, []).append(("met1", ring.right - 1.0, ring.bottom + devices.RING_TAP / 2))
    return Drawn(canvas.cell, access, wires)


def cap_cell(layout, design, cell):
    cap = design.capacitors[cell.capacitor]
    canvas = devices.Canvas(layout, cell.name)
    bottom, top = devices.mim_cap(canvas, cap.w, cap.l)

    # bottom plate tab outside capm for its pin
    tab = canvas.box("met3", bottom.right - 0.1, bottom.center().y - 0.5, bottom.right + 1.0, bottom.center().y + 0.5)
    canvas.pin("met3", cap.bottom, tab.right - 0.6, tab.bottom, tab.right, tab.top)
    centre = top.center()
    canvas.pin("met4", cap.top, centre.x - 0.5, centre.y - 0.5, centre.x + 0.5, centre.y + 0.5)
    access = {cap.bottom: [("met3", tab.right - 0.3, tab.center().y)], cap.top: [("met4", top.right, centre.y)]}
    return Drawn(canvas.cell, access)
