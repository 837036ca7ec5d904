# Layout checks on built GDS

from dataclasses import dataclass
from pathlib import Path

import klayout.db as db

from kimta.layout import tech


class InspectError(ValueError):
    pass


@dataclass
class Gate:
    gate: str
    diffusion: frozenset
    box: object          # gate box in um
    area: float


def _load(path, cell_name):
    path = Path(path)
    if not path.is_file():
        raise InspectError(f"layout not found: {path}")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise InspectError(f"{path}: unreadable layout ({error})") from None
    cell = layout.cell(cell_name)
    if cell is None:
        raise InspectError(f"{path}: no cell {cell_name}")
    return layout, cell


class Connectivity:
    """Nets of a flattened cell, named by its labels on li and metal."""

    def __init__(self, path, cell_name):
        layout, cell = _load(path, cell_name)

        # Flatten first, so that the labels of member cells name the block's nets
        cell.flatten(-1, True)
        self.layout = layout
        l2n = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, cell, []))
        self.l2n = l2n

        def polygons(name):
            return l2n.make_polygon_layer(layout.layer(*tech.LAYERS[name]), name)

        self.poly, self.diff, self.tap = polygons("poly"), polygons("diff"), polygons("tap")
        self.nwell = polygons("nwell")
        licon, li, mcon = polygons("licon"), polygons("li"), polygons("mcon")
        metals = [polygons(name) for name in ("met1", "via", "met2", "via2", "met3", "via3", "met4")]

        # via3 on capm is the MIM's top-plate contact and must not join met3
        capm = polygons("capm")
        plain_via3 = metals[5] - capm
        l2n.register(plain_via3, "plain_via3")
        metals[5] = plain_via3
        self.gate_region = self.poly & self.diff
        self.source_drain = self.diff - self.poly
        l2n.register(self.source_drain, "source_drain")

        # conduction path of every net
        chain = [self.poly, licon, li, mcon] + metals
        for layer in chain:
            l2n.connect(layer)
        for lower, upper in zip(chain, chain[1:]):
            l2n.connect(lower, upper)
        for layer in (self.source_drain, self.tap):
            l2n.connect(layer)
            l2n.connect(layer, licon)

        # net names from the labels on li and metal
        for metal, layer in (("li", li), ("met1", metals[0]), ("met2", metals[2]),
                             ("met3", metals[4]), ("met4", metals[6])):
            for datatype in tech.PINS[metal]:
                text = l2n.make_text_layer(layout.layer(*datatype), f"{metal}_{datatype[1]}")
                l2n.connect(layer, text)
        l2n.extract_netlist()

    def net_name(self, region, point):
        net = self.l2n.probe_net(region, point)
        if net is None:
            return ""
        return net.name or f"unnamed{net.cluster_id}"


def gates(path, cell_name):
    """Every gate of the cell with its gate net and the nets of its diffusion."""
    nets = Connectivity(path, cell_name)
    found = []
    step = 2 * tech.GRID
    for polygon in nets.gate_region.each():
        box = polygon.bbox().to_dtype(nets.layout.dbu)
        centre = box.center()
        gate_net = nets.net_name(nets.poly, centre)
        sides = set()
        for point in (db.DPoint(box.left - step, centre.y), db.DPoint(box.right + step, centre.y),
                      db.DPoint(centre.x, box.bottom - step), db.DPoint(centre.x, box.top + step)):
            name = nets.net_name(nets.source_drain, point)
            if name:
                sides.add(name)
        found.append(Gate(gate_net, frozenset(sides), box, polygon.area() * nets.layout.dbu ** 2))
    return found


def ring_identity(path, cell_name, ring):
    """Tap type ('n' over n-well, 'p' outside it) and net of a ring polygon."""
    nets = Connectivity(path, cell_name)
    region = db.Region(ring)
    inside = region & nets.nwell
    if (region - nets.nwell).is_empty():
        polarity = "n"
    elif inside.is_empty():
        polarity = "p"
    else:
        raise InspectError(f"{cell_name}: the ring lies partly in n-well")
    point = ring.bbox().to_dtype(nets.layout.dbu)
    edge = db.DPoint(point.left + tech.GRID * 4, point.center().y)
    return polarity, nets.net_name(nets.tap, edge)


def centroid(found, gate_net, diffusion_nets):
    """Area-weighted centre of the gates of one device."""
    chosen = [item for item in found if item.gate == gate_net and item.diffusion == frozenset(diffusion_nets)]
    if not chosen:
        raise InspectError(f"no gate on {gate_net} between {sorted(diffusion_nets)}")
    area = sum(item.area for item in chosen)
    x = sum(item.box.center().x * item.area for item in chosen) / area
    y = sum(item.box.center().y * item.area for item in chosen) / area
    return x, y, len(chosen)


