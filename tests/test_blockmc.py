import dataclasses
import os
import re
import shutil

import numpy as np
import pytest

from arum import bins, kits, netlist, sizes, spice
from arum.errors import ToolError, UsageError
from arum.post import measure
from arum.sizing import blockmc, cellsweep, scan
from conftest import CASES, ROOT

KIT = kits.get("sky130")
DESIGN_SIZES = os.path.join(ROOT, "designs", "sky130", "sizes.csv")
GARBLED = os.path.join(CASES, "blockmc", "garbled_sweep.txt")
STEP = 0.25e-3


def committed():
    return [row.cell for row in sizes.read_sized(DESIGN_SIZES, KIT)]


CELLS = committed()
DECK = blockmc.deck(KIT, CELLS, 11, "block")
LINES = DECK.text.splitlines()


def line(pattern):
    found = [text for text in LINES if re.match(pattern, text)]
    assert len(found) == 1, (pattern, found)
    return found[0]


# deck

def test_deck_title_models_and_seed():
    assert LINES[0] == "* arum block Monte Carlo, sky130 tt, 27 C, seed 11"
    assert line(r"\.lib ") == f".lib {KIT.model_path()} tt_mm"
    assert line(r"\.temp ") == ".temp 27"
    assert line(r"\.options ") == ".options klu seed=11"
    library = line(r"\.include ").split()[1]
    assert library.endswith("sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice") and os.path.isfile(library)
    assert DECK.needs == ("rows",)


def test_deck_seed_follows_the_argument():
    assert ".options klu seed=12" in blockmc.deck(KIT, CELLS, 12, "block").text.splitlines()


def test_every_cell_as_the_sizing_deck_draws_it():
    sizing = cellsweep.deck(KIT, CELLS, scan.Point("tt", 27), cellsweep.Sweep(0.5, 1.3, STEP), "sizing")
    devices = [text for text in sizing.text.splitlines() if text[:1] in ("x", "r")]
    block = [" ".join("vddq" if word == "vdd" else word for word in text.split()) for text in devices]
    position = LINES.index(block[0])
    assert LINES[position:position + len(block)] == block

    for cell in CELLS:
        for stage in (1, 2):
            for role, fingers in (("n", cell.fingers_n), ("p", cell.fingers_p)):
                named = [text for text in block if text.startswith(f"x{role}{cell.cell}_{stage}_")]
                assert len(named) == fingers
                assert all((role == "n") == (text.split()[4] == "0") for text in named)
                assert all(f"{role}fet" in text.split()[5] for text in named)
    assert {text.split()[2] for text in block if text.startswith("xn") and text.split()[0].endswith("_1_1")} \
        == {"vin"}


def test_cells_drive_the_encoder():
    encoder = netlist.encoder_netlist(CELLS).splitlines()
    position = LINES.index(encoder[0])
    assert LINES[position:position + len(encoder)] == encoder
    words = line(r"xencoder ").split()
    assert words[1:32] == [f"t{k}" for k in range(1, 32)]
    assert words[32:] == ["d0", "d1", "d2", "d3", "d4", "vdd", "0", "tiq_encoder"]
    assert line(r"vdd ") == "vdd vdd 0 1.8"
    assert line(r"vddq ") == "vddq vddq 0 1.8"


def test_sweep_runs_10_lsb_past_the_end_cells():
    first, last = CELLS[0].vth_tt_v, CELLS[-1].vth_tt_v
    lsb = (last - first) / 30
    words = line(r"dc ").split()
    assert words[:2] == ["dc", "vin"]
    low, high, step = (float(word) for word in words[2:])
    assert step == STEP
    assert low <= first - 10 * lsb < low + step
    assert high - step < last + 10 * lsb <= high
    for end in (low, high):
        assert abs(end / step - round(end / step)) < 1e-6
    assert line(r"vin ") == f"vin vin 0 {low:.6f}"
    assert (low, high) == pytest.approx((0.43975, 1.44025), abs=1e-9)


