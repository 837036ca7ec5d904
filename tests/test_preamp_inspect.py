# Preamplifier layout checks

import tomllib
from pathlib import Path

import klayout.db as db
import pytest

from kimta.layout import inspect, preamp_inspect, tech

from conftest import ROOT


# Core of the small grid, (column, row) to top-plate net; every other place is a dummy
CORE = {(1, 1): "p3", (2, 1): "p3", (1, 2): "sum", (2, 2): "p10", (1, 3): "p3", (2, 3): "p30"}
BOTTOM = {top: bottom for top, (_, bottom) in preamp_inspect.ARRAYS.items()}

# Pseudo-resistor gates from the top of the stack down, each mirrored about the middle
STACK = ["MR", "MR2", "MP1", "MP2", "MR2", "MR"]


def _box(cell, layout, name, left, bottom, right, top):
    cell.shapes(layout.layer(*tech.LAYERS[name])).insert(db.DBox(left, bottom, right, top))


def _label(cell, layout, metal, text, x, y):
    cell.shapes(layout.layer(*tech.PINS[metal][1])).insert(db.DText(text, db.DTrans(x, y)))


def _contact(cell, layout, text, x, y):
    """A licon under an li pad that carries the label text."""
    _box(cell, layout, "licon", x - 0.085, y - 0.085, x + 0.085, y + 0.085)
    _box(cell, layout, "li", x - 0.15, y - 0.15, x + 0.15, y + 0.15)
    _label(cell, layout, "li", text, x, y)


def _ring(cell, layout, outer, width, implant, net, well=False):
    """A closed tap ring with its implant, in n-well if asked, contacted on its left side."""
    left, bottom, right, top = outer
    inner = db.DBox(left + width, bottom + width, right - width, top - width).to_itype(tech.DBU)
    tap = db.Region(db.DBox(*outer).to_itype(tech.DBU)) - db.Region(inner)
    cell.shapes(layout.layer(*tech.LAYERS["tap"])).insert(tap)
    grown = db.Region(db.DBox(left - 0.2, bottom - 0.2, right + 0.2, top + 0.2).to_itype(tech.DBU)) - db.Region(inner)
    cell.shapes(layout.layer(*tech.LAYERS[implant])).insert(grown)
    if well:
        keep = db.DBox(left + width + 1.5, bottom + width + 1.5, right - width - 1.5, top - width - 1.5)
        cover = db.Region(db.DBox(left - 0.5, bottom - 0.5, right + 0.5, top + 0.5).to_itype(tech.DBU))
        cell.shapes(layout.layer(*tech.LAYERS["nwell"])).insert(cover - db.Region(keep.to_itype(tech.DBU)))
    _contact(cell, layout, net, left + width / 2, (bottom + top) / 2)


def _gate(cell, layout, x, y, gate, sides):
    """An NMOS finger 10 um long and 0.42 um wide, its gate and both diffusion sides labelled."""
    _box(cell, layout, "diff", x - 0.5, y, x + 10.5, y + 0.42)
    _box(cell, layout, "poly", x, y - 0.13, x + 10, y + 1.0)
    _contact(cell, layout, gate, x + 5, y + 0.8)
    _contact(cell, layout, sides[0], x - 0.25, y + 0.21)
    _contact(cell, layout, sides[1], x + 10.25, y + 0.21)


def _unit(cell, layout, x, y, side, top, bottom):
    """One MIM unit centred on (x, y): met3 plate, capm, via3 and met4 plate, both plates labelled."""
    half = side / 2
    _box(cell, layout, "met3", x - half - 0.14, y - half - 0.14, x + half + 0.14, y + half + 0.14)
    _box(cell, layout, "capm", x - half, y - half, x + half, y + half)
    _box(cell, layout, "via3", x - 0.1, y - 0.1, x + 0.1, y + 0.1)
    _box(cell, layout, "met4", x - half + 0.2, y - half + 0.2, x + half - 0.2, y + half - 0.2)
    _label(cell, layout, "met4", top, x, y)
    _label(cell, layout, "met3", bottom, x - half - 0.07, y)


