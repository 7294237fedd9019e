import subprocess
import sys

import pytest

from arum import cli, kits


@pytest.mark.parametrize("command", ["seed", "netlist", "layout"])
def test_unknown_kit_exits_2(command, capsys):
    assert cli.main([command, "--kit", "nokit"]) == 2
    message = capsys.readouterr().err
    assert "nokit" in message and "sky130" in message and "ihp-sg13g2" in message


def test_kits_load():
    sky = kits.get("sky130")
    ihp = kits.get("ihp-sg13g2")
    assert sky.vdd == 1.8 and ihp.vdd == 1.2
    assert sky.flavour("pfet_01v8_lvt").l_min == 0.35
    assert [f.name for f in ihp.nfets] == ["sg13_lv_nmos"]


def test_help_of_every_command():
    for command in ["seed", "netlist", "layout"]:
        result = subprocess.run([sys.executable, "-m", "arum", command, "--help"],
                                capture_output=True, text=True)
        assert result.returncode == 0 and "--kit" in result.stdout


def test_netlist_garbled_sizes_exits_2(tmp_path, capsys):
    path = tmp_path / "bad.csv"
    path.write_text("cell,target_v\n1,0.5\n")
    assert cli.main(["netlist", "--kit", "sky130", "--sizes", str(path),
                     "--output", str(tmp_path / "out")]) == 2
    assert "first line" in capsys.readouterr().err
    assert not (tmp_path / "out").exists()


def test_layout_refused_for_sg13g2(capsys):
    assert cli.main(["layout", "--kit", "ihp-sg13g2"]) == 2
    assert "only sky130" in capsys.readouterr().err


def test_bad_range_text(capsys):
    assert cli.main(["seed", "--kit", "sky130", "--range", "0.55-1.15"]) == 2
    assert "LOW:HIGH" in capsys.readouterr().err
