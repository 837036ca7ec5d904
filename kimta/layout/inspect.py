# Layout checks on built GDS

from dataclasses import dataclass
from itertools import combinations
from pathlib import Path

import gdstk
import klayout.db as db

from kimta.layout import tech


class InspectError(ValueError):
    pass


# Matched pairs that the drawn op-amp still misses, by cell and devices.
# kimta inspect measures and prints each on every run, and fails once one
# meets the check, so that the list only ever shrinks.
LISTED_MISSES = {
    ("opamp", "M8", "M7"): "the block stacks both opamp_m7 placements below opamp_mirror",
    ("opamp", "M5", "M7"): "the block stacks both opamp_m7 placements below opamp_mirror",
    ("opamp", "M10", "M7"): "the block stacks both opamp_m7 placements below opamp_mirror",
}


@dataclass
class Gate:
    gate: str
    diffusion: frozenset
    box: object          # gate box in um
    area: float


@dataclass
class Member:
    """One placed member cell of a block, with the gates it draws."""
    cell: str
    instance: int
    gates: object        # Region of poly over diff, in dbu


@dataclass
class Ring:
    label: str           # member cell and devices, or the block
    box: object          # outer box of the tap in um
    polarity: str
    net: str


def _polygon(polygon, scale):
    return db.Polygon([db.Point(round(x * scale), round(y * scale)) for x, y in polygon.points])


def _region(polygons, scale):
    region = db.Region()
    for polygon in polygons:
        region.insert(_polygon(polygon, scale))
    return region


def _instances(reference):
    """One reference per placed copy, the repetition spelled out."""
    if reference.repetition.size == 0:
        return [reference]
    copies = []
    for dx, dy in reference.repetition.offsets:
        x, y = reference.origin
        copies.append(gdstk.Reference(reference.cell, (x + dx, y + dy), reference.rotation,
                                      reference.magnification, reference.x_reflection))
    return copies


class Drawing:
    """A cell of a GDS file read with gdstk and flattened into an in-memory KLayout cell.

    The generator writes with klayout.db, so the file is read with a reader of
    its own to avoid sharing a misreading with it.
    """

    def __init__(self, path, cell_name):
        path = Path(path)
        if not path.is_file():
            raise InspectError(f"layout not found: {path}")
        try:
            library = gdstk.read_gds(str(path))
        except (OSError, RuntimeError) as error:
            raise InspectError(f"{path}: unreadable layout ({error})") from None
        cells = {cell.name: cell for cell in library.cells}
        if cell_name not in cells:
            raise InspectError(f"{path}: no cell {cell_name}")
        top = cells[cell_name]
        self.name = cell_name
        self.scale = library.unit / (tech.DBU * 1e-6)

        # flat copy of every shape and label
        self.layout = db.Layout()
        self.layout.dbu = tech.DBU
        self.cell = self.layout.create_cell(cell_name)
        for polygon in top.get_polygons(depth=None):
            self.cell.shapes(self.layout.layer(polygon.layer, polygon.datatype)).insert(_polygon(polygon, self.scale))
        for label in top.get_labels(depth=None):
            x, y = label.origin
            text = db.Text(label.text, db.Trans(round(x * self.scale), round(y * self.scale)))
            self.cell.shapes(self.layout.layer(label.layer, label.texttype)).insert(text)

        # gates of each placed member, numbered in the order of the file
        self.members = []
        counts = {}
        for reference in top.references:
            name = reference.cell if isinstance(reference.cell, str) else reference.cell.name
            for copy in _instances(reference):
                counts[name] = counts.get(name, 0) + 1
                shapes = {}
                for layer in ("poly", "diff"):
                    number, datatype = tech.LAYERS[layer]
                    shapes[layer] = _region(copy.get_polygons(depth=None, layer=number, datatype=datatype), self.scale)
                self.members.append(Member(name, counts[name], shapes["poly"] & shapes["diff"]))

    def region(self, name):
        return db.Region(self.cell.begin_shapes_rec(self.layout.layer(*tech.LAYERS[name])))


