import os
import shutil
import stat
import sys

import pytest

from arum import cli, kits
from arum.layout import magic
from layout_case import SIZES

REAL_MAGIC = shutil.which("magic")


def layout(sizes_path, output, *extra):
    return cli.main(["layout", "--kit", "sky130", "--sizes", str(sizes_path),
                     "--output", str(output), *extra])


def fake_magic(folder, body):
    path = folder / "magic"
    path.write_text(f"#!{sys.executable}\nimport os, subprocess, sys\n{body}\n")
    path.chmod(path.stat().st_mode | stat.S_IEXEC)
    return str(path)


def test_missing_sizes_file(tmp_path, capsys):
    assert layout(tmp_path / "none.csv", tmp_path / "out") == 2
    message = capsys.readouterr().err
    assert "none.csv" in message and "cannot read sizes" in message
    assert not (tmp_path / "out").exists()


def test_garbled_sizes_file(tmp_path, capsys):
    path = tmp_path / "garbled.csv"
    lines = open(SIZES).read().splitlines()
    lines[5] = lines[5].replace("sky130_fd_pr__nfet_01v8,", "sky130_fd_pr__nfet_01v8,,")
    path.write_text("\n".join(lines) + "\n")
    assert layout(path, tmp_path / "out") == 2
    message = capsys.readouterr().err
    assert "garbled.csv, line 6: wrong number of fields" in message
    assert not (tmp_path / "out").exists()


def test_finger_over_the_kit_limit(tmp_path, capsys):
    path = tmp_path / "wide.csv"
    lines = open(SIZES).read().splitlines()
    fields = lines[2].split(",")
    fields[5] = "1"
    lines[2] = ",".join(fields)
    path.write_text("\n".join(lines) + "\n")
    assert layout(path, tmp_path / "out", "--cell", "1") == 2
    message = capsys.readouterr().err
    assert "wide.csv, line 3 (cell 1): fingers_n = 1 gives 10.02 um a finger of wn_um = 10.02" in message
    assert not (tmp_path / "out").exists()


def test_magic_that_fails(tmp_path, monkeypatch, capsys):
    program = fake_magic(tmp_path, 'print("fake magic: no licence for this run")\nsys.exit(3)')
    monkeypatch.setattr(magic.shutil, "which", lambda name: program)
    assert layout(SIZES, tmp_path / "out", "--cell", "15", "--cells-only") == 3
    message = capsys.readouterr().err
    assert "Magic failed" in message and "exit 3" in message
    assert "no licence for this run" in message


def test_magic_that_leaves_no_gds(tmp_path, monkeypatch, capsys):
    # the real Magic runs the script without its gds write
    body = (f"script = sys.argv[-1]\n"
            f"text = open(script).read().replace('gds write', 'puts skipped')\n"
            f"open(script, 'w').write(text)\n"
            f"sys.exit(subprocess.call([{REAL_MAGIC!r}] + sys.argv[1:]))")
    program = fake_magic(tmp_path, body)
    monkeypatch.setattr(magic.shutil, "which", lambda name: program)
    assert layout(SIZES, tmp_path / "out", "--cell", "15", "--cells-only") == 3
    message = capsys.readouterr().err
    assert "no tiq_cell_15.gds" in message


def test_tcl_error_is_reported_with_the_log(tmp_path):
    script = 'if {[catch {\nno_such_command 1\n} problem]} {\n    puts "arum error: $problem"\n}\nquit -noprompt\n'
    with pytest.raises(magic.MagicError) as caught:
        magic.run(kits.get("sky130"), script, str(tmp_path / "run"))
    assert "no_such_command" in str(caught.value)
    assert os.path.exists(tmp_path / "run" / "magic.log")


def test_size_off_the_generator_grid_is_refused(tmp_path, capsys):
    # the generator would draw 0.16 um, 3% over the netlist, which LVS refuses
    path = tmp_path / "odd.csv"
    text = open(SIZES).read()
    path.write_text(text.replace("\n2,0.5834,sky130_fd_pr__nfet_01v8_lvt,4,0.15,",
                                 "\n2,0.5834,sky130_fd_pr__nfet_01v8_lvt,4,0.155,"))
    assert layout(path, tmp_path / "out", "--cell", "2", "--cells-only") == 2
    message = capsys.readouterr().err
    assert "odd.csv, line 4 (cell 2): ln_um = 0.155 is off the kit's 10 nm grid" in message
    assert not (tmp_path / "out").exists()


def test_unknown_cell_is_a_usage_error(tmp_path, capsys):
    assert layout(SIZES, tmp_path / "out", "--cell", "40") == 2
    assert "--cell 40:" in capsys.readouterr().err
    assert not (tmp_path / "out").exists()
