import dataclasses
import os

import pytest

from arum import bins, kits, sizes
from conftest import ROOT, plain_cells


def test_round_trip(sizes_path):
    cells = sizes.read(sizes_path)
    assert cells == plain_cells()
    assert sizes_path.read_text().splitlines()[0] == "# written by: test case"


def test_gray_order_groups():
    order = sizes.gray_order(5)
    assert sorted(order) == list(range(1, 32))
    assert order[:3] == [1, 3, 5]
    assert order[16:18] == [2, 6]
    assert order[-3:] == [8, 24, 16]
    assert order.index(15) + 1 == order.index(17)


def test_fingers_at_most_four_um():
    assert sizes.fingers(4.0, 4.0) == 1
    assert sizes.fingers(4.005, 4.0) == 2
    assert sizes.fingers(20.0, 4.0) == 5


def test_missing_file(tmp_path):
    with pytest.raises(sizes.SizesError, match="cannot read"):
        sizes.read(tmp_path / "absent.csv")


def test_no_command_line(tmp_path, sizes_path):
    path = tmp_path / "bare.csv"
    path.write_text("\n".join(sizes_path.read_text().splitlines()[1:]) + "\n")
    with pytest.raises(sizes.SizesError, match="first line"):
        sizes.read(path)


def test_garbled_value(tmp_path, sizes_path):
    lines = sizes_path.read_text().splitlines()
    lines[5] = lines[5].replace("0.15", "0.1x5", 1)
    path = tmp_path / "garbled.csv"
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(sizes.SizesError, match=r"garbled.csv, line 6: .*0\.1x5"):
        sizes.read(path)


def test_short_row(tmp_path, sizes_path):
    lines = sizes_path.read_text().splitlines()
    lines[4] = ",".join(lines[4].split(",")[:-2])
    path = tmp_path / "short.csv"
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(sizes.SizesError, match="wrong number of fields"):
        sizes.read(path)


def test_missing_cell(tmp_path, sizes_path):
    lines = sizes_path.read_text().splitlines()
    del lines[10]
    path = tmp_path / "gap.csv"
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(sizes.SizesError, match="gap.csv: no row for cell 9; the rows must number the cells 1 to 31"):
        sizes.read(path)


def test_not_a_flash_count(tmp_path):
    path = tmp_path / "six.csv"
    sizes.write(path, plain_cells(6), "test case")
    with pytest.raises(sizes.SizesError, match="2\\^bits - 1"):
        sizes.read(path)


SKY130 = kits.get("sky130")
SEED = os.path.join(ROOT, "designs", "sky130", "sizes.csv")


def edited(tmp_path, cell, **changes):
    cells = [c if c.cell != cell else dataclasses.replace(c, **changes) for c in sizes.read(SEED)]
    path = tmp_path / "edited.csv"
    sizes.write(path, cells, "test case")
    return path


def test_kit_rows_of_the_seed_pass(tmp_path):
    assert len(sizes.read(edited(tmp_path, 1), SKY130)) == 31


@pytest.mark.parametrize("cell, changes, message", [
    (4, {"nfet": "sky130_fd_pr__pfet_01v8"}, "line 6 (cell 4): nfet = sky130_fd_pr__pfet_01v8 is a pfet of kit sky130"),
    (5, {"pfet": "sky130_fd_pr__nfet_01v8_lvt"}, "line 7 (cell 5): pfet = sky130_fd_pr__nfet_01v8_lvt is an nfet"),
    (6, {"pfet": "sky130_fd_pr__pfet_01v8_lvt", "lp_um": 0.15},
     "line 8 (cell 6): lp_um = 0.15 is outside the L of sky130_fd_pr__pfet_01v8_lvt, 0.35 to 8 um"),
    (7, {"fingers_n": 0}, "line 9 (cell 7): fingers_n = 0 must be at least 1"),
    (8, {"vth_tt_v": -0.2}, "line 10 (cell 8): vth_tt_v = -0.2 must be above 0 V"),
])
def test_kit_row_problems_name_the_field(tmp_path, cell, changes, message):
    with pytest.raises(sizes.SizesError) as caught:
        sizes.read(edited(tmp_path, cell, **changes), SKY130)
    assert message in str(caught.value)


def test_repeated_row(tmp_path, sizes_path):
    lines = sizes_path.read_text().splitlines()
    lines.insert(6, lines[5])
    path = tmp_path / "twice.csv"
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(sizes.SizesError, match=r"twice.csv, line 7: cell 4 again, first on line 6"):
        sizes.read(path)


def test_rows_out_of_order(tmp_path, sizes_path):
    lines = sizes_path.read_text().splitlines()
    lines[5], lines[6] = lines[6], lines[5]
    path = tmp_path / "swapped.csv"
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(sizes.SizesError, match=r"swapped.csv, line 6: cell 5 follows cell 3"):
        sizes.read(path)


def test_missing_bin_names_both_fields(tmp_path, monkeypatch):
    # every size inside the sky130 bounds has a bin, so the model file is made to refuse cell 9
    def refuse(kit, device, w, l, nf):
        if (device, w, l) == ("sky130_fd_pr__nfet_01v8", 3.04, 0.15):
            raise bins.BinError(f"{device} W {w:g} um L {l:g} um nf {nf} has no model bin")
    monkeypatch.setattr(bins, "check", refuse)
    with pytest.raises(sizes.SizesError) as caught:
        sizes.read(SEED, SKY130)
    assert ("sizes.csv, line 11 (cell 9): wn_um and ln_um: sky130_fd_pr__nfet_01v8 W 3.04 um L 0.15 um nf 1 "
            "has no model bin") in str(caught.value)
