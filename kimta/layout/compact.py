# Mirrored floorplan of a dynamic block

from dataclasses import dataclass, field

import klayout.db as db

from kimta.layout import devices, opamp, place, tech
from kimta.layout.tech import rule, snap

DEVICE_GAP = 0.4      # between the outlines of two devices in a row
TRACK_WIDTH = 0.3     # met2 track, a via2 with via2.4 on both sides
TRACK_PITCH = 0.46      # two via landings of met1 on neighbouring tracks keep m1.2
TRACK_EDGE = 0.45     # from a row's outline to the nearest track centre
TRACK_OVERHANG = 0.3  # met2 past the outer drop or riser
TRACK_GAP = 0.5       # between two tracks on one line
DROP = devices.STRAP  # met1 landing of a via on a track
DROP_LINE = 0.17      # met1 from a strip or a gate pad to its landing
DROP_CLEARANCE = DROP + rule("m1.2")
RISER_WIDTH = 0.34    # met3, a via2 with m3.4 on both sides
RISER_PITCH = RISER_WIDTH + rule("m3.2") + 0.05
RING_GAP = 0.4        # from the content to the p-tap ring
RING_TOP_GAP = 0.3    # from the NMOS heads to the p-tap ring
RING_MARGIN = 1.0     # from the content to the guard ring
WELL_GAP = 0.25       # from the p-tap ring to the edge of the PMOS well
VIA_REACH = rule("via.1a") / 2 + rule("via.5a")


class FloorplanError(ValueError):
    pass


@dataclass
class Terminal:
    net: str
    x: float
    y: float          # where the drop starts
    # "strip" and "down" drop from a strap or a pad below a row, "rise" and
    # "gate" climb from a strap or a pad above it, "head" and "link" are the
    # li heads that a gate strap joins
    kind: str


@dataclass
class Placed:
    """A device cell in the block: its outline and its terminals in block coordinates."""
    name: str
    box: object
    terminals: list = field(default_factory=list)
    cell: object = None
    trans: object = None


@dataclass
class Channel:
    """Tracks between two rows, each net on one track."""
    top: float = 0.0
    bottom: float = 0.0
    spans: dict = field(default_factory=dict)   # net: [x0, x1]
    drops: dict = field(default_factory=dict)   # net: [Terminal]
    track: dict = field(default_factory=dict)   # net: track index, 0 nearest the row above
    count: int = 0

    def y(self, net):
        return snap(self.top - TRACK_EDGE - self.track[net] * TRACK_PITCH)


# Devices

def fingers_of(mos, roles=("drain", "gate", "source")):
    """A device's row of fingers on one island, sources outermost."""
    letters = {"A": (mos.name,) + roles}
    return place.plan_row("A" * mos.fingers, letters)


def quad_row(design, cell, pattern):
    first, second = (design.devices[name] for name in cell.quad)
    letters = {"A": (first.name, first.drain, first.gate, first.source),
               "B": (second.name, second.drain, second.gate, second.source)}
    return place.plan_row(pattern, letters)


def strip_shares(row):
    """(finger, left share, right share) of every finger of a row, keyed by device.

    A strip between two fingers of one island counts half for each.
    """
    shares = {}
    index = 0
    for nets in row.strips():
        count = len(nets) - 1
        for position in range(count):
            finger = row.fingers[index]
            left = 0.5 if position > 0 else 1.0
            right = 0.5 if position < count - 1 else 1.0
            shares.setdefault(finger.device, []).append((finger, left, right))
            index += 1
    return shares


def finger_shares(design, cell):
    """(drain, source) diffusion share of every finger that the floorplan draws."""
    rows = [quad_row(design, cell, pattern) for pattern in cell.quad_rows]
    names = [name for row in cell.rows for name in row if name] + list(cell.twins.values())
    for name in names:
        if design.devices[name].fingers:
            rows.append(fingers_of(design.devices[name]))
    result = {}
    for row in rows:
        for device, items in strip_shares(row).items():
            mos = design.devices[device]
            for finger, left, right in items:
                drain_left = finger.left in ("drain", mos.drain) and finger.left != mos.source
                result.setdefault(device, []).append((left, right) if drain_left else (right, left))
    return result


