# Sizer and lookup limits

import copy
import math
import re
import tomllib

import numpy as np
import pytest

from kimta import characterise, design, gmid, opamp, sizer
from kimta.layout import tech

from conftest import CASES, ROOT

DESIGN = ROOT / "designs" / "opamp.toml"
LIMITS = ROOT / "signoff" / "opamp.limits.toml"
DELTA = 1e-6


class Reached(Exception):
    pass


def _stop_at(monkeypatch, number):
    """Make the sizer stop as soon as step number logs, and keep every log line."""
    lines = []

    def log(step, text):
        print(f"step {step}: {text}", flush=True)
        lines.append((step, text))
        if step == number:
            raise Reached(number)

    monkeypatch.setattr(opamp, "log", log)
    return lines


def _design(tmp_path, changes):
    """designs/opamp.toml with keys of its [opamp] table replaced."""
    text = DESIGN.read_text()
    start = text.index("[opamp]\n")
    end = text.find("\n[", start + 1)
    block = text[start:end]
    for key, value in changes.items():
        pattern = re.compile(rf"^{key} = .*$", re.MULTILINE)
        assert pattern.search(block), f"[opamp] has no {key}"
        block = pattern.sub(f"{key} = {value!r}", block)
    path = tmp_path / "opamp.toml"
    path.write_text(text[:start] + block + text[end:])
    return path


def _case(tmp_path, name):
    return _design(tmp_path, tomllib.loads((CASES / "limits_overrides.toml").read_text())[name])


# Step 2 MIM side

def test_mim_just_over_its_side_stops_step_2(tmp_path, monkeypatch):
    _stop_at(monkeypatch, 3)
    with pytest.raises(opamp.SizingError, match=r"step 2: .*30.05 um MIM, over the model's 30 um"):
        opamp.size(_case(tmp_path, "mim_past"), LIMITS, work=tmp_path / "op")


def test_mim_at_its_side_passes_step_2(tmp_path, monkeypatch):
    lines = _stop_at(monkeypatch, 3)
    with pytest.raises(Reached):
        opamp.size(_case(tmp_path, "mim_inside"), LIMITS, work=tmp_path / "op")
    assert "30.00 x 30.00 um MIM" in dict(lines)[2]


# Step 5 second-stage budget

def _second_stage(tmp_path, monkeypatch):
    """Second-stage current that step 5 picks from the tables, and the bias, tail and replica currents."""
    lines = _stop_at(monkeypatch, 6)
    with pytest.raises(Reached):
        opamp.size(DESIGN, LIMITS, work=tmp_path / "op")
    match = re.search(r"M7 = (\d+) x reference", dict(lines)[5])
    assert match, dict(lines)[5]
    inputs = tomllib.loads(DESIGN.read_text())["opamp"]
    reference = inputs["bias_current"]
    return int(match.group(1)) * reference, reference * (1 + inputs["tail_ratio"] + inputs["replica_ratio"])


@pytest.mark.parametrize("side", ["past", "inside"])
def test_second_stage_budget_of_step_5(tmp_path, monkeypatch, side):
    # The margin is placed around the current step 5 picks, because the
    # second-stage ratio moves with the tables.
    needed, first_stage = _second_stage(tmp_path, monkeypatch)
    supply = opamp.load_limits(LIMITS)["supply_current"]
    budget = needed * (1 - DELTA if side == "past" else 1 + DELTA)
    margin = 1 - (budget + first_stage) / supply
    print(f"second stage needs {needed * 1e9:.1f} nA; supply margin {margin:.8f} leaves {budget * 1e9:.4f} nA")
    path = _design(tmp_path, {"supply_margin": margin})
    _stop_at(monkeypatch, 6)
    if side == "past":
        with pytest.raises(opamp.SizingError, match=r"step 5: second stage needs .* left by step 1"):
            opamp.size(path, LIMITS, work=tmp_path / "op")
    else:
        with pytest.raises(Reached):
            opamp.size(path, LIMITS, work=tmp_path / "op")


def test_nan_supply_margin_stops_step_1(tmp_path, monkeypatch):
    _stop_at(monkeypatch, 6)
    with pytest.raises(opamp.SizingError, match=r"step 1: .*already spend the budget"):
        opamp.size(_design(tmp_path, {"supply_margin": math.nan}), LIMITS, work=tmp_path / "op")


# Step 3 pair density under the table

def test_pair_under_the_table_stops_step_3(tmp_path, monkeypatch):
    _stop_at(monkeypatch, 4)
    with pytest.raises(opamp.SizingError, match=r"step 3: .*off the table"):
        opamp.size(_case(tmp_path, "thin_pair"), LIMITS, work=tmp_path / "op")


# Minimum length

