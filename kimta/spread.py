# Spread of a row over corners

import math

from kimta.views.datasheet import DatasheetError, read_values


class SpreadError(ValueError):
    pass


def spread(values_path, row):
    """Largest over least value of one row across the corners of a signoff run.

    Returns (ratio, largest, least), each of the two as (corner, value).
    """
    try:
        values = read_values(values_path)
    except DatasheetError as error:
        raise SpreadError(str(error)) from None
    if row not in values:
        raise SpreadError(f"{values_path}: no values of row {row}")

    # one value per corner; a sample of a mismatch run is no corner
    found = {}
    for where, value, _, _ in values[row]:
        if " " in where:
            continue
        if where in found:
            raise SpreadError(f"{values_path}: row {row} has two values at {where}")
        if not value > 0:
            raise SpreadError(f"{values_path}: row {row} is {value:g} at {where}; a spread needs positive values")
        found[where] = value
    if len(found) < 2:
        raise SpreadError(f"{values_path}: row {row} has {len(found)} corner, and a spread needs two or more")
    largest = max(found.items(), key=lambda item: item[1])
    least = min(found.items(), key=lambda item: item[1])
    return largest[1] / least[1], largest, least


def check(values_path, row, most):
    """Raise unless the row's spread over corners is at most the given ratio."""
    if not (isinstance(most, (int, float)) and math.isfinite(most) and most >= 1):
        raise SpreadError(f"a spread limit of {most!r} is no ratio of 1 or more")
    ratio, largest, least = spread(values_path, row)
    text = (f"row {row}: {largest[1]:g} at {largest[0]} over {least[1]:g} at {least[0]} is a spread of "
            f"{ratio:.3f} to 1")
    if not ratio <= most:
        raise SpreadError(f"{text}, over {most:g} to 1")
    return ratio, text
