import os

import pytest

from arum import cli, kits, sizes
from arum.sizing import cellsweep, footprint, optimizer, passes, size
from arum.sizing.celldelay import Delay
from arum.sizing.cellsweep import Threshold
from conftest import CASES

KIT = kits.get("sky130")
THREE = os.path.join(CASES, "sized", "three_cells_sky130.csv")


# cells that --cell may size again

@pytest.mark.parametrize("cell", ["1", "3", "2,3", "0"])
def test_resize_refuses_an_end_cell_just_past_the_inner_ones(cell, tmp_path, capsys):
    code = cli.main(["size", "--kit", "sky130", "--cell", cell, "--sizes", THREE, "--trials", "1",
                     "--output", str(tmp_path / "sizes.csv"), "--work", str(tmp_path / "runs")])
    error = capsys.readouterr().err
    assert code == 2
    bad = [k for k in cell.split(",") if k != "2"][0]
    assert f"--cell {bad}: only inner cells, 2 to 2, can be sized again" in error
    assert len(error.strip().splitlines()) == 1
    assert os.listdir(tmp_path) == []


# exit code of the finished sizing

class Slots:
    runs = 0

    def call(self, function, *args, **keywords):
        return function(*args, **keywords)


def sized_middle(row, feasible):
    """Cell 2 of the three-cell case as passes 1 and 2 would leave it, feasible or missing its delay."""
    points = (size.PLACEMENT,) + tuple(p for p in row.vth if p != size.PLACEMENT)
    goal = passes.Goal(cell=2, family=None, points=points, target=row.cell.target_v, lsb={}, centres={},
                       sigma_limit=0.0032, delay_span=(0.5, 0.7), start_x=0.0, start_total=3.5, slope=0.1,
                       others_width=40.0, height=11.6, delay_limits=(1.1, 1.1))
    trial = passes.Trial(0, 3.5, 0.15, 0.15, cell=row.cell, sigma_v=0.0028,
                         thresholds={p: Threshold(v, "ok") for p, v in row.vth.items()},
                         rise=Delay("r0", 0.8, "ok"), fall=Delay("f0", 1.0 if feasible else 1.2, "ok"))
    trial.violations = optimizer.Violations({"placement": -0.01, "tracking": -0.1, "mismatch": -0.4,
                                             "footprint": -2000.0, "delay": trial.fall.ns - 1.1})
    return passes.Sized(goal, trial, [trial])


@pytest.mark.parametrize("feasible, code", [(True, 0), (False, 1)])
def test_finish_exits_1_on_a_cell_without_a_feasible_trial(feasible, code, monkeypatch, tmp_path, capsys):
    rows = sizes.read_sized(THREE, KIT)
    monkeypatch.setattr(cellsweep, "currents", lambda kit, cells, point, vin, folder: [20e-6] * len(cells))
    monkeypatch.setattr(footprint, "columns",
                        lambda kit, cells, folder: footprint.Footprint({c.cell: 1.7 for c in cells}, 11.6))
    plan = passes.Plan(family=None, points=tuple(rows[0].vth), low=0.55, high=0.59, thresholds={}, xs=[0.0] * 3,
                       totals=[3.0] * 3, sigma_limits=[0.0032] * 3, widths=[1.7] * 3, height=11.6)
    outcome = size.Outcome(sized={2: sized_middle(rows[1], feasible)})
    options = size.Options(kit=KIT, mc=0, output=str(tmp_path / "sizes.csv"), command="test case")

    found = size.finish(options, outcome, plan, Slots(), str(tmp_path), None, 0.0,
                        kept={1: rows[0], 3: rows[2]})
    printed = capsys.readouterr().out
    assert found == code, printed
    assert not outcome.built_conflict
    written = {r.cell.cell: r for r in sizes.read_sized(str(tmp_path / "sizes.csv"), KIT)}
    assert written[2].status == ("feasible" if feasible else "delay")
    assert written[2].delay_ns == pytest.approx(1.0 if feasible else 1.2)
    assert ("cell 2 has no feasible trial; its best misses delay" in printed) == (not feasible)
