# Preamplifier layout checks

import math
from collections import Counter
from dataclasses import dataclass
from itertools import combinations

import gdstk
import klayout.db as db

from kimta.layout import inspect, tech
from kimta.layout.inspect import InspectError

# Arrays by top-plate net, each with its name and bottom-plate net
ARRAYS = {"sum": ("CF", "out"), "p3": ("C3", "in"), "p10": ("C10", "in"), "p30": ("C30", "in")}
GROUND = "vss"
DUMMY = GROUND           # net of both plates of a dummy unit

# Pseudo-resistor devices by gate net and diffusion nets, and the sets whose centroids coincide
DEVICES = {
    "MP1": ("vg", ("sum", "mid")),
    "MP2": ("vg2", ("mid", "out")),
    "MR": ("vg", ("vg", "vcm")),
    "MR2": ("vg2", ("vg2", "out")),
}
GROUP = (("MR",), ("MR2",), ("MP1", "MP2"))

# Placed blocks whose own MIM capacitors are no part of the unit grid
BLOCKS = ("preamp_opamp",)

STEP = round(tech.GRID / tech.DBU)


@dataclass
class Unit:
    box: object          # capm box in um
    top: str             # net of the met4 plate
    bottom: str          # net of the met3 plate

    def centre(self):
        point = self.box.center()
        return point.x, point.y


@dataclass
class Grid:
    columns: int
    rows: int
    origin: tuple        # centre of place (0, 0), lower left, in um
    pitch: tuple         # x and y, um
    size: tuple          # capm width and height, um
    places: dict         # (column, row) to Unit

    def position(self, column, row):
        return self.origin[0] + column * self.pitch[0], self.origin[1] + row * self.pitch[1]

    def centre(self):
        return self.position((self.columns - 1) / 2, (self.rows - 1) / 2)

    def in_ring(self, column, row):
        return column in (0, self.columns - 1) or row in (0, self.rows - 1)

    def where(self, column, row):
        x, y = self.position(column, row)
        return f"place ({column}, {row}) at ({x:.3f}, {y:.3f}) um"


@dataclass
class PreampLayout:
    rings: list          # inspect.Ring, the block ring first
    grid: Grid
    counts: dict         # units of each array
    centroids: dict      # distance of each array's centroid from the grid centre, um
    limit: float         # the larger pitch, um
    axis: str            # "x" or "y", the axis of that pitch
    group: list          # ((first, second), distance in um) of the pseudo-resistor group
    left_out: dict       # capm boxes of each placed block, apart from the grid

    def lines(self):
        grid = self.grid
        found = []
        for block, count in self.left_out.items():
            found.append(f"{count} capm box{'' if count == 1 else 'es'} of {block} left out of the unit grid")
        for ring in self.rings:
            found.append(f"ring of {ring.label} is {ring.polarity}-tap on {ring.net}, "
                         f"{ring.box.width():.2f} x {ring.box.height():.2f} um")
        found.append(f"unit grid of {grid.columns} x {grid.rows} places at {grid.pitch[0]:.3f} x "
                     f"{grid.pitch[1]:.3f} um pitch, every unit {grid.size[0]:.3f} x {grid.size[1]:.3f} um")
        ring = 2 * (grid.columns + grid.rows) - 4
        spare = (grid.columns - 2) * (grid.rows - 2) - sum(self.counts.values())
        found.append(f"dummy ring of {ring} units on {DUMMY} around a core of {grid.columns - 2} x {grid.rows - 2} "
                     f"places, {spare} of them spare dummies")
        for array, count in self.counts.items():
            found.append(f"array {array}: {count} unit{'' if count == 1 else 's'}")
        for array, offset in self.centroids.items():
            found.append(f"centroid of {array} {offset:.3f} um from the grid centre, within the {self.axis} pitch "
                         f"{self.limit:.3f} um")
        for (first, second), offset in self.group:
            found.append(f"pseudo-resistor group: centroids of {first} and {second} {offset * 1000:.0f} nm apart, "
                         f"within {tech.GRID * 1000:.0f} nm")
        return found