def device_cell(layout, name, row, w, l, polarity, top="pad", bottom="none", rising=()):
    """A row of fingers with every gate headed above it, and below it as well unless bottom is "none".

    A head is li only ("li") or carries met1 ("pad"). A met1 pad keeps a
    drop's clearance from every strip whose net is in rising, sliding along
    its head away from one such strip; a gate between two gets no pad. A pad
    below the row needs that clearance from both its strips, which always
    drop. Returns the cell, its terminals (carrying the row's roles or nets)
    and whether every gate got the pad it was asked for.
    """
    canvas = devices.Canvas(layout, name)
    geometry = devices.mos_row(canvas, row, w, l, polarity, set(), set(), heads=True)
    terminals = []
    strips = []
    for (net, x), strap in zip(geometry.strips, geometry.straps):
        terminals.append(Terminal(net, x, strap.bottom, "strip"))
        terminals.append(Terminal(net, x, strap.top, "rise"))
        strips.append((net, x))
    complete = True

    # heads above the row
    for net, x, y, _ in geometry.pads:
        terminals.append(Terminal(net, x, y, "head"))
        near = [(strip_x, strip_net) for strip_net, strip_x in strips if abs(strip_x - x) < DROP_CLEARANCE - 1e-9]
        blocking = [strip_x for strip_x, strip_net in near if strip_net in rising]
        if top == "li" or len(blocking) > 1:
            devices.poly_contact(canvas, x, y, metal=False)
            complete = complete and top == "li"
            continue
        pad_x = x
        if blocking:
            pad_x = tech.snap_up(blocking[0] + DROP_CLEARANCE) if x > blocking[0] else \
                -tech.snap_up(-(blocking[0] - DROP_CLEARANCE))
            low, high = min(x, pad_x) - devices.HEAD / 2, max(x, pad_x) + devices.HEAD / 2
            canvas.box("poly", low, y - devices.BUS_HEIGHT / 2, high, y + devices.BUS_HEIGHT / 2)
            if pad_x != x:
                half = rule("licon.1") / 2 + rule("li.5")
                canvas.box("li", min(x, pad_x) - half, y - half, max(x, pad_x) + half, y + half)
        devices.poly_contact(canvas, pad_x, y)
        terminals.append(Terminal(net, pad_x, y, "gate"))

    # heads below the row, where the li strap to the NMOS device below starts
    if bottom != "none":
        y0, y1 = -devices.BUS_GAP - devices.BUS_HEIGHT, -devices.BUS_GAP
        middle_y = snap((y0 + y1) / 2)
        for finger, x0, x1 in geometry.gates:
            middle = snap((x0 + x1) / 2)
            stem = min(x1 - x0, devices.HEAD) / 2
            canvas.box("poly", middle - stem, y0, middle + stem, -rule("poly.8"))
            canvas.box("poly", middle - devices.HEAD / 2, y0, middle + devices.HEAD / 2, y1)
            clear = all(abs(strip_x - middle) >= DROP_CLEARANCE - 1e-9 for _, strip_x in strips)
            metal = bottom == "pad" and clear
            complete = complete and (bottom == "li" or clear)
            devices.poly_contact(canvas, middle, middle_y, metal=metal)
            terminals.append(Terminal(finger.gate, middle, middle_y, "link"))
            if metal:
                terminals.append(Terminal(finger.gate, middle, middle_y, "down"))
    return canvas.cell, terminals, complete


def _trial(design, name, **options):
    """Whether a device gets every pad asked for, drawn in a scratch layout."""
    scratch = db.Layout()
    scratch.dbu = tech.DBU
    mos = design.devices[name]
    return device_cell(scratch, name, fingers_of(mos), mos.w, mos.l, mos.polarity, **options)[2]


def _prepare(cell, terminals, x, mirror, nets, name):
    """A device cell with its left edge at x, mirrored about its own vertical axis when asked."""
    box = cell.dbbox()
    trans = db.DTrans(db.DTrans.M90, snap(x + box.right), 0.0) if mirror else db.DTrans(snap(x - box.left), 0.0)
    placed = Placed(name, db.DBox(snap(x), box.bottom, snap(x + box.width()), box.top))
    placed.cell, placed.trans = cell, trans
    for item in terminals:
        point = trans * db.DPoint(item.x, item.y)
        placed.terminals.append(Terminal(nets.get(item.net, item.net), snap(point.x), snap(point.y), item.kind))
    return placed


def _insert(block, placed, dy):
    trans = db.DTrans(0.0, dy) * placed.trans
    block.cell.insert(db.DCellInstArray(placed.cell.cell_index(), trans))
    placed.box = placed.box.moved(0, dy)
    for terminal in placed.terminals:
        terminal.y = snap(terminal.y + dy)


