import os

import pytest

from arum import cli, verify
from conftest import CASES, ROOT

BAD = os.path.join(CASES, "sizes_bad")
SKY130_SIZES = os.path.join(ROOT, "designs", "sky130", "sizes.csv")
SG13G2_SIZES = os.path.join(ROOT, "designs", "sg13g2", "sizes.csv")

CASES_BAD = [
    ("negative_width", "negative_width.csv, line 7 (cell 5): wn_um = -0.8 is outside the kit's W of 0.42 to 80 um"),
    ("narrow_width", "narrow_width.csv, line 19 (cell 17): wp_um = 0.3 is outside the kit's W of 0.42 to 80 um"),
    ("foreign_device", "foreign_device.csv, line 11 (cell 9): nfet = sg13_lv_nmos is not a device of kit sky130"),
    ("row_17_missing", "row_17_missing.csv: no row for cell 17"),
]


def command(name, sizes, folder):
    option = "--work" if name == "verify" else "--output"
    return [name, "--kit", "sky130", "--sizes", sizes, option, str(folder)]


@pytest.mark.parametrize("name", ["netlist", "layout", "verify"])
@pytest.mark.parametrize("case, message", CASES_BAD)
def test_bad_sizes_are_refused_and_nothing_is_written(name, case, message, tmp_path, capsys):
    folder = tmp_path / "out"
    assert cli.main(command(name, os.path.join(BAD, f"{case}.csv"), folder)) == 2
    error = capsys.readouterr().err
    assert message in error and len(error.strip().splitlines()) == 1
    assert os.listdir(tmp_path) == []


def test_bad_sizes_leave_the_old_netlists(tmp_path, capsys):
    folder = tmp_path / "netlist"
    assert cli.main(command("netlist", SKY130_SIZES, folder)) == 0
    before = {name: (folder / name).read_text() for name in os.listdir(folder)}
    assert cli.main(command("netlist", os.path.join(BAD, "negative_width.csv"), folder)) == 2
    assert {name: (folder / name).read_text() for name in os.listdir(folder)} == before
    assert os.listdir(tmp_path) == ["netlist"]


def test_netlists_of_other_sizes_replace_the_folder(tmp_path):
    folder = tmp_path / "netlist"
    folder.mkdir()
    (folder / "stale.spice").write_text("* left from an older build\n")
    assert cli.main(command("netlist", SKY130_SIZES, folder)) == 0
    assert len(os.listdir(folder)) == 34 and not (folder / "stale.spice").exists()
    assert os.listdir(tmp_path) == ["netlist"]


@pytest.mark.parametrize("arguments", [
    ["netlist", "--kit", "sky130", "--sizes", SKY130_SIZES, "--output", "{file}/netlist"],
    ["layout", "--kit", "sky130", "--sizes", SKY130_SIZES, "--output", "{file}/layout", "--cell", "1"],
    ["verify", "--kit", "sky130", "--sizes", SKY130_SIZES, "--work", "{file}/runs"],
    ["seed", "--kit", "sky130", "--output", "{file}/sizes.csv", "--work", "{folder}/runs"],
    ["seed", "--kit", "sky130", "--output", "{folder}/sizes.csv", "--work", "{file}/runs"],
])
def test_output_that_cannot_be_written(arguments, tmp_path, capsys):
    # a path below a plain file, because the tests run as root and a read-only mode would not stop them
    blocker = tmp_path / "plain_file"
    blocker.write_text("not a folder\n")
    filled = [a.format(file=blocker, folder=tmp_path / "fine") for a in arguments]
    assert cli.main(filled) == 2
    error = capsys.readouterr().err
    assert "cannot write there" in error and str(blocker) in error
    assert "Traceback" not in error and len(error.strip().splitlines()) == 1
    # seed makes the folder of --output before it finds --work unwritable, and writes nothing in it
    assert set(os.listdir(tmp_path)) <= {"plain_file", "fine"}
    assert not (tmp_path / "fine").exists() or os.listdir(tmp_path / "fine") == []


def test_both_kits_build_into_one_tree(tmp_path, monkeypatch):
    monkeypatch.chdir(tmp_path)
    assert cli.main(["netlist", "--kit", "sky130", "--sizes", SKY130_SIZES]) == 0
    assert cli.main(["netlist", "--kit", "ihp-sg13g2", "--sizes", SG13G2_SIZES]) == 0
    assert cli.main(["layout", "--kit", "sky130", "--sizes", SKY130_SIZES, "--cell", "1", "--cells-only"]) == 0
    assert cli.main(["netlist", "--kit", "sky130", "--sizes", SKY130_SIZES]) == 0

    sky130 = (tmp_path / "build" / "sky130" / "netlist" / "tiq_cell_01.spice").read_text()
    sg13g2 = (tmp_path / "build" / "sg13g2" / "netlist" / "tiq_cell_01.spice").read_text()
    assert "sky130_fd_pr__nfet_01v8" in sky130 and "sg13_lv" not in sky130
    assert "sg13_lv_nmos" in sg13g2 and "sky130_fd_pr" not in sg13g2
    assert len(os.listdir(tmp_path / "build" / "sky130" / "netlist")) == 34
    assert len(os.listdir(tmp_path / "build" / "sg13g2" / "netlist")) == 32
    assert (tmp_path / "build" / "sky130" / "gds" / "tiq_cell_01.gds").exists()
    assert sorted(os.listdir(tmp_path / "build")) == ["sg13g2", "sky130"]


def test_usage_error_exits_2():
    with pytest.raises(SystemExit) as caught:
        cli.main(["netlist"])
    assert caught.value.code == 2


@pytest.mark.parametrize("arguments", [
    ["seed", "--kit", "sky130", "--output", "{folder}/sizes.csv", "--work", "{folder}/runs"],
    ["verify", "--kit", "sky130", "--sizes", SKY130_SIZES, "--work", "{folder}/runs"],
])
def test_missing_simulator_exits_3(arguments, tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("PATH", str(tmp_path / "empty"))
    assert cli.main([a.format(folder=tmp_path) for a in arguments]) == 3
    assert "ngspice is not on PATH" in capsys.readouterr().err


def test_verify_beyond_the_limit_exits_1(tmp_path, monkeypatch, capsys):
    # the bisection ends within 0.025 mV of the true threshold, so the shift must pass 0.5 mV by more
    def shifted(kit, vdd, cells, runs, work):
        thresholds = {cell.cell: cell.vth_tt_v + (0.53e-3 if cell.cell == 4 else 0.0) for cell in cells}
        return [{cell: (vdd if vin >= thresholds[cell] else 0.0) for cell, vin in inputs.items()}
                for _, inputs in runs]
    monkeypatch.setattr(verify, "operating_points", shifted)
    assert cli.main(["verify", "--kit", "sky130", "--sizes", SKY130_SIZES, "--work", str(tmp_path)]) == 1
    assert "cell  4: bisected" in capsys.readouterr().out
