# gm/ID tables and lookups

import lzma
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from kimta import characterise, pdk

DATA = Path(__file__).resolve().parent.parent / "data" / "gmid"
QUANTITIES = [column for _, column, _ in characterise.QUANTITIES]
AXIS_NAMES = [name for name, _ in characterise.AXES]
TOLERANCE = 1e-9


class TableError(ValueError):
    pass


def _values(text, path):
    """Parse the rows of a table, naming the line of the first bad one."""
    lines = text.splitlines()
    rows = []
    columns = None
    for number, line in enumerate(lines, start=1):
        if not line or line.startswith("#"):
            continue
        words = line.split(",")
        if columns is None:
            if words != characterise.COLUMNS:
                raise TableError(f"{path}:{number}: columns {words} are not {characterise.COLUMNS}")
            columns = words
            continue
        if len(words) != len(columns):
            raise TableError(f"{path}:{number}: {len(words)} fields, expected {len(columns)}")
        try:
            row = [float(word) for word in words]
        except ValueError:
            raise TableError(f"{path}:{number}: unreadable number in '{line[:60]}'") from None
        if not all(np.isfinite(row)):
            raise TableError(f"{path}:{number}: value is not finite")
        rows.append(row)
    if columns is None:
        raise TableError(f"{path}: no column line")
    if not rows:
        raise TableError(f"{path}: no rows")
    return np.array(rows)


@dataclass
class Curve:
    """Every quantity against vgs at one width, length, vds and vsb."""
    w: float
    l: float
    vds: float
    vsb: float
    vgs: np.ndarray
    values: dict

    @property
    def density(self):
        return self.values["id"] / (self.w / self.l)

    @property
    def gmid(self):
        current = self.values["id"]
        with np.errstate(divide="ignore", invalid="ignore"):
            return np.where(current > 0, self.values["gm"] / current, 0.0)