def _roles(mos):
    return {"drain": mos.drain, "gate": mos.gate, "source": mos.source}


def _offsets(terminals, kind):
    return sorted(round(item.x, 3) for item in terminals if item.kind == kind)


# Rows

def draw_quad(layout, design, cell):
    rows = []
    mos = design.devices[cell.quad[0]]
    for index, pattern in enumerate(cell.quad_rows):
        drawn, terminals, _ = device_cell(layout, f"{cell.name}_quad{index + 1}", quad_row(design, cell, pattern),
                                          mos.w, mos.l, mos.polarity)
        width = drawn.dbbox().width()
        rows.append([_prepare(drawn, [item for item in terminals if item.kind in ("strip", "gate")],
                              -width / 2, False, {}, f"quad{index + 1}")])
    return rows


def _rising(mos):
    """Roles of an NMOS device's strips that rise into the gap, every one but those on vss."""
    return {role for role, net in (("drain", mos.drain), ("source", mos.source)) if net != "vss"}


def column_access(design, top, bottom):
    """Where each device of a column is headed, as device_cell options.

    A gate is reached in the gap below the PMOS row where it can be: from a
    pad on the NMOS head, else from a pad below the PMOS row, and otherwise
    from the channel above the PMOS row (or an li stem up to it). Two devices
    of one column with different gates are each reached on their own from
    the gap, the PMOS gate from above only where its pad finds no room below.
    """
    pmos = design.devices[top] if top and design.devices[top].fingers else None
    nmos = design.devices[bottom] if bottom and design.devices[bottom].fingers else None
    options = {}

    # two gates in one column: the NMOS gate from the gap, the PMOS gate from above
    if pmos and nmos and pmos.gate != nmos.gate:
        if not _trial(design, nmos.name, top="pad", rising=_rising(nmos)):
            raise FloorplanError(f"{nmos.name} shares a column with {pmos.name} but not its gate, and its own gate "
                                 f"has no room for a pad")
        options[nmos.name] = {"top": "pad", "rising": _rising(nmos)}
        if _trial(design, pmos.name, top="li", bottom="pad"):
            options[pmos.name] = {"top": "li", "bottom": "pad"}
        else:
            options[pmos.name] = {"top": "pad", "bottom": "none"}
        return options, "split"
    if nmos and _trial(design, nmos.name, top="pad", rising=_rising(nmos)):
        options[nmos.name] = {"top": "pad", "rising": _rising(nmos)}
        if pmos:
            options[pmos.name] = {"top": "li", "bottom": "li"}
        return options, "gap"
    if pmos and _trial(design, pmos.name, top="li", bottom="pad"):
        options[pmos.name] = {"top": "li", "bottom": "pad"}
        where = "gap"
    elif pmos:
        options[pmos.name] = {"top": "pad", "bottom": "li" if nmos else "none"}
        where = "above"
    else:
        where = "stem"
    if nmos:
        options[nmos.name] = {"top": "li", "rising": _rising(nmos)}
    return options, where


