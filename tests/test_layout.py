# Drawn cells read back from GDS

import shutil

import gdstk
import klayout.db as db
import pytest

from kimta import cli, design
from kimta.layout import cells, devices, inspect, tech

from conftest import CASES, ROOT, listed_miss

ROWS = ["opamp_pair", "opamp_load", "opamp_mirror", "opamp_m7", "opamp_driver", "opamp_null"]
MIRROR_MISS = "the block stacks both opamp_m7 placements below opamp_mirror, so M7's centroid lies apart"


def _shapes(path, cell_name, layer):
    library = gdstk.read_gds(str(path))
    cell = next(cell for cell in library.cells if cell.name == cell_name)
    number, datatype = tech.LAYERS[layer]
    return [polygon for polygon in cell.get_polygons(layer=number, datatype=datatype)]


def _gate_boxes(path, cell_name):
    gates = gdstk.boolean(_shapes(path, cell_name, "poly"), _shapes(path, cell_name, "diff"), "and")
    return [gate.bounding_box() for gate in gates]


@pytest.fixture(scope="module")
def rows(opamp_design, built, tmp_path_factory):
    """GDS of every row cell, the ones that built lacks drawn here."""
    folder = tmp_path_factory.mktemp("rows")
    paths = {name: built[name] for name in ROWS if name in built}
    for name in ROWS:
        if name not in paths:
            paths[name] = cells.write_cell(opamp_design, name, folder / f"{name}.gds")
    return paths


@pytest.mark.parametrize("cell_name", ["opamp_pair", "opamp_load"])
def test_gate_of_every_finger(opamp_design, built, cell_name):
    cell = opamp_design.cells[cell_name]
    mos = opamp_design.devices[cell.devices[0]]
    boxes = _gate_boxes(built[cell_name], cell_name)
    fingers = sum(opamp_design.devices[name].fingers for name in cell.devices) + len(cell.dummy_diffusion)
    print(f"{cell_name}: {len(boxes)} gates of {mos.w}/{mos.l} um")
    assert len(boxes) == fingers
    for (x0, y0), (x1, y1) in boxes:
        assert x1 - x0 == pytest.approx(mos.l, abs=1e-6)
        assert y1 - y0 == pytest.approx(mos.w, abs=1e-6)


def test_mim_size(opamp_design, built):
    cap = opamp_design.capacitors["Cc"]
    shapes = _shapes(built["opamp_cc"], "opamp_cc", "capm")
    assert len(shapes) == 1
    (x0, y0), (x1, y1) = shapes[0].bounding_box()
    assert (x1 - x0, y1 - y0) == pytest.approx((cap.w, cap.l), abs=1e-6)
    assert shapes[0].area() == pytest.approx(cap.w * cap.l, rel=1e-9)


# Row cells

@pytest.mark.parametrize("cell_name", ROWS)
def test_ring_and_centroids(opamp_design, rows, cell_name):
    rings, pair, offset = inspect.check_row_cell(opamp_design, cell_name, rows[cell_name])
    polarity, net = inspect.expected_ring(opamp_design, cell_name)
    print(f"{cell_name}: {rings[0].polarity}-tap ring on {rings[0].net}, "
          f"{rings[0].box.width():.2f} x {rings[0].box.height():.2f} um, worst pair {pair} at {offset:.4f} um")
    assert [(ring.polarity, ring.net) for ring in rings] == [(polarity, net)]
    assert offset <= tech.GRID
    devices_of_cell = opamp_design.cells[cell_name].devices
    assert (pair is None) == (len(devices_of_cell) < 2)


@pytest.mark.parametrize("case", ["abab_load", "abab_pair"])
def test_abab_row_fails_centroids(case, tmp_path):
    loaded = design.load(CASES / f"{case}.toml")
    path = cells.write_cell(loaded, case, tmp_path / f"{case}.gds")
    inspect.check_guard_ring(path, case)
    with pytest.raises(inspect.InspectError, match="gate centroids"):
        inspect.check_row_cell(loaded, case, path)


