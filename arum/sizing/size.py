import math
import os
import sys
import time
from dataclasses import dataclass, field, replace

from .. import output as output_folder
from ..errors import CheckError, UsageError
from . import scan, window
from .budget import YIELD_BUDGET
from .scan import DELAY_POINT, PLACEMENT

LEAST_COPIES = 200
CURRENT_POINT = scan.Point("ff", 125)


@dataclass
class Options:
    kit: object
    family: object = None
    span: tuple = None
    fixed: bool = False
    points: tuple = None
    mc: int = 40
    copies: int = LEAST_COPIES
    seed: int = 7
    jobs: int = 1
    work: str = os.path.join("runs", "size")
    report: str = None
    length_step: float = scan.LENGTH_STEP
    command: str = "arum size"
    last_pass: int = 2
    trials: int = 200
    output: str = None
    width_only: bool = False


@dataclass
class Outcome:
    families: list = field(default_factory=list)
    windows: int = 0
    passing: list = field(default_factory=list)
    timed: list = field(default_factory=list)
    chosen: object = None
    coefficients: list = field(default_factory=list)
    split: object = None
    least_areas: list = field(default_factory=list)
    predicted: list = field(default_factory=list)
    footprint: object = None
    conflict: list = field(default_factory=list)
    runs: int = 0
    seconds: float = 0.0
    delays: dict = field(default_factory=dict)
    failures: list = field(default_factory=list)
    held_misses: list = field(default_factory=list)
    unswitched: list = field(default_factory=list)
    sized: dict = field(default_factory=dict)
    lines: dict = field(default_factory=dict)
    currents: list = field(default_factory=list)
    built: object = None
    built_conflict: list = field(default_factory=list)
    pass_seconds: float = 0.0
    pass_runs: int = 0
    rows: list = field(default_factory=list)
    encoder_table: str = None
    block: object = None
    rate: float = None
    swap_total: float = None


def check(options):
    kit = options.kit
    if kit.name != "sky130":
        raise UsageError(f"arum size is built for sky130 in this release; kit {kit.name} has no cell delay "
                         "bench yet")
    if isinstance(options.trials, bool) or not isinstance(options.trials, int) or options.trials < 1:
        raise UsageError(f"--trials {options.trials}: at least one trial a cell is needed")
    if options.last_pass not in (0, 2):
        raise UsageError(f"--pass {options.last_pass}: give 0 to stop after the family and window, or 2 to "
                         "size every cell")
    if isinstance(options.copies, bool) or not isinstance(options.copies, int) or options.copies < LEAST_COPIES:
        raise UsageError(f"--copies {options.copies}: at least {LEAST_COPIES} mismatch copies are needed, because "
                         "a sigma from fewer is too uncertain for the yield split")
    if isinstance(options.mc, bool) or not isinstance(options.mc, int) or options.mc < 0:
        raise UsageError(f"--mc {options.mc}: give the count of whole-block Monte Carlo runs, or 0 for none")
    if options.jobs < 1:
        raise UsageError(f"--jobs {options.jobs}: at least one ngspice run is needed")
    if not 0.01 <= options.length_step <= 0.5 or abs(options.length_step / kit.grid
                                                           - round(options.length_step / kit.grid)) > 1e-6:
        raise UsageError(f"--length-step {options.length_step:g}: must be 0.01 to 0.5 um on the "
                         f"{kit.grid * 1000:g} nm grid")
    if options.span is not None:
        low, high = options.span
        if not low < high:
            raise UsageError(f"--range {low:g}:{high:g}: the low end must be below the high end")
        if not (0 < low and high < kit.vdd):
            raise UsageError(f"--range {low:g}:{high:g}: both ends must lie between the rails, 0 and "
                             f"{kit.vdd:g} V")
        if not options.fixed and high - low < min(window.SPANS) - 1e-9:
            raise UsageError(f"--range {low:g}:{high:g} is {high - low:.3f} V wide and holds no window of "
                             f"{spans_text()} V")
    if options.fixed and options.span is None:
        raise UsageError("--fixed-range needs a range, given as --fixed-range LOW:HIGH or with --range")
    points = options.points or scan.sizing_points(kit)
    if options.last_pass == 2 and set(points) != set(scan.sizing_points(kit)):
        raise UsageError("--points is for a short scan with --pass 0; the sizes file holds every cell at all "
                         f"{len(scan.sizing_points(kit))} points, so passes 1 and 2 run at all of them")
    for needed in (PLACEMENT, DELAY_POINT):
        if needed not in points:
            raise UsageError(f"--points must hold {needed.process}:{needed.temp:g}, where the window is "
                             "placed and the end cells are timed")
    return points


