import os
import sys
import time
from dataclasses import dataclass, field

from . import output as output_folder
from . import scan, window
from .errors import UsageError

YIELD_BUDGET = 0.03
DELAY_POINT = scan.Point("ss", 125)
PLACEMENT = scan.Point("tt", 27)


@dataclass
class Options:
    kit: object
    family: str = None
    span: tuple = None
    fixed: bool = False
    points: tuple = None
    mc: int = 40
    seed: int = 7
    jobs: int = 1
    work: str = os.path.join("runs", "size")
    report: str = None
    length_step: float = scan.LENGTH_STEP
    command: str = "arum size"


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


def check(options):
    kit = options.kit
    if kit.name != "sky130":
        raise UsageError(f"arum size is built for sky130 in this release; kit {kit.name} has no cell delay "
                         "bench yet")
    if not isinstance(options.mc, int) or options.mc < 2:
        raise UsageError(f"--mc {options.mc}: at least 2 mismatch runs are needed for a sigma")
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
    if options.fixed and options.span is None:
        raise UsageError("--fixed-range needs a range, given as --fixed-range LOW:HIGH or with --range")
    points = options.points or scan.nine_points(kit)
    for needed in (PLACEMENT, DELAY_POINT):
        if needed not in points:
            raise UsageError(f"--points must hold {needed.process}:{needed.temp:g}, where the window is "
                             "placed and the end cells are timed")
    return points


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
    families = [scan.parse_family(options.family, kit)] if options.family else \
        scan.families(kit, step=options.length_step)
    report_path = options.report or os.path.join("doc", f"sizing_{kit.folder}.rst")
    output_folder.folder(os.path.dirname(report_path) or ".", "--report")
    work = output_folder.folder(os.path.join(options.work, kit.folder), "--work")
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
    for family in families:
        if family not in curves:
            continue
        every += window.windows(curves[family], ordered, fixed=options.span if options.fixed else None,
                                inside=None if options.fixed else options.span)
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
    by_scale = [[scan.cell_size(kit, chosen.family, chosen.xs[k], scale=scale, cell=k + 1)
                 for k in range(count)] for scale in mismatch.SCALES]
    say(f"mismatch: {options.mc} runs at tt, 27 C, seeds {options.seed} to {options.seed + options.mc - 1}", out)
    outcome.coefficients = mismatch.run(kit, by_scale, options.mc, os.path.join(work, "mismatch"),
                                        seed=options.seed, jobs=options.jobs,
                                        progress=progress_counter(options.mc, "mismatch", out, started))
    outcome.runs += options.mc

    # yield split
    outcome.least_areas = [item.gate_area_um2 for item in by_scale[0]]
    lsb = chosen.lsb(PLACEMENT)
    outcome.split = budget.split([c.value for c in outcome.coefficients], lsb, YIELD_BUDGET,
                                 least_areas=outcome.least_areas)
    for k, (least_area, area) in enumerate(zip(outcome.least_areas, outcome.split.areas)):
        scale = max(1.0, area / least_area)
        outcome.predicted.append(scan.cell_size(kit, chosen.family, chosen.xs[k], scale=scale, cell=k + 1,
                                                target=chosen.low + chosen.span * k / (count - 1)))
    say(f"yield split: {outcome.split.total * 100:.2f}% summed swap probability, "
        f"{outcome.split.area:.1f} um2 of gate", out)
    for k, (sigma, area) in enumerate(zip(outcome.split.sigmas, outcome.split.areas), start=1):
        say(f"  cell {k:2d}: sigma limit {sigma * 1000:.2f} mV, predicted gate area {area:.2f} um2", out)

    # footprint
    outcome.footprint = footprint.columns(kit, outcome.predicted, os.path.join(work, "footprint"))
    outcome.conflict = footprint.over_budget(outcome.footprint)
    outcome.seconds = time.monotonic() - started
    report.write(report_path, options, outcome, points)
    say(f"footprint: {outcome.footprint.total_um2:.1f} um2 against {footprint.BUDGET_UM2:g} um2", out)
    say(f"arum size: {report_path}, {outcome.runs} ngspice runs, {outcome.seconds:.0f} s", out)
    if outcome.conflict:
        say("arum size: the yield split and the footprint budget cannot both hold; largest columns: "
            + ", ".join(f"cell {k} ({outcome.footprint.area(k):.1f} um2)" for k in outcome.conflict), out)
        return 1
    if outcome.chosen.window in outcome.held_misses:
        say("arum size: the window held by --fixed-range misses the INL or DNL limit", out)
        return 1
    return 0
