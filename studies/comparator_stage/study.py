# Comparator first-stage study

import json
import math
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from kimta import comparator, pdk, spice

ROOT = Path(__file__).resolve().parents[2]
OUT = ROOT / "build" / "study_stage"
CORNERS = ("tt", "ss_hot", "ff_cold")
PFET, NFET = "sky130_fd_pr__pfet_01v8", "sky130_fd_pr__nfet_01v8"


def mos(name, d, g, s, b, model, w, l, fingers=1):
    ad = w * 0.37
    pd = 2 * (w + 0.37)
    return [f"X{name}_{i + 1} {d} {g} {s} {b} {model} w={w:g} l={l:g} ad={ad:.4g} as={ad:.4g} pd={pd:.4g} ps={pd:.4g}"
            for i in range(fingers)]


BASE = dict(pair=(1, 1.3, 4), tail=(0.42, 0.5), cap=(1, 1, 2), second=(1, 0.5, 1), cross_p=(0.5, 0.5, 2),
            cross_n=(0.5, 0.5, 2), neut=0, preset_p=True, wire=1.0, buffers=False)


def netlist(v):
    p = dict(BASE, **v)
    lines = [".subckt comparator inp inn clk outp outn vdd vss"]
    # clock inverter
    lines += mos("MIN", "clkb", "clk", "vss", "vss", NFET, 0.42, 0.15)
    lines += mos("MIP", "clkb", "clk", "vdd", "vdd", PFET, 0.42, 0.15)
    # tail capacitor, recharged to vdd in reset, and the tail switch
    lines += mos("MRT", "ct", "clkb", "vdd", "vdd", PFET, 0.42, 0.15)
    w, l, n = p["cap"]
    lines += mos("MCT", "vss", "ct", "vss", "vss", NFET, w, l, n)
    w, l = p["tail"]
    lines += mos("MT", "tail", "clk", "ct", "vdd", PFET, w, l)
    w, l, n = p["pair"]
    body = "tail" if p.get("body") else "vdd"
    lines += mos("M1", "d1", "inp", "tail", body, PFET, w, l, n)
    lines += mos("M2", "d2", "inn", "tail", body, PFET, w, l, n)
    if p["neut"]:
        lines += mos("MC1", "d2", "inp", "d2", "vdd", PFET, 0.42, 0.15, p["neut"])
        lines += mos("MC2", "d1", "inn", "d1", "vdd", PFET, 0.42, 0.15, p["neut"])
    lines += mos("MR1", "d1", "clk", "vss", "vss", NFET, 0.42, 0.15)
    lines += mos("MR2", "d2", "clk", "vss", "vss", NFET, 0.42, 0.15)
    # second stage: NMOS-input latch, x and p preset to vdd in reset
    w, l, n = p["second"]
    lines += mos("M7", "p1", "d1", "vss", "vss", NFET, w, l, n)
    lines += mos("M8", "p2", "d2", "vss", "vss", NFET, w, l, n)
    w, l, n = p["cross_n"]
    lines += mos("M5", "x1", "x2", "p1", "vss", NFET, w, l, n)
    lines += mos("M6", "x2", "x1", "p2", "vss", NFET, w, l, n)
    w, l, n = p["cross_p"]
    lines += mos("M3", "x1", "x2", "vdd", "vdd", PFET, w, l, n)
    lines += mos("M4", "x2", "x1", "vdd", "vdd", PFET, w, l, n)
    lines += mos("MR3", "x1", "clkb", "vdd", "vdd", PFET, 0.42, 0.15)
    lines += mos("MR4", "x2", "clkb", "vdd", "vdd", PFET, 0.42, 0.15)
    if p["preset_p"]:
        lines += mos("MR5", "p1", "clkb", "vdd", "vdd", PFET, 0.42, 0.15)
        lines += mos("MR6", "p2", "clkb", "vdd", "vdd", PFET, 0.42, 0.15)
    # NAND SR latch straight on x (high in reset = hold); x2 low sets outp
    if p.get("nor"):
        # one inverter a side (b low in reset) and a NOR latch: b2 high sets outp
        lines += mos("MBN1", "b1", "x1", "vss", "vss", NFET, 0.42, 0.15) + mos("MBP1", "b1", "x1", "vdd", "vdd", PFET, 0.42, 0.35)
        lines += mos("MBN2", "b2", "x2", "vss", "vss", NFET, 0.42, 0.15) + mos("MBP2", "b2", "x2", "vdd", "vdd", PFET, 0.42, 0.35)
        lines += mos("MLN1", "outp", "b1", "vss", "vss", NFET, 0.42, 0.35) + mos("MLN2", "outp", "outn", "vss", "vss", NFET, 0.42, 0.35)
        lines += mos("MLP1", "outp", "b1", "sp", "vdd", PFET, 0.42, 0.35) + mos("MLP2", "sp", "outn", "vdd", "vdd", PFET, 0.42, 0.35)
        lines += mos("MLN3", "outn", "b2", "vss", "vss", NFET, 0.42, 0.35) + mos("MLN4", "outn", "outp", "vss", "vss", NFET, 0.42, 0.35)
        lines += mos("MLP3", "outn", "b2", "sn", "vdd", PFET, 0.42, 0.35) + mos("MLP4", "sn", "outp", "vdd", "vdd", PFET, 0.42, 0.35)
        for net in ("d1", "d2", "x1", "x2", "p1", "p2", "tail", "ct", "clk", "clkb", "outp", "outn", "sp", "sn", "b1", "b2"):
            lines.append(f"Cw_{net} {net} vss {p['wire']:g}f")
        lines.append(".ends")
        return lines
    a, b = ("b2", "b1") if p["buffers"] else ("x2", "x1")
    if p["buffers"]:
        # two inverters a side keep the polarity of x
        lines += mos("MBN1", "y1", "x1", "vss", "vss", NFET, 0.42, 0.15) + mos("MBP1", "y1", "x1", "vdd", "vdd", PFET, 0.42, 0.35)
        lines += mos("MBN2", "y2", "x2", "vss", "vss", NFET, 0.42, 0.15) + mos("MBP2", "y2", "x2", "vdd", "vdd", PFET, 0.42, 0.35)
        lines += mos("MBN3", "b1", "y1", "vss", "vss", NFET, 0.42, 0.15) + mos("MBP3", "b1", "y1", "vdd", "vdd", PFET, 0.42, 0.35)
        lines += mos("MBN4", "b2", "y2", "vss", "vss", NFET, 0.42, 0.15) + mos("MBP4", "b2", "y2", "vdd", "vdd", PFET, 0.42, 0.35)
    lines += mos("MLP1", "outp", a, "vdd", "vdd", PFET, 0.42, 0.35) + mos("MLP2", "outp", "outn", "vdd", "vdd", PFET, 0.42, 0.35)
    lines += mos("MLN1", "outp", a, "sp", "vss", NFET, 0.42, 0.35) + mos("MLN2", "sp", "outn", "vss", "vss", NFET, 0.42, 0.35)
    lines += mos("MLP3", "outn", b, "vdd", "vdd", PFET, 0.42, 0.35) + mos("MLP4", "outn", "outp", "vdd", "vdd", PFET, 0.42, 0.35)
    lines += mos("MLN3", "outn", b, "sn", "vss", NFET, 0.42, 0.35) + mos("MLN4", "sn", "outp", "vss", "vss", NFET, 0.42, 0.35)
    # equal wire on every switching net
    if p["wire"]:
        for net in ("d1", "d2", "x1", "x2", "p1", "p2", "tail", "ct", "clk", "clkb", "outp", "outn", "sp", "sn"):
            lines.append(f"Cw_{net} {net} vss {p['wire']:g}f")
    lines.append(".ends")
    return lines


