import dataclasses
import math
import os
from collections import Counter

import pytest

from arum import contacts, kits, spice
from arum.errors import UsageError
from arum.layout import Layout
from arum.layout.devices import GATES
from arum.sizes import CellSize
from arum.sizing import celldelay
from arum.sizing.celldelay import Candidate

KIT = kits.get("sky130")
CASES = os.path.join(os.path.dirname(os.path.abspath(__file__)), "cases", "celldelay")

CELL = CellSize(cell=31, target_v=1.15, nfet="sky130_fd_pr__nfet_01v8_lvt", wn_um=0.42, ln_um=0.5,
                fingers_n=1, pfet="sky130_fd_pr__pfet_01v8_lvt", wp_um=8.0, lp_um=0.35, fingers_p=2,
                vth_tt_v=1.2355)

# t of CELL alone crosses vdd/2 at this vin in a dc sweep at ss, 125 C and 1.8 V
THRESHOLD_V = 1.3142
LSB_V = 0.02


def rising(key, overdrive_lsb, cell=CELL):
    return Candidate(key, cell, "rise", 0.0, round(THRESHOLD_V + overdrive_lsb * LSB_V, 6))


def falling(key, overdrive_lsb, cell=CELL):
    return Candidate(key, cell, "fall", 1.8, round(THRESHOLD_V - overdrive_lsb * LSB_V, 6))


def flat(fingers):
    return [value for finger in fingers for value in finger]


# junctions

def test_junctions_by_hand():
    # pfet 8 um in 2 fingers, with a source column at each end and the drain column between them
    finger_um = 4.0
    drain_area = finger_um * 0.29 / 2
    source_area = finger_um * 0.29
    drain_perimeter = (2 * finger_um + 2 * 0.29) / 2
    source_perimeter = 2 * finger_um + 2 * 0.29
    assert (drain_area, source_area, drain_perimeter, source_perimeter) == pytest.approx((0.58, 1.16, 4.29, 8.58))

    expected = (drain_area * 1e-12, source_area * 1e-12, drain_perimeter * 1e-6, source_perimeter * 1e-6)
    result = celldelay.junctions(KIT, "p", 8.0, 2, 0.35)
    assert len(result) == 2
    for finger in result:
        assert finger == pytest.approx(expected, rel=1e-12)


def test_junctions_of_one_finger_and_of_a_short_gate():
    assert flat(celldelay.junctions(KIT, "n", 0.42, 1, 0.15)) == pytest.approx(
        [0.42 * 0.29e-12, 0.42 * 0.29e-12, 2 * 0.71e-6, 2 * 0.71e-6], rel=1e-12)

    # 0.01 um under the stretch length the pitch grows, at it nothing changes
    for length, interior in ((0.18, 0.30), (0.19, 0.29)):
        drain_area = celldelay.junctions(KIT, "n", 2.0, 2, length)[0][0]
        assert drain_area == pytest.approx(1.0 * interior / 2 * 1e-12, rel=1e-12)


def column_lengths(geometry):
    """Diffusion length of every contact column, from the gates and the diffusion of a .mag."""
    gates = sorted((rect for name in GATES for rect in geometry.layers.get(name, [])), key=lambda r: r.x1)
    edges = [geometry.diff.x1] + [x for gate in gates for x in (gate.x1, gate.x2)] + [geometry.diff.x2]
    return [(right - left) * 0.005 for left, right in zip(edges[0::2], edges[1::2])]


def test_junctions_match_devices_generated_by_magic(tmp_path):
    cell = dataclasses.replace(CELL, nfet="sky130_fd_pr__nfet_01v8", wn_um=3.0, ln_um=0.15, fingers_n=3)
    layout = Layout(KIT, [cell], str(tmp_path))
    layout.probe()
    nfet, pfet = layout.geometry(cell)

    for geometry, polarity, width, length in ((nfet, "n", 3.0, 0.15), (pfet, "p", 8.0, 0.35)):
        fingers = geometry.spec.nf
        lengths = column_lengths(geometry)
        finger_um = geometry.diff.height * 0.005
        assert len(lengths) == fingers + 1
        assert finger_um * fingers == pytest.approx(width)

        columns = []
        for index, column in enumerate(lengths):
            share = 1.0 if index in (0, fingers) else 0.5
            columns.append((share * finger_um * column * 1e-12, share * 2 * (finger_um + column) * 1e-6))
        expected = []
        for finger in range(fingers):
            left, right = columns[finger], columns[finger + 1]
            source, drain = (left, right) if finger % 2 == 0 else (right, left)
            expected.append((drain[0], source[0], drain[1], source[1]))
        assert flat(celldelay.junctions(KIT, polarity, width, fingers, length)) == pytest.approx(flat(expected),
                                                                                                  rel=1e-9)

    # the short nfet has the stretched pitch, the pfet has not
    assert column_lengths(nfet) == pytest.approx([0.31, 0.33, 0.33, 0.31])
    assert column_lengths(pfet) == pytest.approx([0.29, 0.29, 0.29])


