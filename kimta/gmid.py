# gm/ID tables and lookups

import io
import lzma
from dataclasses import dataclass
from pathlib import Path

import numpy as np
from scipy.interpolate import PchipInterpolator

from kimta import characterise, pdk

DATA = Path(__file__).resolve().parent.parent / "data" / "gmid"
QUANTITIES = [column for _, column, _ in characterise.QUANTITIES]
AXIS_NAMES = [name for name, _ in characterise.AXES]
TOLERANCE = 1e-9


class TableError(ValueError):
    pass


def _values(text, path):
    """Parse the rows of a table, naming the line of the first bad one."""
    lines = text.split("\n")
    start = 0
    while start < len(lines) and (not lines[start] or lines[start].startswith("#")):
        start += 1
    if start == len(lines):
        raise TableError(f"{path}: no column line")
    if lines[start].split(",") != characterise.COLUMNS:
        raise TableError(f"{path}:{start + 1}: columns {lines[start].split(',')} are not {characterise.COLUMNS}")
    body = "\n".join(lines[start + 1:])
    try:
        values = np.loadtxt(io.StringIO(body), delimiter=",", ndmin=2)
    except ValueError:
        values = None
    if values is None or values.shape[1] != len(characterise.COLUMNS) or not np.all(np.isfinite(values)):
        _find_bad_line(lines, start + 1, path)
    if len(values) == 0:
        raise TableError(f"{path}: no rows")
    return values


def _find_bad_line(lines, first, path):
    for number in range(first, len(lines)):
        line = lines[number]
        if not line:
            continue
        words = line.split(",")
        if len(words) != len(characterise.COLUMNS):
            raise TableError(f"{path}:{number + 1}: {len(words)} fields, expected {len(characterise.COLUMNS)}")
        try:
            row = [float(word) for word in words]
        except ValueError:
            raise TableError(f"{path}:{number + 1}: unreadable number in '{line[:60]}'") from None
        if not all(np.isfinite(row)):
            raise TableError(f"{path}:{number + 1}: value is not finite")
    raise TableError(f"{path}: unreadable table")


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


POSITIVE = {"id", "gm", "gds", "gmb", "cgg"}


def blend(low, high, fraction, names):
    """Values a fraction of the way from low to high, quantity by quantity.

    Quantities that stay positive are blended geometrically where both ends
    are positive, because in weak inversion ID, gm and gds change by a factor
    per step of VGS or VSB, and a straight line between grid points reads
    them tens of percent high.
    """
    low, high = np.asarray(low, float), np.asarray(high, float)
    result = (1 - fraction) * low + fraction * high
    for index, name in enumerate(names):
        if name not in POSITIVE:
            continue
        first, second = low[..., index], high[..., index]
        positive = (first > 0) & (second > 0)
        with np.errstate(divide="ignore", invalid="ignore"):
            geometric = np.exp((1 - fraction) * np.log(np.where(positive, first, 1.0))
                               + fraction * np.log(np.where(positive, second, 1.0)))
        result[..., index] = np.where(positive, geometric, result[..., index])
    return result


def between(vgs, grid_vgs, columns, names):
    """Values at vgs from columns on the vgs grid (axis 0)."""
    upper = int(np.clip(np.searchsorted(grid_vgs, vgs), 1, len(grid_vgs) - 1))
    fraction = float(np.clip((vgs - grid_vgs[upper - 1]) / (grid_vgs[upper] - grid_vgs[upper - 1]), 0.0, 1.0))
    return blend(columns[upper - 1], columns[upper], fraction, names)


def gate_capacitance(values):
    """Intrinsic gate capacitance plus both overlaps, as the sizers use it."""
    return values["cgg"] + values["cgso"] + values["cgdo"]


