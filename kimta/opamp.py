# Two-stage Miller op-amp sizer

import cmath
import math
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from kimta import characterise, design as design_file, gmid, netlist, pdk, spice
from kimta.layout import tech
from kimta.layout.devices import STRIP
from kimta.sizer import (LIMIT_CORNERS, SizingError, chosen_by, log, read_inputs, read_limits, run_decks, si, step,
                         write_sizing)

BOLTZMANN = 1.380649e-23
CHARGE = 1.602176634e-19
PORTS = ["inp", "inn", "out", "ibias", "vdd", "vss"]
OP_ITERATIONS = 12

# Drain share of the channel charge in the kit's models (xpart = 0)
PARTITION = 0.4

# Units of the specification's rows, to SI; offsets stay in mV
UNITS = {"uA": 1e-6, "kHz": 1e3, "deg": 1.0, "dB": 1.0, "mV": 1.0, "nV/rtHz": 1.0}

# Devices of both stages, and the devices that each compensation adds
STAGES = ("M1", "M2", "M3", "M4", "M5", "M6", "M7", "M8")
COMPENSATIONS = {
    "miller": ("M9", "M10", "M11", "M12"),
    "cascode": ("MC1", "MC2"),
    "buffer": ("MB", "MS", "MD", "MP", "MQ"),
}
COMPENSATION_INPUTS = {"miller": ["replica_ratio", "rz_output"], "cascode": ["cascode_headroom"],
                       "buffer": ["buffer_ratio"]}
WIRED_NODES = ("n1", "out1", "out")

# Nodes that a cascode gate may sit on, as a level in the follower
CASCODE_GATES = ("inp", "inn", "vss")

# Most fingers that step 9 may give M9 or a cascode
MOST_FINGERS = 64

# Least source-drain voltage of the pair and of a cascode, the table's lowest for a lookup by density
PAIR_LEAST_VDS = 0.05


# Inputs

def load_limits(path):
    wanted = {"supply_current": "max", "unity_gain_bandwidth": "min", "phase_margin": "min",
              "dc_gain": "min", "offset_sigma": "max", "input_noise": "max"}
    return read_limits(path, wanted, UNITS)


def load_inputs(path):
    required = ["bias_current", "load", "input_common_mode", "supply_margin", "gbw_margin", "p2_ratio", "cc_ratio",
                "tail_ratio", "pair_density", "offset_margin", "noise_margin", "headroom", "compensation", "wiring"]
    loaded, data, inputs = read_inputs(path, "opamp", required)
    compensation = inputs["compensation"]
    if compensation not in COMPENSATIONS:
        raise SizingError(0, f"{path}: compensation '{compensation}' is none of {', '.join(COMPENSATIONS)}")
    for key in COMPENSATION_INPUTS[compensation]:
        if key not in data["opamp"]:
            raise SizingError(0, f"{path}: [opamp] has no '{key}', which {compensation} compensation needs")
        inputs[key] = data["opamp"][key]

    # wiring of each first- and second-stage node, in F
    wiring = inputs["wiring"]
    if not isinstance(wiring, dict):
        raise SizingError(0, f"{path}: [opamp.wiring] must map nodes to capacitances")
    for node in WIRED_NODES:
        value = wiring.get(node)
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not 0 <= value < 1e-12:
            raise SizingError(0, f"{path}: [opamp.wiring] needs {node} in F, from 0 to 1 pF, not {value!r}")
    unknown = sorted(set(wiring) - set(WIRED_NODES))
    if unknown:
        raise SizingError(0, f"{path}: [opamp.wiring] names {unknown}, which the sizer does not use")

    for name in STAGES + COMPENSATIONS[compensation]:
        if name not in loaded.devices:
            raise SizingError(0, f"{path}: device {name} is missing")
    extra = sorted(set(loaded.devices) - set(STAGES) - set(COMPENSATIONS[compensation]))
    if extra:
        raise SizingError(0, f"{path}: devices {extra} have no place in {compensation} compensation")
    if "Cc" not in loaded.capacitors:
        raise SizingError(0, f"{path}: capacitor Cc is missing")
    junctions = data["opamp"].get("junctions", False)
    if not isinstance(junctions, bool):
        raise SizingError(0, f"{path}: [opamp] junctions must be true or false, not {junctions!r}")
    inputs["junctions"] = junctions
    if compensation == "cascode":
        gates = {loaded.devices[name].gate for name in ("MC1", "MC2")}
        if len(gates) != 1 or not gates <= set(CASCODE_GATES):
            raise SizingError(0, f"{path}: both cascode gates must sit on one of {', '.join(CASCODE_GATES)}, "
                                 f"not {sorted(gates)}")
    return loaded, inputs


# Operating point from the tables

def finger_point(table, mos, current, vds, vsb):
    """Table point of one finger that carries current (A)."""
    density = current / (mos.w / mos.l)
    return table.by_density(density, mos.w, mos.l, vds, vsb)


def diode_point(table, mos, current, vsb=0.0, vgs=0.6):
    """Table point of one finger of a diode, its drain at its gate."""
    point = finger_point(table, mos, current, vgs, vsb)
    for _ in range(OP_ITERATIONS):
        point = finger_point(table, mos, current, point["vgs"], vsb)
    return point


def scaled(point, fingers):
    total = dict(point)
    for name in ("id", "gm", "gds", "gmb", "cgg", "cgs", "cgd", "cdb", "cgso", "cgdo", "cgate"):
        total[name] = point[name] * fingers
    return total


