import math
import os
import sys
import time
from dataclasses import dataclass, field, replace

from . import bins, devices, spice
from . import output as output_folder
from . import sizes as sizes_file
from .errors import ArumError, UsageError
from .netlist import deck_netlist

TOLERANCE_LSB = 0.1
ROUNDS = 24
SWEEP_STEP_V = 0.00025
STEP_LIMIT = 1.5
# the seed keeps the stronger device to 20 um and lengthens the weaker one past it
SEED_W_MAX = 20.0


class SeedError(ArumError):
    pass


@dataclass(frozen=True)
class Device:
    """Extracted parameters of one flavour at each reference length."""
    name: str
    params: dict

    def at(self, l_um):
        return self.params[round(l_um, 6)]

    @property
    def lengths(self):
        return sorted(self.params)


def targets(bits, low, high):
    count = 2 ** bits - 1
    return [low + k * (high - low) / (count - 1) for k in range(count)]


def strength_root(target, vdd, vtn, vtp):
    """r from Vth = (r (VDD - |Vtp|) + Vtn) / (1 + r), or None when the square law cannot reach it."""
    headroom = vdd - vtp - target
    if headroom <= 0 or target - vtn < 0:
        return None
    return (target - vtn) / headroom


def threshold(r, vdd, vtn, vtp):
    return (r * (vdd - vtp) + vtn) / (1 + r)


def threshold_slope(r, vdd, vtn, vtp):
    """dVth / d ln(Wp/Wn), since r grows as the square root of the width ratio."""
    return (vdd - vtp - vtn) * r / (2 * (1 + r) ** 2)


def strength_ratio(n, p, wn, ln, wp, lp):
    return (p.kp * wp / lp) / (n.kp * wn / ln)


def check_inputs(kit, bits, vdd, span, jobs):
    if not isinstance(bits, int) or not 2 <= bits <= 8:
        raise UsageError(f"--bits {bits}: the resolution must be 2 to 8 bits")
    if not vdd > 0:
        raise UsageError(f"--vdd {vdd:g}: the supply must be above 0 V")
    low, high = span
    if not low < high:
        raise UsageError(f"--range {low:g}:{high:g}: the low end must be below the high end")
    if not (0 < low and high < vdd):
        raise UsageError(f"--range {low:g}:{high:g}: both ends must lie between the rails, 0 and {vdd:g} V")
    if jobs is not None and jobs < 1:
        raise UsageError(f"--jobs {jobs}: at least one ngspice run is needed")


def least_vt(device):
    return min(device.at(l).vt for l in device.lengths)


def check_reach(points, vdd, nfet, pfet):
    # the least Vt over the reference lengths, because Vtn at 0.15 um (about 0.62 V) lies above
    # targets that a wide short nfet reaches in simulation
    vtn = least_vt(nfet)
    vtp = least_vt(pfet)
    for index, target in enumerate(points, start=1):
        if target < vtn:
            raise UsageError(f"target {index} ({target:.4f} V) is below the least Vtn of {nfet.name} "
                             f"({vtn:.4f} V), so r would be negative")
        if vdd - vtp <= target:
            raise UsageError(f"target {index} ({target:.4f} V) is at or above VDD - |Vtp| of {pfet.name} "
                             f"({vdd - vtp:.4f} V), which the square law cannot reach")


@dataclass
class Search:
    """Secant search of one cell's width ratio x = ln(Wp/Wn)."""
    cell: int
    target: float
    ln: float
    lp: float
    x: float
    fixed: tuple = None
    low: tuple = None
    high: tuple = None
    moved: list = field(default_factory=list)
    tried: dict = field(default_factory=dict)
    last: tuple = None
    slope: float = None
    best: tuple = None
    done: bool = False
    stuck: str = ""

    def restart(self):
        self.low = self.high = self.last = None
        self.moved = []

    def keep_if_closer(self, item, simulated):
        if self.best is None or abs(simulated - self.target) < abs(self.best[1] - self.target):
            self.best = (item, simulated)

    def note(self, x, error):
        """Keep the simulated point as the bracket end on its side and the slope from the last one."""
        previous = self.last
        self.last = (x, error)
        if previous is not None and abs(x - previous[0]) > 1e-9:
            slope = (error - previous[1]) / (x - previous[0])
            if slope > 0:
                self.slope = slope
        if error < 0:
            self.low = (x, error)
            self.moved.append("low")
        else:
            self.high = (x, error)
            self.moved.append("high")