def spans_text():
    return ", ".join(f"{v:g}" for v in window.SPANS[:-1]) + f" or {window.SPANS[-1]:g}"


def default_report(kit):
    return os.path.join("doc", f"sizing_{kit.folder}.rst")


def default_output(kit):
    return os.path.join("designs", kit.folder, "sizes.csv")


def partial(options):
    """The options of a run that does not size the whole design its own way."""
    given = [("--pass 0", options.last_pass == 0), ("--points", options.points),
             ("--width-only", options.width_only), ("--family", options.family and not options.width_only),
             ("--range or --fixed-range", options.span)]
    return [name for name, value in given if value]


def committed(path, what, options, cut):
    """Stop with exit 2 unless this run may replace the committed file at path, which it writes by default."""
    if not os.path.exists(path):
        if cut:
            hint = "give --output FILE (the report goes beside it) or --report FILE" if what == "report" else \
                "give --output FILE"
            raise UsageError(f"{path} is the {what} of the full sizing, and a run with {', '.join(cut)} does not "
                             f"write it; {hint}")
        return
    recorded = output_folder.written_by(path)
    from ..cli import parse_command, same_run

    if recorded is not None and same_run(recorded, options.command):
        return
    # the seed and --cell write sizes that the full sizing replaces
    earlier = parse_command(recorded) if recorded is not None else None
    if what == "sizes file" and not cut and earlier is not None and (earlier.command != "size" or earlier.cell):
        return
    named = f"written by `{recorded}`" if recorded else "whose first line names no command"
    hint = "give --output FILE (the report goes beside it) or --report FILE" if what == "report" else \
        "give --output FILE"
    raise UsageError(f"{path} is the committed {what}, {named}, and only that command replaces it; {hint}")


def outputs(options):
    """The sizes file and the report of a run, each checked before any work starts."""
    kit = options.kit
    cut = partial(options)
    sizes_path = None if options.last_pass == 0 else options.output or default_output(kit)
    if options.report:
        report_path = options.report
    elif options.output:
        report_path = os.path.join(os.path.dirname(options.output), os.path.basename(default_report(kit)))
    else:
        report_path = default_report(kit)
        committed(report_path, "report", options, cut)
    named = "--report" if options.report else "--output"
    if cut and (options.report or options.output) and same_file(report_path, default_report(kit)):
        raise UsageError(f"{named} {options.report or options.output}: the committed report {report_path} is not "
                         f"written by a run with {', '.join(cut)}")
    if sizes_path is not None and not options.output:
        committed(sizes_path, "sizes file", options, cut)
    if sizes_path is not None:
        output_folder.writable(sizes_path, "--output")
    output_folder.writable(report_path, named)
    return sizes_path, report_path


def same_file(first, second):
    return os.path.abspath(first) == os.path.abspath(second)


def fitting(kit, x, scale):
    """The scale, at most the one that keeps the stronger device inside the kit's widest W."""
    widest = kit.w_max / (kit.w_min * math.exp(abs(x)))
    return max(1.0, min(scale, widest * 0.999))


def width_only_family(kit):
    """NFET:LN:PFET:LP of the kit's first nfet and pfet, each at its least length."""
    nfet, pfet = kit.nfets[0], kit.pfets[0]
    return (f"{nfet.short}:{max(kit.l_min, nfet.l_min):g}:{pfet.short}:{max(kit.l_min, pfet.l_min):g}")


def say(text, out):
    print(text, file=out, flush=True)


