import math
import os
import shutil

import pytest

from arum import cli, kits, spice
from arum.errors import ToolError
from arum.layout import magic
from arum.sizes import CellSize
from arum.sizing import cellsweep, passes, scan
from conftest import CASES, ROOT
from layout_case import SIZES as LAYOUT_SIZES

KIT = kits.get("sky130")
FAMILY = "nfet_01v8_lvt:0.5:pfet_01v8_lvt:0.35"
DESIGN_SIZES = os.path.join(ROOT, "designs", "sky130", "sizes.csv")
STAND_INS = os.path.join(CASES, "tools")
REAL = {name: shutil.which(name) for name in ("ngspice", "magic")}


def tools(monkeypatch, folder, **programs):
    """PATH without ngspice and Magic, ahead of it a folder with the given ones, each a stand-in or the real
    one; the rest of PATH stays, because the Magic wrapper needs bash."""
    folder.mkdir()
    for name, program in programs.items():
        target = REAL[name] if program == "real" else os.path.join(STAND_INS, program)
        os.symlink(target, folder / name)
    rest = [entry for entry in os.environ["PATH"].split(os.pathsep)
            if not any(os.path.exists(os.path.join(entry, name)) for name in REAL)]
    monkeypatch.setenv("PATH", os.pathsep.join([str(folder)] + rest))
    assert {name: shutil.which(name) for name in REAL} == {
        name: str(folder / name) if name in programs else None for name in REAL}


def size_pass_0(tmp_path):
    return ["size", "--kit", "sky130", "--family", FAMILY, "--points", "tt:27,ss:125", "--pass", "0",
            "--jobs", "2", "--work", str(tmp_path / "runs"),
            "--report", str(tmp_path / "doc" / "sizing.rst"), "--output", str(tmp_path / "sizes.csv")]


def one_line(capsys):
    error = capsys.readouterr().err.strip()
    assert len(error.splitlines()) == 1, error
    return error


def nothing_written(tmp_path):
    return not (tmp_path / "sizes.csv").exists() and not (tmp_path / "doc" / "sizing.rst").exists()


# pass 0

def test_size_without_ngspice_exits_3(tmp_path, monkeypatch, capsys):
    tools(monkeypatch, tmp_path / "bin")
    assert cli.main(size_pass_0(tmp_path)) == 3
    error = one_line(capsys)
    assert "ngspice is not on PATH" in error
    assert "deck scan_tt_27_01 in " + str(tmp_path / "runs" / "sky130" / "scan" / "scan_tt_27_01") in error
    assert nothing_written(tmp_path)


@pytest.mark.parametrize("program, message", [
    ("silent", "ngspice exited without printing anything"),
    ("crashes", "ngspice was killed by signal 11 after 'Circuit: * stand-in'"),
])
def test_size_with_an_ngspice_that_leaves_no_output_exits_3(program, message, tmp_path, monkeypatch, capsys):
    tools(monkeypatch, tmp_path / "bin", ngspice=program)
    assert cli.main(size_pass_0(tmp_path)) == 3
    error = one_line(capsys)
    assert message in error and "deck scan_" in error and str(tmp_path / "runs") in error
    assert nothing_written(tmp_path)


def test_size_with_a_run_past_its_guard_exits_3(tmp_path, monkeypatch, capsys):
    tools(monkeypatch, tmp_path / "bin", ngspice="hangs")
    monkeypatch.setattr(spice, "HANG_GUARD_S", 1)
    assert cli.main(size_pass_0(tmp_path)) == 3
    error = one_line(capsys)
    assert "ngspice still running after the 1 s hang guard" in error and "deck scan_" in error
    assert nothing_written(tmp_path)


def test_a_stretch_that_ngspice_cannot_solve_is_still_left_out(tmp_path, monkeypatch):
    # ngspice's own failure lines make an infeasible stretch, as before
    tools(monkeypatch, tmp_path / "bin", ngspice="timestep")
    family = cli.parse_family(FAMILY, KIT)
    curves, runner = scan.run(KIT, [family], [scan.Point("tt", 27)], str(tmp_path / "scan"), top=2.0,
                              grid_points=2)
    assert not curves
    assert runner.failures and all("Timestep too small" in f.message for f in runner.failures)


def test_a_scan_run_without_any_operating_point_is_a_tool_fault():
    with pytest.raises(ToolError, match="deck d: ngspice printed no operating point at all; see d.log"):
        scan.read_nodes("Circuit: * d\n", 3, "d", "d.log")
    with pytest.raises(spice.SpiceError, match="no operating point for 1 of 2"):
        scan.read_nodes("v(s1) = 8.7e-01\n", 2, "d")


