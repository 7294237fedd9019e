import os
from types import SimpleNamespace

import pytest

from arum import cli, errors, kits, layout, sizes, spice
from arum.layout.geometry import units

KIT = kits.get("sky130")
ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
SEED_SIZES = os.path.join(ROOT, "tests", "cases", "sizes_seed_sky130.csv")
DESIGN_SIZES = os.path.join(ROOT, "designs", "sky130", "sizes.csv")
ORDER = sizes.gray_order(5)


def drawn_core(tmp_path, strap_um, column_um=3.0):
    columns = {k: SimpleNamespace(width=units(column_um)) for k in ORDER}
    return SimpleNamespace(columns=columns, run_dir=str(tmp_path / "layout")), SimpleNamespace(strap=units(strap_um))


def fake_currents(monkeypatch, amperes):
    decks = []

    def run(kit, deck, folder, hang_guard=None):
        decks.append((deck, folder))
        return spice.Result(deck.name, {f"idd_{k}": amperes for k in range(1, 32)}, os.path.join(folder, "idd.log"))
    monkeypatch.setattr(spice, "run", run)
    return decks


def test_a_seed_file_has_its_current_measured_for_the_strap_check(monkeypatch, tmp_path, capsys):
    decks = fake_currents(monkeypatch, 2e-5)
    placed, drawn = drawn_core(tmp_path, 5.0)
    layout.check_straps(KIT, SEED_SIZES, placed, ORDER, drawn)
    assert len(decks) == 1
    deck, folder = decks[0]
    assert ".lib" in deck.text and "ff" in deck.text.split("\n")[1]
    assert folder.startswith(str(tmp_path))
    text = capsys.readouterr().out
    assert "ff 125 C" in text and "0.620 mA" in text


def test_a_seed_file_whose_current_needs_wider_straps_fails(monkeypatch, tmp_path):
    fake_currents(monkeypatch, 1e-3)
    placed, drawn = drawn_core(tmp_path, 5.0)
    with pytest.raises(errors.ArumError) as caught:
        layout.check_straps(KIT, SEED_SIZES, placed, ORDER, drawn)
    assert caught.value.code == 1 and not isinstance(caught.value, errors.ToolError)
    assert isinstance(caught.value, errors.CheckError)
    assert "tiq_core" in str(caught.value)


def test_a_seed_file_with_a_negative_current_fails(monkeypatch, tmp_path):
    fake_currents(monkeypatch, -1e-6)
    placed, drawn = drawn_core(tmp_path, 5.0)
    with pytest.raises(errors.CheckError) as caught:
        layout.check_straps(KIT, SEED_SIZES, placed, ORDER, drawn)
    assert "cell 1" in str(caught.value) and "ff 125 C" in str(caught.value)


def test_a_sized_file_is_checked_from_its_own_currents(monkeypatch, tmp_path, capsys):
    monkeypatch.setattr(spice, "run", lambda *args, **keywords: pytest.fail("ran ngspice on a sized file"))
    placed, drawn = drawn_core(tmp_path, 5.0)
    layout.check_straps(KIT, DESIGN_SIZES, placed, ORDER, drawn)
    total = sum(row.idd_mid_ua for row in sizes.read_sized(DESIGN_SIZES, KIT)) / 1000
    assert f"{total:.3f} mA" in capsys.readouterr().out


def test_straps_narrower_than_the_sized_current_needs_exit_1(monkeypatch, tmp_path, capsys):
    placed, drawn = drawn_core(tmp_path, 0.2)

    def run(kit, sizes_path, output_dir, cells=None, core=True, rows=None):
        layout.check_straps(kit, sizes_path, placed, ORDER, drawn)
        return 0
    monkeypatch.setattr(layout, "run", run)
    assert cli.main(["layout", "--kit", "sky130", "--sizes", DESIGN_SIZES, "--output", str(tmp_path)]) == 1
    assert "narrower" in capsys.readouterr().err


@pytest.mark.slow
def test_the_seed_sizes_are_drawn_with_their_straps_checked(tmp_path, capsys):
    assert cli.main(["layout", "--kit", "sky130", "--sizes", SEED_SIZES, "--output", str(tmp_path)]) == 0
    text = capsys.readouterr().out
    assert "not checked" not in text
    assert "at mid-scale along" in text
    assert os.path.getsize(tmp_path / "gds" / "tiq_adc.gds") > 0
