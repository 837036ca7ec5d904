# Op-amp sizer

import math
import re
import tomllib
from pathlib import Path

import pytest

from kimta import gmid, opamp, pdk, spice

from conftest import CASES, ROOT, subcircuit_body, wired

DESIGN = ROOT / "designs" / "opamp.toml"
LIMITS = ROOT / "signoff" / "opamp.limits.toml"
CHECKED = ("tt", "ss_hot", "ff_cold")

# Largest differences from the simulations that a prediction may show
GAIN_TOLERANCE_DB = 1.0
PHASE_TOLERANCE_DEG = 3.0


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


def _open_loop(netlist_path, corner, sizing, folder):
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
        "meas ac ugb when vdb(out)=0", "meas ac gain find vdb(out) at=1", "print ugb gain",
        "quit", ".endc", ".end"]) + "\n"
    return spice.run(deck, folder)


@pytest.fixture(scope="module")
def open_loop(sized, tmp_path_factory):
    sizing, out = sized
    folder = tmp_path_factory.mktemp("open_loop")
    results = {}
    for corner in CHECKED:
        results[corner] = _open_loop(out / "cells" / "opamp.spice", corner, sizing, folder / corner)
        print(f"open loop at {corner}: {results[corner]['gain']:.2f} dB at 1 Hz, unity gain at "
              f"{results[corner]['ugb'] / 1e3:.1f} kHz", flush=True)
    return results


@pytest.mark.parametrize("corner", CHECKED)
def test_predicted_gbw_matches_ac(sized, open_loop, corner):
    sizing, _ = sized
    ugb = open_loop[corner]["ugb"]
    predicted = sizing["predicted"][corner]["ugb_hz"]
    error = predicted / ugb - 1
    print(f"{corner}: predicted unity-gain frequency {predicted / 1e3:.1f} kHz, AC {ugb / 1e3:.1f} kHz, "
          f"{error * 100:+.1f}%")
    assert abs(error) <= 0.20


@pytest.mark.parametrize("corner", CHECKED)
def test_predicted_gain_matches_ac(sized, open_loop, corner):
    sizing, _ = sized
    figures = sizing["predicted"][corner]

    # compare at 1 Hz, where the dominant pole already takes a little
    frequency = 1.0
    dominant = figures["gbw_hz"] / 10 ** (figures["dc_gain_db"] / 20)
    predicted = figures["dc_gain_db"] - 10 * math.log10(1 + (frequency / dominant) ** 2)
    simulated = open_loop[corner]["gain"]
    print(f"{corner}: predicted gain {predicted:.2f} dB at 1 Hz, AC {simulated:.2f} dB, "
          f"{predicted - simulated:+.2f} dB against a tolerance of {GAIN_TOLERANCE_DB:g} dB")
    assert abs(predicted - simulated) <= GAIN_TOLERANCE_DB


@pytest.mark.parametrize("corner", CHECKED)
def test_predicted_phase_margin_matches_the_loop_bench(sized, corner, tmp_path):
    sizing, out = sized
    deck = (ROOT / "benches" / "opamp" / "loop.sp").read_text().replace("{vdd}", str(sizing["limits"]["vdd"]))
    title, rest = deck.split("\n", 1)

    # The prediction counts the wiring of the last extraction, so the bench on
    # the schematic carries it as capacitors on n1, out1 and out.
    netlist = wired((out / "cells" / "opamp.spice").read_text(), sizing["inputs"]["wiring"])
    text = "\n".join([title] + spice.corner_lines(corner) + [netlist, rest])
    bench = spice.run(text, tmp_path / corner)["pm_deg"]
    predicted = sizing["predicted"][corner]["phase_margin_deg"]
    print(f"{corner}: predicted phase margin {predicted:.1f} deg, loop bench {bench:.1f} deg, "
          f"{predicted - bench:+.1f} deg against a tolerance of {PHASE_TOLERANCE_DEG:g} deg")
    assert abs(predicted - bench) <= PHASE_TOLERANCE_DEG


def _kit_matching(model):
    """Threshold matching constant (V um) of a device, read from the kit's models_global.spice."""
    text = (pdk.model_library().parent / "continuous" / "models_global.spice").read_text()
    match = re.search(rf"sw_mm_vth0_{pdk.device_name(model)}\s*=\s*([-+0-9.eE]+)", text)
    assert match, f"no sw_mm_vth0 for {model}"
    return float(match.group(1))


def test_matching_constants_are_the_kit_values():
    for model in ("nfet_01v8", "pfet_01v8"):
        kit = _kit_matching(model)
        print(f"{model}: kit {kit * 1e3:.4g} mV um, kimta {pdk.VTH_MATCHING_MV_UM[model]:.4g} mV um")
        assert pdk.VTH_MATCHING_MV_UM[model] == pytest.approx(kit * 1e3, rel=1e-9)


