# ---------------------------------------------------------------------------
# dicke/inductance.py   partial inductance of bars, via arrays and loops
# ---------------------------------------------------------------------------

import math
import numbers
from dataclasses import dataclass

import numpy as np

MU0_OVER_4PI = 1e-7        # H/m
UM           = 1e-6
AXES         = ("x", "y", "z")
KEY_BITS     = 21          # per packed offset, in nm: +-1 mm


@dataclass(frozen=True)
class Bar:
    """A rectangular conductor in um, carrying its current along axis."""

    x0: float
    x1: float
    y0: float
    y1: float
    z0: float
    z1: float
    axis: str = "z"

    def __post_init__(self):
        for name in ("x0", "x1", "y0", "y1", "z0", "z1"):
            value = getattr(self, name)
            if not isinstance(value, numbers.Real) or isinstance(value, bool) or not math.isfinite(value):
                raise ValueError(f"bar dimension {name} is missing or not a number: {value!r}")
            object.__setattr__(self, name, float(value))
        for low, high in (("x0", "x1"), ("y0", "y1"), ("z0", "z1")):
            if not getattr(self, high) > getattr(self, low):
                raise ValueError(f"bar has no extent from {low} to {high}: {self}")
        if self.axis not in AXES:
            raise ValueError(f"bar axis must be one of {AXES}: {self.axis!r}")

    def extents(self):
        """(length start, length end, cross 1 start, cross 1 end, cross 2 start, cross 2 end)."""
        spans = {"x": (self.x0, self.x1), "y": (self.y0, self.y1), "z": (self.z0, self.z1)}
        first, second = [axis for axis in AXES if axis != self.axis]
        return (*spans[self.axis], *spans[first], *spans[second])

    @property
    def area(self):
        _, _, a0, a1, b0, b1 = self.extents()
        return (a1 - a0) * (b1 - b0)

    def mirrored(self, plane_z):
        return Bar(self.x0, self.x1, self.y0, self.y1, 2 * plane_z - self.z1, 2 * plane_z - self.z0, self.axis)


# ---------------------------------------------------------------------------
# Exact mutual inductance of parallel bars (Hoer and Love, 1965)
# ---------------------------------------------------------------------------

def _kernel(x, y, z):
    """The function of equation (14), with asinh for the logarithms so that negative arguments keep their digits."""
    x, y, z = (np.asarray(value, float) for value in (x, y, z))
    x2, y2, z2 = x * x, y * y, z * z
    rho = np.sqrt(x2 + y2 + z2)
    result = (x2 * x2 + y2 * y2 + z2 * z2 - 3 * (x2 * y2 + y2 * z2 + z2 * x2)) * rho / 60

    def log_term(coefficient, along, across2):
        across = np.sqrt(across2)
        safe = np.where(across > 0, across, 1.0)
        return np.where(across > 0, coefficient * along * np.arcsinh(along / safe), 0.0)

    result += log_term(y2 * z2 / 4 - y2 * y2 / 24 - z2 * z2 / 24, x, y2 + z2)
    result += log_term(x2 * z2 / 4 - x2 * x2 / 24 - z2 * z2 / 24, y, x2 + z2)
    result += log_term(x2 * y2 / 4 - x2 * x2 / 24 - y2 * y2 / 24, z, x2 + y2)

    def angle_term(coefficient, numerator, denominator):
        nonzero = (x != 0) & (y != 0) & (z != 0)
        safe = np.where(nonzero, denominator, 1.0)
        return np.where(nonzero, coefficient * np.arctan(numerator / safe), 0.0)

    result -= angle_term(x * y * z2 * z / 6, x * y, z * rho)
    result -= angle_term(x * y2 * y * z / 6, x * z, y * rho)
    result -= angle_term(x2 * x * y * z / 6, y * z, x * rho)
    return result


