# Preamplifier sizer, netlist and decode

import re
from pathlib import Path

import pytest

from kimta import preamp, spice
from kimta.sizer import SizingError

ROOT = Path(__file__).resolve().parent.parent
DESIGN = ROOT / "designs" / "preamp.toml"
LIMITS = ROOT / "signoff" / "preamp.limits.toml"
CASES = Path(__file__).resolve().parent / "cases"
KIT_DEVICES = {"sky130_fd_pr__nfet_01v8", "sky130_fd_pr__pfet_01v8", "sky130_fd_pr__cap_mim_m3_1"}


def _changed(tmp_path, old, new, name="preamp.toml"):
    text = DESIGN.read_text()
    assert old in text, f"{old!r} not in the design file"
    path = tmp_path / name
    path.write_text(text.replace(old, new).replace('opamp = "designs/', f'opamp = "{ROOT}/designs/'))
    return path


def _arrays():
    _, _, arrays = preamp.load_inputs(DESIGN)
    return arrays


# Gain decode

@pytest.mark.parametrize("levels, units", [({"s3": True}, 3), ({"s10": True}, 10), ({"s30": True}, 30),
                                           ({"s3": True, "s10": True}, 13), ({"s10": True, "s30": True}, 40),
                                           ({}, 0)])
def test_decode_joins_each_high_pin(levels, units):
    print(f"select {levels or 'none'}: {units} units", flush=True)
    assert preamp.selected_units(levels, _arrays()) == units


def test_decode_refuses_an_unknown_pin():
    with pytest.raises(SizingError, match="s4"):
        preamp.selected_units({"s4": True}, _arrays())


def test_two_pins_high_give_the_sum_of_their_ratios(preamp_sized, tmp_path):
    """s3 and s10 high at tt: 13 units against 1, 22.28 dB at 1 kHz."""
    _, out = preamp_sized
    cells = (out / "cells" / "preamp_opamp.spice").read_text() + (out / "cells" / "preamp.spice").read_text()
    lines = ["* two select pins high"] + spice.corner_lines("tt") + [".option gmin=1e-16", cells,
             "xdut in vcm vpark s3 s10 s30 out ibias vdd 0 preamp", "vdd vdd 0 1.8", "vcm vcm 0 0.5",
             "vpark vpark 0 0.5", "vin in 0 dc 0.5 ac 1", "v3 s3 0 1.8", "v10 s10 0 1.8", "v30 s30 0 0",
             "ibias ibias 0 100n", "cload out 0 2p", ".control", "ac lin 1 1k 1k",
             "let gain_db = db(v(out))", "print gain_db", ".endc", ".end"]
    gain = spice.run("\n".join(lines) + "\n", tmp_path / "two")["gain_db"]
    print(f"s3 and s10 high: {gain:.3f} dB", flush=True)
    assert gain == pytest.approx(22.28, abs=0.1)


# Design file errors

@pytest.mark.parametrize("old, new, message", [
    ("input_units = { C3 = 3,", "input_units = { C3 = 0,", "C3 has 0 units"),
    ("feedback_units = 1", "feedback_units = 0", "CF has 0 units"),
    ("[device.MP1]", "[device.MX1]", "MP1 \\(pseudo-resistor\\) is missing"),
    ('kit = "sky130"', 'kit = "nokit"', "nokit"),
])
def test_bad_design_file_names_itself(tmp_path, old, new, message):
    path = _changed(tmp_path, old, new)
    with pytest.raises(SizingError, match=message) as caught:
        preamp.load_inputs(path)
    print(f"refused: {caught.value}", flush=True)
    assert str(path) in str(caught.value)


def test_missing_design_file_fails(tmp_path):
    with pytest.raises(SizingError, match="not found"):
        preamp.load_inputs(tmp_path / "absent.toml")