class Connectivity:
    """Nets of a flattened cell, named by its labels on li and metal."""

    def __init__(self, drawing):
        layout = drawing.layout
        self.layout = layout
        l2n = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, drawing.cell, []))
        self.l2n = l2n

        def polygons(name):
            return l2n.make_polygon_layer(layout.layer(*tech.LAYERS[name]), name)

        self.poly, self.diff, self.tap = polygons("poly"), polygons("diff"), polygons("tap")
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


class Inspection:
    """Shapes and nets of one built cell, read once for every check."""

    def __init__(self, path, cell_name):
        self.path = Path(path)
        self.drawing = Drawing(path, cell_name)
        self.name = cell_name
        self.nets = Connectivity(self.drawing)
        self.tap = self.drawing.region("tap").merged()
        self.nsdm = self.drawing.region("nsdm").merged()
        self.psdm = self.drawing.region("psdm").merged()
        self.nwell = self.drawing.region("nwell").merged()
        self.devices = self.drawing.region("poly") & self.drawing.region("diff")
        self._gates = None

    def gates(self):
        if self._gates is None:
            self._gates = _find_gates(self.nets)
        return self._gates


def _find_gates(nets):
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


def gates(path, cell_name):
    """Every gate of the cell with its gate net and the nets of its diffusion."""
    return Inspection(path, cell_name).gates()


# Tap rings

def _closed_rings(tap):
    return [polygon for polygon in tap.each() if polygon.holes() == 1]


def _inside(ring):
    return db.Region(db.Polygon(list(ring.each_point_hole(0))))


def tap_type(inspection, ring):
    """Tap type of a ring polygon: 'n' for nsdm in n-well, 'p' for psdm outside it, else what is drawn."""
    region = db.Region(ring)

    def cover(layer):
        if (region & layer).is_empty():
            return "none"
        return "all" if (region - layer).is_empty() else "part"

    implants = (cover(inspection.nsdm), cover(inspection.psdm))
    implant = {("all", "none"): "nsdm", ("none", "all"): "psdm", ("none", "none"): "unimplanted"}.get(implants, "mixed-implant")
    well = {"all": "in n-well", "none": "outside n-well", "part": "partly in n-well"}[cover(inspection.nwell)]
    if (implant, well) == ("nsdm", "in n-well"):
        return "n"
    if (implant, well) == ("psdm", "outside n-well"):
        return "p"
    return f"{implant} tap {well}"


def ring_identity(inspection, ring):
    """Tap type and net of a ring polygon."""
    box = ring.bbox().to_dtype(inspection.drawing.layout.dbu)
    edge = db.DPoint(box.left + tech.GRID * 4, box.center().y)
    return tap_type(inspection, ring), inspection.nets.net_name(inspection.nets.tap, edge)


def _judge(inspection, label, ring, polarity, net):
    found, on = ring_identity(inspection, ring)
    kind = f"{found}-tap" if found in ("n", "p") else found
    if (polarity and found != polarity) or (net and on != net):
        raise InspectError(f"{label}: the ring is {kind} on {on or 'no net'}, "
                           f"expected {polarity or found}-tap on {net or on}")
    return Ring(label, ring.bbox().to_dtype(inspection.drawing.layout.dbu), found, on)


def outer_ring(inspection, label, polarity=None, net=None):
    """Exactly one closed tap ring that encloses every gate of the cell.

    Rings of the cell's members may sit inside it; only rings around every
    gate count. With polarity and net given, the ring must be that type of
    tap and sit on that labelled net.
    """
    devices = inspection.devices
    if devices.is_empty():
        raise InspectError(f"{label}: no gate to enclose")
    rings = _closed_rings(inspection.tap)
    if not rings:
        raise InspectError(f"{label}: 0 closed tap rings, expected exactly one around every gate")
    around = [ring for ring in rings if (devices - _inside(ring)).is_empty()]
    if len(around) != 1:
        if not around:
            largest = max(rings, key=lambda ring: ring.bbox().area())
            box = (devices - _inside(largest)).bbox().to_dtype(tech.DBU)
            raise InspectError(f"{label}: gates outside the ring near ({box.center().x:.3f}, {box.center().y:.3f})")
        raise InspectError(f"{label}: {len(around)} closed tap rings around every gate, expected exactly one")
    return _judge(inspection, label, around[0], polarity, net)