def extracted(path, widths=None):
    """(ad, as, pd, ps) in um2 and um of every finger in an extracted netlist, by model."""
    found = {}
    with open(path) as handle:
        for line in handle:
            words = line.split()
            if not words or not words[0].startswith("X"):
                continue
            drain, source = words[1], words[3]
            values = dict(word.split("=") for word in words[6:])
            if widths is not None and float(values["w"]) != widths.get(words[5]):
                continue
            if drain.startswith(("vss", "vddq")):
                drain, source = source, drain
                values["ad"], values["as"], values["pd"], values["ps"] = (values["as"], values["ad"],
                                                                          values["ps"], values["pd"])
            assert not drain.startswith(("vss", "vddq")) and source.startswith(("vss", "vddq")), line
            found.setdefault(words[5], []).append(tuple(float(values[name]) for name in ("ad", "as", "pd", "ps")))
    return found


def test_junctions_match_magic_extraction():
    """Cells 1 and 31 of the flavour case as Magic extracts them from its tiq_core."""
    from layout_case import extraction

    found = extracted(extraction(), widths={"sky130_fd_pr__nfet_01v8_lvt": 3.34, "sky130_fd_pr__pfet_01v8_lvt": 4.0})
    for model, polarity, width, fingers, length in (("sky130_fd_pr__nfet_01v8_lvt", "n", 10.02, 3, 0.15),
                                                    ("sky130_fd_pr__pfet_01v8_lvt", "p", 20.0, 5, 0.35)):
        # Magic writes four decimals, and a cell has two inverters
        ours = [(round(ad * 1e12, 4), round(as_ * 1e12, 4), round(pd * 1e6, 4), round(ps * 1e6, 4))
                for ad, as_, pd, ps in 2 * celldelay.junctions(KIT, polarity, width, fingers, length)]
        assert Counter(found[model]) == Counter(ours), model


@pytest.mark.parametrize("arguments, message", [
    (("n", 1.0, 0), "0 fingers"),
    (("x", 1.0, 1), "polarity 'x'"),
    (("p", 0.0, 1), "width 0.0 um"),
])
def test_junctions_bad_input(arguments, message):
    with pytest.raises(UsageError, match=message):
        celldelay.junctions(KIT, *arguments)


def test_junctions_of_another_kit_fail():
    with pytest.raises(UsageError, match="kit ihp-sg13g2"):
        celldelay.junctions(kits.get("ihp-sg13g2"), "n", 1.0, 1)


# deck

def test_deck_holds_every_candidate_with_its_junctions():
    candidates = [rising("up", 1), falling("down", 1)]
    text = celldelay.deck(KIT, candidates, "case").text
    lines = text.splitlines()
    assert lines[0].startswith("* arum cell delay case, sky130 ss 125 C, 2 cells")
    assert ".lib" in lines[1] and lines[1].endswith(" ss")
    assert ".temp 125" in lines

    devices = [line for line in lines if line.startswith(("xn", "xp"))]
    assert len(devices) == 2 * 2 * (1 + 2)
    assert all(" ad=" in line and " as=" in line and " pd=" in line and " ps=" in line for line in devices)
    assert "xp1_1_2 p1_1_c1 vin1 p1_1_c2 vdd sky130_fd_pr__pfet_01v8_lvt l=0.35 w=4 nf=1 ad=0.58 as=1.16 pd=4.29 ps=8.58" in lines
    resistors = [line.split() for line in lines if line.startswith(("rn", "rp"))]
    assert len(resistors) == 2 * 2 * (2 + 3)
    shared = contacts.column_ohms(KIT, CELL.pfet, 4.0, 0.35, 2, shared=True)
    assert ["rp1_1_c1", "p1_1_c1", "mid1", contacts.ohms_text(shared)] in resistors
    assert ["rn2_2_c0", "n2_2_c0", "0", contacts.ohms_text(contacts.column_ohms(KIT, CELL.nfet, 0.42, 0.5, 1, False))] \
        in resistors
    assert "vin2 vin2 0 pwl(0 1.8 0.2n 1.8 0.22n 1.2942 20n 1.2942)" in lines
    assert "xg1 t1 vdd 0 0 vdd vdd x1 sky130_fd_sc_hd__and2b_1" in lines
    assert "cl2 t2 0 5e-15" in lines
    assert "meas tran delay_2 trig at=0.21n targ v(t2) val=0.9 fall=1" in lines

    bare = celldelay.deck(KIT, candidates, "bare", with_junctions=False, load_f=50e-15).text
    assert " ad=" not in bare
    assert "cl1 t1 0 5e-14" in bare.splitlines()


