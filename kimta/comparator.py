# Dynamic latched comparator sizer

import math
import re
import tomllib
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from kimta import design as design_file, netlist, pdk, spice
from kimta.layout import tech
from kimta.sizer import LIMIT_CORNERS, SizingError, log, read_inputs, read_limits, run_decks, si, write_sizing

ROOT = Path(__file__).resolve().parent.parent
BENCHES = ROOT / "benches" / "comparator"
CONFIG = ROOT / "signoff" / "comparator.toml"
PORTS = ["inp", "inn", "clk", "outp", "outn", "vdd", "vss"]

# Rows in the units that the benches print
ROWS = {"offset_sigma": "max", "decision_time": "max", "energy": "max", "kickback": "max",
        "hysteresis": "max", "wrong_decisions": "max"}
UNITS = {"mV": 1.0, "ns": 1.0, "fJ": 1.0, "decisions": 1.0}
FIGURES = {"offset_sigma": ("cmp_offset", "vos_mv"), "decision_time": ("cmp_decide", "tdecide_ns"),
           "energy": ("cmp_decide", "energy_fj"), "kickback": ("cmp_kick", "kick_mv"),
           "hysteresis": ("cmp_offset", "hyst_mv"), "wrong_decisions": ("cmp_decide", "wrong_decisions")}

PAIR = ("M1", "M2")
LATCH_INPUT = ("M7", "M8")
TAIL_CAPACITOR = ("MCT1", "MCT2")
LENGTH_STEP = 0.05
STAGES = ("tail_capacitor",)

# One device of each matched pair takes the gate offset of the threshold-gain
# runs. The resets and presets count, because the nfet model's mismatch
# factor is 4.1 at 0.42/0.15 um.
OFFSET_GROUPS = {"pair": "M1", "latch_input": "M7", "cross_n": "M5", "cross_p": "M3", "reset_d": "MR1",
                 "preset_x": "MR3", "preset_p": "MR5"}
DEVICES = ("MIN1", "MIN2", "MIP1", "MIP2", "MRT1", "MRT2") + TAIL_CAPACITOR + ("MT",) + PAIR + ("MR1", "MR2") + LATCH_INPUT + (
    "M5", "M6", "M3", "M4", "MR3", "MR4", "MR5", "MR6", "MBN1", "MBP1", "MBN2", "MBP2",
    "MLP1", "MLP2", "MLN1", "MLN2", "MLP3", "MLP4", "MLN3", "MLN4")
ROLES = {"MIN1": "clock inverter", "MIN2": "clock inverter", "MIP1": "clock inverter", "MIP2": "clock inverter", "MRT1": "tail recharge",
         "MRT2": "tail recharge", "MCT1": "tail capacitor", "MCT2": "tail capacitor", "MT": "tail switch",
         "M1": "input pair", "M2": "input pair", "MR1": "reset of d1", "MR2": "reset of d2",
         "M7": "latch input", "M8": "latch input", "M5": "NMOS regenerating pair", "M6": "NMOS regenerating pair",
         "M3": "PMOS regenerating pair", "M4": "PMOS regenerating pair", "MR3": "preset of x1",
         "MR4": "preset of x2", "MR5": "preset of p1", "MR6": "preset of p2"}
STEPS = {"M1": "1", "M2": "1", "M7": "2", "M8": "2", "MCT1": "6", "MCT2": "6"}
INPUTS = ("stage", "clock_frequency", "input_common_mode", "source_capacitance", "offset_target", "pair_offset",
          "injection", "second_stage_options", "tail_capacitor_units", "energy_margin", "decision_margin",
          "wiring_allowance", "common_mode_window")
WIRING_NODES = ("d1", "d2", "p1", "p2", "x1", "x2", "tail", "ct", "clk", "clkb", "b1", "b2", "outp", "outn",
                "sp", "sn")
WIRING_INPUTS = ("inp", "inn")
WIRING_DRAINS = ("d1", "d2")
WIRING = WIRING_NODES + tuple(f"{net}_{drain}" for net in WIRING_INPUTS for drain in WIRING_DRAINS)


# Inputs

def load_limits(path):
    return read_limits(path, ROWS, UNITS)


