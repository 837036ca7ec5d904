# Comparator testbenches on a behavioural comparator

import math
import re
import tomllib

import pytest

from kimta import comparator, spice

from conftest import CASES, ROOT

BENCHES = ROOT / "benches" / "comparator"
DECKS = ("cmp_offset", "cmp_decide", "cmp_kick")
VDD = 1.8
PERIOD = 3.90625e-6
HOLD = 1e-12
INCLUDE = re.compile(r"^[ \t]*\.include[ \t]+(\S+)[ \t]*$", re.MULTILINE | re.IGNORECASE)
END = re.compile(r"^[ \t]*\.end[ \t]*$", re.MULTILINE | re.IGNORECASE)


def _options():
    config = ROOT / "signoff" / "comparator.toml"
    if not config.exists():
        return "method=gear reltol=1e-4"
    with config.open("rb") as file:
        return tomllib.load(file).get("spice", {}).get("options", "")


def _limit(row):
    with (ROOT / "signoff" / "comparator.limits.toml").open("rb") as file:
        rows = tomllib.load(file)["spec"]
    return next(spec for spec in rows if spec["name"] == row)["max"]


def _search_step():
    text = (BENCHES / "threshold.inc").read_text()
    search = {name: float(re.search(rf"^let {name} = (\S+)$", text, re.MULTILINE).group(1))
              for name in ("range", "steps")}
    return 2 * search["range"] / 2 ** search["steps"]


def _model(**settings):
    text = (CASES / "behavioural_comparator.spice").read_text()
    for name, value in settings.items():
        text, count = re.subn(rf"(\s{name}=)\S+", rf"\g<1>{value}", text, count=1)
        assert count, f"the behavioural comparator has no parameter {name}"
    return text




def _deck(bench, model):
    title, body = comparator.inlined(bench).split("\n", 1)
    option = _options()
    lines = [title, f".param vdd={VDD}"] + ([f".option {option}"] if option else [])

    # Place the model ahead of .end, because ngspice reads nothing after it
    return "\n".join(lines + [END.sub("", body).rstrip(), model.rstrip(), ".end", ""])


def _run(bench, tmp_path, model=None, **settings):
    deck = _deck(bench, model if model is not None else _model(**settings))
    print(f"{bench}: {settings or 'model as given'}")
    return spice.run(deck, tmp_path / bench, timeout=120)


# Threshold search

@pytest.mark.parametrize("vos, hyst", [(7.3, 1.2), (7.3, -1.2), (-4.1, 2.5), (-4.1, -2.5)],
                         ids=["stored_one_lowers", "stored_one_raises", "negative_offset_lowers",
                              "negative_offset_raises"])
def test_offset_finds_threshold_and_hysteresis(tmp_path, vos, hyst):
    values = _run("cmp_offset", tmp_path, vos=f"{vos}m", hyst=f"{hyst}m")
    step = _search_step() * 1e3
    print(f"vos {values['vos_mv']:.4f} mV, hysteresis {values['hyst_mv']:.4f} mV; "
          f"planted {vos} mV and {abs(hyst)} mV, search step {step:.4f} mV")
    assert values["vos_mv"] == pytest.approx(vos, abs=step)
    assert values["hyst_mv"] == pytest.approx(abs(hyst), abs=step)


@pytest.mark.parametrize("hyst", [0.6, -0.6], ids=["stored_one_lowers", "stored_one_raises"])
def test_hysteresis_over_the_limit_reads_over_it(tmp_path, hyst):
    values = _run("cmp_offset", tmp_path, hyst=f"{hyst}m")
    limit = _limit("hysteresis")
    print(f"hysteresis {values['hyst_mv']:.4f} mV, planted {abs(hyst)} mV, limit {limit} mV")
    assert values["hyst_mv"] > limit
    assert values["hyst_mv"] == pytest.approx(abs(hyst), abs=_search_step() * 1e3)


# Wrong decisions

