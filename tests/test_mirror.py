# Mirrored floorplan and its layout checks

import copy

import klayout.db as db
import pytest

from kimta import comparator, design
from kimta.layout import cells, compact, inspect, tech

from conftest import ROOT

COMPARATOR = ROOT / "designs" / "comparator.toml"


@pytest.fixture(scope="module")
def mirrored(comparator_sized, tmp_path_factory):
    loaded = comparator.sized_design(comparator_sized[0], COMPARATOR)
    path = cells.write_cell(loaded, "comparator", tmp_path_factory.mktemp("mirror") / "comparator.gds")
    return loaded, path


def _shifted(path, device, dx, out):
    """A copy of the block with one placed device moved along x."""
    layout = db.Layout()
    layout.read(str(path))
    top = layout.cell("comparator")
    target = layout.cell(f"comparator_{device}")
    moved = 0
    for instance in top.each_inst():
        if instance.cell_index == target.cell_index() and instance.dcplx_trans.is_mirror():
            instance.transform(db.DTrans(dx, 0.0))
            moved += 1
    assert moved == 1, f"expected one mirrored placement of comparator_{device}, found {moved}"
    layout.write(str(out))
    return out


# Offsets just inside and past one grid step

@pytest.mark.parametrize("right, passes", [(1.005, True), (1.006, False)])
def test_mirror_offset_at_one_grid_step(right, passes):
    offset = inspect.mirror_offset((-1.0, 2.0), (right, 2.0), 0.0)
    print(f"twin at x = {right} um: {offset * 1000:.1f} nm off its mirror position")
    if passes:
        assert inspect.check_offset(offset) == pytest.approx(0.005)
    else:
        with pytest.raises(inspect.InspectError, match="apart"):
            inspect.check_offset(offset)


def test_mirror_offset_about_a_shifted_axis():
    assert inspect.mirror_offset((4.0, 1.0), (6.0, 1.0), 5.0) == pytest.approx(0.0)
    assert inspect.mirror_offset((4.0, 1.0), (6.0, 1.1), 5.0) == pytest.approx(0.1)


# The drawn block

def test_drawn_block_passes(mirrored):
    loaded, path = mirrored
    rings, quad, (pair, offset) = inspect.check_mirror_cell(loaded, "comparator", path)
    print(f"rings {[ring.label for ring in rings]}, quad {quad * 1000:.0f} nm, widest {pair} at {offset * 1000:.0f} nm")
    assert quad <= tech.GRID and offset <= tech.GRID


@pytest.mark.parametrize("device", ["MBP1", "MLN3"])
def test_shifted_device_fails(mirrored, tmp_path, device):
    loaded, path = mirrored
    twin = loaded.cells["comparator"].twins[device]
    broken = _shifted(path, device, 0.5, tmp_path / "shifted.gds")
    with pytest.raises(inspect.InspectError, match=f"{device} and its mirror image {twin}"):
        inspect.check_mirror_cell(loaded, "comparator", broken)


def test_quad_with_two_fingers_swapped_fails(mirrored, tmp_path):
    loaded, _ = mirrored
    swapped = copy.deepcopy(loaded)
    swapped.cells["comparator"].quad_rows = ["ABBA", "ABAB"]
    path = cells.write_cell(swapped, "comparator", tmp_path / "swapped.gds")
    with pytest.raises(inspect.InspectError, match="quad M1 and M2"):
        inspect.check_mirror_cell(swapped, "comparator", path)


def test_missing_layout_fails(mirrored, tmp_path):
    loaded, _ = mirrored
    with pytest.raises(inspect.InspectError, match="layout not found"):
        inspect.check_mirror_cell(loaded, "comparator", tmp_path / "none.gds")


def test_block_without_its_nmos_ring_fails(mirrored, tmp_path):
    loaded, path = mirrored
    layout = db.Layout()
    layout.read(str(path))
    top = layout.cell("comparator")
    tap = layout.layer(*tech.LAYERS["tap"])
    inner = db.Region(top.shapes(tap)).merged()
    rings = [polygon for polygon in inner.each() if polygon.holes() == 1]
    smallest = min(rings, key=lambda polygon: polygon.bbox().area())
    top.shapes(tap).clear()
    for polygon in (inner - db.Region(smallest)).each():
        top.shapes(tap).insert(polygon)
    out = tmp_path / "no_ring.gds"
    layout.write(str(out))
    with pytest.raises(inspect.InspectError, match="NMOS ring"):
        inspect.check_mirror_cell(loaded, "comparator", out)


# Diffusion shares against the drawn rows

def test_shares_of_a_two_finger_device():
    row = compact.fingers_of(design.Mos("M", "nfet_01v8", 0.5, 0.5, 2, "x", "g", "vss", "vss"))
    assert [(finger.left, finger.right) for finger in row.fingers] == [("source", "drain"), ("drain", "source")]
    shares = compact.strip_shares(row)["M"]
    assert [(left, right) for _, left, right in shares] == [(1.0, 0.5), (0.5, 1.0)]


def test_quad_shares(mirrored):
    loaded, _ = mirrored
    shares = compact.finger_shares(loaded, loaded.cells["comparator"])
    print(f"M1 {shares['M1']}, M2 {shares['M2']}")
    assert sorted(shares["M1"]) == sorted(shares["M2"]) == [(0.5, 0.5), (0.5, 0.5), (1.0, 0.5), (1.0, 0.5)]


# Floorplans that cannot be drawn

def _loaded(tmp_path, old, new):
    text = COMPARATOR.read_text()
    assert old in text
    path = tmp_path / "case.toml"
    path.write_text(text.replace(old, new))
    return path


@pytest.mark.parametrize("old, new, message", [
    ('floorplan = "mirror"', 'floorplan = "spiral"', "floorplan 'spiral'"),
    ('quad = ["M1", "M2"]', 'quad = ["M1"]', "two devices of the input pair"),
    ('quad_rows = ["ABBA", "BAAB"]', 'quad_rows = ["ABBA", "BACB"]', "two finger orders of A and B"),
    ('MLN4 = "MLN2"\n', '', "MLN4 is neither on the axis"),
    ('"MBN1", ""]]', '"MBN1", "MBN1"]]', "placed more than once"),
])
def test_bad_floorplan_fails_naming_the_file(tmp_path, old, new, message):
    path = _loaded(tmp_path, old, new)
    with pytest.raises(design.DesignError, match=message) as error:
        design.load(path, require_sizes=False)
    assert str(path) in str(error.value)
