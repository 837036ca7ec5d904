# Shared fixtures

from pathlib import Path

import pytest

from kimta.layout import opamp

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).resolve().parent / "cases"


def listed_miss(reason):
    """Mark a case that still fails: pytest lists it under xfail, and it fails CI once it passes."""
    return pytest.mark.xfail(strict=True, reason=f"listed miss: {reason}")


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
        paths[name] = opamp.write_cell(opamp_design, name, folder / f"{name}.gds")
    return paths