@pytest.mark.parametrize("case, length, fails", [("short_length", 0.14, True), ("min_length", 0.15, False)])
def test_minimum_length_of_the_design_file(case, length, fails):
    if fails:
        with pytest.raises(design.DesignError, match=rf"device M1: length {length} um is under the kit's "
                                                     rf"minimum of {tech.MIN_LENGTH} um"):
            design.load(CASES / f"{case}.toml")
    else:
        assert design.load(CASES / f"{case}.toml").devices["M1"].l == tech.MIN_LENGTH


@pytest.mark.parametrize("length, fails", [(0.14, True), (0.15, False)])
def test_minimum_length_of_the_sized_design(sized, length, fails):
    changed = copy.deepcopy(sized[0])
    changed["devices"]["M9"]["l"] = length
    if fails:
        with pytest.raises(design.DesignError, match=rf"device M9: length {length} um is under"):
            opamp.sized_design(changed, DESIGN)
    else:
        assert opamp.sized_design(changed, DESIGN).devices["M9"].l == length


# Final checks of the sizer

def _place(sizing, figure, corner, offset):
    """Move one predicted figure to offset (a fraction) past its limit; a negative offset is inside."""
    limits, inputs = sizing["limits"], sizing["inputs"]
    predicted = sizing["predicted"]
    if figure == "gbw":
        target = limits["unity_gain_bandwidth"] * inputs["gbw_margin"]
        predicted[corner]["gbw_hz"] = target * (1 - offset)
    elif figure == "phase_margin":
        predicted[corner]["phase_margin_deg"] = limits["phase_margin"] * (1 - offset)
    elif figure == "dc_gain":
        predicted[corner]["dc_gain_db"] = limits["dc_gain"] * (1 - offset)
    elif figure == "noise":
        predicted[corner]["noise_1k_nv"] = limits["input_noise"] / inputs["noise_margin"] * (1 + offset)
    elif figure == "offset":
        predicted["offset_sigma_v"] = limits["offset_sigma"] * 1e-3 / inputs["offset_margin"] * (1 + offset)
    elif figure == "headroom":
        span = limits["vdd"] - sizing["nodes"][corner]["tail"]
        sizing["points"][corner]["M5"]["vdsat"] = span - inputs["headroom"] * (1 - offset)


def _check(sizing):
    target = sizing["limits"]["unity_gain_bandwidth"] * sizing["inputs"]["gbw_margin"]
    return opamp.check_predictions(sizing, target)


FINAL = [("gbw", "ss_hot", r"step 3: GBW at ss_hot")]
FINAL += [("phase_margin", corner, rf"step 9: {corner}: predicted phase margin") for corner in sizer.LIMIT_CORNERS]
FINAL += [("dc_gain", corner, rf"step 7: {corner}: predicted gain") for corner in sizer.LIMIT_CORNERS]
FINAL += [("noise", corner, rf"step 7: {corner}: input noise") for corner in sizer.LIMIT_CORNERS]
FINAL += [("offset", None, r"step 7: offset sigma")]
FINAL += [("headroom", corner, rf"step 4: {corner}: M5 has") for corner in characterise.CORNERS]


def test_sized_op_amp_passes_its_final_checks(sized):
    _check(copy.deepcopy(sized[0]))


@pytest.mark.parametrize("figure, corner, words", FINAL)
def test_final_check_just_past_its_limit_fails(sized, figure, corner, words):
    sizing = copy.deepcopy(sized[0])
    _place(sizing, figure, corner, DELTA)
    print(f"{figure} at {corner}: {DELTA:g} past the limit")
    with pytest.raises(opamp.SizingError, match=words):
        _check(sizing)


@pytest.mark.parametrize("figure, corner, words", FINAL)
def test_final_check_just_inside_its_limit_passes(sized, figure, corner, words):
    sizing = copy.deepcopy(sized[0])
    _place(sizing, figure, corner, -DELTA)
    print(f"{figure} at {corner}: {DELTA:g} inside the limit")
    _check(sizing)


@pytest.mark.parametrize("figure, corner, words", FINAL)
def test_final_check_of_a_nan_fails(sized, figure, corner, words):
    sizing = copy.deepcopy(sized[0])
    _place(sizing, figure, corner, math.nan)
    print(f"{figure} at {corner}: nan")
    with pytest.raises(opamp.SizingError, match=words):
        _check(sizing)


# Lookup by density on a table of its own

VGS = (0.0, 0.1, 0.2, 0.3, 0.4)
VDS = (0.0, 0.1, 0.4, 0.8, 1.2)
VSB = (0.0, 0.6)
SLOPE = 0.05
LOWEST = 1e-9
HIGHEST = LOWEST * math.exp(VGS[-1] / SLOPE)


