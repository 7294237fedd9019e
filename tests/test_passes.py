import math

import pytest

from arum import bins, kits, sizes
from arum.sizes import CellSize
from arum.sizing import celldelay, passes, scan
from arum.sizing.cellsweep import Threshold
from arum.sizing.passes import PLACEMENT, Goal, Trial

KIT = kits.get("sky130")
LVT_N = "sky130_fd_pr__nfet_01v8_lvt"
LVT_P = "sky130_fd_pr__pfet_01v8_lvt"
FAMILY = scan.Family(LVT_N, 0.3, LVT_P, 0.35)
POINTS = (PLACEMENT,) + tuple(p for p in scan.sizing_points(KIT) if p != PLACEMENT)

# endpoint line of every point, each with its own start and LSB
START = {p: 0.63 + 0.004 * k for k, p in enumerate(POINTS)}
LSB = {p: 0.0183 * (1 + 0.02 * k) for k, p in enumerate(POINTS)}


def line(cell):
    return {p: START[p] + LSB[p] * (cell - 1) for p in POINTS}


def thresholds(cell, offset):
    """Thresholds of a cell off the line by offset LSB, one number for every point or a dict by point."""
    offsets = offset if isinstance(offset, dict) else {p: offset for p in POINTS}
    return {p: value + offsets[p] * LSB[p] for p, value in line(cell).items()}


def goal(cell, below=None, above=None):
    centres = line(cell)
    return Goal(cell=cell, family=FAMILY, points=POINTS, target=centres[PLACEMENT], lsb=LSB, centres=centres,
                sigma_limit=0.004, delay_span=(0.6, 1.2), start_x=math.log(2.0), start_total=1.26,
                slope=0.15, others_width=95.0, height=12.0, line=centres, below=below, above=above)


# corner tracking

def test_last_code_width_is_held_by_cell_30():
    # cells 29 and 30 sit 0.25 and 0.55 LSB above the line, cell 31 on it, so code 30 is 0.45 LSB wide
    below, value, above = thresholds(29, 0.25), thresholds(30, 0.55), thresholds(31, 0.0)

    held = passes.tracking_excess(goal(30, below=below, above=above), value)
    assert held > 0
    assert held == pytest.approx(0.55 - 0.35, abs=1e-9)

    # the line and the step from cell 29 alone let it pass
    loose = passes.tracking_excess(goal(30, below=below), value)
    assert loose <= 0
    assert loose == pytest.approx(0.30 - 0.35, abs=1e-9)


@pytest.mark.parametrize("offset, holds", [(0.84, True), (0.86, False), (-0.84, True), (-0.86, False)])
def test_distance_from_the_line(offset, holds):
    excess = passes.tracking_excess(goal(16, below=thresholds(15, offset)), thresholds(16, offset))
    assert (excess <= 0) == holds
    assert excess == pytest.approx(abs(offset) - 0.85, abs=1e-9)


@pytest.mark.parametrize("far", [POINTS[1], POINTS[-1]])
def test_distance_from_the_line_is_worst_of_the_points(far):
    offsets = {p: 0.86 if p == far else 0.5 for p in POINTS}
    excess = passes.tracking_excess(goal(16, below=thresholds(15, offsets)), thresholds(16, offsets))
    assert excess == pytest.approx(0.01, abs=1e-9)


def test_placement_point_is_not_held_to_the_line():
    offsets = {p: 2.0 if p == PLACEMENT else 0.0 for p in POINTS}
    assert passes.tracking_excess(goal(16, below=thresholds(15, offsets)), thresholds(16, offsets)) <= 0


@pytest.mark.parametrize("offset, holds", [(0.34, True), (0.36, False), (-0.34, True), (-0.36, False)])
def test_step_from_the_cell_below(offset, holds):
    excess = passes.tracking_excess(goal(16, below=thresholds(15, 0.0)), thresholds(16, offset))
    assert (excess <= 0) == holds
    assert excess == pytest.approx(abs(offset) - 0.35, abs=1e-9)


