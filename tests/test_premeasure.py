# Preamplifier bench measurements

import math
import re
import subprocess

import pytest

from kimta import premeasure

from conftest import ROOT


def _write(tmp_path, name, header, rows):
    path = tmp_path / name
    path.write_text(header + "\n" + "".join(" ".join(f"{value: .15e}" for value in row) + "\n" for row in rows))
    return path


def _run(capsys, arguments):
    """(status, {figure: value}, stderr) of main on the arguments."""
    status = premeasure.main([str(argument) for argument in arguments])
    captured = capsys.readouterr()
    print(captured.out + captured.err)
    figures = {name: float(value) for name, value in re.findall(r"^(\w+) = (\S+)$", captured.out, re.MULTILINE)}
    return status, figures, captured.err


def _fails(capsys, arguments, message):
    status, figures, err = _run(capsys, arguments)
    assert status == 1 and figures == {}
    assert re.search(message, err), err


# AC sweeps

def _sweep(start, stop, per_decade=20):
    first, last = round(per_decade * math.log10(start)), round(per_decade * math.log10(stop))
    return [10 ** (index / per_decade) for index in range(first, last + 1)]


def _response(frequency, gain=30.0, low=None, high=None):
    """|H| of gain times a first-order high-pass at low and a first-order low-pass at high."""
    magnitude = gain
    if low:
        magnitude *= (frequency / low) / math.sqrt(1 + (frequency / low) ** 2)
    if high:
        magnitude /= math.sqrt(1 + (frequency / high) ** 2)
    return magnitude


def _ac(tmp_path, name="ac.txt", low=20.0, high=1e4, start=1e-3, stop=1e7, gain=30.0):
    frequencies = _sweep(start, stop)
    rows = [(frequency, _response(frequency, gain, low, high)) for frequency in frequencies]
    return _write(tmp_path, name, "frequency mag", rows)


def test_band_pass_reads_its_gain_and_corners(tmp_path, capsys):
    status, figures, _ = _run(capsys, ["ac", "--setting", f"30p={_ac(tmp_path)}"])
    assert status == 0
    assert figures["gain_30p_db"] == pytest.approx(20 * math.log10(_response(1000.0, 30.0, 20.0, 1e4)), abs=0.01)
    assert figures["f_low_30p_hz"] == pytest.approx(20.0, rel=0.02)
    assert figures["f_high_30p_khz"] == pytest.approx(10.0, rel=0.02)
    assert figures["f_low_max_hz"] == figures["f_low_min_hz"] == figures["f_low_30p_hz"]
    assert figures["f_high_khz"] == figures["f_high_30p_khz"]


@pytest.mark.parametrize("low, high, start, stop, figure, expected", [
    (20.0, 1e8, 1e-3, 1e10, "f_low_3p_hz", 20.0),
    (1e-3, 1e4, 1e-6, 1e7, "f_high_3p_khz", 10.0),
])
def test_each_corner_alone_behind_a_far_one(tmp_path, capsys, low, high, start, stop, figure, expected):
    path = _ac(tmp_path, low=low, high=high, start=start, stop=stop, gain=3.0)
    status, figures, _ = _run(capsys, ["ac", "--setting", f"3p={path}"])
    assert status == 0
    assert figures[figure] == pytest.approx(expected, rel=0.02)


@pytest.mark.parametrize("low, high, side", [(20.0, None, "upper"), (None, 1e4, "lower")])
def test_sweep_without_a_drop_on_one_side_fails(tmp_path, capsys, low, high, side):
    path = _ac(tmp_path, low=low, high=high)
    _fails(capsys, ["ac", "--setting", f"10p={path}"],
           rf"ac: {re.escape(str(path))}: the gain never falls 3 dB under its [0-9.]+ dB at 1000 Hz on the {side} side")


