import math
import os

import pytest

from arum import kits
from arum.errors import ArumError, UsageError
from arum.sizing import strap

CASES = os.path.join(os.path.dirname(os.path.abspath(__file__)), "cases", "strap")

COLUMNS = 31
COLUMN_UM = 7.0
LENGTH_UM = COLUMNS * COLUMN_UM
SHEET = 0.02
STRAP_UM = 2.0


def uniform(total_a):
    return [total_a / COLUMNS] * COLUMNS, [COLUMN_UM] * COLUMNS


# sheet resistances

def test_sheets_come_from_the_kit_file():
    met4 = strap.sheet_ohms("sky130", "met4")
    met5 = strap.sheet_ohms(kits.get("sky130"), "met5")
    for value in (met4, met5):
        assert 0.01 < value < 0.1
    assert strap.parallel_sheet("sky130") == pytest.approx(met4 * met5 / (met4 + met5), rel=1e-12)


def test_sheets_follow_the_file(monkeypatch):
    monkeypatch.setenv("PDK_ROOT", os.path.join(CASES, "other_values"))
    assert strap.sheet_ohms("sky130", "met4") == 0.06
    assert strap.sheet_ohms("sky130", "met5") == 0.02
    assert strap.parallel_sheet("sky130") == pytest.approx(0.015, rel=1e-12)


@pytest.mark.parametrize("root, layer, words", [
    ("", "met4", "res_typical__cap_typical.spice"),
    ("no_rm5", "met5", "no rm5"),
    ("garbled_rm4", "met4", "rm4 = 0.0x47"),
])
def test_a_missing_or_garbled_sheet_fails(monkeypatch, root, layer, words):
    monkeypatch.setenv("PDK_ROOT", os.path.join(CASES, root))
    with pytest.raises(ArumError, match=words) as caught:
        strap.sheet_ohms("sky130", layer)
    assert not isinstance(caught.value, UsageError)