@pytest.mark.parametrize("offset, holds", [(0.34, True), (0.36, False), (-0.34, True), (-0.36, False)])
def test_step_to_the_cell_above(offset, holds):
    excess = passes.tracking_excess(goal(30, above=thresholds(31, 0.0)), thresholds(30, offset))
    assert (excess <= 0) == holds
    assert excess == pytest.approx(abs(offset) - 0.35, abs=1e-9)


def test_tracking_without_a_point_raises():
    value = thresholds(16, 0.0)
    del value[POINTS[-1]]
    with pytest.raises(KeyError):
        passes.tracking_excess(goal(16, below=thresholds(15, 0.0)), value)


def test_tracking_with_a_garbled_threshold_raises():
    value = {p: math.nan for p in POINTS}
    with pytest.raises(ValueError):
        passes.tracking_excess(goal(16, below=thresholds(15, 0.0)), value)


# judging a trial

def measured(values):
    return {p: Threshold(v, "ok") for p, v in values.items()}


@pytest.mark.parametrize("offset, holds", [(0.04, True), (0.06, False), (-0.04, True), (-0.06, False)])
def test_placement_limit(offset, holds):
    target = goal(16)
    trial = Trial(0, 1.26, 0.3, 0.35, thresholds=measured(thresholds(16, {p: offset for p in POINTS})))
    found = passes.judge(target, trial)
    assert (found["placement"] <= 0) == holds
    assert found["placement"] == pytest.approx(abs(offset) - 0.05, abs=1e-9)
    assert found["delay"] is None and found["footprint"] is None


@pytest.mark.parametrize("rise, fall", [(1.30, 1.00), (1.00, 1.30), (1.24, 0.50), (0.50, 1.24)])
def test_delay_limit_takes_the_slower_edge_without_an_encoder_table(rise, fall):
    trial = Trial(0, 1.26, 0.3, 0.35, rise=celldelay.Delay("r0", rise, "ok"),
                  fall=celldelay.Delay("f0", fall, "ok"))
    found = passes.judge(goal(16), trial)
    assert found["delay"] == pytest.approx(max(rise, fall) - passes.DELAY_LIMIT_NS, abs=1e-12)
    assert (found["delay"] <= 0) == (max(rise, fall) <= passes.DELAY_LIMIT_NS)


def test_a_failed_trial_is_not_judged():
    assert passes.judge(goal(16), Trial(0, 1.26, 0.3, 0.35, message="out of bin")) is None


# one length pair

def test_the_search_holds_the_family_lengths():
    space = passes.distributions(KIT)
    assert set(space) == {"total"}
    assert space["total"].low == pytest.approx(2 * KIT.w_min)
    assert space["total"].high == pytest.approx(KIT.w_max)


# delay bench levels

def own_trial(ss_volts, rise=None, fall=None):
    found = {passes.DELAY_POINT: Threshold(ss_volts, "ok")}
    trial = Trial(0, 1.26, 0.3, 0.35, thresholds=found)
    if rise is not None:
        trial.rise, trial.fall = celldelay.Delay("r0", rise, "ok"), celldelay.Delay("f0", fall, "ok")
    return trial


def test_bench_span_from_the_end_cells():
    low, high = passes.bench_span(0.60, 1.20, 31)
    assert low == pytest.approx(0.60 - 0.02 + 0.001, abs=1e-12)
    assert high == pytest.approx(1.20 + 0.02, abs=1e-12)


@pytest.mark.parametrize("own", [0.595, 0.605])
def test_cell_1_steps_below_its_own_threshold(own):
    # the window puts cell 1 at 0.600 V at the delay point; its own threshold lies either side
    target = goal(1)
    target.delay_span = passes.bench_span(0.60, 1.20, 31)
    target.own_end = "low"
    lsb = LSB[passes.DELAY_POINT]
    low, high = passes.delay_span(target, own_trial(own))
    assert low == pytest.approx(own - lsb + 0.001, abs=1e-12)
    assert high == pytest.approx(1.20 + 0.02, abs=1e-12)
    assert own - low == pytest.approx(lsb - 0.001, abs=1e-12)


