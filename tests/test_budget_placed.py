import math
import os

import numpy as np
import pytest
from scipy import optimize, special

from arum import kits, sizes
from arum.errors import UsageError
from arum.sizing import budget
from conftest import ROOT

try:
    import tomllib
except ModuleNotFoundError:
    import tomli as tomllib

KIT = kits.get("sky130")
DESIGN_SIZES = os.path.join(ROOT, "designs", "sky130", "sizes.csv")
SIGNOFF_COUNT = os.path.join(ROOT, "tests", "fixtures", "mc_no_missing_sky130.toml")
STEP = 18e-3
SIGMA = 4e-3


def sigmas_with(**cells):
    values = [SIGMA] * 31
    for name, value in cells.items():
        values[int(name[1:]) - 1] = value
    return values


def steps_with(**pairs):
    values = [STEP] * 30
    for name, value in pairs.items():
        values[int(name[1:]) - 1] = value
    return values


def hand(step, sigma_a, sigma_b):
    return float(special.ndtr(-step / math.sqrt(sigma_a ** 2 + sigma_b ** 2)))


# unequal steps

SIGMAS = sigmas_with(c10=6e-3, c20=3e-3)
PLAIN_PAIR = hand(STEP, SIGMA, SIGMA)


@pytest.mark.parametrize("narrow, wide", [(10, 20), (20, 10)])
def test_unequal_steps_pair_by_pair(narrow, wide):
    steps = steps_with(**{f"p{narrow}": 15e-3, f"p{wide}": 21e-3})
    found = budget.placed_pairs(SIGMAS, steps)

    expected = [PLAIN_PAIR] * 30
    expected[8] = hand(STEP, SIGMA, 6e-3)
    expected[9] = hand(steps[9], 6e-3, SIGMA)
    expected[18] = hand(STEP, SIGMA, 3e-3)
    expected[19] = hand(steps[19], 3e-3, SIGMA)
    assert found.shape == (30,)
    assert found == pytest.approx(expected, abs=1e-9, rel=0)


def test_swapped_steps_change_the_total():
    # the narrow step next to the wide sigma of cell 10 costs far more than next to cell 20
    first = budget.placed_total(SIGMAS, steps_with(p10=15e-3, p20=21e-3))
    second = budget.placed_total(SIGMAS, steps_with(p10=21e-3, p20=15e-3))
    common = 26 * PLAIN_PAIR + hand(STEP, SIGMA, 6e-3) + hand(STEP, SIGMA, 3e-3)

    assert first == pytest.approx(common + hand(15e-3, 6e-3, SIGMA) + hand(21e-3, 3e-3, SIGMA), abs=1e-12)
    assert second == pytest.approx(common + hand(21e-3, 6e-3, SIGMA) + hand(15e-3, 3e-3, SIGMA), abs=1e-12)
    assert first - second > 0.01


def test_steps_of_thresholds():
    thresholds = [0.63 + STEP * k for k in range(31)]
    thresholds[5] += 2e-3
    steps = budget.steps_of(thresholds)
    assert len(steps) == 30
    assert steps[4] == pytest.approx(STEP + 2e-3, abs=1e-12)
    assert steps[5] == pytest.approx(STEP - 2e-3, abs=1e-12)
    assert steps[0] == pytest.approx(STEP, abs=1e-12)


def test_missing_rate_by_hand():
    steps = steps_with(p10=15e-3, p20=21e-3)
    pairs = budget.placed_pairs(SIGMAS, steps)
    assert budget.missing_rate(SIGMAS, steps) == pytest.approx(1 - np.prod(1 - pairs), rel=1e-12)
    assert budget.missing_rate(SIGMAS, steps) < budget.placed_total(SIGMAS, steps)


# budget check

def scaled_to(total, steps):
    factor = optimize.brentq(lambda scale: budget.placed_total(np.array(SIGMAS) * scale, steps) - total,
                             0.3, 3, xtol=1e-14)
    return list(np.array(SIGMAS) * factor)


def test_placed_just_over_budget_fails():
    steps = steps_with(p10=15e-3, p20=21e-3)
    with pytest.raises(budget.BudgetError, match=r"3\.01 % is over the 3 % budget \(largest: cells 10/11 ") as caught:
        budget.check_placed(scaled_to(0.0301, steps), steps)
    assert caught.value.code == 1


def test_placed_just_inside_budget_passes():
    steps = steps_with(p10=15e-3, p20=21e-3)
    assert budget.check_placed(scaled_to(0.0299, steps), steps) == pytest.approx(0.0299, rel=1e-9)


# bad input

