import os
import re
import shutil
import types

import numpy as np
import pytest

from arum import cli, kits, seed
from arum.sizing import celldelay, passes, scan, size, window
from conftest import CASES, ROOT

KIT = kits.get("sky130")
FAMILY = "nfet_01v8_lvt:0.5:pfet_01v8_lvt:0.35"
HELD = scan.Family("sky130_fd_pr__nfet_01v8_lvt", 0.5, "sky130_fd_pr__pfet_01v8_lvt", 0.35)
OTHER = scan.Family("sky130_fd_pr__nfet_01v8_lvt", 0.4, "sky130_fd_pr__pfet_01v8_lvt", 0.4)
TT = scan.Point("tt", 27)
SS = scan.Point("ss", 125)
POINTS = "tt:27,ss:125"
SIZED = os.path.join(ROOT, "designs", "sky130", "sizes.csv")
REPORT = os.path.join(ROOT, "doc", "sizing_sky130.rst")
SEEDED = os.path.join(ROOT, "designs", "sg13g2", "sizes.csv")
NAN_WIDTH = os.path.join(CASES, "sizes_bad", "nan_width.csv")


class Reached(Exception):
    """Raised by a stand-in for the first costly step, to show that the checks before it passed."""


def stop(*args, **keywords):
    raise Reached()


def curves(family=HELD, low=0.6, high=1.2, bow=0.0):
    """A made-up family whose threshold at tt runs from low to high, linear in x."""
    xs = [np.linspace(-2, 0, 9), np.linspace(0, 2, 9)]
    slope = (high - low) / 4
    values = {point: [low + slope * (x + 2) + (bow if point != TT else 0.0) * np.sin(np.pi * (x + 2) / 4)
                      for x in xs] for point in (TT, SS)}
    return scan.Curves(family, [("n", 1, "a"), ("p", 1, "b")], xs, values)


@pytest.fixture
def tree(tmp_path, monkeypatch):
    """A checkout of the committed sizes and report, with every costly step replaced."""
    (tmp_path / "doc").mkdir()
    (tmp_path / "designs" / "sky130").mkdir(parents=True)
    shutil.copy(REPORT, tmp_path / "doc" / "sizing_sky130.rst")
    shutil.copy(SIZED, tmp_path / "designs" / "sky130" / "sizes.csv")
    monkeypatch.chdir(tmp_path)
    monkeypatch.setattr(scan, "run", stop)
    monkeypatch.setattr(celldelay, "run", stop)
    monkeypatch.setattr(passes, "run", stop)
    monkeypatch.setattr(seed.devices, "extract", stop)
    return tmp_path


def committed(tree):
    return {name: (tree / name).read_bytes() for name in ("doc/sizing_sky130.rst", "designs/sky130/sizes.csv")}


def files(tree):
    return sorted(os.path.relpath(os.path.join(folder, name), tree)
                  for folder, _, names in os.walk(tree) for name in names)


def refused(arguments, capsys):
    assert cli.main(arguments) == 2
    error = capsys.readouterr().err
    assert "Traceback" not in error and len(error.strip().splitlines()) == 1, error
    return error


def scanned(found, monkeypatch):
    monkeypatch.setattr(scan, "run", lambda *args, **keywords: (found, types.SimpleNamespace(runs=0, failures=[])))


# outputs that a run overwrites

@pytest.mark.parametrize("partial", [
    ["--pass", "0", "--family", FAMILY, "--points", POINTS],
    ["--pass", "0"],
    ["--family", FAMILY],
    ["--fixed-range", "0.64:1.24"],
    ["--range", "0.6:1.3"],
    ["--width-only"],
])
def test_a_partial_run_does_not_write_the_committed_report(partial, tree, capsys):
    before = committed(tree)
    error = refused(["size", "--kit", "sky130"] + partial, capsys)
    assert error.startswith("arum size: doc/sizing_sky130.rst is the committed report, written by "
                            "`arum size --kit sky130 --trials 128`")
    assert committed(tree) == before
    assert files(tree) == ["designs/sky130/sizes.csv", "doc/sizing_sky130.rst"]


def test_a_partial_run_does_not_start_the_committed_report_either(tree, capsys):
    os.remove(tree / "doc" / "sizing_sky130.rst")
    error = refused(["size", "--kit", "sky130", "--pass", "0", "--family", FAMILY], capsys)
    assert "doc/sizing_sky130.rst is the report of the full sizing, and a run with --pass 0, --family" in error
    assert files(tree) == ["designs/sky130/sizes.csv"]


@pytest.mark.parametrize("option, value", [("--report", "doc/sizing_sky130.rst"), ("--report", "doc/../doc/sizing_sky130.rst"),
                                           ("--output", "doc/sizes.csv")])
