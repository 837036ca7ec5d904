# Capacitive-feedback preamplifier sizer

import math
import os
import subprocess
import tomllib
from pathlib import Path

from kimta import characterise, comparator, design as design_file, netlist, opamp, pdk, premeasure, spice
from kimta.sizer import LIMIT_CORNERS, SizingError, log, read_inputs, read_limits_file, run_decks, si, write_sizing

ROOT = Path(__file__).resolve().parent.parent
BENCHES = ROOT / "benches" / "preamp"
CONFIG = ROOT / "signoff" / "preamp.toml"
PORTS = ["in", "vcm", "vpark", "s3", "s10", "s30", "out", "ibias", "vdd", "vss"]
CELL = "preamp"
HOT = ("ss_hot", "ff_hot")
BOLTZMANN = 1.380649e-23
CHARGE = 1.602176634e-19

INPUTS = ("opamp", "bias_current", "common_mode", "load", "unit_capacitance", "feedback_units", "input_units",
          "vcm_resistance", "vpark_resistance", "low_cutoff_margin", "leakage_ratio", "leakage_margin",
          "high_cutoff_margin", "switch_pole_ratio", "replica_current", "summing_wiring")
ELEMENT = ("MP1", "MP2")
# Each half of the element has its own replica at its outer end, so that the
# element saturates alike in both directions
REPLICAS = {"MR": "MF", "MR2": "MF2"}
REPLICA, FEED = "MR", "MF"
FEEDBACK = "CF"


class Array:
    """An input array with its select pin, plate, switches and inverter."""

    def __init__(self, name, units):
        suffix = name[1:]
        self.name, self.units = name, units
        self.pin, self.plate = f"s{suffix}", f"p{suffix}"
        self.select, self.park = f"MS{suffix}", f"MK{suffix}"
        self.inverter = (f"MN{suffix}", f"MQ{suffix}")


# Inputs

def _positive(path, table, key):
    value = table.get(key)
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not value > 0 or not math.isfinite(value):
        raise SizingError(0, f"{path}: [preamp] {key} must be a positive number, not {value!r}")
    return float(value)


def load_inputs(path):
    path = Path(path)
    try:
        loaded, data, inputs = read_inputs(path, "preamp", INPUTS)
    except design_file.DesignError as error:
        raise SizingError(0, str(error)) from None
    table = data["preamp"]
    for key in INPUTS:
        if key not in ("opamp", "input_units", "feedback_units", "summing_wiring"):
            inputs[key] = _positive(path, table, key)
    wiring = table["summing_wiring"]
    if isinstance(wiring, bool) or not isinstance(wiring, (int, float)) or not 0 <= wiring < 10e-12:
        raise SizingError(0, f"{path}: [preamp] summing_wiring must be from 0 to 10 pF in F, not {wiring!r}")

    # arrays and their units
    units = {FEEDBACK: table["feedback_units"]} | dict(table["input_units"])
    for name, count in units.items():
        if isinstance(count, bool) or not isinstance(count, int) or count < 1:
            raise SizingError(0, f"{path}: capacitor array {name} has {count!r} units; every array needs at "
                                 f"least 1")
        if name not in loaded.capacitors:
            raise SizingError(0, f"{path}: capacitor array {name} has no [capacitor.{name}] table")
    arrays = [Array(name, count) for name, count in table["input_units"].items()]
    if sorted(array.pin for array in arrays) != sorted(["s3", "s10", "s30"]):
        raise SizingError(0, f"{path}: the input arrays must be selected by s3, s10 and s30, not "
                             f"{sorted(array.pin for array in arrays)}")

    # every device that the block needs
    needed = {name: "pseudo-resistor" for name in ELEMENT}
    for replica, feed in REPLICAS.items():
        needed |= {replica: "pseudo-resistor's replica", feed: "replica's feed"}
    for array in arrays:
        needed |= {array.select: f"{array.name} select switch", array.park: f"{array.name} park switch",
                   array.inverter[0]: f"{array.pin} inverter", array.inverter[1]: f"{array.pin} inverter"}
    for name, role in needed.items():
        if name not in loaded.devices:
            raise SizingError(0, f"{path}: device {name} ({role}) is missing")
    extra = sorted(set(loaded.devices) - set(needed))
    if extra:
        raise SizingError(0, f"{path}: devices {extra} have no place in the preamplifier")
    for name in ELEMENT + tuple(REPLICAS):
        mos = loaded.devices[name]
        if (mos.model, mos.w, mos.l) != (loaded.devices["MP1"].model, loaded.devices["MP1"].w,
                                         loaded.devices["MP1"].l):
            raise SizingError(0, f"{path}: {name} must be drawn as MP1's finger, so that the replica copies "
                                 f"the pseudo-resistor")

    opamp_path = Path(table["opamp"])
    if not opamp_path.is_file():
        raise SizingError(0, f"{path}: the op-amp's design file {opamp_path} is not found")
    inputs["units"] = units
    return loaded, inputs, arrays