@pytest.mark.parametrize("low_drop, high_drop, side", [
    (3.01, 3.01, None), (2.99, 3.01, "lower"), (3.01, 2.99, "upper"),
])
def test_drop_just_past_3_db_on_each_side(tmp_path, capsys, low_drop, high_drop, side):
    # A flat 20 dB between two end points, each one drop under it; a 3.01 dB
    # drop puts the crossing 0.01/3.01 of a decade in from the end point
    frequencies = [1.0, 10.0, 100.0, 1e3, 1e4, 1e5]
    magnitudes = [10 * 10 ** (-low_drop / 20)] + [10.0] * 4 + [10 * 10 ** (-high_drop / 20)]
    path = _write(tmp_path, "ac.txt", "frequency mag", zip(frequencies, magnitudes))
    if side:
        _fails(capsys, ["ac", "--setting", f"3p={path}"], rf"on the {side} side, out to")
        return
    status, figures, _ = _run(capsys, ["ac", "--setting", f"3p={path}"])
    assert status == 0
    assert figures["f_low_3p_hz"] == pytest.approx(10 ** (0.01 / 3.01), rel=1e-5)
    assert figures["f_high_3p_khz"] == pytest.approx(100 * 10 ** (-0.01 / 3.01), rel=1e-5)


def test_cutoff_is_the_first_drop_out_from_the_gain_point(tmp_path, capsys):
    # A drop from 20 to 0 dB over a decade meets 17 dB 0.15 decade out; the
    # drops further out do not count
    frequencies = [1.0, 10.0, 100.0, 1e3, 1e4, 1e5, 1e6]
    magnitudes = [1.0, 10.0, 1.0, 10.0, 1.0, 10.0, 1.0]
    path = _write(tmp_path, "ac.txt", "frequency mag", zip(frequencies, magnitudes))
    status, figures, _ = _run(capsys, ["ac", "--setting", f"3p={path}", "--at", "1000"])
    assert status == 0
    assert figures["f_low_3p_hz"] == pytest.approx(10 ** 2.85, rel=1e-5)
    assert figures["f_high_3p_khz"] == pytest.approx(10 ** 0.15, rel=1e-5)


def test_two_settings_in_either_order_give_the_same_extremes(tmp_path, capsys):
    narrow = f"3p={_ac(tmp_path, 'narrow.txt', low=50.0, high=1e4)}"
    wide = f"30p={_ac(tmp_path, 'wide.txt', low=20.0, high=2e4)}"
    results = []
    for first, second in ((narrow, wide), (wide, narrow)):
        status, figures, _ = _run(capsys, ["ac", "--setting", first, "--setting", second])
        assert status == 0
        results.append({name: figures[name] for name in ("f_low_max_hz", "f_low_min_hz", "f_high_khz")})
    assert results[0] == results[1]
    assert results[0]["f_low_max_hz"] == pytest.approx(50.0, rel=0.02)
    assert results[0]["f_low_min_hz"] == pytest.approx(20.0, rel=0.02)
    assert results[0]["f_high_khz"] == pytest.approx(10.0, rel=0.02)


@pytest.mark.parametrize("at", ["0.00099", "1.001e7"])
def test_gain_point_outside_the_sweep_fails(tmp_path, capsys, at):
    _fails(capsys, ["ac", "--setting", f"3p={_ac(tmp_path)}", "--at", at], r"Hz lies outside the sweep, 0.001 Hz")


@pytest.mark.parametrize("arguments, message", [
    ([], r"premeasure: the following arguments are required: --setting"),
    (["--setting", "3P={path}"], r"'3P' is not a name"),
    (["--setting", "3-p={path}"], r"'3-p' is not a name"),
    (["--setting", "3p"], r"'3p' is not NAME=FILE"),
    (["--setting", "3p={path}", "--setting", "3p={path}"], r"setting 3p given more than once"),
    (["--setting", "3p={path}", "--at", "nan"], r"'nan' is not a positive number"),
])
def test_bad_settings_fail(tmp_path, capsys, arguments, message):
    path = _ac(tmp_path)
    _fails(capsys, ["ac"] + [argument.format(path=path) for argument in arguments], message)


# Data file faults

def _good_lines():
    return ["frequency mag"] + [f"{frequency:.15e} {_response(frequency):.15e}" for frequency in _sweep(1e-3, 1e7)]