def interpolate_vds(grid_vds, values, vds, names):
    """Values at vds from values on the vds grid (axis 0), quantity by quantity.

    Between 0 and the first positive grid point the interpolation is linear.
    Above it a monotone cubic runs through every positive grid point, on the
    logarithm of the quantities that stay positive, because gds falls by a
    factor of two between 0.3 and 0.6 V and a straight line misses it by 20%.
    """
    grid_vds = np.asarray(grid_vds)
    first = int(np.nonzero(grid_vds > 0)[0][0])
    if vds <= grid_vds[first]:
        fraction = (vds - grid_vds[first - 1]) / (grid_vds[first] - grid_vds[first - 1])
        return (1 - fraction) * values[first - 1] + fraction * values[first]
    upper = values[first:]
    result = np.empty(values.shape[1:])
    for index, name in enumerate(names):
        column = upper[..., index]
        if name in POSITIVE and np.all(column > 0):
            result[..., index] = np.exp(PchipInterpolator(grid_vds[first:], np.log(column), axis=0)(vds))
        else:
            result[..., index] = PchipInterpolator(grid_vds[first:], column, axis=0)(vds)
    return result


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
        self._bracket("vds", vds)
        block = self.grid[wi, li]
        names = AXIS_NAMES + QUANTITIES
        surface = blend(interpolate_vds(self.axes["vds"], block[s0], vds, names),
                        interpolate_vds(self.axes["vds"], block[s1], vds, names), sf, names)
        values = {name: surface[:, len(AXIS_NAMES) + index] for index, name in enumerate(QUANTITIES)}
        values["cgate"] = gate_capacitance(values)
        return Curve(self.axes["w"][wi], self.axes["l"][li], vds, vsb, self.axes["vgs"], values)

    def at(self, w, l, vds, vsb, vgs):
        curve = self.curve(w, l, vds, vsb)
        low, high = curve.vgs[0], curve.vgs[-1]
        if not low - TOLERANCE <= vgs <= high + TOLERANCE:
            raise TableError(f"{self.device} {self.corner}: vgs = {vgs:g} V is outside {low:g} to {high:g} V")
        names = list(curve.values)
        columns = np.stack([curve.values[name] for name in names], axis=1)
        point = dict(zip(names, (float(value) for value in between(vgs, curve.vgs, columns, names))))
        point["cgate"] = gate_capacitance(point)
        point.update(vgs=vgs, w=curve.w, l=curve.l, vds=vds, vsb=vsb)
        point["gmid"] = point["gm"] / point["id"] if point["id"] > 0 else 0.0
        point["density"] = point["id"] / (curve.w / curve.l)
        return point

    def by_density(self, density, w, l, vds, vsb):
        """The point where ID/(W/L) equals density, in A per square.

        The point is found on every grid curve of vds at the two neighbouring
        vsb values and then interpolated, because interpolating whole curves at
        a fixed vgs smears the threshold shift of the body effect.
        """
        wi, li = self._index("w", w), self._index("l", l)
        s0, s1, sf = self._bracket("vsb", vsb)
        self._bracket("vds", vds)
        vgs = self.axes["vgs"]
        ratio = self.axes["w"][wi] / self.axes["l"][li]
        names = QUANTITIES + ["vgs"]
        sides = []
        for side in (s0, s1):
            rows = []
            for di_, grid_vds in enumerate(self.axes["vds"]):
                block = self.grid[wi, li, side, di_]
                values = block[:, len(AXIS_NAMES)] / ratio
                if grid_vds == 0:
                    rows.append(np.full(len(names), np.nan))
                    continue
                if np.any(np.diff(values) <= 0):
                    raise TableError(f"{self.device} {self.corner}: ID/(W/L) does not rise with vgs for "
                                     f"w = {w:g}, l = {l:g} um, vds = {grid_vds:g} V, so a lookup by density "
                                     f"has no single answer")
                if not values[0] <= density <= values[-1]:
                    raise TableError(f"{self.device} {self.corner}: ID/(W/L) = {density:.3g} A is off the table "
                                     f"for w = {w:g}, l = {l:g} um ({values[0]:.3g} to {values[-1]:.3g} A)")
                at = float(np.interp(np.log(density), np.log(values), vgs))
                rows.append(np.append(between(at, vgs, block[:, len(AXIS_NAMES):], QUANTITIES), at))
            rows = np.array(rows)
            if vds <= self.axes["vds"][1]:
                raise TableError(f"{self.device} {self.corner}: a lookup by density needs vds above "
                                 f"{self.axes['vds'][1]:g} V, where the current is set by the gate")
            sides.append(interpolate_vds(self.axes["vds"], rows, vds, names))
        merged = (1 - sf) * sides[0] + sf * sides[1]
        result = {name: float(value) for name, value in zip(names, merged)}
        result["cgate"] = gate_capacitance(result)
        result.update(w=self.axes["w"][wi], l=self.axes["l"][li], vds=vds, vsb=vsb)
        result["gmid"] = result["gm"] / result["id"]
        result["density"] = result["id"] / ratio
        return result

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
