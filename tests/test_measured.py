import io
import math
import os

import pytest

from arum import cli, errors, kits, sizes, spice
from arum.sizing import celldelay, cellsweep, footprint, optimizer, passes, scan, size
from arum.sizing.cellsweep import Threshold
from arum.sizing.passes import DELAY_POINT, PLACEMENT, Goal, Trial

KIT = kits.get("sky130")
ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
DESIGN_SIZES = os.path.join(ROOT, "designs", "sky130", "sizes.csv")
POINTS = (PLACEMENT,) + tuple(p for p in scan.sizing_points(KIT) if p != PLACEMENT)
FAR_POINT = scan.Point("fs", -40)


def fake_currents(monkeypatch, amperes):
    """spice.run replaced by a run that prints the given supply currents."""
    def run(kit, deck, folder, hang_guard=None):
        return spice.Result(deck.name, {f"idd_{k}": value for k, value in enumerate(amperes, start=1)},
                            os.path.join(folder, "idd.log"))
    monkeypatch.setattr(spice, "run", run)


def measured_error(caught, *words):
    text = str(caught.value)
    assert caught.value.code == 1, text
    for word in words:
        assert word in text, text


# mid-scale current

def test_a_negative_mid_scale_current_names_its_cell_and_point(monkeypatch, tmp_path):
    cells = [row.cell for row in sizes.read_sized(DESIGN_SIZES, KIT)[:3]]
    fake_currents(monkeypatch, [2e-5, -3e-6, 1e-5])
    with pytest.raises(errors.ArumError) as caught:
        cellsweep.currents(KIT, cells, size.CURRENT_POINT, 0.94, str(tmp_path))
    measured_error(caught, "cell 2", "ff 125 C")


def test_positive_currents_come_back_as_printed(monkeypatch, tmp_path):
    cells = [row.cell for row in sizes.read_sized(DESIGN_SIZES, KIT)[:2]]
    fake_currents(monkeypatch, [2e-5, 1e-9])
    assert cellsweep.currents(KIT, cells, size.CURRENT_POINT, 0.94, str(tmp_path)) == [2e-5, 1e-9]


# the sizes file after passes 1 and 2

def sized_outcome(rows):
    """Each committed row as the chosen trial of its cell, with every figure measured."""
    outcome = size.Outcome()
    for row in rows:
        goal = Goal(cell=row.cell.cell, family=None, points=POINTS, target=row.cell.target_v,
                    lsb={p: 0.019 for p in POINTS}, centres=dict(row.vth), sigma_limit=row.sigma_limit_mv / 1000,
                    delay_span=(0.6, 1.3), start_x=0.0, start_total=1.0, slope=0.15, others_width=0.0,
                    height=0.0, delay_limits=(row.delay_limit_ns, row.delay_limit_ns))
        trial = Trial(0, row.cell.wn_um + row.cell.wp_um, row.cell.ln_um, row.cell.lp_um, cell=row.cell,
                      thresholds={p: Threshold(value, "ok") for p, value in row.vth.items()},
                      rise=celldelay.Delay("r", row.delay_ns, "ok"), fall=celldelay.Delay("f", row.delay_ns, "ok"),
                      sigma_v=row.sigma_mv / 1000, column=(1.0, 1.0))
        trial.violations = optimizer.Violations({name: -1.0 for name in optimizer.ORDER})
        outcome.sized[row.cell.cell] = passes.Sized(goal, trial, [trial])
    return outcome


def finish(monkeypatch, tmp_path, amperes, change=None):
    """size.finish on the committed rows with the current deck and the footprint replaced."""
    rows = sizes.read_sized(DESIGN_SIZES, KIT)
    outcome = sized_outcome(rows)
    if change:
        change(outcome)
    fake_currents(monkeypatch, amperes)
    widths = {row.cell.cell: row.footprint_um2 / 12.0 for row in rows}
    monkeypatch.setattr(footprint, "columns", lambda kit, cells, work: footprint.Footprint(widths, 12.0))
    output = tmp_path / "sizes.csv"
    options = size.Options(kit=KIT, mc=0, output=str(output), command="test case", work=str(tmp_path / "runs"))
    plan = passes.Plan(family=None, points=POINTS, low=0.64, high=1.24, thresholds={}, xs=[0.0] * len(rows),
                       totals=[], sigma_limits=[], widths=[], height=12.0)
    status = size.finish(options, outcome, plan, passes.Slots(KIT, 1), str(tmp_path / "runs"), io.StringIO(), 0.0)
    return status, output


