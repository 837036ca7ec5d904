# Op-amp sizer

import re
import tomllib
from pathlib import Path

import pytest

from kimta import gmid, opamp, spice

from conftest import CASES, ROOT, subcircuit_body

DESIGN = ROOT / "designs" / "opamp.toml"
LIMITS = ROOT / "signoff" / "opamp.limits.toml"
CHECKED = ("tt", "ss_hot", "ff_cold")


def _override(tmp_path, case):
    overrides = tomllib.loads((CASES / "opamp_overrides.toml").read_text())[case]
    text = DESIGN.read_text()
    for table, values in overrides.items():
        for name, fields in values.items():
            header = f"[{table}.{name}]\n" if table == "device" else f"[{table}]\n"
            items = fields if table == "device" else {name: fields}
            for key, value in items.items():
                block_start = text.index(header)
                block_end = text.find("\n[", block_start + 1)
                block = text[block_start:block_end]
                pattern = re.compile(rf"^{key} = .*$", re.MULTILINE)
                line = f"{key} = {value!r}" if not isinstance(value, str) else f'{key} = "{value}"'
                block = pattern.sub(line, block) if pattern.search(block) else block + "\n" + line
                text = text[:block_start] + block + text[block_end:]
    path = tmp_path / "opamp.toml"
    path.write_text(text)
    return path


@pytest.mark.parametrize("corner", CHECKED)
def test_prediction_matches_op(sized, corner):
    sizing, _ = sized
    predicted = sizing["points"][corner]
    simulated = sizing["simulated"][corner]["devices"]
    worst = {}
    for name, values in simulated.items():
        if name in ("DP", "DL"):
            continue
        quantities = ("gds",) if name == "M9" else ("id", "gm", "gds")
        key = name
        for quantity in quantities:
            error = predicted[key][quantity] / values[quantity] - 1
            print(f"{corner} {name} {quantity}: predicted {predicted[key][quantity]:.4g}, "
                  f"ngspice {values[quantity]:.4g}, {error * 100:+.1f}%")
            if abs(error) > abs(worst.get(quantity, (0, ""))[0]):
                worst[quantity] = (error, name)
    for quantity, (error, name) in worst.items():
        print(f"{corner} worst {quantity}: {error * 100:+.1f}% on {name}")
    assert all(abs(error) <= 0.10 for error, _ in worst.values())


def _unity_gain_frequency(netlist_path, corner, sizing, folder):
    inputs = sizing["inputs"]
    deck = "\n".join([f"* opamp open-loop gain, {corner}"] + spice.corner_lines(corner) + [
        Path(netlist_path).read_text(),
        "xdut inp inn out ibias vdd 0 opamp",
        f"vdd vdd 0 {sizing['limits']['vdd']}",
        f"vin inp 0 dc {inputs['input_common_mode']} ac 1",
        f"ibias ibias 0 {inputs['bias_current']}",
        f"cload out 0 {inputs['load']}",
        "lfeedback out inn 1e9",
        "cground inn 0 1",
        ".control", "ac dec 200 1 100meg",
        "meas ac ugb when vdb(out)=0", "print ugb", "quit", ".endc", ".end"]) + "\n"
    return spice.run(deck, folder)["ugb"]


@pytest.mark.parametrize("corner", CHECKED)
def test_predicted_gbw_matches_ac(sized, corner, tmp_path):
    sizing, out = sized
    ugb = _unity_gain_frequency(out / "cells" / "opamp.spice", corner, sizing, tmp_path / corner)
    predicted = sizing["predicted"][corner]["ugb_hz"]
    error = predicted / ugb - 1
    print(f"{corner}: predicted unity-gain frequency {predicted / 1e3:.1f} kHz, AC {ugb / 1e3:.1f} kHz, "
          f"{error * 100:+.1f}%")
    assert abs(error) <= 0.20


@pytest.mark.parametrize("corner", CHECKED)
def test_predicted_noise_matches_the_bench(sized, corner, tmp_path):
    sizing, out = sized
    deck = (ROOT / "benches" / "opamp" / "noise.sp").read_text().replace("{vdd}", str(sizing["limits"]["vdd"]))
    title, rest = deck.split("\n", 1)
    text = "\n".join([title] + spice.corner_lines(corner) + [(out / "cells" / "opamp.spice").read_text(), rest])
    bench = spice.run(text, tmp_path / corner)["vn_1k_nv"]
    predicted = sizing["predicted"][corner]["noise_1k_nv"]
    print(f"{corner}: predicted {predicted:.1f} nV/rtHz, noise bench on the netlist {bench:.1f} nV/rtHz")
    assert predicted == pytest.approx(bench, rel=0.05)


def test_short_load_stops_step_7(tmp_path):
    with pytest.raises(opamp.SizingError, match=r"step 7: .*input noise .* is over 400 nV/rtHz"):
        opamp.size(_override(tmp_path, "short_load"), LIMITS, work=tmp_path / "op")