def test_offset_sigma_by_hand(sized):
    sizing, _ = sized
    devices = sizing["devices"]
    simulated = sizing["simulated"]["tt"]["devices"]

    # Pelgrom terms of each device, its fingers averaged
    def device_sigma(name):
        device = devices[name]
        # The kit scales the nfet's mismatch up for short and narrow fingers, so
        # the load's term is taken from pdk with that factor.
        if device["model"] == "pfet_01v8":
            finger = _kit_matching("pfet_01v8") / math.sqrt(device["w"] * device["l"])
        else:
            finger = pdk.vth_sigma(device["model"], device["w"], device["l"])
        return finger / math.sqrt(device["fingers"])

    pair = math.hypot(device_sigma("M1"), device_sigma("M2"))
    mirror = math.hypot(device_sigma("M3"), device_sigma("M4"))
    ratio = simulated["M3"]["gm"] / simulated["M1"]["gm"]
    hand = math.hypot(pair, ratio * mirror)
    predicted = sizing["predicted"]["offset_sigma_v"]
    print(f"pair {pair * 1e3:.3f} mV, mirror {mirror * 1e3:.3f} mV at its gate, gm3/gm1 {ratio:.3f} from ngspice: "
          f"{hand * 1e3:.3f} mV by hand, {predicted * 1e3:.3f} mV predicted")
    assert predicted == pytest.approx(hand, rel=0.03)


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


@pytest.mark.parametrize("corner", CHECKED)
def test_dummies_lie_below_the_table(sized, corner):
    sizing, _ = sized
    vdd = sizing["limits"]["vdd"]
    simulated = sizing["simulated"][corner]
    devices = sizing["devices"]

    # gate and body of each dummy in the written netlist, as table magnitudes
    dummies = {"DP": ("M1", simulated["tail"] - vdd, vdd - simulated["tail"]),
               "DL": ("M3", -simulated["n1"], simulated["n1"])}
    for name, (like, vgs, vsb) in dummies.items():
        device = devices[like]
        table = gmid.load(device["model"], corner)
        lowest = float(table.curve(device["w"], device["l"], 0.0, vsb).vgs[0])
        edge = table.at(device["w"], device["l"], 0.0, vsb, lowest)
        worst = max(abs(item["gds"]) for item in simulated["devices"][name]["each"])
        print(f"{corner} {name}: gate at {vgs:.3f} V against the table's lowest {lowest:g} V; gds {worst:.3g} S "
              f"in ngspice, {edge['gds']:.3g} S in the table at its lowest VGS")
        assert vgs < lowest
        with pytest.raises(gmid.TableError, match=re.escape(f"vgs = {vgs:g} V is outside {lowest:g} to")):
            table.at(device["w"], device["l"], 0.0, vsb, vgs)

        # A dummy below the table conducts less than the table's edge
        assert edge["gds"] > 0
        assert worst <= edge["gds"]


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


@pytest.mark.parametrize("ratio, count", [(0.5, 1), (64.49, 64)])
def test_nulling_fingers_at_their_bounds(ratio, count):
    assert opamp.nulling_fingers(ratio * 300e3, 300e3) == count


@pytest.mark.parametrize("ratio", [0.49, 64.51, float("nan")])
def test_nulling_fingers_past_their_bounds_stop_step_9(ratio):
    with pytest.raises(opamp.SizingError, match=r"step 9: .*outside 1 to 64"):
        opamp.nulling_fingers(ratio * 300e3, 300e3)


def test_strong_replica_stops_step_1(tmp_path):
    with pytest.raises(opamp.SizingError, match=r"step 1: .*compensation bias 1.5 uA already spend the budget"):
        opamp.size(_override(tmp_path, "strong_replica"), LIMITS, work=tmp_path / "op")


def test_replica_unlike_m6_stops_step_9(tmp_path):
    with pytest.raises(opamp.SizingError, match=r"step 9: M11 must be drawn as M6's finger"):
        opamp.size(_override(tmp_path, "unlike_replica"), LIMITS, work=tmp_path / "op")


def test_pair_off_the_table_stops_step_3(tmp_path):
    with pytest.raises(opamp.SizingError, match=r"step 3: .*off the table"):
        opamp.size(_override(tmp_path, "sparse_pair"), LIMITS)


def test_nfet_20_um_refused_at_ss(sized, tmp_path):
    sizing, out = sized
    changed = {**sizing, "devices": {name: dict(device) for name, device in sizing["devices"].items()}}
    changed["devices"]["M9"].update(w=0.42, l=20.0)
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
