# Command line

import argparse
import json
import sys
from pathlib import Path

from kimta import design as design_file
from kimta import netlist, pdk
from kimta.layout import cells as cell_layout


def sized(design_path, sizing_path):
    """The design with a sizer's sizes, or as written when there is no sizing."""
    if not sizing_path:
        return design_file.load(design_path)
    from kimta import comparator, opamp, preamp

    sizing = json.loads(Path(sizing_path).read_text())
    sizers = {"kimta.opamp": opamp, "kimta.comparator": comparator, "kimta.preamp": preamp}
    if sizing.get("generator") not in sizers:
        raise design_file.DesignError(f"{sizing_path}: written by {sizing.get('generator')!r}, not a kimta sizer")
    design = sizers[sizing["generator"]].sized_design(sizing, design_path)

    # the preamplifier draws its own op-amp from that op-amp's sizing, beside its own
    if sizing["generator"] == "kimta.preamp":
        cell = sizing["opamp"]["cell"]
        opamp_path = Path(sizing_path).parent.parent / cell / "sizing.json"
        if not opamp_path.is_file():
            raise design_file.DesignError(f"{sizing_path}: the op-amp's sizing {opamp_path} is not found")
        design.opamp_design = opamp.sized_design(json.loads(opamp_path.read_text()), sizing["opamp"]["design"])
        design.opamp_cell = cell
        design.sizing = sizing
    return design


def build_cells(arguments):
    design = sized(arguments.design, arguments.sizing)
    out = Path(arguments.out)
    names = arguments.cells or list(design.cells)
    for name in names:
        if name not in design.cells:
            raise design_file.DesignError(f"{design.path}: no cell {name}")
        # A block's schematic is the sizer's netlist, written apart from its layout
        block = design.cells[name].members or design.cells[name].floorplan
        if design.cells[name].floorplan == "preamp":
            # written again from the sizing, so that a change to the finished sizing reaches both views
            from kimta import preamp

            _, _, arrays = preamp.load_inputs(arguments.design)
            spice = preamp.write_netlist(design, arrays, out / "cells" / f"{name}.spice",
                                         Path(arguments.design).name, design.opamp_cell)
        elif block:
            spice = out / "cells" / f"{name}.spice"
        else:
            spice = netlist.write_cell(design, design.cells[name], out / "cells" / f"{name}.spice")
        gds = out / "gds" / f"{name}.gds"
        gds.parent.mkdir(parents=True, exist_ok=True)
        cell_layout.write_cell(design, name, gds)
        print(f"cell {name}: {spice} {gds}", flush=True)
        if block:
            from kimta.views import lef

            written = lef.write(gds, name, design.cells[name].ports, out / "lef" / f"{name}.lef")
            print(f"cell {name}: {written}", flush=True)