def test_an_empty_sweep_file_is_a_tool_fault(tmp_path):
    path = tmp_path / "sweep.txt"
    path.write_text("")
    with pytest.raises(ToolError, match="deck cells: ngspice wrote no sweep"):
        cellsweep.read_table(str(path), 2, "cells")


# passes 1 and 2

def trial():
    cell = CellSize(16, 0.905, "sky130_fd_pr__nfet_01v8_lvt", 0.42, 0.3, 1, "sky130_fd_pr__pfet_01v8_lvt",
                    0.84, 0.35, 1, 0.905)
    return passes.Trial(0, 1.26, 0.3, 0.35, cell=cell.with_widths(0.42, 0.84, KIT.finger_w_max))


def goal():
    points = (passes.PLACEMENT, passes.DELAY_POINT)
    return passes.Goal(cell=16, family=cli.parse_family(FAMILY, KIT), points=points, target=0.905,
                       lsb={p: 0.0183 for p in points}, centres={p: 0.905 for p in points}, sigma_limit=0.004,
                       delay_span=(0.61, 1.2), start_x=math.log(2.0), start_total=1.26, slope=0.15,
                       others_width=95.0, height=12.0)


def test_pass_2_batch_without_ngspice_raises_and_fails_no_trial(tmp_path, monkeypatch):
    tools(monkeypatch, tmp_path / "bin")
    item = trial()
    slots = passes.Slots(KIT, 1)
    with pytest.raises(ToolError, match=r"deck cells in .*ratio_1: ngspice is not on PATH"):
        passes.evaluate(KIT, slots, goal(), [item], str(tmp_path / "batch"), copies=4, seed=11)
    assert item.message == ""


def test_pass_2_footprint_without_magic_raises_and_fails_no_trial(tmp_path, monkeypatch):
    tools(monkeypatch, tmp_path / "bin")
    item = trial()
    with pytest.raises(ToolError, match=r"Magic run in .*footprint.*magic is not on PATH"):
        passes.columns(KIT, passes.Slots(KIT, 1), [item], str(tmp_path / "footprint"))
    assert item.message == "" and item.column is None


def test_no_run_starts_after_a_tool_fault():
    slots = passes.Slots(KIT, 2)
    started = []

    def missing():
        started.append("missing")
        raise ToolError("deck first in runs/first: ngspice is not on PATH")

    with pytest.raises(ToolError):
        slots.call(missing)
    with pytest.raises(ToolError, match="deck first in runs/first"):
        slots.call(started.append, "second")
    assert started == ["missing"] and slots.runs == 1


def test_size_again_without_ngspice_exits_3(tmp_path, monkeypatch, capsys):
    tools(monkeypatch, tmp_path / "bin", magic="real")
    code = cli.main(["size", "--kit", "sky130", "--cell", "16", "--trials", "4", "--jobs", "2",
                     "--sizes", DESIGN_SIZES, "--output", str(tmp_path / "sizes.csv"),
                     "--work", str(tmp_path / "runs")])
    assert code == 3
    error = one_line(capsys)
    assert error.startswith("arum size: deck cells in " + str(tmp_path / "runs"))
    assert error.endswith("ngspice is not on PATH")
    assert not (tmp_path / "sizes.csv").exists()


# layout

def layout(tmp_path):
    return cli.main(["layout", "--kit", "sky130", "--sizes", LAYOUT_SIZES, "--output", str(tmp_path / "out"),
                     "--cell", "15", "--cells-only"])


def test_layout_without_magic_exits_3(tmp_path, monkeypatch, capsys):
    tools(monkeypatch, tmp_path / "bin")
    assert layout(tmp_path) == 3
    error = one_line(capsys)
    assert "magic is not on PATH" in error and str(tmp_path / "out" / "layout" / "devices") in error


@pytest.mark.parametrize("program, message", [
    ("hangs", "still running after the 1 s hang guard"),
    ("silent", "Magic exited without printing anything"),
    ("crashes", "killed by signal 11"),
])
def test_layout_with_a_magic_that_hangs_or_leaves_nothing_exits_3(program, message, tmp_path, monkeypatch,
                                                                  capsys):
    tools(monkeypatch, tmp_path / "bin", magic=program)
    monkeypatch.setattr(magic, "HANG_GUARD_S", 1)
    assert layout(tmp_path) == 3
    error = one_line(capsys)
    assert message in error and str(tmp_path / "out" / "layout" / "devices") in error
