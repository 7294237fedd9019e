import math

import numpy as np
import pytest

from arum import bins, cli, contacts, kits, seed, spice
from arum.errors import UsageError
from arum.sizing import scan

KIT = kits.get("sky130")
LVT_N = "sky130_fd_pr__nfet_01v8_lvt"
LVT_P = "sky130_fd_pr__pfet_01v8_lvt"
BROKEN_BIN = "phighvt_model.45"


def test_lengths_start_at_the_least_length_of_each_flavour():
    assert scan.lengths(KIT, KIT.flavour("pfet_01v8_lvt")) == [0.35, 0.4, 0.45, 0.5]
    assert scan.lengths(KIT, KIT.flavour("nfet_01v8")) == [0.15, 0.2, 0.25, 0.3, 0.35, 0.4, 0.45, 0.5]
    assert scan.lengths(KIT, KIT.flavour("pfet_01v8_lvt"), step=0.04) == [0.35, 0.39, 0.43, 0.47]


def test_every_scanned_size_of_the_long_pfet_flavour_is_in_bin():
    families = [f for f in scan.families(KIT) if f.pfet == LVT_P and f.nfet == LVT_N]
    assert min(f.lp for f in families) == 0.35
    for family in families:
        for _, items in scan.samples(KIT, family):
            for item in items:
                bins.check(KIT, family.nfet, item.wn, family.ln, item.fingers_n)
                bins.check(KIT, family.pfet, item.wp, family.lp, item.fingers_p)


def test_samples_hold_both_sides_of_every_finger_change():
    family = scan.Family(LVT_N, 0.5, LVT_P, 0.35)
    segments = scan.samples(KIT, family)
    xs = [item.x for _, items in segments for item in items]
    assert xs == sorted(xs)
    pfets = [(item.wp, item.fingers_p) for key, items in segments if key[0] == "p" for item in items]
    for count in range(1, 10):
        assert (4.0 * count, count) in pfets
        assert any(n == count + 1 and 4.0 * count < w <= 4.0 * count + 0.1 + 1e-9 for w, n in pfets)
    assert max(w for w, _ in pfets) == 40.0


def test_family_option():
    family = cli.parse_family("nfet_01v8_lvt:0.5:pfet_01v8_lvt:0.35", KIT)
    assert family == scan.Family(LVT_N, 0.5, LVT_P, 0.35)
    assert family.option == "nfet_01v8_lvt:0.5:pfet_01v8_lvt:0.35"


@pytest.mark.parametrize("text, message", [
    ("nfet_01v8_lvt:0.5:pfet_01v8_lvt", "NFET:LN:PFET:LP"),
    ("nfet_01v8_lvt:half:pfet_01v8_lvt:0.35", "lengths in um"),
    ("pfet_01v8_lvt:0.5:nfet_01v8_lvt:0.35", "first device must be an nfet"),
    ("nfet_01v8_lvt:0.5:pfet_01v8_lvt:0.3", "outside 0.35 to 8 um"),
    ("nfet_01v8_lvt:0.155:pfet_01v8_lvt:0.35", "grid"),
])
def test_bad_family(text, message):
    with pytest.raises(UsageError, match=message):
        cli.parse_family(text, KIT)


def test_family_of_another_kit():
    with pytest.raises(kits.KitError, match="no device 'nfet_03v3'"):
        cli.parse_family("nfet_03v3:0.5:pfet_01v8_lvt:0.35", KIT)
    with pytest.raises(UsageError, match="sg13_lv_nmos is a device of kit ihp-sg13g2, not of sky130"):
        cli.parse_family("sg13_lv_nmos:0.5:pfet_01v8_lvt:0.35", KIT)


@pytest.mark.parametrize("text, message", [
    ("tt:27,ss", "PROCESS:TEMP"),
    ("tt:27,xx:125", "no process 'xx'"),
    ("tt:27,ss:200", "outside -55 to 150"),
    ("tt:27,tt:27", "repeated"),
    ("ss:125", "tt:27 must be among them"),
])
def test_bad_points(text, message):
    with pytest.raises(UsageError, match=message):
        cli.parse_points(text, KIT)


@pytest.mark.parametrize("temp, kept", [(-55, True), (-55.01, False), (150, True), (150.01, False)])
def test_points_at_and_just_past_each_temperature_bound(temp, kept):
    text = f"tt:27,ss:{temp:g}"
    if kept:
        assert cli.parse_points(text, KIT) == (scan.Point("tt", 27), scan.Point("ss", temp))
        return
    with pytest.raises(UsageError, match=f"{temp:g} C is outside -55 to 150 C"):
        cli.parse_points(text, KIT)


def test_read_nodes_refuses_missing_and_garbled_values():
    good = "v(s1) = 8.7e-01\nv(s2) = 9.1e-01\n"
    assert scan.read_nodes(good, 2, "d") == [0.87, 0.91]
    with pytest.raises(spice.SpiceError, match="no operating point for 1 of 3 inverters, first s3"):
        scan.read_nodes(good, 3, "d")
    with pytest.raises(spice.SpiceError, match="not a number"):
        scan.read_nodes("v(s1) = nan\n", 1, "d")


