# gm/ID characterisation

import lzma
import os
import shutil
import subprocess
import sys
import time
from concurrent.futures import ProcessPoolExecutor
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from kimta import pdk, spice

WIDTHS = (0.42, 1.0, 2.0, 4.0, 10.0)
LENGTHS = (0.5, 1.0, 2.0, 4.0, 8.0, 10.0, 16.0)
# VDS reaches 1.8 V because the second-stage source sits at 1.3 V. Below
# 0.3 V gds changes fastest, so the grid is densest there. VSB reaches 0.9 V
# because the nulling device's source sits at the first-stage output.
VDS = (0.0, 0.05, 0.075, 0.1, 0.15, 0.2, 0.25, 0.3, 0.4, 0.6, 0.9, 1.2, 1.5, 1.8)
VSB = (0.0, 0.3, 0.6, 0.9)
# The coarsest step that keeps every lookup test within 10% of ngspice, with
# lookups interpolating ID, gm and gds geometrically between grid points
VGS_STEP = 0.025
VGS_MAX = 1.8
VGS = tuple(round(index * VGS_STEP, 3) for index in range(int(round(VGS_MAX / VGS_STEP)) + 1))


@dataclass(frozen=True)
class Corner:
    name: str
    section: str
    temp: float
    passives: str       # resistor and capacitor spread: nom, high or low


# The first three are the specification's corners, the last two the crossings
CORNERS = {
    "tt": Corner("tt", "tt", 27.0, "nom"),
    "ss_hot": Corner("ss_hot", "ss", 85.0, "high"),
    "ff_cold": Corner("ff_cold", "ff", -40.0, "low"),
    "ss_cold": Corner("ss_cold", "ss", -40.0, "nom"),
    "ff_hot": Corner("ff_hot", "ff", 85.0, "nom"),
}

DEVICES = ("nfet_01v8", "pfet_01v8")

# ngspice device probe, table column, unit
QUANTITIES = (
    ("id", "id", "A"),
    ("gm", "gm", "S"),
    ("gds", "gds", "S"),
    ("gmbs", "gmb", "S"),
    ("cgg", "cgg", "F"),
    ("cgs", "cgs", "F"),
    ("cgd", "cgd", "F"),
    ("cdb", "cdb", "F"),
    ("cgso", "cgso", "F"),
    ("cgdo", "cgdo", "F"),
    ("vth", "vth", "V"),
    ("vdsat", "vdsat", "V"),
)
AXES = (("w", "um"), ("l", "um"), ("vsb", "V"), ("vds", "V"), ("vgs", "V"))
COLUMNS = [name for name, _ in AXES] + [column for _, column, _ in QUANTITIES]


class CharacteriseError(RuntimeError):
    pass


def table_name(device, corner):
    return f"{device}.{corner}.csv.xz"


def geometries():
    return [(w, l) for w in WIDTHS for l in LENGTHS]


def probe(index, device, quantity):
    return f"@m.x{index}.m{pdk.device_name(device)}[{quantity}]"