class OperatingPoint:
    """Node voltages and device points of the follower at one corner, from the tables."""

    def __init__(self, sizing, corner, output=None):
        self.corner = corner
        self.tables = {model: gmid.load(model, corner) for model in characterise.DEVICES}
        devices = sizing["devices"]
        inputs = sizing["inputs"]
        compensation = inputs["compensation"]
        vdd = sizing["limits"]["vdd"]
        vcm = inputs["input_common_mode"]
        iref = inputs["bias_current"]

        def mos(name):
            return design_file.Mos(name, devices[name]["model"], devices[name]["w"], devices[name]["l"],
                                   devices[name]["fingers"])

        m1, m3, m5, m6, m7, m8 = (mos(name) for name in ("M1", "M3", "M5", "M6", "M7", "M8"))
        pfet, nfet = self.tables["pfet_01v8"], self.tables["nfet_01v8"]
        points = {}

        # reference diode
        p8 = diode_point(pfet, m8, iref / m8.fingers, vgs=0.9)
        vsg8 = p8["vgs"]

        # cascode gate level in the follower
        cascode = None
        if compensation == "cascode":
            cascode = mos("MC1")
            level = 0.0 if devices["MC1"]["gate"] == "vss" else vcm

        def cascode_source(current, drain, tail):
            """Source of a cascode finger on its gate level, its bulk on the tail."""
            source = (drain + tail) / 2
            for _ in range(OP_ITERATIONS):
                point = finger_point(pfet, cascode, current, source - drain, tail - source)
                source = level + point["vgs"]
                if not drain + PAIR_LEAST_VDS < source < tail - PAIR_LEAST_VDS:
                    raise SizingError(9, f"{corner}: the cascode's source would sit at {source:.3f} V, outside "
                                         f"{drain:.3f} to {tail:.3f} V less {PAIR_LEAST_VDS * 1e3:.0f} mV each side")
            return source, point

        # tail, pair and mirror; the pair's drains sit on n1 and out1, or on the
        # cascodes' sources, which are found once the plain stage has settled
        vsg1, vgs3 = 0.9, 0.6
        for cascoded in ((False, True) if cascode else (False,)):
            for _ in range(OP_ITERATIONS):
                tail = vcm + vsg1
                if tail >= vdd:
                    raise SizingError(4, f"{corner}: the tail would sit at {tail:.3f} V, above vdd")
                p5 = pfet.at(m5.w, m5.l, vdd - tail, 0.0, vsg8)
                itail = p5["id"] * m5.fingers
                p3 = finger_point(nfet, m3, itail / 2 / m3.fingers, vgs3, 0.0)
                vgs3 = p3["vgs"]
                drain1 = vgs3
                if cascoded:
                    drain1, pc1 = cascode_source(itail / 2 / cascode.fingers, vgs3, tail)
                p1 = finger_point(pfet, m1, itail / 2 / m1.fingers, tail - drain1, vdd - tail)
                vsg1 = p1["vgs"]

        # second stage, the output at the common mode unless another level is asked
        output = vcm if output is None else output
        p7 = pfet.at(m7.w, m7.l, vdd - output, 0.0, vsg8)
        isecond = p7["id"] * m7.fingers
        p6 = finger_point(nfet, m6, isecond / m6.fingers, output, 0.0)
        out1 = p6["vgs"]
        drain2 = out1
        if cascode:
            drain2, pc2 = cascode_source(itail / 2 / cascode.fingers, out1, tail)
        p2 = finger_point(pfet, m1, itail / 2 / m1.fingers, tail - drain2, vdd - tail)
        p4 = nfet.at(m3.w, m3.l, out1, 0.0, vgs3)
        self.nodes = {"ibias": vdd - vsg8, "tail": tail, "n1": vgs3, "out1": out1, "out": output}
        extra = 0.0

        if compensation == "miller":
            # Replica of M6 (M11) under a replica of M9 (M12), fed from the reference by M10,
            # so that M9 sits at the gate-source voltage of a device at the replica's current
            m9, m10, m11, m12 = (mos(name) for name in ("M9", "M10", "M11", "M12"))
            vz = 1.2
            for _ in range(OP_ITERATIONS):
                p10 = pfet.at(m10.w, m10.l, vdd - vz, 0.0, vsg8)
                extra = p10["id"] * m10.fingers
                p11 = diode_point(nfet, m11, extra / m11.fingers)
                p12 = diode_point(nfet, m12, extra / m12.fingers, vsb=p11["vgs"])
                vz = p11["vgs"] + p12["vgs"]

            # M9 carries no current. The dummies' gates sit below the table's
            # VGS range (gate at vdd over a tail near 1.5 V, gate at vss over
            # n1), so the corner check holds them to an off bound instead.
            p9 = nfet.at(m9.w, m9.l, 0.0, out1, vz - out1)
            self.nodes |= {"nz": out1, "vz": vz, "vr": p11["vgs"]}
            points |= {"M9": scaled(p9, m9.fingers), "M10": scaled(p10, m10.fingers),
                       "M11": scaled(p11, m11.fingers), "M12": scaled(p12, m12.fingers)}
        elif compensation == "cascode":
            self.nodes |= {"x1": drain1, "x2": drain2}
            points |= {"MC1": scaled(pc1, cascode.fingers), "MC2": scaled(pc2, cascode.fingers)}
        else:
            # Common-gate buffer MB from the return node y into out1, its gate on ibias,
            # sunk by MS from the diode MD that MP feeds; MQ returns the same current to out1
            mb, ms, md, mp, mq = (mos(name) for name in ("MB", "MS", "MD", "MP", "MQ"))
            vb, y = 0.6, 0.3
            for _ in range(OP_ITERATIONS):
                pp = pfet.at(mp.w, mp.l, vdd - vb, 0.0, vsg8)
                pd = diode_point(nfet, md, pp["id"] * mp.fingers / md.fingers, vgs=vb)
                vb = pd["vgs"]
                ps = nfet.at(ms.w, ms.l, y, 0.0, vb)
                pb = finger_point(nfet, mb, ps["id"] * ms.fingers / mb.fingers, out1 - y, y)
                y = vdd - vsg8 - pb["vgs"]
                if not 0 < y < out1:
                    raise SizingError(9, f"{corner}: the buffer's source would sit at {y:.3f} V, outside vss "
                                         f"to out1 at {out1:.3f} V")
            pq = pfet.at(mq.w, mq.l, vdd - out1, 0.0, vsg8)
            extra = pp["id"] * mp.fingers + pq["id"] * mq.fingers
            self.nodes |= {"y": y, "vb": vb}
            points |= {"MB": scaled(pb, mb.fingers), "MS": scaled(ps, ms.fingers), "MD": scaled(pd, md.fingers),
                       "MP": scaled(pp, mp.fingers), "MQ": scaled(pq, mq.fingers)}

        self.points = points | {
            "M1": scaled(p1, m1.fingers), "M2": scaled(p2, m1.fingers),
            "M3": scaled(p3, m3.fingers), "M4": scaled(p4, m3.fingers),
            "M5": scaled(p5, m5.fingers), "M6": scaled(p6, m6.fingers),
            "M7": scaled(p7, m7.fingers), "M8": scaled(p8, m8.fingers),
        }
        self.supply = iref + itail + isecond + extra


