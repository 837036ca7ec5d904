# Row router

from dataclasses import dataclass, field

from kimta.layout import devices
from kimta.layout.tech import rule, snap

BUS_WIDTH = 0.32      # met2 bus, a via with m2.5 on both sides
BUS_PITCH = 0.65      # leaves room for a block stub on met3 beside every bus
BUS_CLEARANCE = 0.45  # from the poly bus to the first met2 bus
BUS_OVERHANG = 0.3    # met2 past the outer via
# A strap must clear a gate pad on its way to a bus on the pad's side
PAD_CLEARANCE = devices.STRAP + rule("m1.2")


class RouteError(ValueError):
    pass


@dataclass
class Endpoint:
    x: float
    y: float          # where the met1 strap starts
    side: str         # "top", "bottom" or "" for either
    width: float
    box: object       # met1 already drawn there


@dataclass
class Net:
    name: str
    endpoints: list = field(default_factory=list)
    ring: bool = False
    side: str = ""
    bus: bool = False     # a bus even for one endpoint
    bus_y: float = 0.0
    span: tuple = ()
    access: tuple = ()    # (metal, x, y) where the block router may land on the net
    wires: list = field(default_factory=list)   # (layer, length) of every wire drawn for it


def plan_nets(canvas, geometry, ring_net, heads=False):
    """Contact the gates and collect each net's endpoints, one Net per net and bus side.

    With heads, the gates are contacted above the row and every strip is
    strapped below it, so a net with both gets a bus on each side.
    """
    nets = {}

    def net(name, side):
        return nets.setdefault((name, side), Net(name, ring=(name == ring_net), side=side, bus=heads))

    for (name, x), strap, width in zip(geometry.strips, geometry.straps, geometry.strip_w):
        net(name, "bottom" if heads else "").endpoints.append(Endpoint(x, width / 2, "", devices.STRAP, strap))
    for name, x, y, side in geometry.pads:
        pad = devices.poly_contact(canvas, x, y)
        net(name, side).endpoints.append(Endpoint(x, y, side, devices.STRAP, pad))
    if heads:
        return list(nets.values())

    # join the strips of a net to its gate's side
    merged = {}
    for (name, side), item in nets.items():
        target = merged.setdefault(name, Net(name, ring=item.ring))
        target.endpoints += item.endpoints
        if side:
            if target.side and target.side != side:
                raise RouteError(f"net {name} has gate contacts above and below the row")
            target.side = side
    return list(merged.values())


def _blocked(net, pads, side):
    """Whether a strip of the net would pass a gate pad of another net on that side."""
    return any(pad_side == side and pad_net != net.name and abs(pad_x - end.x) < PAD_CLEARANCE - 1e-9
               for pad_net, pad_x, _, pad_side in pads for end in net.endpoints if not end.side)


def choose_sides(nets, pads, pairs=()):
    """Give a side to every net that needs a bus and has none, pairs on one side together."""
    bussed = [net for net in nets
              if net.endpoints and (len(net.endpoints) > 1 or net.ring or net.bus
                                    or any(not end.side for end in net.endpoints))]
    counts = {"top": 0, "bottom": 0}
    for net in bussed:
        if net.side:
            if _blocked(net, pads, net.side):
                raise RouteError(f"net {net.name}: a strip lies too near a gate pad on the {net.side} side")
            counts[net.side] += 1
    twin = twins(pairs)
    by_name = {net.name: net for net in bussed}
    for net in bussed:
        if net.side:
            continue
        group = [net] + ([by_name[twin[net.name]]] if twin.get(net.name) in by_name
                         and not by_name[twin[net.name]].side else [])
        allowed = [side for side in ("bottom", "top") if not any(_blocked(item, pads, side) for item in group)]
        if not allowed:
            raise RouteError(f"net {net.name}: strips lie too near gate pads on both sides of the row")
        side = min(allowed, key=lambda item: (counts[item], item != "bottom"))
        for item in group:
            item.side = side
            counts[side] += 1
    return bussed


def twins(pairs):
    """Each net of a pair mapped to the other."""
    twin = {}
    for first, second in pairs:
        twin[first], twin[second] = second, first
    return twin


def place_buses(nets, buses):
    """Put the nets that the design lists on their sides, a net on both lists on both.

    Returns the nets, with a copy for each net listed on both sides, and the
    listed order of each side.
    """
    result = list(nets)
    for side, names in buses.items():
        for name in names:
            found = [net for net in result if net.name == name]
            if not found:
                raise RouteError(f"bus of {name} on the {side} side: the row has no such net")
            if any(net.side == side for net in found):
                continue
            free = [net for net in found if not net.side]
            if free:
                free[0].side = side
                continue
            if any(end.side for net in found for end in net.endpoints):
                raise RouteError(f"net {name} has gate contacts on the other side of the row than its listed bus")
            copy = Net(name, [end for end in found[0].endpoints], found[0].ring, side, True)
            result.append(copy)
    return result


