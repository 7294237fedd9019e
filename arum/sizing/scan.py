import math
import os
import re
from dataclasses import dataclass

import numpy as np

from .. import bins, contacts, spice
from ..errors import ToolError
from ..sizes import CellSize, Point, fingers

STRONG_W_MAX = 40.0
LENGTH_TOP = 0.5
LENGTH_STEP = 0.05
GRID_POINTS = 24
PRINT_CHUNK = 64
# an op of every sample of four families with their contact resistors takes about 13 s and 0.7 GB;
# the time grows faster than the size of the deck, so larger runs are slower in total
FAMILIES_PER_RUN = 4

PLACEMENT = Point("tt", 27)
DELAY_POINT = Point("ss", 125)

NODE = re.compile(r"^\s*v\(s(\d+)\)\s*=\s*(\S+)\s*$", re.IGNORECASE)


def sizing_points(kit):
    """Every process corner of the kit at every temperature, the skewed ones included."""
    return tuple(Point(c.process, t) for c in kit.corners for t in kit.temps)


@dataclass(frozen=True)
class Family:
    nfet: str
    ln: float
    pfet: str
    lp: float

    @property
    def label(self):
        return f"{short(self.nfet)} {self.ln:g} / {short(self.pfet)} {self.lp:g}"

    @property
    def option(self):
        return f"{short(self.nfet)}:{self.ln:g}:{short(self.pfet)}:{self.lp:g}"


def short(name):
    return name.split("__")[-1]


def lengths(kit, flavour, top=LENGTH_TOP, step=LENGTH_STEP):
    """The scanned lengths of one flavour: its least L and then steps up to top."""
    least = max(kit.l_min, flavour.l_min)
    count = int(math.floor((top - least) / step + 1e-9)) + 1
    return [kit.snap(least + k * step) for k in range(count)]


def families(kit, top=LENGTH_TOP, step=LENGTH_STEP):
    found = []
    for nfet in kit.nfets:
        for pfet in kit.pfets:
            for ln in lengths(kit, nfet, top, step):
                for lp in lengths(kit, pfet, top, step):
                    found.append(Family(nfet.name, ln, pfet.name, lp))
    return found


@dataclass(frozen=True)
class Sample:
    """One shorted inverter: the weak device at the least width, fingers of the strong one."""
    wn: float
    fingers_n: int
    wp: float
    fingers_p: int

    @property
    def x(self):
        return math.log(self.wp / self.wn)


def finger_bands(kit, device, length, top):
    """(fingers, least finger, widest finger, bin) for every stretch of one finger count and one bin."""
    grid, widest = kit.grid, kit.finger_w_max
    bands = []
    count = 1
    while True:
        least = kit.w_min if count == 1 else kit.snap(math.floor((count - 1) * widest / count / grid + 1e-9)
                                                       * grid + grid)
        if count * least > top + 1e-9:
            break
        high = min(widest, kit.snap(math.floor(top / count / grid + 1e-9) * grid))
        start = least
        model = bins.check(kit, device, count * start, length, count).model
        finger = start
        # walk the finger grid in coarse strides and refine at each bin change
        while finger < high - 1e-9:
            stride = min(high, kit.snap(finger + 0.25))
            following = bins.check(kit, device, count * stride, length, count).model
            if following == model:
                finger = stride
                continue
            low_side, high_side = finger, stride
            while high_side - low_side > grid + 1e-9:
                middle = kit.snap(round((low_side + high_side) / 2 / grid) * grid)
                if middle <= low_side or middle >= high_side:
                    break
                if bins.check(kit, device, count * middle, length, count).model == model:
                    low_side = middle
                else:
                    high_side = middle
            bands.append((count, start, low_side, model))
            start, finger, model = high_side, high_side, following
        bands.append((count, start, high, model))
        if high < widest - 1e-9:
            break
        count += 1
    return bands


def strong_widths(kit, device, length, top=STRONG_W_MAX, points=GRID_POINTS):
    """Widths of the strong device by segment: both ends of every band and the log grid inside it."""
    grid_widths = [kit.w_min * (top / kit.w_min) ** (j / (points - 1)) for j in range(points)]
    segments = []
    for count, least, widest, model in finger_bands(kit, device, length, top):
        for cuts, low, high in cut_bands(kit, device, least, widest):
            fingers = {low, high}
            for width in grid_widths:
                finger = kit.snap(width / count)
                if low < finger < high:
                    fingers.add(finger)
            key = (count, model) if cuts is None else (count, model, cuts)
            segments.append((key, [(round(count * f, 6), count) for f in sorted(fingers)]))
    return segments