def test_codes_decoded_at_half_supply():
    assert line(r"let half ") == "let half = v(vdd) / 2"
    assert line(r"let code ") == ("let code = 1 * (v(d0) gt half) + 2 * (v(d1) gt half) + 4 * (v(d2) gt half) "
                                  "+ 8 * (v(d3) gt half) + 16 * (v(d4) gt half)")
    assert line(r"let idd ") == "let idd = -(i(vdd) + i(vddq))"
    assert line(r"wrdata ") == f"wrdata {measure.SWEEP_FILE} code idd"


def test_one_thread_without_hspice_mode():
    init = spice.spiceinit(blockmc.plain(KIT)).splitlines()
    assert "set num_threads=1" in init and "unset ngbehavior" in init
    assert not any("hsa" in text for text in init)
    assert "set ngbehavior=hsa" in KIT.spiceinit


# refused

@pytest.mark.parametrize("change, error, message", [
    (lambda cells: cells[:30], UsageError, "30 cells given, the block has 31"),
    (lambda cells: cells[1:] + cells[:1], UsageError, "not 1 to 31 in order"),
    (lambda cells: cells[:30] + [dataclasses.replace(cells[30], vth_tt_v=0.6)], UsageError,
     "cell 31 is placed at 0.6 V"),
    (lambda cells: [dataclasses.replace(cells[0], wn_um=200.0)] + cells[1:], bins.BinError, "W 200"),
])
def test_deck_refuses_cells(change, error, message):
    with pytest.raises(error, match=message):
        blockmc.deck(KIT, change(list(CELLS)), 7, "block")


def test_deck_refuses_kits():
    with pytest.raises(UsageError, match="kit sky130 has no mismatch models at tt"):
        blockmc.deck(dataclasses.replace(KIT, mismatch_sections={}), CELLS, 7, "block")
    with pytest.raises(UsageError, match="kit nokit has no sky130_fd_sc_hd cells"):
        blockmc.deck(dataclasses.replace(KIT, name="nokit", extra={}), CELLS, 7, "block")


@pytest.mark.parametrize("runs, seed, jobs, message", [
    (0, 7, 1, "--mc 0"),
    (True, 7, 1, "--mc True"),
    (2, 0, 1, "seed 0"),
    (2, 7, 0, "--jobs 0"),
])
def test_run_refuses_counts(runs, seed, jobs, message, tmp_path):
    with pytest.raises(UsageError, match=message):
        blockmc.run(KIT, CELLS, runs, seed, str(tmp_path), jobs=jobs)
    assert not os.listdir(tmp_path)


# runs with a stand-in for ngspice

def stand_in(thresholds_of):
    """spice.run writing the sweep that thermometer thresholds give, per seed; None gives a sweep stuck at 0."""
    def fake(kit, deck, folder):
        seed = int(re.search(r"seed=(\d+)", deck.text).group(1))
        low, high, step = (float(word) for word in re.search(r"^dc vin (\S+) (\S+) (\S+)$", deck.text,
                                                               re.MULTILINE).groups())
        vin = low + step * np.arange(int(round((high - low) / step)) + 1)
        thresholds = thresholds_of(seed)
        code = np.zeros(len(vin), dtype=int) if thresholds is None else (vin[:, None] >= np.array(thresholds)).sum(axis=1)
        os.makedirs(folder, exist_ok=True)
        with open(os.path.join(folder, measure.SWEEP_FILE), "w") as handle:
            handle.write("v-sweep code idd\n")
            for volts, value in zip(vin, code):
                handle.write(f"{volts:.9e} {value:d} 2.0e-03\n")
        return spice.Result(deck.name, {"rows": float(len(vin))}, os.path.join(folder, f"{deck.name}.log"))
    return fake


PLACED = [cell.vth_tt_v for cell in CELLS]


