# Shared fixtures

import json
import os
from pathlib import Path

import pytest

from kimta.layout import cells

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).resolve().parent / "cases"


def listed_miss(reason):
    """Mark a case that still fails: pytest lists it under xfail, and it fails CI once it passes."""
    return pytest.mark.xfail(strict=True, reason=f"listed miss: {reason}")


def wired(netlist, wiring):
    """The op-amp netlist with the sizer's wiring term on each node, as a capacitor to vss."""
    lines = netlist.splitlines()
    end = lines.index(".ends")
    added = [f"Cwiring_{node} {node} vss {farads:g}" for node, farads in sorted(wiring.items())]
    return "\n".join(lines[:end] + added + lines[end:]) + "\n"


def subcircuit_body(path, name):
    """Lines between .subckt NAME and .ends of a netlist file."""
    lines = Path(path).read_text().splitlines()
    body = lines[lines.index(next(line for line in lines if line.startswith(f".subckt {name}"))) + 1:]
    return body[:body.index(".ends")]


@pytest.fixture(scope="session")
def sized(tmp_path_factory):
    """The op-amp sized once per session, with its netlist and corner check."""
    from kimta import opamp as sizer

    out = tmp_path_factory.mktemp("opamp")
    sizing = sizer.run(ROOT / "designs" / "opamp.toml", ROOT / "signoff" / "opamp.limits.toml", out)
    return sizing, out


@pytest.fixture(scope="session")
def opamp_design(sized):
    from kimta import opamp as sizer

    return sizer.sized_design(sized[0], ROOT / "designs" / "opamp.toml")


@pytest.fixture(scope="session")
def built(opamp_design, tmp_path_factory):
    """GDS of every op-amp cell, drawn once per session."""
    folder = tmp_path_factory.mktemp("gds")
    paths = {}
    for name in ("opamp_pair", "opamp_load", "opamp_cc", "opamp"):
        paths[name] = cells.write_cell(opamp_design, name, folder / f"{name}.gds")
    return paths


@pytest.fixture(scope="session")
def comparator_sized(tmp_path_factory):
    """The comparator sized once per session, with its netlist.

    CI sizes the comparator with make comparator before the tests and names
    that build folder in KIMTA_COMPARATOR_BUILD, because a second sizing
    costs 11 minutes on 2 cores. The tests then read its sizing.json and
    netlist, and a missing file fails them.
    """
    from kimta import comparator

    built = os.environ.get("KIMTA_COMPARATOR_BUILD")
    if built:
        out = Path(built)
        sizing_path, netlist_path = out / "comparator" / "sizing.json", out / "cells" / "comparator.spice"
        for path in (sizing_path, netlist_path):
            if not path.is_file():
                pytest.fail(f"KIMTA_COMPARATOR_BUILD names {out}, which holds no {path.relative_to(out)}")
        print(f"comparator sized by make comparator in {out}", flush=True)
        return json.loads(sizing_path.read_text()), out
    out = tmp_path_factory.mktemp("comparator")
    sizing = comparator.run(ROOT / "designs" / "comparator.toml", ROOT / "signoff" / "comparator.limits.toml", out)
    return sizing, out


@pytest.fixture(scope="session")
def preamp_sized(tmp_path_factory):
    """The preamplifier sized once per session, with its netlists and bench check.

    CI sizes it with make preamp before the tests and names that build folder
    in KIMTA_PREAMP_BUILD, so that its bench runs are not made twice.
    """
    from kimta import preamp

    built = os.environ.get("KIMTA_PREAMP_BUILD")
    if built:
        out = Path(built)
        paths = [out / "preamp" / "sizing.json", out / "cells" / "preamp.spice", out / "cells" / "preamp_opamp.spice"]
        for path in paths:
            if not path.is_file():
                pytest.fail(f"KIMTA_PREAMP_BUILD names {out}, which holds no {path.relative_to(out)}")
        print(f"preamplifier sized by make preamp in {out}", flush=True)
        return json.loads(paths[0].read_text()), out
    out = tmp_path_factory.mktemp("preamp")
    sizing = preamp.run(ROOT / "designs" / "preamp.toml", ROOT / "signoff" / "preamp.limits.toml", out)
    return sizing, out
