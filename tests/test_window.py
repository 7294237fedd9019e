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