def known_nets(arrays=ARRAYS, devices=DEVICES):
    """Nets of the preamplifier that the checks name."""
    found = {GROUND, "vdd"}
    for top, (_, bottom) in arrays.items():
        found |= {top, bottom} - {""}
    for gate, diffusion in devices.values():
        found |= {gate, *diffusion}
    return found


def resolve(name, known):
    """The one known net among the labels of a net, or the name as found.

    A net that joins a placed block's pin carries the block's label too (the
    op-amp's inn on sum reads "inn,sum"), so labels outside the known nets are
    dropped. Two known nets on one net are a short, and the joined name is
    kept so that every check fails on it.
    """
    found = set(name.split(",")) & known if name else set()
    return found.pop() if len(found) == 1 else name


def _whole(value):
    """A length in um as whole nanometres, so that float noise never decides a check."""
    return round(value / tech.DBU)


# MIM units

def block_capm(inspection, blocks=BLOCKS):
    """capm of each placed block named in blocks, in dbu, read from the file's references."""
    library = gdstk.read_gds(str(inspection.path))
    top = next(cell for cell in library.cells if cell.name == inspection.name)
    number, datatype = tech.LAYERS["capm"]
    found = {}
    for reference in top.references:
        name = reference.cell if isinstance(reference.cell, str) else reference.cell.name
        if name not in blocks:
            continue
        for copy in inspect._instances(reference):
            polygons = copy.get_polygons(depth=None, layer=number, datatype=datatype)
            found.setdefault(name, db.Region()).insert(inspect._region(polygons, inspection.drawing.scale))
    return {name: region.merged() for name, region in found.items()}


def read_units(inspection, blocks=None, known=None):
    """Every capm box outside the placed blocks, with the nets of its plates probed at the box centre."""
    name = inspection.name
    known = known_nets() if known is None else known
    capm = inspection.drawing.region("capm").merged()

    # take the blocks' own capacitors out
    for block, region in (blocks or {}).items():
        shared = capm.overlapping(region)
        if not (shared - region).is_empty():
            box = (shared - region).bbox().to_dtype(tech.DBU)
            raise InspectError(f"{name}: capm near ({box.center().x:.3f}, {box.center().y:.3f}) um overlaps the "
                               f"capacitor of {block}")
        capm -= shared
    if capm.is_empty():
        number, datatype = tech.LAYERS["capm"]
        raise InspectError(f"{name}: no capm shape on {number}/{datatype}, so there is no MIM unit to check")
    nets = inspection.nets
    top_plate, bottom_plate = nets.l2n.layer_by_name("met4"), nets.l2n.layer_by_name("met3")
    units = []
    for polygon in capm.each():
        box = polygon.bbox().to_dtype(tech.DBU)
        corners = f"({box.left:.3f}, {box.bottom:.3f}) to ({box.right:.3f}, {box.top:.3f}) um"
        if not polygon.is_box():
            raise InspectError(f"{name}: the capm shape from {corners} is no rectangle, so units touch or one is "
                               "misdrawn")
        centre = box.center()
        unit = Unit(box, resolve(nets.net_name(top_plate, centre), known),
                    resolve(nets.net_name(bottom_plate, centre), known))
        if not unit.top:
            raise InspectError(f"{name}: the unit from {corners} has no met4 top plate at its centre")
        if not unit.bottom:
            raise InspectError(f"{name}: the unit from {corners} has no met3 bottom plate at its centre")
        units.append(unit)
    return sorted(units, key=lambda unit: (unit.box.bottom, unit.box.left))


def unit_size(name, units):
    """The common capm size in um; every unit must be square and of that size within one grid step."""
    sizes = [(_whole(unit.box.width()), _whole(unit.box.height())) for unit in units]
    width, height = Counter(sizes).most_common(1)[0][0]
    if abs(width - height) > STEP:
        raise InspectError(f"{name}: the units are {width * tech.DBU:.3f} x {height * tech.DBU:.3f} um, not square")
    for unit, (w, h) in zip(units, sizes):
        if abs(w - width) > STEP or abs(h - height) > STEP:
            x, y = unit.centre()
            raise InspectError(f"{name}: the unit at ({x:.3f}, {y:.3f}) um is {w * tech.DBU:.3f} x "
                               f"{h * tech.DBU:.3f} um, the others {width * tech.DBU:.3f} x {height * tech.DBU:.3f} um")
    return width * tech.DBU, height * tech.DBU


