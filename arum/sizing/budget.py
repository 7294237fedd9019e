import math
from dataclasses import dataclass

import numpy as np
from scipy import optimize, special, stats

from ..errors import ArumError, UsageError

YIELD_BUDGET = 0.03

# Without least areas every area is held above this fraction of its uniform-split area, so that
# the solver never divides by a zero area.
FLOOR = 1e-6


class BudgetError(ArumError):
    pass


@dataclass(frozen=True)
class Split:
    sigmas: tuple
    areas: tuple
    total: float
    area: float


def positive(value, name):
    try:
        number = float(value)
    except (TypeError, ValueError):
        raise UsageError(f"{name} is {value!r}, not a number") from None
    if not math.isfinite(number) or number <= 0:
        raise UsageError(f"{name} is {number:g}, it must be finite and above 0")
    return number


def series(values, name):
    try:
        if isinstance(values, (str, bytes)):
            raise TypeError
        values = list(values)
    except TypeError:
        raise UsageError(f"{name}s must be a list of numbers, not {values!r}") from None
    if len(values) < 2:
        raise UsageError(f"{name}s: {len(values)} given, at least 2 cells are needed")
    return np.array([positive(value, f"{name} {cell}") for cell, value in enumerate(values, 1)])


def fraction(budget):
    budget = positive(budget, "budget")
    if budget >= 1:
        raise UsageError(f"budget {budget:g} is outside 0 to 1 (0.03 is 3 %)")
    return budget


def pairs(sigmas, lsb):
    variance = sigmas ** 2
    return special.ndtr(-lsb / np.sqrt(variance[:-1] + variance[1:]))


def swap_probability(sigma_a, sigma_b, lsb):
    sigmas = np.array([positive(sigma_a, "sigma_a"), positive(sigma_b, "sigma_b")])
    return float(pairs(sigmas, positive(lsb, "LSB"))[0])


def total(sigmas, lsb):
    return float(pairs(series(sigmas, "sigma"), positive(lsb, "LSB")).sum())


def check(sigmas, lsb, budget=0.03):
    sigmas = series(sigmas, "sigma")
    probabilities = pairs(sigmas, positive(lsb, "LSB"))
    budget = fraction(budget)
    summed = float(probabilities.sum())
    if summed > budget:
        worst = sorted(range(len(probabilities)), key=lambda pair: -probabilities[pair])[:3]
        named = ", ".join(f"cells {pair + 1}/{pair + 2} {100 * probabilities[pair]:.3g} %"
                          for pair in worst)
        raise BudgetError(f"code loss {100 * summed:.4g} % is over the {100 * budget:g} % budget "
                          f"(largest: {named})")
    return summed


# lagrangian in scaled areas
def lagrangian(scaled, weight, nominal, coefficients, lsb):
    areas = scaled * nominal
    variance = coefficients ** 2 / areas
    pair = variance[:-1] + variance[1:]
    probability = special.ndtr(-lsb / np.sqrt(pair))
    slope = lsb * np.exp(-lsb ** 2 / (2 * pair)) / (2 * math.sqrt(2 * math.pi) * pair ** 1.5)

    shared = np.zeros_like(areas)
    shared[:-1] += slope
    shared[1:] += slope
    value = areas.sum() / nominal.sum() + weight * probability.sum()
    gradient = nominal / nominal.sum() - weight * shared * variance / scaled
    return value, gradient


def split(coefficients, lsb, budget=0.03, least_areas=None):
    coefficients = series(coefficients, "coefficient")
    lsb = positive(lsb, "LSB")
    budget = fraction(budget)
    count = len(coefficients)

    # uniform split as the scale
    sigma = lsb / (-special.ndtri(min(budget / (count - 1), 0.25)) * math.sqrt(2))
    nominal = coefficients ** 2 / sigma ** 2
    if least_areas is None:
        if budget >= 0.5 * (count - 1):
            raise UsageError(f"budget {budget:g} for {count} cells is met at any area, "
                             "so least areas are needed")
        least = np.zeros(count)
        floor = np.full(count, FLOOR)
    else:
        least = series(least_areas, "least area")
        if len(least) != count:
            raise UsageError(f"{len(least)} least areas given for {count} coefficients")
        floor = least / nominal

    def result(areas):
        sigmas = coefficients / np.sqrt(areas)
        return Split(tuple(float(value) for value in sigmas), tuple(float(value) for value in areas),
                     float(pairs(sigmas, lsb).sum()), float(areas.sum()))

    if least_areas is not None and result(least).total <= budget:
        return result(least)

    # The area is linear and every swap term is convex in the areas (not in the sigmas), so each
    # relaxation has a single minimum, and a fixed start keeps the answer repeatable. TNC is used
    # because L-BFGS-B (SciPy 1.15 and later) ran about 25 times slower on this problem when
    # OpenBLAS was left multithreaded.
    start = np.maximum(floor, 1.0)
    bounds = [(low, None) for low in floor]

    def relax(log_weight):
        found = optimize.minimize(lagrangian, start, method="TNC", jac=True, bounds=bounds,
                                  args=(math.exp(log_weight), nominal, coefficients, lsb),
                                  options={"ftol": 1e-15, "gtol": 1e-13, "xtol": 1e-14,
                                           "maxfun": 20000})
        areas = found.x * nominal
        return np.where(areas <= least * (1 + 1e-12), least, areas)

    def excess(log_weight):
        return result(relax(log_weight)).total / budget - 1

    # bracket the multiplier
    low, high = -2.0, 2.0
    for _ in range(60):
        if excess(low) > 0:
            break
        low -= 2
    else:
        raise ArumError(f"budget split found no multiplier with a loss above {budget:g}")
    for _ in range(60):
        if excess(high) < 0:
            break
        high += 2
    else:
        raise ArumError(f"budget split found no multiplier with a loss below {budget:g}")

    areas = relax(optimize.brentq(excess, low, high, xtol=1e-13, rtol=1e-15, maxiter=200))

    # The root can land just over the budget, so the free areas are scaled up by the least step
    # that fits. Cells held at their least area keep it exactly.
    grown, step = areas, 1e-13
    while result(grown).total > budget:
        if step > 1e-3:
            raise ArumError(f"budget split missed the {budget:g} budget by more than 0.1 % of area")
        grown = np.where(areas > least, areas * (1 + step), areas)
        step *= 2
    return result(grown)


