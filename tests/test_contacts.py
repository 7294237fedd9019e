import dataclasses
import re

import pytest

from arum import contacts, kits, netlist, seed, verify
from arum.errors import UsageError
from arum.sizes import CellSize
from arum.sizing import cellsweep, mismatch, scan

KIT = kits.get("sky130")
NFET = "sky130_fd_pr__nfet_01v8_lvt"
PFET = "sky130_fd_pr__pfet_01v8_lvt"
CELL = CellSize(cell=1, target_v=0.63, nfet=NFET, wn_um=5.22, ln_um=0.29, fingers_n=2, pfet=PFET, wp_um=9.75,
                lp_um=0.35, fingers_p=3, vth_tt_v=0.63)


# cut count

@pytest.mark.parametrize("finger, cuts", [(0.42, 1), (0.62, 1), (0.63, 2), (0.96, 2), (0.97, 3), (1.31, 4),
                                          (2.27, 6), (2.61, 7), (3.0, 8), (3.25, 9), (4.0, 11)])
def test_cut_count_by_hand(finger, cuts):
    # cuts of 0.17 um on a 0.34 um pitch in the finger less 0.06 um of diffusion at each end
    assert contacts.cuts(KIT, NFET, finger) == cuts
    assert contacts.cuts(KIT, PFET, finger) == cuts


def test_a_finger_off_the_grid_is_cut_as_the_generator_draws_it():
    # the generator rounds 0.625 um up to 0.63 um
    assert contacts.cuts(KIT, NFET, 0.625) == 2


def test_cut_count_needs_a_device_of_the_kit():
    with pytest.raises(kits.KitError):
        contacts.cuts(KIT, "sg13_lv_nmos", 1.0)
    with pytest.raises(UsageError, match="no contact rules"):
        contacts.cuts(kits.get("ihp-sg13g2"), "sg13_lv_nmos", 1.0)


# columns

def test_columns_alternate_from_a_source_at_each_end():
    assert [(c.role, c.fingers) for c in contacts.columns(1)] == [("source", (1,)), ("drain", (1,))]
    assert [(c.role, c.fingers) for c in contacts.columns(3)] == [
        ("source", (1,)), ("drain", (1, 2)), ("source", (2, 3)), ("drain", (3,))]
    assert [c.role for c in contacts.columns(4)] == ["source", "drain", "source", "drain", "source"]


def test_every_finger_lies_between_its_own_columns():
    for fingers in range(1, 7):
        columns = contacts.columns(fingers)
        for finger in range(1, fingers + 1):
            drain, source = contacts.finger_columns(finger)
            assert columns[drain].role == "drain" and columns[source].role == "source"
            assert finger in columns[drain].fingers and finger in columns[source].fingers
            assert abs(drain - source) == 1


@pytest.mark.parametrize("fingers", [0, 1.5, True])
def test_bad_finger_count(fingers):
    with pytest.raises(UsageError, match="whole number"):
        contacts.columns(fingers)


# resistance

def test_column_of_the_narrow_pfet_by_hand():
    # one licon cut, diffusion from the gate to the cut centre, one mcon, metal1 over 2 um and half the finger
    by_hand = 585 + 197 * 0.145 / 0.62 + 9.3 + 0.125 / 0.23 * (2.0 + 0.31)
    assert contacts.column_ohms(KIT, PFET, 0.62, 0.49, 1, False) == pytest.approx(by_hand)
    assert by_hand == pytest.approx(641.6, abs=0.1)


def test_a_shared_column_counts_half_of_each_finger_diffusion():
    end = contacts.column_ohms(KIT, NFET, 2.0, 0.3, 2, False)
    shared = contacts.column_ohms(KIT, NFET, 2.0, 0.3, 2, True)
    assert end - shared == pytest.approx(120 * 0.145 / 2.0 / 2)


def test_short_multi_finger_gates_stretch_the_diffusion():
    stretched = contacts.column_ohms(KIT, NFET, 1.0, 0.15, 2, False)
    assert stretched - contacts.column_ohms(KIT, NFET, 1.0, 0.15, 1, False) == pytest.approx(120 * 0.02 / 1.0)