@pytest.mark.parametrize("line, text, message", [
    (5, "1.0e-3 1.2.3", r":5: '1.2.3' is not a finite number"),
    (5, "1.0e-3 thirty", r":5: 'thirty' is not a finite number"),
    (6, "1.2e-3 nan", r":6: 'nan' is not a finite number"),
    (6, "1.2e-3 inf", r":6: 'inf' is not a finite number"),
    (6, "1.2e-3 1e999", r":6: '1e999' is not a finite number"),
    (6, "1.2e-3 1_000", r":6: '1_000' is not a finite number"),
    (7, "1.3e-3", r":7: 1 fields against the header's 2"),
    (7, "1.3e-3 30 1", r":7: 3 fields against the header's 2"),
    (8, "1.0e-3 30", r":8: frequency 0.001 does not rise from 0.00\d+ on line 7"),
    (1, "frequency gain", r":1: header 'frequency gain' names no column mag"),
    (1, "frequency mag mag", r":1: header 'frequency mag mag' names 2 columns mag"),
    (1, "time mag", r":1: header 'time mag' does not begin with the scale frequency"),
    (1, "1.0e-3 30", r":1: header '1.0e-3 30' does not begin with the scale frequency"),
])
def test_garbled_sweep_fails_naming_its_line(tmp_path, capsys, line, text, message):
    lines = _good_lines()
    lines[line - 1] = text
    path = tmp_path / "ac.txt"
    path.write_text("\n".join(lines) + "\n")
    _fails(capsys, ["ac", "--setting", f"3p={path}"], rf"^ac: {re.escape(str(path))}{message}")


@pytest.mark.parametrize("lines, message", [
    ([], r"header '' does not begin"),
    (["frequency mag"], r"0 rows, fewer than the 2"),
    (["frequency mag", "1 30"], r"1 row, fewer than the 2"),
    (["frequency mag", "1 30", "10 0", "100 30"], r":3: magnitude 0 is not positive"),
    (["frequency mag", "0 30", "10 30", "100 30"], r":2: frequency 0 is not positive"),
])
def test_short_or_unphysical_sweep_fails(tmp_path, capsys, lines, message):
    path = tmp_path / "ac.txt"
    path.write_text("".join(f"{line}\n" for line in lines))
    _fails(capsys, ["ac", "--setting", f"3p={path}", "--at", "10"], message)


def test_missing_file_fails(tmp_path, capsys):
    path = tmp_path / "absent.txt"
    _fails(capsys, ["ac", "--setting", f"3p={_ac(tmp_path)}", "--setting", f"10p={path}"],
           rf"ac: {re.escape(str(path))}: no such data file")


def test_wrdata_header_with_leading_spaces_and_extra_columns(tmp_path, capsys):
    frequencies = _sweep(1e-3, 1e7)
    rows = [(frequency, 0.0, _response(frequency, 30.0, 20.0, 1e4)) for frequency in frequencies]
    path = _write(tmp_path, "ac.txt", " frequency     phase     mag", rows)
    status, figures, _ = _run(capsys, ["ac", "--setting", f"30p={path}"])
    assert status == 0 and figures["f_low_30p_hz"] == pytest.approx(20.0, rel=0.02)


# Noise

def _noise(tmp_path, output, gain=10.0, start=10.0, stop=1e5):
    rows = [(frequency, output(frequency), output(frequency) / gain) for frequency in _sweep(start, stop)]
    return _write(tmp_path, "noise.txt", "frequency onoise_spectrum inoise_spectrum", rows)


def test_flat_density_gives_spot_and_band_noise(tmp_path, capsys):
    path = _noise(tmp_path, lambda frequency: 100e-9)
    status, figures, _ = _run(capsys, ["noise", "--file", path, "--name", "30p", "--band", "100", "8000"])
    assert status == 0
    assert figures["vn_1k_30p_nv"] == pytest.approx(10.0, rel=1e-6)
    assert figures["vn_band_uv"] == pytest.approx(math.sqrt(7900) * 100e-9 / 10 * 1e6, rel=0.005)