def least_area(options):
    """(ln, lp, x) of the option (ln, lp, x, wn, wp) with the shorter longest channel, then the least area."""
    def cost(item):
        ln, lp, _, wn, wp = item
        return max(ln, lp), wn * ln + wp * lp

    ln, lp, x, _, _ = min(options, key=cost)
    return ln, lp, x


def clamp(value, low, high):
    return min(max(value, low), high)


class WidthGrid:
    """Legal widths of the seed, each finger on the kit grid, from the least width to SEED_W_MAX."""

    def __init__(self, kit):
        self.kit = kit
        self.w_max = min(kit.w_max, SEED_W_MAX)
        self.x_max = math.log(self.w_max / kit.w_min)

    def width(self, value):
        """The nearest width whose fingers are each on the grid."""
        value = clamp(value, self.kit.w_min, self.w_max)
        count = sizes_file.fingers(value, self.kit.finger_w_max)
        return round(count * self.kit.snap(value / count), 6)

    def neighbour(self, width, steps):
        """The legal width a number of finger grid steps away, or None past the bounds."""
        grid, widest = self.kit.grid, self.kit.finger_w_max
        for _ in range(abs(steps)):
            count = sizes_file.fingers(width, widest)
            finger = self.kit.snap(width / count)
            if steps > 0 and finger + grid > widest + 1e-9:
                width = (count + 1) * (math.floor(count * widest / (count + 1) / grid + 1e-9) + 1) * grid
            elif steps > 0:
                width = count * (finger + grid)
            elif count > 1 and count * (finger - grid) <= (count - 1) * widest + 1e-9:
                width = (count - 1) * widest
            else:
                width = count * (finger - grid)
            width = round(width, 6)
            if not self.kit.w_min - 1e-9 <= width <= self.w_max + 1e-9:
                return None
        return width

    def widths(self, x, fixed=None):
        """Widths for the ratio e^x: the weaker device at the least width unless one device is held."""
        if fixed is None:
            strong = self.width(self.kit.w_min * math.exp(abs(clamp(x, -self.x_max, self.x_max))))
            return (self.kit.w_min, strong) if x >= 0 else (strong, self.kit.w_min)
        role, held = fixed
        if role == "p":
            return self.width(held * math.exp(-x)), held
        return held, self.width(held * math.exp(x))

    def bounds(self, fixed):
        if fixed is None:
            return -self.x_max, self.x_max
        role, held = fixed
        if role == "p":
            return math.log(held / self.w_max), math.log(held / self.kit.w_min)
        return math.log(self.kit.w_min / held), math.log(self.w_max / held)