def test_finish_writes_the_measured_currents(monkeypatch, tmp_path):
    amperes = [1e-5 * (k + 1) for k in range(31)]
    status, output = finish(monkeypatch, tmp_path, amperes)
    assert status == 0
    written = sizes.read_sized(str(output), KIT)
    assert [row.idd_mid_ua for row in written] == pytest.approx([a * 1e6 for a in amperes])


def test_finish_writes_no_sizes_file_on_a_negative_current(monkeypatch, tmp_path):
    amperes = [1e-5] * 31
    amperes[6] = -2e-7
    with pytest.raises(errors.ArumError) as caught:
        finish(monkeypatch, tmp_path, amperes)
    measured_error(caught, "cell 7", "ff 125 C")
    assert not (tmp_path / "sizes.csv").exists()


@pytest.mark.parametrize("status", ["above sweep", "below sweep"])
def test_finish_writes_no_threshold_that_lies_beyond_its_sweep(monkeypatch, tmp_path, status):
    def beyond(outcome):
        outcome.sized[12].chosen.thresholds[FAR_POINT] = Threshold(0.95, status)

    with pytest.raises(errors.ArumError) as caught:
        finish(monkeypatch, tmp_path, [1e-5] * 31, change=beyond)
    measured_error(caught, "cell 12", "fs -40 C", status)
    assert not (tmp_path / "sizes.csv").exists()


def test_the_command_exits_1_on_a_figure_it_could_not_measure(monkeypatch, capsys):
    def run(options):
        raise errors.CheckError("cell 7: not measured at ff 125 C")
    monkeypatch.setattr(size, "run", run)
    assert cli.main(["size", "--kit", "sky130"]) == 1
    assert "cell 7" in capsys.readouterr().err


# the chosen trial of a cell

def judged_goal():
    lsb = {p: 0.0183 for p in POINTS}
    centres = {p: 0.905 for p in POINTS}
    return Goal(cell=16, family=None, points=POINTS, target=0.905, lsb=lsb, centres=centres, sigma_limit=0.004,
                delay_span=(0.6, 1.2), start_x=0.0, start_total=1.0, slope=0.15, others_width=95.0, height=12.0,
                line=dict(centres), delay_limits=(1.0, 1.0))


def finished_trial(number, cell, area_scale, thresholds):
    trial = Trial(number, 2.0, 0.4, 0.4, cell=cell.with_widths(cell.wn_um * area_scale, cell.wp_um * area_scale, 4.0),
                  thresholds=dict(thresholds), rise=celldelay.Delay("r", 0.5, "ok"),
                  fall=celldelay.Delay("f", 0.5, "ok"), sigma_v=0.001, column=(1.0, 1.0))
    return trial


def whole_sweeps(monkeypatch, found):
    """cellsweep.run replaced: the narrow sweeps are not run again, a sweep over the whole supply gives found."""
    asked = []

    def run(kit, cells, point, sweep, folder, name):
        assert sweep.low <= 0.0 and sweep.high >= kit.vdd, "only a sweep over the whole supply is run again"
        asked.append(point)
        return [found[point]]
    monkeypatch.setattr(cellsweep, "run", run)
    return asked


def test_a_threshold_beyond_its_sweep_is_measured_again_over_the_supply(monkeypatch, tmp_path):
    cell = sizes.read_sized(DESIGN_SIZES, KIT)[15].cell
    on_line = {p: Threshold(0.905, "ok") for p in POINTS}
    # the smaller trial ranks first on the sweep end, 0.1 V off the line, but lies 0.2 V off it
    small = finished_trial(0, cell, 1.0, {**on_line, FAR_POINT: Threshold(1.005, "above sweep")})
    large = finished_trial(1, cell, 1.2, {**on_line, FAR_POINT: Threshold(1.050, "ok")})
    asked = whole_sweeps(monkeypatch, {FAR_POINT: Threshold(1.105, "ok")})

    chosen = passes.pick(KIT, passes.Slots(KIT, 1), judged_goal(), [small, large], str(tmp_path), 200, 7)

    assert asked == [FAR_POINT]
    assert small.thresholds[FAR_POINT] == Threshold(1.105, "ok")
    assert chosen is large
    assert all(t.ok for t in chosen.thresholds.values())


