# LEF abstract

import re

import klayout.db as db
import pytest

from kimta import comparator, design as design_file
from kimta.layout import tech
from kimta.views import lef

from conftest import ROOT


def test_lef_size_and_pins(built, tmp_path):
    path = lef.write(built["opamp"], "opamp", ["inp", "inn", "out", "ibias", "vdd", "vss"], tmp_path / "opamp.lef")
    text = path.read_text()
    layout = db.Layout()
    layout.read(str(built["opamp"]))
    box = layout.cell("opamp").dbbox()
    size = re.search(r"SIZE ([\d.]+) BY ([\d.]+) ;", text)
    print(f"LEF size {size.group(1)} x {size.group(2)} um, GDS {box.width():.3f} x {box.height():.3f} um")
    assert float(size.group(1)) == pytest.approx(box.width(), abs=1e-3)
    assert float(size.group(2)) == pytest.approx(box.height(), abs=1e-3)
    assert re.findall(r"^  PIN (\w+)", text, re.MULTILINE) == ["inp", "inn", "out", "ibias", "vdd", "vss"]
    assert "OBS" in text and text.rstrip().endswith("END LIBRARY")


def test_lef_without_a_port_label_fails(built, tmp_path):
    with pytest.raises(lef.LefError, match="ports \\['clk'\\] have no label"):
        lef.write(built["opamp"], "opamp", ["inp", "clk"], tmp_path / "opamp.lef")


def test_lef_of_a_missing_cell_fails(built, tmp_path):
    with pytest.raises(lef.LefError, match="no cell"):
        lef.write(built["opamp"], "nothing", ["inp"], tmp_path / "opamp.lef")


def _labelled_block(path, name, ports):
    """A block of one met1 strip per port, each carrying its label."""
    layout = db.Layout()
    layout.dbu = tech.DBU
    cell = layout.create_cell(name)
    metal = layout.layer(*tech.LAYERS["met1"])
    label = layout.layer(*tech.PINS["met1"][1])
    for index, port in enumerate(ports):
        left = index * 2000
        cell.shapes(metal).insert(db.Box(left, 0, left + 1000, 4000))
        cell.shapes(label).insert(db.Text(port, db.Trans(db.Vector(left + 500, 2000))))
    layout.write(str(path))
    return path


def _directions(text):
    return {port: (direction, use) for port, direction, use in
            re.findall(r"^  PIN (\w+)\n    DIRECTION (\w+) ;\n    USE (\w+) ;", text, re.MULTILINE)}


def test_comparator_lef_directions(tmp_path):
    gds = _labelled_block(tmp_path / "comparator.gds", "comparator", comparator.PORTS)
    found = _directions(lef.write(gds, "comparator", comparator.PORTS, tmp_path / "comparator.lef").read_text())
    for port, (direction, use) in found.items():
        print(f"{port}: {direction} {use}")
    assert found == {"inp": ("INPUT", "SIGNAL"), "inn": ("INPUT", "SIGNAL"), "clk": ("INPUT", "SIGNAL"),
                     "outp": ("OUTPUT", "SIGNAL"), "outn": ("OUTPUT", "SIGNAL"), "vdd": ("INOUT", "POWER"),
                     "vss": ("INOUT", "GROUND")}


def test_every_block_port_has_a_direction():
    for block in ("opamp", "comparator"):
        design = design_file.load(ROOT / "designs" / f"{block}.toml", require_sizes=False)
        ports = design.cells[block].ports
        print(f"{block}: {ports}")
        assert ports and all(port in lef.DIRECTIONS for port in ports)


@pytest.mark.parametrize("position", [0, 3, 7])
def test_lef_port_without_a_direction_fails(tmp_path, position):
    ports = list(comparator.PORTS)
    ports.insert(position, "absent")
    gds = _labelled_block(tmp_path / "comparator.gds", "comparator", ports)
    with pytest.raises(lef.LefError, match=r"ports \['absent'\] of comparator have no direction"):
        lef.write(gds, "comparator", ports, tmp_path / "comparator.lef")
    assert not (tmp_path / "comparator.lef").exists()
