# Design files

import tomllib
from dataclasses import dataclass, field
from pathlib import Path

from kimta import pdk
from kimta.layout import tech


class DesignError(ValueError):
    pass


@dataclass
class Mos:
    name: str
    model: str
    w: float
    l: float
    fingers: int | None
    drain: str = ""
    gate: str = ""
    source: str = ""
    bulk: str = ""
    series: int = 1

    @property
    def polarity(self):
        return pdk.MOS_POLARITY[self.model]


@dataclass
class Capacitor:
    name: str
    model: str
    w: float | None
    l: float | None
    top: str = ""
    bottom: str = ""


@dataclass
class Cell:
    name: str
    ports: list
    devices: list = field(default_factory=list)
    pattern: str = ""
    dummy_gate: str = ""
    dummy_diffusion: list = field(default_factory=list)
    capacitor: str = ""
    instances: int = 1
    members: list = field(default_factory=list)
    pairs: list = field(default_factory=list)     # differential nets, first of each pair one half
    trunks: list = field(default_factory=list)    # trunk order of a block, left to right
    buses: dict = field(default_factory=dict)     # bus order of a row's sides, outward from the row
    shielded: list = field(default_factory=list)  # nets kept behind a supply trunk from every pair
    balance: dict = field(default_factory=dict)   # extra dummy wire of a block's net, um
    islands: bool = False                         # every finger of the row an island of its own
    heads: bool = False                           # every gate contacted above the row, every strip below
    floorplan: str = ""                           # "mirror": two halves about a vertical axis; "preamp"
    quad: list = field(default_factory=list)      # the two devices of the cross-quad on the axis
    quad_rows: list = field(default_factory=list) # finger order of the quad's two rows, A and B
    rows: list = field(default_factory=list)      # rows below the quad, each the left half from the axis out
    centre: list = field(default_factory=list)    # devices drawn once, on the axis
    twins: dict = field(default_factory=dict)     # each left-half device and its mirror image
    lead: list = field(default_factory=list)      # nets that take the first track of every channel they can

    def row_pattern(self, devices):
        """The finger order of one instance, generated where the design says auto."""
        if self.pattern == "each":
            raise DesignError(f"cell {self.name}: a row of separate devices has no finger pattern")
        if self.pattern != "auto":
            return self.pattern
        counts = []
        for name in self.devices:
            mos = devices[name]
            total = mos.series if mos.series > 1 else mos.fingers
            if total % self.instances:
                raise DesignError(f"cell {self.name}: {total} fingers of {name} do not split into "
                                  f"{self.instances} instances")
            counts.append(total // self.instances)
        if any(devices[name].series > 1 for name in self.devices):
            return "ABCDEFGH"[:counts[0]]
        return common_centroid(counts)


@dataclass
class Design:
    path: Path
    kit: str
    devices: dict
    capacitors: dict
    cells: dict


def _number(table, key, where):
    if key not in table:
        raise DesignError(f"{where}: '{key}' is missing")
    value = table[key]
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise DesignError(f"{where}: '{key}' must be a number, not {value!r}")
    return float(value)


def _whole(table, key, where, default=None):
    value = table.get(key, default)
    if isinstance(value, bool) or not isinstance(value, int) or value < 1:
        raise DesignError(f"{where}: '{key}' must be a whole number of at least 1, not {value!r}")
    return value


def check_mos_size(where, w, l):
    if l <= 0:
        raise DesignError(f"{where}: length {l} um must be positive")
    if w < tech.MIN_WIDTH:
        raise DesignError(f"{where}: finger width {w} um is under the kit's minimum of {tech.MIN_WIDTH} um")
    if l > tech.MAX_LENGTH:
        raise DesignError(f"{where}: length {l} um is over the kit's longest bin, which ends at {tech.MAX_LENGTH} um")
    if l < tech.MIN_LENGTH:
        raise DesignError(f"{where}: length {l} um is under the kit's minimum of {tech.MIN_LENGTH} um")


def _mos(name, table, require_sizes):
    where = f"device {name}"
    model = table.get("model", "")
    if model not in pdk.MOS_POLARITY:
        raise DesignError(f"{where}: model '{model}' is not a MOS device that kimta draws")
    w = _number(table, "w", where)
    l = _number(table, "l", where)
    check_mos_size(where, w, l)
    fingers = None
    if require_sizes or "fingers" in table:
        fingers = _whole(table, "fingers", where)
    return Mos(name, model, w, l, fingers,
               table.get("drain", ""), table.get("gate", ""), table.get("source", ""),
               table.get("bulk", ""), _whole(table, "series", where, 1))


def _capacitor(name, table, require_sizes):
    where = f"capacitor {name}"
    if table.get("model") != "cap_mim_m3_1":
        raise DesignError(f"{where}: model must be cap_mim_m3_1")
    if not require_sizes and "w" not in table:
        return Capacitor(name, "cap_mim_m3_1", None, None, table.get("top", ""), table.get("bottom", ""))
    w = _number(table, "w", where)
    l = _number(table, "l", where)
    check_mim_size(where, w, l)
    return Capacitor(name, "cap_mim_m3_1", w, l, table.get("top", ""), table.get("bottom", ""))


def check_mim_size(where, w, l):
    low = tech.rule("capm.1")
    for side in (w, l):
        if not low <= side <= tech.MIM_MAX_SIDE:
            raise DesignError(f"{where}: side {side} um is outside {low} to {tech.MIM_MAX_SIDE} um")


LETTERS = "ABCDEFGH"


def _spread(counts):
    """Letters in proportion to counts, each placed where it lags its share the most."""
    total = sum(counts)
    placed = [0] * len(counts)
    order = []
    for index in range(total):
        lag = [(index + 1) * count / total - done for count, done in zip(counts, placed)]
        letter = max(range(len(counts)), key=lambda item: (lag[item], -item))
        placed[letter] += 1
        order.append(LETTERS[letter])
    return order


def common_centroid(counts):
    """A palindromic finger order of one or more devices.

    Fingers go in pairs that share a drain when every count is a multiple of
    four, and singly otherwise, so the order mirrors about its middle.
    """
    if len(counts) == 1:
        return "A" * counts[0]
    if not 2 <= len(counts) <= len(LETTERS):
        raise DesignError(f"no common-centroid order for {len(counts)} devices")
    unit = 2 if all(count % 4 == 0 for count in counts) else 1
    units = [count // unit for count in counts]
    halves = [value // 2 for value in units]
    middle = "".join(letter for letter, value in zip(LETTERS, units) if value % 2)
    if len(middle) > 1:
        raise DesignError(f"finger counts {counts} have no common-centroid order")
    if len(counts) > 2:
        half = _spread(halves)
        sequence = half + list(middle) + half[::-1]
        return "".join(letter * unit for letter in sequence)

    # spread the second device evenly through the first half
    half = []
    total = halves[0] + halves[1]
    placed = 0
    for index in range(total):
        if placed < halves[1] and (index + 1) * halves[1] >= (placed + 0.5) * total + 1e-9:
            half.append("B")
            placed += 1
        else:
            half.append("A")
    if half.count("A") != halves[0]:
        half = ["A"] * halves[0] + ["B"] * halves[1]
    sequence = half + list(middle) + half[::-1]
    return "".join(letter * unit for letter in sequence)


def check_cell(cell, devices):
    if cell.pattern == "each":
        if cell.instances != 1:
            raise DesignError(f"cell {cell.name}: a row of separate devices is placed once")
        return
    if cell.pattern == "auto" and any(devices[name].fingers is None for name in cell.devices):
        return
    pattern = cell.row_pattern(devices)
    letters = "ABCDEFGH"[:len(cell.devices)]
    if any(devices[name].series > 1 for name in cell.devices):
        mos = devices[cell.devices[0]]
        if len(cell.devices) != 1 or len(pattern) != mos.series:
            raise DesignError(f"cell {cell.name}: a series device takes one letter per device in series")
        return
    if not pattern or set(pattern) - set(letters):
        raise DesignError(f"cell {cell.name}: pattern '{pattern}' must use only {letters}")
    for letter, device in zip(letters, cell.devices):
        fingers = devices[device].fingers
        if fingers is not None and pattern.count(letter) * cell.instances != fingers:
            raise DesignError(f"cell {cell.name}: pattern places {pattern.count(letter) * cell.instances} fingers "
                              f"of {device}, which has {fingers}")


def _pairs(value, where):
    if not isinstance(value, list) or any(not isinstance(pair, list) or len(pair) != 2 or pair[0] == pair[1]
                                          or not all(isinstance(net, str) and net for net in pair) for pair in value):
        raise DesignError(f"{where}: 'pairs' must list pairs of two different net names")
    return [tuple(pair) for pair in value]


def _buses(value, where):
    if not isinstance(value, dict) or set(value) - {"top", "bottom"} or not all(
            isinstance(names, list) and all(isinstance(net, str) and net for net in names) for names in value.values()):
        raise DesignError(f"{where}: 'buses' may hold only lists of nets named top and bottom")
    return {side: list(names) for side, names in value.items()}


def _flag(table, key, where):
    value = table.get(key, False)
    if not isinstance(value, bool):
        raise DesignError(f"{where}: '{key}' must be true or false, not {value!r}")
    return value


def _balance(value, where):
    if not isinstance(value, dict) or not all(
            isinstance(length, (int, float)) and not isinstance(length, bool) and length >= 0 for length in value.values()):
        raise DesignError(f"{where}: 'balance' must map nets to lengths in um of at least 0")
    return {net: float(length) for net, length in value.items()}


def _names(value, where, key):
    if not isinstance(value, list) or not all(isinstance(name, str) and name for name in value):
        raise DesignError(f"{where}: '{key}' must list device names")
    return list(value)


def _mirror(cell, table, devices, where):
    """Read and check the floorplan of two mirrored halves."""
    if cell.floorplan != "mirror":
        raise DesignError(f"{where}: floorplan '{cell.floorplan}' is not one that kimta draws (mirror, preamp)")
    if cell.members or cell.devices:
        raise DesignError(f"{where}: a mirror floorplan names its devices in quad, rows and centre, not members")
    cell.quad = _names(table.get("quad", []), where, "quad")
    if len(cell.quad) != 2:
        raise DesignError(f"{where}: 'quad' must name the two devices of the input pair")
    rows = table.get("quad_rows", ["ABBA", "BAAB"])
    if not isinstance(rows, list) or len(rows) != 2 or not all(
            isinstance(row, str) and row and set(row) <= {"A", "B"} for row in rows):
        raise DesignError(f"{where}: 'quad_rows' must be two finger orders of A and B")
    cell.quad_rows = list(rows)
    value = table.get("rows", [])
    if not isinstance(value, list) or not value:
        raise DesignError(f"{where}: 'rows' must list the rows below the quad")
    if not all(isinstance(row, list) and all(isinstance(name, str) for name in row) for row in value):
        raise DesignError(f"{where}: 'rows' must list device names, with an empty name for an empty place")
    cell.rows = [list(row) for row in value]
    cell.centre = _names(table.get("centre", []), where, "centre")
    twins = table.get("twins", {})
    if not isinstance(twins, dict) or not all(isinstance(name, str) and name for name in twins.values()):
        raise DesignError(f"{where}: 'twins' must map each left-half device to its mirror image")
    cell.twins = dict(twins)
    cell.lead = table.get("lead", [])
    if not isinstance(cell.lead, list) or not all(isinstance(net, str) and net for net in cell.lead):
        raise DesignError(f"{where}: 'lead' must list net names")
    listed = cell.quad + [name for row in cell.rows for name in row if name]
    for name in listed + list(cell.twins.values()):
        if name not in devices:
            raise DesignError(f"{where}: device {name} is not defined")
    for row in cell.rows:
        for name in row:
            if name and name not in cell.centre and name not in cell.twins:
                raise DesignError(f"{where}: device {name} is neither on the axis (centre) nor has a twin")
    drawn = listed + list(cell.twins.values())
    doubled = sorted({name for name in drawn if drawn.count(name) > 1})
    if doubled:
        raise DesignError(f"{where}: devices {doubled} are placed more than once")
    for left, right in cell.twins.items():
        if left not in listed:
            raise DesignError(f"{where}: twin {left} sits in no row")
        one, other = devices[left], devices[right]
        if (one.model, one.w, one.l, one.bulk) != (other.model, other.w, other.l, other.bulk):
            raise DesignError(f"{where}: twins {left} and {right} differ in model, size or bulk")
    missing = sorted(set(devices) - set(drawn))
    if missing:
        raise DesignError(f"{where}: devices {missing} are placed nowhere")


def _cell(name, table, devices, capacitors):
    where = f"cell {name}"
    ports = table.get("ports")
    if not isinstance(ports, list) or not ports:
        raise DesignError(f"{where}: 'ports' must list the cell's ports")
    cell = Cell(name, list(ports), list(table.get("devices", [])), table.get("pattern", ""),
                table.get("dummy_gate", ""), list(table.get("dummy_diffusion", [])),
                table.get("capacitor", ""), _whole(table, "instances", where, 1), list(table.get("members", [])),
                _pairs(table.get("pairs", []), where), list(table.get("trunks", [])),
                _buses(table.get("buses", {}), where), list(table.get("shielded", [])),
                _balance(table.get("balance", {}), where), _flag(table, "islands", where),
                _flag(table, "heads", where), str(table.get("floorplan", "")))
    if cell.floorplan and cell.floorplan != "preamp":
        _mirror(cell, table, devices, where)
    for device in cell.devices:
        if device not in devices:
            raise DesignError(f"{where}: device {device} is not defined")
    if cell.devices:
        check_cell(cell, devices)
    if cell.capacitor and cell.capacitor not in capacitors:
        raise DesignError(f"{where}: capacitor {cell.capacitor} is not defined")
    return cell


def load(path, require_sizes=True):
    """Read a design file; sizes that the sizer sets may be left out when require_sizes is False."""
    path = Path(path)
    if not path.is_file():
        raise DesignError(f"design file not found: {path}")
    try:
        data = tomllib.loads(path.read_text())
    except tomllib.TOMLDecodeError as error:
        raise DesignError(f"{path}: not valid TOML ({error})") from None
    kit = data.get("kit", "")
    try:
        pdk.kit_root(kit)
    except pdk.KitError as error:
        raise DesignError(f"{path}: {error}") from None
    devices = {name: _mos(name, table, require_sizes) for name, table in data.get("device", {}).items()}
    capacitors = {name: _capacitor(name, table, require_sizes) for name, table in data.get("capacitor", {}).items()}
    try:
        cells = {name: _cell(name, table, devices, capacitors) for name, table in data.get("cell", {}).items()}
    except DesignError as error:
        raise DesignError(f"{path}: {error}") from None
    for cell in cells.values():
        for member in cell.members:
            if member not in cells or cells[member].members or cells[member].floorplan:
                raise DesignError(f"{path}: cell {cell.name} names member {member}, which is not a drawn cell")
    if not cells:
        raise DesignError(f"{path}: no [cell] tables")
    return Design(path, kit, devices, capacitors, cells)
