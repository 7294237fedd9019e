import io
import math
import os
import re
import time

import pytest

from arum import bins, cli, devices, kits, seed, sizes
from device_case import sky130_table

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
SIZES = os.path.join(ROOT, "tests", "cases", "sizes_seed_sky130.csv")
SKY130 = kits.get("sky130")

# stated device parameters, close to the sky130 tt extraction: (Vt, k') by L
STATED_N = {0.15: (0.62, 178e-6), 0.5: (0.60, 200e-6), 1.0: (0.565, 206e-6), 2.0: (0.545, 203e-6),
            4.0: (0.537, 201e-6)}
STATED_P = {0.15: (0.46, 31e-6), 0.5: (0.87, 54e-6), 1.0: (0.91, 59e-6), 2.0: (0.926, 57e-6),
            4.0: (0.926, 55e-6)}


def stated_table(*args, **kwargs):
    table = {}
    for name, polarity, stated in (("sky130_fd_pr__nfet_01v8", "n", STATED_N),
                                   ("sky130_fd_pr__pfet_01v8", "p", STATED_P)):
        for l_um, (vt, kp) in stated.items():
            table[(name, l_um)] = devices.Params(name, polarity, l_um, vt, kp)
    return table


def model_simulate(kit, vdd, cells, work, round_number):
    """The square law with a 10% narrower reach and a 4 mV step for each extra finger."""
    table = stated_table()
    result = {}
    for cell in cells:
        bins.check_cell(kit, cell)
        n, p = table[(cell.nfet, cell.ln_um)], table[(cell.pfet, cell.lp_um)]
        r = math.sqrt(seed.strength_ratio(n, p, cell.wn_um, cell.ln_um, cell.wp_um, cell.lp_um))
        square = seed.threshold(r, vdd, n.vt, p.vt)
        result[cell.cell] = (0.85 + 0.9 * (square - 0.85)
                             + 0.004 * (cell.fingers_p - 1) - 0.004 * (cell.fingers_n - 1))
    return result


def test_r_by_hand():
    # Vtn 0.62 V, |Vtp| 0.46 V, VDD 1.8 V, T 0.85 V: r = (0.85 - 0.62) / (1.8 - 0.46 - 0.85)
    assert seed.strength_root(0.85, 1.8, 0.62, 0.46) == pytest.approx(0.23 / 0.49, rel=1e-12)
    assert seed.strength_root(0.85, 1.8, 0.62, 0.46) ** 2 == pytest.approx(0.220325, rel=1e-5)

    # the same target with the two thresholds swapped: r = (0.85 - 0.46) / (1.8 - 0.62 - 0.85)
    assert seed.strength_root(0.85, 1.8, 0.46, 0.62) == pytest.approx(0.39 / 0.33, rel=1e-12)
    assert seed.threshold(0.23 / 0.49, 1.8, 0.62, 0.46) == pytest.approx(0.85, abs=1e-12)


def test_r_out_of_reach():
    assert seed.strength_root(0.60, 1.8, 0.62, 0.46) is None
    assert seed.strength_root(1.34, 1.8, 0.62, 0.46) is None
    assert seed.strength_root(0.62, 1.8, 0.62, 0.46) == 0


def device_with(name, polarity, vts):
    params = {l_um: devices.Params(name, polarity, l_um, vt, 100e-6) for l_um, vt in vts.items()}
    return seed.Device(name, params)


def stated_seeder(lsb=0.02):
    table = stated_table()
    return seed.Seeder(SKY130, 1.8, seed.device(table, "sky130_fd_pr__nfet_01v8"),
                       seed.device(table, "sky130_fd_pr__pfet_01v8"), lsb)


@pytest.mark.parametrize("vts", [{0.15: 0.62, 1.0: 0.54}, {0.15: 0.54, 1.0: 0.62}])
def test_reach_takes_the_least_vtn(vts):
    nfet = device_with("nfet", "n", vts)
    pfet = device_with("pfet", "p", {0.15: 0.46, 1.0: 0.90})
    assert seed.least_vt(nfet) == 0.54
    seed.check_reach([0.55, 1.0], 1.8, nfet, pfet)
    message = r"target 1 \(0.5300 V\) is below the least Vtn of nfet \(0.5400 V\)"
    with pytest.raises(seed.UsageError, match=message):
        seed.check_reach([0.53, 1.0], 1.8, nfet, pfet)


