# Block assembly

from collections import Counter

import klayout.db as db

from kimta.layout import devices, opamp, route, tech
from kimta.layout.tech import rule, snap

GAP = 1.4             # between member rings, above nwell.2a
CHANNEL_GAP = 1.0     # from the members to the first trunk
TRUNK_WIDTH = 0.36
TRUNK_PITCH = 0.8
STUB_WIDTH = 0.34     # met3, a via2 with m3.4 on both sides
BAR_WIDTH = 1.0       # met4 from Cc's top plate to its trunk
RING_MARGIN = 2.0
LENGTH_TOLERANCE = 0.05
SUPPLIES = ("vdd", "vss")
DUMMY_REACH = 5.0     # how far past a pair's own span a dummy stub may lie


class BlockError(ValueError):
    pass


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


def _trunk_order(cell, names):
    """Trunks left to right: the design's order, which may repeat a net as a shield."""
    if not cell.trunks:
        return sorted(names, key=lambda net: (net != "nz", net))
    missing = [net for net in names if net not in cell.trunks]
    if missing:
        raise BlockError(f"block {cell.name}: trunks must list {missing}")
    unknown = [net for net in cell.trunks if net not in names]
    if unknown:
        raise BlockError(f"block {cell.name}: trunks {unknown} name no net of its members")
    repeated = [net for net, count in Counter(cell.trunks).items() if count > 1 and net not in SUPPLIES]
    if repeated:
        raise BlockError(f"block {cell.name}: only a supply may have more than one trunk, not {repeated}")
    return list(cell.trunks)


def check_trunk_order(order, pairs, shielded=(), supplies=SUPPLIES):
    """Raise unless each input trunk stays off the drains and every shielded net lies behind a supply.

    pairs[0] holds the inputs and pairs[1] the drains they drive. No input
    trunk may stand beside a drain trunk, and between each shielded trunk and
    every trunk of a pair net there must be a supply trunk.
    """
    if len(pairs) < 2:
        raise BlockError("the trunk order needs the input pair and the drain pair")
    inputs, drains = set(pairs[0]), set(pairs[1])
    for left, right in zip(order, order[1:]):
        if {left, right} & inputs and {left, right} & drains:
            raise BlockError(f"trunks of {left} and {right} stand side by side")
    nets = {net for pair in pairs for net in pair}
    for net in shielded:
        if net not in order:
            raise BlockError(f"shielded net {net} has no trunk")
        here = order.index(net)
        for index, other in enumerate(order):
            if other not in nets:
                continue
            between = order[min(index, here) + 1:max(index, here)]
            if not any(item in supplies for item in between):
                raise BlockError(f"no supply trunk between {net} and {other}")


def _free_y(low, high, taken, clearance):
    """The y nearest the middle of low..high that keeps clearance from every taken y."""
    middle = (low + high) / 2
    steps = int((high - low) / tech.GRID)
    candidates = sorted((snap(low + index * tech.GRID) for index in range(steps + 1)), key=lambda y: abs(y - middle))
    for y in candidates:
        if all(abs(y - other) >= clearance for other in taken):
            return y
    return None


def pair_lengths(wires, pairs):
    """Per pair, each net's total wire length and layers, and the relative difference."""
    rows = []
    for first, second in pairs:
        if first not in wires or second not in wires:
            raise BlockError(f"pair {first}/{second}: {first if first not in wires else second} has no wire")
        lengths = [sum(length for _, length in wires[net]) for net in (first, second)]
        layers = [sorted({layer for layer, _ in wires[net]}) for net in (first, second)]
        smaller = min(lengths)
        difference = abs(lengths[0] - lengths[1]) / smaller if smaller > 0 else float("inf")
        rows.append((first, second, lengths[0], lengths[1], layers[0], layers[1], difference))
    return rows


def check_pairs(wires, pairs, tolerance=LENGTH_TOLERANCE):
    rows = pair_lengths(wires, pairs)
    bad = [row for row in rows if row[4] != row[5] or not row[6] <= tolerance]
    if bad:
        text = "; ".join(f"{first} {one:.1f} um on {'/'.join(layers_one)} against {second} {two:.1f} um on "
                         f"{'/'.join(layers_two)}" for first, second, one, two, layers_one, layers_two, _ in bad)
        raise BlockError(f"pairs not routed alike: {text}")
    return rows


