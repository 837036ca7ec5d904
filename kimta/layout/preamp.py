# Preamplifier layout

from dataclasses import dataclass, field

import klayout.db as db

from kimta.layout import block, devices, opamp, place, tech
from kimta.layout.tech import rule, snap

# unit array
PLATE = 0.2           # met3 bottom plate past capm, as devices.mim_cap draws it
COLUMN_GAP = 3.0      # channel between the plates of two columns
ROW_GAP = 2.2         # between the plates of two rows
WIRE = 0.4            # channel wire, met3 or met4
WIRE_OFFSET = 0.6     # from the channel's centre when two wires share it
STUB = 1.0            # plate to channel wire
BRIDGE = 2.0          # met3 joining two bottom plates of one net
CORE_ROWS = 5
TAB = 0.8             # met3 tab under a plate for a dummy's ties
SHIELD_TIE = -2.0     # far enough below the array for capm.11
DUMMY_BUS_Y = -0.6    # met1 bus of the bottom row of dummies

# routing below the array, down from the array's bottom plate edge
IN_Y = -3.0
P30_Y = -5.4
P10_Y = -7.0
HOP = 1.1             # out on met3 either side of the in bus
BUS = 0.6             # width of a horizontal run
RUN_PITCH = 1.6
GAP = 2.0             # between the blocks below the array

# pseudo-resistor group
ISLANDS_PER_ROW = 7
ROW_PITCH = 3.2
GROUP_MARGIN = 1.0    # rows to their tap ring
TRUNK_PITCH = 1.0
FEED_PITCH = 4.6
SHIELD = 1.5          # met3 vss under the summing node's met4


class PreampError(ValueError):
    pass


@dataclass
class Place:
    array: str           # capacitor name, or "" for a dummy
    top: str
    bottom: str


@dataclass
class Grid:
    columns: int
    rows: int
    places: dict = field(default_factory=dict)   # (column, row) -> Place, ring included


# Unit plan