# placed thresholds

def steps_of(thresholds):
    """Nominal steps between neighbouring placed thresholds, in volts."""
    try:
        if isinstance(thresholds, (str, bytes)):
            raise TypeError
        thresholds = list(thresholds)
    except TypeError:
        raise UsageError(f"thresholds must be a list of numbers, not {thresholds!r}") from None
    if len(thresholds) < 2:
        raise UsageError(f"thresholds: {len(thresholds)} given, at least 2 cells are needed")
    values = []
    for cell, value in enumerate(thresholds, 1):
        try:
            number = float(value)
        except (TypeError, ValueError):
            raise UsageError(f"threshold {cell} is {value!r}, not a number") from None
        if not math.isfinite(number):
            raise UsageError(f"threshold {cell} is {number:g}, it must be finite")
        values.append(number)
    return np.diff(values)


def placed_steps(steps, count):
    try:
        if isinstance(steps, (str, bytes)):
            raise TypeError
        steps = list(steps)
    except TypeError:
        raise UsageError(f"steps must be a list of numbers, not {steps!r}") from None
    if len(steps) != count - 1:
        raise UsageError(f"{len(steps)} steps given for {count} sigmas, one step is needed for each of "
                         f"the {count - 1} pairs")
    values = []
    for pair, value in enumerate(steps, 1):
        try:
            number = float(value)
        except (TypeError, ValueError):
            raise UsageError(f"step of cells {pair}/{pair + 1} is {value!r}, not a number") from None
        if not math.isfinite(number):
            raise UsageError(f"step of cells {pair}/{pair + 1} is {number:g}, it must be finite")
        if number <= 0:
            raise UsageError(f"step of cells {pair}/{pair + 1} is {number * 1000:g} mV, so the two "
                             "thresholds are already swapped as placed and the placement is broken")
        values.append(number)
    return np.array(values)


def placed_pairs(sigmas, steps):
    """Swap probability of each neighbour pair, each with its own nominal step."""
    sigmas = series(sigmas, "sigma")
    steps = placed_steps(steps, len(sigmas))
    variance = sigmas ** 2
    return special.ndtr(-steps / np.sqrt(variance[:-1] + variance[1:]))


def placed_total(sigmas, steps):
    return float(placed_pairs(sigmas, steps).sum())


def largest_pairs(probabilities, count=3):
    worst = sorted(range(len(probabilities)), key=lambda pair: -probabilities[pair])[:count]
    return ", ".join(f"cells {pair + 1}/{pair + 2} {100 * probabilities[pair]:.3g} %" for pair in worst)


def check_placed(sigmas, steps, budget=0.03):
    probabilities = placed_pairs(sigmas, steps)
    budget = fraction(budget)
    summed = float(probabilities.sum())
    if summed > budget:
        raise BudgetError(f"code loss {100 * summed:.4g} % is over the {100 * budget:g} % budget "
                          f"(largest: {largest_pairs(probabilities)})")
    return summed


def missing_rate(sigmas, steps):
    """Share of runs with at least one swapped pair, taking the pairs as independent.

    Neighbouring pairs share a cell, so they are not quite independent, but at swap probabilities of
    a few tenths of a percent the difference is far below the spread of 40 runs."""
    probabilities = placed_pairs(sigmas, steps)
    return float(-np.expm1(np.log1p(-probabilities).sum()))


# observed against predicted

def count_interval(rate, runs, level=0.95):
    """Central interval of the binomial count of runs with a missing code, runs independent at rate.

    The ends are the binomial quantiles at (1 - level) / 2 and (1 + level) / 2, so each tail outside
    holds at most (1 - level) / 2 of the probability."""
    try:
        rate = float(rate)
    except (TypeError, ValueError):
        raise UsageError(f"rate is {rate!r}, not a number") from None
    if not 0 <= rate <= 1:
        raise UsageError(f"rate {rate:g} is outside 0 to 1")
    if isinstance(runs, bool) or not isinstance(runs, (int, np.integer)) or runs < 1:
        raise UsageError(f"runs is {runs!r}, it must be a whole number of at least 1")
    level = positive(level, "level")
    if level >= 1:
        raise UsageError(f"level {level:g} is outside 0 to 1")
    low, high = stats.binom.interval(level, int(runs), rate)
    return int(low), int(high)


def count_agrees(rate, runs, observed, level=0.95):
    """Whether the observed count of runs with a missing code lies in count_interval."""
    low, high = count_interval(rate, runs, level)
    if isinstance(observed, bool) or not isinstance(observed, (int, np.integer)) or not 0 <= observed <= runs:
        raise UsageError(f"observed count {observed!r} is not a whole number from 0 to {runs}")
    return low <= observed <= high