def test_a_threshold_that_no_sweep_reaches_drops_its_trial(monkeypatch, tmp_path):
    cell = sizes.read_sized(DESIGN_SIZES, KIT)[15].cell
    on_line = {p: Threshold(0.905, "ok") for p in POINTS}
    small = finished_trial(0, cell, 1.0, {**on_line, FAR_POINT: Threshold(1.005, "above sweep")})
    large = finished_trial(1, cell, 1.2, {**on_line, FAR_POINT: Threshold(1.050, "ok")})
    whole_sweeps(monkeypatch, {FAR_POINT: Threshold(KIT.vdd, "above sweep")})

    chosen = passes.pick(KIT, passes.Slots(KIT, 1), judged_goal(), [small, large], str(tmp_path), 200, 7)

    assert chosen is large
    assert small.violations is None
    assert "fs -40 C" in small.message and "cell 16" in small.message


def test_a_feasible_trial_with_every_threshold_measured_runs_nothing(monkeypatch, tmp_path):
    cell = sizes.read_sized(DESIGN_SIZES, KIT)[15].cell
    trial = finished_trial(0, cell, 1.0, {p: Threshold(0.905, "ok") for p in POINTS})
    asked = whole_sweeps(monkeypatch, {})
    assert passes.pick(KIT, passes.Slots(KIT, 1), judged_goal(), [trial], str(tmp_path), 200, 7) is trial
    assert asked == []


def test_an_end_cell_keeps_the_pass_0_reference_when_its_first_trial_lies_beyond_a_sweep(monkeypatch, tmp_path):
    reference = {p: 0.64 for p in POINTS}
    goal = Goal(cell=1, family=scan.Family("sky130_fd_pr__nfet_01v8_lvt", 0.4, "sky130_fd_pr__pfet_01v8_lvt", 0.4),
                points=POINTS, target=0.64, lsb={p: 0.019 for p in POINTS}, centres=dict(reference),
                sigma_limit=0.004, delay_span=(0.6, 1.3), start_x=math.log(0.12), start_total=4.0, slope=0.15,
                others_width=95.0, height=12.0, reference=dict(reference), anchor=True, own_end="low")

    def evaluate(kit, slots, goal, trials, folder, copies, seed, forced=()):
        for trial in trials:
            trial.thresholds = {p: Threshold(0.64, "ok") for p in goal.points}
            trial.thresholds[FAR_POINT] = Threshold(0.74, "above sweep")
            trial.violations = passes.judge(goal, trial)
    monkeypatch.setattr(passes, "evaluate", evaluate)

    passes.search(KIT, None, goal, 1, 7, 200, str(tmp_path))
    assert goal.reference == reference


@pytest.mark.slow
def test_a_cell_beyond_the_fine_sweep_is_measured_over_the_supply(tmp_path):
    # a pfet 38 times the nfet puts the threshold near 1.27 V, past the last fine sweep at 0.925 V
    cell = sizes.CellSize(16, 0.905, "sky130_fd_pr__nfet_01v8_lvt", 0.42, 0.3, 1, "sky130_fd_pr__pfet_01v8_lvt",
                          16.0, 0.35, 1, 0.905).with_widths(0.42, 16.0, KIT.finger_w_max)
    trial = Trial(0, 16.42, 0.3, 0.35, cell=cell, thresholds={PLACEMENT: Threshold(0.925, "above sweep")})
    goal = judged_goal()
    goal.points = (PLACEMENT,)
    slots = passes.Slots(KIT, 1)

    passes.measure_whole(KIT, slots, goal, trial, str(tmp_path))

    assert trial.message == ""
    found = trial.thresholds[PLACEMENT]
    assert found.ok
    assert 1.1 < found.volts < 1.4
    assert trial.violations["placement"] == pytest.approx((found.volts - 0.905) / 0.0183 - passes.PLACEMENT_LSB)
    assert slots.runs == 1