def draw_columns(layout, design, cell):
    """The PMOS and the NMOS row below the quad, in columns whose gates line up.

    Returns both rows of placed devices and the li stems of NMOS devices whose
    gates can be reached only from above, as (net, x, y of the NMOS head).
    """
    upper, lower = cell.rows
    if len(upper) != len(lower):
        raise FloorplanError(f"cell {cell.name}: the PMOS and NMOS rows must list as many columns")
    prows, nrows, stems = [], [], []
    edge = None
    for index, (top, bottom) in enumerate(zip(upper, lower)):
        for side, name in (("p", top), ("n", bottom)):
            if name and design.devices[name].polarity != side:
                raise FloorplanError(f"cell {cell.name}: {name} stands in the {side.upper()}MOS row")
        options, where = column_access(design, top, bottom)
        drawn = {}
        for side, name in (("p", top), ("n", bottom)):
            if name in options:
                mos = design.devices[name]
                drawn[side] = (mos,) + device_cell(layout, f"{cell.name}_{name}", fingers_of(mos), mos.w, mos.l,
                                                   mos.polarity, **options[name])[:2]
        if not drawn:
            continue
        width = max(item[1].dbbox().width() for item in drawn.values())
        centred = index == 0 and (top in cell.centre or bottom in cell.centre)
        if centred:
            middle = 0.0
            edge = width / 2 + DEVICE_GAP
        else:
            if edge is None:
                edge = DEVICE_GAP / 2
            middle = -(edge + width / 2)
            edge = edge + width + DEVICE_GAP
        for side, (mos, drawn_cell, terminals) in drawn.items():
            box = drawn_cell.dbbox()
            left = snap(middle - box.width() / 2)
            target = prows if side == "p" else nrows
            target.append(_prepare(drawn_cell, terminals, left, False, _roles(mos), mos.name))
            if not centred:
                twin = design.devices[cell.twins[mos.name]]
                if twin.fingers != mos.fingers:
                    raise FloorplanError(f"cell {cell.name}: twins {mos.name} and {twin.name} have {mos.fingers} and "
                                         f"{twin.fingers} fingers")
                target.append(_prepare(drawn_cell, terminals, snap(-left - box.width()), True, _roles(twin), twin.name))

        # gates of one column must meet
        if "p" in drawn and "n" in drawn and where != "split":
            if _offsets(prows[-1].terminals, "link") != _offsets(nrows[-1].terminals, "head"):
                raise FloorplanError(f"cell {cell.name}: the gates of {top} and {bottom} do not line up")
        elif where == "stem":
            for item in (nrows[-2:] if not centred else nrows[-1:]):
                stems += [(terminal.net, terminal.x, terminal.y) for terminal in item.terminals
                          if terminal.kind == "head"]
    if not prows or not nrows:
        raise FloorplanError(f"cell {cell.name}: the columns draw no PMOS or no NMOS device")
    return prows, nrows, stems


# Channels

def assign_tracks(channel, spans, above, below, twins=None, lead=()):
    """Put the nets of a channel on tracks, left edge first, honouring drops that cross.

    above and below list the drops of the row above (strips, going down) and
    of the row below (gates, going up). A drop from above that stands within
    a drop's clearance of one from below must end on a higher track. The twin
    of a net on one track goes first on the next, so that the two nets of a
    pair lie side by side. Twins that do not overlap share a track, as do the
    two halves of a mirrored net, so that each is the other's mirror image.
    Nets in lead take the first track where they can, next to the row above.
    """
    twins = twins or {}
    over = {net: set() for net in spans}
    for upper in above:
        for lower in below:
            if upper.net != lower.net and abs(upper.x - lower.x) < DROP_CLEARANCE - 1e-9:
                if upper.net in spans and lower.net in spans:
                    over[lower.net].add(upper.net)
    placed, remaining, track, previous = set(), set(spans), 0, []
    while remaining:
        ready = sorted((net for net in remaining if over[net] <= placed), key=lambda net: (spans[net][0], net))
        if not ready:
            raise FloorplanError(f"drops of {sorted(remaining)} cross each other both ways; no track order exists")
        due = [net for net in ready if twins.get(net) in previous]
        if track == 0:
            due = [net for net in ready if net in lead] + due
        chosen = []

        # the two halves of a mirrored net share a track, or wait together
        def fits(net):
            low, high = spans[net]
            return all(low >= spans[other][1] + TRACK_GAP or high + TRACK_GAP <= spans[other][0] for other in chosen)

        for net in due + [net for net in ready if net not in due]:
            if net in chosen:
                continue
            halves = [other for other in spans if HALF in net and base_net(other) == base_net(net)]
            twin = twins.get(net)
            apart = twin in spans and (spans[net][0] >= spans[twin][1] + TRACK_GAP or
                                       spans[net][1] + TRACK_GAP <= spans[twin][0])
            group = halves or ([net, twin] if apart else [net])
            if all(other in ready for other in group) and all(fits(other) for other in group):
                chosen.extend(group)
        for net in chosen:
            channel.track[net] = track
        placed |= set(chosen)
        remaining -= set(chosen)
        previous = chosen
        track += 1
    channel.count = track


