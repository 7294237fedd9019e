import math
from dataclasses import dataclass

import pytest

from arum.sizing.optimizer import ORDER, Violations, choose, least_area, least_violation, worst

MET = {name: -0.1 for name in ORDER}


@dataclass
class Candidate:
    number: int
    area: float
    violations: Violations


def candidate(number, area, **changes):
    return Candidate(number, area, Violations({**MET, **changes}))


def both_orders(first, second):
    return [first, second], [second, first]


# least area

def test_least_area_in_both_orders():
    small, large = candidate(4, 2.0), candidate(1, 3.0)
    for trials in both_orders(small, large):
        assert least_area(trials) is small
        assert choose(trials) is small


def test_least_area_tie_goes_to_the_earlier_trial():
    earlier, later = candidate(2, 5.0), candidate(7, 5.0)
    for trials in both_orders(earlier, later):
        assert least_area(trials) is earlier


def test_a_feasible_trial_beats_a_smaller_infeasible_one():
    feasible = candidate(3, 10.0)
    missing = candidate(1, 1.0, footprint=0.01)
    assert feasible.violations.feasible and not missing.violations.feasible
    for trials in both_orders(feasible, missing):
        assert choose(trials) is feasible


def test_no_feasible_trial_gives_none():
    assert least_area([candidate(0, 1.0, delay=0.2)]) is None


def test_least_violation_passes_over_a_failed_trial():
    failed = Candidate(0, math.inf, None)
    met = candidate(1, 2.0)
    for trials in both_orders(failed, met):
        assert least_violation(trials) is met


def test_choose_passes_over_a_failed_trial():
    failed = Candidate(0, math.inf, None)
    met = candidate(1, 2.0)
    for trials in both_orders(failed, met):
        assert choose(trials) is met


# least violation

def test_fixed_order_decides_among_infeasible_trials():
    footprint_only = candidate(0, 9.0, footprint=500.0)
    placement_only = candidate(1, 1.0, placement=0.01)
    for trials in both_orders(footprint_only, placement_only):
        assert least_violation(trials) is footprint_only
        assert choose(trials) is footprint_only


def test_an_unmeasured_constraint_ranks_behind_a_measured_miss():
    unmeasured = candidate(0, 1.0, tracking=None)
    missed = candidate(1, 4.0, tracking=5.0)
    assert unmeasured.violations.first == "tracking"
    assert unmeasured.violations.key() > missed.violations.key()
    for trials in both_orders(unmeasured, missed):
        assert choose(trials) is missed


def test_every_trial_misses_delay_and_the_wider_one_is_faster():
    trials = [candidate(0, 1.0, delay=0.30), candidate(1, 8.0, delay=0.05), candidate(2, 2.0, delay=0.20)]
    for order in (trials, trials[::-1]):
        chosen = choose(order)
        assert chosen is trials[0]
        assert chosen.violations.first == "delay"


def test_footprint_ranks_ahead_of_delay():
    over_budget = candidate(0, 1.0, footprint=0.01)
    slow = candidate(1, 6.0, delay=2.0)
    for trials in both_orders(over_budget, slow):
        assert choose(trials) is slow


def test_mismatch_ranks_ahead_of_area_among_delay_misses():
    small = candidate(0, 1.0, delay=0.3, mismatch=0.01)
    large = candidate(1, 5.0, delay=0.4)
    for trials in both_orders(small, large):
        assert choose(trials) is large


def test_equal_areas_that_miss_delay_go_to_the_faster():
    fast, slow = candidate(3, 2.0, delay=0.1), candidate(1, 2.0, delay=0.2)
    for trials in both_orders(fast, slow):
        assert choose(trials) is fast


def test_equal_violations_go_to_the_smaller_area():
    small, large = candidate(5, 1.0, delay=0.1), candidate(2, 3.0, delay=0.1)
    for trials in both_orders(small, large):
        assert least_violation(trials) is small


def test_violations_of_a_feasible_trial():
    violations = Violations(dict(MET))
    assert violations.feasible
    assert violations.first is None
    assert violations.key() == (0.0,) * len(ORDER)


def test_an_unmeasured_constraint_is_not_feasible():
    violations = Violations({name: value for name, value in MET.items() if name != "footprint"})
    assert not violations.feasible
    assert violations.first == "footprint"


def test_told_is_finite():
    violations = Violations({"placement": 0.4, "tracking": None, "delay": -0.2})
    told = violations.told()
    assert len(told) == len(ORDER)
    assert all(math.isfinite(value) for value in told)
    assert told == [0.4, 0.0, 0.0, 0.0, -0.2]


# worst

def test_worst_in_both_orders():
    values = {"tt_27": 1.0, "ss_125": 2.5}
    assert worst(values, ("tt_27", "ss_125")) == ("ss_125", 2.5)
    assert worst(values, ("ss_125", "tt_27")) == ("ss_125", 2.5)


def test_worst_tie_goes_to_the_first_in_order():
    values = {"tt_27": 2.0, "ss_125": 2.0}
    assert worst(values, ("tt_27", "ss_125")) == ("tt_27", 2.0)
    assert worst(values, ("ss_125", "tt_27")) == ("ss_125", 2.0)


def test_worst_of_nothing_raises():
    with pytest.raises(ValueError):
        worst({}, ("tt_27", "ss_125"))
    with pytest.raises(ValueError):
        worst({"ff_m40": 1.0}, ("tt_27",))
