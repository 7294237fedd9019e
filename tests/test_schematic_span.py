import functools
import os
import re
import subprocess

import pytest

from arum import kits, layout, netlist, sizes

KIT = kits.get("sky130")
ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
SIZES = os.path.join(ROOT, "tests", "cases", "sizes_seed_sky130.csv")
BUILD = os.path.join(ROOT, "build", "test_fingers")
RC = "tests/cases/span/span_rc.toml"
C_ONLY = "tests/cases/span/span_c.toml"
TRANSITIONS = list(range(13, 28))
LOW = list(range(13, 20))
HIGH = list(range(20, 28))
LIMIT_V = 1e-3


@functools.lru_cache(maxsize=None)
def built():
    cells = sizes.read(SIZES, KIT)
    netlist.write_all(KIT, cells, os.path.join(BUILD, "netlist"), SIZES)
    assert layout.run(KIT, SIZES, BUILD) == 0
    return cells


@functools.lru_cache(maxsize=None)
def transitions(config, *flags):
    built()
    result = subprocess.run(["signoff", "sim", config, "dc_span", "--corner", "tt", *flags],
                            cwd=ROOT, capture_output=True, text=True)
    text = result.stdout + result.stderr
    assert result.returncode == 0, text
    lines = [line for line in text.splitlines() if line.startswith("dc_span tt:")]
    assert len(lines) == 1, text
    values = {int(k): float(v) for k, v in re.findall(r"\bt(\d+)=([-+0-9.eE]+)", lines[0])}
    assert sorted(values) == TRANSITIONS, lines[0]
    return values


def within(shown):
    # transitions lie on the bench's grid, so a difference of exactly 1 mV is compared in whole microvolts
    # rather than failing on the last bit of a float
    return max(round(abs(value) * 1e6) for value in shown.values()) <= round(LIMIT_V * 1e6)


def differences(extracted, cells):
    schematic = transitions(RC, "--schematic")
    return {k: extracted[k] - schematic[k] for k in cells}


def test_the_span_holds_multi_finger_cells():
    fingers = {cell.cell: max(cell.fingers_n, cell.fingers_p) for cell in built()}
    assert all(fingers[k] == 1 for k in range(13, 22))
    assert [fingers[k] for k in range(22, 28)] == [2, 2, 3, 4, 3, 4]


@pytest.mark.parametrize("shown, expected", [({13: -0.0010000000000000009}, True), ({13: 0.00101}, False),
                                             ({13: 0.0002, 14: -0.00101}, False), ({13: -0.00101, 14: 0.0002}, False)])
def test_within_the_limit(shown, expected):
    assert within(shown) is expected


def test_schematic_matches_the_drawn_devices():
    # without wiring resistance only the devices differ, so a finger binned by its total width shows here
    shown = differences(transitions(C_ONLY), TRANSITIONS)
    assert within(shown), shown


def test_schematic_matches_the_rc_extraction_from_0v78_to_0v92():
    shown = differences(transitions(RC), LOW)
    assert within(shown), shown


@pytest.mark.xfail(strict=True, reason="listed miss in the arum:size:sky130 row of signoff/pending: the contact columns "
                                       "of the RC extraction, which the schematic leaves out, move T21 to T25 "
                                       "up by 1.25 mV to 1.75 mV")
def test_schematic_matches_the_rc_extraction_from_0v92_to_1v08():
    shown = differences(transitions(RC), HIGH)
    assert within(shown), shown
