# Kit lookup

import math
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


# Matching constants of the mismatch models (sw_mm_vth0_* in the kit's
# models_global.spice), mV um: the threshold sigma of one instance is the
# constant over sqrt(W L) of that instance.
VTH_MATCHING_MV_UM = {"nfet_01v8": 3.356, "pfet_01v8": 5.856}


def vth_sigma(model, w, l):
    """Threshold sigma (V) of one finger of w by l um.

    The kit's nfet_01v8 scales its whole threshold shift, mismatch included, by
    a factor that grows for short and narrow fingers (1.5 at 1/0.5 um, 4.1 at
    0.42/0.15 um), while pfet_01v8 scales only its corner term.
    """
    sigma = VTH_MATCHING_MV_UM[model] * 1e-3 / math.sqrt(w * l)
    if model == "nfet_01v8":
        sigma *= (0.008 * 8 / l + 0.992) * (0.035 * 7 / w + 0.965) * (0.001 * 56 / (w * l) + 0.999)
    return sigma


# cap_mim_m3_1 area capacitance (F/um2) and width offset (um) of the kit's
# parameters_cap_{nom,high,low}.spice; C = ca (w + dw) (l + dw)
MIM = {
    "nom": (2.0e-15, 0.15),
    "high": (2.23e-15, 0.245),
    "low": (1.78e-15, 0.055),
}


def mim_capacitance(w, l, spread="nom"):
    area, offset = MIM[spread]
    return area * (w + offset) * (l + offset)


def mim_side(capacitance, spread="nom"):
    """Side of a square cap_mim_m3_1 of the given capacitance."""
    area, offset = MIM[spread]
    return (capacitance / area) ** 0.5 - offset