def miller_poles(gm6, g1, g2, c1, c2, cc, rz):
    """The three poles (Hz, rising) of the two stages with Cc and Rz in series, from their nodal equations.

    Once wiring triples the first stage's capacitance, the usual estimates
    gm6 Cc/(C1 C2 + Cc (C1 + C2)) and 1/(Rz C1) put the phase margin about
    3 deg under the loop bench, so the roots are taken exactly.
    """
    # s in units of 2 pi 1 MHz, so that the coefficients stay near one another
    scale = 2 * math.pi * 1e6
    s = np.poly1d([scale, 0.0])
    y = 1 / rz
    series = y + cc * s
    first = (g1 + c1 * s) * series + y * cc * s
    second = (g2 + c2 * s) * series + y * cc * s
    denominator = first * second + y * cc * s * (gm6 * y + cc * (gm6 - y) * s)

    # the root of the series branch cancels against the input's
    roots = sorted((root * scale for root in np.roots(denominator.coeffs)), key=abs)
    branch = min(range(len(roots)), key=lambda index: abs(roots[index] + y / cc))
    poles = [root for index, root in enumerate(roots) if index != branch]
    if any(abs(root.imag) > 1e-6 * abs(root) or not root.real < 0 for root in poles):
        raise SizingError(9, f"the loop's poles {', '.join(f'{root / (2 * math.pi):.4g}' for root in poles)} Hz "
                             "are not all real and in the left half-plane, which the pole model cannot take")
    return [-root.real / (2 * math.pi) for root in poles]


def predicted_figures(sizing, op):
    """Small-signal figures of the follower from one operating point.

    Only Miller compensation has a loop model. For the other compensations
    the unity-gain frequency and phase margin are left to the loop bench.
    """
    inputs = sizing["inputs"]
    wiring = inputs["wiring"]
    miller = inputs["compensation"] == "miller"
    points = op.points
    corner = op.corner
    cc = sizing["capacitors"]["Cc"]["value"][characterise.CORNERS[corner].passives]
    gm1, gm6 = points["M1"]["gm"], points["M6"]["gm"]

    # out1 carries the device driving it (M2, or M2's cascode) and, for Miller, M9's source side
    driver = points["MC2"] if inputs["compensation"] == "cascode" else points["M2"]
    c1 = (points["M6"]["cgate"] + abs(points["M4"]["cdb"]) + abs(driver["cgd"]) + driver["cgdo"] + wiring["out1"])
    if miller:
        c1 += abs(points["M9"]["cgs"]) + points["M9"]["cgso"]
    c2 = inputs["load"] + wiring["out"] + abs(points["M6"]["cdb"]) + abs(points["M7"]["cdb"])

    # The follower's output also drives M1's gate, whose source moves by half as much
    c2 += points["M1"]["cgate"] - abs(points["M1"]["cgs"]) / 2

    # mirror pole at n1
    cn1 = (points["M3"]["cgate"] + points["M4"]["cgate"] + abs(points["M3"]["cdb"]) + wiring["n1"]
           + abs((points["MC1"] if "MC1" in points else points["M1"])["cgd"])
           + (points["MC1"] if "MC1" in points else points["M1"])["cgdo"])
    mirror = points["M3"]["gm"] / (2 * math.pi * (cn1 - PARTITION * abs(points["M3"]["cgs"])))

    gbw = gm1 / (2 * math.pi * cc)
    if inputs["compensation"] == "cascode":
        # The cascode multiplies the pair's output resistance, leaving M4's
        output = points["M4"]["gds"] + points["M2"]["gds"] * points["MC2"]["gds"] / points["MC2"]["gm"]
    elif inputs["compensation"] == "buffer":
        output = points["M2"]["gds"] + points["M4"]["gds"] + points["MQ"]["gds"]
    else:
        output = points["M2"]["gds"] + points["M4"]["gds"]
    gain1 = gm1 / output
    gain2 = gm6 / (points["M6"]["gds"] + points["M7"]["gds"])
    gain = gain1 * gain2

    # Shot noise 2qI of the pair and the load in weak inversion; no flicker
    id1 = points["M1"]["id"]
    thermal = 2 * (2 * CHARGE * id1 / gm1 ** 2) * (1 + points["M3"]["gm"] / gm1)
    figures = {
        "gbw_hz": gbw, "mirror_pole_hz": mirror, "cc_f": cc, "c1_f": c1, "c2_f": c2,
        "dc_gain_db": 20 * math.log10(gain), "thermal_noise_nv": math.sqrt(thermal) * 1e9, "supply_a": op.supply,
        "systematic_offset_mv": (op.nodes["out1"] - op.nodes["n1"]) * points["M4"]["gds"] / gm1 * 1e3,
    }
    if not miller:
        return figures | {"ugb_hz": None, "phase_margin_deg": None}

    rz = 1 / points["M9"]["gds"]
    zero = 1 / (2 * math.pi * cc * (rz - 1 / gm6)) if rz > 1 / gm6 else -1 / (2 * math.pi * cc * (1 / gm6 - rz))
    dominant, p2, p3 = miller_poles(gm6, output, gm6 / gain2, c1, c2, cc, rz)

    # The drain current of each device lags its gate by its drain charge over
    # gm, 0.4 Cgs/gm, which costs several degrees for these long devices in
    # weak inversion. The pair's lag is a right half-plane zero, and M4's lag
    # moves the mirror's zero up from twice its pole.
    pair_delay = PARTITION * abs(points["M1"]["cgs"]) / gm1
    mirror_delay = PARTITION * abs(points["M4"]["cgs"]) / points["M4"]["gm"]
    transit = -1 / (2 * math.pi * pair_delay)
    mirror_zero = 1 / (math.pi * (1 / (2 * math.pi * mirror) - mirror_delay))

    def loop(frequency):
        s = 2j * math.pi * frequency
        numerator = ((1 + s / (2 * math.pi * zero)) * (1 + s / (2 * math.pi * mirror_zero))
                     * (1 + s / (2 * math.pi * transit)))
        denominator = ((1 + s / (2 * math.pi * dominant)) * (1 + s / (2 * math.pi * p2))
                       * (1 + s / (2 * math.pi * p3)) * (1 + s / (2 * math.pi * mirror)))
        return gain * numerator / denominator

    # unity-gain frequency by bisection on a log scale
    low, high = dominant, 1e9
    for _ in range(200):
        middle = math.sqrt(low * high)
        if abs(loop(middle)) > 1:
            low = middle
        else:
            high = middle
    ugb = math.sqrt(low * high)
    phase = 180 + math.degrees(cmath.phase(loop(ugb)))
    return figures | {
        "ugb_hz": ugb, "p2_hz": p2, "zero_hz": zero, "p3_hz": p3, "mirror_zero_hz": mirror_zero,
        "transit_zero_hz": transit, "rz_ohm": rz, "phase_margin_deg": phase,
    }


