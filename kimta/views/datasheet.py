# Block datasheets

import csv
import datetime
import json
import math
import subprocess
import tomllib
from pathlib import Path

from kimta import preamp
from kimta.comparator import DEVICES as COMPARATOR_DEVICES


class DatasheetError(ValueError):
    pass


def default_paths(block):
    """Where make and signoff leave a block's inputs, and where its sheet goes."""
    if block not in BLOCKS:
        raise DatasheetError(f"no datasheet for block {block!r}; there are {', '.join(BLOCKS)}")
    return {"values": f"build/signoff/{block}/spec/values.csv", "limits": f"signoff/{block}.limits.toml",
            "sizing": f"build/{block}/sizing.json", "out": f"doc/datasheets/{block}.md",
            "project": f"signoff/{block}.toml"}


def read_values(path):
    """Rows of signoff's values.csv as {row: [(where, value, unit, netlist)]}."""
    path = Path(path)
    if not path.is_file():
        raise DatasheetError(f"{path} not found; run signoff first")
    rows = {}
    with path.open(newline="") as handle:
        reader = csv.DictReader(handle)
        if reader.fieldnames != ["row", "where", "value", "unit", "netlist"]:
            raise DatasheetError(f"{path}: columns {reader.fieldnames} are not signoff's")
        for record in reader:
            number = reader.line_num
            if None in record or None in record.values():
                raise DatasheetError(f"{path}:{number}: fields do not match the columns {reader.fieldnames}")
            try:
                value = float(record["value"])
            except (TypeError, ValueError):
                raise DatasheetError(f"{path}:{number}: unreadable value {record['value']!r}") from None
            if not math.isfinite(value):
                raise DatasheetError(f"{path}:{number}: value {record['value']!r} is not finite")
            rows.setdefault(record["row"], []).append((record["where"], value, record["unit"], record["netlist"]))
    if not rows:
        raise DatasheetError(f"{path}: no values")
    return rows


def worst(values, bound):
    """The value nearest the limit: the least for a min row, the greatest for a max row."""
    # min() and max() keep whichever comes first around a nan, so refuse one
    if not values or not all(math.isfinite(item[1]) for item in values):
        raise DatasheetError(f"no finite values to pick the worst of: {values!r}")
    if bound == "min":
        return min(values, key=lambda item: item[1])
    if bound == "max":
        return max(values, key=lambda item: item[1])
    raise DatasheetError(f"unknown bound {bound!r}")


def spec_rows(limits_path, values):
    limits = tomllib.loads(Path(limits_path).read_text())
    table = []
    for row in limits.get("spec", []):
        if "min" not in row and "max" not in row:
            raise DatasheetError(f"row {row['name']} in {limits_path} has neither min nor max")
        if row["name"] not in values:
            raise DatasheetError(f"row {row['name']} has no value in signoff's values.csv")

        # The sheet shows a statistic over samples only through the value's
        # 'where', so refuse a 'where' that does not name the statistic. A row
        # held on every sample (statistic "worst", signoff's default) is written
        # at each sample's corner and seed, and names no statistic.
        statistic = row.get("statistic")
        if statistic == "worst":
            statistic = None
        plain = [item[0] for item in values[row["name"]] if statistic and f"{statistic} of " not in item[0]]
        if plain:
            raise DatasheetError(f"row {row['name']} is a {statistic} over samples, but values.csv gives it "
                                 f"at {plain[0]!r}")

        # give a row with both limits as its least and greatest value
        if "min" in row and "max" in row:
            least, greatest = worst(values[row["name"]], "min"), worst(values[row["name"]], "max")
            met = least[1] >= row["min"] and greatest[1] <= row["max"]
            table.append({"name": row["name"], "about": row.get("about", ""), "bound": "range",
                          "limit": (row["min"], row["max"]), "value": (least[1], greatest[1]), "unit": least[2],
                          "where": (least[0], greatest[0]), "netlist": least[3], "met": met,
                          "stretch": row.get("stretch", False)})
            continue

        bound = "min" if "min" in row else "max"
        limit = row[bound]
        where, value, unit, netlist = worst(values[row["name"]], bound)
        met = value >= limit if bound == "min" else value <= limit
        table.append({"name": row["name"], "about": row.get("about", ""), "bound": bound, "limit": limit,
                      "value": value, "unit": unit, "where": where, "netlist": netlist, "met": met,
                      "stretch": row.get("stretch", False)})
    return table