def load_inputs(path):
    path = Path(path)
    loaded, data, inputs = read_inputs(path, "comparator", INPUTS)
    if inputs["stage"] not in STAGES:
        raise SizingError(0, f"{path}: stage {inputs['stage']!r} is not one the sizer knows ({', '.join(STAGES)})")
    low, high = _range(inputs["tail_capacitor_units"], path, "tail_capacitor_units")
    if low < 1:
        raise SizingError(0, f"{path}: tail_capacitor_units starts at {low}, and a tail capacitor needs a unit a side")
    inputs["tail_capacitor_units"] = [low, high]
    window = inputs["common_mode_window"]
    if not (isinstance(window, list) and len(window) == 2 and all(_number(value) for value in window)
            and window[0] <= inputs["input_common_mode"] <= window[1]):
        raise SizingError(0, f"{path}: common_mode_window must be [lowest, highest] in V about input_common_mode "
                             f"{inputs['input_common_mode']!r}")
    options = inputs["second_stage_options"]
    if not isinstance(options, list) or not options or not all(
            isinstance(item, list) and len(item) == 2 and all(_number(value) and value > 0 for value in item)
            for item in options):
        raise SizingError(0, f"{path}: second_stage_options must list (w, l) pairs in um")
    for name in DEVICES:
        if name not in loaded.devices:
            role = ROLES.get(name, "latch")
            raise SizingError(0, f"{path}: device {name} ({role}) is missing")
    wiring = data.get("wiring", {})
    for key in WIRING:
        if not isinstance(wiring.get(key), (int, float)) or isinstance(wiring.get(key), bool):
            raise SizingError(0, f"{path}: [wiring] has no number '{key}'")
    inputs["wiring"] = {key: float(wiring[key]) for key in WIRING}
    inputs["wiring_extraction"] = str(wiring.get("extraction", ""))
    return loaded, inputs


def _number(value):
    return isinstance(value, (int, float)) and not isinstance(value, bool) and math.isfinite(value)


def _range(value, path, key):
    if not (isinstance(value, list) and len(value) == 2 and all(isinstance(item, int) and not isinstance(item, bool)
                                                                for item in value) and value[0] <= value[1]):
        raise SizingError(0, f"{path}: {key} must be [lowest, highest] whole numbers")
    return value


SUFFIXES = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6}


def spice_number(text):
    match = re.fullmatch(r"([-+0-9.eE]+)(meg|[fpnumk])?", text.strip().lower())
    if not match:
        raise SizingError(0, f"'{text}' is not a SPICE number")
    return float(match.group(1)) * SUFFIXES.get(match.group(2), 1.0)


# Every place where a bench writes the clock, the common mode or the source
CONDITIONS = {
    "clock_frequency": [(name, pattern, lambda value: 1 / value) for name in ("threshold.inc", "cmp_kick.sp")
                        for pattern in (r"^let period = (\S+)$", r"^vclk clk 0 pulse\(.* (\S+)\)$")],
    "input_common_mode": [(name, r"^let common = (\S+)$", float) for name in ("threshold.inc", "cmp_kick.sp")],
    "source_capacitance": [("cmp_kick.sp", rf"^chold{side} in{side} 0 (\S+)$", float) for side in "pn"],
}


def bench_conditions(benches=BENCHES):
    """Clock, common mode and source capacitance as the benches write them, one value per place."""
    found = {}
    for key, places in CONDITIONS.items():
        for name, pattern, convert in places:
            path = Path(benches) / name
            match = re.search(pattern, path.read_text() if path.is_file() else "", re.MULTILINE)
            if not match:
                raise SizingError(0, f"{path}: no line matching {pattern!r}")
            found.setdefault(key, []).append((str(path), convert(spice_number(match.group(1)))))
    return found


def check_conditions(inputs, benches=BENCHES):
    """The benches stand alone for signoff, so hold what they write to the design inputs."""
    for key, places in bench_conditions(benches).items():
        for path, value in places:
            if not math.isclose(value, inputs[key], rel_tol=1e-6):
                raise SizingError(0, f"{path}: the bench runs at {key} = {value:g}, the design file asks for "
                                     f"{inputs[key]:g}")


