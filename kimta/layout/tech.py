# SKY130 layers and rules

# Values come from the kit's rule tables: the DRC section of
# libs.tech/magic/sky130A.tech and the KLayout deck
# libs.tech/klayout/drc/sky130A_mr.drc. Every value is in um and carries the
# kit's rule name. Layer numbers are the kit's GDS map
# (libs.tech/klayout/tech/sky130A.map).

DBU = 0.001
GRID = 0.005

# GDS layer and datatype
LAYERS = {
    "nwell": (64, 20),
    "diff": (65, 20),
    "tap": (65, 44),
    "poly": (66, 20),
    "licon": (66, 44),
    "npc": (95, 20),
    "nsdm": (93, 44),
    "psdm": (94, 20),
    "li": (67, 20),
    "mcon": (67, 44),
    "met1": (68, 20),
    "via": (68, 44),
    "met2": (69, 20),
    "via2": (69, 44),
    "met3": (70, 20),
    "via3": (70, 44),
    "met4": (71, 20),
    "capm": (89, 44),
    "boundary": (235, 4),
}

# Pin and label purposes of each routing layer
PINS = {
    "li": ((67, 16), (67, 5)),
    "met1": ((68, 16), (68, 5)),
    "met2": ((69, 16), (69, 5)),
    "met3": ((70, 16), (70, 5)),
    "met4": ((71, 16), (71, 5)),
}

RULES = {
    # wells and diffusion
    "nwell.1": 0.84,        # nwell width
    "nwell.2a": 1.27,       # nwell spacing
    "difftap.1": 0.15,      # diff width
    "difftap.3": 0.27,      # diff and tap spacing
    "difftap.8": 0.18,      # nwell enclosure of p+ diff
    "difftap.9": 0.34,      # n+ diff to nwell
    "difftap.10": 0.18,     # nwell enclosure of n+ tap
    "difftap.11": 0.13,     # p+ tap to nwell
    "nsd.1": 0.38,          # implant spacing
    "nsd.2": 0.38,          # implant width
    "nsd.5a": 0.125,        # implant enclosure of diff and tap
    # poly
    "poly.1a": 0.15,        # poly width
    "poly.2": 0.21,         # poly spacing
    "poly.4": 0.075,        # poly to diff
    "poly.5": 0.055,        # poly to tap
    "poly.7": 0.25,         # diff extension past the gate
    "poly.8": 0.13,         # poly endcap past diff
    # local contacts
    "licon.1": 0.17,        # licon size
    "licon.2": 0.17,        # licon spacing
    "licon.4": 0.09,        # licon on diff to npc
    "licon.5a": 0.04,       # diff enclosure of licon
    "licon.5c": 0.06,       # diff enclosure of licon, one direction
    "licon.7": 0.12,        # tap enclosure of licon, one direction
    "licon.8": 0.05,        # poly enclosure of licon
    "licon.8a": 0.08,       # poly enclosure of licon, one direction
    "licon.11": 0.055,      # diff licon to gate
    "licon.14": 0.19,       # poly licon to diff
    "licon.15": 0.1,        # npc enclosure of poly licon
    "npc.1": 0.27,          # npc width
    "npc.2": 0.27,          # npc spacing
    # local interconnect
    "li.1": 0.17,           # li width
    "li.3": 0.17,           # li spacing
    "li.5": 0.08,           # li enclosure of licon, one direction
    "li.6": 0.0561,         # li area, um2
    "ct.1": 0.17,           # mcon size
    "ct.2": 0.19,           # mcon spacing
    # metal 1 and via
    "m1.1": 0.14,
    "m1.2": 0.14,
    "m1.4": 0.03,           # met1 enclosure of mcon
    "m1.5": 0.06,           # met1 enclosure of mcon, one direction
    "m1.6": 0.083,          # met1 area, um2
    "via.1a": 0.15,
    "via.2": 0.17,
    "via.4a": 0.055,        # met1 enclosure of via
    "via.5a": 0.085,        # met1 enclosure of via, one direction
    # metal 2 and via2
    "m2.1": 0.14,
    "m2.2": 0.14,
    "m2.4": 0.055,          # met2 enclosure of via
    "m2.5": 0.085,          # met2 enclosure of via, one direction
    "m2.6": 0.0676,         # met2 area, um2
    "via2.1a": 0.2,
    "via2.2": 0.2,
    "via2.4": 0.04,         # met2 enclosure of via2
    "via2.5": 0.085,        # met2 enclosure of via2, one direction
    # metal 3 and via3
    "m3.1": 0.3,
    "m3.2": 0.3,
    "m3.4": 0.065,          # met3 enclosure of via2
    "m3.6": 0.24,           # met3 area, um2
    "via3.1": 0.2,
    "via3.2": 0.2,
    "via3.4": 0.06,         # met3 enclosure of via3
    "via3.5": 0.09,         # met3 enclosure of via3, one direction
    # metal 4
    "m4.1": 0.3,
    "m4.2": 0.3,
    "m4.3": 0.065,          # met4 enclosure of via3
    "m4.4a": 0.24,          # met4 area, um2
    # MIM capacitor
    "capm.1": 1.0,          # capm width
    "capm.2a": 0.84,        # capm spacing
    "capm.3": 0.14,         # met3 enclosure of capm
    "capm.4": 0.14,         # capm enclosure of via3
    "capm.5": 0.14,         # capm to via3 outside it
}

# Kit model bins that the generators accept
MIN_WIDTH = 0.42            # narrowest nfet_01v8 and pfet_01v8 bin
MAX_LENGTH = 20.2           # end of the longest nfet_01v8 and pfet_01v8 bin
MIN_LENGTH = 0.15
MIM_MAX_SIDE = 30.0         # widest cap_mim_m3_1 in the model


def rule(name):
    return RULES[name]


def snap(value):
    """Round a coordinate in um to the manufacturing grid."""
    return round(round(value / GRID) * GRID, 6)


def snap_up(value):
    steps = value / GRID
    whole = round(steps)
    if abs(steps - whole) < 1e-6:
        return round(whole * GRID, 6)
    return round((int(steps) + 1) * GRID, 6)