def test_hysteresis_gives_wrong_decisions(tmp_path):
    values = _run("cmp_decide", tmp_path, hyst="2m")
    print(f"wrong decisions {values['wrong_decisions']:g} with 2 mV of hysteresis, expected some")
    assert values["wrong_decisions"] > 0


def test_no_hysteresis_gives_no_wrong_decisions(tmp_path):
    values = _run("cmp_decide", tmp_path, vos="3m")
    print(f"wrong decisions {values['wrong_decisions']:g} without hysteresis, expected 0")
    assert values["wrong_decisions"] == 0


def test_unresolved_trials_count_as_wrong(tmp_path):
    # Leave overdrives under 0.4 mV unresolved. The search then puts both
    # thresholds at +0.4 mV, so only the two trials 0.5 mV below the mean (at
    # -0.1 mV) stay unresolved. Their outputs still hold the stored 0 or 1,
    # and only the split check of x1 and x2 counts the one after a stored 0.
    values = _run("cmp_decide", tmp_path, deadband="0.4m")
    print(f"wrong decisions {values['wrong_decisions']:g} with a 0.4 mV deadband, expected 2")
    assert values["wrong_decisions"] == 2


# Energy per decision

@pytest.mark.parametrize("cclk, rload", [(50e-15, None), (None, 100e6), (50e-15, 100e6)],
                         ids=["clock", "supply", "both"])
def test_energy_adds_clock_and_supply_terms(tmp_path, cclk, rload):
    settings = {}
    expected = 0.0
    if cclk:
        settings["cclk"] = cclk
        expected += cclk * VDD ** 2
    if rload:
        settings["rload"] = rload
        expected += VDD ** 2 / rload * PERIOD
    values = _run("cmp_decide", tmp_path, **settings)
    print(f"energy {values['energy_fj']:.2f} fJ, hand calculation {expected * 1e15:.2f} fJ")
    assert values["energy_fj"] == pytest.approx(expected * 1e15, rel=0.05)


# Decision time

@pytest.mark.parametrize("tau_p, tau_n", [(100e-9, 40e-9), (40e-9, 100e-9)], ids=["outp_slower", "outn_slower"])
def test_decision_time_reads_the_slower_output(tmp_path, tau_p, tau_n):
    # Allow 2 %, which is far inside the factor of 2.5 between the two outputs
    values = _run("cmp_decide", tmp_path, tau_p=tau_p, tau_n=tau_n)
    expected = max(tau_p, tau_n) * math.log(10) * 1e9
    print(f"decision time {values['tdecide_ns']:.2f} ns, slower output to 90 % {expected:.2f} ns (2 %)")
    assert values["tdecide_ns"] == pytest.approx(expected, rel=0.02)


@pytest.mark.parametrize("hyst", [4, -4], ids=["stored_one_lowers", "stored_one_raises"])
def test_decision_overdrive_clears_the_worse_threshold(tmp_path, hyst):
    # A timed decision on the wrong side leaves its output low, so its measure
    # fails and the run raises
    values = _run("cmp_decide", tmp_path, vos="3m", hyst=f"{hyst}m", tau_p=50e-9, tau_n=50e-9)
    expected = 50 * math.log(10)
    print(f"decision time {values['tdecide_ns']:.2f} ns with {hyst} mV of hysteresis, expected {expected:.2f} ns")
    assert values["tdecide_ns"] == pytest.approx(expected, rel=0.02)


# Kickback

def _share(coupling):
    return VDD * coupling / (coupling + HOLD) * 1e3


@pytest.mark.parametrize("ckickp, ckickn", [(3e-15, 1e-15), (1e-15, 3e-15)], ids=["inp_larger", "inn_larger"])
def test_clock_kick_follows_charge_sharing(tmp_path, ckickp, ckickn):
    values = _run("cmp_kick", tmp_path, ckickp=ckickp, ckickn=ckickn)
    expected = {"kick_mv": abs(_share(ckickp) - _share(ckickn)),
                "kick_cm_mv": max(_share(ckickp), _share(ckickn)),
                "kick_stiff_mv": _share(ckickp)}
    for name, value in expected.items():
        print(f"{name} {values[name]:.4f} mV, charge sharing {value:.4f} mV")
    for name, value in expected.items():
        assert values[name] == pytest.approx(value, rel=0.01)