def spice_options(config=CONFIG):
    """The options that signoff gives every run of a block's configuration."""
    config = Path(config)
    if not config.is_file():
        raise SizingError(0, f"sign-off configuration not found: {config}")
    options = tomllib.loads(config.read_text()).get("spice", {}).get("options", "")
    if not options:
        raise SizingError(0, f"{config}: [spice] has no options")
    return options


# Netlist

def shares(sized):
    """(drain, source) diffusion shares of every finger as the mirrored floorplan draws it."""
    from kimta.layout import compact

    return compact.finger_shares(sized, sized.cells["comparator"])


def comparator_lines(sized, extra=()):
    """The comparator subcircuit; extra lines go inside it, for the sizer's own runs."""
    lines = [f".subckt comparator {' '.join(PORTS)}"]
    junctions = shares(sized)
    for name in DEVICES:
        mos = sized.devices[name]
        if mos.fingers == 0:
            continue
        lines += netlist.mos_lines(name, mos, mos.drain, mos.gate, mos.source, mos.bulk, junctions[name])

    lines += list(extra)
    lines.append(".ends")
    return lines


def write_netlist(sized, path, source):
    return netlist.write(path, "comparator: dynamic latched comparator", f"kimta.comparator from {source}",
                         comparator_lines(sized))


def sized_design(sizing, design_path):
    """The design with the sizer's finger counts."""
    loaded = design_file.load(design_path, require_sizes=False)
    for name, device in sizing["devices"].items():
        mos = loaded.devices[name]
        mos.w, mos.l, mos.fingers = device["w"], device["l"], device["fingers"]
        design_file.check_mos_size(f"device {name}", mos.w, mos.l)
    for cell in loaded.cells.values():
        if cell.devices and all(loaded.devices[name].fingers for name in cell.devices):
            design_file.check_cell(cell, loaded.devices)
    return loaded


def wiring_lines(wiring, name="wire"):
    """Stored wire capacitances as capacitors inside the subcircuit."""
    lines = []
    for key, value in wiring.items():
        if value:
            nodes = key.split("_") if "_" in key else (key, "vss")
            lines.append(f"C{name}_{key} {nodes[0]} {nodes[1]} {value:g}")
    return lines


def injected_lines(lines, device, volts):
    """Netlist lines with a gate offset on every finger of one device."""
    prefix = f"X{device}_"
    changed = []
    gate = None
    for line in lines:
        words = line.split()
        if words and words[0].startswith(prefix):
            gate = words[2]
            words[2] = f"{gate}_injected"
            line = " ".join(words)
        changed.append(line)
    if gate is None:
        raise SizingError(2, f"no instance of {device} to inject an offset into")
    changed.insert(len(changed) - 1, f"Vinjected {gate}_injected {gate} dc {volts:g}")
    return changed


# Runs of the project's benches

def inlined(bench, benches=BENCHES):
    """A bench's text with each .include of a file in the bench folder written out, as signoff does."""
    text = (Path(benches) / f"{bench}.sp").read_text()
    return re.sub(r"^[ \t]*\.include[ \t]+(\S+)[ \t]*$",
                  lambda match: (Path(benches) / match.group(1).strip("\"'")).read_text(), text,
                  flags=re.MULTILINE | re.IGNORECASE)


def bench_deck(bench, subcircuit, corner, vdd, options, benches=BENCHES):
    """A bench deck as signoff runs it: models, options, supply, the cell and the body."""
    title, body = inlined(bench, benches).split("\n", 1)
    lines = [title] + spice.corner_lines(corner) + [f".option {options}", f".param vdd={vdd:g}"]
    return "\n".join(lines + subcircuit + [body])


def bench_runs(sizing, cases, work, what, step):
    """Run (bench, corner, lines) cases keyed by name; returns the printed values by key."""
    vdd, options = sizing["limits"]["vdd"], sizing["options"]
    jobs = {key: (bench_deck(bench, lines, corner, vdd, options), Path(work) / key)
            for key, (bench, corner, lines) in cases.items()}
    return run_decks(sizing, jobs, what, timeout=600, otherwise=step)


