import io
import os

import pytest

from arum import cli, kits, sizes, verify

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
SIZES = os.path.join(ROOT, "tests", "cases", "sizes_seed_sky130.csv")
SKY130 = kits.get("sky130")


def model(thresholds, rising=True, stuck=()):
    """Operating points of ideal cells: t at a rail on either side of each cell's stated threshold."""
    def operating_points(kit, vdd, cells, runs, work):
        points = []
        for _, inputs in runs:
            result = {}
            for cell, vin in inputs.items():
                above = vin >= thresholds[cell]
                result[cell] = 0.0 if cell in stuck else (vdd if above == rising else 0.0)
            points.append(result)
        return points
    return operating_points


def seed_cells(count=3):
    return sizes.read(SIZES)[:count]


def write_sizes(path, cells):
    sizes.write(path, cells, "test case")
    return str(path)


@pytest.mark.parametrize("rising", [True, False])
def test_bisection_converges(rising, monkeypatch):
    cells = seed_cells()
    thresholds = {1: 0.3123456, 2: 0.9876543, 3: 1.4999}
    monkeypatch.setattr(verify, "operating_points", model(thresholds, rising=rising))
    searches = verify.bisect(SKY130, 1.8, cells, "", io.StringIO(), 0.0)
    for cell, search in searches.items():
        assert search.crosses
        assert search.high - search.low <= 0.05e-3
        assert abs(search.threshold - thresholds[cell]) <= 0.025e-3


def run_model(tmp_path, monkeypatch, offsets_mv, stuck=()):
    cells = seed_cells(len(offsets_mv))
    thresholds = {c.cell: c.vth_tt_v + offset / 1000 for c, offset in zip(cells, offsets_mv)}
    monkeypatch.setattr(verify, "operating_points", model(thresholds, stuck=stuck))
    printed = io.StringIO()
    status = verify.run(SKY130, write_sizes(tmp_path / "sizes.csv", cells), str(tmp_path), out=printed)
    return status, printed.getvalue()


def test_just_inside_passes(tmp_path, monkeypatch):
    status, text = run_model(tmp_path, monkeypatch, [0.0, -0.49, 0.49])
    assert status == 0, text
    assert "step 15/15" in text and "every cell agrees within 0.5 mV" in text


def test_just_outside_is_listed(tmp_path, monkeypatch):
    status, text = run_model(tmp_path, monkeypatch, [0.0, 0.51, -0.2])
    assert status == 1
    listed = text.split("fail the 0.5 mV limit")[1]
    assert "cell  2: bisected" in listed and "cell  1" not in listed and "cell  3" not in listed


@pytest.mark.parametrize("offsets, worst", [([0.1, -0.3, 0.2], 2), ([-0.3, 0.1, 0.42], 3),
                                            ([0.45, -0.2, 0.1], 1)])
def test_largest_difference_is_named(offsets, worst, tmp_path, monkeypatch):
    status, text = run_model(tmp_path, monkeypatch, offsets)
    assert status == 0
    line = next(line for line in text.splitlines() if line.startswith("largest difference"))
    assert line.endswith(f"mV at cell {worst}")
    assert float(line.split()[2]) == pytest.approx(offsets[worst - 1], abs=0.025)


def test_no_crossing_fails(tmp_path, monkeypatch):
    status, text = run_model(tmp_path, monkeypatch, [0.0, 0.0, 0.0], stuck=(2,))
    assert status == 1
    assert "nan" not in text.lower()
    assert "cell  2: t does not cross 0.9 V between 0.3 V and 1.5 V" in text
    assert "   2  0.571015       none     none" in text


def test_unknown_kit_exits_2(capsys):
    assert cli.main(["verify", "--kit", "nokit"]) == 2
    error = capsys.readouterr().err
    assert "nokit" in error and "sky130" in error and "ihp-sg13g2" in error


@pytest.mark.parametrize("text, message", [
    ("cell,target_v\n1,0.5\n", "first line"),
    ("# written by: test case\n" + ",".join(sizes.COLUMNS) + "\n1,0.55,nfet\n", "wrong number of fields"),
])
def test_garbled_sizes_exits_2(text, message, tmp_path, capsys):
    path = tmp_path / "bad.csv"
    path.write_text(text)
    assert cli.main(["verify", "--kit", "sky130", "--sizes", str(path), "--work", str(tmp_path / "runs")]) == 2
    assert message in capsys.readouterr().err
    assert not (tmp_path / "runs").exists()


def test_missing_sizes_exits_2(tmp_path, capsys):
    assert cli.main(["verify", "--kit", "sky130", "--sizes", str(tmp_path / "none.csv")]) == 2
    assert "cannot read sizes" in capsys.readouterr().err


@pytest.mark.xfail(strict=True, reason="listed miss: the committed seed case was placed without the contact column "
                   "resistors, which move cells 1 to 3 by -0.27 mV, -0.51 mV and -0.49 mV in verify's decks")
def test_seed_thresholds_within_the_limit(tmp_path):
    # t of every cell must lie on opposite sides of vdd/2 at 0.5 mV either side of its stated threshold
    cells = seed_cells()
    runs = [(name, {c.cell: c.vth_tt_v + sign * verify.LIMIT_MV / 1000 for c in cells})
            for name, sign in (("below", -1), ("above", 1))]
    below, above = verify.operating_points(SKY130, SKY130.vdd, cells, runs, str(tmp_path))
    for cell in cells:
        assert below[cell.cell] < SKY130.vdd / 2 < above[cell.cell], cell.cell