def test_a_missing_pdk_root_fails(monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(ArumError, match="PDK_ROOT"):
        strap.parallel_sheet("sky130")


def test_another_kit_or_layer_is_refused():
    with pytest.raises(UsageError, match="nokit"):
        strap.sheet_ohms("nokit", "met4")
    with pytest.raises(UsageError, match="nokit"):
        strap.least_width_um(*uniform(3e-3), "nokit")
    with pytest.raises(UsageError, match="met3"):
        strap.sheet_ohms("sky130", "met3")


# drop along the strap

def test_uniform_load_matches_the_hand_value():
    # The continuous centre-to-end drop is I R L / (8 W). Summing the discrete ladder instead gives
    # the centre column (1 + 1/n^2) times that and the end columns, w/2 in from the fed ends, 2/n
    # times it, so the drop between columns is I R L / (8 W) (1 - 1/n)^2 exactly.
    total = 3e-3
    continuous = total * SHEET * LENGTH_UM / (8 * STRAP_UM)
    by_hand = continuous * (1 - 1 / COLUMNS) ** 2
    found = strap.drop_v(*uniform(total), STRAP_UM, SHEET)
    assert found == pytest.approx(by_hand, rel=1e-9)
    assert found == pytest.approx(continuous, rel=0.07)


def test_centre_column_alone_matches_the_hand_value():
    # the centre column sees both halves in parallel, R L / (4 W), and the end columns sit 1/n of
    # that above the rail
    total = 3e-3
    currents = [0.0] * COLUMNS
    currents[COLUMNS // 2] = total
    by_hand = total * SHEET * LENGTH_UM / (4 * STRAP_UM) * (1 - 1 / COLUMNS)
    found = strap.drop_v(currents, [COLUMN_UM] * COLUMNS, STRAP_UM, SHEET)
    assert found == pytest.approx(by_hand, rel=1e-9)


@pytest.mark.parametrize("currents", [[3e-3, 1e-3], [1e-3, 3e-3]])
def test_two_unequal_columns_in_either_order(currents):
    # nodes at w/2 and 3w/2 solve to a (3 I1 + I2) / 8 and a (I1 + 3 I2) / 8, with a = R w / W
    segment = SHEET * COLUMN_UM / STRAP_UM
    by_hand = segment * abs(currents[0] - currents[1]) / 4
    assert strap.drop_v(currents, [COLUMN_UM] * 2, STRAP_UM, SHEET) == pytest.approx(by_hand, rel=1e-9)


@pytest.mark.parametrize("heavy", [0, COLUMNS - 1])
def test_heavy_column_at_either_end(heavy):
    # the heavy column sits between ends w/2 and L - w/2 away, and the far end column sits w/2
    # from its own end on the line that falls from it
    total = 3e-3
    currents = [0.0] * COLUMNS
    currents[heavy] = total
    near, far = COLUMN_UM / 2, LENGTH_UM - COLUMN_UM / 2
    peak = total * SHEET / STRAP_UM * near * far / LENGTH_UM
    by_hand = peak * (1 - near / far)
    found = strap.drop_v(currents, [COLUMN_UM] * COLUMNS, STRAP_UM, SHEET)
    assert found == pytest.approx(by_hand, rel=1e-9)


def test_unequal_widths_mirror():
    currents = [1e-4 * (k + 1) for k in range(COLUMNS)]
    widths = [5.0 + 0.3 * k for k in range(COLUMNS)]
    forward = strap.drop_v(currents, widths, STRAP_UM, SHEET)
    backward = strap.drop_v(currents[::-1], widths[::-1], STRAP_UM, SHEET)
    assert forward == pytest.approx(backward, rel=1e-9)
    assert forward > 0


# least strap width

@pytest.mark.parametrize("total, expected_um", [(3e-3, 1.36), (13e-3, 5.86)])
def test_least_width_just_meets_the_limit(total, expected_um):
    currents, widths = uniform(total)
    sheet = strap.parallel_sheet("sky130")
    by_hand = total * sheet * LENGTH_UM / (8 * 1e-3) * (1 - 1 / COLUMNS) ** 2
    width = strap.least_width_um(currents, widths, "sky130")
    assert width == pytest.approx(math.ceil(by_hand / 0.01) * 0.01, abs=1e-9)
    assert width == pytest.approx(expected_um, abs=1e-9)
    assert strap.drop_v(currents, widths, width, sheet) <= 1e-3
    assert strap.drop_v(currents, widths, width - 0.01, sheet) > 1e-3


def test_least_width_follows_limit_and_grid():
    currents, widths = uniform(3e-3)
    assert strap.least_width_um(currents, widths, "sky130", limit_v=0.5e-3) == pytest.approx(2.71, abs=1e-9)
    assert strap.least_width_um(currents, widths, "sky130", grid_um=0.5) == pytest.approx(1.5, abs=1e-9)


# bad input

GOOD_CURRENTS = [1e-4, 2e-4, 1e-4]
GOOD_WIDTHS = [7.0, 7.0, 7.0]


@pytest.mark.parametrize("currents, widths, words", [
    ([1e-4, -1e-12, 1e-4], GOOD_WIDTHS, "not negative"),
    ([1e-4, math.nan, 1e-4], GOOD_WIDTHS, "finite"),
    ([1e-4, math.inf, 1e-4], GOOD_WIDTHS, "finite"),
    ([1e-4, "1mA", 1e-4], GOOD_WIDTHS, "numbers"),
    (GOOD_CURRENTS, [7.0, 0.0, 7.0], "positive"),
    (GOOD_CURRENTS, [7.0, -7.0, 7.0], "positive"),
    (GOOD_CURRENTS, [7.0, 7.0], "3 column currents for 2"),
    ([1e-4, 2e-4], GOOD_WIDTHS, "2 column currents for 3"),
    ([], [], "at least two"),
    ([1e-4], [7.0], "at least two"),
])
def test_bad_columns_are_refused(currents, widths, words):
    with pytest.raises(UsageError, match=words):
        strap.drop_v(currents, widths, STRAP_UM, SHEET)
    with pytest.raises(UsageError, match=words):
        strap.least_width_um(currents, widths, "sky130")


@pytest.mark.parametrize("strap_um, sheet", [(0.0, SHEET), (-1.0, SHEET), (math.nan, SHEET),
                                             (STRAP_UM, 0.0), (STRAP_UM, math.inf)])
def test_bad_strap_or_sheet_is_refused(strap_um, sheet):
    with pytest.raises(UsageError):
        strap.drop_v(GOOD_CURRENTS, GOOD_WIDTHS, strap_um, sheet)


def test_bad_limit_grid_or_idle_columns_are_refused():
    with pytest.raises(UsageError, match="drop limit"):
        strap.least_width_um(GOOD_CURRENTS, GOOD_WIDTHS, "sky130", limit_v=0.0)
    with pytest.raises(UsageError, match="strap grid"):
        strap.least_width_um(GOOD_CURRENTS, GOOD_WIDTHS, "sky130", grid_um=-0.01)
    with pytest.raises(UsageError, match="no current"):
        strap.least_width_um([0.0, 0.0, 0.0], GOOD_WIDTHS, "sky130")
