# Every row measured

import json
import math
import tomllib
from pathlib import Path


class MeasuredError(RuntimeError):
    pass


def rows(limits_path):
    path = Path(limits_path)
    if not path.is_file():
        raise MeasuredError(f"limits file not found: {path}")
    try:
        data = tomllib.loads(path.read_text())
    except tomllib.TOMLDecodeError as error:
        raise MeasuredError(f"{path}: not valid TOML ({error})") from None
    names = [row.get("name") for row in data.get("spec", [])]
    if not names or not all(isinstance(name, str) for name in names):
        raise MeasuredError(f"{path}: no named [[spec]] rows")
    return names


def figures(report_path):
    path = Path(report_path)
    if not path.is_file():
        raise MeasuredError(f"report not found: {path}; run signoff first")
    try:
        report = json.loads(path.read_text())
    except json.JSONDecodeError as error:
        raise MeasuredError(f"{path}: not valid JSON ({error})") from None
    found = report.get("figures") if isinstance(report, dict) else None
    if not isinstance(found, dict):
        raise MeasuredError(f"{path}: no figures section")
    return found


def check(report_path, limits_path):
    """Each row of the limits file has a number in signoff's report, on whatever netlist it ran.

    Returns (row, figure, value) for every row, and raises on the first row
    that signoff printed no number for.
    """
    found = figures(report_path)
    result = []
    for name in rows(limits_path):
        # signoff names a figure of the extracted netlist spec.ROW, one of the schematic spec.ROW.schematic
        keys = sorted(key for key in found if key == f"spec.{name}" or key.startswith(f"spec.{name}."))
        if not keys:
            raise MeasuredError(f"{report_path}: row {name} has no figure; its bench gave no value")
        for key in keys:
            value = found[key]
            if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
                raise MeasuredError(f"{report_path}: {key} is {value!r}, not a number")
            result.append((name, key, float(value)))
    return result
