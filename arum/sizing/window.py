import math
from dataclasses import dataclass

import numpy as np
from scipy.interpolate import PchipInterpolator

from ..errors import UsageError

SPANS = (0.52, 0.55, 0.60)
STEP_V = 0.01
CELLS = 31
INL_MAX = 0.85
DNL_MAX = 0.35
LEAST_RANGE = 0.53
DENSE = 24


class OutOfReach(UsageError):
    def __init__(self, message, shortfall):
        super().__init__(message)
        self.shortfall = shortfall


class Table:
    """One family's curves on a dense x grid of each segment, for vectorised placement."""

    def __init__(self, curves, points):
        self.curves = curves
        self.points = tuple(points)
        self.dense_x = []
        self.dense = {point: [] for point in self.points}
        for index, xs in enumerate(curves.xs):
            grid = np.linspace(xs[0], xs[-1], DENSE) if len(xs) > 1 else xs.copy()
            self.dense_x.append(grid)
            for point in self.points:
                self.dense[point].append(smooth(xs, curves.values[point][index], grid))
        # segments nearest the equal-width inverter first, so a target reachable twice gets the smaller device
        self.order = sorted(range(len(curves.xs)), key=lambda k: float(np.min(np.abs(curves.xs[k]))))

    def reach(self, point):
        every = np.concatenate(self.dense[point])
        return float(every.min()), float(every.max())

    def place(self, targets, point):
        """(segment, x) at which each target is met at the placement point, nearest end in a gap."""
        targets = np.asarray(targets, dtype=float)
        segment = np.full(targets.shape, -1)
        x = np.zeros(targets.shape)
        for k in self.order:
            values = self.dense[point][k]
            low, high = values.min(), values.max()
            free = (segment < 0) & (targets >= low) & (targets <= high)
            if not free.any():
                continue
            order = np.argsort(values)
            x[free] = np.interp(targets[free], values[order], self.dense_x[k][order])
            segment[free] = k
        if (segment < 0).any():
            ends = [(k, i) for k in range(len(self.dense_x)) for i in (0, len(self.dense_x[k]) - 1)]
            end_values = np.array([self.dense[point][k][i] for k, i in ends])
            for j in np.flatnonzero(segment < 0):
                nearest = int(np.argmin(np.abs(end_values - targets[j])))
                k, i = ends[nearest]
                segment[j] = k
                x[j] = self.dense_x[k][i]
        return segment, x

    def value(self, point, segment, x):
        out = np.empty(np.shape(x))
        for k in np.unique(segment):
            where = segment == k
            out[where] = np.interp(x[where], self.dense_x[k], self.dense[point][k])
        return out


def smooth(xs, values, grid):
    if len(xs) > 2:
        return PchipInterpolator(xs, values)(grid)
    if len(xs) == 2:
        return np.interp(grid, xs, values)
    return np.asarray(values, dtype=float).copy()


def figures(thresholds):
    """Worst |DNL| and |INL| in LSB of rows of 31 thresholds, by code density and the endpoint line."""
    thresholds = np.atleast_2d(np.asarray(thresholds, dtype=float))
    if thresholds.shape[1] < 3 or not np.isfinite(thresholds).all():
        raise UsageError("figures need at least three finite thresholds a row")
    count = thresholds.shape[1]
    lsb = (thresholds[:, -1] - thresholds[:, 0]) / (count - 1)
    if (lsb <= 0).any():
        raise UsageError("the last threshold must lie above the first")
    widths = np.diff(thresholds, axis=1) / lsb[:, None]
    dnl = np.abs(widths - 1).max(axis=1)
    line = thresholds[:, :1] + lsb[:, None] * np.arange(count)
    inl = (np.abs(thresholds - line) / lsb[:, None]).max(axis=1)
    return dnl, inl, lsb


@dataclass
class Window:
    family: object
    low: float
    span: float
    segments: tuple
    xs: tuple
    thresholds: dict
    dnl: float
    inl: float
    dnl_point: object
    inl_point: object
    placement_lsb: float

    @property
    def high(self):
        return self.low + self.span

    @property
    def label(self):
        return f"{self.low:.2f} V to {self.high:.2f} V"

    def lsb(self, point):
        values = self.thresholds[point]
        return (values[-1] - values[0]) / (len(values) - 1)

    def range_at(self, point):
        values = self.thresholds[point]
        return values[-1] - values[0]