def _axis(name, values, word):
    """Origin and pitch in nm along one axis, from the unit centres along it.

    The pitch is taken between the lines that hold the most units, because a
    unit off its place makes a short line of its own.
    """
    values = sorted(values)
    lines = [[values[0]]]
    for value in values[1:]:
        if value - lines[-1][-1] <= STEP:
            lines[-1].append(value)
        else:
            lines.append([value])
    if len(lines) < 3:
        raise InspectError(f"{name}: the units stand in {len(lines)} {word}s, and a grid inside a dummy ring "
                           "needs at least 3")
    most = max(len(line) for line in lines)
    full = [sum(line) / len(line) for line in lines if len(line) == most]
    if len(full) < 2:
        raise InspectError(f"{name}: one {word} alone holds {most} units, so the {word} pitch cannot be found")
    nearest = min(second - first for first, second in zip(full, full[1:]))
    span = full[-1] - full[0]
    return full[0], span / round(span / nearest)


def unit_grid(inspection, blocks=None, known=None):
    """The units on one rectangular grid, every place filled exactly once."""
    name = inspection.name
    units = read_units(inspection, blocks, known)
    size = unit_size(name, units)
    centres = [(x / tech.DBU, y / tech.DBU) for x, y in (unit.centre() for unit in units)]
    x0, x_pitch = _axis(name, [x for x, _ in centres], "column")
    y0, y_pitch = _axis(name, [y for _, y in centres], "row")

    # find the nearest place of every unit
    nearest = []
    for x, y in centres:
        column, row = round((x - x0) / x_pitch), round((y - y0) / y_pitch)
        nearest.append((column, row, x - x0 - column * x_pitch, y - y0 - row * y_pitch))
    first_column = min(item[0] for item in nearest)
    first_row = min(item[1] for item in nearest)
    origin = ((x0 + first_column * x_pitch) * tech.DBU, (y0 + first_row * y_pitch) * tech.DBU)
    grid = Grid(max(item[0] for item in nearest) - first_column + 1, max(item[1] for item in nearest) - first_row + 1,
                origin, (x_pitch * tech.DBU, y_pitch * tech.DBU), size, {})

    # put each unit on its place
    for unit, (column, row, dx, dy) in zip(units, nearest):
        place = (column - first_column, row - first_row)
        if round(abs(dx)) > STEP or round(abs(dy)) > STEP:
            x, y = unit.centre()
            raise InspectError(f"{name}: the unit at ({x:.3f}, {y:.3f}) um is ({dx * tech.DBU:.3f}, "
                               f"{dy * tech.DBU:.3f}) um off its nearest {grid.where(*place)}")
        if place in grid.places:
            raise InspectError(f"{name}: two units on {grid.where(*place)}")
        grid.places[place] = unit

    # look for empty places
    for column in range(grid.columns):
        for row in range(grid.rows):
            if (column, row) not in grid.places:
                raise InspectError(f"{name}: {grid.where(column, row)} of the {grid.columns} x {grid.rows} unit grid "
                                   "holds no unit")
    return grid


def check_dummy_ring(name, grid, arrays=ARRAYS):
    """Dummies with both plates on vss all round the grid, and on every inner place a unit of an active
    array or a spare dummy with both plates on vss."""
    for (column, row), unit in sorted(grid.places.items()):
        where = grid.where(column, row)
        if grid.in_ring(column, row):
            if (unit.top, unit.bottom) != (DUMMY, DUMMY):
                raise InspectError(f"{name}: {where} is in the dummy ring, but its plates are on {unit.top} (met4) "
                                   f"and {unit.bottom} (met3), not both on {DUMMY}")
            continue
        if (unit.top, unit.bottom) == (DUMMY, DUMMY):
            continue
        if unit.top not in arrays:
            raise InspectError(f"{name}: {where} inside the dummy ring holds a unit with its top plate on "
                               f"{unit.top}, which is no active array ({', '.join(arrays)}) nor a spare dummy")
        array, bottom = arrays[unit.top]
        if bottom and unit.bottom != bottom:
            raise InspectError(f"{name}: {where} holds a unit of {array} with its bottom plate on {unit.bottom}, "
                               f"not {bottom}")