# The op-amp's input common-mode range and output swing come from their own
# run, make ranges, at these corners (the Makefile's --corner list)
RANGES = {"opamp": "build/signoff/opamp_ranges/spec/values.csv"}
RANGE_CORNERS = ("tt", "ss_hot", "ff_cold", "ss_cold", "ff_hot")
RANGE_ROWS = ("icmr_low", "icmr_high", "swing_low", "swing_high")


def range_rows(path, corners=RANGE_CORNERS):
    """{corner: (icmr_low, icmr_high, swing_low, swing_high)} in V from the values.csv of make ranges."""
    path = Path(path)
    if not path.is_file():
        raise DatasheetError(f"{path} not found; run make ranges first")
    values = read_values(path)
    found = {}
    for row in RANGE_ROWS:
        for where, value, unit, netlist in values.get(row, []):
            if where not in corners:
                raise DatasheetError(f"{path}: row {row} at {where!r}, which is none of the corners "
                                     f"{', '.join(corners)}")
            if unit != "V":
                raise DatasheetError(f"{path}: row {row} at {where} is in {unit!r}, not V")
            if netlist != "layout":
                raise DatasheetError(f"{path}: row {row} at {where} was not measured on the netlist extracted from "
                                     "the layout")
            if (row, where) in found:
                raise DatasheetError(f"{path}: row {row} has two values at {where}")
            found[row, where] = value
    table = {}
    for corner in corners:
        missing = [row for row in RANGE_ROWS if (row, corner) not in found]
        if missing:
            raise DatasheetError(f"{path}: no {', '.join(missing)} at corner {corner}")
        icmr_low, icmr_high, swing_low, swing_high = (found[row, corner] for row in RANGE_ROWS)
        if icmr_low > icmr_high or swing_low > swing_high:
            raise DatasheetError(f"{path}: a range at {corner} ends below its start: input {icmr_low:g} to "
                                 f"{icmr_high:g} V, output {swing_low:g} to {swing_high:g} V")
        table[corner] = (icmr_low, icmr_high, swing_low, swing_high)
    return table


def _min_row(table, name):
    """The specification row that the Ranges section names, which must be a min row."""
    row = next((row for row in table if row["name"] == name), None)
    if row is None or row["bound"] != "min":
        raise DatasheetError(f"the ranges need the {name} row's min, which the limits do not give")
    return row


def _ranges(path, table):
    """Lines of the op-amp's Ranges section."""
    gain, bandwidth = _min_row(table, "dc_gain"), _min_row(table, "unity_gain_bandwidth")
    rows = range_rows(path)
    lines = ["", "## Ranges", "",
             f"Each range is where the follower's loop gain at 1 Hz is at or above {_number(gain['limit'])} "
             f"{gain['unit']}, the limit of the DC gain row: the input common mode with the output held at 0.9 V, "
             "and the output with the inputs at 0.5 V. These edges hold the DC gain row alone. Toward the upper "
             "input edge the tail device leaves saturation and the unity-gain frequency falls far below the "
             f"{_number(bandwidth['limit'])} {bandwidth['unit']} of the unity-gain bandwidth row (below it "
             # from the review of commit cfaa7a7; make ranges does not measure it
             "from 0.74 V at ss_cold, row 102 of the design review), so the other rows hold only near the 0.5 V "
             "common mode. Figures come from `signoff sim signoff/opamp_ranges.toml ranges` (`make ranges`) on the "
             "netlist extracted from the layout. An edge at 0 V or 1.8 V is the rail, which the sweep reaches with "
             "the gain still above the limit.", "",
             "| corner | input low (V) | input high (V) | output low (V) | output high (V) |",
             "|---|---|---|---|---|"]
    lines += ["| " + " | ".join([corner, *(f"{value:.3f}" for value in edges)]) + " |"
              for corner, edges in rows.items()]
    return lines


def _number(value, digits=4):
    return f"{value:,.0f}" if abs(value) >= 1000 else f"{value:.{digits}g}"


def _either(words):
    return ", ".join(words[:-1]) + f" or {words[-1]}" if len(words) > 1 else words[0]


def commit_of(root):
    result = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=root, capture_output=True, text=True)
    if result.returncode != 0:
        raise DatasheetError("no git commit to name")
    dirty = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"], cwd=root,
                           capture_output=True, text=True).stdout.strip()
    return result.stdout.strip() + (" with uncommitted changes" if dirty else "")


def _size(name, device):
    """Finger count, series count, width and length of one sized device."""
    fingers, series = device.get("fingers"), device.get("series", 1)
    sizes = [device.get("w"), device.get("l")]
    if (not all(isinstance(count, int) and not isinstance(count, bool) and count >= 0 for count in (fingers, series))
            or not all(isinstance(size, (int, float)) and not isinstance(size, bool) and math.isfinite(size)
                       and size > 0 for size in sizes)):
        raise DatasheetError(f"device {name} has no whole finger count and positive W and L in the sizing: {device!r}")
    return fingers, series, *sizes


