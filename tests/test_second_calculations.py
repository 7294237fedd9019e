import csv
import os

import pytest

from arum import kits, sizes, spice
from arum.sizing import celldelay, cellsweep, passes, scan
from arum.netlist import deck_netlist

KIT = kits.get("sky130")
ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
SIZES = os.path.join(ROOT, "designs", "sky130", "sizes.csv")
VDD = 1.8
COUNT = 31

# cell, process section, temperature and the column that holds the sized threshold there
THRESHOLD_CASES = [
    (10, "sf", -40, "vth_sf_m40_v"),
    (31, "ss", 125, "vth_ss_125_v"),
]
LIMIT_MV = 0.5
BRACKET_V = (0.3, 1.5)
HALVINGS = 22

# a factor of 2 or the other edge's figure lands far outside this
DELAY_TOLERANCE = 0.15
LEVEL_COLUMN = "vth_ss_125_v"
# the step bench finds T1 on a 1 mV grid
BENCH_GRID_V = 0.001
EDGE_NS = 0.02
HOLD_NS = 0.1
STOP_NS = 3.0
LOAD_F = 5e-15
# diffusion of each source and drain column beyond the gate, as drawn
DIFFUSION_UM = 0.29
DELAY_CASES = [(1, "fall"), (1, "rise"), (31, "rise"), (31, "fall")]


def rows():
    with open(SIZES) as handle:
        lines = [line for line in handle if not line.startswith("#")]
    return {int(row["cell"]): row for row in csv.DictReader(lines)}


def cell_of(number):
    return sizes.read(SIZES, KIT)[number - 1]


# thresholds at a skewed point

def bisection_deck(cell, process, temp):
    """.op runs on vin of the cell alone, halving the bracket on which side t lies of vdd/2."""
    name = f"bisect_{cell.cell:02d}_{process}_{temp:g}".replace("-", "m")
    low, high = BRACKET_V
    lines = [f"* second threshold of {cell.name} at {process}, {temp:g} C, by bisection on vin",
             f".lib {KIT.model_path()} {process}",
             f".temp {temp:g}",
             deck_netlist(KIT, cell).rstrip("\n"),
             f"vdd vddq 0 {VDD:g}",
             f"vin vin 0 {low:g}",
             f"xcell vin t vddq 0 {cell.name}",
             ".control",
             f"alter vin dc = {low:g}", "op", "let t_low = v(t)", "print t_low", "destroy",
             f"alter vin dc = {high:g}", "op", "let t_high = v(t)", "print t_high", "destroy",
             f"let low = {low:g}",
             f"let high = {high:g}",
             "let count = 0",
             f"while count < {HALVINGS}",
             "let middle = (low + high) / 2",
             "alter vin dc = middle",
             "op",
             f"if v(t) >= {VDD / 2:g}",
             "let high = middle",
             "else",
             "let low = middle",
             "end",
             "destroy",
             "let count = count + 1",
             "end",
             "print low high count",
             ".endc", ".end", ""]
    return spice.Deck(name, "\n".join(lines), ("t_low", "t_high", "low", "high", "count"))


@pytest.fixture(scope="module")
def bisected(tmp_path_factory):
    cases = [(cell_of(number), process, temp) for number, process, temp, _ in THRESHOLD_CASES]
    decks = [bisection_deck(*case) for case in cases]
    results = spice.run_all(KIT, decks, str(tmp_path_factory.mktemp("bisect")), jobs=2)
    found = {}
    for (cell, process, temp), result in zip(cases, results):
        assert result["count"] == HALVINGS
        assert result["t_low"] < VDD / 2 < result["t_high"], (cell.cell, process, temp)
        assert result["high"] - result["low"] < 1e-5
        found[cell.cell, process, temp] = (result["low"] + result["high"]) / 2
    return found


@pytest.mark.parametrize("number, process, temp, column", THRESHOLD_CASES)
def test_sized_threshold_matches_bisection(bisected, number, process, temp, column):
    sized = float(rows()[number][column])
    second = bisected[number, process, temp]
    assert abs(sized - second) * 1000 <= LIMIT_MV, (
        f"cell {number} at {process}, {temp} C: {column} {sized:.6f} V, bisection {second:.6f} V")


@pytest.mark.parametrize("number, process, temp, column", THRESHOLD_CASES)
def test_bisection_tells_the_point_apart(bisected, number, process, temp, column):
    # a threshold taken from any other column of the row must fail the comparison above
    row = rows()[number]
    second = bisected[number, process, temp]
    others = {name: float(value) for name, value in row.items()
              if name.startswith("vth_") and name != column}
    assert len(others) == 14
    near = {name: value for name, value in others.items() if abs(value - second) * 1000 <= 2 * LIMIT_MV}
    assert not near


@pytest.mark.parametrize("number, process, temp, column", THRESHOLD_CASES)
def test_sizing_sweep_matches_bisection(bisected, tmp_path, number, process, temp, column):
    second = bisected[number, process, temp]
    sweep = cellsweep.Sweep.around(second, *passes.POINT_SWEEP)
    found = cellsweep.run(KIT, [cell_of(number)], scan.Point(process, temp), sweep, str(tmp_path), "cells")[0]
    assert found.ok
    assert abs(found.volts - second) * 1000 <= LIMIT_MV, (
        f"cell {number} at {process}, {temp} C: sizing sweep {found.volts:.6f} V, bisection {second:.6f} V")