def riser_positions(channels, pairs, preferred, mirrored=(), starts=None):
    """The x of each met3 riser of every net that has tracks in more than one channel.

    The two nets of a pair rise at mirror positions. A net in mirrored, whose
    drops are their own mirror image, rises on the axis or at both mirror
    positions, so that it couples alike to both nets of every pair.
    """
    reach = {}
    for index, channel in enumerate(channels):
        for net in channel.spans:
            low, high = reach.get(net, (index, index))
            reach[net] = (min(low, index), max(high, index))
    needed = [net for net, (low, high) in reach.items() if high > low]
    twin = {}
    for first, second in pairs:
        twin[first], twin[second] = second, first
    order = sorted(needed, key=lambda net: (net not in twin, net not in mirrored, net in twin and twin[net] < net, net))
    chosen = {}

    def free(net, x):
        low, high = reach[net]
        return all(abs(x - other) >= RISER_PITCH - 1e-9 for item, xs in chosen.items() for other in xs
                   if not (reach[item][1] < low or reach[item][0] > high))

    for net in order:
        if net in chosen:
            continue
        paired = net in twin and twin[net] in needed
        split = net in (starts or {})
        start = starts[net] if split else 0.0 if net in mirrored else preferred[net]
        for step in range(4000):
            candidates = [snap(start + step * tech.GRID), snap(start - step * tech.GRID)]
            if paired or split:
                candidates = [x for x in candidates if x != 0]
            found = None
            for x in candidates:
                if not free(net, x):
                    continue
                if paired and not (free(twin[net], -x) and abs(2 * x) >= RISER_PITCH):
                    continue
                if net in mirrored and x != 0 and not (free(net, -x) and abs(2 * x) >= RISER_PITCH):
                    continue
                found = x
                break
            if found is not None:
                chosen[net] = [found, -found] if net in mirrored and found != 0 else [found]
                if paired:
                    chosen[twin[net]] = [-found]
                break
        else:
            raise FloorplanError(f"no room for the riser of {net}")
    return chosen, reach


HALF = "#"


def base_net(name):
    """The net that a track carries, where a mirrored net runs in two halves."""
    return name.split(HALF)[0]


def split_starts(channels, mirrored, pairs):
    """Where the risers of a mirrored net start their search, for each net that some channel can split.

    A channel splits a net whose drops there all lie outside those of every
    pair, and its risers then start at the innermost of those drops, so that
    neither half runs beside the pairs' tracks.
    """
    starts = {}
    paired = {net for pair in pairs for net in pair}
    present = {net: [index for index, channel in enumerate(channels) if net in channel.drops] for net in mirrored}
    for net in sorted(mirrored):
        if len(present[net]) < 2:
            continue
        inner = []
        for index in present[net]:
            channel = channels[index]
            reach = max([abs(drop.x) for other in paired for drop in channel.drops.get(other, [])], default=0.0)
            innermost = min(abs(drop.x) for drop in channel.drops[net])
            if innermost > reach + TRACK_GAP:
                inner.append(innermost)
        if inner:
            starts[net] = snap(min(inner))
    return starts


def self_mirrored(channels, pairs):
    """Nets outside the pairs whose drops in every channel are their own mirror image about the axis."""
    paired = {net for pair in pairs for net in pair}
    nets = {net for channel in channels for net in channel.drops} - paired
    result = set()
    for net in nets:
        if all(sorted(round(drop.x, 3) for drop in channel.drops.get(net, [])) ==
               sorted(round(-drop.x, 3) for drop in channel.drops.get(net, [])) for channel in channels):
            result.add(net)
    return result


# Block

def _stem_pad(canvas, x, y):
    """li to met1 at the top of an li stem, as a poly contact draws it without the poly."""
    half = rule("licon.1") / 2 + rule("li.5")
    canvas.box("li", x - half, y - half, x + half, y + half)
    mcon = rule("ct.1") / 2
    canvas.box("mcon", x - mcon, y - mcon, x + mcon, y + mcon)
    canvas.box("met1", x - devices.PAD_X / 2, y - devices.PAD_Y / 2, x + devices.PAD_X / 2, y + devices.PAD_Y / 2)


def _stack(channel, top):
    channel.top = top
    channel.bottom = snap(top - 2 * TRACK_EDGE - max(channel.count - 1, 0) * TRACK_PITCH)
    return channel.bottom