def member_ring(inspection, member, label, polarity, net):
    """Exactly one closed tap ring around the member's gates and no gate of another member."""
    if member.gates.is_empty():
        raise InspectError(f"{label}: no gate to enclose")
    others = inspection.devices - member.gates
    around = [ring for ring in _closed_rings(inspection.tap)
              if (member.gates - _inside(ring)).is_empty() and (others & _inside(ring)).is_empty()]
    if len(around) != 1:
        raise InspectError(f"{label}: {len(around)} closed tap rings around its own gates alone, expected exactly one")
    return _judge(inspection, label, around[0], polarity, net)


def check_guard_ring(path, cell_name, polarity=None, net=None):
    return outer_ring(Inspection(path, cell_name), cell_name, polarity, net).box


def expected_ring(design, cell_name):
    """Tap type and net that a drawn cell's ring must have."""
    cell = design.cells[cell_name]
    if cell.members:
        return "n", "vdd"
    mos = design.devices[cell.devices[0]]
    return ("n" if mos.polarity == "p" else "p"), mos.bulk


def ring_label(design, cell_name, instance=None):
    cell = design.cells[cell_name]
    if cell.members:
        return f"{cell_name} (block ring)"
    name = cell_name if instance is None or cell.instances == 1 else f"{cell_name} instance {instance} of {cell.instances}"
    return f"{name} ({', '.join(cell.devices)})"


def check_rings(design, inspection):
    """The cell's ring, and in a block the ring of every placed member, each of its own type and net."""
    name = inspection.name
    rings = [outer_ring(inspection, ring_label(design, name), *expected_ring(design, name))]
    members = design.cells[name].members
    for member in members:
        cell = design.cells[member]
        placed = [item for item in inspection.drawing.members if item.cell == member]
        if len(placed) != cell.instances:
            raise InspectError(f"{name}: {len(placed)} placements of {member} in the layout, expected {cell.instances}")
        if not cell.devices:
            continue
        for item in placed:
            label = ring_label(design, member, item.instance)
            rings.append(member_ring(inspection, item, label, *expected_ring(design, member)))
    foreign = sorted({item.cell for item in inspection.drawing.members} - set(members))
    if members and foreign:
        raise InspectError(f"{name}: placements of {', '.join(foreign)}, which are no members of the block")
    return rings


# Gate centroids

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


def cell_devices(design, cell_name):
    """Devices drawn in a cell, a block's taken from its members."""
    cell = design.cells[cell_name]
    names = list(cell.devices)
    for member in cell.members:
        names += [name for name in design.cells[member].devices if name not in names]
    return names


def matched_groups(design, names):
    """Groups among the named devices whose gate centroids must coincide, in the order of names.

    The devices of one row cell match, and so do devices of one model and
    finger size that share gate, source and bulk (a mirror). Groups that share
    a device join. A row of separate devices (pattern "each") places single
    fingers as mirror images, which have no common centroid, so its devices
    join no group.
    """
    groups = [set(cell.devices) for cell in design.cells.values() if len(cell.devices) > 1 and cell.pattern != "each"]
    separate = {name for cell in design.cells.values() if cell.pattern == "each" for name in cell.devices}
    mirrors = {}
    for name, mos in design.devices.items():
        if mos.series == 1 and name not in separate:
            mirrors.setdefault((mos.model, mos.w, mos.l, mos.gate, mos.source, mos.bulk), set()).add(name)
    groups += [group for group in mirrors.values() if len(group) > 1]
    joined = []
    for group in groups:
        for other in [item for item in joined if item & group]:
            joined.remove(other)
            group = group | other
        joined.append(group)
    present = [sorted(group & set(names), key=names.index) for group in joined]
    return sorted((group for group in present if len(group) > 1), key=lambda group: names.index(group[0]))