def project_netlist(v):
    """The sized netlist of make comparator with its stored wiring, changed as a variant asks."""
    sizing = json.loads((ROOT / "build" / "comparator" / "sizing.json").read_text())
    for name, size in v.get("set", {}).items():
        sizing["devices"][name].update(size)
    sized = comparator.sized_design(sizing, ROOT / "designs" / "comparator.toml")
    lines = comparator.comparator_lines(sized, comparator.wiring_lines(sizing["inputs"]["wiring"]))
    dropped = tuple(f"X{name}_" for name in v.get("drop", []))
    lines = [line for line in lines if not line.startswith(dropped) if dropped] if dropped else lines
    if v.get("body"):
        lines = [" ".join(words[:4] + ["tail"] + words[5:]) if words[0].startswith(("XM1_", "XM2_")) else line
                 for line, words in ((line, line.split()) for line in lines)]
    extra = []
    for name, drain, gate, source, bulk, polarity, w, l, fingers in v.get("add", []):
        extra += mos(name, drain, gate, source, bulk, PFET if polarity == "p" else NFET, w, l, fingers)
    if v.get("neut"):
        extra += mos("MC1", "d2", "inp", "d2", "vdd", PFET, 0.42, 0.15, v["neut"])
        extra += mos("MC2", "d1", "inn", "d1", "vdd", PFET, 0.42, 0.15, v["neut"])
    return lines[:-1] + extra + lines[-1:], sizing


