# Wire capacitance of differential pairs

import math
import re
from pathlib import Path

SCALE = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12,
         "f": 1e-15, "a": 1e-18}
NUMBER = re.compile(r"([+-]?(?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?)(meg|[tgkmunpfa])?(f)?")

# Largest difference of a pair's wire capacitances, over the smaller
TOLERANCE = 0.10

# A relative margin on the limit, so that a pair exactly at the tolerance is not failed by rounding
ROUNDING = 1e-9


class WireCapError(ValueError):
    pass


class PairError(WireCapError):
    """Raised when a pair is out of tolerance; rows holds every pair, passing or not."""

    def __init__(self, message, rows):
        super().__init__(message)
        self.rows = rows


class WireCaps(dict):
    """Wire capacitance in fF of every net of one extracted netlist, zero for a net with no capacitor."""

    def __init__(self, path, cell, values):
        super().__init__(values)
        self.path = path
        self.cell = cell
        self.capacitors = []      # (node, node, farads) as read


def value(text):
    """A SPICE number such as 1.2f, 3e-16 or 0.5pF; None when the text is not one."""
    match = NUMBER.fullmatch(text.lower())
    if not match:
        return None
    number, scale, _ = match.groups()
    result = float(number) * SCALE.get(scale, 1.0)
    return result if math.isfinite(result) else None


def net_of(node):
    return node.split("__", 1)[0]


def statements(path):
    """(line number, tokens) of every statement, with continuation lines joined and comments left out."""
    try:
        content = path.read_text()
    except UnicodeDecodeError as error:
        raise WireCapError(f"{path}: not a text netlist ({error})") from None
    result = []
    for number, line in enumerate(content.splitlines(), 1):
        text = line.strip()
        if not text or text.startswith("*"):
            continue
        if text.startswith("+"):
            if not result:
                raise WireCapError(f"{path}:{number}: continuation line with nothing to continue: {text}")
            result[-1][1].extend(text[1:].split())
            continue
        result.append((number, text.split()))
    return result


def nodes_of(tokens):
    """Terminals of one element line, whose first token names the element."""
    kind = tokens[0][0].lower()
    if kind in "crldvi":
        return tokens[1:3]
    if kind == "m":
        return tokens[1:5]
    # A subcircuit call lists its nodes, then the model name, then only parameters
    positional = [token for token in tokens[1:] if "=" not in token]
    return positional[:-1]


def read(path):
    """Sum the wire capacitance of every net of a flat extracted netlist."""
    path = Path(path)
    if not path.is_file():
        raise WireCapError(f"extracted netlist not found: {path}")

    lines = statements(path)
    if not any(tokens[0].lower() == ".subckt" for _, tokens in lines):
        raise WireCapError(f"{path}: no .subckt; not an extracted cell netlist")

    # collect nodes and capacitors of the one subcircuit
    cell = None
    ended = False
    nodes = set()
    capacitors = []
    for number, tokens in lines:
        keyword = tokens[0].lower()
        if keyword == ".subckt":
            if len(tokens) < 2:
                raise WireCapError(f"{path}:{number}: .subckt without a name")
            if cell is not None:
                raise WireCapError(f"{path}:{number}: second .subckt {tokens[1]}; the netlist is not flat")
            cell = tokens[1]
            nodes.update(token for token in tokens[2:] if "=" not in token)
            continue
        if keyword == ".ends":
            ended = True
            continue
        if keyword.startswith("."):
            continue
        if cell is None or ended:
            raise WireCapError(f"{path}:{number}: element outside the .subckt: {' '.join(tokens)}")
        if len(tokens) < 3:
            raise WireCapError(f"{path}:{number}: element with fewer than two nodes: {' '.join(tokens)}")
        nodes.update(nodes_of(tokens))

        # read capacitor values
        if keyword.startswith("c"):
            farads = value(tokens[3]) if len(tokens) == 4 else None
            if farads is None:
                raise WireCapError(f"{path}:{number}: unreadable capacitor: {' '.join(tokens)}")
            if farads < 0:
                raise WireCapError(f"{path}:{number}: negative capacitor: {' '.join(tokens)}")
            capacitors.append((tokens[1], tokens[2], farads))
    if not ended:
        raise WireCapError(f"{path}: .subckt {cell} has no .ends; the netlist is cut short")

    # sum per net, once for a capacitor inside one net
    return _totals(path, cell, nodes, capacitors)