@pytest.mark.parametrize("vts", [{0.15: 0.46, 1.0: 0.90}, {0.15: 0.90, 1.0: 0.46}])
def test_reach_takes_the_least_vtp(vts):
    nfet = device_with("nfet", "n", {0.15: 0.62, 1.0: 0.54})
    pfet = device_with("pfet", "p", vts)
    assert seed.least_vt(pfet) == 0.46
    seed.check_reach([0.6, 1.33], 1.8, nfet, pfet)
    message = r"target 2 \(1.3500 V\) is at or above VDD - \|Vtp\| of pfet \(1.3400 V\)"
    with pytest.raises(seed.UsageError, match=message):
        seed.check_reach([0.6, 1.35], 1.8, nfet, pfet)


@pytest.mark.parametrize("errors, kept", [
    ((-0.06, 0.04), 1), ((0.04, -0.06), 0),
    ((0.06, -0.04), 1), ((-0.04, 0.06), 0),
])
def test_search_keeps_the_least_error(errors, kept):
    seeder = stated_seeder()
    search = seed.Search(1, 0.85, 0.15, 0.15, 0.5)
    tried = []
    for error in errors:
        tried.append((seeder.cell(search), 0.85 + error))
        seeder.step(search, 0.85 + error)
    assert tried[0][0] != tried[1][0]
    assert search.best == tried[kept]


@pytest.mark.parametrize("fraction, done", [(0.0999, True), (0.1001, False), (-0.0999, True), (-0.1001, False)])
def test_search_is_done_inside_a_tenth_of_an_lsb(fraction, done):
    assert seed.TOLERANCE_LSB == 0.1
    seeder = stated_seeder(lsb=0.02)
    search = seed.Search(1, 0.85, 0.15, 0.15, 0.5)
    seeder.step(search, 0.85 + fraction * 0.02)
    assert search.done == done


# options are (ln, lp, x, wn, wp); gate area wn ln + wp lp
SHORT_SMALL = (0.15, 0.15, 1.5, 0.42, 10.0)
SHORT_LARGE = (0.15, 0.15, 1.8, 0.42, 12.0)
LONG_SMALL = (0.5, 0.15, -1.0, 0.8, 0.42)
SHORT_LARGEST = (0.15, 0.15, 2.5, 0.42, 19.0)


@pytest.mark.parametrize("options, chosen", [
    ([SHORT_SMALL, SHORT_LARGE], SHORT_SMALL),
    ([SHORT_LARGE, SHORT_SMALL], SHORT_SMALL),
    ([LONG_SMALL, SHORT_LARGEST], SHORT_LARGEST),
    ([SHORT_LARGEST, LONG_SMALL], SHORT_LARGEST),
])
def test_lengths_of_the_least_area(options, chosen):
    # the shorter longest channel comes first, then the gate area
    assert seed.least_area(options) == chosen[:3]


def test_targets():
    points = seed.targets(5, 0.55, 1.15)
    assert len(points) == 31
    assert points[0] == 0.55 and points[-1] == pytest.approx(1.15, abs=1e-12)
    assert points[1] - points[0] == pytest.approx(0.02, abs=1e-12)


@pytest.mark.parametrize("arguments, message", [
    (["--range", "1.15:0.55"], "--range 1.15:0.55: the low end must be below the high end"),
    (["--range", "0.55:1.9"], "--range 0.55:1.9: both ends must lie between the rails, 0 and 1.8 V"),
    (["--range=-0.1:1.15"], "--range -0.1:1.15: both ends must lie between the rails"),
    (["--bits", "1"], "--bits 1: the resolution must be 2 to 8 bits"),
    (["--bits", "9"], "--bits 9: the resolution must be 2 to 8 bits"),
    (["--range", "0.55-1.15"], "--range '0.55-1.15' must be LOW:HIGH"),
])
def test_bad_input_exits_2(arguments, message, tmp_path, capsys):
    output = tmp_path / "sizes.csv"
    status = cli.main(["seed", "--kit", "sky130", "--work", str(tmp_path / "runs"),
                       "--output", str(output), *arguments])
    error = capsys.readouterr().err
    assert status == 2
    assert message in error and len(error.strip().splitlines()) == 1
    assert not output.exists() and not (tmp_path / "runs").exists()