def _preamp(path, core=None, places=(4, 5), pitch=(10.0, 8.0), side=3.0, moved=None, left_out=(), plates=None,
            shifts=None, stack=STACK, p_ring=(0.0, 0.0, 14.0, 15.0), pmos=((20.0, 4.0),), opamp_cap="", labels=()):
    """A small preamplifier: a unit grid, 4 x 5 places unless asked, and the pseudo-resistor group in its rings."""
    layout = db.Layout()
    layout.dbu = tech.DBU
    cell = layout.create_cell("preamp")
    core = CORE if core is None else core
    moved, plates, shifts = moved or {}, plates or {}, shifts or {}

    # draw an n-tap ring on vdd round the block and a p-tap ring on vss round the NMOS gates
    _ring(cell, layout, (-4.0, -4.0, 32.0, 20.0), 1.0, "nsdm", "vdd", well=True)
    if p_ring:
        _ring(cell, layout, p_ring, 1.0, "psdm", "vss")

    # stack the pseudo-resistor gates
    for index, device in enumerate(stack):
        gate, sides = preamp_inspect.DEVICES[device]
        dx, dy = shifts.get(device, (0.0, 0.0))
        _gate(cell, layout, 2.0 + dx, 12.0 - 2.0 * index + dy, gate, sides)

    # add PMOS gates, each in its own n-well
    for x, y in pmos:
        _box(cell, layout, "nwell", x - 1.5, y - 1.2, x + 7.5, y + 1.6)
        _box(cell, layout, "diff", x, y, x + 6, y + 0.42)
        _box(cell, layout, "poly", x + 2.5, y - 0.13, x + 3.5, y + 0.55)

    # fill the unit grid
    for column in range(places[0]):
        for row in range(places[1]):
            if (column, row) in left_out:
                continue
            top = core.get((column, row), "vss")
            top, bottom = plates.get((column, row), (top, BOTTOM.get(top, "vss")))
            dx, dy = moved.get((column, row), (0.0, 0.0))
            _unit(cell, layout, 40.0 + column * pitch[0] + dx, row * pitch[1] + dy, side, top, bottom)

    # add labels beside the plates' own
    for metal, text, x, y in labels:
        _label(cell, layout, metal, text, x, y)

    # place the op-amp's compensation capacitor in its own block, or flat when asked
    if opamp_cap:
        block = layout.create_cell("preamp_opamp") if opamp_cap == "block" else cell
        _unit(block, layout, 20.0, -20.0, 6.0, "nz", "out")
        if opamp_cap == "block":
            cell.insert(db.DCellInstArray(block.cell_index(), db.DTrans(0.0, 0.0)))
    layout.write(str(path))
    return path


def _fails(path, words):
    with pytest.raises(inspect.InspectError, match=words) as caught:
        preamp_inspect.check_preamp_cell(path)
    print(f"fails as it must: {caught.value}")
    return caught.value


# Clean layout

def test_clean_layout_passes(tmp_path):
    found = preamp_inspect.check_preamp_cell(_preamp(tmp_path / "preamp.gds"))
    for line in found.lines():
        print(f"cell preamp: {line}")
    grid = found.grid
    assert (grid.columns, grid.rows) == (4, 5)
    assert grid.pitch == pytest.approx((10.0, 8.0)) and grid.size == pytest.approx((3.0, 3.0))
    assert grid.centre() == pytest.approx((55.0, 16.0))
    assert found.counts == {"CF": 1, "C3": 3, "C10": 1, "C30": 1}
    assert (found.limit, found.axis) == (pytest.approx(10.0), "x")
    assert found.centroids["C30"] == pytest.approx((5.0 ** 2 + 8.0 ** 2) ** 0.5)
    assert [ring.polarity for ring in found.rings] == ["n", "p"]
    assert all(offset < 1e-9 for _, offset in found.group)


