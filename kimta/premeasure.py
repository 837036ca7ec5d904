# Preamplifier bench measurements

# signoff runs each command as a preamplifier bench's post with the system
# python3, so the module uses the standard library alone.

import argparse
import bisect
import math
import re
import sys
from pathlib import Path


class MeasureError(ValueError):
    pass


# Python's float() also takes "nan", "inf" and "1_000", which no deck writes
NUMBER = re.compile(r"[-+]?(\d+\.?\d*|\.\d+)([eE][-+]?\d+)?")
NAME = re.compile(r"[0-9a-z]+")

HARMONICS = 10
CUTOFF_DB = 3.0
# Relative tolerance of the time step and of the samples in a period
STEP_TOLERANCE = 1e-6
# Least fundamental that a THD is quoted against, in V
LEAST_FUNDAMENTAL = 1e-6


def read_columns(path, scale, names, least=2):
    """({name: values} of the scale and the named columns of a wrdata file, line number of each row).

    The file is written with wr_singlescale and wr_vecnames, so its first line
    names the columns and the scale is the first of them.
    """
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no such data file; the bench's wrdata writes it")
    text = path.read_text().splitlines()

    # check the header
    header = text[0].split() if text else []
    if not header or header[0] != scale:
        raise MeasureError(f"{path}:1: header {text[0].strip() if text else ''!r} does not begin with the scale "
                           f"{scale}")
    for name in names:
        if header.count(name) != 1:
            found = "names no column" if name not in header else f"names {header.count(name)} columns"
            raise MeasureError(f"{path}:1: header {text[0].strip()!r} {found} {name}")

    # read the rows
    rows, lines = [], []
    for number, line in enumerate(text[1:], start=2):
        if not line.strip():
            continue
        fields = line.split()
        if len(fields) != len(header):
            raise MeasureError(f"{path}:{number}: {len(fields)} fields against the header's {len(header)}")
        values = []
        for field in fields:
            value = float(field) if NUMBER.fullmatch(field) else math.nan
            if not math.isfinite(value):
                raise MeasureError(f"{path}:{number}: {field!r} is not a finite number")
            values.append(value)
        if rows and values[0] <= rows[-1][0]:
            raise MeasureError(f"{path}:{number}: {scale} {values[0]:g} does not rise from {rows[-1][0]:g} "
                               f"on line {lines[-1]}")
        rows.append(values)
        lines.append(number)
    if len(rows) < least:
        raise MeasureError(f"{path}: {len(rows)} row{'s' * (len(rows) != 1)}, fewer than the {least} "
                           f"the measurement needs")

    columns = {scale: [row[0] for row in rows]}
    for name in names:
        index = header.index(name)
        columns[name] = [row[index] for row in rows]
    return columns, lines


def _segment(scale, at):
    """Index j of the segment from scale[j] to scale[j + 1] that holds at."""
    return min(bisect.bisect_right(scale, at) - 1, len(scale) - 2)


def _line(x0, y0, x1, y1, x):
    return y0 + (y1 - y0) * (x - x0) / (x1 - x0)


def _inside(scale, lines, at, unit, name, span="sweep"):
    if not scale[0] <= at <= scale[-1]:
        raise MeasureError(f"{name}: {at:g} {unit} lies outside the {span}, {scale[0]:g} {unit} (line {lines[0]}) "
                           f"to {scale[-1]:g} {unit} (line {lines[-1]})")


def _positive(values, lines, what, name):
    for value, line in zip(values, lines):
        if value <= 0:
            raise MeasureError(f"{name}:{line}: {what} {value:g} is not positive")