def slow_runs(sizing, cases, work, what, step):
    """As bench_runs, but a decision that misses the half period gives None instead of stopping the sizer."""
    vdd, options = sizing["limits"]["vdd"], sizing["options"]

    def one(item):
        key, (bench, corner, lines) = item
        try:
            return key, spice.run(bench_deck(bench, lines, corner, vdd, options), Path(work) / key, timeout=600)
        except spice.SpiceError as error:
            if SLOW.search(str(error)):
                return key, None
            raise SizingError(step, f"{what} at {key} failed: {error}") from None

    with ThreadPoolExecutor(max_workers=min(len(cases), spice.cores())) as pool:
        return dict(pool.map(one, cases.items()))


SLOW = re.compile(r"did not reach 90% of the supply within the half period")


# Steps

def pair_sigma(sizing, name="M1"):
    device = sizing["devices"][name]
    return math.sqrt(2) * pdk.vth_sigma(device["model"], device["w"], device["l"]) / math.sqrt(device["fingers"])


def predicted_offset(sizing, gains):
    """Offset sigma (V): each matched pair's threshold sigma times its measured threshold gain."""
    terms = {group: gains[name] * pair_sigma(sizing, name) for group, name in OFFSET_GROUPS.items() if name in gains}
    return math.sqrt(sum(term ** 2 for term in terms.values())), terms


def candidate(sizing, loaded, design_path):
    """Netlist lines of the sizing as it stands, with the stored wiring."""
    sized = sized_design(sizing, design_path)
    return comparator_lines(sized, wiring_lines(sizing["inputs"]["wiring"]))


def size(design_path, limits_path, work="build/comparator/runs", config=CONFIG):
    loaded, inputs = load_inputs(design_path)
    limits = load_limits(limits_path)
    devices = {}
    for name, mos in loaded.devices.items():
        devices[name] = {"model": mos.model, "w": mos.w, "l": mos.l, "fingers": mos.fingers,
                         "drain": mos.drain, "gate": mos.gate, "source": mos.source, "bulk": mos.bulk,
                         "role": ROLES.get(name, "buffer or latch"),
                         "step": STEPS.get(name, "4" if name.startswith(("MB", "ML")) else "3")}
    check_conditions(inputs)
    sizing = {"generator": "kimta.comparator", "design": str(design_path), "limits": limits, "inputs": inputs,
              "options": spice_options(config), "devices": devices, "steps": {}}
    work = Path(work)

    # 1 input pair from the matching constants
    m1 = loaded.devices["M1"]
    if not m1.fingers or m1.fingers % 4:
        raise SizingError(1, f"{design_path}: M1 needs a finger count that is a multiple of 4, not {m1.fingers}")
    length = tech.MIN_LENGTH
    while math.sqrt(2) * pdk.vth_sigma(m1.model, m1.w, length) / math.sqrt(m1.fingers) > inputs["pair_offset"]:
        length = round(length + LENGTH_STEP, 3)
        if length > tech.MAX_LENGTH:
            raise SizingError(1, f"{m1.fingers} fingers {m1.w:g} um wide need a length over the kit's longest bin "
                                 f"of {tech.MAX_LENGTH} um for {inputs['pair_offset'] * 1e3:g} mV")
    for name in PAIR:
        devices[name].update(l=length)
    finger_sigma = pdk.vth_sigma(m1.model, m1.w, length)
    sigma = pair_sigma(sizing)
    log(1, f"A_VT {pdk.VTH_MATCHING_MV_UM[m1.model]:g} mV um: {m1.fingers} fingers of {m1.w:g}/{length:g} um a side "
           f"({finger_sigma * 1e3:.2f} mV each) give a pair sigma of {sigma * 1e3:.2f} mV against "
           f"{inputs['pair_offset'] * 1e3:g} mV")
    sizing["steps"]["1"] = {"length_um": length, "finger_sigma_v": finger_sigma, "pair_sigma_v": sigma}

    # 2 latch input from the threshold gains, at the design file's tail count
    units = loaded.devices["MCT1"].fingers
    low, high = inputs["tail_capacitor_units"]
    if not units or not low <= units <= high:
        raise SizingError(2, f"{design_path}: MCT1 starts the sizer with {units} units a side, outside "
                             f"tail_capacitor_units {[low, high]}")
    set_units(sizing, units)
    latch_input_step(sizing, loaded, design_path, work / "latch_input")

    # 3 clock inverter, tail switch and recharge, resets and presets
    size_of = {name: f"{loaded.devices[name].fingers} x {loaded.devices[name].w:g}/{loaded.devices[name].l:g} um"
               for name in ("MIN1", "MIP1", "MT", "MRT1", "MR1", "MR3", "MR5")}
    log(3, f"clock inverters MIN1, MIN2 {size_of['MIN1']} and MIP1, MIP2 {size_of['MIP1']}; tail switch MT {size_of['MT']} "
           f"on clk; recharge MRT1, MRT2 {size_of['MRT1']} on clkb; resets of d1 and d2 {size_of['MR1']}, presets "
           f"of x1, x2 {size_of['MR3']} and of p1, p2 {size_of['MR5']}")

    # 4 buffers and NOR latch
    log(4, f"buffers {loaded.devices['MBN1'].w:g}/{loaded.devices['MBN1'].l:g} um n, "
           f"{loaded.devices['MBP1'].w:g}/{loaded.devices['MBP1'].l:g} um p; NOR latch "
           f"{loaded.devices['MLN1'].w:g}/{loaded.devices['MLN1'].l:g} um")

    # 5 cost of the wiring allowance
    allowance_step(sizing, loaded, design_path, work / "allowance")

    # 6 tail capacitor, and step 2 again where the count moved M7's gain
    tail_step(sizing, loaded, design_path, work / "tail")
    if sizing["steps"]["6"]["units"] != sizing["steps"]["2"]["units"]:
        before = sizing["steps"]["2"]["latch_input"]
        latch_input_step(sizing, loaded, design_path, work / "latch_input_again")
        if sizing["steps"]["2"]["latch_input"] != before:
            log(2, f"M7 and M8 moved from {before[0]:g}/{before[1]:g} um with the chosen count; steps 5 and 6 "
                   f"are not run again, and step 7 judges the result")

    # 7 check every row
    check(sizing, loaded, design_path, work / "check")
    return sizing


