# Row placement

from dataclasses import dataclass


class PlaceError(ValueError):
    pass


@dataclass
class Finger:
    device: str          # device name, or "" for a dummy
    gate: str
    left: str            # net of the diffusion on the left
    right: str           # net of the diffusion on the right
    w: float = 0.0       # finger size, 0 for the row's own
    l: float = 0.0

    @property
    def dummy(self):
        return not self.device


@dataclass
class Row:
    fingers: list        # left to right, dummies included
    breaks: list         # finger indices after which the diffusion is broken

    def strips(self):
        """Diffusion nets of each island, left to right."""
        islands, current = [], [self.fingers[0].left]
        for index, finger in enumerate(self.fingers):
            current.append(finger.right)
            if index in self.breaks:
                islands.append(current)
                current = [self.fingers[index + 1].left]
        islands.append(current)
        return islands


def _orientations(terminals):
    drain, source = terminals
    return [(source, drain), (drain, source)] if drain != source else [(source, drain)]


def plan_row(pattern, devices, dummy_gate="", source_nets=()):
    """Orient each finger so that neighbours share diffusion wherever they can.

    pattern holds one letter per finger; devices maps a letter to
    (name, drain, gate, source). Each break in the diffusion costs more than any
    outer strip that is not on a source net, so dummies land on the source
    wherever the pattern allows it.
    """
    if not pattern:
        raise PlaceError("empty pattern")
    for letter in pattern:
        if letter not in devices:
            raise PlaceError(f"pattern letter {letter} names no device")
    sources = set(source_nets) or {devices[letter][3] for letter in pattern}

    # shortest path over finger orientations
    options = [_orientations((devices[letter][1], devices[letter][3])) for letter in pattern]
    cost = [[0 if first[0] in sources else 1 for first in options[0]]]
    back = [[None] * len(options[0])]
    for index in range(1, len(pattern)):
        row_cost, row_back = [], []
        for left, _ in options[index]:
            best = None
            for previous, (_, prev_right) in enumerate(options[index - 1]):
                step = cost[-1][previous] + (0 if prev_right == left else 100)
                if best is None or step < best[0]:
                    best = (step, previous)
            row_cost.append(best[0])
            row_back.append(best[1])
        cost.append(row_cost)
        back.append(row_back)
    final = [value + (0 if option[1] in sources else 1) for value, option in zip(cost[-1], options[-1])]
    choice = final.index(min(final))

    # walk back to the chosen orientations
    chosen = [0] * len(pattern)
    for index in range(len(pattern) - 1, -1, -1):
        chosen[index] = choice
        choice = back[index][choice]

    fingers = []
    for letter, option_set, pick in zip(pattern, options, chosen):
        name, _, gate, _ = devices[letter]
        left, right = option_set[pick]
        fingers.append(Finger(name, gate, left, right))
    breaks = [index for index in range(len(fingers) - 1) if fingers[index].right != fingers[index + 1].left]

    # dummies share the outer strips
    if dummy_gate:
        fingers.insert(0, Finger("", dummy_gate, fingers[0].left, fingers[0].left))
        fingers.append(Finger("", dummy_gate, fingers[-1].right, fingers[-1].right))
        breaks = [index + 1 for index in breaks]
    return Row(fingers, breaks)


def _islands(items):
    """Every finger an island of its own, the second half mirrored.

    items lists (name, drain, gate, source, w, l) per finger, in order.
    """
    if not items:
        raise PlaceError("a row of no fingers")
    fingers = []
    for index, (name, drain, gate, source, w, l) in enumerate(items):
        left, right = (drain, source) if index >= len(items) / 2 else (source, drain)
        fingers.append(Finger(name, gate, left, right, w, l))
    return Row(fingers, list(range(len(fingers) - 1)))


def each_row(devices):
    """Separate devices in the order given, so that a row that lists one half
    of a circuit and then the other is symmetric.

    devices lists (name, drain, gate, source, w, l, fingers).
    """
    return _islands([(name, drain, gate, source, w, l)
                     for name, drain, gate, source, w, l, count in devices for _ in range(count)])


def separate(pattern, devices):
    """The pattern's fingers, each an island of its own.

    Each finger then owns both its strips, so matched devices carry equal
    junctions whatever the order.
    """
    for letter in pattern:
        if letter not in devices:
            raise PlaceError(f"pattern letter {letter} names no device")
    return _islands([devices[letter] + (0.0, 0.0) for letter in pattern])