def cut_bands(kit, device, least, widest):
    """(cuts, least finger, widest finger) of every stretch of one cut count.

    A column's resistance steps where a cut is added, so no curve is interpolated across a step."""
    if kit.contacts is None:
        return [(None, least, widest)]
    bands = []
    steps = int(round((widest - least) / kit.grid))
    start = least
    cuts = contacts.cuts(kit, device, least)
    for k in range(1, steps + 1):
        finger = kit.snap(least + k * kit.grid)
        following = contacts.cuts(kit, device, finger)
        if following != cuts:
            bands.append((cuts, start, kit.snap(finger - kit.grid)))
            start, cuts = finger, following
    bands.append((cuts, start, widest))
    return bands


@dataclass
class Curves:
    """Thresholds of one family's shorted inverters: segments in x order, a value for each point."""
    family: Family
    segments: list
    xs: list
    values: dict

    def reach(self, point):
        every = np.concatenate([v for v in self.values[point]])
        return float(every.min()), float(every.max())


def samples(kit, family, top=STRONG_W_MAX, points=GRID_POINTS):
    """Segments of samples of one family, from the widest nfet to the widest pfet."""
    weak = kit.w_min
    segments = []
    for key, widths in reversed(strong_widths(kit, family.nfet, family.ln, top, points)):
        segments.append((("n",) + key, [Sample(w, n, weak, 1) for w, n in reversed(widths)]))
    for key, widths in strong_widths(kit, family.pfet, family.lp, top, points):
        segments.append((("p",) + key, [Sample(weak, 1, w, n) for w, n in widths]))
    return segments


def deck(kit, units, point, name):
    """One .op run of every sample of the given units (family, segment samples), a shorted inverter each."""
    lines = [f"* arum size pass 0 scan, {kit.name} {point.name}",
             spice.library(kit, point.process),
             f".temp {point.temp:g}",
             f"vdd vdd 0 {kit.vdd:g}"]
    index = 0
    for family, items in units:
        for item in items:
            index += 1
            lines += instances(kit, family, item, index)
    lines += [".options klu", ".control", "op"]
    for first in range(1, index + 1, PRINT_CHUNK):
        lines.append("print " + " ".join(f"v(s{k})" for k in range(first, min(first + PRINT_CHUNK, index + 1))))
    lines += [".endc", ".end", ""]
    return spice.Deck(name, "\n".join(lines)), index


def instances(kit, family, item, index):
    # m on the kit's own device stands for that many parallel fingers at a process corner; each
    # instance costs ngspice about 0.4 MB, so one instance a finger would not fit nine runs at once.
    # The contact columns of the fingers are lumped into one drain and one source resistor.
    unit = kit.geometry_unit
    lines = []
    for role, device, width, length, count, rail in (
            ("n", family.nfet, item.wn, family.ln, item.fingers_n, "0"),
            ("p", family.pfet, item.wp, family.lp, item.fingers_p, "vdd")):
        finger = kit.snap(width / count)
        size = f"l={length:g}{unit} w={finger:g}{unit} {kit.finger_parameter}=1 m={count}"
        if kit.contacts is None:
            lines.append(f"x{role}{index} s{index} s{index} {rail} {rail} {device} {size}")
            continue
        drain, source = contacts.lumped_ohms(kit, device, width, length, count)
        lines += [f"x{role}{index} d{role}{index} s{index} s{role}{index} {rail} {device} {size}",
                  f"rd{role}{index} d{role}{index} s{index} {contacts.ohms_text(drain)}",
                  f"rs{role}{index} s{role}{index} {rail} {contacts.ohms_text(source)}"]
    return lines


def read_nodes(output, count, name, log=""):
    values = {}
    for line in output.splitlines():
        match = NODE.match(line)
        if match:
            try:
                value = spice.number(match.group(2))
            except ValueError:
                raise spice.SpiceError(f"deck {name}: v(s{match.group(1)}) = {match.group(2)!r} is not a number")
            values[int(match.group(1))] = value
    missing = [k for k in range(1, count + 1) if k not in values]
    if count and len(missing) == count:
        where = f"; see {log}" if log else ""
        raise ToolError(f"deck {name}: ngspice printed no operating point at all{where}")
    if missing:
        raise spice.SpiceError(f"deck {name}: ngspice printed no operating point for {len(missing)} of "
                               f"{count} inverters, first s{missing[0]}")
    return [values[k] for k in range(1, count + 1)]