def check_sources(inputs, benches=BENCHES):
    """The benches stand alone for signoff, so hold their source resistors to the design inputs."""
    path = Path(benches) / "source.inc"
    if not path.is_file():
        raise SizingError(0, f"{path}: the benches' sources are not found")
    found = {}
    for line in path.read_text().splitlines():
        words = line.split()
        if len(words) == 4 and words[0].lower() in ("rcm", "rpark"):
            found[words[0].lower()] = comparator.spice_number(words[3])
    for name, key in (("rcm", "vcm_resistance"), ("rpark", "vpark_resistance")):
        if name not in found:
            raise SizingError(0, f"{path}: no resistor {name}")
        if not math.isclose(found[name], inputs[key], rel_tol=1e-6):
            raise SizingError(0, f"{path}: {name} is {found[name]:g} Ohm, the design file asks for "
                                 f"{key} = {inputs[key]:g} Ohm")


def load_rows(path):
    """Every [[spec]] row of the limits file, and the supply of its first corner."""
    path = Path(path)
    data = read_limits_file(path)
    rows = {}
    for row in data.get("spec", []):
        bench, _, figure = str(row.get("figure", "")).partition(".")
        if not (row.get("name") and bench and figure):
            raise SizingError(0, f"{path}: a row without a name or a BENCH.FIGURE figure: {row!r}")
        rows[row["name"]] = {"bench": bench, "figure": figure, "min": row.get("min"), "max": row.get("max"),
                             "stretch": bool(row.get("stretch", False)), "samples": row.get("samples")}
    corners = {corner.get("name"): corner for corner in data.get("corner", [])}
    for name in LIMIT_CORNERS:
        if name not in corners:
            raise SizingError(0, f"{path}: corner {name} is missing")
    for name in ("supply_current", "low_cutoff", "low_cutoff_floor", "high_cutoff", "noise_30p", "noise_3p",
                 "recovery"):
        if name not in rows:
            raise SizingError(0, f"{path}: row {name} is missing")
    return rows, float(corners["tt"]["vdd"])


def selected_units(levels, arrays):
    """Input units joined to the summing node for select pin levels (pin: high).

    Each high pin joins its own array, so two high pins give the sum of their
    ratios, and no high pin leaves only the feedback array (a follower of vcm).
    """
    unknown = sorted(set(levels) - {array.pin for array in arrays})
    if unknown:
        raise SizingError(0, f"no select pins named {unknown}")
    return sum(array.units for array in arrays if levels.get(array.pin, False))


# Netlist

