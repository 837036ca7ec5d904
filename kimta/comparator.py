# Dynamic latched comparator sizer

import math
import re
import tomllib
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
LENGTH_STEP = 0.05

# One device of each matched pair takes the gate offset of the threshold-gain
# runs. The reset devices count, because the nfet model's mismatch factor is
# 4.1 at 0.42/0.15 um.
OFFSET_GROUPS = {"pair": "M1", "cross_p": "M3", "cross_n": "M5", "reset_d": "MR1", "reset_x": "MR3",
                 "neutraliser": "MC1"}
CROSS = ("M3", "M4", "M5", "M6")
NEUTRALISERS = ("MC1", "MC2")
DEVICES = ("MT",) + PAIR + CROSS + NEUTRALISERS + ("MR1", "MR2", "MR3", "MR4", "MBN1", "MBP1", "MBN2", "MBP2",
                                                  "MLP1", "MLP2", "MLN1", "MLN2", "MLP3", "MLP4", "MLN3", "MLN4")
ROLES = {"MT": "tail", "M1": "input pair", "M2": "input pair", "M3": "PMOS cross pair", "M4": "PMOS cross pair",
         "M5": "NMOS cross pair", "M6": "NMOS cross pair", "MC1": "neutraliser", "MC2": "neutraliser"}
INPUTS = ("clock_frequency", "input_common_mode", "source_capacitance", "offset_target", "pair_offset", "injection",
          "latch_fingers", "neutraliser_units", "tail_options", "energy_margin", "wiring_allowance")
WIRING_NODES = ("d1", "d2", "x1", "x2", "tail", "clk", "b1", "b2", "outp", "outn", "sp", "sn")
WIRING_INPUTS = ("inp", "inn")
WIRING_DRAINS = ("d1", "d2")
WIRING = WIRING_NODES + tuple(f"{net}_{drain}" for net in WIRING_INPUTS for drain in WIRING_DRAINS)


# Inputs

def load_limits(path):
    return read_limits(path, ROWS, UNITS)


def load_inputs(path):
    path = Path(path)
    loaded, data, inputs = read_inputs(path, "comparator", INPUTS)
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
                         "role": ROLES.get(name, "reset" if name.startswith("MR") else "buffer or latch"),
                         "step": "3" if name in ("MT", "MR1", "MR2", "MR3", "MR4") else
                                 "4" if name.startswith(("MB", "ML")) else ""}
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
        devices[name].update(l=length, step="1")
    finger_sigma = pdk.vth_sigma(m1.model, m1.w, length)
    sigma = pair_sigma(sizing)
    log(1, f"A_VT {pdk.VTH_MATCHING_MV_UM[m1.model]:g} mV um: {m1.fingers} fingers of {m1.w:g}/{length:g} um a side "
           f"({finger_sigma * 1e3:.2f} mV each) give a pair sigma of {sigma * 1e3:.2f} mV against "
           f"{inputs['pair_offset'] * 1e3:g} mV")
    sizing["steps"]["1"] = {"length_um": length, "finger_sigma_v": finger_sigma, "pair_sigma_v": sigma}

    # 2 cross pairs from their threshold gains
    units_low = inputs["neutraliser_units"][0]
    for name in NEUTRALISERS:
        devices[name].update(fingers=units_low, step="6")
    chosen = None
    for count in inputs["latch_fingers"]:
        for name in CROSS:
            devices[name].update(fingers=count, step="2")
        gains = threshold_gains(sizing, loaded, design_path, work / f"gains_{count}")
        total, terms = predicted_offset(sizing, gains)
        log(2, f"cross pairs of {count} fingers: threshold gains "
               + ", ".join(f"{name} {gain:.4f}" for name, gain in gains.items()) + "; "
               + ", ".join(f"{group} {term * 1e3:.2f}" for group, term in terms.items())
               + f" mV, total {total * 1e3:.2f} mV against {inputs['offset_target'] * 1e3:g} mV")
        if chosen is None or total < chosen[2]:
            chosen = (count, gains, total, terms)
        if total <= inputs["offset_target"]:
            chosen = (count, gains, total, terms)
            break
    count, gains, total, terms = chosen
    for name in CROSS:
        devices[name]["fingers"] = count
    if total > inputs["offset_target"]:
        log(2, f"miss: no finger count in {inputs['latch_fingers']} reaches {inputs['offset_target'] * 1e3:g} mV; "
               f"{count} fingers, the least total, kept at {total * 1e3:.2f} mV")
    sizing["steps"]["2"] = {"fingers": count, "gains": gains, "terms_v": terms, "offset_sigma_v": total}

    # 3 tail and reset devices
    mt = loaded.devices["MT"]
    reset = {name: loaded.devices[name] for name in ("MR1", "MR3")}
    log(3, f"MT {mt.fingers} x {mt.w:g}/{mt.l:g} um on clk; reset devices of d1 and d2 "
           f"{reset['MR1'].w:g}/{reset['MR1'].l:g} um, of x1 and x2 {reset['MR3'].w:g}/{reset['MR3'].l:g} um")

    # 4 buffers and SR latch
    log(4, f"buffers {loaded.devices['MBN1'].w:g}/{loaded.devices['MBN1'].l:g} um n, "
           f"{loaded.devices['MBP1'].w:g}/{loaded.devices['MBP1'].l:g} um p; NAND latch "
           f"{loaded.devices['MLN1'].w:g}/{loaded.devices['MLN1'].l:g} um")

    # 6 tail at the lowest unit count
    energy_step(sizing, loaded, design_path, work / "energy")

    # 5 kickback of every unit count with that tail
    kicks = neutraliser_kicks(sizing, loaded, design_path, work / "kick")

    # 6 unit count within the same energy budget
    neutraliser_step(sizing, loaded, design_path, kicks, work / "energy_units")

    # 7 check every row
    check(sizing, loaded, design_path, work / "check")
    return sizing


