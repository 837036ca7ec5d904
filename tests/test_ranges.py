# Input common-mode range and output swing: the edge finder and the ranges bench

import os
import re
import subprocess
import tomllib

import pytest

from kimta import ranges, spice

from conftest import CASES, ROOT

BENCH = ROOT / "benches" / "opamp" / "ranges.sp"
CONFIG = ROOT / "signoff" / "opamp_ranges.toml"
LIMITS = ROOT / "signoff" / "opamp.limits.toml"
THRESHOLD = next(row["min"] for row in tomllib.loads(LIMITS.read_text())["spec"] if row["name"] == "dc_gain")

# The edges that tests/cases/ranges_opamp.spice is built with, in V
MODEL_EDGES = {"icmr_low_v": 0.153, "icmr_high_v": 0.617, "swing_low_v": 0.127, "swing_high_v": 1.683}
# The post prints 4 decimals, so an edge read back is within 0.05 mV of the exact one
PRINTED = 1e-4


def _points(levels, gains):
    return [(level, gain, line) for line, (level, gain) in enumerate(zip(levels, gains), start=1)]


def _sweep(tmp_path, lines, name="sweep.txt"):
    path = tmp_path / name
    path.write_text("".join(f"{line}\n" for line in lines))
    return path


def _plateau(level, low, high, top=90.0, slope=200.0):
    """top dB, less slope dB/V beyond 0.1 V inside each edge: the threshold is top - 20 dB at low and high."""
    return top + min(0.0, slope * (level - low - 0.1), slope * (high - 0.1 - level))


def _grid(step=0.01, supply=1.8):
    steps = round(supply / step)
    return [index * supply / steps for index in range(steps + 1)]


@pytest.mark.parametrize("low, high", [(0.153, 0.617), (0.127, 1.683), (0.2, 0.6), (0.0412, 1.7991)])
@pytest.mark.parametrize("step", [0.01, 0.007])
def test_edges_of_a_piecewise_linear_curve_are_exact(low, high, step):
    # Between the two points that straddle each edge the curve is a straight
    # line in dB, so the interpolated edge is the exact one
    levels = _grid(step)
    points = _points(levels, [_plateau(level, low, high) for level in levels])
    found = ranges.edges(points, 0.5 if high > 0.6 else 0.4, THRESHOLD)
    print(f"edges {low:g} and {high:g} V on a {step * 1e3:g} mV grid: found {found[0]:.9f} and {found[1]:.9f} V")
    assert found == pytest.approx((low, high), abs=1e-12)


def test_edge_is_interpolated_between_the_straddling_points():
    # 60 dB at 0.10 V and 80 dB at 0.11 V put 70 dB at 0.105 V; 75 and 65 dB
    # at 0.60 and 0.61 V put it at 0.605 V
    points = _points([0.0, 0.1, 0.11, 0.5, 0.6, 0.61, 0.7], [10.0, 60.0, 80.0, 90.0, 75.0, 65.0, 20.0])
    found = ranges.edges(points, 0.5, 70.0)
    print(f"interpolated edges {found}")
    assert found == pytest.approx((0.105, 0.605), abs=1e-12)


@pytest.mark.parametrize("margin", [1e-3, 1e-6])
def test_curve_just_below_and_just_above_the_threshold_at_each_edge(margin):
    # The gain steps from just below to just above the threshold between
    # neighbours, so each edge lies halfway between them
    levels = [round(0.01 * index, 2) for index in range(181)]
    gains = [THRESHOLD + (margin if 0.2 < level < 1.6 else -margin) for level in levels]
    found = ranges.edges(_points(levels, gains), 0.5, THRESHOLD)
    print(f"{margin:g} dB either side: edges {found[0]:.9f} and {found[1]:.9f} V")
    assert found == pytest.approx((0.205, 1.595), abs=1e-9)


def test_gain_at_the_threshold_counts_inside():
    points = _points([0.0, 0.1, 0.2, 0.3, 0.4], [60.0, THRESHOLD, 90.0, THRESHOLD, 60.0])
    assert ranges.edges(points, 0.2, THRESHOLD) == pytest.approx((0.1, 0.3), abs=1e-12)


def test_curve_above_the_threshold_to_both_rails():
    levels = _grid()
    points = _points(levels, [THRESHOLD + 0.01 + 5 * level for level in levels])
    found = ranges.edges(points, 0.5, THRESHOLD)
    print(f"above the threshold over the sweep: {found}")
    assert found == (0.0, 1.8)


