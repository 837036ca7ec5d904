# Shared sizer helpers

import contextlib
import copy
import json
import re
import tomllib
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from kimta import design as design_file, gmid, spice

LIMIT_CORNERS = ("tt", "ss_hot", "ff_cold")


class SizingError(RuntimeError):
    def __init__(self, step, message):
        super().__init__(f"step {step}: {message}")
        self.step = step


@contextlib.contextmanager
def step(number):
    """Name the step in any table error raised inside it."""
    try:
        yield
    except gmid.TableError as error:
        raise SizingError(number, str(error)) from None


def log(step, text):
    print(f"step {step}: {text}", flush=True)


def si(value, unit):
    prefixes = [(1e-15, "f"), (1e-12, "p"), (1e-9, "n"), (1e-6, "u"), (1e-3, "m"), (1.0, ""), (1e3, "k"), (1e6, "M")]
    magnitude = abs(value)
    scale, prefix = prefixes[0]
    for candidate, name in prefixes:
        if magnitude >= candidate * 0.9999:
            scale, prefix = candidate, name
    return f"{value / scale:.4g} {prefix}{unit}"


# Specification rows

def read_limits_file(path):
    """The whole of a limits file, failing on a missing or garbled one."""
    path = Path(path)
    if not path.is_file():
        raise SizingError(0, f"limits file not found: {path}")
    try:
        return tomllib.loads(path.read_text())
    except tomllib.TOMLDecodeError as error:
        raise SizingError(0, f"{path}: not valid TOML ({error})") from None


def read_limits(path, wanted, units, corners=LIMIT_CORNERS):
    """Bounds of the wanted rows in SI units, and the corners, from a limits file.

    wanted maps a row name to the bound it must carry ("min" or "max"), and
    units maps each unit the sizer knows to its SI factor.
    """
    path = Path(path)
    data = read_limits_file(path)
    rows = {row.get("name"): row for row in data.get("spec", [])}
    limits = {}
    for name, bound in wanted.items():
        if name not in rows or bound not in rows[name]:
            raise SizingError(0, f"{path}: row {name} with a {bound} bound is missing")
        unit = rows[name].get("unit", "")
        if unit not in units:
            raise SizingError(0, f"{path}: row {name} has unit '{unit}', which the sizer does not know")
        limits[name] = float(rows[name][bound]) * units[unit]
    found = {corner.get("name"): corner for corner in data.get("corner", [])}
    for name in corners:
        if name not in found:
            raise SizingError(0, f"{path}: corner {name} is missing")
    limits["vdd"] = float(found[corners[0]]["vdd"])
    return limits


# Design inputs

def read_inputs(path, table, keys):
    """The design, the whole file's data and the named keys of one table of a design file."""
    path = Path(path)
    loaded = design_file.load(path, require_sizes=False)
    data = tomllib.loads(path.read_text())
    if table not in data:
        raise SizingError(0, f"{path}: no [{table}] table")
    inputs = {}
    for key in keys:
        if key not in data[table]:
            raise SizingError(0, f"{path}: [{table}] has no '{key}'")
        inputs[key] = data[table][key]
    return loaded, data, inputs


# ngspice runs

def chosen_by(sizing, message, otherwise="corner check"):
    """Step that chose the device named in an ngspice message, or otherwise."""
    match = re.search(r"device instance m\.xdut\.x([a-z0-9]+)_\d+\.", message.lower())
    if match:
        name = match.group(1).upper()
        if name in sizing["devices"]:
            return sizing["devices"][name]["step"] or "0"
    return otherwise


def run_decks(sizing, jobs, what, timeout=300, otherwise="corner check"):
    """Run decks in parallel, one thread each, and return their printed values by key.

    jobs maps a key (a corner, or a corner and a case) to a (deck, folder)
    pair. A failed run stops the sizer at the step that chose the device
    ngspice names, or at the step otherwise names.
    """
    def one(item):
        key, (deck, folder) = item
        try:
            return key, spice.run(deck, folder, timeout=timeout)
        except spice.SpiceError as error:
            raise SizingError(chosen_by(sizing, error.log or str(error), otherwise),
                              f"{what} at {key} failed: {error}") from None

    if not jobs:
        return {}
    with ThreadPoolExecutor(max_workers=min(len(jobs), spice.cores())) as pool:
        return dict(pool.map(one, jobs.items()))


def write_sizing(sizing, path):
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    record = copy.deepcopy(sizing)
    path.write_text(json.dumps(record, indent=1, sort_keys=True) + "\n")
    return path