def threshold_gains(sizing, loaded, design_path, work):
    """Threshold shift per volt of gate offset on one device of each matched pair, by cmp_offset at tt."""
    lines = candidate(sizing, loaded, design_path)
    volts = sizing["inputs"]["injection"]
    names = [name for name in OFFSET_GROUPS.values() if sizing["devices"][name]["fingers"]]
    cases = {"none": ("cmp_offset", "tt", lines)}
    for name in names:
        cases[name] = ("cmp_offset", "tt", injected_lines(lines, name, volts))
    values = bench_runs(sizing, cases, work, "threshold-gain run", "2")
    base = values["none"]["vos_mv"]
    return {name: abs(values[name]["vos_mv"] - base) * 1e-3 / volts for name in names}


def unit_counts(sizing):
    low, high = sizing["inputs"]["neutraliser_units"]
    return list(range(low + low % 2, high + 1, 2))


def set_units(sizing, units):
    for name in NEUTRALISERS:
        sizing["devices"][name]["fingers"] = units


def neutraliser_kicks(sizing, loaded, design_path, work):
    """Worst kick and kick at 1 and 5 mV of every even unit count, each the greatest over the corners."""
    counts = unit_counts(sizing)
    cases = {}
    for units in counts:
        set_units(sizing, units)
        lines = candidate(sizing, loaded, design_path)
        for corner in LIMIT_CORNERS:
            cases[f"{units}_{corner}"] = ("cmp_kick", corner, lines)
    values = bench_runs(sizing, cases, work, "kickback run", "5")
    tail = sizing["devices"]["MT"]
    kicks = {}
    for units in counts:
        kicks[units] = {figure: max(values[f"{units}_{corner}"][figure] for corner in LIMIT_CORNERS)
                        for figure in ("kick_mv", "kick_small_mv")}
        log(5, f"{units} units a side with the {tail['w']:g}/{tail['l']:g} um tail: worst kick "
               f"{kicks[units]['kick_mv']:.3f} mV, at 1 and 5 mV {kicks[units]['kick_small_mv']:.3f} mV")
    sizing["steps"]["5"] = {"kicks_mv": {str(units): value for units, value in kicks.items()}}
    return kicks


def choose_units(figures, budget):
    """The unit count with the least kick at 1 and 5 mV among those whose energy holds the budget.

    figures maps each count to (kick at 1 and 5 mV, worst kick, energy). Where
    no count holds the budget, the lowest count is returned.
    """
    def number(value):
        return isinstance(value, (int, float)) and not isinstance(value, bool) and math.isfinite(value)

    if not figures:
        raise SizingError(6, "no unit counts to choose from")
    if not number(budget):
        raise SizingError(6, f"energy budget {budget!r} is not a number")
    for units, entry in figures.items():
        if not isinstance(units, int) or isinstance(units, bool) or units < 0:
            raise SizingError(6, f"{units!r} is not a unit count")
        if not isinstance(entry, (tuple, list)) or len(entry) != 3 or not all(number(value) for value in entry):
            raise SizingError(6, f"{units} units: {entry!r} is not (kick at 1 and 5 mV, worst kick, energy)")
    held = [units for units, (_, _, energy) in figures.items() if energy <= budget]
    if not held:
        return min(figures)
    return min(held, key=lambda units: (figures[units][0], units))