def route(canvas, geometry, nets, make_ring, pairs=(), buses=None):
    """Draw met1 straps and met2 buses, and return each net's pin box and layer.

    make_ring takes the box of everything the row and its buses occupy and
    draws the ring around it, returning the ring's outer box. The two nets of
    a pair get buses of one span, stacked next to each other.
    """
    height = geometry.height
    top_y = height + devices.BUS_GAP + devices.BUS_HEIGHT + BUS_CLEARANCE + BUS_WIDTH / 2
    bottom_y = -devices.BUS_GAP - devices.BUS_HEIGHT - BUS_CLEARANCE - BUS_WIDTH / 2
    pins = {}
    bussed = choose_sides(nets, geometry.pads, pairs)

    # stack buses outward from the row, the ring's net outermost and pairs together
    twin = twins(pairs)
    offsets = {"top": 0, "bottom": 0}
    listed = buses or {}
    firsts = {first for first, _ in pairs}
    keys = sorted({min(pair) for pair in pairs})

    # unlisted nets in mirror order: first halves, single nets, second halves reversed
    def order(net):
        names = listed.get(net.side, [])
        if net.name in names:
            return (0, names.index(net.name), "")
        if net.ring:
            return (4, 0, net.name)
        if net.name not in twin:
            return (2, 0, net.name)
        rank = keys.index(min(net.name, twin[net.name]))
        return (1, rank, "") if net.name in firsts else (3, -rank, "")

    for net in sorted(bussed, key=order):
        step = offsets[net.side] * BUS_PITCH
        net.bus_y = snap(top_y + step) if net.side == "top" else snap(bottom_y - step)
        offsets[net.side] += 1

    # ring around the row and its buses
    content = geometry.outline
    for net in bussed:
        content += devices.db.DBox(content.left, net.bus_y - BUS_WIDTH / 2, content.right, net.bus_y + BUS_WIDTH / 2)
    ring_box = make_ring(content)

    # spans of the buses, one span for both nets of a pair
    via = rule("via.1a")
    reach = via / 2 + rule("via.5a")
    for net in bussed:
        xs = [end.x for end in net.endpoints]
        if net.ring:
            xs += [ring_box.left + devices.RING_TAP / 2, ring_box.right - devices.RING_TAP / 2]
            net.span = (min(xs) - via / 2 - rule("m2.4"), max(xs) + via / 2 + rule("m2.4"))
        else:
            net.span = (min(xs) - BUS_OVERHANG, max(xs) + BUS_OVERHANG)
    by_key = {}
    for net in bussed:
        by_key.setdefault(net.name, []).append(net)
    for net in bussed:
        if net.ring or twin.get(net.name) not in by_key:
            continue
        others = [item for item in by_key[twin[net.name]] if not item.ring]
        low = min([net.span[0]] + [item.span[0] for item in others])
        high = max([net.span[1]] + [item.span[1] for item in others])
        net.span = (low, high)

    for net in nets:
        if net in bussed:
            for endpoint in net.endpoints:
                half = endpoint.width / 2
                if net.side == "top":
                    box = canvas.box("met1", endpoint.x - half, endpoint.y, endpoint.x + half, net.bus_y + reach)
                else:
                    box = canvas.box("met1", endpoint.x - half, net.bus_y - reach, endpoint.x + half, endpoint.y)
                net.wires.append(("met1", box.height()))
                canvas.box("via", endpoint.x - via / 2, net.bus_y - via / 2, endpoint.x + via / 2, net.bus_y + via / 2)
            if net.ring:
                for x in (ring_box.left + devices.RING_TAP / 2, ring_box.right - devices.RING_TAP / 2):
                    canvas.box("via", x - via / 2, net.bus_y - via / 2, x + via / 2, net.bus_y + via / 2)
            half = BUS_WIDTH / 2
            x0, x1 = net.span
            canvas.box("met2", x0, net.bus_y - half, x1, net.bus_y + half)
            net.wires.append(("met2", snap(x1 - x0)))
            if not net.ring:
                pins.setdefault(net.name, ("met2", (x0, net.bus_y - half, x0 + BUS_WIDTH, net.bus_y + half)))
                net.access = ("met2", snap(x1 - BUS_WIDTH / 2), net.bus_y)
        elif net.endpoints:
            box = net.endpoints[0].box
            pins.setdefault(net.name, ("met1", (box.left, box.bottom, box.right, box.top)))
            net.access = ("met1", net.endpoints[0].x, snap((box.bottom + box.top) / 2))
    return pins, ring_box
