# Block assembly

import klayout.db as db

from kimta.layout import devices, tech
from kimta.layout.tech import rule, snap

GAP = 3.0             # between member rings, above nwell.2a
CHANNEL_GAP = 2.0     # from the widest member to the first trunk
TRUNK_WIDTH = 0.6
TRUNK_PITCH = 1.4
STUB_WIDTH = 0.34     # met3, a via2 with m3.4 on both sides
BAR_WIDTH = 1.0       # met4 from Cc's top plate to its trunk
RING_MARGIN = 2.0


def _via2_stub(canvas, x, y):
    """via2 with its met2 landing; the stub itself is the met3 above it."""
    size = rule("via2.1a")
    canvas.box("via2", x - size / 2, y - size / 2, x + size / 2, y + size / 2)
    wide = size / 2 + rule("via2.5")
    narrow = size / 2 + rule("via2.4")
    canvas.box("met2", x - wide, y - narrow, x + wide, y + narrow)


def _land(canvas, metal, x, y):
    """Climb from an access point to met3, the layer of every stub."""
    if metal == "met1":
        devices.via_stack(canvas, x, y, "met1", "met2")
    if metal in ("met1", "met2"):
        _via2_stub(canvas, x, y)


def block_cell(layout, design, cell):
    from kimta.layout import opamp

    canvas = devices.Canvas(layout, cell.name)

    # stack the members downward, left edges aligned
    top = 0.0
    access = {}
    right = 0.0
    for member in cell.members:
        drawn = opamp.draw(layout, design, member)
        box = drawn.cell.dbbox()
        for _ in range(design.cells[member].instances):
            dx, dy = snap(-box.left), snap(top - box.top)
            canvas.cell.insert(db.DCellInstArray(drawn.cell.cell_index(), db.DTrans(dx, dy)))
            for net, (metal, x, y) in drawn.access.items():
                access.setdefault(net, []).append((metal, snap(x + dx), snap(y + dy), member))
            right = max(right, box.width())
            top = snap(dy + box.bottom - GAP)
    bottom = top + GAP

    # one met4 trunk per net in a channel to the right, nz first so that
    # Cc's top plate reaches it without crossing another trunk
    names = sorted(net for net, points in access.items() if len(points) > 1 or net in cell.ports)
    names.sort(key=lambda net: net != "nz")
    trunk_x = {net: snap(right + CHANNEL_GAP + TRUNK_WIDTH / 2 + index * TRUNK_PITCH)
               for index, net in enumerate(names)}
    spans = {}
    for net in names:
        for metal, x, y, member in access[net]:
            if metal == "met4":
                canvas.box("met4", x - 0.1, y - BAR_WIDTH / 2, trunk_x[net], y + BAR_WIDTH / 2)
            else:
                _land(canvas, metal, x, y)
                half = STUB_WIDTH / 2
                size = rule("via3.1")
                end = trunk_x[net] + size / 2 + rule("via3.5")
                canvas.box("met3", x - half, y - half, end, y + half)
                canvas.box("via3", trunk_x[net] - size / 2, y - size / 2, trunk_x[net] + size / 2, y + size / 2)
            spans.setdefault(net, []).append(y)

    # block guard ring of n-tap in n-well, tied to vdd
    channel_right = max(trunk_x.values()) + TRUNK_WIDTH / 2
    inner = db.DBox(-RING_MARGIN, bottom - RING_MARGIN, channel_right + RING_MARGIN, RING_MARGIN)
    outer = devices.tap_ring(canvas, inner.left, inner.bottom, inner.right, inner.top, "n")
    well = rule("difftap.10") + 0.1
    ring = db.Region(outer.enlarged(well, well).to_itype(tech.DBU)) - \
        db.Region(db.DBox(outer.left + devices.RING_TAP + well, outer.bottom + devices.RING_TAP + well,
                          outer.right - devices.RING_TAP - well, outer.top - devices.RING_TAP - well).to_itype(tech.DBU))
    for polygon in ring.each():
        canvas.polygon("nwell", polygon)
    ring_y = outer.top - devices.RING_TAP / 2
    if "vdd" in trunk_x:
        devices.via_stack(canvas, trunk_x["vdd"], ring_y, "met1", "met4")
        spans["vdd"].append(ring_y)

    # trunks and the block's pins
    for net in names:
        low, high = min(spans[net]), max(spans[net])
        half = TRUNK_WIDTH / 2
        canvas.box("met4", trunk_x[net] - half, low - 0.5, trunk_x[net] + half, high + 0.5)
        if net in cell.ports:
            canvas.pin("met4", net, trunk_x[net] - half, high - 0.5, trunk_x[net] + half, high + 0.5)
    missing = [net for net in cell.ports if net not in trunk_x]
    if missing:
        raise ValueError(f"block {cell.name}: ports {missing} reach no member")

    # Move the lower-left corner to the origin, where the LEF puts it
    box = canvas.cell.dbbox()
    canvas.cell.transform(db.DTrans(snap(-box.left), snap(-box.bottom)))
    return opamp.Drawn(canvas.cell, {})