def neutraliser_step(sizing, loaded, design_path, kicks, work):
    """Buy units for the kick at 1 and 5 mV only while the energy estimate holds the budget of step 6.

    The 200 mV overdrive sets the worst kick at every count, so a unit can only
    cut the kick at small overdrive, and each one adds energy.
    """
    step = sizing["steps"]["6"]
    budget, allowance = step["budget_fj"], step["allowance_cost_fj"]
    counts = list(kicks)
    cases = {}
    for units in counts:
        set_units(sizing, units)
        cases[str(units)] = ("cmp_decide", "ss_hot", candidate(sizing, loaded, design_path))
    values = bench_runs(sizing, cases, work, "energy run", "6")

    # Weigh every count
    schematic = {units: values[str(units)]["energy_fj"] for units in counts}
    figures = {units: (kicks[units]["kick_small_mv"], kicks[units]["kick_mv"], schematic[units] + allowance)
               for units in counts}
    for units, (small, kick, energy) in figures.items():
        log(6, f"{units} units a side: {small:.3f} mV at 1 and 5 mV, worst kick {kick:.3f} mV, {energy:.1f} fJ "
               f"({schematic[units]:.1f} fJ at ss_hot plus {allowance:.1f} fJ of allowance) against {budget:.1f} fJ")

    # Choose and report
    units = choose_units(figures, budget)
    set_units(sizing, units)
    small, kick, energy = figures[units]
    mc = loaded.devices["MC1"]
    log(6, f"{units} units of {mc.w:g}/{mc.l:g} um a side: {small:.3f} mV at 1 and 5 mV, {energy:.1f} fJ")
    if energy > budget:
        log(6, f"miss: no unit count holds {budget:.1f} fJ, so the lowest, {units}, is kept")
    elif units == counts[-1] and len(counts) > 1:
        log(6, f"the choice lies at the top of the range searched, {units} units; larger counts were not run")
    if kick > sizing["limits"]["kickback"]:
        log(6, f"miss: worst kick {kick:.3f} mV is over {sizing['limits']['kickback']:g} mV")
    sizing["steps"]["5"]["units"] = units
    step["units"] = units
    step["units_fj"] = {str(count): {"schematic_fj": schematic[count], "estimate_fj": figures[count][2]}
                        for count in counts}


# The allowance goes on both halves of a differential node at once, because
# 2 fF on d1 alone moves the threshold by tens of mV
ALLOWANCE_NODES = {"d1 and d2": ("d1", "d2"), "x1 and x2": ("x1", "x2"), "tail": ("tail",), "clk": ("clk",),
                   "b1 and b2": ("b1", "b2"), "outp and outn": ("outp", "outn")}


def energy_estimate(sizing, loaded, design_path, work):
    """Energy at ss_hot from cmp_decide, plus the cost of the wiring allowance on each internal node."""
    lines = candidate(sizing, loaded, design_path)
    allowance = sizing["inputs"]["wiring_allowance"]
    cases = {"base": ("cmp_decide", "ss_hot", lines)}
    for group, nodes in ALLOWANCE_NODES.items():
        extra = wiring_lines({node: allowance for node in nodes}, "allowance")
        cases[group] = ("cmp_decide", "ss_hot", lines[:-1] + extra + lines[-1:])
    values = bench_runs(sizing, cases, work, "energy run", "6")
    base = values["base"]["energy_fj"]
    costs = {node: values[node]["energy_fj"] - base for node in ALLOWANCE_NODES}
    return base, costs


def energy_step(sizing, loaded, design_path, work):
    """Hold the estimate at ss_hot to the row with its margin at the lowest unit count, trying the tails in order."""
    inputs, limits = sizing["inputs"], sizing["limits"]
    budget = limits["energy"] * inputs["energy_margin"]
    allowance = inputs["wiring_allowance"]
    units = sizing["devices"]["MC1"]["fingers"]
    tried = []
    for w, l in inputs["tail_options"]:
        sizing["devices"]["MT"].update(w=w, l=l, step="6")
        base, costs = energy_estimate(sizing, loaded, design_path, Path(work) / f"tail_{w:g}_{l:g}")
        total = base + sum(costs.values())
        tried.append({"w": w, "l": l, "schematic_fj": base, "allowance_fj": costs, "estimate_fj": total})
        log(6, f"tail {w:g}/{l:g} um, {units} units a side: {base:.1f} fJ at ss_hot with the stored wiring, plus "
               + ", ".join(f"{node} {cost:.1f}" for node, cost in costs.items())
               + f" fJ for {si(allowance, 'F')} of wiring on each node: {total:.1f} fJ against {budget:.1f} fJ "
                 f"({inputs['energy_margin']:g} of {limits['energy']:g} fJ)")
        if total <= budget:
            break
    best = tried[-1]
    if best["estimate_fj"] > budget:
        best = min(tried, key=lambda item: item["estimate_fj"])
        log(6, f"miss: no tail option holds the budget; {best['w']:g}/{best['l']:g} um kept at "
               f"{best['estimate_fj']:.1f} fJ")
    sizing["devices"]["MT"].update(w=best["w"], l=best["l"])
    cost = sum(best["allowance_fj"].values())
    log(6, f"tail {best['w']:g}/{best['l']:g} um; its allowance of {cost:.1f} fJ goes on every unit count")
    sizing["steps"]["6"] = {"budget_fj": budget, "tried": tried, "chosen": [best["w"], best["l"]],
                            "tail_units": units, "allowance_cost_fj": cost}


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
    gains = threshold_gains(sizing, loaded, design_path, Path(work) / "gains")
    sigma, terms = predicted_offset(sizing, gains)
    limits = sizing["limits"]
    checked = {"offset_sigma": {"tt": sigma * 1e3}}
    for row, (bench, figure) in FIGURES.items():
        if row != "offset_sigma":
            checked[row] = {corner: values[f"{bench}_{corner}"][figure] for corner in LIMIT_CORNERS}
    sizing["checked"] = {"gains": gains, "offset_terms_v": terms, "rows": checked,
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
