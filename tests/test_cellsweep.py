import os

import numpy as np
import pytest

from arum import spice
from arum.errors import ToolError
from arum.sizing.cellsweep import Sweep, crossing, read_table

CASES = os.path.join(os.path.dirname(os.path.abspath(__file__)), "cases", "passes")
HALF = 0.9
VIN = np.array([0.80, 0.81, 0.82, 0.83])


def case(name):
    return os.path.join(CASES, name)


# sweep

def test_sweep_around_a_target():
    sweep = Sweep.around(0.905, 0.02, 0.0001)
    assert (sweep.low, sweep.high) == pytest.approx((0.885, 0.925), abs=1e-12)
    assert sweep.count == 401


# crossing

def test_crossing_between_steps():
    # t goes from 0.6 V to 1.4 V between 0.81 V and 0.82 V, so half is passed 3/8 of the way along
    found = crossing(VIN, np.array([0.1, 0.6, 1.4, 1.7]), HALF)
    assert found.status == "ok" and found.ok
    assert found.volts == pytest.approx(0.81375, abs=1e-12)


def test_crossing_on_a_step():
    found = crossing(VIN, np.array([0.1, 0.6, 0.9, 1.7]), HALF)
    assert found.status == "ok"
    assert found.volts == pytest.approx(0.82, abs=1e-12)


def test_crossing_below_the_sweep():
    found = crossing(VIN, np.array([0.91, 1.2, 1.6, 1.8]), HALF)
    assert found.status == "below sweep" and not found.ok
    assert found.volts == 0.80


def test_crossing_above_the_sweep():
    found = crossing(VIN, np.array([0.0, 0.2, 0.6, 0.89]), HALF)
    assert found.status == "above sweep" and not found.ok
    assert found.volts == 0.83


# sweep files

def test_read_table():
    vin, table = read_table(case("good_sweep.txt"), 2, "good")
    assert vin.tolist() == [0.80, 0.81, 0.82]
    assert table.shape == (3, 2)
    assert crossing(vin, table[:, 0], HALF).volts == pytest.approx(0.81, abs=1e-12)


def test_missing_sweep_file():
    path = case("absent_sweep.txt")
    assert not os.path.exists(path)
    with pytest.raises(ToolError, match="deck missing: ngspice wrote no sweep to .*absent_sweep.txt"):
        read_table(path, 2, "missing")


@pytest.mark.parametrize("name", ["garbled_sweep.txt", "one_output_sweep.txt", "short_row_sweep.txt"])
def test_bad_sweep_file(name):
    with pytest.raises(spice.SpiceError, match=name):
        read_table(case(name), 2, "bad")


def test_sweep_file_without_names():
    with pytest.raises(spice.SpiceError):
        read_table(case("no_header_sweep.txt"), 2, "bad")