def progress_counter(total, what, out, started):
    done = []

    def step(name):
        done.append(name)
        if len(done) == total or len(done) % max(1, total // 10) == 0:
            say(f"{what}: {len(done)}/{total} ngspice runs, {time.monotonic() - started:.0f} s", out)
    return step


def end_cells(kit, chosen_windows):
    """Delay candidates of both end cells of every window, at the delay point's own LSB."""
    from .celldelay import Candidate

    candidates = {}
    keys = {}
    for item in chosen_windows:
        values = item.thresholds[DELAY_POINT]
        first, last = values[0], values[-1]
        lsb = (last - first) / (len(values) - 1)
        for cell, edge, start, end in ((1, "fall", last + lsb, first - lsb),
                                       (len(values), "rise", first - lsb, last + lsb)):
            size = scan.cell_size(kit, item.family, item.xs[cell - 1], cell=cell,
                                  target=item.low + item.span * (cell - 1) / (len(values) - 1))
            key = (size.nfet, size.wn_um, size.ln_um, size.pfet, size.wp_um, size.lp_um, edge,
                   round(start, 4), round(end, 4))
            if key not in candidates:
                candidates[key] = Candidate(f"c{len(candidates) + 1:05d}", size, edge, start, end)
            keys[(id(item), cell)] = key
    return candidates, keys


def timed_windows(windows, delays, keys):
    """Windows with both end-cell delays, and those with an end cell that never switched."""
    timed = []
    unswitched = []
    for item in windows:
        first = delays[keys[(id(item), 1)]]
        last = delays[keys[(id(item), len(item.xs))]]
        failed = [d for d in (first, last) if d.status != "ok"]
        if failed:
            unswitched.append((item, failed[0].status))
        else:
            timed.append(window.Timed(item, first.ns, last.ns))
    return timed, unswitched


def run(options, out=None):
    from . import budget, celldelay, footprint, mismatch, report

    out = out or sys.stdout
    kit = options.kit
    points = check(options)
    families = [options.family] if options.family else \
        scan.families(kit, step=options.length_step)
    options.output, report_path = outputs(options)
    work = output_folder.folder(os.path.join(options.work, kit.folder), "--work")
    if options.output is None:
        say(f"arum size: --pass 0 writes the report {report_path} with its plots, and no sizes file", out)
    else:
        say(f"arum size: writes {options.output} and the report {report_path} with its plots", out)
    started = time.monotonic()
    outcome = Outcome(families=families)

    # pass 0 scan
    scan_runs = len(points) * len(scan.groups(families))
    say(f"arum size: {len(families)} families at {len(points)} points, {scan_runs} ngspice runs", out)
    curves, runner = scan.run(kit, families, points, os.path.join(work, "scan"), jobs=options.jobs,
                              progress=progress_counter(scan_runs, "scan", out, started))
    outcome.runs += runner.runs
    outcome.failures = runner.failures
    for failure in runner.failures:
        say(f"scan: {failure.family.label} um, segment {' '.join(str(v) for v in failure.segment)} left out, "
            f"no operating point at {failure.point.name}", out)

    # windows
    ordered = (PLACEMENT,) + tuple(p for p in points if p != PLACEMENT)
    every = []
    beyond = []
    for family in families:
        if family not in curves:
            continue
        try:
            every += window.windows(curves[family], ordered, fixed=options.span if options.fixed else None,
                                    inside=None if options.fixed else options.span)
        except window.OutOfReach as error:
            beyond.append(error)
    if beyond and not every:
        raise min(beyond, key=lambda error: error.shortfall)
    if beyond:
        say(f"windows: {len(beyond)} families left out, because the window held by --fixed-range lies outside "
            f"their reach at {PLACEMENT.name}", out)
    if options.span and not every and curves:
        reaches = [window.Table(item, (PLACEMENT,)).reach(PLACEMENT) for item in curves.values()]
        low, high = min(r[0] for r in reaches), max(r[1] for r in reaches)
        raise UsageError(f"--range {options.span[0]:g}:{options.span[1]:g}: no window of {spans_text()} V lies "
                         f"inside both the range and the reach of a family at {PLACEMENT.name}, which runs from "
                         f"{low:.4f} V to {high:.4f} V")
    outcome.windows = len(every)
    meeting = window.passing(every)
    if options.fixed:
        # a held window goes on whatever its figures, and the command exits 1 at the end if it misses
        outcome.passing = every
        met = {id(item) for item in meeting}
        outcome.held_misses = [item for item in every if id(item) not in met]
        for item in every:
            state = "meets" if id(item) in met else "misses"
            say(f"window held by --fixed-range: {item.family.label} um, {item.label}, worst DNL {item.dnl:.3f} LSB "
                f"at {item.dnl_point.name}, worst INL {item.inl:.3f} LSB at {item.inl_point.name}; it {state} "
                f"the limits of {window.DNL_MAX} and {window.INL_MAX} LSB", out)
    else:
        outcome.passing = meeting
        say(f"windows: {len(every)} in all, {len(meeting)} with INL at most {window.INL_MAX} LSB and "
            f"DNL at most {window.DNL_MAX} LSB at every point", out)
    if not outcome.passing:
        outcome.seconds = time.monotonic() - started
        report.write(report_path, options, outcome, points)
        say(f"arum size: no window meets the INL and DNL limits; see {report_path}", out)
        return 1

    # end-cell delay
    candidates, keys = end_cells(kit, outcome.passing)
    decks = -(-len(candidates) // celldelay.BATCH)
    say(f"end cells: {len(candidates)} at ss, 125 C in {decks} ngspice runs", out)
    delays = celldelay.run(kit, list(candidates.values()), os.path.join(work, "delay"), jobs=options.jobs)
    outcome.runs += decks
    outcome.delays = {key: delays[item.key] for key, item in candidates.items()}
    outcome.timed, outcome.unswitched = timed_windows(outcome.passing, outcome.delays, keys)
    if outcome.unswitched:
        say(f"end cells: {len(outcome.unswitched)} windows left out, because an end cell did not switch "
            f"({outcome.unswitched[0][1]})", out)
    least = 0.0 if options.fixed else window.LEAST_RANGE
    outcome.chosen = window.pick(outcome.timed, PLACEMENT, least_range=least)
    if outcome.chosen is None:
        outcome.seconds = time.monotonic() - started
        report.write(report_path, options, outcome, points)
        say(f"arum size: no passing window has {window.LEAST_RANGE} V of range at tt, 27 C; see {report_path}",
            out)
        return 1
    chosen = outcome.chosen.window
    say(f"chosen: {chosen.family.label} um, {chosen.label}, DNL {chosen.dnl:.3f} LSB, INL {chosen.inl:.3f} LSB, "
        f"end cells {outcome.chosen.cell1_ns:.2f} ns and {outcome.chosen.cell31_ns:.2f} ns", out)

    # mismatch coefficients at two sizes
    count = len(chosen.xs)
    by_scale = [[scan.cell_size(kit, chosen.family, chosen.xs[k], scale=fitting(kit, chosen.xs[k], scale),
                                cell=k + 1)
                 for k in range(count)] for scale in mismatch.SCALES]
    groups = mismatch.groups_needed(by_scale, options.copies)
    say(f"mismatch: {options.copies} copies of every cell at tt, 27 C, in {groups} ngspice runs, seeds "
        f"{options.seed} to {options.seed + groups - 1}", out)
    outcome.coefficients = mismatch.copy_coefficients(kit, by_scale, options.copies, os.path.join(work, "mismatch"),
                                                      seed=options.seed, jobs=options.jobs,
                                                      progress=progress_counter(groups, "mismatch", out, started))
    outcome.runs += groups

    # yield split
    outcome.least_areas = [item.gate_area_um2 for item in by_scale[0]]
    lsb = chosen.lsb(PLACEMENT)
    outcome.split = budget.split([c.value for c in outcome.coefficients], lsb, YIELD_BUDGET,
                                 least_areas=outcome.least_areas)
    for k, (least_area, area) in enumerate(zip(outcome.least_areas, outcome.split.areas)):
        scale = fitting(kit, chosen.xs[k], max(1.0, area / least_area))
        outcome.predicted.append(scan.cell_size(kit, chosen.family, chosen.xs[k], scale=scale, cell=k + 1,
                                                target=chosen.low + chosen.span * k / (count - 1)))
    say(f"yield split: {outcome.split.total * 100:.2f}% summed swap probability, "
        f"{outcome.split.area:.1f} um2 of gate", out)
    for k, (sigma, area) in enumerate(zip(outcome.split.sigmas, outcome.split.areas), start=1):
        say(f"  cell {k:2d}: sigma limit {sigma * 1000:.2f} mV, predicted gate area {area:.2f} um2", out)

    # footprint
    outcome.footprint = footprint.columns(kit, outcome.predicted, os.path.join(work, "footprint"))
    outcome.conflict = footprint.over_budget(outcome.footprint)
    say(f"footprint: {outcome.footprint.total_um2:.1f} um2 against {footprint.BUDGET_UM2:g} um2", out)
    status = 0
    if options.last_pass == 2 and not outcome.conflict:
        status = cells_pass(options, outcome, points, work, out)
    outcome.seconds = time.monotonic() - started
    report.write(report_path, options, outcome, points)
    say(f"arum size: {report_path}, {outcome.runs} ngspice runs, {outcome.seconds:.0f} s", out)
    if outcome.conflict:
        say("arum size: the yield split and the footprint budget cannot both hold; largest columns: "
            + ", ".join(f"cell {k} ({outcome.footprint.area(k):.1f} um2)" for k in outcome.conflict), out)
        return 1
    if outcome.chosen.window in outcome.held_misses:
        say("arum size: the window held by --fixed-range misses the INL or DNL limit", out)
        return 1
    return status


def encoder_table(kit):
    return os.path.join("designs", kit.folder, "encoder_delay.csv")


def delay_limits(kit, count, out):
    """Each cell's (rising, falling) delay limit from the encoder delay table, or the end-cell item without one."""
    from ..post import encoder_timing
    from . import passes

    path = encoder_table(kit)
    if not os.path.exists(path):
        say(f"delay limits: no encoder delay table {path}, so every cell is held to the end-cell item of "
            f"{passes.DELAY_LIMIT_NS} ns", out)
        return None, None
    limits = passes.encoder_limits(encoder_timing.read_csv(path), count)
    say(f"delay limits: {passes.SETTLE_NS} ns less each cell's encoder path from {path} and "
        f"{passes.OUTPUT_MARGIN_NS} ns, {min(min(pair) for pair in limits):.3f} ns to "
        f"{max(max(pair) for pair in limits):.3f} ns", out)
    return limits, path


def plan_of(outcome, points, limits=None):
    from .passes import Plan

    chosen = outcome.chosen.window
    count = len(chosen.xs)
    return Plan(family=chosen.family, points=(PLACEMENT,) + tuple(p for p in points if p != PLACEMENT),
                low=chosen.low, high=chosen.high,
                thresholds={p: [float(v) for v in chosen.thresholds[p]] for p in points},
                xs=[float(x) for x in chosen.xs],
                totals=[item.wn_um + item.wp_um for item in outcome.predicted],
                sigma_limits=[float(s) for s in outcome.split.sigmas],
                widths=[outcome.footprint.widths_um[k] for k in range(1, count + 1)],
                height=outcome.footprint.height_um, delay_limits=limits)


def cells_pass(options, outcome, points, work, out):
    """Passes 1 and 2 on the window of pass 0, then the static current, the footprint and the sizes file."""
    from . import passes

    kit = options.kit
    started = time.monotonic()
    limits, outcome.encoder_table = delay_limits(kit, len(outcome.chosen.window.xs), out)
    plan = plan_of(outcome, points, limits)
    say(f"passes 1 and 2: {plan.count} cells of {options.trials} trials, {options.copies} mismatch copies", out)
    outcome.sized, slots = passes.run(kit, plan, options.trials, options.seed, options.copies, options.jobs,
                                      os.path.join(work, "cells"), say=lambda text: say(text, out))
    return finish(options, outcome, plan, slots, work, out, started)


def finish(options, outcome, plan, slots, work, out, started, kept=None):
    """Static current, built footprint and the sizes file; kept holds the rows of cells not sized here."""
    from . import cellsweep, footprint, passes
    from .. import sizes

    kit = options.kit
    count = plan.count
    kept = kept or {}
    rows = {}
    for k in range(1, count + 1):
        if k in kept:
            rows[k] = kept[k]
            continue
        item = outcome.sized[k]
        trial = item.chosen
        beyond = [(p, t) for p, t in trial.thresholds.items() if not t.ok]
        if beyond:
            point, found = beyond[0]
            raise CheckError(f"cell {k}: the threshold at {point.name} lies {found.status} ({found.volts:.4f} V is "
                             "the sweep end), so it was not measured and no sizes file is written")
        cell = replace(trial.cell, target_v=round(item.goal.target, 6),
                       vth_tt_v=round(trial.thresholds[PLACEMENT].volts, 6))
        delay, limit = trial.binding_edge(item.goal.delay_limits)
        rows[k] = sizes.Sized(cell=cell, vth={p: round(t.volts, 6) for p, t in trial.thresholds.items()},
                              sigma_mv=trial.sigma_v * 1000,
                              sigma_limit_mv=passes.sigma_limit(item.goal, trial) * 1000,
                              delay_ns=delay, delay_limit_ns=limit, idd_mid_ua=0.0, footprint_um2=1.0,
                              status="feasible" if item.feasible else trial.violations.first)
    cells = [rows[k].cell for k in range(1, count + 1)]

    # endpoint lines, mid-scale current and the columns as drawn
    first, last = rows[1].vth, rows[count].vth
    outcome.lines = {p: (first[p], (last[p] - first[p]) / (count - 1)) for p in plan.points}
    vin = cellsweep.mid_scale(first[PLACEMENT], last[PLACEMENT], count)
    outcome.currents = slots.call(cellsweep.currents, kit, cells, CURRENT_POINT, vin,
                                  os.path.join(work, "cells", "current"))
    outcome.built = slots.call(footprint.columns, kit, cells, os.path.join(work, "cells", "footprint"))
    outcome.built_conflict = footprint.over_budget(outcome.built)
    outcome.pass_runs = slots.runs
    outcome.runs += slots.runs
    outcome.pass_seconds = time.monotonic() - started
    outcome.rows = [replace(rows[k], idd_mid_ua=outcome.currents[k - 1] * 1e6,
                            footprint_um2=outcome.built.area(k)) for k in range(1, count + 1)]

    output = options.output or default_output(kit)
    sizes.write(output, cells, options.command, sized=outcome.rows, kit=kit)
    say(f"passes 1 and 2: {output}, {slots.runs} ngspice and Magic runs, {outcome.pass_seconds:.0f} s", out)
    block_monte_carlo(options, outcome, cells, work, out)
    missed = sorted(k for k, item in outcome.sized.items() if not item.feasible)
    for k in missed:
        trial = outcome.sized[k].chosen
        say(f"arum size: cell {k} has no feasible trial; its best misses {trial.violations.first} "
            f"({describe(trial.violations)})", out)
    if outcome.built_conflict:
        say(f"arum size: the columns hold {outcome.built.total_um2:.1f} um2, over {footprint.BUDGET_UM2:g} um2",
            out)
    return 1 if missed or outcome.built_conflict else 0


def block_monte_carlo(options, outcome, cells, work, out):
    """The swap prediction of the sized cells and, with --mc, the whole block's Monte Carlo beside it."""
    from . import blockmc, budget

    sigmas = [row.sigma_mv / 1000 for row in outcome.rows]
    steps = budget.steps_of([row.vth[PLACEMENT] for row in outcome.rows])
    outcome.swap_total = budget.placed_total(sigmas, steps)
    outcome.rate = budget.missing_rate(sigmas, steps)
    say(f"yield: the sized sigmas at the placed steps sum to {outcome.swap_total * 100:.2f}% of swap probability, "
        f"a run with a missing code {outcome.rate * 100:.2f}% of the time", out)
    if not options.mc:
        say("block Monte Carlo: not run (--mc 0)", out)
        return
    started = time.monotonic()
    say(f"block Monte Carlo: {options.mc} runs of the sized schematic at tt, 27 C, seeds {options.seed} to "
        f"{options.seed + options.mc - 1}", out)
    outcome.block = blockmc.run(options.kit, cells, options.mc, options.seed, os.path.join(work, "block_mc"),
                                jobs=options.jobs,
                                progress=progress_counter(options.mc, "block Monte Carlo", out, started))
    outcome.runs += options.mc
    expected = options.mc * (1 - outcome.rate)
    say(f"block Monte Carlo: {outcome.block.clean} of {outcome.block.count} runs without a missing code, "
        f"{expected:.1f} predicted", out)


def resize(options, source, numbers, out=None):
    """Pass 2 of the given inner cells against the other cells of a sizes file, which stay as they are."""
    from . import footprint, passes
    from .. import sizes

    out = out or sys.stdout
    kit = options.kit
    check(options)
    rows = sizes.read_sized(source, kit)
    count = len(rows)
    bad = [k for k in numbers if not 2 <= k <= count - 1]
    if bad:
        raise UsageError(f"--cell {bad[0]}: only inner cells, 2 to {count - 1}, can be sized again against the "
                         "others of the file")
    first = rows[0].cell
    family = (first.nfet, first.ln_um, first.pfet, first.lp_um)
    mixed = [r.cell.cell for r in rows if (r.cell.nfet, r.cell.ln_um, r.cell.pfet, r.cell.lp_um) != family]
    if mixed:
        raise UsageError(f"{source}: cell {mixed[0]} does not use the family of cell 1, and every cell of a design "
                         "uses one nfet and one pfet at one length each, so the file must be sized again whole")
    options.output = output_folder.writable(options.output or source, "--output")
    work = output_folder.folder(os.path.join(options.work, kit.folder), "--work")
    say(f"arum size: writes {options.output}, and no report", out)
    started = time.monotonic()
    outcome = Outcome()
    slots = passes.Slots(kit, options.jobs)
    drawn = slots.call(footprint.columns, kit, [r.cell for r in rows], os.path.join(work, "resize_footprint"))
    points = (PLACEMENT,) + tuple(p for p in scan.sizing_points(kit) if p != PLACEMENT)
    limits, outcome.encoder_table = delay_limits(kit, count, out)
    plan = passes.Plan(family=scan.Family(*family), points=points,
                       low=rows[0].vth[PLACEMENT], high=rows[-1].vth[PLACEMENT],
                       thresholds={p: [r.vth[p] for r in rows] for p in points},
                       xs=[passes.ratio_x(r.cell) for r in rows],
                       totals=[r.cell.wn_um + r.cell.wp_um for r in rows],
                       sigma_limits=[r.sigma_limit_mv / 1000 for r in rows],
                       widths=[drawn.widths_um[k] for k in range(1, count + 1)], height=drawn.height_um,
                       delay_limits=limits)
    fixed = {r.cell.cell: dict(r.vth) for r in rows}
    fixed_sigmas = {r.cell.cell: r.sigma_mv / 1000 for r in rows}
    say(f"arum size: cells {', '.join(str(k) for k in numbers)} of {source}, {options.trials} trials each", out)
    outcome.sized, used = passes.run(kit, plan, options.trials, options.seed, options.copies, options.jobs,
                                     os.path.join(work, "cells"), say=lambda text: say(text, out),
                                     cells=sorted(numbers), fixed=fixed, fixed_sigmas=fixed_sigmas, slots=slots)
    kept = {r.cell.cell: r for r in rows if r.cell.cell not in numbers}
    return finish(options, outcome, plan, used, work, out, started, kept=kept)


def describe(violations):
    from .optimizer import ORDER

    return ", ".join(f"{name} {violations[name]:+.3g}" if violations[name] is not None else f"{name} not run"
                     for name in ORDER)
