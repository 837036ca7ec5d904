# Shared fixtures

from pathlib import Path

import pytest

from kimta import design
from kimta.layout import opamp

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).resolve().parent / "cases"


@pytest.fixture(scope="session")
def opamp_design():
    return design.load(ROOT / "designs" / "opamp.toml")


@pytest.fixture(scope="session")
def built(opamp_design, tmp_path_factory):
    """GDS of every op-amp cell, drawn once per session."""
    folder = tmp_path_factory.mktemp("gds")
    paths = {}
    for name in opamp_design.cells:
        paths[name] = opamp.write_cell(opamp_design, name, folder / f"{name}.gds")
    return paths