@pytest.mark.parametrize("low, high, expected", [(-0.5, 0.617, (0.0, 0.617)), (0.127, 2.5, (0.127, 1.8))])
def test_one_edge_at_a_rail(low, high, expected):
    levels = _grid()
    found = ranges.edges(_points(levels, [_plateau(level, low, high) for level in levels]), 0.5, THRESHOLD)
    print(f"edges {low:g} and {high:g} V in a sweep from 0 to 1.8 V: {found}")
    assert found == pytest.approx(expected, abs=1e-12)


def test_range_is_the_stretch_around_the_nominal_point():
    # A second stretch above the threshold past a dip is not part of the range
    levels = _grid()
    gains = [90.0 if 0.3 <= level <= 0.7 or level >= 1.2 else 50.0 for level in levels]
    found = ranges.edges(_points(levels, gains), 0.5, THRESHOLD)
    print(f"stretch around 0.5 V: {found}")
    assert found == pytest.approx((0.295, 0.705), abs=1e-9)
    assert ranges.edges(_points(levels, gains), 1.5, THRESHOLD) == pytest.approx((1.195, 1.8), abs=1e-9)


@pytest.mark.parametrize("nominal", [0.0, 0.05, 0.1, 0.35, 0.4])
def test_nominal_point_anywhere_inside_the_sweep(nominal):
    points = _points([0.0, 0.1, 0.2, 0.3, 0.4], [80.0, 80.0, 80.0, 80.0, 80.0])
    assert ranges.edges(points, nominal, THRESHOLD) == (0.0, 0.4)


def test_nominal_point_between_two_points_inside_the_range():
    # Point 0.4 V is below the threshold, but the line to 0.5 V is above it at
    # 0.48 V, so the range starts between them
    points = _points([0.3, 0.4, 0.5, 0.6], [60.0, 60.0, 90.0, 90.0])
    found = ranges.edges(points, 0.48, THRESHOLD)
    print(f"nominal 0.48 V: {found}")
    assert found == pytest.approx((0.4 + 0.1 / 3, 0.6), abs=1e-12)


def test_reads_a_sweep_as_wrdata_writes_it(tmp_path):
    path = _sweep(tmp_path, [" 0.00000000e+00  6.00000000e+01 ", " 1.00000000e-01  8.00000000e+01 ",
                             " 2.00000000e-01  9.00000000e+01 ", ""])
    assert ranges.read_sweep(path) == [(0.0, 60.0, 1), (0.1, 80.0, 2), (0.2, 90.0, 3)]


def _main(tmp_path, capsys, input_lines=None, output_lines=None, input_nominal=0.5, output_nominal=0.9,
          limits=LIMITS, row="dc_gain", input_path=None):
    levels = _grid()
    good = [f"{level:.8e} {_plateau(level, 0.127, 1.683):.8e}" for level in levels]
    input_path = input_path or _sweep(tmp_path, input_lines if input_lines is not None else good, "input.txt")
    output_path = _sweep(tmp_path, output_lines if output_lines is not None else good, "output.txt")
    status = ranges.main(["--limits", str(limits), "--row", row, "--input", str(input_path),
                          "--input-nominal", str(input_nominal), "--output", str(output_path),
                          "--output-nominal", str(output_nominal)])
    captured = capsys.readouterr()
    print(captured.out + captured.err)
    return status, captured.out, captured.err


def test_main_prints_the_four_edges(tmp_path, capsys):
    status, out, _ = _main(tmp_path, capsys)
    printed = dict(re.findall(r"^(\w+) = ([-0-9.]+)$", out, re.MULTILINE))
    assert status == 0
    assert printed == {"icmr_low_v": "0.1270", "icmr_high_v": "1.6830", "swing_low_v": "0.1270",
                       "swing_high_v": "1.6830"}


def test_threshold_comes_from_the_limits_file(tmp_path, capsys):
    # A dc_gain row at 80 dB moves each edge of the 200 dB/V slopes 50 mV in
    limits = tmp_path / "limits.toml"
    limits.write_text(LIMITS.read_text().replace("min = 70.0\nunit = \"dB\"", "min = 80.0\nunit = \"dB\"", 1))
    status, out, _ = _main(tmp_path, capsys, limits=limits)
    printed = dict(re.findall(r"^(\w+) = ([-0-9.]+)$", out, re.MULTILINE))
    assert status == 0 and "threshold 80 dB" in out
    assert printed["icmr_low_v"] == "0.1770" and printed["swing_high_v"] == "1.6330"


