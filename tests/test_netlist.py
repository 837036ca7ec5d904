# Cell netlists

import re

from kimta import netlist


def test_every_finger_is_an_instance(opamp_design):
    for cell in opamp_design.cells.values():
        lines = netlist.cell_lines(opamp_design, cell)
        for name in cell.devices:
            count = sum(1 for line in lines if line.startswith(f"X{name}_"))
            assert count == opamp_design.devices[name].fingers
        assert not any(re.search(r"\bm\s*=", line) for line in lines), "m= found"


def test_dummy_terminals(opamp_design):
    cell = opamp_design.cells["opamp_pair"]
    dummies = [line.split() for line in netlist.cell_lines(opamp_design, cell) if line.startswith("XD")]
    assert [words[1:5] for words in dummies] == [["tail", "vdd", "tail", "vdd"]] * 2


def test_mim_top_plate_first(opamp_design):
    lines = netlist.cell_lines(opamp_design, opamp_design.cells["opamp_cc"])
    assert lines[1].split()[:4] == ["XCc", "nz", "out", "sky130_fd_pr__cap_mim_m3_1"]