def offset_sigma(sizing):
    """Input offset sigma (V) from the kit's matching constants."""
    devices = sizing["devices"]

    def device_sigma(name):
        device = devices[name]
        return pdk.vth_sigma(device["model"], device["w"], device["l"]) / math.sqrt(device["fingers"])

    op = sizing["predicted"]["tt"]
    ratio = op["gm3_over_gm1"]
    return math.sqrt(2 * device_sigma("M1") ** 2 + 2 * (ratio * device_sigma("M3")) ** 2)


def compensation_current(inputs):
    """Bias current that the compensation draws of its own: the replica, the buffer's two branches."""
    if inputs["compensation"] == "miller":
        return inputs["replica_ratio"] * inputs["bias_current"]
    if inputs["compensation"] == "buffer":
        return 2 * inputs["buffer_ratio"] * inputs["bias_current"]
    return 0.0


# Steps

def size(design_path, limits_path, tables=None, work="build/opamp/op"):
    """Size the op-amp; limits_path is a limits file, or the rows as a table when another block sets them."""
    loaded, inputs = load_inputs(design_path)
    limits = dict(limits_path) if isinstance(limits_path, dict) else load_limits(limits_path)
    vdd = limits["vdd"]
    devices = {}
    for name, mos in loaded.devices.items():
        devices[name] = {"model": mos.model, "w": mos.w, "l": mos.l, "fingers": mos.fingers, "series": mos.series,
                         "drain": mos.drain, "gate": mos.gate, "source": mos.source, "bulk": mos.bulk, "step": ""}
    sizing = {"generator": "kimta.opamp", "design": str(design_path), "limits": limits, "inputs": inputs,
              "devices": devices, "capacitors": {}, "steps": {}}
    iref = inputs["bias_current"]
    pfet = gmid.load("pfet_01v8", "tt", tables)
    nfet = gmid.load("nfet_01v8", "tt", tables)

    # 1 power budget
    with step(1):
        itail = inputs["tail_ratio"] * iref
        ibias = compensation_current(inputs)
        budget = limits["supply_current"] * (1 - inputs["supply_margin"])
        second_budget = budget - iref - itail - ibias
        log(1, f"reference {si(iref, 'A')}, tail {si(itail, 'A')}, {inputs['compensation']} compensation bias "
               f"{si(ibias, 'A')}, supply limit {si(limits['supply_current'], 'A')} less "
               f"{inputs['supply_margin'] * 100:g}% margin leaves {si(second_budget, 'A')} for the second stage")
        if not second_budget > 0:
            raise SizingError(1, f"reference {si(iref, 'A')}, tail {si(itail, 'A')} and compensation bias "
                                 f"{si(ibias, 'A')} already spend the budget of {si(budget, 'A')}")
        sizing["steps"]["1"] = {"reference_a": iref, "tail_a": itail, "compensation_a": ibias,
                                "second_stage_budget_a": second_budget}

    # 2 compensation capacitor
    with step(2):
        cl = inputs["load"] + inputs["wiring"]["out"]
        target = inputs["cc_ratio"] * inputs["load"]
        side = math.ceil(pdk.mim_side(target) / 0.05) * 0.05
        side = round(side, 3)
        cap = loaded.capacitors["Cc"]
        if side > tech.MIM_MAX_SIDE:
            raise SizingError(2, f"Cc of {si(target, 'F')} needs a {side:.2f} um MIM, over the model's "
                                 f"{tech.MIM_MAX_SIDE:g} um")
        value = {spread: pdk.mim_capacitance(side, side, spread) for spread in ("nom", "high", "low")}
        sizing["capacitors"]["Cc"] = {"model": cap.model, "w": side, "l": side, "top": cap.top, "bottom": cap.bottom,
                                      "value": value, "step": "2"}
        log(2, f"Cc = {inputs['cc_ratio']:g} CL = {si(target, 'F')}: {side:.2f} x {side:.2f} um MIM, "
               f"{si(value['nom'], 'F')} nominal, {si(value['high'], 'F')} high, {si(value['low'], 'F')} low")

    # 3 input pair from the gm/ID choice
    with step(3):
        m1 = loaded.devices["M1"]
        gbw_target = limits["unity_gain_bandwidth"] * inputs["gbw_margin"]
        gm1_needed = 2 * math.pi * gbw_target * value["high"]
        choice = pfet.by_density(inputs["pair_density"], m1.w, m1.l, 0.8, 0.4)
        squares = (itail / 2) / choice["density"]
        fingers = max(2, 2 * round(squares * m1.l / m1.w / 2))
        for name in ("M1", "M2"):
            devices[name].update(fingers=fingers, step="3")
        log(3, f"gm1 needed {si(gm1_needed, 'S')} for {si(gbw_target, 'Hz')} with Cc high; gm/ID "
               f"{choice['gmid']:.2f} /V at {si(choice['density'], 'A')} per square gives W/L {squares:.2f}, "
               f"{fingers} fingers of {m1.w:g}/{m1.l:g} um, gm1 {si(choice['gmid'] * itail / 2, 'S')} at tt")

    # 4 tail source
    with step(4):
        m8 = loaded.devices["M8"]
        devices["M8"]["step"] = "6"
        devices["M5"].update(fingers=inputs["tail_ratio"] * m8.fingers, step="4")
        log(4, f"tail {si(itail, 'A')} = {inputs['tail_ratio']} x reference: M5 has {devices['M5']['fingers']} "
               f"fingers against M8's {m8.fingers}")

    # 5 second-stage current from p2
    with step(5):
        m3, m6 = loaded.devices["M3"], loaded.devices["M6"]
        p3 = diode_point(nfet, m3, itail / 2 / m3.fingers)
        p6 = nfet.at(m6.w, m6.l, inputs["input_common_mode"], 0.0, p3["vgs"])
        gm1_tt = fingers * finger_point(pfet, m1, itail / 2 / fingers, 0.8, 0.4)["gm"]
        gbw_tt = gm1_tt / (2 * math.pi * value["nom"])
        gm6_needed = 2 * math.pi * inputs["p2_ratio"] * gbw_tt * cl
        isecond = gm6_needed / p6["gmid"]
        ratio = math.ceil(isecond / iref - 1e-9)
        devices["M7"].update(fingers=ratio * m8.fingers, step="5")
        total = iref + itail + ibias + ratio * iref
        log(5, f"p2 = {inputs['p2_ratio']:g} GBW = {si(inputs['p2_ratio'] * gbw_tt, 'Hz')} needs gm6 "
               f"{si(gm6_needed, 'S')}; at gm/ID {p6['gmid']:.1f} /V that is {si(isecond, 'A')}, "
               f"so M7 = {ratio} x reference, {ratio * m8.fingers} fingers; supply {si(total, 'A')}")
        if not ratio * iref <= second_budget:
            raise SizingError(5, f"second stage needs {si(ratio * iref, 'A')}, over the {si(second_budget, 'A')} "
                                 f"left by step 1")

    # 6 reference
    with step(6):
        p8 = diode_point(pfet, m8, iref / m8.fingers, vgs=0.9)
        log(6, f"M8 {m8.fingers} fingers of {m8.w:g}/{m8.l:g} um at {si(iref, 'A')}: VSG {p8['vgs']:.3f} V, "
               f"ibias sits at {vdd - p8['vgs']:.3f} V")

    # 7 mirror load
    with step(7):
        devices["M3"]["step"] = devices["M4"]["step"] = "7"
        log(7, f"M3/M4 {m3.fingers} fingers of {m3.w:g}/{m3.l:g} um at {si(itail / 2, 'A')}: VGS {p3['vgs']:.3f} V, "
               f"gm/ID {p3['gmid']:.1f} /V")

    # 8 second-stage driver with VGS6 = VGS4
    with step(8):
        squares6 = ratio * iref / p6["density"]
        fingers6 = max(1, round(squares6 * m6.l / m6.w))
        devices["M6"].update(fingers=fingers6, step="8")
        log(8, f"M6 at VGS {p3['vgs']:.3f} V carries {si(p6['density'], 'A')} per square: W/L {squares6:.2f}, "
               f"{fingers6} fingers of {m6.w:g}/{m6.l:g} um")

    # 9 compensation devices
    with step(9):
        sizing["devices"] = devices
        compensation = inputs["compensation"]
        cc_cold = value[characterise.CORNERS["ff_cold"].passives]
        if compensation == "miller":
            nulling_device(sizing, loaded, cl, cc_cold)
        elif compensation == "cascode":
            cascode_devices(sizing, inputs["cascode_headroom"])
        else:
            buffer_devices(sizing, loaded, cl, cc_cold)

    # predictions at every corner
    with step("prediction"):
        predict(sizing)
    try:
        predict_noise(sizing, loaded, Path(work) / "noise")
    except spice.SpiceError as error:
        raise SizingError(7, f"noise run failed: {error}") from None
    return check_predictions(sizing, gbw_target)