def test_cell_size_keeps_the_ratio_in_fingers_on_the_grid():
    family = scan.Family(LVT_N, 0.5, LVT_P, 0.35)
    cell = scan.cell_size(KIT, family, math.log(9.1 / 0.42))
    assert (cell.wn_um, cell.fingers_n) == (0.42, 1)
    assert cell.fingers_p == 3 and cell.wp_um == pytest.approx(9.09)
    bigger = scan.cell_size(KIT, family, -math.log(2.0), scale=4.0)
    assert (bigger.wn_um, bigger.wp_um) == (3.36, 1.68)
    assert bigger.gate_area_um2 == pytest.approx(2 * (3.36 * 0.5 + 1.68 * 0.35))


@pytest.fixture(scope="module")
def chosen_window(tmp_path_factory):
    from arum.sizing import window

    work = tmp_path_factory.mktemp("scan")
    family = scan.Family(LVT_N, 0.5, LVT_P, 0.35)
    tt, ss = scan.Point("tt", 27), scan.Point("ss", 125)
    curves, runner = scan.run(KIT, [family], (tt, ss), str(work / "scan"), jobs=2)
    assert runner.runs == 2 and not runner.failures
    chosen = window.windows(curves[family], (tt, ss), fixed=(0.78, 1.33))[0]
    cells = [scan.cell_size(KIT, family, x, cell=k + 1) for k, x in enumerate(chosen.xs)]
    assert len({(c.fingers_n, c.fingers_p) for c in cells}) > 3
    table = window.Table(curves[family], (tt, ss))
    drawn = table.value(ss, np.array(chosen.segments), np.array([math.log(c.wp_um / c.wn_um) for c in cells]))
    return chosen, cells, ss, work, drawn


def shorted_deck(cells):
    lines = ["* shorted first inverters of 31 cells, one instance a finger with its contact columns",
             spice.library(KIT, "ss"), ".temp 125", f"vdd vdd 0 {KIT.vdd:g}"]
    for item in cells:
        for role, device, width, length, count, rail in (
                ("n", item.nfet, item.wn_um, item.ln_um, item.fingers_n, "0"),
                ("p", item.pfet, item.wp_um, item.lp_um, item.fingers_p, "vdd")):
            lines += contacts.device_lines(KIT, f"{role}{item.cell}", device, width, length, count, f"s{item.cell}",
                                           f"s{item.cell}", rail, f"l={length:g} w={width / count:.3f} nf=1")
    lines += [".options klu", ".control", "op"]
    lines += [f"let vth{item.cell:02d} = v(s{item.cell})" for item in cells]
    lines += ["print " + " ".join(f"vth{item.cell:02d}" for item in cells), ".endc", ".end", ""]
    return spice.Deck("shorted", "\n".join(lines), tuple(f"vth{item.cell:02d}" for item in cells))


def worst_error(result, expected):
    errors = [result[f"vth{k:02d}"] - expected[k - 1] for k in range(1, 32)]
    worst = max(errors, key=abs)
    return worst, errors.index(worst) + 1


def test_interpolated_thresholds_against_the_drawn_shorted_inverters(chosen_window):
    """The chosen window's 31 cells as drawn, one instance a finger, at ss, 125 C.

    The interpolation is taken at each cell's drawn width ratio, because the 10 nm grid moves a cell
    near equal widths by up to 2 mV from its placed ratio (cell 6 here, 0.424 um drawn as 0.42 um)."""
    chosen, cells, ss, work, drawn = chosen_window
    result = spice.run(KIT, shorted_deck(cells), str(work / "shorted"))
    worst, cell = worst_error(result, drawn)
    assert abs(worst) < 0.001, f"worst {worst * 1000:+.3f} mV at cell {cell}"


@pytest.mark.xfail(strict=True, reason="listed miss: t reaches vdd/2 when mid sits at the second inverter's "
                   "own vdd/2 input, so the cell switches (Vm - vdd/2) / gain^2 below the shorted inverter, "
                   "-0.3 mV at cell 1 to -3.7 mV at cell 31 at ss, 125 C")
def test_interpolated_thresholds_against_the_cells_at_half_supply(chosen_window):
    chosen, cells, ss, work, drawn = chosen_window
    deck = seed.cell_deck(KIT, KIT.vdd, cells, 1, corner="ss", temp=125)
    result = spice.run(KIT, deck, str(work / "direct"))
    worst, cell = worst_error(result, drawn)
    assert abs(worst) < 0.001, f"worst {worst * 1000:+.3f} mV at cell {cell}"


@pytest.mark.xfail(strict=True, reason="listed miss: with the contact resistors ngspice finds an operating point "
                   "in phighvt_model.45 at ff, 27 C, 16 mV above the next bin at the bin edge, so the case no "
                   "longer reaches the split of a failed deck and the bin's values enter the curves")
def test_a_segment_without_an_operating_point_is_left_out(tmp_path):
    """pfet_01v8_hvt at L 0.5 um in its 0.42 to 0.55 um bin has no operating point at ff, 27 C."""
    family = scan.Family("sky130_fd_pr__nfet_01v8", 0.15, "sky130_fd_pr__pfet_01v8_hvt", 0.5)
    ff = scan.Point("ff", 27)
    curves, runner = scan.run(KIT, [family], (scan.Point("tt", 27), ff), str(tmp_path), jobs=2)
    assert [(f.segment, f.point) for f in runner.failures] == [(("p", 1, BROKEN_BIN, 1), ff)]
    assert "operating point" in runner.failures[0].message
    kept = curves[family].segments
    assert runner.failures[0].segment not in kept
    assert len(kept) == len(scan.samples(KIT, family)) - 1