def latch_input_step(sizing, loaded, design_path, work):
    """The first M7 option whose predicted offset meets the aim, and the first stage's gain at each corner."""
    inputs, devices = sizing["inputs"], sizing["devices"]
    units = devices["MCT1"]["fingers"]
    chosen = None
    for w, l in inputs["second_stage_options"]:
        for name in LATCH_INPUT:
            devices[name].update(w=w, l=l)
        gains = threshold_gains(sizing, loaded, design_path, Path(work) / f"gains_{w:g}_{l:g}")
        total, terms = predicted_offset(sizing, gains)
        log(2, f"M7 and M8 {w:g}/{l:g} um with {units} tail units a side: threshold gains "
               + ", ".join(f"{name} {gain:.4f}" for name, gain in gains.items()) + "; "
               + ", ".join(f"{group} {term * 1e3:.2f}" for group, term in terms.items())
               + f" mV, total {total * 1e3:.2f} mV against {inputs['offset_target'] * 1e3:g} mV")
        if chosen is None or total < chosen[2]:
            chosen = ((w, l), gains, total, terms)
        if total <= inputs["offset_target"]:
            chosen = ((w, l), gains, total, terms)
            break
    (w, l), gains, total, terms = chosen
    for name in LATCH_INPUT:
        devices[name].update(w=w, l=l)
    if total > inputs["offset_target"]:
        log(2, f"miss: no option in {inputs['second_stage_options']} reaches {inputs['offset_target'] * 1e3:g} mV; "
               f"{w:g}/{l:g} um, the least total, kept at {total * 1e3:.2f} mV")
    stage = stage_gains(sizing, loaded, design_path, Path(work) / "stage_gain")
    sizing["steps"]["2"] = {"units": units, "latch_input": [w, l], "gains": gains, "terms_v": terms,
                            "offset_sigma_v": total, "stage_gain": stage}


def threshold_gains(sizing, loaded, design_path, work, corner="tt", names=None):
    """Threshold shift per volt of gate offset on one device of each matched pair, by cmp_offset."""
    lines = candidate(sizing, loaded, design_path)
    volts = sizing["inputs"]["injection"]
    names = names or [name for name in OFFSET_GROUPS.values() if sizing["devices"][name]["fingers"]]
    cases = {"none": ("cmp_offset", corner, lines)}
    for name in names:
        cases[name] = ("cmp_offset", corner, injected_lines(lines, name, volts))
    values = bench_runs(sizing, cases, work, "threshold-gain run", "2")
    base = values["none"]["vos_mv"]
    return {name: abs(values[name]["vos_mv"] - base) * 1e-3 / volts for name in names}