class Table:
    def __init__(self, device, corner, values, path):
        self.device, self.corner, self.path = device, corner, path
        self.axes = {name: np.unique(values[:, index]) for index, name in enumerate(AXIS_NAMES)}
        shape = tuple(len(self.axes[name]) for name in AXIS_NAMES)
        if int(np.prod(shape)) != len(values):
            raise TableError(f"{path}: {len(values)} rows do not fill a grid of {shape}")
        order = np.lexsort(tuple(values[:, index] for index in reversed(range(len(AXIS_NAMES)))))
        self.grid = values[order].reshape(shape + (values.shape[1],))

    def _index(self, axis, value):
        points = self.axes[axis]
        matches = np.nonzero(np.abs(points - value) < TOLERANCE)[0]
        if len(matches) != 1:
            raise TableError(f"{self.device} {self.corner}: {axis} = {value:g} is not on the table "
                             f"({', '.join(f'{point:g}' for point in points)})")
        return int(matches[0])

    def _bracket(self, axis, value):
        points = self.axes[axis]
        if value < points[0] - TOLERANCE or value > points[-1] + TOLERANCE:
            raise TableError(f"{self.device} {self.corner}: {axis} = {value:g} V is outside "
                             f"{points[0]:g} to {points[-1]:g} V; kimta never extrapolates")
        upper = int(np.clip(np.searchsorted(points, value), 1, len(points) - 1))
        lower = upper - 1
        fraction = (value - points[lower]) / (points[upper] - points[lower])
        return lower, upper, float(np.clip(fraction, 0.0, 1.0))

    def curve(self, w, l, vds, vsb):
        wi, li = self._index("w", w), self._index("l", l)
        s0, s1, sf = self._bracket("vsb", vsb)
        d0, d1, df = self._bracket("vds", vds)
        block = self.grid[wi, li]
        surface = ((1 - sf) * ((1 - df) * block[s0, d0] + df * block[s0, d1])
                   + sf * ((1 - df) * block[s1, d0] + df * block[s1, d1]))
        values = {name: surface[:, len(AXIS_NAMES) + index] for index, name in enumerate(QUANTITIES)}
        return Curve(self.axes["w"][wi], self.axes["l"][li], vds, vsb, self.axes["vgs"], values)

    def at(self, w, l, vds, vsb, vgs):
        curve = self.curve(w, l, vds, vsb)
        low, high = curve.vgs[0], curve.vgs[-1]
        if not low - TOLERANCE <= vgs <= high + TOLERANCE:
            raise TableError(f"{self.device} {self.corner}: vgs = {vgs:g} V is outside {low:g} to {high:g} V")
        point = {name: float(np.interp(vgs, curve.vgs, values)) for name, values in curve.values.items()}
        point.update(vgs=vgs, w=curve.w, l=curve.l, vds=vds, vsb=vsb)
        point["gmid"] = point["gm"] / point["id"] if point["id"] > 0 else 0.0
        point["density"] = point["id"] / (curve.w / curve.l)
        return point

    def gmid_peak(self, w, l, vds, vsb):
        """Greatest gm/ID of a curve and the vgs where it sits."""
        curve = self.curve(w, l, vds, vsb)
        index = int(np.argmax(curve.gmid))
        return float(curve.gmid[index]), float(curve.vgs[index])

    def by_gmid(self, gmid, w, l, vds, vsb, density=None):
        """The point where gm/ID equals gmid, on the branch whose ID/(W/L) lies in density.

        density is (low, high) in A per square. Without it the answer must be
        unique, which the pfet hump often prevents.
        """
        curve = self.curve(w, l, vds, vsb)
        ratio = curve.gmid
        crossings = []
        for index in range(len(ratio) - 1):
            first, second = ratio[index] - gmid, ratio[index + 1] - gmid
            if curve.values["id"][index] <= 0 or curve.values["id"][index + 1] <= 0:
                continue
            if first == 0 or first * second < 0:
                fraction = 0.0 if first == 0 else first / (first - second)
                crossings.append(float(curve.vgs[index] + fraction * (curve.vgs[index + 1] - curve.vgs[index])))
        if not crossings:
            peak, at = self.gmid_peak(w, l, vds, vsb)
            raise TableError(f"{self.device} {self.corner}: gm/ID = {gmid:g} /V is off the table for "
                             f"w = {w:g}, l = {l:g} um (greatest {peak:.2f} /V at vgs = {at:.3f} V)")
        points = [self.at(w, l, vds, vsb, vgs) for vgs in crossings]
        if density is not None:
            low, high = density
            points = [point for point in points if low <= point["density"] <= high]
        if len(points) != 1:
            found = ", ".join(f"{point['density']:.3g} A at vgs {point['vgs']:.3f} V"
                              for point in [self.at(w, l, vds, vsb, vgs) for vgs in crossings])
            what = "no branch" if not points else f"{len(points)} branches"
            raise TableError(f"{self.device} {self.corner}: gm/ID = {gmid:g} /V has {what} in the density range "
                             f"{density if density is not None else 'not given'}; ID/(W/L) per branch: {found}")
        return points[0]


_cache = {}


def table_path(device, corner, folder=None):
    return Path(folder or DATA) / characterise.table_name(device, corner)


def load(device, corner, folder=None, kit="sky130"):
    pdk.kit_root(kit)
    if device not in characterise.DEVICES:
        raise TableError(f"no table for device '{device}'")
    path = table_path(device, corner, folder)
    key = str(path)
    if key in _cache:
        return _cache[key]
    if not path.is_file():
        raise TableError(f"table missing: {path}; run make tables")
    try:
        text = lzma.decompress(path.read_bytes()).decode()
    except (lzma.LZMAError, UnicodeDecodeError) as error:
        raise TableError(f"{path}: not an xz-compressed text table ({error})") from None
    table = Table(device, corner, _values(text, path), path)
    _cache[key] = table
    return table