class SquareLaw:
    """Square-law threshold of the extracted devices, which gives every cell its first size."""

    def __init__(self, vdd, nfet, pfet, grid):
        self.vdd = vdd
        self.nfet = nfet
        self.pfet = pfet
        self.grid = grid

    def predict(self, ln, lp, wn, wp):
        n, p = self.nfet.at(ln), self.pfet.at(lp)
        r = math.sqrt(strength_ratio(n, p, wn, ln, wp, lp))
        return r, threshold(r, self.vdd, n.vt, p.vt)

    def slope(self, ln, lp, wn, wp):
        r, _ = self.predict(ln, lp, wn, wp)
        n, p = self.nfet.at(ln), self.pfet.at(lp)
        return threshold_slope(r, self.vdd, n.vt, p.vt)

    def seed_x(self, target, ln, lp):
        """Square-law ratio for the target, or the bound on its side when the law has no answer."""
        n, p = self.nfet.at(ln), self.pfet.at(lp)
        r = strength_root(target, self.vdd, n.vt, p.vt)
        if r is None:
            return (-self.grid.x_max if target < n.vt else self.grid.x_max), False
        return math.log(r * r * n.kp * lp / (p.kp * ln)), True

    def choose_lengths(self, target):
        """The stronger device at the least length, the weaker one at the least length that fits."""
        least_n, least_p = self.nfet.lengths[0], self.pfet.lengths[0]
        pairs = [(least_n, lp) for lp in self.pfet.lengths] + [(ln, least_p) for ln in self.nfet.lengths[1:]]
        options = []
        for ln, lp in pairs:
            x, solved = self.seed_x(target, ln, lp)
            if not solved or abs(x) > self.grid.x_max:
                continue
            wn, wp = self.grid.widths(x)
            options.append((ln, lp, x, wn, wp))
        if not options:
            x, _ = self.seed_x(target, least_n, least_p)
            return least_n, least_p, clamp(x, -self.grid.x_max, self.grid.x_max)
        return least_area(options)


