import math
import os
import threading
import warnings
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field, replace

from scipy import special

from .. import bins, spice
from ..errors import ArumError, ToolError, UsageError
from ..sizes import CellSize, fingers
from . import celldelay, cellsweep, footprint, mismatch, optimizer, scan
from .scan import DELAY_POINT, PLACEMENT

PLACEMENT_LSB = 0.05
INL_LSB = 0.85
STEP_LSB = 0.35

# the end-cell item of the timing budget, for a kit without an encoder delay table
DELAY_LIMIT_NS = 1.25
SETTLE_NS = 2.0
OUTPUT_MARGIN_NS = 0.15
DELAY_STOP_NS = 5.0
# the step bench finds T1 on a 1 mV grid, so cell 1 may see 1 mV less than 1 LSB
BENCH_GRID_V = 0.001

SECANT_STEPS = 3
BATCH = 32
FIRST_SWEEP = (0.1, 0.00025)
FINE_SWEEP = (0.02, 0.0001)
POINT_SWEEP = (0.1, 0.00025)
WHOLE_STEP = 0.0001
LARGEST_STEP_X = 1.0
MC_INSTANCES = 3000
STARTS = (1.0, 1.5)


class Slots:
    """At most jobs ngspice or Magic runs at once for every thread of the sizing."""

    def __init__(self, kit, jobs):
        self.kit = kit
        self.gate = threading.Semaphore(jobs)
        self.lock = threading.Lock()
        self.runs = 0
        self.fault = None

    def call(self, function, *args, **keywords):
        # after a tool fault no thread starts another run, so the command stops without waiting
        # for the other cells' studies
        with self.gate:
            with self.lock:
                if self.fault is not None:
                    raise ToolError(self.fault)
                self.runs += 1
            try:
                return function(*args, **keywords)
            except ToolError as error:
                with self.lock:
                    self.fault = self.fault or str(error)
                raise

    def run_all(self, decks, work):
        with ThreadPoolExecutor(max_workers=max(1, len(decks))) as pool:
            futures = [pool.submit(self.call, spice.run, self.kit, deck, os.path.join(work, deck.name))
                       for deck in decks]
            return spice.gather(futures)


@dataclass
class Goal:
    """What one cell is sized against, and where its search starts."""
    cell: int
    family: scan.Family
    points: tuple
    target: float
    lsb: dict
    centres: dict
    sigma_limit: float
    delay_span: tuple
    start_x: float
    start_total: float
    slope: float
    others_width: float
    height: float
    budget: float = footprint.BUDGET_UM2
    delay_limits: tuple = (DELAY_LIMIT_NS, DELAY_LIMIT_NS)
    line: dict = None
    below: dict = None
    above: dict = None
    reference: dict = None
    anchor: bool = False
    own_end: str = None
    pairs: tuple = ()


@dataclass(frozen=True)
class Pair:
    """A neighbour of the cell, its threshold at tt, 27 C and sigma, and the pair's share of the yield budget."""
    threshold: float
    sigma: float
    probability: float
    above: bool = False

    def step(self, volts):
        return self.threshold - volts if self.above else volts - self.threshold


def allowed_sigma(step, pair):
    """The largest sigma that keeps the pair's swap probability inside its share, at the step as placed.

    A step of 0 or less is a swap already, so no sigma is allowed."""
    z = -special.ndtri(pair.probability)
    spread = (step / z) ** 2 - pair.sigma ** 2 if step > 0 else -1.0
    return math.sqrt(spread) if spread > 0 else 0.0


@dataclass
class Trial:
    number: int
    total_um: float
    ln_um: float
    lp_um: float
    cell: CellSize = None
    thresholds: dict = field(default_factory=dict)
    steps: int = 0
    rise: object = None
    fall: object = None
    sigma_v: float = None
    column: tuple = None
    message: str = ""
    violations: optimizer.Violations = None

    @property
    def area(self):
        return self.cell.gate_area_um2 if self.cell is not None else math.inf

    @property
    def delay_ns(self):
        if self.rise is None or self.fall is None:
            return None
        return max(self.rise.ns, self.fall.ns)

    @property
    def slower_edge(self):
        return "rise" if self.rise.ns >= self.fall.ns else "fall"

    def binding_edge(self, limits):
        """(delay, limit) of the edge that misses its limit by most, or holds it by least."""
        rise, fall = (self.rise.ns, limits[0]), (self.fall.ns, limits[1])
        return rise if rise[0] - rise[1] >= fall[0] - fall[1] else fall


