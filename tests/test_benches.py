# Testbench methods on a behavioural op-amp

import cmath
import math
import re

import pytest

from kimta import spice

from conftest import CASES, ROOT

BENCHES = ROOT / "benches" / "opamp"
GM1, R1, C1, GM2, R2, C2, CIN, CLOAD = 1.75e-6, 1e9, 1e-12, 20e-6, 100e3, 5e-12, 1e-12, 5e-12


def _run(bench, tmp_path):
    deck = (BENCHES / f"{bench}.sp").read_text().replace("{vdd}", "1.8")
    title, rest = deck.split("\n", 1)
    model = (CASES / "ideal_opamp.spice").read_text()
    return spice.run(f"{title}\n{model}\n{rest}", tmp_path / bench, timeout=120)


def _loop(frequency):
    s = 2j * math.pi * frequency
    first = GM1 / (1 / R1 + s * C1)
    second = GM2 / (1 / R2 + s * (C2 + CLOAD + CIN))
    return first * second


def test_op_reads_supply_current(tmp_path):
    values = _run("op", tmp_path)
    assert values["idd_ua"] == pytest.approx(1.8 / 1.2e6 * 1e6, rel=1e-3)


def test_loop_matches_the_loaded_two_pole_loop(tmp_path):
    values = _run("loop", tmp_path)
    low, high = 1.0, 1e9
    for _ in range(200):
        middle = math.sqrt(low * high)
        low, high = (middle, high) if abs(_loop(middle)) > 1 else (low, middle)
    ugb = math.sqrt(low * high)
    margin = 180 + math.degrees(cmath.phase(_loop(ugb)))
    gain = 20 * math.log10(abs(_loop(1.0)))
    print(f"loop bench: {values['gain_db']:.2f} dB, {values['ugb_khz']:.2f} kHz, {values['pm_deg']:.2f} deg; "
          f"analytic {gain:.2f} dB, {ugb / 1e3:.2f} kHz, {margin:.2f} deg")
    assert values["gain_db"] == pytest.approx(gain, abs=0.05)
    assert values["ugb_khz"] == pytest.approx(ugb / 1e3, rel=0.01)
    assert values["pm_deg"] == pytest.approx(margin, abs=0.5)


def test_noise_reads_the_input_resistor(tmp_path):
    values = _run("noise", tmp_path)
    expected = math.sqrt(4 * 1.380649e-23 * 300.15 * 1e6) * 1e9
    print(f"noise bench {values['vn_1k_nv']:.2f} nV/rtHz, 1 MOhm at 27 C {expected:.2f} nV/rtHz")
    assert values["vn_1k_nv"] == pytest.approx(expected, rel=0.01)


def test_offset_reads_the_planted_offset(tmp_path):
    values = _run("offset", tmp_path)

    # 1 mV planted (vos puts the inner input 1 mV below inp), plus the
    # common-mode and supply terms and the finite gain
    gain = R1 * GM2 * R2
    source = 0.5 - 1e-3
    out = gain * ((GM1 + 0.0875e-9) * source + 1.75e-9 * 1.8) / (1 + gain * GM1)
    expected = (out - 0.5) * 1e3
    print(f"offset bench {values['vos_mv']:.4f} mV, analytic {expected:.4f} mV")
    assert values["vos_mv"] == pytest.approx(expected, rel=1e-3)


def test_cmrr_reads_the_common_mode_gain(tmp_path):
    values = _run("cmrr", tmp_path)
    expected = 20 * math.log10(1.75e-6 / 0.0875e-9)
    print(f"cmrr bench {values['cmrr_100_db']:.2f} dB, expected {expected:.2f} dB")
    assert values["cmrr_100_db"] == pytest.approx(expected, abs=0.2)


def test_psrr_reads_each_supply_gain(tmp_path):
    values = _run("psrr", tmp_path)
    print(f"psrr bench vdd {values['psrr_vdd_1k_db']:.2f} dB, vss {values['psrr_vss_1k_db']:.2f} dB")
    assert values["psrr_vdd_1k_db"] == pytest.approx(60.0, abs=0.2)
    assert values["psrr_vss_1k_db"] == pytest.approx(40.0, abs=0.2)


@pytest.mark.parametrize("bench", ["op", "loop", "noise", "offset", "cmrr", "psrr", "settle", "loop_swing", "ranges"])
def test_every_bench_has_a_title_and_no_models(bench):
    text = (BENCHES / f"{bench}.sp").read_text()
    assert text.startswith(f"* {bench}:")
    assert not re.search(r"^\s*\.(lib|include|model)\b", text, re.MULTILINE | re.IGNORECASE)
    assert "{vdd}" in text


def _settle(model, tmp_path):
    deck = (BENCHES / "settle.sp").read_text().replace("{vdd}", "1.8")
    title, rest = deck.split("\n", 1)
    return spice.run(f"{title}\n{model}\n{rest}", tmp_path / "settle", timeout=120)