def _totals(path, cell, nodes, capacitors):
    totals = {net_of(node): 0.0 for node in nodes}
    for first, second, farads in capacitors:
        totals[net_of(first)] += farads * 1e15
        if net_of(second) != net_of(first):
            totals[net_of(second)] += farads * 1e15
    caps = WireCaps(path, cell, totals)
    caps.capacitors = capacitors
    return caps


def between(caps, first, second):
    """Wire capacitance in fF between two nets of a read netlist."""
    for net in (first, second):
        if net not in caps:
            raise WireCapError(f"{caps.path}: no net {net}")
    return sum(farads * 1e15 for one, two, farads in caps.capacitors
               if {net_of(one), net_of(two)} == {first, second})


def couplings(caps, net):
    """Capacitance in fF from net to every other net of a read netlist, largest first."""
    if net not in caps:
        raise WireCapError(f"{caps.path}: no net {net}")
    found = {}
    for one, two, farads in caps.capacitors:
        first, second = net_of(one), net_of(two)
        if net not in (first, second) or first == second:
            continue
        other = second if first == net else first
        found[other] = found.get(other, 0.0) + farads * 1e15
    if not found:
        raise WireCapError(f"{caps.path}: net {net} has no capacitance to any other net; nothing was extracted")
    return dict(sorted(found.items(), key=lambda item: (-item[1], item[0])))


def unit_terms(caps, arrays):
    """Capacitance in fF between the plates of each unit array, in all and a unit.

    arrays maps a name to (top net, bottom net, units). Magic adds the met4 over met3 under
    each unit's capm in parallel with the unit, so this term is alike in every unit.
    """
    terms = {}
    for name, (top, bottom, units) in arrays.items():
        if not isinstance(units, int) or units < 1:
            raise WireCapError(f"array {name} has {units!r} units")
        total = between(caps, top, bottom)
        if total <= 0:
            raise WireCapError(f"{caps.path}: no capacitance between {top} and {bottom} of array {name}")
        terms[name] = (total, total / units)
    return terms


def wiring_terms(caps, nodes, inputs, drains):
    """The comparator's stored wiring: each node's wire capacitance less its share
    to the inputs, and each input's capacitance to each drain, in fF."""
    terms = {}
    for node in nodes:
        if node not in caps:
            raise WireCapError(f"{caps.path}: no net {node}")
        terms[node] = caps[node] - sum(between(caps, node, net) for net in inputs if net != node)
    for net in inputs:
        for drain in drains:
            terms[f"{net}_{drain}"] = between(caps, net, drain)
    return terms


def check_pairs(caps, pairs, tolerance=TOLERANCE):
    """Hold the two nets of each pair within tolerance of the smaller one.

    Returns (first, second, C1, C2, relative difference) per pair in fF, and
    raises PairError naming every pair past the tolerance.
    """
    where = getattr(caps, "path", "netlist")
    if not pairs:
        raise WireCapError(f"{where}: no pairs to check")
    if not (isinstance(tolerance, (int, float)) and math.isfinite(tolerance) and tolerance >= 0):
        raise WireCapError(f"tolerance {tolerance!r} is not a fraction of zero or more")

    # look up both nets of every pair
    rows = []
    for first, second in pairs:
        for net in (first, second):
            if net not in caps:
                raise WireCapError(f"{where}: net {net} of pair {first}/{second} has no node in the netlist")
        left, right = caps[first], caps[second]
        if left == 0 and right == 0:
            raise WireCapError(f"{where}: pair {first}/{second} has no wire capacitance on either net; "
                               "nothing was extracted")
        smaller = min(left, right)
        difference = abs(left - right) / smaller if smaller > 0 else math.inf
        rows.append((first, second, left, right, difference))

    # fail on every pair past the tolerance
    failed = [row for row in rows if row[4] > tolerance * (1 + ROUNDING)]
    if failed:
        names = ", ".join(f"{first}/{second} ({left:.2f} fF vs {right:.2f} fF, {difference * 100:.1f} %)"
                          for first, second, left, right, difference in failed)
        raise PairError(f"{where}: wire capacitance differs by more than {tolerance * 100:g} % in {names}", rows)
    return rows