def drawn_width(kit, width):
    count = fingers(width, kit.finger_w_max)
    return round(count * kit.snap(width / count), 6), count


def drawn_pair(kit, weak, ratio):
    """Weak and strong widths on the finger grid, near weak, whose ratio is nearest to ratio."""
    best = None
    for k in range(0, 9):
        shift = (k + 1) // 2 * (1 if k % 2 else -1)
        w, _ = drawn_width(kit, max(kit.w_min, weak * (1 + 0.01 * shift)))
        if w < kit.w_min - 1e-9:
            continue
        s0, count = drawn_width(kit, min(kit.w_max, w * ratio))
        for s in (s0 - count * kit.grid, s0, s0 + count * kit.grid):
            s = round(s, 6)
            if not kit.w_min - 1e-9 <= s <= kit.w_max + 1e-9 or s / count > kit.finger_w_max + 1e-9:
                continue
            error = abs(math.log(s / w) - math.log(ratio))
            if best is None or error < best[0] - 1e-12:
                best = (error, w, s)
    return best[1], best[2]


def cell_at(kit, goal, total, x, ln, lp):
    """The drawn cell at width ratio e^x and total width, each device inside the kit's W."""
    wn = total / (1 + math.exp(x))
    wn = min(max(wn, kit.w_min), kit.w_max)
    wp = min(max(wn * math.exp(x), kit.w_min), kit.w_max)
    if wp >= wn:
        wn, wp = drawn_pair(kit, wn, wp / wn)
    else:
        wp, wn = drawn_pair(kit, wp, wn / wp)
    family = goal.family
    item = CellSize(goal.cell, round(goal.target, 6), family.nfet, wn, ln, 1, family.pfet, wp, lp, 1,
                    round(goal.target, 6))
    return item.with_widths(wn, wp, kit.finger_w_max)


def ratio_x(cell):
    return math.log(cell.wp_um / cell.wn_um)


def tracking_excess(goal, values):
    """Worst excess in LSB over the corner-tracking limits, from thresholds at every point."""
    worst = -math.inf
    home = goal.points[0]
    for point in goal.points:
        lsb = goal.lsb[point]
        value = values[point]
        if not math.isfinite(value):
            raise ValueError(f"cell {goal.cell}: the threshold at {point.name} is {value}, not a number")
        if goal.line is not None and point != home:
            worst = max(worst, abs(value - goal.line[point]) / lsb - INL_LSB)
        if goal.below is not None:
            worst = max(worst, abs((value - goal.below[point]) / lsb - 1) - STEP_LSB)
        if goal.above is not None:
            worst = max(worst, abs((goal.above[point] - value) / lsb - 1) - STEP_LSB)
        if goal.reference is not None:
            drift = (value - values[home]) - (goal.reference[point] - goal.reference[home])
            worst = max(worst, abs(drift) / lsb - STEP_LSB)
    return worst if worst > -math.inf else 0.0


def sigma_limit(goal, trial):
    """The cell's sigma share, or where it has neighbours the least sigma that its pairs allow as placed."""
    if not goal.pairs:
        return goal.sigma_limit
    home = trial.thresholds.get(goal.points[0])
    if home is None:
        raise ValueError(f"cell {goal.cell}: no threshold at {goal.points[0].name}, so its steps are not known")
    return min(allowed_sigma(pair.step(home.volts), pair) for pair in goal.pairs)