def test_counts_against_the_design():
    counts = {"CF": 1, "C3": 3, "C10": 10, "C30": 30}
    preamp_inspect.check_counts("preamp", counts, dict(counts))
    print(f"counts {counts} match the design")
    with pytest.raises(inspect.InspectError, match="array C10 has 9 units in the layout, the design asks for 10"):
        preamp_inspect.check_counts("preamp", counts | {"C10": 9}, counts)


# Unit grid

@pytest.mark.parametrize("shift", [(5.0, 0.0), (0.0, 4.0)])
def test_unit_off_its_place_fails(tmp_path, shift):
    path = _preamp(tmp_path / "moved.gds", moved={(2, 3): shift})
    print(f"C30 unit moved by {shift} um, half a pitch")
    _fails(path, r"the unit at .* um off its nearest place \(2, [34]\)")


def test_unit_one_grid_step_off_passes_and_one_nm_more_fails(tmp_path):
    found = preamp_inspect.check_preamp_cell(_preamp(tmp_path / "step.gds", moved={(2, 3): (0.005, 0.0)}))
    print(f"unit 5 nm off its place passes, grid {found.grid.columns} x {found.grid.rows}")
    _fails(_preamp(tmp_path / "past.gds", moved={(2, 3): (0.006, 0.0)}), r"\(0.006, 0.000\) um off")


def test_dummy_left_out_fails(tmp_path):
    for place in ((0, 0), (3, 2)):
        path = _preamp(tmp_path / f"gap{place[0]}{place[1]}.gds", left_out={place})
        print(f"dummy at {place} left out")
        _fails(path, rf"place \({place[0]}, {place[1]}\) at .* holds no unit")


def test_unit_of_another_size_fails(tmp_path):
    layout = db.Layout()
    layout.read(str(_preamp(tmp_path / "preamp.gds")))
    cell = layout.cell("preamp")
    cell.shapes(layout.layer(*tech.LAYERS["capm"])).insert(db.DBox(58.5, 14.5, 61.51, 17.5))
    layout.write(str(tmp_path / "wide.gds"))
    print("unit at place (2, 2) drawn 10 nm wider")
    _fails(tmp_path / "wide.gds", r"the unit at .* is 3.010 x 3.000 um, the others 3.000 x 3.000 um")


def test_opamp_capacitor_is_left_out_of_the_grid(tmp_path):
    found = preamp_inspect.check_preamp_cell(_preamp(tmp_path / "block.gds", opamp_cap="block"))
    print(f"op-amp capacitor in its block: {found.left_out}, grid {found.grid.columns} x {found.grid.rows}")
    assert found.left_out == {"preamp_opamp": 1}
    _fails(_preamp(tmp_path / "flat.gds", opamp_cap="flat"), r"the unit at \(20.000, -20.000\) um is 6.000 x 6.000 um")


def test_layout_without_units_fails(tmp_path):
    path = _preamp(tmp_path / "bare.gds", left_out={(column, row) for column in range(4) for row in range(5)})
    _fails(path, "no capm shape on 89/44")


def test_missing_or_garbled_layout_fails(tmp_path):
    _fails(tmp_path / "absent.gds", "layout not found")
    garbled = tmp_path / "garbled.gds"
    garbled.write_bytes(b"this is no GDS stream")
    _fails(garbled, "unreadable layout")
    with pytest.raises(inspect.InspectError, match="no cell preamp_core"):
        preamp_inspect.check_preamp_cell(_preamp(tmp_path / "preamp.gds"), "preamp_core")


# Dummy ring

@pytest.mark.parametrize("place, plates, words", [
    ((0, 4), ("p3", "vss"), r"place \(0, 4\) .* in the dummy ring, but its plates are on p3 \(met4\) and vss"),
    ((3, 1), ("vss", "in"), r"place \(3, 1\) .* on vss \(met4\) and in \(met3\)"),
    ((2, 2), ("vss", "out"), r"place \(2, 2\) .* inside the dummy ring holds a unit with its top plate on vss"),
    ((1, 1), ("p3", "out"), r"place \(1, 1\) .* holds a unit of C3 with its bottom plate on out, not in"),
])
def test_wrong_plate_fails(tmp_path, place, plates, words):
    path = _preamp(tmp_path / "plates.gds", plates={place: plates})
    print(f"unit at {place} with plates {plates}")
    _fails(path, words)


