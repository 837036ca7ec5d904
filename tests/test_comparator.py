# Comparator sizer and netlist

import math
import re
import statistics
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import pytest

from kimta import comparator, netlist, pdk, spice
from kimta.sizer import SizingError

from conftest import ROOT, subcircuit_body

DESIGN = ROOT / "designs" / "comparator.toml"
LIMITS = ROOT / "signoff" / "comparator.limits.toml"
SAMPLES = 40

# 95% band of a sigma estimated from 40 samples, from the chi-square
# distribution with 39 degrees of freedom (23.654 and 58.120)
BAND = (math.sqrt(23.654 / 39), math.sqrt(58.120 / 39))


def _netlist(out):
    return (Path(out) / "cells" / "comparator.spice").read_text()


def _deck(bench, text, corner="tt", options=None, edits=(), library=None):
    vdd = comparator.load_limits(LIMITS)["vdd"]
    deck = comparator.bench_deck(bench, text.splitlines(), corner, vdd, options or comparator.spice_options())
    for old, new in edits:
        assert old in deck, old
        deck = deck.replace(old, new)
    if library:
        deck = re.sub(r"^(\.lib \S+) tt$", rf"\1 {library}", deck, count=1, flags=re.MULTILINE)
    return deck


# Offset prediction

def test_pair_offset_by_hand(comparator_sized):
    sizing, _ = comparator_sized
    m1 = sizing["devices"]["M1"]
    hand = 5.856e-3 * math.sqrt(2) / math.sqrt(m1["w"] * m1["l"] * m1["fingers"])
    predicted = sizing["steps"]["1"]["pair_sigma_v"]
    print(f"pair alone: A_VT sqrt(2)/sqrt(W L) = {hand * 1e3:.3f} mV, sizer {predicted * 1e3:.3f} mV")
    assert predicted == pytest.approx(hand, rel=1e-9)


def test_injected_pair_offset_moves_the_threshold_one_for_one(comparator_sized):
    # An offset on M1's gate is exactly an input offset, since no other gate sits on an input
    sizing, _ = comparator_sized
    gain = sizing["steps"]["2"]["gains"]["M1"]
    step = 2 * 0.04 / 2 ** 14 / sizing["inputs"]["injection"]
    print(f"threshold gain of the input pair {gain:.4f}, expected 1 within {step:.4f}")
    assert gain == pytest.approx(1.0, abs=step)


def _sample(job):
    text, seed, folder = job
    deck = _deck("cmp_offset", text, library="tt_mm",
                 edits=[(".option ", f".option seed={seed} ")])
    return spice.run(deck, folder, timeout=600)["vos_mv"]


def test_offset_prediction_within_the_band_of_40_samples(comparator_sized, tmp_path):
    sizing, out = comparator_sized
    jobs = [(_netlist(out), seed, tmp_path / f"sample_{seed}") for seed in range(1, SAMPLES + 1)]
    with ThreadPoolExecutor(max_workers=min(SAMPLES, spice.cores())) as pool:
        offsets = list(pool.map(_sample, jobs))
    measured = statistics.stdev(offsets)
    predicted = sizing["checked"]["rows"]["offset_sigma"]["tt"]
    low, high = measured / BAND[1], measured / BAND[0]
    print(f"40 samples: sigma {measured:.3f} mV, mean {statistics.mean(offsets):.3f} mV; predicted "
          f"{predicted:.3f} mV; the band puts the true sigma between {low:.3f} and {high:.3f} mV")
    assert low <= predicted <= high


# Netlist

def test_netlist_has_no_multiplier_and_no_ideal_element(comparator_sized):
    _, out = comparator_sized
    body = subcircuit_body(Path(out) / "cells" / "comparator.spice", "comparator")
    assert body
    for line in body:
        words = line.split()
        assert words[0].startswith("X"), line
        assert words[5].startswith("sky130_fd_pr__"), line
        assert not re.search(r"\bm\s*=", line), line
        assert all(f"{key}=" in line for key in ("ad", "as", "pd", "ps")), line