def cutoffs(frequencies, gains, lines, at, name):
    """(gain in dB at the frequency at, lower and upper frequencies where the gain is 3 dB under it).

    gains are in dB. Each side walks out from at to the first point below the
    threshold and interpolates in log frequency and dB.
    """
    _inside(frequencies, lines, at, "Hz", name)
    logs = [math.log10(frequency) for frequency in frequencies]
    j = _segment(frequencies, at)
    gain = _line(logs[j], gains[j], logs[j + 1], gains[j + 1], math.log10(at))
    threshold = gain - CUTOFF_DB

    # walk out on each side
    low = next((index for index in range(j, -1, -1) if gains[index] < threshold), None)
    high = next((index for index in range(j + 1, len(gains)) if gains[index] < threshold), None)
    for side, found, end in (("lower", low, 0), ("upper", high, -1)):
        if found is None:
            raise MeasureError(f"{name}: the gain never falls {CUTOFF_DB:g} dB under its {gain:.4f} dB at {at:g} Hz "
                               f"on the {side} side, out to {frequencies[end]:g} Hz (line {lines[end]})")

    # interpolate each crossing
    crossings = []
    for below, above in ((low, low + 1), (high, high - 1)):
        crossings.append(10 ** _line(gains[below], logs[below], gains[above], logs[above], threshold))
    return gain, crossings[0], crossings[1]


def measure_ac(settings, at):
    figures, lows, highs = {}, [], []
    for setting, path in settings:
        columns, lines = read_columns(path, "frequency", ["mag"])
        frequencies, magnitudes = columns["frequency"], columns["mag"]
        _positive(frequencies, lines, "frequency", path)
        _positive(magnitudes, lines, "magnitude", path)
        gains = [20 * math.log10(magnitude) for magnitude in magnitudes]
        gain, low, high = cutoffs(frequencies, gains, lines, at, str(path))
        print(f"ac: {setting} from {path}, {len(lines)} points from {frequencies[0]:g} to {frequencies[-1]:g} Hz: "
              f"{gain:.4f} dB at {at:g} Hz, {CUTOFF_DB:g} dB under it at {low:.6g} Hz and {high / 1e3:.6g} kHz",
              flush=True)
        figures[f"gain_{setting}_db"] = gain
        figures[f"f_low_{setting}_hz"] = low
        figures[f"f_high_{setting}_khz"] = high / 1e3
        lows.append(low)
        highs.append(high)

    figures["f_low_max_hz"] = max(lows)
    figures["f_low_min_hz"] = min(lows)
    figures["f_high_khz"] = min(highs) / 1e3
    return figures


def density_at(frequencies, densities, at):
    """Density at the frequency at, interpolated in log frequency and log density."""
    j = _segment(frequencies, at)
    logs = [math.log(value) for value in (frequencies[j], frequencies[j + 1], densities[j], densities[j + 1])]
    return math.exp(_line(logs[0], logs[2], logs[1], logs[3], math.log(at)))


def band_power(frequencies, densities, low, high):
    """Integral of the density squared from low to high, by trapezoids with the band's ends interpolated."""
    points = [(low, density_at(frequencies, densities, low))]
    points += [(frequency, density) for frequency, density in zip(frequencies, densities) if low < frequency < high]
    points.append((high, density_at(frequencies, densities, high)))
    return sum((f1 - f0) * (d0 * d0 + d1 * d1) / 2 for (f0, d0), (f1, d1) in zip(points, points[1:]))


def measure_noise(path, name, at, band):
    columns, lines = read_columns(path, "frequency", ["onoise_spectrum", "inoise_spectrum"])
    frequencies = columns["frequency"]
    _positive(frequencies, lines, "frequency", path)
    _positive(columns["onoise_spectrum"], lines, "output density", path)
    _positive(columns["inoise_spectrum"], lines, "input density", path)

    # read the densities and the gain at the spot frequency
    _inside(frequencies, lines, at, "Hz", path)
    output = density_at(frequencies, columns["onoise_spectrum"], at)
    referred = density_at(frequencies, columns["inoise_spectrum"], at)
    gain = output / referred
    print(f"noise: {name} from {path}, {len(lines)} points from {frequencies[0]:g} to {frequencies[-1]:g} Hz: "
          f"{output * 1e9:.4g} nV/rtHz out and {referred * 1e9:.4g} nV/rtHz in at {at:g} Hz, gain {gain:.4g}",
          flush=True)
    figures = {f"vn_1k_{name}_nv": referred * 1e9}

    # refer the band noise to the input by the spot gain
    if band:
        low, high = band
        for end in band:
            _inside(frequencies, lines, end, "Hz", f"{path}: the band's end")
        total = math.sqrt(band_power(frequencies, columns["onoise_spectrum"], low, high))
        print(f"noise: {total * 1e6:.4g} uVrms out from {low:g} to {high:g} Hz", flush=True)
        figures["vn_band_uv"] = total / gain * 1e6
    return figures


