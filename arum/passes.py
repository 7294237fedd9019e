import math
import os
import threading
import warnings
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field, replace

from . import bins, celldelay, cellsweep, footprint, mismatch, optimizer, scan, spice
from .errors import ArumError, ToolError, UsageError
from .sizes import CellSize, fingers

PLACEMENT = scan.Point("tt", 27)
DELAY_POINT = scan.Point("ss", 125)

PLACEMENT_LSB = 0.05
INL_LSB = 0.85
STEP_LSB = 0.35

# no encoder delay table exists yet, so every cell is held to the end-cell item of the timing budget
DELAY_LIMIT_NS = 1.25
DELAY_STOP_NS = 5.0

SECANT_STEPS = 3
BATCH = 32
BAND = (0.8, 1.6)
FIRST_SWEEP = (0.1, 0.00025)
FINE_SWEEP = (0.02, 0.0001)
POINT_SWEEP = (0.1, 0.00025)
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
    delay_limit: float = DELAY_LIMIT_NS
    line: dict = None
    below: dict = None
    above: dict = None
    reference: dict = None
    anchor: bool = False
    hold_lengths: bool = False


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


def band(kit, flavour, length, hold=False):
    """Lengths searched for one device: -20% to +60% on the grid, never under the flavour's least L."""
    if hold:
        return length, length
    least = max(kit.l_min, flavour.l_min)
    low = max(least, kit.snap(math.ceil(length * BAND[0] / kit.grid - 1e-9) * kit.grid))
    high = kit.snap(math.floor(length * BAND[1] / kit.grid + 1e-9) * kit.grid)
    return low, max(low, high)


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
        found["mismatch"] = (trial.sigma_v - goal.sigma_limit) * 1000
    if trial.delay_ns is not None:
        found["delay"] = trial.delay_ns - goal.delay_limit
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


def delays(kit, slots, goal, trials, folder):
    start, end = goal.delay_span

    def candidates(trial):
        return [celldelay.Candidate(f"r{trial.number}", trial.cell, "rise", start, end),
                celldelay.Candidate(f"f{trial.number}", trial.cell, "fall", end, start)]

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
    others = [p for p in goal.points if p != goal.points[0]]

    def one(point):
        sweep = cellsweep.Sweep.around(goal.centres[point], *POINT_SWEEP)
        return thresholds_at(kit, slots, trials, point, sweep, os.path.join(folder, point.tag))

    with ThreadPoolExecutor(max_workers=max(1, len(others))) as pool:
        results = spice.gather([pool.submit(one, point) for point in others])
    for point, found in zip(others, results):
        for trial, threshold in zip(trials, found):
            if threshold is not None and not trial.message:
                trial.thresholds[point] = threshold


def mismatch_groups(trials, copies):
    groups, current, size = [], [], 0
    for trial in trials:
        count = mismatch.instances(trial.cell, copies)
        if current and size + count > MC_INSTANCES:
            groups.append(current)
            current, size = [], 0
        current.append(trial)
        size += count
    if current:
        groups.append(current)
    return groups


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
        delays(kit, slots, goal, placed, os.path.join(folder, "delay"))
    timed = [t for t in placed if not t.message and (holds(t, "placement", "delay") or t.number in forced)]
    if timed:
        corners(kit, slots, goal, timed, folder)
        sigmas(kit, slots, [t for t in timed if not t.message], copies, seed, os.path.join(folder, "mismatch"))
    matched = [t for t in timed if not t.message and holds(t, "placement", "delay", "mismatch")]
    if matched:
        columns(kit, slots, matched, os.path.join(folder, "footprint"))
    for trial in trials:
        trial.violations = judge(goal, trial)


def distributions(kit, goal):
    from optuna.distributions import FloatDistribution

    nfet, pfet = kit.flavour(goal.family.nfet), kit.flavour(goal.family.pfet)
    ln = band(kit, nfet, goal.family.ln, goal.hold_lengths)
    lp = band(kit, pfet, goal.family.lp, goal.hold_lengths)
    return {"total": FloatDistribution(2 * kit.w_min, kit.w_max, log=True),
            "ln": FloatDistribution(ln[0], ln[1], step=kit.grid) if ln[1] > ln[0] else FloatDistribution(ln[0], ln[1]),
            "lp": FloatDistribution(lp[0], lp[1], step=kit.grid) if lp[1] > lp[0] else FloatDistribution(lp[0], lp[1])}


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
    space = distributions(kit, goal)
    # the pass 0 size, and the same with 1.5 times the area, since a sigma from 40 copies is good to
    # about 11 %
    for scale in STARTS:
        total = min(max(goal.start_total * scale, space["total"].low), space["total"].high)
        study.enqueue_trial({"total": total, "ln": goal.family.ln, "lp": goal.family.lp})

    trials = []
    batch_number = 0
    while len(trials) < trial_count:
        batch_number += 1
        asked = [study.ask(space) for _ in range(min(BATCH, trial_count - len(trials)))]
        batch = []
        for item in asked:
            trial = Trial(item.number, item.params["total"], kit.snap(item.params["ln"]),
                          kit.snap(item.params["lp"]))
            x = goal.start_x + math.log(trial.lp_um / goal.family.lp) - math.log(trial.ln_um / goal.family.ln)
            trial.cell = cell_at(kit, goal, trial.total_um, x, trial.ln_um, trial.lp_um)
            batch.append(trial)
        # an end cell's drift is held against its own first trial, the family's cell as pass 0 sized it
        forced = (0,) if goal.anchor and batch_number == 1 else ()
        evaluate(kit, slots, goal, batch, os.path.join(folder, f"batch_{batch_number:02d}"), copies, seed,
                 forced=forced)
        if forced:
            first = next((t for t in batch if t.number == 0), None)
            if first is not None and all(p in first.thresholds for p in goal.points):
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
    lengths: list = None

    @property
    def count(self):
        return len(self.xs)

    def lsb(self, point):
        values = self.thresholds[point]
        return (values[-1] - values[0]) / (len(values) - 1)

    def family_of(self, cell):
        if self.lengths is None:
            return self.family
        ln, lp = self.lengths[cell - 1]
        return replace(self.family, ln=ln, lp=lp)

    def slope(self, cell):
        values = self.thresholds[PLACEMENT]
        low, high = max(0, cell - 2), min(self.count - 1, cell)
        return (values[high] - values[low]) / (self.xs[high] - self.xs[low])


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


