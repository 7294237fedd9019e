import math

import numpy as np
import pytest
from scipy import optimize, special

from arum.errors import UsageError
from arum.sizing import budget

LSB = 0.02
PLAIN = [5e-3] * 31


def uneven(big, medium):
    coefficients = list(PLAIN)
    coefficients[big - 1] = 7e-3
    coefficients[medium - 1] = 6e-3
    return coefficients


def uniform(percent):
    sigma = LSB / (-special.ndtri(percent / 100 / 30) * math.sqrt(2))
    return [sigma] * 31


# swap probability

def test_one_sigma_apart():
    sigma = 4e-3
    assert budget.swap_probability(sigma, sigma, sigma * math.sqrt(2)) == pytest.approx(0.158655, abs=1e-6)


def test_two_sigma_apart():
    sigma = 4e-3
    assert budget.swap_probability(sigma, sigma, 2 * sigma * math.sqrt(2)) == pytest.approx(0.02275, abs=1e-5)


# budget check

def test_just_over_budget_fails():
    with pytest.raises(budget.BudgetError, match="3.01 % is over the 3 % budget") as caught:
        budget.check(uniform(3.01), LSB)
    assert caught.value.code == 1


def test_just_inside_budget_passes():
    assert budget.check(uniform(2.99), LSB) == pytest.approx(0.0299, rel=1e-9)


@pytest.mark.parametrize("wide, wider, named", [
    (10, 20, "cells 19/20 .*, cells 20/21 .*, cells 9/10 "),
    (20, 10, "cells 9/10 .*, cells 10/11 .*, cells 19/20 "),
])
def test_largest_pairs_named(wide, wider, named):
    sigmas = [4e-3] * 31
    sigmas[wide - 1] = 5.5e-3
    sigmas[wider - 1] = 6e-3
    with pytest.raises(budget.BudgetError, match=named):
        budget.check(sigmas, LSB, budget=0.01)


# split

def test_split_meets_budget():
    result = budget.split(uneven(12, 20), LSB)
    assert result.total <= 0.03 * (1 + 1e-9)
    assert result.total == pytest.approx(0.03, rel=1e-6)
    assert result.area == pytest.approx(sum(result.areas))
    budget.check(result.sigmas, LSB)


@pytest.mark.parametrize("big, medium", [(12, 20), (20, 12)])
def test_larger_coefficient_larger_sigma(big, medium):
    sigmas = budget.split(uneven(big, medium), LSB).sigmas
    assert sigmas[big - 1] > sigmas[medium - 1] > sigmas[15]


def test_reversed_coefficients_mirror():
    forward = budget.split(uneven(12, 20), LSB)
    backward = budget.split(uneven(12, 20)[::-1], LSB)
    assert backward.sigmas[::-1] == pytest.approx(forward.sigmas, rel=1e-6)
    assert backward.area == pytest.approx(forward.area, rel=1e-9)


def test_equal_coefficients_flat_middle():
    sigmas = budget.split(PLAIN, LSB).sigmas

    # end cells sit in one pair only, so they take the largest sigma and the next few cells ripple
    assert sigmas[0] == max(sigmas) and sigmas[-1] == max(sigmas)
    assert sigmas[1] == pytest.approx(sigmas[-2], rel=1e-9)
    assert abs(sigmas[1] / sigmas[15] - 1) > 0.01
    assert sigmas[10:21] == pytest.approx([sigmas[15]] * 11, rel=1e-5)


def test_split_matches_slsqp():
    coefficients = np.array(uneven(12, 20)) * np.linspace(0.8, 1.3, 31)
    least = [0.2] * 31
    least[5] = 3.0
    result = budget.split(coefficients, LSB, least_areas=least)

    # independent solve in sigma, from a uniform 3 mV start
    scale = 1e-3
    caps = coefficients / np.sqrt(least)
    found = optimize.minimize(
        lambda sigmas: np.sum(coefficients ** 2 / (sigmas * scale) ** 2), np.full(31, 3.0),
        method="SLSQP", bounds=[(0.1, cap / scale) for cap in caps],
        constraints=[{"type": "ineq", "fun": lambda sigmas: 1 - budget.total(sigmas * scale, LSB) / 0.03}],
        options={"ftol": 1e-12, "maxiter": 1000})
    assert found.success
    assert budget.total(found.x * scale, LSB) <= 0.03 * (1 + 1e-6)
    assert result.area == pytest.approx(found.fun, rel=0.005)