def test_unknown_kit_exits_2(capsys):
    assert cli.main(["seed", "--kit", "nokit"]) == 2
    error = capsys.readouterr().err
    assert "nokit" in error and "sky130" in error and "ihp-sg13g2" in error


@pytest.mark.parametrize("span, message", [
    ("0.50:1.15", "target 1 (0.5000 V) is below the least Vtn of sky130_fd_pr__nfet_01v8 (0.5370 V)"),
    ("0.55:1.35", "target 31 (1.3500 V) is at or above VDD - |Vtp| of sky130_fd_pr__pfet_01v8 (1.3400 V)"),
])
def test_unreachable_target_exits_2(span, message, tmp_path, capsys, monkeypatch):
    monkeypatch.setattr(seed.devices, "extract", stated_table)
    output = tmp_path / "sizes.csv"
    status = cli.main(["seed", "--kit", "sky130", "--range", span, "--work", str(tmp_path),
                       "--output", str(output)])
    assert status == 2
    assert message in capsys.readouterr().err
    assert not output.exists()


def test_unreachable_target_with_extraction_exits_2(tmp_path, capsys):
    status = cli.main(["seed", "--kit", "sky130", "--range", "0.3:1.15", "--work", str(tmp_path),
                       "--output", str(tmp_path / "sizes.csv"), "--jobs", "2"])
    assert status == 2
    assert "target 1 (0.3000 V) is below the least Vtn of sky130_fd_pr__nfet_01v8" in capsys.readouterr().err


def test_run_places_every_cell_of_the_model(tmp_path, monkeypatch):
    monkeypatch.setattr(seed.devices, "extract", stated_table)
    monkeypatch.setattr(seed, "simulate", model_simulate)
    output = tmp_path / "sizes.csv"
    printed = io.StringIO()
    status = seed.run(SKY130, bits=3, vdd=1.8, span=(0.68, 1.2), output=str(output), work=str(tmp_path),
                      command="arum seed test case", out=printed)
    text = printed.getvalue()
    cells = sizes.read(output)
    assert status == 0, text
    assert open(output).readline() == "# written by: arum seed test case\n"
    assert len(cells) == 7 and "round  1:" in text
    lsb = (1.2 - 0.68) / 6
    for cell in cells:
        assert abs(cell.vth_tt_v - cell.target_v) <= 0.1 * lsb
        assert cell.vth_tt_v == pytest.approx(model_simulate(SKY130, 1.8, [cell], "", 0)[cell.cell], abs=1e-5)
        bins.check_cell(SKY130, cell)

    # the top cell needs a longer nfet than 0.15 um and lands beside a finger step
    assert cells[-1].ln_um > 0.15 and cells[-1].lp_um == 0.15


def test_targets_inside_a_finger_step_are_held(tmp_path, monkeypatch):
    monkeypatch.setattr(seed, "simulate", model_simulate)
    table = stated_table()
    lsb = (1.2 - 0.68) / 30
    seeder = seed.Seeder(SKY130, 1.8, seed.device(table, "sky130_fd_pr__nfet_01v8"),
                         seed.device(table, "sky130_fd_pr__pfet_01v8"), lsb)
    searches, rows = seed.plan(seeder, seed.targets(5, 0.68, 1.2))
    finals = seed.place(SKY130, seeder, searches, rows, str(tmp_path), io.StringIO(), time.monotonic())
    assert all(search.done for search in searches)
    assert all(abs(cell.vth_tt_v - cell.target_v) <= 0.1 * lsb for cell in finals)

    # cell 1 lands in the step of the nfet from 12 um in three fingers to 12.04 um in four, cell 30 in
    # that of the pfet from 16 um in four fingers to 16.05 um in five (fingers on the 10 nm grid)
    held = {search.cell: search.fixed for search in searches if search.fixed}
    assert held == {1: ("n", 12.04), 30: ("p", 16.05)}