# bad input

def bad_cases():
    out_of_bin = dataclasses.replace(CELL, lp_um=0.15)
    just_out = dataclasses.replace(CELL, lp_um=0.34)
    swapped = dataclasses.replace(CELL, nfet=CELL.pfet)
    return [
        ([Candidate("a", CELL, "rise", 1.4, 1.2)], "candidate a: a rising input must end above"),
        ([Candidate("a", CELL, "fall", 1.2, 1.4)], "candidate a: a falling input must end below"),
        ([Candidate("a", CELL, "rise", 1.2, 1.2)], "candidate a: a rising input must end above"),
        ([Candidate("a", CELL, "rise", 0.0, 1.81)], r"candidate a: end_v = 1.81 is outside 0 to 1.8 V"),
        ([Candidate("a", CELL, "fall", 1.81, 0.0)], r"candidate a: start_v = 1.81 is outside"),
        ([Candidate("a", CELL, "rise", -0.01, 1.0)], r"candidate a: start_v = -0.01 is outside"),
        ([Candidate("a", CELL, "rise", 0.0, math.nan)], r"candidate a: end_v = nan is outside"),
        ([Candidate("a", CELL, "up", 0.0, 1.0)], "candidate a: edge 'up'"),
        ([rising("a", 1), Candidate("b", out_of_bin, "rise", 0.0, 1.4)], "candidate b: .*pfet_01v8_lvt .*no model bin"),
        ([Candidate("b", just_out, "rise", 0.0, 1.4)], "candidate b: .*L 0.34 um .*no model bin"),
        ([Candidate("c", swapped, "rise", 0.0, 1.4)], "candidate c: sky130_fd_pr__pfet_01v8_lvt is not an nfet"),
        ([rising("a", 1), falling("a", 1)], "candidate a is given twice"),
        ([], "no candidates"),
    ]


@pytest.mark.parametrize("candidates, message", bad_cases())
def test_bad_candidates_fail(tmp_path, candidates, message):
    with pytest.raises(UsageError, match=message):
        celldelay.deck(KIT, candidates, "bad")
    with pytest.raises(UsageError, match=message):
        celldelay.run(KIT, candidates, str(tmp_path / "work"))
    assert not (tmp_path / "work").exists()


def test_bad_run_settings_fail(tmp_path):
    candidates = [rising("a", 1)]
    for settings, message in (({"batch": 0}, "batch of 0"), ({"batch": 33}, "batch of 33"),
                              ({"jobs": 0}, "0 jobs"), ({"corner": "nocorner"}, "corner 'nocorner'")):
        with pytest.raises(UsageError, match=message):
            celldelay.run(KIT, candidates, str(tmp_path / "work"), **settings)
    with pytest.raises(UsageError, match="kit ihp-sg13g2"):
        celldelay.run(kits.get("ihp-sg13g2"), candidates, str(tmp_path / "work"))
    assert not (tmp_path / "work").exists()


@pytest.mark.parametrize("case, message", [
    ("missing_first.log", "ngspice printed no value for first_2"),
    ("missing_delay.log", "ngspice printed no value for delay_2"),
    ("negative_delay.log", "candidate a crossed -1e-11 s from the input edge, not after it"),
])
def test_a_missing_or_garbled_output_fails(case, message):
    with open(os.path.join(CASES, case)) as handle:
        output = handle.read()
    result = spice.Result("celldelay_01", spice.parse("celldelay_01", output), case)
    with pytest.raises(spice.SpiceError, match=f"deck celldelay_01: {message}"):
        celldelay.delays([rising("a", 1), rising("b", 1)], result, 1.8)