def nulling_device(sizing, loaded, cl, cc_cold):
    """M9's fingers for Rz = (1 + CL/Cc)/gm6 at ff_cold, its gate on the replica M10 to M12."""
    devices = sizing["devices"]
    m6, m9, m11, m12 = (loaded.devices[name] for name in ("M6", "M9", "M11", "M12"))

    # M11 copies M6's finger and M12 copies M9's, so that the two sit alike
    for replica, original in ((m11, m6), (m12, m9)):
        if (replica.model, replica.w, replica.l) != (original.model, original.w, original.l):
            raise SizingError(9, f"{replica.name} must be drawn as {original.name}'s finger "
                                 f"({original.w:g}/{original.l:g} um {original.model}), not {replica.w:g}/"
                                 f"{replica.l:g} um {replica.model}")
    if m9.series != 1:
        raise SizingError(9, f"M9 must be a row of fingers like M12, not {m9.series} devices in series")
    devices["M10"].update(fingers=sizing["inputs"]["replica_ratio"] * loaded.devices["M8"].fingers, step="9")
    for name in ("M9", "M11", "M12"):
        devices[name]["step"] = "9"
    devices["M9"]["fingers"] = 1

    # M9 sits below threshold, and out1 falls as the output rises (M6's drain
    # lowers its threshold), so Rz falls too; the zero is placed on p2 at the
    # raised output level that the design names
    level = sizing["inputs"]["rz_output"]
    cold = OperatingPoint(sizing, "ff_cold", output=level)
    gm6 = cold.points["M6"]["gm"]
    rz_target = (1 + cl / cc_cold) / gm6
    finger = 1 / cold.points["M9"]["gds"]
    log(9, f"Rz = (1 + CL/Cc)/gm6 = {si(rz_target, 'Ohm')} at ff_cold with out at {level:g} V (gm6 {si(gm6, 'S')}, "
           f"out1 {cold.nodes['out1']:.3f} V); M9's gate on the replica at {cold.nodes['vz']:.3f} V, "
           f"{devices['M10']['fingers']} fingers of M10 feeding {si(cold.points['M10']['id'], 'A')}, gives "
           f"{si(finger, 'Ohm')} a finger of {m9.w:g}/{m9.l:g} um")
    devices["M9"]["fingers"] = nulling_fingers(finger, rz_target)
    log(9, f"M9 has {devices['M9']['fingers']} fingers")