def centroid_offset(found, first, second):
    """Distance between the gate centroids of two devices.

    first and second are (gate net, (drain net, source net)) of each device.
    """
    ax, ay, _ = centroid(found, first[0], first[1])
    bx, by, _ = centroid(found, second[0], second[1])
    return ((ax - bx) ** 2 + (ay - by) ** 2) ** 0.5


def check_offset(offset, tolerance=tech.GRID):
    # Compare in whole nanometres so that float noise never decides the check
    if round(offset / tech.DBU) > round(tolerance / tech.DBU):
        raise InspectError(f"gate centroids {offset:.3f} um apart, over {tolerance} um")
    return offset


def check_centroids(path, cell_name, first, second, tolerance=tech.GRID):
    found = gates(path, cell_name)
    try:
        return check_offset(centroid_offset(found, first, second), tolerance)
    except InspectError as error:
        raise InspectError(f"{cell_name}: {error}") from None


def check_guard_ring(path, cell_name, polarity=None, net=None):
    """Exactly one closed tap ring that encloses every gate of the cell.

    Rings of the cell's members may sit inside it; only rings around every
    gate count. With polarity and net given, the ring must be that type of
    tap and sit on that labelled net.
    """
    layout, cell = _load(path, cell_name)
    tap = db.Region(db.RecursiveShapeIterator(layout, cell, layout.layer(*tech.LAYERS["tap"]))).merged()
    poly = db.Region(db.RecursiveShapeIterator(layout, cell, layout.layer(*tech.LAYERS["poly"])))
    diff = db.Region(db.RecursiveShapeIterator(layout, cell, layout.layer(*tech.LAYERS["diff"])))
    devices = poly & diff
    if devices.is_empty():
        raise InspectError(f"{cell_name}: no gate to enclose")
    rings = [polygon for polygon in tap.each() if polygon.holes() == 1]
    if not rings:
        raise InspectError(f"{cell_name}: 0 closed tap rings, expected exactly one around every gate")
    around = [ring for ring in rings if (devices - db.Region(db.Polygon(list(ring.each_point_hole(0))))).is_empty()]
    if len(around) != 1:
        if not around:
            largest = max(rings, key=lambda ring: ring.bbox().area())
            outside = devices - db.Region(db.Polygon(list(largest.each_point_hole(0))))
            box = outside.bbox().to_dtype(layout.dbu)
            raise InspectError(f"{cell_name}: gates outside the ring near ({box.center().x:.3f}, {box.center().y:.3f})")
        raise InspectError(f"{cell_name}: {len(around)} closed tap rings around every gate, expected exactly one")
    if polarity or net:
        found = ring_identity(path, cell_name, around[0])
        if (polarity and found[0] != polarity) or (net and found[1] != net):
            raise InspectError(f"{cell_name}: the ring is {found[0]}-tap on {found[1] or 'no net'}, "
                               f"expected {polarity or found[0]}-tap on {net or found[1]}")
    return around[0].bbox().to_dtype(layout.dbu)


def expected_ring(design, cell_name):
    """Tap type and net that a drawn cell's ring must have."""
    cell = design.cells[cell_name]
    if cell.members:
        return "n", "vdd"
    mos = design.devices[cell.devices[0]]
    return ("n" if mos.polarity == "p" else "p"), mos.bulk


def check_row_cell(design, cell_name, path, pairs=None):
    """Guard ring, and common centroid of each named pair of devices.

    pairs defaults to the two devices of a row cell; a block names the pairs
    of its members.
    """
    cell = design.cells[cell_name]
    if pairs is None:
        if len(cell.devices) != 2:
            raise InspectError(f"{cell_name}: the centroid check compares two devices, not {len(cell.devices)}")
        pairs = [tuple(cell.devices)]
    ring = check_guard_ring(path, cell_name, *expected_ring(design, cell_name))
    found = gates(path, cell_name)
    worst = 0.0
    for first, second in pairs:
        keys = []
        for name in (first, second):
            mos = design.devices[name]
            keys.append((mos.gate, (mos.drain, mos.source)))
        try:
            worst = max(worst, check_offset(centroid_offset(found, keys[0], keys[1])))
        except InspectError as error:
            raise InspectError(f"{cell_name}: {first} and {second}: {error}") from None
    return ring, worst
