# Command line

import argparse
import sys
from pathlib import Path

from kimta import design as design_file
from kimta import netlist, pdk
from kimta.layout import opamp as opamp_layout


def build_cells(arguments):
    design = design_file.load(arguments.design)
    out = Path(arguments.out)
    names = arguments.cells or list(design.cells)
    for name in names:
        if name not in design.cells:
            raise design_file.DesignError(f"{design.path}: no cell {name}")
        spice = netlist.write_cell(design, design.cells[name], out / "cells" / f"{name}.spice")
        gds = out / "gds" / f"{name}.gds"
        gds.parent.mkdir(parents=True, exist_ok=True)
        opamp_layout.write_cell(design, name, gds)
        print(f"cell {name}: {spice} {gds}", flush=True)


def inspect_cells(arguments):
    from kimta.layout import inspect

    design = design_file.load(arguments.design)
    names = arguments.cells or [name for name, cell in design.cells.items() if len(cell.devices) == 2]
    for name in names:
        ring, offset = inspect.check_row_cell(design, name, Path(arguments.out) / "gds" / f"{name}.gds")
        print(f"cell {name}: one closed ring {ring.width():.2f} x {ring.height():.2f} um around every gate, "
              f"gate centroids {offset * 1000:.0f} nm apart", flush=True)


def run_characterise(arguments):
    from kimta import characterise, fits

    characterise.characterise(arguments.out, arguments.work, arguments.jobs)
    fits.write_fits(Path(arguments.out) / "fits.csv", arguments.out)


def run_plots(arguments):
    from kimta import characterise, plots

    for device in characterise.DEVICES:
        plots.draw(device, arguments.corner, arguments.tables, arguments.out)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="kimta")
    commands = parser.add_subparsers(dest="command", required=True)
    cells = commands.add_parser("cells", help="write the schematic and layout of drawn cells")
    cells.add_argument("--design", default="designs/opamp.toml")
    cells.add_argument("--out", default="build")
    cells.add_argument("cells", nargs="*")
    cells.set_defaults(run=build_cells)
    check = commands.add_parser("inspect", help="check guard ring and centroids of built row cells")
    check.add_argument("--design", default="designs/opamp.toml")
    check.add_argument("--out", default="build")
    check.add_argument("cells", nargs="*")
    check.set_defaults(run=inspect_cells)
    sweep = commands.add_parser("characterise", help="sweep both devices at every corner and fit n and lambda")
    sweep.add_argument("--out", default="build/gmid")
    sweep.add_argument("--work", default="build/characterise")
    sweep.add_argument("--jobs", type=int, default=None)
    sweep.set_defaults(run=run_characterise)
    figures = commands.add_parser("plots", help="draw the five-step figures")
    figures.add_argument("--tables", default=None)
    figures.add_argument("--corner", default="tt")
    figures.add_argument("--out", default="build/plots")
    figures.set_defaults(run=run_plots)
    arguments = parser.parse_args(argv)
    try:
        arguments.run(arguments)
    except (design_file.DesignError, pdk.KitError, ValueError, OSError, RuntimeError) as error:
        print(f"kimta: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