def nulling_fingers(finger, target):
    """Fingers of finger ohms each in parallel nearest to target ohms, from 1 to MOST_FINGERS."""
    # Written as "not met" so that a nan stops the step, and rounded half up
    ratio = finger / target
    if not 0.5 <= ratio < MOST_FINGERS + 0.5:
        raise SizingError(9, f"Rz {si(target, 'Ohm')} needs {ratio:.2f} fingers of {si(finger, 'Ohm')}, "
                             f"outside 1 to {MOST_FINGERS}")
    return math.floor(ratio + 0.5)


def cascode_devices(sizing, headroom):
    """The fewest cascode fingers that leave the pair headroom over its source-drain voltage at every corner."""
    devices = sizing["devices"]
    for name in ("MC1", "MC2"):
        devices[name]["step"] = "9"
    reason = ""
    for count in range(1, MOST_FINGERS + 1):
        for name in ("MC1", "MC2"):
            devices[name]["fingers"] = count
        try:
            points = {corner: OperatingPoint(sizing, corner) for corner in characterise.CORNERS}
        except (SizingError, gmid.TableError) as error:
            reason = str(error)
            continue
        least = min(points.values(), key=lambda op: op.nodes["tail"] - op.nodes["x2"])
        margin = least.nodes["tail"] - least.nodes["x2"]
        if margin >= headroom:
            gate = devices["MC1"]["gate"]
            log(9, f"cascodes of {count} fingers of {devices['MC1']['w']:g}/{devices['MC1']['l']:g} um, gates on "
                   f"{gate}, bulk on the tail: the pair keeps {margin * 1e3:.0f} mV at {least.corner}, at least "
                   f"{headroom * 1e3:.0f} mV; Cc returns to x2 at {points['tt'].nodes['x2']:.3f} V at tt")
            return
        reason = f"{count} fingers leave the pair {margin * 1e3:.0f} mV at {least.corner}"
    raise SizingError(9, f"no cascode of up to {MOST_FINGERS} fingers leaves the pair {headroom * 1e3:.0f} mV; "
                         f"last: {reason}")


def buffer_devices(sizing, loaded, cl, cc_cold):
    """The buffer's bias at a multiple of the reference, and its input resistance against Rz's target."""
    devices = sizing["devices"]
    ratio = sizing["inputs"]["buffer_ratio"]
    for name in ("MP", "MQ"):
        devices[name]["fingers"] = ratio * loaded.devices["M8"].fingers
    for name in ("MB", "MS", "MD", "MP", "MQ"):
        devices[name]["step"] = "9"
    cold = OperatingPoint(sizing, "ff_cold")
    rz_target = (1 + cl / cc_cold) / cold.points["M6"]["gm"]
    log(9, f"buffer at {ratio} x the reference ({si(cold.points['MB']['id'], 'A')} at ff_cold), gate on ibias: "
           f"1/gm of MB is {si(1 / cold.points['MB']['gm'], 'Ohm')} against Rz's target of {si(rz_target, 'Ohm')}; "
           f"the return node y sits at {cold.nodes['y']:.3f} V")


def predict(sizing):
    sizing["predicted"] = {}
    sizing["nodes"] = {}
    sizing["points"] = {}
    for corner in characterise.CORNERS:
        op = OperatingPoint(sizing, corner)
        figures = predicted_figures(sizing, op)
        figures["gm3_over_gm1"] = op.points["M3"]["gm"] / op.points["M1"]["gm"]
        sizing["predicted"][corner] = figures
        sizing["nodes"][corner] = op.nodes
        sizing["points"][corner] = op.points
    sigma = offset_sigma(sizing)
    sizing["predicted"]["offset_sigma_v"] = sigma
    for corner in characterise.CORNERS:
        figures = sizing["predicted"][corner]
        if figures["phase_margin_deg"] is None:
            loop = "no loop model for this compensation"
        else:
            loop = (f"UGB {si(figures['ugb_hz'], 'Hz')}, p2 {si(figures['p2_hz'], 'Hz')}, zero "
                    f"{si(figures['zero_hz'], 'Hz')}, p3 {si(figures['p3_hz'], 'Hz')}, phase margin "
                    f"{figures['phase_margin_deg']:.1f} deg")
        print(f"predicted {corner}: GBW {si(figures['gbw_hz'], 'Hz')}, {loop}, mirror pole "
              f"{si(figures['mirror_pole_hz'], 'Hz')}, gain {figures['dc_gain_db']:.1f} dB, supply "
              f"{si(figures['supply_a'], 'A')}", flush=True)
    print(f"predicted offset sigma {sigma * 1e3:.2f} mV", flush=True)


def device_noise(mos, point, corner, folder):
    """Gate-referred noise density at 1 kHz of one device at its predicted point.

    The tables hold no noise, so each device is run alone in ngspice with
    its fingers in parallel, flicker and channel noise together.
    """
    model = pdk.device_name(mos.model)
    sign = 1 if mos.polarity == "n" else -1
    lines = [f"* {mos.name} noise at its operating point, {corner}"] + spice.corner_lines(corner)
    lines += [f"vg g 0 dc {sign * point['vgs']:.6f} ac 1", f"vd d 0 dc {sign * point['vds']:.6f}",
              f"vb b 0 dc {-sign * point['vsb']:.6f}", "hsense out 0 vd 1"]
    lines += [f"x{index} d g 0 b {model} w={mos.w:g} l={mos.l:g}" for index in range(1, mos.fingers + 1)]
    lines += [".control", "noise v(out) vg lin 1 1e3 1e3", "setplot noise1",
              "let vn_gate = inoise_spectrum", "print vn_gate", "quit", ".endc", ".end"]
    return spice.run("\n".join(lines) + "\n", folder)["vn_gate"]


