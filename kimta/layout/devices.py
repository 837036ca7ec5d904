# Device primitives

import math
from dataclasses import dataclass, field

import klayout.db as db

from kimta.layout import tech
from kimta.layout.tech import rule, snap


class Canvas:
    """One cell of a layout, drawn in um."""

    def __init__(self, layout, name):
        self.layout = layout
        self.cell = layout.create_cell(name)

    def layer(self, name):
        number, datatype = tech.LAYERS[name]
        return self.layout.layer(number, datatype)

    def box(self, name, x0, y0, x1, y1):
        box = db.DBox(snap(min(x0, x1)), snap(min(y0, y1)), snap(max(x0, x1)), snap(max(y0, y1)))
        self.cell.shapes(self.layer(name)).insert(box)
        return box

    def polygon(self, name, polygon):
        self.cell.shapes(self.layer(name)).insert(polygon)

    def pin(self, metal, name, x0, y0, x1, y1):
        pin, label = tech.PINS[metal]
        box = db.DBox(snap(x0), snap(y0), snap(x1), snap(y1))
        self.cell.shapes(self.layout.layer(*pin)).insert(box)
        text = db.DText(name, db.DTrans(box.center().x, box.center().y))
        self.cell.shapes(self.layout.layer(*label)).insert(text)
        self.cell.shapes(self.layout.layer(*pin)).insert(text)

    def label(self, metal, name, x, y):
        """A net name on the metal's label purpose, with no pin shape, so that it names an internal net."""
        _, label = tech.PINS[metal]
        self.cell.shapes(self.layout.layer(*label)).insert(db.DText(name, db.DTrans(snap(x), snap(y))))

    def bbox(self, *names):
        region = db.Region()
        for name in names:
            region.insert(db.RecursiveShapeIterator(self.layout, self.cell, self.layer(name)))
        return region.bbox().to_dtype(self.layout.dbu)


def cut_positions(start, stop, size, space, enclosure):
    """Centres of a row of cuts between start and stop with the given enclosure."""
    span = stop - start - 2 * enclosure
    count = int(math.floor((span + space) / (size + space) + 1e-9))
    if count < 1:
        return []
    used = count * size + (count - 1) * space
    # Snap the first centre alone, so that rounding never takes a grid step off one spacing
    first = snap(start + enclosure + (span - used) / 2 + size / 2)
    return [snap(first + index * (size + space)) for index in range(count)]


def cut_array(canvas, layer, x0, y0, x1, y1, size, space, enclosure_x, enclosure_y):
    half = size / 2
    xs = cut_positions(x0, x1, size, space, enclosure_x)
    ys = cut_positions(y0, y1, size, space, enclosure_y)
    for x in xs:
        for y in ys:
            canvas.box(layer, x - half, y - half, x + half, y + half)
    return xs, ys


# Via stack

VIA_STEPS = [
    # cut, size, space, lower metal, lower enclosure, upper metal, upper enclosure
    ("mcon", "ct.1", "ct.2", "li", 0.0, "met1", "m1.5"),
    ("via", "via.1a", "via.2", "met1", "via.5a", "met2", "m2.5"),
    ("via2", "via2.1a", "via2.2", "met2", "via2.5", "met3", "m3.4"),
    ("via3", "via3.1", "via3.2", "met3", "via3.5", "met4", "m4.3"),
]
METALS = ["li", "met1", "met2", "met3", "met4"]


def via_stack(canvas, x, y, bottom, top):
    """Single cuts from metal bottom up to metal top, centred on (x, y)."""
    low, high = METALS.index(bottom), METALS.index(top)
    for cut, size_rule, _, lower, lower_rule, upper, upper_rule in VIA_STEPS[low:high]:
        size = rule(size_rule)
        half = size / 2
        canvas.box(cut, x - half, y - half, x + half, y + half)
        for metal, enclosure in ((lower, lower_rule), (upper, upper_rule)):
            margin = enclosure if isinstance(enclosure, float) else rule(enclosure)
            area_rule = {"li": "li.6", "met1": "m1.6", "met2": "m2.6", "met3": "m3.6", "met4": "m4.4a"}[metal]
            width_rule = {"li": "li.1", "met1": "m1.1", "met2": "m2.1", "met3": "m3.1", "met4": "m4.1"}[metal]
            side = max(size + 2 * margin, rule(width_rule), math.sqrt(rule(area_rule)) + 0.01)
            half_side = tech.snap_up(side / 2)
            canvas.box(metal, x - half_side, y - half_side, x + half_side, y + half_side)