def _mutual_extents(first, second):
    """Mutual inductance (H) of bars given as extents arrays (..., 6), length first, in um."""
    first, second = np.asarray(first, float), np.asarray(second, float)
    total = 0.0
    signs = (-1.0, 1.0, -1.0, 1.0)
    offsets = []
    for axis in range(3):
        a0, a1 = first[..., 2 * axis], first[..., 2 * axis + 1]
        b0, b1 = second[..., 2 * axis], second[..., 2 * axis + 1]
        offsets.append((b0 - a1, b1 - a1, b1 - a0, b0 - a0))
    for i in range(4):
        for j in range(4):
            for k in range(4):
                sign = -signs[i] * signs[j] * signs[k]
                total = total + sign * _kernel(offsets[1][i], offsets[2][j], offsets[0][k])
    width = (first[..., 3] - first[..., 2]) * (first[..., 5] - first[..., 4])
    other = (second[..., 3] - second[..., 2]) * (second[..., 5] - second[..., 4])
    return MU0_OVER_4PI * total / (width * other) * UM


def mutual(first, second):
    """Partial mutual inductance (H) of two bars. Bars at right angles couple nothing."""
    if first.axis != second.axis:
        return 0.0
    return float(_mutual_extents(first.extents(), second.extents()))


def self_inductance(bar):
    return mutual(bar, bar)


# ---------------------------------------------------------------------------
# Groups of parallel bars: via arrays, split plates
# ---------------------------------------------------------------------------

def _check_group(bars):
    if not bars:
        raise ValueError("a conductor group holds no bar")
    axes = {bar.axis for bar in bars}
    if len(axes) != 1:
        raise ValueError(f"a conductor group mixes axes {sorted(axes)}")


def group_mutual(first, second):
    """Mutual inductance (H) of two groups of parallel bars, each sharing its current by cross-section.

    Pairs with the same sizes and offset are evaluated once, so a via array of
    thousands of vias costs only its distinct offsets."""
    _check_group(first)
    _check_group(second)
    if first[0].axis != second[0].axis:
        return 0.0
    share_first = np.array([bar.area for bar in first])
    share_second = np.array([bar.area for bar in second])
    share_first, share_second = share_first / share_first.sum(), share_second / share_second.sum()
    ext_first = np.array([bar.extents() for bar in first])
    ext_second = np.array([bar.extents() for bar in second])
    total = 0.0
    for size_first in np.unique(np.round(np.diff(ext_first.reshape(-1, 3, 2), axis=2)[..., 0], 4), axis=0):
        pick_first = np.all(np.isclose(np.diff(ext_first.reshape(-1, 3, 2), axis=2)[..., 0], size_first, atol=1e-4), axis=1)
        for size_second in np.unique(np.round(np.diff(ext_second.reshape(-1, 3, 2), axis=2)[..., 0], 4), axis=0):
            pick_second = np.all(np.isclose(np.diff(ext_second.reshape(-1, 3, 2), axis=2)[..., 0], size_second, atol=1e-4), axis=1)
            total += _same_size_sum(ext_first[pick_first], share_first[pick_first],
                                    ext_second[pick_second], share_second[pick_second])
    return total


def _same_size_sum(ext_first, share_first, ext_second, share_second):
    """Sum of share-weighted mutuals between two sets of equal bars, binned by their offset."""
    starts_first = np.round(ext_first[:, 0::2] * 1000).astype(np.int64)
    starts_second = np.round(ext_second[:, 0::2] * 1000).astype(np.int64)
    offset = starts_second[None, :, :] - starts_first[:, None, :]
    limit = 1 << (KEY_BITS - 1)
    if np.abs(offset).max() >= limit:
        raise ValueError("conductors lie more than 1 mm apart")
    packed = ((offset[..., 0] + limit) << (2 * KEY_BITS)) | ((offset[..., 1] + limit) << KEY_BITS) | (offset[..., 2] + limit)
    weight = share_first[:, None] * share_second[None, :]
    keys, inverse = np.unique(packed.reshape(-1), return_inverse=True)
    weights = np.bincount(inverse, weights=weight.reshape(-1))
    mask = (1 << KEY_BITS) - 1
    shifts = np.stack([(keys >> (2 * KEY_BITS)) & mask, (keys >> KEY_BITS) & mask, keys & mask], axis=1) - limit
    base = ext_first[0]
    other = ext_second[0]
    first = np.broadcast_to(base, (len(keys), 6))
    second = np.empty((len(keys), 6))
    for axis in range(3):
        start = base[2 * axis] + shifts[:, axis] / 1000
        second[:, 2 * axis] = start
        second[:, 2 * axis + 1] = start + other[2 * axis + 1] - other[2 * axis]
    return float(np.sum(weights * _mutual_extents(first, second)))