def first_stage_gain(gains):
    """The first stage's gain: M1's threshold gain over M7's."""
    for name in ("M1", "M7"):
        if not _number(gains.get(name)):
            raise SizingError(2, f"no threshold gain of {name} in {gains!r}")
    if gains["M7"] <= 0:
        raise SizingError(2, "M7's threshold gain is 0, so the first stage's gain is unbounded")
    return gains["M1"] / gains["M7"]


def stage_gains(sizing, loaded, design_path, work):
    """The first stage's gain at the three corners, as the latch fires."""
    result = {}
    for corner in LIMIT_CORNERS:
        gains = threshold_gains(sizing, loaded, design_path, Path(work) / corner, corner, ["M1", "M7"])
        result[corner] = {"M1": gains["M1"], "M7": gains["M7"], "gain": first_stage_gain(gains)}
    log(2, "first stage's gain (M1's threshold gain over M7's): "
           + ", ".join(f"{corner} {entry['gain']:.2f} ({entry['M1']:.3f} / {entry['M7']:.4f})"
                       for corner, entry in result.items()))
    return result


def set_units(sizing, units):
    for name in TAIL_CAPACITOR:
        sizing["devices"][name]["fingers"] = units


# The allowance goes on both halves of a differential node at once, because
# 2 fF on d1 alone moves the threshold by millivolts
ALLOWANCE_NODES = {"d1 and d2": ("d1", "d2"), "p1 and p2": ("p1", "p2"), "x1 and x2": ("x1", "x2"),
                   "tail and ct": ("tail", "ct"), "clk and clkb": ("clk", "clkb"), "b1 and b2": ("b1", "b2"),
                   "outp and outn": ("outp", "outn"), "sp and sn": ("sp", "sn")}


def allowance_step(sizing, loaded, design_path, work):
    """Energy at ss_hot with the stored wiring, and the cost of the allowance on each group of nets."""
    lines = candidate(sizing, loaded, design_path)
    allowance = sizing["inputs"]["wiring_allowance"]
    cases = {"base": ("cmp_decide", "ss_hot", lines)}
    for group, nodes in ALLOWANCE_NODES.items():
        extra = wiring_lines({node: allowance for node in nodes}, "allowance")
        cases[group] = ("cmp_decide", "ss_hot", lines[:-1] + extra + lines[-1:])
    values = bench_runs(sizing, cases, work, "energy run", "5")
    base = values["base"]["energy_fj"]
    costs = {group: values[group]["energy_fj"] - base for group in ALLOWANCE_NODES}
    cost = sum(costs.values())
    units = sizing["devices"]["MCT1"]["fingers"]
    log(5, f"{units} tail units a side: {base:.1f} fJ at ss_hot with the stored wiring; "
           f"{si(allowance, 'F')} more on "
           + ", ".join(f"{group} {value:.1f}" for group, value in costs.items()) + f" fJ, {cost:.1f} fJ in all")
    sizing["steps"]["5"] = {"units": units, "schematic_fj": base, "allowance_fj": costs, "allowance_cost_fj": cost}


def choose_units(figures, energy_budget, decision_budget):
    """The unit count with the least worst kick among those that hold both budgets, the fewer units on a tie.

    figures maps each count to (worst kick, energy estimate, slowest decision,
    wrong decisions). A count with a wrong decision is never chosen. Where no
    count holds both budgets, the least kick among those that hold the
    decision budget is taken, because the decision row can still be met after
    extraction, and where none holds that either, the least energy.
    """
    if not figures:
        raise SizingError(6, "no unit counts to choose from")
    for name, budget in (("energy", energy_budget), ("decision", decision_budget)):
        if not _number(budget):
            raise SizingError(6, f"{name} budget {budget!r} is not a number")
    for units, entry in figures.items():
        if not isinstance(units, int) or isinstance(units, bool) or units < 1:
            raise SizingError(6, f"{units!r} is not a unit count")
        if not isinstance(entry, (tuple, list)) or len(entry) != 4 or not all(_number(value) for value in entry):
            raise SizingError(6, f"{units} units: {entry!r} is not (worst kick, energy, decision, wrong decisions)")
    right = [units for units, entry in figures.items() if entry[3] == 0]
    if not right:
        raise SizingError(6, f"every tail count makes wrong decisions ({', '.join(str(units) for units in figures)} "
                             f"units a side), which the binding row forbids")
    timely = [units for units in right if figures[units][2] <= decision_budget]
    held = [units for units in timely if figures[units][1] <= energy_budget]
    if held or timely:
        return min(held or timely, key=lambda units: (figures[units][0], units))
    return min(right, key=lambda units: (figures[units][1], units))