def lows(reach, span, step=STEP_V):
    first = math.ceil(round(reach[0] / step, 6)) * step
    found = []
    value = first
    while value + span <= reach[1] + 1e-9:
        found.append(round(value, 6))
        value += step
    return found


def windows(curves, points, spans=SPANS, step=STEP_V, fixed=None, inside=None, count=CELLS):
    """Every window of the family, its thresholds at each point and its worst figures over the points."""
    placement = points[0]
    table = Table(curves, points)
    reach = table.reach(placement)
    if fixed is not None:
        # a held target past the reach would be placed at the nearest end of a stretch, so it is refused
        shortfall = max(0.0, reach[0] - fixed[0]) + max(0.0, fixed[1] - reach[1])
        if shortfall > 1e-9:
            raise OutOfReach(f"--fixed-range {fixed[0]:g}:{fixed[1]:g}: the window lies outside the reach of "
                             f"{curves.family.label} um at {placement.name}, {reach[0]:.4f} V to "
                             f"{reach[1]:.4f} V", shortfall)
    if inside is not None:
        reach = (max(reach[0], inside[0]), min(reach[1], inside[1]))
    starts = []
    if fixed is not None:
        starts = [(fixed[0], fixed[1] - fixed[0])]
    else:
        for span in spans:
            starts += [(low, span) for low in lows(reach, span, step)]
    if not starts:
        return []

    k = np.arange(count)
    targets = np.array([[low + span * i / (count - 1) for i in k] for low, span in starts])
    segment, x = table.place(targets.ravel(), placement)
    values = {point: table.value(point, segment, x).reshape(targets.shape) for point in points}
    placed = values[placement]
    span_lsb = np.array([span / (count - 1) for _, span in starts])
    placement_error = (np.abs(placed - targets) / span_lsb[:, None]).max(axis=1)

    dnl = np.zeros(len(starts))
    inl = np.zeros(len(starts))
    dnl_at = np.zeros(len(starts), dtype=int)
    inl_at = np.zeros(len(starts), dtype=int)
    for index, point in enumerate(points):
        d, i, _ = figures(values[point])
        dnl_at = np.where(d > dnl, index, dnl_at)
        inl_at = np.where(i > inl, index, inl_at)
        dnl = np.maximum(dnl, d)
        inl = np.maximum(inl, i)

    segment = segment.reshape(targets.shape)
    x = x.reshape(targets.shape)
    found = []
    for row, (low, span) in enumerate(starts):
        found.append(Window(curves.family, low, span, tuple(int(s) for s in segment[row]),
                            tuple(float(v) for v in x[row]),
                            {point: tuple(float(v) for v in values[point][row]) for point in points},
                            float(dnl[row]), float(inl[row]), points[dnl_at[row]], points[inl_at[row]],
                            float(placement_error[row])))
    return found


def passing(found, inl_max=INL_MAX, dnl_max=DNL_MAX):
    return [w for w in found if w.inl <= inl_max and w.dnl <= dnl_max]


@dataclass(frozen=True)
class Timed:
    window: Window
    cell1_ns: float
    cell31_ns: float

    @property
    def slower_ns(self):
        return max(self.cell1_ns, self.cell31_ns)


def pick(timed, placement, least_range=LEAST_RANGE):
    """The window whose slower end cell is fastest, among those with enough range at the placement point."""
    eligible = [t for t in timed if t.window.range_at(placement) >= least_range - 1e-9]
    if not eligible:
        return None
    return min(eligible, key=lambda t: (t.slower_ns, -t.window.range_at(placement), t.window.dnl,
                                        t.window.inl, t.window.family.label, t.window.low))


def pareto(timed, placement):
    """Windows that no other beats on range, DNL, INL and the slower end cell at once."""
    def costs(t):
        return (-round(t.window.range_at(placement), 4), round(t.window.dnl, 3), round(t.window.inl, 3),
                round(t.slower_ns, 3))

    front = []
    for t in timed:
        mine = costs(t)
        beaten = False
        for other in timed:
            theirs = costs(other)
            if theirs != mine and all(a <= b for a, b in zip(theirs, mine)):
                beaten = True
                break
        if not beaten:
            front.append(t)
    return sorted(front, key=lambda t: (t.slower_ns, t.window.family.label, t.window.low))