def judge(goal, trial):
    """Violations of one trial from what was measured of it."""
    if trial.message:
        return None
    found = {}
    home = trial.thresholds.get(goal.points[0])
    if home is not None:
        found["placement"] = abs(home.volts - goal.target) / goal.lsb[goal.points[0]] - PLACEMENT_LSB
    if all(point in trial.thresholds for point in goal.points):
        found["tracking"] = tracking_excess(goal, {p: t.volts for p, t in trial.thresholds.items()})
    if trial.sigma_v is not None:
        found["mismatch"] = (trial.sigma_v - sigma_limit(goal, trial)) * 1000
    if trial.delay_ns is not None:
        delay, limit = trial.binding_edge(goal.delay_limits)
        found["delay"] = delay - limit
    if trial.column is not None:
        width, height = trial.column
        found["footprint"] = (goal.others_width + width) * max(goal.height, height) - goal.budget
    return optimizer.Violations(found)


def each(slots, batch_call, items, single_call):
    """A batch call, and on an ngspice or Magic failure the same call one item at a time.

    A tool fault is no failure of the items, so it stops the sizing."""
    try:
        return batch_call(items), []
    except ToolError:
        raise
    except ArumError:
        pass
    found, failed = [], []
    for item in items:
        try:
            found.append(single_call(item))
        except ToolError:
            raise
        except ArumError as error:
            found.append(None)
            failed.append((item, str(error)))
    return found, failed


def fail(trial, message):
    trial.message = message


def thresholds_at(kit, slots, trials, point, sweep, folder):
    """Threshold of every trial's cell at one point, a failed deck run again one cell a deck."""
    def batch(items):
        return slots.call(cellsweep.run, kit, [t.cell for t in items], point, sweep, folder, "cells")

    def single(item):
        return slots.call(cellsweep.run, kit, [item.cell], point, sweep,
                          os.path.join(folder, f"trial_{item.number:04d}"), "cells")[0]

    found, failed = each(slots, batch, trials, single)
    for trial, message in failed:
        fail(trial, message)
    return found


def solve_ratio(kit, slots, goal, trials, folder):
    """Secant steps on the width ratio at the placement point, one DC sweep of the batch a step."""
    home = goal.points[0]
    tolerance = PLACEMENT_LSB * goal.lsb[home]
    history = {t.number: [] for t in trials}
    pending = list(trials)
    for step in range(SECANT_STEPS):
        pending = [t for t in pending if not t.message]
        if not pending:
            return
        half, resolution = FIRST_SWEEP if step == 0 else FINE_SWEEP
        sweep = cellsweep.Sweep.around(goal.target, half, resolution)
        found = thresholds_at(kit, slots, pending, home, sweep, os.path.join(folder, f"ratio_{step + 1}"))
        following = []
        for trial, threshold in zip(pending, found):
            if threshold is None:
                continue
            trial.thresholds[home] = threshold
            trial.steps += 1
            x = ratio_x(trial.cell)
            history[trial.number].append((x, threshold.volts))
            residual = threshold.volts - goal.target
            if abs(residual) <= tolerance or step == SECANT_STEPS - 1:
                continue
            slope = goal.slope
            known = history[trial.number]
            if len(known) >= 2 and abs(known[-1][0] - known[-2][0]) > 1e-9:
                measured = (known[-1][1] - known[-2][1]) / (known[-1][0] - known[-2][0])
                if measured > 0 and threshold.ok:
                    slope = measured
            change = max(-LARGEST_STEP_X, min(LARGEST_STEP_X, -residual / slope))
            moved = cell_at(kit, goal, trial.total_um, x + change, trial.ln_um, trial.lp_um)
            if (moved.wn_um, moved.wp_um) == (trial.cell.wn_um, trial.cell.wp_um):
                continue
            trial.cell = moved
            try:
                bins.check_cell(kit, moved)
            except bins.BinError as error:
                fail(trial, f"out of bin: {error}")
                continue
            following.append(trial)
        pending = following


def delay_span(goal, trial):
    """The step bench's levels at the delay point, an end cell's own end taken from its own threshold."""
    low, high = goal.delay_span
    if goal.own_end is not None:
        own = trial.thresholds[DELAY_POINT].volts
        lsb = goal.lsb[DELAY_POINT]
        if goal.own_end == "low":
            low = own - lsb + BENCH_GRID_V
        else:
            high = own + lsb
    return low, high