def unit_counts(grid, arrays=ARRAYS):
    counts = {array: 0 for array, _ in arrays.values()}
    for place, unit in grid.places.items():
        if not grid.in_ring(*place) and unit.top in arrays:
            counts[arrays[unit.top][0]] += 1
    return counts


def check_counts(name, counts, expected):
    """Units of each array against the design's count."""
    for array, count in expected.items():
        if counts.get(array, 0) != count:
            found = counts.get(array, 0)
            raise InspectError(f"{name}: array {array} has {found} unit{'' if found == 1 else 's'} in the layout, "
                               f"the design asks for {count}")


# Array centroids

def array_offsets(name, grid, arrays=ARRAYS):
    """Distance in um of the mean unit centre of each array from the centre of the grid."""
    centre_x, centre_y = grid.centre()
    offsets = {}
    for top, (array, _) in arrays.items():
        centres = [unit.centre() for place, unit in grid.places.items()
                   if not grid.in_ring(*place) and unit.top == top]
        if not centres:
            raise InspectError(f"{name}: no unit of {array} (top plate {top}), so its centroid cannot be checked")
        x = sum(item[0] for item in centres) / len(centres)
        y = sum(item[1] for item in centres) / len(centres)
        offsets[array] = math.hypot(x - centre_x, y - centre_y)
    return offsets


def centroid_limit(grid):
    """The larger of the two pitches, and its axis."""
    x_pitch, y_pitch = grid.pitch
    return (x_pitch, "x") if x_pitch >= y_pitch else (y_pitch, "y")


def check_array_centroids(name, offsets, limit, axis):
    """Every array's centroid within one pitch of the grid centre; the farthest one over it is named."""
    over = [(array, offset) for array, offset in offsets.items() if _whole(offset) > _whole(limit)]
    if over:
        array, offset = max(over, key=lambda item: item[1])
        raise InspectError(f"{name}: the centroid of {array} is {offset:.3f} um from the grid centre, over the "
                           f"{axis} pitch {limit:.3f} um")
    return offsets


# Pseudo-resistor group

def group_offsets(name, found, devices=DEVICES, group=GROUP, known=None):
    """Distance in um between the area-weighted gate centroids of every two sets of the group."""
    known = known_nets(devices=devices) if known is None else known
    found = [inspect.Gate(resolve(item.gate, known), frozenset(resolve(net, known) for net in item.diffusion),
                          item.box, item.area) for item in found]
    centres = {}
    for members in group:
        chosen = []
        for device in members:
            gate, diffusion = devices[device]
            picked = [item for item in found if item.gate == gate and item.diffusion == frozenset(diffusion)]
            if not picked:
                raise InspectError(f"{name}: pseudo-resistor device {device} is absent, no gate on {gate} between "
                                   f"{diffusion[0]} and {diffusion[1]}")
            chosen += picked
        area = sum(item.area for item in chosen)
        x = sum(item.box.center().x * item.area for item in chosen) / area
        y = sum(item.box.center().y * item.area for item in chosen) / area
        centres["+".join(members)] = (x, y)
    return [((first, second), math.hypot(centres[first][0] - centres[second][0],
                                         centres[first][1] - centres[second][1]))
            for first, second in combinations(centres, 2)]


def check_group(name, offsets, tolerance=tech.GRID):
    """Every two centroids of the group within one grid step; the widest pair over it is named."""
    pair, offset = inspect.worst_pair(offsets)
    if pair is None:
        raise InspectError(f"{name}: no centroid of the pseudo-resistor group to compare")
    first, second = pair
    if _whole(offset) > _whole(tolerance):
        raise InspectError(f"{name}: pseudo-resistor group: centroids of {first} and {second} "
                           f"{offset * 1000:.0f} nm apart, over {tolerance * 1000:.0f} nm")
    return offsets


# Rings