def predict_noise(sizing, loaded, work):
    """Input noise at 1 kHz from the pair's and the load's own noise, at the specification's corners."""
    jobs = [(corner, name) for corner in LIMIT_CORNERS for name in ("M1", "M3")]

    def one(job):
        corner, name = job
        mos = loaded.devices[name]
        mos.fingers = sizing["devices"][name]["fingers"]
        return job, device_noise(mos, sizing["points"][corner][name], corner, Path(work) / f"{corner}_{name}")

    with ThreadPoolExecutor(max_workers=min(len(jobs), spice.cores())) as pool:
        densities = dict(pool.map(one, jobs))
    for corner in LIMIT_CORNERS:
        ratio = sizing["predicted"][corner]["gm3_over_gm1"]
        total = math.sqrt(2 * densities[(corner, "M1")] ** 2 + 2 * (ratio * densities[(corner, "M3")]) ** 2)
        sizing["predicted"][corner]["noise_1k_nv"] = total * 1e9
        print(f"predicted {corner}: input noise at 1 kHz {total * 1e9:.0f} nV/rtHz (pair "
              f"{densities[(corner, 'M1')] * 1e9:.0f}, load {densities[(corner, 'M3')] * 1e9:.0f} nV/rtHz "
              f"at its gate)", flush=True)


def check_predictions(sizing, gbw_target):
    """Stop where a predicted figure misses its target, naming the step that owns it."""
    # Each test is written as "not met" so that a nan figure stops the sizer
    limits, inputs = sizing["limits"], sizing["inputs"]
    vdd = limits["vdd"]
    for corner in LIMIT_CORNERS:
        noise = sizing["predicted"][corner]["noise_1k_nv"]
        if not noise * inputs["noise_margin"] <= limits["input_noise"]:
            raise SizingError(7, f"{corner}: input noise {noise:.0f} nV/rtHz times margin {inputs['noise_margin']:g} "
                                 f"is over {limits['input_noise']:g} nV/rtHz")
    sigma = sizing["predicted"]["offset_sigma_v"]
    if not sigma * inputs["offset_margin"] <= limits["offset_sigma"] * 1e-3:
        raise SizingError(7, f"offset sigma {sigma * 1e3:.2f} mV times margin {inputs['offset_margin']:g} is over "
                             f"{limits['offset_sigma']:g} mV")
    slow = sizing["predicted"]["ss_hot"]["gbw_hz"]
    if not slow >= gbw_target:
        raise SizingError(3, f"GBW at ss_hot {si(slow, 'Hz')} is under the target {si(gbw_target, 'Hz')}")
    if sizing["predicted"]["tt"]["phase_margin_deg"] is None:
        print(f"phase margin not predicted for {inputs['compensation']} compensation; only the loop bench "
              "judges it", flush=True)
    for corner in LIMIT_CORNERS:
        figures = sizing["predicted"][corner]
        if figures["phase_margin_deg"] is not None and not figures["phase_margin_deg"] >= limits["phase_margin"]:
            raise SizingError(9, f"{corner}: predicted phase margin {figures['phase_margin_deg']:.1f} deg is under "
                                 f"{limits['phase_margin']:g} deg")
        if not figures["dc_gain_db"] >= limits["dc_gain"]:
            raise SizingError(7, f"{corner}: predicted gain {figures['dc_gain_db']:.1f} dB is under "
                                 f"{limits['dc_gain']:g} dB")
    for corner in characterise.CORNERS:
        op = sizing["points"][corner]
        headroom = (vdd - sizing["nodes"][corner]["tail"]) - op["M5"]["vdsat"]
        if not headroom >= inputs["headroom"]:
            raise SizingError(4, f"{corner}: M5 has {headroom * 1e3:.0f} mV over vdsat, under "
                                 f"{inputs['headroom'] * 1e3:.0f} mV")
    return sizing


# Netlist and corner check

def sized_design(sizing, design_path):
    """The design with the sizer's finger counts and lengths."""
    loaded = design_file.load(design_path, require_sizes=False)
    for name, device in sizing["devices"].items():
        mos = loaded.devices[name]
        mos.w, mos.l, mos.fingers, mos.series = device["w"], device["l"], device["fingers"], device["series"]
        design_file.check_mos_size(f"device {name}", mos.w, mos.l)
    for name, cap in sizing["capacitors"].items():
        loaded.capacitors[name].w = cap["w"]
        loaded.capacitors[name].l = cap["l"]
        design_file.check_mim_size(f"capacitor {name}", cap["w"], cap["l"])
    for cell in loaded.cells.values():
        if cell.devices:
            design_file.check_cell(cell, loaded.devices)
    loaded.junctions = bool(sizing["inputs"].get("junctions", False))
    return loaded


def top_cell(sized):
    """The drawn block: the one cell whose members are the other cells."""
    tops = [cell for cell in sized.cells.values() if cell.members]
    if len(tops) != 1:
        raise SizingError(0, f"{sized.path}: {len(tops)} cells list members, where one block is drawn")
    return tops[0]


def row_of(sized, device):
    """The drawn row that holds a device."""
    for cell in sized.cells.values():
        if device in cell.devices:
            return cell
    raise SizingError(0, f"{sized.path}: no cell draws {device}")


def junctions(sized):
    """(drain, source) diffusion shares of every finger, where the design asks for junctions.

    A row that ends in dummies shares every strip, and every other row is
    drawn in twos that share their drain.
    """
    shares = {}
    for name, mos in sized.devices.items():
        if mos.series == 1:
            shares[name] = netlist.row_shares(mos.fingers, bool(row_of(sized, name).dummy_diffusion))
    return shares