# simulation

@pytest.fixture(scope="module")
def delays(tmp_path_factory):
    """One run of every candidate, three decks of at most four side by side."""
    candidates = [rising("rise_1", 1), rising("rise_5", 5), falling("fall_1", 1), falling("fall_5", 5),
                  falling("fall_5_again", 5), falling("fall_1_again", 1),
                  rising("rise_5_again", 5), rising("rise_1_again", 1),
                  rising("rise_short", -1), falling("fall_short", -1),
                  Candidate("rise_past", CELL, "rise", 1.4, 1.5), Candidate("fall_past", CELL, "fall", 1.2, 1.0)]
    return celldelay.run(KIT, candidates, str(tmp_path_factory.mktemp("celldelay")), jobs=3, batch=4)


def test_delays_are_finite_and_repeat(delays):
    for key in ("rise_1", "rise_5", "fall_1", "fall_5"):
        item = delays[key]
        assert item.status == "ok", item
        assert math.isfinite(item.ns), item
        # the same candidate in another deck and place of the list
        assert delays[key + "_again"].ns == pytest.approx(item.ns, rel=1e-3)


def test_rising_delay_against_the_sizing_report(delays):
    """CELL is close to cell 31 of the 0.5/0.35 um window that ends at 1.24 V, whose rising edge took 1.05 ns
    in the table of the fastest window of each family (Sizing on SKY130, Pass 0). That bench starts 1 LSB
    below T1 rather than at 0 V, so a third either way is allowed."""
    assert 0.7 < delays["rise_1"].ns < 1.4


def test_end_cells_of_the_committed_sizes_repeat_their_delays(tmp_path):
    """Cells 1 and 31 of designs/sky130/sizes.csv on their 1 LSB edges, which are the edges the sizing wrote,
    between the step bench's levels at ss, 125 C."""
    from arum.sizing import scan
    from arum import sizes

    root = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
    rows = sizes.read_sized(os.path.join(root, "designs", "sky130", "sizes.csv"), KIT)
    first, last = rows[0], rows[-1]
    ss = scan.Point("ss", 125)
    lsb = (last.vth[ss] - first.vth[ss]) / 30
    low, high = first.vth[ss] - lsb + 0.001, last.vth[ss] + lsb
    found = celldelay.run(KIT, [Candidate("cell_1", first.cell, "fall", high, low),
                                Candidate("cell_31", last.cell, "rise", low, high)], str(tmp_path))
    for key, row in (("cell_1", first), ("cell_31", last)):
        assert found[key].status == "ok"
        assert found[key].ns == pytest.approx(row.delay_ns, rel=0.05), key


def test_more_overdrive_is_faster_in_both_orders(delays):
    for edge in ("rise", "fall"):
        assert delays[f"{edge}_5"].ns < delays[f"{edge}_1"].ns
        assert delays[f"{edge}_5_again"].ns < delays[f"{edge}_1_again"].ns


def test_one_lsb_short_of_the_threshold_never_crosses(delays):
    for key in ("rise_short", "fall_short"):
        assert delays[key] == celldelay.Delay(key, 20.0, "no crossing in 20 ns")


def test_output_already_past_vdd_half_is_named(delays):
    assert delays["rise_past"] == celldelay.Delay("rise_past", 20.0, "t starts above vdd/2")
    assert delays["fall_past"] == celldelay.Delay("fall_past", 20.0, "t starts below vdd/2")


def test_junctions_and_load_slow_the_cell(delays, tmp_path):
    candidates = [rising("rise_1", 1), falling("fall_1", 1)]
    bare = celldelay.run(KIT, candidates, str(tmp_path / "bare"), with_junctions=False)
    loaded = celldelay.run(KIT, candidates, str(tmp_path / "loaded"), load_f=50e-15)
    for key in ("rise_1", "fall_1"):
        assert bare[key].status == loaded[key].status == "ok"
        assert bare[key].ns < 0.98 * delays[key].ns
        assert loaded[key].ns > 1.3 * delays[key].ns
