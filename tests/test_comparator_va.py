# Verilog-A comparator model against the transistor netlist

import math
import re
from concurrent.futures import ThreadPoolExecutor

import pytest

from kimta import comparator, spice
from kimta.views import comparator_va, veriloga

from conftest import CASES, ROOT

CORNER = "tt"
LIMITS = ROOT / "signoff" / "comparator.limits.toml"
NETLIST = ROOT / "cells" / "comparator.spice"

# Figures of cells/comparator.spice of the second cut (issue 18), from signoff sim
# signoff/comparator.toml cmp_decide --corner tt --schematic and cmp_offset
# --corner tt --samples 40 --schematic (the nominal run's hysteresis). The
# model's delay comes from this file and never from the transistor run it is
# compared with.
FIGURES = CASES / "comparator_va_values.csv"

# The threshold search resolves 4.9 uV, and the nominal netlist's systematic
# threshold is not part of the model, which sits at 0. 0.2 mV holds both with
# room, and stays well under the 4 mV offset sigma that the modulator sees.
THRESHOLD_TOLERANCE_MV = 0.2
DECISION_TOLERANCE = 0.10
KNOWN_THRESHOLD = 3e-3


def _search_step_mv():
    text = (comparator.BENCHES / "threshold.inc").read_text()
    search = {name: float(re.search(rf"^let {name} = (\S+)$", text, re.MULTILINE).group(1))
              for name in ("range", "steps")}
    return 2 * search["range"] / 2 ** search["steps"] * 1e3


def _model_deck(bench, osdi):
    title, body = comparator.inlined(bench).split("\n", 1)
    vdd = comparator.load_limits(LIMITS)["vdd"]

    # Load the library before the circuit is parsed, because ngspice must know
    # the comparator_va device type when it reads the instance line. The
    # benches also judge a decision on xdut.x1 and xdut.x2, which the model
    # does not have, so the outputs are copied onto them.
    lines = [title, ".control", f"pre_osdi {osdi.resolve()}", ".endc",
             f".option {comparator.spice_options()}", f".param vdd={vdd:g}",
             ".model comparator_model comparator_va",
             f".subckt comparator {' '.join(comparator.PORTS)}",
             f"n1 {' '.join(comparator.PORTS)} comparator_model",
             "ex1 x1 vss outp vss 1",
             "ex2 x2 vss outn vss 1",
             ".ends"]
    return "\n".join(lines + [body])


def _transistor_deck(bench):
    vdd = comparator.load_limits(LIMITS)["vdd"]
    return comparator.bench_deck(bench, NETLIST.read_text().splitlines(), CORNER, vdd, comparator.spice_options())


def _run_all(jobs):
    """Run (deck, folder) jobs keyed by name in parallel, one thread each."""
    def one(item):
        name, (deck, folder) = item
        values = spice.run(deck, folder, timeout=900)
        print(f"{name}: {values}", flush=True)
        return name, values

    with ThreadPoolExecutor(max_workers=min(len(jobs), spice.cores())) as pool:
        return dict(pool.map(one, jobs.items()))


def _thresholds(folder):
    """Thresholds after a stored 0 and a stored 1 (V), from a threshold search's log."""
    found = re.findall(r"threshold after a stored ([01]): (\S+) to (\S+) V", (folder / "ngspice.log").read_text())
    return {int(stored): (float(low) + float(high)) / 2 for stored, low, high in found}


def _compiled(params, folder, name):
    va = comparator_va.write(params, folder / f"{name}.va")
    osdi = veriloga.compile(va, folder / f"{name}.osdi")
    print(f"model {name} compiled: {osdi}", flush=True)
    return osdi


@pytest.fixture(scope="module")
def figures():
    params = comparator_va.parameters(FIGURES, CORNER)
    print(f"model at {CORNER} from {FIGURES.name}: delay {params['delay'] * 1e9:g} ns, "
          f"hysteresis {params['hysteresis'] * 1e3:g} mV", flush=True)
    return params


@pytest.fixture(scope="module")
def model_runs(figures, tmp_path_factory):
    folder = tmp_path_factory.mktemp("comparator_va")

    # the model as written, at a known threshold, with doubled delay and with hysteresis
    models = {"nominal": figures, "known": {**figures, "threshold": KNOWN_THRESHOLD},
              "slow": {**figures, "delay": 2 * figures["delay"]},
              "hysteresis": {**figures, "threshold": -2e-3, "hysteresis": 1e-3}}
    osdi = {name: _compiled(params, folder, name) for name, params in models.items()}

    # run the benches on them
    cases = {"offset": ("cmp_offset", "nominal"), "decide": ("cmp_decide", "nominal"),
             "known": ("cmp_offset", "known"), "slow": ("cmp_decide", "slow"),
             "hysteresis": ("cmp_offset", "hysteresis")}
    jobs = {name: (_model_deck(bench, osdi[model]), folder / name) for name, (bench, model) in cases.items()}
    values = _run_all(jobs)
    return values, {name: folder / name for name in cases}