def opamp_lines(sized):
    cell = top_cell(sized)
    lines = [f".subckt {cell.name} {' '.join(PORTS)}"]
    shares = junctions(sized) if sized.junctions else {}
    for name, mos in sized.devices.items():
        if mos.series == 1:
            lines += netlist.mos_lines(name, mos, mos.drain, mos.gate, mos.source, mos.bulk, shares.get(name))
            continue

        # a device in series from its source to its drain, one instance a link
        nodes = [mos.source] + [f"{mos.drain}{index}" for index in range(1, mos.series)] + [mos.drain]
        for index in range(mos.series):
            lines.append(f"X{name}_{index + 1} {nodes[index + 1]} {mos.gate} {nodes[index]} {mos.bulk} "
                         f"{pdk.device_name(mos.model)} w={mos.w:g} l={mos.l:g}")

    # dummies of the pair and of the mirror
    dummies = (("XDP", row_of(sized, "M1")), ("XDL", row_of(sized, "M3")))
    for prefix, row in dummies:
        lines += netlist.dummy_lines(sized, row, prefix)
        if sized.junctions and row.dummy_diffusion:
            first = sized.devices[row.devices[0]]
            lines[-len(row.dummy_diffusion):] = [line + " " + netlist.junction_text(first.w, 0.5, 0.5)
                                                 for line in lines[-len(row.dummy_diffusion):]]
    lines.append(netlist.capacitor_line(sized.capacitors["Cc"]))
    lines.append(".ends")
    return lines


def write_netlist(sized, path, source):
    return netlist.write(path, f"{top_cell(sized).name}: two-stage Miller op-amp", f"kimta.opamp from {source}",
                         opamp_lines(sized))


def follower_deck(netlist_text, corner, vdd, vcm, bias, load, probes, cell="opamp"):
    lines = [f"* opamp follower operating point, {corner}"] + spice.corner_lines(corner)
    lines += [netlist_text, f"xdut inp out out ibias vdd 0 {cell}", f"vdd vdd 0 {vdd}", f"vin inp 0 {vcm}",
              f"ibias ibias 0 {bias}", f"cload out 0 {load}", ".control", "op"]
    lines += [f"print {probe}" for probe in probes]
    lines += ["quit", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def device_probes(sized):
    """ngspice probe of every instance, by device name."""
    probes = {}
    for name, mos in sized.devices.items():
        model = pdk.device_name(mos.model)
        count = mos.series if mos.series > 1 else mos.fingers
        probes[name] = [f"m.xdut.x{name.lower()}_{index}.m{model}" for index in range(1, count + 1)]
    for prefix, device in (("DP", "M1"), ("DL", "M3")):
        model = pdk.device_name(sized.devices[device].model)
        probes[prefix] = [f"m.xdut.x{prefix.lower()}{index}.m{model}" for index in (1, 2)]
    return probes


# A dummy counts as off below these, at every corner
DUMMY_CURRENT = 1e-15
DUMMY_GDS = 1e-15


def check_dummies(simulated):
    """Every dummy of the written netlist is off in the corner check."""
    for corner, result in simulated.items():
        for name in ("DP", "DL"):
            for index, item in enumerate(result["devices"][name]["each"], start=1):
                if abs(item["id"]) > DUMMY_CURRENT or abs(item["gds"]) > DUMMY_GDS:
                    raise SizingError("corner check", f"{corner}: dummy X{name}{index} is not off "
                                                      f"(id {item['id']:.3g} A, gds {item['gds']:.3g} S)")


def corner_check(sizing, sized, netlist_path, work, corners=tuple(characterise.CORNERS)):
    """Operating point of the written netlist at every corner, per device."""
    text = Path(netlist_path).read_text()
    probes = device_probes(sized)
    vectors = [f"@{instance}[{quantity}]" for instances in probes.values() for instance in instances
               for quantity in ("id", "gm", "gds")]
    inputs = sizing["inputs"]

    jobs = {corner: (follower_deck(text, corner, sizing["limits"]["vdd"], inputs["input_common_mode"],
                                   inputs["bias_current"], inputs["load"],
                                   vectors + ["i(vdd)", "v(xdut.out1)", "v(xdut.tail)", "v(xdut.n1)"],
                                   top_cell(sized).name),
                     Path(work) / corner) for corner in corners}
    results = {}
    for corner, values in run_decks(sizing, jobs, "operating point").items():
        result = {"supply_a": -values["i(vdd)"], "out1": values["v(xdut.out1)"], "tail": values["v(xdut.tail)"],
                  "n1": values["v(xdut.n1)"], "devices": {}}
        for name, instances in probes.items():
            each = [{quantity: values[f"@{instance}[{quantity}]".lower()] for quantity in ("id", "gm", "gds")}
                    for instance in instances]
            if name in sized.devices and sized.devices[name].series > 1:
                result["devices"][name] = {"gds": each[0]["gds"], "gds_each": [item["gds"] for item in each]}
            elif name in ("DP", "DL"):
                result["devices"][name] = {"each": each}
            else:
                result["devices"][name] = {quantity: sum(item[quantity] for item in each)
                                           for quantity in ("id", "gm", "gds")}
        results[corner] = result
    return results


def run(design_path="designs/opamp.toml", limits_path="signoff/opamp.limits.toml", out="build", tables=None):
    name = top_cell(design_file.load(design_path, require_sizes=False)).name
    sizing = size(design_path, limits_path, tables, work=Path(out) / name / "op")
    sized = sized_design(sizing, design_path)
    netlist_path = write_netlist(sized, Path(out) / "cells" / f"{name}.spice", Path(design_path).name)
    print(f"netlist: {netlist_path}", flush=True)
    simulated = corner_check(sizing, sized, netlist_path, Path(out) / name / "op")
    for corner, result in simulated.items():
        print(f"corner check {corner}: supply {si(result['supply_a'], 'A')}, out1 {result['out1']:.3f} V, "
              f"tail {result['tail']:.3f} V", flush=True)
    check_dummies(simulated)
    sizing["simulated"] = simulated
    path = write_sizing(sizing, Path(out) / name / "sizing.json")
    print(f"sizing: {path}", flush=True)
    return sizing