def inspect_cells(arguments):
    from kimta.layout import inspect, tech

    design = sized(arguments.design, arguments.sizing)
    names = arguments.cells or [name for name, cell in design.cells.items()
                                if len(cell.devices) == 2 and cell.pattern not in ("auto", "each") or cell.members
                                or cell.floorplan]
    for name in names:
        if name not in design.cells:
            raise design_file.DesignError(f"{design.path}: no cell {name}")
        path = Path(arguments.out) / "gds" / f"{name}.gds"

        # the preamplifier: unit grid, dummy ring, array centroids and counts, pseudo-resistor group, rings
        if design.cells[name].floorplan == "preamp":
            from kimta import preamp
            from kimta.layout import preamp_inspect

            _, inputs, _ = preamp.load_inputs(design.path)
            arrays = {design.capacitors[array].top: (array, design.capacitors[array].bottom)
                      for array in inputs["units"]}
            nets = set(design.cells[name].ports)
            for mos in design.devices.values():
                nets |= {mos.drain, mos.gate, mos.source, mos.bulk}
            found = preamp_inspect.check_preamp_cell(path, name, arrays, nets=nets)
            for line in found.lines():
                print(f"cell {name}: {line}", flush=True)
            preamp_inspect.check_counts(name, found.counts, inputs["units"])
            print(f"cell {name}: units of every array as the design asks "
                  f"({', '.join(f'{array} {count}' for array, count in inputs['units'].items())})", flush=True)
            continue

        # a mirrored block: its rings, the quad's centroids and every device against its mirror image
        if design.cells[name].floorplan:
            rings, quad, (pair, offset) = inspect.check_mirror_cell(design, name, path)
            for ring in rings:
                print(f"cell {name}: ring of {ring.label} is {ring.polarity}-tap on {ring.net}, "
                      f"{ring.box.width():.2f} x {ring.box.height():.2f} um", flush=True)
            first, second = design.cells[name].quad
            print(f"cell {name}: gate centroids of the quad {first} and {second} {quad * 1000:.0f} nm apart", flush=True)
            print(f"cell {name}: every device within {tech.GRID * 1000:.0f} nm of its mirror image about the quad's "
                  f"axis, widest {pair[0]} and {pair[1]} at {offset * 1000:.0f} nm", flush=True)
            continue
        pairs = inspect.matched_pairs(design, name)
        listed = [pair for pair in pairs if (name, *pair) in inspect.LISTED_MISSES]
        checked = [pair for pair in pairs if pair not in listed]

        # rings and the centroids of every pair off the list
        rings, worst, offset = inspect.check_row_cell(design, name, path, checked)
        for ring in rings:
            print(f"cell {name}: ring of {ring.label} is {ring.polarity}-tap on {ring.net}, "
                  f"{ring.box.width():.2f} x {ring.box.height():.2f} um", flush=True)
        if worst:
            print(f"cell {name}: gate centroids of every matched pair off the list ({len(checked)}) within "
                  f"{tech.GRID * 1000:.0f} nm, widest {worst[0]} and {worst[1]} at {offset * 1000:.0f} nm", flush=True)
        elif listed:
            print(f"cell {name}: every matched pair is a listed miss", flush=True)
        else:
            print(f"cell {name}: no matched pair of devices", flush=True)

        # listed misses must still miss
        found = inspect.gates(path, name) if listed else []
        for first, second in listed:
            offset = inspect.pair_offset(design, found, first, second)
            try:
                inspect.check_offset(offset)
            except inspect.InspectError:
                print(f"cell {name}: listed miss: gate centroids of {first} and {second} {offset:.3f} um apart "
                      f"({inspect.LISTED_MISSES[(name, first, second)]})", flush=True)
                continue
            raise inspect.InspectError(f"cell {name}: {first} and {second} now meet the centroid check, "
                                       "so take them off the listed misses")


def run_characterise(arguments):
    from kimta import characterise, fits

    characterise.characterise(arguments.out, arguments.work, arguments.jobs)
    fits.write_fits(Path(arguments.out) / "fits.csv", arguments.out)


def run_plots(arguments):
    from kimta import characterise, plots

    for device in characterise.DEVICES:
        plots.draw(device, arguments.corner, arguments.tables, arguments.out)


def run_size(arguments):
    if arguments.block == "comparator":
        from kimta import comparator

        comparator.run(arguments.design, arguments.limits, arguments.out)
        return
    if arguments.block == "preamp":
        from kimta import preamp

        preamp.run(arguments.design, arguments.limits, arguments.out)
        return
    if arguments.block != "opamp":
        raise design_file.DesignError(f"kimta sizes the opamp, the comparator and the preamp, not "
                                      f"'{arguments.block}'")

    from kimta import opamp

    sizing = opamp.run(arguments.design, arguments.limits, arguments.out)
    if sizing["predicted"]["tt"]["phase_margin_deg"] is None:
        print(f"model: none, because {sizing['inputs']['compensation']} compensation has no loop model", flush=True)
        return

    # behavioural model at tt, compiled by its test
    from kimta.views import veriloga

    path = veriloga.write(sizing, "tt", Path(arguments.out) / "opamp" / "opamp_va.va")
    print(f"model: {path}", flush=True)