def test_a_partial_run_does_not_write_the_committed_report_when_named(option, value, tree, capsys):
    before = committed(tree)
    error = refused(["size", "--kit", "sky130", "--pass", "0", "--family", FAMILY, option, value], capsys)
    assert f"arum size: {option} {value}: the committed report " in error
    assert error.endswith("is not written by a run with --pass 0, --family\n")
    assert committed(tree) == before


def test_a_full_run_told_to_replace_the_committed_report_goes_on(tree):
    with pytest.raises(Reached):
        cli.main(["size", "--kit", "sky130", "--trials", "200", "--report", "doc/sizing_sky130.rst",
                  "--output", "designs/sky130/sizes.csv"])


def test_a_width_only_run_is_named_for_its_option(tree, capsys):
    os.remove(tree / "doc" / "sizing_sky130.rst")
    error = refused(["size", "--kit", "sky130", "--width-only"], capsys)
    assert "a run with --width-only does not write it" in error


@pytest.mark.parametrize("command", [
    ["--trials", "128"],
    ["--trials=128", "--jobs", "2", "--work", "elsewhere"],
])
def test_the_command_on_the_first_line_of_the_report_replaces_it(command, tree):
    with pytest.raises(Reached):
        cli.main(["size", "--kit", "sky130"] + command)


@pytest.mark.parametrize("command", [["--trials", "127"], ["--trials", "128", "--mc", "0"], []])
def test_another_full_run_does_not_replace_the_committed_report(command, tree, capsys):
    before = committed(tree)
    error = refused(["size", "--kit", "sky130"] + command, capsys)
    assert "only that command replaces it; give --output FILE (the report goes beside it) or --report FILE" in error
    assert committed(tree) == before


def test_a_partial_run_with_its_own_report_keeps_off_the_committed_sizes(tree, capsys):
    error = refused(["size", "--kit", "sky130", "--family", FAMILY, "--report", "scratch/sizing.rst"], capsys)
    assert "designs/sky130/sizes.csv is the committed sizes file, written by `arum size --kit sky130" in error
    assert error.endswith("only that command replaces it; give --output FILE\n")
    assert not (tree / "scratch").exists()


@pytest.mark.parametrize("first", ["arum seed --kit sky130 --range 0.55:1.15",
                                   "arum size --kit sky130 --cell 16 --trials 20"])
def test_sizes_of_the_seed_or_of_cell_are_replaced_by_the_full_sizing(first, tree):
    path = tree / "designs" / "sky130" / "sizes.csv"
    lines = path.read_text().splitlines(keepends=True)
    path.write_text(f"# written by: {first}\n" + "".join(lines[1:]))
    with pytest.raises(Reached):
        cli.main(["size", "--kit", "sky130", "--trials", "128"])


@pytest.mark.parametrize("first", ["arum size --kit sky130 --trials 64", "a copy by hand"])
def test_sizes_of_another_full_sizing_are_kept(first, tree, capsys):
    path = tree / "designs" / "sky130" / "sizes.csv"
    lines = path.read_text().splitlines(keepends=True)
    path.write_text(f"# written by: {first}\n" + "".join(lines[1:]))
    error = refused(["size", "--kit", "sky130", "--trials", "128"], capsys)
    assert "designs/sky130/sizes.csv is the committed sizes file" in error


def test_a_short_run_with_output_writes_its_report_beside_it(tree, monkeypatch, capsys):
    # a family whose windows all bow past the INL limit, so pass 0 ends with its report
    scanned({HELD: curves(bow=0.1)}, monkeypatch)
    before = committed(tree)
    code = cli.main(["size", "--kit", "sky130", "--pass", "0", "--family", FAMILY, "--points", POINTS,
                     "--output", "scratch/sizes.csv", "--work", "runs"])
    printed = capsys.readouterr().out
    assert code == 1, printed
    assert "arum size: --pass 0 writes the report scratch/sizing_sky130.rst with its plots, and no sizes file" \
        in printed
    assert (tree / "scratch" / "sizing_sky130.rst").read_text().startswith(".. generated by arum size --kit sky130 "
                                                                          "--pass 0")
    assert not (tree / "scratch" / "sizes.csv").exists()
    assert committed(tree) == before


def test_a_full_run_says_what_it_writes(tree, monkeypatch, capsys):
    with pytest.raises(Reached):
        cli.main(["size", "--kit", "sky130", "--output", "scratch/sizes.csv", "--work", "runs"])
    assert "arum size: writes scratch/sizes.csv and the report scratch/sizing_sky130.rst with its plots" \
        in capsys.readouterr().out