def uniform_step(times, lines, name):
    """Mean time step of the record, each step of which must match the first to 1 ppm."""
    first = times[1] - times[0]
    for index in range(2, len(times)):
        change = times[index] - times[index - 1]
        if abs(change - first) > STEP_TOLERANCE * first:
            raise MeasureError(f"{name}:{lines[index]}: step {change:.9g} s from line {lines[index - 1]} is "
                               f"{(change / first - 1) * 1e6:.3g} ppm off the first step {first:.9g} s, beyond "
                               f"{STEP_TOLERANCE * 1e6:g} ppm; the deck must linearize the record")
    return (times[-1] - times[0]) / (len(times) - 1)


def settled_period(means, bound, periods, name):
    """First period k whose mean is within bound V of period k - 1's, with the periods after it checked."""
    if len(means) < 2:
        raise MeasureError(f"{name}: {len(means)} whole period, no change of the mean to settle on")
    changes = [abs(means[index] - means[index - 1]) for index in range(1, len(means))]
    settled = next((index + 1 for index, change in enumerate(changes) if change <= bound), None)
    if settled is None:
        raise MeasureError(f"{name}: the mean never settled within {bound * 1e3:g} mV a period, the last change "
                           f"{changes[-1] * 1e3:.4g} mV over period {len(means) - 1}")
    print(f"thd: mean settled in period {settled}, {changes[settled - 1] * 1e3:.4g} mV from period {settled - 1}",
          flush=True)

    # check the periods after it
    following = len(means) - 1 - settled
    if following < periods:
        raise MeasureError(f"{name}: {following} whole period{'s' * (following != 1)} after the settling period "
                           f"{settled}, fewer than the {periods} to measure")
    for index in range(settled + 2, settled + periods + 1):
        if changes[index - 1] > bound:
            raise MeasureError(f"{name}: the mean moved {changes[index - 1] * 1e3:.4g} mV from period {index - 1} "
                               f"to {index}, inside the measurement, beyond {bound * 1e3:g} mV")
    return settled


def harmonics(window, samples, count=HARMONICS):
    """Amplitudes of harmonics 1 to count of a window of whole periods of samples each."""
    cosines = [math.cos(2 * math.pi * index / samples) for index in range(samples)]
    sines = [math.sin(2 * math.pi * index / samples) for index in range(samples)]
    amplitudes = []
    for harmonic in range(1, count + 1):
        real = imaginary = 0.0
        for index, value in enumerate(window):
            phase = harmonic * index % samples
            real += value * cosines[phase]
            imaginary += value * sines[phase]
        amplitudes.append(2 * math.hypot(real, imaginary) / len(window))
    return amplitudes