def run_pending(arguments):
    from kimta import pending

    rows = pending.read(arguments.file)
    for key, reason in rows:
        print(f"{key:<33} {reason}", flush=True)
    print(f"{len(rows)} open items in {arguments.file}", flush=True)


def run_datasheet(arguments):
    from kimta.views import datasheet

    paths = datasheet.default_paths(arguments.block)
    path = datasheet.write(arguments.values or paths["values"], arguments.limits or paths["limits"],
                           arguments.sizing or paths["sizing"], arguments.out or paths["out"],
                           commit=arguments.commit, block=arguments.block,
                           project=arguments.project or paths["project"])
    print(f"datasheet: {path}", flush=True)


def run_wirecap(arguments):
    from kimta import wirecap

    design = design_file.load(arguments.design, require_sizes=False)
    if arguments.cell not in design.cells:
        raise design_file.DesignError(f"{design.path}: no cell {arguments.cell}")
    caps = wirecap.read(arguments.netlist)

    # a high-impedance node: its capacitance to each other net
    if arguments.net:
        for net in arguments.net:
            found = wirecap.couplings(caps, net)
            print(f"net {net}: {caps[net]:.2f} fF of wire in all", flush=True)
            for other, farads in found.items():
                print(f"net {net} to {other}: {farads:.3f} fF", flush=True)
        if design.cells[arguments.cell].floorplan == "preamp":
            _unit_terms(caps, design, arguments.design)
        return

    # print every pair before failing on any
    failure = None
    try:
        rows = wirecap.check_pairs(caps, design.cells[arguments.cell].pairs)
    except wirecap.PairError as error:
        rows, failure = error.rows, error
    for first, second, left, right, difference in rows:
        print(f"pair {first}/{second}: {left:.2f} fF / {right:.2f} fF, {difference * 100:.1f} %", flush=True)
    if failure:
        raise failure
    print(f"every pair of {arguments.cell} within {wirecap.TOLERANCE * 100:g} % in {arguments.netlist}", flush=True)


def _unit_terms(caps, design, design_path):
    """Each array's plate-to-plate term a unit, and the feedback plates' coupling beyond it."""
    from kimta import preamp, wirecap

    _, inputs, _ = preamp.load_inputs(design_path)
    arrays = {name: (cap.top, cap.bottom, inputs["units"][name]) for name, cap in design.capacitors.items()}
    terms = wirecap.unit_terms(caps, arrays)
    for name, (total, per_unit) in terms.items():
        top, bottom, units = arrays[name]
        print(f"array {name}: {total:.2f} fF from {top} to {bottom} beside its {units} "
              f"unit{'' if units == 1 else 's'}, "
              f"{per_unit:.3f} fF a unit", flush=True)

    # the input arrays' share a unit stands for the feedback unit's own
    feedback = next(name for name, cap in design.capacitors.items() if cap.top == "sum")
    inputs_only = [terms[name][1] for name in terms if name != feedback]
    share = sum(inputs_only) / len(inputs_only)
    total, _ = terms[feedback]
    top, bottom, units = arrays[feedback]
    print(f"net {top} to {bottom} beyond {feedback}'s {units} unit at {share:.3f} fF a unit: "
          f"{total - units * share:.3f} fF", flush=True)


def run_comparator_va(arguments):
    from kimta.views import comparator_va

    params = comparator_va.parameters(arguments.values, arguments.corner)
    path = comparator_va.write(params, arguments.out)
    print(f"comparator model at {arguments.corner}: delay {params['delay'] * 1e9:g} ns, hysteresis "
          f"{params['hysteresis'] * 1e3:g} mV, threshold {params['threshold'] * 1e3:g} mV: {path}", flush=True)