def group_self(bars):
    return group_mutual(bars, bars)


def clusters(bars, gap):
    """Bounding bars of the bars that lie within gap (um) of each other, with their current shares."""
    _check_group(bars)
    ext = np.array([[bar.x0, bar.x1, bar.y0, bar.y1, bar.z0, bar.z1] for bar in bars])
    count = len(bars)
    parent = np.arange(count)

    def root(index):
        while parent[index] != index:
            parent[index] = parent[parent[index]]
            index = parent[index]
        return index

    near = np.ones((count, count), bool)
    for axis in range(3):
        low, high = ext[:, 2 * axis], ext[:, 2 * axis + 1]
        near &= (low[None, :] <= high[:, None] + gap) & (low[:, None] <= high[None, :] + gap)
    for i, j in zip(*np.nonzero(np.triu(near, 1))):
        a, b = root(i), root(j)
        if a != b:
            parent[b] = a
    roots = np.array([root(index) for index in range(count)])
    areas = np.array([bar.area for bar in bars])
    result = []
    for label in np.unique(roots):
        members = ext[roots == label]
        box = Bar(members[:, 0].min(), members[:, 1].max(), members[:, 2].min(), members[:, 3].max(),
                  members[:, 4].min(), members[:, 5].max(), bars[0].axis)
        result.append((box, float(areas[roots == label].sum() / areas.sum())))
    return result


def _coarse_mutual(first, second):
    total = 0.0
    for box_first, share_first in first:
        for box_second, share_second in second:
            total += share_first * share_second * mutual(box_first, box_second)
    return total


# ---------------------------------------------------------------------------
# A loop over a ground plane
# ---------------------------------------------------------------------------

def stack_inductance(segments, plane_z, gap=1.5):
    """Loop inductance (H) of conductor groups in series carrying one current along z, over a ground plane at plane_z.

    Each group's own term and its term with its own image are summed pair by
    pair. Different groups couple through their clusters (bars within gap um
    merged), which is exact but for the spread of current inside a cluster.
    A vertical current's image runs the same way, so the image terms add.
    Returns (total, [(own term, image term) of each group])."""
    for segment in segments:
        _check_group(segment)
        if segment[0].axis != "z":
            raise ValueError("stack_inductance takes vertical conductors only")
        if min(bar.z0 for bar in segment) < plane_z - 1e-9:
            raise ValueError(f"a conductor reaches below the ground plane at {plane_z} um")
    coarse = [clusters(segment, gap) for segment in segments]
    images = [[(box.mirrored(plane_z), share) for box, share in group] for group in coarse]
    parts = []
    total = 0.0
    for i, segment in enumerate(segments):
        own = group_self(segment)
        image = group_mutual(segment, [bar.mirrored(plane_z) for bar in segment])
        for j in range(len(segments)):
            if j != i:
                own += _coarse_mutual(coarse[i], coarse[j])
                image += _coarse_mutual(coarse[i], images[j])
        parts.append((own, image))
        total += own + image
    return total, parts


def strip_per_length(bar, plane_z):
    """Inductance per um (H/um) of a long horizontal strip against its image in the ground plane."""
    if bar.axis == "z":
        raise ValueError("strip_per_length takes a horizontal strip")
    start, end = bar.extents()[:2]
    return (self_inductance(bar) - mutual(bar, bar.mirrored(plane_z))) / (end - start)


def fed_strip(per_length, fed_length, run_length):
    """Inductance (H) of a strip fed evenly along fed_length and drained at both ends, each run_length beyond it."""
    if fed_length <= 0 or run_length < 0:
        raise ValueError(f"strip lengths must be positive: fed {fed_length}, run {run_length}")
    return per_length * (fed_length / 12 + run_length / 2)