# MOS row

@dataclass
class RowGeometry:
    """What the router needs of a drawn row, in um."""
    strips: list = field(default_factory=list)      # (net, x centre) of each contacted strip
    strip_w: list = field(default_factory=list)     # diffusion width under each strip
    straps: list = field(default_factory=list)      # met1 strap box of each strip
    gates: list = field(default_factory=list)       # (finger, x0, x1) of each gate
    pads: list = field(default_factory=list)        # (net, x, y, side) of each gate contact
    diff_box: object = None
    height: float = 0.0                             # widest finger
    outline: object = None                          # everything the row draws


STRIP = 0.37          # contacted diffusion between two gates
ISLAND_SPACE = 0.40   # diffusion break, above difftap.3
BUS_GAP = 0.36        # gate end to poly bus, poly.8 plus poly.2 with margin
BUS_HEIGHT = 0.35     # poly bus, a licon with licon.8a on both sides
STRAP = 0.26          # met1 strap, a via with via.4a on both sides
PAD_X = rule("ct.1") + 2 * rule("m1.4")        # met1 pad on a poly contact, across
PAD_Y = 0.37          # and along it, above m1.5 and making m1.6's area
HEAD = rule("licon.1") + 2 * rule("licon.8a")   # poly under a contact


def mos_row(canvas, row, w, l, polarity, top_gates, bottom_gates, heads=False):
    """Draw a row of fingers on shared diffusion.

    A finger of size 0 takes w and l. Each gate runs up (top_gates, or every
    gate with heads) or down (bottom_gates) to a poly head with a contact in
    its middle. Neighbouring fingers of one net that stand too close for heads
    of their own share one. A dummy's gate runs up to the head row, where the
    caller ties it.
    """
    geometry = RowGeometry()
    licon = rule("licon.1")
    size = {id(finger): (finger.w or w, finger.l or l) for finger in row.fingers}
    x = 0.0
    islands = row.strips()
    finger_index = 0
    diff_boxes = []
    for nets in islands:
        start = x
        widths = {size[id(row.fingers[finger_index + index])][0] for index in range(len(nets) - 1)}
        if len(widths) != 1:
            raise ValueError(f"fingers of widths {sorted(widths)} share one island of diffusion")
        island_w = widths.pop()
        for strip_number, net in enumerate(nets):
            geometry.strips.append((net, snap(x + STRIP / 2)))
            geometry.strip_w.append(island_w)
            x += STRIP
            if strip_number < len(nets) - 1:
                finger = row.fingers[finger_index]
                geometry.gates.append((finger, snap(x), snap(x + size[id(finger)][1])))
                finger_index += 1
                x += size[id(finger)][1]
        diff_boxes.append(canvas.box("diff", start, 0, x, island_w))
        x += ISLAND_SPACE
    diff_box = diff_boxes[0]
    for box in diff_boxes[1:]:
        diff_box += box
    geometry.diff_box = diff_box
    height = max(box.top for box in diff_boxes)
    geometry.height = height

    # diffusion contacts and straps
    for (net, centre), island_w in zip(geometry.strips, geometry.strip_w):
        half = licon / 2
        ys = cut_positions(0, island_w, licon, rule("licon.2"), rule("licon.5c"))
        if not ys:
            raise ValueError(f"finger width {island_w} um leaves no room for a diffusion contact")
        for y in ys:
            canvas.box("licon", centre - half, y - half, centre + half, y + half)
        li_bottom = ys[0] - half - rule("li.5")
        li_top = ys[-1] + half + rule("li.5")
        li_half = 0.115
        canvas.box("li", centre - li_half, li_bottom, centre + li_half, li_top)
        mcon = rule("ct.1")
        for y in cut_positions(li_bottom, li_top, mcon, rule("ct.2"), 0.0):
            canvas.box("mcon", centre - mcon / 2, y - mcon / 2, centre + mcon / 2, y + mcon / 2)
        margin = rule("m1.5")
        strap = canvas.box("met1", centre - STRAP / 2, li_bottom - margin, centre + STRAP / 2, li_top + margin)
        geometry.straps.append(strap)

    # gates, each up or down to a poly head of its own net
    endcap = rule("poly.8")
    top_y0, top_y1 = height + BUS_GAP, height + BUS_GAP + BUS_HEIGHT
    bottom_y0, bottom_y1 = -BUS_GAP - BUS_HEIGHT, -BUS_GAP
    rows = {"top": (top_y0, top_y1), "bottom": (bottom_y0, bottom_y1)}
    bars = {"top": [], "bottom": []}
    previous = None
    for index, (finger, x0, x1) in enumerate(geometry.gates):
        finger_w = size[id(finger)][0]
        y0, y1 = -endcap, finger_w + endcap
        if finger.dummy:
            middle, stem = (x0 + x1) / 2, min(x1 - x0, HEAD) / 2
            canvas.box("poly", x0, y0, x1, y1)
            canvas.box("poly", middle - stem, y1, middle + stem, top_y1)
            previous = None
            continue
        if heads or finger.gate in top_gates:
            side = "top"
        elif finger.gate in bottom_gates:
            side = "bottom"
        else:
            raise ValueError(f"gate net {finger.gate} has no side")
        canvas.box("poly", x0, y0, x1, y1)

        # a long finger reaches its head through a stem no wider than the head
        middle = (x0 + x1) / 2
        stem = min(x1 - x0, HEAD) / 2
        if side == "top":
            canvas.box("poly", middle - stem, y1, middle + stem, top_y1)
        else:
            canvas.box("poly", middle - stem, bottom_y0, middle + stem, y0)

        # neighbours of one net too close for heads of their own share one
        close = previous is not None and previous[1] == side and index - 1 not in row.breaks and \
            middle - previous[2] < HEAD + rule("poly.2")
        if close and previous[0] != finger.gate:
            raise ValueError(f"gates of {previous[0]} and {finger.gate} are too close for heads of their own")
        if close:
            bars[side][-1][2] = middle
        else:
            bars[side].append([finger.gate, middle, middle])
        previous = (finger.gate, side, middle)
    for side, items in bars.items():
        y0, y1 = rows[side]
        for net, first, last in items:
            middle = snap((first + last) / 2)
            canvas.box("poly", first - HEAD / 2, y0, last + HEAD / 2, y1)
            geometry.pads.append((net, middle, snap((y0 + y1) / 2), side))

    # implant
    implant = "psdm" if polarity == "p" else "nsdm"
    enclosure = rule("nsd.5a")
    canvas.box(implant, diff_box.left - enclosure, -enclosure, diff_box.right + enclosure, height + enclosure)
    geometry.outline = canvas.bbox("diff", "poly")
    return geometry