def test_run_lists_a_cell_out_of_reach_and_exits_1(tmp_path, monkeypatch):
    monkeypatch.setattr(seed.devices, "extract", stated_table)
    monkeypatch.setattr(seed, "simulate", model_simulate)
    output = tmp_path / "sizes.csv"
    printed = io.StringIO()
    status = seed.run(SKY130, bits=2, vdd=1.8, span=(0.8, 1.3), output=str(output), work=str(tmp_path),
                      command="arum seed test case", out=printed)
    text = printed.getvalue()
    assert status == 1
    assert len(sizes.read(output)) == 3
    assert "cells outside 0.1 LSB:" in text
    assert "cell  3 target 1.3000 V" in text and "nfet at the longest reference length" in text


def test_a_few_cells_with_ngspice(tmp_path):
    table = sky130_table()
    nfet = seed.device(table, SKY130.base_nfet.name)
    pfet = seed.device(table, SKY130.base_pfet.name)
    seeder = seed.Seeder(SKY130, 1.8, nfet, pfet, 0.02)
    searches, rows = seed.plan(seeder, seed.targets(5, 0.55, 1.15))
    chosen = [10, 15, 20]
    searches = [searches[k] for k in chosen]
    rows = [rows[k] for k in chosen]
    printed = io.StringIO()
    finals = seed.place(SKY130, seeder, searches, rows, str(tmp_path), printed, time.monotonic())
    assert [cell.cell for cell in finals] == [11, 16, 21]
    for cell in finals:
        assert abs(cell.vth_tt_v - cell.target_v) <= 0.1 * 0.02, printed.getvalue()
        assert cell.ln_um == cell.lp_um == 0.15


def test_seed_sizes_have_31_placed_cells():
    cells = sizes.read(SIZES)
    with open(SIZES) as handle:
        assert handle.readline().startswith("# written by: arum seed --kit sky130 --bits 5 --vdd 1.8 "
                                            "--range 0.55:1.15")
    assert len(cells) == 31
    points = seed.targets(5, 0.55, 1.15)
    for cell, target in zip(cells, points):
        assert cell.target_v == pytest.approx(target, abs=1e-6)
        assert abs(cell.vth_tt_v - cell.target_v) <= 0.1 * 0.02
        assert cell.nfet == "sky130_fd_pr__nfet_01v8" and cell.pfet == "sky130_fd_pr__pfet_01v8"
        assert cell.fingers_n == sizes.fingers(cell.wn_um, 4.0)
        assert cell.fingers_p == sizes.fingers(cell.wp_um, 4.0)
        bins.check_cell(SKY130, cell)


def test_table_columns_line_up_with_fingers():
    placed = sizes.CellSize(1, 0.55, "sky130_fd_pr__nfet_01v8", 12.04, 0.15, 4,
                            "sky130_fd_pr__pfet_01v8", 0.42, 0.15, 1, 0.5502)
    wide = sizes.CellSize(31, 1.15, "sky130_fd_pr__nfet_01v8", 0.48, 4.0, 1,
                          "sky130_fd_pr__pfet_01v8", 13.76, 0.15, 4, 1.1496)
    rows = [{"seed": placed, "final": placed, "r": None, "predicted": 0.62, "seed_v": 0.5631},
            {"seed": wide, "final": wide, "r": 2.816, "predicted": 1.1499, "seed_v": 1.0424}]
    lines = seed.table(rows, 0.02).splitlines()
    assert len(lines) == 4

    # columns are parted by two or more spaces, and a field holds single spaces at most
    starts = [[found.start() for found in re.finditer(r"\S+(?: \S+)*", line)] for line in lines]
    assert len(starts[0]) == len(seed.HEADINGS) == 12
    assert set(starts[1]) < set(starts[0])
    assert starts[2] == starts[3] == starts[0]

    fields = [re.split(r"  +", line.strip()) for line in lines]
    assert fields[0][4:6] == ["seed nfet", "seed pfet"] and fields[1][:2] == ["(V)", "(kp Wp/Lp)/(kn Wn/Ln)"]
    assert fields[2] == ["1", "0.5500", "none", "none", "12.04/0.15 x4", "0.42/0.15", "0.6200", "0.5631",
                         "12.04/0.15 x4", "0.42/0.15", "0.5502", "+0.010"]
    assert fields[3][4:6] == ["0.48/4", "13.76/0.15 x4"] and fields[3][-1] == "-0.020"