@pytest.mark.parametrize("case", ["abab_load", "abab_pair"])
def test_abab_centroid_distance(case, tmp_path):
    loaded = design.load(CASES / f"{case}.toml")
    cell = loaded.cells[case]
    path = cells.write_cell(loaded, case, tmp_path / f"{case}.gds")

    # finger pitch of the row, checked against the first two drawn gates
    pitch = devices.STRIP + loaded.devices[cell.devices[0]].l
    lefts = sorted(box[0][0] for box in _gate_boxes(path, case))
    assert lefts[1] - lefts[0] == pytest.approx(pitch, abs=tech.DBU)

    # Each break in these rows shifts one A and one B finger alike, so the
    # centroids lie the mean slot distance apart in pitches
    slots = {letter: [index for index, item in enumerate(cell.pattern) if item == letter] for letter in "AB"}
    pitches = sum(slots["B"]) / len(slots["B"]) - sum(slots["A"]) / len(slots["A"])
    found = inspect.gates(path, case)
    distance = inspect.pair_offset(loaded, found, *cell.devices)
    print(f"{case}: centroids {distance:.3f} um apart, {pitches:g} pitches of {pitch:.2f} um")
    assert distance == pytest.approx(pitches * pitch, abs=tech.DBU)


def test_offset_limit():
    assert inspect.check_offset(tech.GRID) == tech.GRID
    with pytest.raises(inspect.InspectError):
        inspect.check_offset(tech.GRID + tech.DBU)


@pytest.mark.parametrize("order", [1, -1])
def test_worst_pair_in_both_orders(opamp_design, built, monkeypatch, order):
    distances = {("M1", "M2"): 0.002, ("M3", "M4"): 0.004}
    monkeypatch.setattr(inspect, "pair_offset", lambda sized, found, first, second: distances[(first, second)])
    pairs = list(distances)[::order]
    _, pair, offset = inspect.check_row_cell(opamp_design, "opamp", built["opamp"], pairs)
    print(f"pairs {pairs}: worst {pair} at {offset} um")
    assert (pair, offset) == (("M3", "M4"), 0.004)
    assert inspect.worst_pair([(key, value) for key, value in distances.items()][::order]) == (("M3", "M4"), 0.004)


# Synthetic rings

def _ring_layout(path, rings, gate_at):
    layout = db.Layout()
    layout.dbu = tech.DBU
    cell = layout.create_cell("ring")
    tap = layout.layer(*tech.LAYERS["tap"])
    for index in range(rings):
        grow = 6 * index
        outer = db.Region(db.DBox(-grow, -grow, 10 + grow, 10 + grow).to_itype(tech.DBU))
        inner = db.Region(db.DBox(1 - grow, 1 - grow, 9 + grow, 9 + grow).to_itype(tech.DBU))
        cell.shapes(tap).insert(outer - inner)
    if rings == 0:
        cell.shapes(tap).insert(db.DBox(0, 0, 10, 1))
    cell.shapes(layout.layer(*tech.LAYERS["diff"])).insert(db.DBox(gate_at, 4, gate_at + 2, 6))
    cell.shapes(layout.layer(*tech.LAYERS["poly"])).insert(db.DBox(gate_at + 0.8, 3, gate_at + 1.2, 7))
    layout.write(str(path))
    return path


def test_guard_ring_cases(tmp_path):
    inspect.check_guard_ring(_ring_layout(tmp_path / "one.gds", 1, 4), "ring")
    for rings, gate_at, words in ((0, 4, "0 closed tap rings"), (2, 4, "2 closed tap rings around every gate"),
                                  (1, 12, "gates outside the ring")):
        path = _ring_layout(tmp_path / f"case{rings}{gate_at}.gds", rings, gate_at)
        with pytest.raises(inspect.InspectError, match=words):
            inspect.check_guard_ring(path, "ring")