def tail_step(sizing, loaded, design_path, work):
    """Run every unit count at the three corners and keep the least kick inside both budgets."""
    inputs, limits = sizing["inputs"], sizing["limits"]
    energy_budget = limits["energy"] * inputs["energy_margin"]
    decision_budget = limits["decision_time"] * inputs["decision_margin"]
    allowance = sizing["steps"]["5"]["allowance_cost_fj"]
    low, high = inputs["tail_capacitor_units"]
    counts = list(range(low, high + 1))
    cases = {}
    for units in counts:
        set_units(sizing, units)
        lines = candidate(sizing, loaded, design_path)
        for bench in ("cmp_decide", "cmp_kick"):
            for corner in LIMIT_CORNERS:
                cases[f"{units}_{bench}_{corner}"] = (bench, corner, lines)

        # the tail floats lowest through reset when hot and fast, which no sign-off corner runs
        cases[f"{units}_cmp_kick_ff_hot"] = ("cmp_kick", "ff_hot", lines)
    values = slow_runs(sizing, cases, work, "tail-capacitor run", "6")

    # weigh every count that decides within the half period
    figures, table = {}, {}
    for units in counts:
        slow = sorted(key for key, value in values.items() if value is None and key.startswith(f"{units}_"))
        if slow:
            log(6, f"{units} units a side: no decision within the half period in {', '.join(slow)}; refused")
            continue
        runs = {corner: {**values[f"{units}_cmp_decide_{corner}"], **values[f"{units}_cmp_kick_{corner}"]}
                for corner in LIMIT_CORNERS}
        hot = values[f"{units}_cmp_kick_ff_hot"]["kick_mv"]
        kick = max([run["kick_mv"] for run in runs.values()] + [hot])
        decision = max(run["tdecide_ns"] for run in runs.values())
        wrong = max(run["wrong_decisions"] for run in runs.values())
        energy = runs["ss_hot"]["energy_fj"] + allowance
        figures[units] = (kick, energy, decision, wrong)
        table[str(units)] = runs
        log(6, f"{units} units a side: worst kick {kick:.3f} mV ({hot:.3f} mV at ff_hot), slowest decision "
               f"{decision:.1f} ns, "
               f"{runs['ss_hot']['energy_fj']:.1f} fJ at ss_hot plus {allowance:.1f} fJ of allowance, "
               f"{wrong:g} wrong decisions; energy "
               + ", ".join(f"{corner} {run['energy_fj']:.1f}" for corner, run in runs.items()) + " fJ")

    # choose and report
    if not figures:
        raise SizingError(6, f"{sizing['design']}: no tail count from {low} to {high} units a side decides within "
                             f"the half period")
    units = choose_units(figures, energy_budget, decision_budget)
    set_units(sizing, units)
    kick, energy, decision, wrong = figures[units]
    log(6, f"{units} units of {loaded.devices['MCT1'].w:g}/{loaded.devices['MCT1'].l:g} um a side: worst kick "
           f"{kick:.3f} mV, {energy:.1f} fJ against {energy_budget:.1f} fJ, {decision:.1f} ns against "
           f"{decision_budget:.1f} ns")
    if decision > decision_budget:
        log(6, f"miss: no unit count holds the decision budget, so {units}, the least energy, is kept")
    elif energy > energy_budget:
        log(6, f"miss: no unit count inside the decision budget holds the energy budget, so {units}, the least "
               f"kick among them, is kept")
    if kick > limits["kickback"]:
        log(6, f"miss: worst kick {kick:.3f} mV is over {limits['kickback']:g} mV at every count inside the budgets")
    sizing["steps"]["6"] = {"units": units, "energy_budget_fj": energy_budget, "decision_budget_ns": decision_budget,
                            "figures": {str(count): list(entry) for count, entry in figures.items()},
                            "runs": table}