def test_spare_dummy_inside_the_ring_passes(tmp_path):
    path = _preamp(tmp_path / "spare.gds", plates={(2, 2): ("vss", "vss")})
    print("spare dummy at (2, 2)")
    grid = preamp_inspect.unit_grid(inspect.Inspection(path, "preamp"))
    preamp_inspect.check_dummy_ring("preamp", grid)


def test_net_with_a_block_label_passes_and_a_short_fails(tmp_path):
    known = preamp_inspect.known_nets()
    assert preamp_inspect.resolve("inn,sum", known) == "sum"
    assert preamp_inspect.resolve("p3,vss", known) == "p3,vss"
    assert preamp_inspect.resolve("unnamed4", known) == "unnamed4"
    found = preamp_inspect.check_preamp_cell(_preamp(tmp_path / "inn.gds", labels=[("met4", "inn", 50.0, 16.5)]))
    print(f"CF's top plate labelled sum and inn: counts {found.counts}")
    path = _preamp(tmp_path / "short.gds", labels=[("met4", "p3", 40.0, 0.5)])
    _fails(path, r"place \(0, 0\) .* plates are on p3,vss \(met4\)")


def test_active_array_absent_fails(tmp_path):
    path = _preamp(tmp_path / "absent.gds", core=CORE | {(2, 2): "p3"})
    _fails(path, r"no unit of C10 \(top plate p10\)")


# Array centroids

@pytest.mark.parametrize("y_pitch, passes", [(8.66, True), (8.665, False)])
def test_array_centroid_at_one_pitch(tmp_path, y_pitch, passes):
    path = _preamp(tmp_path / "centroid.gds", pitch=(10.0, y_pitch))
    offset = (5.0 ** 2 + y_pitch ** 2) ** 0.5
    print(f"C30 on a core corner with y pitch {y_pitch} um: {offset:.4f} um from the centre, x pitch 10 um")
    if passes:
        found = preamp_inspect.check_preamp_cell(path)
        assert found.centroids["C30"] == pytest.approx(offset) and found.axis == "x"
    else:
        _fails(path, r"centroid of C30 is 10.004 um from the grid centre, over the x pitch 10.000 um")


def test_array_centroid_limit_takes_the_larger_pitch(tmp_path):
    core = {(1, 1): "p3", (3, 1): "p3", (1, 2): "p3", (2, 1): "sum", (2, 2): "p10", (3, 2): "p30"}
    path = _preamp(tmp_path / "wide.gds", core=core, places=(5, 4), pitch=(8.0, 10.0))
    found = preamp_inspect.check_preamp_cell(path)
    print(f"pitch {found.grid.pitch}, limit {found.limit:.3f} um on {found.axis}, C30 at {found.centroids['C30']:.3f} um")
    assert (found.limit, found.axis) == (pytest.approx(10.0), "y")


@pytest.mark.parametrize("order", [1, -1])
def test_farthest_array_is_named(order):
    offsets = dict(list({"CF": 0.5, "C10": 12.0, "C30": 11.0, "C3": 0.1}.items())[::order])
    print(f"centroid offsets {offsets} against 10 um")
    with pytest.raises(inspect.InspectError, match="centroid of C10 is 12.000 um"):
        preamp_inspect.check_array_centroids("preamp", offsets, 10.0, "x")
    assert preamp_inspect.check_array_centroids("preamp", {"C30": 10.0004}, 10.0, "x") == {"C30": 10.0004}


# Pseudo-resistor group