@pytest.mark.parametrize("own", [1.195, 1.205])
def test_cell_31_steps_above_its_own_threshold(own):
    target = goal(31)
    target.delay_span = passes.bench_span(0.60, 1.20, 31)
    target.own_end = "high"
    lsb = LSB[passes.DELAY_POINT]
    low, high = passes.delay_span(target, own_trial(own))
    assert high == pytest.approx(own + lsb, abs=1e-12)
    assert low == pytest.approx(0.60 - 0.02 + 0.001, abs=1e-12)


def test_an_inner_cell_keeps_the_bench_levels():
    target = goal(16)
    target.delay_span = passes.bench_span(0.60, 1.20, 31)
    assert passes.delay_span(target, own_trial(0.9)) == target.delay_span


@pytest.mark.parametrize("rise, fall, limits, excess", [
    (1.001, 0.5, (1.0, 0.8), 0.001),
    (0.999, 0.5, (1.0, 0.8), -0.001),
    (0.5, 0.801, (1.0, 0.8), 0.001),
    (0.5, 0.799, (1.0, 0.8), -0.001),
    (0.9, 0.9, (1.0, 0.8), 0.1),
    (0.9, 0.9, (0.8, 1.0), 0.1),
])
def test_delay_limit_of_each_edge(rise, fall, limits, excess):
    target = goal(16)
    target.delay_limits = limits
    found = passes.judge(target, own_trial(0.9, rise, fall))
    assert found["delay"] == pytest.approx(excess, abs=1e-12)
    assert (found["delay"] <= 0) == (excess < 0)


def test_encoder_limits():
    rows = {k: (0.5 + 0.01 * k, 0.7 - 0.01 * k) for k in range(1, 32)}
    limits = passes.encoder_limits(rows, 31)
    assert limits[0] == pytest.approx((2.0 - 0.51 - 0.15, 2.0 - 0.69 - 0.15))
    assert limits[30] == pytest.approx((2.0 - 0.81 - 0.15, 2.0 - 0.39 - 0.15))


def test_encoder_limits_refuse_a_missing_input_and_a_path_over_budget():
    rows = {k: (0.5, 0.5) for k in range(1, 31)}
    with pytest.raises(passes.ArumError, match="t31"):
        passes.encoder_limits(rows, 31)
    rows[31] = (0.5, 1.86)
    with pytest.raises(passes.ArumError, match="cell 31"):
        passes.encoder_limits(rows, 31)


# sigma from the pairs as placed

def pair_goal(step_below, pairs):
    target = goal(16)
    target.pairs = pairs
    trial = Trial(0, 1.26, 0.3, 0.35, thresholds={PLACEMENT: Threshold(0.9 + step_below, "ok")})
    return target, trial


def hand_sigma(step, other, probability):
    from scipy import special
    z = -special.ndtri(probability)
    return math.sqrt((step / z) ** 2 - other ** 2)


def test_allowed_sigma_at_the_placed_step():
    pair = passes.Pair(0.9, 0.004, 0.001)
    for step in (0.0170, 0.0190):
        target, trial = pair_goal(step, (pair,))
        assert passes.sigma_limit(target, trial) == pytest.approx(hand_sigma(step, 0.004, 0.001), rel=1e-9)
    narrow, wide = (passes.sigma_limit(*pair_goal(s, (pair,))) for s in (0.0170, 0.0190))
    assert narrow < wide