def test_missing_or_garbled_layout_fails(tmp_path):
    with pytest.raises(inspect.InspectError, match="layout not found"):
        inspect.check_guard_ring(tmp_path / "absent.gds", "ring")
    garbled = tmp_path / "garbled.gds"
    garbled.write_bytes(b"not a layout at all")
    with pytest.raises(inspect.InspectError, match="unreadable layout"):
        inspect.check_guard_ring(garbled, "ring")
    with pytest.raises(inspect.InspectError, match="no cell"):
        inspect.check_guard_ring(_ring_layout(tmp_path / "one.gds", 1, 4), "other")


def _typed_ring(path, well, implants, label):
    """A gate inside one tap ring, with the given implants, in n-well or not, with li on the ring labelled or not."""
    layout = db.Layout()
    layout.dbu = tech.DBU
    cell = layout.create_cell("ring")

    def shape(name, box):
        cell.shapes(layout.layer(*tech.LAYERS[name])).insert(box)

    outer = db.Region(db.DBox(0, 0, 10, 10).to_itype(tech.DBU))
    inner = db.Region(db.DBox(1, 1, 9, 9).to_itype(tech.DBU))
    cell.shapes(layout.layer(*tech.LAYERS["tap"])).insert(outer - inner)
    if well:
        shape("nwell", db.DBox(-0.5, -0.5, 10.5, 10.5))

    # implants cover the ring, a second one only its left half
    for index, implant in enumerate(implants):
        grown = db.Region(db.DBox(-0.2, -0.2, 10.2 if index == 0 else 5, 10.2).to_itype(tech.DBU)) - inner
        for polygon in grown.each():
            cell.shapes(layout.layer(*tech.LAYERS[implant])).insert(polygon)
    shape("licon", db.DBox(0.4, 4.9, 0.6, 5.1))
    shape("li", db.DBox(0.3, 4.8, 0.7, 5.2))
    if label:
        cell.shapes(layout.layer(*tech.PINS["li"][1])).insert(db.DText(label, db.DTrans(0.5, 5.0)))
    shape("diff", db.DBox(4, 4, 6, 6))
    shape("poly", db.DBox(4.8, 3, 5.2, 7))
    layout.write(str(path))
    return path


def test_ring_type_and_net(tmp_path):
    inspect.check_guard_ring(_typed_ring(tmp_path / "good.gds", True, ["nsdm"], "vdd"), "ring", "n", "vdd")
    inspect.check_guard_ring(_typed_ring(tmp_path / "good_p.gds", False, ["psdm"], "vss"), "ring", "p", "vss")
    for name, well, implants, label, words in (
            ("floating", True, ["nsdm"], "", "n-tap on unnamed"),
            ("on_vss", True, ["nsdm"], "vss", "n-tap on vss"),
            ("p_tap", False, ["psdm"], "vdd", "p-tap on vdd"),
            ("p_in_well", True, ["psdm"], "vdd", "psdm tap in n-well on vdd"),
            ("n_out_of_well", False, ["nsdm"], "vdd", "nsdm tap outside n-well on vdd"),
            ("no_implant", True, [], "vdd", "unimplanted tap in n-well"),
            ("both_implants", True, ["nsdm", "psdm"], "vdd", "mixed-implant tap in n-well")):
        path = _typed_ring(tmp_path / f"{name}.gds", well, implants, label)
        with pytest.raises(inspect.InspectError, match=f"ring: the ring is {words}"):
            inspect.check_guard_ring(path, "ring", "n", "vdd")


# The block

def test_block_groups(opamp_design):
    pairs = inspect.matched_pairs(opamp_design, "opamp")
    print(f"opamp: matched pairs {pairs}")
    assert sorted(tuple(sorted(pair)) for pair in pairs) == sorted(
        [("M1", "M2"), ("M5", "M8"), ("M7", "M8"), ("M5", "M7"), ("M10", "M8"), ("M10", "M5"), ("M10", "M7"),
         ("M3", "M4")])
    assert inspect.matched_pairs(opamp_design, "opamp_mirror") == [("M8", "M5"), ("M8", "M10"), ("M5", "M10")]
    assert inspect.matched_pairs(opamp_design, "opamp_m7") == []