# end-cell delay at ss, 125 C

def step_levels(table):
    """T1 - 1 LSB + 1 mV and T31 + 1 LSB at ss, 125 C, the full-scale step bench's levels."""
    first, last = float(table[1][LEVEL_COLUMN]), float(table[COUNT][LEVEL_COLUMN])
    lsb = (last - first) / (COUNT - 1)
    return first - lsb + BENCH_GRID_V, last + lsb


def junctions(width_um, fingers):
    """ad, as, pd, ps of each finger, the source and drain columns of the device split evenly."""
    finger = width_um / fingers
    columns = fingers + 1
    drains = columns // 2
    sources = columns - drains
    area = finger * DIFFUSION_UM
    perimeter = 2 * (finger + DIFFUSION_UM)
    return (f"ad={drains * area / fingers:.6g} as={sources * area / fingers:.6g} "
            f"pd={drains * perimeter / fingers:.6g} ps={sources * perimeter / fingers:.6g}")


def cell_lines(row, index):
    lines = []
    for stage, out, gate in ((1, f"m{index}", f"vin{index}"), (2, f"t{index}", f"m{index}")):
        for role, rail in (("n", "0"), ("p", "vdd")):
            device = row[f"{role}fet"]
            width, length = float(row[f"w{role}_um"]), float(row[f"l{role}_um"])
            fingers = int(row[f"fingers_{role}"])
            size = f"l={length:g} w={round(width / fingers, 2):g} nf=1 {junctions(width, fingers)}"
            for finger in range(1, fingers + 1):
                lines.append(f"x{role}{stage}_{index}_{finger} {out} {gate} {rail} {rail} {device} {size}")
    return lines


def transient_deck(table, low, high):
    """Each end cell on its own vin, both edges, into an and2b_1 input and 5 fF.

    The deck has no contact column resistors, so it reads a few percent faster than the delay bench."""
    lines = ["* second end-cell delay at ss, 125 C, direct transient of the cell schematic",
             f".lib {KIT.model_path()} ss",
             f".include {kits.expand(KIT.extra['stdcells'])}/spice/sky130_fd_sc_hd.spice",
             ".temp 125",
             f"vdd vdd 0 {VDD:g}"]
    measures = []
    for index, (number, edge) in enumerate(DELAY_CASES, start=1):
        start, end = (low, high) if edge == "rise" else (high, low)
        lines.append(f"vin{index} vin{index} 0 pwl(0 {start:.6f} {HOLD_NS:g}n {start:.6f} "
                     f"{HOLD_NS + EDGE_NS:g}n {end:.6f} {STOP_NS:g}n {end:.6f})")
        lines += cell_lines(table[number], index)
        lines.append(f"xload{index} t{index} vdd 0 0 vdd vdd x{index} sky130_fd_sc_hd__and2b_1")
        lines.append(f"cload{index} t{index} 0 {LOAD_F:g}")
        measures.append(f"meas tran delay_{index} trig v(vin{index}) val={(start + end) / 2:.6f} {edge}=1 "
                        f"targ v(t{index}) val={VDD / 2:g} {edge}=1")
    lines += [".control", f"tran 1p {STOP_NS:g}n 0 2p"] + measures + [".endc", ".end", ""]
    return spice.Deck("second_delay", "\n".join(lines), tuple(f"delay_{k}" for k in range(1, len(DELAY_CASES) + 1)))


@pytest.fixture(scope="module")
def second_delays(tmp_path_factory):
    table = rows()
    low, high = step_levels(table)
    result = spice.run(KIT, transient_deck(table, low, high), str(tmp_path_factory.mktemp("second_delay")))
    return {case: result[f"delay_{index}"] * 1e9 for index, case in enumerate(DELAY_CASES, start=1)}


def within(figure, second):
    return abs(figure / second - 1) <= DELAY_TOLERANCE


@pytest.mark.parametrize("number, edge", [(1, "fall"), (31, "rise")])
def test_sized_end_cell_delay_matches_transient(second_delays, number, edge):
    # the slow edge of an end cell is the one at 1 LSB of overdrive, and delay_ns holds it
    sized = float(rows()[number]["delay_ns"])
    assert within(sized, second_delays[number, edge]), (
        f"cell {number}: delay_ns {sized:.3f} ns, {edge} in the transient {second_delays[number, edge]:.3f} ns")


def test_the_edges_of_an_end_cell_differ(second_delays):
    for number, slow, fast in ((1, "fall", "rise"), (31, "rise", "fall")):
        assert second_delays[number, slow] > 2 * second_delays[number, fast]


def test_delay_bench_matches_transient(second_delays, tmp_path):
    table = rows()
    low, high = step_levels(table)
    candidates = [celldelay.Candidate(f"{edge}_{number}", cell_of(number), edge,
                                      *((low, high) if edge == "rise" else (high, low)))
                  for number, edge in DELAY_CASES]
    found = celldelay.run(KIT, candidates, str(tmp_path), stop_ns=passes.DELAY_STOP_NS)
    for number, edge in DELAY_CASES:
        delay = found[f"{edge}_{number}"]
        assert delay.status == "ok"
        assert within(delay.ns, second_delays[number, edge]), (
            f"cell {number} {edge}: delay bench {delay.ns:.3f} ns, transient {second_delays[number, edge]:.3f} ns")