@pytest.fixture(scope="module")
def transistor_runs(tmp_path_factory):
    folder = tmp_path_factory.mktemp("comparator_transistor")
    print(f"transistor netlist at {CORNER}: running cmp_offset and cmp_decide", flush=True)
    jobs = {name: (_transistor_deck(f"cmp_{name}"), folder / name) for name in ("offset", "decide")}
    return _run_all(jobs)


# Against the transistor netlist

def test_model_threshold_matches_the_transistor_netlist(model_runs, transistor_runs):
    model, transistor = model_runs[0]["offset"], transistor_runs["offset"]
    print(f"threshold at {CORNER}: model {model['vos_mv']:.4f} mV, transistor {transistor['vos_mv']:.4f} mV; "
          f"hysteresis: model {model['hyst_mv']:.4f} mV, transistor {transistor['hyst_mv']:.4f} mV")
    assert model["vos_mv"] == pytest.approx(transistor["vos_mv"], abs=THRESHOLD_TOLERANCE_MV)


def test_model_decision_time_matches_the_transistor_netlist(figures, model_runs, transistor_runs):
    model, transistor = model_runs[0]["decide"], transistor_runs["decide"]
    print(f"decision time at {CORNER}: model {model['tdecide_ns']:.3f} ns from a delay of "
          f"{figures['delay'] * 1e9:g} ns, transistor {transistor['tdecide_ns']:.3f} ns")
    assert model["wrong_decisions"] == 0
    assert model["tdecide_ns"] == pytest.approx(transistor["tdecide_ns"], rel=DECISION_TOLERANCE)


# The model's own parameters

def test_known_threshold_reads_back(model_runs):
    known = model_runs[0]["known"]
    step = _search_step_mv()
    print(f"model written at {KNOWN_THRESHOLD * 1e3:g} mV: cmp_offset reads {known['vos_mv']:.4f} mV, "
          f"search step {step:.4f} mV")
    assert known["vos_mv"] == pytest.approx(KNOWN_THRESHOLD * 1e3, abs=step)


def test_doubled_delay_doubles_the_decision_time(model_runs):
    nominal, slow = model_runs[0]["decide"]["tdecide_ns"], model_runs[0]["slow"]["tdecide_ns"]
    print(f"decision time {nominal:.3f} ns, with the delay doubled {slow:.3f} ns ({slow / nominal:.3f} times)")
    assert slow / nominal == pytest.approx(2.0, rel=DECISION_TOLERANCE)


def test_hysteresis_raises_the_threshold_after_a_stored_one(model_runs):
    values, folders = model_runs
    thresholds = _thresholds(folders["hysteresis"])
    step = _search_step_mv()
    print(f"written at -2 mV with 1 mV of hysteresis: {thresholds[0] * 1e3:.4f} mV after a stored 0, "
          f"{thresholds[1] * 1e3:.4f} mV after a stored 1")
    assert values["hysteresis"]["vos_mv"] == pytest.approx(-2.0, abs=step)
    assert values["hysteresis"]["hyst_mv"] == pytest.approx(1.0, abs=step)
    assert thresholds[1] - thresholds[0] == pytest.approx(1e-3, abs=step * 1e-3)


def test_outputs_hold_through_reset(figures, tmp_path):
    osdi = _compiled(figures, tmp_path, "hold")
    vdd = comparator.load_limits(LIMITS)["vdd"]

    # A decision at +10 mV on the first falling edge, then -10 mV from the
    # middle of the next reset phase until the second falling edge
    deck = "\n".join([
        "* comparator_va: outputs through reset",
        ".control", f"pre_osdi {osdi.resolve()}", ".endc",
        f".option {comparator.spice_options()}",
        ".model comparator_model comparator_va",
        f"vdd vdd 0 {vdd:g}", "vss vss 0 0",
        f"vclk clk 0 pulse({vdd:g} 0 0.1u 1n 1n 1.952125u 3.90625u)",
        "vinp inp 0 pwl(0 0.505 3u 0.505 3.001u 0.495)",
        "vinn inn 0 pwl(0 0.495 3u 0.495 3.001u 0.505)",
        "n1 inp inn clk outp outn vdd vss comparator_model",
        ".control", "tran 10n 4.2u",
        "meas tran reset_low min v(outp) from=2.06u to=4.0u",
        "meas tran reset_high max v(outn) from=2.06u to=4.0u",
        "meas tran after find v(outp) at=4.1u",
        "print reset_low reset_high after", ".endc", ".end", ""])
    values = spice.run(deck, tmp_path / "hold", timeout=120)
    print(f"through reset: outp at least {values['reset_low']:.4f} V, outn at most {values['reset_high']:.4f} V; "
          f"outp {values['after']:.4f} V after the next falling edge")
    assert values["reset_low"] > 0.99 * vdd
    assert values["reset_high"] < 0.01 * vdd
    assert values["after"] < 0.01 * vdd