def test_lumped_resistors_hold_the_mean_drop_of_the_fingers():
    one = contacts.device_ohms(KIT, PFET, 3.0, 0.35, 1)
    assert contacts.lumped_ohms(KIT, PFET, 3.0, 0.35, 1) == pytest.approx((one[1], one[0]))
    two = contacts.device_ohms(KIT, PFET, 6.0, 0.35, 2)
    assert contacts.lumped_ohms(KIT, PFET, 6.0, 0.35, 2) == pytest.approx((two[1], two[0] / 2))
    three = contacts.device_ohms(KIT, PFET, 9.0, 0.35, 3)
    assert contacts.lumped_ohms(KIT, PFET, 9.0, 0.35, 3) == pytest.approx(
        ((4 * three[1] + three[3]) / 9, (three[0] + 4 * three[2]) / 9))


# decks

def resistors(text):
    return [line.split() for line in text.splitlines() if re.match(r"r\w+ ", line)]


def expected_count(cells, stages=2):
    return sum(stages * (cell.fingers_n + 1 + cell.fingers_p + 1) for cell in cells)


def test_cell_deck_carries_a_resistor_for_every_column():
    text = netlist.deck_netlist(KIT, CELL)
    found = resistors(text)
    assert len(found) == expected_count([CELL])
    devices = [line.split() for line in text.splitlines() if line.startswith("x")]
    assert devices[0][:5] == ["xn1_1", "n1_c1", "vin", "n1_c0", "vss"]
    assert devices[1][:5] == ["xn1_2", "n1_c1", "vin", "n1_c2", "vss"]
    assert ["rn1_c1", "n1_c1", "mid", contacts.ohms_text(contacts.column_ohms(KIT, NFET, 2.61, 0.29, 2, True))] in found
    assert ["rp2_c3", "p2_c3", "t", contacts.ohms_text(contacts.column_ohms(KIT, PFET, 3.25, 0.35, 3, False))] in found
    assert ["rp2_c2", "p2_c2", "vddq", contacts.ohms_text(contacts.column_ohms(KIT, PFET, 3.25, 0.35, 3, True))] \
        in found


def test_every_sizing_and_verify_deck_carries_the_resistors():
    other = dataclasses.replace(CELL, cell=2, fingers_n=1, wn_um=0.57, fingers_p=2, wp_um=6.0)
    cells = [CELL, other]
    point = scan.Point("tt", 27)
    sweep = cellsweep.Sweep(0.5, 0.7, 0.001)
    texts = {
        "cellsweep": cellsweep.deck(KIT, cells, point, sweep, "sweep").text,
        "verify": verify.op_deck(KIT, KIT.vdd, cells, {1: 0.6, 2: 0.7}, "verify").text,
        "seed": seed.cell_deck(KIT, KIT.vdd, cells, 1).text,
    }
    for name, text in texts.items():
        assert len(resistors(text)) == expected_count(cells), name
    shorted, _ = mismatch.copies_deck(KIT, cells, 3, 7, "copies")
    assert len(resistors(shorted.text)) == 3 * expected_count(cells, stages=1)

    family = scan.Family(NFET, 0.29, PFET, 0.35)
    text, count = scan.deck(KIT, [(family, [scan.Sample(0.42, 1, 9.75, 3), scan.Sample(2.0, 1, 0.42, 1)])], point,
                            "scan")
    assert len(resistors(text.text)) == 4 * count
    drain, source = contacts.lumped_ohms(KIT, PFET, 9.75, 0.35, 3)
    assert ["rdp1", "dp1", "s1", contacts.ohms_text(drain)] in resistors(text.text)
    assert ["rsp1", "sp1", "vdd", contacts.ohms_text(source)] in resistors(text.text)


def test_a_kit_without_contact_rules_keeps_the_plain_instances():
    ihp = kits.get("ihp-sg13g2")
    cell = dataclasses.replace(CELL, nfet="sg13_lv_nmos", pfet="sg13_lv_pmos", ln_um=0.13, lp_um=0.13)
    assert netlist.deck_netlist(ihp, cell) == netlist.cell_netlist(ihp, cell)
    assert not resistors(scan.deck(ihp, [(scan.Family("sg13_lv_nmos", 0.13, "sg13_lv_pmos", 0.13),
                                          [scan.Sample(0.42, 1, 1.0, 1)])], scan.Point("tt", 27), "scan")[0].text)


def test_scan_segments_never_cross_a_change_of_cut_count():
    family = scan.Family(NFET, 0.5, PFET, 0.35)
    for key, items in scan.samples(KIT, family):
        polarity, count, _, cuts = key
        for item in items:
            width, flavour = (item.wn, NFET) if polarity == "n" else (item.wp, PFET)
            assert contacts.cuts(KIT, flavour, width / count) == cuts, (key, item)