def _diffusion(text):
    """Drain and source area per net, from every instance's ad and as."""
    areas = {}
    for line in text.splitlines():
        words = line.split()
        if not words or not words[0].startswith("X"):
            continue
        values = dict(word.split("=") for word in words[6:])
        for net, key in ((words[1], "ad"), (words[3], "as")):
            areas[net] = areas.get(net, 0.0) + float(values[key])
    return areas


def test_both_halves_carry_equal_diffusion(comparator_sized):
    _, out = comparator_sized
    areas = _diffusion(_netlist(out))
    for first, second in (("d1", "d2"), ("p1", "p2"), ("x1", "x2"), ("b1", "b2"), ("outp", "outn"), ("sp", "sn")):
        print(f"{first} {areas[first]:.4f} um2, {second} {areas[second]:.4f} um2")
        assert areas[first] == pytest.approx(areas[second], rel=1e-9)


def test_diffusion_area_by_hand(comparator_sized):
    sizing, out = comparator_sized

    # d1: three strips of the quad (both ends of ABBA, the middle of BAAB) and MR1's drain
    devices = sizing["devices"]
    strip = 0.37
    pair = 3 * devices["M1"]["w"] * strip
    reset = devices["MR1"]["w"] * strip
    hand = pair + reset
    print(f"d1 diffusion by hand {hand:.4f} um2, netlist {_diffusion(_netlist(out))['d1']:.4f} um2")
    assert _diffusion(_netlist(out))["d1"] == pytest.approx(hand, rel=1e-6)


@pytest.mark.parametrize("count, dummies, expected", [
    (1, False, [(1.0, 1.0)]),
    (2, False, [(0.5, 1.0), (0.5, 1.0)]),
    (3, False, [(0.5, 1.0), (0.5, 1.0), (1.0, 1.0)]),
    (2, True, [(0.5, 0.5), (0.5, 0.5)]),
    (0, False, []),
])
def test_row_shares(count, dummies, expected):
    assert netlist.row_shares(count, dummies) == expected


def test_junction_text_by_hand():
    # a finger of 2 um with a shared drain and its own source strip of 0.37 um
    assert netlist.junction_text(2.0, 0.5, 1.0) == "ad=0.37 as=0.74 pd=2.37 ps=4.74"


def test_injection_moves_only_one_device():
    lines = [".subckt comparator inp inn clk outp outn vdd vss", "XM3_1 x1 x2 d1 vdd model w=1 l=1",
             "XM3_2 x1 x2 d1 vdd model w=1 l=1", "XM4_1 x2 x1 d2 vdd model w=1 l=1", ".ends"]
    changed = comparator.injected_lines(lines, "M3", 0.01)
    assert changed[1].split()[2] == changed[2].split()[2] == "x2_injected"
    assert changed[3] == lines[3]
    assert changed[-2] == "Vinjected x2_injected x2 dc 0.01" and changed[-1] == ".ends"
    with pytest.raises(SizingError, match="step 2: no instance of M9"):
        comparator.injected_lines(lines, "M9", 0.01)


# Worst pick

@pytest.mark.parametrize("values, expected", [
    ({"tt": 1.0, "ss_hot": 2.0, "ff_cold": 1.5}, ("ss_hot", 2.0)),
    ({"tt": 2.0, "ss_hot": 1.0, "ff_cold": 1.5}, ("tt", 2.0)),
    ({"tt": -3.0, "ss_hot": -1.0}, ("ss_hot", -1.0)),
])
def test_worst_takes_the_greatest(values, expected):
    assert comparator.worst(values) == expected


def test_worst_of_nothing_fails():
    with pytest.raises(SizingError, match="no values"):
        comparator.worst({})


@pytest.mark.parametrize("row", sorted(comparator.ROWS))
def test_a_row_just_past_its_limit_is_a_miss(row):
    limit = comparator.load_limits(LIMITS)[row]
    just_past = limit * 1.001 if limit else 1.0
    assert comparator.judge({"tt": limit, "ss_hot": limit * 0.5}, limit) == ("tt", limit, True)
    assert comparator.judge({"tt": limit * 0.5, "ss_hot": just_past}, limit) == ("ss_hot", just_past, False)


# Tail-capacitor units within the budgets