def shares(sized, arrays):
    """(drain, source) diffusion shares of every finger as it will be drawn.

    Each switch and each inverter device is an island of its own, the
    pseudo-resistor's two devices share mid, the replica's fingers pair on shared drains, and the
    feed's series fingers share each inner strip.
    """
    found = {"MP1": [(1.0, 0.5)], "MP2": [(0.5, 1.0)]}
    for array in arrays:
        found[array.select] = [(1.0, 1.0)]
        found[array.park] = [(1.0, 1.0)]
        for name in array.inverter:
            found[name] = [(1.0, 1.0)]
    for replica, feed in REPLICAS.items():
        found[replica] = netlist.paired_shares(sized.devices[replica].fingers)
        count = sized.devices[feed].series
        found[feed] = [(1.0 if index == count - 1 else 0.5, 1.0 if index == 0 else 0.5) for index in range(count)]
    return found


def preamp_lines(sized, arrays, opamp_cell):
    lines = [f".subckt {CELL} {' '.join(PORTS)}", f"Xopamp vcm sum out ibias vdd vss {opamp_cell}"]
    junctions = shares(sized, arrays)

    # unit arrays, one instance a unit
    for name, cap in sized.capacitors.items():
        model = pdk.device_name(cap.model)
        lines += [f"X{name}_{index} {cap.top} {cap.bottom} {model} w={cap.w:g} l={cap.l:g}"
                  for index in range(1, sized.units[name] + 1)]

    # devices, one instance a finger; the feed's fingers in series from vdd
    for name, mos in sized.devices.items():
        if mos.series > 1:
            nodes = [mos.source] + [f"{mos.drain}_{index}" for index in range(1, mos.series)] + [mos.drain]
            for index in range(mos.series):
                lines.append(f"X{name}_{index + 1} {nodes[index + 1]} {mos.gate} {nodes[index]} {mos.bulk} "
                             f"{pdk.device_name(mos.model)} w={mos.w:g} l={mos.l:g} "
                             + netlist.junction_text(mos.w, *junctions[name][index]))
            continue
        lines += netlist.mos_lines(name, mos, mos.drain, mos.gate, mos.source, mos.bulk, junctions[name])
    lines.append(".ends")
    return lines


def write_netlist(sized, arrays, path, source, opamp_cell):
    return netlist.write(path, f"{CELL}: capacitive-feedback preamplifier", f"kimta.preamp from {source}",
                         preamp_lines(sized, arrays, opamp_cell))


def sized_design(sizing, design_path):
    """The design with the sizer's finger counts and the unit capacitor."""
    loaded = design_file.load(design_path, require_sizes=False)
    for name, device in sizing["devices"].items():
        mos = loaded.devices[name]
        mos.fingers, mos.series = device["fingers"], device["series"]
    side = sizing["capacitors"]["unit_side_um"]
    for cap in loaded.capacitors.values():
        cap.w = cap.l = side
    loaded.units = sizing["capacitors"]["units"]
    loaded.junctions = True
    return loaded


# Device runs