def _identity(inspection, ring, known):
    kind, net = inspect.ring_identity(inspection, ring)
    return kind, resolve(net, known)


def check_rings(inspection, known=None):
    """The block's n-tap ring on vdd, and every NMOS gate and no PMOS gate inside a p-tap ring on vss."""
    name = inspection.name
    known = known_nets() if known is None else known
    rings = [inspect.outer_ring(inspection, f"{name} (block ring)", "n", "vdd")]
    nmos = inspection.devices.not_overlapping(inspection.nwell)
    pmos = inspection.devices.overlapping(inspection.nwell)
    if nmos.is_empty():
        raise InspectError(f"{name}: no NMOS gate, so the p-tap rings cannot be checked")

    # collect the closed p-tap rings on vss
    closed = inspect._closed_rings(inspection.tap)
    chosen = [ring for ring in closed if _identity(inspection, ring, known) == ("p", GROUND)]
    inside = db.Region()
    for ring in chosen:
        inside += inspect._inside(ring)
    inside.merge()

    # hold NMOS gates in and PMOS gates out
    for gate in nmos.each():
        if not (db.Region(gate) - inside).is_empty():
            centre = gate.bbox().to_dtype(tech.DBU).center()
            others = [_identity(inspection, ring, known) for ring in closed
                      if (db.Region(gate) - inspect._inside(ring)).is_empty()]
            kinds = [f"{kind}-tap" if kind in ("n", "p") else kind for kind, _ in others]
            around = "; rings around it: " + ", ".join(f"{kind} on {net or 'no net'}"
                                                       for kind, (_, net) in zip(kinds, others)) if others else ""
            meshes = [shape.holes() for shape in inspection.tap.each() if shape.holes() > 1
                      and (db.Region(gate) - db.Region(db.Polygon(list(shape.each_point_hull())))).is_empty()]
            if meshes:
                around += f"; it lies inside a tap shape with {min(meshes)} holes, which is no closed ring"
            raise InspectError(f"{name}: the NMOS gate at ({centre.x:.3f}, {centre.y:.3f}) um is in no closed "
                               f"p-tap ring on {GROUND}{around}")
    for gate in pmos.each():
        if not (db.Region(gate) & inside).is_empty():
            centre = gate.bbox().to_dtype(tech.DBU).center()
            raise InspectError(f"{name}: the PMOS gate at ({centre.x:.3f}, {centre.y:.3f}) um lies in a p-tap ring "
                               f"on {GROUND}")

    # name the rings that hold NMOS gates, lower left first
    holding = [ring for ring in chosen if not (nmos & inspect._inside(ring)).is_empty()]
    holding.sort(key=lambda ring: (ring.bbox().left, ring.bbox().bottom))
    for index, ring in enumerate(holding, 1):
        rings.append(inspect.Ring(f"{name} (NMOS ring {index})", ring.bbox().to_dtype(tech.DBU), "p", GROUND))
    return rings


# Entry

def check_preamp_cell(path, cell_name="preamp", arrays=ARRAYS, blocks=BLOCKS, nets=()):
    """Unit grid, dummy ring, array centroids, pseudo-resistor group and rings of the preamplifier's GDS.

    arrays maps each top-plate net to its array name and bottom-plate net.
    blocks names the placed cells whose capm is left out of the grid. nets
    adds the design's own nets to those that the checks know, so that a
    short to one of them shows. The caller compares the returned unit counts
    with the design.
    """
    known = known_nets(arrays) | set(nets)
    inspection = inspect.Inspection(path, cell_name)
    left_out = block_capm(inspection, blocks)
    grid = unit_grid(inspection, left_out, known)
    check_dummy_ring(cell_name, grid, arrays)
    counts = unit_counts(grid, arrays)
    offsets = array_offsets(cell_name, grid, arrays)
    limit, axis = centroid_limit(grid)
    check_array_centroids(cell_name, offsets, limit, axis)
    group = check_group(cell_name, group_offsets(cell_name, inspection.gates(), known=known))
    rings = check_rings(inspection, known)
    counted = {block: region.count() for block, region in left_out.items()}
    return PreampLayout(rings, grid, counts, offsets, limit, axis, group, counted)
