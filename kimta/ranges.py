# Input range and output swing

# signoff runs this as the ranges bench's post with the system python3, so it
# uses the standard library alone.

import argparse
import math
import sys
import tomllib
from pathlib import Path


class RangeError(ValueError):
    pass


def read_sweep(path):
    """Points (level in V, gain in dB, line number) of a sweep file, levels rising."""
    path = Path(path)
    if not path.is_file():
        raise RangeError(f"{path}: no such sweep file; the ranges bench writes it")
    points = []
    for number, line in enumerate(path.read_text().splitlines(), start=1):
        if not line.strip():
            continue
        fields = line.split()
        try:
            level, gain = (float(field) for field in fields) if len(fields) == 2 else (None, None)
        except ValueError:
            level = gain = None
        if level is None or not (math.isfinite(level) and math.isfinite(gain)):
            raise RangeError(f"{path}:{number}: {line.strip()!r} is not a level and a gain, two finite numbers")
        if points and level <= points[-1][0]:
            raise RangeError(f"{path}:{number}: level {level:g} V does not rise from {points[-1][0]:g} V "
                             f"on line {points[-1][2]}")
        points.append((level, gain, number))
    if len(points) < 2:
        raise RangeError(f"{path}: {len(points)} point{'s' * (len(points) != 1)}, fewer than the two a range needs")
    return points


def _crossing(low, high, threshold):
    """Level where the line from point low to point high meets the threshold."""
    (x0, g0, _), (x1, g1, _) = low, high
    return x0 + (threshold - g0) * (x1 - x0) / (g1 - g0)


def edges(points, nominal, threshold, name="sweep"):
    """(low, high) edges of the range around nominal where the gain is at or above the threshold.

    points are (level, gain, line) with levels rising, as read_sweep gives them.
    An edge that reaches the sweep's end is that end's level.
    """
    if len(points) < 2:
        raise RangeError(f"{name}: {len(points)} points, fewer than the two a range needs")
    first, last = points[0], points[-1]
    if not first[0] <= nominal <= last[0]:
        raise RangeError(f"{name}: the nominal point {nominal:g} V lies outside the sweep, {first[0]:g} V "
                         f"(line {first[2]}) to {last[0]:g} V (line {last[2]})")

    # the segment [j, j + 1] holds the nominal point, and its gain there is
    # the line between them
    j = next(index for index in range(len(points) - 1) if points[index + 1][0] >= nominal)
    (x0, g0, line0), (x1, g1, line1) = points[j], points[j + 1]
    gain = g0 + (g1 - g0) * (nominal - x0) / (x1 - x0)
    if gain < threshold:
        raise RangeError(f"{name}:{line0}-{line1}: the gain at the nominal point {nominal:g} V is {gain:.4g} dB, "
                         f"below the threshold {threshold:g} dB")

    # walk out from the nominal segment to the first point below the threshold
    low = next((index for index in range(j, -1, -1) if points[index][1] < threshold), None)
    high = next((index for index in range(j + 1, len(points)) if points[index][1] < threshold), None)
    low_edge = first[0] if low is None else _crossing(points[low], points[low + 1], threshold)
    high_edge = last[0] if high is None else _crossing(points[high], points[high - 1], threshold)
    return low_edge, high_edge


def threshold_of(limits, row):
    """The min of a [[spec]] row of a limits file."""
    limits = Path(limits)
    if not limits.is_file():
        raise RangeError(f"{limits}: no such limits file")
    try:
        specs = tomllib.loads(limits.read_text()).get("spec", [])
    except tomllib.TOMLDecodeError as error:
        raise RangeError(f"{limits}: {error}") from None
    found = [spec for spec in specs if spec.get("name") == row]
    if len(found) != 1 or not isinstance(found[0].get("min"), (int, float)) or isinstance(found[0]["min"], bool):
        raise RangeError(f"{limits}: no single [[spec]] row {row} with a min")
    return float(found[0]["min"])


# Figures printed for each sweep, low edge then high edge
FIGURES = {"input": ("icmr_low_v", "icmr_high_v"), "output": ("swing_low_v", "swing_high_v")}


def measure(sweeps, threshold):
    """{figure: edge in V} of each (kind, path, nominal) in sweeps, printing the progress."""
    figures = {}
    for kind, path, nominal in sweeps:
        points = read_sweep(path)
        low, high = edges(points, nominal, threshold, str(path))
        print(f"ranges: {kind} sweep {path}, {len(points)} points from {points[0][0]:g} to {points[-1][0]:g} V, "
              f"nominal {nominal:g} V: gain at or above {threshold:g} dB from {low:.4f} to {high:.4f} V", flush=True)
        for edge, end in ((low, points[0][0]), (high, points[-1][0])):
            if edge == end:
                print(f"ranges: {kind} edge at the sweep's end, the rail {end:g} V", flush=True)
        figures.update(zip(FIGURES[kind], (low, high)))
    return figures


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m kimta.ranges", description="Print the input common-mode "
                                     "range and the output swing from the ranges bench's sweeps.")
    parser.add_argument("--limits", required=True, help="limits file that holds the threshold")
    parser.add_argument("--row", default="dc_gain", help="[[spec]] row whose min is the threshold in dB")
    parser.add_argument("--input", required=True, help="input common-mode sweep (level V, gain dB)")
    parser.add_argument("--input-nominal", type=float, required=True, help="nominal input common mode, V")
    parser.add_argument("--output", required=True, help="output sweep (level V, gain dB)")
    parser.add_argument("--output-nominal", type=float, required=True, help="nominal output level, V")
    arguments = parser.parse_args(argv)
    try:
        threshold = threshold_of(arguments.limits, arguments.row)
        print(f"ranges: threshold {threshold:g} dB, the min of row {arguments.row} in {arguments.limits}", flush=True)
        figures = measure([("input", arguments.input, arguments.input_nominal),
                           ("output", arguments.output, arguments.output_nominal)], threshold)
    except (RangeError, OSError, UnicodeDecodeError) as failure:
        print(f"ranges: {failure}", file=sys.stderr, flush=True)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.4f}", flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main())
