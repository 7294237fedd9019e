import math

import pytest

from arum import bins, celldelay, kits, passes, scan, sizes
from arum.cellsweep import Threshold
from arum.passes import PLACEMENT, Goal, Trial
from arum.sizes import CellSize

KIT = kits.get("sky130")
LVT_N = "sky130_fd_pr__nfet_01v8_lvt"
LVT_P = "sky130_fd_pr__pfet_01v8_lvt"
FAMILY = scan.Family(LVT_N, 0.3, LVT_P, 0.35)
POINTS = (PLACEMENT,) + tuple(p for p in scan.nine_points(KIT) if p != PLACEMENT)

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
def test_delay_limit_takes_the_slower_edge(rise, fall):
    trial = Trial(0, 1.26, 0.3, 0.35, rise=celldelay.Delay("r0", rise, "ok"),
                  fall=celldelay.Delay("f0", fall, "ok"))
    found = passes.judge(goal(16), trial)
    assert found["delay"] == pytest.approx(max(rise, fall) - passes.DELAY_LIMIT_NS, abs=1e-12)
    assert (found["delay"] <= 0) == (max(rise, fall) <= passes.DELAY_LIMIT_NS)


def test_a_failed_trial_is_not_judged():
    assert passes.judge(goal(16), Trial(0, 1.26, 0.3, 0.35, message="out of bin")) is None


# length band

@pytest.mark.parametrize("name, length, ends", [("pfet_01v8_lvt", 0.35, (0.35, 0.56)),
                                                ("nfet_01v8_lvt", 0.3, (0.24, 0.48))])
def test_length_band(name, length, ends):
    flavour = KIT.flavour(name)
    low, high = passes.band(KIT, flavour, length)
    assert (low, high) == ends

    count = round((high - low) / KIT.grid) + 1
    for k in range(count):
        searched = KIT.snap(low + k * KIT.grid)
        assert bins.on_grid(searched, KIT.grid)
        assert 0.8 * length - 1e-9 <= searched <= 1.6 * length + 1e-9
        for width in (0.42, 1.0, 4.0):
            bins.check(KIT, flavour.name, width, searched, 1)


def test_length_band_stops_at_the_least_length():
    flavour = KIT.flavour("pfet_01v8_lvt")
    low, _ = passes.band(KIT, flavour, 0.35)
    with pytest.raises(bins.BinError):
        bins.check(KIT, flavour.name, 1.0, KIT.snap(low - KIT.grid), 1)


def test_held_length_band():
    assert passes.band(KIT, KIT.flavour("nfet_01v8_lvt"), 0.3, hold=True) == (0.3, 0.3)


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