def _table(fault=None):
    """A 1/1 um nfet whose current rises by e per 50 mV at every vds above 0, the same at every vds and vsb.

    fault is (vsb index, vds index, vgs index, factor): that grid point carries
    factor times the current of the point below it in vgs.
    """
    rows = []
    for si_, vsb in enumerate(VSB):
        for di_, vds in enumerate(VDS):
            previous = 0.0
            for gi_, vgs in enumerate(VGS):
                current = LOWEST * math.exp(vgs / SLOPE) if vds > 0 else 0.0
                if fault is not None and fault[:3] == (si_, di_, gi_):
                    current = previous * fault[3]
                previous = current
                values = {"w": 1.0, "l": 1.0, "vsb": vsb, "vds": vds, "vgs": vgs, "id": current,
                          "gm": current / SLOPE, "gds": current * 0.05, "gmb": current / SLOPE * 0.3,
                          "vth": 0.45, "vdsat": 0.1}
                rows.append([values.get(name, 1e-15) for name in characterise.COLUMNS])
    return gmid.Table("nfet_01v8", "tt", np.array(rows), "synthetic")


def _vgs(density):
    return SLOPE * math.log(density / LOWEST)


@pytest.mark.parametrize("density", [LOWEST, LOWEST * (1 + DELTA), 1e-8, HIGHEST * (1 - DELTA), HIGHEST])
def test_density_on_the_table_is_found(density):
    point = _table().by_density(density, 1.0, 1.0, 0.6, 0.3)
    print(f"{density:.7g} A per square: vgs {point['vgs']:.7f} V, expected {_vgs(density):.7f} V")
    assert point["vgs"] == pytest.approx(_vgs(density), abs=1e-9)


@pytest.mark.parametrize("density", [LOWEST * (1 - DELTA), HIGHEST * (1 + DELTA)])
def test_density_just_off_the_table_fails(density):
    with pytest.raises(gmid.TableError, match=r"ID/\(W/L\) = .* is off the table"):
        _table().by_density(density, 1.0, 1.0, 0.6, 0.3)


def test_density_off_the_table_names_the_step():
    with pytest.raises(opamp.SizingError, match=r"step 3: .*off the table"):
        with sizer.step(3):
            _table().by_density(LOWEST * (1 - DELTA), 1.0, 1.0, 0.6, 0.3)


@pytest.mark.parametrize("axis, vds, vsb", [("vds", VDS[-1], 0.3), ("vsb", 0.6, VSB[-1])])
def test_density_at_the_top_of_the_grid_is_found(axis, vds, vsb):
    point = _table().by_density(1e-8, 1.0, 1.0, vds, vsb)
    assert point["vgs"] == pytest.approx(_vgs(1e-8), abs=1e-9)


@pytest.mark.parametrize("axis, vds, vsb", [("vds", VDS[-1] + DELTA, 0.3), ("vsb", 0.6, VSB[-1] + DELTA)])
def test_density_just_above_the_grid_fails(axis, vds, vsb):
    with pytest.raises(gmid.TableError, match=rf"{axis} = .* is outside"):
        _table().by_density(1e-8, 1.0, 1.0, vds, vsb)


@pytest.mark.parametrize("fault", [
    (0, 1, 1, 1.0), (0, 1, 1, 0.9),
    (1, len(VDS) - 1, len(VGS) - 1, 1.0), (1, len(VDS) - 1, len(VGS) - 1, 0.9),
    (1, 2, 2, 1.0), (0, 3, 3, 0.5),
])
def test_current_that_does_not_rise_fails(fault):
    table = _table(fault)
    print(f"vsb {VSB[fault[0]]:g} V, vds {VDS[fault[1]]:g} V, vgs {VGS[fault[2]]:g} V carries "
          f"{fault[3]:g} times the point below")
    with pytest.raises(gmid.TableError, match="does not rise with vgs"):
        table.by_density(1e-8, 1.0, 1.0, 0.6, 0.3)


# A lookup by density needs vds above the first positive grid point
@pytest.mark.parametrize("vds, fails", [(VDS[1], True), (VDS[1] + DELTA, False)])
def test_density_at_the_lowest_vds(vds, fails):
    table = _table()
    if fails:
        with pytest.raises(gmid.TableError, match="needs vds above"):
            table.by_density(1e-8, 1.0, 1.0, vds, 0.3)
    else:
        assert table.by_density(1e-8, 1.0, 1.0, vds, 0.3)["vgs"] == pytest.approx(_vgs(1e-8), abs=1e-9)


# Pair and load currents follow the tail

def test_pair_and_load_take_half_the_tail(tmp_path, monkeypatch):
    # Twice the tail doubles gm1 and the GBW that p2 must clear, which spends the second stage's budget
    logged = _stop_at(monkeypatch, 8)
    with pytest.raises(opamp.SizingError, match=r"step 5: second stage needs"):
        opamp.size(_design(tmp_path, {"tail_ratio": 4}), LIMITS, work=tmp_path / "op")
    steps = dict(logged)
    print(steps[3], steps[5], sep="\n")
    assert re.search(r"gm1 3\.5\d* uS at tt", steps[3])
    assert re.search(r"p2 = 2\.2 GBW = 1\.3\d* MHz", steps[5])