def poly_contact(canvas, x, y, metal=True):
    """Poly licon with npc and li pad, and a met1 pad unless metal is False."""
    licon = rule("licon.1")
    half = licon / 2
    canvas.box("licon", x - half, y - half, x + half, y + half)
    npc = half + rule("licon.15")
    canvas.box("npc", x - npc, y - npc, x + npc, y + npc)
    pad = half + rule("li.5")
    canvas.box("li", x - pad, y - pad, x + pad, y + pad)
    if not metal:
        return None
    mcon = rule("ct.1") / 2
    canvas.box("mcon", x - mcon, y - mcon, x + mcon, y + mcon)
    return canvas.box("met1", x - PAD_X / 2, y - PAD_Y / 2, x + PAD_X / 2, y + PAD_Y / 2)


# Taps and guard ring

RING_TAP = 0.41       # tap width, a licon with licon.7 on both sides
RING_LI = 0.33        # li on the ring, li.5 across a licon
RING_METAL = 0.29     # met1 on the ring, m1.5 across an mcon


def tap_ring(canvas, x0, y0, x1, y1, polarity, open_top=False):
    """Closed ring of tap whose inner edge is the box (x0, y0, x1, y1).

    polarity "n" draws n+ tap in n-well, "p" draws p+ tap. With open_top the
    top side is bare tap, so that li and met1 may cross it.
    Returns the outer box of the tap.
    """
    t = RING_TAP
    ox0, oy0, ox1, oy1 = x0 - t, y0 - t, x1 + t, y1 + t
    outer = db.DBox(snap(ox0), snap(oy0), snap(ox1), snap(oy1))
    inner = db.DBox(snap(x0), snap(y0), snap(x1), snap(y1))
    ring = db.Region(outer.to_itype(tech.DBU)) - db.Region(inner.to_itype(tech.DBU))
    for polygon in ring.each():
        canvas.polygon("tap", polygon)

    # implant around the tap
    implant = "nsdm" if polarity == "n" else "psdm"
    enclosure = rule("nsd.5a")
    grown = db.Region(outer.enlarged(enclosure, enclosure).to_itype(tech.DBU)) - \
        db.Region(inner.enlarged(-enclosure, -enclosure).to_itype(tech.DBU))
    for polygon in grown.each():
        canvas.polygon(implant, polygon)

    # li and met1 on the tap's centre line
    middle = t / 2
    cx0, cy0, cx1, cy1 = ox0 + middle, oy0 + middle, ox1 - middle, oy1 - middle
    for metal, width in (("li", RING_LI), ("met1", RING_METAL)):
        half = width / 2
        band = db.Region(db.DBox(snap(cx0 - half), snap(cy0 - half), snap(cx1 + half), snap(cy1 + half)).to_itype(tech.DBU)) - \
            db.Region(db.DBox(snap(cx0 + half), snap(cy0 + half), snap(cx1 - half), snap(cy1 - half)).to_itype(tech.DBU))
        if open_top:
            band -= db.Region(db.DBox(snap(cx0 + half + rule("m1.2")), snap(cy1 - half - 0.01),
                                      snap(cx1 - half - rule("m1.2")), snap(cy1 + half + 0.01)).to_itype(tech.DBU))
        for polygon in band.each():
            canvas.polygon(metal, polygon)

    # contacts along each side, the corners taken by the top and bottom sides
    licon, mcon = rule("licon.1"), rule("ct.1")
    for size, space, layer in ((licon, rule("licon.2"), "licon"), (mcon, rule("ct.2"), "mcon")):
        half = size / 2
        for x in cut_positions(cx0 - half, cx1 + half, size, space, 0.0):
            for y in (cy0, cy1):
                if open_top and y == cy1 and cx0 + RING_METAL < x < cx1 - RING_METAL:
                    continue
                canvas.box(layer, x - half, y - half, x + half, y + half)
        for y in cut_positions(cy0 + half + space, cy1 - half - space, size, space, 0.0):
            for x in (cx0, cx1):
                canvas.box(layer, x - half, y - half, x + half, y + half)
    return outer


def nwell(canvas, box, enclosure):
    canvas.box("nwell", box.left - enclosure, box.bottom - enclosure, box.right + enclosure, box.top + enclosure)


# MIM capacitor

def mim_cap(canvas, w, l):
    """cap_mim_m3_1 of w by l um with its bottom plate on met3 and top on met4.

    Returns the boxes of the met3 bottom plate and the met4 top plate.
    """
    canvas.box("capm", 0, 0, w, l)
    margin = rule("capm.3") + 0.06
    bottom = canvas.box("met3", -margin, -margin, w + margin, l + margin)
    size, space = rule("via3.1"), rule("via3.2")
    enclosure = rule("capm.4")
    xs, ys = cut_array(canvas, "via3", 0, 0, w, l, size, space, enclosure, enclosure)
    top_margin = size / 2 + rule("m4.3") + 0.035
    top = canvas.box("met4", xs[0] - top_margin, ys[0] - top_margin, xs[-1] + top_margin, ys[-1] + top_margin)
    return bottom, top