def measure_thd(path, frequency, name, bound_mv, periods):
    columns, lines = read_columns(path, "time", ["out"])
    times, out = columns["time"], columns["out"]

    # check the time grid against the period
    step = uniform_step(times, lines, path)
    if times[0] != 0:
        raise MeasureError(f"{path}:{lines[0]}: the record starts at {times[0]:g} s, not at 0")
    samples = round(1 / (frequency * step))
    if abs(frequency * step * samples - 1) > STEP_TOLERANCE:
        raise MeasureError(f"{path}: a period of {frequency:g} Hz is {1 / (frequency * step):.9g} steps of "
                           f"{step:.9g} s, not a whole number to {STEP_TOLERANCE * 1e6:g} ppm")
    if samples <= 2 * HARMONICS:
        raise MeasureError(f"{path}: {samples} samples a period, too few to resolve harmonic {HARMONICS} "
                           f"of {frequency:g} Hz")
    whole = len(times) // samples
    if whole == 0:
        raise MeasureError(f"{path}: {len(times)} samples, shorter than one period of {samples} samples "
                           f"at {frequency:g} Hz")
    print(f"thd: {name} from {path}, {len(times)} samples, {samples} a period at {frequency:g} Hz, "
          f"{whole} whole periods", flush=True)

    # settle on the period means
    means = [math.fsum(out[index * samples:(index + 1) * samples]) / samples for index in range(whole)]
    settled = settled_period(means, bound_mv * 1e-3, periods, path)

    # take the harmonics of the measured periods
    start = (settled + 1) * samples
    window = out[start:start + periods * samples]
    amplitudes = harmonics(window, samples)
    if amplitudes[0] <= LEAST_FUNDAMENTAL:
        raise MeasureError(f"{path}: fundamental {amplitudes[0] * 1e6:.3g} uV at {frequency:g} Hz, no signal to "
                           f"quote a distortion against")
    thd = math.sqrt(sum(amplitude ** 2 for amplitude in amplitudes[1:])) / amplitudes[0] * 100
    print(f"thd: periods {settled + 1} to {settled + periods} from {times[start] * 1e3:.6g} ms, fundamental "
          f"{amplitudes[0] * 1e3:.4g} mV, harmonics 2 to {HARMONICS} "
          + " ".join(f"{amplitude * 1e6:.3g}" for amplitude in amplitudes[1:]) + " uV", flush=True)
    return {f"thd_{name}_pct": thd, f"out_mean_{name}_v": math.fsum(window) / len(window),
            f"settled_{name}_ms": times[start] * 1e3}


def recovery_time(times, out, lines, burst_end, bound, name):
    """Time from burst_end until out last leaves the bound around its level at the first sample, 0 if never."""
    if times[0] != 0:
        raise MeasureError(f"{name}:{lines[0]}: the record starts at {times[0]:g} s, not at the operating point "
                           f"at 0")
    _inside(times, lines, burst_end, "s", f"{name}: the burst's end", "record")
    rest = out[0]
    last = next((index for index in range(len(out) - 1, -1, -1) if abs(out[index] - rest) > bound), None)
    if last == len(out) - 1:
        raise MeasureError(f"{name}:{lines[last]}: out never came back within {bound * 1e3:g} mV of rest "
                           f"{rest:.6g} V, {(out[last] - rest) * 1e3:.4g} mV off at the end, {times[last]:g} s")
    if last is None:
        return 0.0, None

    # interpolate the return across the bound
    edge = rest + math.copysign(bound, out[last] - rest)
    crossing = _line(out[last], times[last], out[last + 1], times[last + 1], edge)
    return max(0.0, crossing - burst_end), lines[last]


def measure_recovery(path, burst_end_ms, within_mv):
    columns, lines = read_columns(path, "time", ["out"])
    times, out = columns["time"], columns["out"]
    recovery, line = recovery_time(times, out, lines, burst_end_ms * 1e-3, within_mv * 1e-3, path)
    where = "never" if line is None else f"last on line {line}"
    print(f"recovery: {path}, {len(times)} samples to {times[-1] * 1e3:.6g} ms, rest {out[0]:.6g} V, "
          f"beyond {within_mv:g} mV of it {where}", flush=True)
    return {"recovery_ms": recovery * 1e3}


class _Parser(argparse.ArgumentParser):
    def error(self, message):
        raise MeasureError(message)