def test_seed_does_not_replace_the_sized_cells(tree, capsys):
    before = committed(tree)
    error = refused(["seed", "--kit", "sky130", "--range", "0.55:1.15"], capsys)
    assert "designs/sky130/sizes.csv holds the sizes of `arum size --kit sky130 --trials 128`" in error
    assert "give --output FILE for the seed sizes, or --replace" in error
    assert committed(tree) == before
    assert files(tree) == ["designs/sky130/sizes.csv", "doc/sizing_sky130.rst"]


@pytest.mark.parametrize("arguments", [
    ["--replace"],
    ["--output", "designs/sky130/seed.csv"],
])
def test_seed_goes_on_when_told_or_elsewhere(arguments, tree):
    with pytest.raises(Reached):
        cli.main(["seed", "--kit", "sky130", "--work", "runs"] + arguments)


def test_seed_replaces_its_own_sizes(tree):
    shutil.copy(SEEDED, tree / "designs" / "sky130" / "sizes.csv")
    with pytest.raises(Reached):
        cli.main(["seed", "--kit", "sky130", "--work", "runs"])


def test_the_flow_of_the_readme_sizes_before_the_signoff():
    with open(os.path.join(ROOT, "README.md")) as handle:
        text = handle.read()
    flow = re.search(r"The flow from .*?\n\n((?:    .*\n)+)", text).group(1)
    commands = [line.strip() for line in flow.splitlines()]
    assert "make sizing" in commands or any(c.startswith("arum size --kit sky130") for c in commands)
    assert commands[-1] == "make signoff"
    for line in commands:
        if line.startswith("arum seed --kit sky130"):
            assert "--output" in line


def test_no_make_target_of_the_signoff_runs_the_seed():
    with open(os.path.join(ROOT, "Makefile")) as handle:
        text = handle.read()
    assert not re.search(r"\b(seed|ARUM\) seed)\b", text)


def test_sizes_without_cell_is_refused(tree, capsys):
    error = refused(["size", "--kit", "sky130", "--sizes", os.path.join(CASES, "sized", "garbled_threshold_sky130.csv"),
                     "--pass", "0", "--family", FAMILY, "--points", POINTS, "--output", "scratch/sizes.csv"],
                    capsys)
    assert "--sizes " in error and "the file is read only by --cell" in error
    assert files(tree) == ["designs/sky130/sizes.csv", "doc/sizing_sky130.rst"]


@pytest.fixture
def blocker(tree):
    # a path below a plain file, because the tests run as root and a read-only mode would not stop them
    path = tree / "plain_file"
    path.write_text("not a folder\n")
    return path


@pytest.mark.parametrize("arguments, option", [
    (["--cell", "16", "--trials", "1", "--sizes", SIZED, "--output", "{blocker}/sizes.csv"], "--output"),
    (["--cell", "16", "--trials", "1", "--sizes", SIZED, "--output", "fine/sizes.csv", "--work", "{blocker}/runs"],
     "--work"),
    (["--pass", "0", "--family", FAMILY, "--points", POINTS, "--output", "{blocker}/sizes.csv"], "--output"),
    (["--pass", "0", "--family", FAMILY, "--points", POINTS, "--report", "{blocker}/sizing.rst"], "--report"),
    (["--pass", "0", "--family", FAMILY, "--points", POINTS, "--output", "fine/sizes.csv",
      "--work", "{blocker}/runs"], "--work"),
    (["--trials", "128", "--output", "{blocker}/sizes.csv", "--report", "fine/sizing.rst"], "--output"),
])
def test_an_output_that_cannot_be_written_stops_before_any_run(arguments, option, blocker, tree, capsys):
    filled = [a.format(blocker=blocker) for a in arguments]
    error = refused(["size", "--kit", "sky130"] + filled, capsys)
    assert f"{option} {blocker}/" in error and f"cannot write there ({blocker} is a file, not a folder)" in error
    assert set(files(tree)) <= {"designs/sky130/sizes.csv", "doc/sizing_sky130.rst", "plain_file"}


def test_an_output_that_is_a_folder_is_refused(tree, capsys):
    (tree / "scratch" / "sizes.csv").mkdir(parents=True)
    error = refused(["size", "--kit", "sky130", "--cell", "16", "--sizes", SIZED, "--output", "scratch/sizes.csv"],
                    capsys)
    assert "--output scratch/sizes.csv: cannot write there (a folder of that name exists)" in error


def test_a_writable_output_goes_on_to_the_cells(tree):
    with pytest.raises(Reached):
        cli.main(["size", "--kit", "sky130", "--cell", "16", "--trials", "1", "--sizes", SIZED,
                  "--output", "scratch/sizes.csv", "--work", "runs"])


