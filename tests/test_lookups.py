# Lookups between grid points against ngspice

import itertools
import os
import subprocess
from pathlib import Path

import pytest

from kimta import characterise, gmid, pdk

TOLERANCE = 0.10
LENGTHS = (0.5, 1.0, 4.0)
WIDTH = 1.0
# Every VDS and VSB lies between grid points, and the densities span weak to
# strong inversion, where the sizers look
VDS = (0.0625, 0.1125, 0.175, 0.225, 0.35, 0.5, 1.05)
VSB = (0.0, 0.15, 0.45)
DENSITIES = (10e-9, 100e-9, 1e-6)
# Gate voltages between grid points for lookups at a fixed VGS
GATES = {"nfet_01v8": (0.35, 0.45, 0.55, 0.75, 1.05), "pfet_01v8": (0.45, 0.55, 0.65, 0.85, 1.05)}
QUANTITIES = ("id", "gm", "gds")
TABLES = Path(os.environ.get("KIMTA_LOOKUP_TABLES", gmid.DATA))


def points(device):
    table = gmid.load(device, "tt", TABLES)
    found = []
    for l, vds, vsb, density in itertools.product(LENGTHS, VDS, VSB, DENSITIES):
        found.append(table.by_density(density, WIDTH, l, vds, vsb))
    for l, vds, vsb, vgs in itertools.product(LENGTHS, VDS[1::2], VSB[1:], GATES[device]):
        found.append(table.at(WIDTH, l, vds, vsb, vgs))
    return found


def simulate(device, found, folder):
    """ngspice .op of one finger per looked-up point, at the point's own bias."""
    model = pdk.device_name(device)
    sign = 1 if pdk.MOS_POLARITY[device] == "n" else -1
    lines = [f"* {device} lookups between grid points", f".lib {pdk.model_library()} tt", ".temp 27"]
    for index, point in enumerate(found, start=1):
        lines += [f"vg{index} g{index} 0 {sign * point['vgs']:.6f}", f"vd{index} d{index} 0 {sign * point['vds']:g}",
                  f"vb{index} b{index} 0 {-sign * point['vsb']:g}",
                  f"x{index} d{index} g{index} 0 b{index} {model} w={point['w']:g} l={point['l']:g}"]
    probes = [f"@m.x{index}.m{model}[{name}]" for index in range(1, len(found) + 1) for name in QUANTITIES]
    lines += [".control", "op"]
    lines += [f"print {probe}" for probe in probes]
    lines += ["quit", ".endc", ".end"]
    (folder / ".spiceinit").write_text("set num_threads=1\n")
    (folder / "lookups.sp").write_text("\n".join(lines) + "\n")
    result = subprocess.run(["ngspice", "-b", "lookups.sp"], cwd=folder, capture_output=True, text=True,
                            timeout=600, env=dict(os.environ, OMP_NUM_THREADS="1"))
    assert result.returncode == 0, result.stdout[-2000:] + result.stderr[-2000:]
    printed = {}
    for line in result.stdout.splitlines():
        if line.startswith("@m.x") and "=" in line:
            name, value = line.split("=")
            printed[name.strip()] = float(value)
    missing = [probe for probe in probes if probe not in printed]
    assert not missing, f"ngspice printed no value for {missing[:3]}"
    return [{name: abs(printed[f"@m.x{index}.m{model}[{name}]"]) for name in QUANTITIES}
            for index in range(1, len(found) + 1)]


@pytest.mark.parametrize("device", characterise.DEVICES)
def test_lookups_between_grid_points_match_ngspice(device, tmp_path):
    found = points(device)
    simulated = simulate(device, found, tmp_path)
    worst = {name: (0.0, None) for name in QUANTITIES}
    misses = []
    for point, spice in zip(found, simulated):
        for name in QUANTITIES:
            error = point[name] / spice[name] - 1
            if abs(error) > abs(worst[name][0]):
                worst[name] = (error, point)
            if abs(error) > TOLERANCE:
                misses.append(f"{name} {error * 100:+.1f}% at l {point['l']:g}, vds {point['vds']:g}, "
                              f"vsb {point['vsb']:g}, {point['density'] * 1e9:g} nA/sq")
    for name, (error, point) in worst.items():
        print(f"{device} {name}: worst {error * 100:+.2f}% at l {point['l']:g}, vds {point['vds']:g}, "
              f"vsb {point['vsb']:g}, {point['density'] * 1e9:.3g} nA/sq")
    print(f"{device}: {len(found)} lookups, {len(misses)} values over {TOLERANCE:.0%}")
    assert not misses, "\n".join(misses)


# The review's worst cases: ID read 45% high with VSB interpolated linearly,
# and gds 16% low at VDS 0.15 V before that point joined the grid
@pytest.mark.parametrize("device, lookup", [
    ("nfet_01v8", lambda table: table.at(1.0, 1.0, 0.6, 0.15, 0.45)),
    ("pfet_01v8", lambda table: table.by_density(1e-6, 1.0, 0.5, 0.15, 0.0)),
], ids=["nfet_vsb", "pfet_vds"])
def test_review_cases_match_ngspice(device, lookup, tmp_path):
    point = lookup(gmid.load(device, "tt", TABLES))
    spice = simulate(device, [point], tmp_path)[0]
    for name in QUANTITIES:
        error = point[name] / spice[name] - 1
        print(f"{device} {name}: table {point[name]:.4g}, ngspice {spice[name]:.4g}, {error * 100:+.2f}%")
        assert abs(error) < TOLERANCE
