# Drawn cells read back from GDS

import gdstk
import klayout.db as db
import pytest

from kimta import design
from kimta.layout import inspect, opamp, tech

from conftest import CASES


def _shapes(path, cell_name, layer):
    library = gdstk.read_gds(str(path))
    cell = next(cell for cell in library.cells if cell.name == cell_name)
    number, datatype = tech.LAYERS[layer]
    return [polygon for polygon in cell.get_polygons(layer=number, datatype=datatype)]


def _gate_boxes(path, cell_name):
    gates = gdstk.boolean(_shapes(path, cell_name, "poly"), _shapes(path, cell_name, "diff"), "and")
    return [gate.bounding_box() for gate in gates]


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


@pytest.mark.parametrize("cell_name", ["opamp_pair", "opamp_load"])
def test_ring_and_centroids(opamp_design, built, cell_name):
    ring, offset = inspect.check_row_cell(opamp_design, cell_name, built[cell_name])
    print(f"{cell_name}: ring {ring.width():.2f} x {ring.height():.2f} um, centroids {offset:.4f} um apart")
    assert offset <= tech.GRID


@pytest.mark.parametrize("case", ["abab_load", "abab_pair"])
def test_abab_row_fails_centroids(case, tmp_path):
    loaded = design.load(CASES / f"{case}.toml")
    path = opamp.write_cell(loaded, case, tmp_path / f"{case}.gds")
    inspect.check_guard_ring(path, case)
    with pytest.raises(inspect.InspectError, match="gate centroids"):
        inspect.check_row_cell(loaded, case, path)


def test_offset_limit():
    assert inspect.check_offset(tech.GRID) == tech.GRID
    with pytest.raises(inspect.InspectError):
        inspect.check_offset(tech.GRID + tech.DBU)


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


def test_block_ring_and_centroids(opamp_design, built):
    pairs = [("M1", "M2"), ("M3", "M4")]
    ring, offset = inspect.check_row_cell(opamp_design, "opamp", built["opamp"], pairs)
    print(f"opamp: ring {ring.width():.2f} x {ring.height():.2f} um, centroids {offset:.4f} um apart")
    assert offset <= tech.GRID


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


def _typed_ring(path, well, label):
    """A gate inside one tap ring, in n-well or not, with li on the ring labelled or not."""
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
    shape("licon", db.DBox(0.4, 4.9, 0.6, 5.1))
    shape("li", db.DBox(0.3, 4.8, 0.7, 5.2))
    if label:
        cell.shapes(layout.layer(*tech.PINS["li"][1])).insert(db.DText(label, db.DTrans(0.5, 5.0)))
    shape("diff", db.DBox(4, 4, 6, 6))
    shape("poly", db.DBox(4.8, 3, 5.2, 7))
    layout.write(str(path))
    return path


def test_ring_type_and_net(tmp_path):
    inspect.check_guard_ring(_typed_ring(tmp_path / "good.gds", True, "vdd"), "ring", "n", "vdd")
    for name, well, label, words in (("floating", True, "", "n-tap on unnamed"),
                                     ("on_vss", True, "vss", "n-tap on vss"),
                                     ("p_tap", False, "vdd", "p-tap on vdd")):
        path = _typed_ring(tmp_path / f"{name}.gds", well, label)
        with pytest.raises(inspect.InspectError, match=words):
            inspect.check_guard_ring(path, "ring", "n", "vdd")