def bench_span(first, last, count):
    """T1 - 1 LSB + 1 mV and T31 + 1 LSB from the end cells' thresholds at the delay point."""
    lsb = (last - first) / (count - 1)
    return first - lsb + BENCH_GRID_V, last + lsb


def delays(kit, slots, goal, trials, folder):
    def candidates(trial):
        low, high = delay_span(goal, trial)
        return [celldelay.Candidate(f"r{trial.number}", trial.cell, "rise", low, high),
                celldelay.Candidate(f"f{trial.number}", trial.cell, "fall", high, low)]

    def batch(items):
        every = [c for t in items for c in candidates(t)]
        found = celldelay.run(kit, every, folder, stop_ns=DELAY_STOP_NS, runner=slots.run_all)
        return [(found[f"r{t.number}"], found[f"f{t.number}"]) for t in items]

    def single(item):
        found = celldelay.run(kit, candidates(item), os.path.join(folder, f"trial_{item.number:04d}"),
                              stop_ns=DELAY_STOP_NS, runner=slots.run_all)
        return found[f"r{item.number}"], found[f"f{item.number}"]

    found, failed = each(slots, batch, trials, single)
    for trial, message in failed:
        fail(trial, message)
    for trial, pair in zip(trials, found):
        if pair is not None:
            trial.rise, trial.fall = pair


def corners(kit, slots, goal, trials, folder):
    others = [p for p in goal.points[1:] if any(p not in t.thresholds for t in trials)]

    def one(point):
        sweep = cellsweep.Sweep.around(goal.centres[point], *POINT_SWEEP)
        return thresholds_at(kit, slots, trials, point, sweep, os.path.join(folder, point.tag))

    with ThreadPoolExecutor(max_workers=max(1, len(others))) as pool:
        results = spice.gather([pool.submit(one, point) for point in others])
    for point, found in zip(others, results):
        for trial, threshold in zip(trials, found):
            if threshold is not None and not trial.message:
                trial.thresholds.setdefault(point, threshold)


def delay_point(kit, slots, goal, trials, folder):
    """Each trial's own threshold at the delay point, which sets the levels of its delay bench."""
    sweep = cellsweep.Sweep.around(goal.centres[DELAY_POINT], *POINT_SWEEP)
    found = thresholds_at(kit, slots, trials, DELAY_POINT, sweep, os.path.join(folder, DELAY_POINT.tag))
    for trial, threshold in zip(trials, found):
        if threshold is not None and not trial.message:
            trial.thresholds[DELAY_POINT] = threshold


def mismatch_groups(trials, copies):
    return [[trials[k] for k in group]
            for group in mismatch.grouped([t.cell for t in trials], copies, MC_INSTANCES)]


def sigmas(kit, slots, trials, copies, seed, folder):
    def group_run(number, group):
        where = os.path.join(folder, f"mc_{number:02d}")

        def batch(items):
            return slots.call(mismatch.copy_sigmas, kit, [t.cell for t in items], copies, seed, where, "mc")

        def single(item):
            return slots.call(mismatch.copy_sigmas, kit, [item.cell], copies, seed,
                              os.path.join(where, f"trial_{item.number:04d}"), "mc")[0]
        return each(slots, batch, group, single)

    groups = mismatch_groups(trials, copies)
    with ThreadPoolExecutor(max_workers=max(1, len(groups))) as pool:
        results = spice.gather([pool.submit(group_run, number, group)
                                for number, group in enumerate(groups, start=1)])
    for group, (found, failed) in zip(groups, results):
        for trial, message in failed:
            fail(trial, message)
        for trial, sigma in zip(group, found):
            if sigma is not None:
                trial.sigma_v = sigma