def merged(seed):
    thresholds = list(PLACED)
    if seed == 8:
        thresholds[4] = thresholds[5]
    return thresholds


def test_runs_counted_clean_and_missing(monkeypatch, tmp_path):
    monkeypatch.setattr(blockmc.spice, "run", stand_in(merged))
    names = []
    summary = blockmc.run(KIT, CELLS, 3, 7, str(tmp_path), jobs=2, progress=names.append)
    assert [item.seed for item in summary.runs] == [7, 8, 9]
    assert [item.missing for item in summary.runs] == [(), (5,), ()]

    # code 6 takes the width of code 5 as well
    assert summary.runs[1].dnl_lsb > 0.95
    assert summary.runs[0].dnl_lsb == summary.runs[2].dnl_lsb < 0.2
    assert (summary.clean, summary.count) == (2, 3)
    assert sorted(names) == ["block_mc_000", "block_mc_001", "block_mc_002"]


def test_run_without_transfer_stops(monkeypatch, tmp_path):
    monkeypatch.setattr(blockmc.spice, "run", stand_in(lambda seed: None if seed == 8 else PLACED))
    with pytest.raises(measure.MeasureError, match="block_mc_001.*no point gives code 0|never leaves code 0"):
        blockmc.run(KIT, CELLS, 3, 7, str(tmp_path), jobs=1)


def test_garbled_sweep_stops(monkeypatch, tmp_path):
    def garbled(kit, deck, folder):
        os.makedirs(folder, exist_ok=True)
        shutil.copy(GARBLED, os.path.join(folder, measure.SWEEP_FILE))
        return spice.Result(deck.name, {"rows": 4.0}, "")
    monkeypatch.setattr(blockmc.spice, "run", garbled)
    with pytest.raises(measure.SweepError, match="line 4: .* is not three numbers"):
        blockmc.run(KIT, CELLS, 2, 7, str(tmp_path))


def test_sweep_of_another_span_stops(monkeypatch, tmp_path):
    real = stand_in(lambda seed: PLACED)

    def shifted(kit, deck, folder):
        return real(kit, spice.Deck(deck.name, deck.text.replace("dc vin 0.439750", "dc vin 0.439500")), folder)
    monkeypatch.setattr(blockmc.spice, "run", shifted)
    with pytest.raises(measure.SweepError, match="the bench sweeps 0.43975 V to 1.44025 V"):
        blockmc.run(KIT, CELLS, 1, 7, str(tmp_path))


def test_run_without_ngspice_exits_3(monkeypatch, tmp_path):
    monkeypatch.setenv("PATH", str(tmp_path / "empty"))
    with pytest.raises(ToolError, match="ngspice is not on PATH") as caught:
        blockmc.run(KIT, CELLS, 2, 7, str(tmp_path / "runs"))
    assert caught.value.code == 3


# ngspice

@pytest.mark.slow
def test_two_seeds_of_the_committed_block(tmp_path):
    summary = blockmc.run(KIT, CELLS, 2, 7, str(tmp_path), jobs=2)
    assert [item.seed for item in summary.runs] == [7, 8]
    for number, item in enumerate(summary.runs):
        sweep = measure.read_sweep(str(tmp_path / f"block_mc_{number:03d}" / measure.SWEEP_FILE))
        found = measure.transfer(sweep)
        print(f"seed {item.seed}: missing {list(item.missing)}, worst DNL {item.dnl_lsb:.3f} LSB, "
              f"T1 {found.t1:.5f} V, T31 {found.t31:.5f} V")
        assert tuple(found.missing) == item.missing
        assert item.dnl_lsb == pytest.approx(abs(found.worst_dnl()[1]))
        assert found.out_of_sequence == 0
        assert np.count_nonzero(np.diff(sweep.code)) == 31
        edges = np.array([found.transitions[k] for k in range(1, 32)])
        assert np.all(np.diff(edges) > 0)
        assert np.abs(edges - np.array(PLACED)).max() < 0.025