def test_unlike_replica_fails(tmp_path):
    path = _changed(tmp_path, 'source = "vcm"\nbulk = "vss"\nmodel = "nfet_01v8"\nw = 0.42\nl = 10.0',
                    'source = "vcm"\nbulk = "vss"\nmodel = "nfet_01v8"\nw = 0.42\nl = 8.0')
    with pytest.raises(SizingError, match="MR must be drawn as MP1's finger"):
        preamp.load_inputs(path)


# Netlists

def _instances(path, name):
    lines = Path(path).read_text().splitlines()
    start = lines.index(next(line for line in lines if line.startswith(f".subckt {name} ")))
    body = lines[start + 1:]
    return body[:body.index(".ends")]


def test_no_ideal_element_in_the_block():
    for cell in ("preamp", "preamp_opamp"):
        for line in _instances(ROOT / "cells" / f"{cell}.spice", cell):
            words = line.split()
            assert words[0][0].upper() == "X", f"{cell}: {line} is no subcircuit instance"
            models = [word for word in words if not "=" in word][-1:]
            assert models[0] in KIT_DEVICES | {"preamp_opamp"}, f"{cell}: {line} names no kit device"


def test_every_finger_carries_its_junctions():
    for cell in ("preamp", "preamp_opamp"):
        fingers = [line for line in _instances(ROOT / "cells" / f"{cell}.spice", cell) if "fet_01v8" in line]
        assert fingers
        for line in fingers:
            for key in ("ad", "as", "pd", "ps"):
                assert re.search(rf"\b{key}=[0-9.]+", line), f"{cell}: {line} has no {key}"
        assert not any("diode_pd2nw" in line for line in _instances(ROOT / "cells" / f"{cell}.spice", cell))
        print(f"{cell}: {len(fingers)} fingers with junctions, and no n-well diode, which no layout holds",
              flush=True)


def test_capacitors_are_repeated_units():
    lines = [line for line in _instances(ROOT / "cells" / "preamp.spice", "preamp") if "cap_mim" in line]
    counts = {}
    for line in lines:
        name = line.split()[0].rsplit("_", 1)[0]
        counts[name] = counts.get(name, 0) + 1
        assert "w=22.22 l=22.22" in line
    assert counts == {"XCF": 1, "XC3": 3, "XC10": 10, "XC30": 30}


# The sizer's prediction against the bench

def test_lower_cutoff_prediction_matches_the_bench(preamp_sized):
    """R from the element's run and Cf against pre_ac at tt, tight enough to catch a factor of 2."""
    sizing, _ = preamp_sized
    predicted = sizing["predicted"]["f_low_hz"]["tt"]
    measured = sizing["checked"]["rows"]["low_cutoff"]["tt"]
    print(f"lower cut-off at tt: {predicted:.2f} Hz predicted, {measured:.2f} Hz in pre_ac", flush=True)
    assert measured / predicted == pytest.approx(1.0, abs=0.25)


def test_every_binding_row_met_at_three_corners(preamp_sized):
    sizing, _ = preamp_sized
    binding = [name for name, row in sizing["rows"].items() if not row["stretch"] and row["bench"] != "preamp"]
    missed = [name for name in sizing["misses"] if name in binding]
    print(f"binding rows checked: {', '.join(binding)}; missed: {missed or 'none'}", flush=True)
    assert not missed
    assert set(binding) <= set(sizing["checked"]["rows"])


def test_bench_sources_match_the_design(tmp_path):
    _, inputs, _ = preamp.load_inputs(DESIGN)
    preamp.check_sources(inputs)
    changed = tmp_path / "source.inc"
    changed.write_text((ROOT / "benches" / "preamp" / "source.inc").read_text().replace("rcm ref vcm 100k",
                                                                                       "rcm ref vcm 1meg"))
    with pytest.raises(SizingError, match="rcm is 1e\\+06 Ohm"):
        preamp.check_sources(inputs, tmp_path)
    changed.write_text("* no resistors\n")
    with pytest.raises(SizingError, match="no resistor rcm"):
        preamp.check_sources(inputs, tmp_path)
