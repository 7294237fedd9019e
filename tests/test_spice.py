import os

import pytest

from arum import bins, kits, seed, sizes, spice
from arum.errors import ToolError

SKY130 = kits.get("sky130")


def plain_deck(name, control, needs=()):
    text = "\n".join([f"* {name}", "v1 a 0 1.8", "r1 a b 1k", "r2 b 0 2k",
                      ".control", *control, ".endc", ".end", ""])
    return spice.Deck(name, text, tuple(needs))


def test_divider_values(tmp_path):
    deck = plain_deck("divider", ["op", "let vb = v(b)", "print vb"], needs=("vb",))
    result = spice.run(SKY130, deck, str(tmp_path / "divider"))
    assert result["vb"] == pytest.approx(1.2, abs=1e-9)
    spiceinit = (tmp_path / "divider" / ".spiceinit").read_text().splitlines()
    assert spiceinit == ["set ngbehavior=hsa", "set ng_nomodcheck", "set num_threads=1"]


@pytest.mark.parametrize("line", ["vth01 = 0.5x", "vth01 = ", "vth01 = nan", "vth01 = 0.5 0.6",
                                  "vth01 = failed"])
def test_garbled_line_fails(line):
    with pytest.raises(spice.SpiceError, match="deck case.*vth01"):
        spice.parse("case", f"Circuit: case\n{line}\nvth02 = 0.7\n")


def test_meas_suffixes_are_read():
    values = spice.parse("case", "vth01               =  5.686288e-01\n"
                                 "tdiff = 1.5e-10 targ= 2.5e-10 trig= 1.0e-10\n")
    assert values == {"vth01": pytest.approx(0.5686288), "tdiff": pytest.approx(1.5e-10)}


def test_garbled_echo_in_a_run_fails(tmp_path):
    deck = plain_deck("garbled", ["op", "echo \"vb = high\""], needs=("vb",))
    with pytest.raises(spice.SpiceError, match=r"deck garbled: vb = 'high' is not a number"):
        spice.run(SKY130, deck, str(tmp_path / "garbled"))


def test_missing_measure_fails(tmp_path):
    deck = plain_deck("missing", ["op", "let vb = v(b)", "print vb"], needs=("vb", "vth07"))
    with pytest.raises(spice.SpiceError, match=r"deck missing: ngspice printed no value for vth07"):
        spice.run(SKY130, deck, str(tmp_path / "missing"))


def test_failed_measure_fails(tmp_path):
    deck = plain_deck("nocross", ["dc v1 0 1.8 0.1", "meas dc vth when v(b)=1.5"], needs=("vth",))
    with pytest.raises(spice.SpiceError, match=r"deck nocross: ngspice reported .*measure.*vth"):
        spice.run(SKY130, deck, str(tmp_path / "nocross"))


def test_missing_vector_fails(tmp_path):
    deck = plain_deck("novector", ["op", "print v(nonode)"])
    with pytest.raises(spice.SpiceError, match=r"deck novector: .*nonode"):
        spice.run(SKY130, deck, str(tmp_path / "novector"))


def test_crashing_deck_fails(tmp_path):
    deck = spice.Deck("crash", "* crash\nv1 a 0 1\nx1 a 0 nosuch\n.control\nop\n.endc\n.end\n", ("vb",))
    with pytest.raises(spice.SpiceError, match=r"deck crash: ngspice exited with code 1 after 'Error: unknown subckt: x1 a 0 nosuch'"):
        spice.run(SKY130, deck, str(tmp_path / "crash"))


def test_nonzero_exit_without_a_failure_line_is_a_tool_fault(tmp_path):
    deck = plain_deck("exit3", ["op", "let vb = v(b)", "print vb", "quit 3"], needs=("vb",))
    with pytest.raises(ToolError, match=r"deck exit3 in .*exit3: ngspice exited with code 3 and no failure "
                                        r"line, after '[^']+'; see .*exit3.log"):
        spice.run(SKY130, deck, str(tmp_path / "exit3"))


def test_hang_guard_is_a_tool_fault(tmp_path, monkeypatch):
    deck = plain_deck("hang", ["dc v1 0 1.8 1e-7", "let vb = v(b)", "print vb[0]"], needs=("vb[0]",))
    monkeypatch.setattr(spice, "HANG_GUARD_S", 0.5)
    with pytest.raises(ToolError, match=r"deck hang in .*hang: ngspice still running after the 0.5 s hang guard"):
        spice.run(SKY130, deck, str(tmp_path / "hang"))


