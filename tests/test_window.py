import numpy as np
import pytest

from arum.errors import UsageError
from arum.sizing import scan, window

TT = scan.Point("tt", 27)
SS = scan.Point("ss", 125)
FAMILY = scan.Family("sky130_fd_pr__nfet_01v8_lvt", 0.5, "sky130_fd_pr__pfet_01v8_lvt", 0.35)


def line(count=31, low=0.8, lsb=0.02):
    return [low + lsb * k for k in range(count)]


def test_figures_by_hand():
    # code 5 twice as wide as the rest: T6 and above move up one step, the last one holds the line
    values = line()
    values[5:30] = [v + 0.02 for v in values[5:30]]
    values[30] = values[29] + 0.02
    dnl, inl, lsb = window.figures(values)
    assert lsb[0] == pytest.approx((values[30] - values[0]) / 30)
    width = (values[5] - values[4]) / lsb[0]
    assert dnl[0] == pytest.approx(width - 1)
    assert dnl[0] == pytest.approx(2 * 30 / 31 - 1, abs=1e-9)
    assert inl[0] == pytest.approx(max(abs(values[k] - values[0] - k * lsb[0]) / lsb[0] for k in range(31)))


def test_figures_refuse_a_garbled_row():
    with pytest.raises(UsageError, match="finite"):
        window.figures([0.1, float("nan"), 0.3])
    with pytest.raises(UsageError, match="above the first"):
        window.figures([0.3, 0.2, 0.1])


def curves_of(points):
    """A made-up family whose threshold is linear in x at tt and bows at ss."""
    xs = [np.linspace(-2, 0, 9), np.linspace(0, 2, 9)]
    values = {}
    for point in points:
        bow = 0.0 if point == TT else 0.01
        values[point] = [0.9 + 0.1 * x + bow * np.sin(np.pi * (x + 2) / 4) for x in xs]
    return scan.Curves(FAMILY, [("n", 1, "a"), ("p", 1, "b")], xs, values)


def test_windows_are_placed_at_tt_and_carry_the_other_points():
    found = window.windows(curves_of((TT, SS)), (TT, SS), spans=(0.2,))
    assert [w.low for w in found] == pytest.approx([0.70 + 0.01 * k for k in range(21)])
    for item in found:
        assert item.placement_lsb < 1e-3
        assert item.dnl_point == SS and item.inl_point == SS
        assert item.inl > 0.05


def test_windows_inside_a_range_and_fixed():
    curves = curves_of((TT, SS))
    inside = window.windows(curves, (TT, SS), spans=(0.2,), inside=(0.75, 1.0))
    assert [w.low for w in inside] == pytest.approx([0.75, 0.76, 0.77, 0.78, 0.79, 0.80])
    fixed = window.windows(curves, (TT, SS), fixed=(0.72, 1.05))
    assert len(fixed) == 1 and fixed[0].span == pytest.approx(0.33)


def test_a_target_in_a_step_between_segments_takes_the_nearer_end():
    xs = [np.array([-1.0, 0.0]), np.array([0.0, 1.0])]
    values = {TT: [np.array([0.80, 0.90]), np.array([0.92, 1.02])]}
    table = window.Table(scan.Curves(FAMILY, ["a", "b"], xs, values), (TT,))
    segment, x = table.place([0.85, 0.905, 0.915, 0.97], TT)
    assert list(segment) == [0, 0, 1, 1]
    assert x == pytest.approx([-0.5, 0.0, 0.0, 0.5])


def timed(low, first, last, family=FAMILY, span=0.55):
    values = {TT: tuple(line(31, low, span / 30))}
    item = window.Window(family, low, span, (), (), values, 0.2, 0.5, TT, TT, 0.0)
    return window.Timed(item, first, last)


@pytest.mark.parametrize("reverse", [False, True])
def test_pick_takes_the_fastest_slower_end_cell(reverse):
    candidates = [timed(0.70, 1.2, 1.6), timed(0.75, 1.5, 1.5), timed(0.80, 1.7, 1.1)]
    if reverse:
        candidates.reverse()
    assert window.pick(candidates, TT).window.low == 0.75


@pytest.mark.parametrize("reverse", [False, True])
def test_pick_skips_a_window_short_of_range(reverse):
    candidates = [timed(0.70, 1.0, 1.0, span=0.52), timed(0.75, 1.4, 1.3, span=0.55)]
    if reverse:
        candidates.reverse()
    assert window.pick(candidates, TT).window.low == 0.75
    assert window.pick(candidates, TT, least_range=0.5).window.low == 0.70
    assert window.pick([candidates[0]] if not reverse else [candidates[1]], TT) is None


def test_pareto_drops_a_window_beaten_on_every_figure():
    fast = timed(0.70, 1.0, 1.1)
    slow = timed(0.75, 1.5, 1.6)
    front = window.pareto([slow, fast], TT)
    assert front == [fast]
    wide = timed(0.60, 2.0, 2.0, span=0.60)
    assert window.pareto([wide, slow, fast], TT) == [fast, wide]


# limits and worst points

def rated(low, dnl, inl):
    values = {TT: tuple(line(31, low, 0.55 / 30))}
    return window.Window(FAMILY, low, 0.55, (), (), values, dnl, inl, TT, TT, 0.0)