def test_gbw_by_hand(sized):
    sizing, _ = sized
    gm1 = sizing["points"]["tt"]["M1"]["gm"]
    cc = 2.0e-15 * (sizing["capacitors"]["Cc"]["w"] + 0.15) ** 2
    hand = gm1 / (2 * 3.141592653589793 * cc)
    print(f"gm1 {gm1 * 1e6:.3f} uS, Cc {cc * 1e15:.1f} fF: gm1/(2 pi Cc) = {hand / 1e3:.1f} kHz")
    assert sizing["predicted"]["tt"]["gbw_hz"] == pytest.approx(hand, rel=1e-6)


def test_netlist_has_no_multiplier_and_no_ideal_element(sized):
    _, out = sized
    body = subcircuit_body(out / "cells" / "opamp.spice", "opamp")
    assert body
    for line in body:
        words = line.split()
        assert words[0].startswith("X"), line
        assert any(word.startswith("sky130_fd_pr__") for word in words), line
        assert not re.search(r"\bm\s*=", line), line


def test_dummies_lie_below_the_table(sized):
    sizing, _ = sized
    vsg = sizing["limits"]["vdd"] - sizing["nodes"]["tt"]["tail"]
    vgs = -sizing["nodes"]["tt"]["n1"]
    print(f"pair dummy VSG {-vsg:.3f} V, load dummy VGS {vgs:.3f} V: below the table's 0 V, not predicted")
    with pytest.raises(gmid.TableError):
        gmid.load("pfet_01v8", "tt").at(10.0, 4.0, 0.0, 0.3, -vsg)


def test_dummies_are_off(sized):
    sizing, _ = sized
    for corner, result in sizing["simulated"].items():
        for name in ("DP", "DL"):
            for item in result["devices"][name]["each"]:
                print(f"{corner} {name}: id {item['id']:.3g} A, gds {item['gds']:.3g} S")
                assert abs(item["id"]) <= opamp.DUMMY_CURRENT and abs(item["gds"]) <= opamp.DUMMY_GDS


@pytest.mark.parametrize("field, value", [("id", 1.01e-15), ("gds", -1.01e-15)])
def test_dummy_just_past_its_bound_fails(field, value):
    item = {"id": 1e-20, "gds": 1e-20}
    passing = {"tt": {"devices": {"DP": {"each": [dict(item), dict(item)]}, "DL": {"each": [dict(item), dict(item)]}}}}
    opamp.check_dummies(passing)
    failing = {"tt": {"devices": {"DP": {"each": [dict(item), {**item, field: value}]},
                                  "DL": {"each": [dict(item), dict(item)]}}}}
    with pytest.raises(opamp.SizingError, match="XDP2 is not off"):
        opamp.check_dummies(failing)


def test_every_device_named_its_step(sized):
    sizing, _ = sized
    for name, device in sizing["devices"].items():
        assert device["step"] in {"3", "4", "5", "6", "7", "8", "9"}, name


def test_supply_below_reference_stops_step_1(tmp_path):
    with pytest.raises(opamp.SizingError, match=r"step 1: .*already spend the budget"):
        opamp.size(DESIGN, CASES / "limits_supply_below_reference.toml")


def test_unknown_unit_fails():
    with pytest.raises(opamp.SizingError, match="unit 'A'"):
        opamp.size(DESIGN, CASES / "limits_unknown_unit.toml")


def test_nulling_over_longest_bin_stops_step_9(tmp_path):
    with pytest.raises(opamp.SizingError, match=r"step 9: .*over the kit's longest bin of 20.2 um"):
        opamp.size(_override(tmp_path, "wide_nulling"), LIMITS)


def test_pair_off_the_table_stops_step_3(tmp_path):
    with pytest.raises(opamp.SizingError, match=r"step 3: .*off the table"):
        opamp.size(_override(tmp_path, "sparse_pair"), LIMITS)


def test_nfet_20_um_refused_at_ss(sized, tmp_path):
    sizing, out = sized
    changed = {**sizing, "devices": {name: dict(device) for name, device in sizing["devices"].items()}}
    changed["devices"]["M9"].update(l=20.0)
    design = opamp.sized_design(changed, DESIGN)
    path = opamp.write_netlist(design, tmp_path / "opamp.spice", "test")
    with pytest.raises(opamp.SizingError, match=r"step 9: operating point at ss_hot failed"):
        opamp.corner_check(changed, design, path, tmp_path / "op", corners=("ss_hot",))


def test_missing_and_garbled_design_fail(tmp_path):
    with pytest.raises(Exception, match="design file not found"):
        opamp.size(tmp_path / "absent.toml", LIMITS)
    with pytest.raises(Exception, match="not valid TOML"):
        opamp.size(CASES / "garbled.toml", LIMITS)
    with pytest.raises(opamp.SizingError, match="limits file not found"):
        opamp.size(DESIGN, tmp_path / "absent.toml")


def test_failed_instance_names_its_step(sized):
    sizing, _ = sized
    log = "Fatal error: ... of device instance m.xdut.xm6_2.msky130_fd_pr__nfet_01v8\n"
    assert opamp.chosen_by(sizing, log) == sizing["devices"]["M6"]["step"]
    assert opamp.chosen_by(sizing, "Fatal: no instance named here") == "corner check"
    assert opamp.chosen_by(sizing, "device instance m.xdut.xm42_1.mfoo") == "corner check"