ENERGY, DECISION = 180.0, 500.0


def test_a_count_just_past_the_energy_budget_is_refused():
    figures = {1: (2.9, 150.0, 400.0, 0), 2: (2.6, ENERGY, 100.0, 0), 3: (2.4, ENERGY * 1.001, 60.0, 0)}
    chosen = comparator.choose_units(figures, ENERGY, DECISION)
    print(f"3 units at {ENERGY * 1.001:.2f} fJ against {ENERGY:g} fJ refused, {chosen} units chosen")
    assert chosen == 2


def test_a_count_just_past_the_decision_budget_is_refused():
    figures = {1: (2.0, 150.0, DECISION * 1.001, 0), 2: (2.5, 160.0, DECISION, 0)}
    chosen = comparator.choose_units(figures, ENERGY, DECISION)
    print(f"1 unit at {DECISION * 1.001:.1f} ns against {DECISION:g} ns refused, {chosen} units chosen")
    assert chosen == 2


def test_a_count_with_a_wrong_decision_is_refused():
    figures = {1: (2.0, 150.0, 300.0, 1), 2: (2.5, 160.0, 100.0, 0)}
    assert comparator.choose_units(figures, ENERGY, DECISION) == 2


@pytest.mark.parametrize("order", [(2, 4), (4, 2)])
def test_the_lesser_kick_within_the_budgets_wins(order):
    figures = {2: (2.7, 160.0, 80.0, 0), 4: (2.2, 175.0, 40.0, 0)}
    chosen = comparator.choose_units({units: figures[units] for units in order}, ENERGY, DECISION)
    print(f"counts in the order {order}: {chosen} units chosen")
    assert chosen == 4


@pytest.mark.parametrize("order", [(2, 3), (3, 2)])
def test_equal_kicks_give_the_fewer_units(order):
    figures = {2: (2.5, 160.0, 80.0, 0), 3: (2.5, 165.0, 60.0, 0)}
    assert comparator.choose_units({units: figures[units] for units in order}, ENERGY, DECISION) == 2


def test_every_count_with_a_wrong_decision_stops_the_sizer():
    figures = {1: (2.0, 150.0, 300.0, 1), 2: (2.5, 160.0, 100.0, 2)}
    with pytest.raises(SizingError, match="step 6: every tail count makes wrong decisions") as error:
        comparator.choose_units(figures, ENERGY, DECISION)
    print(error.value)


@pytest.mark.parametrize("order", [(2, 3, 4), (4, 3, 2)])
def test_over_the_energy_budget_the_least_kick_in_time_wins(order):
    figures = {2: (2.8, 384.6, DECISION * 1.001, 0), 3: (3.8, 388.7, 177.0, 0), 4: (4.6, 395.7, 85.5, 0)}
    chosen = comparator.choose_units({units: figures[units] for units in order}, ENERGY, DECISION)
    print(f"counts in the order {order}, none within {ENERGY:g} fJ: {chosen} units chosen")
    assert chosen == 3


@pytest.mark.parametrize("order", [(1, 3), (3, 1)])
def test_no_count_within_the_decision_budget_gives_the_least_energy(order):
    figures = {1: (2.0, 230.0, 900.0, 0), 3: (2.6, 210.0, 600.0, 0)}
    assert comparator.choose_units({units: figures[units] for units in order}, ENERGY, DECISION) == 3


@pytest.mark.parametrize("figures", [
    {},
    {None: (2.0, 150.0, 80.0, 0)},
    {0: (2.0, 150.0, 80.0, 0)},
    {1: (2.0, 150.0, 80.0)},
    {1: (2.0, 150.0, 80.0, 0), 2: (2.0, math.nan, 80.0, 0)},
], ids=["empty", "no count", "zero units", "no wrong decisions", "nan energy"])
def test_garbled_unit_figures_fail(figures):
    with pytest.raises(SizingError, match="step 6") as error:
        comparator.choose_units(figures, ENERGY, DECISION)
    print(error.value)


# Failing inputs

def _edited(tmp_path, source, old, new, name):
    text = Path(source).read_text()
    assert old in text
    path = tmp_path / name
    path.write_text(text.replace(old, new))
    return path


