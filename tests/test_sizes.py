import pytest

from arum import sizes
from conftest import plain_cells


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
    with pytest.raises(sizes.SizesError, match=r"garbled.csv:6: .*0\.1x5"):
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
    with pytest.raises(sizes.SizesError, match="numbered 1 to"):
        sizes.read(path)


def test_not_a_flash_count(tmp_path):
    path = tmp_path / "six.csv"
    sizes.write(path, plain_cells(6), "test case")
    with pytest.raises(sizes.SizesError, match="2\\^bits - 1"):
        sizes.read(path)