def columns(kit, slots, trials, folder):
    """Column of every trial, a failed Magic run drawn again one trial a run."""
    def batch(items):
        return slots.call(footprint.candidates, kit, [t.cell for t in items], folder)

    def single(item):
        return slots.call(footprint.candidates, kit, [item.cell],
                          os.path.join(folder, f"trial_{item.number:04d}"))[0]

    found, failed = each(slots, batch, trials, single)
    for trial, message in failed:
        fail(trial, f"footprint: {message}")
    for trial, column in zip(trials, found):
        if column is not None:
            trial.column = column


def evaluate(kit, slots, goal, trials, folder, copies, seed, forced=()):
    """Staged measures of a batch: placement, then delay, then the other points, mismatch and footprint.

    Trials in forced go on to the other points whatever their delay."""
    for trial in trials:
        if trial.cell is None:
            continue
        try:
            bins.check_cell(kit, trial.cell)
        except bins.BinError as error:
            fail(trial, f"out of bin: {error}")
    live = [t for t in trials if not t.message and t.cell is not None]
    solve_ratio(kit, slots, goal, live, folder)

    def holds(trial, *names):
        found = judge(goal, trial)
        return found is not None and all(found[n] is not None and found[n] <= 0 for n in names)

    placed = [t for t in live if not t.message and holds(t, "placement")]
    if placed:
        delay_point(kit, slots, goal, placed, folder)
        placed = [t for t in placed if not t.message]
    if placed:
        delays(kit, slots, goal, placed, os.path.join(folder, "delay"))
    timed = [t for t in placed if not t.message and (holds(t, "placement", "delay") or t.number in forced)]
    # a cell whose delay limit is out of reach is still sized on its other limits
    if not [t for t in timed if t.number not in forced]:
        timed = [t for t in placed if not t.message]
    if timed:
        corners(kit, slots, goal, timed, folder)
        sigmas(kit, slots, [t for t in timed if not t.message], copies, seed, os.path.join(folder, "mismatch"))
    matched = [t for t in timed if not t.message and holds(t, "placement", "delay", "mismatch")]
    if matched:
        columns(kit, slots, matched, os.path.join(folder, "footprint"))
    for trial in trials:
        trial.violations = judge(goal, trial)


def distributions(kit):
    from optuna.distributions import FloatDistribution

    return {"total": FloatDistribution(2 * kit.w_min, kit.w_max, log=True)}


def search(kit, slots, goal, trial_count, seed, copies, folder, progress=None):
    """Every trial of one cell's study, asked and told in batches."""
    import optuna
    from optuna.samplers import TPESampler
    from optuna.trial import TrialState

    if isinstance(trial_count, bool) or not isinstance(trial_count, int) or trial_count < 1:
        raise UsageError(f"--trials {trial_count}: at least one trial a cell is needed")
    optuna.logging.set_verbosity(optuna.logging.WARNING)

    # optuna 5 marks constraints_func as deprecated in favour of Trial.set_constraint; both reach the
    # same constrained TPE, and the warning would be printed once a cell
    warnings.filterwarnings("ignore", message=".*constraints_func.*", category=FutureWarning)
    sampler = TPESampler(seed=seed, multivariate=True,
                         constraints_func=lambda frozen: frozen.user_attrs["constraints"])
    study = optuna.create_study(direction="minimize", sampler=sampler)
    space = distributions(kit)
    # the pass 0 size, and the same with 1.5 times the area, whose sigma share is safer
    for scale in STARTS:
        total = min(max(goal.start_total * scale, space["total"].low), space["total"].high)
        study.enqueue_trial({"total": total})

    trials = []
    batch_number = 0
    while len(trials) < trial_count:
        batch_number += 1
        asked = [study.ask(space) for _ in range(min(BATCH, trial_count - len(trials)))]
        batch = []
        for item in asked:
            trial = Trial(item.number, item.params["total"], goal.family.ln, goal.family.lp)
            trial.cell = cell_at(kit, goal, trial.total_um, goal.start_x, trial.ln_um, trial.lp_um)
            batch.append(trial)
        # an end cell's drift is held against its own first trial, the family's cell as pass 0 sized it
        forced = (0,) if goal.anchor and batch_number == 1 else ()
        evaluate(kit, slots, goal, batch, os.path.join(folder, f"batch_{batch_number:02d}"), copies, seed,
                 forced=forced)
        if forced:
            first = next((t for t in batch if t.number == 0), None)
            if first is not None and all(p in first.thresholds and first.thresholds[p].ok for p in goal.points):
                goal.reference = {p: t.volts for p, t in first.thresholds.items()}
                for trial in batch:
                    trial.violations = judge(goal, trial)
        for item, trial in zip(asked, batch):
            if trial.violations is None:
                item.set_user_attr("failure", trial.message)
                study.tell(item, state=TrialState.FAIL)
                continue
            item.set_user_attr("constraints", trial.violations.told())
            study.tell(item, trial.area)
        trials += batch
        if progress:
            progress(goal.cell, len(trials), trial_count)
    return trials