def member_cell(layout, design, name):
    """A member of a block, which is a row or a capacitor and never a block itself."""
    cell = design.cells[name]
    if cell.devices:
        return opamp.row_cell(layout, design, cell)
    if cell.capacitor:
        return opamp.cap_cell(layout, design, cell)
    raise BlockError(f"member {name} has neither devices nor a capacitor")


def block_cell(layout, design, cell):
    canvas = devices.Canvas(layout, cell.name)

    # draw each member once
    drawn = {member: member_cell(layout, design, member) for member in cell.members}
    width = max(item.cell.dbbox().width() for item in drawn.values())

    # stack the members downward, right edges on the channel
    top = 0.0
    access = {}
    wires = {}
    placements = []
    for member in cell.members:
        box = drawn[member].cell.dbbox()
        for _ in range(design.cells[member].instances):
            dx, dy = snap(width - box.right), snap(top - box.top)
            canvas.cell.insert(db.DCellInstArray(drawn[member].cell.cell_index(), db.DTrans(dx, dy)))
            index = len(placements)
            placements.append((member, snap(box.bottom + dy), snap(box.top + dy), snap(box.right + dx)))
            for net, points in drawn[member].access.items():
                for metal, x, y in points:
                    access.setdefault(net, []).append((metal, snap(x + dx), snap(y + dy), index))
            for net, items in drawn[member].wires.items():
                wires.setdefault(net, []).extend(items)
            top = snap(dy + box.bottom - GAP)
    bottom = top + GAP

    # trunks in a channel to the right
    names = [net for net, points in access.items() if len(points) > 1 or net in cell.ports]
    order = _trunk_order(cell, names)
    if cell.pairs:
        check_trunk_order(order, cell.pairs, cell.shielded)
    trunks = {}
    for index, net in enumerate(order):
        trunks.setdefault(net, []).append(snap(width + CHANNEL_GAP + TRUNK_WIDTH / 2 + index * TRUNK_PITCH))
    missing = [net for net in cell.ports if net not in trunks]
    if missing:
        raise BlockError(f"block {cell.name}: ports {missing} reach no member")
    twin = route.twins(cell.pairs)
    for net in twin:
        if net not in trunks:
            raise BlockError(f"block {cell.name}: pair net {net} has no trunk")

    # every stub reaches the farthest trunk of its net and of its twin
    size = rule("via3.1")
    half = STUB_WIDTH / 2

    def stub_end(net):
        return max(trunks[net] + trunks.get(twin.get(net, net), [])) + size / 2 + rule("via3.5")

    def stub(net, start, end, y):
        """A met3 stub from start to end at y, with via3 onto every trunk of the net."""
        canvas.box("met3", start, y - half, end, y + half)
        for trunk in trunks[net]:
            canvas.box("via3", trunk - size / 2, y - size / 2, trunk + size / 2, y + size / 2)
        spans.setdefault(net, []).append(y)
        return ("met3", snap(end - start))

    spans = {}
    stubs = {}
    for net in order:
        if net in spans:
            continue
        for metal, x, y, index in access[net]:
            if metal == "met4":
                canvas.box("met4", x - 0.1, y - BAR_WIDTH / 2, trunks[net][0], y + BAR_WIDTH / 2)
                wires.setdefault(net, []).append(("met4", snap(trunks[net][0] - x)))
                spans.setdefault(net, []).append(y)
            else:
                _land(canvas, metal, x, y)
                wire = stub(net, x - half, stub_end(net), y)
                stubs.setdefault(net, []).append((index, wire[1]))
                wires.setdefault(net, []).append(wire)

    # dummy stubs where one net of a pair has more stubs in a member than its twin
    clearance = STUB_WIDTH + rule("m3.2")
    for first, second in cell.pairs:
        for net, other in ((first, second), (second, first)):
            for index, (member, low, high, right) in enumerate(placements):
                own = [length for place, length in stubs.get(net, []) if place == index]
                theirs = [length for place, length in stubs.get(other, []) if place == index]
                for length in sorted(theirs, reverse=True)[len(own):]:
                    taken = [y for ys in spans.values() for y in ys]
                    y = _free_y(low + 0.5, high - 0.5, taken, clearance)
                    if y is None:
                        raise BlockError(f"block {cell.name}: no room for a dummy stub of {net} beside {member}")
                    end = stub_end(net)
                    wires.setdefault(net, []).append(stub(net, max(end - length, right + rule("m3.2")), end, y))

    def dummies(net, amount, ys):
        """Dummy stubs of about amount um in all on the net, in the channel between ys."""
        shortest = max(trunks[net]) - min(trunks[net]) + size + 2 * rule("via3.5")
        shortest = max(shortest, tech.snap_up(rule("m3.6") / STUB_WIDTH + tech.GRID))
        drawn = []
        while amount > shortest / 2:
            end = max(trunks[net]) + size / 2 + rule("via3.5")
            length = max(min(amount, end - width - rule("m3.2")), shortest)
            taken = [y for values in spans.values() for y in values]
            y = _free_y(min(ys), max(ys), taken, clearance)
            if y is None:
                # look beside the span too, within the block
                y = _free_y(max(min(ys) - DUMMY_REACH, bottom), min(max(ys) + DUMMY_REACH, 0.0), taken, clearance)
            if y is None:
                raise BlockError(f"block {cell.name}: no room for a dummy stub of {net}")
            drawn.append(stub(net, end - length, end, y))
            amount -= length
        return drawn

    # top up the shorter net of each pair with dummy stubs in the channel
    for first, second in cell.pairs:
        totals = {net: sum(length for _, length in wires[net]) for net in (first, second)}
        net = min(totals, key=totals.get)
        wires[net] += dummies(net, max(totals.values()) - totals[net], spans[first] + spans[second])

    # Balance the capacitance that routing cannot, such as a mirror's gate
    # poly on one net of a pair, with the stored extra wire of that net. It is
    # kept apart from the routed length.
    for net, amount in cell.balance.items():
        if net not in trunks:
            raise BlockError(f"block {cell.name}: balance names {net}, which has no trunk")
        dummies(net, amount, spans[net] + (spans[twin[net]] if net in twin else []))

    # block guard ring of n-tap in n-well, tied to vdd
    channel_right = max(max(xs) for xs in trunks.values()) + TRUNK_WIDTH / 2
    inner = db.DBox(-RING_MARGIN, bottom - RING_MARGIN, channel_right + RING_MARGIN, RING_MARGIN)
    outer = devices.tap_ring(canvas, inner.left, inner.bottom, inner.right, inner.top, "n")
    well = rule("difftap.10") + 0.1
    ring = db.Region(outer.enlarged(well, well).to_itype(tech.DBU)) - \
        db.Region(db.DBox(outer.left + devices.RING_TAP + well, outer.bottom + devices.RING_TAP + well,
                          outer.right - devices.RING_TAP - well, outer.top - devices.RING_TAP - well).to_itype(tech.DBU))
    for polygon in ring.each():
        canvas.polygon("nwell", polygon)
    ring_y = outer.top - devices.RING_TAP / 2
    if "vdd" in trunks:
        for trunk in trunks["vdd"]:
            devices.via_stack(canvas, trunk, ring_y, "met1", "met4")
        spans["vdd"].append(ring_y)

    # trunks, one span for both nets of a pair and the whole block for a
    # supply, so that both sides of a shield see it alike, and the block's pins
    everything = [y for values in spans.values() for y in values]
    for net in order:
        ys = spans[net] + (spans[twin[net]] if net in twin else [])
        if net in SUPPLIES:
            ys = everything
        low, high = min(ys), max(ys)
        for index, trunk in enumerate(trunks[net]):
            canvas.box("met4", trunk - TRUNK_WIDTH / 2, low - 0.5, trunk + TRUNK_WIDTH / 2, high + 0.5)
            if index == 0:
                wires.setdefault(net, []).append(("met4", snap(high - low + 1.0)))
        if net in cell.ports:
            first = trunks[net][0]
            canvas.pin("met4", net, first - TRUNK_WIDTH / 2, high - 0.5, first + TRUNK_WIDTH / 2, high + 0.5)
    check_pairs(wires, cell.pairs)

    # Move the lower-left corner to the origin, where the LEF puts it
    box = canvas.cell.dbbox()
    canvas.cell.transform(db.DTrans(snap(-box.left), snap(-box.bottom)))
    return opamp.Drawn(canvas.cell, {}, wires)
