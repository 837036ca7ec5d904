# Kit lookup

import os
from pathlib import Path

KITS = {"sky130": "sky130A"}

DEVICES = {
    "nfet_01v8": "sky130_fd_pr__nfet_01v8",
    "pfet_01v8": "sky130_fd_pr__pfet_01v8",
    "cap_mim_m3_1": "sky130_fd_pr__cap_mim_m3_1",
}

MOS_POLARITY = {"nfet_01v8": "n", "pfet_01v8": "p"}


class KitError(ValueError):
    pass


def kit_root(kit="sky130"):
    if kit not in KITS:
        raise KitError(f"unknown kit '{kit}': kimta supports {', '.join(sorted(KITS))}")
    root = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / KITS[kit]
    if not root.is_dir():
        raise KitError(f"kit '{kit}' not found at {root}; set PDK_ROOT")
    return root


def model_library(kit="sky130"):
    path = kit_root(kit) / "libs.tech" / "combined" / "sky130.lib.spice"
    if not path.is_file():
        raise KitError(f"model library missing: {path}")
    return path


def device_name(model):
    if model not in DEVICES:
        raise KitError(f"unknown device '{model}': kimta draws {', '.join(sorted(DEVICES))}")
    return DEVICES[model]