@pytest.mark.parametrize("reverse", [False, True])
def test_passing_holds_both_limits_just_past(reverse):
    at = rated(0.70, window.DNL_MAX, window.INL_MAX)
    wide_code = rated(0.71, window.DNL_MAX + 1e-4, 0.2)
    far_from_line = rated(0.72, 0.1, window.INL_MAX + 1e-4)
    found = [at, wide_code, far_from_line]
    if reverse:
        found.reverse()
    assert window.passing(found) == [at]


@pytest.mark.parametrize("reverse", [False, True])
def test_figures_take_the_magnitude_of_a_narrow_code(reverse):
    # code 5 half an LSB wide and code 20 wider by 30%: the narrow code is the worst
    steps = [0.02] * 30
    steps[4], steps[19] = 0.01, 0.026
    if reverse:
        steps.reverse()
    values = list(np.cumsum([0.8] + steps))
    dnl, inl, lsb = window.figures(values)
    assert lsb[0] == pytest.approx(0.596 / 30, abs=1e-12)
    assert dnl[0] == pytest.approx(1 - 0.01 * 30 / 0.596, abs=1e-9)
    assert inl[0] == pytest.approx(max(abs(values[k] - values[0] - k * lsb[0]) / lsb[0] for k in range(31)))


FF = scan.Point("ff", -40)


def three_point_curves(points):
    """ss bows once over the reach and ff waves twice at under a third of the depth, so ss lies furthest from
    the line and ff has the widest code."""
    xs = [np.linspace(-2, 0, 9), np.linspace(0, 2, 9)]
    bows = {TT: lambda x: 0 * x, SS: lambda x: 0.01 * np.sin(np.pi * (x + 2) / 4),
            FF: lambda x: 0.003 * np.sin(np.pi * (x + 2))}
    values = {point: [0.9 + 0.1 * x + bows[point](x) for x in xs] for point in points}
    return scan.Curves(FAMILY, ["a", "b"], xs, values)


@pytest.mark.parametrize("points", [(TT, SS, FF), (TT, FF, SS)])
def test_windows_name_the_worst_point_of_each_figure(points):
    found = window.windows(three_point_curves(points), points, fixed=(0.72, 1.05))[0]
    ss_dnl, ss_inl, _ = window.figures(found.thresholds[SS])
    ff_dnl, ff_inl, _ = window.figures(found.thresholds[FF])
    assert ff_dnl[0] > ss_dnl[0] + 0.02 and ss_inl[0] > ff_inl[0] + 0.1
    assert (found.dnl_point, found.dnl) == (FF, pytest.approx(ff_dnl[0]))
    assert (found.inl_point, found.inl) == (SS, pytest.approx(ss_inl[0]))


@pytest.mark.parametrize("points", [(TT, SS, FF), (TT, FF, SS)])
def test_windows_name_the_first_point_on_a_tie(points):
    curves = three_point_curves((TT, SS))
    curves.values[FF] = curves.values[SS]
    found = window.windows(curves, points, fixed=(0.72, 1.05))[0]
    assert found.thresholds[SS] == found.thresholds[FF]
    assert found.dnl_point == points[1] and found.inl_point == points[1]


@pytest.mark.parametrize("reverse", [False, True])
@pytest.mark.parametrize("span, kept", [(0.53, True), (0.5299, False)])
def test_pick_at_and_just_short_of_the_least_range(span, kept, reverse):
    candidates = [timed(0.70, 1.0, 1.0, span=span), timed(0.75, 1.4, 1.3, span=0.55)]
    if reverse:
        candidates.reverse()
    assert window.LEAST_RANGE == 0.53
    assert window.pick(candidates, TT).window.low == (0.70 if kept else 0.75)


def ranked(low, slower, span=0.55, dnl=0.2, inl=0.5, family=FAMILY):
    # the same thresholds whatever the low end, so that equal spans give exactly equal ranges
    values = {TT: tuple(line(31, 0.7, span / 30))}
    item = window.Window(family, low, span, (), (), values, dnl, inl, TT, TT, 0.0)
    return window.Timed(item, slower, slower - 0.1)


OTHER_FAMILY = scan.Family("sky130_fd_pr__nfet_01v8_lvt", 0.45, "sky130_fd_pr__pfet_01v8_lvt", 0.35)


@pytest.mark.parametrize("reverse", [False, True])
@pytest.mark.parametrize("winner, loser", [
    (ranked(0.70, 1.2, span=0.60, dnl=0.31, inl=0.61), ranked(0.65, 1.2, dnl=0.30, inl=0.60, family=OTHER_FAMILY)),
    (ranked(0.70, 1.2, dnl=0.30, inl=0.61), ranked(0.65, 1.2, dnl=0.31, inl=0.60, family=OTHER_FAMILY)),
    (ranked(0.70, 1.2, inl=0.60), ranked(0.65, 1.2, inl=0.61, family=OTHER_FAMILY)),
    (ranked(0.70, 1.2, family=OTHER_FAMILY), ranked(0.65, 1.2)),
    (ranked(0.65, 1.2), ranked(0.70, 1.2)),
], ids=["range", "dnl", "inl", "family", "low"])
def test_pick_breaks_a_tie_on_the_slower_end_cell(winner, loser, reverse):
    # each case ties on every key ahead of the one it is named after, and every key behind it favours the loser
    assert OTHER_FAMILY.label < FAMILY.label
    candidates = [loser, winner] if reverse else [winner, loser]
    assert window.pick(candidates, TT) is winner