def test_the_tighter_pair_sets_the_sigma_in_both_orders():
    below = passes.Pair(0.9, 0.004, 0.001)
    above = passes.Pair(0.9 + 0.018 + 0.015, 0.003, 0.001, above=True)
    for pairs in ((below, above), (above, below)):
        target, trial = pair_goal(0.018, pairs)
        assert hand_sigma(0.015, 0.003, 0.001) < hand_sigma(0.018, 0.004, 0.001)
        assert passes.sigma_limit(target, trial) == pytest.approx(hand_sigma(0.015, 0.003, 0.001), rel=1e-9)


def test_a_swapped_pair_allows_no_sigma():
    target, trial = pair_goal(-0.001, (passes.Pair(0.9, 0.004, 0.001),))
    assert passes.sigma_limit(target, trial) == 0.0
    trial.sigma_v = 0.0001
    assert passes.judge(target, trial)["mismatch"] > 0


@pytest.mark.parametrize("delta, holds", [(-1e-6, True), (1e-6, False)])
def test_mismatch_just_past_the_pair_limit(delta, holds):
    pair = passes.Pair(0.9, 0.004, 0.001)
    target, trial = pair_goal(0.0185, (pair,))
    trial.sigma_v = hand_sigma(0.0185, 0.004, 0.001) + delta
    assert (passes.judge(target, trial)["mismatch"] <= 0) == holds


def test_an_end_cell_keeps_its_share():
    target, trial = pair_goal(0.0185, ())
    trial.sigma_v = 0.0041
    assert passes.judge(target, trial)["mismatch"] == pytest.approx(0.1, abs=1e-9)


# drawn widths

def grid_width(width):
    return passes.drawn_width(KIT, width)[0]


@pytest.mark.parametrize("weak, ratio", [
    (0.42, 1.0),
    (0.42, 1.93),
    (0.42, 9.5),
    (0.42, 9.53),
    (0.6, 7.77),
    (1.3, 3.1),
    (2.5, 12.34),
    (0.42, 200.0),
])
def test_drawn_pair(weak, ratio):
    w, s = passes.drawn_pair(KIT, weak, ratio)
    for width in (w, s):
        count = sizes.fingers(width, KIT.finger_w_max)
        assert bins.on_grid(width / count, KIT.grid)
        assert width / count <= KIT.finger_w_max + 1e-9
        assert KIT.w_min - 1e-9 <= width <= KIT.w_max + 1e-9
    assert abs(w - weak) <= 0.04 * weak + sizes.fingers(w, KIT.finger_w_max) * KIT.grid

    # the strong device alone at its nearest grid width, for the weak one as drawn
    alone_weak = grid_width(weak)
    alone_strong = grid_width(min(KIT.w_max, alone_weak * ratio))
    alone = abs(math.log(alone_strong / alone_weak) - math.log(ratio))
    assert abs(math.log(s / w) - math.log(ratio)) <= alone + 1e-12


# staged measures with ngspice

def real_goal():
    lsb = {p: 0.0183 for p in POINTS}
    centres = {p: 0.905 for p in POINTS}
    return Goal(cell=16, family=FAMILY, points=POINTS, target=0.905, lsb=lsb, centres=centres,
                sigma_limit=0.004, delay_span=(0.63 - 0.0183, 1.18 + 0.0183), start_x=math.log(2.0),
                start_total=1.26, slope=0.15, others_width=95.0, height=12.0, line=dict(centres),
                below={p: 0.905 - 0.0183 for p in POINTS})


def cell(wn, ln, wp, lp):
    item = CellSize(16, 0.905, LVT_N, wn, ln, 1, LVT_P, wp, lp, 1, 0.905)
    return item.with_widths(wn, wp, KIT.finger_w_max)


