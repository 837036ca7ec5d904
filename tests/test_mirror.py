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


@pytest.mark.parametrize("device", ["MBP1", "M7"])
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
    ('MLN2 = "MLN4"\n', '', "MLN2 is neither on the axis"),
    ('"MLN1", "MLN2"]]', '"MLN1", "MLN1"]]', "placed more than once"),
    ('lead = ["tail"]', 'lead = "tail"', "'lead' must list net names"),
])
def test_bad_floorplan_fails_naming_the_file(tmp_path, old, new, message):
    path = _loaded(tmp_path, old, new)
    with pytest.raises(design.DesignError, match=message) as error:
        design.load(path, require_sizes=False)
    assert str(path) in str(error.value)


# Columns of two gates

def test_two_gates_in_one_column_are_each_reached(mirrored):
    loaded, _ = mirrored
    rows = loaded.cells["comparator"].rows
    split = [(top, bottom) for top, bottom in zip(*rows) if top and bottom
             and loaded.devices[top].gate != loaded.devices[bottom].gate]
    print(f"columns of two gates: {split}")
    assert split
    for top, bottom in split:
        options, where = compact.column_access(loaded, top, bottom)
        assert where == "split"
        assert options[top] == {"top": "pad", "bottom": "none"} and options[bottom]["top"] == "pad"


def test_a_column_whose_nmos_gate_has_no_pad_fails(mirrored):
    loaded, _ = mirrored
    case = copy.deepcopy(loaded)
    # three short fingers put a rising strip on both sides of the middle gate
    case.devices["M5"].w, case.devices["M5"].l, case.devices["M5"].fingers = 0.42, 0.15, 3
    with pytest.raises(compact.FloorplanError, match="M5 shares a column with MR3 but not its gate"):
        compact.column_access(case, "MR3", "M5")


# Tracks and risers that keep both halves alike

def _spans(**spans):
    channel = compact.Channel()
    channel.spans = {net: list(span) for net, span in spans.items()}
    return channel


@pytest.mark.parametrize("first, second", [("p1", "p2"), ("p2", "p1")])
def test_twins_that_do_not_overlap_share_a_track(first, second):
    channel = _spans(p1=(-8.0, -2.0), p2=(2.0, 8.0), x1=(-9.0, 7.0), x2=(-7.0, 9.0))
    twins = {first: second, second: first, "x1": "x2", "x2": "x1"}
    compact.assign_tracks(channel, channel.spans, [], [], twins)
    print(f"tracks {channel.track}")
    assert channel.track["p1"] == channel.track["p2"]
    assert abs(channel.track["x1"] - channel.track["x2"]) == 1


def test_halves_of_a_mirrored_net_share_a_track():
    channel = _spans(**{"clkb#left": (-7.0, -4.0), "clkb#right": (4.0, 7.0), "d2": (-3.6, 3.6), "a": (-6.5, 6.5)})
    compact.assign_tracks(channel, channel.spans, [], [], {})
    print(f"tracks {channel.track}")
    assert channel.track["clkb#left"] == channel.track["clkb#right"]


def test_a_lead_net_takes_the_first_track():
    channel = _spans(d1=(-3.6, 3.6), d2=(-0.3, 2.0), tail=(-2.6, 2.6))
    compact.assign_tracks(channel, channel.spans, [], [], {"d1": "d2", "d2": "d1"}, ["tail"])
    print(f"tracks {channel.track}")
    assert channel.track["tail"] == 0 and channel.track["d1"] == 1


@pytest.mark.parametrize("preferred", [0.8, -0.8])
def test_a_mirrored_net_rises_on_both_sides(preferred):
    channels = [compact.Channel(spans={"n": [-3.0, 3.0], "d1": [-2.0, 0.0], "d2": [0.0, 2.0]}),
                compact.Channel(spans={"n": [-3.0, 3.0], "d1": [-2.0, -1.0], "d2": [1.0, 2.0]})]
    risers, _ = compact.riser_positions(channels, [["d1", "d2"]], {"n": preferred, "d1": -1.0, "d2": 1.0}, {"n"},
                                        {"n": 2.5})
    print(f"risers {risers}")
    assert len(risers["n"]) == 2 and risers["n"][0] == -risers["n"][1] != 0
    assert risers["d1"] == [-risers["d2"][0]]


def test_drawn_pairs_and_the_tail_rise_as_mirror_images(mirrored, monkeypatch):
    loaded, _ = mirrored
    found = {}
    original = compact.riser_positions

    def keep(*args, **options):
        result = original(*args, **options)
        found.update(result[0])
        return result

    monkeypatch.setattr(compact, "riser_positions", keep)
    layout = db.Layout()
    layout.dbu = tech.DBU
    compact.mirror_cell(layout, loaded, loaded.cells["comparator"])
    print(f"risers {found}")
    for net in ("tail", "clkb"):
        assert sorted(found[net]) == sorted(-x for x in found[net])
    for first, second in loaded.cells["comparator"].pairs:
        if first in found:
            assert found[first] == [-x for x in found[second]]
