# Five-step figures

from pathlib import Path

import numpy as np

from kimta import characterise, gmid

PLOT_VDS = 0.6
PLOT_VSB = 0.0
PLOT_WIDTH = 2.0


def weak_inversion_choice(table, w, l, density=10e-9):
    """The report's fifth step: gm/ID in weak inversion at a chosen ID/(W/L).

    10 nA per square puts the pfet on the flat part of its hump, where the
    op-amp's input pair sits.
    """
    curve = table.curve(w, l, PLOT_VDS, PLOT_VSB)
    vgs = float(np.interp(np.log(density), np.log(np.maximum(curve.density, 1e-30)), curve.vgs))
    point = table.at(w, l, PLOT_VDS, PLOT_VSB, vgs)
    return point["gmid"], point["density"], vgs


def _save(plt, figure, axes, x_label, y_label, title, path):
    axes.set_xlabel(x_label)
    axes.set_ylabel(y_label)
    axes.set_title(title, fontsize=9)
    axes.legend(fontsize=7)
    figure.tight_layout()
    figure.savefig(path, dpi=110)
    plt.close(figure)
    return path


def draw(device, corner="tt", folder=None, out="build/plots"):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    table = gmid.load(device, corner, folder)
    out = Path(out)
    out.mkdir(parents=True, exist_ok=True)
    curves = [table.curve(PLOT_WIDTH, l, PLOT_VDS, PLOT_VSB) for l in characterise.LENGTHS]
    label = f"{device}, {corner}, W = {PLOT_WIDTH:g} um, VDS = {PLOT_VDS} V"
    written = []

    # steps 1 to 4 against vgs
    steps = [("1_id", "ID (A)", lambda curve: curve.values["id"], "log"),
             ("2_gm", "gm (S), ngspice (line) and dID/dVGS (dots)", lambda curve: curve.values["gm"], "log"),
             ("3_gmid", "gm/ID (1/V)", lambda curve: curve.gmid, "linear"),
             ("4_density", "ID/(W/L) (A)", lambda curve: curve.density, "log")]
    for name, axis_label, value, scale in steps:
        figure, axes = plt.subplots(figsize=(6, 4))
        for l, curve in zip(characterise.LENGTHS, curves):
            line, = axes.plot(curve.vgs, value(curve), label=f"L = {l:g} um")
            if name == "2_gm":
                derivative = np.gradient(curve.values["id"], curve.vgs)
                axes.plot(curve.vgs[::12], derivative[::12], ".", color=line.get_color())
        axes.set_yscale(scale)
        written.append(_save(plt, figure, axes, "VGS (V)", axis_label, label, out / f"{device}.{corner}.{name}.png"))

    # step 5: gm/ID against density with the weak-inversion choice
    figure, axes = plt.subplots(figsize=(6, 4))
    for l, curve in zip(characterise.LENGTHS, curves):
        axes.semilogx(curve.density, curve.gmid, label=f"L = {l:g} um")
    target, density, _ = weak_inversion_choice(table, PLOT_WIDTH, 4.0)
    axes.plot([density], [target], "ko")
    axes.annotate(f"choice at L = 4 um: {target:.1f} /V, {density * 1e9:.3g} nA", (density, target),
                  textcoords="offset points", xytext=(8, 8), fontsize=8)
    written.append(_save(plt, figure, axes, "ID/(W/L) (A)", "gm/ID (1/V)", label,
                         out / f"{device}.{corner}.5_choice.png"))
    print(f"plots: {len(written)} figures of {device} at {corner} in {out}", flush=True)
    return written