def matched_pairs(design, cell_name):
    """Every two devices of each matched group drawn in the cell."""
    return [pair for group in matched_groups(design, cell_devices(design, cell_name))
            for pair in combinations(group, 2)]


def pair_offset(design, found, first, second):
    keys = []
    for name in (first, second):
        mos = design.devices[name]
        keys.append((mos.gate, (mos.drain, mos.source)))
    return centroid_offset(found, keys[0], keys[1])


def worst_pair(offsets):
    """The pair of largest centroid distance from a list of ((first, second), distance)."""
    if not offsets:
        return None, 0.0
    return max(offsets, key=lambda item: item[1])


def check_row_cell(design, cell_name, path, pairs=None):
    """Every ring, and the common centroid of every matched pair of devices.

    pairs defaults to every pair of each matched group drawn in the cell.
    Returns the rings, the worst pair and its centroid distance.
    """
    inspection = Inspection(path, cell_name)
    rings = check_rings(design, inspection)
    if pairs is None:
        pairs = matched_pairs(design, cell_name)
    found = inspection.gates()
    offsets = []
    for first, second in pairs:
        try:
            offset = pair_offset(design, found, first, second)
            check_offset(offset)
        except InspectError as error:
            raise InspectError(f"{cell_name}: {first} and {second}: {error}") from None
        offsets.append(((first, second), offset))
    pair, offset = worst_pair(offsets)
    return rings, pair, offset


# Mirrored floorplans

def polarity_ring(inspection, label, implant, polarity, net):
    """Exactly one closed tap ring around every gate on the implant, and around no other gate."""
    layer = inspection.nsdm if implant == "nsdm" else inspection.psdm
    own = inspection.devices & layer
    if own.is_empty():
        raise InspectError(f"{label}: no gate on {implant} to enclose")
    others = inspection.devices - own
    around = [ring for ring in _closed_rings(inspection.tap)
              if (own - _inside(ring)).is_empty() and (others & _inside(ring)).is_empty()]
    if len(around) != 1:
        raise InspectError(f"{label}: {len(around)} closed tap rings around its {implant} gates alone, "
                           "expected exactly one")
    return _judge(inspection, label, around[0], polarity, net)


def device_centroid(design, found, name):
    mos = design.devices[name]
    x, y, _ = centroid(found, mos.gate, (mos.drain, mos.source))
    return x, y


def mirror_offset(left, right, axis):
    """How far the mirror image of one centroid about x = axis lies from the other."""
    return ((left[0] + right[0] - 2 * axis) ** 2 + (left[1] - right[1]) ** 2) ** 0.5


def check_mirror_cell(design, cell_name, path):
    """Rings, the quad's common centroid, and every twin at the mirror position of its device.

    The axis is the quad's centroid. A device on the axis is judged by its own
    mirror image. Returns the rings, the quad's centroid distance and the
    worst (device, offset) of the rest.
    """
    cell = design.cells[cell_name]
    inspection = Inspection(path, cell_name)
    rings = [outer_ring(inspection, f"{cell_name} (block ring)", "n", "vdd"),
             polarity_ring(inspection, f"{cell_name} (NMOS ring)", "nsdm", "p", "vss")]
    found = inspection.gates()
    first, second = cell.quad
    try:
        a, b = device_centroid(design, found, first), device_centroid(design, found, second)
        quad = check_offset(((a[0] - b[0]) ** 2 + (a[1] - b[1]) ** 2) ** 0.5)
    except InspectError as error:
        raise InspectError(f"{cell_name}: quad {first} and {second}: {error}") from None
    axis = (a[0] + b[0]) / 2
    offsets = []
    drawn = [name for row in cell.rows for name in row if name and design.devices[name].fingers]
    for name in drawn:
        twin = cell.twins.get(name, name)
        try:
            offset = mirror_offset(device_centroid(design, found, name), device_centroid(design, found, twin), axis)
            check_offset(offset)
        except InspectError as error:
            raise InspectError(f"{cell_name}: {name} and its mirror image {twin}: {error}") from None
        offsets.append(((name, twin), offset))
    return rings, quad, worst_pair(offsets)