def run_wiring(arguments):
    from kimta import comparator, wirecap

    caps = wirecap.read(arguments.netlist)
    terms = wirecap.wiring_terms(caps, comparator.WIRING_NODES, comparator.WIRING_INPUTS, comparator.WIRING_DRAINS)
    print("[wiring]")
    print(f'extraction = "{arguments.source}"')
    for key, value in terms.items():
        print(f"{key} = {value * 1e-15:.3e}")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="kimta")
    commands = parser.add_subparsers(dest="command", required=True)
    cells = commands.add_parser("cells", help="write the schematic and layout of drawn cells")
    cells.add_argument("--design", default="designs/opamp.toml")
    cells.add_argument("--out", default="build")
    cells.add_argument("--sizing", default=None, help="sizing.json whose finger counts and sizes replace the design's")
    cells.add_argument("cells", nargs="*")
    cells.set_defaults(run=build_cells)
    check = commands.add_parser("inspect", help="check guard ring and centroids of built row cells")
    check.add_argument("--design", default="designs/opamp.toml")
    check.add_argument("--out", default="build")
    check.add_argument("--sizing", default=None)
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
    sizer = commands.add_parser("size", help="size a block and write its netlist and sizing.json")
    sizer.add_argument("block")
    sizer.add_argument("--design", default="designs/opamp.toml")
    sizer.add_argument("--limits", default="signoff/opamp.limits.toml")
    sizer.add_argument("--out", default="build")
    sizer.set_defaults(run=run_size)
    items = commands.add_parser("pending", help="print the open items, failing on a missing or unreadable list")
    items.add_argument("--file", default="signoff/pending")
    items.set_defaults(run=run_pending)
    sheet = commands.add_parser("datasheet", help="write a block's datasheet from signoff's values")
    sheet.add_argument("--block", choices=["opamp", "comparator", "preamp"], default="opamp")
    sheet.add_argument("--values", default=None, help="default build/signoff/BLOCK/spec/values.csv")
    sheet.add_argument("--limits", default=None, help="default signoff/BLOCK.limits.toml")
    sheet.add_argument("--sizing", default=None, help="default build/BLOCK/sizing.json")
    sheet.add_argument("--out", default=None, help="default doc/datasheets/BLOCK.md")
    sheet.add_argument("--commit", default=None, help="commit of the sign-off run; default HEAD")
    sheet.add_argument("--project", default=None, help="configuration with the project's own rows; default "
                       "signoff/BLOCK.toml")
    sheet.set_defaults(run=run_datasheet)
    pairs = commands.add_parser("wirecap", help="hold the wire capacitances of each differential pair together")
    pairs.add_argument("--netlist", required=True, help="flat netlist extracted by signoff")
    pairs.add_argument("--design", required=True)
    pairs.add_argument("--cell", required=True)
    pairs.add_argument("--net", action="append", help="print this net's capacitance to every other net instead")
    pairs.set_defaults(run=run_wirecap)
    model = commands.add_parser("comparator-va", help="write the comparator's Verilog-A model from signoff's values")
    model.add_argument("--values", default="build/signoff/comparator/spec/values.csv")
    model.add_argument("--corner", default="tt")
    model.add_argument("--out", default="build/comparator/comparator.va")
    model.set_defaults(run=run_comparator_va)
    terms = commands.add_parser("wiring", help="print the comparator's [wiring] terms from an extracted netlist")
    terms.add_argument("--netlist", default="build/signoff/comparator/netlists/comparator.spice")
    terms.add_argument("--source", required=True, help="the run and commit that made the extraction")
    terms.set_defaults(run=run_wiring)
    arguments = parser.parse_args(argv)
    try:
        arguments.run(arguments)
    except (design_file.DesignError, pdk.KitError, ValueError, OSError, RuntimeError, KeyError) as error:
        print(f"kimta: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