@dataclass
class Plan:
    """What passes 1 and 2 start from: the family, the window and each cell's place, sigma and column."""
    family: scan.Family
    points: tuple
    low: float
    high: float
    thresholds: dict
    xs: list
    totals: list
    sigma_limits: list
    widths: list
    height: float
    delay_limits: list = None

    @property
    def count(self):
        return len(self.xs)

    def lsb(self, point):
        values = self.thresholds[point]
        return (values[-1] - values[0]) / (len(values) - 1)

    def slope(self, cell):
        values = self.thresholds[PLACEMENT]
        low, high = max(0, cell - 2), min(self.count - 1, cell)
        return (values[high] - values[low]) / (self.xs[high] - self.xs[low])

    def limits(self, cell):
        if self.delay_limits is None:
            return DELAY_LIMIT_NS, DELAY_LIMIT_NS
        return self.delay_limits[cell - 1]

    def share(self, lower):
        """The swap probability of cells lower and lower + 1 at their sigma shares and one LSB apart."""
        first, second = self.sigma_limits[lower - 1], self.sigma_limits[lower]
        return float(special.ndtr(-self.lsb(PLACEMENT) / math.sqrt(first ** 2 + second ** 2)))


def encoder_limits(rows, count):
    """Each cell's rising and falling delay limit: the settle time less its own encoder path and the margin.

    rows maps the thermometer input k to its (rising, falling) encoder delay in ns."""
    missing = [k for k in range(1, count + 1) if k not in rows]
    if missing:
        raise ArumError(f"the encoder delay table has no row for input t{missing[0]}")
    limits = []
    for k in range(1, count + 1):
        pair = tuple(SETTLE_NS - value - OUTPUT_MARGIN_NS for value in rows[k])
        if min(pair) <= 0:
            raise ArumError(f"the encoder takes {max(rows[k]):.3f} ns from t{k}, which leaves cell {k} no delay "
                            f"inside {SETTLE_NS} ns")
        limits.append(pair)
    return limits


@dataclass
class Sized:
    """One cell's chosen trial, the goal it was judged against, and every trial of its study."""
    goal: Goal
    chosen: Trial
    trials: list

    @property
    def feasible(self):
        return self.chosen.violations is not None and self.chosen.violations.feasible

    def value(self, point):
        return self.chosen.thresholds[point].volts


def others(plan, cell):
    return sum(w for k, w in enumerate(plan.widths, start=1) if k != cell)


def end_goal(plan, cell):
    index = cell - 1
    lsb = {p: plan.lsb(p) for p in plan.points}
    ss = plan.thresholds[DELAY_POINT]
    return Goal(cell=cell, family=plan.family, points=plan.points,
                target=plan.low if cell == 1 else plan.high, lsb=lsb,
                centres={p: plan.thresholds[p][index] for p in plan.points},
                sigma_limit=plan.sigma_limits[index],
                delay_span=bench_span(ss[0], ss[-1], plan.count),
                start_x=plan.xs[index], start_total=plan.totals[index], slope=plan.slope(cell),
                others_width=others(plan, cell), height=plan.height, delay_limits=plan.limits(cell),
                reference={p: plan.thresholds[p][index] for p in plan.points}, anchor=True,
                own_end="low" if cell == 1 else "high")