def _number(text):
    value = float(text) if NUMBER.fullmatch(text) else math.nan
    if not (math.isfinite(value) and value > 0):
        raise argparse.ArgumentTypeError(f"{text!r} is not a positive number")
    return value


def _count(text):
    if not re.fullmatch(r"\d+", text) or int(text) < 1:
        raise argparse.ArgumentTypeError(f"{text!r} is not a whole number of periods")
    return int(text)


def _name(text):
    if not NAME.fullmatch(text):
        raise argparse.ArgumentTypeError(f"{text!r} is not a name of digits and lower-case letters")
    return text


def _setting(text):
    name, equals, path = text.partition("=")
    if not equals or not path:
        raise argparse.ArgumentTypeError(f"{text!r} is not NAME=FILE")
    return _name(name), path


def _arguments(argv):
    parser = _Parser(prog="python3 -m kimta.premeasure", description="Print the figures of the preamplifier's "
                     "benches from the data files their decks write.")
    commands = parser.add_subparsers(dest="command", required=True)

    ac = commands.add_parser("ac", help="gain and 3 dB cut-offs of each gain setting")
    ac.add_argument("--setting", type=_setting, action="append", required=True,
                    help="NAME=FILE, a sweep of frequency and mag in V/V")
    ac.add_argument("--at", type=_number, default=1000.0, help="frequency of the gain, Hz")

    noise = commands.add_parser("noise", help="input-referred noise density and band noise")
    noise.add_argument("--file", required=True, help="sweep of frequency, onoise_spectrum and inoise_spectrum")
    noise.add_argument("--name", type=_name, required=True, help="gain setting in the figure's name")
    noise.add_argument("--at", type=_number, default=1000.0, help="frequency of the spot density and gain, Hz")
    noise.add_argument("--band", type=_number, nargs=2, metavar=("LOW", "HIGH"), help="band to integrate, Hz")

    thd = commands.add_parser("thd", help="distortion of a settled sine")
    thd.add_argument("--file", required=True, help="record of time and out on a uniform step")
    thd.add_argument("--frequency", type=_number, required=True, help="fundamental, Hz")
    thd.add_argument("--name", type=_name, required=True, help="tone in the figures' names")
    thd.add_argument("--bound-mv", type=_number, required=True, help="largest change of the mean a period, mV")
    thd.add_argument("--periods", type=_count, required=True, help="whole periods to measure")

    recovery = commands.add_parser("recovery", help="return of out to rest after a burst")
    recovery.add_argument("--file", required=True, help="record of time and out")
    recovery.add_argument("--burst-end-ms", type=_number, required=True, help="end of the burst, ms")
    recovery.add_argument("--within-mv", type=_number, required=True, help="bound around rest, mV")

    arguments = parser.parse_args(argv)
    if arguments.command == "ac":
        names = [name for name, _ in arguments.setting]
        repeated = sorted({name for name in names if names.count(name) > 1})
        if repeated:
            raise MeasureError(f"setting {', '.join(repeated)} given more than once")
    if arguments.command == "noise" and arguments.band and arguments.band[0] >= arguments.band[1]:
        raise MeasureError(f"band {arguments.band[0]:g} to {arguments.band[1]:g} Hz does not rise")
    return arguments


def main(argv=None):
    prefix = "premeasure"
    try:
        arguments = _arguments(argv)
        prefix = arguments.command
        if arguments.command == "ac":
            figures = measure_ac(arguments.setting, arguments.at)
        elif arguments.command == "noise":
            figures = measure_noise(arguments.file, arguments.name, arguments.at, arguments.band)
        elif arguments.command == "thd":
            figures = measure_thd(arguments.file, arguments.frequency, arguments.name, arguments.bound_mv,
                                  arguments.periods)
        else:
            figures = measure_recovery(arguments.file, arguments.burst_end_ms, arguments.within_mv)
    except (MeasureError, OSError, UnicodeDecodeError) as failure:
        print(f"{prefix}: {failure}", file=sys.stderr, flush=True)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}", flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main())