class Seeder:
    """Secant steps of every cell's width ratio on its simulated threshold."""

    def __init__(self, kit, vdd, nfet, pfet, lsb):
        self.kit = kit
        self.vdd = vdd
        self.nfet = nfet
        self.pfet = pfet
        self.lsb = lsb
        self.grid = WidthGrid(kit)
        self.law = SquareLaw(vdd, nfet, pfet, self.grid)

    def cell(self, search, x=None):
        wn, wp = self.grid.widths(search.x if x is None else x, search.fixed)
        item = sizes_file.CellSize(search.cell, round(search.target, 6), self.nfet.name, wn, search.ln, 1,
                                   self.pfet.name, wp, search.lp, 1, 0.0)
        return item.with_widths(wn, wp, self.kit.finger_w_max)

    def step(self, search, simulated):
        """Record a simulated threshold and choose the next width ratio."""
        item = self.cell(search)
        x = math.log(item.wp_um / item.wn_um)
        error = simulated - search.target
        search.tried[(item.wn_um, item.wp_um, search.ln, search.lp)] = simulated
        search.keep_if_closer(item, simulated)
        if abs(error) <= TOLERANCE_LSB * self.lsb:
            search.done = True
            return
        search.note(x, error)

        low, high = self.grid.bounds(search.fixed)
        if search.low and search.high:
            proposal = self.bracketed(search)
        else:
            proposal = self.open_ended(search, item, x, error, low, high)
        if proposal is not None:
            self.move(search, item, error, clamp(proposal, low, high))

    def bracketed(self, search):
        """The next ratio between both sides of the target, or None when the search was moved otherwise."""
        (x0, e0), (x1, e1) = search.low, search.high
        sides = self.finger_sides(search)
        if sides:
            untried = [side for side, seen in sides if not seen]
            if untried:
                search.x = untried[0]
            elif not self.hold(search):
                search.stuck = "the target falls in the threshold step at a finger count change"
            return None
        if len(search.moved) >= 3 and len(set(search.moved[-3:])) == 1:
            return (x0 + x1) / 2
        return x0 - e0 * (x1 - x0) / (e1 - e0)

    def open_ended(self, search, item, x, error, low, high):
        """The next ratio from one side of the target, or None when a longer channel was taken."""
        slope = search.slope or self.law.slope(search.ln, search.lp, item.wn_um, item.wp_um)
        proposal = x + clamp(-error / slope, -STEP_LIMIT, STEP_LIMIT)

        # past the widest stronger device: a longer channel on the weaker one, judged only at the
        # bound or from simulated slopes because the square law is far off at the ends
        if search.fixed is None and error < 0 and x >= 0 and proposal > high and (
                x >= high - 1e-9 or (search.slope and error + search.slope * (high - x) < -self.lsb)):
            if not self.lengthen(search, "n"):
                search.stuck = "pfet at the widest and nfet at the longest reference length"
            return None
        if search.fixed is None and error > 0 and x <= 0 and proposal < low and (
                x <= low + 1e-9 or (search.slope and error - search.slope * (x - low) > self.lsb)):
            if not self.lengthen(search, "p"):
                search.stuck = "nfet at the widest and pfet at the longest reference length"
            return None
        return proposal

    def move(self, search, item, error, proposal):
        # a proposal that snaps onto a tried size moves one grid step toward the target instead
        candidate = self.cell(search, proposal)
        if (candidate.wn_um, candidate.wp_um, search.ln, search.lp) in search.tried:
            proposal = self.nudge(search, item, error)
            if proposal is None:
                if not self.hold(search):
                    search.stuck = "no untried width on the grid between the bracketing sizes"
                return
        search.x = proposal

    def lengthen(self, search, role):
        lengths = (self.nfet if role == "n" else self.pfet).lengths
        current = search.ln if role == "n" else search.lp
        longer = [l for l in lengths if l > current + 1e-9]
        if not longer:
            return False
        if role == "n":
            search.ln = longer[0]
        else:
            search.lp = longer[0]
        # the stronger device stays at its bound, since a longer weaker device moves the threshold
        # toward the target from there
        search.x = self.grid.x_max if role == "n" else -self.grid.x_max
        search.fixed = None
        search.restart()
        return True

    def hold(self, search):
        """Hold the stronger device just past a step in the threshold and trim the weaker one instead.

        The threshold steps where the finger count of the stronger device changes (8 mV for a
        pfet_01v8 going from 12 um in three fingers to 12.005 um in four, with a 0.42/4 nfet), so a
        target can fall inside the step and no width of the stronger device alone reaches it."""
        if search.fixed is not None or not (search.low and search.high):
            return False
        if search.high[0] > 0:
            wn, wp = self.grid.widths(search.high[0])
            search.fixed = ("p", wp)
            start = search.high
        else:
            wn, wp = self.grid.widths(search.low[0])
            search.fixed = ("n", wn)
            start = search.low
        search.restart()
        if start[1] < 0:
            search.low = start
        else:
            search.high = start
        slope = search.slope or self.law.slope(search.ln, search.lp, wn, wp)
        low, high = self.grid.bounds(search.fixed)
        search.x = clamp(start[0] - start[1] / slope, low, high)
        return True

    def finger_sides(self, search):
        """Both sizes at a finger count change inside the bracket, with whether each was simulated."""
        if search.fixed is not None:
            return None
        ends = (search.low[0], search.high[0])
        if min(ends) >= 0:
            index = 1
        elif max(ends) <= 0:
            index = 0
        else:
            return None
        varying = sorted(self.grid.widths(x)[index] for x in ends)
        counts = [sizes_file.fingers(w, self.kit.finger_w_max) for w in varying]
        if counts[1] - counts[0] != 1:
            return None
        below = round(counts[0] * self.kit.finger_w_max, 6)
        sides = []
        for width in (below, self.grid.neighbour(below, 1)):
            wn, wp = (self.kit.w_min, width) if index else (width, self.kit.w_min)
            sides.append((math.log(wp / wn), (wn, wp, search.ln, search.lp) in search.tried))
        return sides

    def nudge(self, search, item, error):
        rising = error < 0
        for count in range(1, 4):
            wn, wp = item.wn_um, item.wp_um
            if search.fixed is not None:
                vary = "n" if search.fixed[0] == "p" else "p"
            else:
                vary = "p" if wp > self.kit.w_min + 1e-9 or (rising and wn <= self.kit.w_min + 1e-9) else "n"
            if vary == "p":
                wp = self.grid.neighbour(wp, count if rising else -count)
            else:
                wn = self.grid.neighbour(wn, -count if rising else count)
            if wn is None or wp is None:
                return None
            x = math.log(wp / wn)
            if search.low and x <= search.low[0] + 1e-12:
                return None
            if search.high and x >= search.high[0] - 1e-12:
                return None
            if (wn, wp, search.ln, search.lp) not in search.tried:
                return x
        return None