def lines_of(first, last, points, count):
    """Endpoint line of every point from the two end cells: (value at cell 1, LSB)."""
    return {p: (first[p], (last[p] - first[p]) / (count - 1)) for p in points}


def on_line(lines, cell):
    return {p: a + b * (cell - 1) for p, (a, b) in lines.items()}


def neighbours(plan, cell, below, below_sigma, above=None, above_sigma=None):
    """The pairs that cell closes: with the cell below, and for the cell under the last also with the last."""
    found = [Pair(below[PLACEMENT], below_sigma, plan.share(cell - 1))]
    if above is not None:
        found.append(Pair(above[PLACEMENT], above_sigma, plan.share(cell), above=True))
    return tuple(found)


def inner_goal(plan, cell, lines, below=None, above=None, below_sigma=None, above_sigma=None):
    index = cell - 1
    line = on_line(lines, cell)
    lsb = {p: b for p, (_, b) in lines.items()}
    ss_first, ss_lsb = lines[DELAY_POINT]
    below = below if below is not None else on_line(lines, cell - 1)
    below_sigma = below_sigma if below_sigma is not None else plan.sigma_limits[index - 1]
    return Goal(cell=cell, family=plan.family, points=plan.points, target=line[PLACEMENT], lsb=lsb,
                centres=line, sigma_limit=plan.sigma_limits[index],
                delay_span=bench_span(ss_first, ss_first + (plan.count - 1) * ss_lsb, plan.count),
                start_x=plan.xs[index], start_total=plan.totals[index], slope=plan.slope(cell),
                others_width=others(plan, cell), height=plan.height, delay_limits=plan.limits(cell), line=line,
                below=below, above=above,
                pairs=neighbours(plan, cell, below, below_sigma, above, above_sigma))


def complete(kit, slots, goal, trial, folder, copies, seed):
    """Every figure of a chosen trial that staging left out, so that a cell that misses still has them."""
    if trial.message:
        return
    if DELAY_POINT not in trial.thresholds:
        delay_point(kit, slots, goal, [trial], folder)
    if trial.delay_ns is None and not trial.message:
        delays(kit, slots, goal, [trial], os.path.join(folder, "delay"))
    missing = [p for p in goal.points if p not in trial.thresholds]
    if missing and not trial.message:
        corners(kit, slots, replace(goal, points=(goal.points[0],) + tuple(missing)), [trial], folder)
    if trial.sigma_v is None and not trial.message:
        sigmas(kit, slots, [trial], copies, seed, os.path.join(folder, "mismatch"))
    if trial.column is None and not trial.message:
        columns(kit, slots, [trial], os.path.join(folder, "footprint"))
    trial.violations = judge(goal, trial)


def beyond_sweep(trial):
    return [point for point, threshold in trial.thresholds.items() if not threshold.ok]


def measure_whole(kit, slots, goal, trial, folder):
    """Thresholds that lay beyond their sweep, measured again with vin from 0 V to the supply.

    The study takes the sweep end as a finite violation, but the chosen trial's thresholds go into the
    sizes file and into the goals of the cells around it, so each of them must be a measurement."""
    for point in beyond_sweep(trial):
        sweep = cellsweep.Sweep(0.0, kit.vdd, WHOLE_STEP)
        found = thresholds_at(kit, slots, [trial], point, sweep, os.path.join(folder, f"whole_{point.tag}"))[0]
        if trial.message:
            break
        if not found.ok:
            fail(trial, f"cell {goal.cell}: t does not cross {kit.vdd / 2:g} V for vin from 0 to {kit.vdd:g} V at "
                        f"{point.name}, so its threshold there cannot be measured")
            break
        trial.thresholds[point] = found
        if point == DELAY_POINT and goal.own_end is not None:
            # an end cell's delay bench starts from its own threshold at this point
            trial.rise = trial.fall = None
    trial.violations = judge(goal, trial)


