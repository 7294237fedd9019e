import json
import os

from arum import sizes
from arum.layout.geometry import microns
from arum.layout.mag import read_layers
from layout_case import BUILD, PAIR, ROOT, SIZES, build, drc_lvs

JUDGED = ["tiq_cell_01", "tiq_cell_02", "tiq_cell_31", PAIR, "tiq_core"]


def uses(path):
    """Instance names of a .mag file, left to right."""
    placed = []
    name = None
    with open(path) as handle:
        for line in handle:
            words = line.split()
            if words and words[0] == "use":
                name = words[2]
            elif words and words[0] == "transform" and name:
                placed.append((int(words[3]), int(words[6]), name))
                name = None
    return [name for _, _, name in sorted(placed)]


def test_flavoured_cells_pair_and_core_are_drc_and_lvs_clean():
    code, text = drc_lvs()
    lines = text.strip().splitlines()
    assert lines, "signoff printed nothing"
    assert lines[-1].startswith(("SIGNOFF PARTIAL", "SIGNOFF PASS")), text
    assert not any(line.startswith("FAIL") for line in lines), text
    assert code == 0, text
    with open(os.path.join(ROOT, "build", "signoff", "layout_flavours", "report.json")) as handle:
        report = json.load(handle)
    for check in ("drc", "lvs"):
        items = {item["name"]: item["status"] for item in report["checks"][check]["items"]}
        for cell in JUDGED:
            assert items.get(cell) == "pass", f"{check} of {cell}: {items.get(cell)}"


def test_flavours_reach_the_drawn_devices():
    build()
    cells = {cell.cell: cell for cell in sizes.read(SIZES)}
    for number in (1, 31):
        names = uses(os.path.join(BUILD, "mag", f"tiq_cell_{number:02d}.mag"))
        assert sorted(names) == ["xn1", "xn2", "xp1", "xp2"]
        with open(os.path.join(BUILD, "mag", f"tiq_cell_{number:02d}.mag")) as handle:
            text = handle.read()
        assert f"use {cells[number].nfet}_" in text
        assert f"use {cells[number].pfet}_" in text


def test_core_columns_abut_in_gray_order_at_one_height():
    build()
    order = sizes.gray_order(5)
    assert uses(os.path.join(BUILD, "mag", "tiq_core.mag")) == [f"xc{k:02d}" for k in order]

    heights = set()
    for k in order:
        metal = read_layers(os.path.join(BUILD, "mag", f"tiq_cell_{k:02d}.mag"))["metal1"]
        heights.add(max(r.y2 for r in metal) - min(r.y1 for r in metal))
    assert len(heights) == 1


def test_core_area_is_the_sum_of_its_columns():
    drc_lvs()
    with open(os.path.join(ROOT, "build", "signoff", "layout_flavours", "report.json")) as handle:
        figures = json.load(handle)["figures"]
    columns = 0.0
    for k in range(1, 32):
        metal = read_layers(os.path.join(BUILD, "mag", f"tiq_cell_{k:02d}.mag"))["metal1"]
        columns += microns(max(r.x2 for r in metal) - min(r.x1 for r in metal)) * \
            microns(max(r.y2 for r in metal) - min(r.y1 for r in metal))
    assert abs(figures["tiq_core.area_um2"] - columns) < 0.5
    assert columns <= 2790