def test_block_rings(opamp_design, built):
    rings, pair, offset = inspect.check_row_cell(opamp_design, "opamp", built["opamp"], [("M1", "M2"), ("M3", "M4")])
    for ring in rings:
        print(f"opamp: ring of {ring.label}, {ring.polarity}-tap on {ring.net}")
    expected = [("opamp", "n", "vdd")]
    for member in opamp_design.cells["opamp"].members:
        if opamp_design.cells[member].devices:
            expected += [(member, *inspect.expected_ring(opamp_design, member))] * opamp_design.cells[member].instances
    assert [(ring.label.split()[0], ring.polarity, ring.net) for ring in rings] == expected
    assert offset <= tech.GRID


@pytest.mark.parametrize("pair", [
    pytest.param(("M1", "M2"), id="M1-M2"),
    pytest.param(("M3", "M4"), id="M3-M4"),
    pytest.param(("M8", "M5"), id="M8-M5"),
    pytest.param(("M8", "M10"), id="M8-M10"),
    pytest.param(("M5", "M10"), id="M5-M10"),
    pytest.param(("M8", "M7"), id="M8-M7", marks=listed_miss(MIRROR_MISS)),
    pytest.param(("M5", "M7"), id="M5-M7", marks=listed_miss(MIRROR_MISS)),
    pytest.param(("M10", "M7"), id="M10-M7", marks=listed_miss(MIRROR_MISS)),
])
def test_block_centroids(opamp_design, built, pair):
    found = inspect.gates(built["opamp"], "opamp")
    offset = inspect.pair_offset(opamp_design, found, *pair)
    print(f"opamp: {pair[0]} and {pair[1]} centroids {offset:.4f} um apart")
    assert inspect.check_offset(offset) <= tech.GRID


def test_listed_misses_are_the_tests():
    assert sorted(inspect.LISTED_MISSES) == [("opamp", "M10", "M7"), ("opamp", "M5", "M7"), ("opamp", "M8", "M7")]


def test_block_gates_sit_on_their_nets(opamp_design, built):
    found = inspect.gates(built["opamp"], "opamp")
    for name, mos in opamp_design.devices.items():
        if mos.series > 1:
            continue
        count = sum(1 for item in found if item.gate == mos.gate and item.diffusion == {mos.drain, mos.source})
        assert count == mos.fingers, name


def test_centroid_of_absent_device_fails(opamp_design, built):
    found = inspect.gates(built["opamp_pair"], "opamp_pair")
    with pytest.raises(inspect.InspectError, match="no gate on"):
        inspect.centroid(found, "inp", ("n1", "tail"))


# Edits of a built block, each of which must fail

def _polygons(cell, layer):
    return [polygon for polygon in cell.polygons if (polygon.layer, polygon.datatype) == tech.LAYERS[layer]]


def _swap_implant(cell, old, new):
    for polygon in _polygons(cell, old):
        polygon.layer, polygon.datatype = tech.LAYERS[new]


def _tap_box(cell):
    points = [point for polygon in _polygons(cell, "tap") for point in polygon.points]
    xs, ys = [point[0] for point in points], [point[1] for point in points]
    return (min(xs), min(ys)), (max(xs), max(ys))


def _cut_ring(cell):
    (x0, y0), (x1, y1) = _tap_box(cell)
    middle = (y0 + y1) / 2
    gap = gdstk.rectangle((x0 - 1, middle - 0.25), (x0 + 1, middle + 0.25))
    taps = _polygons(cell, "tap")
    cell.remove(*taps)
    layer, datatype = tech.LAYERS["tap"]
    cell.add(*gdstk.boolean(taps, gap, "not", layer=layer, datatype=datatype))