def test_generated_file_names_its_generator(figures, tmp_path):
    first = comparator_va.write(figures, tmp_path / "comparator.va").read_text().splitlines()[0]
    assert first.startswith("// Generated by kimta.views.comparator_va") and first.endswith("do not edit")
    assert str(FIGURES) in first and f"corner {CORNER}" in first


# Figures from values.csv

def test_parameters_from_the_figures(figures):
    assert figures["threshold"] == 0.0
    assert figures["delay"] == pytest.approx(21.532e-9, rel=1e-12)
    assert figures["hysteresis"] == pytest.approx(4.8828125e-6, rel=1e-12)


def _edited(tmp_path, edit):
    lines = FIGURES.read_text().splitlines(keepends=True)
    path = tmp_path / "values.csv"
    path.write_text("".join(edit(lines)))
    return path


@pytest.mark.parametrize("row", ["decision_time", "hysteresis"])
def test_missing_figure_fails(tmp_path, row):
    path = _edited(tmp_path, lambda lines: [line for line in lines if not line.startswith(f"{row},{CORNER},")])
    with pytest.raises(comparator_va.ComparatorModelError, match=rf"{re.escape(str(path))}: no {row} figure "
                                                                 rf"at corner {CORNER}"):
        comparator_va.parameters(path, CORNER)


def test_missing_file_fails(tmp_path):
    path = tmp_path / "values.csv"
    with pytest.raises(comparator_va.ComparatorModelError, match=rf"{re.escape(str(path))} not found"):
        comparator_va.parameters(path, CORNER)


@pytest.mark.parametrize("word, message", [("nan", "is not finite"), ("21.532ns", "unreadable value")])
def test_garbled_figure_fails(tmp_path, word, message):
    path = _edited(tmp_path, lambda lines: [line.replace(",21.532,", f",{word},") for line in lines])
    with pytest.raises(comparator_va.ComparatorModelError, match=rf"{re.escape(str(path))}:2: .*{message}"):
        comparator_va.parameters(path, CORNER)


def test_figure_in_an_unknown_unit_fails(tmp_path):
    path = _edited(tmp_path, lambda lines: [line.replace(",21.532,ns,", ",21.532,cycles,") for line in lines])
    with pytest.raises(comparator_va.ComparatorModelError, match=rf"{re.escape(str(path))}: decision_time at "
                                                                 rf"{CORNER} is in 'cycles'"):
        comparator_va.parameters(path, CORNER)


def test_two_figures_at_the_corner_fail(tmp_path):
    path = _edited(tmp_path, lambda lines: lines + ["decision_time,tt,7.2,ns,layout\n"])
    with pytest.raises(comparator_va.ComparatorModelError, match=rf"{re.escape(str(path))}: 2 decision_time "
                                                                 rf"figures at corner {CORNER}"):
        comparator_va.parameters(path, CORNER)


# Parameters that cannot make a model

@pytest.mark.parametrize("factor, fails", [(1.001, False), (0.999, True)])
def test_delay_just_past_the_output_edge(figures, tmp_path, factor, fails):
    lead = figures["rise_time"] * math.log(10) / math.log(9)
    params = {**figures, "delay": lead * factor}
    if fails:
        with pytest.raises(comparator_va.ComparatorModelError, match="is not longer than"):
            comparator_va.write(params, tmp_path / "comparator.va")
        assert not (tmp_path / "comparator.va").exists()
    else:
        assert comparator_va.write(params, tmp_path / "comparator.va").is_file()


@pytest.mark.parametrize("name, value", [("delay", 0.0), ("rise_time", -1e-10), ("hysteresis", float("nan")),
                                         ("threshold", None)])
def test_unusable_parameter_fails(figures, tmp_path, name, value):
    with pytest.raises(comparator_va.ComparatorModelError, match=rf"model parameter {name} is"):
        comparator_va.write({**figures, name: value}, tmp_path / "comparator.va")
    assert not (tmp_path / "comparator.va").exists()