def plan_array(design, units):
    """Places of every unit: whole columns of the two large arrays in mirrored pairs, the
    feedback units on the centre of the middle column and the smallest input array around
    them, inside one ring of dummies."""
    caps = design.capacitors
    feedback = [name for name, cap in caps.items() if cap.top == "sum"]
    if len(feedback) != 1:
        raise PreampError(f"{design.path}: exactly one capacitor must have its top plate on sum")
    feedback = feedback[0]
    inputs = sorted((name for name in caps if name != feedback), key=lambda name: units[name])
    smallest, larger = inputs[0], inputs[1:]
    columns_of = {}
    for name in larger:
        if units[name] % (2 * CORE_ROWS):
            raise PreampError(f"{design.path}: {name} has {units[name]} units, which fill no mirrored pair of "
                              f"{CORE_ROWS}-unit columns")
        columns_of[name] = units[name] // CORE_ROWS
    if units[feedback] + units[smallest] > CORE_ROWS:
        raise PreampError(f"{design.path}: {feedback} and {smallest} hold {units[feedback] + units[smallest]} "
                          f"units, more than the middle column's {CORE_ROWS}")
    half = sum(columns_of.values()) // 2
    columns = 2 * half + 1
    centre = half
    grid = Grid(columns + 2, CORE_ROWS + 2)

    # larger arrays outward in mirrored columns, the smaller of them beside the middle
    order = []
    for name in larger:
        order += [name] * (columns_of[name] // 2)
    for offset, name in enumerate(order, start=1):
        for column in (centre - offset, centre + offset):
            for row in range(CORE_ROWS):
                grid.places[(column, row)] = Place(name, caps[name].top, caps[name].bottom)

    # middle column: feedback on the centre, the smallest array from the bottom up
    middle = CORE_ROWS // 2
    rows = [middle + step for step in (0, -1, 1, -2, 2)][:units[feedback]]
    for row in rows:
        grid.places[(centre, row)] = Place(feedback, caps[feedback].top, caps[feedback].bottom)
    free = [row for row in range(CORE_ROWS) if row not in rows]
    for row in free[:units[smallest]]:
        grid.places[(centre, row)] = Place(smallest, caps[smallest].top, caps[smallest].bottom)
    for row in free[units[smallest]:]:
        grid.places[(centre, row)] = Place("", "vss", "vss")

    # dummy ring
    for column in range(-1, columns + 1):
        for row in range(-1, CORE_ROWS + 1):
            grid.places.setdefault((column, row), Place("", "vss", "vss"))
    return grid


def centroid_offsets(grid, pitch_x, pitch_y):
    """Offset of each array's centroid from the grid's centre, in um."""
    centre_x, centre_y = (grid.columns - 3) / 2, (CORE_ROWS - 1) / 2
    found = {}
    for (column, row), place in grid.places.items():
        if place.array:
            found.setdefault(place.array, []).append((column, row))
    offsets = {}
    for name, spots in found.items():
        x = sum(column for column, _ in spots) / len(spots) - centre_x
        y = sum(row for _, row in spots) / len(spots) - centre_y
        offsets[name] = ((x * pitch_x) ** 2 + (y * pitch_y) ** 2) ** 0.5
    return offsets


# Drawing helpers

def _vwire(canvas, layer, x, y0, y1, width=WIRE):
    return canvas.box(layer, x - width / 2, min(y0, y1), x + width / 2, max(y0, y1))


def _hwire(canvas, layer, y, x0, x1, width=BUS):
    return canvas.box(layer, min(x0, x1), y - width / 2, max(x0, x1), y + width / 2)


def _via3(canvas, x, y):
    devices.via_stack(canvas, x, y, "met3", "met4")


def _pins(cell, layout):
    """Every pin label of a drawn cell: net -> [(metal, x, y)]."""
    found = {}
    for metal, (_, label) in tech.PINS.items():
        for shape in cell.shapes(layout.layer(*label)).each():
            if shape.is_text():
                point = shape.dtext.trans.disp
                found.setdefault(shape.dtext.string, []).append((metal, point.x, point.y))
    return found


def _trunk_tops(cell, layout):
    """Top of each met4 pin of a block cell, by net, as (x, y)."""
    tops = {}
    for net, points in _pins(cell, layout).items():
        for metal, x, y in points:
            if metal == "met4":
                tops.setdefault(net, []).append((snap(x), snap(y + 0.5)))
    return tops


def _trunk_bottoms(cell, layout, net, x):
    """Lowest met4 y of the trunk at x in a block cell."""
    region = db.Region(cell.begin_shapes_rec(layout.layer(*tech.LAYERS["met4"])))
    probe = db.Region(db.DBox(x - 0.01, -1e6, x + 0.01, 1e6).to_itype(tech.DBU))
    boxes = (region & probe).merged()
    if boxes.is_empty():
        raise PreampError(f"{cell.name}: no met4 trunk of {net} at x = {x:.3f}")
    return boxes.bbox().to_dtype(tech.DBU).bottom


# Unit array

class ArrayDrawing:
    """The unit array and its channels, drawn into the block's canvas."""

    def __init__(self, canvas, layout, design, sized, grid, side):
        self.canvas, self.layout, self.design = canvas, layout, design
        self.grid, self.side = grid, side
        self.pitch_x = side + 2 * PLATE + COLUMN_GAP
        self.pitch_y = side + 2 * PLATE + ROW_GAP
        self.centre = (grid.columns - 3) // 2
        unit = devices.Canvas(layout, "preamp_unit")
        self.bottom_plate, self.top_plate = devices.mim_cap(unit, side, side)
        self.unit = unit.cell

        # A dummy draws the unit's capm and plates with a few via3 in its middle. The full via3 array of
        # a shorted unit made Magic mesh every dummy into some 1,750 resistors of vss.
        dummy = devices.Canvas(layout, "preamp_dummy_unit")
        dummy.box("capm", 0, 0, side, side)
        dummy.box("met3", self.bottom_plate.left, self.bottom_plate.bottom, self.bottom_plate.right,
                  self.bottom_plate.top)
        dummy.box("met4", self.top_plate.left, self.top_plate.bottom, self.top_plate.right, self.top_plate.top)
        size, space = rule("via3.1"), rule("via3.2")
        middle = side / 2
        devices.cut_array(dummy, "via3", middle - 0.8, middle - 0.8, middle + 0.8, middle + 0.8, size, space, 0.0, 0.0)
        self.dummy = dummy.cell
        self.wire_ends = {}      # net -> [(channel x, layer)]

    def x0(self, column):
        return snap((column - self.centre) * self.pitch_x - self.side / 2)

    def y0(self, row):
        return snap((row + 1) * self.pitch_y)

    def channel(self, index):
        """Centre of the channel on the left of column index."""
        return snap(self.x0(index) - PLATE - COLUMN_GAP / 2)

    def plate(self, column, row):
        return (self.x0(column) - PLATE, self.y0(row) - PLATE, self.x0(column) + self.side + PLATE,
                self.y0(row) + self.side + PLATE)

    def draw(self):
        canvas, grid, side = self.canvas, self.grid, self.side
        core = grid.columns - 2
        for (column, row), place in grid.places.items():
            unit = self.unit if place.array else self.dummy
            canvas.cell.insert(db.DCellInstArray(unit.cell_index(), db.DTrans(self.x0(column), self.y0(row))))

        # top plates to their channel wires
        wires = {}
        for (column, row), place in sorted(grid.places.items()):
            if not place.array:
                continue
            if column == self.centre:
                right = place.top == "sum"
            else:
                right = column > self.centre
            index = column + 1 if right else column
            wires.setdefault(index, {}).setdefault(place.top, []).append((column, row, right))
        for index, nets in wires.items():
            if len(nets) > 1:
                raise PreampError(f"channel {index} would carry {sorted(nets)}")
        self.channel_net = {index: next(iter(nets)) for index, nets in wires.items()}
        for index, nets in wires.items():
            net, units = next(iter(nets.items()))
            centre = self.channel(index)
            x = centre - WIRE_OFFSET if net == "sum" else centre
            top = 0.0
            for column, row, right in units:
                x0, _, x1, _ = self.plate(column, row)
                y = self.y0(row) + side / 2
                if right:
                    canvas.box("met4", x1 - 1.0, y - STUB / 2, x + WIRE / 2, y + STUB / 2)
                else:
                    canvas.box("met4", x - WIRE / 2, y - STUB / 2, x0 + 1.0, y + STUB / 2)
                top = max(top, y + STUB / 2)
            self.wire_ends.setdefault(net, []).append((x, "met4", top))
            if net == "sum":
                # vss beside sum on the far side of its channel, down to the dummies' bus
                shield = centre + WIRE_OFFSET
                _vwire(canvas, "met4", shield, top, SHIELD_TIE)
                devices.via_stack(canvas, shield, SHIELD_TIE, "met1", "met4")
                _vwire(canvas, "met1", shield, SHIELD_TIE, DUMMY_BUS_Y)

        # bottom plates: joined within a column, the middle column across to its left neighbour
        for column in range(core):
            for row in range(CORE_ROWS - 1):
                lower, upper = grid.places[(column, row)], grid.places[(column, row + 1)]
                if lower.array and upper.array and lower.bottom == upper.bottom == "in" and column != self.centre:
                    self._bridge_up(column, row)
        for row in range(CORE_ROWS):
            if grid.places[(self.centre, row)].bottom == "in":
                self._bridge_right(self.centre - 1, row)

        # each input column's plates to a met3 wire in its channel
        for column in range(core):
            if column == self.centre:
                continue
            if grid.places[(column, 0)].bottom != "in":
                raise PreampError(f"column {column} has no input plate at its foot")
            index = column + 1 if column > self.centre else column
            x = self.channel(index)
            x0, _, x1, _ = self.plate(column, 0)
            y = self.y0(0) + side / 2
            if column > self.centre:
                canvas.box("met3", x1 - 1.0, y - STUB / 2, x + WIRE / 2, y + STUB / 2)
            else:
                canvas.box("met3", x - WIRE / 2, y - STUB / 2, x0 + 1.0, y + STUB / 2)
            self.wire_ends.setdefault("in", []).append((x, "met3", y + STUB / 2))

        # feedback bottom plates down to out on met2, right of the column's middle
        out_x = snap(side / 4)
        feedback_rows = [row for row in range(CORE_ROWS) if grid.places[(self.centre, row)].top == "sum"]
        for row in feedback_rows:
            y = self.y0(row) - PLATE - TAB / 2
            canvas.box("met3", out_x - 0.5, y - TAB / 2, out_x + 0.5, self.y0(row))
            devices.via_stack(canvas, out_x, y, "met2", "met3")
        self.out_x, self.out_top = out_x, self.y0(max(feedback_rows)) - PLATE - TAB / 2

        # dummies: each top plate tied to its bottom plate
        for (column, row), place in grid.places.items():
            if not place.array:
                self._tie(column, row, to_bus=row == -1)

        # dummies joined on met3 around the ring, the core's dummies to the one above them
        for row in range(-1, CORE_ROWS + 1):
            for column in (-1, core):
                if row < CORE_ROWS:
                    self._bridge_up(column, row)
        for column in range(-1, core):
            self._bridge_right(column, CORE_ROWS)
        for column in range(core):
            for row in range(CORE_ROWS):
                if not grid.places[(column, row)].array:
                    self._bridge_up(column, row)
        left = self.x0(-1) + side / 4
        right = self.x0(core) + side / 4 + 1.0
        _hwire(self.canvas, "met1", DUMMY_BUS_Y, left - 0.5, right + 0.5, 0.6)
        self.vss_bus = (left - 0.5, right + 0.5)

        # labels for the checks
        for net, ends in self.wire_ends.items():
            x, layer, top = ends[0]
            canvas.label(layer, net, x, top - 0.2)
        canvas.label("met2", "out", out_x, self.out_top)
        canvas.label("met1", "vss", left, DUMMY_BUS_Y)

    def _bridge_up(self, column, row):
        x0, _, x1, y1 = self.plate(column, row)
        _, y2, _, _ = self.plate(column, row + 1)
        self.canvas.box("met3", x0, y1 - 0.1, x1, y2 + 0.1)

    def _bridge_right(self, column, row):
        _, y0, x1, y1 = self.plate(column, row)
        x2, _, _, _ = self.plate(column + 1, row)
        middle = (y0 + y1) / 2
        self.canvas.box("met3", x1 - 0.1, middle - BRIDGE / 2, x2 + 0.1, middle + BRIDGE / 2)

    def _tie(self, column, row, to_bus):
        """via3 on a met3 tab below the plate, joined to the top plate on met4."""
        canvas = self.canvas
        x = self.x0(column) + self.side / 4
        y0 = self.y0(row)
        tab_y = y0 - PLATE - TAB / 2
        canvas.box("met3", x - 0.5, y0 - PLATE - TAB, x + (1.5 if to_bus else 0.5), y0)
        _via3(canvas, x, tab_y)
        canvas.box("met4", x - 0.3, tab_y - 0.3, x + 0.3, y0 + 1.0)
        if to_bus:
            devices.via_stack(canvas, x + 1.0, DUMMY_BUS_Y, "met1", "met3")


# Pseudo-resistor group

def _replica_rows(count):
    """Island counts of the rows on one side of the middle row, outward, and their replica.

    A and B alternate in twos (A B B A A B ...), so that each replica's rows sit at the same mean
    distance from the middle; each replica's last row takes the remainder.
    """
    per_side = count // 2
    full, rest = divmod(per_side, ISLANDS_PER_ROW)
    sizes = [ISLANDS_PER_ROW] * full + ([rest] if rest else [])
    types = []
    pattern = "ABBA"
    for index in range(2 * len(sizes)):
        types.append(pattern[index % 4])
    rows, used = [], {"A": 0, "B": 0}
    for kind in types:
        rows.append((kind, sizes[used[kind]]))
        used[kind] += 1
    return rows


class GroupDrawing:
    """MP1 and MP2 on the middle row, the two replicas in rows above and below it, and the
    replicas' feeds below, with trunks on the left. Drawn as its own cell."""

    def __init__(self, layout, design):
        self.layout, self.design = layout, design
        self.canvas = devices.Canvas(layout, "preamp_element")
        self.row_cells = {}

    def _row_cell(self, kind, islands):
        key = (kind, islands)
        if key in self.row_cells:
            return self.row_cells[key]
        mos = self.design.devices["MR" if kind == "A" else "MR2"]
        canvas = devices.Canvas(self.layout, f"preamp_replica_{kind.lower()}{islands}")
        fingers, breaks = [], []
        for index in range(islands):
            fingers.append(place.Finger(mos.name, mos.gate, mos.source, mos.drain))
            fingers.append(place.Finger(mos.name, mos.gate, mos.drain, mos.source))
            breaks.append(2 * index + 1)
        row = place.Row(fingers, breaks[:-1])
        geometry = devices.mos_row(canvas, row, mos.w, mos.l, "n", {mos.gate}, set(), heads=True)
        head_y = geometry.pads[0][2]
        for _, x, y, _ in geometry.pads:
            devices.poly_contact(canvas, x, y)
        xs = [x for _, x, _, _ in geometry.pads]
        half = devices.PAD_Y / 2
        canvas.box("met1", min(xs) - devices.PAD_X / 2, head_y - half, max(xs) + devices.PAD_X / 2, head_y + half)
        middle = snap(mos.w / 2)
        sources = []
        for (net, x), strap in zip(geometry.strips, geometry.straps):
            if net == mos.drain:
                canvas.box("met1", x - devices.STRAP / 2, strap.top - 0.01, x + devices.STRAP / 2, head_y)
            else:
                size = rule("via.1a")
                canvas.box("via", x - size / 2, middle - size / 2, x + size / 2, middle + size / 2)
                sources.append(x)
        canvas.box("met2", min(sources) - 0.2, middle - 0.15, max(sources) + 0.2, middle + 0.15)
        width = geometry.diff_box.right
        ends = (min(xs), min(sources))
        self.row_cells[key] = (canvas.cell, width, head_y, middle, mos, ends)
        return self.row_cells[key]

    def _tap_strip(self, left, right, y):
        """A tap strip clear of the ring's tap, so that the ring stays one closed ring, tied to it on li."""
        canvas = self.canvas
        half = devices.RING_TAP / 2
        clear = rule("difftap.3") + 0.05
        canvas.box("tap", left + clear, y - half, right - clear, y + half)
        enclosure = rule("nsd.5a")
        canvas.box("psdm", left - 0.01, y - half - enclosure, right + 0.01, y + half + enclosure)
        # contacts every few um: latch-up asks for the tap, and a dense row only adds vss resistors
        licon = rule("licon.1")
        for x in devices.cut_positions(left + clear, right - clear, licon, 5.0, 0.2):
            canvas.box("licon", x - licon / 2, y - licon / 2, x + licon / 2, y + licon / 2)
        ring_li = devices.RING_TAP / 2
        canvas.box("li", left - ring_li, y - devices.RING_LI / 2, right + ring_li, y + devices.RING_LI / 2)

    def draw(self, element_cell):
        canvas = self.canvas
        design = self.design
        replicas = design.devices["MR"].fingers
        if design.devices["MR2"].fingers != replicas or replicas % 4 or replicas < 4:
            raise PreampError(f"{design.path}: MR and MR2 need one finger count, a multiple of 4, "
                              f"not {replicas} and {design.devices['MR2'].fingers}")
        rows = _replica_rows(replicas // 2)

        # middle row, centred on x = 0
        middle_cell, middle_width, middle_geometry = element_cell
        canvas.cell.insert(db.DCellInstArray(middle_cell.cell_index(), db.DTrans(snap(-middle_width / 2), 0.0)))
        shift = snap(-middle_width / 2)
        lines = []   # (net, layer, y, a point on the line, ring)
        for net, x, y, side in middle_geometry["pads"]:
            lines.append((net, "met1", y, x + shift, "p"))
        out_x = middle_geometry["out"] + shift
        out_y = middle_geometry["out_y"]
        lines.append(("out", "met2", out_y, out_x, "p"))
        sum_x = middle_geometry["sum"] + shift
        sum_y = middle_geometry["sum_y"]

        # replica rows above and below, each centred
        placed = []
        row_boxes = middle_cell.dbbox().moved(shift, 0.0)
        for sign in (1, -1):
            for step, (kind, islands) in enumerate(rows, start=1):
                cell, width, head_y, source_y, mos, (gate_x, source_x) = self._row_cell(kind, islands)
                y = sign * step * ROW_PITCH
                x = snap(-width / 2)
                canvas.cell.insert(db.DCellInstArray(cell.cell_index(), db.DTrans(x, y)))
                placed.append((kind, x, y, width, mos))
                row_boxes += cell.dbbox().moved(x, y)
                lines.append((mos.gate, "met1", y + head_y, x + gate_x, "p"))
                lines.append((mos.source, "met2", y + source_y, x + source_x, "p"))

        # feeds below, each a row of series fingers from vdd at the right to its gate net at the left
        lowest = -len(rows) * ROW_PITCH
        feed_rows = []
        for index, (name, end) in enumerate((("MF", "vg"), ("MF2", "vg2"))):
            mos = design.devices[name]
            count = mos.series
            nodes = [end] + [f"{end}_{count - index}" for index in range(1, count)] + [mos.source]
            fingers = [place.Finger(name, mos.gate, nodes[index], nodes[index + 1]) for index in range(count)]
            row = place.Row(fingers, [])
            feed = devices.Canvas(self.layout, f"preamp_feed_{end}")
            geometry = devices.mos_row(feed, row, mos.w, mos.l, "p", {mos.gate}, set(), heads=True)
            head_y = geometry.pads[0][2]
            for _, x, y, _ in geometry.pads:
                devices.poly_contact(feed, x, y)
            xs = [x for _, x, _, _ in geometry.pads]
            half = devices.PAD_Y / 2
            feed.box("met1", min(xs) - devices.PAD_X / 2, head_y - half, max(xs) + devices.PAD_X / 2, head_y + half)
            feed_rows.append((feed.cell, geometry, head_y, mos, end, min(xs)))
        left_edge = min(x for _, x, _, _, _ in placed)
        feed_top = lowest - 2 * GROUP_MARGIN - 2 * devices.RING_TAP - 2.0
        feed_boxes = []
        for index, (cell, geometry, head_y, mos, end, gate_x) in enumerate(feed_rows):
            y = snap(feed_top - (index + 1) * FEED_PITCH)
            x = snap(left_edge)
            canvas.cell.insert(db.DCellInstArray(cell.cell_index(), db.DTrans(x, y)))
            strip_x = geometry.strips[0][1] + x
            vdd_x = geometry.strips[-1][1] + x
            middle = y + mos.w / 2
            lines.append((mos.gate, "met1", y + head_y, x + gate_x, "n"))
            lines.append((end, "met2", middle, strip_x, "n"))
            size = rule("via.1a")
            canvas.box("via", strip_x - size / 2, middle - size / 2, strip_x + size / 2, middle + size / 2)
            feed_boxes.append((cell.dbbox().moved(x, y), vdd_x, middle))

        # p-tap ring around the element and replicas, n-tap ring and well around the feeds
        inner = row_boxes.enlarged(GROUP_MARGIN, GROUP_MARGIN)
        p_ring = devices.tap_ring(canvas, inner.left, inner.bottom, inner.right, inner.top, "p")
        # p-tap strips between the rows, for latch-up
        heights = {}
        for kind, x, y, width, mos in placed:
            heights[snap(y)] = -rule("poly.8")
        heights[0.0] = -(devices.BUS_GAP + devices.BUS_HEIGHT + 0.01)
        tops = devices.BUS_GAP + devices.BUS_HEIGHT + 0.02
        ys = sorted(heights)
        for lower, upper in zip(ys, ys[1:]):
            centre = snap((lower + design.devices["MR"].w + tops + upper + heights[upper]) / 2)
            self._tap_strip(inner.left, inner.right, centre)
        feed_box = feed_boxes[0][0]
        for box, _, _ in feed_boxes[1:]:
            feed_box += box
        feed_inner = feed_box.enlarged(GROUP_MARGIN + 0.5, GROUP_MARGIN)
        n_ring = devices.tap_ring(canvas, feed_inner.left, feed_inner.bottom, feed_inner.right, feed_inner.top, "n")
        devices.nwell(canvas, n_ring, rule("difftap.10"))

        # feeds' vdd ends to their ring
        for _, vdd_x, middle in feed_boxes:
            canvas.box("met1", vdd_x - devices.STRAP / 2, middle - 0.15, n_ring.right - devices.RING_TAP / 2,
                       middle + 0.15)

        # trunks on met3 left of both rings, each line up to met2 inside its ring and across it
        trunks = {}
        order = ["vg", "vg2", "vcm", "out", "ibias"]
        first = min(p_ring.left, n_ring.left) - 1.0
        for index, net in enumerate(order):
            trunks[net] = snap(first - index * TRUNK_PITCH)
        reach = {net: [] for net in order}
        for net, layer, y, x, ring in lines:
            if net not in trunks:
                raise PreampError(f"group line of {net} has no trunk")
            inside = (p_ring if ring == "p" else n_ring).left + devices.RING_TAP + 0.5
            if layer == "met1":
                canvas.box("met1", inside - 0.2, y - 0.15, x + 0.3, y + 0.15)
                devices.via_stack(canvas, inside, y, "met1", "met2")
            else:
                inside = x
            canvas.box("met2", trunks[net] - 0.2, y - 0.15, max(inside, x) + 0.2, y + 0.15)
            devices.via_stack(canvas, trunks[net], y, "met2", "met3")
            reach[net].append(y)
        top = p_ring.top + 1.5
        for net in order:
            low = min(reach[net]) - 0.3
            high = top if net in ("vcm", "out", "ibias") else max(reach[net]) + 0.3
            _vwire(canvas, "met3", trunks[net], low, high)

        # summing node up on met4 over a vss shield on met3, out of the group's top
        devices.via_stack(canvas, sum_x, sum_y, "met1", "met4")
        _vwire(canvas, "met4", sum_x, sum_y, top, WIRE)
        shield_low = sum_y + 0.6
        _vwire(canvas, "met3", sum_x, shield_low, p_ring.top - devices.RING_TAP / 2, SHIELD)
        devices.via_stack(canvas, sum_x, p_ring.top - devices.RING_TAP / 2, "met1", "met3")

        # columns out of the top: trunks on met4, vss from the p-tap ring, vdd from the feeds' ring
        columns = {"sum": sum_x}
        for net in ("vcm", "out", "ibias"):
            _via3(canvas, trunks[net], top - 0.3)
            columns[net] = trunks[net]
        vss_x = snap(p_ring.right - 3.0)
        devices.via_stack(canvas, vss_x, p_ring.top - devices.RING_TAP / 2, "met1", "met4")
        _vwire(canvas, "met4", vss_x, p_ring.top - devices.RING_TAP / 2, top)
        columns["vss"] = vss_x
        vdd_x = snap(max(p_ring.right, n_ring.right) + 1.5)
        devices.via_stack(canvas, n_ring.right - devices.RING_TAP / 2, n_ring.bottom + 1.0, "met1", "met2")
        canvas.box("met2", n_ring.right - devices.RING_TAP / 2 - 0.2, n_ring.bottom + 0.85, vdd_x + 0.2,
                   n_ring.bottom + 1.15)
        devices.via_stack(canvas, vdd_x, n_ring.bottom + 1.0, "met2", "met4")
        _vwire(canvas, "met4", vdd_x, n_ring.bottom + 1.0, top)
        columns["vdd"] = vdd_x
        for net, x in columns.items():
            canvas.pin("met4", net, x - WIRE / 2, top - 1.0, x + WIRE / 2, top)
        canvas.label("met3", "vg", trunks["vg"], min(reach["vg"]))
        canvas.label("met3", "vg2", trunks["vg2"], min(reach["vg2"]))
        self.columns, self.top = columns, top
        return canvas.cell, placed


def element_row(layout, design):
    """MP1 and MP2 sharing mid: sum | MP1 | mid | MP2 | out, vg's head above and vg2's below."""
    one, two = design.devices["MP1"], design.devices["MP2"]
    canvas = devices.Canvas(layout, "preamp_element_row")
    row = place.Row([place.Finger(one.name, one.gate, one.drain, one.source),
                     place.Finger(two.name, two.gate, two.drain, two.source)], [])
    geometry = devices.mos_row(canvas, row, one.w, one.l, "n", {one.gate}, {two.gate})
    for _, x, y, _ in geometry.pads:
        devices.poly_contact(canvas, x, y)
    strips = dict(geometry.strips)
    out_x = strips[two.source]
    strap = geometry.straps[-1]
    out_y = snap(geometry.height + devices.BUS_GAP + devices.BUS_HEIGHT + 0.8)
    canvas.box("met1", out_x - devices.STRAP / 2, strap.top - 0.01, out_x + devices.STRAP / 2, out_y + 0.2)
    devices.via_stack(canvas, out_x, out_y, "met1", "met2")
    canvas.label("met1", one.source, strips[one.source], geometry.height / 2)
    info = {"pads": geometry.pads, "out": out_x, "out_y": out_y, "sum": strips[one.drain],
            "sum_y": snap(geometry.height / 2)}
    return canvas.cell, geometry.diff_box.right, info


# Whole block

def preamp_cell(layout, design, cell):
    if not getattr(design, "units", None):
        raise PreampError(f"{design.path}: the preamplifier is drawn from a sizing (kimta cells --sizing)")
    side = next(iter(design.capacitors.values())).w
    canvas = devices.Canvas(layout, cell.name)
    grid = plan_array(design, design.units)
    array = ArrayDrawing(canvas, layout, design, None, grid, side)
    array.draw()

    # bands under the array: in on met2, p30 and p10 on met3
    ends = array.wire_ends
    in_xs = [x for x, _, _ in ends["in"]]
    for x, _, top in ends["in"]:
        _vwire(canvas, "met3", x, top, IN_Y - 0.3)
        devices.via_stack(canvas, x, IN_Y, "met2", "met3")
    left_edge = array.x0(-1) - PLATE
    right_edge = array.x0(grid.columns - 2) + side + PLATE
    _hwire(canvas, "met2", IN_Y, left_edge - 4.0, max(in_xs) + 0.3)
    for net, y in (("p30", P30_Y), ("p10", P10_Y)):
        xs = [x for x, _, _ in ends[net]]
        for x, _, top in ends[net]:
            _vwire(canvas, "met4", x, top, y - 0.3)
            _via3(canvas, x, y)
        _hwire(canvas, "met3", y, min(xs) - 0.3, max(xs) + 0.3)

    # out down on met2, over the in bus on met3
    out_x = array.out_x
    _vwire(canvas, "met2", out_x, array.out_top, IN_Y + HOP, 0.3)
    devices.via_stack(canvas, out_x, IN_Y + HOP, "met2", "met3")
    _vwire(canvas, "met3", out_x, IN_Y + HOP, IN_Y - HOP, WIRE)
    devices.via_stack(canvas, out_x, IN_Y - HOP, "met2", "met3")

    # switches: p3's trunk under the p3 channel wire
    switches = block.block_cell(layout, design, design.cells["preamp_switches"])
    tops = _trunk_tops(switches.cell, layout)
    p3_x, p3_wire_top = next((x, top) for x, _, top in ends["p3"])
    local_p3 = tops["p3"][0][0]
    box = switches.cell.dbbox()
    switch_dx = snap(p3_x - local_p3)
    switch_dy = snap(P10_Y - 1.5 - box.top)
    canvas.cell.insert(db.DCellInstArray(switches.cell.cell_index(), db.DTrans(switch_dx, switch_dy)))
    tops = {net: [(x + switch_dx, y + switch_dy) for x, y in points] for net, points in tops.items()}
    _vwire(canvas, "met4", p3_x, p3_wire_top, tops["p3"][0][1] - 0.5)
    for net, y in (("p30", P30_Y), ("p10", P10_Y)):
        x, top = tops[net][0]
        _vwire(canvas, "met4", x, top - 0.5, y + 0.3, 0.36)
        _via3(canvas, x, y)
    switch_bottom = box.bottom + switch_dy

    # runs under the switches, vcm between the summing node and out
    sum_y = snap(switch_bottom - RUN_PITCH)
    vcm_y = snap(sum_y - RUN_PITCH)
    out_y = snap(vcm_y - RUN_PITCH)
    ibias_y = snap(out_y - RUN_PITCH)
    vss_y = snap(ibias_y - RUN_PITCH)
    vdd_y = snap(vss_y - RUN_PITCH)
    blocks_top = snap(vdd_y - RUN_PITCH - 1.0)

    # op-amp at the left under the array, its trunks up out of its top
    opamp_cell = block.block_cell(layout, opamp_design(design), opamp_design(design).cells[design.opamp_cell])
    op_box = opamp_cell.cell.dbbox()
    op_dx = snap(left_edge - op_box.left)
    op_dy = snap(blocks_top - op_box.top)
    canvas.cell.insert(db.DCellInstArray(opamp_cell.cell.cell_index(), db.DTrans(op_dx, op_dy)))
    op_pins = {net: [(x + op_dx, y + op_dy) for x, y in points]
               for net, points in _trunk_tops(opamp_cell.cell, layout).items()}

    # element, replicas and feeds to the right of the op-amp
    group = GroupDrawing(layout, design)
    group_cell, _ = group.draw(element_row(layout, design))
    group_box = group_cell.dbbox()
    group_dx = snap(op_box.right + op_dx + GAP - group_box.left)
    group_dy = snap(blocks_top - group.top)
    canvas.cell.insert(db.DCellInstArray(group_cell.cell_index(), db.DTrans(group_dx, group_dy)))
    group_pins = {net: x + group_dx for net, x in group.columns.items()}
    group_top = group.top + group_dy

    # columns up to their runs
    def column(x, low, y, layer):
        _vwire(canvas, "met4", x, low, y, 0.36 if low != group_top else WIRE)
        if layer == "met3":
            _via3(canvas, x, y)
        else:
            devices.via_stack(canvas, x, y, "met2", "met4")

    runs = {"sum": (sum_y, "met3"), "out": (out_y, "met2"), "vcm": (vcm_y, "met3"), "ibias": (ibias_y, "met3"),
            "vss": (vss_y, "met2"), "vdd": (vdd_y, "met2")}
    spans = {net: [] for net in runs}
    op_nets = {"inn": "sum", "inp": "vcm", "out": "out", "ibias": "ibias", "vss": "vss", "vdd": "vdd"}
    for pin, net in op_nets.items():
        for x, top in op_pins[pin]:
            y, layer = runs[net]
            column(x, top - 0.5, y, layer)
            spans[net].append(x)
    for net, x in group_pins.items():
        y, layer = runs[net]
        column(x, group_top - 1.0, y, layer)
        spans[net].append(x)

    # the array's sum and out, the switches' sum and supplies
    sum_x, _, sum_top = next(iter(ends["sum"]))
    _vwire(canvas, "met4", sum_x, sum_top, sum_y)
    _via3(canvas, sum_x, sum_y)
    spans["sum"].append(sum_x)
    switch_sum = tops["sum"][0][0]
    low = _trunk_bottoms(switches.cell, layout, "sum", switch_sum - switch_dx) + switch_dy
    _vwire(canvas, "met4", switch_sum, low + 0.1, sum_y, 0.36)
    _via3(canvas, switch_sum, sum_y)
    spans["sum"].append(switch_sum)
    _vwire(canvas, "met2", out_x, IN_Y - HOP, out_y, 0.3)
    spans["out"].append(out_x)
    for net in ("vss", "vdd"):
        for x, _ in tops[net]:
            low = _trunk_bottoms(switches.cell, layout, net, x - switch_dx) + switch_dy
            y, layer = runs[net]
            _vwire(canvas, "met4", x, low + 0.1, y, 0.36)
            devices.via_stack(canvas, x, y, "met2", "met4")
            spans[net].append(x)

    # guard ring of the whole block, n-tap in n-well on vdd
    content = canvas.bbox("diff", "poly", "met1", "met2", "met3", "met4", "capm", "tap", "nwell")
    inner = content.enlarged(2.0, 2.0)
    outer = devices.tap_ring(canvas, inner.left, inner.bottom, inner.right, inner.top, "n")
    well = rule("difftap.10") + 0.1
    ring = db.Region(outer.enlarged(well, well).to_itype(tech.DBU)) - \
        db.Region(db.DBox(outer.left + devices.RING_TAP + well, outer.bottom + devices.RING_TAP + well,
                          outer.right - devices.RING_TAP - well, outer.top - devices.RING_TAP - well).to_itype(tech.DBU))
    for polygon in ring.each():
        canvas.polygon("nwell", polygon)

    # supplies across the whole block; vdd onto the ring at both ends, vss to the dummies' bus
    ring_left, ring_right = outer.left + devices.RING_TAP / 2, outer.right - devices.RING_TAP / 2
    _hwire(canvas, "met2", vdd_y, ring_left - 0.2, ring_right + 0.2, BUS)
    for x in (ring_left, ring_right):
        devices.via_stack(canvas, x, vdd_y, "met1", "met2")
    bus_left = array.vss_bus[0]
    vss_x = snap(left_edge - 2.0)
    canvas.box("met1", vss_x - 0.3, DUMMY_BUS_Y - 0.3, bus_left + 0.6, DUMMY_BUS_Y + 0.3)
    devices.via_stack(canvas, vss_x, DUMMY_BUS_Y, "met1", "met4")
    _vwire(canvas, "met4", vss_x, DUMMY_BUS_Y, vss_y)
    devices.via_stack(canvas, vss_x, vss_y, "met2", "met4")
    spans["vss"].append(vss_x)

    # runs
    for net, (y, layer) in runs.items():
        if net == "vdd":
            continue
        xs = spans[net]
        _hwire(canvas, layer, y, min(xs) - 0.3, max(xs) + 0.3)

    # pins: the runs, the in bus and the switches' select and park trunks
    pin_x = {net: (min(spans[net]) + max(spans[net])) / 2 for net in runs}
    for net, (y, layer) in runs.items():
        if net == "sum":
            continue
        x = snap(min(spans[net]) + 0.1) if net != "vdd" else snap(left_edge)
        canvas.pin(layer, net, x - 0.25, y - 0.25, x + 0.25, y + 0.25)
    canvas.pin("met2", "in", left_edge - 3.5, IN_Y - 0.25, left_edge - 3.0, IN_Y + 0.25)
    for net in ("vpark", "s30", "s10", "s3"):
        x, top = tops[net][0]
        canvas.pin("met4", net, x - 0.18, top - 1.0, x + 0.18, top - 0.5)
    canvas.label("met3", "sum", pin_x["sum"], sum_y)

    # lower-left corner at the origin, as the LEF puts it
    box = canvas.cell.dbbox()
    canvas.cell.transform(db.DTrans(snap(-box.left), snap(-box.bottom)))
    return opamp.Drawn(canvas.cell, {})


def opamp_design(design):
    """The preamplifier's own op-amp, sized, which the sized preamplifier design carries."""
    return design.opamp_design