def _opamp(sizing):
    inputs = sizing["inputs"]
    bias = f"{inputs['bias_current'] * 1e9:g} nA"
    replica = " whose gate sits on a replica of M6 and M9" if "M12" in sizing["devices"] else ""
    about = ("A micropower two-stage Miller op-amp for SKY130 at 1.8 V, with a PMOS input pair in weak inversion, "
             f"an NMOS mirror load, a Miller capacitor with a nulling device{replica}, and a {bias} bias current "
             "taken from the `ibias` pin.")
    pins = [f"| `inp`, `inn` | non-inverting and inverting inputs, common mode {inputs['input_common_mode']:g} V |",
            f"| `out` | output, for loads up to {inputs['load'] * 1e12:g} pF |",
            f"| `ibias` | bias input; sink {bias} from it |",
            "| `vdd`, `vss` | 1.8 V supply and ground |"]
    devices = ["| device | fingers | W/L per finger (um) |", "|---|---|---|"]
    # M10 after M9, not after M1
    def order(item):
        letters = item[0].rstrip("0123456789")
        return letters, int(item[0][len(letters):] or 0)

    for name, device in sorted(sizing["devices"].items(), key=order):
        fingers, series, w, l = _size(name, device)
        count = f"{series} in series" if series > 1 else str(fingers)
        devices.append(f"| {name} | {count} | {w:g}/{l:g} |")
    cap = sizing["capacitors"]["Cc"]
    devices.append(f"| Cc | MIM | {cap['w']:g} x {cap['l']:g} |")
    return "Two-stage Miller op-amp", about, pins, devices


def _check_devices(sizing, expected, block):
    """Refuse a sizing whose devices are not exactly the block's."""
    missing = [name for name in expected if name not in sizing["devices"]]
    if missing:
        raise DatasheetError(f"the sizing has no devices {missing}")
    extra = [name for name in sizing["devices"] if name not in expected]
    if extra:
        raise DatasheetError(f"the sizing has devices {extra} that the {block} does not have")


def _comparator(sizing):
    inputs = sizing["inputs"]
    clock = f"{inputs['clock_frequency'] / 1e3:g} kHz"
    about = ("A dynamic latched comparator for SKY130 at 1.8 V, the 1-bit quantiser of the first-order modulator, "
             f"clocked at {clock}. Its PMOS input pair, at an input common mode of {inputs['input_common_mode']:g} V, "
             "draws a limited charge from a tail capacitor and drives a separate latch stage, and a NOR SR latch "
             "holds each decision. A high `clk` resets both stages, and the decision is made on its falling edge.")
    pins = [f"| `inp`, `inn` | non-inverting and inverting inputs, common mode {inputs['input_common_mode']:g} V |",
            f"| `clk` | clock at {clock}, which resets the latch while high and starts a decision on its falling edge |",
            "| `outp`, `outn` | latched decision, with `outp` high when `inp` is above `inn` by more than the threshold |",
            "| `vdd`, `vss` | 1.8 V supply and ground |"]

    _check_devices(sizing, COMPARATOR_DEVICES, "comparator")
    devices = ["The tail capacitor's units are the fingers of MCT1 and MCT2.", "",
               "| device | fingers | W/L per finger (um) |", "|---|---|---|"]
    for name in COMPARATOR_DEVICES:
        fingers, series, w, l = _size(name, sizing["devices"][name])
        if series != 1:
            raise DatasheetError(f"device {name} has {series} fingers in series, which the comparator never draws")
        devices.append(f"| {name} | {fingers} | {w:g}/{l:g} |")
    return "Dynamic latched comparator", about, pins, devices


def _positive(value):
    return isinstance(value, (int, float)) and not isinstance(value, bool) and math.isfinite(value) and value > 0