@pytest.mark.parametrize("case, lines, message", [
    ("unparsed", ["0.0 60", "0.1 eighty", "0.2 90"], r"input.txt:2: '0.1 eighty' is not a level and a gain"),
    ("three fields", ["0.0 60", "0.1 80", "0.2 90 1"], r"input.txt:3: '0.2 90 1' is not a level and a gain"),
    ("one field", ["0.0 60", "0.1"], r"input.txt:2: '0.1' is not a level and a gain"),
    ("nan", ["0.0 60", "0.1 nan", "0.2 90"], r"input.txt:2: '0.1 nan' is not a level and a gain"),
    ("one point", ["0.5 90"], r"input.txt: 1 point, fewer than the two"),
    ("empty", [], r"input.txt: 0 points, fewer than the two"),
    ("falling", ["0.0 90", "0.5 90", "0.4 90", "0.6 90"],
     r"input.txt:3: level 0.4 V does not rise from 0.5 V on line 2"),
    ("repeated", ["0.0 90", "0.5 90", "0.5 90"], r"input.txt:3: level 0.5 V does not rise from 0.5 V on line 2"),
    ("below", ["0.0 90", "0.4 90", "0.6 40", "0.8 90"],
     r"input.txt:2-3: the gain at the nominal point 0.5 V is 65 dB, below the threshold 70 dB"),
    ("outside", ["0.0 90", "0.1 90", "0.4 90"],
     r"input.txt: the nominal point 0.5 V lies outside the sweep, 0 V \(line 1\) to 0.4 V \(line 3\)"),
])
def test_bad_sweep_fails_naming_its_file_and_line(tmp_path, capsys, case, lines, message):
    status, out, err = _main(tmp_path, capsys, input_lines=lines)
    assert status == 1
    assert re.search(message, err), err
    assert not re.search(r"^\w+ = ", out, re.MULTILINE)


def test_missing_sweep_fails_naming_it(tmp_path, capsys):
    status, out, err = _main(tmp_path, capsys, input_path=tmp_path / "absent.txt")
    assert status == 1
    assert f"{tmp_path / 'absent.txt'}: no such sweep file" in err
    assert "= " not in out


@pytest.mark.parametrize("limits, row, message", [
    ("absent.toml", "dc_gain", "absent.toml: no such limits file"),
    (None, "no_such_row", "no single [[spec]] row no_such_row with a min"),
    (None, "supply_current", "no single [[spec]] row supply_current with a min"),
])
def test_threshold_that_is_not_a_min_fails(tmp_path, capsys, limits, row, message):
    status, _, err = _main(tmp_path, capsys, limits=tmp_path / limits if limits else LIMITS, row=row)
    assert status == 1 and message in err


def test_module_runs_under_the_system_python_from_the_root(tmp_path):
    # signoff runs the post with the system python3 from the project's root
    levels = _grid()
    sweep = _sweep(tmp_path, [f"{level:.8e} {_plateau(level, 0.153, 0.617):.8e}" for level in levels])
    command = ["python3", "-m", "kimta.ranges", "--limits", "signoff/opamp.limits.toml", "--input", str(sweep),
               "--input-nominal", "0.5", "--output", str(sweep), "--output-nominal", "0.5"]
    done = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    print(done.stdout + done.stderr)
    assert done.returncode == 0 and "icmr_high_v = 0.6170" in done.stdout
    done = subprocess.run(command[:-1] + ["0.9"], cwd=ROOT, capture_output=True, text=True)
    print(done.stdout + done.stderr)
    assert done.returncode == 1 and "below the threshold 70 dB" in done.stderr


def test_bench_has_a_title_the_follower_and_no_models():
    text = BENCH.read_text()
    assert text.startswith("* ranges:")
    assert re.search(r"^xdut inp inn out ibias vdd vss opamp$", text, re.MULTILINE)
    assert not re.search(r"^\s*\.(lib|include|model)\b", text, re.MULTILINE | re.IGNORECASE)
    assert "{vdd}" in text
    assert re.search(r"^cload out 0 5p$", text, re.MULTILINE) and re.search(r"^ibias ibias 0 100n$", text, re.MULTILINE)
    # the deck names no net inside the op-amp
    assert not re.search(r"xdut\.", text, re.IGNORECASE)