def end_goal(plan, cell, hold_lengths=False):
    index = cell - 1
    lsb = {p: plan.lsb(p) for p in plan.points}
    ss = plan.thresholds[DELAY_POINT]
    return Goal(cell=cell, family=plan.family_of(cell), points=plan.points,
                target=plan.low if cell == 1 else plan.high, lsb=lsb,
                centres={p: plan.thresholds[p][index] for p in plan.points},
                sigma_limit=plan.sigma_limits[index],
                delay_span=(ss[0] - lsb[DELAY_POINT], ss[-1] + lsb[DELAY_POINT]),
                start_x=plan.xs[index], start_total=plan.totals[index], slope=plan.slope(cell),
                others_width=others(plan, cell), height=plan.height,
                reference={p: plan.thresholds[p][index] for p in plan.points}, anchor=True,
                hold_lengths=hold_lengths)


def lines_of(first, last, points, count):
    """Endpoint line of every point from the two end cells: (value at cell 1, LSB)."""
    return {p: (first[p], (last[p] - first[p]) / (count - 1)) for p in points}


def on_line(lines, cell):
    return {p: a + b * (cell - 1) for p, (a, b) in lines.items()}


def inner_goal(plan, cell, lines, below=None, above=None, hold_lengths=False):
    index = cell - 1
    line = on_line(lines, cell)
    lsb = {p: b for p, (_, b) in lines.items()}
    ss_first, ss_lsb = lines[DELAY_POINT]
    return Goal(cell=cell, family=plan.family_of(cell), points=plan.points, target=line[PLACEMENT], lsb=lsb,
                centres=line, sigma_limit=plan.sigma_limits[index],
                delay_span=(ss_first - ss_lsb, ss_first + plan.count * ss_lsb),
                start_x=plan.xs[index], start_total=plan.totals[index], slope=plan.slope(cell),
                others_width=others(plan, cell), height=plan.height, line=line,
                below=below if below is not None else on_line(lines, cell - 1), above=above,
                hold_lengths=hold_lengths)


def complete(kit, slots, goal, trial, folder, copies, seed):
    """Every figure of a chosen trial that staging left out, so that a cell that misses still has them."""
    if trial.message:
        return
    if trial.delay_ns is None:
        delays(kit, slots, goal, [trial], os.path.join(folder, "delay"))
    missing = [p for p in goal.points if p not in trial.thresholds]
    if missing and not trial.message:
        corners(kit, slots, replace(goal, points=(goal.points[0],) + tuple(missing)), [trial], folder)
    if trial.sigma_v is None and not trial.message:
        sigmas(kit, slots, [trial], copies, seed, os.path.join(folder, "mismatch"))
    if trial.column is None and not trial.message:
        columns(kit, slots, [trial], os.path.join(folder, "footprint"))
    trial.violations = judge(goal, trial)


def pick(kit, slots, goal, trials, folder, copies, seed):
    for trial in trials:
        trial.violations = judge(goal, trial)
    # a best trial that misses is measured in full, and one that ngspice or Magic cannot finish
    # gives way to the next
    while True:
        chosen = optimizer.choose(trials)
        if chosen is None or chosen.violations.feasible:
            return chosen
        complete(kit, slots, goal, chosen, os.path.join(folder, f"complete_{chosen.number:04d}"), copies, seed)
        if chosen.violations is not None:
            return chosen


def run(kit, plan, trial_count, seed, copies, jobs, work, out=None, say=None, cells=None, fixed=None,
        hold_lengths=False, slots=None):
    """Pass 1 and pass 2: the chosen trial of every cell, in cell order, and the ngspice run count.

    cells limits the sizing to those inner cells, held against the others of fixed (a list of Sized
    thresholds by cell) instead of sizing them."""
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
            goals = [end_goal(plan, 1, hold_lengths), end_goal(plan, count, hold_lengths)]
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

    def second(cell):
        above = thresholds_of(count) if cell == count - 1 else None
        if cells is not None and cell + 1 not in inner:
            above = fixed[cell + 1]
        told_below = fixed[cell - 1] if cells is not None and cell - 1 not in inner else None
        try:
            goal = inner_goal(plan, cell, lines, below=told_below, above=above, hold_lengths=hold_lengths)
            trials = study(goal)
            if cell - 1 in inner:
                events[cell - 1].wait()
            final = replace(goal, below=thresholds_of(cell - 1))
            chosen = choose(final, trials)
            with lock:
                done[cell] = Sized(final, chosen, trials)
        finally:
            events[cell].set()
        return cell

    with ThreadPoolExecutor(max_workers=max(1, len(inner))) as pool:
        spice.gather([pool.submit(second, cell) for cell in inner])
    return done, slots