def pick(kit, slots, goal, trials, folder, copies, seed):
    for trial in trials:
        trial.violations = judge(goal, trial)
    # a best trial that misses is measured in full, and one that ngspice or Magic cannot finish
    # gives way to the next. One with a threshold beyond its sweep is measured again and the
    # choice is made afresh.
    while True:
        chosen = optimizer.choose(trials)
        if chosen is None:
            return None
        where = os.path.join(folder, f"complete_{chosen.number:04d}")
        if not chosen.violations.feasible:
            complete(kit, slots, goal, chosen, where, copies, seed)
            if chosen.violations is None:
                continue
        if not beyond_sweep(chosen):
            return chosen
        measure_whole(kit, slots, goal, chosen, where)


def run(kit, plan, trial_count, seed, copies, jobs, work, out=None, say=None, cells=None, fixed=None,
        fixed_sigmas=None, slots=None):
    """Pass 1 and pass 2: the chosen trial of every cell, in cell order, and the ngspice run count.

    cells limits the sizing to those inner cells, held against the others of fixed (a list of Sized
    thresholds by cell) and fixed_sigmas (their sigmas in volts) instead of sizing them."""
    say = say or (lambda text: None)
    slots = slots or Slots(kit, jobs)
    count = plan.count
    done = {}
    lock = threading.Lock()

    def progress(cell, finished, total):
        with lock:
            say(f"cell {cell:2d}: {finished}/{total} trials, {slots.runs} runs so far")

    def choose(goal, trials):
        chosen = pick(kit, slots, goal, trials, os.path.join(work, f"cell_{goal.cell:02d}"), copies, seed)
        if chosen is None:
            raise spice.SpiceError(f"cell {goal.cell}: ngspice failed on every trial; first: {trials[0].message}")
        return chosen

    def study(goal):
        return search(kit, slots, goal, trial_count, seed + goal.cell, copies,
                      os.path.join(work, f"cell_{goal.cell:02d}"), progress)

    # pass 1
    if cells is None:
        with ThreadPoolExecutor(max_workers=2) as pool:
            goals = [end_goal(plan, 1), end_goal(plan, count)]
            for goal, trials in zip(goals, spice.gather([pool.submit(study, goal) for goal in goals])):
                done[goal.cell] = Sized(goal, choose(goal, trials), trials)
        first, last = (done[1], done[count])
        lines = lines_of({p: first.value(p) for p in plan.points}, {p: last.value(p) for p in plan.points},
                         plan.points, count)
        inner = list(range(2, count))
    else:
        lines = lines_of(fixed[1], fixed[count], plan.points, count)
        inner = list(cells)

    # pass 2
    events = {k: threading.Event() for k in range(1, count + 1)}
    for k in done:
        events[k].set()

    def thresholds_of(cell):
        if cell in done:
            return {p: done[cell].value(p) for p in plan.points}
        if fixed is None or cell not in fixed:
            raise spice.SpiceError(f"cell {cell} was not sized, so the cells above it have no cell below")
        return fixed[cell]

    def sigma_of(cell):
        if cell in done:
            return done[cell].chosen.sigma_v
        return fixed_sigmas[cell]

    def second(cell):
        above = above_sigma = None
        if cell == count - 1 or (cells is not None and cell + 1 not in inner):
            above, above_sigma = thresholds_of(cell + 1), sigma_of(cell + 1)
        told_below = told_sigma = None
        if cells is not None and cell - 1 not in inner:
            told_below, told_sigma = fixed[cell - 1], fixed_sigmas[cell - 1]
        try:
            goal = inner_goal(plan, cell, lines, below=told_below, above=above, below_sigma=told_sigma,
                              above_sigma=above_sigma)
            trials = study(goal)
            if cell - 1 in inner:
                events[cell - 1].wait()
            below = thresholds_of(cell - 1)
            final = replace(goal, below=below,
                            pairs=neighbours(plan, cell, below, sigma_of(cell - 1), above, above_sigma))
            chosen = choose(final, trials)
            with lock:
                done[cell] = Sized(final, chosen, trials)
        finally:
            events[cell].set()
        return cell

    with ThreadPoolExecutor(max_workers=max(1, len(inner))) as pool:
        spice.gather([pool.submit(second, cell) for cell in inner])
    return done, slots
