# LEF abstract

import re

import klayout.db as db
import pytest

from kimta.views import lef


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
    with pytest.raises(lef.LefError, match="ports \\['absent'\\] have no label"):
        lef.write(built["opamp"], "opamp", ["inp", "absent"], tmp_path / "opamp.lef")


def test_lef_of_a_missing_cell_fails(built, tmp_path):
    with pytest.raises(lef.LefError, match="no cell"):
        lef.write(built["opamp"], "nothing", ["inp"], tmp_path / "opamp.lef")