def inject(lines, device, volts):
    return comparator.injected_lines(lines, device, volts)


def main(names):
    variants = json.loads((Path(__file__).parent / "variants.json").read_text())
    options = comparator.spice_options()
    jobs = {}
    sizes = {}
    for name in names:
        if variants[name].get("base") == "project":
            lines, sizing = project_netlist(variants[name])
            sizes[name] = {device: (entry["w"], entry["l"], entry["fingers"])
                           for device, entry in sizing["devices"].items() if device in ("M1", "M7")}
        else:
            lines = netlist(variants[name])
        (OUT / name).mkdir(parents=True, exist_ok=True)
        (OUT / name / "comparator.spice").write_text("\n".join(lines) + "\n")
        for corner in CORNERS:
            for bench in ("cmp_decide", "cmp_kick", "cmp_offset"):
                jobs[(name, bench, corner)] = comparator.bench_deck(bench, lines, corner, 1.8, options)
        for device in ("M1", "M7"):
            jobs[(name, f"gain_{device}", "tt")] = comparator.bench_deck(
                "cmp_offset", inject(lines, device, 0.01), "tt", 1.8, options)

    def one(item):
        key, deck = item
        try:
            return key, spice.run(deck, OUT / "_".join(key))
        except spice.SpiceError as error:
            return key, {"error": str(error)[:200]}

    with ThreadPoolExecutor(max_workers=4) as pool:
        results = dict(pool.map(one, jobs.items()))
    for name in names:
        print(f"== {name}: {variants[name]}")
        for corner in CORNERS:
            row = {}
            for bench in ("cmp_decide", "cmp_kick", "cmp_offset"):
                row.update(results[(name, bench, corner)])
            print(f"  {corner}: " + ", ".join(f"{k} {v:.4g}" if isinstance(v, float) else f"{k} {v}" for k, v in row.items()))
        base = results[(name, "cmp_offset", "tt")].get("vos_mv", float("nan"))
        gains = {d: abs(results[(name, f"gain_{d}", "tt")].get("vos_mv", float("nan")) - base) / 10 for d in ("M1", "M7")}
        p = dict(BASE, **variants[name])
        if name in sizes:
            p["pair"], p["second"] = sizes[name]["M1"], sizes[name]["M7"]
        s1 = math.sqrt(2) * pdk.vth_sigma("pfet_01v8", p["pair"][0], p["pair"][1]) / math.sqrt(p["pair"][2])
        s7 = math.sqrt(2) * pdk.vth_sigma("nfet_01v8", p["second"][0], p["second"][1]) / math.sqrt(p["second"][2])
        total = math.hypot(gains["M1"] * s1, gains["M7"] * s7)
        print(f"  gains M1 {gains['M1']:.3f} M7 {gains['M7']:.4f} (stage gain {gains['M1'] / max(gains['M7'], 1e-9):.1f}); "
              f"sigma pair {s1 * 1e3:.2f} M7 {s7 * 1e3:.2f} mV; predicted {total * 1e3:.2f} mV")


if __name__ == "__main__":
    main(sys.argv[1:])