@pytest.mark.parametrize("side", ["kick_up", "kick_down"])
def test_kick_takes_the_worst_overdrive(tmp_path, side):
    # The kick node swings by the held overdrive, positive or negative only
    values = _run("cmp_kick", tmp_path, ckick=20e-15, **{side: 1})
    expected = 0.2 * 20e-15 / (20e-15 + HOLD) * 1e3
    for name in ("kick_mv", "kick_cm_mv", "kick_stiff_mv"):
        print(f"{name} {values[name]:.4f} mV, at 200 mV overdrive {expected:.4f} mV")
    for name in ("kick_mv", "kick_cm_mv", "kick_stiff_mv"):
        assert values[name] == pytest.approx(expected, rel=0.01)

    # The kick at 1 and 5 mV is the one at 5 mV
    small = 0.005 * 20e-15 / (20e-15 + HOLD) * 1e3
    print(f"kick_small_mv {values['kick_small_mv']:.5f} mV, at 5 mV overdrive {small:.5f} mV")
    assert values["kick_small_mv"] == pytest.approx(small, rel=0.02)


# Failing inputs

@pytest.mark.parametrize("vos", ["-100m", "100m"], ids=["always_one", "always_zero"])
def test_threshold_outside_the_search_fails(tmp_path, vos):
    with pytest.raises(spice.SpiceError) as failure:
        _run("cmp_offset", tmp_path, vos=vos)
    print(f"threshold at {vos}V: {failure.value}")


def test_unresolved_outputs_fail_or_are_all_wrong(tmp_path):
    try:
        values = _run("cmp_decide", tmp_path, resolve=0)
    except spice.SpiceError as failure:
        print(f"never resolved: {failure}")
        return
    print(f"never resolved: wrong decisions {values['wrong_decisions']:g}, expected 16")
    assert values["wrong_decisions"] == 16


def test_an_output_short_of_90_percent_fails(tmp_path):
    # outp stops at 79% of the supply, past half but short of the 90% edge
    with pytest.raises(spice.SpiceError) as failure:
        _run("cmp_decide", tmp_path, peak_p=0.79)
    print(f"outp at 79% of the supply: {failure.value}")


def _without_vss_port():
    text = _model()
    assert " outn vdd vss " in text
    return text.replace(" outn vdd vss ", " outn vdd ", 1)


def _without_ends():
    text = _model()
    assert ".ends" in text
    return text.replace(".ends", "")


@pytest.mark.parametrize("bench", DECKS)
@pytest.mark.parametrize("garble", [_without_vss_port, _without_ends], ids=["missing_port", "missing_ends"])
def test_garbled_model_fails(tmp_path, bench, garble):
    with pytest.raises(spice.SpiceError) as failure:
        _run(bench, tmp_path, model=garble())
    print(f"{garble.__name__}: {failure.value}")


# Deck rules

@pytest.mark.parametrize("bench", DECKS)
def test_every_deck_follows_the_deck_rules(bench):
    text = (BENCHES / f"{bench}.sp").read_text()
    included = [name.strip("\"'") for name in INCLUDE.findall(text)]
    inlined = comparator.inlined(bench)
    print(f"{bench}: includes {included or 'nothing'}")
    assert text.startswith(f"* {bench}:")
    for name in included:
        assert (BENCHES / name).resolve().parent == BENCHES.resolve()
        assert not END.search((BENCHES / name).read_text())
    assert not INCLUDE.search(inlined)
    assert not re.search(r"^\s*\.(lib|model|subckt)\b", inlined, re.MULTILINE | re.IGNORECASE)
    assert re.search(r"^v\w*\s+vdd\s+0\s+(dc\s+)?\{vdd\}\s*$", inlined, re.MULTILINE | re.IGNORECASE)
    assert not re.search(r"^v\w*\s+vdd\s+0\s+(dc\s+)?[-+.0-9]", inlined, re.MULTILINE | re.IGNORECASE)