def cell_deck(kit, vdd, cells, round_number, corner="tt", temp=27):
    body = [f"* arum seed round {round_number}, {kit.name} {corner} {temp} C, {len(cells)} cells on one vin",
            spice.library(kit, corner),
            f".temp {temp}",
            f"vdd vddq 0 {vdd:g}",
            "vin vin 0 0"]
    for item in cells:
        body.append(deck_netlist(kit, item).rstrip("\n"))
    for item in cells:
        body.append(f"xc{item.cell:02d} vin t{item.cell:02d} vddq 0 {item.name}")
    body += [".control", f"dc vin 0 {vdd:g} {SWEEP_STEP_V:g}"]
    body += [f"meas dc vth{item.cell:02d} when v(t{item.cell:02d})={vdd / 2:g}" for item in cells]
    body += [".endc", ".end", ""]
    needs = tuple(f"vth{item.cell:02d}" for item in cells)
    return spice.Deck(f"seed_{round_number:02d}", "\n".join(body), needs)


def simulate(kit, vdd, cells, work, round_number):
    for item in cells:
        bins.check_cell(kit, item)
    deck = cell_deck(kit, vdd, cells, round_number)
    result = spice.run(kit, deck, os.path.join(work, deck.name))
    return {item.cell: result[f"vth{item.cell:02d}"] for item in cells}


def size_text(w, l, nf):
    return f"{w:g}/{l:g}" + (f" x{nf}" if nf > 1 else "")


HEADINGS = (
    ("cell", ""),
    ("target", "(V)"),
    ("square-law r", ""),
    ("strength ratio r^2", "(kp Wp/Lp)/(kn Wn/Ln)"),
    ("seed nfet", "W/L (um) x nf"),
    ("seed pfet", "W/L (um) x nf"),
    ("square-law Vth", "(V)"),
    ("seed Vth", "simulated (V)"),
    ("final nfet", "W/L (um) x nf"),
    ("final pfet", "W/L (um) x nf"),
    ("final Vth", "simulated (V)"),
    ("final error", "(LSB)"),
)


def table(rows, lsb):
    """The seed and final sizes of every cell, in columns as wide as their widest entry."""
    body = []
    for row in rows:
        seed, final = row["seed"], row["final"]
        r = "none" if row["r"] is None else f"{row['r']:.4f}"
        ratio = "none" if row["r"] is None else f"{row['r'] ** 2:.4f}"
        body.append([f"{final.cell}", f"{final.target_v:.4f}", r, ratio,
                     size_text(seed.wn_um, seed.ln_um, seed.fingers_n),
                     size_text(seed.wp_um, seed.lp_um, seed.fingers_p),
                     f"{row['predicted']:.4f}", f"{row['seed_v']:.4f}",
                     size_text(final.wn_um, final.ln_um, final.fingers_n),
                     size_text(final.wp_um, final.lp_um, final.fingers_p),
                     f"{final.vth_tt_v:.4f}", f"{(final.vth_tt_v - final.target_v) / lsb:+.3f}"])

    lines = [list(names) for names in zip(*HEADINGS)] + body
    widths = [max(len(line[k]) for line in lines) for k in range(len(HEADINGS))]
    return "\n".join("  ".join(field.ljust(width) for field, width in zip(line, widths)).rstrip()
                     for line in lines)


def device(extracted, name):
    return Device(name, {round(key[1], 6): params for key, params in extracted.items() if key[0] == name})


