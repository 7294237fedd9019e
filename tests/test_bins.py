import pytest

from arum import bins, kits

SKY130 = kits.get("sky130")
SG13G2 = kits.get("ihp-sg13g2")
NFET = "sky130_fd_pr__nfet_01v8"


def kit_bin(device, model):
    return next(item for item in bins.table(SKY130)[device] if item.model == model)


# one grid step past the least size and the widest finger

@pytest.mark.parametrize("device, w, l, nf, message", [
    (NFET, 0.41, 0.15, 1, "(0.41 um a finger) has no model bin"),
    (NFET, 1.0, 0.14, 1, "L 0.14 um nf 1 (1 um a finger) has no model bin"),
    ("sky130_fd_pr__pfet_01v8_lvt", 1.0, 0.34, 1, "L 0.34 um nf 1 (1 um a finger) has no model bin"),
    (NFET, 4.01, 0.15, 1, "finger width 4.01 um outside 0.42 to 4 um"),
    (NFET, 80.01, 0.15, 23, "W outside 0.42 to 80 um"),
    (NFET, 1.0, 8.01, 1, "L outside 0.15 to 8 um"),
])
def test_sky130_size_one_step_past_fails(device, w, l, nf, message):
    with pytest.raises(bins.BinError) as caught:
        bins.check(SKY130, device, w, l, nf)
    assert message in str(caught.value)


@pytest.mark.parametrize("device, w, l, nf, model", [
    (NFET, 0.42, 0.15, 1, "nshort_model.48"),
    (NFET, 1.0, 0.15, 1, "nshort_model.32"),
    ("sky130_fd_pr__pfet_01v8_lvt", 1.0, 0.35, 1, "plowvt_model.28"),
    (NFET, 4.0, 0.15, 1, "nshort_model.24"),
    (NFET, 80.0, 0.15, 20, "nshort_model.24"),
    (NFET, 1.0, 8.0, 1, "nshort_model.25"),
])
def test_sky130_size_at_the_limit_passes(device, w, l, nf, model):
    assert bins.check(SKY130, device, w, l, nf).model == model


@pytest.mark.parametrize("w, l, nf, message", [
    (0.145, 0.13, 1, "W outside 0.15 to 20 um"),
    (1.0, 0.125, 1, "L outside 0.13 to 8 um"),
    (4.005, 0.13, 1, "finger width 4.005 um outside 0.15 to 4 um"),
])
def test_sg13g2_size_one_step_past_fails(w, l, nf, message):
    with pytest.raises(bins.BinError, match=message):
        bins.check(SG13G2, "sg13_lv_nmos", w, l, nf)


@pytest.mark.parametrize("w, l, nf", [(0.15, 0.13, 1), (1.0, 0.13, 1), (4.0, 0.13, 1)])
def test_sg13g2_size_at_the_limit_passes(w, l, nf):
    assert bins.check(SG13G2, "sg13_lv_nmos", w, l, nf) is None


# edges of one model bin of the kit file

def test_bin_edges_of_nshort_model_48():
    item = kit_bin(NFET, "nshort_model.48")
    assert (item.lmin, item.lmax, item.wmin, item.wmax) == pytest.approx((0.15e-6, 0.18e-6, 0.42e-6, 0.55e-6))
    w, l = 0.5e-6, 0.16e-6
    assert bins.SLACK == 1e-6

    # lower edges are inclusive down to 1e-6 below the card
    assert item.holds(item.wmin, l) and item.holds(w, item.lmin)
    assert item.holds(item.wmin * (1 - 1e-6), l) and item.holds(w, item.lmin * (1 - 1e-6))
    assert not item.holds(item.wmin * (1 - 1.1e-6), l)
    assert not item.holds(w, item.lmin * (1 - 1.1e-6))

    # upper edges are exclusive from 1e-6 below the card, where the next bin takes over
    assert not item.holds(item.wmax, l) and not item.holds(w, item.lmax)
    assert not item.holds(item.wmax * (1 - 1e-6), l) and not item.holds(w, item.lmax * (1 - 1e-6))
    assert item.holds(item.wmax * (1 - 1.1e-6), l)
    assert item.holds(w, item.lmax * (1 - 1.1e-6))


@pytest.mark.parametrize("w, l, model", [
    (0.54, 0.15, "nshort_model.48"),
    (0.55, 0.15, "nshort_model.40"),
    (0.42, 0.17, "nshort_model.48"),
    (0.42, 0.18, "nshort_model.47"),
])
def test_sizes_on_either_side_of_a_bin_edge(w, l, model):
    assert bins.check(SKY130, NFET, w, l, 1).model == model