def _bench(tmp_path, model):
    deck = BENCH.read_text().replace("{vdd}", "1.8")
    title, rest = deck.split("\n", 1)
    folder = tmp_path / "ranges"
    values = spice.run(f"{title}\n{model}\n{rest}", folder, timeout=120)
    assert values == {}, "the deck prints no figures of its own"
    return folder


def _post(folder):
    """Run the configured post on a run folder as signoff does: bash from the root with SIGNOFF_DIR set."""
    bench = next(entry for entry in tomllib.loads(CONFIG.read_text())["bench"] if entry["name"] == "ranges")
    done = subprocess.run(["bash", "-e", "-o", "pipefail", "-c", bench["post"]], cwd=ROOT, capture_output=True,
                          text=True, env=dict(os.environ, SIGNOFF_DIR=str(folder)))
    print(done.stdout + done.stderr)
    assert done.returncode == 0
    return {name: float(value) for name, value in re.findall(r"^(\w+) = ([-+0-9.eE]+)$", done.stdout, re.MULTILINE)}


def test_bench_and_post_read_the_known_edges(tmp_path):
    folder = _bench(tmp_path, (CASES / "ranges_opamp.spice").read_text())
    for name in ("ranges_input.txt", "ranges_output.txt"):
        points = ranges.read_sweep(folder / name)
        assert len(points) == 181 and points[0][0] == 0.0 and points[-1][0] == pytest.approx(1.8, abs=1e-9)
    figures = _post(folder)
    print(f"bench on the behavioural op-amp: {figures}; built with {MODEL_EDGES}")
    assert set(figures) == set(MODEL_EDGES)
    for name, edge in MODEL_EDGES.items():
        assert figures[name] == pytest.approx(edge, abs=PRINTED)


def test_bench_reaches_the_rails(tmp_path):
    # Move the lower input edge and the upper output edge beyond the supply
    model = (CASES / "ranges_opamp.spice").read_text()
    model = model.replace("(v(inp, vss) - 0.253)", "(v(inp, vss) + 0.5)").replace("(1.583 - v(out, vss))",
                                                                               "(2.5 - v(out, vss))")
    figures = _post(_bench(tmp_path, model))
    expected = dict(MODEL_EDGES, icmr_low_v=0.0, swing_high_v=1.8)
    print(f"bench with two edges past the rails: {figures}, expected {expected}")
    for name, edge in expected.items():
        assert figures[name] == pytest.approx(edge, abs=PRINTED)


def test_bench_on_a_gain_below_the_threshold_fails(tmp_path):
    # 30 dB less everywhere leaves the nominal points below the threshold
    model = (CASES / "ranges_opamp.spice").read_text().replace("max(20, 90 + ", "max(20, 60 + ")
    folder = _bench(tmp_path, model)
    bench = next(entry for entry in tomllib.loads(CONFIG.read_text())["bench"] if entry["name"] == "ranges")
    done = subprocess.run(["bash", "-e", "-o", "pipefail", "-c", bench["post"]], cwd=ROOT, capture_output=True,
                          text=True, env=dict(os.environ, SIGNOFF_DIR=str(folder)))
    print(done.stdout + done.stderr)
    assert done.returncode == 1 and f"{folder / 'ranges_input.txt'}:" in done.stderr


def test_make_target_runs_the_five_corners():
    makefile = (ROOT / "Makefile").read_text()
    recipe = re.search(r"^ranges: cells\n\t(.*)$", makefile, re.MULTILINE)
    assert recipe and recipe.group(1) == ("signoff sim signoff/opamp_ranges.toml ranges --corner "
                                          "tt,ss_hot,ff_cold,ss_cold,ff_hot --out build/signoff/opamp_ranges")
    config = tomllib.loads(CONFIG.read_text())
    assert config["include"] == "signoff/opamp.toml"
    signoff = tomllib.loads((ROOT / "signoff" / "opamp.toml").read_text())
    assert "ranges" not in [entry["name"] for entry in signoff["bench"]]
    corners = {corner["name"]: corner for corner in config["corner"] + tomllib.loads(LIMITS.read_text())["corner"]}
    assert set(corners) == set(recipe.group(1).split("--corner ")[1].split()[0].split(","))
    assert (corners["ss_cold"]["process"], corners["ss_cold"]["temp"], corners["ss_cold"]["vdd"]) == ("ss", -40, 1.8)
    assert (corners["ff_hot"]["process"], corners["ff_hot"]["temp"], corners["ff_hot"]["vdd"]) == ("ff", 85, 1.8)