def plan(seeder, points):
    searches = []
    rows = []
    for index, target in enumerate(points, start=1):
        ln, lp, x = seeder.law.choose_lengths(target)
        search = Search(index, target, ln, lp, x)
        item = seeder.cell(search)
        n, p = seeder.nfet.at(ln), seeder.pfet.at(lp)
        _, predicted = seeder.law.predict(ln, lp, item.wn_um, item.wp_um)
        searches.append(search)
        rows.append({"seed": item, "r": strength_root(target, seeder.vdd, n.vt, p.vt), "predicted": predicted})
    return searches, rows


def place(kit, seeder, searches, rows, work, out, started):
    """Secant rounds, one DC sweep of every cell a round, until each is placed or stuck."""
    for round_number in range(1, ROUNDS + 1):
        if all(s.done or s.stuck for s in searches):
            break
        cells = [seeder.cell(s) for s in searches]
        simulated = simulate(kit, seeder.vdd, cells, work, round_number)
        for search, row in zip(searches, rows):
            row.setdefault("seed_v", simulated[search.cell])
            if not search.done and not search.stuck:
                seeder.step(search, simulated[search.cell])
        worst = max(abs(s.best[1] - s.target) for s in searches) / seeder.lsb
        placed = sum(s.done for s in searches)
        print(f"round {round_number:2d}: {placed}/{len(searches)} cells within {TOLERANCE_LSB:g} LSB, "
              f"worst {worst:.3f} LSB, {time.monotonic() - started:.0f} s", file=out, flush=True)

    finals = []
    for search, row in zip(searches, rows):
        final, simulated = search.best
        row["final"] = replace(final, vth_tt_v=round(simulated, 6))
        finals.append(row["final"])
    return finals


def run(kit, bits, vdd, span, output, work, jobs=1, command="arum seed", out=None, replace_sized=False):
    out = out or sys.stdout
    check_inputs(kit, bits, vdd, span, jobs)
    recorded = output_folder.written_by(output)
    if recorded is not None and recorded.startswith("arum size") and not replace_sized:
        raise UsageError(f"{output} holds the sizes of `{recorded}`, which the seed does not replace; give "
                         "--output FILE for the seed sizes, or --replace")
    output_folder.folder(os.path.dirname(output) or ".", "--output")
    output_folder.folder(work, "--work")
    started = time.monotonic()
    low, high = span
    points = targets(bits, low, high)
    lsb = (high - low) / (len(points) - 1)
    work = os.path.join(work, kit.name)

    extracted = devices.extract(kit, vdd, work, jobs=jobs)
    print(devices.report(extracted), file=out)
    nfet = device(extracted, kit.base_nfet.name)
    pfet = device(extracted, kit.base_pfet.name)
    check_reach(points, vdd, nfet, pfet)

    seeder = Seeder(kit, vdd, nfet, pfet, lsb)
    searches, rows = plan(seeder, points)
    finals = place(kit, seeder, searches, rows, work, out, started)

    sizes_file.write(output, finals, command)
    printed = table(rows, lsb)
    print(printed, file=out)
    with open(os.path.join(os.path.dirname(output) or ".", "seed.txt"), "w") as handle:
        handle.write(f"# written by: {command}\n{devices.report(extracted)}\n\n{printed}\n")
    worst = max(abs(f.vth_tt_v - f.target_v) for f in finals) / lsb
    misses = [s for s in searches if not s.done]
    print(f"{len(finals)} cells written to {output}, worst {worst:.3f} LSB, LSB {lsb * 1000:.2f} mV, "
          f"{time.monotonic() - started:.0f} s", file=out)
    if misses:
        print(f"cells outside {TOLERANCE_LSB:g} LSB:", file=out)
        for search in misses:
            reason = search.stuck or f"not placed in {ROUNDS} rounds"
            simulated = search.best[1]
            print(f"  cell {search.cell:2d} target {search.target:.4f} V simulated {simulated:.4f} V "
                  f"({(simulated - search.target) / lsb:+.3f} LSB): {reason}", file=out)
        return 1
    return 0