@pytest.mark.parametrize("shift, passes", [(0.005, True), (0.006, False)])
def test_group_at_one_grid_step(tmp_path, shift, passes):
    path = _preamp(tmp_path / "group.gds", shifts={"MR2": (shift, 0.0)})
    print(f"MR2 moved {shift * 1000:.0f} nm")
    if passes:
        found = preamp_inspect.check_preamp_cell(path)
        assert max(offset for _, offset in found.group) == pytest.approx(shift)
    else:
        _fails(path, "pseudo-resistor group: centroids of .* 6 nm apart, over 5 nm")


@pytest.mark.parametrize("first, second, words", [
    (0.02, 0.05, r"centroids of MR2 and MP1\+MP2 50 nm apart"),
    (0.05, 0.02, r"centroids of MR and MP1\+MP2 50 nm apart"),
])
def test_widest_group_pair_is_named(tmp_path, first, second, words):
    path = _preamp(tmp_path / "group.gds", shifts={"MR": (0.0, first), "MR2": (0.0, second)})
    print(f"MR moved {first * 1000:.0f} nm and MR2 {second * 1000:.0f} nm")
    _fails(path, words)


@pytest.mark.parametrize("order", [1, -1])
def test_widest_pair_of_offsets_is_named(order):
    offsets = [(("MR", "MR2"), 0.004), (("MR", "MP1+MP2"), 0.009), (("MR2", "MP1+MP2"), 0.007)][::order]
    print(f"group offsets {offsets} against 5 nm")
    with pytest.raises(inspect.InspectError, match=r"centroids of MR and MP1\+MP2 9 nm apart"):
        preamp_inspect.check_group("preamp", offsets)
    with pytest.raises(inspect.InspectError, match="no centroid of the pseudo-resistor group"):
        preamp_inspect.check_group("preamp", [])


@pytest.mark.parametrize("device", ["MP2", "MR"])
def test_group_device_absent_fails(tmp_path, device):
    stack = [name for name in STACK if name != device]
    _fails(_preamp(tmp_path / "short.gds", stack=stack), f"pseudo-resistor device {device} is absent")


# Rings

def test_nmos_outside_a_p_tap_ring_fails(tmp_path):
    _fails(_preamp(tmp_path / "no_ring.gds", p_ring=None), r"the NMOS gate at .* is in no closed p-tap ring on vss")


def test_nmos_in_a_tap_mesh_fails(tmp_path):
    layout = db.Layout()
    layout.read(str(_preamp(tmp_path / "preamp.gds")))
    layout.cell("preamp").shapes(layout.layer(*tech.LAYERS["tap"])).insert(db.DBox(0.5, 1.2, 13.5, 1.6))
    layout.write(str(tmp_path / "mesh.gds"))
    print("tap bar across the p-tap ring, so the ring has two holes")
    _fails(tmp_path / "mesh.gds", "inside a tap shape with 2 holes, which is no closed ring")


def test_pmos_inside_the_p_tap_ring_fails(tmp_path):
    path = _preamp(tmp_path / "pmos.gds", p_ring=(0.0, 0.0, 29.0, 15.0), pmos=((16.0, 16.5), (20.0, 4.0)))
    _fails(path, r"the PMOS gate at \(23.000, 4.210\) um lies in a p-tap ring on vss")


# The built layout

@pytest.fixture(scope="module")
def built_path(preamp_sized, tmp_path_factory):
    """The preamplifier drawn once from the session's sizing."""
    from kimta import cli
    from kimta.layout import cells

    _, out = preamp_sized
    design = cli.sized(ROOT / "designs" / "preamp.toml", Path(out) / "preamp" / "sizing.json")
    path = tmp_path_factory.mktemp("preamp_gds") / "preamp.gds"
    cells.write_cell(design, "preamp", path)
    return path


@pytest.fixture(scope="module")
def built(built_path):
    """The drawn preamplifier, read once, with its unit grid."""
    found = inspect.Inspection(built_path, "preamp")
    known = preamp_inspect.known_nets()
    grid = preamp_inspect.unit_grid(found, preamp_inspect.block_capm(found), known)
    print(f"{built_path}: {grid.columns} x {grid.rows} places at {grid.pitch[0]:.3f} x {grid.pitch[1]:.3f} um")
    return found, grid, known


