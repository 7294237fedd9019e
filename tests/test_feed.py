import functools
import os
import shutil
import subprocess

import pytest

from arum import kits, layout, netlist, sizes
from arum.post import feed

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CASES = os.path.join(ROOT, "tests", "cases", "feed")
CORE = os.path.join(CASES, "tiq_core.mag")
ADC = os.path.join(CASES, "tiq_adc.mag")
RES_EXT = os.path.join(CASES, "strap.res.ext")
BUILD = os.path.join(ROOT, "build", "test_feed")
CONFIG = "tests/cases/feed/feed.toml"
SIZES = os.path.join(ROOT, "designs", "sky130", "sizes.csv")


def case(name):
    return os.path.join(CASES, name)


def check(spice, net):
    # the case is drawn for the last two of its columns
    node, x_um, ohms = feed.extracted(case(spice), RES_EXT, CORE, ADC, net, reach=2)
    return node, ohms, feed.hand(ADC, net, x_um).ohms


# hand figure

def test_hand_figure_of_the_case():
    # 200 um of a 5 um strap: 5/0.047 + 5/0.029 + 0.5/0.047 + 2 * 0.5/0.125 = 297.4 S um a micron
    assert feed.hand(ADC, "vss", 201.0).ohms == pytest.approx(200 / 297.435, rel=1e-4)
    assert feed.hand(ADC, "vddq", 201.0).length_um == pytest.approx(200.0)


def test_pin_off_the_strap_is_refused():
    with pytest.raises(feed.FeedError, match="metal2"):
        feed.hand(case("pin_metal2.mag"), "vss", 201.0)


def test_pin_beyond_the_point_is_refused():
    with pytest.raises(feed.FeedError, match="left of"):
        feed.hand(ADC, "vss", 0.5)


# extracted figure

@pytest.mark.parametrize("spice", ["strap.spice", "strap_swapped.spice"])
def test_least_strap_piece_is_taken(spice):
    # n6 lies further along the strap, n3 on the rail below, n4 outside the pin's band and t1 behind a contact
    node, ohms, hand = check(spice, "vss")
    assert node == "vss__label8xn2"
    assert ohms == pytest.approx(hand, rel=1e-5)


def test_vddq_case_agrees():
    node, ohms, hand = check("strap.spice", "vddq")
    assert node == "vddq__label7xn1" and feed.agrees(hand, ohms)


def test_one_via_in_the_feed_fails():
    _, ohms, hand = check("strap_via.spice", "vss")
    assert ohms == pytest.approx(hand + 0.38, rel=1e-5)
    assert not feed.agrees(hand, ohms)


@pytest.mark.parametrize("spice, message", [
    ("strap_garbled.spice", "not a resistance"),
    ("strap_terminals.spice", "no extracted strap piece"),
    ("strap_unplaced.spice", "no rnode"),
    ("missing.spice", "cannot read"),
])
def test_bad_extraction_fails(spice, message):
    with pytest.raises(feed.FeedError, match=message):
        check(spice, "vss")


# limits

@pytest.mark.parametrize("hand, extracted, expected", [
    (1.0, 1.149, True), (1.0, 1.151, False), (1.0, 0.851, True), (1.0, 0.849, False),
    (0.3, 0.399, True), (0.3, 0.401, False), (0.3, 0.201, True), (0.3, 0.199, False),
])
def test_agreement_limits(hand, extracted, expected):
    assert feed.agrees(hand, extracted) is expected


def test_command_exits_1_on_a_disagreement(tmp_path, capsys):
    for name in ("tiq_core.mag", "tiq_adc.mag"):
        shutil.copy(case(name), tmp_path / name)
    assert feed.main(["--spice", case("strap.spice"), "--res-ext", RES_EXT, "--mag", str(tmp_path)]) == 0
    assert feed.main(["--spice", case("strap_via.spice"), "--res-ext", RES_EXT, "--mag", str(tmp_path)]) == 1
    assert "vss: the extraction is" in capsys.readouterr().out


# the block as drawn

@functools.lru_cache(maxsize=None)
def extracted_block():
    kit = kits.get("sky130")
    cells = sizes.read(SIZES, kit)
    netlist.write_all(kit, cells, os.path.join(BUILD, "netlist"), SIZES)
    assert layout.run(kit, SIZES, BUILD) == 0
    out = os.path.join(BUILD, "signoff")
    result = subprocess.run(["signoff", "extract", CONFIG, "tiq_adc", "--out", out,
                             "--to", os.path.join(BUILD, "extracted")],
                            cwd=ROOT, capture_output=True, text=True)
    assert result.returncode == 0, result.stdout + result.stderr
    return (os.path.join(BUILD, "extracted", "tiq_adc.spice"),
            os.path.join(out, "cells", "tiq_adc", "rc", "flat.res.ext"))


@pytest.mark.slow
@pytest.mark.parametrize("net", feed.SUPPLIES)
def test_block_feed_matches_the_hand_figure(net):
    spice, res_ext = extracted_block()
    mag = os.path.join(BUILD, "mag")
    _, x_um, ohms = feed.extracted(spice, res_ext, os.path.join(mag, "tiq_core.mag"),
                                   os.path.join(mag, "tiq_adc.mag"), net)
    hand = feed.hand(os.path.join(mag, "tiq_adc.mag"), net, x_um)
    assert x_um > 100
    assert feed.agrees(hand.ohms, ohms), (net, hand, ohms)