@pytest.mark.slow
def test_batch_with_a_cell_that_never_crosses_and_one_out_of_bin(tmp_path):
    # a pfet 38 times the nfet puts the threshold near 1.27 V, beyond what three secant steps can reach
    never = Trial(0, 16.42, 0.3, 0.35, cell=cell(0.42, 0.3, 16.0, 0.35))
    outside = Trial(1, 1.26, 0.3, 0.3, cell=cell(0.42, 0.3, 0.84, 0.3))
    slots = passes.Slots(KIT, 2)

    passes.evaluate(KIT, slots, real_goal(), [never, outside], str(tmp_path), copies=4, seed=11)

    assert outside.message.startswith("out of bin")
    assert outside.violations is None
    assert not outside.thresholds

    assert never.message == ""
    home = never.thresholds[PLACEMENT]
    assert home.status == "above sweep"
    assert home.volts == pytest.approx(0.925, abs=1e-9)
    assert never.violations is not None
    placement = never.violations["placement"]
    assert math.isfinite(placement) and placement > 0
    assert placement == pytest.approx(0.02 / 0.0183 - passes.PLACEMENT_LSB, abs=1e-6)
    assert never.violations.first == "placement"
    assert never.rise is None and never.sigma_v is None and never.column is None
    assert slots.runs == passes.SECANT_STEPS


# staging without ngspice

def staged(monkeypatch, delays_ns):
    """evaluate() with every measure replaced, each trial's delay given, and the trials that went on."""
    went_on = []

    def solve(kit, slots, goal, trials, folder):
        for trial in trials:
            trial.thresholds[PLACEMENT] = Threshold(goal.target, "ok")

    def point(kit, slots, goal, trials, folder):
        for trial in trials:
            trial.thresholds[passes.DELAY_POINT] = Threshold(goal.centres[passes.DELAY_POINT], "ok")

    def timed(kit, slots, goal, trials, folder):
        for trial in trials:
            trial.rise = celldelay.Delay("r", delays_ns[trial.number], "ok")
            trial.fall = celldelay.Delay("f", delays_ns[trial.number], "ok")

    def others(kit, slots, goal, trials, folder):
        went_on.extend(t.number for t in trials)
        for trial in trials:
            for p in goal.points:
                trial.thresholds.setdefault(p, Threshold(goal.centres[p], "ok"))

    def sigma(kit, slots, trials, copies, seed, folder):
        for trial in trials:
            trial.sigma_v = 0.001

    monkeypatch.setattr(passes, "solve_ratio", solve)
    monkeypatch.setattr(passes, "delay_point", point)
    monkeypatch.setattr(passes, "delays", timed)
    monkeypatch.setattr(passes, "corners", others)
    monkeypatch.setattr(passes, "sigmas", sigma)
    monkeypatch.setattr(passes, "columns", lambda kit, slots, trials, folder: None)
    trials = [Trial(k, 1.26, 0.3, 0.35, cell=cell(0.42, 0.3, 0.84, 0.35)) for k in range(len(delays_ns))]
    target = goal(16, below=thresholds(15, 0.0))
    target.delay_limits = (1.0, 1.0)
    passes.evaluate(KIT, None, target, trials, "unused", copies=200, seed=7)
    return trials, went_on


def test_only_trials_within_the_delay_limit_go_on(monkeypatch):
    trials, went_on = staged(monkeypatch, [0.999, 1.001, 0.5])
    assert went_on == [0, 2]
    assert trials[1].violations["delay"] == pytest.approx(0.001, abs=1e-12)
    assert trials[1].violations["tracking"] is None


def test_a_batch_that_misses_the_delay_limit_goes_on_whole(monkeypatch):
    trials, went_on = staged(monkeypatch, [1.2, 1.001])
    assert went_on == [0, 1]
    assert all(t.violations["tracking"] is not None and t.violations["mismatch"] is not None for t in trials)


# mismatch decks

@pytest.mark.parametrize("copies, decks", [(500, 1), (501, 2)])
def test_mismatch_groups_at_the_instance_limit(copies, decks):
    # three cells of two fingers: 3 x 2 x 500 = 3000 instances fit one deck, 501 copies do not
    trials = [Trial(k, 1.26, 0.3, 0.35, cell=cell(0.42, 0.3, 0.84, 0.35)) for k in range(3)]
    assert all(t.cell.fingers_n + t.cell.fingers_p == 2 for t in trials)
    groups = passes.mismatch_groups(trials, copies)
    assert len(groups) == decks
    assert [t for group in groups for t in group] == trials