def switch_deck(corner, vdd, common, switch, strip_device):
    """On-resistance of a select switch and the leakage of one drawn strip."""
    lines = [f"* switch and junctions, {corner}"] + spice.corner_lines(corner) + [".option gmin=1e-16"]
    model = pdk.device_name(switch.model)
    lines += [f"vg g 0 {vdd}", f"vs s 0 {common}", f"vd d 0 {common + 1e-3}",
              f"xon d g s 0 {model} w={switch.w:g} l={switch.l:g}"]
    for name, mos in strip_device.items():
        strip = netlist.junction_text(mos.w, 1.0, 1.0)
        lines += [f"vj_{name} j_{name} 0 {common}", f"vo_{name} o_{name} 0 0",
                  f"x_{name} j_{name} o_{name} j_{name} 0 {pdk.device_name(mos.model)} w={mos.w:g} l={mos.l:g} {strip}"]
    lines += [".control", "op", "let ron = 1e-3 / -i(vd)", "print ron"]
    lines += [f"let leak_{name} = -i(vj_{name}) / 2" for name in strip_device]
    lines += [f"print leak_{name}" for name in strip_device]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def element_deck(corner, vdd, common, bias, reference, sized, replica_fingers):
    """The pseudo-resistor's resistance near zero and its current ceiling, fed as in the block."""
    lines = [f"* pseudo-resistor, {corner}"] + spice.corner_lines(corner) + [".option gmin=1e-16"]
    m8, feed, element = reference, sized.devices[FEED], sized.devices["MP1"]
    outer = sized.devices["MP2"].gate
    pfet, nfet = pdk.device_name(m8.model), pdk.device_name(element.model)
    lines += [f"vdd vdd 0 {vdd}", f"ib ibias 0 {bias}", f"vcm vcm 0 {common}", f"vsum sum 0 {common}",
              f"vout out 0 {common + 1e-3}"]
    lines += [f"xm8_{index} ibias ibias vdd vdd {pfet} w={m8.w:g} l={m8.l:g}" for index in range(1, m8.fingers + 1)]
    for gate, source in (("vg", "vcm"), (outer, "out")):
        nodes = ["vdd"] + [f"{gate}_{index}" for index in range(1, feed.series)] + [gate]
        lines += [f"xf_{gate}_{index + 1} {nodes[index + 1]} ibias {nodes[index]} vdd {pfet} w={feed.w:g} "
                  f"l={feed.l:g}" for index in range(feed.series)]
        lines += [f"xr_{gate}_{index} {gate} {gate} {source} 0 {nfet} w={element.w:g} l={element.l:g}"
                  for index in range(1, replica_fingers + 1)]
    lines += [f"xp1 sum vg mid 0 {nfet} w={element.w:g} l={element.l:g}",
              f"xp2 mid {outer} out 0 {nfet} w={element.w:g} l={element.l:g}"]
    lines += [".control", "op", "let resistance = 1e-3 / i(vsum)", "let feed = i(vcm)", "let vg = v(vg)",
              "print resistance", "print feed", "print vg", f"alter vout dc = {common + 0.3}", "op",
              "let ceiling = i(vsum)", "print ceiling", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def thermal_voltage(corner):
    return BOLTZMANN * (characterise.CORNERS[corner].temp + 273.15) / CHARGE


def capacitance(sizing, name, corner):
    return sizing["capacitors"]["units"][name] * sizing["capacitors"]["unit"][characterise.CORNERS[corner].passives]


# Steps

def size(design_path, limits_path, out="build"):
    loaded, inputs, arrays = load_inputs(design_path)
    check_sources(inputs)
    limits, vdd = load_rows(limits_path)
    devices = {}
    for name, mos in loaded.devices.items():
        devices[name] = {"model": mos.model, "w": mos.w, "l": mos.l, "fingers": mos.fingers or 1,
                         "series": mos.series, "drain": mos.drain, "gate": mos.gate, "source": mos.source,
                         "bulk": mos.bulk, "step": "2" if name.startswith(("MS", "MK", "MN", "MQ")) else "3"}
    sizing = {"generator": "kimta.preamp", "design": str(design_path), "limits": {"vdd": vdd}, "rows": limits,
              "inputs": inputs, "devices": devices, "capacitors": {}, "steps": {}, "predicted": {}}
    work = Path(out) / CELL / "runs"
    common = inputs["common_mode"]
    opamp_loaded = design_file.load(inputs["opamp"], require_sizes=False)

    # 1 unit capacitor and arrays
    unit = inputs["unit_capacitance"]
    side = round(math.ceil(pdk.mim_side(unit) / 0.01) * 0.01, 2)
    values = {spread: pdk.mim_capacitance(side, side, spread) for spread in ("nom", "high", "low")}
    sizing["capacitors"] = {"unit_side_um": side, "unit": values, "units": inputs["units"], "step": "1"}
    log(1, f"unit {side:.2f} x {side:.2f} um MIM: {si(values['nom'], 'F')} nominal, {si(values['high'], 'F')} "
           f"high, {si(values['low'], 'F')} low")
    for array in arrays:
        log(1, f"{array.name}: {array.units} units on {array.plate}, selected by {array.pin}, gain "
               f"{20 * math.log10(array.units / inputs['units'][FEEDBACK]):.2f} dB against "
               f"{inputs['units'][FEEDBACK]} unit of feedback")
    largest = max(arrays, key=lambda array: array.units)

    # 2 switches: pole with the largest array, and junction leakage
    switch = loaded.devices[largest.select]
    strips = {"switch": switch, "element": loaded.devices["MP1"]}
    jobs = {corner: (switch_deck(corner, vdd, common, switch, strips), work / "switch" / corner)
            for corner in characterise.CORNERS}
    switch_runs = run_decks(sizing, jobs, "switch run", otherwise="2")
    f_high_target = limits["high_cutoff"]["min"] * 1e3 * inputs["high_cutoff_margin"]
    poles = {corner: 1 / (2 * math.pi * run["ron"] * capacitance(sizing, largest.name, corner))
             for corner, run in switch_runs.items()}
    for corner, run in switch_runs.items():
        log(2, f"{corner}: {switch.w:g}/{switch.l:g} um switch {si(run['ron'], 'Ohm')} on, pole with "
               f"{largest.name} {si(poles[corner], 'Hz')}; a strip leaks {si(run['leak_switch'], 'A')} "
               f"(switch), {si(run['leak_element'], 'A')} (pseudo-resistor)")
    least = min(poles, key=poles.get)
    if not poles[least] >= inputs["switch_pole_ratio"] * f_high_target:
        raise SizingError(2, f"{least}: the switch's pole {si(poles[least], 'Hz')} is under "
                             f"{inputs['switch_pole_ratio']:g} x {si(f_high_target, 'Hz')}")

    # leakage of the summing node with the largest array selected, and of mid
    sized = sized_design(sizing, design_path)
    for name in REPLICAS:
        sized.devices[name].fingers = 2
    junctions = shares(sized, arrays)
    counted = 0.0
    for name, mos in sized.devices.items():
        for drain_share, source_share in junctions.get(name, []):
            for net, share in ((mos.drain, drain_share), (mos.source, source_share)):
                if net in ("sum", "mid") or (net == largest.plate):
                    counted += share
    leakage = {corner: counted * max(switch_runs[corner]["leak_switch"], switch_runs[corner]["leak_element"])
               for corner in HOT}
    sizing["steps"]["2"] = {"poles_hz": poles, "ron_ohm": {c: r["ron"] for c, r in switch_runs.items()},
                            "strips": counted, "leakage_a": leakage}
    log(2, f"the summing node with {largest.name} selected and mid carry {counted:g} strips: "
           + ", ".join(f"{si(value, 'A')} at {corner}" for corner, value in leakage.items()))

    # 3 pseudo-resistor, replica and feed
    reference = opamp_loaded.devices["M8"]
    feed = loaded.devices[FEED]
    for name in REPLICAS.values():
        mos = loaded.devices[name]
        if (mos.model, mos.w, mos.l) != (reference.model, reference.w, reference.l):
            raise SizingError(3, f"{name} must be drawn as the op-amp's reference finger M8 ({reference.w:g}/"
                                 f"{reference.l:g} um)")
    series = max(1, round(inputs["bias_current"] / reference.fingers / inputs["replica_current"]))
    for name in REPLICAS.values():
        devices[name].update(series=series, fingers=1, step="3")
    ceiling_target = inputs["leakage_ratio"] * inputs["leakage_margin"] * max(leakage.values())

    def element_runs(fingers):
        for name in REPLICAS.values():
            sized.devices[name].series = series
        jobs = {corner: (element_deck(corner, vdd, common, inputs["bias_current"], reference, sized, fingers),
                         work / "element" / corner) for corner in characterise.CORNERS}
        return run_decks(sizing, jobs, "pseudo-resistor run", otherwise="3")

    # I0 = UT/R falls as 1/N for N replica fingers, so one run sets N and a second confirms it
    first = 16
    runs = element_runs(first)
    # Round down to fours, so that each replica pairs its fingers on shared drains in rows mirrored
    # about the element; fewer fingers only raise the ceiling
    fingers = max(4, 4 * math.floor(first * min(runs[corner]["ceiling"] for corner in HOT) / ceiling_target / 4))
    runs = element_runs(fingers)
    for name in REPLICAS:
        devices[name].update(fingers=fingers, step="3")
    f_low = {corner: 1 / (2 * math.pi * runs[corner]["resistance"] * capacitance(sizing, FEEDBACK, corner))
             for corner in runs}
    for corner, run in runs.items():
        log(3, f"{corner}: feed {si(run['feed'], 'A')}, vg {run['vg']:.3f} V, pseudo-resistor "
               f"{si(run['resistance'], 'Ohm')}, ceiling {si(run['ceiling'], 'A')}, lower cut-off "
               f"{f_low[corner]:.1f} Hz")
    log(3, f"MF and MF2 {series} fingers each of {feed.w:g}/{feed.l:g} um in series from ibias, MR and MR2 "
           f"{fingers} fingers each; ceiling target {inputs['leakage_ratio']:g} x {inputs['leakage_margin']:g} x "
           f"{si(max(leakage.values()), 'A')} = {si(ceiling_target, 'A')}")
    sizing["predicted"]["f_low_hz"] = f_low
    sizing["predicted"]["element"] = runs
    for corner in HOT:
        if not runs[corner]["ceiling"] >= inputs["leakage_ratio"] * leakage[corner]:
            raise SizingError(3, f"{corner}: ceiling {si(runs[corner]['ceiling'], 'A')} is under "
                                 f"{inputs['leakage_ratio']:g} x the leakage {si(leakage[corner], 'A')}")
    highest, lowest = max(f_low, key=f_low.get), min(f_low, key=f_low.get)
    margin = inputs["low_cutoff_margin"]
    if not f_low[highest] * margin <= limits["low_cutoff"]["max"]:
        raise SizingError(3, f"{highest}: lower cut-off {f_low[highest]:.1f} Hz times {margin:g} is over "
                             f"{limits['low_cutoff']['max']:g} Hz")
    if not f_low[lowest] >= limits["low_cutoff_floor"]["min"] * margin:
        raise SizingError(3, f"{lowest}: lower cut-off {f_low[lowest]:.1f} Hz is under "
                             f"{limits['low_cutoff_floor']['min']:g} Hz times {margin:g}")

    # 4 op-amp rows from the preamplifier's
    feedback_high = capacitance(sizing, FEEDBACK, "ss_hot")
    summing_high = feedback_high + capacitance(sizing, largest.name, "ss_hot") + inputs["summing_wiring"]
    gbw = f_high_target * summing_high / feedback_high
    temperature = characterise.CORNERS["ss_hot"].temp + 273.15
    source_noise = math.sqrt(4 * BOLTZMANN * temperature * inputs["vcm_resistance"])
    noise_target = math.inf
    for row, name in (("noise_30p", "C30"), ("noise_3p", "C3")):
        gain = (feedback_high + capacitance(sizing, name, "ss_hot") + inputs["summing_wiring"]) / \
            capacitance(sizing, name, "ss_hot")
        left = (limits[row]["max"] * 1e-9) ** 2 - (gain * source_noise) ** 2
        if not left > 0:
            raise SizingError(4, f"{row}: the vcm source's {source_noise * 1e9:.0f} nV/rtHz alone fills the row")
        noise_target = min(noise_target, math.sqrt(left) / gain * 1e9)
    feed_current = len(REPLICAS) * max(run["feed"] for run in runs.values())
    opamp_limits = {"supply_current": limits["supply_current"]["max"] * 1e-6 - feed_current,
                    "unity_gain_bandwidth": gbw, "phase_margin": 55.0, "dc_gain": 60.0,
                    "offset_sigma": 10.0, "input_noise": noise_target, "vdd": vdd}
    log(4, f"op-amp GBW {si(gbw, 'Hz')} at ss_hot for {si(f_high_target, 'Hz')} at a feedback factor of "
           f"1/{summing_high / feedback_high:.2f}; its noise within {noise_target:.0f} nV/rtHz beside the vcm "
           f"source's {source_noise * 1e9:.0f} nV/rtHz; its supply within {si(opamp_limits['supply_current'], 'A')}")
    sizing["opamp_limits"] = opamp_limits
    log(4, f"the op-amp sizer's own steps follow, on {inputs['opamp']}")
    opamp_sizing = opamp.run(inputs["opamp"], opamp_limits, out)
    opamp_cell = opamp.top_cell(opamp_loaded).name
    sizing["opamp"] = {"cell": opamp_cell, "design": str(inputs["opamp"])}

    # the op-amp's input gate joins the summing node
    pair = opamp_sizing["points"]["ss_hot"]["M1"]["cgg"]
    summing_high += pair
    f_high = opamp_sizing["predicted"]["ss_hot"]["gbw_hz"] * feedback_high / summing_high
    sizing["predicted"]["f_high_hz"] = f_high
    log(4, f"predicted upper cut-off at ss_hot {si(f_high, 'Hz')} with the pair's {si(pair, 'F')} on the "
           f"summing node")
    if not f_high >= f_high_target:
        raise SizingError(4, f"predicted upper cut-off {si(f_high, 'Hz')} is under {si(f_high_target, 'Hz')}")
    return sizing, arrays


# Corner check and the benches

def operating_deck(netlist_text, corner, vdd, inputs):
    lines = [f"* preamplifier operating point, {corner}"] + spice.corner_lines(corner) + [".option gmin=1e-16"]
    lines += [netlist_text, f"xdut in vcm vpark 0 0 s30 out ibias vdd 0 {CELL}", f"vdd vdd 0 {vdd}",
              f"vs30 s30 0 {vdd}", f"vin in 0 {inputs['common_mode']}", f"vcm vcm 0 {inputs['common_mode']}",
              f"vpark vpark 0 {inputs['common_mode']}", f"ibias ibias 0 {inputs['bias_current']}",
              f"cload out 0 {inputs['load']}", ".control", "op", "let supply = -i(vdd)", "let out = v(out)",
              "let vg = v(xdut.vg)", "print supply", "print out", "print vg", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def corner_check(sizing, text, work):
    jobs = {corner: (operating_deck(text, corner, sizing["limits"]["vdd"], sizing["inputs"]), Path(work) / corner)
            for corner in characterise.CORNERS}
    results = run_decks(sizing, jobs, "operating point", otherwise="corner check")
    for corner, values in results.items():
        log("corner check", f"{corner}: supply {si(values['supply'], 'A')}, out {values['out']:.4f} V, vg "
                            f"{values['vg']:.3f} V")
    return results


def spice_options(config=CONFIG):
    options = comparator.spice_options(config)
    if "gmin" not in options:
        raise SizingError(0, f"{config}: [spice] options do not lower gmin")
    return options


def bench_deck(bench, cells, corner, vdd, options):
    """A bench deck as signoff runs it, with both netlists."""
    return comparator.bench_deck(bench, [cells], corner, vdd, options, BENCHES)


def bench_posts(config=CONFIG):
    """The post script of each bench in the sign-off configuration."""
    benches = tomllib.loads(Path(config).read_text()).get("bench", [])
    return {bench["name"]: bench["post"] for bench in benches if "post" in bench}


def bench_figures(bench, folder, config=CONFIG):
    """The figures that the bench's post script prints, run as signoff runs it."""
    post = bench_posts(config).get(bench)
    if post is None:
        return {}
    environment = dict(os.environ, SIGNOFF_DIR=str(Path(folder).resolve()))
    result = subprocess.run(post, shell=True, cwd=ROOT, env=environment, capture_output=True, text=True)
    (Path(folder) / "post.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        detail = (result.stderr.strip().splitlines() or [f"exit status {result.returncode}"])[-1]
        raise premeasure.MeasureError(f"post script failed: {detail}")
    figures = {}
    for line in result.stdout.splitlines():
        match = spice.PRINTED.match(line)
        if match:
            figures[match.group(1).lower()] = float(match.group(2))
    return figures


BENCH_NAMES = ("pre_op", "pre_ac", "pre_noise", "pre_thd", "pre_burst")


def check(sizing, cells, work):
    """Every row at the three corners on the written netlists."""
    vdd, options = sizing["limits"]["vdd"], spice_options()
    jobs = {f"{bench}_{corner}": (bench_deck(bench, cells, corner, vdd, options), Path(work) / f"{bench}_{corner}")
            for bench in BENCH_NAMES for corner in LIMIT_CORNERS}
    printed = run_decks(sizing, jobs, "bench run", timeout=1200, otherwise="5")
    figures = {}
    for key, values in printed.items():
        bench = next(name for name in BENCH_NAMES if key.startswith(name + "_"))
        try:
            values = values | bench_figures(bench, Path(work) / key)
        except premeasure.MeasureError as error:
            raise SizingError(5, f"{key}: {error}") from None
        figures[key] = values
    rows, misses = {}, []
    for name, row in sizing["rows"].items():
        if row["bench"] not in BENCH_NAMES:
            continue
        by_corner = {corner: figures[f"{row['bench']}_{corner}"].get(row["figure"]) for corner in LIMIT_CORNERS}
        if any(value is None for value in by_corner.values()):
            raise SizingError(5, f"row {name}: {row['bench']} printed no {row['figure']}")
        met = all((row["min"] is None or value >= row["min"]) and (row["max"] is None or value <= row["max"])
                  for value in by_corner.values())
        rows[name] = by_corner
        bound = " and ".join(part for part in (f"at least {row['min']:g}" if row["min"] is not None else "",
                                                f"at most {row['max']:g}" if row["max"] is not None else "") if part)
        kind = "stretch row" if row["stretch"] else "row"
        log(5, f"{kind} {name} ({bound}): " + ", ".join(f"{corner} {value:.4g}" for corner, value in
                                                        by_corner.items()) + ("" if met else "; miss"))
        if not met:
            misses.append(name)
    sizing["checked"] = {"rows": rows, "runs": figures}
    sizing["misses"] = misses
    measured = rows["low_cutoff"]["tt"]
    predicted = sizing["predicted"]["f_low_hz"]["tt"]
    log(5, f"lower cut-off at tt: {predicted:.1f} Hz predicted from the pseudo-resistor and Cf, {measured:.1f} Hz "
           f"highest over the settings in pre_ac")
    if misses:
        log(5, f"rows missed: {', '.join(misses)}; the netlist is still written")
    return sizing


def run(design_path="designs/preamp.toml", limits_path="signoff/preamp.limits.toml", out="build"):
    sizing, arrays = size(design_path, limits_path, out)
    sized = sized_design(sizing, design_path)
    path = write_netlist(sized, arrays, Path(out) / "cells" / f"{CELL}.spice", Path(design_path).name,
                         sizing["opamp"]["cell"])
    print(f"netlist: {path}", flush=True)
    opamp_text = (Path(out) / "cells" / f"{sizing['opamp']['cell']}.spice").read_text()
    cells = opamp_text + path.read_text()
    sizing["simulated"] = corner_check(sizing, cells, Path(out) / CELL / "op")
    check(sizing, cells, Path(out) / CELL / "benches")
    path = write_sizing(sizing, Path(out) / CELL / "sizing.json")
    print(f"sizing: {path}", flush=True)
    return sizing
