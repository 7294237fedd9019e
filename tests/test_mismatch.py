import math

import pytest

from arum import kits
from arum.sizing import mismatch, scan

KIT = kits.get("sky130")
FAMILY = scan.Family("sky130_fd_pr__nfet_01v8_lvt", 0.4, "sky130_fd_pr__pfet_01v8_lvt", 0.4)


def test_coefficient_is_taken_at_the_larger_size():
    item = mismatch.Coefficient(5, (1.0, 4.0), (0.008, 0.0045))
    assert item.products == pytest.approx((0.008, 0.009), abs=1e-12)
    assert item.value == pytest.approx(0.009, abs=1e-12)


def test_copy_coefficients_of_two_sizes_use_the_larger(monkeypatch, tmp_path):
    xs = (-1.5, 0.0, 1.5)
    by_scale = [[scan.cell_size(KIT, FAMILY, x, scale=scale, cell=k + 1) for k, x in enumerate(xs)]
                for scale in mismatch.SCALES]
    larger = by_scale[1]

    # a coefficient of 10 mV um at the least size and 12 mV um at four times it, for every cell
    def fake(kit, cells, copies, seed, folder, name, call=None):
        return [(0.012 if cell in larger else 0.010) / math.sqrt(cell.gate_area_um2) for cell in cells]

    monkeypatch.setattr(mismatch, "copy_sigmas", fake)
    found = mismatch.copy_coefficients(KIT, by_scale, 200, str(tmp_path))
    assert [c.cell for c in found] == [1, 2, 3]
    for item in found:
        assert item.areas[0] < item.areas[1]
        assert item.products == pytest.approx((0.010, 0.012), rel=1e-9)
        assert item.value == pytest.approx(0.012, rel=1e-9)