def mirror_cell(layout, design, cell):
    block = devices.Canvas(layout, cell.name)
    quad = draw_quad(layout, design, cell)
    prow, nrow, stems = draw_columns(layout, design, cell)
    pad_level = max(item.y for placed in prow for item in placed.terminals if item.kind == "head")

    # terminals of each channel: gates of the row below, strips of the row above
    channels = [Channel() for _ in range(4)]

    def add(index, terminal):
        channels[index].drops.setdefault(terminal.net, []).append(terminal)

    for index, row in enumerate(quad):
        for terminal in row[0].terminals:
            add(index if terminal.kind == "gate" else index + 1, terminal)
    for placed in prow:
        for terminal in placed.terminals:
            if terminal.kind in ("gate", "strip", "down"):
                add(2 if terminal.kind == "gate" else 3, terminal)
    stem_pads = [Terminal(net, x, pad_level, "gate") for net, x, _ in stems]
    for terminal in stem_pads:
        add(2, terminal)
    for placed in nrow:
        for terminal in placed.terminals:
            if terminal.kind == "rise" and terminal.net != "vss" or terminal.kind == "gate":
                add(3, terminal)
    for channel in channels:
        for net, drops in channel.drops.items():
            xs = [drop.x for drop in drops]
            channel.spans[net] = [min(xs), max(xs)]

    # risers between channels, pairs as mirror images
    preferred = {}
    for channel in channels:
        for net, drops in channel.drops.items():
            preferred.setdefault(net, []).extend(drop.x for drop in drops)
    preferred = {net: snap(sum(xs) / len(xs)) for net, xs in preferred.items()}
    mirrored = self_mirrored(channels, cell.pairs)
    starts = split_starts(channels, mirrored - set(cell.ports), cell.pairs)
    risers, _ = riser_positions(channels, cell.pairs, preferred, mirrored, starts)
    for net, xs in risers.items():
        for channel in channels:
            if net in channel.spans:
                channel.spans[net] = [min([channel.spans[net][0]] + xs), max([channel.spans[net][1]] + xs)]

    # a mirrored net with no drop on the axis runs in two halves, each to its own riser
    paired = {net for pair in cell.pairs for net in pair}
    for net in starts:
        for channel in channels:
            drops = channel.drops.get(net, [])
            reach = max([abs(drop.x) for other in paired for drop in channel.drops.get(other, [])], default=0.0)
            if not drops or min(abs(drop.x) for drop in drops) <= reach + TRACK_GAP:
                continue
            del channel.drops[net], channel.spans[net]
            for side, sign in (("left", -1), ("right", 1)):
                half = [drop for drop in drops if drop.x * sign > 0]
                for drop in half:
                    drop.net = f"{net}{HALF}{side}"
                xs = [drop.x for drop in half] + [x for x in risers[net] if x * sign > 0]
                channel.drops[f"{net}{HALF}{side}"] = half
                channel.spans[f"{net}{HALF}{side}"] = [min(xs), max(xs)]
    for channel in channels:
        for net in channel.spans:
            low, high = channel.spans[net]
            if high - low < 2 * TRACK_OVERHANG:
                middle = (low + high) / 2
                low, high = middle - TRACK_OVERHANG, middle + TRACK_OVERHANG
            channel.spans[net] = [snap(low - TRACK_OVERHANG), snap(high + TRACK_OVERHANG)]

    # a lone terminal that is no port has nothing to join
    for channel in channels:
        for net, drops in channel.drops.items():
            if len(drops) == 1 and base_net(net) not in risers and net not in cell.ports:
                raise FloorplanError(f"cell {cell.name}: net {net} has one terminal and nowhere to go")

    twin = {}
    for first, second in cell.pairs:
        twin[first], twin[second] = second, first

    # vdd takes a line of its own, because its track runs to both sides of the guard ring
    for channel in channels:
        if "vdd" in channel.spans:
            channel.spans["vdd"] = [-1e6, 1e6]
        above = [drop for drops in channel.drops.values() for drop in drops if drop.kind in ("strip", "down")]
        below = [drop for drops in channel.drops.values() for drop in drops if drop.kind not in ("strip", "down")]
        assign_tracks(channel, channel.spans, above, below, twin, cell.lead)

    # stack the quad, the channels and the PMOS row from the top down
    y = _stack(channels[0], 0.0)
    offsets = []
    for index, row in enumerate(quad):
        base = snap(y - row[0].box.top)
        offsets.append(base)
        y = _stack(channels[index + 1], snap(base + row[0].box.bottom))
    pbase = snap(y - max(item.box.top for item in prow))

    # the gap below the PMOS row: its tracks, then the ring's top side and the NMOS row
    gap = channels[3]
    gap.top = snap(pbase - 0.35 + TRACK_EDGE)
    last = snap(gap.top - TRACK_EDGE - max(gap.count - 1, 0) * TRACK_PITCH)
    strap_top = max(item.y for placed in nrow for item in placed.terminals if item.kind == "rise")
    ntop = max(item.box.top for item in nrow)
    pbottom = min(item.box.bottom for item in prow)
    ring_tap = devices.RING_TAP
    nbase = min(last - 0.32 - strap_top,
                pbase + pbottom - 0.1 - ring_tap - RING_TOP_GAP - ntop,
                pbase - rule("difftap.8") - WELL_GAP - ring_tap - RING_TOP_GAP - ntop)
    nbase = snap(nbase)
    gap.bottom = snap(nbase + ntop)
    ring_inner_top = snap(nbase + ntop + RING_TOP_GAP)
    well_bottom = snap(ring_inner_top + ring_tap + WELL_GAP)

    # place every device
    for index, row in enumerate(quad):
        _insert(block, row[0], offsets[index])
    for placed in prow:
        _insert(block, placed, pbase)
    for placed in nrow:
        _insert(block, placed, nbase)
    for terminal in stem_pads:
        terminal.y = snap(pad_level + pbase)

    # li straps from each PMOS gate to the NMOS gate below, and stems of the lone NMOS gates
    half = rule("li.1") / 2
    links = sorted((item.x, item.y) for placed in prow for item in placed.terminals if item.kind == "link")
    heads = sorted((item.x, item.y) for placed in nrow for item in placed.terminals if item.kind == "head")
    stem_x = {round(x, 3) for _, x, _ in stems}
    padded = {round(item.x, 3) for placed in nrow if any(term.kind == "gate" for term in placed.terminals)
              for item in placed.terminals if item.kind == "head"}
    for x, y_head in heads:
        if round(x, 3) in stem_x:
            top = snap(pad_level + pbase)
            block.box("li", x - half, y_head, x + half, top)
            _stem_pad(block, x, top)
            continue
        match = [y_link for x_link, y_link in links if abs(x_link - x) < 1e-6]
        if not match and round(x, 3) in padded:
            continue
        if len(match) != 1:
            raise FloorplanError(f"cell {cell.name}: the NMOS gate at x = {x:.3f} um has no PMOS gate above it")
        block.box("li", x - half, y_head, x + half, match[0])

    # tracks, drops and vias
    via, via2 = rule("via.1a"), rule("via2.1a")
    wires = {}
    for channel in channels:
        for track, (x0, x1) in channel.spans.items():
            ty = channel.y(track)
            net = base_net(track)
            wires.setdefault(net, [])
            if net != "vdd":
                block.box("met2", x0, ty - TRACK_WIDTH / 2, x1, ty + TRACK_WIDTH / 2)
                wires[net].append(("met2", snap(x1 - x0)))
            landed = []
            for drop in sorted(channel.drops.get(track, []), key=lambda item: item.x):
                pad = drop.kind in ("gate", "down")
                reach = devices.PAD_Y / 2 if pad else 0.0
                width = devices.PAD_X if pad else DROP
                if drop.kind in ("strip", "down"):
                    block.box("met1", drop.x - DROP_LINE / 2, ty, drop.x + DROP_LINE / 2, drop.y + 0.01)
                    block.box("met1", drop.x - DROP / 2, ty - VIA_REACH, drop.x + DROP / 2, ty + VIA_REACH)
                    wires[net].append(("met1", snap(drop.y - ty)))
                    gap = drop.y - reach - (ty + VIA_REACH)
                else:
                    start = drop.y - 0.01 if drop.kind == "rise" else drop.y
                    block.box("met1", drop.x - DROP_LINE / 2, start, drop.x + DROP_LINE / 2, ty)
                    block.box("met1", drop.x - DROP / 2, ty - VIA_REACH, drop.x + DROP / 2, ty + VIA_REACH)
                    wires[net].append(("met1", snap(ty - drop.y)))
                    gap = ty - VIA_REACH - (drop.y + reach)

                # fill a notch between a landing and its own strap or pad
                if 0 < gap < rule("m1.2"):
                    block.box("met1", drop.x - width / 2, min(drop.y, ty), drop.x + width / 2, max(drop.y, ty))

                # two drops of one net closer than a via pitch share the via of the first
                near = [x for x in landed if drop.x - x < via + rule("via.2")]
                if near:
                    block.box("met1", near[0], ty - VIA_REACH, drop.x, ty + VIA_REACH)
                    continue
                block.box("via", drop.x - via / 2, ty - via / 2, drop.x + via / 2, ty + via / 2)
                landed.append(drop.x)

    # risers on met3
    for net, xs in risers.items():
        reach = via2 / 2 + rule("m3.4") + 0.035
        for x in xs:
            side = f"{net}{HALF}{'right' if x > 0 else 'left'}"
            ys = [channel.y(net if net in channel.spans else side) for channel in channels
                  if net in channel.spans or side in channel.spans]
            low, high = min(ys), max(ys)
            block.box("met3", x - RISER_WIDTH / 2, low - reach, x + RISER_WIDTH / 2, high + reach)
            wires[net].append(("met3", snap(high - low)))
            for ty in ys:
                block.box("via2", x - via2 / 2, ty - via2 / 2, x + via2 / 2, ty + via2 / 2)

    # p-tap ring around the NMOS row, bare on its top side where the straps cross
    content = db.DBox(min(item.box.left for item in nrow), min(item.box.bottom for item in nrow),
                      max(item.box.right for item in nrow), ring_inner_top)
    ptap = devices.tap_ring(block, snap(content.left - RING_GAP), snap(content.bottom - RING_GAP),
                            snap(content.right + RING_GAP), ring_inner_top, "p", open_top=True)
    ring_y = ptap.bottom + ring_tap / 2
    for placed in nrow:
        for terminal in placed.terminals:
            if terminal.net == "vss" and terminal.kind == "strip":
                block.box("met1", terminal.x - DROP / 2, ring_y, terminal.x + DROP / 2, terminal.y + 0.01)
                wires.setdefault("vss", []).append(("met1", snap(terminal.y - ring_y)))
    side = devices.RING_METAL / 2
    block.pin("met1", "vss", ptap.center().x - 0.5, ring_y - side, ptap.center().x + 0.5, ring_y + side)

    # guard ring of n-tap in n-well on vdd, and the PMOS well joined to it
    inner = block.cell.dbbox().enlarged(RING_MARGIN, RING_MARGIN)
    outer = devices.tap_ring(block, inner.left, inner.bottom, inner.right, inner.top, "n")
    well = rule("difftap.10") + 0.1
    band = db.Region(outer.enlarged(well, well).to_itype(tech.DBU)) - \
        db.Region(db.DBox(outer.left + ring_tap + well, outer.bottom + ring_tap + well,
                          outer.right - ring_tap - well, outer.top - ring_tap - well).to_itype(tech.DBU))
    for polygon in band.each():
        block.polygon("nwell", polygon)
    block.box("nwell", outer.left, well_bottom, outer.right, outer.top)
    if well_bottom > pbase - rule("difftap.8") + 1e-9:
        raise FloorplanError(f"cell {cell.name}: the PMOS well's edge at {well_bottom:.3f} um does not enclose "
                             f"the PMOS row")

    # vdd track to both sides of the guard ring
    sides = (outer.left + ring_tap / 2, outer.right - ring_tap / 2)
    for channel in channels:
        if "vdd" in channel.spans:
            ty = channel.y("vdd")
            block.box("met2", sides[0] - TRACK_OVERHANG, ty - TRACK_WIDTH / 2, sides[1] + TRACK_OVERHANG,
                      ty + TRACK_WIDTH / 2)
            wires["vdd"].append(("met2", snap(sides[1] - sides[0])))
            for x in sides:
                block.box("via", x - via / 2, ty - via / 2, x + via / 2, ty + via / 2)

    # names of the internal nets on their first tracks, for the layout checks
    for track in sorted({track for channel in channels for track in channel.spans
                         if base_net(track) not in cell.ports and (HALF not in track or base_net(track) not in
                                                                   {item for other in channels for item in other.spans})}):
        channel = next(item for item in channels if track in item.spans)
        block.label("met2", base_net(track), channel.spans[track][0] + TRACK_WIDTH / 2, channel.y(track))

    # pins on the first track of each port
    for port in cell.ports:
        if port == "vss":
            continue
        found = [channel for channel in channels if port in channel.spans]
        if not found:
            raise FloorplanError(f"cell {cell.name}: port {port} reaches no track")
        ty = found[0].y(port)
        x0 = found[0].spans[port][0] if port != "vdd" else sides[0]
        block.pin("met2", port, x0, ty - TRACK_WIDTH / 2, x0 + TRACK_WIDTH, ty + TRACK_WIDTH / 2)

    # lower-left corner at the origin, where the LEF puts it
    box = block.cell.dbbox()
    block.cell.transform(db.DTrans(snap(-box.left), snap(-box.bottom)))
    return opamp.Drawn(block.cell, {}, wires)