@pytest.mark.parametrize("sigmas, steps, message", [
    ([SIGMA] * 31, [STEP] * 29, "29 steps given for 31 sigmas"),
    ([SIGMA] * 31, [STEP] * 31, "31 steps given for 31 sigmas"),
    ([SIGMA] * 30, [STEP] * 30, "30 steps given for 30 sigmas"),
    ([SIGMA] * 31, steps_with(p7=float("nan")), "step of cells 7/8 is nan"),
    ([SIGMA] * 31, steps_with(p7=float("inf")), "step of cells 7/8 is inf"),
    ([SIGMA] * 31, steps_with(p7="abc"), "step of cells 7/8 is 'abc', not a number"),
    ([SIGMA] * 31, steps_with(p7=None), "step of cells 7/8 is None, not a number"),
    ([SIGMA] * 31, steps_with(p7=0.0), "step of cells 7/8 is 0 mV, so the two thresholds are already swapped"),
    ([SIGMA] * 31, steps_with(p30=-1e-3), "step of cells 30/31 is -1 mV, so the two thresholds are already"),
    ([SIGMA] * 31, "0.018", "steps must be a list of numbers"),
    ([SIGMA] * 31, 0.018, "steps must be a list of numbers"),
    (sigmas_with(c4=float("nan")), [STEP] * 30, "sigma 4 is nan"),
    (sigmas_with(c4=0.0), [STEP] * 30, "sigma 4 is 0"),
    (sigmas_with(c4="4 mV"), [STEP] * 30, "sigma 4 is '4 mV', not a number"),
    ([SIGMA], [], "at least 2 cells"),
])
def test_placed_bad_input(sigmas, steps, message):
    for function in (budget.placed_pairs, budget.placed_total, budget.check_placed, budget.missing_rate):
        with pytest.raises(UsageError, match=message) as caught:
            function(sigmas, steps)
        assert caught.value.code == 2


@pytest.mark.parametrize("thresholds, message", [
    ([0.63], "at least 2 cells"),
    ([0.63, float("nan"), 0.67], "threshold 2 is nan"),
    ([0.63, "0.65", "x"], "threshold 3 is 'x', not a number"),
    ("0.63", "thresholds must be a list"),
])
def test_steps_of_bad_input(thresholds, message):
    with pytest.raises(UsageError, match=message):
        budget.steps_of(thresholds)


def test_placed_bad_budget():
    with pytest.raises(UsageError, match="budget 1.5 is outside"):
        budget.check_placed(SIGMAS, [STEP] * 30, budget=1.5)


# count against prediction

def test_count_interval_ends():
    # binomial of 40 at 1.5 %: P(0) = 0.546, P(<= 2) = 0.978
    assert budget.count_interval(0.015, 40) == (0, 2)
    assert budget.count_agrees(0.015, 40, 2)
    assert not budget.count_agrees(0.015, 40, 3)
    assert budget.count_interval(0.0, 40) == (0, 0)
    assert budget.count_interval(1.0, 40) == (40, 40)


@pytest.mark.parametrize("rate, runs, observed, message", [
    (1.5, 40, 2, "rate 1.5 is outside 0 to 1"),
    (float("nan"), 40, 2, "rate nan is outside"),
    ("x", 40, 2, "rate is 'x', not a number"),
    (0.01, 0, 0, "runs is 0"),
    (0.01, 40.0, 2, "runs is 40.0"),
    (0.01, 40, 41, "observed count 41 is not a whole number from 0 to 40"),
    (0.01, 40, -1, "observed count -1"),
    (0.01, 40, 2.0, "observed count 2.0"),
])
def test_count_bad_input(rate, runs, observed, message):
    with pytest.raises(UsageError, match=message):
        budget.count_agrees(rate, runs, observed)


def committed():
    rows = sizes.read_sized(DESIGN_SIZES, KIT)
    sigmas = np.array([row.sigma_mv for row in rows]) * 1e-3
    return sigmas, budget.steps_of([row.cell.vth_tt_v for row in rows])


def signoff_count():
    with open(SIGNOFF_COUNT, "rb") as handle:
        figures = tomllib.load(handle)
    assert figures["row"] == "mc_no_missing" and figures["source"]
    return figures["runs"], figures["runs"] - figures["clean"]


def test_committed_sizes_predict_the_signoff_count():
    sigmas, steps = committed()
    runs, missing = signoff_count()
    rate = budget.missing_rate(sigmas, steps)
    print(f"predicted {100 * rate:.3f} % a run, {runs * rate:.3f} of {runs} runs, interval "
          f"{budget.count_interval(rate, runs)}, sign-off {missing}")
    assert budget.count_agrees(rate, runs, missing)


@pytest.mark.parametrize("scale", [2.0, 0.5])
def test_scaled_sigmas_miss_the_signoff_count(scale):
    sigmas, steps = committed()
    runs, missing = signoff_count()
    rate = budget.missing_rate(sigmas * scale, steps)
    assert not budget.count_agrees(rate, runs, missing)