def _well_under_ring(cell):
    (x0, y0), (x1, y1) = _tap_box(cell)
    margin = tech.rule("difftap.10")
    layer, datatype = tech.LAYERS["nwell"]
    cell.add(gdstk.rectangle((x0 - margin, y0 - margin), (x1 + margin, y1 + margin), layer=layer, datatype=datatype))


def _drop_one_m7(cell):
    cell.remove(next(reference for reference in cell.references if reference.cell.name == "opamp_m7"))


EDITS = {
    "block_ring_p_tap": ("opamp", lambda cell: _swap_implant(cell, "nsdm", "psdm"),
                         r"opamp \(block ring\): the ring is psdm tap in n-well on vdd, expected n-tap on vdd"),
    "m6_ring_cut": ("opamp_driver", _cut_ring, r"opamp_driver \(M6\): 0 closed tap rings"),
    "m6_ring_nsdm": ("opamp_driver", lambda cell: _swap_implant(cell, "psdm", "nsdm"),
                     r"opamp_driver \(M6\): the ring is nsdm tap outside n-well on vss, expected p-tap"),
    "m6_ring_in_well": ("opamp_driver", _well_under_ring,
                        r"opamp_driver \(M6\): the ring is psdm tap in n-well on vss, expected p-tap"),
    "m6_ring_n_tap": ("opamp_driver", lambda cell: (_swap_implant(cell, "psdm", "nsdm"), _well_under_ring(cell)),
                      r"opamp_driver \(M6\): the ring is n-tap on vss, expected p-tap on vss"),
    "mirror_ring_no_well": ("opamp_mirror", lambda cell: cell.remove(*_polygons(cell, "nwell")),
                            r"opamp_mirror \(M8, M5, M10\): the ring is nsdm tap outside n-well"),
    "one_m7_placement": ("opamp", _drop_one_m7, "opamp: 1 placements of opamp_m7 in the layout, expected 2"),
}


@pytest.mark.parametrize("edit", list(EDITS))
def test_edited_block_fails(opamp_design, built, tmp_path, edit):
    cell_name, change, words = EDITS[edit]
    library = gdstk.read_gds(str(built["opamp"]))
    change(next(cell for cell in library.cells if cell.name == cell_name))
    path = tmp_path / f"{edit}.gds"
    library.write_gds(str(path))
    with pytest.raises(inspect.InspectError, match=words) as error:
        inspect.check_row_cell(opamp_design, "opamp", path)
    print(f"{edit}: {error.value}")


# Command line

def _inspect_folder(built, sized, tmp_path):
    for name, path in built.items():
        (tmp_path / "gds").mkdir(exist_ok=True)
        shutil.copy(path, tmp_path / "gds" / f"{name}.gds")
    return ["inspect", "--design", str(ROOT / "designs" / "opamp.toml"),
            "--sizing", str(sized[1] / "opamp" / "sizing.json"), "--out", str(tmp_path)]


def test_inspect_command(built, sized, tmp_path, capsys):
    status = cli.main(_inspect_folder(built, sized, tmp_path))
    printed = capsys.readouterr()
    print(printed.out, printed.err)
    assert status == 0
    assert "cell opamp: ring of opamp_driver (M6) is p-tap on vss" in printed.out
    for first, second in (("M8", "M7"), ("M5", "M7"), ("M10", "M7")):
        assert f"cell opamp: listed miss: gate centroids of {first} and {second}" in printed.out


def test_inspect_command_fails_on_a_listed_pair_that_passes(built, sized, tmp_path, monkeypatch, capsys):
    monkeypatch.setitem(inspect.LISTED_MISSES, ("opamp", "M1", "M2"), "a pair that meets the check")
    status = cli.main(_inspect_folder(built, sized, tmp_path))
    printed = capsys.readouterr()
    print(printed.out, printed.err)
    assert status == 1
    assert "M1 and M2 now meet the centroid check" in printed.err


def test_inspect_command_fails_without_gds(sized, tmp_path, capsys):
    status = cli.main(_inspect_folder({}, sized, tmp_path))
    printed = capsys.readouterr()
    assert status == 1
    assert "layout not found" in printed.err
