# Cell drawing by kind

import klayout.db as db

from kimta.layout import block, compact, opamp, preamp, tech


def draw(layout, design, name):
    cell = design.cells[name]
    if cell.floorplan == "preamp":
        return preamp.preamp_cell(layout, design, cell)
    if cell.floorplan == "mirror":
        return compact.mirror_cell(layout, design, cell)
    if cell.members:
        return block.block_cell(layout, design, cell)
    if cell.devices:
        return opamp.row_cell(layout, design, cell)
    if cell.capacitor:
        return opamp.cap_cell(layout, design, cell)
    raise ValueError(f"cell {name} has neither devices, a capacitor, members nor a floorplan")


def build_cell(design, name):
    layout = db.Layout()
    layout.dbu = tech.DBU
    draw(layout, design, name)
    return layout


def write_cell(design, name, path):
    layout = build_cell(design, name)
    layout.write(str(path))
    return path