def test_settle_reads_tau_ln_1000_of_a_first_order_follower(tmp_path):
    # 1 kOhm into 1 nF plus the bench's 5 pF load
    tau = 1e3 * (1e-9 + 5e-12)
    values = _settle((CASES / "first_order_follower.spice").read_text(), tmp_path)
    expected = tau * math.log(1000) * 1e6
    print(f"settle bench {values['settle_us']:.4f} us, tau ln(1000) {expected:.4f} us")
    assert values["settle_us"] == pytest.approx(expected, rel=0.002)


def test_settle_follows_the_time_constant(tmp_path):
    # Halving tau halves the time, which a band taken on the wrong edge or
    # from the wrong end of the record would not do
    model = (CASES / "first_order_follower.spice").read_text().replace("r1 n1 out 1k", "r1 n1 out 500")
    values = _settle(model, tmp_path)
    expected = 500 * (1e-9 + 5e-12) * math.log(1000) * 1e6
    print(f"settle bench {values['settle_us']:.4f} us, tau ln(1000) {expected:.4f} us")
    assert values["settle_us"] == pytest.approx(expected, rel=0.002)


def test_settle_of_a_follower_that_never_moves_fails(tmp_path):
    # A follower whose output never leaves its start has no band to settle into
    model = (CASES / "first_order_follower.spice").read_text().replace("ebuffer n1 0 inp 0 1", "vbuffer n1 0 0.495")
    with pytest.raises(RuntimeError):
        _settle(model, tmp_path)


@pytest.mark.parametrize("resistance, settles", [("4.15k", True), ("4.4k", False)])
def test_settle_needs_the_last_10_us_inside_the_band(tmp_path, resistance, settles):
    # 4.15 kOhm leaves the band 28.9 us after the step, at 48.9 us, inside the
    # bench's 50 us; 4.4 kOhm leaves it at 50.6 us
    model = (CASES / "first_order_follower.spice").read_text().replace("r1 n1 out 1k", f"r1 n1 out {resistance}")
    if settles:
        print(f"settle bench {_settle(model, tmp_path)['settle_us']:.3f} us")
        return
    with pytest.raises(RuntimeError):
        _settle(model, tmp_path)


@pytest.mark.parametrize("gain, settles", [("0.55", True), ("0.45", False)])
def test_settle_needs_the_output_to_move_half_the_step(tmp_path, gain, settles):
    model = (CASES / "first_order_follower.spice").read_text().replace("ebuffer n1 0 inp 0 1",
                                                                       f"ebuffer n1 0 inp 0 {gain}")
    if settles:
        values = _settle(model, tmp_path)
        expected = 1e3 * (1e-9 + 5e-12) * math.log(1000) * 1e6
        assert values["settle_us"] == pytest.approx(expected, rel=0.002)
        return
    with pytest.raises(RuntimeError):
        _settle(model, tmp_path)


# Second stage whose transconductance rises or falls with the output level,
# so that the phase margin is least at the top or at the bottom of the swing
# (more gm2 lifts the crossing towards the second pole)
RISING = "b2 0 out i = 20u * (0.4 + v(out)) * v(n1)"
FALLING = "b2 0 out i = 20u * (2.2 - v(out)) * v(n1)"


def _swing_model(second):
    return (CASES / "ideal_opamp.spice").read_text().replace("g2 0 out n1 0 20u", second)


def _with_model(bench, model, tmp_path, name, change=None):
    deck = (BENCHES / f"{bench}.sp").read_text().replace("{vdd}", "1.8")
    if change:
        deck = change(deck)
    title, rest = deck.split("\n", 1)
    return spice.run(f"{title}\n{model}\n{rest}", tmp_path / name, timeout=120)


@pytest.mark.parametrize("second, least", [(RISING, "pm_16_deg"), (FALLING, "pm_02_deg")])
def test_loop_swing_reads_each_level_as_loop_high_does(tmp_path, second, least):
    model = _swing_model(second)
    values = _with_model("loop_swing", model, tmp_path, "swing")
    for level, name in ((0.2, "pm_02_deg"), (0.9, "pm_09_deg"), (1.6, "pm_16_deg")):
        shift = f"vshift top inn dc {level - 0.5:g}"
        single = _with_model("loop_high", model, tmp_path, name,
                             lambda deck: deck.replace("vshift top inn dc 0.7", shift))
        print(f"out at {level} V: loop_swing {values[name]:.3f} deg, loop_high {single['pm_deg']:.3f} deg")
        assert values[name] == pytest.approx(single["pm_deg"], abs=0.05)
    margins = [values[name] for name in ("pm_02_deg", "pm_09_deg", "pm_16_deg")]
    assert max(margins) - min(margins) > 1.0
    assert values["pm_least_deg"] == values[least] == min(margins)
