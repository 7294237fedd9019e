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
    with pytest.raises(sizes.SizesError, match=r"garbled.csv, line 6 \(cell 4\): .*0\.1x5"):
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
SEED = os.path.join(ROOT, "tests", "cases", "sizes_seed_sky130.csv")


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
    assert ("sizes_seed_sky130.csv, line 11 (cell 9): wn_um and ln_um: sky130_fd_pr__nfet_01v8 W 3.04 um L 0.15 um nf 1 "
            "has no model bin") in str(caught.value)


SIZED = os.path.join(ROOT, "tests", "cases", "sized", "three_cells_sky130.csv")
SEED_CASE = os.path.join(ROOT, "tests", "cases", "sizes_seed_sky130.csv")


def sized_cells():
    from arum.sizing import scan

    # cell 2 is over its sigma share and cell 3 is slow, so each status is the first limit broken
    measured = ((2.75, 0.4, 0.0, 19.4, "feasible"), (3.5, 0.8, 25.5, 20.4, "mismatch"),
                (3.05, 1.2, 38.25, 21.4, "delay"))
    entries = []
    for item, (sigma, delay, idd, footprint, status) in zip(plain_cells(3), measured):
        vth = {point: round(item.vth_tt_v + 0.0723456 * (offset - 1), 6)
               for offset, point in enumerate(scan.sizing_points(SKY130))}
        vth[scan.Point("tt", 27)] = item.vth_tt_v
        entries.append(sizes.Sized(cell=item, vth=vth, sigma_mv=sigma, sigma_limit_mv=3.2, delay_ns=delay,
                                   delay_limit_ns=1.1, idd_mid_ua=idd, footprint_um2=footprint, status=status))
    return entries


def test_sized_columns_of_sky130():
    assert sizes.sized_columns(SKY130)[:14] == ["vth_tt_m40_v", "vth_tt_125_v", "vth_ss_m40_v", "vth_ss_27_v",
                                               "vth_ss_125_v", "vth_ff_m40_v", "vth_ff_27_v", "vth_ff_125_v", "vth_sf_m40_v",
                                                "vth_sf_27_v", "vth_sf_125_v", "vth_fs_m40_v", "vth_fs_27_v",
                                                "vth_fs_125_v"]


def test_sized_round_trip(tmp_path):
    path = tmp_path / "sized.csv"
    entries = sized_cells()
    sizes.write(path, [entry.cell for entry in entries], "test case", entries, SKY130)
    assert path.read_text() == open(SIZED).read()
    assert sizes.read_sized(path, SKY130) == entries
    assert sizes.read(path) == plain_cells(3)


def sized_edit(tmp_path, column, value):
    lines = open(SIZED).read().splitlines()
    index = lines[1].split(",").index(column)
    fields = lines[3].split(",")
    fields[index] = value
    lines[3] = ",".join(fields)
    path = tmp_path / "edited.csv"
    path.write_text("\n".join(lines) + "\n")
    return path


@pytest.mark.parametrize("column, value, message", [
    ("vth_ss_125_v", "abc", "line 4 (cell 2): vth_ss_125_v = 'abc' is not a valid value"),
    ("delay_ns", "nan", "line 4 (cell 2): delay_ns = 'nan' is not a valid value"),
    ("sigma_mv", "-0.5", "line 4 (cell 2): sigma_mv = -0.5 must be above 0"),
    ("footprint_um2", "0", "line 4 (cell 2): footprint_um2 = 0 must be above 0"),
    ("idd_mid_ua", "-0.001", "line 4 (cell 2): idd_mid_ua = -0.001 must be at least 0"),
    ("status", "good", "line 4 (cell 2): status = 'good' is not one of feasible, placement, tracking, mismatch"),
])
def test_bad_sized_value(tmp_path, column, value, message):
    with pytest.raises(sizes.SizesError) as caught:
        sizes.read_sized(sized_edit(tmp_path, column, value), SKY130)
    assert message in str(caught.value)


def test_sized_values_at_their_limits(tmp_path):
    path = sized_edit(tmp_path, "idd_mid_ua", "0")
    assert sizes.read_sized(path, SKY130)[1].idd_mid_ua == 0
    path = sized_edit(tmp_path, "sigma_mv", "1e-06")
    assert sizes.read_sized(path, SKY130)[1].sigma_mv == 1e-06


def rewritten_header(tmp_path, columns):
    lines = open(SIZED).read().splitlines()
    order = [lines[1].split(",").index(name) for name in columns]
    for number in range(1, len(lines)):
        fields = lines[number].split(",")
        lines[number] = ",".join(fields[index] for index in order)
    path = tmp_path / "header.csv"
    path.write_text("\n".join(lines) + "\n")
    return path


def test_missing_sized_column(tmp_path):
    columns = [name for name in sizes.COLUMNS + sizes.sized_columns(SKY130) if name != "delay_limit_ns"]
    with pytest.raises(sizes.SizesError, match="header.csv: no sized column delay_limit_ns; the header must be "
                                               "cell,target_v,.*,vth_tt_v, alone or followed by vth_tt_m40_v,"):
        sizes.read(rewritten_header(tmp_path, columns))


def test_sized_columns_out_of_kit_order(tmp_path):
    by_temperature = [f"vth_{process}_{temp}_v" for temp in ("m40", "27", "125") for process in ("tt", "ss", "ff")
                      if (process, temp) != ("tt", "27")]
    columns = sizes.COLUMNS + by_temperature + sizes.sized_columns(SKY130)[8:]
    with pytest.raises(sizes.SizesError, match="the sized columns are not in the kit's order"):
        sizes.read_sized(rewritten_header(tmp_path, columns), SKY130)


def test_sized_columns_of_another_kit():
    other = dataclasses.replace(SKY130, name="nokit", temps=(-40, 27, 85))
    with pytest.raises(sizes.SizesError, match=r"no sized column vth_tt_85_v, vth_ss_85_v, vth_ff_85_v, vth_sf_85_v, vth_fs_85_v; .*\(kit nokit\)"):
        sizes.read_sized(SIZED, other)


def test_seed_has_no_sized_columns():
    assert len(sizes.read(SEED_CASE)) == 31
    with pytest.raises(sizes.SizesError, match="sizes_seed_sky130.csv: holds no sized columns"):
        sizes.read_sized(SEED_CASE, SKY130)
