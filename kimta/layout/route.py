# Row router

from dataclasses import dataclass, field

from kimta.layout import devices
from kimta.layout.tech import rule, snap

BUS_WIDTH = 0.32      # met2 bus, a via with m2.5 on both sides
BUS_PITCH = 0.7       # leaves room for a block stub on met3 beside every bus
BUS_CLEARANCE = 0.45  # from the poly bus to the first met2 bus
BUS_OVERHANG = 0.3    # met2 past the outer via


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
    bus_y: float = 0.0
    pin: tuple = ()
    access: tuple = ()    # (metal, x, y) where the block router may land on the net


def plan_nets(canvas, geometry, w, top_gates, bottom_gates, ring_net):
    """Contact the gate buses and collect each net's strap endpoints."""
    nets = {}

    def net(name):
        return nets.setdefault(name, Net(name, ring=(name == ring_net)))

    for (name, x), strap in zip(geometry.strips, geometry.straps):
        net(name).endpoints.append(Endpoint(x, w / 2, "", devices.STRAP, strap))
    for name in list(top_gates) + list(bottom_gates):
        fingers = [(x0, x1) for finger, x0, x1 in geometry.gates if not finger.dummy and finger.gate == name]
        x0, x1 = fingers[0]
        if name in top_gates:
            y, side = w + devices.BUS_GAP + devices.BUS_HEIGHT / 2, "top"
        else:
            y, side = -devices.BUS_GAP - devices.BUS_HEIGHT / 2, "bottom"
        x = snap((x0 + x1) / 2)
        pad = devices.poly_contact(canvas, x, snap(y))
        net(name).endpoints.append(Endpoint(x, snap(y), side, devices.PAD, pad))

    for item in nets.values():
        sides = {endpoint.side for endpoint in item.endpoints} - {""}
        if len(sides) > 1:
            raise ValueError(f"net {item.name} has gate contacts above and below the row")
        item.side = sides.pop() if sides else ""
    return nets


def route(canvas, geometry, nets, w, make_ring):
    """Draw met1 straps and met2 buses, and return each net's pin box and layer.

    make_ring takes the box of everything the row and its buses occupy and
    draws the ring around it, returning the ring's outer box.
    """
    top_y = w + devices.BUS_GAP + devices.BUS_HEIGHT + BUS_CLEARANCE + BUS_WIDTH / 2
    bottom_y = -devices.BUS_GAP - devices.BUS_HEIGHT - BUS_CLEARANCE - BUS_WIDTH / 2
    pins = {}

    # give sides to strip-only nets that need a bus
    counts = {"top": 0, "bottom": 0}
    # Every net on diffusion gets a bus, so that the block can land on each at its own height
    bussed = [net for net in nets.values()
              if len(net.endpoints) > 1 or (net.ring and net.endpoints) or any(not end.side for end in net.endpoints)]
    for net in bussed:
        if net.side:
            counts[net.side] += 1
    for net in bussed:
        if not net.side:
            net.side = "bottom" if counts["bottom"] <= counts["top"] else "top"
            counts[net.side] += 1

    # stack buses outward from the row
    offsets = {"top": 0, "bottom": 0}
    for net in sorted(bussed, key=lambda item: item.name):
        step = offsets[net.side] * BUS_PITCH
        net.bus_y = snap(top_y + step) if net.side == "top" else snap(bottom_y - step)
        offsets[net.side] += 1

    # ring around the row and its buses
    content = geometry.outline
    for net in bussed:
        content += devices.db.DBox(content.left, net.bus_y - BUS_WIDTH / 2, content.right, net.bus_y + BUS_WIDTH / 2)
    ring_box = make_ring(content)

    via = rule("via.1a")
    reach = via / 2 + rule("via.5a")
    for net in nets.values():
        if net in bussed:
            xs = []
            for endpoint in net.endpoints:
                half = endpoint.width / 2
                if net.side == "top":
                    canvas.box("met1", endpoint.x - half, endpoint.y, endpoint.x + half, net.bus_y + reach)
                else:
                    canvas.box("met1", endpoint.x - half, net.bus_y - reach, endpoint.x + half, endpoint.y)
                canvas.box("via", endpoint.x - via / 2, net.bus_y - via / 2, endpoint.x + via / 2, net.bus_y + via / 2)
                xs.append(endpoint.x)
            if net.ring:
                xs += [ring_box.left + devices.RING_TAP / 2, ring_box.right - devices.RING_TAP / 2]
                for x in xs[-2:]:
                    canvas.box("via", x - via / 2, net.bus_y - via / 2, x + via / 2, net.bus_y + via / 2)
            half = BUS_WIDTH / 2
            x0, x1 = min(xs) - BUS_OVERHANG, max(xs) + BUS_OVERHANG
            if net.ring:
                x0, x1 = min(xs) - via / 2 - rule("m2.4"), max(xs) + via / 2 + rule("m2.4")
            canvas.box("met2", x0, net.bus_y - half, x1, net.bus_y + half)
            if not net.ring:
                pins[net.name] = ("met2", (x0, net.bus_y - half, x0 + BUS_WIDTH, net.bus_y + half))
                net.access = ("met2", snap(x1 - BUS_WIDTH / 2), net.bus_y)
        elif net.endpoints:
            box = net.endpoints[0].box
            pins[net.name] = ("met1", (box.left, box.bottom, box.right, box.top))
            net.access = ("met1", net.endpoints[0].x, snap((box.bottom + box.top) / 2))
    return pins, ring_box