def groups(families_list, size=FAMILIES_PER_RUN):
    """Families of one flavour pair, at most size a run, so that runs share the cores and memory evenly."""
    found = {}
    for family in families_list:
        found.setdefault((family.nfet, family.pfet), []).append(family)
    return [pair[start:start + size] for pair in found.values() for start in range(0, len(pair), size)]


@dataclass
class Failure:
    family: Family
    segment: tuple
    point: Point
    message: str


class Runner:
    """Scan decks, a failed one run again in halves down to the stretch that ngspice cannot solve."""

    def __init__(self, kit, work, planned):
        self.kit = kit
        self.work = work
        self.planned = planned
        self.failures = []
        self.runs = 0

    def units(self, group, segments=None):
        for family in group:
            for index, (key, items) in enumerate(self.planned[family]):
                if segments is None or index in segments:
                    yield (family, index), (family, items)

    def simulate(self, point, group, name, segments=None):
        """{(family, segment): values} of every unit that ngspice could solve."""
        keyed = list(self.units(group, segments))
        text, count = deck(self.kit, [unit for _, unit in keyed], point, name)
        self.runs += 1
        try:
            result = spice.run(self.kit, text, os.path.join(self.work, name))
            with open(result.log) as handle:
                values = read_nodes(handle.read(), count, name, result.log)
        except spice.SpiceError as error:
            return self.split(point, group, name, segments, keyed, str(error))
        found = {}
        position = 0
        for key, (_, items) in keyed:
            found[key] = np.array(values[position:position + len(items)])
            position += len(items)
        return found

    def split(self, point, group, name, segments, keyed, message):
        """Halves of a failed deck, by family and then by segment, down to the segment that fails."""
        if len(group) > 1:
            middle = len(group) // 2
            found = self.simulate(point, group[:middle], name + "a")
            found.update(self.simulate(point, group[middle:], name + "b"))
            return found
        indices = sorted(index for (_, index), _ in keyed)
        if len(indices) > 1:
            middle = len(indices) // 2
            found = self.simulate(point, group, name + "a", segments=set(indices[:middle]))
            found.update(self.simulate(point, group, name + "b", segments=set(indices[middle:])))
            return found
        family, index = group[0], indices[0]
        self.failures.append(Failure(family, self.planned[family][index][0], point, message))
        return {}


def run(kit, families_list, points, work, jobs=1, top=STRONG_W_MAX, grid_points=GRID_POINTS, progress=None):
    """Curves of every family at every point, one ngspice run a point and group of families.

    A segment that ngspice cannot solve at some point is left out of its family at every point."""
    for family in families_list:
        for device, length in ((family.nfet, family.ln), (family.pfet, family.lp)):
            bins.check(kit, device, kit.w_min, length, 1)
    planned = {family: samples(kit, family, top, grid_points) for family in families_list}
    runner = Runner(kit, work, planned)

    jobs_list = [(point, group, f"scan_{point.tag}_{number:02d}")
                 for point in points for number, group in enumerate(groups(families_list), start=1)]

    def one(entry):
        found = runner.simulate(*entry)
        if progress:
            progress(entry[2])
        return found

    from concurrent.futures import ThreadPoolExecutor
    with ThreadPoolExecutor(max_workers=max(1, min(jobs, len(jobs_list)))) as pool:
        results = spice.gather([pool.submit(one, entry) for entry in jobs_list])

    merged = {}
    for (point, _, _), found in zip(jobs_list, results):
        for key, values in found.items():
            merged[(point,) + key] = values
    curves = {}
    for family in families_list:
        segments = planned[family]
        keep = [index for index in range(len(segments))
                if all((point, family, index) in merged for point in points)]
        if not keep:
            continue
        curves[family] = Curves(family, [segments[k][0] for k in keep],
                                [np.array([item.x for item in segments[k][1]]) for k in keep],
                                {point: [merged[(point, family, k)] for k in keep] for point in points})
    return curves, runner

def cell_size(kit, family, x, scale=1.0, cell=1, target=0.0, vth=0.0):
    """The drawn cell at width ratio e^x with its weaker device at scale times the least width."""
    weak = kit.w_min * scale
    strong = kit.w_min * scale * math.exp(abs(x))

    def drawn(width):
        count = fingers(width, kit.finger_w_max)
        return round(count * kit.snap(width / count), 6)

    wn, wp = (weak, strong) if x >= 0 else (strong, weak)
    wn, wp = drawn(wn), drawn(wp)
    item = CellSize(cell, round(target, 6), family.nfet, wn, family.ln, 1, family.pfet, wp, family.lp, 1,
                    round(vth, 6))
    return item.with_widths(wn, wp, kit.finger_w_max)