@pytest.mark.parametrize("last, decks", [(40, 1), (41, 2)])
def test_mismatch_groups_one_instance_past_the_limit(last, decks):
    # one copy of 74 cells of 40 fingers and one of last fingers: 3000 instances fit one deck, 3001 do not
    counts = [40] * 74 + [last]
    trials = [Trial(k, 1.0, 0.3, 0.35, cell=CellSize(k + 1, 0.9, LVT_N, 1.0, 0.3, count // 2, LVT_P, 1.0, 0.35,
                                                      count - count // 2, 0.9))
              for k, count in enumerate(counts)]
    assert sum(t.cell.fingers_n + t.cell.fingers_p for t in trials) == 3000 + decks - 1
    groups = passes.mismatch_groups(trials, 1)
    assert len(groups) == decks
    assert [t for group in groups for t in group] == trials


# end-cell drift and footprint

def end_goal_of(cell):
    target = goal(cell)
    target.line = None
    target.reference = line(cell)
    return target


@pytest.mark.parametrize("far", [POINTS[1], POINTS[-1]])
@pytest.mark.parametrize("offset, holds", [(0.34, True), (0.36, False), (-0.34, True), (-0.36, False)])
def test_end_cell_drift_just_past_its_limit(offset, holds, far):
    # the end cell drifts from its pass 0 self by offset LSB at one point and holds the others
    values = thresholds(31, {p: offset if p == far else 0.0 for p in POINTS})
    excess = passes.tracking_excess(end_goal_of(31), values)
    assert (excess <= 0) == holds
    assert excess == pytest.approx(abs(offset) - passes.STEP_LSB, abs=1e-9)


def test_end_cell_drift_is_counted_from_its_own_placement():
    # a whole-cell shift at every point, placement included, is no drift
    values = {p: value + 0.012 for p, value in line(1).items()}
    assert passes.tracking_excess(end_goal_of(1), values) == pytest.approx(-passes.STEP_LSB, abs=1e-9)


@pytest.mark.parametrize("cell, index", [(1, 0), (31, 30)])
def test_end_cells_are_held_to_their_own_pass_0_thresholds(cell, index):
    plan = passes.Plan(family=FAMILY, points=POINTS, low=0.63, high=1.18,
                       thresholds={p: [line(k)[p] for k in range(1, 32)] for p in POINTS},
                       xs=[0.1 * k - 1.5 for k in range(31)], totals=[3.0] * 31, sigma_limits=[0.004] * 31,
                       widths=[1.7] * 31, height=11.6)
    target = passes.end_goal(plan, cell)
    assert target.line is None and target.below is None and target.above is None
    assert target.reference == line(cell)
    drifted = thresholds(cell, {p: 0.36 if p == POINTS[-1] else 0.0 for p in POINTS})
    assert passes.tracking_excess(target, drifted) == pytest.approx(0.36 - passes.STEP_LSB, abs=1e-9)


@pytest.mark.parametrize("height, excess", [
    (27.9, 0.0),
    (27.91, 1.0),
    (11.0, 100 * 12.0 - 2790.0),
    (12.0, 100 * 12.0 - 2790.0),
])
def test_footprint_at_the_taller_of_the_row_and_the_trial(height, excess):
    # others 95 um wide at the row's 12 um, and a trial column 5 um wide needing its own height
    target = goal(16)
    trial = Trial(0, 1.26, 0.3, 0.35, column=(5.0, height))
    assert (target.others_width, target.height, target.budget) == (95.0, 12.0, 2790.0)
    assert passes.judge(target, trial)["footprint"] == pytest.approx(excess, abs=1e-9)