def _preamp(sizing):
    inputs, capacitors = sizing["inputs"], sizing["capacitors"]
    units, side, unit = capacitors.get("units", {}), capacitors.get("unit_side_um"), capacitors.get("unit", {})

    # check the arrays, whose names give the select pins
    arrays = [preamp.Array(name, count) for name, count in units.items() if name != preamp.FEEDBACK]
    if preamp.FEEDBACK not in units or sorted(array.pin for array in arrays) != sorted(PREAMP_SELECTS):
        raise DatasheetError(f"the sizing's arrays {sorted(units)} are not {preamp.FEEDBACK} with one array for "
                             f"each of {', '.join(PREAMP_SELECTS)}")
    for name, count in units.items():
        if not isinstance(count, int) or isinstance(count, bool) or count < 1:
            raise DatasheetError(f"array {name} has no whole count of units in the sizing: {count!r}")
    if not _positive(side) or not all(_positive(unit.get(key)) for key in ("nom", "low", "high")):
        raise DatasheetError(f"the sizing gives no positive unit side and capacitance: {capacitors!r}")
    arrays.sort(key=lambda array: array.units)
    feedback = units[preamp.FEEDBACK]

    vdd = sizing["limits"]["vdd"]
    common = f"{inputs['common_mode']:g} V"
    bias = f"{inputs['bias_current'] * 1e9:g} nA"
    gains = _either([f"{20 * math.log10(array.units / feedback):.2f}" for array in arrays])
    selects = [f"`{array.pin}`" for array in arrays]
    opamp_cell = sizing["opamp"]["cell"]
    about = (f"A capacitive-feedback microphone preamplifier for SKY130 at {vdd:g} V, built around its own "
             f"two-stage op-amp (`{opamp_cell}`). The input array selected by {_either(selects)} couples `in` to "
             "the op-amp's inverting input, and the gain is the ratio of its units to the "
             f"{feedback} unit{'s' * (feedback > 1)} of the feedback array {preamp.FEEDBACK} ({gains} dB). "
             "The DC path from the summing node to `out` is an NMOS pseudo-resistor of two devices in series "
             "(MP1 and MP2). Each of their gates sits on a replica diode of its own, MR with "
             "its sources at `vcm` and MR2 with its sources at `out`, and each replica is fed from the op-amp's "
             "reference by a series chain of reference fingers (MF and MF2). The element therefore saturates "
             f"alike in both directions and, with the feedback unit, sets the lower cut-off. A {bias} bias "
             "current is taken from the `ibias` pin.")
    pins = ["| pin | direction | function |", "|---|---|---|",
            f"| `in` | input | microphone signal, DC level {common} |",
            f"| `vcm` | input | {common} reference of the op-amp and the replica MR, from at most "
            f"{inputs['vcm_resistance'] / 1e3:g} kOhm |",
            f"| `vpark` | input | {common} that holds the plates of unselected arrays, from at most "
            f"{inputs['vpark_resistance'] / 1e3:g} kOhm |",
            f"| {', '.join(selects)} | input | gain select at CMOS levels, one high, for "
            f"{_either([str(array.units) for array in arrays])} units of input |",
            f"| `out` | output | amplified signal around {common}, for loads up to {inputs['load'] * 1e12:g} pF |",
            f"| `ibias` | input | bias input, with {bias} sunk from it |",
            f"| `vdd`, `vss` | supply | {vdd:g} V supply and ground |"]

    # list the arrays, feedback first
    nominal, low, high = (unit[key] * 1e12 for key in ("nom", "low", "high"))
    devices = [f"Every array is made of square MIM units of {side:g} x {side:g} um, {nominal:.3f} pF nominal and "
               f"{low:.3f} to {high:.3f} pF over the corners.", "",
               "| array | role | units | nominal (pF) |", "|---|---|---|---|",
               f"| {preamp.FEEDBACK} | feedback, `sum` to `out` | {feedback} | {feedback * nominal:.3f} |"]
    devices += [f"| {array.name} | input, `in` to `sum` when `{array.pin}` is high | {array.units} | "
                f"{array.units * nominal:.3f} |" for array in arrays]

    # check the sizing against the preamplifier's device list
    roles = {name: "pseudo-resistor" for name in preamp.ELEMENT}
    roles |= {replica: "replica diode" for replica in preamp.REPLICAS}
    roles |= {feed: "feed" for feed in preamp.REPLICAS.values()}
    for array in arrays:
        roles |= {array.select: "select switch", array.park: "park switch"}
        roles |= {inverter: f"inverter of `{array.pin}`" for inverter in array.inverter}
    _check_devices(sizing, roles, "preamplifier")

    # list the devices with the nets they join
    devices += ["", "| device | role | fingers | W/L per finger (um) |", "|---|---|---|---|"]
    for name, role in roles.items():
        device = sizing["devices"][name]
        fingers, series, w, l = _size(name, device)
        ends = (device["source"], device["drain"]) if role == "feed" else (device["drain"], device["source"])
        nets = " to ".join(f"`{net}`" for net in ends)
        count = f"{series} in series" if series > 1 else str(fingers)
        devices.append(f"| {name} | {role}, {nets} | {count} | {w:g}/{l:g} |")
    devices += ["", f"The op-amp is the cell `{opamp_cell}`, sized by the op-amp sizer from "
                f"`{sizing['opamp']['design']}`, with its sizes in `build/{opamp_cell}/sizing.json`."]
    return "Capacitive-feedback preamplifier", about, pins, devices