def test_missing_ngspice_is_a_tool_fault(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(ToolError, match="deck nopath in .*nopath: ngspice is not on PATH"):
        spice.run(SKY130, plain_deck("nopath", ["op"]), str(tmp_path / "nopath"))


def test_missing_model_library_is_a_tool_fault(tmp_path):
    deck = spice.Deck("nolib", f"* nolib\n.lib {tmp_path / 'absent.lib'} tt\nv1 a 0 1\nr1 a 0 1k\n"
                               ".control\nop\nprint v(a)\n.endc\n.end\n")
    with pytest.raises(ToolError, match=r"deck nolib in .*: ngspice cannot read the models, "
                                        r"'Error: Could not find library file .*absent.lib'"):
        spice.run(SKY130, deck, str(tmp_path / "nolib"))


def test_a_run_without_any_needed_value_is_a_tool_fault(tmp_path):
    deck = plain_deck("novalues", ["op"], needs=("vb", "vc"))
    with pytest.raises(ToolError, match=r"deck novalues in .*: ngspice printed none of the 2 values"):
        spice.run(SKY130, deck, str(tmp_path / "novalues"))


def test_a_tool_fault_goes_ahead_of_other_failures(tmp_path, monkeypatch):
    # the first deck's own failure comes first in order, yet the missing model file stops the command
    broken = plain_deck("broken", ["op", "print v(nonode)"])
    nolib = spice.Deck("nolib", f"* nolib\n.lib {tmp_path / 'absent.lib'} tt\nv1 a 0 1\nr1 a 0 1k\n"
                               ".control\nop\n.endc\n.end\n")
    with pytest.raises(ToolError, match="deck nolib"):
        spice.run_all(SKY130, [broken, nolib], str(tmp_path), jobs=2)


def test_parallel_runs_have_their_own_folders(tmp_path):
    decks = [plain_deck(f"divider{k}", ["op", f"let vb = {k} * v(b)", "print vb"], needs=("vb",))
             for k in (1, 2, 3)]
    results = spice.run_all(SKY130, decks, str(tmp_path), jobs=3)
    assert [r["vb"] for r in results] == pytest.approx([1.2, 2.4, 3.6])
    assert sorted(os.listdir(tmp_path)) == ["divider1", "divider2", "divider3"]


@pytest.mark.parametrize("device, w, l, nf, nearest", [
    ("sky130_fd_pr__pfet_01v8_lvt", 1.0, 0.15, 1, "plowvt_model.28 (L 0.35 to 0.5 um, W 1 to 3 um)"),
    ("sky130_fd_pr__nfet_01v8_lvt", 0.6, 0.15, 2, "nlowvt_model.40 (L 0.15 to 0.18 um, W 0.42 to 1 um)"),
])
def test_out_of_bin_size_fails(device, w, l, nf, nearest):
    with pytest.raises(bins.BinError) as caught:
        bins.check(SKY130, device, w, l, nf)
    message = str(caught.value)
    assert f"{device} W {w:g} um L {l:g} um nf {nf}" in message and "has no model bin" in message
    assert nearest in message


def test_in_bin_sizes_pass():
    assert bins.check(SKY130, "sky130_fd_pr__nfet_01v8", 0.84, 0.15, 2).model == "nshort_model.48"
    assert bins.check(SKY130, "sky130_fd_pr__pfet_01v8_lvt", 20, 0.35, 5).model == "plowvt_model.21"
    assert bins.check(kits.get("ihp-sg13g2"), "sg13_lv_pmos", 0.15, 0.13, 1) is None


def test_kit_bounds_without_bins_fail():
    with pytest.raises(bins.BinError, match="W outside 0.15 to 20 um"):
        bins.check(kits.get("ihp-sg13g2"), "sg13_lv_nmos", 0.1, 0.13, 1)
    with pytest.raises(bins.BinError, match="off the 10 nm grid"):
        bins.check(SKY130, "sky130_fd_pr__nfet_01v8", 1.005, 0.15, 1)
    bins.check(SKY130, "sky130_fd_pr__nfet_01v8", 1.01, 0.15, 1)


def test_out_of_bin_cell_never_reaches_ngspice(tmp_path):
    cell = sizes.CellSize(1, 1.15, "sky130_fd_pr__nfet_01v8", 1.0, 0.15, 1,
                          "sky130_fd_pr__pfet_01v8_lvt", 20.0, 0.15, 5, 0.0)
    with pytest.raises(bins.BinError, match="sky130_fd_pr__pfet_01v8_lvt W 20 um L 0.15 um nf 5"):
        seed.simulate(SKY130, 1.8, [cell], str(tmp_path), 1)
    assert not os.listdir(tmp_path)


def test_binning_is_per_finger_in_ngspice(tmp_path):
    """0.6 um in two fingers has no bin in ngspice or in bins.check, in one finger it has."""
    library = spice.library(SKY130)
    good = spice.Deck("onefinger", f"* one finger\n{library}\nvd d 0 1.8\nvg g 0 1\n"
                      "xa d g 0 0 sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 nf=1\n"
                      ".control\nop\nlet id = -i(vd)\nprint id\n.endc\n.end\n", ("id",))
    bad = spice.Deck("twofingers", good.text.replace("nf=1", "nf=2"), ("id",))
    assert spice.run(SKY130, good, str(tmp_path / "good"))["id"] > 0
    with pytest.raises(spice.SpiceError, match=r"deck twofingers: ngspice exited with code 1 after "
                                               r".*'could not find a valid modelname'"):
        spice.run(SKY130, bad, str(tmp_path / "bad"))

    # ngspice names the instance it could not bin just above its message
    log = (tmp_path / "bad" / "twofingers.log").read_text().splitlines()
    where = log.index("could not find a valid modelname")
    instance = log[where - 1].split()
    assert instance[0] == "m.xa.msky130_fd_pr__nfet_01v8" and instance[5] == "nshort_model"
    assert [float(instance[instance.index(name) + 1]) for name in ("w=", "l=", "nf=")] == [0.6, 0.15, 2]

    assert bins.check(SKY130, "sky130_fd_pr__nfet_01v8", 0.6, 0.15, 1).model == "nshort_model.40"
    with pytest.raises(bins.BinError, match=r"W 0.6 um L 0.15 um nf 2 \(0.3 um a finger\) has no model bin"):
        bins.check(SKY130, "sky130_fd_pr__nfet_01v8", 0.6, 0.15, 2)