# least areas

def test_large_least_area_is_held():
    free = budget.split(PLAIN, LSB)
    least = [0.1] * 31
    least[15] = 3 * free.areas[15]
    held = budget.split(PLAIN, LSB, least_areas=least)
    others = [area for cell, area in enumerate(held.areas) if cell != 15]

    assert held.areas[15] == least[15]
    assert held.total == pytest.approx(0.03, rel=1e-6)
    assert sum(others) < free.area - free.areas[15]


@pytest.mark.parametrize("ratio, held", [(0.99, False), (1.01, True)])
def test_least_area_either_side_of_free_area(ratio, held):
    free = budget.split(PLAIN, LSB)
    least = [0.1] * 31
    least[15] = ratio * free.areas[15]
    area = budget.split(PLAIN, LSB, least_areas=least).areas[15]
    assert (area == least[15]) is held
    assert area >= least[15]


def test_least_areas_alone_meet_budget():
    least = [5.0] * 31
    result = budget.split(PLAIN, LSB, least_areas=least)
    assert result.areas == tuple(least)
    assert result.total < 0.03


# bad input

@pytest.mark.parametrize("coefficients, lsb, fraction, least, message", [
    ([5e-3], LSB, 0.03, None, "at least 2 cells"),
    ([5e-3, float("nan")], LSB, 0.03, None, "coefficient 2 is nan"),
    ([5e-3, float("inf")], LSB, 0.03, None, "coefficient 2 is inf"),
    ([5e-3, 0.0], LSB, 0.03, None, "coefficient 2 is 0"),
    ([5e-3, -5e-3], LSB, 0.03, None, "coefficient 2 is -0.005"),
    ([5e-3, "abc"], LSB, 0.03, None, "coefficient 2 is 'abc', not a number"),
    ("5e-3", LSB, 0.03, None, "must be a list"),
    (PLAIN, 0.0, 0.03, None, "LSB is 0"),
    (PLAIN, -LSB, 0.03, None, "LSB is -0.02"),
    (PLAIN, float("nan"), 0.03, None, "LSB is nan"),
    (PLAIN, float("inf"), 0.03, None, "LSB is inf"),
    (PLAIN, LSB, 0.0, None, "budget is 0"),
    (PLAIN, LSB, -0.03, None, "budget is -0.03"),
    (PLAIN, LSB, 1.0, None, "budget 1 is outside 0 to 1"),
    (PLAIN, LSB, float("nan"), None, "budget is nan"),
    (PLAIN, LSB, 0.03, [0.1] * 30, "30 least areas given for 31"),
    (PLAIN, LSB, 0.03, [0.1] * 30 + [0.0], "least area 31 is 0"),
    (PLAIN, LSB, 0.03, [0.1] * 30 + [float("nan")], "least area 31 is nan"),
    ([5e-3, 5e-3], LSB, 0.6, None, "met at any area"),
])
def test_split_bad_input(coefficients, lsb, fraction, least, message):
    with pytest.raises(UsageError, match=message) as caught:
        budget.split(coefficients, lsb, fraction, least)
    assert caught.value.code == 2


@pytest.mark.parametrize("sigmas, message", [
    ([4e-3], "at least 2 cells"),
    ([4e-3, 0.0], "sigma 2 is 0"),
    ([4e-3, -4e-3], "sigma 2 is -0.004"),
    ([4e-3, float("nan")], "sigma 2 is nan"),
    ([4e-3, None], "sigma 2 is None, not a number"),
])
def test_check_bad_sigma(sigmas, message):
    with pytest.raises(UsageError, match=message):
        budget.check(sigmas, LSB)


def test_check_bad_budget_and_lsb():
    with pytest.raises(UsageError, match="budget 1.5 is outside"):
        budget.check(uniform(1.0), LSB, budget=1.5)
    with pytest.raises(UsageError, match="LSB is nan"):
        budget.check(uniform(1.0), float("nan"))
    with pytest.raises(UsageError, match="sigma_b is 0"):
        budget.swap_probability(4e-3, 0.0, LSB)