def test_design_without_the_input_pair_fails(tmp_path):
    text = DESIGN.read_text()
    start = text.index("[device.M1]")
    end = text.index("# Reset of the pair drains")
    path = tmp_path / "no_pair.toml"
    path.write_text(text[:start] + text[end:].replace('devices = ["M1", "M2"]\n', 'devices = []\n'))
    with pytest.raises(Exception, match=re.escape(str(path))) as error:
        comparator.size(path, LIMITS, tmp_path / "runs")
    print(error.value)


def test_limits_without_a_row_fail(tmp_path):
    text = LIMITS.read_text()
    start = text.index('name = "kickback"')
    start = text.rindex("[[spec]]", 0, start)
    end = text.index("[[spec]]", start + 1)
    path = tmp_path / "limits.toml"
    path.write_text(text[:start] + text[end:])
    with pytest.raises(SizingError, match=re.escape(f"{path}: row kickback")) as error:
        comparator.size(DESIGN, path, tmp_path / "runs")
    print(error.value)


@pytest.mark.parametrize("old, new, message", [
    ("tail_capacitor_units = [2, 5]", "tail_capacitor_units = [0, 5]", "a tail capacitor needs a unit a side"),
    ("tail_capacitor_units = [2, 5]", "tail_capacitor_units = [5, 2]", "tail_capacitor_units must be"),
    ('stage = "tail_capacitor"', 'stage = "strongarm"', "stage 'strongarm' is not one the sizer knows"),
    ("tail_capacitor_units = [2, 5]", "tail_capacitor_units = [-1, 5]", "a tail capacitor needs a unit a side"),
    ("tail_capacitor_units = [2, 5]", "tail_capacitor_units = [1.5, 5]", "tail_capacitor_units must be"),
    ("tail_capacitor_units = [2, 5]", "tail_units = [2, 5]", "has no 'tail_capacitor_units'"),
    ("second_stage_options = [[1.0, 0.5],", "second_stage_options = [[1.0, 0.0],", "second_stage_options must"),
    ("second_stage_options = [[1.0, 0.5], [1.0, 1.0], [2.0, 1.0]]", "second_stage_options = []",
     "second_stage_options must"),
    ("common_mode_window = [0.4, 0.6]", "common_mode_window = [0.55, 0.6]", "common_mode_window must"),
], ids=["zero tail units", "reversed range", "unknown stage", "negative tail units", "fractional tail units",
        "missing tail units", "zero length", "no options", "window off the common mode"])
def test_a_wrong_stage_input_fails_and_names_the_file(tmp_path, old, new, message):
    path = _edited(tmp_path, DESIGN, old, new, "wrong_stage.toml")
    with pytest.raises(SizingError, match=re.escape(f"{path}: ") + ".*" + re.escape(message)) as error:
        comparator.load_inputs(path)
    print(error.value)


def test_unknown_kit_fails(tmp_path):
    path = _edited(tmp_path, DESIGN, 'kit = "sky130"', 'kit = "nokit"', "nokit.toml")
    with pytest.raises(Exception, match=re.escape(str(path)) + ".*unknown kit 'nokit'") as error:
        comparator.size(path, LIMITS, tmp_path / "runs")
    print(error.value)


def test_benches_run_at_the_design_inputs():
    found = comparator.bench_conditions()
    inputs = comparator.load_inputs(DESIGN)[1]
    for key, places in found.items():
        for path, value in places:
            print(f"{key}: {Path(path).name} {value:g}, design file {inputs[key]:g}")
    assert len(found["clock_frequency"]) == 4 and len(found["source_capacitance"]) == 2
    comparator.check_conditions(inputs)


@pytest.mark.parametrize("key, factor", [("clock_frequency", 1.001), ("input_common_mode", 0.999),
                                         ("source_capacitance", 2.0)])
def test_a_bench_off_the_design_inputs_fails(key, factor):
    inputs = dict(comparator.load_inputs(DESIGN)[1])
    inputs[key] *= factor
    with pytest.raises(SizingError, match=f"{key} = "):
        comparator.check_conditions(inputs)


