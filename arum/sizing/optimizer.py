import math
from dataclasses import dataclass, field

ORDER = ("placement", "tracking", "mismatch", "footprint", "delay")
# delay falls with width, so among trials that miss it the smaller one ranks first
AREA_BEFORE = "delay"


@dataclass
class Violations:
    """Each constraint's excess over its limit (0 or less holds), None where it was not measured."""
    values: dict = field(default_factory=dict)

    def __getitem__(self, name):
        return self.values.get(name)

    @property
    def feasible(self):
        return all(self.values.get(name) is not None and self.values[name] <= 0 for name in ORDER)

    @property
    def first(self):
        """The first constraint, in the fixed order, that was measured and misses; else the first not measured."""
        for name in ORDER:
            value = self.values.get(name)
            if value is not None and value > 0:
                return name
        for name in ORDER:
            if self.values.get(name) is None:
                return name
        return None

    def key(self):
        # a constraint not measured ranks behind every measured one
        return tuple(math.inf if self.values.get(name) is None else max(0.0, self.values[name])
                     for name in ORDER)

    def told(self):
        """Finite values for the sampler, an unmeasured constraint told as met."""
        return [0.0 if self.values.get(name) is None else float(self.values[name]) for name in ORDER]


def least_area(trials):
    """The feasible trial of least gate area, the earlier trial on a tie; None when none is feasible."""
    feasible = [t for t in trials if t.violations is not None and t.violations.feasible]
    if not feasible:
        return None
    return min(feasible, key=lambda t: (t.area, t.number))


def least_violation(trials):
    """The trial whose violations are least in the fixed order, with the smaller area ranked ahead of delay."""
    ranked = [t for t in trials if t.violations is not None]
    if not ranked:
        return None
    cut = ORDER.index(AREA_BEFORE)

    def rank(trial):
        key = trial.violations.key()
        return key[:cut] + (trial.area,) + key[cut:] + (trial.number,)
    return min(ranked, key=rank)


def choose(trials):
    return least_area(trials) or least_violation(trials)


def worst(values, order):
    """(key, value) of the greatest value, the first in order on a tie."""
    found = None
    for key in order:
        if key not in values:
            continue
        if found is None or values[key] > found[1]:
            found = (key, values[key])
    if found is None:
        raise ValueError("no values to pick the worst from")
    return found