def test_band_ends_between_points_are_interpolated(tmp_path, capsys):
    # The output density squared rises linearly with frequency, so the
    # trapezoids and the interpolated ends give the integral exactly
    path = _noise(tmp_path, lambda frequency: 3e-9 * math.sqrt(frequency))
    status, figures, _ = _run(capsys, ["noise", "--file", path, "--name", "3p", "--band", "123.4", "7654.3"])
    assert status == 0
    assert figures["vn_1k_3p_nv"] == pytest.approx(0.3 * math.sqrt(1000), rel=1e-5)
    exact = math.sqrt(9e-18 * (7654.3 ** 2 - 123.4 ** 2) / 2) / 10 * 1e6
    assert figures["vn_band_uv"] == pytest.approx(exact, rel=1e-5)


def test_band_without_the_option_prints_no_band_figure(tmp_path, capsys):
    status, figures, _ = _run(capsys, ["noise", "--file", _noise(tmp_path, lambda frequency: 1e-7), "--name", "3p"])
    assert status == 0 and set(figures) == {"vn_1k_3p_nv"}


@pytest.mark.parametrize("band, passes", [
    (("10", "100000"), True), (("9.99", "8000"), False), (("100", "100100"), False),
])
def test_band_at_the_sweep_ends_and_just_past(tmp_path, capsys, band, passes):
    arguments = ["noise", "--file", _noise(tmp_path, lambda frequency: 100e-9), "--name", "30p", "--band", *band]
    if passes:
        status, figures, _ = _run(capsys, arguments)
        assert status == 0 and figures["vn_band_uv"] == pytest.approx(math.sqrt(99990) * 1e-2, rel=1e-6)
    else:
        _fails(capsys, arguments, r"noise: .*noise.txt: the band's end: [0-9.]+ Hz lies outside the sweep")


@pytest.mark.parametrize("header, rows, arguments, message", [
    ("frequency onoise_spectrum", None, [], r":1: header .* names no column inoise_spectrum"),
    (None, [(10.0, 1e-7, 1e-8), (100.0, 1e-7, 0.0), (1e3, 1e-7, 1e-8)], [], r":3: input density 0 is not positive"),
    (None, [(10.0, 1e-7, 1e-8), (100.0, -1e-7, 1e-8), (1e3, 1e-7, 1e-8)], [],
     r":3: output density -1e-07 is not positive"),
    (None, None, ["--at", "100001"], r"100001 Hz lies outside the sweep"),
    (None, None, ["--band", "8000", "100"], r"band 8000 to 100 Hz does not rise"),
    (None, None, ["--band", "100", "100"], r"band 100 to 100 Hz does not rise"),
    (None, None, ["--name", "30P"], r"'30P' is not a name"),
])
def test_noise_faults_fail(tmp_path, capsys, header, rows, arguments, message):
    path = _noise(tmp_path, lambda frequency: 100e-9)
    if header or rows:
        lines = path.read_text().splitlines()
        body = [" ".join(f"{value:g}" for value in row) for row in rows] if rows else lines[1:]
        path.write_text("\n".join([header or lines[0]] + body) + "\n")
    _fails(capsys, ["noise", "--file", path, "--name", "30p"] + arguments, message)


def test_missing_noise_file_fails(tmp_path, capsys):
    _fails(capsys, ["noise", "--file", tmp_path / "absent.txt", "--name", "30p"], r"absent.txt: no such data file")


# Distortion