def worst(values):
    """(key, value) of the greatest value; every comparator row is a max row."""
    if not values:
        raise SizingError(7, "no values to judge")
    key = max(values, key=lambda item: values[item])
    return key, values[key]


def judge(by_corner, limit):
    """The worst corner of a max row, its value and whether it meets the limit."""
    corner, value = worst(by_corner)
    return corner, value, value <= limit


def check(sizing, loaded, design_path, work):
    """Every row at the three corners on the final netlist, and the offset from the matching constants."""
    lines = candidate(sizing, loaded, design_path)
    cases = {f"{bench}_{corner}": (bench, corner, lines) for bench in ("cmp_offset", "cmp_decide", "cmp_kick")
             for corner in LIMIT_CORNERS}

    # Leakage sets the energy when the die is hot and fast, which no sign-off
    # corner shows, so ff 85 C is run and printed beside the rows
    cases["cmp_decide_ff_hot"] = ("cmp_decide", "ff_hot", lines)
    values = bench_runs(sizing, cases, work, "check run", "7")
    log(7, f"energy at ff_hot (85 C, a crossing and no sign-off corner): {values['cmp_decide_ff_hot']['energy_fj']:.4g} fJ")

    # the ends of the common-mode window, where the first stage has the least and the most headroom
    window = {}
    common = sizing["inputs"]["input_common_mode"]
    vdd, options = sizing["limits"]["vdd"], sizing["options"]
    jobs = {}
    for level in sizing["inputs"]["common_mode_window"]:
        for corner in ("ss_hot", "ff_cold"):
            deck = bench_deck("cmp_decide", lines, corner, vdd, options)
            if deck.count(f"let common = {common:g}\n") != 1:
                raise SizingError(7, f"cmp_decide sets no single 'let common = {common:g}' to move")
            jobs[f"common_{level:g}_{corner}"] = (deck.replace(f"let common = {common:g}\n",
                                                               f"let common = {level:g}\n"),
                                                  Path(work) / f"common_{level:g}_{corner}")
    for key, figures in run_decks(sizing, jobs, "common-mode run", timeout=600, otherwise="7").items():
        window[key] = figures
        log(7, f"{key.replace('_', ' ', 2).replace('common', 'common mode')} V: {figures['tdecide_ns']:.4g} ns, "
               f"{figures['energy_fj']:.4g} fJ, {figures['wrong_decisions']:g} wrong decisions")
    gains = threshold_gains(sizing, loaded, design_path, Path(work) / "gains")
    sigma, terms = predicted_offset(sizing, gains)
    limits = sizing["limits"]
    checked = {"offset_sigma": {"tt": sigma * 1e3}}
    for row, (bench, figure) in FIGURES.items():
        if row != "offset_sigma":
            checked[row] = {corner: values[f"{bench}_{corner}"][figure] for corner in LIMIT_CORNERS}
    sizing["checked"] = {"gains": gains, "offset_terms_v": terms, "rows": checked, "common_mode": window,
                         "runs": {key: dict(figures) for key, figures in values.items()}}
    misses = []
    for row, by_corner in checked.items():
        corner, value, met = judge(by_corner, limits[row])
        log(7, f"{row}: {value:.4g} at {corner} against at most {limits[row]:g} ({'met' if met else 'miss'}); "
               + ", ".join(f"{key} {number:.4g}" for key, number in by_corner.items()))
        if not met:
            misses.append(row)
    sizing["misses"] = misses
    if misses:
        log(7, f"stretch rows missed: {', '.join(misses)}; the netlist is still written")
    return sizing


def run(design_path="designs/comparator.toml", limits_path="signoff/comparator.limits.toml", out="build"):
    sizing = size(design_path, limits_path, Path(out) / "comparator" / "runs")
    sized = sized_design(sizing, design_path)
    path = write_netlist(sized, Path(out) / "cells" / "comparator.spice", Path(design_path).name)
    print(f"netlist: {path}", flush=True)
    path = write_sizing(sizing, Path(out) / "comparator" / "sizing.json")
    print(f"sizing: {path}", flush=True)
    return sizing