# inputs refused late or by the wrong message

@pytest.mark.parametrize("held", [(0.6, 1.2), (0.6, 0.61), (1.19, 1.2)])
def test_a_held_window_inside_the_reach_is_placed(held):
    found = window.windows(curves(), (TT, SS), fixed=held)
    assert len(found) == 1
    assert found[0].thresholds[TT][0] == pytest.approx(held[0])
    assert found[0].thresholds[TT][-1] == pytest.approx(held[1])


@pytest.mark.parametrize("held", [(0.599, 1.2), (0.6, 1.201), (0.1, 0.2), (1.3, 1.4)])
def test_a_held_window_past_the_reach_is_refused(held):
    with pytest.raises(window.OutOfReach) as caught:
        window.windows(curves(), (TT, SS), fixed=held)
    assert str(caught.value) == (f"--fixed-range {held[0]:g}:{held[1]:g}: the window lies outside the reach of "
                                 "nfet_01v8_lvt 0.5 / pfet_01v8_lvt 0.35 um at tt 27 C, 0.6000 V to 1.2000 V")


def held_run(span, *extra):
    return ["size", "--kit", "sky130", "--pass", "0", "--points", POINTS, "--fixed-range", span,
            "--output", "scratch/sizes.csv", "--work", "runs"] + list(extra)


def test_a_held_window_past_the_reach_exits_2_before_the_end_cells(tree, monkeypatch, capsys):
    scanned({HELD: curves()}, monkeypatch)
    error = refused(held_run("0.59:1.2", "--family", FAMILY), capsys)
    assert error.strip() == ("arum size: --fixed-range 0.59:1.2: the window lies outside the reach of nfet_01v8_lvt "
                             "0.5 / pfet_01v8_lvt 0.35 um at tt 27 C, 0.6000 V to 1.2000 V")
    assert not (tree / "scratch" / "sizing_sky130.rst").exists()


def test_a_held_window_at_the_reach_goes_on_to_the_end_cells(tree, monkeypatch):
    scanned({HELD: curves()}, monkeypatch)
    with pytest.raises(Reached):
        cli.main(held_run("0.6:1.2", "--family", FAMILY))


@pytest.mark.parametrize("reverse", [False, True])
def test_a_family_that_cannot_reach_the_held_window_is_left_out(reverse, tree, monkeypatch, capsys):
    found = {HELD: curves(), OTHER: curves(OTHER, 0.65, 1.3)}
    if reverse:
        found = dict(reversed(list(found.items())))
    scanned(found, monkeypatch)
    seen = []

    def timed(kit, candidates, work, jobs=1):
        seen.extend(candidates)
        raise Reached()
    monkeypatch.setattr(celldelay, "run", timed)
    with pytest.raises(Reached):
        cli.main(held_run("0.6:1.2"))
    assert {item.cell.ln_um for item in seen} == {0.5}
    assert ("windows: 1 families left out, because the window held by --fixed-range lies outside their reach"
            in capsys.readouterr().out)


@pytest.mark.parametrize("reverse", [False, True])
def test_when_no_family_reaches_the_held_window_the_nearest_is_named(reverse, tree, monkeypatch, capsys):
    near, far = (HELD, OTHER) if reverse else (OTHER, HELD)
    scanned({far: curves(far), near: curves(near, 0.65, 1.3)}, monkeypatch)
    error = refused(held_run("0.62:1.25"), capsys)
    assert f"{near.label} um at tt 27 C, 0.6500 V to 1.3000 V" in error


@pytest.mark.slow
def test_a_held_window_below_the_reach_of_the_scanned_family(tmp_path, capsys):
    code = cli.main(["size", "--kit", "sky130", "--pass", "0", "--points", POINTS, "--family", FAMILY, "--jobs", "2",
                     "--fixed-range", "0.1:0.2", "--output", str(tmp_path / "scratch" / "sizes.csv"),
                     "--work", str(tmp_path / "runs")])
    error = capsys.readouterr().err
    assert code == 2, error
    assert re.fullmatch(r"arum size: --fixed-range 0\.1:0\.2: the window lies outside the reach of nfet_01v8_lvt 0\.5 "
                        r"/ pfet_01v8_lvt 0\.35 um at tt 27 C, 0\.\d{4} V to 1\.\d{4} V\n", error), error
    assert not (tmp_path / "scratch" / "sizing_sky130.rst").exists()