def _record(tmp_path, periods=10, samples=200, frequency=1000.0, amplitude=0.15, offsets=(), drift=None,
            count=None, step_scale=1.0, shift=None, start=0.0):
    """A sine of amplitude V with a third harmonic of 1% on 0.5 V, sampled samples times a period.

    offsets are added period by period, drift(t) sample by sample, and
    shift (index, fraction of a step) moves one sample's time.
    """
    step = step_scale / (frequency * samples)
    rows = []
    for index in range(count or periods * samples + 1):
        time = start + index * step + (shift[1] * step if shift and index == shift[0] else 0.0)
        phase = 2 * math.pi * frequency * time
        level = 0.5 + amplitude * (math.sin(phase) + 0.01 * math.sin(3 * phase))
        if offsets:
            level += offsets[min(index // samples, len(offsets) - 1)]
        if drift:
            level += drift(time)
        rows.append((time, level))
    return _write(tmp_path, "tran.txt", "time out", rows)


def _thd(path, bound="0.2", periods="8"):
    return ["thd", "--file", path, "--frequency", "1000", "--name", "1k", "--bound-mv", bound, "--periods", periods]


def test_sine_with_a_third_harmonic_reads_1_percent(tmp_path, capsys):
    status, figures, _ = _run(capsys, _thd(_record(tmp_path)))
    assert status == 0
    assert figures["thd_1k_pct"] == pytest.approx(1.0, abs=0.05)
    assert figures["out_mean_1k_v"] == pytest.approx(0.5, abs=1e-6)
    assert figures["settled_1k_ms"] == pytest.approx(2.0)


def test_record_shorter_than_one_period_fails(tmp_path, capsys):
    _fails(capsys, _thd(_record(tmp_path, count=199)), r"199 samples, shorter than one period of 200 samples")
    _fails(capsys, _thd(_record(tmp_path, count=200)), r"1 whole period, no change of the mean to settle on")


def test_drifting_mean_never_settles(tmp_path, capsys):
    path = _record(tmp_path, periods=20, drift=lambda time: time)
    _fails(capsys, _thd(path), r"the mean never settled within 0.2 mV a period, the last change 1 mV over period 19")


def test_decaying_mean_settles_and_reads_1_percent(tmp_path, capsys):
    # The mean's change first falls under 0.2 mV from period 15 to period 16,
    # so the measurement starts with period 17
    path = _record(tmp_path, periods=30, drift=lambda time: 0.1 * math.exp(-time / 3e-3))
    status, figures, _ = _run(capsys, _thd(path, periods="10"))
    assert status == 0
    assert figures["thd_1k_pct"] == pytest.approx(1.0, abs=0.05)
    assert figures["settled_1k_ms"] == pytest.approx(17.0)


@pytest.mark.parametrize("fraction, passes", [(0.4e-6, True), (-0.4e-6, True), (2e-6, False), (-2e-6, False)])
def test_time_step_within_and_just_past_1_ppm(tmp_path, capsys, fraction, passes):
    path = _record(tmp_path, shift=(1000, fraction))
    if passes:
        assert _run(capsys, _thd(path))[0] == 0
    else:
        _fails(capsys, _thd(path), r"tran.txt:100[23]: step .* ppm off the first step .* the deck must linearize")


def test_uneven_time_step_fails(tmp_path, capsys):
    rows = [(index * 5e-6 if index < 1000 else 5e-3 + (index - 1000) * 4e-6, 0.5) for index in range(3000)]
    _fails(capsys, _thd(_write(tmp_path, "tran.txt", "time out", rows)), r"tran.txt:1003: step 4e-06 s from line 1002 is -2e\+05 ppm off")


@pytest.mark.parametrize("scale, passes", [(1 + 0.5e-6, True), (1 - 0.5e-6, True), (1 + 2e-6, False),
                                           (1 - 2e-6, False)])
def test_period_within_and_just_past_a_whole_number_of_steps(tmp_path, capsys, scale, passes):
    path = _record(tmp_path, step_scale=scale)
    if passes:
        status, figures, _ = _run(capsys, _thd(path))
        assert status == 0 and figures["thd_1k_pct"] == pytest.approx(1.0, abs=0.05)
    else:
        _fails(capsys, _thd(path), r"a period of 1000 Hz is 199.99\d+ steps|a period of 1000 Hz is 200.00\d+ steps")


@pytest.mark.parametrize("samples, passes", [(20, False), (21, True)])
def test_samples_a_period_for_harmonic_10(tmp_path, capsys, samples, passes):
    path = _record(tmp_path, samples=samples)
    if passes:
        status, figures, _ = _run(capsys, _thd(path))
        assert status == 0 and figures["thd_1k_pct"] == pytest.approx(1.0, abs=0.05)
    else:
        _fails(capsys, _thd(path), r"20 samples a period, too few to resolve harmonic 10")


@pytest.mark.parametrize("periods, passes", [("8", True), ("9", False)])
def test_periods_after_settling_exactly_enough_and_one_short(tmp_path, capsys, periods, passes):
    # Ten periods settle at period 1, so eight follow it
    path = _record(tmp_path)
    if passes:
        assert _run(capsys, _thd(path, periods=periods))[0] == 0
    else:
        _fails(capsys, _thd(path, periods=periods), r"8 whole periods after the settling period 1, fewer than the 9")


@pytest.mark.parametrize("change, settled", [(0.19e-3, 3.0), (0.21e-3, 4.0)])
def test_settling_change_just_inside_and_just_past_the_bound(tmp_path, capsys, change, settled):
    offsets = [0.0, 5e-3, 5e-3 + change]
    status, figures, _ = _run(capsys, _thd(_record(tmp_path, periods=14, offsets=offsets)))
    assert status == 0
    assert figures["settled_1k_ms"] == pytest.approx(settled)
    assert figures["out_mean_1k_v"] == pytest.approx(0.5 + 5e-3 + change, abs=1e-9)


@pytest.mark.parametrize("change, passes", [(0.19e-3, True), (0.21e-3, False), (-0.21e-3, False)])
def test_mean_moving_inside_the_measurement(tmp_path, capsys, change, passes):
    path = _record(tmp_path, offsets=[0.0] * 4 + [change])
    if passes:
        assert _run(capsys, _thd(path))[0] == 0
    else:
        _fails(capsys, _thd(path), r"the mean moved 0.21 mV from period 3 to 4, inside the measurement")


@pytest.mark.parametrize("amplitude, passes", [(0.0, False), (0.9e-6, False), (1.1e-6, True)])
def test_output_without_a_fundamental_fails(tmp_path, capsys, amplitude, passes):
    path = _record(tmp_path, amplitude=amplitude)
    if passes:
        status, figures, _ = _run(capsys, _thd(path))
        assert status == 0 and figures["thd_1k_pct"] == pytest.approx(1.0, abs=0.05)
    else:
        _fails(capsys, _thd(path), r"no signal to quote a distortion against")


@pytest.mark.parametrize("change", [("--periods", "0"), ("--bound-mv", "-1"), ("--frequency", "inf")])
def test_bad_thd_options_fail(tmp_path, capsys, change):
    arguments = _thd(_record(tmp_path))
    index = arguments.index(change[0])
    arguments[index + 1] = change[1]
    _fails(capsys, arguments, rf"premeasure: argument {change[0]}: '{change[1]}' is not")


def test_thd_record_faults_fail(tmp_path, capsys):
    _fails(capsys, _thd(_record(tmp_path, start=1e-3)), r"tran.txt:2: the record starts at 0.001 s, not at 0")
    _fails(capsys, _thd(tmp_path / "absent.txt"), r"absent.txt: no such data file")
    path = _write(tmp_path, "tran.txt", "time v(out)", [(0.0, 0.5), (1e-6, 0.5)])
    _fails(capsys, _thd(path), r":1: header 'time v\(out\)' names no column out")


# Recovery

def _burst(tmp_path, stop=0.4, step=1e-4, deviation=None):
    """out at 0.6 V, 0.5 V above it at 20 ms decaying with 50 ms, or rest plus deviation(t)."""
    def level(time):
        if deviation:
            return 0.6 + deviation(time)
        return 0.6 + (0.5 * math.exp(-(time - 0.02) / 0.05) if time > 0.02 else 0.0)

    rows = [(index * step, level(index * step)) for index in range(round(stop / step) + 1)]
    return _write(tmp_path, "burst.txt", "time out", rows)


def _recovery(path, end="20", within="10"):
    return ["recovery", "--file", path, "--burst-end-ms", end, "--within-mv", within]


def test_exponential_return_to_rest(tmp_path, capsys):
    status, figures, _ = _run(capsys, _recovery(_burst(tmp_path)))
    assert status == 0
    assert figures["recovery_ms"] == pytest.approx(50 * math.log(50), rel=0.01)


@pytest.mark.parametrize("stop, passes", [(0.2166, True), (0.215, False)])
def test_record_ending_just_after_and_just_before_the_return(tmp_path, capsys, stop, passes):
    # out comes back within 10 mV at 215.6 ms
    path = _burst(tmp_path, stop=stop)
    if passes:
        status, figures, _ = _run(capsys, _recovery(path))
        assert status == 0 and figures["recovery_ms"] == pytest.approx(50 * math.log(50), rel=0.01)
    else:
        _fails(capsys, _recovery(path), r"burst.txt:2152: out never came back within 10 mV of rest 0.6 V, 10.1\d* mV off")


@pytest.mark.parametrize("held, passes", [(9.9e-3, True), (-9.9e-3, True), (10.1e-3, False), (-10.1e-3, False)])
def test_level_held_just_inside_and_just_past_the_bound(tmp_path, capsys, held, passes):
    path = _burst(tmp_path, deviation=lambda time: held if time > 0.01 else 0.0)
    if passes:
        status, figures, _ = _run(capsys, _recovery(path))
        assert status == 0 and figures["recovery_ms"] == 0.0
    else:
        _fails(capsys, _recovery(path), r"out never came back within 10 mV")


@pytest.mark.parametrize("first", [0.05, -0.05])
def test_last_excursion_counts_whichever_sign_comes_first(tmp_path, capsys, first):
    # A pulse from 30 to 40 ms and one of the other sign from 60 to 70 ms;
    # the line from the last sample of the second to rest meets 10 mV 0.08 ms on
    def deviation(time):
        if 0.03 <= time <= 0.04:
            return first
        return -first if 0.06 <= time <= 0.07 + 1e-9 else 0.0

    status, figures, _ = _run(capsys, _recovery(_burst(tmp_path, stop=0.1, deviation=deviation)))
    assert status == 0
    assert figures["recovery_ms"] == pytest.approx(50.08, abs=1e-6)


def test_no_excursion_after_the_burst_reads_0(tmp_path, capsys):
    # Fifteen whole periods of 50 mV at 1 kHz end at 20 ms
    path = _burst(tmp_path, stop=0.1, deviation=lambda time: 0.05 * math.sin(2 * math.pi * 1e3 * time)
                  if 0.005 <= time <= 0.02 else 0.0)
    status, figures, _ = _run(capsys, _recovery(path))
    assert status == 0 and figures["recovery_ms"] == 0.0


def test_recovery_faults_fail(tmp_path, capsys):
    path = _burst(tmp_path)
    _fails(capsys, _recovery(path, end="400.1"), r"burst.txt: the burst's end: 0.4001 s lies outside the record")
    _fails(capsys, _recovery(tmp_path / "absent.txt"), r"recovery: .*absent.txt: no such data file")
    _fails(capsys, _recovery(path, within="0"), r"argument --within-mv: '0' is not a positive number")
    rows = [(0.001 + index * 1e-4, 0.6) for index in range(100)]
    _fails(capsys, _recovery(_write(tmp_path, "late.txt", "time out", rows)),
           r"late.txt:2: the record starts at 0.001 s, not at the operating point")
    lines = path.read_text().splitlines()
    lines[300] = lines[300].split()[0] + " 0.6.1"
    path.write_text("\n".join(lines) + "\n")
    _fails(capsys, _recovery(path), r"burst.txt:301: '0.6.1' is not a finite number")


def test_module_runs_under_the_system_python_from_the_root(tmp_path):
    # signoff runs the posts with the system python3 from the project's root
    path = _burst(tmp_path)
    command = ["python3", "-m", "kimta.premeasure", "recovery", "--file", str(path), "--burst-end-ms", "20",
               "--within-mv", "10"]
    done = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    print(done.stdout + done.stderr)
    assert done.returncode == 0 and re.search(r"^recovery_ms = 195\.\d+$", done.stdout, re.MULTILINE)
    done = subprocess.run(command[:-3] + ["500"] + command[-2:], cwd=ROOT, capture_output=True, text=True)
    print(done.stdout + done.stderr)
    assert done.returncode == 1 and "lies outside the record" in done.stderr