def deck(device, corner, library):
    """One deck sweeping every width and length of a device at one corner."""
    polarity = pdk.MOS_POLARITY[device]
    sign = 1 if polarity == "n" else -1
    model = pdk.device_name(device)
    lines = [f"* {device} gm/ID sweep, {corner.name}",
             f".lib {library} {corner.section}",
             f".temp {corner.temp:g}",
             "vg g 0 0", "vd d 0 0", "vb b 0 0"]
    for index, (w, l) in enumerate(geometries(), start=1):
        lines.append(f"x{index} d g 0 b {model} w={w:g} l={l:g}")

    vectors = [probe(index, device, quantity) for index in range(1, len(geometries()) + 1)
               for quantity, _, _ in QUANTITIES]
    lines += [".control", "set wr_singlescale", "set wr_vecnames", "save " + " ".join(vectors)]

    # one DC sweep of vgs per vsb and vds
    for vsb_index, vsb in enumerate(VSB):
        for vds_index, vds in enumerate(VDS):
            lines += [f"alter vb dc = {-sign * vsb:g}",
                      f"alter vd dc = {sign * vds:g}",
                      f"dc vg 0 {sign * VGS_MAX:g} {sign * VGS_STEP:g}",
                      f"wrdata sweep_{vsb_index}_{vds_index}.txt " + " ".join(vectors),
                      "destroy all"]
    lines += ["quit", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def _read_sweep(path, device, expected_rows):
    with path.open() as handle:
        names = handle.readline().split()
        if not names:
            raise CharacteriseError(f"{path}: empty sweep output")
        try:
            values = np.loadtxt(handle, ndmin=2)
        except ValueError as error:
            raise CharacteriseError(f"{path}: unreadable number ({error})") from None
    if values.shape != (expected_rows, len(names)):
        raise CharacteriseError(f"{path}: {values.shape} values, expected {expected_rows} rows of {len(names)}")
    return names, values


def run_corner(device, corner, work):
    """Run one device at one corner in its own folder and return the table rows."""
    library = pdk.model_library()
    folder = Path(work) / f"{device}.{corner.name}"
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    (folder / ".spiceinit").write_text("set num_threads=1\n")
    (folder / "sweep.sp").write_text(deck(device, corner, library))
    environment = dict(os.environ, OMP_NUM_THREADS="1")
    result = subprocess.run(["ngspice", "-b", "sweep.sp"], cwd=folder, capture_output=True, text=True,
                            env=environment)
    (folder / "ngspice.log").write_text(result.stdout + result.stderr)
    failed = [line for line in (result.stdout + result.stderr).splitlines()
              if "error" in line.lower() or "fatal" in line.lower()]
    if result.returncode != 0 or failed:
        detail = failed[0] if failed else f"exit status {result.returncode}"
        raise CharacteriseError(f"{device} at {corner.name}: ngspice failed ({detail}); see {folder}/ngspice.log")

    rows = []
    for vsb_index, vsb in enumerate(VSB):
        for vds_index, vds in enumerate(VDS):
            names, values = _read_sweep(folder / f"sweep_{vsb_index}_{vds_index}.txt", device, len(VGS))
            column = {name.lower(): position for position, name in enumerate(names)}
            for index, (w, l) in enumerate(geometries(), start=1):
                block = np.empty((len(VGS), len(COLUMNS)))
                block[:, 0], block[:, 1], block[:, 2], block[:, 3] = w, l, vsb, vds
                block[:, 4] = VGS
                for offset, (quantity, name, _) in enumerate(QUANTITIES, start=5):
                    key = probe(index, device, quantity).lower()
                    if key not in column:
                        raise CharacteriseError(f"{device} at {corner.name}: no vector {key}")
                    block[:, offset] = values[:, column[key]]
                rows.append(block)
    table = np.vstack(rows)
    order = np.lexsort((table[:, 4], table[:, 3], table[:, 2], table[:, 1], table[:, 0]))
    return table[order]


def header(device, corner):
    units = [f"{name} ({unit})" for name, unit in AXES] + [f"{column} ({unit})" for _, column, unit in QUANTITIES]
    library = "libs.tech/combined/sky130.lib.spice"
    lines = [f"# {device} at {corner.name}: gm/ID table",
             "# Generated by kimta.characterise (make tables); do not edit",
             f"# models: {library}, section {corner.section}; temperature {corner.temp:g} C",
             "# source grounded; for the pfet every voltage is a magnitude (vsg, vsd, vbs), and ngspice's"
             " probes already give id, vth and vdsat as magnitudes",
             "# columns: " + ", ".join(units)]
    return "\n".join(lines) + "\n"


def format_rows(table):
    row_format = "%g,%g,%g,%g,%.3f," + ",".join(["%.4e"] * len(QUANTITIES))
    lines = [",".join(COLUMNS)] + [row_format % tuple(row) for row in table.tolist()]
    return "\n".join(lines) + "\n"


def write_table(path, device, corner, table):
    text = header(device, corner) + format_rows(table)
    # Compress with fixed settings so that a rebuilt table is byte-equal
    path.write_bytes(lzma.compress(text.encode(), format=lzma.FORMAT_XZ, check=lzma.CHECK_CRC64, preset=6))
    return path


def _one(item, out, work):
    device, corner = item
    table = run_corner(device, corner, work)
    return write_table(out / table_name(device, corner.name), device, corner, table)


def characterise(out, work, jobs=None, devices=DEVICES, corners=tuple(CORNERS)):
    out, work = Path(out), Path(work)
    out.mkdir(parents=True, exist_ok=True)
    plan = [(device, CORNERS[name]) for device in devices for name in corners]
    jobs = jobs or max(1, min(len(plan), spice.cores()))
    print(f"characterise: {len(plan)} ngspice runs on {jobs} workers, "
          f"{len(geometries())} geometries x {len(VSB) * len(VDS)} sweeps of {len(VGS)} points each", flush=True)

    done = 0
    start = time.monotonic()
    with ProcessPoolExecutor(max_workers=jobs) as pool:
        for path in pool.map(_one, plan, [out] * len(plan), [work] * len(plan)):
            done += 1
            print(f"characterise: {done} of {len(plan)} runs done, wrote {path}", flush=True)
    print(f"characterise: {len(plan)} runs took {time.monotonic() - start:.0f} s on {jobs} workers", flush=True)
    return plan


if __name__ == "__main__":
    characterise(sys.argv[1] if len(sys.argv) > 1 else "build/gmid", "build/characterise")