@pytest.mark.parametrize("span, fits", [("0.6:1.11", False), ("0.6:1.12", True)])
def test_a_range_narrower_than_every_window_is_refused_before_the_scan(span, fits, tree, capsys):
    command = ["size", "--kit", "sky130", "--pass", "0", "--range", span, "--output", "scratch/sizes.csv"]
    if fits:
        with pytest.raises(Reached):
            cli.main(command)
        return
    error = refused(command, capsys)
    assert f"--range {span} is 0.510 V wide and holds no window of 0.52, 0.55 or 0.6 V" in error


@pytest.mark.parametrize("span, fits", [("0.68:1.3", True), ("0.69:1.3", False), ("0.1:0.65", False)])
def test_a_range_that_holds_no_window_of_the_reach_is_refused(span, fits, tree, monkeypatch, capsys):
    scanned({HELD: curves()}, monkeypatch)
    command = ["size", "--kit", "sky130", "--pass", "0", "--points", POINTS, "--family", FAMILY, "--range", span,
               "--output", "scratch/sizes.csv", "--work", "runs"]
    if fits:
        with pytest.raises(Reached):
            cli.main(command)
        return
    error = refused(command, capsys)
    assert (f"--range {span}: no window of 0.52, 0.55 or 0.6 V lies inside both the range and the reach of a "
            "family at tt 27 C, which runs from 0.6000 V to 1.2000 V") in error


@pytest.mark.parametrize("arguments, message", [
    (["size", "--kit", "sky130", "--range", "-0.2:2.5"], "--range -0.2:2.5: both ends must lie between the rails"),
    (["size", "--kit", "sky130", "--fixed-range", "-0.1:1.0"], "--range -0.1:1: both ends must lie between the rails"),
    (["size", "--kit", "sky130", "--range", "-.2:1.0", "--fixed-range"], "--range -0.2:1: both ends must lie"),
    (["seed", "--kit", "sky130", "--range", "-0.1:1.15"], "--range -0.1:1.15: both ends must lie between the rails"),
])
def test_a_range_below_zero_reaches_its_own_check(arguments, message, tree, capsys):
    error = refused(arguments, capsys)
    assert message in error


def test_the_same_run_is_told_by_its_options_and_not_by_their_spelling():
    assert cli.same_run("arum size --kit sky130 --range=-0.2:1.2", "arum size --kit sky130 --range -0.2:1.2")
    assert cli.same_run("arum size --kit sky130 --trials 128", "arum size --trials=128 --kit sky130 --jobs 2")
    assert not cli.same_run("arum size --kit sky130 --range 0.2:1.2", "arum size --kit sky130 --range 0.2:1.3")
    assert not cli.same_run("arum size --kit sky130 --trials 128", "arum seed --kit sky130")
    assert not cli.same_run("arum size --kit sky130 --bogus", "arum size --kit sky130")


@pytest.mark.parametrize("name", ["netlist", "verify", "size"])
def test_a_width_that_is_not_a_number_names_its_cell(name, tree, capsys):
    arguments = {"netlist": ["--output", "scratch/netlist"], "verify": ["--work", "scratch/runs"],
                 "size": ["--cell", "16", "--output", "scratch/sizes.csv"]}[name]
    error = refused([name, "--kit", "sky130", "--sizes", NAN_WIDTH] + arguments, capsys)
    assert "nan_width.csv, line 7 (cell 5): wn_um = 'nan' is not a valid value" in error
    assert not (tree / "scratch").exists()


def test_width_only_with_cell_is_refused_for_width_only(tree, capsys):
    error = refused(["size", "--kit", "sky130", "--width-only", "--cell", "16"], capsys)
    assert "--width-only sizes the whole reference design from pass 0 on, so it takes no --cell" in error


# documents

def readme_table(heading):
    with open(os.path.join(ROOT, "README.md")) as handle:
        text = handle.read()
    start = text.index(heading)
    return re.search(r"((?:\|.*\n)+)", text[start:]).group(1)


def test_the_option_table_names_every_option_of_arum_size():
    table = readme_table("| option | use |")
    parser = cli.build_parser()
    sizer = next(action for action in parser._subparsers._group_actions[0].choices.items() if action[0] == "size")[1]
    options = [text for action in sizer._actions for text in action.option_strings
               if text.startswith("--") and text not in ("--help", "--kit")]
    missing = [name for name in options if f"`{name}" not in table]
    assert missing == []
    assert re.search(r"`--pass 0`[^|]*\|[^|]*report", table)


def test_the_exit_table_lists_arum_size():
    table = readme_table("| exit code | meaning |")
    rows = {line.split("|")[1].strip(): line for line in table.splitlines()[2:]}
    assert "arum size" in rows["1"] and "arum size" in rows["2"]