def test_a_bench_without_its_condition_fails(tmp_path):
    (tmp_path / "threshold.inc").write_text("let period = 3.90625u\n")
    (tmp_path / "cmp_kick.sp").write_text("choldp inp 0 1p\n")
    with pytest.raises(SizingError, match="no line matching"):
        comparator.bench_conditions(tmp_path)
    with pytest.raises(SizingError, match="not a SPICE number"):
        comparator.spice_number("1q")


def test_missing_and_garbled_inputs_fail(tmp_path):
    with pytest.raises(Exception, match="design file not found"):
        comparator.size(tmp_path / "absent.toml", LIMITS, tmp_path / "runs")
    garbled = tmp_path / "garbled.toml"
    garbled.write_text("kit = \n")
    with pytest.raises(Exception, match="not valid TOML"):
        comparator.size(garbled, LIMITS, tmp_path / "runs")
    with pytest.raises(SizingError, match="limits file not found"):
        comparator.size(DESIGN, tmp_path / "absent.toml", tmp_path / "runs")
    with pytest.raises(SizingError, match="sign-off configuration not found"):
        comparator.spice_options(tmp_path / "absent.toml")


def test_failed_run_names_the_step_that_chose_the_device(comparator_sized, tmp_path):
    sizing, out = comparator_sized
    text = re.sub(r"^(XM7_\d+ .* w=)\S+ l=\S+", r"\g<1>0.42 l=20", _netlist(out), flags=re.MULTILINE)
    with pytest.raises(SizingError, match=r"step 2: kickback run at ss_hot failed"):
        comparator.bench_runs(sizing, {"ss_hot": ("cmp_kick", "ss_hot", text.splitlines())}, tmp_path, "kickback run",
                              "6")


# Convergence on the nominal netlist

FINE = [("let steps = 14", "let steps = 17")]


def test_threshold_holds_when_reltol_is_cut_tenfold(comparator_sized, tmp_path):
    # A mismatch sample, because the nominal threshold sits at the search's
    # first midpoint and could not move whatever the tolerance
    _, out = comparator_sized
    options = comparator.spice_options()
    reltol = re.search(r"reltol=(\S+)", options).group(1)
    tighter = options.replace(f"reltol={reltol}", f"reltol={float(reltol) / 10:g}")
    thresholds = {}
    for name, chosen in ((f"reltol {reltol}", options), (f"reltol {float(reltol) / 10:g}", tighter)):
        seeded = [(".option ", ".option seed=1 ")] + FINE
        deck = _deck("cmp_offset", _netlist(out), options=chosen, edits=seeded, library="tt_mm")
        thresholds[name] = spice.run(deck, tmp_path / name.replace(" ", "_"))["vos_mv"]
    values = list(thresholds.values())
    shift = abs(values[0] - values[1]) * 1e3
    print(f"threshold of mismatch sample 1: {thresholds}; moved {shift:.2f} uV")
    assert shift < 10


def test_decisions_at_quarter_millivolt_have_the_right_sign(comparator_sized, tmp_path):
    _, out = comparator_sized
    edits = FINE + [(f"let offsets[{index}] = {value}", f"let offsets[{index}] = 0.25m")
                    for index, value in enumerate(("0.5m", "1m", "2m", "5m"))]
    values = spice.run(_deck("cmp_decide", _netlist(out), edits=edits), tmp_path / "quarter")
    print(f"wrong decisions at 0.25 mV each side, after a stored 0 and a stored 1: {values['wrong_decisions']:g}")
    assert values["wrong_decisions"] == 0


def test_wiring_allowance_on_the_clocks_by_hand(comparator_sized):
    # clkb swings rail to rail in every cycle, and the bench counts vdd times
    # the charge that clk delivers, so each fF on them costs C vdd squared
    sizing, _ = comparator_sized
    hand = 2 * sizing["inputs"]["wiring_allowance"] * 1.8 ** 2 * 1e15
    measured = sizing["steps"]["5"]["allowance_fj"]["clk and clkb"]
    print(f"allowance on clk and clkb: {measured:.2f} fJ from two cmp_decide runs, 2 C vdd^2 = {hand:.2f} fJ")
    assert measured == pytest.approx(hand, rel=0.1)