PREAMP_SELECTS = tuple(port for port in preamp.PORTS if port.startswith("s"))
BLOCKS = {"opamp": _opamp, "comparator": _comparator, "preamp": _preamp}


def write(values_path, limits_path, sizing_path, out, root=".", date=None, commit=None, block="opamp", ranges=None,
          project=None):
    """Write a block's sheet.

    ranges is the values.csv of make ranges, by default RANGES[block], and
    project the sign-off configuration whose own rows the sheet adds.
    """
    if block not in BLOCKS:
        raise DatasheetError(f"no datasheet for block {block!r}; there are {', '.join(BLOCKS)}")
    if ranges is not None and block not in RANGES:
        raise DatasheetError(f"the {block} sheet has no ranges table")
    values = read_values(values_path)
    table = spec_rows(limits_path, values)
    if project is not None:
        if not Path(project).is_file():
            raise DatasheetError(f"{project} not found")
        table += [row | {"own": True} for row in spec_rows(project, values)]

    # refuse figures off the extracted netlist, which the sheet names
    unextracted = sorted({name for name, items in values.items() for item in items if item[3] != "layout"})
    if unextracted:
        raise DatasheetError(f"{values_path}: rows {unextracted} were not measured on the netlist extracted "
                             "from the layout")
    sizing_path = Path(sizing_path)
    if not sizing_path.is_file():
        raise DatasheetError(f"{sizing_path} not found; run make {block} first")
    sizing = json.loads(sizing_path.read_text())
    if sizing.get("generator") != f"kimta.{block}":
        raise DatasheetError(f"{sizing_path} was written by {sizing.get('generator')!r}, not kimta.{block}")
    title, about, pins, devices = BLOCKS[block](sizing)
    date = date or datetime.date.today().isoformat()
    commit = commit or commit_of(root)

    source = (f"Figures come from `signoff run signoff/{block}.toml` at commit {commit} on {date}, on the netlist "
              "extracted from the layout, as the worst value over the specification's corners.")
    if any(row["bound"] == "range" for row in table):
        source += (" A row with both a lower and an upper limit gives its least and greatest value instead, with "
                   "their corners in the same order.")
    if all(row["stretch"] for row in table):
        source += " Every row is a stretch row, which signoff prints and does not gate on."

    # take the pin header from a block that brings its own
    header = [] if pins[0].startswith("| pin |") else ["| pin | function |", "|---|---|"]
    lines = [f"# {title}", "", "<!-- Generated by kimta.views.datasheet (make datasheet); do not edit -->", "",
             about, "", source, "", "## Pins", "", *header, *pins, "",
             "## Performance", "", "| figure | limit | value | corner | |", "|---|---|---|---|---|"]
    for row in table:
        state = "met" if row["met"] else "missed"
        if row["stretch"]:
            state += ", stretch row"
        if row.get("own"):
            state += ", the project's own row"
        if row["bound"] == "range":
            # Give the values a fifth digit, because a gain row's spread is far
            # smaller than its level
            least, greatest = (_number(value, 5) for value in row["value"])
            limit = f"{_number(row['limit'][0])} to {_number(row['limit'][1])} {row['unit']}"
            value = f"{least} to {greatest} {row['unit']}"
            where = " to ".join(dict.fromkeys(row["where"]))
            if least == greatest:
                value, where = f"{least} {row['unit']}", row["where"][0]
        else:
            sign = "at least" if row["bound"] == "min" else "at most"
            limit = f"{sign} {_number(row['limit'])} {row['unit']}"
            value, where = f"{_number(row['value'])} {row['unit']}", row["where"]
        lines.append(f"| {row['about'] or row['name']} | {limit} | {value} | {where} | {state} |")

    # list figures that have no row
    named = {row["name"] for row in table}
    extra = [name for name in values if name not in named]
    if extra:
        lines += ["", "## Figures without a row", "", "These figures have no row in the specification, so no limit "
                  "applies to them.", "", "| figure | value | corner |", "|---|---|---|"]
        lines += [f"| {name} | {_number(value)} {unit} | {where} |" for name in extra
                  for where, value, unit, _ in values[name]]

    if block in RANGES:
        lines += _ranges(ranges or RANGES[block], table)

    lines += ["", "## Devices", "", *devices]
    out = Path(out)
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text("\n".join(lines) + "\n")
    return out