def test_built_unit_grid_and_counts(built):
    _, grid, _ = built
    design = tomllib.loads((ROOT / "designs" / "preamp.toml").read_text())["preamp"]
    expected = {"CF": design["feedback_units"]} | design["input_units"]
    counts = preamp_inspect.unit_counts(grid)
    print(f"units {counts}, the design asks for {expected}")
    preamp_inspect.check_counts("preamp", counts, expected)


def test_built_array_centroids(built):
    _, grid, _ = built
    limit, axis = preamp_inspect.centroid_limit(grid)
    offsets = preamp_inspect.array_offsets("preamp", grid)
    print(f"centroid offsets {({array: round(offset, 3) for array, offset in offsets.items()})} um, "
          f"{axis} pitch {limit:.3f} um")
    preamp_inspect.check_array_centroids("preamp", offsets, limit, axis)


def test_built_dummy_ring(built):
    _, grid, _ = built
    preamp_inspect.check_dummy_ring("preamp", grid)


def test_built_pseudo_resistor_group(built):
    found, _, known = built
    offsets = preamp_inspect.group_offsets("preamp", found.gates(), known=known)
    print(f"group offsets {offsets}")
    preamp_inspect.check_group("preamp", offsets)


def test_built_rings(built):
    found, _, known = built
    for ring in preamp_inspect.check_rings(found, known):
        print(f"ring of {ring.label} is {ring.polarity}-tap on {ring.net}")


def _flat_copy(path):
    """The built cell with every placement but the op-amp's flattened into it."""
    layout = db.Layout()
    layout.read(str(path))
    cell = layout.cell("preamp")
    while True:
        placed = next((item for item in cell.each_inst() if item.cell.name not in preamp_inspect.BLOCKS), None)
        if placed is None:
            return layout, cell
        placed.flatten()


def _edit_unit(layout, cell, box, dx):
    """Every plate shape of one unit moved along x, or taken out when dx is None."""
    margin = tech.rule("capm.3") + 0.2
    window = db.Region(box.enlarged(margin, margin).to_itype(tech.DBU))
    for name in ("capm", "met3", "via3", "met4"):
        shapes = cell.shapes(layout.layer(*tech.LAYERS[name]))
        region = db.Region(shapes)
        kept, taken = region - window, region & window
        shapes.clear()
        shapes.insert(kept)
        if dx is not None:
            shapes.insert(taken.moved(round(dx / tech.DBU), 0))


def test_built_layout_with_edits_fails(built, built_path, tmp_path):
    _, grid, known = built

    # read the flattened copy as the same grid first
    layout, cell = _flat_copy(built_path)
    layout.write(str(tmp_path / "flat.gds"))
    flat = inspect.Inspection(tmp_path / "flat.gds", "preamp")
    again = preamp_inspect.unit_grid(flat, preamp_inspect.block_capm(flat), known)
    print(f"flattened copy: {again.columns} x {again.rows} places")
    assert (again.columns, again.rows) == (grid.columns, grid.rows)

    # move one C30 unit by half a pitch
    place = next(place for place, unit in sorted(grid.places.items())
                 if unit.top == "p30" and not grid.in_ring(*place))
    _edit_unit(layout, cell, grid.places[place].box, grid.pitch[0] / 2)
    layout.write(str(tmp_path / "moved.gds"))
    print(f"C30 unit on place {place} moved by {grid.pitch[0] / 2:.3f} um")
    _fails(tmp_path / "moved.gds", "off its nearest place|is no rectangle|um, the others")

    # take one dummy out
    layout, cell = _flat_copy(built_path)
    _edit_unit(layout, cell, grid.places[(0, 0)].box, None)
    layout.write(str(tmp_path / "gap.gds"))
    print("dummy on place (0, 0) taken out")
    _fails(tmp_path / "gap.gds", r"place \(0, 0\) .* holds no unit")