def test_every_device_named_its_step(comparator_sized):
    sizing, _ = comparator_sized
    for name, device in sizing["devices"].items():
        assert device["step"] in {"1", "2", "3", "4", "5", "6"}, name


def test_vth_sigma_of_a_short_nfet_carries_the_kit_factor():
    plain = 3.356e-3 / math.sqrt(0.42 * 0.15)
    factor = (0.008 * 8 / 0.15 + 0.992) * (0.035 * 7 / 0.42 + 0.965) * (0.001 * 56 / 0.063 + 0.999)
    assert pdk.vth_sigma("nfet_01v8", 0.42, 0.15) == pytest.approx(plain * factor)
    assert pdk.vth_sigma("pfet_01v8", 0.42, 0.15) == pytest.approx(5.856e-3 / math.sqrt(0.063))


def test_allowance_capacitors_keep_their_own_names():
    # With stored wiring in the design, the energy step once named its allowance on d1
    # exactly as the stored wire on d1, and ngspice refused the deck.
    stored = comparator.wiring_lines({"d1": 2.1e-14, "inp_d2": 1.2e-16})
    extra = comparator.wiring_lines({"d1": 2e-15}, "allowance")
    names = [line.split()[0].lower() for line in stored + extra]
    print(f"capacitors {names}")
    assert len(names) == len(set(names))
    assert stored[1].split()[1:3] == ["inp", "d2"]


# First stage's gain

def test_first_stage_gain_by_its_charge(comparator_sized, tmp_path):
    # Each drain integrates gm over the time that the latch takes to fire,
    # so the gain is the charge-weighted gm/ID of M1 times the drain's swing
    # (its integrated charge over its capacitance)
    sizing, _ = comparator_sized
    lines = comparator.candidate(sizing, None, DESIGN)
    device = "@m.xdut.xm1_1.msky130_fd_pr__pfet_01v8"
    vdd = comparator.load_limits(LIMITS)["vdd"]
    deck = "\n".join(["first stage gain at the latch's firing"] + spice.corner_lines("tt")
                     + [f".option {comparator.spice_options()}"] + lines + [
        f"vdd vdd 0 {vdd:g}", "vss vss 0 0", "vinp inp 0 0.5", "vinn inn 0 0.5",
        f"vclk clk 0 pulse({vdd:g} 0 100n 1n 1n 1u 2u)",
        "xdut inp inn clk outp outn vdd vss comparator",
        f".save v(xdut.d1) v(xdut.p1) {device}[gm] {device}[id]",
        ".control", "tran 0.05n 400n",
        f"let gm = {device}[gm]", f"let id = abs({device}[id])",
        f"meas tran tfire when v(xdut.p1)={vdd / 2:g} fall=1",
        "meas tran vd find v(xdut.d1) at=tfire",
        "meas tran qgm integ gm from=100n to=tfire",
        "meas tran qid integ id from=100n to=tfire",
        "let gain = qgm / qid * vd", "echo \"gain = $&gain\"", "echo \"vd = $&vd\"", "quit", ".endc", ".end"])
    values = spice.run(deck, tmp_path / "gain")
    gains = sizing["checked"]["gains"]
    measured = gains["M1"] / gains["M7"]
    print(f"drain at {values['vd']:.3f} V when p1 falls through half the supply; gm/ID times that swing gives "
          f"{values['gain']:.2f}, the threshold gains of M1 and M7 give {measured:.2f}")
    assert 0.7 < values["gain"] / measured < 1.4


def test_a_starting_count_outside_the_range_fails(tmp_path):
    text = DESIGN.read_text()
    start = text.index("[device.MCT1]")
    end = text.index("[device.MCT2]")
    path = tmp_path / "start.toml"
    path.write_text(text[:start] + text[start:end].replace("fingers = 2", "fingers = 7") + text[end:])
    with pytest.raises(SizingError, match=re.escape(f"step 2: {path}: MCT1 starts the sizer with 7 units")) as error:
        comparator.size(path, LIMITS, tmp_path / "runs")
    print(error.value)
